# Phase-domain model

import argparse
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

import cosim
import events
import loop
import params
import rows

SPUR_CHANNELS = [24.02, 24.25, 24.5, 24.98, 25.02, 25.18]
LOOP_CHANNELS = [24.0, 24.6173, 25.2] + SPUR_CHANNELS
M_FFT = 16384              # cycles of output phase for spurs and jitter
SETTLE_AFTER_CAL = 3e-6    # slow gear running before the record
T_CAL_MAX = 80e-6          # a run that reaches no calibration by then has failed
CAL_WINDOW = (50e-6, 60e-6)
WORKERS = int(os.environ.get("MODEL_WORKERS", "4"))   # independent runs side by side
LOCK_PROOF = 3e-6          # a lock time needs this much settled run after it
LOCK_SETTLED = 60e-6       # the settled mean: the last 2 us of a run this long after the LMS start
CAL_CASES = [(1.2, 1), (1.2, -1), (0.8, 1), (0.8, -1)]   # start gain, comparator sign


class Run:
    """One loop from reset on one channel, the logic co-simulated."""

    def __init__(self, p, lib, n, **kw):
        self.p, self.n = p, n
        self.nint, self.frac = cosim.channel_words(n)
        self.ne = rows.n_eff(self.nint, self.frac)
        # Comparator: one draw of its offset before the trim (the seed's)
        if "cmp_raw" not in kw:
            kw["cmp_raw"] = p["cmp_sigma"] * np.random.default_rng(int(p["seed"])).standard_normal()
        self.loop = events.Loop(p, cosim.RtlLogic(lib), **kw)
        self.loop.reset_logic()
        self.state = []
        self.status = []
        self.committed = False
        self.t_state = {}

    def on_ref(self, lp):
        s = lp.status()
        st = s >> 4
        # Channel: commit it once the sequencer is at the band search
        if not self.committed and st == cosim.ST_BAND:
            lp.writes += cosim.channel_writes(self.n)
            self.committed = True
        if st not in self.t_state:
            self.t_state[st] = lp.t
        self.state.append(st)
        self.status.append(s)

    def run(self, t_stop):
        self.loop.run(t_stop, self.on_ref)

    def run_until(self, state, t_max, chunk=1e-6):
        while state not in self.t_state and self.loop.t < t_max:
            self.run(self.loop.t + chunk)
        return self.t_state.get(state)

    def failed(self):
        return any(s & 4 for s in self.status)


def calibrated_run(p, lib, n, cycles, **kw):
    """Reset, lock, calibrate, then `cycles` reference cycles in the slow gear."""
    r = Run(p, lib, n, **kw)
    t_slow = r.run_until(cosim.ST_SLOW, T_CAL_MAX)
    if t_slow is None:
        raise RuntimeError(f"channel {n}: no calibration within {T_CAL_MAX * 1e6:.0f} us "
                           f"(states reached: {sorted(r.t_state)})")
    t0 = t_slow + SETTLE_AFTER_CAL
    r.run(t0 + cycles / p["fref"])
    r.first = int(np.ceil(t0 * p["fref"]))
    return r


def loop_row(p, osc, band, vt, n):
    kv = osc.kvco(vt, band)
    fig = loop.loop_figures(p, n, kv, p["icp"])
    return fig, kv


def jitter_rows(p, r):
    """Jitter on the jitter channel: device noise through the linear loop, quantization and
    DAC sources from the co-simulated run, and the run's own output phase."""
    a = rows.arrays(r.loop, r.first)
    vt = float(a["vcm"].mean())
    band = int(a["band"][-1])
    kv = r.loop.osc.kvco(vt, band)
    seqs, t_d, g, req_codes = rows.sequences(p, a, r.ne, kv)
    total_lin, parts = loop.jitter(p, r.ne, kv, p["icp"], seqs, vt, t_d)
    x = rows.phase_error(a, r.ne, p["fref"], r.first)
    event = rows.integrated_fs(rows.phase_error2(a, r.ne, p["fref"], r.first), 2.0 * p["fref"])
    det = np.sqrt(sum(parts[k] ** 2 for k in seqs))
    device = np.sqrt(sum(v ** 2 for k, v in parts.items() if k not in seqs))
    # The run's own phase holds every deterministic source together; take the larger
    total = np.sqrt(device ** 2 + max(det, event) ** 2)
    return total, parts, event, g, req_codes, np.c_[a["t"], x]


