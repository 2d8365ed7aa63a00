# ------------------------------------------------------------------------------
# tune.py  f0 and Q at every code and Q-trim setting
# ------------------------------------------------------------------------------
"""tune: f0 and Q at all 16 codes and 4 Q-trim settings.

Usage: python3 benches/post/tune.py
Reads the 64 files tune_q{k}_c{NN}.dat (k = 0..3 the QT setting, NN = 00..15 the DAC code) from
$SIGNOFF_DIR, each an AC wrdata file with complex vectors iin and bp, and fits f0 and Q of bp/iin
(gain 1).  Any file missing or unfittable fails the run.

Prints f0_q{k}_c{NN}_khz for all 64; f0_c{NN}_khz and q_c{NN} at k = 1 (nominal QT = 01);
q_qt{k}, f0_qt{k}_khz at mid code 08; qr_qt{k} = q_qt{k}/q_qt1 and f0r_qt{k} = f0_qt{k}/f0_qt1;
f0_min_khz = the highest over k of the lowest f0 over codes (the low end every QT reaches);
f0_max_khz = the lowest over k of the highest f0 over codes; q_min, q_max over codes at k = 1.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hyadpost as hp  # noqa: E402

QTS = range(4)
CODES = range(16)
NOMINAL = 1
MID = 8


def main(argv):
    ap = argparse.ArgumentParser(prog="tune.py", description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    f0 = {}
    q = {}
    for k in QTS:
        for c in CODES:
            tab = hp.read_ac(f"tune_q{k}_c{c:02d}.dat")
            h = hp.ratio(tab, "bp", "iin")
            f0[k, c], q[k, c], _, _ = hp.fit_bp(tab.scale, h, where=tab.path)
    out = hp.Out()
    for k in QTS:
        for c in CODES:
            out.fig(f"f0_q{k}_c{c:02d}_khz", f0[k, c] / 1e3)
    for c in CODES:
        out.fig(f"f0_c{c:02d}_khz", f0[NOMINAL, c] / 1e3)
        out.fig(f"q_c{c:02d}", q[NOMINAL, c])
    for k in QTS:
        out.fig(f"q_qt{k}", q[k, MID])
        out.fig(f"f0_qt{k}_khz", f0[k, MID] / 1e3)
    for k in QTS:
        out.fig(f"qr_qt{k}", q[k, MID] / q[NOMINAL, MID])
        out.fig(f"f0r_qt{k}", f0[k, MID] / f0[NOMINAL, MID])
    lows = [min(f0[k, c] for c in CODES) for k in QTS]
    highs = [max(f0[k, c] for c in CODES) for k in QTS]
    out.fig("f0_min_khz", max(lows) / 1e3)
    out.fig("f0_max_khz", min(highs) / 1e3)
    out.fig("q_min", min(q[NOMINAL, c] for c in CODES))
    out.fig("q_max", max(q[NOMINAL, c] for c in CODES))
    for k in QTS:
        seq = [f0[k, c] for c in CODES]
        if any(b <= a for a, b in zip(seq, seq[1:])):
            out.note(f"tune: warning, f0 does not rise with every code step at QT setting {k}")
    return out


if __name__ == "__main__":
    hp.run(main)
