"""Tests of the model (model/) and its bench's script (benches/model/run.py).

Known answers on an ideal core built here: tanh stages, no capacitance in the core, VMID and PDR
held by large admittances. Inputs that must fail are in tests/cases/model/.
"""
import copy
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import hyad, params, thd  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
GMF, GMS = 1.9e-6, 3.8e-6
CPD, C1M, C2 = 2e-12, 3.7e-12, 11.5e-12
C1 = CPD + C1M
NUT = 0.036                       # n UT of the tanh stages, V


def ideal(gmf=GMF, gms=GMS, c1m=C1M, c2=C2, held=1e3):
    """Parameters of an ideal core: Y_BA = gmF, Y_AA = -gmF, Y_AB = -gmS, nothing else."""
    f = np.logspace(2, 6.3, 44)
    z = np.zeros(f.size, dtype=complex)
    one = np.ones(f.size)
    y = {k: z.copy() for k in params.Y_KEYS}
    y.update({"A.A": -gmf * one, "B.A": gmf * one, "BP.A": gmf * one, "HPF.A": gmf * one,
              "A.B": -gms * one, "LP.B": gms * one, "LPX.B": gms * one, "HPS.B": gms * one,
              "A.M": (gmf + gms) * one, "B.M": -gmf * one, "BP.M": -gmf * one})
    y = {k: v + 0j for k, v in y.items()}
    vd = np.linspace(-0.25, 0.25, 251)
    i0f, i0s = 2 * NUT * gmf, 2 * NUT * gms          # tanh: gm = I0 / (2 n UT)
    tf, ts = i0f * np.tanh(vd / (2 * NUT)), i0s * np.tanh(vd / (2 * NUT))
    dc = {"vd": vd, "iA_F": -tf, "iB_F": tf, "iBP_F": tf, "iHPF_F": tf, "iA_S": -ts,
          "iB_S": 0 * vd, "iLP_S": ts, "iHPS_S": ts}
    code = {"f": f, "y": y, "dc": dc, "op": {"vdf": 0.0, "vds": 0.0}}
    code["op"] = dict(zip(("vdf", "vds"), hyad.dc_point(code, 0.0)))
    port = {"f": f, "y": held * one + 0j, "in2": 1e-60 * one, "hp_dc": 30e-9}
    return {"corner": "test", "vdd": 1.2, "temp": 27.0,
            "caps": {"c1m": c1m, "c2": c2, "cb": 0.0, "cpd": CPD, "cwa": 0.0, "cwb": 0.0,
                     "cwm": 0.0},
            "mid": port, "pdr": {**copy.deepcopy(port), "t": 0 * one + 0j}, "codes": {"8": code}}


def f0_q_of(p):
    f0, q, _ = hyad.predict_f0_q(p, "8")
    return f0, q


# ---- the equations --------------------------------------------------------------

def test_ideal_biquad_f0_q():
    f0, q = f0_q_of(ideal())
    assert f0 == pytest.approx(math.sqrt(GMF * GMS / (C1 * C2)) / (2 * math.pi), rel=2e-3)
    assert q == pytest.approx(math.sqrt(GMS * C1 / (GMF * C2)), rel=5e-3)


def test_ideal_response_is_the_textbook_bp():
    p = ideal()
    f = hyad.grid(1e3, 1e6, 20)
    h = hyad.bp(p, p["codes"]["8"], f)
    assert np.allclose(h, hyad.ideal_bp(f, GMF, GMS, C1, C2), rtol=2e-3, atol=1e-4)


def test_c2_doubled():
    f0, q = f0_q_of(ideal())
    f2, q2 = f0_q_of(ideal(c2=2 * C2))
    assert f2 == pytest.approx(f0 / math.sqrt(2), rel=3e-3)
    assert q2 == pytest.approx(q / math.sqrt(2), rel=5e-3)


def test_c1_doubled():
    f0, q = f0_q_of(ideal())
    f2, q2 = f0_q_of(ideal(c1m=2 * C1 - CPD))
    assert f2 == pytest.approx(f0 / math.sqrt(2), rel=3e-3)
    assert q2 == pytest.approx(q * math.sqrt(2), rel=5e-3)


