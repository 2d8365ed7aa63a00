# ------------------------------------------------------------------------------
# chan.py  the channel hyad4: centre frequency, peak gain, match to stage 1, selectivity, power
# ------------------------------------------------------------------------------
"""chan: the fourth-order channel's figures from its AC runs (Hyad architecture, section 7.6).

Usage: python3 benches/post/chan.py --low FILE --mid FILE --high FILE --sel FILE
           --f1 32000 --f2 100 --min-gain 0.5
Each FILE (relative to $SIGNOFF_DIR) is an AC wrdata file with complex vectors iin, bp (the
channel's bandpass) and bp1 (stage 1's). low, mid and high are the runs at codes 0, 8 and 15; sel
the run at the code nearest f1 at typical.

For each file:
  - the channel's centre frequency fc and peak gain: the peak of |bp/iin|, a parabola through the
    largest sample and its two neighbours in log |H| against log f (the peak must not be at an
    end of the sweep), the model's own measure (model.hyad.peak);
  - stage 1's f0: the bandpass fit of bp1/iin (hyadpost.fit_bp, gain fixed at 1);
  - the match dev = 100 (fc / f0 - 1), in %, signed.
A file whose channel peak gain is under --min-gain fails: a dead channel's ratios mean nothing.

Prints ch_gain and ch_f0_khz (mid), ch_f0_min_khz (low) and ch_f0_max_khz (high), the tuning
ends; for each of low, mid and high st1_f0_TAG_khz and ch_dev_TAG_pct; ch_f0_dev_pct, the
largest |dev| of the three; ch_sel_db = 20 log10(|H(f1)| / |H(f2)|) on the sel file, |H| taken
log-log between the swept points (both inside the sweep); ch_power_uw and ch_bp_dc_na, the
`supply_uw = X` and `bp_dc_na = X` lines of run.log (the deck's operating point at mid code),
printed only once every run passes: a dead channel draws little and carries no DC at BP.
"""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
import hyadpost as hp  # noqa: E402  (first: it sets the BLAS thread count)

import numpy as np  # noqa: E402

from model import hyad  # noqa: E402

_NUM = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


def peak(f, h, where):
    """(frequency, magnitude) of the peak of |h|: the model's own measure (model.hyad.peak, a
    parabola in log-log through the largest sample and its neighbours), so that the channel's
    rows and the model row read the centre alike."""
    try:
        return hyad.peak(f, h)
    except ValueError as exc:
        raise hp.PostError(f"{where}: {exc}")


def mag_at(f, h, fx, where):
    """|h| at fx, linear in log |h| against log f between the swept points."""
    if not f[0] <= fx <= f[-1]:
        raise hp.PostError(f"{where}: {fx:g} Hz lies outside the swept {f[0]:g} to {f[-1]:g} Hz")
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise hp.PostError(f"{where}: zero magnitude in the sweep")
    return float(math.exp(np.interp(math.log(fx), np.log(f), np.log(mag))))


def measure(name, min_gain):
    tab = hp.read_ac(name)
    f = tab.scale
    h = hp.ratio(tab, "bp", "iin")
    fc, g = peak(f, h, tab.path)
    if g < min_gain:
        raise hp.PostError(f"{tab.path}: the channel's peak gain is {g:.4g}, under {min_gain:g}: "
                           f"not a working channel, no figure")
    f0, q, dev, npts = hp.fit_bp(f, hp.ratio(tab, "bp1", "iin"), where=f"{tab.path}: bp1")
    return {"f": f, "h": h, "fc": fc, "gain": g, "f0": f0, "q": q,
            "dev": 100.0 * (fc / f0 - 1.0), "path": tab.path}


def read_log(name, positive):
    """The one `NAME = X` line of run.log (the deck's operating point at mid code)."""
    path = hp.data_path("run.log")
    if not os.path.isfile(path):
        raise hp.PostError(f"{path}: no such file (needed for {name})")
    with open(path, errors="replace") as fh:
        vals = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", fh.read(), re.M)
    if len(vals) != 1:
        raise hp.PostError(f"{path}: {len(vals)} lines of {name}, need one")
    if not re.fullmatch(_NUM, vals[0]):
        raise hp.PostError(f"{path}: {name} {vals[0]!r} is not a number")
    v = float(vals[0])
    if not math.isfinite(v) or (positive and not v > 0):
        raise hp.PostError(f"{path}: {name} {v:g} is not a positive {'power' if positive else 'number'}")
    return v


def main(argv):
    ap = argparse.ArgumentParser(prog="chan.py", description=__doc__.splitlines()[0])
    for k in ("low", "mid", "high", "sel"):
        ap.add_argument("--" + k, required=True)
    ap.add_argument("--f1", type=float, required=True)
    ap.add_argument("--f2", type=float, required=True)
    ap.add_argument("--min-gain", type=float, required=True)
    args = ap.parse_args(argv)
    if not (0 < args.f2 < args.f1):
        raise hp.PostError(f"need 0 < f2 < f1 (got f2 {args.f2:g}, f1 {args.f1:g})")
    if not args.min_gain > 0:
        raise hp.PostError("--min-gain must be positive")
    res = {k: measure(getattr(args, k), args.min_gain) for k in ("low", "mid", "high")}
    sel = measure(args.sel, args.min_gain)
    out = hp.Out()
    out.fig("ch_gain", res["mid"]["gain"])
    out.fig("ch_f0_khz", res["mid"]["fc"] / 1e3)
    out.fig("ch_f0_min_khz", res["low"]["fc"] / 1e3)
    out.fig("ch_f0_max_khz", res["high"]["fc"] / 1e3)
    for k in ("low", "mid", "high"):
        out.fig(f"st1_f0_{k}_khz", res[k]["f0"] / 1e3)
        out.fig(f"ch_dev_{k}_pct", res[k]["dev"])
    out.fig("ch_f0_dev_pct", max(abs(r["dev"]) for r in res.values()))
    g1 = mag_at(sel["f"], sel["h"], args.f1, sel["path"])
    g2 = mag_at(sel["f"], sel["h"], args.f2, sel["path"])
    out.fig("ch_sel_db", 20 * math.log10(g1 / g2))
    out.fig("ch_power_uw", read_log("supply_uw", positive=True))
    out.fig("ch_bp_dc_na", read_log("bp_dc_na", positive=False))
    for k in ("low", "mid", "high"):
        r = res[k]
        out.note(f"chan {k}: centre {r['fc'] / 1e3:.4g} kHz, gain {r['gain']:.4g}; stage 1 "
                 f"f0 {r['f0'] / 1e3:.4g} kHz, Q {r['q']:.4g}")
    return out


if __name__ == "__main__":
    hp.run(main)