def channel_figures(r):
    """Band, mean tune voltage, pump code and channel of a calibrated run."""
    a = rows.arrays(r.loop, r.first)
    return int(a["band"][-1]), float(a["vcm"].mean()), r.loop.outs["icp_o"], r.ne


def lock_figures(p, r):
    """Lock time of a run from reset (the row's reading as the specification defines it, and
    for the record the readings against the trim's lock point through the closed loop and
    cycle by cycle), the run's length, the LMS's and the slow gear's start, the trace."""
    t_fast = r.t_state.get(cosim.ST_FAST)
    if t_fast is None or r.loop.t < t_fast + LOCK_SETTLED:
        raise RuntimeError(f"channel {r.n}: the run ends before {LOCK_SETTLED * 1e6:.0f} us "
                           "after the LMS start, where the lock time's settled mean is taken")
    a = rows.arrays(r.loop)
    t_lock, e = rows.lock_time(a, p, r.ne)
    fig = {"t": t_lock, "end": float(a["t"][-1]), "fast": t_fast,
           "slow": r.t_state.get(cosim.ST_SLOW),
           "through": rows.lock_time(a, p, r.ne, follow_trim=True)[0],
           "cycle": rows.lock_time(a, p, r.ne, follow_trim="cycle")[0]}
    return fig, np.c_[a["t"], e]


def outside(p, r):
    """Cycles after the band search whose pump node lies beyond the DAC maps' ends, and all such
    cycles of the run (0 of them without the ends)."""
    a = rows.arrays(r.loop)
    sel = a["force"] == 0
    return events.DacMap(p).outside(a["vpump"][sel]), int(np.sum(sel))


# Pool runs: plain numbers back
def channel_run(p, lib, n):
    """A loop channel from reset through calibration and 16384 cycles in the slow gear: its lock
    time, jitter, largest line and loop figures (every loop channel runs the same record, so
    that the one that lands lowest in the tune window counts; design review, DR44)."""
    r = calibrated_run(p, lib, n, M_FFT)
    a = rows.arrays(r.loop, r.first)
    x = rows.phase_error2(a, r.ne, p["fref"], r.first)
    db, f = rows.spur(x, 2.0 * p["fref"], r.ne * p["fref"], f_ref=p["fref"])
    t2 = np.repeat(a["t"], 2) + np.tile([0.0, 0.5 / p["fref"]], len(a["t"]))
    return {"lock": lock_figures(p, r), "channel": channel_figures(r), "jitter": jitter_rows(p, r),
            "spur": (db, f), "phase": np.c_[t2, x], "outside": outside(p, r)}


