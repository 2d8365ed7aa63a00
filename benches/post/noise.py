# ------------------------------------------------------------------------------
# noise.py  input-referred BP noise and its largest contributors
# ------------------------------------------------------------------------------
"""noise: input-referred BP noise, 1 kHz to 200 kHz, and its largest contributors (a .noise
estimate).

Usage: python3 benches/post/noise.py --rt RT [--top 5] TAG [TAG ...]
For each TAG reads, in $SIGNOFF_DIR, noise_TAG.dat (the noise1 plot written by wrdata with all
vectors: frequency, onoise_spectrum, inoise_spectrum and the per-device spectra, in V/sqrt(Hz) at
the output of a CCVS of transresistance RT ohms) and the line `gain_TAG = value` of run.log
(|BP/iin| at f0).  onoise_spectrum^2 is integrated from 1 kHz to 200 kHz, as a power law between
the swept points (exact for white and 1/f segments; an end of the sweep short of the band by at
most 1% is extended by its end segment's law), and
    in_TAG_na = sqrt(integral) / RT / gain * 1e9.
Prints in_TAG_na for each TAG and in_rms_na, the worst.

Per-device spectra are grouped by device: ngspice names a device's total onoise_<dev> and its
sources onoise_<dev>_<source> (the OSDI PSP devices repeat some source names, e.g. _flicker, so
sources are never told apart by name).  A device's power is its total column squared (the sum of
its sources squared when it has no total).  The devices' powers must add up to onoise_spectrum^2
within 3% at every point of the band, and each device's sources to its total, or a warning line is
printed.  The TOP largest devices are printed as human lines:
    contributor TAG 1: xdut.xcore.xmn1 0.123 nA (34.0% of power)
"""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hyadpost as hp  # noqa: E402  (first: it sets the BLAS thread count)

import numpy as np  # noqa: E402

FLO = 1e3
FHI = 200e3
SUM_TOL = 0.03
PREFIX = "onoise_"
TOTAL = "onoise_spectrum"
_NUM_RE = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


def read_gain(tag):
    path = hp.data_path("run.log")
    if not os.path.isfile(path):
        raise hp.PostError(f"{path}: no such file (needed for gain_{tag})")
    pat = re.compile(rf"^\s*gain_{re.escape(tag)}\s*=\s*(\S+)", re.IGNORECASE)
    vals = []
    with open(path, "r", errors="replace") as fh:
        for line in fh:
            m = pat.match(line)
            if m:
                tok = m.group(1)
                if not re.fullmatch(_NUM_RE, tok):
                    raise hp.PostError(f"{path}: gain_{tag} is not a number ({tok!r})")
                vals.append(float(tok))
    if not vals:
        raise hp.PostError(f"{path}: no line giving gain_{tag}")
    if any(v != vals[0] for v in vals):
        raise hp.PostError(f"{path}: gain_{tag} is given {len(vals)} times with different values")
    g = vals[0]
    if not (math.isfinite(g) and g > 0):
        raise hp.PostError(f"{path}: gain_{tag} is {g:g}, not a positive gain")
    return g


def display_name(key):
    """'n.xdut.x1.xm1.nsg13_lv_nmos' -> 'xdut.x1.xm1': drop the device-letter prefix of a device
    inside a subcircuit and the inner device name of a kit subcircuit."""
    name = re.sub(r"^[a-z]\.(?=.+\.)", "", key)
    name = re.sub(r"\.[a-z]sg13_[a-z0-9_]+$", "", name)
    return name or key


def group_devices(cols, where, notes):
    """cols: list of (name, spectrum) of per-device columns.  Returns {device key: PSD array}."""
    uniq = sorted(set(n for n, _ in cols))
    totals = set()
    for n in uniq:
        pre = n + "_"
        if any(o.startswith(pre) for o in uniq if o != n):
            totals.add(n)
    tot_cols = {}
    src_psd = {}
    for n, x in cols:
        if n in totals:
            tot_cols.setdefault(n, []).append(x)
            continue
        owners = [t for t in totals if n.startswith(t + "_")]
        dev = max(owners, key=len) if owners else n
        if owners:
            src_psd[dev] = src_psd.get(dev, 0) + x ** 2
        else:
            tot_cols.setdefault(dev, []).append(x)
    psd = {}
    for dev in set(tot_cols) | set(src_psd):
        tc = tot_cols.get(dev)
        if tc:
            if len(tc) > 1 and any(np.max(np.abs(c - tc[0])) > 1e-6 * np.max(np.abs(tc[0]))
                                   for c in tc[1:]):
                notes.append(f"noise warning: {where}: {len(tc)} different totals named "
                             f"{PREFIX}{dev}, the first is used")
            p = tc[0] ** 2
            if dev in src_psd:
                s = src_psd[dev]
                big = p > 0
                if np.any(~big & (s > 0)) or (big.any() and
                                               np.max(np.abs(s[big] / p[big] - 1)) > SUM_TOL):
                    notes.append(f"noise warning: {where}: the sources of {dev} do not add up "
                                 f"to its total within {100 * SUM_TOL:g}%")
            psd[dev] = p
        else:
            psd[dev] = src_psd[dev]
    return psd


