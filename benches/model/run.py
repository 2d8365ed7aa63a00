# ------------------------------------------------------------------------------
# run.py  the model bench: block decks, fit, prediction, whole filter
# ------------------------------------------------------------------------------
"""signoff's command bench `model`, once a corner (SIGNOFF_CORNER, _VDD, _TEMP, _DIR, _HEADER,
_NETLIST set). Every deck is written in $SIGNOFF_DIR and includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (every listed cell as extracted; the top hyad flat).

  1. mid.sp, pdr.sp, caps.sp      hyad_mid and hyad_pdr as Norton ports (PDR's following of
                                   VMID too); each MIM of hyad and hyad4
  2. core_dc.sp                    the core on its DACs: DC sweeps of each stage's input
  3. core_ac.sp                    the same block held at the filter's DC point: admittances, noise
  4. model/                        parameters (params.json), f0, Q, input noise at codes 0, 8, 15
  5. filter.sp                     hyad through the benches' fixture at the same codes
  6. ch.sp                         the channel hyad4 through its fixture at the same codes; the
                                   model's channel: stage 1 and a second core at its own DC point
Prints f0_err_pct (worst |model - filter| / filter over the codes, the locked row), q_err_pct,
noise_err_pct, the channel's ch_f0_err_pct (centre frequency, the peak of |BP/iin|) and
ch_gain_err_pct (peak gain), and each code's figures. With HYAD_MODEL_SWEEP=1 (make model-sweep)
it also fits every code and QT setting and writes sweep.json. Any failed simulation or unread figure: exit 1.
"""
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import hyadpost as hp  # noqa: E402  (first: one BLAS thread)

import numpy as np  # noqa: E402

from model import hyad, params  # noqa: E402

CODES = (0, 8, 15)
QT = 1
VD = (-0.25, 0.25, 0.002)        # DC sweep of a stage's input, V
VD_SWEEP = (-0.12, 0.12, 0.004)  # the same for the 64 settings of make model-sweep (time)
AMB = 30e-9                       # the fixture's ambient photocurrent
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(Exception):
    pass


# ---- ngspice ------------------------------------------------------------------

def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (run under signoff)")
    return v


def spiceinit(sdir):
    osdi = os.path.join(env("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(sdir, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=12\n")
        for lib in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            fh.write(f"osdi {osdi}/{lib}.osdi\n")


def deck(name, text=None, **tokens):
    """Write deck NAME in $SIGNOFF_DIR from benches/model/NAME (or text), filling @TOKENS@."""
    if text is None:
        with open(os.path.join(HERE, name)) as fh:
            text = fh.read()
    tokens = dict(HEADER=env("SIGNOFF_HEADER"), NETLIST=env("SIGNOFF_NETLIST"), ROOT=ROOT, **tokens)
    for k, v in tokens.items():
        text = text.replace(f"@{k}@", v)
    if re.search(r"@[A-Z]+@", text):
        raise BenchError(f"{name}: an unfilled token")
    with open(os.path.join(env("SIGNOFF_DIR"), name), "w") as fh:
        fh.write(text)


def ngspice(name):
    """Run one deck; a non-zero exit or an error line in its log fails the bench."""
    sdir = env("SIGNOFF_DIR")
    log = name.replace(".sp", ".log")
    res = subprocess.run(["ngspice", "-b", name, "-o", log], cwd=sdir,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = open(os.path.join(sdir, log), errors="replace").read() if \
        os.path.isfile(os.path.join(sdir, log)) else ""
    # a 'singular matrix' warning of an off DAC switch's floating node, met on the way to an
    # operating point, is not a failure: a failed analysis leaves no data, and the readers fail
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|no convergence", ln, re.I)]
    if res.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {res.returncode}): "
                         + (bad[0] if bad else res.stderr.strip()[-200:]))
    return text


