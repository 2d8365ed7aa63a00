# ------------------------------------------------------------------------------
# hyadpost.py  shared measurement code for Hyad's post scripts
# ------------------------------------------------------------------------------
"""Shared measurement code for Hyad's post scripts.

The benches write ngspice `wrdata` files with `set wr_singlescale` and `set wr_vecnames`: one header
line of vector names, then whitespace columns, the first being the scale (frequency or time).  In an
AC file a complex vector takes two adjacent columns (real, imaginary) under one name written twice.

Every script collects its lines and prints them only when all of its figures were computed; any
failure raises PostError, which `run` turns into a message on stderr and exit status 2.  Figures are
`name = value` lines; human lines never hold '=' (each such log line becomes a figure).
"""

import math
import os
import re
import sys

# small problems: no BLAS thread pool on a shared machine
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402

_TAG_RE = re.compile(r"^[A-Za-z0-9_]+$")
_NAME_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_NUM_CHARS = set("0123456789+-.eE")
_NONFINITE = ("nan", "inf", "infinity")


class PostError(Exception):
    """A measurement that cannot be made: the script must fail."""


# ----------------------------------------------------------------------------------------------
# Output

class Out:
    """Lines to print once every figure is known."""

    def __init__(self):
        self.lines = []
        self.names = set()

    def fig(self, name, value):
        if not _NAME_RE.match(name):
            raise PostError(f"bad figure name {name!r}")
        if name in self.names:
            raise PostError(f"figure {name} computed twice")
        value = float(value)
        if not math.isfinite(value):
            raise PostError(f"{name} is not a finite number ({value})")
        self.names.add(name)
        self.lines.append(f"{name} = {value:.6g}")

    def note(self, text):
        self.lines.append(text.replace("=", ":"))

    def emit(self):
        sys.stdout.write("".join(line + "\n" for line in self.lines))
        sys.stdout.flush()


def run(main):
    """Run main(argv) -> Out; on PostError print the message and exit 2.  Messages hold no '='
    (a log line `name = number` would read as a figure)."""
    prog = os.path.basename(sys.argv[0])
    try:
        out = main(sys.argv[1:])
    except PostError as exc:
        msg = str(exc).replace("=", ":")
        sys.stderr.write(f"{prog}: error: {msg}\n")
        sys.exit(2)
    out.emit()


def data_path(name):
    """A data file name, relative to $SIGNOFF_DIR when it is set (else the current folder)."""
    base = os.environ.get("SIGNOFF_DIR") or "."
    return os.path.join(base, name)


def split_tag(arg, need_tag):
    """'FILE:TAG' -> (FILE, TAG); 'FILE' -> (FILE, None).
    need_tag: True (must have one), False (must not) or None (either)."""
    if ":" in arg:
        name, tag = arg.rsplit(":", 1)
        if not _TAG_RE.match(tag) or not name:
            raise PostError(f"bad FILE:TAG argument {arg!r} (tag: letters, digits, _)")
    else:
        name, tag = arg, None
    if need_tag is True and tag is None:
        raise PostError(f"argument {arg!r} needs a tag (FILE:TAG)")
    if need_tag is False and tag is not None:
        raise PostError(f"argument {arg!r} must not carry a tag")
    return name, tag


def check_tag(tag):
    if not _TAG_RE.match(tag):
        raise PostError(f"bad tag {tag!r} (letters, digits, _)")
    return tag


# ----------------------------------------------------------------------------------------------
# Reader

def _parse_token(tok):
    """A float, or None if the token is not a number at all."""
    if set(tok) <= _NUM_CHARS:
        try:
            return float(tok)
        except ValueError:
            return None
    if tok.lower().lstrip("+-") in _NONFINITE:
        return float(tok.lower().replace("infinity", "inf"))
    return None


