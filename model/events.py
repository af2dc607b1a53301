# Event-driven loop

import numpy as np


def dac_code_charge(p, code, bits=None, bow=None):
    """DAC charge of a code at unity trim, pump node at vmid: bits plus bow (or the given ones)."""
    code = np.asarray(code, dtype=int)
    b = (code[..., None] >> np.arange(6)) & 1
    # Bow: q_bow = a0 + a2 x^2 + a3 x^3 (+ a4 x^4 ..), x = (c - 32)/24
    x = (code - 32) / 24.0
    a = p["dac_q_bow"] if bow is None else bow
    q_bow = a[0] + sum(ak * x ** k for k, ak in enumerate(a[1:], 2))
    return b @ (p["dac_q_bits"] if bits is None else bits) + q_bow


class DacMap:
    """DAC charge of a code at unity trim against the pump node's voltage v.

    q(c, v) = sum_j alpha_j(v) Q_j(c) over the maps Q_j. With the maps at the window's ends
    (dac_lo_vt, vmid, dac_hi_vt): linear between the two maps around v, and beyond an end on
    from its segment's line. Without them: the middle map times 1 + dac_q_vt_slope (v - vmid),
    or the middle map alone where the file has neither (the linear part)."""

    def __init__(self, p):
        codes = np.arange(64)
        mid = dac_code_charge(p, codes)
        self.vmid = p["vmid"]
        self.ends = "dac_lo_vt" in p
        self.slope = p.get("dac_q_vt_slope", 0.0)
        if self.ends:
            self.v = np.array([p["dac_lo_vt"], p["vmid"], p["dac_hi_vt"]])
            lo = dac_code_charge(p, codes, p["dac_q_bits"] * p["dac_lo_scale"], p["dac_lo_bow"])
            hi = dac_code_charge(p, codes, p["dac_q_bits"] * p["dac_hi_scale"], p["dac_hi_bow"])
            self.maps = np.array([lo, mid, hi])
        else:
            self.maps = mid[None, :]

    def alpha(self, v):
        """Weights of the maps at node voltages v: shape (len(v), maps)."""
        v = np.atleast_1d(np.asarray(v, dtype=float))
        if not self.ends:
            return (1.0 + self.slope * (v - self.vmid))[:, None]
        lo, mid, hi = self.v
        a = np.zeros((len(v), 3))
        below = v < mid
        w = np.where(below, (v - lo) / (mid - lo), (v - mid) / (hi - mid))
        a[below, 0] = 1.0 - w[below]
        a[below, 1] = w[below]
        a[~below, 1] = 1.0 - w[~below]
        a[~below, 2] = w[~below]
        return a

    def outside(self, v):
        """How many of the voltages v lie beyond the ends' tunes (0 without the ends)."""
        if not self.ends:
            return 0
        v = np.asarray(v, dtype=float)
        return int(np.sum((v < self.v[0]) | (v > self.v[2])))

    def q_at(self, code, v):
        """q(code, v) of one code at one voltage."""
        m = self.maps
        if not self.ends:
            return m[0, code] * (1.0 + self.slope * (v - self.vmid))
        lo, mid, hi = self.v
        if v < mid:
            w = (v - lo) / (mid - lo)
            return m[0, code] + w * (m[1, code] - m[0, code])
        w = (v - mid) / (hi - mid)
        return m[1, code] + w * (m[2, code] - m[1, code])

    def charge(self, code, v):
        """q(code, v) for codes and voltages of one shape (or a scalar v)."""
        code = np.asarray(code, dtype=int)
        a = self.alpha(np.broadcast_to(np.asarray(v, dtype=float), code.shape).ravel())
        q = np.sum(a * self.maps[:, code.ravel()].T, axis=1)
        return q.reshape(code.shape)


