# Closed-loop cases of the logic

import argparse
import os
import sys
import time

import numpy as np

import cosim
import params
import rows
import run

LOCK_MAX = 20e-6
PHASE_LIMIT = 20e-12
SLOW_SPAN = 20e-6          # slow gear's walk: 1 us means over this span
SLOW_WALK_MAX = 0.5        # trim steps
failed = 0


def check(name, ok, why=""):
    global failed
    if ok:
        print(f"PASS {name}")
    else:
        failed += 1
        print(f"FAIL {name}: {why}")


def bits(r, bit):
    return np.array([(s >> bit) & 1 for s in r.status])


def settled_error(p, r, t_from):
    """Largest phase error over the run from t_from, against the offset lock point of each
    cycle's trim, mean removed."""
    a = rows.arrays(r.loop)
    x = rows.phase_error(a, r.ne, p["fref"], 0)
    q32 = rows.dac_q(p, np.full(len(x), 32), a["trim"], r.loop.dac_error)
    e = x + q32 / p["icp"]
    sel = a["t"] >= t_from
    e = e[sel] - e[sel].mean()
    return float(np.max(np.abs(e)))


def case_lock(p, lib, n):
    """Reset to a phase error within 20 ps as the specification reads it (the output phase
    against the ideal N fref phase, its settled mean removed: the last 2 us of a run that
    reaches 60 us after the LMS start), lock_o, the calibration."""
    r = run.Run(p, lib, n)
    t_fast = r.run_until(cosim.ST_FAST, run.T_CAL_MAX)
    if t_fast is None:
        check(f"lock_from_reset_{n}", False, "the LMS never started")
        return r
    r.run(t_fast + run.LOCK_SETTLED)
    fig, _ = run.lock_figures(p, r)
    t_lock, words = run.lock_reading(fig)
    lock = np.asarray(r.loop.rec["lock"])
    first_lock = np.nonzero(lock)[0]
    t_det = rows.arrays(r.loop)["t"][first_lock[0]] if len(first_lock) else np.inf
    t_slow = fig["slow"]
    check(f"lock_from_reset_{n}", t_lock <= LOCK_MAX and t_det <= LOCK_MAX + 5e-6,
          f"phase {words}, lock_o at {t_det * 1e6:.2f} us")
    check(f"calibrated_{n}", t_slow is not None and not r.failed(),
          f"slow gear at {t_slow}, fail {int(r.failed())}")
    print(f"# lock {n}: phase {words} (LMS from {t_fast * 1e6:.2f} us, slow gear from "
          f"{t_slow * 1e6 if t_slow else float('nan'):.2f} us), lock_o at {t_det * 1e6:.2f} us, "
          f"band {r.loop.outs['band_o']}, trim {r.loop.outs['trim_o']}")
    return r