def cal_run(p, lib, n, start, sign):
    """Largest gain error 50-60 us after the LMS starts, from `start` times the ideal gain,
    with the comparator offset left after its trim at its mean plus `sign` times 3 sigma."""
    tvco = 1.0 / (rows.n_eff(*cosim.channel_words(n)) * p["fref"])
    # the LMS's start: the logic's trim in reset
    trim_reset = cosim.reset_trim(lib)
    ideal = p["icp"] * tvco / 12.0
    offset = p["cmp_resid_mean"] + sign * p["cmp_resid_3sigma"]
    # DAC gain error at the reset trim: start - 1, against the map's slope over codes 8..56 at
    # the pump node where the LMS starts (its mean over the microsecond before): a first run
    # from reset, its start error taken at vmid, finds that node
    k = start * ideal / (rows.lsb_fit(p)[0] * rows.dac_gain(p, trim_reset))
    r = Run(p, lib, n, dac_error=k, cmp_offset=offset, cmp_raw=3.0 * p["cmp_sigma"])
    t_fast = r.run_until(cosim.ST_FAST, T_CAL_MAX)
    if t_fast is None:
        raise RuntimeError(f"calibration run {start:+.1f}: the LMS never started")
    a = rows.arrays(r.loop)
    sel = (a["t"] >= t_fast - 1e-6) & (a["force"] == 0)
    v_start = float(a["vpump"][sel].mean())
    slope = rows.map_lines(p, None, [v_start])[0][0]
    k = start * ideal / (slope * rows.dac_gain(p, trim_reset))
    r = Run(p, lib, n, dac_error=k, cmp_offset=offset, cmp_raw=3.0 * p["cmp_sigma"])
    t_fast = r.run_until(cosim.ST_FAST, T_CAL_MAX)
    if t_fast is None:
        raise RuntimeError(f"calibration run {start:+.1f}: the LMS never started")
    r.run(t_fast + CAL_WINDOW[1] + 1e-7)
    a = rows.arrays(r.loop)
    # Gain at each cycle's pump node, against the codes the run used after the LMS start
    used = a["code"][a["t"] >= t_fast].astype(int)
    slope_w = rows.map_lines(p, used, a["vpump"])[0]
    gerr = k * slope_w * rows.dac_gain(p, a["trim"]) / ideal - 1.0
    # 50-60 us after the LMS starts, and after reset: the worse of the two readings
    sel = ((a["t"] >= t_fast + CAL_WINDOW[0]) & (a["t"] <= t_fast + CAL_WINDOW[1])) | \
        ((a["t"] >= CAL_WINDOW[0]) & (a["t"] <= CAL_WINDOW[1]))
    res = 100.0 * np.max(np.abs(gerr[sel]))
    out, cyc = outside(p, r)
    line = (f"# calibration start {100 * (start - 1):+.0f} %, comparator "
            f"{offset * 1e3:+.2f} mV, the start error at the node's {v_start:.4f} V: LMS from "
            f"{t_fast * 1e6:.2f} us, residual {res:.2f} %, trim "
            f"{int(a['trim'][-1])}, fail {int(r.failed())}; pump node beyond the DAC maps' "
            f"ends on {out} of {cyc} cycles")
    return line, res, np.c_[a["t"], a["trim"], 100 * gerr]


PRESET_CTRL = 0b00101      # ctrl = {lms_freeze 0, pnc_off 0, dither 1, lms_run 0, preset 1}
ST_PRESET = 7              # the sequencer's preset state (status[7:4])
PRESET_SETTLE = 2e-6       # preset: the loop bench's settling run before its step
T_PRESET_MAX = 1e-6        # a preset that the logic has not entered by then has failed


def tune_for(osc, f, band):
    """Tune voltage at which the oscillator runs at f in a band (bisection on the fit)."""
    lo, hi = -1.0, 3.0
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if osc.f(mid, band)[0] < f:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def preset_start(p, lib, n, band, trim):
    """A loop in the logic's preset mode, as the loop bench's deck runs it: channel, band and
    trim written, comparator code 16, LMS off, PNC and dither on; the tune set where the
    oscillator runs at the channel in that band as the logic enters preset (the deck's hold at
    its preset tune, released). Returns the run and the time of that start."""
    # the comparator's decisions feed nothing in preset (LMS off): the linear part has no figures
    r = Run(p, lib, n, **({} if "cmp_sigma" in p else {"cmp_raw": 0.0}))
    r.committed = True
    r.loop.writes += cosim.channel_writes(n) + [
        (cosim.REG_BAND, band), (cosim.REG_TRIM, trim), (cosim.REG_CMP, 16),
        (cosim.REG_CTRL, PRESET_CTRL)]
    t0 = r.run_until(ST_PRESET, T_PRESET_MAX, chunk=1.0 / p["fref"])
    if t0 is None:
        raise RuntimeError(f"step: the logic did not enter preset within "
                           f"{T_PRESET_MAX * 1e6:.0f} us (states reached: {sorted(r.t_state)})")
    lp = r.loop
    o = lp.outs
    if o["band_o"] != band or o["trim_o"] != trim:
        raise RuntimeError(f"step: the logic's preset band {o['band_o']}, trim {o['trim_o']}, "
                           f"not {band}, {trim}")
    v = tune_for(lp.osc, r.ne * p["fref"], band)
    lp.z = lp.flt.state([v] * 6)
    return r, lp.t, v


