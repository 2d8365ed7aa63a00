# ------------------------------------------------------------------------------
# test_device_range.py  every MOS of the cells within the kit models' L range
# ------------------------------------------------------------------------------
# The kit states its LV MOS models up to L = 10 um (review of the first build, S5): a longer
# channel is a series stack of separate instances on one gate. Every cell is read; none is a
# listed miss.
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "device_range"
L_MAX = 10e-6
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def number(text):
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[munp]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a length: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def devices(path):
    """(subckt, instance, model, L in m) for every MOS instance of a SPICE file."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, sub = [], None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            sub = words[1]
        elif words[0].lower() == ".ends":
            sub = None
        elif words[0][0] in "xXmM":
            model = next((w for w in words if w.lower() in MOS), None)
            if model is None:
                continue
            lw = [w for w in words if w.lower().startswith("l=")]
            if len(lw) != 1:
                raise ValueError(f"{path}: {words[0]} has no single l=")
            found.append((sub, words[0], model, number(lw[0][2:])))
    if not found:
        raise ValueError(f"{path}: no MOS device found")
    return found


def too_long(path, keep=lambda sub, name: True):
    return [(s, n, l) for s, n, _, l in devices(path) if keep(s, n) and l > L_MAX * (1 + 1e-9)]


# ---- the reader itself ----

def test_reader_known_answer():
    got = {n: l for _, n, _, l in devices(CASES / "ok.spice")}
    assert got == pytest.approx({"XA": 8e-6, "XB": 8e-6, "XC": 10e-6})
    assert too_long(CASES / "ok.spice") == []


def test_reader_finds_long_devices():
    bad = too_long(CASES / "long.spice")
    assert [(n, round(l * 1e6, 3)) for _, n, l in bad] == [("XA", 16.0), ("XB", 20.0)]


@pytest.mark.parametrize("name", ["garbled.spice", "missing.spice"])
def test_reader_refuses_garbled_or_missing(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        devices(CASES / name)


# ---- the cells ----

# DAC devices that mirror into the core: the tail diodes, their copies and the pair replica.
DAC_TAIL = re.compile(r"^X(TN|TNP|TP|RP|BCN1|BCP1)[AB]$", re.I)


def test_core_in_range():
    assert too_long(ROOT / "cells" / "hyad_vdta.spice") == []


def test_dac_tail_mirrors_in_range():
    names = [n for _, n, _, _ in devices(ROOT / "cells" / "hyad_dac.spice") if DAC_TAIL.match(n)]
    assert len(names) == 12
    assert too_long(ROOT / "cells" / "hyad_dac.spice", lambda s, n: DAC_TAIL.match(n)) == []


def test_dac_rest_in_range():
    assert too_long(ROOT / "cells" / "hyad_dac.spice", lambda s, n: not DAC_TAIL.match(n)) == []


def test_mid_in_range():
    assert too_long(ROOT / "cells" / "hyad_mid.spice") == []


def test_pdr_in_range():
    assert too_long(ROOT / "cells" / "hyad_pdr.spice") == []


def test_pins_in_range():
    assert too_long(ROOT / "cells" / "hyad_pins.spice") == []


def test_dac2_in_range():
    # the gmS DAC is one hyad_dac at nu = 2 (tested above), with no device of its own
    with pytest.raises(ValueError, match="no MOS device"):
        devices(ROOT / "cells" / "hyad_dac2.spice")
    assert "hyad_dac nu=2" in (ROOT / "cells" / "hyad_dac2.spice").read_text()


def test_every_cell_is_tested():
    # a new cell file must get its own test above
    tested = {"hyad", "hyad4", "hyad_vdta", "hyad_dac", "hyad_dac2", "hyad_mid", "hyad_pdr",
              "hyad_pins"}
    assert {p.stem for p in (ROOT / "cells").glob("*.spice")} == tested


def test_channel_in_range():
    # the channel hyad4 holds no MOS of its own either: the blocks (tested above) and capacitors
    with pytest.raises(ValueError, match="no MOS"):
        devices(ROOT / "cells" / "hyad4.spice")


def test_top_in_range():
    # the top cell holds no MOS of its own: only capacitors and the blocks
    with pytest.raises(ValueError, match="no MOS"):
        devices(ROOT / "cells" / "hyad.spice")
