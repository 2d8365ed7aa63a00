#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gmid.py  gm/ID tables of the kit devices, and sizing
# ------------------------------------------------------------------------------
"""Hyad gm/ID sizing.

Part 1 sweeps sg13_lv_nmos and sg13_lv_pmos at the three locked corners with ngspice and writes
build/sizing/gmid_<type>_<corner>.csv.  Part 2 reads those tables back, sizes every role of the
Hyad architecture, section 3, at mid code (F = 8, QT = 01, tt, 1.2 V), simulates each sized
device once more on its own to check the table, prints the result and writes
build/sizing/sizes.md.  Part 3 reads the devices of the netlists at their drawn sizes and
currents (NETLIST) and writes build/sizing/netlist_sizes.md.

Conventions: voltages and currents are magnitudes (PMOS: vgs is Vsg, id the current out of the
drain); the body is tied to the source in every sweep (Vsb = 0).  Tables are at |Vds| = 0.3 V.
gm and gds are the PSP device's own operating-point outputs, accepted only where they agree with
finite differences of the drain current (gm: the Vgs step; gds: |Vds| = 0.29 / 0.31 V).
Two more columns: id_vds015_a (|Vds| = 0.15 V, a mirror output under a low-voltage cascode) and
id_diode_a (drain tied to gate).  The SG13G2 LV NMOS's current density depends strongly on W
(x2.6 between W = 1 and 10 um in weak inversion), so the tables hold several widths (column
w_um, the width of one finger) and each device is read at its own finger width, interpolated
in log W between the two nearest tables.

Run from the repository root:  python3 sizing/gmid.py  [--no-sweep]
"""

import argparse
import math
import os
import shutil
import subprocess
import sys

import numpy as np

# ----------------------------------------------------------------------------------------------
# Constants

K_OVER_Q = 8.617333262e-5            # V/K
CORNERS = {                          # name: (model section, temperature C, VDD V)
    "tt": ("mos_tt", 27.0, 1.20),
    "ss": ("mos_ss", 0.0, 1.08),
    "ff": ("mos_ff", 70.0, 1.32),
}
TYPES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
L_UM = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 20.0)
W_UM = (0.15, 0.3, 0.5, 1.0, 2.0, 4.0, 10.0)   # table finger widths (0.15 um: the kit's minimum)
W_FINGER_MAX = 10.0                  # wider devices are split into fingers (ng)
VGS_START, VGS_STOP, VGS_STEP = -0.3, 1.2, 0.0025   # below 0 V: the LV NMOS is still at nA
VDS = 0.30
VDS_LO, VDS_HI = 0.29, 0.31          # for the gds finite-difference check
VDS_MIRROR = 0.15
COLUMNS = ("l_um", "vgs", "id_a", "id_per_w", "gm_s", "gm_id", "gds_s", "gm_gds",
           "id_vds015_a", "id_diode_a", "w_um")
W_GRID_UM = 0.1
W_MIN_UM = 0.5
CHUNK = 100                          # vectors per wrdata file


class SizingError(Exception):
    """Any failure: missing or garbled table, unreachable target, failed simulation."""


def ut(temp_c):
    """Thermal voltage kT/q in V."""
    return K_OVER_Q * (temp_c + 273.15)


def fingers(w_um):
    """(ng, finger width) for a total width: fingers no wider than W_FINGER_MAX."""
    ng = max(1, math.ceil(w_um / W_FINGER_MAX - 1e-9))
    return ng, w_um / ng


# ----------------------------------------------------------------------------------------------
# Simulation

