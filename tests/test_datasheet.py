# ------------------------------------------------------------------------------
# test_datasheet.py  the datasheet scripts: known answers, bad inputs
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "datasheet"))
import plots  # noqa: E402
import characteristics as table  # noqa: E402
import hyadpost as hp  # noqa: E402


def tune_log(path, f0_of_code, q_of_qt):
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "post.log"), "w") as fh:
        for k in range(16):
            fh.write(f"f0_c{k:02d}_khz = {f0_of_code(k)}\n")
        for k in range(4):
            fh.write(f"q_qt{k} = {q_of_qt[k]}\n")
        fh.write("contributor line without a figure\n")


def all_tune(spec, f0_of_code=lambda k: 15 + 3 * k, q=(0.9, 1.0, 1.1, 1.2)):
    for c in plots.CORNERS:
        for t in plots.TEMPS:
            tune_log(os.path.join(spec, "tune", f"{c}_temp_{t}"), f0_of_code, q)


# ---- known answers ---------------------------------------------------------------

def test_tuning_reads_every_code_and_qt(tmp_path):
    all_tune(str(tmp_path))
    f0, q = plots.tuning(str(tmp_path))
    assert set(f0) == {(c, t) for c in plots.CORNERS for t in plots.TEMPS}
    assert f0["ss", 70][0] == 15 and f0["ss", 70][15] == 60
    assert q["ff", 0] == [0.9, 1.0, 1.1, 1.2]


def test_noise_density_divides_by_the_transresistance(tmp_path):
    d = tmp_path / "noise" / "tt_temp_70"
    d.mkdir(parents=True)
    (d / "noise_mid.dat").write_text(
        " frequency onoise_spectrum\n 1e3 2e-6\n 1e4 1e-6\n")
    f, dens = plots.noise_density(str(tmp_path), "tt_temp_70", "mid")
    assert np.allclose(f, [1e3, 1e4])
    assert np.allclose(dens, [2e-15, 1e-15], rtol=1e-12)   # 1 uV/rtHz over 1 GOhm: 1 fA/rtHz


def test_responses_are_magnitudes_over_the_input(tmp_path):
    d = tmp_path / "resp" / "tt"
    d.mkdir(parents=True)
    head = " frequency iin iin lp lp bp bp hp hp\n"
    # iin = -1 (the bench's sign), lp = -2, bp = +0.5j, hp = 0.25
    row = " {f} -1 0 -2 0 0 0.5 0.25 0\n"
    for name in ("resp.dat", "resp_c00.dat"):
        (d / name).write_text(head + row.format(f=1e3) + row.format(f=2e3))
    r = plots.responses(str(tmp_path))
    f, h = r["mid"]
    assert np.allclose(h["lp"], 2) and np.allclose(h["bp"], 0.5) and np.allclose(h["hp"], 0.25)


def test_channel_curves_are_magnitudes_over_the_input(tmp_path):
    d = tmp_path / "ch_resp" / "tt"
    d.mkdir(parents=True)
    head = " frequency iin iin lp lp bp bp bp1 bp1\n"
    row = " {f} -1 0 -1 0 0 -0.25 3 0\n"        # bp = 0.25, bp1 = 3: unequal, not swapped
    for code in (0, 8, 15):
        (d / f"ch_c{code:02d}.dat").write_text(head + row.format(f=1e3) + row.format(f=2e3))
    r = plots.channel(str(tmp_path))
    f, h, h1 = r[8]
    assert np.allclose(h, 0.25) and np.allclose(h1, 3) and sorted(r) == [0, 8, 15]
    os.remove(d / "ch_c15.dat")
    with pytest.raises(plots.hp.PostError, match="no such file"):
        plots.channel(str(tmp_path))


