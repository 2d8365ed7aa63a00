# ------------------------------------------------------------------------------
# post.py  misuse runs: tone gains, DC, power and recovery from a record
# ------------------------------------------------------------------------------
"""misuse post: tone gains, DC currents, power and recovery from one misuse record.

Usage: python3 benches/misuse/post.py --data FILE --ftone HZ --win NAME:T0:T1 [--win ...]
                                      [--ac FILE] [--removed T --ref NAME [--band DB]]

FILE (relative to $SIGNOFF_DIR) is a uniform transient wrdata record (time step an integer
fraction of the tone's period) with the columns iin ilp ibp ihp idd pvdd ppin and any number of
voltage columns v*: iin is the current delivered into node A (ambient, tone and any step), the
i* outputs are the pins' currents (positive = sourced), idd the supply current, pvdd the supply
power and ppin the power that the output holds deliver into the pins.

Each window NAME from T0 to T1 (seconds) prints, over the whole tone periods from T0 that fit:
  NAME_lp_gain, NAME_bp_gain   |LP| / |iin| and |BP| / |iin| at ftone (each column fitted by
                               a straight line and the tone, so a settling DC is not tone)
  NAME_hp_dc_na, NAME_lp_dc_na mean HP and LP currents
  NAME_idd_ua, NAME_pvdd_uw, NAME_ppin_uw, NAME_power_uw (pvdd + ppin)
  NAME_<v column>_v            mean of each voltage column
and the whole record prints max_power_uw: the largest one-period mean of pvdd + ppin.

--removed T (the time the misuse's cause is removed) with --ref NAME (the window of normal
operation before the misuse) judges recovery, period by period from T: a period is inside when
LP's and BP's gains (on the reference window's input amplitude) are both within --band dB
(default 1) of the reference's. rec_us is the time from T to the start of the last run of inside
periods, which must reach the record's end and hold at least 5 periods; recovered = 1 then,
else recovered = 0 and no rec_us (the filter did not come back within the record).

--ac FILE, an AC wrdata file with complex iin and bp, adds f0_khz and q fitted to bp / iin (as
benches/post/bpfit.py).

Any missing or garbled input, a window outside the record or shorter than a period, a step that
is no whole fraction of the period, or no tone at the input fails (exit 2).
"""

import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "post"))
import hyadpost as hp  # noqa: E402  (first: it sets the BLAS thread count)

import numpy as np  # noqa: E402

COLUMNS = ("iin", "ilp", "ibp", "ihp", "idd", "pvdd", "ppin")
MIN_TAIL = 5          # periods inside the band at the record's end, for a recovery
MIN_INPUT = 1e-12     # A: a tone smaller than this at the input is no tone


# ----------------------------------------------------------------------------------------------
# tone

def samples_per_period(dt, ftone, where):
    k = 1.0 / (ftone * dt)
    n = int(round(k))
    if n < 8 or abs(k - n) > 1e-3 * n:
        raise hp.PostError(f"{where}: the time step {dt:g} s is not a whole fraction of the tone's "
                           f"period (1/{ftone:g} Hz: {k:.6g} samples), or under 8 samples")
    return n


def tone_amp(x, ftone, dt):
    """Peak amplitude at ftone of samples x spanning whole periods (last sample excluded): a
    least-squares fit of a straight line and the tone together, so that a settling DC is not
    read as tone and the line takes none of it."""
    xs = np.asarray(x[:-1], dtype=float)
    ts = np.arange(xs.size) * dt
    w = 2 * math.pi * ftone * ts
    m = np.column_stack([np.ones_like(ts), ts / ts[-1], np.cos(w), np.sin(w)])
    sol = np.linalg.lstsq(m, xs, rcond=None)[0]
    return float(math.hypot(sol[2], sol[3]))


