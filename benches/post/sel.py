# ------------------------------------------------------------------------------
# sel.py  BP selectivity, LED tone against lamp flicker
# ------------------------------------------------------------------------------
"""sel: selectivity of BP between the LED tone and the lamp flicker.

Usage: python3 benches/post/sel.py --data FILE --f1 32000 --a1 10e-9 --f2 100 --a2 30e-9
FILE (relative to $SIGNOFF_DIR) is a transient wrdata file with a real vector ibp, uniformly
sampled, whose span from first to last sample is a whole number of periods of both f1 and f2
(within 1e-3 of a period).  A(f) is the DFT amplitude at f over that span (mean removed, last
sample left out).  a1 and a2 are the input amplitudes at f1 and f2 (A).

Prints sel_db = 20 log10((A(f1)/a1) / (A(f2)/a2)), bp_f1_na = A(f1) and bp_f2_na = A(f2) in nA.
With --min-g1 G it fails unless the gain at f1, A(f1)/a1, is at least G: a ratio of two small
numbers can look selective when the filter passes nothing.
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hyadpost as hp  # noqa: E402


def main(argv):
    ap = argparse.ArgumentParser(prog="sel.py", description=__doc__.splitlines()[0])
    ap.add_argument("--data", required=True)
    ap.add_argument("--f1", type=float, required=True)
    ap.add_argument("--a1", type=float, required=True)
    ap.add_argument("--f2", type=float, required=True)
    ap.add_argument("--a2", type=float, required=True)
    ap.add_argument("--min-g1", type=float, default=None)
    args = ap.parse_args(argv)
    for key in ("f1", "a1", "f2", "a2"):
        v = getattr(args, key)
        if not (math.isfinite(v) and v > 0):
            raise hp.PostError(f"--{key} must be a positive number")
    tab = hp.read_tran(args.data)
    t = tab.scale
    x = tab.real("ibp")
    dt = hp.uniform_step(t, tab.path)
    span = t[-1] - t[0]
    amps = {}
    for key, f in (("f1", args.f1), ("f2", args.f2)):
        cycles = span * f
        if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-3:
            raise hp.PostError(f"{tab.path}: record of {span:g} s holds {cycles:.6g} periods of "
                               f"{f:g} Hz, not a whole number")
        if f >= 0.5 / dt:
            raise hp.PostError(f"{tab.path}: {f:g} Hz is above the Nyquist frequency {0.5 / dt:g}")
        amps[key] = hp.dft_amp(x, t, f)
        if not amps[key] > 0:
            raise hp.PostError(f"{tab.path}: no component at {f:g} Hz")
    if args.min_g1 is not None and not amps["f1"] / args.a1 >= args.min_g1:
        raise hp.PostError(f"{tab.path}: gain at {args.f1:g} Hz is {amps['f1'] / args.a1:.3g}, "
                           f"below --min-g1 {args.min_g1:g}: the filter does not pass the tone")
    sel = 20 * math.log10((amps["f1"] / args.a1) / (amps["f2"] / args.a2))
    out = hp.Out()
    out.fig("sel_db", sel)
    out.fig("bp_f1_na", amps["f1"] * 1e9)
    out.fig("bp_f2_na", amps["f2"] * 1e9)
    return out


if __name__ == "__main__":
    hp.run(main)