def test_thd_csv_columns_by_corner(tmp_path):
    p = tmp_path / "thd.csv"
    p.write_text("amp_pct,tt,ss\n5,0.5,0.7\n50,6.0,4.0\n")
    amp, cols = plots.thd_csv(str(p))
    assert list(amp) == [5, 50]
    assert list(cols["tt"]) == [0.5, 6.0] and list(cols["ss"]) == [0.7, 4.0]


# ---- bad inputs fail ---------------------------------------------------------------

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(hp.PostError, match="no such run folder"):
        plots.tuning(str(tmp_path))


def test_missing_figure_fails(tmp_path):
    all_tune(str(tmp_path))
    log = tmp_path / "tune" / "ss_temp_0" / "post.log"
    log.write_text(log.read_text().replace("q_qt3 =", "q_qtX ="))
    with pytest.raises(hp.PostError, match="no figure q_qt3"):
        plots.tuning(str(tmp_path))


def test_repeated_figure_with_two_values_fails(tmp_path):
    p = tmp_path / "post.log"
    p.write_text("a = 1\na = 2\n")
    with pytest.raises(hp.PostError, match="twice"):
        plots.figures(str(p))


def test_garbled_data_file_fails(tmp_path):
    d = tmp_path / "startup" / "tt"
    d.mkdir(parents=True)
    (d / "startup.dat").write_text(" time vmid va vb\n 0 0.1 0.2 x\n")
    with pytest.raises(hp.PostError, match="unparsed"):
        plots.startup(str(tmp_path), "tt")


def test_garbled_thd_csv_fails(tmp_path):
    p = tmp_path / "thd.csv"
    p.write_text("amp_pct,tt\n5,0.5\n50,abc\n")
    with pytest.raises(hp.PostError, match="unparsed"):
        plots.thd_csv(str(p))


def test_command_without_spec_folder_exits_2(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "datasheet", "plots.py"),
                        str(tmp_path / "none"), str(tmp_path / "out"), "--run", "x"],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "no such spec folder" in r.stderr


# ---- characteristics.py ------------------------------------------------------------------------

CONFIG = '''include = "LIMITS"
[[spec]]
name = "gain"
figure = "b.gain"
min = 40
unit = "dB"
'''
LIMITS = '''[[spec]]
name = "noise"
figure = "b.n"
max = 0.3
unit = "nA"
[[spec]]
name = "q"
figure = "b.q"
min = 0.8
max = 1.2
'''


def project(tmp_path, values):
    (tmp_path / "lim.toml").write_text(LIMITS)
    (tmp_path / "cfg.toml").write_text(CONFIG.replace("LIMITS", str(tmp_path / "lim.toml")))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return str(tmp_path / "values.csv"), str(tmp_path / "cfg.toml")


def row_of(text, name):
    return [l for l in text.splitlines() if l.startswith(f"| {name} |")][0].split(" | ")


@pytest.mark.parametrize("order", [0, 1])
def test_table_picks_the_least_margin_in_both_orders(tmp_path, order):
    noise = ["noise,tt,0.20,nA,s\n", "noise,ss,0.28,nA,s\n"]
    gain = ["gain,tt,55,dB,s\n", "gain,ff,42,dB,s\n"]
    q = ["q,tt,1.00,,s\n", "q,ss,0.85,,s\n", "q,ff,1.17,,s\n"]   # ff: 0.03 from 1.2
    if order:
        noise, gain, q = noise[::-1], gain[::-1], q[::-1]
    v, c = project(tmp_path, "".join(noise + gain + q))
    text = table.table(c, v, "run X")
    assert row_of(text, "noise")[4:6] == ["0.28", "ss"]      # a max alone: the highest
    assert row_of(text, "gain")[4:6] == ["42", "ff"]         # a min alone: the lowest
    assert row_of(text, "q")[4:6] == ["1.17", "ff"]
    assert "run X" in text


def test_table_says_missed_and_not_measured(tmp_path):
    v, c = project(tmp_path, "noise,tt,0.31,nA,s\nq,tt,1.0,,s\n")
    text = table.table(c, v, "r")
    assert row_of(text, "noise")[-1].startswith("missed")
    assert row_of(text, "gain")[-1].startswith("not measured")