class Filter:
    """Split filter: two halves (2R + C1/2, C2/2, 2R3 to C3/2 + ct), DM leak between C1 plates.

    State x = [v2a, v1a, v3a, v2b, v1b, v3b]: pump node, C1 top plate, tune node of each half.
    """

    def __init__(self, p):
        c2h, c1h, c3h = p["c2"] / 2.0, p["c1"] / 2.0, p["c3"] / 2.0 + p["ct"]
        g_r, g_r3, g_l = 1.0 / (2.0 * p["r"]), 1.0 / (2.0 * p["r3"]), 1.0 / p["rl"]
        # Nodal conductances, C dx/dt = -G x + B i
        g = np.zeros((6, 6))

        def link(a, b, gab):
            g[a, a] += gab
            g[b, b] += gab
            g[a, b] -= gab
            g[b, a] -= gab

        for o in (0, 3):
            link(o + 0, o + 1, g_r)
            link(o + 0, o + 2, g_r3)
        link(1, 4, g_l)
        cap = np.array([c2h, c1h, c3h, c2h, c1h, c3h])
        self.cap = cap
        # Symmetric form: y = C^(1/2) x, dy/dt = -M y + C^(-1/2) B i
        ci = 1.0 / np.sqrt(cap)
        m = ci[:, None] * g * ci[None, :]
        mu, q = np.linalg.eigh(m)
        mu[np.abs(mu) < 1e-6 * mu.max()] = 0.0
        self.mu, self.q = mu, q
        self.zero = mu == 0.0
        self.mu_safe = np.where(self.zero, 1.0, mu)
        # Modal coordinates z = Q^T C^(1/2) x; x = C^(-1/2) Q z
        self.to_z = q.T * np.sqrt(cap)[None, :]
        self.to_x = ci[:, None] * q
        # Inputs: current into pump node a, pump node b
        self.b_a = self.to_z[:, 0] / cap[0]
        self.b_b = self.to_z[:, 3] / cap[3]
        # Readouts: tune common mode, tune difference, pump nodes
        self.w_cm = 0.5 * (self.to_x[2] + self.to_x[5])
        self.w_dm = self.to_x[2] - self.to_x[5]
        self.w_pa = self.to_x[0]
        self.w_pb = self.to_x[3]
        self.matrices = (g, cap)

    def state(self, x):
        return self.to_z @ np.asarray(x, dtype=float)

    def x(self, z):
        return self.to_x @ z

    def step(self, z, tau, i_a, i_b):
        """Advance tau with constant currents; return new z and the integral of the tune CM."""
        b = self.b_a * i_a + self.b_b * i_b
        mt = self.mu * tau
        dec = np.exp(-mt)
        # z(tau) = e^(-mu tau) z0 + (1 - e^(-mu tau))/mu b
        e1 = np.where(self.zero, tau, -np.expm1(-mt) / self.mu_safe)
        # integral of z over the interval
        e2 = np.where(self.zero, 0.5 * tau * tau, (tau - e1) / self.mu_safe)
        znew = dec * z + e1 * b
        integ = self.w_cm @ (e1 * z + e2 * b)
        return znew, integ


class Oscillator:
    """Frequency against tune voltage and band: f_vt shifted to the band, Kvco ∝ f^3."""

    def __init__(self, p):
        v, fy = p["f_vt_v"], p["f_vt_y"]
        fmid = np.interp(p["vmid"], v, fy)
        fm = p["band_f"][int(p["f_vt_band"])]
        self.v = v
        self.fy = []
        for fb in p["band_f"]:
            self.fy.append(fb + (fy - fmid) * (fb / fm) ** 3)
        self.kv, self.ky = p["kvco_vt_v"], p["kvco_vt_y"]
        self.band_f = p["band_f"]
        self.fm = fm

    def f(self, vt, band):
        """Frequency and local slope at vt (linear beyond the measured ends)."""
        v, fy = self.v, self.fy[band]
        k = int(np.clip(np.searchsorted(v, vt) - 1, 0, len(v) - 2))
        slope = (fy[k + 1] - fy[k]) / (v[k + 1] - v[k])
        return fy[k] + slope * (vt - v[k]), slope

    def kvco(self, vt, band):
        """Local Kvco from kvco_vt, scaled to the band."""
        return np.interp(vt, self.kv, self.ky) * (self.band_f[band] / self.fm) ** 3


