# ------------------------------------------------------------------------------
# test_gmid.py  sizing/gmid.py on synthetic EKV tables
# ------------------------------------------------------------------------------
"""Tests of sizing/gmid.py's pure functions on synthetic EKV tables (no ngspice)."""

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("gmid", os.path.join(ROOT, "sizing", "gmid.py"))
gmid = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gmid)

UT27 = gmid.ut(27.0)


def ekv_sub(n=1.3, vt=0.3, ispec=1e-7, l_um=2.0, temp=27.0, w_um=10.0):
    """One L of a table from the EKV interpolation ID/W = Is ln^2(1 + exp((V - VT)/(2 n UT)))."""
    u = gmid.ut(temp)
    v = np.round(np.arange(-0.3, 1.2 + 1e-9, 0.0025), 6)
    x = (v - vt) / (2 * n * u)
    f = np.logaddexp(0.0, x)                      # ln(1 + e^x)
    idw = ispec * f ** 2
    gm_id = (1.0 / (n * u)) * (1.0 - np.exp(-f)) / f
    ida = idw * w_um
    gds = ida / 5.0
    return dict(l_um=np.full_like(v, l_um), vgs=v, id_a=ida, id_per_w=idw, gm_s=gm_id * ida,
                gm_id=gm_id, gds_s=gds, gm_gds=gm_id * ida / gds, id_vds015_a=0.9 * ida,
                id_diode_a=ida.copy(), w_um=np.full_like(v, w_um))


def ekv_answer(g, n=1.3, vt=0.3, ispec=1e-7, temp=27.0):
    """Known answer: ID/W and Vgs at gm/ID = g, from (1 - e^-f)/f = g n UT (bisection)."""
    u = gmid.ut(temp)
    target = g * n * u
    lo, hi = 1e-9, 100.0
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if (1.0 - math.exp(-mid)) / mid > target:
            lo = mid
        else:
            hi = mid
    f = 0.5 * (lo + hi)
    return ispec * f * f, vt + 2 * n * u * math.log(math.expm1(f))


@pytest.mark.parametrize("g", [28.0, 20.0, 12.0, 6.0])
def test_density_for_gmid_known_answer(g):
    sub = ekv_sub()
    idw, vgs = gmid.density_for_gmid(sub, g)
    idw0, vgs0 = ekv_answer(g)
    assert idw == pytest.approx(idw0, rel=0.01)
    assert vgs == pytest.approx(vgs0, abs=1e-3)


def test_at_density_round_trip_and_mirror_columns():
    sub = ekv_sub()
    idw0, vgs0 = ekv_answer(15.0)
    op = gmid.at_density(sub, idw0)
    assert op["gm_id"] == pytest.approx(15.0, rel=0.005)
    assert op["vgs"] == pytest.approx(vgs0, abs=1e-3)
    assert op["sat015"] == pytest.approx(0.9, rel=1e-6)
    assert op["mir015"] == pytest.approx(0.9, rel=1e-6)
    assert op["gm_gds"] == pytest.approx(15.0 * 5.0, rel=0.01)


def test_density_scales_with_ispec_not_by_two():
    a, _ = gmid.density_for_gmid(ekv_sub(ispec=1e-7), 20.0)
    b, _ = gmid.density_for_gmid(ekv_sub(ispec=2e-7), 20.0)
    assert b / a == pytest.approx(2.0, rel=0.005)


def test_unreachable_gmid_fails():
    sub = ekv_sub(n=1.3)
    with pytest.raises(gmid.SizingError):
        gmid.density_for_gmid(sub, 1.0 / (1.3 * UT27) + 1.0)   # above the ceiling


def test_density_outside_table_fails():
    with pytest.raises(gmid.SizingError):
        gmid.at_density(ekv_sub(), 1.0)                         # 1 A/um