class Table:
    """One wrdata file: names from the header, columns as floats.

    complex_pairs: True for AC files (a name written twice in adjacent columns is one complex
    vector); False for transient and noise files (every column is a real vector).  A name that
    occurs as more than one vector is ambiguous and cannot be looked up by name.
    """

    def __init__(self, path, complex_pairs, scale=None, name_starts=None):
        """name_starts: for a noise file, the prefixes that open every vector's name after the
        scale (the scale's own name may recur as a vector). The kit's resistors name their noise
        sources with spaces ("nr1_body 1/f noise"), which wrdata's header splits; a header token
        that opens with none of the prefixes then continues the name before it, joined by '_'.
        Without it, header tokens are names."""
        self.path = path
        if not os.path.isfile(path):
            raise PostError(f"{path}: no such file")
        with open(path, "r", errors="replace") as fh:
            lines = fh.read().splitlines()
        if not lines or not lines[0].strip():
            raise PostError(f"{path}: empty file or empty header line")
        names = lines[0].split()
        if name_starts and names:
            joined = names[:1]
            for tok in names[1:]:
                if tok.startswith(tuple(name_starts)) or tok == names[0]:
                    joined.append(tok)
                elif len(joined) == 1:
                    raise PostError(f"{path}: header name {tok!r} after the scale opens with none "
                                    f"of {', '.join(name_starts)}")
                else:
                    joined[-1] += "_" + tok
            names = joined
        if _parse_token(names[0]) is not None:
            raise PostError(f"{path}: line 1 is numbers, not a header of names (set wr_vecnames)")
        if scale is not None and names[0] != scale:
            raise PostError(f"{path}: scale column is {names[0]!r}, expected {scale!r}")
        rows = []
        self.row_lines = []
        ncol = len(names)
        for num, line in enumerate(lines[1:], start=2):
            toks = line.split()
            if not toks:
                continue
            if len(toks) != ncol:
                raise PostError(f"{path}: line {num} has {len(toks)} fields, header has {ncol}")
            row = []
            for tok in toks:
                val = _parse_token(tok)
                if val is None:
                    raise PostError(f"{path}: line {num}: unparsed field {tok!r}")
                row.append(val)
            rows.append(row)
            self.row_lines.append(num)
        if not rows:
            raise PostError(f"{path}: no data lines")
        self.names = names
        self.data = np.array(rows, dtype=float)
        self.row_lines = np.array(self.row_lines)
        self.complex_pairs = complex_pairs
        # vectors: list of (name, column indices)
        vecs = []
        i = 1
        while i < ncol:
            if complex_pairs and i + 1 < ncol and names[i] == names[i + 1]:
                vecs.append((names[i], (i, i + 1)))
                i += 2
            else:
                vecs.append((names[i], (i,)))
                i += 1
        self.vectors = vecs
        self._check_finite((0,), names[0])
        sc = self.data[:, 0]
        if np.any(np.diff(sc) < 0):
            bad = int(np.argmax(np.diff(sc) < 0)) + 1
            raise PostError(f"{path}: scale {names[0]} decreases at line {self.row_lines[bad]}")

    @property
    def scale(self):
        return self.data[:, 0]

    def _check_finite(self, cols, name):
        block = self.data[:, list(cols)]
        bad = ~np.isfinite(block).all(axis=1)
        if bad.any():
            line = self.row_lines[int(np.argmax(bad))]
            raise PostError(f"{self.path}: {name} is NaN or infinite at line {line}")

    def _find(self, name):
        hits = [cols for (n, cols) in self.vectors if n == name]
        if not hits:
            have = ", ".join(sorted(set(n for n, _ in self.vectors)))
            raise PostError(f"{self.path}: no column {name!r} (columns: {have})")
        if len(hits) > 1:
            raise PostError(f"{self.path}: column name {name!r} is ambiguous ({len(hits)} vectors)")
        cols = hits[0]
        self._check_finite(cols, name)
        return cols

    def real(self, name):
        cols = self._find(name)
        if len(cols) != 1:
            raise PostError(f"{self.path}: {name} is complex, a real vector is needed")
        return self.data[:, cols[0]].copy()

    def cplx(self, name):
        cols = self._find(name)
        if len(cols) != 2:
            raise PostError(f"{self.path}: {name} is real (one column), a complex vector "
                            "(two columns under one name) is needed")
        return self.data[:, cols[0]] + 1j * self.data[:, cols[1]]

    def all_real(self):
        """Every column after the scale as (name, array), duplicates kept; all checked finite."""
        out = []
        for name, cols in self.vectors:
            self._check_finite(cols, name)
            for c in cols:
                out.append((name, self.data[:, c].copy()))
        return out


def read_ac(name):
    return Table(data_path(name), complex_pairs=True, scale="frequency")


def read_tran(name):
    return Table(data_path(name), complex_pairs=False, scale="time")


def read_noise(name):
    return Table(data_path(name), complex_pairs=False, scale="frequency",
                 name_starts=("onoise_", "inoise_"))


def ratio(tab, num, den):
    """Complex transfer num/den from an AC table."""
    n = tab.cplx(num)
    d = tab.cplx(den)
    if np.any(np.abs(d) == 0):
        raise PostError(f"{tab.path}: {den} is zero at some frequency, {num}/{den} undefined")
    return n / d


# ----------------------------------------------------------------------------------------------
# Biquad: fit and ideal responses

