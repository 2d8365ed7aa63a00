# ------------------------------------------------------------------------------
# hyad.py  the Hyad biquad as its node equations
# ------------------------------------------------------------------------------
"""Node equations of Hyad (architecture, section 1), in small-signal voltages from ground:

    A:    Is + Y_AA vA + Y_AB vB + Y_AM vM - sCpd (vA - vP) - sC1m (vA - vM) - sCwA vA = 0
    B:         Y_BA vA + Y_BB vB + Y_BM vM - sC2 (vB - vM) - sCwB vB                = 0
    VMID:      Y_MM vM - Ymid vM + sC1m (vA - vM) + sC2 (vB - vM) - s(Cb + CwM) vM   = 0
    PDR: -Is + sCpd (vA - vP) - Ypdr (vP - T vM)                                     = 0
    BP  = Y_BP,A vA + Y_BP,M vM

Y_nk is the core's measured admittance (current delivered into n per volt at k, with its DACs):
Y_BA = gmF (B leg), Y_AB = -gmS (minus leg), Y_AA = -(gmF + goA + sC_A), Y_BB = -(goB + sC_B).
With the core ideal, VMID and PDR held, this is sC1 vA = Is - gmF vA - gmS vB,
sC2 vB = gmF vA: BP = (gmF/C1) s / (s^2 + (gmF/C1) s + gmF gmS / (C1 C2)).
The VMID row carries the capacitor currents into Zmid = 1/(Ymid + sCb) (S3); Cpd returns to PDR,
which follows VMID by T (the conveyor's VB bypass returns to VMID).

The channel hyad4 (`channel_network`) adds stage 2's nodes A2 and B2: the same core at its own
DC point, fed by stage 1's BP leg, on the same VMID.

gm(Iout): each Y at a code is scaled by the DC sweep's slope at the filter's DC point over its
slope at zero input (R2: the 30 nA ambient rides in gmS).
"""
import math

import numpy as np

NODES = ("A", "B", "M", "P")
TWO_PI = 2 * math.pi


# ---- block parameters at one frequency grid -----------------------------------

def interp_c(f, fp, zp):
    """Complex zp(fp) at f, linear in log f (held flat beyond the ends)."""
    lf, lp = np.log(f), np.log(fp)
    return np.interp(lf, lp, zp.real) + 1j * np.interp(lf, lp, zp.imag)


def slope(x, y, x0):
    """dy/dx at x0 by a local quadratic over the five nearest points."""
    k = int(np.argmin(np.abs(x - x0)))
    lo = max(0, min(k - 2, x.size - 5))
    c = np.polyfit(x[lo:lo + 5] - x0, y[lo:lo + 5], 2)
    return c[1]


def compression(code):
    """gm(Iout)/gm(0) of gmF and gmS at the filter's DC point (from the DC sweeps)."""
    dc, op = code["dc"], code["op"]
    kf = slope(dc["vd"], dc["iB_F"], op["vdf"]) / slope(dc["vd"], dc["iB_F"], 0.0)
    ks = slope(dc["vd"], dc["iLP_S"], op["vds"]) / slope(dc["vd"], dc["iLP_S"], 0.0)
    return kf, ks


def core(code, f, compress=True):
    """The core's admittances at f, with each stage's gm scaled to its DC point."""
    kf, ks = compression(code) if compress else (1.0, 1.0)
    y = {k: interp_c(f, code["f"], v) for k, v in code["y"].items()}
    s = 1j * TWO_PI * f
    # the gm part of Y_AA is the minus leg of gmF; its capacitance and goA do not compress
    cap_a = y["A.A"].imag / (TWO_PI * f)
    go_a = -y["BP.BP"].real - y["LP.LP"].real
    gmf_m = -(y["A.A"] - s * cap_a) - go_a
    gms_m = -y["A.B"]
    y["A.A"] = -(kf * gmf_m + go_a) + s * cap_a
    # both minus legs answer vMID with +gm, each at its own stage's compression
    y["A.M"] = y["A.M"] + (kf - 1) * gmf_m + (ks - 1) * gms_m
    for k in ("B.A", "BP.A", "HPF.A", "B.M", "BP.M"):
        y[k] = kf * y[k]
    for k in ("A.B", "LP.B", "LPX.B", "HPS.B"):
        y[k] = ks * y[k]
    return y


# ---- the network --------------------------------------------------------------