def test_width_and_rounding():
    assert gmid.width_um(72e-9, 1e-7) == pytest.approx(0.72)
    assert gmid.width_um(144e-9, 1e-7) == pytest.approx(1.44)
    assert gmid.round_w(0.72) == pytest.approx(0.7)
    assert gmid.round_w(0.75) == pytest.approx(0.8)
    assert gmid.round_w(2.25) == pytest.approx(2.3)
    assert gmid.round_w(12.34) == pytest.approx(12.3)
    assert gmid.round_w(0.3) == pytest.approx(0.5)              # floor
    assert gmid.round_w(0.449) == pytest.approx(0.5)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(gmid.SizingError):
            gmid.round_w(bad)
    with pytest.raises(gmid.SizingError):
        gmid.width_um(72e-9, 0.0)


@pytest.mark.parametrize("n,temp", [(1.2, 27.0), (1.5, 27.0), (1.3, 0.0), (1.3, 70.0)])
def test_slope_factor(n, temp):
    sub = ekv_sub(n=n, temp=temp)
    assert gmid.slope_factor(sub, temp) == pytest.approx(n, rel=0.005)
    assert gmid.ut(temp) == pytest.approx(8.617333262e-5 * (temp + 273.15))


def test_stage_gm():
    assert gmid.stage_gm(2e-6, 4e-6) == pytest.approx(3e-6)
    assert gmid.stage_gm(4e-6, 2e-6) == pytest.approx(3e-6)


def test_stack_symmetric_and_skewed():
    sub = ekv_sub()
    i, vmid = gmid.stack(sub, 1.0, sub, 1.0, 1.2)
    assert vmid == pytest.approx(0.6, abs=1e-4)
    assert i == pytest.approx(1.0 * np.interp(0.6, sub["vgs"], sub["id_per_w"]), rel=0.01)
    # a wider PMOS needs less Vsg: VMID rises; a wider NMOS: VMID falls
    _, up = gmid.stack(sub, 1.0, sub, 4.0, 1.2)
    _, dn = gmid.stack(sub, 4.0, sub, 1.0, 1.2)
    assert up > 0.62 and dn < 0.58
    assert up - 0.6 == pytest.approx(0.6 - dn, abs=1e-3)


def _write(path, sub):
    gmid.write_csv(str(path), sub)


def test_table_round_trip(tmp_path):
    p = tmp_path / "t.csv"
    a, b = ekv_sub(l_um=2.0), ekv_sub(l_um=4.0, ispec=5e-8)
    _write(p, {c: np.concatenate([a[c], b[c]]) for c in gmid.COLUMNS})
    tab = gmid.load_table(str(p))
    assert sorted(tab) == [(10.0, 2.0), (10.0, 4.0)]
    x, _ = gmid.density_for_gmid(gmid.sub_at(tab, 10.0, 4.0), 20.0)
    y, _ = ekv_answer(20.0, ispec=5e-8)
    assert x == pytest.approx(y, rel=0.01)
    with pytest.raises(gmid.SizingError):
        gmid.sub_at(tab, 10.0, 8.0)          # no such L
    with pytest.raises(gmid.SizingError):
        gmid.sub_at(tab, 20.0, 2.0)          # no such W, nothing to interpolate between


def two_width_table(i1=1e-7, i4=4e-7):
    """Tables at W = 1 and 4 um whose densities differ by a known factor."""
    return {(1.0, 2.0): ekv_sub(ispec=i1, w_um=1.0), (4.0, 2.0): ekv_sub(ispec=i4, w_um=4.0)}


def test_width_interpolation_is_geometric():
    tab = two_width_table()
    mid = gmid.sub_at(tab, 2.0, 2.0)         # halfway in log W
    x, _ = gmid.density_for_gmid(mid, 20.0)
    y, _ = ekv_answer(20.0, ispec=2e-7)
    assert x == pytest.approx(y, rel=0.01)
    assert mid["id_a"] == pytest.approx(mid["id_per_w"] * 2.0)
    assert gmid.sub_at(tab, 1.0, 2.0) is tab[(1.0, 2.0)]


