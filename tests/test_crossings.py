# ------------------------------------------------------------------------------
# test_crossings.py  the crossings runner and table
# ------------------------------------------------------------------------------
"""Tests of the crossings scripts in benches/crossings/ (run: python3 -m pytest -q tests/test_crossings.py).

table.py reads what each crossing's signoff sim run left (its log, its decks, the figures that
the decks and post scripts printed) and writes docs/crossings.md; run.py starts those runs. Here
the records are made by hand in the formats that a trial run of signoff sim left, with known
answers; each garbled or missing piece must stop the table. No simulation runs here.
"""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bypath  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "crossings"))

run = bypath.load("crossings_run", os.path.join(ROOT, "benches", "crossings", "run.py"))
table = bypath.load("crossings_table", os.path.join(ROOT, "benches", "crossings", "table.py"))

BENCHES = ["mid_noise", "power"]

LOG = """\
power ss_hot temp=70.0 vdd=1.08: pavg=4.3979e-06, iavg=4.0721e-06, power_uw=4.3979, idd_ua=4.0721
mid_noise ss_hot temp=70.0 vdd=1.08: vmid_v=0.48467, imid_ua=0.49956, vn_max_nv=58.144
row power, met on the schematic: 4.39789 uW (at most 10) at ss_hot temp=70.0 vdd=1.08
row power_1v0, met on the schematic: 4.39789 uW (at most 10) at ss_hot temp=70.0 vdd=1.08
row mid_noise, missed on the schematic: 58.1444 nV/rtHz (at most 55) at ss_hot temp=70.0 vdd=1.08
Not a sign-off. Schematic of hyad_mid; runs in build/crossings/ss_hot/spec
"""

DECK = """\
* run at ss, 1.08 V, 70 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.option seed=1 reltol=1e-4 method=gear
.temp 70.0
.param vdd=1.08
.include cells.spice
"""

RUN_LOG = {
    "mid_noise": "No. of Data Rows : 1\nvmid_v = 0.484668\nimid_ua = 0.499558\n"
                 "noise points at 1000 Hz and 10000 Hz\nvn_max_nv = 58.1444\n",
    "power": "pavg                =  4.397890e-06 from=  2.000000e-04 to=  3.000000e-04\n"
             "power_uw = 4.39789\nidd_ua = 4.07212\n",
}

LIMITS = """\
kind = "models"
[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 0
[[spec]]
name = "power"
figure = "power.power_uw"
max = 10
unit = "uW"
corners = ["tt"]
[[spec]]
name = "power_1v0"
figure = "power.power_uw"
max = 10
unit = "uW"
stretch = true
at = {vdd = 1.0}
"""

HYAD = """\
include = "signoff/x.limits.toml"
[[bench]]
name = "mid_noise"
deck = "benches/mid_noise.sp"
[[bench]]
name = "power"
deck = "benches/power.sp"
[[spec]]
name = "mid_noise"
figure = "mid_noise.vn_max_nv"
max = 55
unit = "nV/rtHz"
"""

CROSS = """\
include = "signoff/x.toml"
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 70
res = "wcs"
cap = "wcs"
"""

CORNER = {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 70, "res": "wcs", "cap": "wcs"}


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


def make_runs(tmp_path, log=LOG, deck=DECK, run_log=None, exit_code=1):
    """A build/crossings folder as run.py leaves it, for one crossing, ss_hot."""
    runs = tmp_path / "crossings"
    src = runs / "src"
    write(str(src / "signoff" / "x.limits.toml"), LIMITS)
    write(str(src / "signoff" / "x.toml"), HYAD)
    write(str(src / "benches" / "crossings.toml"), CROSS)
    snap = {"commit": "0123456789abcdef", "uncommitted": ["cells/hyad.spice"],
            "taken": "2026-12-24T23:00:00+00:00", "sources": {"cells/hyad.spice": "aa"}}
    write(str(runs / "src.json"), json.dumps(snap))
    rec = {"crossing": "ss_hot", "corner": CORNER, "benches": BENCHES,
           "config": "benches/crossings.toml", "command": "signoff sim ... --corner ss_hot",
           "started": "2026-12-24T23:01:00+00:00", "finished": "2026-12-24T23:02:00+00:00",
           "exit": exit_code, "snapshot": snap}
    write(str(runs / "ss_hot.json"), json.dumps(rec))
    write(str(runs / "ss_hot.log"), log)
    for b in BENCHES:
        d = runs / "ss_hot" / "spec" / b / "ss_hot_temp_70.0_vdd_1.08"
        write(str(d / "run.sp"), deck)
        write(str(d / "run.log"), (run_log or RUN_LOG)[b])
    return runs


def make_doc(runs, tmp_path):
    doc = tmp_path / "crossings.md"
    code = table.main(["--runs", str(runs), "--doc", str(doc)])
    return code, (doc.read_text() if doc.exists() else None)


# ----------------------------------------------------------------------------------------------
# signoff sim's log

