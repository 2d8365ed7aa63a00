# ------------------------------------------------------------------------------
# resp.py  LP, BP and HP against the ideal biquad
# ------------------------------------------------------------------------------
"""resp: LP, BP and HP against the ideal biquad, with f0 and Q fitted from BP.

Usage: python3 benches/post/resp.py --cpd CPD --c1 C1 FILE [FILE:TAG ...]
Each FILE (relative to $SIGNOFF_DIR) is an AC wrdata file with complex vectors iin, lp, bp, hp.
For each file f0 and Q are fitted from bp/iin (gain 1); then each of lp/iin, bp/iin, hp/iin is
compared with its ideal (Hyad architecture, section 1: LP DC gain +1, BP peak gain +1, HP gain
-(C1 - Cpd)/C1) at the points from 2 kHz to 200 kHz where the ideal is above -20 dB: the worst
|magnitude error| in dB and the worst |phase error| in degrees (wrapped to +-180).

The first file is untagged and prints q, f0_khz, tf_err_db, phase_err_deg (worst over the three
outputs), lp_err_db, bp_err_db, hp_err_db, lp_phase_deg, bp_phase_deg, hp_phase_deg.
A tagged file prints q_TAG, f0_TAG_khz, tf_err_TAG_db, phase_err_TAG_deg.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hyadpost as hp  # noqa: E402

OUTPUTS = ("lp", "bp", "hp")


def measure(name, hp_gain):
    tab = hp.read_ac(name)
    f = tab.scale
    hbp = hp.ratio(tab, "bp", "iin")
    f0, q, dev, npts = hp.fit_bp(f, hbp, where=tab.path)
    res = {"f0": f0, "q": q, "dev": dev}
    for out in OUTPUTS:
        hm = hp.ratio(tab, out, "iin")
        hi = hp.ideal(out, f, f0, q, hp_gain)
        mag, ph, n = hp.tf_errors(f, hm, hi, where=f"{tab.path}: {out}")
        res[out] = (mag, ph)
    return res


def main(argv):
    ap = argparse.ArgumentParser(prog="resp.py", description=__doc__.splitlines()[0])
    ap.add_argument("--cpd", type=float, required=True, help="photodiode capacitance, F")
    ap.add_argument("--c1", type=float, required=True, help="total node-A capacitance C1, F")
    ap.add_argument("files", nargs="+", metavar="FILE[:TAG]")
    args = ap.parse_args(argv)
    if not (0 <= args.cpd < args.c1):
        raise hp.PostError(f"cpd must be at least 0 and below c1 (got cpd {args.cpd:g}, "
                           f"c1 {args.c1:g})")
    gain = (args.c1 - args.cpd) / args.c1
    parsed = [hp.split_tag(args.files[0], need_tag=False)]
    parsed += [hp.split_tag(a, need_tag=True) for a in args.files[1:]]
    tags = [t for _, t in parsed[1:]]
    if len(set(tags)) != len(tags):
        raise hp.PostError("a tag is given twice")
    out = hp.Out()
    out.note(f"resp: HP gain -(C1 - Cpd)/C1 is -{gain:.4g}")
    for name, tag in parsed:
        r = measure(name, gain)
        worst_mag = max(r[o][0] for o in OUTPUTS)
        worst_ph = max(r[o][1] for o in OUTPUTS)
        if tag is None:
            out.fig("q", r["q"])
            out.fig("f0_khz", r["f0"] / 1e3)
            out.fig("tf_err_db", worst_mag)
            out.fig("phase_err_deg", worst_ph)
            for o in OUTPUTS:
                out.fig(f"{o}_err_db", r[o][0])
            for o in OUTPUTS:
                out.fig(f"{o}_phase_deg", r[o][1])
        else:
            out.fig(f"q_{tag}", r["q"])
            out.fig(f"f0_{tag}_khz", r["f0"] / 1e3)
            out.fig(f"tf_err_{tag}_db", worst_mag)
            out.fig(f"phase_err_{tag}_deg", worst_ph)
        label = tag or "main"
        out.note(f"resp {label}: bp fit deviates by {100 * r['dev']:.3g}% at worst; "
                 + ", ".join(f"{o} {r[o][0]:.3g} dB {r[o][1]:.3g} deg" for o in OUTPUTS))
    return out


if __name__ == "__main__":
    hp.run(main)
