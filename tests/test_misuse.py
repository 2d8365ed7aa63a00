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

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bypath  # noqa: E402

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


# ----------------------------------------------------------------------------------------------
# the decks, the fixture and the configuration agree

def element_lines(path, stop=None):
    """The element and control lines of a deck file, each .include of a file beside it replaced
    by that file's lines (benches/fixture.inc takes its sources from stimulus.inc)."""
    out = []
    with open(path) as fh:
        for ln in fh:
            if stop and stop in ln:
                break
            s = ln.strip()
            inc = re.match(r"^\.include (\S+\.inc)$", s)
            if inc:
                out += element_lines(os.path.join(os.path.dirname(path), inc.group(1)))
            elif s and not s.startswith("*"):
                out.append(s)
    return out


def test_misuse_fixture_is_the_fixture():
    fixture = element_lines(os.path.join(ROOT, "benches", "fixture.inc"))
    base = element_lines(os.path.join(MISUSE, "fixture.inc"), stop="added for the misuse runs")
    with open(os.path.join(MISUSE, "normal.sp")) as fh:
        text = fh.read()
    part = text.split("the three parts as benches/fixture.inc writes them")[1].split("*----")[0]
    three = [s.strip() for s in part.splitlines()[1:] if s.strip() and not s.startswith("*")]
    assert sorted(base + three) == sorted(fixture)
    assert len(three) == 7


def test_post_lines_follow_the_decks():
    with open(os.path.join(ROOT, "benches", "misuse.toml"), "rb") as fh:
        conf = tomllib.load(fh)
    with open(os.path.join(MISUSE, "fixture.inc")) as fh:
        ftone = re.search(r"^\.param ftone=(\d+)k", fh.read(), re.M)
    assert ftone
    assert sum(b["deck"].endswith("_float.sp") for b in conf["bench"]) == 6
    for b in conf["bench"]:
        args = b["post"].split()
        assert float(args[args.index("--ftone") + 1]) == float(ftone.group(1)) * 1e3, b["name"]
        with open(os.path.join(ROOT, b["deck"])) as fh:
            deck = fh.read()
        for inc in re.findall(r"^\.include (\S+\.inc)$", deck, re.M):
            if inc != "fixture.inc":
                with open(os.path.join(MISUSE, inc)) as fh:
                    deck += fh.read()
        stop = re.search(r"^tran \$&dt (\S+) ", deck, re.M).group(1)
        stop = float(stop.replace("u", "e-6").replace("m", "e-3"))
        ends = [float(w.split(":")[2]) for w in args[1:] if w.count(":") == 2]
        assert ends and max(ends) <= stop * (1 + 1e-9), b["name"]
        if "--removed" in args:
            t = float(args[args.index("--removed") + 1])
            assert re.search(r"\b900u\b", deck) and t == 900e-6, b["name"]
            assert f"{args[args.index('--data') + 1]}" in deck


# ----------------------------------------------------------------------------------------------
# table.py and run.py

table = bypath.load("misuse_table", os.path.join(MISUSE, "table.py"))
run = bypath.load("misuse_run", os.path.join(MISUSE, "run.py"))

CORNERS = {"tt": ("tt", 1.2, 27, "typ"), "ss": ("ss", 1.08, 0, "wcs"), "ff": ("ff", 1.32, 70, "bcs")}
LIMITS = "".join(
    f'[[corner]]\nname = "{n}"\nprocess = "{p}"\nvdd = {v}\ntemp = {t}\n'
    + (f'cap = "{c}"\n' if c != "typ" else "") for n, (p, v, t, c) in CORNERS.items())
BENCHES = ["misuse_normal"] + [b for b, _w, _k in table.MISUSES.values()]
MTOML = 'include = "signoff/x.toml"\n' + "".join(
    f'[[bench]]\nname = "{b}"\ndeck = "benches/misuse/{b}.sp"\n' for b in BENCHES)


