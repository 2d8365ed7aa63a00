# ------------------------------------------------------------------------------
# step.py  overshoot of LP after an input step
# ------------------------------------------------------------------------------
"""step: overshoot of LP after an input step.

Usage: python3 benches/post/step.py --data FILE --tstep T
FILE (relative to $SIGNOFF_DIR) is a transient wrdata file with a real vector ilp; the input
steps at T (s).  initial = time mean of ilp over the last 20% of the record before T;
final = time mean over the last 10% of the record.  overshoot_pct = 100 * (largest excursion of
ilp after T beyond final, in the direction of the step) / |final - initial|, 0 when there is none.
Fails when there is no data before T, when |final - initial| is under 1e-12 A, when the final
window does not lie after T, or when ilp moves by more than 1% of the step inside either window
(not settled: the record is too short).

Prints overshoot_pct.
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hyadpost as hp  # noqa: E402  (first: it sets the BLAS thread count)

import numpy as np  # noqa: E402

MIN_STEP = 1e-12
SETTLED = 0.01


def main(argv):
    ap = argparse.ArgumentParser(prog="step.py", description=__doc__.splitlines()[0])
    ap.add_argument("--data", required=True)
    ap.add_argument("--tstep", type=float, required=True)
    args = ap.parse_args(argv)
    ts = args.tstep
    if not math.isfinite(ts):
        raise hp.PostError("--tstep must be a number")
    tab = hp.read_tran(args.data)
    t = tab.scale
    x = tab.real("ilp")
    where = tab.path
    if t.size < 10:
        raise hp.PostError(f"{where}: too few samples ({t.size})")
    if not t[0] < ts:
        raise hp.PostError(f"{where}: no data before the step at {ts:g} s (record starts at "
                           f"{t[0]:g} s)")
    if not t[-1] > ts:
        raise hp.PostError(f"{where}: no data after the step at {ts:g} s")
    t_init = ts - 0.2 * (ts - t[0])
    initial, win_i = hp.time_mean(t, x, t_init, ts, where, "the initial value")
    t_fin = t[-1] - 0.1 * (t[-1] - t[0])
    if not t_fin > ts:
        raise hp.PostError(f"{where}: record after the step is too short: the last 10% of the "
                           f"record starts at {t_fin:g} s, before the step at {ts:g} s")
    final, win_f = hp.time_mean(t, x, t_fin, t[-1], where, "the final value")
    step = final - initial
    if abs(step) < MIN_STEP:
        raise hp.PostError(f"{where}: step |final - initial| of {abs(step):.3g} A is under "
                           f"{MIN_STEP:g} A")
    for name, win in (("before the step (initial window)", win_i), ("final window", win_f)):
        move = float(win.max() - win.min())
        if move > SETTLED * abs(step):
            raise hp.PostError(f"{where}: ilp moves by {100 * move / abs(step):.3g}% of the step "
                               f"in the {name}: not settled, the record is too short")
    after = x[t >= ts]
    exc = float(np.max(np.sign(step) * (after - final)))
    overshoot = max(0.0, 100 * exc / abs(step))
    out = hp.Out()
    out.fig("overshoot_pct", overshoot)
    out.note(f"step: initial {initial * 1e9:.6g} nA, final {final * 1e9:.6g} nA")
    return out


if __name__ == "__main__":
    hp.run(main)
