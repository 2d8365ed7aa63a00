# ------------------------------------------------------------------------------
# startup.py  settling time after the supply ramp
# ------------------------------------------------------------------------------
"""startup: settling time after the supply ramp.

Usage: python3 benches/post/startup.py --data FILE --t0 T0 --band B --op OPFILE --op-tol TOL
FILE (relative to $SIGNOFF_DIR) is a transient wrdata file: time, then one or more real columns
(a column named like the scale is left out).  OPFILE is a wrdata file of one operating point (the
circuit at its full supply, solved directly), with every column of FILE.  Each column's final value is the mean of its last
2% of samples; it has settled from the last time it lies outside final +- B (the band edge
crossing, interpolated between samples).  settle_us = (the latest such time over the columns - T0)
in microseconds.  Fails when there are no columns, when a column moves by more than B within the
last 10% of the record (not settled: the record is too short), when no column ever leaves its band,
or when the settling ends before T0.  A settling time says nothing of where the nodes settled: each
column's final value must lie within TOL (V) of its value at the operating point, or the start-up
ended in another state and fails.

Prints settle_us and op_dev_mv (the largest |final - operating point| over the columns, mV).
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hyadpost as hp  # noqa: E402  (first: it sets the BLAS thread count)

import numpy as np  # noqa: E402


def settle_time(t, x, band, where, name):
    n = t.size
    nfin = max(int(round(0.02 * n)), 1)
    if nfin < 2:
        raise hp.PostError(f"{where}: too few samples ({n}) for a final value over 2% of them")
    final = float(np.mean(x[-nfin:]))
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    if tail.sum() < 3:
        raise hp.PostError(f"{where}: too few samples in the last 10% of the record")
    move = float(x[tail].max() - x[tail].min())
    if move > band:
        raise hp.PostError(f"{where}: {name} moves by {move:.3g} within the last 10% of the "
                           f"record, more than the band {band:g}: not settled, the record is too "
                           "short")
    out = np.abs(x - final) > band
    if not out.any():
        return None, final
    i = int(np.nonzero(out)[0][-1])
    if i == n - 1:
        raise hp.PostError(f"{where}: {name} is outside its band at the last sample")
    # band edge crossing between sample i (outside) and i + 1 (inside)
    edge = final + band * np.sign(x[i] - final)
    xa, xb = x[i], x[i + 1]
    frac = (edge - xa) / (xb - xa) if xb != xa else 0.0
    frac = min(max(frac, 0.0), 1.0)
    return float(t[i] + frac * (t[i + 1] - t[i])), final


def main(argv):
    ap = argparse.ArgumentParser(prog="startup.py", description=__doc__.splitlines()[0])
    ap.add_argument("--data", required=True)
    ap.add_argument("--t0", type=float, required=True)
    ap.add_argument("--band", type=float, required=True)
    ap.add_argument("--op", required=True)
    ap.add_argument("--op-tol", type=float, required=True)
    args = ap.parse_args(argv)
    if not (math.isfinite(args.band) and args.band > 0):
        raise hp.PostError("--band must be a positive number")
    if not math.isfinite(args.t0):
        raise hp.PostError("--t0 must be a number")
    if not (math.isfinite(args.op_tol) and args.op_tol > 0):
        raise hp.PostError("--op-tol must be a positive number")
    tab = hp.read_tran(args.data)
    op = hp.Table(hp.data_path(args.op), complex_pairs=False)
    if op.data.shape[0] != 1:
        raise hp.PostError(f"{op.path}: {op.data.shape[0]} data lines, not one operating point")
    t = tab.scale
    cols = [(n, x) for n, x in tab.all_real() if n != tab.names[0]]
    if not cols:
        raise hp.PostError(f"{tab.path}: no columns beside {tab.names[0]}")
    out = hp.Out()
    latest = None
    worst = None
    for name, x in cols:
        ts, final = settle_time(t, x, args.band, tab.path, name)
        at_op = float(op.real(name)[0])
        dev = abs(final - at_op)
        if dev > args.op_tol:
            raise hp.PostError(f"{tab.path}: {name} ends at {final:.6g} V, {1e3 * dev:.4g} mV from "
                               f"its operating point {at_op:.6g} V (tolerance "
                               f"{1e3 * args.op_tol:.4g} mV): the start-up ended in another state")
        if worst is None or dev > worst[0]:
            worst = (dev, name)
        if ts is None:
            out.note(f"startup: {name} stays within its band, final {final:.6g}")
            continue
        out.note(f"startup: {name} final {final:.6g}, settles {1e6 * (ts - args.t0):.4g} us "
                 "after t0")
        if latest is None or ts > latest[0]:
            latest = (ts, name)
    if latest is None:
        raise hp.PostError(f"{tab.path}: no column ever leaves its band: the record does not show "
                           "the start-up")
    settle = (latest[0] - args.t0) * 1e6
    if settle < 0:
        raise hp.PostError(f"{tab.path}: every column settles before t0 ({settle:.4g} us): t0 "
                           "must be the start of the supply ramp")
    out.fig("settle_us", settle)
    out.fig("op_dev_mv", 1e3 * worst[0])
    out.note(f"startup: last to settle is {latest[1]}; farthest from the operating point is "
             f"{worst[1]}")
    return out


if __name__ == "__main__":
    hp.run(main)