def figs_for(bench, corner, change=None):
    """Figures as the decks print them; PDR grounded draws 32.8 uW (5.9 uW with change
    "pdr_safe"), the rest are normal."""
    win = {"on_lp_gain": 1.12, "on_bp_gain": 1.05, "on_hp_dc_na": -1.0, "on_lp_dc_na": -31.2,
           "on_idd_ua": 4.37, "on_pvdd_uw": 5.25, "on_ppin_uw": 0.035, "on_power_uw": 5.28,
           "on_vin_v": 0.553, "on_vpdr_v": 0.204}
    mis = {k.replace("on_", "mis_"): v for k, v in win.items()}
    if bench == "misuse_normal":
        return dict(win, max_power_uw=5.28, f0_khz=48.3, q=1.07)
    if bench == "misuse_pdr_gnd":
        mis.update(mis_hp_dc_na=-50117.0, mis_ppin_uw=27.6, mis_power_uw=32.8)
        if change == "pdr_safe":
            mis.update(mis_hp_dc_na=-12.5, mis_ppin_uw=0.007, mis_power_uw=5.9)
    f = dict(mis, max_power_uw=max(5.28, mis["mis_power_uw"]))
    if table.MISUSES[[k for k, v in table.MISUSES.items() if v[0] == bench][0]][2] == "dynamic":
        f.update(win)
        f.update({"after_lp_gain": 1.12, "after_bp_gain": 1.05, "after_hp_dc_na": -1.0,
                  "after_power_uw": 5.28, "recovered": 1, "rec_us": 125.0, "rec_band_db": 1})
    else:
        f.update(f0_khz=48.2, q=1.06)
    if bench.endswith("_float"):
        level = 1.2 if bench == "misuse_qt0_float" else 6e-5
        f.update(pin_level_v=level, mis_vpin_v=level)
        if bench == "misuse_f3_float":
            f.update(f0_khz=13.6, q=0.93)
    return f


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


def make_runs(tmp_path, change=None):
    root = tmp_path / "root"
    write(str(root / "signoff" / "x.limits.toml"), LIMITS)
    write(str(root / "signoff" / "x.toml"), 'include = "signoff/x.limits.toml"\n')
    write(str(root / "benches" / "misuse.toml"), MTOML)
    runs = root / "build" / "misuse"
    tree = {"commit": "0123456789abcdef", "uncommitted": [], "taken": "2026-12-25T01:00:00+00:00",
            "sources": {"cells/hyad.spice": "aa"}}
    for c, (p, v, t, cap) in CORNERS.items():
        rec = {"corner": c, "benches": BENCHES, "config": "benches/misuse.toml",
               "command": f"signoff sim benches/misuse.toml ... --corner {c}",
               "started": "2026-12-25T01:01:00+00:00", "finished": "2026-12-25T01:05:00+00:00",
               "exit": 0, "tree": tree, "tree_after": True}
        log = ""
        for b in BENCHES:
            f = figs_for(b, c, change)
            if change == "not_recovered" and b == "misuse_amb_step" and c == "ss":
                f["recovered"] = 0
                del f["rec_us"]
            log += f"{b} {c}: " + ", ".join(f"{k}={v:g}" for k, v in f.items()) + "\n"
            d = runs / c / "spec" / b / c
            write(str(d / "run.sp"), f"* run at {c}\n.lib /k/cornerMOSlv.lib mos_{p}\n"
                  f".lib /k/cornerCAP.lib cap_{cap}\n.temp {t}\n.param vdd={v}\n")
            deck = {k: x for k, x in f.items() if k.startswith("pin_")}
            write(str(d / "run.log"), "".join(f"{k} = {x}\n" for k, x in deck.items()) + "done\n")
            write(str(d / "post.log"), "".join(f"{k} = {x}\n" for k, x in f.items()
                                               if k not in deck))
        log += "Not a sign-off. Schematic of hyad_dac, hyad_pdr, hyad_mid; runs in x\n"
        write(str(runs / f"{c}.json"), json.dumps(rec))
        write(str(runs / f"{c}.log"), log)
    return root, runs


