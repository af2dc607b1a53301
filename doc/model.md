# Phase-domain model

The model estimates the rows that no transistor run can reach in CI's time: jitter, fractional
spurs, bandwidth and phase margin at every loop channel, the calibration residual and the lock
time. It reads the block figures that the `model` bench measures on transistors, and it says of
every row it prints that it is a model estimate. It is NumPy and SciPy, written so that you can
read each equation over the lines that use it.

## Running it

Install the pinned packages once:

    python3 -m pip install -r model/requirements.txt

Then give it a parameter file:

    python3 model/run.py PARAMS_FILE [--out DIR]

It prints `name = number` lines (see "Rows" below) and writes into DIR (default:
build/runs/model) the Verilated logic and its run files: the output phase of each calibrated channel
(`phase_N.txt`, `phase_jitter_channel.txt`), the lock trace of each loop channel (`lock_N.txt`),
the trims of the calibration runs.
The independent runs (the nine loop channels, each from reset through calibration and 16384
cycles in the slow gear, and the four calibration cases) go side by side in four worker
processes, each with its own instance of the Verilated logic; the printed figures and files are
the same as one after another. `MODEL_WORKERS=2` in the environment runs two workers instead of
four (the figures stay the same) when you have fewer cores; the model bench runs it with two
unless you set `MODEL_WORKERS`, since CI runs eight benches side by side (at tt on the model
bench's parameter file of branch h3, a849582: 63 s on two workers, 117 s of processor time).
`model/params_plan.txt` holds the plan's figures (architecture, sections 3 and 6, and the figures
measured so far); use it while you design and in the model's own test.

The step response for the loop bench's comparison (model_match):

    python3 model/run.py PARAMS_FILE --step FILE [--step-ps 100] [--preset BAND,TRIM] [--channel N]

writes `time_s output_phase_s` pairs to FILE: the output's delay (in seconds of output time,
against the same run without the step) after a reference phase step of 100 ps at time 0, with the loop locked
and calibrated on the channel (default: the jitter channel). It prints `step_final_ps = ...`.
The step goes in on the reference cycle 3 µs after calibration (slow gear); the model runs the
same loop twice, with and without the step, and writes the difference, so the quantization
and trim sequences that both runs share drop out. Samples are two a reference cycle (at
ref rising and falling), 0.1 µs before the step to 3 µs after it. With `--preset BAND,TRIM`
the logic runs in its preset mode instead, as the loop bench's deck does: the channel, band and
trim written, comparator code 16, LMS off, the tune set where the oscillator runs at the
channel, the step 2 µs on; it also prints `step_vt`, the mean tune before the step.

`--step` reads only the names that the step takes (the list STEP in model/params.py), so it
runs on the model bench's linear part (`MODEL_PART=linear`, see "The model bench's linear part"
below), in preset only, since that file holds no comparator or LMS figures. Every other mode
refuses such a file: it holds no figures for the rows.