def span(t, t0, t1, ftone, per, where):
    """Index range [i0, i1] of the whole periods from t0 that fit before t1."""
    dt = t[1] - t[0]
    if t0 < t[0] - dt / 2 or t1 > t[-1] + dt / 2:
        raise hp.PostError(f"{where}: window {t0:g} to {t1:g} s lies outside the record "
                           f"({t[0]:g} to {t[-1]:g} s)")
    nper = int(math.floor((t1 - t0) * ftone + 1e-6))
    if nper < 1:
        raise hp.PostError(f"{where}: window {t0:g} to {t1:g} s is shorter than one tone period")
    i0 = int(round((t0 - t[0]) / dt))
    i1 = i0 + nper * per
    if i1 > t.size - 1:
        raise hp.PostError(f"{where}: window {t0:g} to {t1:g} s runs past the record")
    return i0, i1


# ----------------------------------------------------------------------------------------------
# windows

def parse_win(text):
    parts = text.split(":")
    if len(parts) != 3:
        raise hp.PostError(f"bad window {text!r} (NAME:T0:T1)")
    name = hp.check_tag(parts[0])
    try:
        t0, t1 = float(parts[1]), float(parts[2])
    except ValueError as err:
        raise hp.PostError(f"bad window {text!r}: {err}") from err
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise hp.PostError(f"bad window {text!r}: T1 must follow T0")
    return name, t0, t1


def window(rec, name, t0, t1):
    """Figures of one window: {figure: value} and the input's tone amplitude."""
    t, cols, ftone, per, dt, where = rec
    i0, i1 = span(t, t0, t1, ftone, per, f"{where} window {name}")
    sl = slice(i0, i1 + 1)
    ain = tone_amp(cols["iin"][sl], ftone, dt)
    if not ain > MIN_INPUT:
        raise hp.PostError(f"{where} window {name}: no tone at the input ({ain:g} A at "
                           f"{ftone:g} Hz)")
    figs = {
        "lp_gain": tone_amp(cols["ilp"][sl], ftone, dt) / ain,
        "bp_gain": tone_amp(cols["ibp"][sl], ftone, dt) / ain,
    }
    ta, tb = t[i0], t[i1]
    mean = {c: hp.time_mean(t, x, ta, tb, where, f"{c} in window {name}")[0]
            for c, x in cols.items() if c != "iin"}
    figs["hp_dc_na"] = 1e9 * mean["ihp"]
    figs["lp_dc_na"] = 1e9 * mean["ilp"]
    figs["idd_ua"] = 1e6 * mean["idd"]
    figs["pvdd_uw"] = 1e6 * mean["pvdd"]
    figs["ppin_uw"] = 1e6 * mean["ppin"]
    figs["power_uw"] = 1e6 * (mean["pvdd"] + mean["ppin"])
    for c in cols:
        if c.startswith("v"):
            figs[f"{c}_v"] = mean[c]
    return figs, ain


def period_gains(rec, t_from, ain):
    """(start time, LP gain, BP gain, mean power) of each whole period from t_from to the end."""
    t, cols, ftone, per, dt, where = rec
    i0 = int(math.ceil((t_from - t[0]) / dt - 1e-6))  # the first sample at or after t_from
    if i0 < 0 or i0 >= t.size:
        raise hp.PostError(f"{where}: {t_from:g} s lies outside the record")
    out = []
    while i0 + per <= t.size - 1:
        sl = slice(i0, i0 + per + 1)
        p = cols["pvdd"][sl][:-1].mean() + cols["ppin"][sl][:-1].mean()
        out.append((t[i0], tone_amp(cols["ilp"][sl], ftone, dt) / ain,
                    tone_amp(cols["ibp"][sl], ftone, dt) / ain, p))
        i0 += per
    return out