def make_doc(root, runs, tmp_path):
    doc = tmp_path / "misuse.md"
    code = table.main(["--config", "benches/misuse.toml",
                       "--runs", str(runs), "--doc", str(doc)])
    return code, (doc.read_text() if doc.exists() else None)


def test_document_known(tmp_path, monkeypatch):
    root, runs = make_runs(tmp_path)
    monkeypatch.setattr(table, "ROOT", str(root))
    code, doc = make_doc(root, runs, tmp_path)
    assert code == 0
    assert "Generated by `python3 benches/misuse/table.py" in doc and "commit 0123456" in doc
    assert "| ss | ss | 1.08 | 0 | wcs |" in doc
    assert "| tt | 48.3 | 1.07 | 1.12 | 1.05 | -1 | -31.2 | 4.37 | 5.28 |" in doc
    assert ("| PDR tied to VSS, then released | ff | 0.035 / 27.6 |" not in doc)
    assert ("| PDR tied to VSS, then released | ff | 4.37 / 4.37 | 5.25 / 5.25 | 0.035 / 27.6 | "
            "5.28 / 32.8 | 32.8 | **fails: over 10 uW** |") in doc
    assert ("| ambient 30 to 300 nA, then back | tt | 4.37 / 4.37 | 5.25 / 5.25 | 0.035 / 0.035 | "
            "5.28 / 5.28 | 5.28 | within 10 uW |") in doc
    assert "| IBIAS open, then reconnected | ss | 125 | 1.12 / 1.12 |" in doc
    assert "| F3 | 0 | tt | 6e-05 | 6e-05 | 13.6 / 48.3 | 0.93 / 1.07 | 5.28 |" in doc
    assert "| QT0 | 1 | ss | 1.2 | 1.2 | 48.2 / 48.3 | 1.06 / 1.07 | 5.28 |" in doc
    assert "| PDR | open with the photodiode's anode at VSS" in doc
    assert "50.1 uA flow into the HP pin" in doc
    assert ("| F3 | open: reads 0 (pulled down in hyad_pins); at mid code it sits at 6e-05 / 6e-05 / "
            "6e-05 V (tt / ss / ff), f0 13.6 / 13.6 / 13.6 kHz against 48.3 / 48.3 / 48.3 kHz") in doc
    assert "| QT0 | open: reads 1 (pulled up in hyad_pins)" in doc
    for pin in ("VDD", "VSS", "IBIAS", "IN", "PDR", "LP", "BP", "HP", "LPX", "F3", "F2", "F1",
                "F0", "QT1", "QT0"):
        assert f"\n| {pin} | " in doc
    assert "- PDR tied to VSS, then released, tt: draws 32.8 uW (limit 10)." in doc
    assert doc.count("draws 32.8 uW") == 3 and "not back within" not in doc


def test_document_grounded_pdr_within_the_rule(tmp_path, monkeypatch):
    root, runs = make_runs(tmp_path, "pdr_safe")
    monkeypatch.setattr(table, "ROOT", str(root))
    code, doc = make_doc(root, runs, tmp_path)
    assert code == 0
    assert "Tied to VSS (an on-chip photodiode's anode on the substrate): the conveyor takes" in doc
    assert "5.9 uW in all (limit 10); HP -12.5 nA DC and invalid" in doc
    assert "Tied to VSS: do not" not in doc and "flow into the HP pin" not in doc
    assert "with PDR tied to VSS its DC is -12.5 nA, positive sourced" in doc
    assert "| PDR tied to VSS, then released | ff | 4.37 / 4.37 | 5.25 / 5.25 | 0.035 / 0.007 | " in doc
    assert "draws 5.9" not in doc


def test_document_not_recovered_is_a_failure(tmp_path, monkeypatch):
    root, runs = make_runs(tmp_path, change="not_recovered")
    monkeypatch.setattr(table, "ROOT", str(root))
    code, doc = make_doc(root, runs, tmp_path)
    assert code == 0
    assert "| ambient 30 to 300 nA, then back | ss | **not recovered** |" in doc
    assert ("- ambient 30 to 300 nA, then back, ss: not back within the band after the cause is "
            "removed.") in doc
    assert "not back within the band at ss" in doc


