#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  the datasheet's curves, from a signoff run's spec folder
# ------------------------------------------------------------------------------
"""Usage: python3 datasheet/plots.py SPEC OUTDIR [--thd CSV]

SPEC is the spec folder that `signoff run signoff/hyad.toml` leaves (build/signoff/hyad/spec):
values.csv and one folder a bench, a subfolder a corner (tt, ss_temp_70, ...), each holding the
bench's data files and post.log.  Writes into OUTDIR:

  response.png   |LP|, |BP|, |HP| over |Iin|, tt, mid code (resp.dat) and code 0 (resp_c00.dat)
  tuning.png     f0 against code at QT = 01, every corner and temperature (tune's post.log)
  qtrim.png      Q at mid code against QT, every corner and temperature (tune's post.log)
  noise.png      BP output noise current density, mid and top code, tt and ss at 70 C
  startup.png    VMID, node A and node B after the supply ramp, tt, ss, ff (startup.dat)
  channel.png    the channel hyad4: |BP/Iin| and stage 1's |BP1/Iin| at codes 0, 8, 15, tt (ch_resp)
  thd.png        BP THD against input amplitude (--thd: the model's CSV, amp_pct, corner columns)

A missing folder, file or figure, or a file that does not parse, fails with exit 2.
"""

import argparse
import csv
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import hyadpost as hp  # noqa: E402

import numpy as np  # noqa: E402

RT = 1e9                               # noise bench's CCVS transresistance (signoff/hyad.toml)
CORNERS = ("tt", "ss", "ff")
TEMPS = (0, 70)
_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ---- readers -------------------------------------------------------------------

def run_dir(spec, bench, corner):
    path = os.path.join(spec, bench, corner)
    if not os.path.isdir(path):
        raise hp.PostError(f"{path}: no such run folder")
    return path


def figures(path):
    """name = number lines of a post.log or run.log; a repeated name with two values fails."""
    if not os.path.isfile(path):
        raise hp.PostError(f"{path}: no such file")
    out = {}
    with open(path, errors="replace") as fh:
        for line in fh:
            m = _FIG.match(line)
            if not m:
                continue
            try:
                val = float(m.group(2))
            except ValueError:
                continue
            name = m.group(1)
            if name in out and out[name] != val:
                raise hp.PostError(f"{path}: {name} given twice ({out[name]:g}, {val:g})")
            out[name] = val
    return out


def need(figs, name, path):
    if name not in figs or not math.isfinite(figs[name]):
        raise hp.PostError(f"{path}: no figure {name}")
    return figs[name]


def table(path, kind):
    if not os.path.isfile(path):
        raise hp.PostError(f"{path}: no such file")
    return hp.Table(path, complex_pairs=(kind == "ac"),
                    scale="time" if kind == "tran" else "frequency",
                    name_starts=("onoise_", "inoise_") if kind == "noise" else None)


def tuning(spec):
    """{(corner, temp): (codes, f0_khz)} at QT = 01, and {(corner, temp): [Q at QT 0..3]}."""
    f0, q = {}, {}
    for c in CORNERS:
        for t in TEMPS:
            path = os.path.join(run_dir(spec, "tune", f"{c}_temp_{t}"), "post.log")
            figs = figures(path)
            f0[c, t] = np.array([need(figs, f"f0_c{k:02d}_khz", path) for k in range(16)])
            q[c, t] = [need(figs, f"q_qt{k}", path) for k in range(4)]
    return f0, q


def responses(spec, corner="tt"):
    """{tag: (f, {name: |name/iin|})} for mid code and code 0."""
    out = {}
    for tag, name in (("mid", "resp.dat"), ("code 0", "resp_c00.dat")):
        tab = table(os.path.join(run_dir(spec, "resp", corner), name), "ac")
        out[tag] = (tab.scale, {n: np.abs(hp.ratio(tab, n, "iin")) for n in ("lp", "bp", "hp")})
    return out


def channel(spec, corner="tt"):
    """{code: (f, |bp/iin|, |bp1/iin|)}: the channel's and stage 1's bandpass, codes 0, 8, 15."""
    out = {}
    for code in (0, 8, 15):
        tab = table(os.path.join(run_dir(spec, "ch_resp", corner), f"ch_c{code:02d}.dat"), "ac")
        out[code] = (tab.scale, np.abs(hp.ratio(tab, "bp", "iin")),
                     np.abs(hp.ratio(tab, "bp1", "iin")))
    return out


def noise_density(spec, corner, tag):
    """f, BP output noise current density in A/rtHz (onoise over the bench's CCVS)."""
    tab = table(os.path.join(run_dir(spec, "noise", corner), f"noise_{tag}.dat"), "noise")
    on = tab.real("onoise_spectrum")
    if np.any(on < 0):
        raise hp.PostError(f"{tab.path}: negative onoise_spectrum")
    return tab.scale, on / RT


def startup(spec, corner):
    tab = table(os.path.join(run_dir(spec, "startup", corner), "startup.dat"), "tran")
    return tab.scale, {n: tab.real(n) for n in ("vmid", "va", "vb")}


def thd_csv(path):
    """amp_pct column, then one THD (%) column a corner; at least two rows."""
    if not os.path.isfile(path):
        raise hp.PostError(f"{path}: no such file")
    with open(path, newline="") as fh:
        rows = list(csv.reader(fh))
    if len(rows) < 3 or rows[0][0] != "amp_pct" or len(rows[0]) < 2:
        raise hp.PostError(f"{path}: needs a header amp_pct,CORNER,... and two rows or more")
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError as exc:
        raise hp.PostError(f"{path}: unparsed value ({exc})")
    if data.shape[1] != len(rows[0]) or not np.all(np.isfinite(data)):
        raise hp.PostError(f"{path}: ragged or non-finite rows")
    return data[:, 0], {n: data[:, i + 1] for i, n in enumerate(rows[0][1:])}