def measure(tag, rt, top):
    tab = hp.read_noise(f"noise_{tag}.dat")
    where = tab.path
    f = tab.scale
    gain = read_gain(tag)
    onoise = tab.real(TOTAL)
    if np.any(onoise < 0):
        raise hp.PostError(f"{where}: {TOTAL} is negative")
    p_tot = onoise ** 2
    total = hp.band_integral(f, p_tot, FLO, FHI, where)
    if not total > 0:
        raise hp.PostError(f"{where}: no output noise from {FLO:g} to {FHI:g} Hz")
    scale = 1e9 / rt / gain
    res = {"in": math.sqrt(total) * scale, "notes": []}
    cols = [(n[len(PREFIX):], x) for n, x in tab.all_real()
            if n.startswith(PREFIX) and n != TOTAL]
    if top == 0:
        return res
    if not cols:
        raise hp.PostError(f"{where}: no per-device spectra ({PREFIX}...): write the noise1 "
                           "plot with all vectors")
    for n, x in cols:
        if np.any(x < 0):
            raise hp.PostError(f"{where}: {PREFIX}{n} is negative")
    psd = group_devices(cols, where, res["notes"])
    band = (f >= FLO * (1 - 1e-9)) & (f <= FHI * (1 + 1e-9))
    summed = sum(psd.values())
    ok = p_tot[band] > 0
    dev_sum = np.max(np.abs(summed[band][ok] / p_tot[band][ok] - 1)) if ok.any() else np.inf
    if not dev_sum <= SUM_TOL:
        res["notes"].append(f"noise warning: {where}: the devices' noise adds up to "
                            f"{onoise_share(summed, p_tot, band)} of {TOTAL}^2, off by up to "
                            f"{100 * dev_sum:.3g}% (limit {100 * SUM_TOL:g}%)")
    ints = {d: hp.band_integral(f, p, FLO, FHI, where) for d, p in psd.items()}
    names = {d: display_name(d) for d in ints}
    if len(set(names.values())) < len(names):
        names = {d: d for d in ints}
    ranked = sorted(ints.items(), key=lambda kv: kv[1], reverse=True)[:top]
    for i, (d, v) in enumerate(ranked, start=1):
        res["notes"].append(f"contributor {tag} {i}: {names[d]} {math.sqrt(v) * scale:.4g} nA "
                            f"({100 * v / total:.1f}% of power)")
    return res


def onoise_share(summed, p_tot, band):
    a = float(np.sum(summed[band]))
    b = float(np.sum(p_tot[band]))
    return f"{100 * a / b:.4g}%" if b > 0 else "an unknown share"


def main(argv):
    ap = argparse.ArgumentParser(prog="noise.py", description=__doc__.splitlines()[0])
    ap.add_argument("--rt", type=float, required=True, help="CCVS transresistance, ohm")
    ap.add_argument("--top", type=int, default=5, help="contributors to list per TAG")
    ap.add_argument("tags", nargs="+", metavar="TAG")
    args = ap.parse_args(argv)
    if not (math.isfinite(args.rt) and args.rt > 0):
        raise hp.PostError("--rt must be a positive number")
    if args.top < 0:
        raise hp.PostError("--top must be 0 or more")
    tags = [hp.check_tag(t) for t in args.tags]
    if len(set(tags)) != len(tags):
        raise hp.PostError("a tag is given twice")
    out = hp.Out()
    worst = None
    notes = []
    for tag in tags:
        r = measure(tag, args.rt, args.top)
        out.fig(f"in_{tag}_na", r["in"])
        notes += r["notes"]
        if worst is None or r["in"] > worst[0]:
            worst = (r["in"], tag)
    out.fig("in_rms_na", worst[0])
    out.note(f"noise: a .noise estimate, worst at {worst[1]}")
    for n in notes:
        out.note(n)
    return out


if __name__ == "__main__":
    hp.run(main)