def echoed(text, key, where):
    m = re.findall(rf"^\s*{re.escape(key)}\s*=\s*(\S+)", text, re.M)
    if len(m) != 1:
        raise BenchError(f"{where}: {key} printed {len(m)} times")
    try:
        v = float(m[0])
    except ValueError:
        raise BenchError(f"{where}: {key} is not a number ({m[0]!r})") from None
    if not math.isfinite(v):
        raise BenchError(f"{where}: {key} is not finite")
    return v


# ---- capacitors of the top cell -------------------------------------------------

def si(tok):
    m = re.fullmatch(r"([+-]?[\d.]+(?:e[+-]?\d+)?)(meg|[fpnumkg])?", tok.lower())
    if not m:
        raise BenchError(f"cells/hyad.spice: unreadable value {tok!r}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


# The MIM roles and wire loads of the top cells, by the nodes that they join: the filter hyad, and
# the channel hyad4 (stage 1 as in hyad; stage 2's C1m at A2 and C2 at B2)
ROLES = {"hyad": {("IN", "VMID"): "c1m", ("B", "VMID"): "c2", ("VMID", "VSS"): "cb"}}
ROLES["hyad4"] = {**ROLES["hyad"], ("A2", "VMID"): "c1s", ("B2", "VMID"): "c2s"}
WIRES = {"hyad": {"IN": "cwa", "B": "cwb", "VMID": "cwm"}}
WIRES["hyad4"] = {**WIRES["hyad"], "A2": "cwa2", "B2": "cwb2"}


def cell_caps(cell, path=None):
    """MIM instances (a role's parallel units together) and wire loads of a top cell (hyad or
    hyad4, from cells/CELL.spice), by the nodes they join."""
    path = path or os.path.join(ROOT, "cells", f"{cell}.spice")
    where = os.path.relpath(path, ROOT)
    lines, inside = [], False
    try:
        text = open(path).read()
    except OSError as exc:
        raise BenchError(f"{where}: {exc.strerror}") from None
    for ln in text.splitlines():
        t = ln.split(";")[0].split()
        if t[:2] == [".subckt", cell]:
            inside = True
        elif t[:1] == [".ends"]:
            inside = False
        elif inside and len(t) >= 4 and t[0][0] in "xX":
            lines.append(t)
    mims, wires = {}, {}
    role = ROLES[cell]
    for t in lines:
        kw = dict(x.lower().split("=") for x in t[4:] if "=" in x)
        if t[3] == "cap_cmim":
            r = role.get((t[1], t[2]))
            if r is None:
                raise BenchError(f"{where}: MIM {t[0]} on {t[1]}, {t[2]} has no role")
            try:
                mims.setdefault(r, []).append((si(kw["w"]), si(kw["l"])))   # parallel units (MIM.g)
            except KeyError:
                raise BenchError(f"{where}: MIM {t[0]} has no w or l") from None
        elif t[3] == "cparasitic" and t[2] == "VSS":
            r = WIRES[cell].get(t[1])
            if r:
                wires[r] = wires.get(r, 0.0) + si(kw["c"])
    if set(mims) != set(role.values()):
        raise BenchError(f"{where}: MIMs found {sorted(mims)}, "
                         f"need {', '.join(sorted(role.values()))}")
    return mims, {k: wires.get(k, 0.0) for k in WIRES[cell].values()}


def cpd():
    fix = open(os.path.join(ROOT, "benches", "stimulus.inc")).read()
    m = re.search(r"^cpd\s+in\s+pdr\s+(\S+)", fix, re.M | re.I)
    if not m:
        raise BenchError("benches/stimulus.inc: no photodiode capacitance cpd")
    return si(m.group(1))


def top_caps():
    """hyad's MIMs, and its wire loads with the photodiode's capacitance."""
    mims, wires = cell_caps("hyad")
    return mims, {**wires, "cpd": cpd()}


# ---- the macro's own wiring at IN, B and VMID, from the extraction -----------------

BLOCK_VMID = ("hyad_vdta", "hyad_dac", "hyad_dac2", "hyad_pdr", "hyad_mid")


def c_by_net(text):
    """{subckt (lower case): {net (lower case): sum of the C elements on it}} of a netlist; a
    capacitor counts at both of its nets (coupling to another net loads this one too)."""
    out, cur = {}, None
    for num, ln in enumerate(text.splitlines(), start=1):
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and len(t) > 1:
            cur = out.setdefault(t[1].lower(), {})
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None and t[0][0] in "cC" and len(t) >= 4:
            try:
                v = si(t[3])
            except BenchError:
                raise BenchError(f"netlist line {num}: unreadable capacitor {ln.strip()!r}") from None
            for n in (t[1].lower(), t[2].lower()):
                cur[n] = cur.get(n, 0.0) + v
    return out


# Each wire load of a top cell: (the top's net, the blocks' nets whose own extraction the block
# decks already carry). The channel's A2 is stage 1's BP pin and stage 2's A; its VMID holds two
# cores.
NETS = {"hyad": {"cwa": ("in", [("hyad_vdta", "a")]),
                 "cwb": ("b", [("hyad_vdta", "b")]),
                 "cwm": ("vmid", [(b, "vmid") for b in BLOCK_VMID])}}
NETS["hyad4"] = {**NETS["hyad"],
                 "cwm": ("vmid", [(b, "vmid") for b in BLOCK_VMID] + [("hyad_vdta", "vmid")]),
                 "cwa2": ("a2", [("hyad_vdta", "a"), ("hyad_vdta", "bp")]),
                 "cwb2": ("b2", [("hyad_vdta", "b")])}


def top_wiring(text, cell="hyad"):
    """What a top cell's own wiring adds at its filter nodes (hyad: cwa, cwb, cwm at IN, B and
    VMID; hyad4 also cwa2, cwb2 at A2 and B2), read from the top's flat extraction less the blocks'
    own extractions (the core's decks already carry the core's and the DACs' wiring, mid.sp and
    pdr.sp their blocks'). None when the netlist holds no extracted top (a schematic run): the
    caller then keeps the wire loads of cells/CELL.spice."""
    c = c_by_net(text)
    top = c.get(cell, {})
    if not top:
        return None
    missing = [b for b in BLOCK_VMID if b not in c]
    if missing:
        raise BenchError(f"netlist: {cell} is extracted but not {', '.join(missing)}")
    out = {}
    for k, (net, blocks) in NETS[cell].items():
        if net not in top:
            raise BenchError(f"netlist: {cell} is extracted but has no net {net}")
        out[k] = top[net] - sum(c[b].get(n, 0.0) for b, n in blocks)
    for k, v in out.items():
        if v < -5e-15:
            raise BenchError(f"netlist: {cell}'s {k} is {v * 1e15:.1f} fF, under its blocks' own")
        out[k] = max(v, 0.0)
    return out


def caps_deck(mims):
    body = ["* model caps: each MIM of hyad and hyad4 at the corner, 10 kHz",
            ".include @HEADER@", ".include @NETLIST@"]
    for r, units in mims.items():
        body += [f"v{r} p{r} 0 dc 0 ac 1"]
        body += [f"x{r}{k} p{r} 0 cap_cmim w={w:.6g} l={l:.6g}" for k, (w, l) in enumerate(units)]
    body += [".control", "set num_threads=1", "ac lin 1 10k 10k"]
    for r in mims:
        body += [f"let c{r} = abs(imag(i(v{r})))/(2*pi*1e4)", f'echo "c_{r} = $&c{r}"']
    body += [".endc", ".end", ""]
    deck("caps.sp", "\n".join(body))
    text = ngspice("caps.sp")
    return {r: echoed(text, f"c_{r}", "caps.sp") for r in mims}


# ---- hyad_mid and hyad_pdr as Norton ports --------------------------------------

def port(tag):
    text = ngspice(f"{tag}.sp")
    z = hp.read_ac(f"{tag}_ac.dat").cplx("z")
    f = hp.read_ac(f"{tag}_ac.dat").scale
    nz = hp.read_noise(f"{tag}_noise.dat")
    # ngspice's AC and noise sweeps step slightly differently: Z is taken at the noise points
    z = hyad.interp_c(nz.scale, f, z)
    vn = nz.real("onoise_spectrum")
    return text, {"f": nz.scale, "y": 1 / z, "in2": (vn / np.abs(z)) ** 2}


# ---- the core on its DACs ---------------------------------------------------------

def code_qt(key):
    c, q = (key.split("q") + [str(QT)])[:2]
    return int(c), int(q)


def core_dc(keys, vm, nodes, vd=VD, name="core_dc.sp"):
    lo, hi, st = vd
    runs = [f"alterparam vm={vm:.6f}"]
    for k in keys:
        c, q = code_qt(k)
        runs += [f"alterparam code={c}", f"alterparam qt={q}", "reset",
                 f"dc va {vm + lo:.6f} {vm + hi:.6f} {st}",
                 "let vd = v(a) - v(vmid)", "let ia = va#branch", "let ib = vb#branch",
                 "let ibp = vbp#branch", "let ihp = vhpf#branch",
                 f"wrdata core_dc_f_{k}.dat vd ia ib ibp ihp"] + \
                [f"let g{i} = v({n})" for i, n in enumerate(nodes)] + [
                 f"wrdata core_dcg_{k}.dat vd " + " ".join(f"g{i}" for i in range(len(nodes))),
                 "destroy all",
                 f"dc vb {vm + lo:.6f} {vm + hi:.6f} {st}",
                 "let vd = v(b) - v(vmid)", "let ia = va#branch", "let ib = vb#branch",
                 "let ilp = vlp#branch", "let ihp = vhps#branch",
                 f"wrdata core_dc_s_{k}.dat vd ia ib ilp ihp", "destroy all"]
    deck(name, open(os.path.join(HERE, "core_dc.sp")).read(), SWEEPS="\n".join(runs))
    ngspice(name)
    out = {}
    for k in keys:
        tf = hp.Table(hp.data_path(f"core_dc_f_{k}.dat"), False)
        ts = hp.Table(hp.data_path(f"core_dc_s_{k}.dat"), False)
        # i(vX) is the current the core delivers into the held node (A, B) or sources at a pin
        out[k] = {"vd": tf.real("vd"), "iA_F": tf.real("ia"), "iB_F": tf.real("ib"),
                  "iBP_F": tf.real("ibp"),
                  "iA_S": np.interp(tf.real("vd"), ts.real("vd"), ts.real("ia")),
                  "iB_S": np.interp(tf.real("vd"), ts.real("vd"), ts.real("ib")),
                  "iLP_S": np.interp(tf.real("vd"), ts.real("vd"), ts.real("ilp")),
                  "iHPF_F": tf.real("ihp"),
                  "iHPS_S": np.interp(tf.real("vd"), ts.real("vd"), ts.real("ihp"))}
        tg = hp.Table(hp.data_path(f"core_dcg_{k}.dat"), False)
        out[k]["guess"] = {n: tg.real(f"g{i}") for i, n in enumerate(nodes)}
    return out


# DAC nodes given to core_ac as starting guesses, from core_dc's sweep at the DC point: from
# zero, the operating point of the held core finds a state with its DACs nearly off
GUESS_TOP = ["ibias", "tnf", "tpf", "cnf", "cpf", "nb", "tns", "tps", "cns", "cps", "nbs"]
GUESS_DAC = ["pl", "kr", "vkc", "tpx", "cna", "tnm", "tnpm", "tpa", "cn1", "cp1"]


def guess_nodes(text):
    """The guessed nodes' names in the netlist TEXT. gmS's DAC is the cell hyad_dac2, one hyad_dac
    (X1) at nu = 2: as a schematic its nets are xds.x1.NET, in its extraction (flat) x1_NET
    (signoff help drawn), so they are read as xds.x1_NET."""
    body, inside = [], False
    for ln in text.splitlines():
        t = ln.split()
        if t[:2] and t[0].lower() == ".subckt" and len(t) > 1:
            inside = t[1].lower() == "hyad_dac2"
        elif t[:1] and t[0].lower() == ".ends":
            inside = False
        elif inside and t:
            body.append(t)
    if not body:
        raise BenchError("netlist: no subcircuit hyad_dac2")
    nested = any(t[0][0] in "xX" and "hyad_dac" in [x.lower() for x in t[1:]] for t in body)
    sep = "." if nested else "_"
    return GUESS_TOP + [f"xdf.{n}" for n in GUESS_DAC] + [f"xds.x1{sep}{n}" for n in GUESS_DAC]


EXCITE = {"a": "va", "b": "vb", "m": "vm", "bp": "vhbp", "lp": "vhlp"}
NOISE = {"N_A": "zna", "N_B": "znb", "N_BP": "znbp", "N_LP": "znlp", "N_BmBP": "zdb",
         "N_LPmLPX": "zdl", "N_ApB": "zab", "N_ApLP": "zal"}


def core_ac(keys, vm, guess, with_noise, per_dec=10):
    for k in keys:
        c, q = code_qt(k)
        # at zero input: the model carries each stage's gm(Iout) from the DC sweeps
        va = vb = vm
        g = guess[k]
        sets = ".nodeset " + " ".join(f"v({n})={np.interp(0.0, g['vd'], v):.5f}"
                                      for n, v in g.items() if n != "vd")
        runs = [f"alterparam code={c}", f"alterparam qt={q}", f"alterparam vm={vm:.6f}",
                f"alterparam va={va:.7f}", f"alterparam vb={vb:.7f}", "reset"]
        for x, src in EXCITE.items():
            runs += [f"alter {s} acmag={int(s == src)}" for s in EXCITE.values()] + [
                f"ac dec {per_dec} 100 2meg",
                "let ia = va#branch", "let ib = vb#branch", "let im = vm#branch",
                "let ibp = vbp#branch", "let ilp = vlp#branch", "let ilpx = vlpx#branch",
                "let ihpf = vhpf#branch", "let ihps = vhps#branch",
                f"wrdata core_ac_{x}_{k}.dat ia ib im ibp ilp ilpx ihpf ihps", "destroy all"]
        if with_noise:
            runs += [f"alter {s} acmag=0" for s in EXCITE.values()]
            for node in NOISE.values():
                runs += [f"noise v({node}) va dec 10 500 400k", "setplot noise1",
                         f"wrdata core_noise_{node}_{k}.dat onoise_spectrum", "destroy all"]
        deck(f"core_ac_{k}.sp", open(os.path.join(HERE, "core_ac.sp")).read(),
             RUNS="\n".join(runs), NODESET=sets)
        ngspice(f"core_ac_{k}.sp")
    out = {}
    for k in keys:
        t = {x: hp.read_ac(f"core_ac_{x}_{k}.dat") for x in EXCITE}
        f = t["a"].scale
        # the core's admittance: current delivered into node/pin per volt at the excited node
        y = {"A.A": t["a"].cplx("ia"), "B.A": t["a"].cplx("ib"), "BP.A": t["a"].cplx("ibp"),
             "HPF.A": t["a"].cplx("ihpf"), "A.B": t["b"].cplx("ia"), "B.B": t["b"].cplx("ib"),
             "LP.B": t["b"].cplx("ilp"), "LPX.B": t["b"].cplx("ilpx"),
             "HPS.B": t["b"].cplx("ihps"), "A.M": t["m"].cplx("ia"), "B.M": t["m"].cplx("ib"),
             "BP.M": t["m"].cplx("ibp"), "M.M": t["m"].cplx("im"),
             "BP.BP": t["bp"].cplx("ibp"), "LP.LP": t["lp"].cplx("ilp")}
        out[k] = {"f": f, "y": y}
        if with_noise:
            nz = {}
            for key, node in NOISE.items():
                tab = hp.read_noise(f"core_noise_{node}_{k}.dat")
                nz["f"] = tab.scale
                nz[key] = tab.real("onoise_spectrum") ** 2
            out[k]["noise"] = nz
    return out


# ---- the whole filter ----------------------------------------------------------

def filter_sim():
    runs = []
    for c in CODES:
        runs += [f"alterparam code={c}", f"alterparam qt={QT}", "reset", "op",
                 "let lpdc = i(vlp)*1e9", f'echo "lp_dc_{c:02d} = $&lpdc"',
                 "let hpdc = i(vhp)*1e9", f'echo "hp_dc_{c:02d} = $&hpdc"',
                 "ac dec 100 1k 1meg", "let iin = -i(vpd)", "let bp = i(vbp)",
                 f"wrdata filter_ac_{c:02d}.dat iin bp", "destroy all",
                 "noise v(nsen) ipd dec 20 1k 200k 1", "setplot noise1",
                 f"wrdata filter_noise_{c:02d}.dat onoise_spectrum", "destroy all"]
    deck("filter.sp", RUNS="\n".join(runs))
    text = ngspice("filter.sp")
    out = {}
    for c in CODES:
        tab = hp.read_ac(f"filter_ac_{c:02d}.dat")
        try:
            f0, q, g0 = hyad.f0_q(tab.scale, hp.ratio(tab, "bp", "iin"))
        except ValueError as exc:
            raise BenchError(f"filter_ac_{c:02d}.dat: {exc}") from None
        nz = hp.read_noise(f"filter_noise_{c:02d}.dat")
        p = (nz.real("onoise_spectrum") / 1e9) ** 2
        n = math.sqrt(hp.band_integral(nz.scale, p, 1e3, 200e3, nz.path)) / g0
        out[c] = {"f0": f0, "q": q, "noise": n, "lp_dc": echoed(text, f"lp_dc_{c:02d}", "filter"),
                  "hp_dc": echoed(text, f"hp_dc_{c:02d}", "filter")}
    return out


# ---- the channel hyad4 ---------------------------------------------------------

def channel_peak(name):
    """Centre frequency and peak gain of |BP/iin| in an AC file of the run folder."""
    tab = hp.read_ac(name)
    try:
        return hyad.peak(tab.scale, hp.ratio(tab, "bp", "iin"))
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from None


def channel_sim():
    runs = []
    for c in CODES:
        runs += [f"alterparam code={c}", f"alterparam qt={QT}", "reset",
                 "ac dec 100 1k 1meg", "let iin = -i(vpd)", "let bp = i(vbp)",
                 f"wrdata ch_ac_{c:02d}.dat iin bp", "destroy all"]
    deck("ch.sp", RUNS="\n".join(runs))
    ngspice("ch.sp")
    return {c: channel_peak(f"ch_ac_{c:02d}.dat") for c in CODES}


def channel_ops(codes):
    """Stage 2's DC point at each code (the model's stage2_op)."""
    out = {}
    for k, code in codes.items():
        try:
            vdf, vds = hyad.stage2_op(code)
        except (ValueError, np.linalg.LinAlgError) as exc:
            raise BenchError(f"channel, code {k}: stage 2's {exc}") from None
        out[k] = {"vdf": vdf, "vds": vds}
    return out


# ---- main ----------------------------------------------------------------------

def fit(keys, vm, noise_keys, nodes):
    dc = core_dc([k for k in keys if k in noise_keys], vm, nodes)
    rest = [k for k in keys if k not in noise_keys]
    if rest:
        dc.update(core_dc(rest, vm, nodes, VD_SWEEP, "core_dc_sweep.sp"))
    ops = {}
    for k in keys:
        try:
            ops[k] = hyad.dc_point({"dc": dc[k]}, AMB)
        except (ValueError, np.linalg.LinAlgError) as exc:
            raise BenchError(f"code {k}: {exc}") from None
    guess = {k: {"vd": dc[k]["vd"], **dc[k].pop("guess")} for k in keys}
    ac = core_ac([k for k in keys if k in noise_keys], vm, guess, True)
    if rest:
        ac.update(core_ac(rest, vm, guess, False, per_dec=5))
    return {k: {**ac[k], "dc": dc[k], "op": {"vdf": ops[k][0], "vds": ops[k][1]}} for k in keys}


def main():
    sdir = env("SIGNOFF_DIR")
    spiceinit(sdir)
    for name in ("mid.sp", "pdr.sp"):
        deck(name)
    mims, fixed = top_caps()
    mims4, wires4 = cell_caps("hyad4")
    with open(env("SIGNOFF_NETLIST")) as fh:
        netlist = fh.read()
    wiring = top_wiring(netlist)
    if wiring is not None:              # the macro is extracted: its own wiring, not estimates
        fixed.update(wiring)
    wiring = top_wiring(netlist, "hyad4")
    if wiring is not None:              # the channel is extracted: its own wiring
        wires4.update(wiring)
    measured = caps_deck({**mims, **{f"ch_{r}": u for r, u in mims4.items()}})
    caps = {**{r: measured[r] for r in mims}, **fixed}
    chcaps = {**{r: measured[f"ch_{r}"] for r in mims4}, **wires4, "cpd": fixed["cpd"]}
    for k in ("cwa", "cwb", "cwm"):
        print(f"{k}_ff = {caps[k] * 1e15:.4g}")
    for k in ("cwa", "cwb", "cwm", "cwa2", "cwb2"):
        print(f"ch_{k}_ff = {chcaps[k] * 1e15:.4g}")
    mid_log, mid = port("mid")
    pdr_log, pdr = port("pdr")
    pdr["hp_dc"] = echoed(pdr_log, "pdr_hp_na", "pdr.sp") * 1e-9
    tab = hp.read_ac("pdr_vm_ac.dat")
    pdr["t"] = hyad.interp_c(pdr["f"], tab.scale, tab.cplx("t"))
    vm = echoed(mid_log, "vmid_v", "mid.sp")
    sweep = os.environ.get("HYAD_MODEL_SWEEP") == "1"
    keys = [f"{c}" for c in CODES]
    if sweep:
        keys += [f"{c}q{q}" for q in range(4) for c in range(16) if not (q == QT and c in CODES)]
    p = {"corner": env("SIGNOFF_CORNER"), "vdd": float(env("SIGNOFF_VDD")),
         "temp": float(env("SIGNOFF_TEMP")), "caps": caps, "mid": mid, "pdr": pdr,
         "codes": fit(keys, vm, [f"{c}" for c in CODES], guess_nodes(netlist))}
    p["ch"] = {"caps": chcaps, "op": channel_ops({f"{c}": p["codes"][f"{c}"] for c in CODES})}
    params.save(p, os.path.join(sdir, "params.json"))
    p = params.load(os.path.join(sdir, "params.json"))
    sim = filter_sim()
    chsim = channel_sim()

    out = hp.Out()
    figs = {"f0": ([], []), "q": ([], []), "noise": ([], [])}
    for c in CODES:
        k = f"{c}"
        try:
            f0, q, _ = hyad.predict_f0_q(p, k)
            nin, share = hyad.input_noise(p, k)
        except ValueError as exc:
            raise BenchError(f"model, code {c}: {exc}") from None
        s = sim[c]
        for name, m in (("f0", f0), ("q", q), ("noise", nin)):
            figs[name][0].append(m)
            figs[name][1].append(s[name])
        out.fig(f"f0_model_c{c:02d}_khz", f0 / 1e3)
        out.fig(f"f0_sim_c{c:02d}_khz", s["f0"] / 1e3)
        out.fig(f"q_model_c{c:02d}", q)
        out.fig(f"q_sim_c{c:02d}", s["q"])
        out.fig(f"noise_model_c{c:02d}_na", nin * 1e9)
        out.fig(f"noise_sim_c{c:02d}_na", s["noise"] * 1e9)
        lp = hyad.offsets(p["codes"][k])["LP_dc"]
        out.fig(f"lp_dc_model_c{c:02d}_na", lp * 1e9)
        out.fig(f"lp_dc_sim_c{c:02d}_na", s["lp_dc"])
        out.fig(f"hp_dc_model_c{c:02d}_na", hyad.hp_dc(p, k) * 1e9)
        out.fig(f"hp_dc_sim_c{c:02d}_na", s["hp_dc"])
        sm = hyad.summary(p["codes"][k])
        out.note(f"model code {c}: gmF {sm['gmF'] * 1e6:.3f} uS (x{sm['gmF_comp']:.3f} at the DC "
                 f"point), gmS {sm['gmS'] * 1e6:.3f} uS (x{sm['gmS_comp']:.3f}), IB,F "
                 f"{sm['ibF'] * 1e9:.1f} nA, tracking BP {100 * sm['track_BP']:+.2f}% LP "
                 f"{100 * sm['track_LP']:+.2f}%, go BP {sm['go_BP'] * 1e9:.2f} nS, go B "
                 f"{sm['go_B'] * 1e9:.2f} nS")
        top = sorted(share.items(), key=lambda kv: -kv[1])[:4]
        out.note(f"model code {c} noise shares: " + ", ".join(f"{n} {100 * v:.0f}%" for n, v in top))
    figs.update({"ch_f0": ([], []), "ch_gain": ([], [])})
    for c in CODES:
        k = f"{c}"
        try:
            fc, gc = hyad.predict_channel(p, k)
        except ValueError as exc:
            raise BenchError(f"model of the channel, code {c}: {exc}") from None
        sfc, sgc = chsim[c]
        figs["ch_f0"][0].append(fc)
        figs["ch_f0"][1].append(sfc)
        figs["ch_gain"][0].append(gc)
        figs["ch_gain"][1].append(sgc)
        out.fig(f"ch_f0_model_c{c:02d}_khz", fc / 1e3)
        out.fig(f"ch_f0_sim_c{c:02d}_khz", sfc / 1e3)
        out.fig(f"ch_gain_model_c{c:02d}", gc)
        out.fig(f"ch_gain_sim_c{c:02d}", sgc)
        op2 = p["ch"]["op"][k]
        _, ks1 = hyad.compression(p["codes"][k])
        _, ks2 = hyad.compression(hyad.stage2(p, k))
        out.note(f"model of the channel, code {c}: stage 2 at vA2 - vMID {op2['vdf'] * 1e3:+.2f} "
                 f"mV, vB2 - vMID {op2['vds'] * 1e3:+.2f} mV, gmS x{ks2:.3f} (stage 1 x{ks1:.3f})")
    try:
        for name in figs:
            out.fig(f"{name}_err_pct", hyad.worst_error(*figs[name]))
    except ValueError as exc:
        raise BenchError(str(exc)) from None
    if sweep:
        table = {}
        for c in range(16):
            for q in range(4):
                k = f"{c}" if (q == QT and c in CODES) else f"{c}q{q}"
                try:
                    f0, qq, _ = hyad.predict_f0_q(p, k)
                except ValueError as exc:
                    raise BenchError(f"model, code {c}, QT {q}: {exc}") from None
                table[f"{c},{q}"] = [f0, qq]
        with open(os.path.join(sdir, "sweep.json"), "w") as fh:
            json.dump({"corner": p["corner"], "vdd": p["vdd"], "temp": p["temp"],
                       "f0_q": table}, fh, indent=1)
        out.note(f"sweep: {len(table)} code and QT settings in sweep.json")
    return out


if __name__ == "__main__":
    try:
        o = main()
    except (BenchError, hp.PostError, params.ParamError) as exc:
        sys.stderr.write(f"run.py: error: {str(exc).replace('=', ':')}\n")
        sys.exit(1)
    o.emit()