Short modes serve the model's own check (`tclsh tests/model_loop.tcl`):
`--loop-only` prints crossover, −3 dB, phase margin and peaking at vmid of band f_vt_band
with no logic; `--self-check` compares the filter's exact step against SciPy's matrix
exponential and reads back a −50 dBc line through the spur estimator; `--map-check` (on a file
with the maps at the window's ends, tests/cases/model_ends.txt) reads the DAC's charge against
the pump node at each map's tune, halfway between two maps and 50 mV beyond each end, and the
per-cycle straight line against one fitted at the node; `--lock-record CASE` reads the lock
time of a synthetic record (see "Lock time" below). The check also runs
tests/cases/model_linear.txt, a linear part's file, and wants every row refused on it.

## Parameters

A parameter file has one `name = value` line each, SI units, `#` starts a comment. A list is
space-separated values on one line. Every name below is read; a name the model does not know,
or a line it cannot parse, stops the run with an error (no default hides a missing figure,
except where the table gives one).

| name | unit | what it is (and who measures it) |
|---|---|---|
| fref | Hz | reference frequency (150e6) |
| vdd | V | supply of the corner |
| vmid | V | the middle of the tune window, where force holds both halves during band search |
| n_jitter | – | the jitter channel (24.6173) |
| icp | A | UP current of the pump at the lock tune voltage, reset pump-current code: the calibration's reading, one VCO period more of UP at code 32 through the real filter with the tune line's capacitance ct (design review, DR43) |
| idn | A | DN current during the PFD's reset pulse |
| t_reset | s | PFD reset pulse width (UP and DN both on), ≈ 0.47e-9 |
| t_fdiv_delay | s | fdiv_raw rising edge to the retimed fdiv rising edge (≈ 3e-9) |
| iu | A | DAC unit current at unity trim (the trim code trim_unity); printed for the record, the charges come from dac_q_bits |
| tw | s | DAC window width from ref rising |
| dac_q_bits | C (6 values) | charge of bit 0 … bit 5 over one window, at trim_unity and the pump node at vmid: their pattern from the codes at code 32's UP, their scale fitted together with dac_q_bow |
| dac_q_bow | C (3 values or more) | the code-to-charge map's smooth bow a0, a2, a3, a4 … (see "DAC" below; the bench writes five, up to a5); 0 0 0 takes the bits alone |
| dac_q_vt_slope | 1/V | relative change of the DAC charge per volt of the pump node (about vmid): a mismatch sample's, whose map has no ends; optional where the ends' maps are there |
| dac_lo_vt, dac_hi_vt | V | the pump node's voltage of the maps at the tune window's bottom and top (0.40 and 0.75 V); optional, the six names together |
| dac_lo_scale, dac_hi_scale | – | those maps' bits: dac_q_bits times this scale (the middle map's pattern) |
| dac_lo_bow, dac_hi_bow | C (3 values or more) | those maps' bow a0, a2, a3 … as dac_q_bow |
| trim_step | – | relative DAC gain per trim code, measured at the unity trim (1/84 by the trim law (42 + t)/84) |
| trim_unity | code | trim code at which dac_q_bits and the maps were measured (gain 1): the calibration's trim for 12 codes = Icp·Tvco |
| trim_tau | s | the DAC current's lag after a trim step, first order: the 90 % time of the trim step deck over ln 10 (design review, DR40); the plan's file has 0, no lag |
| kvco_vt | pairs: V Hz/V | local Kvco against tune voltage, band f_vt_band (≤ 25 mV steps) |
| f_vt | pairs: V Hz | oscillator frequency against tune voltage, band f_vt_band |
| f_vt_band | code | the band on which f_vt and kvco_vt were measured (0 = highest) |
| band_f | Hz (16 values) | frequency of band 0 … 15 at vmid |
| ct | F | the varactor's tune-line capacitance, one half, at the lock voltage |
| r, c1, c2, r3, c3 | Ω, F | loop filter as full common-mode values (each half: 2r, c1/2, c2/2, 2r3, c3/2 + ct); c2 the effective value |
| rl | Ω | DM leak between the two C1/2 top plates (τ ≈ rl·c1/4 ≈ 0.2 µs) |
| cmp_sigma | V | comparator offset, one sigma, untrimmed (the plan's figure: see "Noise sources") |
| cmp_trim_step | V | offset change per comparator trim code |
| cmp_resid_3sigma | V | offset left after the trim, three sigma about its mean (the calibration row runs at its mean ± this) |
| cmp_resid_mean | V | offset left after the trim, its mean; default 0 |
| cmp_noise | V rms | the comparator's input-referred noise at a decision; for the record, optional |
| s_icp | A²/Hz | pump current noise while UP is on, white-equivalent over the loop's band (for the record; the model takes it only when the spectra below are missing) |
| s_dac | A²/Hz | DAC current noise at code 32 while the window is open, the same reading |
| noise_f | Hz (list) | frequencies of the spectra below (the bench: 1 kHz … 10 GHz, 4 a decade); optional, with the four below |
| noise_up, noise_dn | A²/Hz (list) | pump current noise with UP on (DN on), its own devices, references ideal |
| noise_dac | A²/Hz (list) | DAC current noise at code 32, window open, unity trim, its own devices |
| noise_bias | C²/Hz (list) | the bias block's noise in the net charge a cycle: each reference through UP, DN and the DAC at once, each current times its on-time, so a common change cancels |
| vco_l1m | dBc/Hz | free-running oscillator phase noise at 1 MHz offset (from the ISF and .noise) |
| vco_fc | Hz | its 1/f³ corner |
| isf_rms | – | rms of the oscillator's ISF (printed with the oscillator's line, for the record) |
| div_jitter | s rms | the UP–DN pulse's time noise a cycle from the divider's retimer, its buffer, the PFD and the pump's gates (both edges) |
| edge_ref, edge_div | s rms | its two parts: reference to the UP switch, retimer to the DN switch; for the record, optional |
| ref_floor | dBc/Hz | reference phase-noise floor, −155 (assumed, the specification's figure) |
| temp | °C | temperature of the corner (filter resistor noise); default 27 |
| q_steer | C | charge missing from the pulse after a steer change (design review, DR11); default 0 |
| seed | – | seed of the model's one random draw, the comparator's untrimmed offset (cmp_sigma × a normal draw); default 1 |
| linear_part | – | 1 in the model bench's linear part (`MODEL_PART=linear`): only `--step` runs on such a file |

The oscillator on another band than f_vt_band follows f_vt shifted by that band's band_f
against band f_vt_band's, and its Kvco scales as the cube of the frequency ratio.

## The loop, event by event

The model runs in continuous time, one event at a time: reference rising and falling edges,
the end of the DAC window, the end of the PFD's reset pulse, and the divider's edges. Between
two events every current is constant, so you can advance the filter exactly.

**Reference.** Rising edges at n·Tref (plus the step of `--step` from its cycle on), falling
edges half a period later.

**Oscillator and divider.** The phase θ counts VCO periods. Over an interval of length τ,

    θ(t + τ) = θ(t) + f(v0)·τ + K(v0)·(∫ vt dt − v0·τ)

with f the band's tuning curve (f_vt, shifted to band B as described under Parameters), v0 the
tune common mode (vta + vtb)/2 at the interval's start and K its local slope. fdiv_raw edge k
falls where θ reaches Θk, with Θk+1 = Θk + 16 + P and P read from the logic right after edge k
(the logic's P_LATENCY = 0). The retimed edge fdiv, which the PFD sees, falls at
Θk + D, D = t_fdiv_delay·f rounded to half a period: it is a VCO edge, so divider jitter
enters only through div_jitter in the noise part. An edge time inside an interval is found
by Newton's method on θ(t) = Θ.

**PFD and pump.** UP rises on ref, DN on fdiv; when both are high they reset t_reset later.
The pump sources icp while UP is high and sinks idn while DN is high, both at the reset pump-current
code 4; another code scales both by (35 + 2·icp)/43, as the pump's switched mirror units do.

**DAC.** At ref rising the logic's code c and steer s are taken for the cycle. The DAC sinks

    q(c) = Σk bitk(c)·qk + a0 + a2·x² + a3·x³ + a4·x⁴ + a5·x⁵,  x = (c − 32)/24
    Q(c) = q(c, vpump) · g(trim),
    g(trim) = 1 + (trim − trim_unity)·trim_step
    trim[n] = trim_o + (trim[n−1] − trim_o)·exp(−Tref/trim_tau)

as a constant current Q/tw for tw from ref rising; vpump is the steered half's pump node at
ref rising. The trim in g is the logic's trim_o seen through the DAC bias's lag, first order,
one update a reference cycle (design review, DR40).

**The maps against the pump node.** q(c, v) comes from up to three maps of the same form: the
middle one at vmid (dac_q_bits, dac_q_bow), and at the three corners one at the tune window's
bottom, dac_lo_vt = 0.40 V, and one at its top, dac_hi_vt = 0.75 V (bits dac_q_bits × dac_lo_scale,
bow dac_lo_bow, and the same for hi). Between two maps q(c, v) is linear in v, code by code:

    q(c, v) = q_lo(c) + (v − 0.40)/(vmid − 0.40) · (q_mid(c) − q_lo(c))     0.40 V ≤ v < vmid
    q(c, v) = q_mid(c) + (v − vmid)/(0.75 − vmid) · (q_hi(c) − q_mid(c))    vmid ≤ v ≤ 0.75 V

Beyond an end the same line goes on (the outer segment extended, never held at the end's map),
so a cycle whose node sits below 0.40 V gets more of the bow's growth, not less. Each calibrated
record and calibration run prints on how many of its cycles after the band search the node
lay beyond the ends (`pump node beyond the DAC maps' ends on K of M cycles`). A file without
the ends (a mismatch sample's) scales the middle map by 1 + dac_q_vt_slope·(v − vmid); a file with
neither (the model bench's linear part) takes the middle map at every node.

**How the bench reads a map.** The model bench measures each map in one transient a code
(benches/model/pump.sp) at the unity trim: pump b with the UP pulse and the DAC at code c, each
code with its own UP (Φ = (c − 32)/12), as in the loop; at code 32 alone twin pump a runs beside
it with the same UP and no DAC (benches/model/pump_a.spice), and every other code runs pump b
alone, in a third of a twin run's time. The
middle map has 15 codes from 8 to 56, the ends seven (8, 14, 20, 32, 44, 50, 56). In the loop
the DAC and its UP share one pump node, so a code's DAC charge is read from pump b's own net
charge b(c):

    q(c) = q(32) + Iup·(w(c) − w(32)) − (b(c) − b(32)),  q(32) = a(32) − b'(32)

with w(c) the UP width of Φ = (c − 32)/12, and Iup the UP current on pump b's own node at the
map's tune, read the calibration's way: code 32 with one VCO period more of UP, against code 32,
b(u) − b(32) over Tvco. b(32) is pump b alone at code 32, b'(32) the same beside twin a, so that
every difference of b's charges comes from runs of one deck (pump b alone and beside the twin
agree within 0.01 fC at tt). Twin a's node, with no DAC to cancel its UP, runs up by as much as
0.47 V and bends a's charge (a2 about −8 fC at tt); reading every code as a(c) − b(c) put that
bend into the DAC's map (the failure log, model bench). q(32) still comes from the twin, and
where a's UP alone runs out of headroom its compression enters every code of the map: at slow at
0.75 V a's UP current at the pulse's end reads 214 µA against b's 334, and the top map's code 32
reads 212.6 fC against 263.5 at vmid (the map bends the channels that land high; at tt and fast
the top map's code 32 reads 5.1 % and 1.2 % below vmid's). Six binary bits cannot hold a map
alone (they miss the codes by 5 to 22 fC): the map has a smooth bow besides the bits, and the
bench reads the two apart.

- **Bits.** The middle map's 15 codes run a second time, each with code 32's UP. With one UP
  width the pump node's curve against the code is smooth, and the six bit charges with a cubic
  meet the codes within about 0.01 fC: the bits' pattern, which carries a sample's mismatch.
  Mismatch moves the bits, not the node's dip, so the ends take the middle map's pattern.
- **Bow.** With each code's own UP the curve turns where the UP's end passes the window's end
  (near code 24 at tt). Each map is the bits' pattern times one scale (the own UP's gain) plus
  a0 + a2·x² + … + a5·x⁵, fitted to its codes by least squares (six terms: the ends' seven
  codes hold them with one to spare). The bench prints each fit's worst miss and each map's
  three-point bow, q(32) − (q(8) + q(56))/2, in fC and as a share of q(56) − q(8): the pump
  bench's dac_lin_pct reading of the net charge, with the DAC's sign.

Fitting free bits and a cubic to the own-UP codes, as the bench once did, took the turn into
the bits: bit 0 came out 6.4 % light on the nominal design, whose units are equal, and on the
mismatch samples the bits carried a pattern of 0.3 to 0.6 fC that no unit has, which made the
worst fractional spurs (the failure log, model bench). The bow is the net charge's own curve:
the calibration takes out its gain, not its curve, and what is left goes into the loop every
cycle (the mismatch line below). It grows towards the window's bottom, where the DAC's sink
runs out of headroom (design review, DR44), which is why the lowest-landing channel counts in
the jitter and spur rows. A start error of the calibration cases multiplies the whole q(c, v).

**Steer.** Pump and DAC currents of the cycle go to half A when s = 1, to half B otherwise.
q_steer is taken off the steered pump node at ref rising on a cycle whose steer changed
(design review, DR11).

**Split filter.** Each half has its pump node v2 (c2/2), the C1 plate v1 (2r to v2, c1/2 to
ground) and the tune node v3 (2r3 from v2, c3/2 + ct to ground); rl joins the two C1 plates.
With x = [v2a v1a v3a v2b v1b v3b], C the node capacitances and G the conductances,

    C·dx/dt = −G·x + B·[ia ib]

The model diagonalises C^−1/2·G·C^−1/2 = Q·diag(μ)·Qᵀ once; in modal coordinates
z = Qᵀ·C^1/2·x each mode advances exactly over τ,

    z(τ) = e^(−μτ)·z0 + (1 − e^(−μτ))/μ · b

and the integral of vt over the interval (for the phase) is exact too. The mode with μ = 0 is
the total charge. force = 1 holds every node at vmid; short = 1 ties vta and vtb together.

**Comparator and lock detector.** On ref falling the comparator decides
q = (vta − vtb + offset > 0) and the logic gets UP and DN as they are. The offset is
cmp_raw + (cmp_trim − 16)·cmp_trim_step (a higher code pushes q towards 1, as the logic's
comparator trim assumes); cmp_raw is one draw of cmp_sigma (seed) in the ordinary runs and
3·cmp_sigma in the calibration runs, which also hold the offset after the trim at
cmp_resid_mean ± cmp_resid_3sigma (second review, case 1).

**Logic.** rtl/pll_logic.sv with every module of rtl/ is Verilated into the run folder and
called through a small C shim (ctypes) at every edge of clk_ref_i and clk_fdiv_i (fdiv_raw
rises at its edge and falls at the retimed edge), with reg_we_i, reg_addr_i and reg_wdata_i
for the register writes, and cmp_q_i, up_i, dn_i as above. So the band search, sequencer,
MASH, PNC, comparator trim, LMS (both gears, its ΔΣ LSB) and lock detector are the RTL's.
After reset the model writes the channel (nint, frac0–2) and commits it once the sequencer
reaches the band search: the commit restarts the search on the new channel.

**Output phase.** Each reference cycle n the model records the phase at n·Tref. The output
phase error is

    x[n] = (θ(n·Tref) − n·N) / (N·fref)

in seconds of output time, N the programmed channel with the dither's half LSB. It is also
recorded at each ref falling edge, so the spur and jitter readings see 300 MHz samples and a
line at 75 MHz (channel 24.5) whatever its phase.

## The linear part

The loop gain in seconds of output time, with the reference sampling delay of half a period:

    L(s) = Icp · Z(s) · Kvco / (N·s) · e^(−s·Tref/2)
    Z(s) = 1 / (s·c2 + 1/(r + 1/(s·c1)) + 1/(r3 + 1/(s·c3t))) · 1/(1 + s·r3·c3t),  c3t = c3 + 2·ct

Z is the common-mode filter (both halves together); the tune-line capacitance loads the third
pole and the pump node both (design review, DR10). Kvco is kvco_vt at the tune voltage that
the band search and lock leave, on the band in use, and Icp the reset pump-current code's.
Bandwidth is the highest frequency where |L/(1 + L)| = 1/√2, phase margin 180° + arg L at
|L| = 1.

Device noise goes through H = L/(1 + L) when it enters at the PFD and through 1/(1 + L) when
it enters at the oscillator, and is integrated over 10 kHz–75 MHz:

| line | source | its spectrum (one-sided, s²/Hz of input time unless said) |
|---|---|---|
| ref | reference floor ref_floor (assumed −155 dBc/Hz) | 2·10^(L/10)/(2π·fref)² through H |
| div | divider, retimer, PFD, the pump's gates | 2·div_jitter²/fref through H |
| cp | the pump's own devices while UP (mean UP time + t_reset) and DN (t_reset) are on | Σm S(f + m·fref)·Ton²·sinc²((f + m·fref)·Ton) / Icp² for UP and DN, through H |
| dac | the DAC's own devices at code 32 over tw | the same with noise_dac and tw |
| bias | the bias block through UP, DN and the DAC together | Σm noise_bias(f + m·fref) / Icp², through H |
| lf | 4kT·r and 4kT·r3 to the tune node | through Kvco/(N·fref·s) and 1/(1 + L) |
| vco | L(f) = vco_l1m − 20 log(f/1 MHz), 1/f³ below vco_fc | 2·L/(2π·f_vco)² through 1/(1 + L) |
| requant | (Φ − (c − 32)/12)·Tvco per cycle | Welch spectrum of the run's sequence, through H |
| mismatch | DAC charge (bits and bow) off its best straight line (least squares through code 32 over the codes the run used), both at each cycle's pump node, over Icp | the same |
| mash | (1 − g)·Φ·Tvco, g the calibrated DAC gain (the line's slope at each cycle's node and trim, its mean) | the same |
| dipole | moment of UP, DN and DAC charge about ref rising, Kvco·M/(Ctot·N·fref) | the same, through 1/(1 + L) |
| trim | the offset lock point's move, (Q(32, trim, vpump) − mean)/Icp | the same, through H |

Φ is the count of each retimed edge against n·N, from the calibrated run on the jitter
channel, with its settled mean removed. The run's own output phase x[n] carries every
deterministic source together (jitter_fs_event); jitter_fs is the root sum of the device lines
and the larger of jitter_fs_event and the root sum of the sequence lines.

A source that is on for Ton of each cycle adds the charge of its current over that window,
once a reference cycle. The window passes the current's noise up to about 1/Ton (≈ 1 GHz), and
the once-a-cycle sample folds every band f + m·fref onto f. So noise slower than the cycle
counts as S·Ton² (the source's duty squared), white noise as S·Ton/fref. Without noise_f …
noise_bias (the plan's file) the cp and dac lines take s_icp and s_dac as white.

## Noise sources and where each figure comes from

The model bench (`tclsh benches/model.tcl CORNER`) measures every figure of the jitter's device
lines inside its own run, in its own run folder, and writes with each the deck that made it
(`# ...` above the line in params.txt). The reference floor, −155 dBc/Hz, is the one figure it
assumes (the specification's). The jitter row prints one line a source, `jitter_fs_SOURCE`.

| line | what the bench runs | figures |
|---|---|---|
| cp, dac | noise_cp.sp twice, side by side: pump a with UP on, pump b with DN on and the DAC at code 32 (window open, unity trim), each output held at the lock voltage, references ideal; .noise of each current at 1 kHz … 10 GHz | noise_up, noise_dn, noise_dac |
| bias | the same deck fed from the bias block as in the pll (ibp0 and ib8 to pump a, ib11 to pump b's DN mirror, ib10 to dac_trim), .noise of the net charge: UP current × (2.67 Tvco + t_reset), DN × t_reset, DAC × tw; less the same with ideal references | noise_bias |
| div | pfd.sp's transient writes the PFD's and pump gates' signal nodes, div.sp's the retimer's and its buffer's; edge_pfd.sp and edge_div.sp hold every signal node at its value of the instant one path node crosses, and take that node's noise current at 1 GHz, S, and its DC current, I, the current that slews it. The node adds S·τ/(2·I²), τ its time from its start to the crossing; the paths from ref to the UP switch's gate and from the retimer's output to the DN switch's gate add as independent | div_jitter (edge_ref, edge_div) |
| vco | isf.sp (20 kicks) and noise.sp (the tank held at 16 points of its cycle) | vco_l1m, vco_fc |
| lf | lf.sp | r, c1, c2, r3, c3 |
| ref | none: the specification's floor | ref_floor |

Three figures that the event-driven run uses come from the same bench:

- **Steer change.** The steer bench's decks (benches/steer.tcl through benches/lib/cycles.tcl:
  the pump level with the real filter, Φ = 0 at trim 42, steer A B B B A A A) run in the model's
  folder `steer/`, beside the others; q_steer is the charge missing on the steered half in the
  cycle after a change, the mean of the change to B and back to A.
- **Comparator.** cmp.sp: the preamp's balance input at each trim code 0 … 31 (DC, latch in
  reset, inputs at the lock voltage), least squares, gives cmp_trim_step; the noise of op − on
  from 1 kHz to 10 GHz over the preamp's DC gain gives cmp_noise, the noise the latch samples.
  cmp_resid_mean and cmp_resid_3sigma come from the sequencer's SAR run 4000 times in the
  bench (rtl/cmp_cal.sv: five bits from code 16, each a majority of CMP_VOTES decisions, read
  from rtl/pll_logic.sv) on draws of the untrimmed offset, with the measured balance at each
  code and cmp_noise on every decision: the SAR stops on the last code whose decisions were
  mostly 0, so the offset left sits about half a step below zero, within about a step. cmp_sigma stays the plan's 2 mV: a sigma
  needs the mismatch samples of the comparator's trim bench, which one corner run does not hold.
- **Edges.** The held-node reading above counts the noise over each node's whole slewing
  time; a node with a resistive or diode load, whose conductance limits its noise over that
  time, reads high, so div_jitter is an upper estimate.

A mismatch sample (SIGNOFF_SEED set) runs the same decks with the sample's libraries (the
jitter and frac_spur rows that it judges take every figure above) but the maps at the window's
ends: it keeps its own middle map and measures dac_q_vt_slope instead (codes 8 and 56 within
0.1 V of vmid), since mismatch moves the bits, not the node's dip (design review, DR51). The
model runs with `--sample`: all nine loop channels' records (it needs them all to know which
lands lowest), then jitter_fs and frac_spur_dbc alone.

**Pump current and trim.** icp and trim_unity come from the calibration's own procedure
(benches/lib/cycles.tcl, the same that the pump and loop benches call) at the bench's lock tune
with its measured tune-line capacitance ct: the pump level with the real filter, one VCO period
more of UP at code 32, then the trim for 12 DAC codes = one VCO period of UP in two steps. Where
the second step's gain reading misses what the first predicts by more than 5 %, the bench stops
with both figures: on tt's mismatch draw of seed 1 the second run's operating point left the
PFD's DN latch set, dumped 0.72 pC into half A before the first reference edge and read the gain
0.58 against 0.99, which would have put the map at trim 114 (five cycles to settle still read
0.89: the charge stays about 40 fC a cycle high on both halves). Twin
a with UP alone at Φ = ±2, which the bench read before, runs its node up and read 371.5 /
336.8 / 359.1 µA at tt / slow / fast where the calibration reads about 337 / 349 / 321 (design
review, DR43); bandwidth and phase margin take the calibration's.

## Rows

Every row is a model estimate, and the model says so in its first line.

| row | how the model gets it |
|---|---|
| jitter_fs, jitter_fs_SOURCE | the worse of the jitter channel (n_jitter) and the loop channel that lands lowest in the tune window (the lowest mean tune after calibration; design review, DR44): each from reset, band search, lock, calibration, 3 µs in the slow gear, then 16384 cycles with the LMS running; the sources as above. jitter_fs_SOURCE are the jitter channel's; a `#` line gives the lowest channel's by source |
| frac_spur_dbc | each spur channel (24.02, 24.25, 24.5, 24.98, 25.02, 25.18) and the lowest-landing channel, dither on, the same record: x at ref rising and falling detrended, Blackman–Harris window, a line's power summed over ±4 bins; the largest from 2.9 MHz up over those channels (second review, case 4), the reference's own line at fref (the pump bench's row) left out; a line of phase amplitude φ is (φ/2)² |
| bw_mhz, pm_deg | printed once for each loop channel (24.0, 24.6173, 25.2 and the spur channels), at the band and mean tune voltage that the band search and lock leave on that channel, the reset pump-current code (second review, case 5) |
| cal_residual_pct | jitter channel, DAC gain at the reset trim 1.2× and 0.8× the right one (Icp·Tvco/12 a code), comparator offset 3·cmp_sigma for its trim and cmp_resid_mean ± cmp_resid_3sigma after it: the largest gain error from 50 to 60 µs, read both after the LMS starts and after reset, over the four runs. The gain of a cycle is the DAC's least-squares slope through code 32 over the codes the run used (each as often as it came), of the map at that cycle's pump node, times the trim's gain, over Icp·Tvco/12: with mismatched bits and the bow there is no single gain, and this one leaves the least uncancelled charge. The start error is set against the map's slope over codes 8..56 at the pump node where the LMS starts (its mean over the microsecond before; a first run from reset finds it, and the line prints it) |
| lock_time_us | the worst over the nine loop channels, each from reset: the first cycle after which the output phase error, as the specification defines it (the output phase against the ideal N·fref phase, its settled mean removed), stays within 20 ps to the run's end (see "Lock time" below) |

Lines that begin with `#` say where each figure came from (band, tune voltage, Kvco, trims,
the calibration runs, the worst spur's channel and offset).

## Lock time

The specification's row: from reset, through band search, to a phase error within 20 ps takes
at most 20 µs. The model prints it as `lock_time_us`, the worst of the nine loop channels
(24.0, 24.6173, 25.2 and the six spur channels) at the corner of its parameter file.

**Where the records come from.** Every loop channel runs one record from reset for all its
rows: band search, lock, calibration, 3 µs in the slow gear and 16384 cycles more, which ends
well past 60 µs after the LMS starts (design review, DR49). The lock time reads those records
from reset on, so the nine channels cost no run of their own.

**What you read as the phase error.** The specification's: for each reference cycle n the
output phase error x[n] (see "Output phase" above), the output phase against the ideal N·fref
phase. The trim moves the offset lock point about 7 ps a step while the fast gear runs, and
that move is a real walk of the output, so the row reads x as it is (design review, DR42).

**How the time is read.** The mean of x over the run's last 2 µs is taken off (the settled
phase). The lock time is the reference cycle after the last one where |x| > 20 ps or the tune
is forced (band search), so a channel whose error wanders past 20 ps late in its run has not
locked until after the wander. The settled window must then last at least 3 µs to the run's
end; when it does not, or the run's last cycle is itself outside 20 ps, the channel has not
settled in its run and its run length counts as its lock time. That length is over 100 µs, so
the row fails: it never reads zero and never skips the channel.

**What it prints.** One line a channel, then the row and its channel:

    # lock time, channel 24.0: within 20 ps from T us to the end of its L us run (LMS from F us,
      slow gear from S us; for the record, against the trim's lock point through the closed
      loop Tt us, cycle by cycle Tc us)
    lock_time_us = T_WORST
    # worst lock time: channel N

The two readings in brackets are for comparison only: x plus the trim's offset lock point
Q(32, trim, vpump)/Icp passed through H = L/(1 + L) (DR31's reading, which DR42 replaced: it
cancels the output's walk), and the same added cycle by cycle. Each channel's trace goes to
`lock_N.txt` in the run folder (`t_s phase_error_s`), for a plot of the settling.

**The own check.** `python3 model/run.py tests/cases/model_closed_form.txt --lock-record CASE`
builds a record from the case file (channel, cycles, band and tune voltage, the trim as a code
and the ΔΣ fraction of the next code, the loop's own error as steps and wanders) with the loop
settled at the lock point of the trim's mean, and prints `lock_record_us` and
`lock_record_settled`. `tclsh tests/model_loop.tcl` runs two cases:
tests/cases/model_lock_record.txt, whose trim toggles 42/43 every cycle over an error of 40 ps
to 3 µs and 17 ps to 6 µs, must read 3.000 µs (the toggle added cycle by cycle reads 6.000 µs,
and the check then fails); tests/cases/model_lock_wander.txt wanders by 25 ps at 1 MHz to its
end and must read its length, 11.993 µs, not settled.

## The logic bench

`tclsh benches/logic.tcl [RUN_FOLDER]` first checks the ports by which the logic drives the
circuits in the cells' netlist ($SIGNOFF_NETLIST; build/netlist/ when you run it by hand): the
DAC trim's t ports against trim_o, the comparator's o ports against cmp_trim_o, the PFD's up
and dn, the pump's sa and sb, a DAC bit's d against the 6-bit code_o. Then it runs the RTL
bench (`tclsh rtl/tb/run.tcl`) and the logic's loops closed around this model
(`python3 model/logic_cases.py model/params_plan.txt`):

| case | passes when |
|---|---|
| lock_from_reset_24.6173 | the output phase is within 20 ps by 20 µs and lock_o rises |
| calibrated_24.6173 | the sequencer reaches the slow gear with no failure |
| channel_change_* (24.0 → 25.2 → 24.0) | after calibration on 24.0, each commit sends the sequencer back to the band search with the tune forced; the fast gear runs again and calibrated is never claimed from the commit to the slow gear; the gain error against the new channel's cancelling gain is within 3 % 50–60 µs after the commit (DR29); the loop locks on a new band with no fault, phase within 20 ps over the last 1 µs, tune inside 0.30 V … vdd − 0.35 V |
| gain_start_plus20, gain_start_minus20 | gain error ≤ 3 % 50–60 µs after the LMS starts, no failure, calibrated |
| gain_beyond_trim_* | a DAC at 0.4× of the right gain (it needs 2.5×, the trim reaches 2.0×): the status fail bit rises, calibrated never does, and lock_o stays low after the failure |

It prints every FAIL line and `failures = N` (the row logic_bench reads logic.failures), and
exits 1 when a part could not run.

## What the benches call

- `model` bench: `python3 model/run.py PARAMS_FILE --out $SIGNOFF_DIR/model`, with PARAMS_FILE
  written from its own ngspice measurements at the corner (every name of the list above).
  It must exit non-zero when the model does; the model exits non-zero on a missing parameter,
  a failed build of the logic, or a channel that never calibrates.
- `loop` bench (model_match): `python3 model/run.py PARAMS_FILE --step FILE --preset BAND,TRIM
  --channel N --out DIR` with PARAMS_FILE from the model bench's linear part, which the loop
  bench starts as its child at its corner (below); FILE holds `time_s output_phase_s` pairs (the
  output's delay after a 100 ps reference step at time 0, two a reference cycle).

## The model bench's linear part

`MODEL_PART=linear tclsh benches/model.tcl CORNER` runs the model bench's own decks for what the
event-driven step takes, and stops at its parameter file (design review, DR46, DR50):

| figure | the runs (the same decks as the whole bench) |
|---|---|
| f_vt_band, f_vt, kvco_vt, band_f, ct | the oscillator: bands at vmid, the band's tune curve, the tune line's capacitance at the lock tune |
| icp, trim_unity | the calibration at the lock tune with that capacitance (benches/lib/cycles.tcl, the procedure of the pump and loop benches) |
| tw, trim_step, dac_q_bits | pump b's code 32 at the unity trim and at the trim + 16 (benches/model/pump.sp) |
| idn | pump a's DN pulse of the reset |
| t_reset | the PFD's reset |
| r, c1, c2, r3, c3, rl | the filter |
| t_fdiv_delay | the divider, clocked at the channel |
| trim_tau | the trim step's lag |

Its file says in its first line that it is the linear part, and carries `linear_part = 1`. The
DAC there is six ideal binary bits of the measured step (code 32's charge over 32), with no bow
and no change with the pump node. It runs no noise, ISF, edge, comparator, steer or code-map
deck and no model run, so `model/run.py` takes it for `--step` in preset alone and refuses every
row on it. The loop bench's part 3 starts it beside its own runs. At tt by hand (branch h3,
a849582, on a machine that other runs shared) it took 4.6 minutes and 6.9 processor-minutes,
against 12.5 minutes and 28.7 processor-minutes for the whole bench; the calibration's two runs
are most of both (3.2 minutes of its wall time).

## What the model leaves out

- The pump node's dip inside the pulse: the DAC's charge follows the pump node's voltage at ref
  rising, between three maps (vmid and, at the corners, 0.40 and 0.75 V), linear between them
  and beyond the ends; the dip's compression enters through the bow as measured with each
  code's own UP pulse (Φ = (c − 32)/12), so a cycle whose UP differs from that (the
  requantizer's error) gets no change of it. A mismatch sample has the middle map alone,
  scaled with the node.
- The up/down mismatch's and the pump's charge against Φ beyond its time (only q_steer, the
  steered-pulse loss, is carried).
- Comparator kickback and the reference spur (the pump bench's row).
- Device noise in the event-driven run: it goes through the linear part only.
- The correlation of the pump's own mirror noise between UP and DN (one diode sets the other's
  cascode gate), and the bias block's noise folded from above the bands that noise_bias holds
  with each window's sinc: both small beside the lines they belong to.
- The DAC window's width noise (dacwin's delay) and the reset edge's noise (UP and DN end
  together, so it cancels but for Icp − Idn).

## Notes from the model's sources

What each file's opening comment said before the file was cut to its title; read it beside the file.

### model/cosim.py

```
Verilator turns the logic into a C++ model; a small C shim (written here into the run
folder) exposes its ports, and Python calls it through ctypes at every clock edge that the
event-driven loop produces. The top is rtl/pll_logic.sv with every other module of rtl/
(the whole logic, as synthesised).
```

### model/events.py

```
One event at a time in continuous time: reference edges, the DAC window's end, the PFD's
reset, and the divider's edges where the oscillator's phase reaches the next count. Between
events every current is constant, so the split filter's state advances exactly through its
modes (the matrix exponential, diagonalised once), and the phase integrates the oscillator's
frequency over the tune voltage of that interval. The logic is co-simulated: every clock
edge goes to it, and its outputs (band, modulus, code, steer, trim, force, short, pd) drive
the next events.
```

### model/logic_cases.py

```
  python3 model/logic_cases.py PARAMS_FILE [--out DIR]

The logic (rtl/pll_logic.sv, Verilator) in the model's event-driven loop: lock from reset,
a channel change after lock through the commit write, a +20 % and a -20 % DAC gain start,
and a DAC gain beyond the trim's reach that the logic must report as a failure without
ever claiming calibration or lock. Prints PASS/FAIL lines and `cases_failed = N`; exits 1
when a case could not run.
```

### model/loop.py

```
The loop in the phase domain, in seconds of output time: x is the divider edge's (and the
output's) time error. The pump turns an input time error into Icp·x of charge a cycle, the
filter turns current into tune voltage, the oscillator integrates Kvco·vt into phase.
```

### model/params.py

```
`name = value` lines, SI units, `#` comments; a list is space-separated values.
The names are the list in the model's user guide (section "Parameters").
```

### model/rows.py

```
Output phase error, fractional spurs, jitter sequences, calibration residual and lock time
from the records that events.Loop keeps a reference cycle.
```

### model/run.py

```
  python3 model/run.py PARAMS_FILE [--out DIR] [--sample]
  python3 model/run.py PARAMS_FILE --step FILE [--step-ps 100] [--preset BAND,TRIM] [--channel N] [--out DIR]
  python3 model/run.py PARAMS_FILE --loop-only [--channel N]
  python3 model/run.py PARAMS_FILE --map-check
  python3 model/run.py PARAMS_FILE --step-linear FILE --vt V [--channel N]
  python3 model/run.py PARAMS_FILE --lock-record CASE

Reads the block figures, co-simulates the logic (rtl/pll_logic.sv through Verilator) in the
event-driven loop, and prints the rows as "name = number" lines, each a model estimate.
The user guide is the model's document (doc/model.md).
```
