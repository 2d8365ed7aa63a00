# ------------------------------------------------------------------------------
# thd.py  BP distortion at f0 from each stage's gm(Iout)
# ------------------------------------------------------------------------------
"""The node equations at large signal, VMID and PDR held:

    C1 dvA/dt = iA_F(vA) + iA_S(vB) - iA_S(0) - Iamb + Ipk sin(w0 t)
    C2 dvB/dt = iB_F(vA) + iB_S(vB) - iB_S(0)
    BP        = iBP_F(vA)

with the legs' currents taken from the DC sweeps of the block deck (the whole transfer curve,
so gm(Iout) and each leg's offset), C1 and C2 the node capacitances of the linear model, Ipk a
fraction of IB,F (both of gmF's tails), 30 nA ambient. RK4 over 14 periods, the last 4 kept.
"""
import math

import numpy as np

from model import hyad

TWO_PI = 2 * math.pi


def curve(x, y):
    """A smooth, monotone-safe cubic Hermite through (x, y), held flat beyond the ends."""
    d = np.gradient(y, x)

    def f(v):
        v = np.clip(v, x[0], x[-1])
        k = np.clip(np.searchsorted(x, v) - 1, 0, x.size - 2)
        h = x[k + 1] - x[k]
        t = (v - x[k]) / h
        t2, t3 = t * t, t * t * t
        return ((2 * t3 - 3 * t2 + 1) * y[k] + (t3 - 2 * t2 + t) * h * d[k]
                + (-2 * t3 + 3 * t2) * y[k + 1] + (t3 - t2) * h * d[k + 1])
    return f


def node_caps(p, code):
    """C1 and C2 of the linear model at its lowest frequency (VMID and PDR held)."""
    c = p["caps"]
    f0 = code["f"][0]
    ca = -code["y"]["A.A"][0].imag / (TWO_PI * f0)
    cb = -code["y"]["B.B"][0].imag / (TWO_PI * f0)
    return c["cpd"] + c["c1m"] + c["cwa"] + ca, c["c2"] + c["cwb"] + cb


def harmonics(x):
    """Amplitude spectrum of x over whole periods (bin k = k cycles in the record)."""
    spec = np.abs(np.fft.rfft(x - np.mean(x))) * 2 / x.size
    return spec


def thd(p, name, frac, iamb=30e-9, per=512, settle=10, keep=4, nh=9):
    """BP THD (%) at the model's f0 for an input peak of frac x IB,F."""
    code = p["codes"][name]
    if not 0 < frac < 1:
        raise ValueError(f"input fraction {frac} is not between 0 and 1")
    dc = code["dc"]
    vd = dc["vd"]
    i_a_f, i_b_f, i_bp = curve(vd, dc["iA_F"]), curve(vd, dc["iB_F"]), curve(vd, dc["iBP_F"])
    i_a_s, i_b_s = curve(vd, dc["iA_S"]), curve(vd, dc["iB_S"])
    a_s0, b_s0 = float(i_a_s(0.0)), float(i_b_s(0.0))
    c1, c2 = node_caps(p, code)
    f0, _, _ = hyad.predict_f0_q(p, name)
    ipk = frac * hyad.summary(code)["ibF"]
    w = TWO_PI * f0
    dt = 1 / (f0 * per)
    op = code["op"]

    def deriv(t, v):
        a, b = v
        ia = i_a_f(a) + i_a_s(b) - a_s0 - iamb + ipk * math.sin(w * t)
        ib = i_b_f(a) + i_b_s(b) - b_s0
        return np.array([ia / c1, ib / c2])

    v = np.array([op["vdf"], op["vds"]])
    n_tot, n_keep = (settle + keep) * per, keep * per
    out = np.empty(n_keep)
    t = 0.0
    for i in range(n_tot):
        k1 = deriv(t, v)
        k2 = deriv(t + dt / 2, v + dt / 2 * k1)
        k3 = deriv(t + dt / 2, v + dt / 2 * k2)
        k4 = deriv(t + dt, v + dt * k3)
        v = v + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        t += dt
        if i >= n_tot - n_keep:
            out[i - (n_tot - n_keep)] = i_bp(v[0])
    spec = harmonics(out)
    fund = spec[keep]
    if not fund > 0:
        raise ValueError("no fundamental at BP")
    hs = spec[[keep * h for h in range(2, nh + 1)]]
    return 100 * math.sqrt(float(np.sum(hs ** 2))) / fund
