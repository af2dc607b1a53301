# Linear loop and noise transfer

import numpy as np
from scipy import integrate, optimize, signal

K_BOLTZMANN = 1.380649e-23


def filter_z(p, s):
    """Tune voltage over pump current of the common-mode filter (both halves together)."""
    # Tune line counts in the third pole
    c3t = p["c3"] + 2.0 * p["ct"]
    # Pump node: C2, R-C1 branch, R3-C3 branch in parallel
    y_in = s * p["c2"] + 1.0 / (p["r"] + 1.0 / (s * p["c1"])) + 1.0 / (p["r3"] + 1.0 / (s * c3t))
    # Third pole to the varactors
    return (1.0 / y_in) / (1.0 + s * p["r3"] * c3t)


def open_loop(p, f, n, kvco, icp):
    """Open-loop gain L(f) with the reference sampling delay of half a period."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    tref = 1.0 / p["fref"]
    # L = Icp Z Kvco / (N s) e^(-s Tref/2)
    return icp * filter_z(p, s) * kvco / (n * s) * np.exp(-s * tref / 2.0)


def loop_figures(p, n, kvco, icp):
    """Crossover, phase margin, closed-loop -3 dB and peaking of one channel."""
    mag = lambda f: abs(open_loop(p, f, n, kvco, icp)) - 1.0
    fc = optimize.brentq(mag, 1e4, p["fref"] / 2.0)
    pm = 180.0 + np.degrees(np.angle(open_loop(p, fc, n, kvco, icp)))
    # Closed loop H = L / (1 + L)
    hmag = lambda f: abs(closed_loop(p, f, n, kvco, icp))
    grid = np.logspace(4, np.log10(p["fref"] / 2.0), 4000)
    h = hmag(grid)
    peak_db = 20.0 * np.log10(h.max())
    above = np.nonzero(h >= 1.0 / np.sqrt(2.0))[0]
    k = above[-1]
    bw = optimize.brentq(lambda f: hmag(f) - 1.0 / np.sqrt(2.0), grid[k], grid[k + 1])
    return {"fc": fc, "pm": pm, "bw": bw, "peak_db": peak_db}


def closed_loop(p, f, n, kvco, icp):
    el = open_loop(p, f, n, kvco, icp)
    return el / (1.0 + el)


def step(p, n, kvco, icp, t):
    """Output time change over a reference step, at times t after it (linear loop).

    For a causal loop the step response is y(t) = (2/pi) int_0^inf Re H(jw) sin(wt)/w dw."""
    f = np.concatenate([np.logspace(2, 6, 4000, endpoint=False), np.linspace(1e6, 2e9, 400000)])
    w = 2.0 * np.pi * f
    re_h = np.real(closed_loop(p, f, n, kvco, icp))
    t = np.asarray(t, dtype=float)
    out = np.empty_like(t)
    for i, ti in enumerate(t):
        out[i] = 2.0 / np.pi * integrate.trapezoid(re_h * np.sin(w * ti) / w, w) if ti > 0 else 0.0
    return out


def seq_psd(x, fref, nper=4096):
    """One-sided PSD (s^2/Hz) of a time-error sequence sampled once a reference cycle."""
    x = np.asarray(x, dtype=float)
    x = x - x.mean()
    nper = min(nper, len(x))
    f, sxx = signal.welch(x, fs=fref, window="hann", nperseg=nper, detrend="linear")
    return f, sxx


def folded(p, f, s_name):
    """Sum of a one-sided spectrum over the bands f + m fref that a per-cycle sample folds onto f
    (log-log between the noise run's points, none above the last)."""
    fref = p["fref"]
    fs, si = p["noise_f"], p[s_name]
    top = fs[-1]
    m = np.arange(-int(np.ceil(top / fref)) - 1, int(np.ceil(top / fref)) + 2)
    nu = np.abs(f[:, None] + m[None, :] * fref)
    s = np.exp(np.interp(np.log(np.maximum(nu, fs[0])), np.log(fs), np.log(np.maximum(si, 1e-60))))
    return nu, np.where((nu <= top) & (np.interp(nu, fs, si) > 0), s, 0.0)


def window_psd(p, f, s_name, t_on):
    """One-sided PSD (C^2/Hz) of the charge a reference cycle of a source that is on for t_on.

    The charge of cycle k samples the current noise through the window: q_k = (i * w)(k Tref),
    |W(nu)| = t_on |sinc(nu t_on)|; the samples fold every band nu = f + m fref onto f:
    S_q(f) = sum_m S_i(|f + m fref|) |W(f + m fref)|^2 (S_i one-sided, from the noise run)."""
    nu, s = folded(p, f, s_name)
    w2 = (t_on * np.sinc(nu * t_on)) ** 2
    return np.sum(s * w2, axis=1)


def jitter(p, n, kvco, icp, seqs, vt_lock, t_up, lo=1e4, hi=75e6):
    """Output jitter by source, fs rms over lo..hi.

    seqs: name -> (sequence, side): a per-cycle sequence of time error (s) referred to the
    pump's input (side 'in', transfer H) or applied at the oscillator (side 'vco', 1 - H).
    t_up: mean UP on-time a cycle (s)."""
    fref = p["fref"]
    fvco = n * fref
    f = np.logspace(np.log10(lo), np.log10(hi), 3000)
    el = open_loop(p, f, n, kvco, icp)
    h_in = np.abs(el / (1.0 + el)) ** 2
    h_vco = np.abs(1.0 / (1.0 + el)) ** 2
    s = 2j * np.pi * f
    out = {}

    def integ(psd):
        return 1e15 * np.sqrt(integrate.trapezoid(psd, f))

    # Reference floor, rad^2/Hz at fref into s^2/Hz
    s_ref = 2.0 * 10.0 ** (p["ref_floor"] / 10.0) / (2.0 * np.pi * fref) ** 2
    out["ref"] = integ(s_ref * h_in)
    # Divider, retimer, PFD: the UP and DN pulses' edges, white, div_jitter the rms of their
    # difference a cycle: 2 sigma^2 / fref
    out["div"] = integ(2.0 * p["div_jitter"] ** 2 / fref * h_in)
    # Pump and DAC: each source's own devices, its charge a cycle over its window (UP on for
    # t_up + t_reset, DN for t_reset, the DAC for tw at code 32); the bias block's noise through
    # all three together, as the net charge a cycle (a common change cancels)
    if "noise_f" in p:
        out["cp"] = integ((window_psd(p, f, "noise_up", t_up + p["t_reset"])
                           + window_psd(p, f, "noise_dn", p["t_reset"])) / icp ** 2 * h_in)
        out["dac"] = integ(window_psd(p, f, "noise_dac", p["tw"]) / icp ** 2 * h_in)
        out["bias"] = integ(np.sum(folded(p, f, "noise_bias")[1], axis=1) / icp ** 2 * h_in)
    else:
        # White levels: S T_on / (fref Icp^2) of input time
        out["cp"] = integ(p["s_icp"] * (t_up + p["t_reset"]) / (fref * icp ** 2) * h_in
                          + p["s_icp"] * (p["idn"] / icp) * p["t_reset"] / (fref * icp ** 2) * h_in)
        out["dac"] = integ(p["s_dac"] * p["tw"] / (fref * icp ** 2) * h_in)
    # Filter resistors: 4kT R in series with C1, 4kT R3 in series with C3
    kt4 = 4.0 * K_BOLTZMANN * (p["temp"] + 273.15)
    c3t = p["c3"] + 2.0 * p["ct"]
    z_rc1 = p["r"] + 1.0 / (s * p["c1"])
    z_r3c3 = p["r3"] + 1.0 / (s * c3t)
    y_other = s * p["c2"] + 1.0 / z_r3c3
    # R's voltage to the pump node, then the third pole
    v_in_r = (1.0 / y_other) / (z_rc1 + 1.0 / y_other)
    t_r = v_in_r / (1.0 + s * p["r3"] * c3t)
    # R3's voltage to the varactors
    z_rest = 1.0 / (s * p["c2"] + 1.0 / z_rc1)
    t_r3 = (1.0 / (s * c3t)) / (p["r3"] + 1.0 / (s * c3t) + z_rest)
    # Tune voltage to output time: Kvco / (fvco s)
    vco_t = np.abs(kvco / (fvco * s)) ** 2
    out["lf"] = integ((kt4 * p["r"] * np.abs(t_r) ** 2 + kt4 * p["r3"] * np.abs(t_r3) ** 2)
                      * vco_t * h_vco)
    # Oscillator: L(f) = L1M - 20 log(f/1 MHz), 1/f^3 below vco_fc
    l_vco = 10.0 ** (p["vco_l1m"] / 10.0) * (1e6 / f) ** 2 * (1.0 + p["vco_fc"] / f)
    out["vco"] = integ(2.0 * l_vco / (2.0 * np.pi * fvco) ** 2 * h_vco)
    # Sequences from the event-driven run
    for name, (x, side) in seqs.items():
        fs_, sxx = seq_psd(x, fref)
        sx = np.interp(f, fs_, sxx)
        out[name] = integ(sx * (h_in if side == "in" else h_vco))
    total = np.sqrt(sum(v ** 2 for v in out.values()))
    return total, out