# ---- plots ---------------------------------------------------------------------

def _fig(w=4.6, h=3.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(w, h), dpi=110)
    ax.grid(True, which="both", lw=0.3)
    return plt, fig, ax


def _save(plt, fig, outdir, name, note):
    fig.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=5, color="0.4")
    fig.tight_layout()
    path = os.path.join(outdir, name)
    fig.savefig(path)
    plt.close(fig)
    return path


def plot_all(spec, outdir, run, thd=None):
    os.makedirs(outdir, exist_ok=True)
    made = []

    plt, fig, ax = _fig()
    for tag, (f, h) in responses(spec).items():
        ls = "-" if tag == "mid" else "--"
        for n, col in (("lp", "C0"), ("bp", "C1"), ("hp", "C2")):
            ax.semilogx(f, 20 * np.log10(h[n]), ls, color=col, lw=1,
                        label=f"{n.upper()}, {tag}")
    ax.set_ylim(-40, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|I_out / I_in| (dB)")
    ax.legend(fontsize=6, ncol=2)
    made.append(_save(plt, fig, outdir, "response.png", f"tt, QT 01; {run}"))

    f0, q = tuning(spec)
    plt, fig, ax = _fig()
    for (c, t), y in f0.items():
        ax.plot(range(16), y, "o-" if t == 0 else "s--", ms=2.5, lw=0.8,
                color={"tt": "C0", "ss": "C3", "ff": "C2"}[c], label=f"{c} {t} C")
    ax.axhspan(20, 50, color="0.9", zorder=0)
    ax.set_xlabel("code F3..F0")
    ax.set_ylabel("f0 (kHz)")
    ax.legend(fontsize=6, ncol=2)
    made.append(_save(plt, fig, outdir, "tuning.png", f"QT 01; shaded: 20 to 50 kHz; {run}"))

    plt, fig, ax = _fig()
    for (c, t), y in q.items():
        ax.plot(range(4), y, "o-" if t == 0 else "s--", ms=3, lw=0.8,
                color={"tt": "C0", "ss": "C3", "ff": "C2"}[c], label=f"{c} {t} C")
    ax.set_xticks(range(4), ["00", "01", "10", "11"])
    ax.set_xlabel("QT1 QT0")
    ax.set_ylabel("Q at mid code")
    ax.legend(fontsize=6, ncol=2)
    made.append(_save(plt, fig, outdir, "qtrim.png", run))

    plt, fig, ax = _fig()
    for c, col in (("tt", "C0"), ("ss", "C3")):
        for tag, ls in (("mid", "-"), ("hi", "--")):
            f, d = noise_density(spec, f"{c}_temp_70", tag)
            ax.loglog(f, d * 1e15, ls, color=col, lw=1, label=f"{c} 70 C, {tag} code")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("BP noise (fA/rtHz)")
    ax.legend(fontsize=6)
    made.append(_save(plt, fig, outdir, "noise.png", f".noise estimate; {run}"))

    plt, fig, ax = _fig()
    for c, col in (("tt", "C0"), ("ss", "C3"), ("ff", "C2")):
        t, v = startup(spec, c)
        for n, ls in (("vmid", "-"), ("va", "--"), ("vb", ":")):
            ax.plot(t * 1e6, v[n], ls, color=col, lw=0.9, label=f"{c} {n}")
    ax.set_xlabel("time from the supply ramp's start (us)")
    ax.set_ylabel("V")
    ax.legend(fontsize=5, ncol=3)
    made.append(_save(plt, fig, outdir, "startup.png", f"code 0; {run}"))

    plt, fig, ax = _fig()
    for (code, (f, h, h1)), col in zip(channel(spec).items(), ("C0", "C1", "C2")):
        ax.semilogx(f, 20 * np.log10(h), "-", color=col, lw=1, label=f"BP, code {code}")
        ax.semilogx(f, 20 * np.log10(h1), ":", color=col, lw=0.9, label=f"BP1, code {code}")
    ax.set_ylim(-60, 5)
    ax.set_xlim(1e3, 1e6)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|I_out / I_in| (dB)")
    ax.legend(fontsize=6, ncol=2)
    made.append(_save(plt, fig, outdir, "channel.png", f"hyad4, tt, QT 01; {run}"))

    if thd:
        amp, cols = thd_csv(thd)
        plt, fig, ax = _fig()
        for n, y in cols.items():
            ax.plot(amp, y, "o-", ms=2.5, lw=0.9, label=n)
        ax.axhline(3, color="0.5", lw=0.6)
        ax.set_xlabel("input peak (% of IB,F)")
        ax.set_ylabel("BP THD at f0 (%)")
        ax.legend(fontsize=6)
        made.append(_save(plt, fig, outdir, "thd.png", f"the model (make model-thd); line: 3%"))
    return made


def main(argv):
    ap = argparse.ArgumentParser(prog="plots.py", description=__doc__.splitlines()[0])
    ap.add_argument("spec")
    ap.add_argument("outdir")
    ap.add_argument("--run", required=True, help="the run's name, printed on every plot")
    ap.add_argument("--thd")
    a = ap.parse_args(argv)
    if not os.path.isdir(a.spec):
        raise hp.PostError(f"{a.spec}: no such spec folder (run make signoff first)")
    for p in plot_all(a.spec, a.outdir, a.run, a.thd):
        print(p)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except hp.PostError as exc:
        sys.stderr.write(f"plots.py: error: {exc}\n")
        sys.exit(2)