def step_response(p, lib, n, step_s, path, preset=None):
    """Output phase after a reference phase step, against the same run without it: after the
    calibration from reset, or in preset (band, trim) after PRESET_SETTLE."""
    runs = []
    for s in (0.0, step_s):
        if preset is None:
            if "cmp_sigma" not in p:
                raise RuntimeError("step: a file without the comparator's and LMS's figures (the "
                                   "model bench's linear part) runs the step in preset alone")
            r = Run(p, lib, n)
            t_slow = r.run_until(cosim.ST_SLOW, T_CAL_MAX)
            if t_slow is None:
                raise RuntimeError("step: no calibration")
            t_step = np.ceil((t_slow + SETTLE_AFTER_CAL) * p["fref"]) / p["fref"]
            what = "after the calibration"
        else:
            r, t0, v = preset_start(p, lib, n, *preset)
            t_step = np.ceil((t0 + PRESET_SETTLE) * p["fref"]) / p["fref"]
            what = (f"in preset, band {preset[0]} and trim {preset[1]}, tune {v:.4f} V at "
                    f"{t0 * 1e9:.1f} ns")
        r.loop.ref_step, r.loop.step_at = s, t_step
        r.run(t_step + 3e-6)
        runs.append((r, t_step))
    (r0, t_step), (r1, _) = runs
    if preset is not None:
        a = rows.arrays(r0.loop)
        sel = a["t"] >= t_step - 1e-6
        if np.any(a["band"][sel] != preset[0]) or np.any(a["trim"][sel] != preset[1]):
            raise RuntimeError("step: band or trim moved in preset")
        print(f"step_vt = {a['vcm'][sel].mean():.4f}")
    a0, a1 = rows.arrays(r0.loop), rows.arrays(r1.loop)
    m = min(len(a0["t"]), len(a1["t"]))
    # A later reference delays the output: delay = -(phase change); two samples a cycle
    x0 = rows.phase_error2({k: v[:m] for k, v in a0.items()}, r0.ne, p["fref"], 0)
    x1 = rows.phase_error2({k: v[:m] for k, v in a1.items()}, r1.ne, p["fref"], 0)
    y = -(x1 - x0)
    t2 = np.repeat(a0["t"][:m], 2) + np.tile([0.0, 0.5 / p["fref"]], m)
    sel = t2 >= t_step - 0.1e-6
    t = t2[sel] - t_step
    np.savetxt(path, np.c_[t, y[sel]], fmt="%.6e",
               header=f"time_s output_phase_s (delay after a {step_s * 1e12:.1f} ps reference "
                      f"step at time 0, channel {n}, {what}; model estimate)")
    return y[sel][-1]


def lock_reading(fig):
    """A run's lock time and its words: the run's length when the error is not within 20 ps
    over LOCK_PROOF before the run's end (a window shorter than that proves nothing)."""
    t, end = fig["t"], fig["end"]
    if np.isfinite(t) and end - t >= LOCK_PROOF:
        return t, f"within 20 ps from {t * 1e6:.3f} us to the end of its {end * 1e6:.1f} us run"
    return end, (f"not within 20 ps over the last {LOCK_PROOF * 1e6:.0f} us of its "
                 f"{end * 1e6:.1f} us run: its run length counts")


def lock_rows_print(out, locks):
    """Each loop channel's lock time in words, its trace to a file, the worst as the row."""
    worst = (-1.0, None)
    for n in LOOP_CHANNELS:
        fig, trace = locks[n]
        np.savetxt(os.path.join(out, f"lock_{n}.txt"), trace, fmt="%.6e",
                   header=f"t_s phase_error_s (channel {n} from reset: output phase against "
                          "the ideal N fref phase, settled mean removed)")
        t, words = lock_reading(fig)
        slow = f"{fig['slow'] * 1e6:.2f} us" if fig["slow"] is not None else "never"
        print(f"# lock time, channel {n}: {words} (LMS from {fig['fast'] * 1e6:.2f} us, slow "
              f"gear from {slow}; for the record, against the trim's lock point through the "
              f"closed loop {fig['through'] * 1e6:.3f} us, cycle by cycle "
              f"{fig['cycle'] * 1e6:.3f} us)")
        worst = max(worst, (t, n))
    print(f"lock_time_us = {worst[0] * 1e6:.3f}")
    print(f"# worst lock time: channel {worst[1]}")


