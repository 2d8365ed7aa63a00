# ------------------------------------------------------------------------------
# params.py  the model's parameter file: read, check, write
# ------------------------------------------------------------------------------
"""One JSON file a corner, written by benches/model/run.py from the block decks.

    corner, vdd, temp                  where the blocks ran
    caps   {c1m, c2, cb, cpd, cwa, cwb, cwm}          F
    mid    {f, y, in2}                 hyad_mid: admittance at VMID (S), Norton noise (A^2/Hz)
    pdr    {f, y, in2, hp_dc, t}       hyad_pdr: admittance at PDR, Norton noise, HP's DC (A),
                                       at the 30 nA ambient; t: vPDR per volt at its VMID port,
                                       PDR open (VB's bypass on VMID)
    codes  {"8": code, ...}            the core on its DACs, at each code (QT = 01 unless named):
      f                                AC frequencies (Hz)
      y    {"A.A": z, ...}             Y[out.in]: current delivered into node/pin out per volt at in
      dc   {vd, iA_F, iB_F, iBP_F, iHPF_F, iA_S, iB_S, iLP_S, iHPS_S}   DC sweeps of vA - vMID
                                       (_F) and vB - vMID (_S): each leg's current (A)
      op   {vdf, vds}                  the filter's DC point (30 nA ambient)
      noise {f, N_A, N_B, N_BP, N_LP, N_BmBP, N_LPmLPX, N_ApB, N_ApLP}   (A^2/Hz)
    ch     (optional) the channel hyad4:
      caps {c1m, c2, cb, cpd, cwa, cwb, cwm, c1s, c2s, cwa2, cwb2}   F: stage 1's and VMID's as
                                       in caps, the channel's own; stage 2's C1m, C2, wiring
      op   {"8": {vdf, vds}, ...}      stage 2's DC point at each code that it names (in codes)
A complex z is stored as [re list, im list]. Anything missing or not a finite number raises.
"""
import json
import math

import numpy as np


class ParamError(Exception):
    """A parameter file that cannot be used."""


CAPS = ("c1m", "c2", "cb", "cpd", "cwa", "cwb", "cwm")
Y_KEYS = ("A.A", "B.A", "BP.A", "HPF.A", "A.B", "B.B", "LP.B", "LPX.B", "HPS.B",
          "A.M", "B.M", "BP.M", "M.M", "BP.BP", "LP.LP")
DC_KEYS = ("vd", "iA_F", "iB_F", "iBP_F", "iHPF_F", "iA_S", "iB_S", "iLP_S", "iHPS_S")
CH_CAPS = CAPS + ("c1s", "c2s", "cwa2", "cwb2")
NOISE_KEYS = ("N_A", "N_B", "N_BP", "N_LP", "N_BmBP", "N_LPmLPX", "N_ApB", "N_ApLP")