def test_table_source_says_schematic_only_when_simulated_so(tmp_path):
    v, c = project(tmp_path, "noise,tt,0.2,nA,configured\nq,tt,1.0,,configured\n"
                             "q,ss,1.1,,schematic\n")
    text = table.table(c, v, "r")
    assert row_of(text, "noise")[7] == "whole macro, extracted"
    assert row_of(text, "q")[7] == "whole macro, schematic"


def test_table_garbled_value_fails(tmp_path):
    v, c = project(tmp_path, "noise,tt,abc,nA,s\n")
    with pytest.raises(table.TableError, match="unparsed"):
        table.table(c, v, "r")


def test_table_stray_row_fails(tmp_path):
    v, c = project(tmp_path, "other,tt,1,,s\n")
    with pytest.raises(table.TableError, match="not in"):
        table.table(c, v, "r")


def test_table_missing_values_fails(tmp_path):
    _, c = project(tmp_path, "")
    with pytest.raises(table.TableError, match="no such file"):
        table.table(c, str(tmp_path / "none.csv"), "r")


def test_table_rewrites_between_markers_only(tmp_path):
    doc = tmp_path / "ds.md"
    doc.write_text(f"head\n{table.BEGIN}\nold\n{table.END}\ntail\n")
    table.rewrite(str(doc), "new")
    assert doc.read_text() == f"head\n{table.BEGIN}\nnew\n{table.END}\ntail\n"
    doc.write_text("no markers\n")
    with pytest.raises(table.TableError, match="needs one"):
        table.rewrite(str(doc), "new")


def test_channel_rows_make_their_own_table(tmp_path):
    v, c = project(tmp_path, "noise,tt,0.2,nA,configured\nch_gain,tt,1.1,,configured\n")
    with open(c, "a") as fh:
        fh.write('[[spec]]\nname = "ch_gain"\nfigure = "c.g"\nmin = 0.8\nmax = 1.2\n')
    main_text = table.table(c, v, "r")
    ch_text = table.table(c, v, "r", channel=True)
    assert "| ch_gain |" not in main_text and "| noise |" in main_text
    assert "| noise |" not in ch_text and row_of(ch_text, "ch_gain")[7] == "channel hyad4, extracted"
    doc = tmp_path / "ds.md"
    doc.write_text(f"a\n{table.BEGIN}\n{table.END}\nb\n{table.CH_BEGIN}\n{table.CH_END}\n")
    table.main([v, c, "--run", "r", "--doc", str(doc)])
    text = doc.read_text()
    assert text.index("| noise |") < text.index(table.CH_BEGIN) < text.index("| ch_gain |")
    doc.write_text(f"a\n{table.BEGIN}\n{table.END}\n")      # no place for the channel's rows
    with pytest.raises(table.TableError, match="channel begin"):
        table.main([v, c, "--run", "r", "--doc", str(doc)])


def test_noise_table_joins_resistor_source_names(tmp_path):
    # wrdata splits the kit resistor's source names at their spaces ("nr1_body 1/f noise")
    path = tmp_path / "noise_mid.dat"
    path.write_text(" frequency frequency inoise_spectrum onoise_n.x.xr1.nr1_body 1/f noise "
                    "onoise_spectrum\n 1e3 1e3 1e-9 2e-9 3e-9\n 2e3 2e3 1e-9 2e-9 3e-9\n")
    tab = plots.table(str(path), "noise")
    assert [n for n, _ in tab.vectors] == ["frequency", "inoise_spectrum",
                                           "onoise_n.x.xr1.nr1_body_1/f_noise", "onoise_spectrum"]
    path.write_text(" frequency onoise_a b onoise_spectrum\n 1e3 1 2 3\n")
    with pytest.raises(plots.hp.PostError):
        plots.table(str(path), "noise")
