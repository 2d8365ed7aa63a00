# ------------------------------------------------------------------------------
# test_post.py  the post scripts in benches/post/
# ------------------------------------------------------------------------------
"""Tests of the post scripts in benches/post/ (run: python3 -m pytest -q tests/test_post.py).

Each script is run as the benches run it, `python3 benches/post/X.py ARGS` with SIGNOFF_DIR set,
on data made here in wrdata's format (header of names, a complex vector as two columns under one
name), with known answers; plus the real ngspice noise file in tests/cases/post/.
"""

import contextlib
import io
import math
import os
import re
import runpy
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post")
CASES = os.path.join(ROOT, "tests", "cases", "post")

F0 = 43.5e3
Q0 = 0.9
CPD = 2e-12
C1 = 7.3e-12
G_HP = (C1 - CPD) / C1
FIG_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


# ----------------------------------------------------------------------------------------------
# helpers

def run_process(script, args, sdir, cwd=ROOT, signoff_dir=True):
    """Run the script as the benches do: python3 benches/post/X.py ARGS."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir:
        env["SIGNOFF_DIR"] = str(sdir)
    env["OPENBLAS_NUM_THREADS"] = env["OMP_NUM_THREADS"] = "1"
    p = subprocess.run([sys.executable, os.path.join(POST, script)] + [str(a) for a in args],
                       env=env, capture_output=True, text=True, cwd=cwd, timeout=60)
    return p.returncode, p.stdout, p.stderr


def run_inline(script, args, sdir):
    """The same, run in this interpreter as __main__ (a process start per case is too slow)."""
    path = os.path.join(POST, script)
    out, err = io.StringIO(), io.StringIO()
    old_argv, old_env = sys.argv, os.environ.get("SIGNOFF_DIR")
    sys.argv = [path] + [str(a) for a in args]
    os.environ["SIGNOFF_DIR"] = str(sdir)
    code = 0
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            try:
                runpy.run_path(path, run_name="__main__")
            except SystemExit as exc:
                code = exc.code if isinstance(exc.code, int) else (0 if exc.code is None else 1)
    finally:
        sys.argv = old_argv
        if old_env is None:
            os.environ.pop("SIGNOFF_DIR", None)
        else:
            os.environ["SIGNOFF_DIR"] = old_env
    return code, out.getvalue(), err.getvalue()


class Result:
    def __init__(self, code, stdout, stderr):
        self.returncode, self.stdout, self.stderr = code, stdout, stderr


def run(script, args, sdir, process=False):
    code, stdout, stderr = (run_process if process else run_inline)(script, args, sdir)
    figs = {}
    for line in stdout.splitlines():
        if "=" in line:
            m = FIG_RE.match(line)
            assert m, f"malformed figure line {line!r}"
            assert m.group(1) not in figs, f"figure {m.group(1)} printed twice"
            figs[m.group(1)] = float(m.group(2))
    return Result(code, stdout, stderr), figs


def ok(script, args, sdir, process=False):
    p, figs = run(script, args, sdir, process)
    assert p.returncode == 0, p.stderr
    return figs, p.stdout


def fails(script, args, sdir, words=(), process=False):
    p, figs = run(script, args, sdir, process)
    assert p.returncode != 0, p.stdout
    assert not figs, f"figures printed by a failed run: {figs}"
    assert p.stderr.strip(), "no message on stderr"
    for w in words:
        assert w in p.stderr, p.stderr
    return p.stderr


def fmt(v, digits=8):
    return f"{v: .{digits}e}"


def write_table(path, scale_name, scale, vecs, digits=8):
    """vecs: list of (name, array); a complex array takes two columns under the same name.
    digits: after the point, as wrdata prints them (8 by default, 15 after `set numdgt=15`)."""
    names = [scale_name]
    cols = [np.asarray(scale, dtype=float)]
    for name, arr in vecs:
        arr = np.asarray(arr)
        if np.iscomplexobj(arr):
            names += [name, name]
            cols += [arr.real, arr.imag]
        else:
            names.append(name)
            cols.append(arr.astype(float))
    lines = [" " + " ".join(f"{n:<15s}" for n in names)]
    for row in zip(*cols):
        lines.append(" " + " ".join(fmt(v, digits) for v in row))
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def ideal(kind, f, f0=F0, q=Q0, g=G_HP):
    w0 = 2 * math.pi * f0
    s = 2j * math.pi * np.asarray(f)
    d = s ** 2 + (w0 / q) * s + w0 ** 2
    return {"bp": (w0 / q) * s / d, "lp": w0 ** 2 / d + 0j, "hp": -g * s ** 2 / d}[kind]


def freqs(fmin=100.0, fmax=1e6, per_dec=20):
    n = int(round(per_dec * math.log10(fmax / fmin))) + 1
    return np.logspace(math.log10(fmin), math.log10(fmax), n)


IIN = 1e-9 * np.exp(0.3j)


def write_resp(path, f0=F0, q=Q0, lp=1.0, bp=1.0, hp=1.0, f=None, drop=()):
    """Biquad responses times iin; lp/bp/hp are factors (complex allowed) or callables of f."""
    f = freqs() if f is None else f
    vecs = [("iin", IIN * np.ones(f.size, dtype=complex))]
    for name, fac in (("lp", lp), ("bp", bp), ("hp", hp)):
        if name in drop:
            continue
        k = fac(f) if callable(fac) else fac
        vecs.append((name, IIN * k * ideal(name, f, f0, q)))
    write_table(path, "frequency", f, vecs)


def mutate(path, kind, column):
    """Break a written file: 'column' renames a column, 'garble' and 'nan' spoil one field."""
    with open(path) as fh:
        lines = fh.read().splitlines()
    names = lines[0].split()
    if kind == "column":
        lines[0] = " " + " ".join((n + "x") if n == column else n for n in names)
    else:
        row = lines[3].split()
        col = names.index(column)
        row[col] = "1.2.3e-0x" if kind == "garble" else "nan"
        lines[3] = " " + " ".join(row)
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def db(x):
    return 20 * math.log10(x)


# ----------------------------------------------------------------------------------------------
# bpfit

def test_bpfit_known_biquad(tmp_path):
    write_resp(tmp_path / "ac.dat")
    figs, _ = ok("bpfit.py", ["--data", "ac.dat"], tmp_path)
    assert figs["f0_khz"] == pytest.approx(43.5, rel=0.005)
    assert figs["q"] == pytest.approx(0.9, rel=0.005)


@pytest.mark.parametrize("f0,q", [(14.5e3, 1.22), (69e3, 0.5), (30e3, 3.0)])
def test_bpfit_other_biquads_sparse_grid(tmp_path, f0, q):
    write_resp(tmp_path / "ac.dat", f0=f0, q=q, f=freqs(1e3, 1e6, 10))
    figs, _ = ok("bpfit.py", ["--data", "ac.dat"], tmp_path)
    assert figs["f0_khz"] == pytest.approx(f0 / 1e3, rel=0.005)
    assert figs["q"] == pytest.approx(q, rel=0.005)


def test_bpfit_factor_two_in_q_shows(tmp_path):
    write_resp(tmp_path / "ac.dat", q=1.8)
    figs, _ = ok("bpfit.py", ["--data", "ac.dat"], tmp_path)
    assert figs["q"] == pytest.approx(1.8, rel=0.005)


def test_bpfit_rejects_real_vector(tmp_path):
    f = freqs()
    write_table(tmp_path / "ac.dat", "frequency", f,
                [("iin", np.ones(f.size)), ("bp", IIN * ideal("bp", f))])
    fails("bpfit.py", ["--data", "ac.dat"], tmp_path, ["iin", "real"])


def test_bpfit_rejects_lowpass_and_out_of_band(tmp_path):
    f = freqs()
    write_table(tmp_path / "ac.dat", "frequency", f,
                [("iin", IIN * np.ones(f.size)), ("bp", IIN * ideal("lp", f))])
    fails("bpfit.py", ["--data", "ac.dat"], tmp_path)
    f = freqs(100, 5e3)   # f0 = 43.5 kHz is outside this sweep
    write_resp(tmp_path / "ac2.dat", f=f)
    fails("bpfit.py", ["--data", "ac2.dat"], tmp_path)


def test_bpfit_too_few_points(tmp_path):
    write_resp(tmp_path / "ac.dat", f=np.array([30e3, 43.5e3, 60e3]))
    fails("bpfit.py", ["--data", "ac.dat"], tmp_path, ["points"])


def test_bpfit_no_header(tmp_path):
    write_resp(tmp_path / "ac.dat")
    with open(tmp_path / "ac.dat") as fh:
        text = fh.read().split("\n", 1)[1]
    with open(tmp_path / "ac.dat", "w") as fh:
        fh.write(text)
    fails("bpfit.py", ["--data", "ac.dat"], tmp_path, ["header"])


def test_bpfit_short_line(tmp_path):
    write_resp(tmp_path / "ac.dat")
    with open(tmp_path / "ac.dat", "a") as fh:
        fh.write(" 2.0e6 1.0 0.0\n")
    fails("bpfit.py", ["--data", "ac.dat"], tmp_path, ["fields"])


# ----------------------------------------------------------------------------------------------
# resp

RESP = ["--cpd", CPD, "--c1", C1]


def test_resp_ideal(tmp_path):
    write_resp(tmp_path / "ac.dat")
    figs, out = ok("resp.py", RESP + ["ac.dat"], tmp_path)
    assert figs["f0_khz"] == pytest.approx(43.5, rel=0.005)
    assert figs["q"] == pytest.approx(0.9, rel=0.005)
    for name in ("tf_err_db", "lp_err_db", "bp_err_db", "hp_err_db"):
        assert 0 <= figs[name] < 0.01, name
    for name in ("phase_err_deg", "lp_phase_deg", "bp_phase_deg", "hp_phase_deg"):
        assert 0 <= figs[name] < 0.1, name
    assert set(figs) == {"q", "f0_khz", "tf_err_db", "phase_err_deg", "lp_err_db", "bp_err_db",
                         "hp_err_db", "lp_phase_deg", "bp_phase_deg", "hp_phase_deg"}


def test_resp_factor_two_in_lp(tmp_path):
    write_resp(tmp_path / "ac.dat", lp=2.0)
    figs, _ = ok("resp.py", RESP + ["ac.dat"], tmp_path)
    assert figs["lp_err_db"] == pytest.approx(db(2), abs=0.02)
    assert figs["tf_err_db"] == pytest.approx(db(2), abs=0.02)
    assert figs["hp_err_db"] < 0.01


def test_resp_swapped_hp_sign(tmp_path):
    write_resp(tmp_path / "ac.dat", hp=-1.0)
    figs, _ = ok("resp.py", RESP + ["ac.dat"], tmp_path)
    assert figs["hp_phase_deg"] == pytest.approx(180, abs=0.1)
    assert figs["phase_err_deg"] == pytest.approx(180, abs=0.1)
    assert figs["hp_err_db"] < 0.01


def test_resp_hp_gain_not_unity(tmp_path):
    # an HP of gain -1 instead of -(C1 - Cpd)/C1 is 2.7 dB off
    write_resp(tmp_path / "ac.dat", hp=1 / G_HP)
    figs, _ = ok("resp.py", RESP + ["ac.dat"], tmp_path)
    assert figs["hp_err_db"] == pytest.approx(db(1 / G_HP), abs=0.02)


@pytest.mark.parametrize("order", [0, 1])
def test_resp_worst_of_both_orders(tmp_path, order):
    big_mag, small_mag = 10 ** (3 / 20), 10 ** (1 / 20)
    big_ph, small_ph = np.exp(-1j * math.radians(25)), np.exp(-1j * math.radians(10))
    if order == 0:
        write_resp(tmp_path / "ac.dat", lp=small_mag * big_ph, hp=big_mag * small_ph)
    else:
        write_resp(tmp_path / "ac.dat", lp=big_mag * small_ph, hp=small_mag * big_ph)
    figs, _ = ok("resp.py", RESP + ["ac.dat"], tmp_path)
    assert figs["tf_err_db"] == pytest.approx(3.0, abs=0.02)
    assert figs["phase_err_deg"] == pytest.approx(25.0, abs=0.05)
    lp, hp = (1.0, 3.0) if order == 0 else (3.0, 1.0)
    assert figs["lp_err_db"] == pytest.approx(lp, abs=0.02)
    assert figs["hp_err_db"] == pytest.approx(hp, abs=0.02)


def test_resp_band_limits(tmp_path):
    # errors below 2 kHz, above 200 kHz, or where the ideal is under -20 dB do not count
    def lp(f):
        return np.where((f < 1.9e3) | (f > 210e3), 3.0, 1.0)

    def hp(f):
        return np.where(f < 10e3, 3.0, 1.0)   # HP is under -20 dB below about 13 kHz

    write_resp(tmp_path / "ac.dat", lp=lp, hp=hp)
    figs, _ = ok("resp.py", RESP + ["ac.dat"], tmp_path)
    assert figs["tf_err_db"] < 0.01
    # ...and an error inside the band does
    write_resp(tmp_path / "ac2.dat", lp=lambda f: np.where(abs(f - 2.5e3) < 200, 2.0, 1.0))
    figs, _ = ok("resp.py", RESP + ["ac2.dat"], tmp_path)
    assert figs["lp_err_db"] == pytest.approx(db(2), abs=0.02)


def test_resp_tagged_files(tmp_path):
    write_resp(tmp_path / "mid.dat")
    write_resp(tmp_path / "c0.dat", f0=14.5e3, q=1.1, hp=-1.0)
    figs, _ = ok("resp.py", RESP + ["mid.dat", "c0.dat:c0"], tmp_path)
    assert figs["f0_khz"] == pytest.approx(43.5, rel=0.005)
    assert figs["f0_c0_khz"] == pytest.approx(14.5, rel=0.005)
    assert figs["q_c0"] == pytest.approx(1.1, rel=0.005)
    assert figs["phase_err_c0_deg"] == pytest.approx(180, abs=0.1)
    assert figs["tf_err_c0_db"] < 0.01
    assert figs["phase_err_deg"] < 0.1
    assert "lp_err_c0_db" not in figs


def test_resp_tag_rules(tmp_path):
    write_resp(tmp_path / "a.dat")
    fails("resp.py", RESP + ["a.dat:x"], tmp_path)
    fails("resp.py", RESP + ["a.dat", "a.dat"], tmp_path)
    fails("resp.py", RESP + ["a.dat", "a.dat:x", "a.dat:x"], tmp_path)
    fails("resp.py", RESP + ["a.dat", "b.dat:x"], tmp_path, ["b.dat"])
    fails("resp.py", ["--cpd", 8e-12, "--c1", C1, "a.dat"], tmp_path)


def test_resp_missing_hp(tmp_path):
    write_resp(tmp_path / "ac.dat", drop=("hp",))
    fails("resp.py", RESP + ["ac.dat"], tmp_path, ["hp"])


# ----------------------------------------------------------------------------------------------
# tune

def write_tune(sdir, lo, hi, qlaw, skip=None, zero=None):
    """f0 at QT k, code c: lo[k] * (hi[k]/lo[k])^(c/15); Q = qlaw(k, c)."""
    f = freqs(2e3, 500e3, 12)
    for k in range(4):
        for c in range(16):
            name = f"tune_q{k}_c{c:02d}.dat"
            if name == skip:
                continue
            f0 = lo[k] * (hi[k] / lo[k]) ** (c / 15)
            bp = IIN * ideal("bp", f, f0, qlaw(k, c))
            if name == zero:
                bp = 0 * bp
            write_table(sdir / name, "frequency", f, [("iin", IIN * np.ones(f.size)), ("bp", bp)])


QT_Q = [0.90, 1.00, 1.11, 1.22]


def tune_q(k, c):
    return QT_Q[k] * (1 + 0.1 * math.sin(c))


@pytest.mark.parametrize("order", [0, 1])
def test_tune_known(tmp_path, order):
    # QT 0 reaches lowest but not highest, QT 3 the reverse; given both ways round
    lo = [15e3, 16e3, 16.5e3, 17e3]
    hi = [60e3, 66e3, 68e3, 70e3]
    if order:
        lo, hi = lo[::-1], hi[::-1]
    write_tune(tmp_path, lo, hi, tune_q)
    figs, out = ok("tune.py", [], tmp_path)
    assert len([n for n in figs if re.match(r"f0_q\d_c\d\d_khz$", n)]) == 64
    assert figs["f0_min_khz"] == pytest.approx(17.0, rel=0.005)
    assert figs["f0_max_khz"] == pytest.approx(60.0, rel=0.005)
    f08 = lo[1] * (hi[1] / lo[1]) ** (8 / 15)
    assert figs["f0_c08_khz"] == pytest.approx(f08 / 1e3, rel=0.005)
    assert figs["f0_qt1_khz"] == pytest.approx(f08 / 1e3, rel=0.005)
    assert figs["q_c03"] == pytest.approx(tune_q(1, 3), rel=0.005)
    k3 = 0 if order else 3
    assert figs[f"f0_q{k3}_c15_khz"] == pytest.approx(70.0, rel=0.005)
    for k in range(4):
        qk = QT_Q[k] * (1 + 0.1 * math.sin(8))
        assert figs[f"q_qt{k}"] == pytest.approx(qk, rel=0.005)
        assert figs[f"qr_qt{k}"] == pytest.approx(QT_Q[k], rel=0.005)
        f0k = lo[k] * (hi[k] / lo[k]) ** (8 / 15)
        assert figs[f"f0r_qt{k}"] == pytest.approx(f0k / f08, rel=0.005)
    qs = [tune_q(1, c) for c in range(16)]
    assert figs["q_min"] == pytest.approx(min(qs), rel=0.005)
    assert figs["q_max"] == pytest.approx(max(qs), rel=0.005)


@pytest.mark.parametrize("order", [0, 1])
def test_tune_q_extremes_both_orders(tmp_path, order):
    def qlaw(k, c):
        cc = 15 - c if order else c
        return 1.0 + (0.2 if cc == 3 else 0.0) - (0.15 if cc == 12 else 0.0)

    write_tune(tmp_path, [15e3] * 4, [65e3] * 4, qlaw)
    figs, _ = ok("tune.py", [], tmp_path)
    assert figs["q_max"] == pytest.approx(1.2, rel=0.005)
    assert figs["q_min"] == pytest.approx(0.85, rel=0.005)


def test_tune_missing_and_unfittable(tmp_path):
    lo, hi = [15e3] * 4, [65e3] * 4
    write_tune(tmp_path, lo, hi, tune_q, skip="tune_q3_c15.dat")
    fails("tune.py", [], tmp_path, ["tune_q3_c15.dat"])
    write_tune(tmp_path, lo, hi, tune_q, zero="tune_q2_c04.dat")
    fails("tune.py", [], tmp_path, ["tune_q2_c04.dat"])


# ----------------------------------------------------------------------------------------------
# pins

PIN_NAMES = ("f3", "f2", "f1", "f0", "qt1", "qt0")
PIN_REFS = ("00", "07", "11", "13", "14", "15")


def pin_f0(code):
    return 15e3 * (4.0 ** (code / 15))


def write_pins(sdir, moved=None, skip=None):
    """References at their codes' f0 and Q 1; each open pin at its reference's values, except
    moved = {(pin, base): (f0 factor, Q factor)}."""
    f = freqs(2e3, 500e3, 20)
    moved = moved or {}

    def put(name, f0, q):
        if name != skip:
            bp = IIN * ideal("bp", f, f0, q)
            write_table(sdir / name, "frequency", f, [("iin", IIN * np.ones(f.size)), ("bp", bp)])

    for rc in PIN_REFS:
        put(f"pins_ref_c{rc}.dat", pin_f0(int(rc)), 1.0)
    bits = {"f3": 8, "f2": 4, "f1": 2, "f0": 1}
    for base in ("00", "15"):
        for pin in PIN_NAMES:
            rc = int(base) & ~bits.get(pin, 0)
            kf, kq = moved.get((pin, base), (1.0, 1.0))
            put(f"pins_{pin}_c{base}_open.dat", pin_f0(rc) * kf, kq)


def test_pins_unmoved_reads_zero(tmp_path):
    write_pins(tmp_path)
    figs, _ = ok("pins.py", [], tmp_path)
    assert figs["pins_f0_dev_pct"] < 0.01
    assert figs["pins_q_dev_pct"] < 0.01


def test_pins_open_bit_reads_as_set(tmp_path):
    # F3 open at code 15 read as set: f0 of code 15 against the reference code 7 (x 2.09)
    k = pin_f0(15) / pin_f0(7)
    write_pins(tmp_path, moved={("f3", "15"): (k, 1.0)})
    figs, _ = ok("pins.py", [], tmp_path)
    assert figs["f0dev_f3_c15_pct"] == pytest.approx(100.0 * (k - 1), rel=0.01)
    assert figs["pins_f0_dev_pct"] == pytest.approx(100.0 * (k - 1), rel=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_pins_worst_both_orders_and_sign(tmp_path, order):
    # two pins off by -3% and +1.5% in f0 (either way round); the worst is the larger magnitude
    a, b = (("f1", "00"), ("f0", "15")) if order else (("f0", "15"), ("f1", "00"))
    write_pins(tmp_path, moved={a: (0.97, 1.0), b: (1.015, 1.0)})
    figs, _ = ok("pins.py", [], tmp_path)
    assert figs[f"f0dev_{a[0]}_c{a[1]}_pct"] == pytest.approx(-3.0, abs=0.02)
    assert figs[f"f0dev_{b[0]}_c{b[1]}_pct"] == pytest.approx(1.5, abs=0.02)
    assert figs["pins_f0_dev_pct"] == pytest.approx(3.0, abs=0.02)


def test_pins_q_row_counts_trim_pins_only(tmp_path):
    # QT0 open read as 0 (QT = 00): Q x 0.91, review T4; a code pin's Q change is not in the row
    write_pins(tmp_path, moved={("qt0", "00"): (1.0, 0.91), ("f2", "15"): (1.0, 0.5)})
    figs, _ = ok("pins.py", [], tmp_path)
    assert figs["pins_q_dev_pct"] == pytest.approx(9.0, abs=0.05)
    assert figs["qdev_f2_c15_pct"] == pytest.approx(-50.0, abs=0.1)


def test_pins_missing_and_garbled(tmp_path):
    for sub, skip in (("a", "pins_qt1_c15_open.dat"), ("b", "pins_ref_c13.dat")):
        (tmp_path / sub).mkdir()
        write_pins(tmp_path / sub, skip=skip)
        fails("pins.py", [], tmp_path / sub, [skip])
    (tmp_path / "c").mkdir()
    write_pins(tmp_path / "c")
    mutate(tmp_path / "c" / "pins_f2_c00_open.dat", "garble", "bp")
    fails("pins.py", [], tmp_path / "c", ["pins_f2_c00_open.dat"])


# ----------------------------------------------------------------------------------------------
# thd

def write_sine(path, f1, periods, harmonics, a1=20e-9, dc=30e-9, per_period=256, jitter=0.0,
               digits=15):
    n = periods * per_period
    t = np.arange(n + 1) / (per_period * f1)
    if jitter:
        t[n // 2] += jitter / (per_period * f1)
    x = dc + a1 * np.sin(2 * math.pi * f1 * t + 0.4)
    for h, rel in harmonics.items():
        x += rel * a1 * np.sin(2 * math.pi * h * f1 * t + 0.1 * h)
    write_table(path, "time", t, [("ibp", x)], digits=digits)


def test_thd_third_harmonic(tmp_path):
    write_sine(tmp_path / "t.dat", 43.5e3, 5, {3: 0.02})
    figs, _ = ok("thd.py", ["--periods", 5, "t.dat:mid"], tmp_path)
    assert figs["thd_mid_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figs["thd_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figs["a_mid_na"] == pytest.approx(20.0, rel=1e-3)


def test_thd_counts_harmonics_2_to_10_only(tmp_path):
    write_sine(tmp_path / "t.dat", 20e3, 4, {2: 0.01, 10: 0.02, 11: 0.5, 13: 0.3})
    figs, _ = ok("thd.py", ["--periods", 4, "t.dat:lo"], tmp_path)
    assert figs["thd_lo_pct"] == pytest.approx(100 * math.hypot(0.01, 0.02), rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_thd_worst_both_orders(tmp_path, order):
    write_sine(tmp_path / "a.dat", 43.5e3, 5, {3: 0.01})
    write_sine(tmp_path / "b.dat", 21e3, 5, {2: 0.025}, a1=10e-9)
    files = ["a.dat:mid", "b.dat:lo"] if order == 0 else ["b.dat:lo", "a.dat:mid"]
    figs, _ = ok("thd.py", ["--periods", 5] + files, tmp_path)
    assert figs["thd_pct"] == pytest.approx(2.5, rel=1e-3)
    assert figs["thd_mid_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figs["a_lo_na"] == pytest.approx(10.0, rel=1e-3)


def test_thd_rejects_bad_records(tmp_path):
    write_sine(tmp_path / "j.dat", 43.5e3, 5, {3: 0.02}, jitter=0.01)
    fails("thd.py", ["--periods", 5, "j.dat:x"], tmp_path, ["uniform"])
    # wrdata's default 9 digits cannot hold 1280 time steps to 1e-6: the deck must set numdgt
    write_sine(tmp_path / "d.dat", 43.5e3, 5, {3: 0.02}, digits=8)
    fails("thd.py", ["--periods", 5, "d.dat:x"], tmp_path, ["numdgt"])
    write_sine(tmp_path / "p.dat", 43.5e3, 10, {3: 0.02})
    fails("thd.py", ["--periods", 5, "p.dat:x"], tmp_path, ["periods"])
    write_sine(tmp_path / "s.dat", 43.5e3, 5, {3: 0.02}, per_period=16)
    fails("thd.py", ["--periods", 5, "s.dat:x"], tmp_path, ["few"])
    write_sine(tmp_path / "ok.dat", 43.5e3, 5, {3: 0.02})
    fails("thd.py", ["--periods", 5, "ok.dat"], tmp_path, ["tag"])
    fails("thd.py", ["--periods", 0, "ok.dat:x"], tmp_path)


# ----------------------------------------------------------------------------------------------
# sel

SEL = ["--f1", 32000, "--a1", 10e-9, "--f2", 100, "--a2", 30e-9]


def write_sel(path, b1, b2, tend=10e-3, dt=1e-6, digits=15):
    t = np.arange(int(round(tend / dt)) + 1) * dt
    x = (2e-9 + b1 * np.sin(2 * math.pi * 32e3 * t + 0.2)
         + b2 * np.sin(2 * math.pi * 100 * t + 1.0))
    write_table(path, "time", t, [("ibp", x)], digits=digits)


def test_sel_known(tmp_path):
    write_sel(tmp_path / "s.dat", 5e-9, 0.03e-9)
    figs, _ = ok("sel.py", ["--data", "s.dat"] + SEL, tmp_path)
    assert figs["sel_db"] == pytest.approx(db(0.5 / 0.001), abs=0.01)
    assert figs["bp_f1_na"] == pytest.approx(5.0, rel=1e-3)
    assert figs["bp_f2_na"] == pytest.approx(0.03, rel=1e-3)


def test_sel_factor_two_and_sign(tmp_path):
    write_sel(tmp_path / "s.dat", 10e-9, 0.03e-9)
    figs, _ = ok("sel.py", ["--data", "s.dat"] + SEL, tmp_path)
    assert figs["sel_db"] == pytest.approx(db(1.0 / 0.001), abs=0.01)
    # a flicker passed better than the tone gives a negative selectivity
    write_sel(tmp_path / "n.dat", 1e-9, 30e-9)
    figs, _ = ok("sel.py", ["--data", "n.dat"] + SEL, tmp_path)
    assert figs["sel_db"] == pytest.approx(db(0.1 / 1.0), abs=0.01)


def test_sel_min_gain(tmp_path):
    # a filter that passes nothing: both tones tiny, the ratio alone would read 40 dB
    write_sel(tmp_path / "d.dat", 0.01e-9, 0.0003e-9)
    figs, _ = ok("sel.py", ["--data", "d.dat"] + SEL, tmp_path)
    assert figs["sel_db"] == pytest.approx(40.0, abs=0.01)
    fails("sel.py", ["--data", "d.dat", "--min-g1", "0.5"] + SEL, tmp_path, ["min-g1"])
    write_sel(tmp_path / "s.dat", 6e-9, 0.03e-9)          # gain 0.6 passes a 0.5 floor
    figs, _ = ok("sel.py", ["--data", "s.dat", "--min-g1", "0.5"] + SEL, tmp_path)
    assert figs["bp_f1_na"] == pytest.approx(6.0, rel=1e-3)


def test_sel_whole_periods(tmp_path):
    write_sel(tmp_path / "s.dat", 5e-9, 0.03e-9, tend=10.5e-3)
    fails("sel.py", ["--data", "s.dat"] + SEL, tmp_path, ["whole"])
    write_sel(tmp_path / "u.dat", 5e-9, 0.03e-9, dt=20e-6)   # 32 kHz above Nyquist
    fails("sel.py", ["--data", "u.dat"] + SEL, tmp_path, ["Nyquist"])


def test_sel_nonuniform(tmp_path):
    write_sel(tmp_path / "s.dat", 5e-9, 0.03e-9)
    with open(tmp_path / "s.dat") as fh:
        lines = fh.read().splitlines()
    row = lines[100].split()
    row[0] = fmt(float(row[0]) * 1.001, 15)
    lines[100] = " " + " ".join(row)
    with open(tmp_path / "s.dat", "w") as fh:
        fh.write("\n".join(lines) + "\n")
    fails("sel.py", ["--data", "s.dat"] + SEL, tmp_path, ["uniform"])


# ----------------------------------------------------------------------------------------------
# step

def second_order_step(t, t0, q, f0, y0, dy):
    """Step response of w0^2 / (s^2 + (w0/Q) s + w0^2) from y0 by dy at t0."""
    w0 = 2 * math.pi * f0
    tau = np.clip(t - t0, 0, None)
    z = 1 / (2 * q)
    if z < 1:
        wd = w0 * math.sqrt(1 - z * z)
        r = 1 - np.exp(-z * w0 * tau) * (np.cos(wd * tau) + z / math.sqrt(1 - z * z)
                                         * np.sin(wd * tau))
    else:   # critically damped
        r = 1 - np.exp(-w0 * tau) * (1 + w0 * tau)
    return y0 + dy * r


def write_step(path, q=1.0, dy=10e-9, tstep=20e-6, tend=320e-6, dt=0.1e-6, f0=F0):
    t = np.arange(int(round(tend / dt)) + 1) * dt
    write_table(path, "time", t, [("ilp", second_order_step(t, tstep, q, f0, 30e-9, dy))])


@pytest.mark.parametrize("dy", [10e-9, -10e-9])
def test_step_q1_overshoot_either_sign(tmp_path, dy):
    write_step(tmp_path / "s.dat", dy=dy)
    figs, _ = ok("step.py", ["--data", "s.dat", "--tstep", 20e-6], tmp_path)
    assert figs["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi / math.sqrt(3)),
                                                  abs=0.05)   # 16.30%


def test_step_q2_and_critically_damped(tmp_path):
    write_step(tmp_path / "s.dat", q=2.0, tend=800e-6)
    figs, _ = ok("step.py", ["--data", "s.dat", "--tstep", 20e-6], tmp_path)
    assert figs["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi / math.sqrt(15)),
                                                  abs=0.05)   # 44.4%
    write_step(tmp_path / "c.dat", q=0.5)
    figs, _ = ok("step.py", ["--data", "c.dat", "--tstep", 20e-6], tmp_path)
    assert figs["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)


def test_step_rejects(tmp_path):
    write_step(tmp_path / "s.dat")
    fails("step.py", ["--data", "s.dat", "--tstep", 0.0], tmp_path, ["before"])
    fails("step.py", ["--data", "s.dat", "--tstep", 310e-6], tmp_path, ["short"])
    write_step(tmp_path / "z.dat", dy=1e-13)
    fails("step.py", ["--data", "z.dat", "--tstep", 20e-6], tmp_path, ["1e-12"])
    write_step(tmp_path / "u.dat", q=5.0, tend=200e-6)
    fails("step.py", ["--data", "u.dat", "--tstep", 20e-6], tmp_path, ["settled"])


# ----------------------------------------------------------------------------------------------
# startup

def write_startup(path, taus, finals, t0=2e-6, tend=250e-6, dt=0.05e-6, extra=()):
    t = np.arange(int(round(tend / dt)) + 1) * dt
    vecs = []
    for i, (tau, v) in enumerate(zip(taus, finals)):
        vecs.append((f"v{i}", v * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))))
    vecs += list(extra)
    write_table(path, "time", t, vecs)


def write_op(path, finals, offsets=None, names=None, rows=1):
    """The operating point file that startup.sp writes: one line, scale vdd, columns v0, v1, ...
    at the finals (plus offsets)."""
    offsets = offsets or [0.0] * len(finals)
    names = names or [f"v{i}" for i in range(len(finals))]
    write_table(path, "vdd", [1.2] * rows,
                [(n, [v + d] * rows) for n, v, d in zip(names, finals, offsets)])


def op_args(name="op.dat", tol=10e-3):
    return ["--op", name, "--op-tol", tol]


@pytest.mark.parametrize("order", [0, 1])
def test_startup_exponential_both_orders(tmp_path, order):
    taus, finals = [5e-6, 8e-6, 3e-6], [0.6, 0.55, 0.45]
    if order:
        taus, finals = taus[::-1], finals[::-1]
    write_startup(tmp_path / "s.dat", taus, finals)
    write_op(tmp_path / "op.dat", finals)
    figs, _ = ok("startup.py", ["--data", "s.dat", "--t0", 2e-6, "--band", 1e-3] + op_args(),
                 tmp_path)
    assert figs["settle_us"] == pytest.approx(8 * math.log(0.55 / 1e-3), rel=2e-3)   # 50.5 us


def test_startup_falling_column(tmp_path):
    t = np.arange(5001) * 0.05e-6
    fall = 0.2 + 1.0 * np.exp(-t / 4e-6)
    write_table(tmp_path / "s.dat", "time", t, [("vx", fall)])
    write_op(tmp_path / "op.dat", [0.2], names=["vx"])
    figs, _ = ok("startup.py", ["--data", "s.dat", "--t0", 0, "--band", 2e-3] + op_args(),
                 tmp_path)
    assert figs["settle_us"] == pytest.approx(4 * math.log(1.0 / 2e-3), rel=2e-3)


def test_startup_rejects(tmp_path):
    write_op(tmp_path / "op.dat", [0.6, 0.55])
    write_startup(tmp_path / "short.dat", [5e-6, 8e-6], [0.6, 0.55], tend=30e-6)
    fails("startup.py", ["--data", "short.dat", "--t0", 2e-6, "--band", 1e-3] + op_args(),
          tmp_path, ["settled"])
    t = np.arange(100) * 1e-6
    write_table(tmp_path / "none.dat", "time", t, [])
    fails("startup.py", ["--data", "none.dat", "--t0", 0, "--band", 1e-3] + op_args(), tmp_path,
          ["no columns"])
    write_table(tmp_path / "flat.dat", "time", t, [("v0", 0.6 + 0 * t)])
    fails("startup.py", ["--data", "flat.dat", "--t0", 0, "--band", 1e-3] + op_args(), tmp_path)
    write_startup(tmp_path / "s.dat", [5e-6], [0.6])
    fails("startup.py", ["--data", "s.dat", "--t0", 100e-6, "--band", 1e-3] + op_args(),
          tmp_path)
    fails("startup.py", ["--data", "s.dat", "--t0", 0, "--band", 0] + op_args(), tmp_path)


@pytest.mark.parametrize("order", [0, 1])
def test_startup_op_deviation_both_orders(tmp_path, order):
    # finals 0.6 and 0.55 against operating points 3 mV and 7 mV away: the worst is 7 mV
    offsets = [3e-3, -7e-3][::-1] if order else [3e-3, -7e-3]
    write_startup(tmp_path / "s.dat", [5e-6, 8e-6], [0.6, 0.55])
    write_op(tmp_path / "op.dat", [0.6, 0.55], offsets)
    figs, _ = ok("startup.py", ["--data", "s.dat", "--t0", 2e-6, "--band", 1e-3] + op_args(),
                 tmp_path)
    assert figs["op_dev_mv"] == pytest.approx(7.0, rel=1e-3)


def test_startup_other_state_fails(tmp_path):
    # the nodes settle quickly, but v1 at 0.55 V where the operating point has 0.25 V: another state
    write_startup(tmp_path / "s.dat", [5e-6, 8e-6], [0.6, 0.55])
    write_op(tmp_path / "op.dat", [0.6, 0.25])
    fails("startup.py", ["--data", "s.dat", "--t0", 2e-6, "--band", 1e-3] + op_args(), tmp_path,
          ["v1", "another state"])
    # 12 mV off against a 10 mV tolerance fails; 8 mV passes
    write_op(tmp_path / "op.dat", [0.6, 0.55], [0.0, 12e-3])
    fails("startup.py", ["--data", "s.dat", "--t0", 2e-6, "--band", 1e-3] + op_args(), tmp_path,
          ["another state"])
    write_op(tmp_path / "op.dat", [0.6, 0.55], [0.0, 8e-3])
    ok("startup.py", ["--data", "s.dat", "--t0", 2e-6, "--band", 1e-3] + op_args(), tmp_path)


def test_startup_op_file_rejects(tmp_path):
    write_startup(tmp_path / "s.dat", [5e-6, 8e-6], [0.6, 0.55])
    args = ["--data", "s.dat", "--t0", 2e-6, "--band", 1e-3]
    fails("startup.py", args + op_args("none.dat"), tmp_path, ["no such file"])
    write_op(tmp_path / "one.dat", [0.6])
    fails("startup.py", args + op_args("one.dat"), tmp_path, ["no column 'v1'"])
    write_op(tmp_path / "two.dat", [0.6, 0.55], rows=2)
    fails("startup.py", args + op_args("two.dat"), tmp_path, ["not one operating point"])
    write_op(tmp_path / "op.dat", [0.6, 0.55])
    fails("startup.py", args + op_args(tol=0), tmp_path, ["--op-tol"])
    with open(tmp_path / "bad.dat", "w") as fh:
        fh.write(" vdd v0 v1\n 1.2 0.6 x\n")
    fails("startup.py", args + op_args("bad.dat"), tmp_path, ["unparsed"])


# ----------------------------------------------------------------------------------------------
# noise

NOISE_F = 10 ** (3 + np.arange(24) / 10)   # dec 10 from 1 kHz: ends at 199.5 kHz like ngspice


def write_noise(sdir, tag, psd, devices=None, gain=1.0, log_extra=""):
    """psd: onoise_spectrum^2 (V^2/Hz) as an array over NOISE_F; devices: list of (name, spectrum
    in V/sqrt(Hz)) written as onoise_<name>."""
    f = NOISE_F
    vecs = [("frequency", f), ("inoise_spectrum", np.sqrt(psd) * 1e-9)]
    for name, spec in devices or []:
        vecs.append(("onoise_" + name, spec))
    vecs.append(("onoise_spectrum", np.sqrt(psd)))
    write_table(sdir / f"noise_{tag}.dat", "frequency", f, vecs)
    with open(sdir / "run.log", "a") as fh:
        fh.write(f"gain_{tag}            =  {gain:.6e}{log_extra}\n")


def flat_dev(total_psd, share):
    return np.sqrt(total_psd * share)


def test_noise_flat_known(tmp_path):
    s = 1e-3   # V/sqrt(Hz) at a 1e9 ohm CCVS: 1 pA/sqrt(Hz)
    psd = np.full(NOISE_F.size, s * s)
    write_noise(tmp_path, "mid", psd, gain=0.5, log_extra=" at=  4.35e+04")
    figs, _ = ok("noise.py", ["--rt", 1e9, "--top", 0, "mid"], tmp_path)
    want = math.sqrt(s * s * (200e3 - 1e3)) / 1e9 / 0.5 * 1e9   # 0.892 nA
    assert figs["in_mid_na"] == pytest.approx(want, rel=1e-3)
    assert figs["in_rms_na"] == pytest.approx(want, rel=1e-3)


def test_noise_one_over_f_is_integrated_as_power_law(tmp_path):
    k = 1e-3
    write_noise(tmp_path, "mid", k / NOISE_F)
    figs, _ = ok("noise.py", ["--rt", 1e6, "--top", 0, "mid"], tmp_path)
    want = math.sqrt(k * math.log(200)) / 1e6 * 1e9
    assert figs["in_mid_na"] == pytest.approx(want, rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_noise_worst_both_orders(tmp_path, order):
    write_noise(tmp_path, "mid", np.full(NOISE_F.size, 1e-6), gain=1.0)
    write_noise(tmp_path, "hi", np.full(NOISE_F.size, 1e-6), gain=0.8)
    tags = ["mid", "hi"] if order == 0 else ["hi", "mid"]
    figs, out = ok("noise.py", ["--rt", 1e9, "--top", 0] + tags, tmp_path)
    base = math.sqrt(1e-6 * 199e3)
    assert figs["in_mid_na"] == pytest.approx(base, rel=1e-3)
    assert figs["in_hi_na"] == pytest.approx(base / 0.8, rel=1e-3)
    assert figs["in_rms_na"] == pytest.approx(base / 0.8, rel=1e-3)


def test_noise_contributors_grouped_by_device(tmp_path):
    psd = np.full(NOISE_F.size, 1e-6)
    n1 = "n.xdut.xcore.xmn1.nsg13_lv_nmos"
    p1 = "n.xdut.xcore.xmp1.nsg13_lv_pmos"
    devs = [
        (n1, flat_dev(psd, 0.5)),
        (n1 + "_flicker", 0 * psd),                # the PSP model writes _flicker twice
        (n1 + "_flicker", flat_dev(psd, 0.1)),
        (n1 + "_idid", flat_dev(psd, 0.4)),
        (p1, flat_dev(psd, 0.3)),
        (p1 + "_idid", flat_dev(psd, 0.3)),
        ("r.xdut.r1", flat_dev(psd, 0.2)),
        ("r.xdut.r1_thermal", flat_dev(psd, 0.2)),
        ("r.xdut.r1_1overf", 0 * psd),
    ]
    write_noise(tmp_path, "mid", psd, devs)
    figs, out = ok("noise.py", ["--rt", 1e9, "--top", 5, "mid"], tmp_path)
    lines = [ln for ln in out.splitlines() if ln.startswith("contributor")]
    assert len(lines) == 3
    total = math.sqrt(1e-6 * 199e3)
    for line, name, share in zip(lines, ["xdut.xcore.xmn1", "xdut.xcore.xmp1", "xdut.r1"],
                                 [0.5, 0.3, 0.2]):
        m = re.match(r"contributor mid (\d): (\S+) (\S+) nA \((\S+)% of power\)$", line)
        assert m, line
        assert m.group(2) == name
        assert float(m.group(3)) == pytest.approx(total * math.sqrt(share), rel=2e-3)
        assert float(m.group(4)) == pytest.approx(100 * share, abs=0.05)
    assert "warning" not in out
    assert all("=" not in ln for ln in out.splitlines() if not FIG_RE.match(ln))
    figs, out = ok("noise.py", ["--rt", 1e9, "--top", 1, "mid"], tmp_path)
    assert len([ln for ln in out.splitlines() if ln.startswith("contributor")]) == 1


def test_noise_resistor_source_names_with_spaces(tmp_path):
    # The kit's resistor writes sources such as "onoise_n.xdut.xm.xr1.nr1_body 1/f noise" (seen
    # in a noise_mid.dat of the noise bench, 2026-12-25): wrdata's header splits them at spaces.
    psd = np.full(NOISE_F.size, 1e-6)
    n1 = "n.xdut.xcore.xmn1.nsg13_lv_nmos"
    r1 = "n.xdut.xm.xr1.nr1"
    devs = [
        (n1, flat_dev(psd, 0.7)),
        (n1 + "_idid", flat_dev(psd, 0.7)),
        (r1, flat_dev(psd, 0.3)),
        (r1 + "_body 1/f noise", flat_dev(psd, 0.1)),
        (r1 + "_body thermal noise", flat_dev(psd, 0.2)),
        (r1 + "_end 1 parasitic shot noise", 0 * psd),
    ]
    write_noise(tmp_path, "mid", psd, devs)
    figs, out = ok("noise.py", ["--rt", 1e9, "--top", 5, "mid"], tmp_path)
    lines = [ln for ln in out.splitlines() if ln.startswith("contributor")]
    assert [ln.split()[3] for ln in lines] == ["xdut.xcore.xmn1", "xdut.xm.xr1.nr1"], out
    assert "(30.0% of power)" in lines[1]
    assert "warning" not in out
    assert figs["in_mid_na"] == pytest.approx(math.sqrt(1e-6 * 199e3), rel=1e-3)


def test_noise_header_name_without_prefix_fails(tmp_path):
    psd = np.full(NOISE_F.size, 1e-6)
    f = NOISE_F
    write_table(tmp_path / "noise_mid.dat", "frequency", f,
                [("spectrum", np.sqrt(psd)), ("onoise_spectrum", np.sqrt(psd))])
    with open(tmp_path / "run.log", "w") as fh:
        fh.write("gain_mid = 1\n")
    fails("noise.py", ["--rt", 1e9, "mid"], tmp_path, ["opens with none of"])


def test_noise_split_names_that_leave_fields_over_fail(tmp_path):
    # a name split at a space whose second part opens like a vector name ("onoise_...") cannot be
    # joined back: the header then has one name more than each line has fields, a failure
    psd = np.full(NOISE_F.size, 1e-6)
    write_noise(tmp_path, "mid", psd, [("n.xa.r1_body onoise_x", flat_dev(psd, 1.0))])
    fails("noise.py", ["--rt", 1e9, "mid"], tmp_path, ["fields, header has"])


def test_noise_contributors_that_miss_the_total_warn(tmp_path):
    psd = np.full(NOISE_F.size, 1e-6)
    devs = [("n.xa.nsg13_lv_nmos", flat_dev(psd, 0.5)),
            ("n.xa.nsg13_lv_nmos_idid", flat_dev(psd, 0.3)),   # sources miss the device total
            ("n.xb.nsg13_lv_nmos", flat_dev(psd, 0.3))]        # devices sum to 80%
    write_noise(tmp_path, "mid", psd, devs)
    figs, out = ok("noise.py", ["--rt", 1e9, "mid"], tmp_path)
    warns = [ln for ln in out.splitlines() if "warning" in ln]
    assert len(warns) == 2, out
    assert all("=" not in w for w in warns)
    assert figs["in_mid_na"] == pytest.approx(math.sqrt(1e-6 * 199e3), rel=1e-3)


def test_noise_real_ngspice_file(tmp_path):
    # noise_mid.dat and the noise2 totals quoted here come from noise_example.sp (README.md)
    shutil.copy(os.path.join(CASES, "noise_mid.dat"), tmp_path / "noise_mid.dat")
    with open(tmp_path / "run.log", "w") as fh:
        fh.write("gain_mid = 2\n")
    figs, out = ok("noise.py", ["--rt", 1e9, "--top", 5, "mid"], tmp_path)
    assert figs["in_mid_na"] == pytest.approx(0.1565791 / 2, rel=5e-3)
    lines = [ln for ln in out.splitlines() if ln.startswith("contributor")]
    assert len(lines) == 2
    assert lines[0].startswith("contributor mid 1: xm1 ")
    assert lines[1].startswith("contributor mid 2: xm2 ")
    assert float(lines[0].split()[4]) == pytest.approx(0.1163994 / 2, rel=5e-3)
    assert float(lines[1].split()[4]) == pytest.approx(0.1047292 / 2, rel=5e-3)
    assert "warning" not in out


def test_noise_gain_line(tmp_path):
    psd = np.full(NOISE_F.size, 1e-6)
    write_noise(tmp_path, "mid", psd)
    os.remove(tmp_path / "run.log")
    fails("noise.py", ["--rt", 1e9, "--top", 0, "mid"], tmp_path, ["run.log"])
    with open(tmp_path / "run.log", "w") as fh:
        fh.write("gain_midx = 1\n")
    fails("noise.py", ["--rt", 1e9, "--top", 0, "mid"], tmp_path, ["gain_mid"])
    with open(tmp_path / "run.log", "w") as fh:
        fh.write("gain_mid = 1\ngain_mid = 2\n")
    fails("noise.py", ["--rt", 1e9, "--top", 0, "mid"], tmp_path, ["gain_mid"])
    with open(tmp_path / "run.log", "w") as fh:
        fh.write("gain_mid = 0\n")
    fails("noise.py", ["--rt", 1e9, "--top", 0, "mid"], tmp_path, ["gain_mid"])


def test_noise_band_not_covered_and_no_devices(tmp_path):
    f = NOISE_F[NOISE_F <= 1.01e5]
    write_table(tmp_path / "noise_mid.dat", "frequency", f,
                [("onoise_spectrum", np.full(f.size, 1e-3))])
    with open(tmp_path / "run.log", "w") as fh:
        fh.write("gain_mid = 1\n")
    fails("noise.py", ["--rt", 1e9, "--top", 0, "mid"], tmp_path, ["cover"])
    write_noise(tmp_path, "lo", np.full(NOISE_F.size, 1e-6))
    fails("noise.py", ["--rt", 1e9, "--top", 5, "lo"], tmp_path, ["per-device"])


# ----------------------------------------------------------------------------------------------
# every script: missing file, missing column, garbled line, NaN

def case_bpfit(sdir):
    write_resp(sdir / "ac.dat")
    return "bpfit.py", ["--data", "ac.dat"], "ac.dat", "bp", "no column 'bp'"


def case_resp(sdir):
    write_resp(sdir / "ac.dat")
    write_resp(sdir / "lo.dat", f0=14.5e3)
    return "resp.py", RESP + ["ac.dat", "lo.dat:c0"], "lo.dat", "hp", "no column 'hp'"


def case_tune(sdir):
    write_tune(sdir, [15e3] * 4, [65e3] * 4, tune_q)
    return "tune.py", [], "tune_q2_c07.dat", "bp", "no column 'bp'"


def case_thd(sdir):
    write_sine(sdir / "a.dat", 43.5e3, 5, {3: 0.02})
    write_sine(sdir / "b.dat", 20e3, 5, {3: 0.02})
    return "thd.py", ["--periods", 5, "a.dat:mid", "b.dat:lo"], "b.dat", "ibp", "no column 'ibp'"


def case_sel(sdir):
    write_sel(sdir / "s.dat", 5e-9, 0.03e-9)
    return "sel.py", ["--data", "s.dat"] + SEL, "s.dat", "ibp", "no column 'ibp'"


def case_step(sdir):
    write_step(sdir / "s.dat")
    return "step.py", ["--data", "s.dat", "--tstep", 20e-6], "s.dat", "ilp", "no column 'ilp'"


def case_startup(sdir):
    write_startup(sdir / "s.dat", [5e-6], [0.6])
    write_op(sdir / "op.dat", [0.6])
    # startup takes every column after time: its missing column is the scale (no columns at all
    # is in test_startup_rejects)
    return ("startup.py", ["--data", "s.dat", "--t0", 2e-6, "--band", 1e-3] + op_args(), "s.dat",
            "time", "expected 'time'")


def case_noise(sdir):
    shutil.copy(os.path.join(CASES, "noise_mid.dat"), sdir / "noise_mid.dat")
    write_noise(sdir, "hi", np.full(NOISE_F.size, 1e-6),
                [("r.x.r1", np.full(NOISE_F.size, 1e-3))])
    with open(sdir / "run.log", "a") as fh:
        fh.write("gain_mid = 1\n")
    return ("noise.py", ["--rt", 1e9, "mid", "hi"], "noise_hi.dat", "onoise_spectrum",
            "no column 'onoise_spectrum'")


CASE_FUNCS = [case_bpfit, case_resp, case_tune, case_thd, case_sel, case_step, case_startup,
              case_noise]


@pytest.mark.parametrize("case", CASE_FUNCS, ids=lambda c: c.__name__[5:])
def test_good_case_passes(tmp_path, case):
    script, args, _, _, _ = case(tmp_path)
    figs, _ = ok(script, args, tmp_path)
    assert figs


@pytest.mark.parametrize("kind", ["missing", "column", "garble", "nan"])
@pytest.mark.parametrize("case", CASE_FUNCS, ids=lambda c: c.__name__[5:])
def test_bad_input_fails(tmp_path, case, kind):
    script, args, victim, column, column_msg = case(tmp_path)
    if kind == "missing":
        os.remove(tmp_path / victim)
        fails(script, args, tmp_path, [victim, "no such file"])
    elif kind == "column":
        mutate(tmp_path / victim, "column", column)
        fails(script, args, tmp_path, [victim, column_msg])
    elif kind == "garble":
        mutate(tmp_path / victim, "garble", column)
        fails(script, args, tmp_path, [victim, "unparsed"])
    else:
        mutate(tmp_path / victim, "nan", column)
        fails(script, args, tmp_path, [victim, "NaN"])


@pytest.mark.parametrize("case", CASE_FUNCS, ids=lambda c: c.__name__[5:])
def test_command_line_process(tmp_path, case):
    """Each script as its own process: figures on stdout, exit 0; a missing file exits 2."""
    script, args, victim, _, _ = case(tmp_path)
    inline = ok(script, args, tmp_path)[0]
    figs, _ = ok(script, args, tmp_path, process=True)
    assert figs == inline
    os.remove(tmp_path / victim)
    p, figs = run(script, args, tmp_path, process=True)
    assert p.returncode == 2 and not figs and "no such file" in p.stderr


def test_signoff_dir_unset_uses_current_folder(tmp_path):
    write_resp(tmp_path / "ac.dat")
    code, stdout, stderr = run_process("bpfit.py", ["--data", "ac.dat"], tmp_path, cwd=tmp_path,
                                       signoff_dir=False)
    assert code == 0, stderr
    assert "f0_khz = 43.5" in stdout


# ----------------------------------------------------------------------------------------------
# the reader itself

def load_hyadpost():
    sys.path.insert(0, POST)
    import hyadpost
    return hyadpost


def test_reader_complex_from_repeated_name(tmp_path):
    hp = load_hyadpost()
    with open(tmp_path / "ex.dat", "w") as fh:   # the format example, as ngspice wrote it
        fh.write(" frequency       v(a)            v(a)            i(vs)           i(vs)\n"
                 " 1.00000000e+03  9.98961640e+02 -6.27039071e+00  9.98961640e-04 -6.27039071e-06\n")
    tab = hp.Table(str(tmp_path / "ex.dat"), complex_pairs=True, scale="frequency")
    assert tab.cplx("v(a)")[0] == pytest.approx(998.961640 - 6.27039071j)
    assert tab.cplx("i(vs)")[0] == pytest.approx(9.98961640e-4 - 6.27039071e-6j)
    assert tab.scale[0] == 1e3
    with pytest.raises(hp.PostError, match="complex"):
        tab.real("v(a)")


def test_reader_real_columns_and_duplicates(tmp_path):
    hp = load_hyadpost()
    with open(tmp_path / "n.dat", "w") as fh:
        fh.write(" frequency frequency onoise_x_flicker onoise_x_flicker onoise_spectrum\n"
                 " 1e3 1e3 0 2e-6 3e-6\n 2e3 2e3 0 1e-6 2e-6\n\n")
    tab = hp.Table(str(tmp_path / "n.dat"), complex_pairs=False, scale="frequency")
    assert tab.real("onoise_spectrum").tolist() == [3e-6, 2e-6]
    assert [n for n, _ in tab.all_real()].count("onoise_x_flicker") == 2
    with pytest.raises(hp.PostError, match="ambiguous"):
        tab.real("onoise_x_flicker")
    with pytest.raises(hp.PostError, match="expected 'time'"):
        hp.Table(str(tmp_path / "n.dat"), complex_pairs=False, scale="time")


@pytest.mark.parametrize("tok", ["1_000", "0x10", "1.0.0", "e5", "--1", "abc", "1,5"])
def test_reader_rejects_odd_numbers(tmp_path, tok):
    hp = load_hyadpost()
    with open(tmp_path / "g.dat", "w") as fh:
        fh.write(f" time ilp\n 0 1\n 1e-6 {tok}\n")
    with pytest.raises(hp.PostError, match="unparsed"):
        hp.Table(str(tmp_path / "g.dat"), complex_pairs=False)


def test_reader_rejects_decreasing_scale(tmp_path):
    hp = load_hyadpost()
    with open(tmp_path / "d.dat", "w") as fh:
        fh.write(" time ilp\n 0 1\n 2e-6 1\n 1e-6 1\n")
    with pytest.raises(hp.PostError, match="decreases"):
        hp.Table(str(tmp_path / "d.dat"), complex_pairs=False)


# ----------------------------------------------------------------------------------------------
# chan: the channel hyad4 (two bandpass stages in cascade)

def bp_ideal(f, f0, q):
    w0 = 2 * math.pi * f0
    s = 2j * math.pi * np.asarray(f)
    return (w0 / q) * s / (s ** 2 + (w0 / q) * s + w0 ** 2)


def write_chan(path, f1, f2, q1=1.0, q2=1.0, k=1.0, f=None, drop=()):
    """Stage 1 at f1, stage 2 at f2: bp1 = iin H1, bp = iin k H1 H2."""
    f = freqs(50.0, 1e6, 40) if f is None else f
    h1 = bp_ideal(f, f1, q1)
    vecs = [("iin", IIN * np.ones(f.size, dtype=complex)), ("bp", IIN * k * h1 * bp_ideal(f, f2, q2)),
            ("bp1", IIN * h1)]
    write_table(path, "frequency", f, [v for v in vecs if v[0] not in drop])


CHAN_ARGS = ["--low", "c0.dat", "--mid", "c8.dat", "--high", "c15.dat", "--sel", "c4.dat",
             "--f1", "32000", "--f2", "100", "--min-gain", "0.5"]


def chan_case(tmp_path, low=(14e3, 14e3), mid=(48e3, 48e3), high=(75e3, 75e3), sel=(32e3, 32e3),
              supply="supply_uw = 7.25", dc="bp_dc_na = -0.07", **kw):
    for name, (fa, fb) in (("c0", low), ("c8", mid), ("c15", high), ("c4", sel)):
        write_chan(tmp_path / f"{name}.dat", fa, fb, **kw)
    lines = [ln for ln in (supply, dc) if ln is not None]
    (tmp_path / "run.log").write_text("Circuit: x\n" + "".join(ln + "\n" for ln in lines))


def test_chan_identical_stages(tmp_path):
    chan_case(tmp_path)
    figs, _ = ok("chan.py", CHAN_ARGS, tmp_path)
    assert figs["ch_gain"] == pytest.approx(1.0, abs=2e-3)
    assert figs["ch_f0_khz"] == pytest.approx(48.0, rel=2e-3)
    assert figs["ch_f0_min_khz"] == pytest.approx(14.0, rel=2e-3)
    assert figs["ch_f0_max_khz"] == pytest.approx(75.0, rel=2e-3)
    assert figs["st1_f0_mid_khz"] == pytest.approx(48.0, rel=1e-4)
    assert figs["ch_f0_dev_pct"] < 0.2
    # two Q = 1 bandpasses at 32 kHz: |H(100 Hz)| = (100/32000)^2 nearly, 0 dB at 32 kHz
    assert figs["ch_sel_db"] == pytest.approx(-40 * math.log10(100 / 32000), abs=0.05)
    assert figs["ch_power_uw"] == 7.25
    assert figs["ch_bp_dc_na"] == -0.07        # a DC reading keeps its sign


def test_chan_stage_two_high_and_low(tmp_path):
    # stage 2 at twice stage 1's f0 (a factor of 2 shows), then at half (the sign follows)
    chan_case(tmp_path, mid=(40e3, 80e3))
    figs, _ = ok("chan.py", CHAN_ARGS, tmp_path)
    assert figs["st1_f0_mid_khz"] == pytest.approx(40.0, rel=1e-4)
    assert figs["ch_f0_khz"] == pytest.approx(40 * math.sqrt(2), rel=5e-3)
    assert figs["ch_dev_mid_pct"] == pytest.approx(100 * (math.sqrt(2) - 1), abs=0.5)
    assert figs["ch_gain"] < 0.8
    chan_case(tmp_path, mid=(80e3, 40e3))
    figs, _ = ok("chan.py", CHAN_ARGS, tmp_path)
    assert figs["ch_dev_mid_pct"] == pytest.approx(100 * (1 / math.sqrt(2) - 1), abs=0.5)
    assert figs["ch_f0_dev_pct"] == pytest.approx(-figs["ch_dev_mid_pct"])


@pytest.mark.parametrize("order", ["low_worse", "high_worse"])
def test_chan_worst_of_both_orders(tmp_path, order):
    lo, hi = ((14e3, 14e3 * 1.08), (75e3, 75e3 * 0.97)) if order == "low_worse" else \
        ((14e3, 14e3 * 0.97), (75e3, 75e3 * 1.08))
    chan_case(tmp_path, low=lo, high=hi)
    figs, _ = ok("chan.py", CHAN_ARGS, tmp_path)
    worse = "low" if order == "low_worse" else "high"
    assert figs["ch_f0_dev_pct"] == pytest.approx(abs(figs[f"ch_dev_{worse}_pct"]))
    assert figs["ch_f0_dev_pct"] == pytest.approx(100 * (math.sqrt(1.08) - 1), abs=0.3)


def test_chan_dead_channel_withheld(tmp_path):
    chan_case(tmp_path, k=0.01)
    fails("chan.py", CHAN_ARGS, tmp_path, words=("not a working channel",))


def test_chan_peak_at_sweep_end(tmp_path):
    chan_case(tmp_path, f=freqs(50.0, 30e3, 40))
    fails("chan.py", CHAN_ARGS, tmp_path, words=("end of the sweep",))


def test_chan_f2_outside_sweep(tmp_path):
    chan_case(tmp_path, f=freqs(200.0, 1e6, 40))
    fails("chan.py", CHAN_ARGS, tmp_path, words=("outside the swept",))


@pytest.mark.parametrize("supply, words", [(None, "0 lines of supply_uw"),
                                           ("supply_uw = 7.2.5", "not a number"),
                                           ("supply_uw = -3", "not a positive power")])
def test_chan_supply_line(tmp_path, supply, words):
    chan_case(tmp_path, supply=supply)
    fails("chan.py", CHAN_ARGS, tmp_path, words=(words,))


@pytest.mark.parametrize("dc, words", [(None, "0 lines of bp_dc_na"),
                                       ("bp_dc_na = nan", "not a number"),
                                       ("bp_dc_na = 1\nbp_dc_na = 2", "2 lines of bp_dc_na")])
def test_chan_dc_line(tmp_path, dc, words):
    chan_case(tmp_path, dc=dc)
    fails("chan.py", CHAN_ARGS, tmp_path, words=(words,))


def test_chan_dead_channel_withholds_dc(tmp_path):
    # a dead stage 2 reads 0 nA at BP, inside the row's band: the figure must not be printed
    chan_case(tmp_path, k=0.01, dc="bp_dc_na = 0")
    fails("chan.py", CHAN_ARGS, tmp_path, words=("not a working channel",))


def test_chan_missing_and_garbled(tmp_path):
    chan_case(tmp_path)
    os.remove(tmp_path / "c15.dat")
    fails("chan.py", CHAN_ARGS, tmp_path, words=("no such file",))
    chan_case(tmp_path)
    mutate(tmp_path / "c8.dat", "garble", "bp")
    fails("chan.py", CHAN_ARGS, tmp_path, words=("unparsed",))
    chan_case(tmp_path, drop=("bp1",))
    fails("chan.py", CHAN_ARGS, tmp_path)