def lock_record(p, path):
    """Lock time of a synthetic record (the model's own check): a loop settled at the lock point
    of its trim's mean, its trim from a first-order delta-sigma, its own error by segments."""
    spec = {"error": [], "wander": []}
    with open(path) as fh:
        for line in fh:
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            try:
                name, value = (w.strip() for w in line.split("=", 1))
                vals = [float(v) for v in value.split()]
            except ValueError:
                raise RuntimeError(f"{path}: cannot read '{line}'")
            if name in spec:
                spec[name].append(vals)
            else:
                spec[name] = vals
    missing = [k for k in ("channel", "cycles", "trim", "vt", "band") if k not in spec]
    if missing:
        raise RuntimeError(f"{path}: missing {' '.join(missing)}")
    n, cycles = spec["channel"][0], int(spec["cycles"][0])
    fref = p["fref"]
    k = np.arange(cycles)
    t = k / fref
    # Trim: code + the delta-sigma bit of its fraction
    code, frac = spec["trim"]
    acc, bit = 0.0, np.zeros(cycles)
    for i in k:
        acc += frac
        bit[i] = acc >= 1.0
        acc -= bit[i]
    trim = code + bit
    # The loop's own error: steps, then wanders
    err = np.zeros(cycles)
    for t0, v in spec["error"]:
        err[t >= t0] = v
    for amp, f, t0 in spec["wander"]:
        err += np.where(t >= t0, amp * np.sin(2.0 * np.pi * f * (t - t0)), 0.0)
    # Settled at the lock point of the trim's mean
    u = rows.dac_q(p, np.full(cycles, 32), trim) / p["icp"]
    x = err - u.mean()
    rec = {"t": t, "theta": (k + x * fref) * n, "trim": trim, "force": np.zeros(cycles),
           "vcm": np.full(cycles, spec["vt"][0]), "band": np.full(cycles, spec["band"][0])}
    t_lock, e = rows.lock_time(rec, p, n)
    fig = {"t": t_lock, "end": float(t[-1])}
    t_row, words = lock_reading(fig)
    print(f"# lock record {os.path.basename(path)}: {words}")
    print(f"lock_record_us = {t_row * 1e6:.3f}")
    print(f"lock_record_settled = {int(t_row == t_lock)}")
    print(f"lock_record_cycle_us = {rows.lock_time(rec, p, n, follow_trim='cycle')[0] * 1e6:.3f}")
    print(f"lock_record_step_ps = {(u.max() - u.min()) * 1e12:.3f}")
    return 0


def self_check(p):
    """The modal step against the matrix exponential; a -50 dBc line read back."""
    from scipy import linalg
    flt = events.Filter(p)
    g, cap = flt.matrices
    # Augmented system [x; i]: d/dt x = -C^-1 G x + C^-1 B i, i constant
    a = np.zeros((8, 8))
    a[:6, :6] = -g / cap[:, None]
    a[0, 6] = 1.0 / cap[0]
    a[3, 7] = 1.0 / cap[3]
    rng = np.random.default_rng(1)
    worst = 0.0
    for tau in (1e-10, 7.3e-10, 3e-9, 1e-7, 2e-6):
        x0 = 0.5 + 0.1 * rng.standard_normal(6)
        ia, ib = 4e-4 * rng.standard_normal(2)
        ref = linalg.expm(a * tau) @ np.r_[x0, ia, ib]
        z, _ = flt.step(flt.state(x0), tau, ia, ib)
        worst = max(worst, np.max(np.abs(flt.x(z) - ref[:6])) / np.max(np.abs(ref[:6] - x0)))
    # A line of -50 dBc at 3.1 MHz: phase amplitude 2 10^(-50/20)
    fvco = 24.6 * p["fref"]
    amp = 2.0 * 10.0 ** (-50.0 / 20.0) / (2.0 * np.pi * fvco)
    k = np.arange(M_FFT)
    x = amp * np.sin(2.0 * np.pi * 3.1e6 * k / p["fref"]) + 1e-15 * rng.standard_normal(M_FFT)
    db, _ = rows.spur(x, p["fref"], fvco)
    return worst, db