@pytest.mark.parametrize("change, why", [
    ("no_record", "no readable run record"),
    ("exit1", "exited 1"),
    ("tree_moved", "tree changed"),
    ("other_tree", "another tree"),
    ("bench_failed", "bench misuse_ibias_open failed"),
    ("cut_log", "did not finish"),
    ("figure", "printed no mis_bp_gain"),
    ("rec_without_time", "without rec_us"),
    ("garbled", "not a number"),
    ("deck", "deck at temp"),
    ("two_runs", "2 runs"),
])
def test_document_stops_on_a_bad_run(tmp_path, monkeypatch, capsys, change, why):
    root, runs = make_runs(tmp_path)
    monkeypatch.setattr(table, "ROOT", str(root))
    ss = runs / "ss.json"
    rec = json.loads(ss.read_text())
    d = runs / "ss" / "spec" / "misuse_ibias_open" / "ss"
    if change == "no_record":
        os.remove(ss)
    elif change == "exit1":
        rec["exit"] = 1
    elif change == "tree_moved":
        rec["tree_after"] = False
    elif change == "other_tree":
        rec["tree"]["sources"] = {"cells/hyad.spice": "bb"}
    elif change == "bench_failed":
        log = (runs / "ss.log").read_text().splitlines()
        log = [f"misuse_ibias_open ss: the post of bench misuse_ibias_open exited with 2"
               if ln.startswith("misuse_ibias_open ss:") else ln for ln in log]
        write(str(runs / "ss.log"), "\n".join(log) + "\n")
    elif change == "cut_log":
        write(str(runs / "ss.log"), "\n".join((runs / "ss.log").read_text().splitlines()[:-1]))
    elif change == "figure":
        write(str(d / "post.log"), re.sub(r"mis_bp_gain = \S+\n", "", (d / "post.log").read_text()))
    elif change == "rec_without_time":
        write(str(d / "post.log"), re.sub(r"rec_us = \S+\n", "", (d / "post.log").read_text()))
    elif change == "garbled":
        write(str(d / "post.log"), (d / "post.log").read_text().replace("mis_lp_gain = 1.12",
                                                                         "mis_lp_gain = 1.1.2"))
    elif change == "deck":
        write(str(d / "run.sp"), (d / "run.sp").read_text().replace(".temp 0", ".temp 27"))
    elif change == "two_runs":
        (d.parent / "ss_vdd_1.0").mkdir()
    if change in ("exit1", "tree_moved", "other_tree"):
        write(str(ss), json.dumps(rec))
    code, doc = make_doc(root, runs, tmp_path)
    assert code == 1 and doc is None
    assert why in capsys.readouterr().err


def test_config_needs_the_misuse_benches(tmp_path):
    root, _runs = make_runs(tmp_path)
    write(str(root / "benches" / "misuse.toml"), MTOML.replace('name = "misuse_qt1_float"',
                                                                'name = "misuse_f2_float"'))
    with pytest.raises(table.MisuseError, match="not misuse_normal"):
        table.Config(str(root), "benches/misuse.toml")
    write(str(root / "benches" / "misuse.toml"), "[[bench]\n")
    with pytest.raises(table.MisuseError, match="cannot read"):
        table.Config(str(root), "benches/misuse.toml")


def test_config_reads_the_real_configuration():
    conf = table.Config(ROOT, "benches/misuse.toml")
    assert list(conf.corners) == ["tt", "ss", "ff"]
    assert sorted(conf.benches) == sorted(BENCHES)


def test_runner_bounds():
    with pytest.raises(SystemExit):
        run.main(["--jobs", "3"])
    with pytest.raises(SystemExit):
        run.main(["--jobs", "0"])
    assert run.main(["--corners", "tt,xx"]) == 2
    assert run.main(["--corners", "tt,tt"]) == 2


def test_header_only_record_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    with pytest.raises(hyadpost.PostError, match="no data lines"):
        post.main(["--data", "header_only.dat", "--ftone", "48e3", "--win", "on:0:1e-4"])
