# ------------------------------------------------------------------------------
# test_pdr_gnd.py  the measurement of benches/pdr_gnd.sp
# ------------------------------------------------------------------------------
"""Tests of the pdr_gnd deck's measurement (run: python3 -m pytest -q tests/test_pdr_gnd.py).

The deck's .control block is run by ngspice on stub netlists with the fixture's node and source
names: a resistor that draws a known supply current, a current source on HP behind the 0 V sense
vhp, and a current-controlled source that sets BP's signal gain. Known answers, the sign of HP's
current both ways, a dead filter and a missing sense.
"""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "pdr_gnd.sp")
# ngspice's echo drops the spaces around "=" in a line that holds "gnd" ("pdr_gnd_uw=5.31"), and
# signoff reads both forms
FIG_RE = re.compile(r"^([a-z_0-9]+) ?= ?(\S+)$", re.M)


def control():
    text = open(DECK).read()
    m = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert m, "pdr_gnd.sp has no .control block"
    return m.group(0)


def stub(r_vdd=240e3, i_hp_sink=10e-6, gain=0.75, with_vhp=True):
    """A netlist with the names the deck reads: vdd, vhp (HP's sense), vbp, vpd, pdr."""
    lines = ["* stub for the pdr_gnd measurement",
             "vdd vdd 0 dc 1.2",
             f"rdd vdd 0 {r_vdd}",
             "vhold hold 0 0.55"]
    if with_vhp:
        lines += ["vhp hp hold 0", f"ihp hp 0 dc {i_hp_sink}"]
    else:
        lines += [f"ihp hold 0 dc {i_hp_sink}"]
    lines += ["vpd in pdk 0",
              "ipd pdk pdr dc 0 ac 1",
              "rin in 0 1k",
              "vpgnd pdr 0 0",
              # BP's current: gain times the current delivered into node A (-i(vpd))
              "vbp bp 0 0",
              f"fbp 0 bp vpd {gain}",
              "rbp bp 0 1"]
    return "\n".join(lines) + "\n" + control() + ".end\n"


def run(tmp_path, netlist):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the pdr_gnd measurement cannot be tested")
    deck = tmp_path / "stub.sp"
    deck.write_text(netlist)
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       cwd=tmp_path, timeout=120)
    return dict(FIG_RE.findall(p.stdout)), p.stdout + p.stderr


def test_known_answer(tmp_path):
    # 5 uA from 1.2 V (6 uW) and 10 uA sunk by HP at 0.55 V (5.5 uW): 11.5 uW
    figs, log = run(tmp_path, stub())
    assert float(figs["pdr_gnd_vdd_uw"]) == pytest.approx(6.0, rel=1e-3), log
    assert float(figs["pdr_gnd_hp_uw"]) == pytest.approx(5.5, rel=1e-3), log
    assert float(figs["pdr_gnd_ihp_ua"]) == pytest.approx(-10.0, rel=1e-3), log
    assert float(figs["pdr_gnd_uw"]) == pytest.approx(11.5, rel=1e-3), log
    assert abs(float(figs["pdr_v"])) < 1e-9


def test_factor_two_in_hp_shows(tmp_path):
    figs, log = run(tmp_path, stub(i_hp_sink=20e-6))
    assert float(figs["pdr_gnd_hp_uw"]) == pytest.approx(11.0, rel=1e-3), log
    assert float(figs["pdr_gnd_uw"]) == pytest.approx(17.0, rel=1e-3), log


def test_sourcing_hp_counts_as_delivered(tmp_path):
    # HP sourcing 2 uA into the hold: that power left the supply and is not dissipated here
    figs, log = run(tmp_path, stub(i_hp_sink=-2e-6))
    assert float(figs["pdr_gnd_ihp_ua"]) == pytest.approx(2.0, rel=1e-3), log
    assert float(figs["pdr_gnd_hp_uw"]) == pytest.approx(-1.1, rel=1e-3), log
    assert float(figs["pdr_gnd_uw"]) == pytest.approx(6.0 - 1.1, rel=1e-3), log


def test_supply_factor_two_shows(tmp_path):
    figs, log = run(tmp_path, stub(r_vdd=120e3))
    assert float(figs["pdr_gnd_vdd_uw"]) == pytest.approx(12.0, rel=1e-3), log
    assert float(figs["pdr_gnd_uw"]) == pytest.approx(17.5, rel=1e-3), log


def test_dead_filter_gives_no_figure(tmp_path):
    figs, log = run(tmp_path, stub(gain=0.01))
    assert "pdr_gnd_uw" not in figs, log
    assert float(figs["bp_gain_32k"]) == pytest.approx(0.01, rel=1e-3)
    assert "not a working bandpass" in log


def test_missing_hp_sense_gives_no_figure(tmp_path):
    figs, log = run(tmp_path, stub(with_vhp=False))
    assert "pdr_gnd_uw" not in figs, log
