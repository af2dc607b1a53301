# Rows from the event-driven runs

import numpy as np
from scipy import signal

import events
import loop


def arrays(loop, start=0):
    """The loop's records from cycle `start` on, as arrays (the last cycle, whose divider
    edge may not have come yet, left out)."""
    m = min(len(v) for v in loop.rec.values()) - 1
    return {k: np.asarray(v[start:m], dtype=float) for k, v in loop.rec.items()}


def n_eff(nint, frac):
    """Channel with the dither's mean half LSB."""
    return nint + (frac + 0.5) / 2.0 ** 20


def phase_error(r, n, fref, cycle0):
    """Output phase against the ideal N fref phase, seconds of output time."""
    k = np.arange(len(r["t"])) + cycle0
    return (r["theta"] - k * n) / (n * fref)


def phase_error2(r, n, fref, cycle0):
    """The same twice a reference cycle (at ref rising and falling): fref x 2 samples."""
    k = np.arange(len(r["t"])) + cycle0
    x = np.empty(2 * len(k))
    x[0::2] = (r["theta"] - k * n) / (n * fref)
    x[1::2] = (r["theta_f"] - (k + 0.5) * n) / (n * fref)
    return x


def dac_gain(p, trim):
    return 1.0 + (np.asarray(trim, dtype=float) - p["trim_unity"]) * p["trim_step"]


def dac_q(p, code, trim, dac_error=1.0, v=None):
    """DAC charge of each cycle's code (bits and bow, trim, start error), at the pump node v of
    each cycle (events.DacMap) or at vmid when v is None."""
    if v is None:
        q = events.dac_code_charge(p, code)
    else:
        q = events.DacMap(p).charge(code, v)
    return q * dac_gain(p, trim) * dac_error


def line_fit(q, used=None):
    """Best straight line (slope, offset) through a map's charges q[code] at unity trim: over the
    codes a run used, each as often as it came, through code 32 (the least uncancelled charge
    power); over codes 8..56 evenly when no run is given."""
    codes = np.arange(8, 57)
    if used is None:
        return np.polyfit(codes, q[codes], 1)
    used = np.asarray(used, dtype=int)
    d = used - 32
    slope = np.sum((q[used] - q[32]) * d) / np.sum(d * d)
    return slope, q[32] - 32 * slope


def lsb_fit(p, used=None):
    """line_fit of the middle map (the pump node at vmid): slope, offset, codes 8..56, charges."""
    codes = np.arange(8, 57)
    q = events.dac_code_charge(p, np.arange(64))
    slope, offset = line_fit(q, used)
    return slope, offset, codes, q[codes]


def map_lines(p, used, v):
    """line_fit at each cycle's pump node v: the fit is linear in the charges, so each map's
    line weighted as the map is (events.DacMap). Slopes and offsets, one a cycle."""
    dm = events.DacMap(p)
    lines = np.array([line_fit(q, used) for q in dm.maps])
    a = dm.alpha(v)
    return a @ lines[:, 0], a @ lines[:, 1]


def spur(x, fs, fvco, f_lo=2.9e6, f_ref=None):
    """Largest line from f_lo up in the output phase x (s) sampled at fs, the reference's own
    line (within 1 MHz of f_ref, if given) left out; dBc and its offset (Hz)."""
    fref = fs
    m = len(x)
    x = signal.detrend(x)
    w = signal.windows.blackmanharris(m)
    pw = np.abs(np.fft.rfft(x * w)) ** 2
    # Power of a line: its main lobe, +-4 bins; a^2 = 4 sum / (M sum w^2)
    lobe = np.convolve(pw, np.ones(9), mode="same")
    f = np.fft.rfftfreq(m, 1.0 / fref)
    keep = f >= f_lo
    if f_ref is not None:
        keep &= np.abs(f - f_ref) > 1e6
    k = np.nonzero(keep)[0]
    k_max = k[np.argmax(lobe[k])]
    a = np.sqrt(4.0 * lobe[k_max] / (m * np.sum(w ** 2)))
    # Phase amplitude 2 pi fvco a; sideband (phi/2)^2
    return 20.0 * np.log10(np.pi * fvco * a), f[k_max]


def integrated_fs(x, fref, lo=1e4, hi=75e6, nper=8192):
    """Jitter of a sampled output phase sequence (s), fs rms over lo..hi."""
    f, sxx = signal.welch(signal.detrend(x), fs=fref, window="hann",
                          nperseg=min(nper, len(x)), detrend="linear")
    sel = (f >= lo) & (f <= hi)
    return 1e15 * np.sqrt(np.trapezoid(sxx[sel], f[sel]))


