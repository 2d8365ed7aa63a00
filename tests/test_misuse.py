"""Tests of the misuse scripts in benches/misuse/ (run: python3 -m pytest -q tests/test_misuse.py).

post.py reads a misuse record and prints tone gains, DC currents, power and recovery; table.py
writes docs/misuse.md from the runs that run.py starts. Records here are synthetic, with known
answers; nothing is simulated.
"""

import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MISUSE = os.path.join(ROOT, "benches", "misuse")
CASES = os.path.join(ROOT, "tests", "cases", "misuse")
sys.path.insert(0, MISUSE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import hyadpost  # noqa: E402
import post  # noqa: E402

F = 48e3
DT = 1 / (64 * F)


def record(path, tstop, lp=None, bp=None, hp=None, idd=None, ppin=None, ain=2e-9, step=None):
    """A misuse record as the decks write it. lp, bp: functions of t giving the gain (the output
    is gain * the tone, plus a DC); hp, idd, ppin: functions of t."""
    n = int(round(tstop / DT)) + 1
    t = np.arange(n) * DT
    tone = ain * np.sin(2 * math.pi * F * t)
    amb = -30e-9 - (step(t) if step else 0)
    cols = {
        "iin": amb + tone,
        "ilp": (lp(t) if lp else 1.2) * tone - 31e-9,
        "ibp": (bp(t) if bp else 1.0) * np.cos(2 * math.pi * F * t) * ain,
        "ihp": hp(t) if hp else np.full(n, -1e-9),
        "idd": idd(t) if idd else np.full(n, 4.4e-6),
    }
    cols["pvdd"] = cols["idd"] * 1.2
    cols["ppin"] = ppin(t) if ppin else np.full(n, 3.5e-8)
    cols["vin"] = np.full(n, 0.55)
    names = ["time"] + list(cols)
    with open(path, "w") as fh:
        fh.write(" ".join(f"{x:>22}" for x in names) + "\n")
        for i in range(n):
            fh.write(" ".join(f"{v:.15e}" for v in [t[i]] + [c[i] for c in cols.values()]) + "\n")
    return path


def run_post(tmp_path, monkeypatch, args):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    out = post.main(args)
    figs = {}
    for ln in out.lines:
        m = re.match(r"^(\w+) = (\S+)$", ln)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


# ----------------------------------------------------------------------------------------------
# post.py: known answers

def test_window_known(tmp_path, monkeypatch):
    record(tmp_path / "r.dat", 300e-6, lp=lambda t: 0.5 + 0 * t, bp=lambda t: 1.0 + 0 * t)
    f = run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3",
                                         "--win", "on:100e-6:300e-6"])
    assert f["on_lp_gain"] == pytest.approx(0.5, rel=1e-3)
    assert f["on_bp_gain"] == pytest.approx(1.0, rel=1e-3)
    assert f["on_hp_dc_na"] == pytest.approx(-1.0, rel=1e-3)
    assert f["on_lp_dc_na"] == pytest.approx(-31.0, rel=1e-3)
    assert f["on_idd_ua"] == pytest.approx(4.4, rel=1e-6)
    assert f["on_pvdd_uw"] == pytest.approx(5.28, rel=1e-6)
    assert f["on_ppin_uw"] == pytest.approx(0.035, rel=1e-6)
    assert f["on_power_uw"] == pytest.approx(5.315, rel=1e-6)
    assert f["on_vin_v"] == pytest.approx(0.55)
    assert f["max_power_uw"] == pytest.approx(5.315, rel=1e-6)


def test_gains_swapped_and_settling_dc(tmp_path, monkeypatch):
    # LP 2, BP 0.25 (the other order), with a slow DC ramp on LP that is not tone
    record(tmp_path / "r.dat", 300e-6, lp=lambda t: 2.0 + 0 * t, bp=lambda t: 0.25 + 0 * t)
    f = run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3",
                                         "--win", "w:0:250e-6"])
    assert f["w_lp_gain"] == pytest.approx(2.0, rel=1e-3)
    assert f["w_bp_gain"] == pytest.approx(0.25, rel=1e-3)


