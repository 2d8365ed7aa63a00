# ------------------------------------------------------------------------------
# bpfit.py  f0 and Q of the bandpass response
# ------------------------------------------------------------------------------
"""bpfit: f0 and Q of the bandpass response, gain fixed at 1.

Usage: python3 benches/post/bpfit.py --data FILE
FILE (relative to $SIGNOFF_DIR) is an AC wrdata file with complex vectors iin and bp.
Prints f0_khz and q, fitted to H = bp/iin as in hyadpost.fit_bp.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hyadpost as hp  # noqa: E402


def main(argv):
    ap = argparse.ArgumentParser(prog="bpfit.py", description=__doc__.splitlines()[0])
    ap.add_argument("--data", required=True)
    args = ap.parse_args(argv)
    tab = hp.read_ac(args.data)
    h = hp.ratio(tab, "bp", "iin")
    f0, q, dev, npts = hp.fit_bp(tab.scale, h, where=tab.path)
    out = hp.Out()
    out.fig("f0_khz", f0 / 1e3)
    out.fig("q", q)
    out.note(f"bpfit: {npts} points, fit deviates from the data by {100 * dev:.3g}% at worst")
    return out


if __name__ == "__main__":
    hp.run(main)