def network(p, code, f, compress=True):
    """Node matrix G (n x 4 x 4) and the BP output row (n x 4), nodes A, B, VMID, PDR."""
    c = p["caps"]
    y = core(code, f, compress)
    s = 1j * TWO_PI * f
    ymid = interp_c(f, p["mid"]["f"], p["mid"]["y"])
    ypdr = interp_c(f, p["pdr"]["f"], p["pdr"]["y"])
    g = np.zeros((f.size, 4, 4), dtype=complex)
    # A
    g[:, 0, 0] = y["A.A"] - s * (c["cpd"] + c["c1m"] + c["cwa"])
    g[:, 0, 1] = y["A.B"]
    g[:, 0, 2] = y["A.M"] + s * c["c1m"]
    g[:, 0, 3] = s * c["cpd"]
    # B
    g[:, 1, 0] = y["B.A"]
    g[:, 1, 1] = y["B.B"] - s * (c["c2"] + c["cwb"])
    g[:, 1, 2] = y["B.M"] + s * c["c2"]
    # VMID: Zmid = 1/(Ymid + sCb) carries the capacitor currents (S3)
    g[:, 2, 0] = s * c["c1m"]
    g[:, 2, 1] = s * c["c2"]
    g[:, 2, 2] = y["M.M"] - ymid - s * (c["c1m"] + c["c2"] + c["cb"] + c["cwm"])
    # PDR: the conveyor's input admittance, on a source T vM: VB's bypass returns to VMID, so PDR
    # follows VMID in band (design notes 73) and Cpd carries less of vM into A
    tpdr = interp_c(f, p["pdr"]["f"], p["pdr"]["t"])
    g[:, 3, 0] = s * c["cpd"]
    g[:, 3, 2] = ypdr * tpdr
    g[:, 3, 3] = -s * c["cpd"] - ypdr
    out = np.zeros((f.size, 4), dtype=complex)
    out[:, 0] = y["BP.A"]
    out[:, 2] = y["BP.M"]
    return g, out, y


def response(g, out, inj, direct=0.0):
    """BP for currents inj (n x 4) injected into the nodes, plus a direct current at BP."""
    v = np.linalg.solve(g, -inj[..., None])[..., 0]
    return np.sum(out * v, axis=1) + direct


def bp(p, code, f, compress=True):
    """BP / Is: the photodiode current Is enters A and leaves through PDR."""
    g, out, _ = network(p, code, f, compress)
    inj = np.zeros((f.size, 4), dtype=complex)
    inj[:, 0], inj[:, 3] = 1.0, -1.0
    return response(g, out, inj)


def ideal_bp(f, gmf, gms, c1, c2):
    """The textbook biquad: BP = (gmF/C1) s / (s^2 + (gmF/C1) s + gmF gmS/(C1 C2))."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    return (gmf / c1) * s / (s * s + (gmf / c1) * s + gmf * gms / (c1 * c2))


# ---- f0 and Q of a bandpass response ------------------------------------------

def f0_q(f, h):
    """f0 where BP's phase crosses zero (the benches' definition), Q = f0 / (-3 dB width)."""
    f = np.asarray(f, dtype=float)
    ph = np.angle(h)
    k = np.nonzero((ph[:-1] > 0) & (ph[1:] <= 0))[0]
    if k.size != 1:
        raise ValueError(f"BP phase crosses zero {k.size} times, not once")
    i = int(k[0])
    lf = np.log(f)
    f0 = math.exp(lf[i] + (lf[i + 1] - lf[i]) * ph[i] / (ph[i] - ph[i + 1]))
    mag = np.abs(h)
    g0 = math.exp(np.interp(math.log(f0), lf, np.log(mag)))
    half = g0 / math.sqrt(2)
    lo = np.nonzero((mag[:-1] < half) & (mag[1:] >= half) & (f[1:] <= f0))[0]
    hi = np.nonzero((mag[:-1] >= half) & (mag[1:] < half) & (f[:-1] >= f0))[0]
    if lo.size == 0 or hi.size == 0:
        raise ValueError("BP's -3 dB points are not both inside the sweep")

    def cross(j):
        a, b = math.log(mag[j]), math.log(mag[j + 1])
        return math.exp(lf[j] + (lf[j + 1] - lf[j]) * (math.log(half) - a) / (b - a))

    return f0, f0 / (cross(int(hi[0])) - cross(int(lo[-1]))), g0


def grid(flo=1e3, fhi=1e6, per_dec=100):
    n = int(round(per_dec * math.log10(fhi / flo))) + 1
    return np.logspace(math.log10(flo), math.log10(fhi), n)


def predict_f0_q(p, name):
    f = grid()
    return f0_q(f, bp(p, p["codes"][name], f))


# ---- the channel hyad4: two stages in cascade ---------------------------------------

CH_NODES = ("A", "B", "M", "P", "A2", "B2")


def stage2_op(code):
    """Stage 2's DC point: its node A2 takes stage 1's BP leg at stage 1's DC point (the tails'
    difference, S4; about 0) where stage 1's node A takes the ambient. The same core on the same
    DAC gates, so the same sweeps; a current drawn out of A is the ambient's sign."""
    return dc_point(code, -offsets(code)["BP_dc"])