class Loop:
    """The loop's analog side, event by event, around a co-simulated logic."""

    def __init__(self, p, logic, dac_error=1.0, cmp_offset=None, cmp_raw=0.0):
        self.p = p
        self.lg = logic
        self.flt = Filter(p)
        self.osc = Oscillator(p)
        self.tref = 1.0 / p["fref"]
        self.vmid = p["vmid"]
        self.z = self.flt.state([self.vmid] * 6)
        self.t = 0.0
        self.theta = 0.0
        # Divider: raw edge at theta_raw, retimed edge D VCO periods later
        self.d_cyc = round(2.0 * p["t_fdiv_delay"] * p["band_f"][int(p["f_vt_band"])]) / 2.0
        self.theta_raw = 24.0
        self.theta_fdiv = []
        # DAC charge a code against the pump node, start error in
        self.dac_error = dac_error
        self.dac = DacMap(p)
        self.cmp_offset = cmp_offset      # fixed offset after the trim (None: from the trim)
        self.cmp_raw = cmp_raw            # untrimmed offset (used while short_o is high)
        self.ref_step = 0.0               # reference phase step (s), from step_at on
        self.step_at = np.inf
        # PFD and pump state
        self.up = self.dn = False
        self.reset_end = np.inf
        self.win_end = -1.0
        self.i_dac = 0.0
        self.trim_eff = None              # the DAC current's trim, lagging trim_o
        self.steer = 1
        self.steer_prev = 1
        self.q_cmp = 0
        self.n_ref = 0
        self.rose = False
        self.writes = []
        # One record a reference cycle: nominal ref time, phase there, logic outputs, tune;
        # the retimed divider edge that ends the cycle's UP pulse (time and phase count)
        self.rec = {k: [] for k in ("t", "theta", "code", "steer", "trim", "vcm", "vdm", "band",
                                    "lock", "force", "tdiv", "thdiv", "vpump", "theta_f")}
        self.outs = {}
        self.read_outs()

    # Logic pins
    def read_outs(self):
        o = self.outs
        for name in ("pd_o", "force_o", "short_o", "band_o", "trim_o", "cmp_trim_o", "icp_o",
                     "p_o", "code_o", "steer_o", "lock_o"):
            o[name] = self.lg.out(name)

    def logic_edge(self, pin, level):
        self.lg.pin(pin, level)
        self.lg.eval()
        self.read_outs()

    def reset_logic(self):
        # the pump level's late sample held low: the model's window is the plan's, not the
        # circuit's threshold (the RTL and loop benches judge it)
        self.lg.pin("late_i", 0)
        self.lg.pin("rst_ni", 0)
        self.lg.eval()
        self.lg.pin("rst_ni", 1)
        self.lg.eval()
        self.read_outs()

    def status(self, addr=6):
        """A register's value (status by default): the read has no side effect."""
        self.lg.pin("reg_addr_i", addr)
        self.lg.eval()
        return self.lg.out("reg_rdata_o")

    # Currents into half A and half B
    def currents(self):
        # pump current code: (35 + 2 icp)/43 of the reset code 4's
        k = (35 + 2 * self.outs["icp_o"]) / 43.0
        i = 0.0
        if self.up:
            i += k * self.p["icp"]
        if self.dn:
            i -= k * self.p["idn"]
        if self.t < self.win_end:
            i -= self.i_dac
        return (i, 0.0) if self.steer else (0.0, i)

    def vt(self):
        return self.flt.w_cm @ self.z

    def trim_gain(self):
        # the lagged trim, set by trim_follow before each cycle's charge
        return 1.0 + (self.trim_eff - self.p["trim_unity"]) * self.p["trim_step"]

    def trim_follow(self):
        # DAC bias lag: first order, trim_tau (design review, DR40)
        t = self.outs["trim_o"]
        tau = self.p["trim_tau"]
        if self.trim_eff is None or tau <= 0.0:
            self.trim_eff = float(t)
        else:
            self.trim_eff = t + (self.trim_eff - t) * np.exp(-self.tref / tau)

    def dac_charge(self, code, v_pump):
        # Q = q(c, vpump) g(trim), the start error in
        return float(self.dac.q_at(code, v_pump)) * self.dac_error * self.trim_gain()

    def advance(self, t_end):
        """Advance to t_end (no event inside); phase and filter together."""
        tau = t_end - self.t
        if tau <= 0.0:
            return
        o = self.outs
        if o["pd_o"]:
            self.t = t_end
            return
        v0 = self.vt()
        f0, k0 = self.osc.f(v0, o["band_o"])
        if o["force_o"]:
            self.z = self.flt.state([self.vmid] * 6)
            self.theta += f0 * tau
        else:
            i_a, i_b = self.currents()
            self.z, integ = self.flt.step(self.z, tau, i_a, i_b)
            # theta += integral of f(vt) = f0 tau + K0 (int vt - v0 tau)
            self.theta += f0 * tau + k0 * (integ - v0 * tau)
            if o["short_o"]:
                x = self.flt.x(self.z)
                x[[2, 5]] = 0.5 * (x[2] + x[5])
                self.z = self.flt.state(x)
        self.t = t_end

    def phase_at(self, tau):
        """Phase after tau from now, without moving the state."""
        o = self.outs
        v0 = self.vt()
        f0, k0 = self.osc.f(v0, o["band_o"])
        if o["force_o"]:
            return self.theta + f0 * tau, f0
        i_a, i_b = self.currents()
        z, integ = self.flt.step(self.z, tau, i_a, i_b)
        v1 = self.flt.w_cm @ z
        return self.theta + f0 * tau + k0 * (integ - v0 * tau), f0 + k0 * (v1 - v0)

    def crossing(self, target, t_limit):
        """Time at which the phase reaches target before t_limit, else None."""
        if self.outs["pd_o"]:
            return None
        f0, _ = self.osc.f(self.vt(), self.outs["band_o"])
        tau = (target - self.theta) / f0
        if self.t + tau > t_limit + 2e-12:
            return None
        for _ in range(4):
            th, f1 = self.phase_at(tau)
            d = (target - th) / f1
            tau += d
            if abs(d) < 1e-16:
                break
        if self.t + tau > t_limit:
            return None
        return self.t + max(tau, 0.0)

    def run(self, t_stop, on_ref=None):
        """Run events until t_stop; on_ref(loop) is called at every ref rising edge."""
        p, o = self.p, self.outs
        while self.t < t_stop:
            n = self.n_ref
            shift = self.ref_step if n * self.tref >= self.step_at else 0.0
            t_rise = n * self.tref + shift
            t_fall = t_rise + 0.5 * self.tref
            # Next fixed event
            fixed = [(t_fall, "fall") if self.rose else (t_rise, "rise")]
            if self.t < self.win_end:
                fixed.append((self.win_end, "win"))
            if self.reset_end < np.inf:
                fixed.append((self.reset_end, "reset"))
            t_fix, kind = min(fixed)
            # Divider edges first if they come earlier
            t_raw = self.crossing(self.theta_raw, t_fix)
            t_div = self.crossing(self.theta_fdiv[0], t_fix) if self.theta_fdiv else None
            if t_raw is not None and (t_div is None or t_raw <= t_div):
                self.advance(t_raw)
                self.theta = self.theta_raw
                self.logic_edge("clk_fdiv_i", 1)
                # P after edge k sets the period k -> k+1
                self.theta_fdiv.append(self.theta_raw + self.d_cyc)
                self.theta_raw += 16 + o["p_o"]
                continue
            if t_div is not None:
                self.advance(t_div)
                self.theta = self.theta_fdiv.pop(0)
                self.logic_edge("clk_fdiv_i", 0)
                self.pfd_div()
                continue
            self.advance(t_fix)
            if kind == "rise":
                self.rose = True
                self.ref_rise(on_ref)
            elif kind == "fall":
                self.rose = False
                self.ref_fall()
                self.n_ref += 1
            elif kind == "win":
                self.win_end = -1.0
            elif kind == "reset":
                self.up = self.dn = False
                self.reset_end = np.inf

    # PFD: UP on ref, DN on the divider, both on -> reset after t_reset
    def pfd_ref(self):
        if not self.up:
            self.up = True
            if self.dn:
                self.reset_end = self.t + self.p["t_reset"]

    def pfd_div(self):
        r = self.rec
        if r["tdiv"] and np.isnan(r["tdiv"][-1]):
            r["tdiv"][-1] = self.t
            r["thdiv"][-1] = self.theta
        if not self.dn:
            self.dn = True
            if self.up:
                self.reset_end = self.t + self.p["t_reset"]

    def ref_rise(self, on_ref):
        o = self.outs
        # Record: phase at the nominal (unstepped) ref time
        r = self.rec
        t_nom = self.n_ref * self.tref
        dt = t_nom - self.t
        if dt > 0.0:
            th = self.phase_at(dt)[0]
        else:
            th = self.theta + dt * self.osc.f(self.vt(), o["band_o"])[0]
        r["t"].append(t_nom)
        r["theta"].append(th)
        for k in ("code", "steer", "trim", "band", "lock", "force"):
            r[k].append(o[k + "_o"])
        r["vcm"].append(self.vt())
        r["vdm"].append(self.flt.w_dm @ self.z)
        r["tdiv"].append(np.nan)
        r["thdiv"].append(np.nan)
        if on_ref is not None:
            on_ref(self)
        # Register writes, one a cycle, taken on ref rising
        if self.writes:
            addr, data = self.writes.pop(0)
            self.lg.pin("reg_we_i", 1)
            self.lg.pin("reg_addr_i", addr)
            self.lg.pin("reg_wdata_i", data)
        # Lock detector: DN just before ref rising
        self.lg.pin("up_i", int(self.up))
        self.lg.pin("dn_i", int(self.dn))
        self.logic_edge("clk_ref_i", 1)
        self.lg.pin("reg_we_i", 0)
        # Code and steer hold through this cycle's window
        self.steer_prev = self.steer
        self.steer = o["steer_o"]
        v_pump = (self.flt.w_pa if self.steer else self.flt.w_pb) @ self.z
        r["vpump"].append(v_pump)
        self.trim_follow()
        self.i_dac = self.dac_charge(o["code_o"], v_pump) / self.p["tw"]
        self.win_end = self.t + self.p["tw"]
        # Charge lost on the pulse after a steer change (design review, DR11)
        if self.steer != self.steer_prev and self.p["q_steer"] and not o["force_o"]:
            b = self.flt.b_a if self.steer else self.flt.b_b
            self.z = self.z - b * self.p["q_steer"]
        self.pfd_ref()

    def ref_fall(self):
        o = self.outs
        # Phase half a cycle after the nominal ref time
        t_nom = (self.n_ref + 0.5) * self.tref
        self.rec["theta_f"].append(self.theta + (t_nom - self.t) * self.osc.f(
            self.vt(), o["band_o"])[0] if not o["pd_o"] else self.theta)
        # Lock detector (UP) and comparator sample on ref falling
        self.lg.pin("up_i", int(self.up))
        self.lg.pin("dn_i", int(self.dn))
        self.logic_edge("clk_ref_i", 0)
        vdm = 0.0 if o["short_o"] else self.flt.w_dm @ self.z
        # Offset: the untrimmed one plus the trim's (a higher code pushes q to 1), or a fixed
        # residual (calibration row)
        off = self.cmp_raw
        if o["cmp_trim_o"] != 16:
            if "cmp_trim_step" not in self.p:
                raise RuntimeError("the comparator's trim left code 16, and the parameter file "
                                   "holds no cmp_trim_step")
            off += (o["cmp_trim_o"] - 16) * self.p["cmp_trim_step"]
        if self.cmp_offset is not None and not o["short_o"]:
            off = self.cmp_offset
        self.q_cmp = int(vdm + off > 0.0)
        self.lg.pin("cmp_q_i", self.q_cmp)