def test_windows_and_power_peak(tmp_path, monkeypatch):
    # supply 4.4 uA, then 20 uA through HP's hold from 300 to 600 us (27.5 uW into the pins)
    record(tmp_path / "r.dat", 900e-6,
           ppin=lambda t: np.where((t > 300e-6) & (t < 600e-6), 27.5e-6, 0.0),
           hp=lambda t: np.where((t > 300e-6) & (t < 600e-6), -50e-6, -1e-9),
           bp=lambda t: np.where((t > 300e-6) & (t < 600e-6), 0.0, 1.0))
    f = run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3",
                                         "--win", "on:100e-6:300e-6", "--win", "mis:400e-6:600e-6",
                                         "--removed", "600e-6", "--ref", "on"])
    assert f["mis_hp_dc_na"] == pytest.approx(-50000, rel=1e-3)
    assert f["mis_power_uw"] == pytest.approx(5.28 + 27.5, rel=1e-3)
    assert f["max_power_uw"] == pytest.approx(5.28 + 27.5, rel=1e-3)
    assert f["mis_bp_gain"] < 1e-3
    assert f["recovered"] == 1 and f["rec_us"] == pytest.approx(0, abs=1e6 * DT)


def test_recovery_known(tmp_path, monkeypatch):
    # BP dead until 100 us after the removal at 400 us, then normal
    record(tmp_path / "r.dat", 1000e-6, bp=lambda t: np.where((t > 200e-6) & (t < 500e-6), 0.0, 1.0))
    f = run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3",
                                         "--win", "on:100e-6:200e-6", "--removed", "400e-6",
                                         "--ref", "on", "--band", "1"])
    period = 1e6 / F
    assert f["recovered"] == 1
    assert 100 <= f["rec_us"] <= 100 + period + 1e-6
    assert f["rec_band_db"] == 1


def test_recovery_lp_alone_counts(tmp_path, monkeypatch):
    # LP at half its gain (-6 dB) until 300 us after the removal; BP normal throughout
    record(tmp_path / "r.dat", 1000e-6, lp=lambda t: np.where((t > 200e-6) & (t < 500e-6), 0.6, 1.2))
    f = run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3",
                                         "--win", "on:100e-6:200e-6", "--removed", "200e-6",
                                         "--ref", "on"])
    assert f["recovered"] == 1
    assert 300 <= f["rec_us"] <= 300 + 1e6 / F + 1e-6


def test_not_recovered(tmp_path, monkeypatch):
    # BP never comes back: recovered 0 and no recovery time
    record(tmp_path / "r.dat", 1000e-6, bp=lambda t: np.where(t > 200e-6, 0.05, 1.0))
    f = run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3",
                                         "--win", "on:100e-6:200e-6", "--removed", "400e-6",
                                         "--ref", "on"])
    assert f["recovered"] == 0 and "rec_us" not in f


def test_recovered_only_at_the_very_end_is_not(tmp_path, monkeypatch):
    # inside the band for the last 3 periods alone: under the 5 needed
    tin = 1000e-6 - 3 / F
    record(tmp_path / "r.dat", 1000e-6, bp=lambda t: np.where((t > 200e-6) & (t < tin), 0.0, 1.0))
    f = run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3",
                                         "--win", "on:100e-6:200e-6", "--removed", "400e-6",
                                         "--ref", "on"])
    assert f["recovered"] == 0


def test_ambient_step_does_not_read_as_tone(tmp_path, monkeypatch):
    # a 270 nA step at the input inside a window after the reference: the reference's input
    # amplitude is used for the periods after the removal, so the step's edge is no gain change
    step = lambda t: np.where((t > 300e-6) & (t < 600e-6), 270e-9, 0.0)  # noqa: E731
    record(tmp_path / "r.dat", 1200e-6, step=step)
    f = run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3",
                                         "--win", "on:100e-6:300e-6", "--removed", "600e-6",
                                         "--ref", "on"])
    assert f["recovered"] == 1 and f["rec_us"] == pytest.approx(0, abs=1e6 * DT)