def test_solve_w_known_answer_and_floor():
    tab = {(0.5, 2.0): ekv_sub(w_um=0.5), (10.0, 2.0): ekv_sub(w_um=10.0)}  # W-independent
    d, _ = ekv_answer(20.0)
    dens = lambda sub: gmid.density_for_gmid(sub, 20.0)[0]
    w, low = gmid.solve_w(tab, 2.0, 100 * d, dens)           # exactly 100 um of density d
    assert w == pytest.approx(100.0, rel=0.005) and not low
    w, low = gmid.solve_w(tab, 2.0, 2 * d, dens)
    assert w == pytest.approx(2.0, rel=0.005) and not low
    w, low = gmid.solve_w(tab, 2.0, 0.2 * d, dens)           # below the floor
    assert w == pytest.approx(0.2, rel=0.005) and low
    # a density that doubles with W (1 -> 4 um: x4) gives W = sqrt(I / (d1 / 1um))
    tab2 = two_width_table()
    d1, _ = ekv_answer(20.0, ispec=1e-7)
    w, _ = gmid.solve_w(tab2, 2.0, 4 * d1, dens)             # W * d1 * W = 4 d1 -> W = 2
    assert w == pytest.approx(2.0, rel=0.01)


def test_fingers():
    assert gmid.fingers(8.4) == (1, 8.4)
    assert gmid.fingers(10.0) == (1, 10.0)
    ng, wf = gmid.fingers(16.8)
    assert ng == 2 and wf == pytest.approx(8.4)
    ng, wf = gmid.fingers(25.0)
    assert ng == 3 and wf == pytest.approx(25.0 / 3)


def test_crossing():
    v = np.linspace(0.0, 1.0, 101)
    i = 1e-9 * np.exp(v / 0.05)
    assert gmid.crossing(v, i, 1e-9 * math.exp(0.5 / 0.05)) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(gmid.SizingError):
        gmid.crossing(v, i, 1.0)                              # never reached
    with pytest.raises(gmid.SizingError):
        gmid.crossing(v, i[::-1], 1e-8)                       # falling current


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.SizingError, match="missing table"):
        gmid.load_table(str(tmp_path / "nope.csv"))


def test_garbled_tables_fail(tmp_path):
    sub = ekv_sub()
    good = tmp_path / "good.csv"
    _write(good, sub)
    text = good.read_text().splitlines()
    cases = {
        "nocol": [text[0].replace("gm_id", "gm_xx")] + text[1:],
        "word": text[:5] + [text[5].replace(",", ",abc,", 1)] + text[6:],
        "nan": text[:5] + [",".join(["nan"] * len(gmid.COLUMNS))] + text[6:],
        "short": text[:5] + ["1,2,3"] + text[6:],
        "empty": [],
    }
    for name, lines in cases.items():
        p = tmp_path / f"{name}.csv"
        p.write_text("\n".join(lines) + "\n")
        with pytest.raises(gmid.SizingError):
            gmid.load_table(str(p))


def test_non_monotonic_table_fails():
    sub = ekv_sub()
    g = sub["gm_id"].copy()
    k = int(np.argmax(g))
    g[k + 200] = g[k + 199] + 0.5                    # a bump on the falling branch
    assert g[k + 200] < g[k]
    sub["gm_id"] = g
    with pytest.raises(gmid.SizingError):
        gmid.density_for_gmid(sub, 15.0)


def test_cli_without_tables_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "sizing", "gmid.py"), "--no-sweep",
                        "--out", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "missing table" in r.stderr
    assert not (tmp_path / "sizes.md").exists()