def map_check(p):
    """The DAC's maps against the pump node (a file with the ends): each map at its own tune,
    halfway between two maps, 50 mV beyond each end on its segment's line, from the maps' own
    charges; and the per-cycle line (rows.map_lines) against a line fitted to the charges at
    that node. Largest errors over codes 8..56, relative to code 56's charge."""
    dm = events.DacMap(p)
    if not dm.ends:
        raise RuntimeError("--map-check: the file holds no maps at the window's ends")
    codes = np.arange(8, 57)
    lo, mid, hi = (events.dac_code_charge(p, codes, p["dac_q_bits"] * p[f"dac_{e}_scale"],
                                          p[f"dac_{e}_bow"]) if e else events.dac_code_charge(p, codes)
                   for e in ("lo", None, "hi"))
    vl, vm, vh = p["dac_lo_vt"], p["vmid"], p["dac_hi_vt"]
    want = [(vl, lo), (vm, mid), (vh, hi), ((vl + vm) / 2, (lo + mid) / 2),
            ((vm + vh) / 2, (mid + hi) / 2), (vl - 0.05, lo - 0.05 / (vm - vl) * (mid - lo)),
            (vh + 0.05, hi + 0.05 / (vh - vm) * (hi - mid))]
    err = max(np.max(np.abs(dm.charge(codes, v) - q)) for v, q in want) / abs(mid[-1])
    used = np.array([8, 20, 31, 32, 32, 33, 40, 56, 44, 32])
    v = np.array([0.35, 0.45, 0.55, 0.6, 0.7, 0.8])
    slope, offset = rows.map_lines(p, used, v)
    ref = np.array([rows.line_fit(np.r_[np.zeros(8), dm.charge(codes, x), np.zeros(7)], used)
                    for x in v])
    lerr = np.max(np.abs(slope - ref[:, 0])) * 48 / abs(mid[-1])
    return err, lerr


def step_linear(args):
    """Linear loop's answer to a reference step, from the filter, Icp and the tune curve."""
    p = params.read(args.params, ["fref", "icp", "ct", "r", "c1", "c2", "r3", "c3", "kvco_vt"])
    n = args.channel or 24.6173
    kv = float(np.interp(args.vt, p["kvco_vt_v"], p["kvco_vt_y"]))
    t = np.arange(0.0, 1.0e-6, 0.5e-9)
    y = loop.step(p, n, kv, p["icp"], t)
    np.savetxt(args.step_linear, np.c_[t, y], fmt="%.6e",
               header=f"time_s response (output time change over a reference step at time 0, "
                      f"channel {n}, Kvco {kv / 1e6:.1f} MHz/V; model estimate, linear loop)")
    fig = loop.loop_figures(p, n, kv, p["icp"])
    print("# phase-domain model, linear loop: every figure below is a model estimate")
    print(f"step_peak = {y.max():.4f}")
    print(f"step_final = {y[-1]:.4f}")
    print(f"bw_mhz = {fig['bw'] / 1e6:.4f}")
    print(f"pm_deg = {fig['pm']:.3f}")
    return 0