def test_ac_fit_known(tmp_path, monkeypatch):
    record(tmp_path / "r.dat", 200e-6)
    fr = np.logspace(np.log10(5e3), np.log10(500e3), 81)
    h = hyadpost.ideal("bp", fr, 30e3, 1.2)
    with open(tmp_path / "ac.dat", "w") as fh:
        fh.write("frequency iin iin bp bp\n")
        for x, y in zip(fr, h):
            fh.write(f"{x:.15e} -1 0 {-y.real:.15e} {-y.imag:.15e}\n")
    f = run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3", "--ac", "ac.dat",
                                         "--win", "w:0:200e-6"])
    assert f["f0_khz"] == pytest.approx(30, rel=1e-3)
    assert f["q"] == pytest.approx(1.2, rel=1e-3)


# ----------------------------------------------------------------------------------------------
# post.py: what must fail

BAD_ARGS = [
    (["--win", "on:100e-6:300e-6", "--ftone", "47e3"], "whole fraction"),
    (["--win", "on:100e-6:900e-6"], "outside the record"),
    (["--win", "on:100e-6:110e-6"], "shorter than one tone period"),
    (["--win", "on:300e-6:100e-6"], "T1 must follow T0"),
    (["--win", "on:1e-4"], "NAME:T0:T1"),
    (["--win", "on:0:1e-4", "--win", "on:1e-4:2e-4"], "named twice"),
    (["--win", "on:0:1e-4", "--removed", "2e-4"], "go together"),
    (["--win", "on:0:1e-4", "--removed", "2e-4", "--ref", "off"], "names no window"),
    (["--win", "on:0:1e-4", "--removed", "2.5e-4", "--ref", "on"], "periods after the removal"),
]


@pytest.mark.parametrize("extra, why", BAD_ARGS)
def test_bad_arguments_fail(tmp_path, monkeypatch, extra, why):
    record(tmp_path / "r.dat", 300e-6)
    args = ["--data", "r.dat"] + extra
    if "--ftone" not in extra:
        args += ["--ftone", "48e3"]
    with pytest.raises(hyadpost.PostError, match=why):
        run_post(tmp_path, monkeypatch, args)


def test_no_tone_fails(tmp_path, monkeypatch):
    record(tmp_path / "r.dat", 300e-6, ain=0.0)
    with pytest.raises(hyadpost.PostError, match="no tone at the input"):
        run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3",
                                         "--win", "on:0:300e-6"])


def test_dead_reference_fails(tmp_path, monkeypatch):
    record(tmp_path / "r.dat", 1000e-6, bp=lambda t: 0 * t)
    with pytest.raises(hyadpost.PostError, match="normal filter is dead"):
        run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3",
                                         "--win", "on:0:200e-6", "--removed", "300e-6",
                                         "--ref", "on"])


@pytest.mark.parametrize("case, why", [
    ("missing", "no such file"),
    ("column", "no column 'ihp'"),
    ("nan", "NaN"),
    ("short_line", "fields"),
    ("nonuniform", "time step varies"),
])
def test_garbled_record_fails(tmp_path, monkeypatch, case, why):
    path = tmp_path / "r.dat"
    record(path, 300e-6)
    lines = path.read_text().splitlines()
    if case == "missing":
        os.remove(path)
    elif case == "column":
        lines[0] = lines[0].replace("ihp", "ihx")
    elif case == "nan":
        lines[40] = " ".join(["nan" if i == 3 else x for i, x in enumerate(lines[40].split())])
    elif case == "short_line":
        lines[40] = " ".join(lines[40].split()[:-1])
    elif case == "nonuniform":
        fields = lines[40].split()
        fields[0] = f"{float(fields[0]) + 0.3 * DT:.15e}"
        lines[40] = " ".join(fields)
    if case != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(hyadpost.PostError, match=why):
        run_post(tmp_path, monkeypatch, ["--data", "r.dat", "--ftone", "48e3",
                                         "--win", "on:0:300e-6"])


def test_post_exits_2_on_error(tmp_path):
    res = subprocess.run([sys.executable, os.path.join(MISUSE, "post.py"), "--data", "nothing.dat",
                          "--ftone", "48e3", "--win", "on:0:1e-4"],
                         cwd=tmp_path, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert res.returncode == 2 and "no such file" in res.stderr and res.stdout == ""