def _num(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ParamError(f"{where}: not a finite number ({x!r})")
    return float(x)


def _vec(x, where, n=None):
    if not isinstance(x, list) or not x:
        raise ParamError(f"{where}: not a list of numbers")
    a = np.array([_num(v, where) for v in x])
    if n is not None and a.size != n:
        raise ParamError(f"{where}: {a.size} values, {n} expected")
    return a


def _cvec(x, where, n):
    if not isinstance(x, list) or len(x) != 2:
        raise ParamError(f"{where}: not a complex vector [re, im]")
    return _vec(x[0], where, n) + 1j * _vec(x[1], where, n)


def _get(d, key, where):
    if not isinstance(d, dict) or key not in d:
        raise ParamError(f"{where}: no {key!r}")
    return d[key]


def _freq(x, where):
    f = _vec(x, where)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ParamError(f"{where}: frequencies must be positive and increasing")
    return f


def _port(d, where):
    f = _freq(_get(d, "f", where), where + ".f")
    return {"f": f, "y": _cvec(_get(d, "y", where), where + ".y", f.size),
            "in2": _vec(_get(d, "in2", where), where + ".in2", f.size)}


def check(raw, where="parameters"):
    """The parameter dict as numpy arrays; raises ParamError on anything missing or garbled."""
    if not isinstance(raw, dict):
        raise ParamError(f"{where}: not a table")
    p = {"corner": str(_get(raw, "corner", where)),
         "vdd": _num(_get(raw, "vdd", where), where + ".vdd"),
         "temp": _num(_get(raw, "temp", where), where + ".temp")}
    caps = _get(raw, "caps", where)
    p["caps"] = {k: _num(_get(caps, k, where + ".caps"), where + ".caps." + k) for k in CAPS}
    if any(v < 0 for v in p["caps"].values()) or p["caps"]["c2"] <= 0:
        raise ParamError(f"{where}.caps: a negative or zero capacitance")
    p["mid"] = _port(_get(raw, "mid", where), where + ".mid")
    p["pdr"] = _port(_get(raw, "pdr", where), where + ".pdr")
    p["pdr"]["hp_dc"] = _num(_get(raw["pdr"], "hp_dc", where + ".pdr"), where + ".pdr.hp_dc")
    p["pdr"]["t"] = _cvec(_get(raw["pdr"], "t", where + ".pdr"), where + ".pdr.t",
                          p["pdr"]["f"].size)
    codes = _get(raw, "codes", where)
    if not isinstance(codes, dict) or not codes:
        raise ParamError(f"{where}.codes: no code")
    p["codes"] = {}
    for name, c in codes.items():
        w = f"{where}.codes.{name}"
        f = _freq(_get(c, "f", w), w + ".f")
        y = _get(c, "y", w)
        dc = _get(c, "dc", w)
        vd = _vec(_get(dc, "vd", w + ".dc"), w + ".dc.vd")
        code = {"f": f,
                "y": {k: _cvec(_get(y, k, w + ".y"), f"{w}.y.{k}", f.size) for k in Y_KEYS},
                "dc": {k: _vec(_get(dc, k, w + ".dc"), f"{w}.dc.{k}", vd.size) for k in DC_KEYS},
                "op": {k: _num(_get(_get(c, "op", w), k, w + ".op"), f"{w}.op.{k}")
                       for k in ("vdf", "vds")}}
        if np.any(np.diff(vd) <= 0):
            raise ParamError(f"{w}.dc.vd: not increasing")
        nz = c.get("noise")
        if nz is not None:
            nf = _freq(_get(nz, "f", w + ".noise"), w + ".noise.f")
            code["noise"] = {"f": nf}
            for k in NOISE_KEYS:
                code["noise"][k] = _vec(_get(nz, k, w + ".noise"), f"{w}.noise.{k}", nf.size)
        p["codes"][name] = code
    if "ch" in raw:
        p["ch"] = _channel(raw["ch"], p["codes"], where + ".ch")
    return p


def _channel(ch, codes, where):
    caps = _get(ch, "caps", where)
    out = {"caps": {k: _num(_get(caps, k, where + ".caps"), f"{where}.caps.{k}") for k in CH_CAPS}}
    if any(v < 0 for v in out["caps"].values()) or min(out["caps"]["c2"], out["caps"]["c2s"],
                                                        out["caps"]["c1s"]) <= 0:
        raise ParamError(f"{where}.caps: a negative or zero capacitance")
    op = _get(ch, "op", where)
    if not isinstance(op, dict) or not op:
        raise ParamError(f"{where}.op: no code")
    out["op"] = {}
    for name, o in op.items():
        if name not in codes:
            raise ParamError(f"{where}.op.{name}: no such code")
        out["op"][name] = {k: _num(_get(o, k, f"{where}.op.{name}"), f"{where}.op.{name}.{k}")
                           for k in ("vdf", "vds")}
    return out


def load(path):
    try:
        with open(path, "r") as fh:
            raw = json.load(fh)
    except OSError as exc:
        raise ParamError(f"{path}: {exc.strerror}") from None
    except json.JSONDecodeError as exc:
        raise ParamError(f"{path}: not JSON ({exc.msg}, line {exc.lineno})") from None
    return check(raw, path)


def _plain(x):
    if isinstance(x, dict):
        return {k: _plain(v) for k, v in x.items()}
    if isinstance(x, np.ndarray):
        if np.iscomplexobj(x):
            return [x.real.tolist(), x.imag.tolist()]
        return x.tolist()
    if isinstance(x, (np.floating, np.integer)):
        return float(x)
    return x


def save(p, path):
    check(_plain(p), path)
    with open(path, "w") as fh:
        json.dump(_plain(p), fh, indent=1)