def main():
    ap = argparse.ArgumentParser(description="bombus-tone phase-domain model")
    ap.add_argument("params")
    ap.add_argument("--out", default=os.path.join(cosim.ROOT, "build", "runs", "model"))
    ap.add_argument("--step", help="write the step response to this file and stop")
    ap.add_argument("--step-ps", type=float, default=100.0)
    ap.add_argument("--preset", metavar="BAND,TRIM",
                    help="--step in the logic's preset mode at this band and trim (LMS off)")
    ap.add_argument("--channel", type=float, default=None)
    ap.add_argument("--step-linear", metavar="FILE",
                    help="the linear loop's step response at --vt on band f_vt_band to FILE")
    ap.add_argument("--vt", type=float, default=None)
    ap.add_argument("--loop-only", action="store_true",
                    help="bandwidth and phase margin at vmid of band f_vt_band, no logic")
    ap.add_argument("--sample", action="store_true",
                    help="jitter and frac_spur alone: the rows that a mismatch sample judges")
    ap.add_argument("--lock-record", metavar="CASE",
                    help="lock time of the synthetic record that CASE describes")
    ap.add_argument("--self-check", action="store_true",
                    help="filter step against scipy's expm, spur reading of a known line")
    ap.add_argument("--map-check", action="store_true",
                    help="the DAC's maps against the pump node, from a file with the ends")
    args = ap.parse_args()
    t_start = time.time()
    if args.step_linear:
        return step_linear(args)
    # the step takes its own names: the model bench's linear part holds them alone
    p = params.read(args.params, params.STEP if args.step else None)
    os.makedirs(args.out, exist_ok=True)
    n_jit = p["n_jitter"]
    if args.step:
        print("# phase-domain model: the step below is a model estimate")
    else:
        print("# phase-domain model: every row below is a model estimate (reference floor "
              f"{p['ref_floor']:.0f} dBc/Hz assumed)")
    if args.self_check:
        err, db = self_check(p)
        print(f"check_filter_step_rel_err = {err:.3e}")
        print(f"check_spur_read_db = {db:.3f}")
        return 0
    if args.map_check:
        err, lerr = map_check(p)
        print(f"check_dac_map_rel_err = {err:.3e}")
        print(f"check_dac_line_rel_err = {lerr:.3e}")
        return 0
    if args.lock_record:
        return lock_record(p, args.lock_record)
    if args.loop_only:
        n = args.channel or n_jit
        osc = events.Oscillator(p)
        fig, kv = loop_row(p, osc, int(p["f_vt_band"]), p["vmid"], n)
        print(f"fc_mhz = {fig['fc'] / 1e6:.4f}")
        print(f"bw_mhz = {fig['bw'] / 1e6:.4f}")
        print(f"pm_deg = {fig['pm']:.3f}")
        print(f"peaking_db = {fig['peak_db']:.3f}")
        return 0
    lib = cosim.build_pll_logic(args.out)
    print(f"# logic co-simulated: {cosim.RtlLogic.name} (Verilator)")
    if args.step:
        n = args.channel or n_jit
        preset = tuple(int(x) for x in args.preset.split(",")) if args.preset else None
        final = step_response(p, lib, n, args.step_ps * 1e-12, args.step, preset)
        print(f"step_final_ps = {final * 1e12:.3f}")
        print(f"# model wall time {time.time() - t_start:.1f} s")
        return 0
    osc = events.Oscillator(p)
    # Independent runs side by side, the jitter channel first
    pool = ProcessPoolExecutor(WORKERS, mp_context=multiprocessing.get_context("fork"))
    try:
        order = [n_jit] + [n for n in LOOP_CHANNELS if n != n_jit]
        runs = {n: pool.submit(channel_run, p, lib, n) for n in order}
        if not args.sample:
            cal_runs = [pool.submit(cal_run, p, lib, n_jit, *case) for case in CAL_CASES]
        res = {n: runs[n].result() for n in order}
        # Each channel's record: where it landed, its largest line, its cycles beyond the maps
        for n in order:
            band, vt, icp_code, ne = res[n]["channel"]
            db, f = res[n]["spur"]
            out, cyc = res[n]["outside"]
            print(f"# channel {n}: band {band}, mean tune {vt:.4f} V after calibration, largest "
                  f"line {db:.1f} dBc at {f / 1e6:.3f} MHz, jitter {res[n]['jitter'][0]:.1f} fs; "
                  f"pump node beyond the DAC maps' ends on {out} of {cyc} cycles")
            name = "phase_jitter_channel.txt" if n == n_jit else f"phase_{n}.txt"
            np.savetxt(os.path.join(args.out, name), res[n]["phase"], fmt="%.6e",
                       header=f"t_s output_phase_s (channel {n}, calibrated, at ref rising and falling)")
        # The lowest-landing channel: the lowest mean tune after calibration
        low = min(order, key=lambda n: res[n]["channel"][1])
        total, parts, event, g, req_codes, _ = res[n_jit]["jitter"]
        print(f"# lowest-landing channel {low}: mean tune {res[low]['channel'][1]:.4f} V (band "
              f"{res[low]['channel'][0]}), jitter {res[low]['jitter'][0]:.1f} fs, largest line "
              f"{res[low]['spur'][0]:.2f} dBc at {res[low]['spur'][1] / 1e6:.3f} MHz")
        # Jitter: the jitter channel's, or the lowest-landing channel's where worse
        worst_j = max((res[n]["jitter"][0], n) for n in {n_jit, low})
        print(f"jitter_fs = {worst_j[0]:.1f}")
        print(f"# jitter_fs from channel {worst_j[1]}; the jitter channel by source:")
        for k, v in parts.items():
            print(f"jitter_fs_{k} = {v:.1f}")
        print(f"jitter_fs_event = {event:.1f}")
        print(f"# jitter channel: {total:.1f} fs, DAC gain after calibration {g:.4f}, requantizer "
              f"{req_codes:.2f} codes rms")
        if low != n_jit:
            lt, lparts, levent, lg, lreq, _ = res[low]["jitter"]
            print(f"# lowest-landing channel {low} by source: "
                  + ", ".join(f"{k} {v:.1f}" for k, v in lparts.items())
                  + f", event {levent:.1f} fs; DAC gain after calibration {lg:.4f}")
        # Fractional spur: the spur channels and the lowest-landing channel, dither on
        spurs = [(res[n]["spur"][0], res[n]["spur"][1], n) for n in SPUR_CHANNELS]
        if low not in SPUR_CHANNELS:
            spurs.append((res[low]["spur"][0], res[low]["spur"][1], low))
        worst = max(spurs)
        print(f"frac_spur_dbc = {worst[0]:.2f}")
        print(f"# worst spur: channel {worst[2]}, {worst[1] / 1e6:.3f} MHz")
        if args.sample:
            print(f"# model wall time {time.time() - t_start:.1f} s "
                  "(mismatch sample: jitter and frac_spur)")
            return 0
        # Loop channels at the band and tune voltage the search leaves, reset pump code
        locks = {}
        for n in LOOP_CHANNELS:
            locks[n] = res[n]["lock"]
            band, vt, icp_code, ne = res[n]["channel"]
            fig, kv = loop_row(p, osc, band, vt, ne)
            print(f"bw_mhz = {fig['bw'] / 1e6:.4f}")
            print(f"pm_deg = {fig['pm']:.3f}")
            print(f"# channel {n}: band {band}, vt {vt:.4f} V, Kvco {kv / 1e6:.1f} MHz/V, "
                  f"icp code {icp_code}, crossover {fig['fc'] / 1e6:.3f} MHz, peaking "
                  f"{fig['peak_db']:.2f} dB")
        # Calibration from +-20 %: the largest residual
        cal, lines = 0.0, []
        for (start, sign), job in zip(CAL_CASES, cal_runs):
            line, resid, trace = job.result()
            cal = max(cal, resid)
            lines.append(line)
            name = f"cal_{int(100 * start)}_{'p' if sign > 0 else 'n'}.txt"
            np.savetxt(os.path.join(args.out, name), trace, fmt="%.6g",
                       header="t_s trim gain_error_pct")
    finally:
        pool.shutdown(cancel_futures=True)
    print(f"cal_residual_pct = {cal:.3f}")
    for line in lines:
        print(line)
    lock_rows_print(args.out, locks)
    print(f"# model wall time {time.time() - t_start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (params.ParamError, RuntimeError) as err:
        print(f"ERROR model: {err}")
        sys.exit(1)