def sequences(p, r, n, kvco):
    """Per-cycle time-error sequences of the quantization and DAC sources.

    Returns name -> (sequence in seconds, side) for loop.jitter, and the mean UP time."""
    fref = p["fref"]
    tvco = 1.0 / (n * fref)
    icp = p["icp"]
    if np.isnan(r["tdiv"]).any():
        raise RuntimeError("a reference cycle without its divider edge in the record")
    k = np.arange(len(r["t"]))
    # Quantization phase of each edge, VCO periods (the count against the ideal)
    phi = r["thdiv"] - k * n
    phi = phi - phi.mean()
    code = r["code"].astype(int)
    t_d = r["tdiv"] - r["t"]
    # Requantizer: Phi against the code's 12 a period
    req = (phi - (code - 32) / 12.0) * tvco
    req = req - req.mean()
    # DAC mismatch: the charges against their best straight line, both at each cycle's pump node
    slope, offset = map_lines(p, code, r["vpump"])
    gain = dac_gain(p, r["trim"])
    qd = dac_q(p, code, r["trim"], v=r["vpump"])
    mism = (qd - (slope * code + offset) * gain) / icp
    # Gain left after calibration: (1 - g) Phi, the line's slope at each cycle's node and trim
    g = np.mean(slope * gain) / (icp * tvco / 12.0)
    mash = (1.0 - g) * phi * tvco
    # Charge dipole: moment of UP, DN and DAC about ref rising, at the oscillator
    tr = p["t_reset"]
    mom = icp * (t_d + tr) ** 2 / 2.0 - p["idn"] * tr * (t_d + tr / 2.0) - qd * p["tw"] / 2.0
    ctot = p["c1"] + p["c2"] + p["c3"] + 2.0 * p["ct"]
    dip = kvco * (mom - mom.mean()) / (ctot * n * fref)
    # Trim: the offset lock point moves with code 32's charge at the cycle's trim and node
    q32 = dac_q(p, np.full(len(code), 32), r["trim"], v=r["vpump"])
    trim = (q32 - q32.mean()) / icp
    seqs = {"requant": (req, "in"), "mismatch": (mism, "in"), "mash": (mash, "in"),
            "dipole": (dip, "vco"), "trim": (trim, "in")}
    return seqs, float(np.mean(t_d)), g, float(np.std(req) / tvco * 12.0)


def closed_step(p, n, kvco, icp, cycles, over=16):
    """The closed loop's step response (H = L/(1 + L)) once a reference cycle, from the step
    at cycle 0 on: the impulse response from an inverse FFT of H, summed."""
    fref = p["fref"]
    # Period four times the span, `over` samples a cycle
    m = over * int(2 ** np.ceil(np.log2(4 * cycles)))
    f = np.fft.rfftfreq(m, 1.0 / (over * fref))
    h = np.ones(len(f), dtype=complex)
    h[1:] = loop.closed_loop(p, f[1:], n, kvco, icp)
    # h(k dt) dt, then its running sum by trapezoids
    g = np.fft.irfft(h, m)
    s = np.cumsum(g) - 0.5 * g
    return s[:over * cycles:over]


def lock_point(p, r, n, kvco, span=1500):
    """Offset lock point of the trim through the closed loop, seconds of output time.

    The DAC's mean charge Q(32, trim) moves the lock point by -Q/Icp; the loop follows that
    move through H, as the jitter row's trim line does. The trim recorded at cycle k set the
    window of cycle k - 1, so a change between record k and k + 1 starts at k Tref."""
    icp = p["icp"]
    u = dac_q(p, np.full(len(r["t"]), 32), r["trim"], v=r.get("vpump")) / icp
    s = closed_step(p, n, kvco, icp, span)
    # y[n] = u[0] + sum_k<=n du[k] s(n - k), du[k] = u[k+1] - u[k]; s = 1 from span on,
    # so y[n] = u[n+1] - sum_k du[k] (1 - s(n - k))
    du = np.diff(u, append=u[-1])
    return np.r_[u[1:], u[-1]] - np.convolve(du, 1.0 - s)[:len(u)]


def lock_time(r, p, n, t_end_avg=2e-6, limit=20e-12, follow_trim=False):
    """Reset to the cycle after the last one with |phase error| > limit (inf when the last
    cycle is one). The row's reading (follow_trim False) is the specification's: the output
    phase against the ideal N fref phase, its settled mean (the last t_end_avg) removed; the
    run must end late enough that the calibration has stopped moving the lock point (design
    review, DR42). For the record: True, against the trim's lock point through the closed
    loop (DR31's reading, replaced by DR42); "cycle", against each cycle's trim as it comes."""
    fref = p["fref"]
    x = phase_error(r, n, fref, 0)
    tail = r["t"] >= r["t"][-1] - t_end_avg
    if follow_trim is True:
        # The loop's Kvco at the settled tune voltage and band
        kv = events.Oscillator(p).kvco(float(r["vcm"][tail].mean()), int(r["band"][-1]))
        e = x + lock_point(p, r, n, kv)
    elif follow_trim == "cycle":
        e = x + dac_q(p, np.full(len(x), 32), r["trim"], v=r.get("vpump")) / p["icp"]
    else:
        e = x.copy()
    e = e - e[tail].mean()
    bad = np.nonzero((np.abs(e) > limit) | (r["force"] > 0))[0]
    if len(bad) == 0:
        return 0.0, e
    if bad[-1] >= len(e) - 1:
        return np.inf, e
    return r["t"][bad[-1] + 1], e