def fit_bp(f, h, frac=0.1, where="data", max_dev=1.0):
    """Fit w0 and Q of H = (w0/Q) s / (s^2 + (w0/Q) s + w0^2), gain fixed at 1.

    Linear least squares on H (s^2 + a s + b) = a s, i.e. a s (H - 1) + b H = -H s^2, over the
    points where |H| > frac * max|H|, with s scaled by the peak frequency; then three
    Steiglitz-McBride passes (each equation divided by |D| of the last estimate) so that the
    residual approaches the error in H itself.  Returns (f0 in Hz, Q, worst relative deviation of
    the fitted H from the data over the points used, number of points).  A deviation above
    max_dev (a lowpass, say, fits only as a bandpass at a tiny f0 and Q) fails.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.size != h.size or f.size < 4:
        raise PostError(f"{where}: too few points to fit ({f.size})")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise PostError(f"{where}: frequencies must be positive and increasing")
    mag = np.abs(h)
    peak = mag.max()
    if not peak > 0:
        raise PostError(f"{where}: response is zero everywhere")
    use = mag > frac * peak
    if use.sum() < 4:
        raise PostError(f"{where}: only {int(use.sum())} points above {frac:g} of the peak; need 4")
    wr = 2 * math.pi * f[int(np.argmax(mag))]
    sn = 1j * 2 * math.pi * f[use] / wr
    hu = h[use]
    wgt = np.ones(sn.size)
    a = b = None
    for _ in range(4):
        m = np.column_stack([sn * (hu - 1), hu]) * wgt[:, None]
        rhs = -hu * sn ** 2 * wgt
        mr = np.vstack([m.real, m.imag])
        rr = np.concatenate([rhs.real, rhs.imag])
        sol, _, rank, _ = np.linalg.lstsq(mr, rr, rcond=None)
        if rank < 2:
            raise PostError(f"{where}: fit is singular")
        a, b = float(sol[0]), float(sol[1])
        if not (math.isfinite(a) and math.isfinite(b)) or a <= 0 or b <= 0:
            raise PostError(f"{where}: not a bandpass response (fit gave w0/Q {a:g}, w0^2 {b:g})")
        den = np.abs(sn ** 2 + a * sn + b)
        if np.any(den == 0):
            break
        wgt = 1.0 / den
    w0 = math.sqrt(b) * wr
    q = math.sqrt(b) / a
    f0 = w0 / (2 * math.pi)
    if not (f[0] <= f0 <= f[-1]):
        raise PostError(f"{where}: fitted f0 {f0:g} Hz lies outside the swept "
                        f"{f[0]:g} to {f[-1]:g} Hz")
    fit = ideal("bp", f[use], f0, q)
    dev = float(np.max(np.abs(fit - hu) / np.abs(hu)))
    if dev > max_dev:
        raise PostError(f"{where}: not a bandpass response: the fitted bandpass (f0 {f0:g} Hz, "
                        f"Q {q:.4g}) deviates from the data by {100 * dev:.3g}% "
                        f"(limit {100 * max_dev:g}%)")
    return f0, q, dev, int(use.sum())


def ideal(kind, f, f0, q, gain=1.0):
    """Ideal Hyad responses (Hyad architecture, section 1), s = j 2 pi f, w0 = 2 pi f0.

    bp = (w0/Q) s / D, lp = w0^2 / D, hp = -gain s^2 / D, D = s^2 + (w0/Q) s + w0^2.
    gain is the HP gain magnitude (C1 - Cpd)/C1; the minus sign (HP is inverted) is applied here.
    """
    w0 = 2 * math.pi * f0
    s = 1j * 2 * math.pi * np.asarray(f, dtype=float)
    d = s ** 2 + (w0 / q) * s + w0 ** 2
    if kind == "bp":
        return (w0 / q) * s / d
    if kind == "lp":
        return w0 ** 2 / d + 0j
    if kind == "hp":
        return -gain * s ** 2 / d
    raise ValueError(kind)


def tf_errors(f, hm, hi, fmin=2e3, fmax=200e3, floor_db=-20.0, where="data"):
    """Worst |magnitude error| (dB) and worst |phase error| (degrees, wrapped to +-180) of the
    measured hm against the ideal hi, at the points fmin <= f <= fmax where |hi| > floor_db."""
    f = np.asarray(f, dtype=float)
    tol = 1e-9
    band = (f >= fmin * (1 - tol)) & (f <= fmax * (1 + tol))
    with np.errstate(divide="ignore"):
        idb = 20 * np.log10(np.abs(hi))
    use = band & (idb > floor_db)
    if use.sum() < 3:
        raise PostError(f"{where}: only {int(use.sum())} points from {fmin:g} to {fmax:g} Hz with "
                        f"the ideal above {floor_db:g} dB; need 3")
    m = hm[use]
    if np.any(np.abs(m) == 0):
        raise PostError(f"{where}: measured response is zero inside the compared band")
    r = m / hi[use]
    mag_db = 20 * np.log10(np.abs(r))
    ph = np.degrees(np.angle(r))
    return float(np.max(np.abs(mag_db))), float(np.max(np.abs(ph))), int(use.sum())


# ----------------------------------------------------------------------------------------------
# Time records

def uniform_step(t, where, rel=1e-6):
    """The sample step of a uniform record; fail if any step differs by more than rel.
    wrdata prints 9 significant digits unless `set numdgt=15` comes before it, and 9 digits of
    time cannot hold a step to 1e-6 beyond about 100 samples."""
    if t.size < 3:
        raise PostError(f"{where}: too few samples ({t.size})")
    d = np.diff(t)
    dt = float(np.mean(d))
    if not dt > 0:
        raise PostError(f"{where}: time does not advance")
    dev = float(np.max(np.abs(d - dt)) / dt)
    if dev > rel:
        raise PostError(f"{where}: time step varies by {dev:.3g} relative (limit {rel:g}); "
                        "the record must be uniform (linearize) and its time "
                        "printed with enough digits (set numdgt=15 before wrdata)")
    return dt


def dft_amp(x, t, freq):
    """Amplitude (peak) of the component at freq in samples x at uniform times t (mean removed).
    The record is taken as x[:-1]: the last sample starts the next period."""
    xs = np.asarray(x[:-1], dtype=float)
    ts = np.asarray(t[:-1], dtype=float) - t[0]
    xs = xs - xs.mean()
    ph = np.exp(-2j * math.pi * freq * ts)
    return float(2 * np.abs(np.sum(xs * ph)) / xs.size)


def time_mean(t, x, ta, tb, where, what):
    """Time-weighted (trapezoid) mean of x over ta <= t <= tb, interpolating the window ends."""
    if not tb > ta:
        raise PostError(f"{where}: empty window for {what}")
    inside = (t > ta) & (t < tb)
    tt = np.concatenate([[ta], t[inside], [tb]])
    xx = np.concatenate([[np.interp(ta, t, x)], x[inside], [np.interp(tb, t, x)]])
    if inside.sum() < 2:
        raise PostError(f"{where}: fewer than 2 samples in the window for {what}")
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (tb - ta)), xx


# ----------------------------------------------------------------------------------------------
# Noise integration

def _seg_integral(fa, fb, pa, pb, ga, gb):
    """Integral from ga to gb (inside [fa, fb]) of the PSD that is pa at fa and pb at fb, taken
    as a power law p = pa (f/fa)^k between the points (linear when either end is zero)."""
    if pa <= 0 or pb <= 0:
        sa = pa + (pb - pa) * (ga - fa) / (fb - fa)
        sb = pa + (pb - pa) * (gb - fa) / (fb - fa)
        return 0.5 * (sa + sb) * (gb - ga)
    k = math.log(pb / pa) / math.log(fb / fa)
    if abs(k + 1) < 1e-9:
        return pa * fa * math.log(gb / ga)
    return pa * fa * ((gb / fa) ** (k + 1) - (ga / fa) ** (k + 1)) / (k + 1)


def band_integral(f, psd, flo, fhi, where, ends_tol=0.01):
    """Integral of psd (per Hz) from flo to fhi, power law between the points.  The data must
    span the band; an end short of it by at most ends_tol (relative) is extended by the power law
    of the end segment (a 'dec' sweep to 200k stops at 199.5k)."""
    f = np.asarray(f, dtype=float)
    p = np.asarray(psd, dtype=float)
    if f.size < 2:
        raise PostError(f"{where}: too few points ({f.size})")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise PostError(f"{where}: frequencies must be positive and increasing")
    if np.any(p < 0):
        raise PostError(f"{where}: negative power density")
    if f[0] > flo * (1 + ends_tol) or f[-1] < fhi * (1 - ends_tol):
        raise PostError(f"{where}: data span {f[0]:g} to {f[-1]:g} Hz does not cover "
                        f"{flo:g} to {fhi:g} Hz")
    total = 0.0
    n = f.size
    for i in range(n - 1):
        fa, fb = f[i], f[i + 1]
        ga = max(fa, flo) if i > 0 else flo
        gb = min(fb, fhi) if i < n - 2 else fhi
        if gb <= ga:
            continue
        total += _seg_integral(fa, fb, p[i], p[i + 1], ga, gb)
    return total