def test_log_verdicts_known():
    v = table.check_log(LOG, "ss_hot", BENCHES)
    assert v == {"power": ("met", "on the schematic: 4.39789 uW (at most 10) at ss_hot temp=70.0 vdd=1.08"),
                 "power_1v0": ("met", "on the schematic: 4.39789 uW (at most 10) at ss_hot temp=70.0 vdd=1.08"),
                 "mid_noise": ("missed", "on the schematic: 58.1444 nV/rtHz (at most 55) at ss_hot temp=70.0 vdd=1.08")}
    assert table.netlists(LOG) == "Schematic of hyad_mid"


@pytest.mark.parametrize("bad, why", [
    (LOG.replace("mid_noise ss_hot temp=70.0 vdd=1.08: vmid_v=0.48467, imid_ua=0.49956, vn_max_nv=58.144",
                 "mid_noise ss_hot temp=70.0 vdd=1.08: ngspice: Error: RHS \"v(x)\" invalid"), "failed"),
    (LOG.replace("power ss_hot temp", "power ff_hot temp"), "no figures from power"),
    (LOG.replace("row mid_noise, missed on the schematic", "row mid_noise, not measured: 1 of 1 runs gave no value"),
     "not measured"),
    (LOG.replace("row mid_noise, missed", "row mid_noise, judged"), "not understood"),
    (LOG + "row power, met on the schematic: 4.4 uW\n", "two verdicts"),
    ("\n".join(LOG.splitlines()[:-1]), "did not finish"),
])
def test_log_garbled_fails(bad, why):
    with pytest.raises(table.CrossingError, match=why):
        table.check_log(bad, "ss_hot", BENCHES)


# ----------------------------------------------------------------------------------------------
# figures and decks

def test_figures_known(tmp_path):
    write(str(tmp_path / "run.log"), RUN_LOG["power"])
    write(str(tmp_path / "post.log"), "q_min = 0.95984\nq_max = 1.04995\n")
    figs = table.read_figures(str(tmp_path))
    assert figs == {"pavg": 4.39789e-06, "power_uw": 4.39789, "idd_ua": 4.07212,
                    "q_min": 0.95984, "q_max": 1.04995}
    assert list(figs)[:3] == ["pavg", "power_uw", "idd_ua"]


@pytest.mark.parametrize("run_log, post_log, why", [
    (None, None, "missing"),
    ("Note: nothing printed\n", None, "no figure"),
    ("power_uw = nan\n", None, "finite"),
    ("power_uw = $&puw\n", None, "not a number"),
    ("power_uw = 4.4\n", "power_uw = 8.8\n", "printed twice"),
])
def test_figures_bad_fail(tmp_path, run_log, post_log, why):
    if run_log is not None:
        write(str(tmp_path / "run.log"), run_log)
    if post_log is not None:
        write(str(tmp_path / "post.log"), post_log)
    with pytest.raises(table.CrossingError, match=why):
        table.read_figures(str(tmp_path))


def test_deck_known_and_held_to_crossing(tmp_path):
    write(str(tmp_path / "run.sp"), DECK)
    cond = table.deck_conditions(str(tmp_path / "run.sp"))
    assert cond == {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 70.0, "vdd": 1.08}
    table.check_deck(cond, CORNER)
    for key, value in (("temp", 0), ("vdd", 1.2), ("process", "sf"), ("cap", "bcs")):
        with pytest.raises(table.CrossingError, match=key):
            table.check_deck(cond, dict(CORNER, **{key: value}))
    # passives typical when the corner names none
    with pytest.raises(table.CrossingError, match="cap"):
        table.check_deck(cond, {k: v for k, v in CORNER.items() if k != "cap"})


def test_deck_without_temperature_fails(tmp_path):
    write(str(tmp_path / "run.sp"), DECK.replace(".temp 70.0\n", ""))
    with pytest.raises(table.CrossingError, match="temp"):
        table.deck_conditions(str(tmp_path / "run.sp"))


def test_run_folder_must_be_one(tmp_path):
    (tmp_path / "spec" / "power" / "a").mkdir(parents=True)
    assert table.run_folder(str(tmp_path), "power").endswith(os.path.join("power", "a"))
    (tmp_path / "spec" / "power" / "b").mkdir()
    with pytest.raises(table.CrossingError, match="2 runs"):
        table.run_folder(str(tmp_path), "power")
    with pytest.raises(table.CrossingError, match="0 runs"):
        table.run_folder(str(tmp_path), "tune")


# ----------------------------------------------------------------------------------------------
# configuration and rows

def test_config_reads_includes(tmp_path):
    runs = make_runs(tmp_path)
    conf = table.Config(str(runs / "src"), "benches/crossings.toml")
    assert [c["name"] for c in conf.crossings] == ["ss_hot"]  # not the included ss
    assert sorted(conf.benches) == ["mid_noise", "power"]
    assert [r["name"] for r in conf.rows_of("power")] == ["power", "power_1v0"]
    conf.check_benches(BENCHES)
    with pytest.raises(table.CrossingError, match="no bench tune"):
        conf.check_benches(["power", "tune"])


