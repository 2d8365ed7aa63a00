# ------------------------------------------------------------------------------
# test_rules.py  the project's own KLayout rules on cases with known answers
# ------------------------------------------------------------------------------
# rules/latchup.drc (LU.b) and rules/widemetal.drc (M1.e/f, Mn.e/f) run in KLayout on the small
# layouts of tests/cases/rules/draw.py, clean and violating, on every block as drawn by its
# script in layout/, and on the macro (layout/hyad.py) and the channel (layout/hyad4.py). KLayout
# missing is a failure, not a skip.
import importlib.util
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
RULES = os.path.join(ROOT, 'rules')

spec = importlib.util.spec_from_file_location('draw', os.path.join(ROOT, 'tests', 'cases', 'rules', 'draw.py'))
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def klayout():
    exe = shutil.which('klayout')
    assert exe, 'klayout is not on PATH: the rule scripts cannot run'
    return exe


def run_rule(script, gds, top, tmp):
    """Markers by rule name; raises if KLayout fails or writes no report."""
    report = os.path.join(str(tmp), '%s_%s.lyrdb' % (script, top))
    if os.path.exists(report):
        os.remove(report)
    r = subprocess.run([klayout(), '-b', '-r', os.path.join(RULES, script + '.drc'),
                        '-rd', 'input=' + os.path.abspath(gds), '-rd', 'top_cell=' + top,
                        '-rd', 'report=' + report], capture_output=True, text=True, timeout=300)
    if r.returncode != 0 or not os.path.exists(report):
        raise RuntimeError('%s on %s: exit %d, %s' % (script, gds, r.returncode, r.stderr[-400:]))
    counts = {}
    for item in ET.parse(report).getroot().find('items'):
        rule = item.find('category').text.strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


@pytest.fixture(scope='module')
def cases(tmp_path_factory):
    return draw.draw(str(tmp_path_factory.mktemp('rule_cases')))


@pytest.mark.parametrize('name', sorted(draw.CASES))
def test_case(name, cases, tmp_path):
    for script, want in draw.CASES[name].items():
        got = run_rule(script, cases[name], name, tmp_path)
        want = {k: v for k, v in want.items() if v}
        assert got == want, '%s on %s: %s, expected %s' % (script, name, got, want)


@pytest.mark.parametrize('script', ['latchup', 'widemetal'])
def test_missing_input_fails(script, tmp_path):
    with pytest.raises(RuntimeError):
        run_rule(script, os.path.join(str(tmp_path), 'absent.gds'), 'absent', tmp_path)


@pytest.mark.parametrize('script', ['latchup', 'widemetal'])
def test_garbled_input_fails(script, tmp_path):
    bad = os.path.join(str(tmp_path), 'garbled.gds')
    with open(bad, 'wb') as f:
        f.write(bytes(range(256)) * 4)
    with pytest.raises(RuntimeError):
        run_rule(script, bad, 'garbled', tmp_path)


def test_wrong_top_cell_fails(cases, tmp_path):
    with pytest.raises(RuntimeError):
        run_rule('latchup', cases['latchup_far'], 'no_such_cell', tmp_path)


# Every drawn block by its own script (the two DACs come from one), then the macro and the
# channel, which place the blocks as `make layout` drew them in build/gds.
DRAWN = [('hyad_vdta', [], 'hyad_vdta'), ('hyad_dac', ['1'], 'hyad_dac'),
         ('hyad_dac', ['2'], 'hyad_dac2'), ('hyad_pdr', [], 'hyad_pdr'), ('hyad_mid', [], 'hyad_mid'),
         ('hyad_pins', [], 'hyad_pins')]


@pytest.mark.parametrize('script,args,cell', DRAWN)
def test_block_is_clean(script, args, cell, tmp_path):
    # signoff's kind analog takes no own decks, so both rules run here on every drawn cell
    gds = os.path.join(str(tmp_path), cell + '.gds')
    r = subprocess.run([sys.executable, os.path.join(ROOT, 'layout', script + '.py')] + args + [gds],
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stderr[-800:]
    for script_ in ('latchup', 'widemetal'):
        assert run_rule(script_, gds, cell, tmp_path) == {}, (cell, script_)


@pytest.mark.parametrize('top', ['hyad', 'hyad4'])
def test_macro_is_clean(top, tmp_path):
    gds = os.path.join(str(tmp_path), top + '.gds')
    r = subprocess.run([sys.executable, os.path.join(ROOT, 'layout', top + '.py'), gds],
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stderr[-800:]
    for script in ('latchup', 'widemetal'):
        assert run_rule(script, gds, top, tmp_path) == {}, (top, script)