def test_gm_sign_matters():
    # a swapped minus leg (gmS feeding A with + sign) is no bandpass
    p = ideal()
    p["codes"]["8"]["y"]["A.B"] = -p["codes"]["8"]["y"]["A.B"]
    with pytest.raises(ValueError):
        f0_q_of(p)


def test_vmid_impedance_lowers_f0():
    # S3: VMID on a finite impedance adds charge at A through Cpd; f0 falls
    f0, _ = f0_q_of(ideal())
    fz, _ = f0_q_of(ideal(held=1 / 100e3))
    assert fz < f0


# ---- gm(Iout) and the DC point ----------------------------------------------------

def test_compression_of_tanh():
    # 30 nA out of gmS: gm(I)/gm(0) = 1 - (I/I0)^2 for I = I0 tanh(v/(2nUT))
    p = ideal()
    code = p["codes"]["8"]
    code["op"] = dict(zip(("vdf", "vds"), hyad.dc_point(code, 30e-9)))
    i0 = 2 * NUT * GMS
    kf, ks = hyad.compression(code)
    assert ks == pytest.approx(1 - (30e-9 / i0) ** 2, rel=2e-3)
    assert kf == pytest.approx(1.0, abs=1e-3)
    assert code["op"]["vds"] < 0          # the legs return the ambient: B below VMID


def test_thd_grows_with_amplitude():
    p = ideal()
    small, large = thd.thd(p, "8", 0.05), thd.thd(p, "8", 0.3)
    assert 0 < small < large
    with pytest.raises(ValueError):
        thd.thd(p, "8", 1.5)


def test_hp_dc_sums_copies_and_conveyor():
    # 30 nA out of gmS: its HP copy sinks 30 nA, the conveyor sources +30 nA: HP's DC is 0;
    # a conveyor 2 nA high shows as +2 nA, and the sign of the copies matters
    p = ideal()
    p["codes"]["8"]["op"] = dict(zip(("vdf", "vds"), hyad.dc_point(p["codes"]["8"], 30e-9)))
    assert hyad.hp_dc(p, "8") == pytest.approx(0.0, abs=0.05e-9)
    p["pdr"]["hp_dc"] = 32e-9
    assert hyad.hp_dc(p, "8") == pytest.approx(2e-9, abs=0.05e-9)
    p["codes"]["8"]["dc"]["iHPS_S"] = -p["codes"]["8"]["dc"]["iHPS_S"]
    assert hyad.hp_dc(p, "8") == pytest.approx(62e-9, abs=0.1e-9)


# ---- noise --------------------------------------------------------------------

def test_noise_parts_recovered():
    d, c, o = 3.0, 2.0, 0.5
    ds, cs, os_ = 5.0, 1.0, 0.25
    one = np.ones(3)
    nz = {"N_B": (d + c + o) * one, "N_BP": (d + c + o) * one, "N_LP": (ds + cs + os_) * one,
          "N_BmBP": 2 * o * one, "N_LPmLPX": 2 * os_ * one,
          "N_ApB": (4 * c + 2 * o + ds + cs + os_) * one,
          "N_ApLP": (4 * cs + 2 * os_ + d + c + o) * one,
          "N_A": (d + c + o + ds + cs + os_) * one}
    got = hyad.noise_parts(nz)
    for k, v in {"dF": d, "cF": c, "oF": o, "dS": ds, "cS": cs, "oS": os_}.items():
        assert got[k] == pytest.approx(v * one)


def test_white_current_at_a_is_input_noise():
    # only the gmS minus leg's own noise, S A^2/Hz at A: input-referred it is S through BP,
    # integrated 1 to 200 kHz over the peak gain
    s = 1e-28
    p = ideal()
    f = np.logspace(2.5, 5.6, 40)
    z = 1e-60 * np.ones(f.size)
    p["codes"]["8"]["noise"] = {"f": f, "N_A": s + z, "N_B": z, "N_BP": z, "N_LP": s + z,
                                "N_BmBP": z, "N_LPmLPX": 2 * s + z, "N_ApB": s + z,
                                "N_ApLP": 2 * s + z}
    got, share = hyad.input_noise(p, "8")
    fi = np.logspace(3, math.log10(200e3), 20001)
    h = np.abs(hyad.ideal_bp(fi, GMF, GMS, C1, C2))
    h2 = h ** 2
    want = math.sqrt(s * np.sum((h2[1:] + h2[:-1]) / 2 * np.diff(fi))) / h.max()
    assert got == pytest.approx(want, rel=0.02)
    assert share["gmS minus leg"] > 0.99