def stage2(p, name):
    """Stage 2's core at a code: stage 1's admittances and sweeps at stage 2's own DC point."""
    return {**p["codes"][name], "op": p["ch"]["op"][name]}


def channel_network(p, name, f, compress=True):
    """Node matrix G (n x 6 x 6) and the channel's BP row (n x 6), nodes A, B, VMID, PDR, A2, B2.
    Stage 1 is `network` on the channel's own capacitors and wiring. Stage 2:

    A2:   Y1_BP,A vA + Y1_BP,M vM + Y1_BP,BP vA2 + Y2_AA vA2 + Y2_AB vB2 + Y2_AM vM
                                               - sC1s (vA2 - vM) - sCwA2 vA2 = 0
    B2:   Y2_BA vA2 + Y2_BB vB2 + Y2_BM vM - sC2s (vB2 - vM) - sCwB2 vB2     = 0
    VMID: stage 1's row + Y2_MM vM + sC1s (vA2 - vM) + sC2s (vB2 - vM)
    BP  = Y2_BP,A vA2 + Y2_BP,M vM

    Stage 1's BP leg (its output admittance Y1_BP,BP too) feeds A2; A2 has no photodiode, so no
    Cx term. Stage 2's capacitor currents return to the shared VMID and move it on Zmid (S3)."""
    c = p["ch"]["caps"]
    g1, _, y1 = network({**p, "caps": c}, p["codes"][name], f, compress)
    y2 = core(stage2(p, name), f, compress)
    s = 1j * TWO_PI * f
    a, m, a2, b2 = 0, 2, 4, 5
    g = np.zeros((f.size, 6, 6), dtype=complex)
    g[:, :4, :4] = g1
    # A2
    g[:, a2, a] = y1["BP.A"]
    g[:, a2, m] = y1["BP.M"] + y2["A.M"] + s * c["c1s"]
    g[:, a2, a2] = y1["BP.BP"] + y2["A.A"] - s * (c["c1s"] + c["cwa2"])
    g[:, a2, b2] = y2["A.B"]
    # B2
    g[:, b2, a2] = y2["B.A"]
    g[:, b2, b2] = y2["B.B"] - s * (c["c2s"] + c["cwb2"])
    g[:, b2, m] = y2["B.M"] + s * c["c2s"]
    # VMID: stage 2's core and capacitor currents
    g[:, m, m] += y2["M.M"] - s * (c["c1s"] + c["c2s"])
    g[:, m, a2] = s * c["c1s"]
    g[:, m, b2] = s * c["c2s"]
    out = np.zeros((f.size, 6), dtype=complex)
    out[:, a2] = y2["BP.A"]
    out[:, m] = y2["BP.M"]
    return g, out


def channel_bp(p, name, f, compress=True):
    """The channel's BP / Is: Is enters stage 1's A and leaves through PDR."""
    g, out = channel_network(p, name, f, compress)
    inj = np.zeros((f.size, 6), dtype=complex)
    inj[:, 0], inj[:, 3] = 1.0, -1.0
    return response(g, out, inj)