def deck_text(corner, devices, name):
    """One ngspice deck: every device on one gate sweep.  A device is a dict with tag, type,
    w, l and kinds: 'a' |Vds| = 0.3 V (with gm, gds probes), 'l'/'h' 0.29/0.31 V, 'm' 0.15 V,
    'd' diode-connected.  Returns the deck and the names of the vectors written."""
    section, temp, _ = CORNERS[corner]
    lib = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models",
                       "cornerMOSlv.lib")
    lines = [f"* Hyad gm/ID {name}, {corner} ({section}, {temp:g} C)",
             f".lib {lib} {section}",
             ".option reltol=1e-4 method=gear",     # every node is driven by a source
             f".temp {temp:g}",
             "vg gn 0 0",
             "egp gp 0 gn 0 -1"]
    save, lets, vecs = ["gn"], [], []
    vds = {"a": VDS, "l": VDS_LO, "h": VDS_HI, "m": VDS_MIRROR}
    for dv in devices:
        t, tag = dv["type"], dv["tag"]
        sub = TYPES[t]
        s = 1 if t == "nmos" else -1
        g = "gn" if t == "nmos" else "gp"
        ng, _ = fingers(dv["w"])
        geo = f"w={dv['w']:.6g}u l={dv['l']:g}u ng={ng}"
        for k in dv["kinds"]:
            if k == "d":        # drain to gate through a 0 V sense (current flows in from g)
                lines.append(f"vs{tag} {g} dd{tag} 0")
                lines.append(f"x{tag}d dd{tag} dd{tag} 0 0 {sub} {geo}")
                save.append(f"i(vs{tag})")
                lets.append(f"let i_{tag}d = i(vs{tag})")
            else:
                lines.append(f"vd{tag}{k} d{tag}{k} 0 {s * vds[k]:g}")
                lines.append(f"x{tag}{k} d{tag}{k} {g} 0 0 {sub} {geo}")
                save.append(f"i(vd{tag}{k})")
                lets.append(f"let i_{tag}{k} = i(vd{tag}{k})")
            vecs.append(f"i_{tag}{k}")
        if "a" in dv["kinds"]:
            for p in ("gm", "gds"):
                probe = f"@n.x{tag}a.n{sub}[{p}]"
                save.append(probe)
                lets.append(f"let {p}_{tag} = {probe}")
                vecs.append(f"{p}_{tag}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(save),
              f"dc vg {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g}"]
    lines += lets
    for j in range(0, len(vecs), CHUNK):
        lines.append(f"wrdata {name}_{corner}_{j // CHUNK}.dat " + " ".join(vecs[j:j + CHUNK]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vecs


def parse_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames): dict name -> array."""
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise SizingError(f"cannot read simulator output {path}: {e}")
    if not head or not rows:
        raise SizingError(f"{path}: empty simulator output")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise SizingError(f"{path}: unparsed line in simulator output")
    if data.ndim != 2 or data.shape[1] != len(head):
        raise SizingError(f"{path}: {data.shape} columns do not match a header of {len(head)}")
    if not np.all(np.isfinite(data)):
        raise SizingError(f"{path}: NaN or inf in simulator output")
    return {name: data[:, k] for k, name in enumerate(head)}


def run_deck(corner, rundir, devices, name):
    text, vecs = deck_text(corner, devices, name)
    deck = os.path.join(rundir, f"{name}_{corner}.sp")
    with open(deck, "w") as f:
        f.write(text)
    for fn in os.listdir(rundir):
        if fn.startswith(f"{name}_{corner}_") and fn.endswith(".dat"):
            os.remove(os.path.join(rundir, fn))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = os.path.join(rundir, f"{name}_{corner}.log")
    with open(log, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=rundir, env=env,
                            stdout=lf, stderr=subprocess.STDOUT, timeout=600).returncode
    with open(log) as lf:
        bad = [ln.strip() for ln in lf
               if ln.lstrip().lower().startswith("error") or "unknown model" in ln.lower()]
    if rc != 0 or bad:
        raise SizingError(f"ngspice failed at {corner} (rc {rc}); see {log}: "
                          + "; ".join(bad[:3]))
    data = {}
    for j in range(0, len(vecs), CHUNK):
        data.update(parse_wrdata(os.path.join(rundir, f"{name}_{corner}_{j // CHUNK}.dat")))
    missing = [v for v in vecs if v not in data]
    if missing:
        raise SizingError(f"{corner}: simulator output lacks {missing[:4]}")
    scale = [k for k in data if k not in vecs]
    if len(scale) != 1:
        raise SizingError(f"{corner}: cannot identify the sweep column among {scale}")
    data["vgs"] = data[scale[0]]
    n_expected = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    if len(data["vgs"]) != n_expected:
        raise SizingError(f"{corner}: {len(data['vgs'])} sweep points, expected {n_expected}")
    return data


def device_currents(data, dv):
    """Drain currents (A, positive into the NMOS / out of the PMOS drain) of one device."""
    s = -1.0 if dv["type"] == "nmos" else 1.0
    out = {}
    for k in dv["kinds"]:
        v = data[f"i_{dv['tag']}{k}"]
        out[k] = (v if dv["type"] == "nmos" else -v) if k == "d" else s * v
    if "a" in dv["kinds"]:
        out["gm"] = np.abs(data[f"gm_{dv['tag']}"])
        out["gds"] = np.abs(data[f"gds_{dv['tag']}"])
    return out


def table_devices():
    devs = []
    for t in TYPES:
        for iw, w in enumerate(W_UM):
            for il, l in enumerate(L_UM):
                devs.append(dict(tag=f"{t[0]}w{iw}l{il}", type=t, w=w, l=l, kinds="alhmd"))
    return devs


def build_rows(data, devs, t, corner, errs):
    """Table rows (dict of columns) for one type, with the probe-against-difference checks;
    errs collects the largest relative disagreement of each probe."""
    vgs = data["vgs"]
    out = {c: [] for c in COLUMNS}
    on = vgs >= 0.0
    for dv in (d for d in devs if d["type"] == t):
        c = device_currents(data, dv)
        ida, gm, gds = c["a"], c["gm"], c["gds"]
        where = f"{t} {corner} W={dv['w']:g} L={dv['l']:g}"
        if np.any(ida[on] <= 0):
            raise SizingError(f"{where}: non-positive drain current at Vgs >= 0")
        gfd = np.gradient(ida, vgs)
        sel = on & (ida > 1e-10) & (vgs < VGS_STOP - 0.01)
        err = float(np.max(np.abs(gfd[sel] / gm[sel] - 1.0)))
        errs["gm"] = max(errs["gm"], err)
        if err > 0.01:
            raise SizingError(f"{where}: gm probe disagrees with dID/dVgs by {100 * err:.2f} %")
        dfd = (c["h"] - c["l"]) / (VDS_HI - VDS_LO)
        sel = on & (ida > 1e-9)
        err = float(np.max(np.abs(dfd[sel] / gds[sel] - 1.0)))
        errs["gds"] = max(errs["gds"], err)
        if err > 0.03:
            raise SizingError(f"{where}: gds probe disagrees with dID/dVds by {100 * err:.2f} %")
        w = dv["w"]
        cols = dict(l_um=np.full_like(vgs, dv["l"]), vgs=vgs, id_a=ida, id_per_w=ida / w,
                    gm_s=gm, gm_id=gm / ida, gds_s=gds, gm_gds=gm / gds, id_vds015_a=c["m"],
                    id_diode_a=c["d"], w_um=np.full_like(vgs, w))
        for k in COLUMNS:
            out[k].append(cols[k])
    return {k: np.concatenate(v) for k, v in out.items()}


def write_csv(path, rows):
    with open(path, "w") as f:
        f.write(",".join(COLUMNS) + "\n")
        for k in range(len(rows["vgs"])):
            f.write(",".join(f"{rows[c][k]:.6g}" if c in ("l_um", "vgs", "w_um") else
                             f"{rows[c][k]:.8e}" for c in COLUMNS) + "\n")


def prepare_rundir(outdir):
    if not os.environ.get("PDK_ROOT"):
        raise SizingError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice not found on PATH")
    rundir = os.path.join(outdir, "run")
    os.makedirs(rundir, exist_ok=True)
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(init):
        raise SizingError(f"missing {init}")
    shutil.copy(init, os.path.join(rundir, ".spiceinit"))
    return rundir


def sweep(outdir):
    rundir = prepare_rundir(outdir)
    devs = table_devices()
    for corner in CORNERS:
        data = run_deck(corner, rundir, devs, "gmid")
        errs = {"gm": 0.0, "gds": 0.0}
        for t in TYPES:
            write_csv(os.path.join(outdir, f"gmid_{t}_{corner}.csv"),
                      build_rows(data, devs, t, corner, errs))
        print(f"sweep {corner}: gm probe within {100 * errs['gm']:.2f} % of dID/dVgs, "
              f"gds probe within {100 * errs['gds']:.2f} % of dID/dVds (both types, all W, L)")


# ----------------------------------------------------------------------------------------------
# Tables: reading and the pure functions of part 2

def load_table(path):
    """Read one gmid CSV: dict (w_um, l_um) -> dict column -> array (vgs increasing)."""
    if not os.path.isfile(path):
        raise SizingError(f"missing table {path} (run without --no-sweep)")
    with open(path) as f:
        head = f.readline().strip().split(",")
        lines = [ln for ln in f if ln.strip()]
    missing = [c for c in COLUMNS if c not in head]
    if missing:
        raise SizingError(f"{path}: missing column(s) {', '.join(missing)}")
    try:
        data = np.array([[float(x) for x in ln.split(",")] for ln in lines])
    except ValueError:
        raise SizingError(f"{path}: unparsed line")
    if data.ndim != 2 or len(data) < 10 or data.shape[1] != len(head):
        raise SizingError(f"{path}: garbled table (shape {data.shape})")
    if not np.all(np.isfinite(data)):
        raise SizingError(f"{path}: NaN or inf in table")
    col = {c: data[:, head.index(c)] for c in COLUMNS}
    table = {}
    for w in np.unique(col["w_um"]):
        for l in np.unique(col["l_um"][col["w_um"] == w]):
            m = (col["w_um"] == w) & (col["l_um"] == l)
            sub = {c: col[c][m] for c in COLUMNS}
            if len(sub["vgs"]) < 10 or np.any(np.diff(sub["vgs"]) <= 0):
                raise SizingError(f"{path}: W = {w:g}, L = {l:g} um: vgs not increasing")
            table[(float(w), float(l))] = sub
    return table


def widths(table, l_um):
    return sorted(w for (w, l) in table if abs(l - l_um) < 1e-9)


def lengths(table):
    return sorted({l for (_, l) in table})


def _blend(a, b, t, geometric):
    if geometric:
        ok = (a > 0) & (b > 0)
        lin = a + (b - a) * t
        geo = np.exp(np.log(np.where(ok, a, 1.0)) * (1 - t) + np.log(np.where(ok, b, 1.0)) * t)
        return np.where(ok, geo, lin)
    return a + (b - a) * t


def sub_at(table, w_um, l_um):
    """The curves at one L for finger width w_um, interpolated in log W between the two nearest
    table widths (a table width is returned as it is)."""
    ws = widths(table, l_um)
    if not ws:
        raise SizingError(f"no table at L = {l_um:g} um (have {lengths(table)})")
    for w in ws:
        if abs(w - w_um) < 1e-9:
            return table[(w, l_um)]
    if not (ws[0] < w_um < ws[-1]):
        raise SizingError(f"W = {w_um:g} um outside the tables' {ws[0]:g} .. {ws[-1]:g} um")
    k = int(np.searchsorted(ws, w_um))
    w1, w2 = ws[k - 1], ws[k]
    a, b = table[(w1, l_um)], table[(w2, l_um)]
    if len(a["vgs"]) != len(b["vgs"]) or not np.allclose(a["vgs"], b["vgs"]):
        raise SizingError(f"L = {l_um:g} um: tables at W = {w1:g} and {w2:g} have other grids")
    t = math.log(w_um / w1) / math.log(w2 / w1)
    idw = _blend(a["id_per_w"], b["id_per_w"], t, True)
    gid = _blend(a["gm_id"], b["gm_id"], t, False)
    dio = _blend(a["id_diode_a"] / a["w_um"], b["id_diode_a"] / b["w_um"], t, True)
    m15 = _blend(a["id_vds015_a"] / a["id_a"], b["id_vds015_a"] / b["id_a"], t, True)
    ggd = _blend(a["gm_gds"], b["gm_gds"], t, True)
    ida = idw * w_um
    return dict(l_um=a["l_um"], vgs=a["vgs"], id_a=ida, id_per_w=idw, gm_s=gid * ida,
                gm_id=gid, gds_s=gid * ida / ggd, gm_gds=ggd, id_vds015_a=m15 * ida,
                id_diode_a=dio * w_um, w_um=np.full_like(a["vgs"], w_um))


def sub_for_device(table, w_um, l_um, clamp=False):
    """Curves for a device of total width w_um (split into fingers above W_FINGER_MAX)."""
    _, wf = fingers(w_um)
    ws = widths(table, l_um)
    if clamp and ws:
        # the sizer's floor: below W_MIN_UM it reads the W_MIN_UM table (or the narrowest)
        lo = min((w for w in ws if w >= W_MIN_UM - 1e-9), default=ws[0])
        wf = min(max(wf, lo), ws[-1])
    return sub_at(table, wf, l_um)


def _branch(sub):
    """The curve from the gm/ID peak upwards: gm/ID falls and ID/W rises along it."""
    k = int(np.argmax(sub["gm_id"]))
    g, idw, v = sub["gm_id"][k:], sub["id_per_w"][k:], sub["vgs"][k:]
    if len(g) < 3:
        raise SizingError("gm/ID peaks at the top of the sweep: table unusable")
    if np.any(np.diff(g) >= 0) or np.any(np.diff(idw) <= 0):
        raise SizingError("gm/ID is not monotonic above its peak: table unusable")
    return k, g, idw, v


def gmid_ceiling(sub):
    return float(np.max(sub["gm_id"]))


def density_for_gmid(sub, gmid):
    """ID/W (A/um) and Vgs where the curve reaches gm/ID = gmid (strong-side branch)."""
    _, g, idw, v = _branch(sub)
    if not (g[-1] <= gmid <= g[0]):
        raise SizingError(f"gm/ID = {gmid:.2f} outside the table's {g[-1]:.2f} .. {g[0]:.2f}")
    gi, li, vi = g[::-1], np.log(idw[::-1]), v[::-1]
    return float(np.exp(np.interp(gmid, gi, li))), float(np.interp(gmid, gi, vi))


def at_density(sub, idw):
    """gm/ID, Vgs, gm/gds and the 0.15 V ratios at a current density ID/W (A/um)."""
    k, g, d, v = _branch(sub)
    if not (d[0] <= idw <= d[-1]):
        raise SizingError(f"ID/W = {idw:.3e} A/um outside the table's {d[0]:.3e} .. {d[-1]:.3e}")
    x, y = np.log(d), math.log(idw)
    ok = sub["id_diode_a"][k:] > 0
    mir = np.where(ok, sub["id_vds015_a"][k:] / np.where(ok, sub["id_diode_a"][k:], 1.0), np.nan)
    return dict(gm_id=float(np.interp(y, x, g)), vgs=float(np.interp(y, x, v)),
                gm_gds=float(np.exp(np.interp(y, x, np.log(sub["gm_gds"][k:])))),
                sat015=float(np.interp(y, x, sub["id_vds015_a"][k:] / sub["id_a"][k:])),
                mir015=float(np.interp(y, x, mir)))


def _diode(sub):
    m = (sub["vgs"] > 0.05) & (sub["id_diode_a"] > 0)
    v, i = sub["vgs"][m], (sub["id_diode_a"] / sub["w_um"])[m]
    if len(v) < 3 or np.any(np.diff(i) <= 0):
        raise SizingError("diode current not monotonic in the table")
    return v, i


def _curve_at(v, i, idw, what):
    """Vgs and d(ln ID)/dVgs at ID/W on one monotonic curve (v, i) of a table."""
    if not (i[0] <= idw <= i[-1]):
        raise SizingError(f"{what} ID/W = {idw:.3e} A/um outside the table's "
                          f"{i[0]:.3e} .. {i[-1]:.3e}")
    x = np.log(i)
    return dict(vgs=float(np.interp(math.log(idw), x, v)),
                gm_id=float(np.interp(math.log(idw), x, np.gradient(x, v))))


def diode_at_density(sub, idw):
    """A diode-connected device (Vds = Vgs) at ID/W: its Vgs and d(ln ID)/dVgs."""
    v, i = _diode(sub)
    return _curve_at(v, i, idw, "diode")


def diode_density_at_vgs(sub, vgs):
    """ID/W (A/um) of a diode-connected device at a given Vgs."""
    v, i = _diode(sub)
    if not (v[0] <= vgs <= v[-1]):
        raise SizingError(f"Vgs = {vgs:.3f} V outside the diode table")
    return float(np.exp(np.interp(vgs, v, np.log(i))))


def width_um(i_a, idw):
    """W (um) that carries i_a at density idw (A/um)."""
    if not (i_a > 0 and idw > 0):
        raise SizingError("current and density must be positive")
    return i_a / idw


def round_w(w_um, grid=W_GRID_UM, wmin=W_MIN_UM):
    """Round W to the grid (nearest), never below wmin."""
    if not (w_um > 0 and math.isfinite(w_um)):
        raise SizingError(f"bad width {w_um}")
    r = math.floor(w_um / grid + 0.5 + 1e-9) * grid
    return round(max(r, wmin), 6)


def bisect_log(excess, lo, hi, steps):
    """The root of an increasing excess(x) between lo < hi (excess(lo) < 0 <= excess(hi)),
    halving the interval on a log scale (x spans decades)."""
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if excess(mid) < 0:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def solve_w(table, l_um, i_a, density):
    """W (um) such that W * density(curves at W) = i_a, density being a function of the curves
    (e.g. ID/W at a gm/ID).  Returns (W, below_floor): below W_MIN_UM the W is estimated on the
    narrowest table."""
    def excess(w):
        return w * density(sub_for_device(table, w, l_um, clamp=True)) - i_a

    if excess(W_MIN_UM) >= 0:
        return width_um(i_a, density(sub_for_device(table, W_MIN_UM, l_um, clamp=True))), True
    hi = 2 * W_MIN_UM
    while excess(hi) < 0:
        hi *= 2
        if hi > 1e4:
            raise SizingError(f"no W up to 10 mm carries {i_a:.3e} A at L = {l_um:g} um")
    return bisect_log(excess, hi / 2, hi, 60), False


def slope_factor(sub, temp_c):
    """n = 1 / (UT * max gm/ID): the weak-inversion ceiling of gm/ID."""
    return 1.0 / (ut(temp_c) * gmid_ceiling(sub))


def stack(subn, wn, subp, wp, vdd):
    """PMOS diode over NMOS diode, one branch: (current A, VMID V) where Vgs_n + Vsg_p = VDD."""
    vn, i_n = _diode(subn)
    vp, i_p = _diode(subp)
    lo = max(i_n[0] * wn, i_p[0] * wp) * 1.0001
    hi = min(i_n[-1] * wn, i_p[-1] * wp) / 1.0001

    def excess(i):
        return (diode_at_density(subn, i / wn)["vgs"] + diode_at_density(subp, i / wp)["vgs"]
                - vdd)

    if not (lo < hi and excess(lo) < 0 < excess(hi)):
        raise SizingError(f"stack has no solution at VDD = {vdd} V in the table range")
    i = bisect_log(excess, lo, hi, 100)
    return i, diode_at_density(subn, i / wn)["vgs"]


def stage_gm(gm_n, gm_p):
    """Arbel-Goldminz stage gm (eq. 2) with g1 = g2 = gm_n and g3 = g4 = gm_p."""
    return gm_n * gm_n / (gm_n + gm_n) + gm_p * gm_p / (gm_p + gm_p)


def crossing(vgs, current, i_a):
    """Vgs where a simulated, rising drain current reaches i_a (log interpolation)."""
    m = (vgs > 0.0) & (current > 0)
    v, i = vgs[m], current[m]
    if len(v) < 3 or np.any(np.diff(i) <= 0) or not (i[0] <= i_a <= i[-1]):
        raise SizingError(f"check run: {i_a:.3e} A not crossed by a rising current")
    return float(np.interp(math.log(i_a), np.log(i), v))


# ----------------------------------------------------------------------------------------------
# Part 2: the sizes

# Mid code F = 8, QT = 01, tt, 1.2 V (Hyad architecture, section 3); gmS at twice gmF's bias with
# C2 doubled, no degeneration.
IU = 24e-9
K_UNITS = 4
IBF = IU * (K_UNITS + 8)            # 288 nA, both tails of gmF
IBS = 2 * IBF                       # 576 nA
C1 = 7.3e-12
C2 = 14.6e-12
CPD = 2.0e-12
C1M_PAR = 5.3e-12                   # C1m + parasitics: 5 + 0.3 pF
VMID_T = 0.55
VDS_CASC_MIRROR = 0.15
PAIR_GMID_LOW = 24.0                # the plain target; see the tuning-range note in the report
PAIR_MARGIN = 2.0                   # "the kit's ceiling minus a little", 1/V
RIN_MAX = 140e3


def load_tables(outdir):
    return {(t, c): load_table(os.path.join(outdir, f"gmid_{t}_{c}.csv"))
            for t in TYPES for c in CORNERS}


class Sizer:
    def __init__(self, tables):
        self.tb = tables
        self.rows = []
        self.notes = []

    def dev(self, t, c, w, l):
        return sub_for_device(self.tb[(t, c)], w, l)

    def add(self, role, t, i_a, l, target, w, reason, diode=False):
        f = diode_at_density if diode else at_density
        op = {c: f(self.dev(t, c, w, l), i_a / w) for c in CORNERS}
        row = dict(role=role, type=t, i=i_a, l=l, target=target, w=w, op=op,
                   gm=op["tt"]["gm_id"] * i_a, reason=reason, diode=diode)
        self.rows.append(row)
        return row

    def size(self, role, t, i_a, l, gmid, reason):
        tab = self.tb[(t, "tt")]
        w, low = solve_w(tab, l, i_a, lambda sub: density_for_gmid(sub, gmid)[0])
        if low:
            longer = [(lx, solve_w(tab, lx, i_a, lambda sub: density_for_gmid(sub, gmid)[0]))
                      for lx in lengths(tab) if lx > l]
            ok = [lx for lx, (_, lw) in longer if not lw]
            reason += (f"; W FLOOR: gm/ID {gmid:.1f} needs W ~ {w:.2f} um here, "
                       + (f"W >= {W_MIN_UM:g} um from L = {ok[0]:g} um" if ok else
                          f"~{longer[-1][1][0]:.2f} um at L = {longer[-1][0]:g} um" if longer
                          else "no longer L in the tables"))
        return self.add(role, t, i_a, l, f"{gmid:.1f}", round_w(w), reason)

    def row(self, role, t):
        return next(r for r in self.rows if r["role"] == role and r["type"] == t)


def pair_gm(s, wpair, ib, corner, l=2.0):
    """Stage gm at a total bias ib (both tails) with the pair devices at their mid-code widths."""
    gmd = {t: at_density(s.dev(t, corner, wpair[t], l), ib / 4 / wpair[t])["gm_id"] * ib / 4
           for t in TYPES}
    return stage_gm(gmd["nmos"], gmd["pmos"])


def f0_hz(gmf, gms, c1=C1, c2=C2):
    return math.sqrt(gmf * gms / (c1 * c2)) / (2 * math.pi)


def size_all(tables):
    s = Sizer(tables)
    r = {"sizer": s}
    n = {}
    for (t, c), tab in tables.items():
        n[(t, c)] = {l: slope_factor(sub_at(tab, 2.0, l), CORNERS[c][1]) for l in lengths(tab)}
    r["n"] = n

    # ---- input pairs: weak inversion, L = 2 um, each device at IB/4
    lp = 2.0
    alt = {}
    for t in TYPES:
        tab = tables[(t, "tt")]
        wa, _ = solve_w(tab, lp, IBF / 4, lambda sub: density_for_gmid(sub, PAIR_GMID_LOW)[0])
        alt[t] = round_w(wa)
        # the ceiling is read at the width that reaches (its own ceiling - margin)
        w1, _ = solve_w(tab, lp, IBF / 4,
                        lambda sub: density_for_gmid(sub, gmid_ceiling(sub) - PAIR_MARGIN)[0])
        ceil = gmid_ceiling(sub_for_device(tab, w1, lp, clamp=True))
        s.size("gmF pair", t, IBF / 4, lp, ceil - PAIR_MARGIN,
               f"weak inversion: ceiling {ceil:.1f}/V less {PAIR_MARGIN:g}, keeps gm ~ IB "
               "across the codes; L=2 for offset")
    for t in TYPES:
        f = s.row("gmF pair", t)
        s.add("gmS pair", t, IBS / 4, lp, f["target"], round(2 * f["w"], 6),
              "twice gmF's current at its density: W doubled (C2 doubled keeps Q)")
    r["pair_alt"] = alt

    # ---- diode loads and leg mirror outputs: moderate inversion, L = 4 um
    for t in ("pmos", "nmos"):
        pair = "NMOS" if t == "pmos" else "PMOS"
        f = s.size("gmF diode load / leg mirror", t, IBF / 4, 4.0, 12.0,
                   f"on the {pair} pair's drains; gm/ID 12: mirror noise ~ gm; matching")
        s.add("gmS diode load / leg mirror", t, IBS / 4, 4.0, "12.0", round(2 * f["w"], 6),
              "gmF unit doubled")

    # ---- leg cascodes: L = 1 um, gm/ID 20
    for t in ("nmos", "pmos"):
        f = s.size("gmF leg cascode", t, IBF / 4, 1.0, 20.0,
                   "small Vgs for a low-voltage cascode; L=1 for gm/gds")
        s.add("gmS leg cascode", t, IBS / 4, 1.0, "20.0", round(2 * f["w"], 6),
              "gmF unit doubled")

    # ---- tails: L = 8 um, gm/ID 12
    for t in ("nmos", "pmos"):
        f = s.size("gmF tail", t, IBF / 2, 8.0, 12.0,
                   "long L: tail noise and mismatch reach A, B and BP in phase (R4)")
        s.add("gmS tail", t, IBS / 2, 8.0, "12.0", round(2 * f["w"], 6), "gmF tail doubled")

    # ---- DAC unit: 12 nA, gm/ID 12 at L = 16 um if W >= W_MIN there, else a longer L, else
    # W_MIN at the longest L in the tables
    iu_dac = 12e-9
    tab = tables[("pmos", "tt")]
    chosen, tried = None, []
    for l in [x for x in lengths(tab) if x >= 16.0]:
        wr, low = solve_w(tab, l, iu_dac, lambda sub: density_for_gmid(sub, 12.0)[0])
        tried.append(f"L = {l:g} um needs W ~ {wr:.2f} um")
        if not low:
            chosen = (l, round_w(wr), "gm/ID 12 reached at W >= 0.5 um")
            break
    if chosen is None:
        l = lengths(tab)[-1]
        chosen = (l, W_MIN_UM, "gm/ID 12 not reached at W >= 0.5 um (" + "; ".join(tried)
                  + "): W at its floor, weaker inversion than wanted")
    s.add("DAC unit (gmF)", "pmos", iu_dac, chosen[0], "12.0", chosen[1], chosen[2])
    s.add("DAC unit (gmS)", "pmos", 2 * iu_dac, chosen[0], "12.0", round(2 * chosen[1], 6),
          "gmF unit with W doubled")

    # ---- master bias diode: w=4u l=16u at 50 nA (project convention)
    s.add("master bias diode", "nmos", 50e-9, 16.0, "(given)", 4.0,
          "project convention w=4u l=16u per 50 nA (diode)", diode=True)

    # ---- mid-rail stack: PMOS diode over NMOS diode, VMID = 0.55 V at tt.  VMID and VDD fix both
    # diodes' Vgs, so W sets only the current; the inversion level follows from the Vgs.
    i_mid = 300e-9
    vdd_tt = CORNERS["tt"][2]
    tn, tp = tables[("nmos", "tt")], tables[("pmos", "tt")]
    cand = []
    for l in (8.0, 16.0, 20.0):
        wn, lown = solve_w(tn, l, i_mid, lambda sub: diode_density_at_vgs(sub, VMID_T))
        wp, lowp = solve_w(tp, l, i_mid, lambda sub: diode_density_at_vgs(sub, vdd_tt - VMID_T))
        gn = diode_at_density(sub_for_device(tn, wn, l, True), i_mid / wn)["gm_id"]
        gp = diode_at_density(sub_for_device(tp, wp, l, True), i_mid / wp)["gm_id"]
        cand.append(dict(l=l, wn=wn, wp=wp, gn=gn, gp=gp, low=lown or lowp))
    r["mid_cand"] = cand
    l_mid = 20.0
    c20 = next(c for c in cand if c["l"] == l_mid)
    wn_b = max(round_w(c20["wn"]), W_MIN_UM)
    i_b = wn_b * diode_density_at_vgs(sub_for_device(tn, wn_b, l_mid), VMID_T)
    wp_b, _ = solve_w(tp, l_mid, i_b, lambda sub: diode_density_at_vgs(sub, vdd_tt - VMID_T))
    wp_b = round_w(wp_b)
    variants = [("300 nA at tt, widths as solved", c20["wn"], c20["wp"], True),
                (f"NMOS at W = {wn_b:g} um", wn_b, wp_b, False)]
    r["mid"] = []
    for name, wn, wp, clamp in variants:
        res = {c: stack(sub_for_device(tables[("nmos", c)], wn, l_mid, clamp), wn,
                        sub_for_device(tables[("pmos", c)], wp, l_mid, clamp), wp, vdd)
               for c, (_, _, vdd) in CORNERS.items()}
        r["mid"].append((name, l_mid, wn, wp, res))
    res_b = r["mid"][1][4]
    s.add("mid-rail NMOS diode", "nmos", res_b["tt"][0], l_mid, "10 (Vgs fixed)", wn_b,
          f"Vgs = VMID = 0.55 V; 300 nA would need W ~ {c20['wn']:.2f} um, so W at the floor "
          "and the current follows (diode)", diode=True)
    s.add("mid-rail PMOS diode", "pmos", res_b["tt"][0], l_mid, "10 (Vgs fixed)", wp_b,
          "Vsg = VDD - VMID = 0.65 V at the NMOS's current (diode)", diode=True)

    # ---- conveyor common-gate NMOS: 350 nA bias, 260 nA at the trough, L = 1 um
    l_cg, i_cg, i_tr = 1.0, 350e-9, 260e-9
    tab = tables[("nmos", "tt")]
    g_need = 1.0 / (RIN_MAX * i_tr)
    w1, _ = solve_w(tab, l_cg, i_cg,
                    lambda sub: density_for_gmid(sub, gmid_ceiling(sub) - PAIR_MARGIN)[0])
    ceil = gmid_ceiling(sub_for_device(tab, w1, l_cg, clamp=True))
    g_cg = min(ceil - 1.0, max(ceil - PAIR_MARGIN, g_need + 1.0))
    cg = s.size("conveyor common gate", "nmos", i_cg, l_cg, g_cg,
                f"gm/ID near the ceiling ({ceil:.1f}/V): Rin = 1/gm <= 140 kohm needs "
                f"{g_need:.1f}/V at the {i_tr * 1e9:.0f} nA trough")
    r["rin"] = {}
    for c in CORNERS:
        sub = s.dev("nmos", c, cg["w"], l_cg)
        op = at_density(sub, i_tr / cg["w"])
        gm_tr = op["gm_id"] * i_tr
        r["rin"][c] = dict(gm_id=op["gm_id"], rin=1.0 / gm_tr,
                           rin_b=1.0 / (slope_factor(sub, CORNERS[c][1]) * gm_tr))
    r["cg"] = (cg["w"], i_tr)

    # ---- cascode gate bias: the mirror device held at Vds = 0.15 V.  Vb (from the rail) =
    # 0.15 V + Vgs_casc at Vsb = 0.15 V, the body effect taken as (n - 1) * Vsb (EKV).
    r["casc"], r["cbias"] = [], []
    lb = 20.0
    for t in ("nmos", "pmos"):
        rc, rm = s.row("gmF leg cascode", t), s.row("gmF diode load / leg mirror", t)
        need = {}
        for c in CORNERS:
            vgs_c = rc["op"][c]["vgs"]
            nc = slope_factor(s.dev(t, c, rc["w"], rc["l"]), CORNERS[c][1])
            need[c] = VDS_CASC_MIRROR + vgs_c + (nc - 1.0) * VDS_CASC_MIRROR
            r["casc"].append(dict(t=t, c=c, vgs_m=rm["op"][c]["vgs"], vgs_c=vgs_c, n=nc,
                                  vb0=VDS_CASC_MIRROR + vgs_c, vb=need[c]))
        # the bias diode: same type, L = 20 um, at a quarter of the gmF leg current
        i_q = IBF / 4 / 4
        tab = tables[(t, "tt")]
        wb, low = solve_w(tab, lb, i_q, lambda sub: diode_density_at_vgs(sub, need["tt"]))
        got = {c: diode_at_density(sub_for_device(tables[(t, c)], wb, lb, True), i_q / wb)["vgs"]
               for c in CORNERS}
        i_floor = W_MIN_UM * diode_density_at_vgs(sub_for_device(tab, W_MIN_UM, lb), need["tt"])
        r["cbias"].append(dict(t=t, i=i_q, l=lb, w=wb, low=low, need=need, got=got,
                               i_floor=i_floor))
    return r


# ----------------------------------------------------------------------------------------------
# Direct check: each sized device simulated on its own

def check_devices(rows):
    devs = []
    for k, x in enumerate(rows):
        devs.append(dict(tag=f"c{k}", type=x["type"], w=x["w"], l=x["l"],
                         kinds="d" if x["diode"] else "a"))
    return devs


def verify(rows, outdir):
    """Vgs and gm/ID of every sized row from a sweep of that very device: dict k -> corner."""
    rundir = prepare_rundir(outdir)
    devs = check_devices(rows)
    out = {k: {} for k in range(len(rows))}
    for c in CORNERS:
        data = run_deck(c, rundir, devs, "check")
        v = data["vgs"]
        for k, (x, dv) in enumerate(zip(rows, devs)):
            cur = device_currents(data, dv)
            if x["diode"]:
                i = cur["d"]
                vg = crossing(v, i, x["i"])
                m = (v > 0) & (i > 0)
                g = float(np.interp(vg, v[m], np.gradient(np.log(i[m]), v[m])))
            else:
                i = cur["a"]
                vg = crossing(v, i, x["i"])
                g = float(np.interp(vg, v, cur["gm"] / np.where(i > 0, i, np.inf)))
            out[k][c] = dict(vgs=vg, gm_id=g)
    return out


# ----------------------------------------------------------------------------------------------
# Sizes as drawn in the netlists: each device read at its own finger width and L

def vds015_at_density(sub, idw):
    """A device at |Vds| = 0.15 V (the id_vds015_a curve) at ID/W: its Vgs and d(ln ID)/dVgs."""
    m = (sub["vgs"] > 0.0) & (sub["id_vds015_a"] > 0)
    v, i = sub["vgs"][m], (sub["id_vds015_a"] / sub["w_um"])[m]
    if len(v) < 3 or np.any(np.diff(i) <= 0):
        raise SizingError("|Vds| = 0.15 V current not monotonic in the table")
    return _curve_at(v, i, idw, "|Vds| = 0.15 V")


def op_at(sub, idw, bias):
    """gm/ID and Vgs at ID/W for a bias: 'sat' |Vds| = 0.3 V, 'v015' 0.15 V, 'diode' Vds = Vgs."""
    if bias == "sat":
        return at_density(sub, idw)
    if bias == "v015":
        return vds015_at_density(sub, idw)
    if bias == "diode":
        return diode_at_density(sub, idw)
    raise SizingError(f"unknown bias {bias!r}")


def mirror_current(sub_in, w_in, i_in, sub_out, w_out):
    """A diode (curves sub_in, width w_in) carries i_in; a device (sub_out, w_out) on its gate at
    |Vds| = 0.3 V: returns (its current A, the shared Vgs V)."""
    if not (i_in > 0 and w_in > 0 and w_out > 0):
        raise SizingError("mirror: current and widths must be positive")
    vg = diode_at_density(sub_in, i_in / w_in)["vgs"]
    m = (sub_out["vgs"] > 0.0) & (sub_out["id_per_w"] > 0)
    v, d = sub_out["vgs"][m], sub_out["id_per_w"][m]
    if len(v) < 3 or not (v[0] <= vg <= v[-1]):
        raise SizingError(f"mirror: Vgs = {vg:.3f} V outside the output device's table")
    return w_out * float(np.exp(np.interp(vg, v, np.log(d)))), vg


# Per device at nu = 1, mid code (F = 8, QT = 01), tt; the current is per copy (m copies).
# (key, cell, devices, type, finger W um, L um, m, current A or a key of MIRRORS, bias, note)
NETLIST = (
    ("pn", "hyad_ag", "XMN1/2 pair", "nmos", 8.0, 2.0, 1, 72e-9, "sat", ""),
    ("pp", "hyad_ag", "XMP1/2 pair", "pmos", 8.0, 2.0, 1, 72e-9, "sat", "n-well on source"),
    ("mp", "hyad_ag", "XMPL*, XMPO* mirror", "pmos", 0.3, 8.0, 1, 72e-9, "v015", ""),
    ("mn", "hyad_ag", "XMNL*, XMNO* mirror", "nmos", 0.3, 8.0, 1, 72e-9, "v015", ""),
    ("cp", "hyad_ag", "XMPC* cascode", "pmos", 2.0, 1.0, 1, 72e-9, "sat", "Vsb > 0"),
    ("cn", "hyad_ag", "XMNC* cascode", "nmos", 1.0, 1.0, 1, 72e-9, "sat", "Vsb > 0"),
    ("tn", "hyad_ag", "XMNT tail", "nmos", 1.15, 16.0, 1, 144e-9, "sat", ""),
    ("tp", "hyad_ag", "XMPT tail", "pmos", 1.2, 16.0, 1, 144e-9, "sat", ""),
    ("ref", "hyad_dac", "XMREF master unit", "nmos", 1.0, 16.0, 4, 12.5e-9, "diode", ""),
    ("u", "hyad_dac", "XU* ratio unit", "nmos", 1.0, 16.0, 1, 12.5e-9, "sat", ""),
    ("uc", "hyad_dac", "XU*C, XMREFC cascode", "nmos", 1.0, 1.0, 1, 12.5e-9, "sat", "Vsb > 0"),
    ("pl", "hyad_dac", "XPL diode", "pmos", 1.0, 16.0, 11, 11.5e-9, "diode", ""),
    ("k", "hyad_dac", "XK*, XC* code unit", "pmos", 1.0, 16.0, 1, 11.5e-9, "sat", ""),
    ("kc", "hyad_dac", "XK*C, XC*C cascode", "pmos", 1.0, 1.0, 1, 11.5e-9, "sat", "Vsb > 0"),
    ("xtn", "hyad_dac", "XTN diode", "nmos", 1.2, 16.0, 1, 138e-9, "diode", ""),
    ("xtp", "hyad_dac", "XTP diode", "pmos", 1.2, 16.0, 1, 138e-9, "diode", ""),
    ("xtnpc", "hyad_dac", "XTNPC cascode", "nmos", 2.0, 1.0, 1, 138e-9, "sat", "Vsb > 0"),
    ("bcn1", "hyad_dac", "XBCN1 (on TP)", "pmos", 0.3, 16.0, 1, "cn", "sat", ""),
    ("bcn2", "hyad_dac", "XBCN2 CN stack", "nmos", 0.25, 1.0, 1, "cn", "diode", "Vsb > 0"),
    ("bcn3", "hyad_dac", "XBCN3 CN stack", "nmos", 1.8, 16.0, 1, "cn", "diode", ""),
    ("bcp1", "hyad_dac", "XBCP1 (on TN)", "nmos", 0.3, 16.0, 1, "cp", "sat", ""),
    ("bcp2", "hyad_dac", "XBCP2 CP diode", "pmos", 0.15, 16.0, 1, "cp", "diode", ""),
    ("bt2", "hyad_dac", "XBT2 TNG stack", "nmos", 0.16, 1.0, 1, 11.5e-9, "diode", "Vsb > 0"),
    ("bt3", "hyad_dac", "XBT3 TNG stack", "nmos", 0.3, 16.0, 1, 11.5e-9, "diode", ""),
)
# Computed currents: (diode key, output device key): the output's current at the diode's Vgs, tt
MIRRORS = {"cn": ("xtp", "bcn1"), "cp": ("xtn", "bcp1")}
BIAS_TXT = {"sat": "0.3 V", "v015": "0.15 V", "diode": "diode"}


def netlist_rows(tables):
    """Each NETLIST device at its current: dict key -> row with op[corner] (gm_id, vgs)."""
    spec = {d[0]: d for d in NETLIST}
    cur, via = {}, {}
    for name, (kin, kout) in MIRRORS.items():
        a, b = spec[kin], spec[kout]
        if a[3] != b[3] or a[8] != "diode" or isinstance(a[7], str):
            raise SizingError(f"mirror {name}: {kin} must be a diode of {kout}'s type")
        tab = tables[(a[3], "tt")]
        cur[name], vg = mirror_current(sub_at(tab, a[4], a[5]), a[4], a[7],
                                       sub_at(tab, b[4], b[5]), b[4])
        via[name] = (a[2].split()[0], vg, a[7] * b[4] / a[4])
    rows = {}
    for key, cell, devs, t, w, l, m, i, bias, note in NETLIST:
        if isinstance(i, str):
            if i not in cur:
                raise SizingError(f"{devs}: no computed current {i!r}")
            i = cur[i]
        if w < min(W_UM) - 1e-9 or w > W_FINGER_MAX + 1e-9:
            raise SizingError(f"{devs}: finger W = {w:g} um outside the tables")
        subs = {c: sub_at(tables[(t, c)], w, l) for c in CORNERS}
        op = {c: op_at(subs[c], i / w, bias) for c in CORNERS}
        n = {c: slope_factor(subs[c], CORNERS[c][1]) for c in CORNERS}
        rows[key] = dict(cell=cell, devs=devs, type=t, w=w, l=l, m=m, i=i, bias=bias,
                         note=note, op=op, n=n, dens=i / w, gm=op["tt"]["gm_id"] * i,
                         interp=not any(abs(w - x) < 1e-9 for x in W_UM))
    return rows, via


def netlist_report(rows, via):
    out = []
    p = out.append
    p("# Hyad sizes as drawn in the netlists")
    p("")
    p("Written by sizing/gmid.py from the same tables (finger widths "
      + ", ".join(f"{w:g}" for w in W_UM) + " um; Vsb = 0; tt 27 C, ss 0 C, ff 70 C). Each "
      "device is read at its own finger width (between two table widths: interpolated in log W) "
      "and L, at its current per copy at nu = 1, mid code (F = 8, QT = 01), tt; ss and ff are read "
      "at the same current. Bias: 0.3 V or 0.15 V is the |Vds| of the table read; 'diode' is the "
      "drain-to-gate sweep, whose gm/ID is d(ln ID)/dVgs. Voltages are magnitudes (PMOS: Vsg). "
      "The kit states its models for L up to 10 um: every L = 16 um row is the model "
      "extrapolated. 'Vsb > 0': the device sits above its body in the cell, so its Vgs there "
      "is higher than the Vsb = 0 figure here by about (n - 1) Vsb.")
    p("")
    p("| cell | devices | type | W (um) | L (um) | m | I (nA) | bias | density tt (nA/um) | "
      "gm/ID tt/ss/ff (1/V) | Vgs tt/ss/ff (V) | gm tt (uS) | note |")
    p("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for x in rows.values():
        low = [c for c in CORNERS
               if x["bias"] == "diode" and x["op"][c]["vgs"] < 4 * ut(CORNERS[c][1])]
        note = [n for n in (x["note"], "L > 10 um: model extrapolated" if x["l"] > 10 else "",
                            f"Vds < 4 UT at {'/'.join(low)}: gm/ID includes the drain term"
                            if low else "") if n]
        p(f"| {x['cell']} | {x['devs']} | {x['type']} | {x['w']:g} | {x['l']:g} | {x['m']} | "
          f"{x['i'] * 1e9:.1f} | {BIAS_TXT[x['bias']]} | {x['dens'] * 1e9:.0f} | "
          f"{fmt3(x['op'], 'gm_id', '{:.1f}')} | {fmt3(x['op'], 'vgs', '{:.3f}')} | "
          f"{x['gm'] * 1e6:.3f} | {'; '.join(note)} |")
    p("")
    p("Computed currents (tt): " + "; ".join(
        f"{rows[MIRRORS[k][1]]['devs'].split()[0]} = {rows[MIRRORS[k][1]]['i'] * 1e9:.1f} nA "
        f"on {d} (Vgs {vg:.3f} V, |Vds| = 0.3 V; the plain width ratio gives {r * 1e9:.1f} nA)"
        for k, (d, vg, r) in via.items()) + ".")

    def v(k, c):
        return rows[k]["op"][c]["vgs"]

    def n_of(k, c):
        return rows[k]["n"][c]
    p("")
    p("Stack estimates from these Vgs (tt/ss/ff; Vsb = 0 figures, body effect as noted):")
    p("")
    p("- NMOS leg mirror |Vds| ~ Vgs(XBCN3) + Vgs(XBCN2) - Vgs(XMNC) = "
      + "/".join(f"{v('bcn3', c) + v('bcn2', c) - v('cn', c):.3f}" for c in CORNERS)
      + " V (XBCN2 and XMNC sit at about the same Vsb, which cancels); Vgs(XBCN2) - Vgs(XMNC) "
      "= " + "/".join(f"{1e3 * (v('bcn2', c) - v('cn', c)):+.0f}" for c in CORNERS) + " mV.")
    p("- PMOS leg mirror |Vds| ~ (Vsg(XBCP2) - Vsg(XMPC)) / n(XMPC) = "
      + "/".join(f"{(v('bcp2', c) - v('cp', c)) / n_of('cp', c):.3f}" for c in CORNERS)
      + " V (XMPC's body on VDD: its Vsg rises by (n - 1) |Vds|).")
    p("- XTNP |Vds| ~ Vgs(XBT3) + Vgs(XBT2) - Vgs(XTNPC) = "
      + "/".join(f"{v('bt3', c) + v('bt2', c) - v('xtnpc', c):.3f}" for c in CORNERS)
      + " V against Vgs(XTN) = " + "/".join(f"{v('xtn', c):.3f}" for c in CORNERS)
      + " V; Vgs(XBT2) - Vgs(XTNPC) = "
      + "/".join(f"{1e3 * (v('bt2', c) - v('xtnpc', c)):+.0f}" for c in CORNERS) + " mV.")
    p("")
    p("Not run here: the cells themselves. The currents are the mid-code figures given above, "
      "not a simulation of hyad_vdta or hyad_dac.")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------------------------
# Report

def fmt3(op, key, f):
    return "/".join(f.format(op[c][key]) for c in CORNERS)


def wtxt(w):
    ng, _ = fingers(w)
    return f"{w:g}" + (f" (ng={ng})" if ng > 1 else "")


def report(r, chk=None):
    s, n = r["sizer"], r["n"]
    out = []
    p = out.append
    p("# Hyad sizes at mid code (F = 8, QT = 01), from the gm/ID tables")
    p("")
    p("Written by sizing/gmid.py from build/sizing/gmid_<type>_<corner>.csv (finger widths "
      + ", ".join(f"{w:g}" for w in W_UM) + " um, |Vds| = 0.3 V, Vsb = 0; tt 27 C, ss 0 C, "
      f"ff 70 C). IB,F = {IBF * 1e9:.0f} nA, IB,S = {IBS * 1e9:.0f} nA (twice the bias, C2 "
      "doubled). Voltages are magnitudes (PMOS: Vsg). W is on a 0.1 um grid, at least 0.5 um; "
      "widths above 10 um are split into ng fingers. gm/ID and Vgs are those of the rounded "
      "device at the same current, each corner from its own table, read at the device's finger "
      "width. Rows marked (diode) use the diode-connected sweep (Vds = Vgs), and their gm/ID is "
      "the diode's d(ln ID)/dVgs.")
    p("")
    p("| role | type | I (nA) | L (um) | target gm/ID | W (um) | gm/ID tt/ss/ff | "
      "Vgs tt/ss/ff (V) | gm tt (uS) | reason |")
    p("|---|---|---|---|---|---|---|---|---|---|")
    for x in s.rows:
        p(f"| {x['role']} | {x['type']} | {x['i'] * 1e9:.1f} | {x['l']:g} | {x['target']} | "
          f"{wtxt(x['w'])} | {fmt3(x['op'], 'gm_id', '{:.1f}')} | "
          f"{fmt3(x['op'], 'vgs', '{:.3f}')} | {x['gm'] * 1e6:.3f} | {x['reason']} |")
    p("")
    p("## Direct check")
    p("")
    if chk is None:
        p("Not run (--no-sweep): the sizes rest on the tables alone.")
    else:
        p("Each sized device simulated on its own at its W, L and ng (same sweep, same corners): "
          "Vgs and gm/ID at its current, against the table's. CHECK marks |dVgs| > 10 mV or "
          "|d gm/ID| > 5 %.")
        p("")
        p("| role | type | W (um) | L (um) | Vgs sim tt/ss/ff (V) | dVgs sim - table (mV) | "
          "gm/ID sim tt/ss/ff | flag |")
        p("|---|---|---|---|---|---|---|---|")
        for k, x in enumerate(s.rows):
            d = chk[k]
            dv = [1e3 * (d[c]["vgs"] - x["op"][c]["vgs"]) for c in CORNERS]
            dg = [d[c]["gm_id"] / x["op"][c]["gm_id"] - 1 for c in CORNERS]
            flag = "CHECK" if max(map(abs, dv)) > 10 or max(map(abs, dg)) > 0.05 else "ok"
            p(f"| {x['role']} | {x['type']} | {wtxt(x['w'])} | {x['l']:g} | "
              f"{fmt3(d, 'vgs', '{:.3f}')} | " + "/".join(f"{v:+.1f}" for v in dv) + " | "
              f"{fmt3(d, 'gm_id', '{:.1f}')} | {flag} |")
    p("")
    p("## Slope factor and UT")
    p("")
    p("n = 1/(UT max gm/ID) at each L (finger width 2 um): the weak-inversion ceiling.")
    p("")
    ls = sorted(next(iter(n.values())))
    p("| type | corner | UT (mV) | " + " | ".join(f"n, L={l:g}" for l in ls) + " |")
    p("|---|---|---|" + "---|" * len(ls))
    for t in TYPES:
        for c in CORNERS:
            p(f"| {t} | {c} | {ut(CORNERS[c][1]) * 1e3:.2f} | "
              + " | ".join(f"{n[(t, c)][l]:.3f}" for l in ls) + " |")
    p("")
    p("## Stage gm and f0 against the budget")
    p("")
    p("Stage gm = (gm_n + gm_p)/2 of the pair devices (eq. 2), each device at IB/4 and at its "
      "mid-code W at every code; gmS from its own pair devices (twice gmF's W and current). "
      f"f0 = sqrt(gmF gmS / (C1 C2)) / 2 pi with C1 = {C1 * 1e12:.1f} pF, C2 = "
      f"{C2 * 1e12:.1f} pF; the last f0 column puts the MIMs (C1m + parasitics, C2) at wcs "
      "+10 % for ss and bcs -10 % for ff, Cpd fixed. Budget: gm = IB/(4 n UT). The ambient "
      "column is 30 nA over gmS's +-IB,S/2 range.")
    p("")
    p("| code | IB,F (nA) | corner | n (pair devices, mean) | gmF (uS) | IB/(4 1.4 UT) (uS) | "
      "IB/(4 n UT) (uS) | gmS (uS) | f0 (kHz) | f0, MIM corner (kHz) | ambient / gmS range |")
    p("|---|---|---|---|---|---|---|---|---|---|---|")
    wpair = {t: s.row("gmF pair", t)["w"] for t in TYPES}
    wpairs = {t: s.row("gmS pair", t)["w"] for t in TYPES}
    f0s = {}
    for code in (0, 8, 15):
        ibf = IU * (K_UNITS + code)
        for c in CORNERS:
            gmf = pair_gm(s, wpair, ibf, c)
            gms = pair_gm(s, wpairs, ibf * IBS / IBF, c)
            nn = 0.5 * sum(slope_factor(s.dev(t, c, wpair[t], 2.0), CORNERS[c][1])
                           for t in TYPES)
            k = {"tt": 1.0, "ss": 1.1, "ff": 0.9}[c]
            f0 = f0_hz(gmf, gms)
            f0c = f0_hz(gmf, gms, CPD + k * C1M_PAR, k * C2)
            f0s[(code, c)] = f0c
            p(f"| {code} | {ibf * 1e9:.0f} | {c} | {nn:.3f} | {gmf * 1e6:.3f} | "
              f"{ibf / (4 * 1.4 * ut(CORNERS[c][1])) * 1e6:.3f} | "
              f"{ibf / (4 * nn * ut(CORNERS[c][1])) * 1e6:.3f} | {gms * 1e6:.3f} | "
              f"{f0 / 1e3:.1f} | {f0c / 1e3:.1f} | {30e-9 / (ibf * IBS / IBF / 2) * 100:.0f} % |")
    p("")
    ratio = f0s[(15, "tt")] / f0s[(0, "tt")]
    hi0 = max(CORNERS, key=lambda c: f0s[(0, c)])
    lo15 = min(CORNERS, key=lambda c: f0s[(15, c)])
    p(f"- Tuning range at tt, code 15 / code 0: {ratio:.2f} (the plan needs at least 4.1). "
      f"Highest code-0 f0: {f0s[(0, hi0)] / 1e3:.1f} kHz at {hi0} (limit <= 20); lowest "
      f"code-15 f0: {f0s[(15, lo15)] / 1e3:.1f} kHz at {lo15} (limit >= 50). Locked corners "
      "only, MIM corners as paired above; no 0/70 C crossings, DAC error or mismatch.")
    low = None
    for code in range(16):
        ibf = IU * (K_UNITS + code)
        f0 = f0_hz(pair_gm(s, wpair, ibf, "tt"), pair_gm(s, wpairs, ibf * IBS / IBF, "tt"))
        if f0 >= 20e3:
            low = (code, f0, 30e-9 / (ibf * IBS / IBF / 2))
            break
    if low is None:
        raise SizingError("no code reaches f0 >= 20 kHz at tt")
    p(f"- Lowest code with f0 >= 20 kHz at tt: code {low[0]} ({low[1] / 1e3:.1f} kHz); the "
      f"30 nA ambient there takes {100 * low[2]:.0f} % of gmS's +-IB,S/2 range (aim <= 20 %).")
    alt = r["pair_alt"]
    # gmS devices in this comparison taken as twice gmF's (same density, W doubled)
    gm_alt = {code: pair_gm(s, alt, IU * (K_UNITS + code), "tt") for code in (0, 8, 15)}
    p(f"- For comparison, pair devices at gm/ID = {PAIR_GMID_LOW:g} (W_n = {alt['nmos']:g} um, "
      f"W_p = {alt['pmos']:g} um) would give f0 = "
      + " / ".join(f"{f0_hz(gm_alt[c], 2 * gm_alt[c]) / 1e3:.1f}" for c in (0, 8, 15))
      + f" kHz at codes 0 / 8 / 15 (tt), a range of {gm_alt[15] / gm_alt[0]:.2f}: moderate "
      "inversion compresses the DAC law.")
    p("")
    p("## Corner notes")
    p("")
    p("- Mid-rail stack, PMOS diode over NMOS diode, VMID = 0.55 V at tt 1.2 V. Widths for "
      "300 nA at tt: " + "; ".join(
          f"L = {c['l']:g} um: W_n ~ {c['wn']:.2f} um (g/ID {c['gn']:.1f}), "
          f"W_p ~ {c['wp']:.2f} um (g/ID {c['gp']:.1f})" for c in r["mid_cand"])
      + " (below 0.5 um read on the 0.5 um table). VMID and VDD fix both Vgs and so the "
      "inversion level: at gm/ID = 10 the two Vgs add to well under 1.2 V, so at 1.2 V both "
      "diodes sit in strong inversion whatever W is.")
    for name, l, wn, wp, res in r["mid"]:
        p(f"  - {name}: L = {l:g} um, W_n = {wn:.2f} um, W_p = {wp:.2f} um: " + "; ".join(
            f"{c} {CORNERS[c][2]:.2f} V {CORNERS[c][1]:g} C: VMID = {res[c][1]:.3f} V, "
            f"{res[c][0] * 1e9:.0f} nA" for c in CORNERS))
    p("- Conveyor common gate (W = {}, L = 1 um) at the {:.0f} nA trough: "
      .format(wtxt(r["cg"][0]), r["cg"][1] * 1e9) + "; ".join(
          f"{c}: gm/ID {x['gm_id']:.1f}, Rin = 1/gm = {x['rin'] / 1e3:.0f} kohm "
          f"(1/(gm + gmb) ~ 1/(n gm) = {x['rin_b'] / 1e3:.0f} kohm with its body at VSS)"
          for c, x in r["rin"].items()) + f". Limit: 1/gm <= {RIN_MAX / 1e3:.0f} kohm.")
    p("- Cascode gate voltage, mirror device held at Vds = 0.15 V: Vb = 0.15 V + Vgs_casc at "
      "Vsb = 0.15 V, measured from the cascode's rail. The sweeps have Vsb = 0; the body effect "
      "is estimated as (n - 1) x 0.15 V with n of the cascode's own table. Vgs_mirror + 0.15 V "
      "+ Vgs_casc (listed too) would be the gate of a plain cascode with 0.15 V to spare, and "
      "would hold the mirror at Vds = Vgs_mirror + 0.15 V.")
    for x in r["casc"]:
        p(f"  - {x['t']} {x['c']}: Vgs_casc (Vsb = 0) = {x['vgs_c']:.3f} V; Vb = "
          f"{x['vb0']:.3f} V without, {x['vb']:.3f} V with the body effect; Vgs_mirror = "
          f"{x['vgs_m']:.3f} V, Vgs_mirror + 0.15 + Vgs_casc = "
          f"{x['vgs_m'] + VDS_CASC_MIRROR + x['vgs_c']:.3f} V")
    for b in r["cbias"]:
        p(f"  - {b['t']} bias diode at {b['i'] * 1e9:.0f} nA (a quarter of the gmF leg current), "
          f"L = {b['l']:g} um: W ~ {b['w']:.3f} um (W/L ~ 1/{b['l'] / b['w']:.0f}); its Vgs at "
          "tt/ss/ff = " + "/".join(f"{b['got'][c]:.3f}" for c in CORNERS) + " V against "
          + "/".join(f"{b['need'][c]:.3f}" for c in CORNERS) + " V needed."
          + (" Below the 0.5 um floor (read on the 0.5 um table): at W = 0.5 um, L = 20 um the "
             f"diode takes {b['i_floor'] * 1e9:.0f} nA at that Vgs; a series stack of long "
             "devices, or another bias scheme, is needed." if b["low"] else ""))
    for role in ("gmF diode load / leg mirror", "gmF tail", "gmF leg cascode"):
        for t in ("nmos", "pmos"):
            x = s.row(role, t)
            p(f"- {role} {t}: at its Vgs, ID(|Vds| = 0.15 V) / ID(0.3 V) = "
              + "/".join(f"{x['op'][c]['sat015']:.3f}" for c in CORNERS)
              + (", ID(0.15 V) / ID(diode, Vds = Vgs) = "
                 + "/".join(f"{x['op'][c]['mir015']:.3f}" for c in CORNERS)
                 if role.startswith("gmF diode") else "")
              + f" (tt/ss/ff); gm/gds at 0.3 V = {x['op']['tt']['gm_gds']:.0f} (tt)")
    p("- Input pairs' headroom at the stack's VMID (the floor-width stack); each tail gets what "
      "is left:")
    vmid = r["mid"][1][4]
    for c, (_, _, vdd) in CORNERS.items():
        vm = vmid[c][1]
        for st in ("gmF pair", "gmS pair"):
            vn, vp = s.row(st, "nmos")["op"][c]["vgs"], s.row(st, "pmos")["op"][c]["vgs"]
            p(f"  - {c}, VMID = {vm:.3f} V, {st}: Vgs_n = {vn:.3f} V, Vsg_p = {vp:.3f} V; "
              f"NMOS tail Vds = {vm - vn:.3f} V, PMOS tail Vsd = {vdd - vm - vp:.3f} V")
    for x in s.notes:
        p(f"- {x}")
    p("- Model validity: the kit's models state L up to 10 um and W up to 10 um; rows at 16 and "
      "20 um use the model beyond that. Vsb = 0 throughout (cascodes: see the estimate above).")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join("build", "sizing"),
                    help="table and report folder (default build/sizing)")
    ap.add_argument("--no-sweep", action="store_true",
                    help="reuse the tables already in --out; no ngspice run, no direct check")
    a = ap.parse_args(argv)
    try:
        os.makedirs(a.out, exist_ok=True)
        if not a.no_sweep:
            sweep(a.out)
        tables = load_tables(a.out)
        r = size_all(tables)
        chk = None if a.no_sweep else verify(r["sizer"].rows, a.out)
        text = report(r, chk)
        drawn = netlist_report(*netlist_rows(tables))
        with open(os.path.join(a.out, "sizes.md"), "w") as f:
            f.write(text)
        with open(os.path.join(a.out, "netlist_sizes.md"), "w") as f:
            f.write(drawn)
        print(text, end="")
        print()
        print(drawn, end="")
    except SizingError as e:
        print(f"gmid: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
