# ------------------------------------------------------------------------------
# pins.py  f0 and Q with each code and trim pin open, against it driven
# ------------------------------------------------------------------------------
"""pins: f0 and Q with each code and trim pin open, against the pin driven to its default.

Usage: python3 benches/post/pins.py
Reads, from $SIGNOFF_DIR, the AC wrdata files that benches/pins.sp writes (complex vectors iin and
bp): pins_ref_c{NN}.dat for the reference codes and pins_{pin}_c{base}_open.dat for each pin open
at base codes 00 and 15. An open pin is compared with the base code with that pin driven to its
default level: F3..F0 and QT1 low, QT0 high (code 15 with the bit cleared, or code 0; QT = 01).
Any file missing or unfittable fails the run.

Prints, for each pin and base, f0dev_{pin}_c{base}_pct and qdev_{pin}_c{base}_pct (signed, open
against driven, in %); pins_f0_dev_pct, the largest |f0 deviation| over every pin and base;
pins_q_dev_pct, the largest |Q deviation| over the trim pins QT1 and QT0 (their Q is the nominal
Q, QT = 01, when they default right).
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hyadpost as hp  # noqa: E402

BASES = ("00", "15")
# code of the reference: the base with the pin at its default level
F_BITS = {"f3": 8, "f2": 4, "f1": 2, "f0": 1}
TRIM = ("qt1", "qt0")
PINS = tuple(F_BITS) + TRIM


def ref_code(pin, base):
    code = int(base)
    if pin in F_BITS:
        code &= ~F_BITS[pin]
    return f"{code:02d}"


def fit(name):
    tab = hp.read_ac(name)
    h = hp.ratio(tab, "bp", "iin")
    f0, q, _, _ = hp.fit_bp(tab.scale, h, where=tab.path)
    return f0, q


def main(argv):
    ap = argparse.ArgumentParser(prog="pins.py", description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    refs = {}
    out = hp.Out()
    worst_f0 = 0.0
    worst_q = 0.0
    for base in BASES:
        for pin in PINS:
            rc = ref_code(pin, base)
            if rc not in refs:
                refs[rc] = fit(f"pins_ref_c{rc}.dat")
            f0r, qr = refs[rc]
            f0o, qo = fit(f"pins_{pin}_c{base}_open.dat")
            df0 = 100.0 * (f0o / f0r - 1.0)
            dq = 100.0 * (qo / qr - 1.0)
            out.fig(f"f0dev_{pin}_c{base}_pct", df0)
            out.fig(f"qdev_{pin}_c{base}_pct", dq)
            worst_f0 = max(worst_f0, abs(df0))
            if pin in TRIM:
                worst_q = max(worst_q, abs(dq))
    out.fig("pins_f0_dev_pct", worst_f0)
    out.fig("pins_q_dev_pct", worst_q)
    return out


if __name__ == "__main__":
    hp.run(main)