def case_slow_gear(p, r):
    """The trim's walk in the slow gear: its 1 us means over SLOW_SPAN from 2 us after the
    slow gear's start move by at most SLOW_WALK_MAX (design review, DR4, DR46). The slow gear
    moves the accumulator 1/1024 of a step every 16 cycles, at most 0.18 step in 20 us; the
    fast gear's step, 16/1024 every cycle, walks it a step and more."""
    t_slow = r.t_state.get(cosim.ST_SLOW)
    if t_slow is None:
        check("slow_gear_trim_walk", False, "the slow gear never started")
        return
    t0 = t_slow + 2e-6
    if r.loop.t < t0 + SLOW_SPAN + 1e-7:
        r.run(t0 + SLOW_SPAN + 1e-7)
    a = rows.arrays(r.loop)
    # SLOW_SPAN's cycles from t0, counted
    k = int(round(1e-6 * p["fref"]))
    i0 = int(np.searchsorted(a["t"], t0))
    sel = np.zeros(len(a["t"]), dtype=bool)
    sel[i0:i0 + k * int(round(SLOW_SPAN / 1e-6))] = True
    trim = a["trim"][sel]
    means = trim[:len(trim) // k * k].reshape(-1, k).mean(axis=1)
    walk = float(means.max() - means.min()) if len(means) else np.inf
    gears = set(np.asarray(r.state[:len(a["t"])])[sel].tolist())
    check("slow_gear_trim_walk", len(means) == round(SLOW_SPAN / 1e-6) and walk <= SLOW_WALK_MAX
          and gears == {cosim.ST_SLOW},
          f"the trim's 1 us means moved {walk:.3f} steps over {len(means)} us of the slow gear "
          f"from {t0 * 1e6:.2f} us ({SLOW_WALK_MAX} allowed; states {sorted(gears)})")
    print(f"# slow gear: the trim's 1 us means from {t0 * 1e6:.2f} us span {means.min():.3f} to "
          f"{means.max():.3f}, a walk of {walk:.3f} steps in {SLOW_SPAN * 1e6:.0f} us")


def gain_error(p, a, k, n, t_lms):
    """DAC gain error of each record against the gain that cancels on channel n, over the
    codes the run used from t_lms on (the calibration row's reading)."""
    tvco = 1.0 / (rows.n_eff(*cosim.channel_words(n)) * p["fref"])
    ideal = p["icp"] * tvco / 12.0
    used = a["code"][a["t"] >= t_lms].astype(int)
    slope_w = rows.lsb_fit(p, used)[0]
    vfac = 1.0 + p["dac_q_vt_slope"] * (a["vpump"] - p["vmid"])
    return k * slope_w * rows.dac_gain(p, a["trim"]) * vfac / ideal - 1.0


def case_channel_changes(p, lib, chans):
    """Calibrated on chans[0], then a commit of each next channel: the search runs again, the
    LMS re-enters its fast gear with its accumulator kept (design review, DR29), and the gain
    error is within 3 % 50-60 us after each commit."""
    r = run.Run(p, lib, chans[0])
    if r.run_until(cosim.ST_SLOW, run.T_CAL_MAX) is None:
        check("channel_change_first_lock", False, f"{chans[0]} never calibrated")
        return
    r.run(r.loop.t + 2e-6)
    lock0 = r.loop.outs["lock_o"]
    check("channel_change_locked_before", lock0 == 1, f"lock_o {lock0} on {chans[0]}")
    for n1 in chans[1:]:
        n0 = r.n
        tag = f"{n0}_{n1}"
        band0 = r.loop.outs["band_o"]
        trim0 = r.loop.outs["trim_o"]
        # Commit the new channel
        k0 = len(r.state)
        t0 = r.loop.t
        r.n = n1
        r.nint, r.frac = cosim.channel_words(n1)
        r.ne = rows.n_eff(r.nint, r.frac)
        r.loop.writes += cosim.channel_writes(n1)
        r.t_state = {}
        t_band = r.run_until(cosim.ST_BAND, t0 + 2e-6, chunk=0.1e-6)
        t_taken = r.t_state.get(cosim.ST_BAND, np.inf)   # the commit taken (writes one a cycle)
        st = r.state[k0:]
        check(f"channel_change_search_restarts_{tag}",
              t_band is not None and r.loop.outs["force_o"] == 1,
              f"states after the commit: {sorted(set(st))}, force {r.loop.outs['force_o']}")
        r.t_state = {}
        r.run(t0 + run.CAL_WINDOW[1] + 1e-7)
        t_fast = r.t_state.get(cosim.ST_FAST)
        t_slow = r.t_state.get(cosim.ST_SLOW)
        t_all = np.asarray(rows.arrays(r.loop)["t"])
        m = min(len(t_all), len(r.status))
        status = np.array(r.status[k0:m])
        times = t_all[k0:m]
        cal_early = int(np.sum((status >> 3) & 1 & (times >= t_taken)
                               & (times < (t_slow if t_slow else np.inf))))
        fast_us = (t_slow - t_fast) * 1e6 if t_fast and t_slow else float("nan")
        check(f"channel_change_fast_gear_{tag}",
              t_fast is not None and t_slow is not None and t_slow - t_fast >= 1e-6
              and cal_early == 0,
              f"fast gear from {t_fast} to {t_slow}, calibrated on {cal_early} cycles from "
              f"the commit to the slow gear")
        # Gain error 50-60 us after the commit
        a = rows.arrays(r.loop)
        g = gain_error(p, a, r.loop.dac_error, n1, t_fast if t_fast else t0)
        sel = (a["t"] >= t0 + run.CAL_WINDOW[0]) & (a["t"] <= t0 + run.CAL_WINDOW[1])
        res = 100.0 * float(np.max(np.abs(g[sel]))) if sel.any() else float("inf")
        check(f"channel_change_gain_{tag}", res <= 3.0,
              f"gain error {res:.2f} % 50-60 us after the commit")
        band1 = r.loop.outs["band_o"]
        check(f"channel_change_relocks_{tag}", t_slow is not None and r.loop.outs["lock_o"] == 1
              and not any(s & 4 for s in r.status[k0:]),
              f"slow gear {t_slow}, lock_o {r.loop.outs['lock_o']}")
        check(f"channel_change_new_band_{tag}", band1 != band0, f"band {band0} -> {band1}")
        # Phase of the new channel over its last 1 us
        k = np.arange(len(a["t"]))
        sel = k >= k0 + int(3e-6 * p["fref"])
        err = settled_error_from(p, a, r.ne, k[sel][-1] - int(1e-6 * p["fref"]))
        check(f"channel_change_phase_error_{tag}", err <= PHASE_LIMIT,
              f"{err * 1e12:.2f} ps over the last 1 us")
        vt = float(np.mean(a["vcm"][-150:]))
        check(f"channel_change_tune_window_{tag}", 0.30 <= vt <= p["vdd"] - 0.35,
              f"vt {vt:.3f} V")
        print(f"# channel change {n0} -> {n1}: band {band0} -> {band1}, trim {trim0} -> "
              f"{r.loop.outs['trim_o']}, fast gear {fast_us:.2f} us, calibrated again "
              f"{(t_slow - t0) * 1e6 if t_slow else float('nan'):.2f} us after the commit, "
              f"gain error {res:.2f} % 50-60 us after it, vt {vt:.3f} V, phase error "
              f"{err * 1e12:.2f} ps")


def settled_error_from(p, a, ne, k_from):
    """Largest phase error from cycle k_from on (mean removed, trim's lock point out)."""
    k = np.arange(len(a["t"]))
    x = (a["theta"] - k * ne) / (ne * p["fref"])
    q32 = rows.dac_q(p, np.full(len(x), 32), a["trim"])
    e = (x + q32 / p["icp"])[k_from:]
    return float(np.max(np.abs(e - e.mean())))


def case_gain(p, lib, n, start, name, expect_fail=False):
    """From `start` times the gain that cancels at the logic's reset trim."""
    tvco = 1.0 / (rows.n_eff(*cosim.channel_words(n)) * p["fref"])
    slope = rows.lsb_fit(p)[0]
    ideal = p["icp"] * tvco / 12.0
    k = start * ideal / (slope * rows.dac_gain(p, cosim.reset_trim(lib)))
    r = run.Run(p, lib, n, dac_error=k, cmp_offset=p["cmp_resid_mean"] + p["cmp_resid_3sigma"],
                cmp_raw=3.0 * p["cmp_sigma"])
    t_fast = r.run_until(cosim.ST_FAST, run.T_CAL_MAX)
    if t_fast is None:
        check(name, False, "the LMS never started")
        return
    r.run(t_fast + run.CAL_WINDOW[1] + 1e-7)
    a = rows.arrays(r.loop)
    fail = bits(r, 2)
    cal = bits(r, 3)
    lock = np.asarray(r.loop.rec["lock"])
    if expect_fail:
        f0 = np.nonzero(fail)[0]
        after = lock[f0[0]:] if len(f0) else lock
        check(name + "_reports_fail", len(f0) > 0, "status fail never set")
        check(name + "_never_calibrated", not cal.any(), "status calibrated set")
        check(name + "_no_lock_after_fail", len(f0) > 0 and not after.any(),
              "lock_o high after the failure")
        print(f"# {name}: fail at {a['t'][f0[0]] * 1e6 if len(f0) else float('nan'):.2f} us, "
              f"trim {r.loop.outs['trim_o']}")
        return
    used = a["code"][a["t"] >= t_fast].astype(int)
    slope_w = rows.lsb_fit(p, used)[0]
    vfac = 1.0 + p["dac_q_vt_slope"] * (a["vpump"] - p["vmid"])
    g = k * slope_w * rows.dac_gain(p, a["trim"]) * vfac / ideal - 1.0
    sel = (a["t"] >= t_fast + run.CAL_WINDOW[0]) & (a["t"] <= t_fast + run.CAL_WINDOW[1])
    res = 100.0 * np.max(np.abs(g[sel]))
    check(name, res <= 3.0 and not fail.any() and cal.any(),
          f"residual {res:.2f} %, fail {int(fail.any())}, calibrated {int(cal.any())}")
    print(f"# {name}: residual {res:.2f} % at 50-60 us after the LMS start, trim "
          f"{r.loop.outs['trim_o']}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("params")
    ap.add_argument("--out", default=os.path.join(cosim.ROOT, "build", "runs", "logic_cases"))
    args = ap.parse_args()
    t0 = time.time()
    p = params.read(args.params)
    print(f"# parameters: {os.path.relpath(os.path.abspath(args.params), cosim.ROOT)}"
          + (" (the plan's block figures, not a corner's measured ones)"
             if os.path.basename(args.params) == "params_plan.txt" else ""))
    os.makedirs(args.out, exist_ok=True)
    lib = cosim.build_pll_logic(args.out)
    r = case_lock(p, lib, p["n_jitter"])
    case_slow_gear(p, r)
    case_channel_changes(p, lib, [24.0, 25.2, 24.0])
    case_gain(p, lib, p["n_jitter"], 1.2, "gain_start_plus20")
    case_gain(p, lib, p["n_jitter"], 0.8, "gain_start_minus20")
    # Beyond the trim: 0.4 of the right gain needs 2.5x, the trim reaches 2.0x
    case_gain(p, lib, p["n_jitter"], 0.4, "gain_beyond_trim", expect_fail=True)
    print(f"cases_failed = {failed}")
    print(f"# cases wall time {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