def peak(f, h):
    """Centre frequency and peak gain of |h|: its largest point, refined by the parabola in log f
    and log |h| through it and its two neighbours."""
    f = np.asarray(f, dtype=float)
    mag = np.abs(np.asarray(h))
    if f.ndim != 1 or f.size < 3 or mag.shape != f.shape:
        raise ValueError("a response of at least 3 points, one a frequency, is needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(mag))):
        raise ValueError("a frequency or gain is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    k = int(np.argmax(mag))
    if k == 0 or k == f.size - 1:
        raise ValueError("the peak is at an end of the sweep, not inside it")
    if np.any(mag[k - 1:k + 2] <= 0):
        raise ValueError("no gain at the peak")
    x = np.log(f[k - 1:k + 2]) - math.log(f[k])
    y = np.log(mag[k - 1:k + 2])
    c = np.polyfit(x, y, 2)
    xv = min(max(-c[1] / (2 * c[0]), x[0]), x[2]) if c[0] < 0 else 0.0
    return math.exp(math.log(f[k]) + xv), math.exp(np.polyval(c, xv))


def predict_channel(p, name):
    """The channel's centre frequency (peak of |BP/Is|) and peak gain at a code."""
    f = grid()
    return peak(f, channel_bp(p, name, f))


# ---- noise --------------------------------------------------------------------

def noise_parts(nz):
    """Each stage's noise at a held output, split into its parts (A^2/Hz):
    d = differential: in every leg with the leg's sign, as gm vn (the pairs; half of each diode
    load's); c = common: in every leg with one sign (the tails' difference, R4; the other half of
    the loads'); o = a leg's own mirror output. From the short-circuit noise of sums and differences of the legs:
        N_B = dF + cF + oF      N_B-BP = 2 oF      N_A+B = 4 cF + 2 oF + N_LP
        N_LP = dS + cS + oS     N_LP-LPX = 2 oS    N_A+LP = 4 cS + 2 oS + N_B
    """
    of, os_ = nz["N_BmBP"] / 2, nz["N_LPmLPX"] / 2
    cf = np.maximum((nz["N_ApB"] - 2 * of - nz["N_LP"]) / 4, 0)
    cs = np.maximum((nz["N_ApLP"] - 2 * os_ - nz["N_B"]) / 4, 0)
    df = np.maximum(nz["N_B"] - cf - of, 0)
    ds = np.maximum(nz["N_LP"] - cs - os_, 0)
    return {"dF": df, "cF": cf, "oF": of, "dS": ds, "cS": cs, "oS": os_}


def noise(p, name, f=None):
    """Output noise PSD at BP (A^2/Hz) by source, over f, and BP/Is."""
    code = p["codes"][name]
    if "noise" not in code:
        raise ValueError(f"code {name}: no noise parameters")
    f = grid(1e3, 200e3, 50) if f is None else f
    nz = code["noise"]
    parts = {k: np.exp(np.interp(np.log(f), np.log(nz["f"]), np.log(np.maximum(v, 1e-60))))
             for k, v in noise_parts(nz).items()}
    g, out, y = network(p, code, f)
    n = f.size
    one = np.ones(n)

    def at(**nodes):
        inj = np.zeros((n, 4), dtype=complex)
        for k, v in nodes.items():
            inj[:, NODES.index(k)] = v
        return inj

    gmf, gmf_bp, gms_lp = y["B.A"], y["BP.A"], y["LP.B"]
    # per unit source: (injection into the nodes, direct current at BP, its PSD)
    src = {
        "gmF differential": (at(A=-gmf, B=gmf), gmf_bp, parts["dF"] / np.abs(gmf) ** 2),
        "gmF common": (at(A=one, B=one), one, parts["cF"]),
        "gmF minus leg": (at(A=one), 0, parts["oF"]),
        "gmF B leg": (at(B=one), 0, parts["oF"]),
        "gmF BP leg": (at(), one, parts["oF"]),
        "gmS differential": (at(A=y["A.B"]), 0, parts["dS"] / np.abs(gms_lp) ** 2),
        "gmS common": (at(A=one), 0, parts["cS"]),
        "gmS minus leg": (at(A=one), 0, parts["oS"]),
        "VMID": (at(M=one), 0, np.interp(f, p["mid"]["f"], p["mid"]["in2"])),
        "conveyor": (at(P=one), 0, np.interp(f, p["pdr"]["f"], p["pdr"]["in2"])),
    }
    psd = {k: np.abs(response(g, out, inj, direct)) ** 2 * s2 for k, (inj, direct, s2) in src.items()}
    h = response(g, out, at(A=one, P=-one))
    return f, psd, h


def band(f, psd, flo=1e3, fhi=200e3):
    """Integral of psd from flo to fhi, a power law between points (as the noise bench)."""
    m = (f >= flo * (1 - 1e-9)) & (f <= fhi * (1 + 1e-9))
    x, y = np.log(f[m]), np.log(np.maximum(psd[m], 1e-300))
    k = np.diff(y) / np.diff(x)
    fa, pa = f[m][:-1], psd[m][:-1]
    fb = f[m][1:]
    seg = np.where(np.abs(k + 1) < 1e-9, pa * fa * np.log(fb / fa),
                   pa * fa * ((fb / fa) ** (k + 1) - 1) / np.where(np.abs(k + 1) < 1e-9, 1, k + 1))
    return float(np.sum(seg))


def input_noise(p, name):
    """Input-referred noise, 1 to 200 kHz: sqrt(integrated BP noise) / |BP/Is| at f0 (A rms),
    and each source's share of power."""
    f0, _, g0 = predict_f0_q(p, name)
    f, psd, _ = noise(p, name)
    per = {k: band(f, v) for k, v in psd.items()}
    total = sum(per.values())
    return math.sqrt(total) / g0, {k: v / total for k, v in per.items()}


# ---- DC point and offsets -----------------------------------------------------

def dc_point(code, iamb=30e-9):
    """vA - vMID and vB - vMID where B's legs cancel and A's legs return the ambient:
    iB_F(vdf) + iB_S(vds) - iB_S(0) = 0,  iA_F(vdf) + iA_S(vds) - iA_S(0) = iamb."""
    dc = code["dc"]
    vd = dc["vd"]

    def at(key, x):
        return float(np.interp(x, vd, dc[key]))

    def resid(x):
        vf, vs = x
        return np.array([at("iB_F", vf) + at("iB_S", vs) - at("iB_S", 0.0),
                         at("iA_F", vf) + at("iA_S", vs) - at("iA_S", 0.0) - iamb])

    x = np.zeros(2)
    h = 1e-4
    for _ in range(60):
        r = resid(x)
        jac = np.column_stack([(resid(x + [h, 0]) - r) / h, (resid(x + [0, h]) - r) / h])
        step = np.linalg.solve(jac, -r)
        step = np.clip(step, -0.02, 0.02)
        x = x + step
        if np.max(np.abs(step)) < 1e-7:
            return float(x[0]), float(x[1])
    raise ValueError("no DC point: the legs do not return the ambient inside the sweep")


def offsets(code):
    """Each leg's DC at zero input (tail imbalance, S4) and at the filter's DC point (A)."""
    dc, op = code["dc"], code["op"]
    vd = dc["vd"]
    return {"B_F0": float(np.interp(0, vd, dc["iB_F"])),
            "BP_F0": float(np.interp(0, vd, dc["iBP_F"])),
            "LP_S0": float(np.interp(0, vd, dc["iLP_S"])),
            "BP_dc": float(np.interp(op["vdf"], vd, dc["iBP_F"])),
            "LP_dc": float(np.interp(op["vds"], vd, dc["iLP_S"]))}


def hp_dc(p, name):
    """HP's DC: both HP copies at the filter's DC point plus what the conveyor sources (its
    +Ipd and its own error); 0 by design with the ambient (R1, S4)."""
    dc, op = p["codes"][name]["dc"], p["codes"][name]["op"]
    return (float(np.interp(op["vdf"], dc["vd"], dc["iHPF_F"]))
            + float(np.interp(op["vds"], dc["vd"], dc["iHPS_S"])) + p["pdr"]["hp_dc"])


def summary(code):
    """Named parameters at the lowest AC frequency: gm, tracking, conductances, IB."""
    y = {k: v[0] for k, v in code["y"].items()}
    dc = code["dc"]
    gmf, gms = y["B.A"].real, -y["A.B"].real
    kf, ks = compression(code)
    return {"gmF": gmf, "gmS": gms, "gmF_comp": kf, "gmS_comp": ks,
            "track_BP": y["BP.A"].real / gmf - 1, "track_HPF": y["HPF.A"].real / gmf - 1,
            "track_LP": y["LP.B"].real / gms - 1, "track_LPX": y["LPX.B"].real / gms - 1,
            "track_HPS": y["HPS.B"].real / gms - 1,
            "go_BP": -y["BP.BP"].real, "go_LP": -y["LP.LP"].real, "go_B": -y["B.B"].real,
            "ibF": float(np.max(dc["iBP_F"]) - np.min(dc["iBP_F"])),
            "ibS": float(np.max(dc["iLP_S"]) - np.min(dc["iLP_S"]))}


def worst_error(model, sim):
    """The worst |model - sim| / sim over paired figures, in %."""
    model, sim = list(model), list(sim)
    if not model or len(model) != len(sim):
        raise ValueError("model and simulation figures do not pair up")
    if any(not (s > 0 and math.isfinite(s)) for s in sim) or \
            any(not math.isfinite(m) for m in model):
        raise ValueError("a figure is not a finite positive number")
    return max(abs(m - s) / s * 100 for m, s in zip(model, sim))