def test_config_garbled_or_empty_fails(tmp_path):
    write(str(tmp_path / "a.toml"), "[[corner]\nname = 'x'\n")
    with pytest.raises(table.CrossingError, match="cannot read"):
        table.Config(str(tmp_path), "a.toml")
    write(str(tmp_path / "b.toml"), 'kind = "models"\n')
    with pytest.raises(table.CrossingError, match="no \\[\\[corner\\]\\]"):
        table.Config(str(tmp_path), "b.toml")
    write(str(tmp_path / "c.toml"), '[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 1.0\n')
    with pytest.raises(table.CrossingError, match="no temp"):
        table.Config(str(tmp_path), "c.toml")


def test_rows_at_their_own_supply_not_judged():
    row = {"name": "power_1v0", "figure": "power.power_uw", "max": 10, "at": {"vdd": 1.0}}
    assert not table.row_applies(row, CORNER)
    assert table.row_applies(row, dict(CORNER, vdd=1.0))
    assert table.row_applies({"name": "t", "figure": "tune.x", "at": {"temp": [0, 70]}}, CORNER)
    assert table.limit_text({"min": 0.8, "max": 1.2}) == "0.8 to 1.2"
    assert table.limit_text({"max": 55, "unit": "nV/rtHz"}) == "<= 55 nV/rtHz"
    assert table.limit_text({"min": 50, "unit": "kHz"}) == ">= 50 kHz"


# ----------------------------------------------------------------------------------------------
# the document

def test_document_known(tmp_path):
    code, doc = make_doc(make_runs(tmp_path), tmp_path)
    assert code == 0
    assert "Generated by `python3 benches/crossings/table.py" in doc
    assert "commit 0123456" in doc and "2026-12-24T23:01:00+00:00" in doc
    assert "| ss_hot | ss | 1.08 | 70 | wcs | 1 |" in doc
    # mid_noise: every printed figure, and signoff's verdict with the limit from the toml
    assert "| crossing | vmid_v | imid_ua | vn_max_nv | rows (limit): verdict |" in doc
    assert "| ss_hot | 0.4847 | 0.4996 | 58.14 | mid_noise (<= 55 nV/rtHz): **missed** |" in doc
    # power: the chosen figures; the 1.0 V stretch row is not judged at 1.08 V
    assert "| ss_hot | 4.398 | 4.072 | power (tt row) (<= 10 uW): met |" in doc
    assert "Not judged here: power_1v0." in doc
    assert "1 of 1 crossings miss a binding row" in doc


@pytest.mark.parametrize("change, why", [
    ("no_record", "no readable run record"),
    ("exit2", "exited 2"),
    ("figure", "printed no idd_ua"),
    ("verdict", "no verdict"),
    ("deck", "deck at temp"),
    ("snapshot", "another snapshot"),
])
def test_document_stops_on_a_bad_run(tmp_path, capsys, change, why):
    runs = make_runs(tmp_path, exit_code=2 if change == "exit2" else 1)
    if change == "no_record":
        os.remove(runs / "ss_hot.json")
    elif change == "figure":
        d = runs / "ss_hot" / "spec" / "power" / "ss_hot_temp_70.0_vdd_1.08"
        write(str(d / "run.log"), "power_uw = 4.39789\n")
    elif change == "verdict":
        write(str(runs / "ss_hot.log"), LOG.replace("row mid_noise, missed on the schematic: 58.1444 "
                                                    "nV/rtHz (at most 55) at ss_hot temp=70.0 vdd=1.08\n", ""))
    elif change == "deck":
        d = runs / "ss_hot" / "spec" / "power" / "ss_hot_temp_70.0_vdd_1.08"
        write(str(d / "run.sp"), DECK.replace(".temp 70.0", ".temp 27"))
    elif change == "snapshot":
        rec = json.loads((runs / "ss_hot.json").read_text())
        rec["snapshot"]["sources"] = {"cells/hyad.spice": "bb"}
        write(str(runs / "ss_hot.json"), json.dumps(rec))
    code, doc = make_doc(runs, tmp_path)
    assert code == 1 and doc is None
    assert why in capsys.readouterr().err


# ----------------------------------------------------------------------------------------------
# the runner

def test_runner_jobs_bounded():
    with pytest.raises(SystemExit):
        run.main(["--jobs", "4", "power"])
    with pytest.raises(SystemExit):
        run.main(["--jobs", "0", "power"])


def test_snapshot_hashes(tmp_path, monkeypatch):
    for top in run.SNAPSHOT:
        write(str(tmp_path / "tree" / top / "a.txt"), top)
    monkeypatch.setattr(run, "ROOT", str(tmp_path / "tree"))
    got = run.take_snapshot(str(tmp_path / "snap"))
    assert sorted(got) == ["benches/a.txt", "cells/a.txt", "layout/a.txt", "signoff/a.txt"]
    assert run.source_hashes(str(tmp_path / "snap")) == run.source_hashes(str(tmp_path / "tree"))
    write(str(tmp_path / "snap" / "cells" / "a.txt"), "edited")
    assert run.source_hashes(str(tmp_path / "snap")) != got
