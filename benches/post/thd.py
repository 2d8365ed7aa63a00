# ------------------------------------------------------------------------------
# thd.py  BP harmonic distortion over whole periods
# ------------------------------------------------------------------------------
"""thd: harmonic distortion of BP from transients over a whole number of periods.

Usage: python3 benches/post/thd.py --periods N FILE:TAG [FILE:TAG ...]
Each FILE (relative to $SIGNOFF_DIR) is a transient wrdata file with a real vector ibp, uniformly
sampled (the step may vary by at most 1e-6 relative), whose first and last samples are exactly N
periods of the fundamental apart (the last sample starts period N+1 and is left out of the DFT).
With the mean removed, the DFT bins at h N give the harmonic amplitudes A_h;
THD = sqrt(sum over h = 2..10 of A_h^2) / A_1 * 100.  The largest line of the spectrum must be
bin N, or the record does not hold N periods and the run fails.

Prints thd_TAG_pct and a_TAG_na (fundamental amplitude, nA) per file, and thd_pct, the worst.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hyadpost as hp  # noqa: E402  (first: it sets the BLAS thread count)

import numpy as np  # noqa: E402

HMAX = 10


def measure(name, periods):
    tab = hp.read_tran(name)
    t = tab.scale
    x = tab.real("ibp")
    hp.uniform_step(t, tab.path)
    xs = x[:-1] - x[:-1].mean()
    n = xs.size
    if HMAX * periods >= n / 2:
        raise hp.PostError(f"{tab.path}: {t.size} samples are too few for harmonic {HMAX} of "
                           f"{periods} periods (need more than {2 * HMAX * periods + 1})")
    spec = 2 * np.abs(np.fft.rfft(xs)) / n
    a1 = spec[periods]
    if not a1 > 0:
        raise hp.PostError(f"{tab.path}: no fundamental")
    top = int(np.argmax(spec[1:])) + 1
    if top != periods:
        raise hp.PostError(f"{tab.path}: largest line is bin {top}, not bin {periods}: the record "
                           f"does not hold {periods} periods of the fundamental")
    harm = spec[[h * periods for h in range(2, HMAX + 1)]]
    thd = float(np.sqrt(np.sum(harm ** 2)) / a1 * 100)
    return thd, float(a1)


def main(argv):
    ap = argparse.ArgumentParser(prog="thd.py", description=__doc__.splitlines()[0])
    ap.add_argument("--periods", type=int, required=True)
    ap.add_argument("files", nargs="+", metavar="FILE:TAG")
    args = ap.parse_args(argv)
    if args.periods < 1:
        raise hp.PostError("--periods must be a positive whole number")
    parsed = [hp.split_tag(a, need_tag=True) for a in args.files]
    tags = [t for _, t in parsed]
    if len(set(tags)) != len(tags):
        raise hp.PostError("a tag is given twice")
    out = hp.Out()
    worst = None
    for name, tag in parsed:
        thd, a1 = measure(name, args.periods)
        out.fig(f"thd_{tag}_pct", thd)
        out.fig(f"a_{tag}_na", a1 * 1e9)
        if worst is None or thd > worst[0]:
            worst = (thd, tag)
    out.fig("thd_pct", worst[0])
    out.note(f"thd: worst at {worst[1]}")
    return out


if __name__ == "__main__":
    hp.run(main)