def test_op_at_biases_known_answer():
    sub = ekv_sub()                                 # id_vds015 = 0.9 ID, diode = ID
    idw0, vgs0 = ekv_answer(15.0)
    assert gmid.op_at(sub, idw0, "sat")["vgs"] == pytest.approx(vgs0, abs=1e-3)
    assert gmid.op_at(sub, idw0, "diode")["gm_id"] == pytest.approx(15.0, rel=0.01)
    # at 0.15 V the same density needs the Vgs of density idw0 / 0.9 on the 0.3 V curve
    d1, v1 = gmid.density_for_gmid(sub, 14.0)
    op = gmid.op_at(sub, 0.9 * d1, "v015")
    assert op["vgs"] == pytest.approx(v1, abs=1e-3)
    assert op["gm_id"] == pytest.approx(14.0, rel=0.01)
    with pytest.raises(gmid.SizingError):
        gmid.op_at(sub, idw0, "vds")                # unknown bias
    with pytest.raises(gmid.SizingError):
        gmid.op_at(sub, 1.0, "v015")                # 1 A/um: outside the table


def test_mirror_current_width_ratio_and_narrow_width():
    sub = ekv_sub(w_um=1.0)
    i, vg = gmid.mirror_current(sub, 4.0, 100e-9, sub, 1.0)          # same curves: W ratio
    assert i == pytest.approx(25e-9, rel=1e-3)
    assert vg == pytest.approx(float(np.interp(np.log(25e-9), np.log(sub["id_per_w"][200:]),
                                               sub["vgs"][200:])), abs=1e-3)
    i, _ = gmid.mirror_current(sub, 1.0, 25e-9, sub, 4.0)            # the other way round
    assert i == pytest.approx(100e-9, rel=1e-3)
    tab = two_width_table()                  # density at W = 4 um is 4x that at W = 1 um
    i, _ = gmid.mirror_current(tab[(1.0, 2.0)], 1.0, 10e-9, tab[(4.0, 2.0)], 4.0)
    assert i == pytest.approx(160e-9, rel=1e-3)
    for bad in ((0.0, 10e-9), (1.0, 0.0), (1.0, float("nan"))):
        with pytest.raises(gmid.SizingError):
            gmid.mirror_current(sub, bad[0], bad[1], sub, 1.0)
    with pytest.raises(gmid.SizingError):
        gmid.mirror_current(sub, 1.0, 1.0, sub, 1.0)                 # 1 A: no such Vgs


def test_netlist_rows_on_synthetic_tables():
    tables = {}
    for t in gmid.TYPES:
        for c in gmid.CORNERS:
            tab = {}
            for w in (0.15, 10.0):
                for l in sorted({d[5] for d in gmid.NETLIST}):
                    tab[(w, l)] = ekv_sub(l_um=l, w_um=w, temp=gmid.CORNERS[c][1])
            tables[(t, c)] = tab
    rows, via = gmid.netlist_rows(tables)
    assert set(rows) == {d[0] for d in gmid.NETLIST}
    assert rows["pn"]["dens"] == pytest.approx(9e-9)
    # W-independent curves: the computed currents are the plain width ratios
    assert rows["bcn2"]["i"] == pytest.approx(138e-9 * 1.2 / 4.8, rel=1e-3)
    assert rows["bcp2"]["i"] == pytest.approx(138e-9 * 0.3 / 1.2, rel=1e-3)
    text = gmid.netlist_report(rows, via)
    assert "| hyad_ag | XMN1/2 pair | nmos | 8 | 2 | 1 | 72.0 | 0.3 V | 9 |" in text
    assert "model extrapolated" in text
    del tables[("pmos", "ss")][(0.15, 16.0)]
    with pytest.raises(gmid.SizingError):
        gmid.netlist_rows(tables)


def test_bisect_log_known_root():
    # x^2 - 2e-6 has its root at sqrt(2) * 1e-3, two decades inside the interval
    x = gmid.bisect_log(lambda v: v * v - 2e-6, 1e-5, 1e-1, 80)
    assert x == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-9)
    # a factor of 2 in the target moves the root by sqrt(2), not 2
    y = gmid.bisect_log(lambda v: v * v - 4e-6, 1e-5, 1e-1, 80)
    assert y / x == pytest.approx(math.sqrt(2), rel=1e-9)