def recovery(periods, ref_lp, ref_bp, band_db, t_removed, where):
    """(recovered, rec_us or None, inside flags)."""
    if len(periods) < 2 * MIN_TAIL:
        raise hp.PostError(f"{where}: only {len(periods)} tone periods after the removal; the "
                           f"record needs at least {2 * MIN_TAIL}")
    if not (ref_lp > 0 and ref_bp > 0):
        raise hp.PostError(f"{where}: the reference window has no LP or BP gain "
                           f"({ref_lp:g}, {ref_bp:g}): the normal filter is dead")

    def db(g, ref):
        return 20 * math.log10(g / ref) if g > 0 else -math.inf

    inside = [abs(db(g_lp, ref_lp)) <= band_db and abs(db(g_bp, ref_bp)) <= band_db
              for _t, g_lp, g_bp, _p in periods]
    k = len(inside)
    while k > 0 and inside[k - 1]:
        k -= 1
    if len(inside) - k < MIN_TAIL:
        return False, None, inside
    return True, 1e6 * (periods[k][0] - t_removed), inside


# ----------------------------------------------------------------------------------------------

def main(argv):
    ap = argparse.ArgumentParser(prog="post.py", description=__doc__.splitlines()[0])
    ap.add_argument("--data", required=True)
    ap.add_argument("--ftone", type=float, required=True)
    ap.add_argument("--win", action="append", required=True)
    ap.add_argument("--ac")
    ap.add_argument("--removed", type=float)
    ap.add_argument("--ref")
    ap.add_argument("--band", type=float, default=1.0)
    args = ap.parse_args(argv)
    if not (math.isfinite(args.ftone) and args.ftone > 0):
        raise hp.PostError("--ftone must be a positive frequency")
    if (args.removed is None) != (args.ref is None):
        raise hp.PostError("--removed and --ref go together")
    if not (math.isfinite(args.band) and args.band > 0):
        raise hp.PostError("--band must be a positive number of dB")
    wins = [parse_win(w) for w in args.win]
    if len({w[0] for w in wins}) != len(wins):
        raise hp.PostError("a window is named twice")
    if args.ref is not None and args.ref not in {w[0] for w in wins}:
        raise hp.PostError(f"--ref {args.ref} names no window")

    tab = hp.read_tran(args.data)
    t = tab.scale
    dt = hp.uniform_step(t, tab.path)
    n = samples_per_period(dt, args.ftone, tab.path)
    cols = {c: tab.real(c) for c in COLUMNS}
    for name, _cols in tab.vectors:
        if name.startswith("v") and name not in cols:
            cols[name] = tab.real(name)
    rec = (t, cols, args.ftone, n, dt, tab.path)

    out = hp.Out()
    ref = None
    for name, t0, t1 in wins:
        figs, ain = window(rec, name, t0, t1)
        for k, v in figs.items():
            out.fig(f"{name}_{k}", v)
        if name == args.ref:
            ref = (figs["lp_gain"], figs["bp_gain"], ain)
    whole = period_gains(rec, t[0], 1.0)
    out.fig("max_power_uw", 1e6 * max(p for *_x, p in whole))
    if args.removed is not None:
        periods = period_gains(rec, args.removed, ref[2])
        ok, rec_us, inside = recovery(periods, ref[0], ref[1], args.band, args.removed, tab.path)
        out.fig("recovered", 1 if ok else 0)
        if ok:
            out.fig("rec_us", rec_us)
        out.fig("rec_band_db", args.band)
        out.note(f"misuse: {sum(inside)} of {len(inside)} periods after the removal inside "
                 f"+-{args.band:g} dB of window {args.ref}")
    if args.ac:
        ac = hp.read_ac(args.ac)
        f0, q, dev, npts = hp.fit_bp(ac.scale, hp.ratio(ac, "bp", "iin"), where=ac.path)
        out.fig("f0_khz", f0 / 1e3)
        out.fig("q", q)
        out.note(f"misuse: bandpass fit over {npts} points, {100 * dev:.3g}% at worst")
    return out


if __name__ == "__main__":
    hp.run(main)