# ---- the worst of the codes ----------------------------------------------------------

def test_worst_error_both_orders():
    m, s = [10.0, 20.0], [10.0, 21.0]
    assert hyad.worst_error(m, s) == pytest.approx(100 / 21)
    assert hyad.worst_error(m[::-1], s[::-1]) == pytest.approx(100 / 21)
    assert hyad.worst_error([11.0, 20.0], [10.0, 20.0]) == pytest.approx(10.0)
    assert hyad.worst_error([9.0, 20.0], [10.0, 20.0]) == pytest.approx(10.0)   # sign
    with pytest.raises(ValueError):
        hyad.worst_error([1.0], [0.0])
    with pytest.raises(ValueError):
        hyad.worst_error([], [])


# ---- the parameter file --------------------------------------------------------------

def test_params_round_trip(tmp_path):
    p = ideal()
    path = tmp_path / "params.json"
    params.save(p, str(path))
    q = params.load(str(path))
    assert f0_q_of(q) == pytest.approx(f0_q_of(p))


@pytest.mark.parametrize("case", ["garbled.json", "missing_caps.json", "nan_gm.json"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(params.ParamError):
        params.load(os.path.join(CASES, case))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(params.ParamError):
        params.load(str(tmp_path / "none.json"))


def test_thd_command_fails_on_bad_file(tmp_path):
    for path in (os.path.join(CASES, "garbled.json"), str(tmp_path / "none.json")):
        res = subprocess.run([sys.executable, "-m", "model.report", "thd", path], cwd=ROOT,
                             capture_output=True, text=True)
        assert res.returncode != 0
        assert "error" in res.stderr


def test_bench_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    res = subprocess.run([sys.executable, "benches/model/run.py"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert "f0_err_pct" not in res.stdout


def test_bench_report_fails_on_missing_figure(tmp_path):
    params.save(ideal(), str(tmp_path / "params.json"))
    (tmp_path / "command.log").write_text("q_err_pct = 0.2\nnoise_err_pct = 0.5\n")
    doc = tmp_path / "doc.md"
    doc.write_text("<!-- generated: model-bench -->\n<!-- end: model-bench -->\n")
    res = subprocess.run([sys.executable, "-m", "model.report", "bench", "--doc", str(doc),
                          str(tmp_path / "command.log")], cwd=ROOT, capture_output=True, text=True)
    assert res.returncode != 0
    assert "f0_err_pct" in res.stderr
    assert "Generated" not in doc.read_text()


# ---- the macro's own wiring, read from the extraction (benches/model/run.py) ------------------

def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_run", os.path.join(ROOT, "benches", "model", "run.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


WIRED = """* extracted
.subckt hyad VDD VSS IN B
C0 IN VSS 10f
C1 b VSS 20f
C2 IN b 5f
C3 vmid VSS 30e-15
X0 IN b vmid VSS sg13_lv_nmos w=1u l=1u
.ends
.subckt hyad_vdta A B VMID
C0 A VSS 3f
C1 B VSS 4f
C2 VMID VSS 2f
.ends
.subckt hyad_dac VMID
C0 VMID VSS 1f
.ends
.subckt hyad_dac2 VMID
C0 VMID VSS 1f
.ends
.subckt hyad_pdr VMID
C0 VMID VSS 2f
.ends
.subckt hyad_mid VMID
C0 VMID VSS 10f
.ends
"""


def test_top_wiring_known_answer():
    w = bench_module().top_wiring(WIRED)
    # IN: 10 + 5 (coupling to B counts at IN too) - the core's 3; B: 20 + 5 - 4; VMID: 30 - 16
    assert w["cwa"] == pytest.approx(12e-15)
    assert w["cwb"] == pytest.approx(21e-15)
    assert w["cwm"] == pytest.approx(14e-15)


def test_top_wiring_none_on_a_schematic():
    text = ".subckt hyad VDD VSS IN\nX0 IN VSS VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
    assert bench_module().top_wiring(text) is None


@pytest.mark.parametrize("bad", [
    WIRED.replace("C2 IN b 5f", "C2 IN b five"),                     # garbled value
    WIRED.replace(".subckt hyad_mid VMID\nC0 VMID VSS 10f\n.ends\n", ""),   # a block missing
    WIRED.replace("C0 VMID VSS 10f", "C0 VMID VSS 100f"),            # blocks over the macro
])
def test_top_wiring_bad_netlist_fails(bad):
    mod = bench_module()
    with pytest.raises(mod.BenchError):
        mod.top_wiring(bad)


# ---- PDR following VMID (the conveyor's VB bypass on VMID) ---------------------------

def test_pdr_following_vmid_removes_the_cpd_term():
    # S3 with PDR held: VMID's impedance lowers f0 through Cpd; with PDR following VMID fully
    # (T = 1, A and PDR both on VMID) Cpd carries none of vM, and f0 is nearly the held one
    f0, _ = f0_q_of(ideal())
    held = ideal(held=1 / 100e3)
    held["pdr"]["y"] = 0 * held["pdr"]["y"] + 1e3          # PDR held hard, VMID on 10 uS
    fz, _ = f0_q_of(held)
    held["pdr"]["t"] = held["pdr"]["t"] + 1.0
    ft, _ = f0_q_of(held)
    assert fz < 0.99 * f0
    assert ft == pytest.approx(f0, rel=2e-3)


def test_params_without_pdr_following_fail(tmp_path):
    p = ideal()
    del p["pdr"]["t"]
    with pytest.raises(params.ParamError, match="pdr"):
        params.check(params._plain(p))


# ---- the channel hyad4: two stages in cascade -------------------------------------------

def channel(c1s=C1, c2s=C2, iamb=0.0, held=1e3):
    """The ideal core's parameters with a channel: stage 2's C1m and C2 as given, no wiring."""
    p = ideal(held=held)
    code = p["codes"]["8"]
    code["op"] = dict(zip(("vdf", "vds"), hyad.dc_point(code, iamb)))
    p["ch"] = {"caps": {**p["caps"], "c1s": c1s, "c2s": c2s, "cwa2": 0.0, "cwb2": 0.0},
               "op": {"8": dict(zip(("vdf", "vds"), hyad.stage2_op(code)))}}
    return p


def test_channel_of_two_identical_stages():
    # two identical biquads in cascade: the peak of |BP1 BP2| is at f0, with gain 1
    fc, gc = hyad.predict_channel(channel(), "8")
    assert fc == pytest.approx(math.sqrt(GMF * GMS / (C1 * C2)) / (2 * math.pi), rel=1e-3)
    assert gc == pytest.approx(1.0, abs=2e-3)


def test_channel_is_the_product_of_its_stages():
    # stage 2's C1 doubled: the channel is stage 1's BP times stage 2's own; the centre and the
    # peak gain are those of the product on a fine grid
    p = channel(c1s=2 * C1)
    f = hyad.grid(1e3, 1e6, 50)
    h = hyad.channel_bp(p, "8", f)
    want = hyad.ideal_bp(f, GMF, GMS, C1, C2) * hyad.ideal_bp(f, GMF, GMS, 2 * C1, C2)
    assert np.allclose(h, want, rtol=2e-3, atol=1e-4)
    fi = hyad.grid(1e3, 1e6, 4000)
    hi = np.abs(hyad.ideal_bp(fi, GMF, GMS, C1, C2) * hyad.ideal_bp(fi, GMF, GMS, 2 * C1, C2))
    fc, gc = hyad.predict_channel(p, "8")
    assert fc == pytest.approx(fi[np.argmax(hi)], rel=1e-3)
    assert gc == pytest.approx(hi.max(), rel=1e-3)
    assert gc < 0.9                    # stage 2 off-centre: the peaks no longer meet


def test_channel_stage2_carries_no_ambient():
    # 30 nA out of stage 1's gmS compresses stage 1 alone: stage 2's input is BP1, 0 at DC
    p = channel(iamb=30e-9)
    k = 1 - (30e-9 / (2 * NUT * GMS)) ** 2
    assert hyad.compression(p["codes"]["8"])[1] == pytest.approx(k, rel=2e-3)
    assert hyad.compression(hyad.stage2(p, "8"))[1] == pytest.approx(1.0, abs=1e-3)
    f = hyad.grid(1e3, 1e6, 20)
    want = hyad.ideal_bp(f, GMF, k * GMS, C1, C2) * hyad.ideal_bp(f, GMF, GMS, C1, C2)
    assert np.allclose(hyad.channel_bp(p, "8", f), want, rtol=3e-3, atol=1e-4)


def test_stage2_op_takes_stage1_bp_offset():
    # stage 1's BP leg sourcing 3 nA into A2: stage 2's gmS minus leg sinks it, so B2 sits above
    # VMID by 2 nUT atanh(3 nA / I0,S); a swapped sign puts it below
    code = ideal()["codes"]["8"]
    code["dc"]["iBP_F"] = code["dc"]["iBP_F"] + 3e-9
    vdf, vds = hyad.stage2_op(code)
    assert vdf == pytest.approx(0.0, abs=1e-5)
    assert vds == pytest.approx(2 * NUT * math.atanh(3e-9 / (2 * NUT * GMS)), rel=2e-3)


def test_channel_vmid_carries_both_stages_capacitor_currents():
    # ideal cores, VMID on 10 uS, PDR held: the current into VMID's impedance is what the
    # capacitors return to it, Is - sCpd (vA - vP) - LP1 + BP1 - LP2; stage 2's part, BP1 - LP2,
    # is about as large as stage 1's near f0
    p = channel(held=1e-5)
    p["pdr"]["y"] = 0 * p["pdr"]["y"] + 1e3
    f = hyad.grid(2e3, 500e3, 10)
    g, _ = hyad.channel_network(p, "8", f)
    inj = np.zeros((f.size, 6), dtype=complex)
    inj[:, 0], inj[:, 3] = 1.0, -1.0
    v = np.linalg.solve(g, -inj[..., None])[..., 0]
    va, vb, vm, vp, va2, vb2 = (v[:, i] for i in range(6))
    s = 2j * math.pi * f
    bp1, lp1, lp2 = GMF * (va - vm), GMS * (vb - vm), GMS * (vb2 - vm)
    want = 1.0 - s * CPD * (va - vp) - lp1 + bp1 - lp2
    assert np.allclose(1e-5 * vm, want, rtol=1e-6, atol=1e-9)
    assert np.max(np.abs(bp1 - lp2)) > 0.3


def test_peak_known_answers():
    f = hyad.grid(1e3, 1e6, 100)
    f0 = 31.7e3
    c2 = GMF * GMS / (C1 * (2 * math.pi * f0) ** 2)          # f0 off the grid's points
    h = hyad.ideal_bp(f, GMF, GMS, C1, c2)
    fc, gc = hyad.peak(f, h)
    assert fc == pytest.approx(f0, rel=2e-4)
    assert gc == pytest.approx(1.0, rel=1e-4)
    assert hyad.peak(f, 2 * h)[1] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("bad", ["nan", "end", "short", "order", "zero"])
def test_peak_bad_input_fails(bad):
    f = hyad.grid(1e3, 1e6, 20)
    h = hyad.ideal_bp(f, GMF, GMS, C1, C2)
    if bad == "nan":
        h[5] = np.nan
    elif bad == "end":
        h = 1 / f                      # falling all the way: no peak inside the sweep
    elif bad == "short":
        f, h = f[:2], h[:2]
    elif bad == "order":
        f = f[::-1]
    elif bad == "zero":
        h = 0 * h
    with pytest.raises(ValueError):
        hyad.peak(f, h)


def test_channel_params_round_trip(tmp_path):
    p = channel(c1s=1.5 * C1)
    params.save(p, str(tmp_path / "params.json"))
    q = params.load(str(tmp_path / "params.json"))
    assert hyad.predict_channel(q, "8") == pytest.approx(hyad.predict_channel(p, "8"))


@pytest.mark.parametrize("bad", ["no_c1s", "op_unknown_code", "op_nan", "c2s_zero"])
def test_channel_params_bad_fail(bad):
    raw = params._plain(channel())
    if bad == "no_c1s":
        del raw["ch"]["caps"]["c1s"]
    elif bad == "op_unknown_code":
        raw["ch"]["op"]["9"] = raw["ch"]["op"]["8"]
    elif bad == "op_nan":
        raw["ch"]["op"]["8"]["vds"] = float("nan")
    elif bad == "c2s_zero":
        raw["ch"]["caps"]["c2s"] = 0.0
    with pytest.raises(params.ParamError, match="ch"):
        params.check(raw)


# ---- the channel in the bench's script ---------------------------------------------------------

def test_channel_caps_read_from_hyad4():
    mims, wires = bench_module().cell_caps("hyad4")
    assert mims["c1s"] == [(pytest.approx(64.6e-6), pytest.approx(64.6e-6))]
    assert mims["c2s"] == [(pytest.approx(65.1e-6), pytest.approx(65.1e-6))] * 2
    assert len(mims["c2"]) == 2 and len(mims["cb"]) == 2
    assert set(wires) == {"cwa", "cwb", "cwm", "cwa2", "cwb2"}


def test_channel_caps_unknown_mim_fails(tmp_path):
    text = open(os.path.join(ROOT, "cells", "hyad4.spice")).read()
    path = tmp_path / "hyad4.spice"
    path.write_text(text.replace("XC1S A2   VMID", "XC1S A2   B2  "))
    mod = bench_module()
    with pytest.raises(mod.BenchError, match="no role"):
        mod.cell_caps("hyad4", str(path))
    path.write_text(text.replace("XC1S A2", "*XC1S A2"))
    with pytest.raises(mod.BenchError, match="c1s"):
        mod.cell_caps("hyad4", str(path))


WIRED4 = WIRED + """.subckt hyad4 VDD VSS IN
C0 IN VSS 10f
C1 b VSS 20f
C2 vmid VSS 40f
C3 a2 VSS 15f
C4 b2 VSS 12f
C5 a2 b2 2f
.ends
"""


def test_channel_wiring_known_answer():
    w = bench_module().top_wiring(WIRED4.replace(".subckt hyad_vdta A B VMID\n",
                                                 ".subckt hyad_vdta A B VMID BP\nC9 BP VSS 1f\n"),
                                  "hyad4")
    # IN 10 - 3; B 20 - 4; VMID 40 less two cores (2 each) and the DACs, conveyor, mid-rail
    # (1 + 1 + 2 + 10); A2 15 + 2 less the core's A (3) and BP (1); B2 12 + 2 less its B (4)
    assert w == pytest.approx({"cwa": 7e-15, "cwb": 16e-15, "cwm": 22e-15, "cwa2": 13e-15,
                               "cwb2": 10e-15})
    assert bench_module().top_wiring(WIRED, "hyad4") is None      # the channel not extracted


def test_channel_wiring_missing_net_fails():
    mod = bench_module()
    with pytest.raises(mod.BenchError, match="a2"):
        mod.top_wiring(WIRED4.replace("C3 a2 VSS 15f\n", "").replace("C5 a2 b2 2f\n", ""), "hyad4")


def test_guess_nodes_schematic_and_extracted():
    mod = bench_module()
    sch = ".subckt hyad_dac2 VDD VSS IREF\nX1 VDD VSS IREF hyad_dac nu=2\n.ends hyad_dac2\n"
    ext = ".subckt hyad_dac2 VDD VSS IREF\nX0 x1_pl IREF VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
    assert "xds.x1.pl" in mod.guess_nodes(sch) and "xds.x1_pl" not in mod.guess_nodes(sch)
    assert "xds.x1_pl" in mod.guess_nodes(ext) and "xds.x1.pl" not in mod.guess_nodes(ext)
    assert "xdf.pl" in mod.guess_nodes(ext)
    with pytest.raises(mod.BenchError):
        mod.guess_nodes(".subckt hyad_dac VDD\n.ends\n")


def write_ac(path, f, cols):
    """An ngspice wrdata AC file (wr_singlescale, wr_vecnames): complex columns as re, im pairs."""
    head = " frequency " + " ".join(f"{n} {n}" for n in cols)
    rows = [" ".join([f"{x:.12e}"] + [f"{c[i].real:.12e} {c[i].imag:.12e}" for c in cols.values()])
            for i, x in enumerate(f)]
    path.write_text(head + "\n" + "\n".join(rows) + "\n")


def test_channel_peak_from_a_run_file(tmp_path, monkeypatch):
    mod = bench_module()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    f = hyad.grid(1e3, 1e6, 100)
    h = hyad.ideal_bp(f, GMF, GMS, C1, C2) ** 2
    iin = -np.ones(f.size) + 0j
    write_ac(tmp_path / "ch_ac_08.dat", f, {"iin": iin, "bp": -2 * h})
    fc, gc = mod.channel_peak("ch_ac_08.dat")
    assert fc == pytest.approx(math.sqrt(GMF * GMS / (C1 * C2)) / (2 * math.pi), rel=1e-3)
    assert gc == pytest.approx(2.0, rel=1e-3)
    write_ac(tmp_path / "ch_ac_00.dat", f, {"iin": iin, "bp": 1 / f + 0j})
    with pytest.raises(mod.BenchError, match="end"):
        mod.channel_peak("ch_ac_00.dat")
    (tmp_path / "ch_ac_15.dat").write_text(" frequency iin iin\n1e3 garbled\n")
    with pytest.raises((mod.BenchError, mod.hp.PostError)):
        mod.channel_peak("ch_ac_15.dat")
    with pytest.raises((mod.BenchError, mod.hp.PostError)):
        mod.channel_peak("ch_ac_99.dat")


CH_LOG = """ch_f0_model_c00_khz = 13.71
ch_f0_sim_c00_khz = 13.63
ch_gain_model_c00 = 1.057
ch_gain_sim_c00 = 1.0596
ch_f0_model_c08_khz = 48.18
ch_f0_sim_c08_khz = 47.94
ch_gain_model_c08 = 1.0772
ch_gain_sim_c08 = 1.0787
ch_f0_model_c15_khz = 75.07
ch_f0_sim_c15_khz = 74.78
ch_gain_model_c15 = 1.0846
ch_gain_sim_c15 = 1.0858
ch_f0_err_pct = 0.6035
ch_gain_err_pct = 0.2455
"""


def run_channel_report(tmp_path, log):
    params.save(ideal(), str(tmp_path / "params.json"))
    (tmp_path / "command.log").write_text(log)
    doc = tmp_path / "doc.md"
    doc.write_text("head\n<!-- generated: model-channel -->\nold\n"
                   "<!-- end: model-channel -->\ntail\n")
    res = subprocess.run([sys.executable, "-m", "model.report", "channel", "--doc", str(doc),
                          "--run", "a run", str(tmp_path / "command.log")], cwd=ROOT,
                         capture_output=True, text=True)
    return res, doc.read_text()


def test_channel_report_table(tmp_path):
    res, text = run_channel_report(tmp_path, CH_LOG)
    assert res.returncode == 0, res.stderr
    assert "| test | 8 | 48.18 | 47.94 | 1.0772 | 1.0787 |" in text
    assert "| test | 1.2 | 27 | 0.60 | 0.25 |" in text
    assert "old" not in text and text.startswith("head") and text.endswith("tail\n")


def test_channel_report_fails_on_missing_figure(tmp_path):
    res, text = run_channel_report(tmp_path, CH_LOG.replace("ch_gain_sim_c15 = 1.0858\n", ""))
    assert res.returncode != 0
    assert "ch_gain_sim_c15" in res.stderr
    assert "old" in text
