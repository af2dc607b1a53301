# The logic

This guide tells you how the synthesizer's logic is built and how you drive it: its ports,
its registers, the start-up sequence with its timers, the preset mode for the loop bench,
the crossings between its two clock domains with their margins, and the checks of its bench.
The sources are `rtl/*.sv` (synthesisable SystemVerilog, one module a file, for
sg13g2_stdcell); the bench is `rtl/tb/`, the ngspice co-simulation wrapper `rtl/cosim/`.

## Modules

| module | domain | what it does |
|---|---|---|
| `pll_logic` | both | the top: the modules below and the output muxes |
| `regs` | reference | register file, shadow channel and the commit write |
| `seq` | reference | start-up sequencer, preset mode |
| `band_search` | reference | four-step successive approximation and the nearest of two |
| `band_count` | fdiv | counts fdiv clocks in the search's window, synchronised stop |
| `chan_sync` | both | the channel word into the fdiv domain (four-phase handshake) |
| `mash111` | fdiv | 20-bit MASH 1-1-1, pipelined, LFSR LSB dither |
| `pnc` | both | Φ from e3, requantizer, code, steer, P, the crossing to the reference |
| `cmp_cal` | reference | comparator offset trim (successive approximation, majority votes) |
| `lms` | reference | sign-LMS DAC gain trim, two gears, ΔΣ LSB |
| `lock_det` | reference (both edges) | DN sampled on ref rising, UP on ref falling, the pump level's late sample on checked cycles; 1536 clean cycles in a row |
| `sync2` | any | two-register synchronizer; also the reset synchronizers |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| `clk_ref_i` | in | 1 | 150 MHz reference |
| `clk_fdiv_i` | in | 1 | fdiv_raw, the divider's stage-4 output |
| `rst_ni` | in | 1 | asynchronous reset, active low; each domain releases it through its own synchronizer (two clocks of that domain) |
| `reg_we_i`, `reg_addr_i`, `reg_wdata_i` | in | 1, 4, 8 | register write, taken on ref rising |
| `reg_rdata_o` | out | 8 | the addressed register, combinational |
| `cmp_q_i` | in | 1 | comparator, 1 when vta > vtb; it decides on ref falling and its latch holds the decision, which the logic takes on the next ref rising through a synchronizer |
| `up_i`, `dn_i` | in | 1 | PFD outputs for the lock detector, each through a synchronizer: DN sampled on ref rising (just before the reference edge), UP on ref falling. The analog top (pll) brings out no UP or DN, so with the top as delivered both are tied low and `lock_o` rests on the late sample alone |
| `late_i` | in | 1 | the pump level's late sample (pump port `late`): 1 when UP was still high and DN low at the DAC window's end, so no divider edge had come by then; it changes at the window's end and holds a cycle; taken through a synchronizer on ref rising |
| `pd_o` | out | 1 | bias power-down (high only in the first state after reset) |
| `force_o` | out | 1 | tune lines to vmid (reset, bias, band search) |
| `short_o` | out | 1 | vta–vtb shorted (comparator offset trim) |
| `band_o` | out | 4 | oscillator band, B = 0 the highest |
| `trim_o` | out | 7 | DAC gain trim, 0.5–2.0× in 128 steps; changes on ref falling |
| `cmp_trim_o` | out | 5 | comparator offset code, 16 = none |
| `icp_o` | out | 3 | pump current code: the icp register, reset code 4, never changed by the logic; a write restarts the LMS's fast gear |
| `p_o` | out | 4 | modulus − 16 to the four 2/3 cells, from a register on fdiv_raw rising |
| `code_o` | out | 6 | DAC code 32 + 12Φ (8 … 56), changes on ref falling |
| `steer_o` | out | 1 | 1: pump and DAC to half A; changes on ref falling |
| `lock_o` | out | 1 | lock detector, claimed only with the loop closed and no fault |

Parameters of `pll_logic`: `P_LATENCY` (0, the transistor divider: a P presented after
fdiv_raw edge k sets the period from edge k to edge k+1), `ICP_RESET` (4), `TRIM_RESET` (52,
the trim register's reset value and the LMS's start after a reset), `CMP_VOTES` (15,
odd) and `CMP_POLARITY` (1: a higher comparator code pushes q toward 1). The comparator's trim
bench (benches/blocks/cmp_trim.sp, 8 mismatch samples at each corner) confirms that polarity (a
code up adds ≈ 0.47 mV to inp − inn at tt) and shows that a code change needs three reference
cycles to settle before the comparator's decision holds; the four settle cycles of the search
cover them.

## Register map

Eight-bit registers on a four-bit address. You write on ref rising with `reg_we_i` high;
`reg_rdata_o` shows the addressed register at once, and a read has no side effect.

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0x0 | ctrl | rw | 0x04 | [0] preset, [1] lms_run (in preset: the LMS runs in the slow gear), [2] dither, [3] pnc_off (code 32, steer 1 always), [4] lms_freeze |
| 0x1 | nint | rw | 0x18 | [4:0] integer part of N, 24 or 25 (shadow) |
| 0x2 | frac0 | rw | 0x00 | frac[7:0] (shadow) |
| 0x3 | frac1 | rw | 0x00 | frac[15:8] (shadow) |
| 0x4 | frac2 | rw | 0x00 | [3:0] frac[19:16] (shadow) |
| 0x5 | commit | w | – | any write: nint and frac move from the shadows together, and the sequencer restarts at the band search; reads 0 |
| 0x6 | status | r | – | [0] lock, [1] band search done, [2] fail (any bit of fault), [3] calibrated, [7:4] sequencer state |
| 0x7 | band | rw | 0x08 | [3:0] the preset band; reads the band in use |
| 0x8 | trim | rw | 0x34 | [6:0] the preset trim and the LMS's starting trim (52: the middle of the unity trims' spread over the corners, 41–62 in the model); reads the trim in use |
| 0x9 | icp | rw | 0x04 | [2:0] pump current code; a write in the fast or slow gear restarts the fast gear |
| 0xa | cmp | rw | 0x10 | [4:0] the preset comparator code; reads the code in use |
| 0xb | fault | r | 0x00 | [0] no fdiv clock (the channel word's handshake or a count window timed out), [1] comparator trim at an end, [2] LMS trim at an end, [3] the fast gear timed out |
| 0xc–0xf | – | r | 0x00 | – |

N = nint + frac/2^20. To change channel, you write nint, frac0, frac1 and frac2 in any
order (nothing moves yet), then commit: the new N reaches the band search and the MASH as
one word, and the sequence runs again from the band search (a move of up to 180 MHz is
beyond one band's reach; second review, case 3).

The icp register has one reset code, 4, and the logic never writes it: every row of the
specification runs with it at every corner (second review, case 5). The bench checks that
`icp_o` holds it on every reference edge of every scenario but one, which writes it.

You may write icp at any time, and the pump follows at once. One code moves Icp by 4.1–4.5 %,
and the DAC gain that cancels moves with it, about four trim steps, where the slow gear takes
one step in 109 µs. So a write once the fast gear has begun (state Fast or Slow) restarts the
fast gear as a commit does, with no band search: the accumulator is kept, the turns, the ΔΣ,
an LMS fail and the fast gear's time-out are cleared, and status[3] (calibrated) falls until
the slow gear takes over again (design review, DR45). The loop stays closed and PNC on, so
lock_o holds while the lock point follows the gain. A write before the fast gear changes
only the pump; the fast gear starts as usual.

fail (status[2]) is the OR of the fault register's four bits; read 0xb to see which:

| fault bit | set when | then |
|---|---|---|
| 0, no fdiv clock | the channel word's handshake has not finished 64 cycles (0.43 µs) into the band search, or a count window's echo has not come and gone 32 cycles after the window | the search gives up at once and the sequencer stops in state Stopped (tune at vmid) |
| 1, comparator | the comparator trim ends at code 0 or 31 | the sequence goes on with the LMS held |
| 2, LMS | a step of the LMS runs the trim into 0 (stepping down) or 127 (stepping up) | the LMS stops |
| 3, fast gear time-out | the fast gear has not converged (its coarse start's turn, then three turns of the present gear) in 8192 cycles (55 µs) | the slow gear's state, never calibrated |

While any bit is set, `lock_o`, status[0] and status[3] stay low and the LMS stops. Every
commit clears all four at once (design review, DR29), and the sequence runs again from the
band search, so a fault that is still there comes back when its step runs again; a reset or
entering preset clears them too. An icp write in the fast or slow gear clears bits 2 and 3,
the LMS's own.

## The start-up sequence

`seq` runs it on the reference clock (6.67 ns a cycle). status[7:4] gives the state.

| state | code | pd | force | short | divider | PNC | LMS | leaves after |
|---|---|---|---|---|---|---|---|---|
| Reset | 0 | 1 | 1 | 0 | nint | off | – | one cycle |
| Bias | 1 | 0 | 1 | 0 | nint | off | loaded from the trim register on its last cycle | 150 cycles (1 µs) |
| Band | 2 | 0 | 1 | 0 | nint | off | held | the search is done (7.4 µs, 9.3 µs with the fifth window); to Stopped if the fdiv clock is dead |
| Settle | 3 | 0 | 0 | 0 | N | off | held | 300 cycles (2 µs) of closed loop |
| CmpTrim | 4 | 0 | 0 | 1 | N | on | held | 95 cycles (0.63 µs) |
| Fast | 5 | 0 | 0 | 0 | N | on | fast gear, restarted with its accumulator kept | the fast gear has converged; after 8192 cycles (55 µs) with fault bit 3 |
| Slow | 6 | 0 | 0 | 0 | N | on | slow gear | stays, status calibrated unless a fault is set; an icp write: back to Fast |
| Preset | 7 | 0 | 0 | 0 | N | on | frozen, or slow gear with lms_run | ctrl.preset cleared (back to Reset) |
| Stopped | 8 | 0 | 1 | 0 | nint | off | held | a commit (back to Band), preset or reset |

PNC comes on at the end of the settle timer and never waits for the lock detector (design
review, DR2): its crossing holds its margins only in lock, and until then `code_o` is 32 and
`steer_o` 1. A commit restarts at Band from any state after Bias, Stopped included, and
clears the faults. The LMS keeps its accumulator, so it goes on from the trim it had, but its
turns are cleared on the commit and again as the fast gear begins: it runs the fast gear
anew from its coarse start until it has converged, and status[3] stays low until the slow
gear (design review, DR29). That matters because the DAC gain that cancels moves with Tvco,
4.8 % between 24.0 and 25.2, about 5 trim steps: the fast gear moves them in 6–18 µs
(`tclsh rtl/tb/run.tcl`, tb_logic sequence), where the slow gear's step every 16384 cycles
would take ≈ 440 µs. An icp write after the fast gear has begun restarts it in the same way,
without the band search (see the register map). You have the whole of Bias (1 µs) to write
the starting trim after a reset.

Times at the bench's channels (`tclsh rtl/tb/run.tcl`, tb_logic, on c70defe of branch h2): band
search 7.43–7.49 µs (9.33 µs with the fifth window); reset to PNC on ≈ 10.5 µs; the fast gear
25.1 µs from a DAC gain of 0.8 at the reset trim (24.0), 14.9 µs from 1.2 (24.6173) and 4.0 µs
from 1.1 (24.0), 18.2 µs after the commit 24.0 → 25.2 and 6.2 µs after the one back to 24.0,
11.8 µs after the icp write 4 → 5 and 9.5 µs after 5 → 3; lock_o 1538 cycles (10.25 µs) after
the last miss. The bench's comparator sees 0.3 mV rms of noise, far less than the loop's
4–4.5 mV, so its present step turns more slowly than in the model (the LMS, below).
On a dead fdiv clock the sequencer stops 65 cycles into the band search (handshake) or
≈ 190 cycles after the clock dies in a count window.

### Band search

With the tune lines at vmid and the divider on the integer modulus nint, a window of 256
reference cycles counts fdiv clocks: count = 256·f_vco/(nint·f_ref), against the target
256·N/nint. The comparison count > 256·N/nint is count·nint·2^12 > {nint, frac}, one product
and no division. The search keeps a trial band's bit when that band runs above the target:

1. the trials are 8, then the kept bits plus 4, 2 and 1 (B = 0 the highest band); the search
   ends on band R, above the target, with R + 1 at or below it;
2. R is the last kept trial and R + 1 the last rejected one, so both were measured; the
   logic keeps each one's distance from the target. Only when no trial was kept (R = 0) does
   a fifth window measure band 0;
3. the nearer of R and R + 1 (design review, DR6) is the answer.

The plan's fifth, nearest-of-two decision thus costs a window only at band 0; the search
takes four windows (7.4 µs) everywhere else.

Each window is 16 cycles for the band switch, 256 counting and the wait for the counter's
synchronised stop (2–4 cycles): ≈ 1.84 µs. One count is 1/256 of the frequency (14 MHz at
3.6 GHz).

### Comparator offset trim

With vta and vtb shorted, a successive approximation over the five bits, most significant
first, from code 16: each trial code is applied, 4 cycles pass (the comparator's decision then
reaches the logic through its synchronizer), and the majority of 15 decisions says which side
of zero the trimmed offset lies. `CMP_POLARITY` = 1 means a higher code pushes q toward 1; if
the comparator's trim runs the other way, set it to 0. A result of 0 or 31 sets fault bit 1
(and so fail).

### LMS

The differential charge a cycle is s[n]·(CP − DAC charge), with mean
(1 − g)·Icp·Tvco·Cov(s, Φ) > 0 when the DAC gain g < 1. So q = 1 (vta > vtb) means the DAC
is too weak and the trim goes up (architecture, section 4). One 17-bit accumulator,
acc = trim·2^10 + fraction:

- fast gear, coarse start: acc += ±64 a cycle, trim = acc ≫ 10 (16 cycles a trim step),
  until its first turn;
- fast gear, present step: acc += ±16 a cycle (a 13-bit acc ≫ 6: 64 cycles a trim step);
- slow gear: acc += ±1 every 16th cycle (one trim step in 16384 cycles, 109 µs), trim =
  (acc ≫ 10) + the carry of a first-order ΔΣ on the ten dropped bits, updated every cycle, so
  the trim's mean is acc/2^10 and the lock point moves by fractions of a picosecond (design
  review, DR4).

The trim leaves on ref falling, away from the DAC window. The fast gear runs in three parts
(architecture, section 4; design review, DR42, DR49):

1. The coarse start. The DM voltage starts from zero, since the comparator's trim shorted vta
   and vtb, so the first decisions are noise: the coarse start takes its direction only once
   acc is one trim step from where it began. It ends at its first turn, acc two steps (2048)
   back from its furthest point. A coarse step overshoots by its rate times the lags (the DM
   path's 0.2 µs, the DAC bias's trim lag of 0.05–0.08 µs, about 3 cycles of synchronisers:
   2.5–2.8 steps at four times the present rate), and the DM noise's runs move it about two
   steps, so a shorter retreat would take noise for its end.
2. The present step's first leg. It goes on the way acc is going. Its first turn, acc half a
   step (512) back from its furthest point, still carries the coarse overshoot, so it is not
   counted.
3. Four counted turns of the present step (`REVERSALS`). At the fourth, acc moves to the mean
   of the four turning points, two high and two low, and the slow gear starts there. The slow
   gear moves acc at most 0.18 of a step in 20 µs, so the calibration's residual 50–60 µs
   after the LMS starts is where this mean lands: with two turns the DM voltage's slow noise
   left the mean up to a step off, and the calibration read 2.96 / 3.01 / 1.02 % at tt / slow /
   fast (limit 3); with four, 1.72 / 2.93 / 0.99 %, the lock time 14.52 / 13.11 / 11.99 µs
   (`python3 model/run.py params.txt` on the parameter files of `tclsh benches/model.tcl
   CORNER` by hand on 65f87b5, the logic of 65f87b5 with REVERSALS 2 and 4).

A turn counts from half a step back, so a noisy decision at a step's edge is not a turn.
ctrl.lms_freeze holds the trim where it is; a load (preset, or the end of bias) puts acc at
the start trim with no fraction. A restart (every commit, every icp write from the fast gear
on, and the fast gear's start) clears the turns, the slow gear's ΔΣ and a fail, keeps acc, and
begins again with the coarse start. A fail is a step that runs the trim into an end (up into
127, down into 0); a step away from an end is none, so a trim left at an end by an earlier
channel may come back from it after a commit.

Why the fast gear is built this way. The trim moves the offset lock point by about 7 ps a
step (6–9 ps over the corners), and the lock-time row reads the output phase against its
settled mean, so the lock time ends only when the trim is near the value where the slow gear
settles. In the model that value is 39–46 at slow, 52–55 at tt and 63–70 at fast over the
nine loop channels (unity trims 41 / 53 / 62 at the reset icp code). From the old reset trim 42, one
step every 0.43 µs took the fast corner past 20 µs. The reset trim is now 52, the middle of the
unity trims' spread, and the coarse start covers the 13–18 steps left at four times the rate.
The present step's trim then wanders with the DM's slow noise: its 1 µs means stray up to two
steps (≈ 19 ps at slow) from where the slow gear settles. Counting four of its turns, the
first among them, it ran up to 16 µs after the coarse start, and one loop channel at slow (25.18) read 19.1 µs; with two,
after the uncounted first, the slow gear takes over 14.6–26.3 µs after reset over the nine
channels and three corners (15.7–32.9 µs on c017523). The turning points' mean
starts the slow gear between the last high and low turns rather than half a step after the
last one; over 36 calibration runs a corner (the nine loop channels, ±20 % starts, comparator
offset at ±3σ), the mean gain error 50–60 µs after the LMS start is 0.94 / 0.94 / 1.22 % rms
at tt / slow / fast against 1.02 / 1.06 / 1.18 % with the old gear.

Model figures on the model bench's parameter files of c017523 at each corner
(`MODEL_WORKERS=2 python3 model/run.py PARAMS`, c017523 against c70defe of branch h2):

| figure | tt, c017523 | tt, h2 | slow, c017523 | slow, h2 | fast, c017523 | fast, h2 |
|---|---|---|---|---|---|---|
| lock_time_us (worst of nine loop channels, as defined) | 16.91 | 13.77 | 14.15 | 13.10 | 24.21 | 14.11 |
| cal_residual_pct, ±20 % at the logic's start trim | 2.68 | 1.84 | 1.78 | 2.22 | 2.69 | 1.92 |
| jitter_fs | 664.2 | 664.1 | 866.4 | 871.5 | 684.1 | 680.0 |
| frac_spur_dbc | −55.18 | −57.05 | −57.40 | −57.37 | −55.88 | −54.59 |

The calibration row's start error is set at the logic's start trim: model/run.py's `cal_run`
sets its ±20 % at trim 42, the old reset value, so as it stands it starts the runs at +34 % or
−11 % from the new start trim 52; the h2 column above reads the row with that one figure set to
52. As run.py stands it prints 2.73 / 2.06 / 1.34 %.

Why the slow gear is built this way, from the model on the plan's figures
(`python3 model/run.py model/params_plan.txt`, jitter channel):

- The comparator sees the DM voltage with the loop's quantization charge on it, about 4 mV
  rms against 1.65 mV a trim step, so each decision is a noisy sign. At a step every cycle the
  accumulator's walk moved the trim's mean by 0.19 step rms, most of it at 10–300 kHz inside
  the loop bandwidth: jitter_fs_trim 451 fs of the 100 fs budget (architecture, section 6).
  A step every 16th cycle cuts the walk about fourfold (jitter_fs_trim 56 fs).
- The trim scales the whole DAC charge, so a toggling LSB also multiplies the code's charge
  (c − 32) and folds Φ's noise near fref/2 into the band. This product is in the model's
  event-driven jitter (jitter_fs_event), not in its trim line. A first-order ΔΣ toggles
  least, f·(1 − f) of a step squared; a second order (MASH 1-1 with a dither LSB) toggles
  0.7 step rms at any f and raised jitter_fs_event from 561 to 694 fs, so the slow gear keeps
  the first order and no dither.
- Counting turns from half a step back keeps the fast gear from stopping early, on a noisy
  decision two or three steps short of the right trim: the slow gear, now 16 times slower,
  could not make that up by the calibration row's 50–60 µs.

| plan's figures (model) | a step every cycle | a step every 16th cycle |
|---|---|---|
| jitter_fs | 655 | 480 |
| jitter_fs_trim | 451 | 56 |
| jitter_fs_event | 561 | 341 |
| frac_spur_dbc | −56.1 | −60.2 |
| cal_residual_pct | 1.44 | 1.44 |
| lock_time_us | 9.66 | 9.66 |

### Lock detector

A single sample of UP and DN is blind wherever it sits (design review, DR30 and DR37): at
ref falling it saw only pulses that outlast 2.86 ns (UP) or divider edges 3.33 ns early (DN),
so a loop 0.1 % off, slipping 6.7 ps a cycle, spent ≈ 925 cycles in a row unseen. The
detector now takes each output where lock leaves it low with the most margin:

- DN on ref rising, just before the reference edge. In offset lock every pulse is UP first,
  and the divider edge comes 0.04–1.45 ns after ref rising (lock point 2.67 Tvco, ±20 % gain,
  Φ ±2), so DN is low there; DN high means a divider edge came before the reference: the
  loop leads.
- UP on ref falling, 3.33 ns after ref rising. The widest pulse in lock ends by 2.11 ns (slow,
  reset 0.64 ns, +20 % gain, Φ = 2), so UP is low there; UP high means a pulse wider than
  any in lock: the loop lags.

Both are blind only while the divider edge sits between ref rising and 3.33 ns less the
PFD's reset (2.69 ns at slow, 2.86 ns at tt), where a lagging loop's pulse ends before ref
falls and a leading one has no edge before ref yet. A slip of s a cycle crosses that zone in
2.9 ns / s cycles, so lock takes 1536 clean cycles in a row, and one miss clears it: any slip
of 1.9 ps a cycle or more (2.2 ps with no reset at all) never reads as locked. `lock_o` rises 1538 cycles (10.25 µs) after
the last miss (two cycles for the synchronizer).

That slip bound holds only with UP and DN connected. The analog top brings out no UP or DN
port, so with the top as delivered `up_i` and `dn_i` are tied low (as the co-simulation wrapper
ties them), and `lock_o` then rests on the late sample below alone.

The plan put the UP sample ≈ 2.5 ns after ref rising for a 2 ns zone and 1024 cycles; the
logic has no clock edge there (the reference's two edges are at 0 and 3.33 ns, and a delay
line would move with the corners by more than the margin), so it samples at ref falling and
lengthens the count to keep the plan's aim, no slip of 2 ps a cycle read as locked.

Both samples miss a loop held still with its divider edge late but inside the zone: 0.5 ns
late, its widest pulse (≈ 2.2 ns at tt) ends before ref falls, as a loop in lock at +20 % gain
and slow does (2.11 ns). A third sample, the pump level's `late`, tells them apart by the
cycle's Φ:

- The pump level holds a kit flip-flop (sg13g2_dfrbpq_1) clocked at the DAC window's end (win
  through a kit inverter) on UP and not DN (a kit and2 on up and dnb): `late` = 1 means the PFD
  still waited for the divider edge when the window closed. The window's end is a fixed time
  after ref rising (the late bench below), while the locked divider edge comes (L + Φ)·Tvco
  after it.
- `late_i` enters through `sync2` on ref rising. A miss is `late` on a cycle with steer 0
  (Φ < 0); the steer of the window's cycle travels three registers beside the sample. In lock
  such an edge comes by L·Tvco, before the window's end at every corner; a loop 0.5 ns late
  brings it after the window's end for Φ above a corner's bound, on 10–40 % of cycles. With
  the PNC's outputs off steer is 1, so nothing is judged before PNC starts.

The late bench places the threshold: `tclsh benches/lib/run_deck.tcl benches/blocks/late.sp
CORNER` walks the divider edge 10 ps a cycle later against the reference through the pump
bench's inverter chains and prints `late_th_ns`, the divider offset (as the pump bench's
`t_lock_ns`) from which `late` reads 1. The margins below take the latest lock point (the
calibration's, loop bench) for lock and the earliest (the settling run's) for the late loop,
at N = 24.6173 (Tvco 0.2708 ns):

| | tt | slow | fast |
|---|---|---|---|
| late threshold `late_th_ns` (late bench, by hand on try-lockdet) | 0.995 | 1.085 | 0.905 |
| window's end after the pump's ref rising; its width Tw (ns, late bench) | 1.368; 1.110 | 1.596; 1.237 | 1.169; 0.982 |
| lock point L, earliest and latest (VCO periods: settling run, calibration; loop bench on 8323671) | 2.458, 2.817 | 2.373, 2.780 | 2.420, 2.816 |
| in lock, gain 1.0: latest judged edge L·Tvco, margin to the threshold (ps) | 763, +232 | 753, +332 | 763, +142 |
| in lock, gain 1.2: 1.2·L·Tvco, margin (ps) | 915, +80 | 903, +182 | 915, −10 |
| loop 0.5 ns late, gain 1.0: judged cycles read late for Φ above | −0.63 | −0.21 | −0.92 |
| its margin on a Φ → 0 cycle (ps) | +171 | +57 | +250 |
| share of cycles that are misses at N = 24.6173 (model of pnc.sv) | 29 % | 10 % | 40 % |

So at tt and slow the gain may start anywhere from 0.8 to 1.2 and the lock holds; the RTL bench
holds it 10^5 cycles at slow and 2·10^4 at tt at gains 0.8, 1.0 and 1.2 with these lock points
and thresholds, and keeps the loop 0.5 ns late unlocked (`lock_det_static_late_g1.0`, at the
earliest lock point). At fast the latest lock point with +20 % gain leaves no margin (−10 ps;
−2 ps with the lock point as 2.667·g + 0.15 rather than L·g): above about 1.16× at fast, an
edge just before Φ = 0 may read late and hold lock_o low until the fast gear has pulled the
gain down. The trim that cancels at fast is 53 (loop bench) or 62 (model), so the reset trim
52 starts the gain at 0.99 or 0.90 there; at slow, where the model's unity trim is 41, it
starts at 1.13×, inside the 1.2× that the slow corner holds with +182 ps. Across the channels Tvco moves ±2.5 %, which moves the latest edge at
gain 1.2 by ±23 ps. On a channel within a few ppm of an integer N, Φ drifts slowly, and the
cycles with Φ in −0.21 … 0 that show a late loop at slow can be 2·10^4 cycles apart.

In the loop bench at tt (`tclsh benches/loop.tcl tt`, by hand on try-lockdet, the circuits and logic of 1221968) the
settling run locked with its phase within 6.6 ps over its last 1 µs, at lock points 2.434
(settling run) and 2.820 (calibration): the late sample read late on 8 of those 150 cycles (Φ
above ≈ 1.2) and the co-simulated lock detector counted no late miss. With these lock points
the tt margins read +79 ps in lock at gain 1.2 and +164 ps for the late loop.

The sample's three cells draw 7.3–7.6 µA (late bench, `late_cells_ua`) on the pump level's
supply, 0.5 % of its 1.5 mA budget, which it already exceeds (pending: pump_current).

## Preset mode

ctrl.preset (write 0x05 for preset with dither) puts the logic in its closed-loop state at
once: pd, force and short low, the divider on N, PNC on, the band from the band register,
the trim from the trim register (the LMS loaded there and frozen; with ctrl.lms_run it runs in
the slow gear), the comparator code from the cmp register. The closed-loop outputs follow the
preset bit directly, so the logic never passes through the band search's settings on the way.
Clearing ctrl.preset restarts the full sequence from Reset.

The loop bench's co-simulation wrapper `rtl/cosim/pll_logic_cosim.sv` runs pll_logic in
preset mode with no register writes: it holds the register file (and the reference side of
the channel word) at the run's settings while the reference domain is in reset and lets go
when that domain's reset synchronizer releases; a released register keeps its value, so the
logic behaves as if those registers had been written before the reset was released. The fdiv
domain then runs the channel from its first clock after the reset, before any reference edge.

| plusarg | default | meaning |
|---|---|---|
| `+N=` | 24.6173 | channel as a number |
| `+nint=`, `+frac=` | 24, 647286 | channel as register words (override +N) |
| `+pnc_en=` | 1 | 0: ctrl.pnc_off |
| `+dither=` | 1 | 0: no LSB dither |
| `+band=`, `+trim=`, `+cmp_trim=` | 8, 42, 16 | preset band, trim, comparator code |
| `+lms=` | 0 | 1: the LMS runs in the slow gear from the preset trim |

Its ports are one input vector `din = {rst_n, ref, fdiv_raw, warm, late}` and one output vector
`dout = {late_miss, icp[2:0], short, cmp_trim[4:0], trim[6:0], band[3:0], steer, c[5:0], p[3:0]}`
(32 bits: ivlng passes no more back, and a 33rd stalls the run); `warm` pulses still clock the
fdiv domain after the reset, so that its reset synchronizer, the channel word, the MASH and the
PNC are past their pipelines' start when the divider's first edge comes. `late` is the pump
level's late sample; `late_miss` is high for one reference cycle each time the lock detector
counts a late miss (two cycles after the window that made it), so the loop bench counts them
in its settling run. The wrapper ties `up_i` and `dn_i` low: the analog top has no UP or DN
port, so in the co-simulation only the late sample reaches the lock detector. Compile it with every module:
`iverilog -g2012 -o logic.vvp rtl/cosim/pll_logic_cosim.sv rtl/*.sv`.

## Crossings and their margins

| crossing | how | margin |
|---|---|---|
| channel word, reference → fdiv | four-phase handshake (`chan_sync`): the fdiv side loads the word on every clock while its synchronised enable is high; to change it, the reference side drops the enable, waits for the echo to fall, loads the word and raises the enable | the word is ≥ 2 fdiv clocks old when sampled |
| band count, fdiv → reference | the window enters the fdiv domain through `sync2`; the counter's echo returns through `sync2`; the count is read once the echo has fallen | quasi-static: still for ≥ 2 reference cycles before it is read |
| code and steer, fdiv → reference | captured on ref rising of cycle n−1 (the code register updated on fdiv_raw edge n−1 holds the Φ of edge n), moved to the outputs on ref falling | below |
| comparator, UP, DN, late | `sync2` on ref rising for q, DN and late; two registers on ref falling for UP | late: changes at the window's end (1.2–1.7 ns after ref rising), 5 ns before the ref rising that takes it |

The code crossing (architecture, section 1; design review, DR12). fdiv_raw leads the retimed
edge by 11.335 VCO periods at tt (10.953 at slow, 11.870 at fast; loop bench), so in lock
its edge n falls (L − LEAD + Φ)·Tvco from ref rising of cycle n, L = 2.667·g VCO periods.
Over Φ (±0.54 ns), a ±20 % gain error and the three corners, every fdiv_raw edge falls 3.5
to 5.1 ns after ref rising; no register samples an fdiv-domain signal on ref falling. The
capture on ref rising keeps, over the bench's 20 sweep points (leads 10.953, 11.335 and
11.870 VCO periods, and 15.7 for a delay of 13.5 VCO periods plus 0.6 ns; gain 0.8–1.2;
channels 24.02–25.2):

- at least 1.575 ns after the latest fdiv_raw edge (N = 25.2, gain 1.2, lead 10.953), and
- at least 2.492 ns before the next one (N = 24.6173, gain 0.8, lead 15.7; 3.530 ns at the
  measured leads);

the outputs change on ref falling, 3.33 ns after ref rising: after the last pump pulse
(≈ 2.3 ns) and 3.33 ns before the next DAC window, which they hold through.

The MASH already knows the moduli a cycle ahead, so the pairing is the same as the first
loop's: the code that pump pulse n sees comes from the moduli that made divider edge n, and
the output still changes on ref falling of cycle n − 1. What moved is where the fdiv data is
taken: half a reference cycle earlier, on ref rising.

## The bench

`tclsh rtl/tb/run.tcl [RUN_FOLDER]` (default `build/runs/rtl`) ends with `failures = N` and
`K passed, N failed` and exits 1 when N > 0; it takes about 9 minutes (tb_mash_pnc runs
beside the rest; lock_det_slow's 3·10^5 cycles in lock take about 4 of them). `rtl/tb/README.md` lists every check; in short:

| check | what can fail it |
|---|---|
| lint, synth (every module) | Verilator -Wall warnings; Yosys errors or latches |
| synth_cells | pll_logic not mapping onto sg13g2_stdcell |
| phi_equals_sum, phi_bounded*, mean_modulus, code_range, pnc_disabled | the MASH, Φ and the requantizer: the phase of the moduli against Φ on every cycle, \|c − 32 − 12Φ\| ≤ 2 on every cycle, clamp events counted |
| code_of_edge, xing_margin, code_timing, code_range_pulses (20 points) | a slip of the code against its edge; a capture within 1 ns of an fdiv_raw edge (the fdiv code reads X there); an output change before the last pulse or within 1 ns of ref rising |
| tb_logic sequence, strong | the sequence's states and timers, the band search's answer and time, PNC held off until the settle timer, the comparator trim, lock in the sequence, the LMS's sign (≥ 3 trim steps the right way in the fast gear's first 160 cycles, its coarse start), gears and convergence, the status register; the commits 24.0 → 25.2 → 24.0 after calibration (DR29): the accumulator kept to the fast gear, the fast gear run anew (≥ 128 cycles, ≥ 3 trim steps the right way), calibrated never claimed before the slow gear, the mean gain within 2 % over the slow gear's first 1000 cycles. The bench's DAC gain that cancels scales with 1/N |
| tb_logic icp | DR45: after calibration on 24.0 (DAC gain 1.1 at the reset trim), icp written 4 → 5 and then 5 → 3: the fast gear within a cycle with the accumulator kept and calibrated low, the trim ≥ 3 steps the right way before the slow gear, calibrated never claimed before it, the largest gain error ≤ 3 % 50–60 µs after the write, lock_o high and no fail on every cycle from the write to 60 µs after it while the bench's lock point follows the gain (L = 2.667·g VCO periods). The bench's DAC gain that cancels scales with (35 + 2·icp)/43 |
| tb_logic preset | preset mode, lock within 1536–1540 cycles of the last miss at gains 0.8, 1.0, 1.2, no lock with the divider edge walking 0.5 ns a cycle, one miss clears, the LMS frozen and in the slow gear, leaving preset, a reset mid-run |
| tb_logic lock_det_tt, lock_det_slow | the lock detector at the PFD reset, fdiv_raw lead, late threshold and lock points of tt (0.47 ns, 11.335, 995 ps, 2.458–2.817) and slow (0.64 ns, 10.953, 1085 ps, 2.373–2.780), DR30 and DR37: walks of ±6.7 ps and ±2 ps a cycle from lock (lock_o falls and never rises again over 2.7–4 slips of the whole cycle), the loop held 0.5 ns early at gains 0.8, 1.0, 1.2 and 0.5 ns late at gain 1.0 and the earliest lock point (never locked, 6000 cycles each), lock held at gains 1.0, 1.2, 0.8 at the latest lock point (10^5 cycles each at slow, 2·10^4 at tt); the late sample modelled at the late bench's threshold (`+tw`, 995 ps at tt, 1085 ps at slow) |
| tb_logic timeout | the comparator toggling every cycle through the fast gear: its time-out after 8192 cycles sets fault bit 3 and fail, never calibrated or lock; a commit clears it and the sequence then calibrates |
| tb_logic dead_fdiv | no fdiv clock during the channel word's handshake: the sequencer stops in Stopped with fault bit 0 within 64 cycles; the clock back and a commit: the sequence calibrates and locks; the clock dying inside a count window: Stopped with fault bit 0 |
| tb_logic band | the search at 24.15 (the answer is R + 1), 24.6173 (R) and 26.45 (band 0 through the fifth window) |
| tb_logic lms_fail, cmp_fail | fail set and no lock or calibration claimed; a commit clears it at once, and the sequence finds it again with the same fault bit |
| reset_x, icp_reset_code (every scenario; icp_code_written in scenario icp) | an unknown output after the reset; icp_o off its reset code, or off the code written |
| cosim_smoke | the d_cosim wrapper's outputs not moving in ngspice; a late miss with `late` low, or none with it high |

Planted faults (tests/faults/, each caught by the bench): `pnc_one_cycle_slip` (FAIL
code_of_edge), `pnc_capture_on_ref_fall` (FAIL xing_margin), `lms_sign_inverted` (FAIL
lms_sign), `lock_det_one_cycle` (FAIL lock_det_off), `lock_det_late_ignored` (FAIL
lock_det_static_late_g1.0). The logic bench below catches `lms_no_slow_gear` (FAIL
slow_gear_trim_walk).

## The logic bench

`tclsh benches/logic.tcl [RUN_FOLDER]` runs the RTL bench above, then closes the logic's loops
around the phase-domain model with pll_logic co-simulated through Verilator
(`python3 model/logic_cases.py model/params_plan.txt`). It runs on the plan's block figures
(model/params_plan.txt), not on a corner's measured ones, and says so in its first line.
Its cases:

| case | passes when |
|---|---|
| lock_from_reset_24.6173, calibrated_24.6173 | the phase within 20 ps by 20 µs as the lock-time row reads it (the output phase against the ideal N·fref phase, its settled mean, the last 2 µs of a run 60 µs past the LMS start, removed; within 20 ps for the last 3 µs of the run at least), lock_o by 25 µs, the slow gear with no fault |
| slow_gear_trim_walk | the same run: the trim's 1 µs means over 20 µs of the slow gear, from 2 µs after it takes over, move 0.5 step at most. The slow gear moves acc 1/1024 of a step every 16 cycles, at most 0.18 step in 20 µs; the fast gear's step, 16/1024 every cycle, walks it by more than a step (DR4, DR46) |
| channel_change_* (24.0 → 25.2 → 24.0) | after calibration on 24.0, each commit sends the sequencer back to the band search with the tune forced; the fast gear runs again (≥ 1 µs) and calibrated is never claimed from the commit to the slow gear; the gain error, against the gain that cancels on the new channel, is within 3 % 50–60 µs after the commit (DR29); the loop locks on a new band with no fault, its phase within 20 ps over the last 1 µs, its tune inside 0.30 V … vdd − 0.35 V |
| gain_start_plus20, gain_start_minus20 | from 1.2× and 0.8× of the gain that cancels at the logic's reset trim: gain error ≤ 3 % 50–60 µs after the LMS starts, no fault, calibrated |
| gain_beyond_trim_* | a DAC at 0.4× of the right gain: fail rises, calibrated never does, lock_o stays low after it |

In the model the PFD's outputs reach the logic's pins at ref falling only, so its lock
detector takes DN half a cycle before the logic would; in lock DN is low at both points. The
model holds `late_i` low: its DAC window is the plan's (0.73 ns from ref rising on
params_plan.txt), not the circuit's late threshold (0.9–1.1 ns), so the late sample is judged in
the RTL bench and the loop bench, not here.

## Synthesis

pll_logic maps onto 3637 sg13g2_stdcell cells, 61 696 µm² of cell area with the typical
library, before placement (`tclsh rtl/tb/run.tcl`, synth_cells, on c70defe of branch h2;
3404 cells and 58 166 µm² before the fast gear's coarse start and the icp restart).
Yosys's generic cells by module, before the late sample: band_search 745, pnc 686, lms 588,
mash111 475, regs 218, seq 207, chan_sync 152, cmp_cal 142, lock_det 67, band_count 45; the late
sample adds seven to lock_det (65 → 72 in a Yosys synth of lock_det alone, by hand). The coarse
start and the turning points' mean take lms to 861, the icp restart seq to 218 and regs to 219
(a Yosys synth of each alone, on branch h2). Timing closes in
the flow (setup, hold), which is not built yet; lock_det's UP samples, taken on ref falling,
reach its counter on ref rising: a half-cycle path (3.33 ns).

## Notes from the logic's sources

What each file's opening comment said before the file was cut to its title; read it beside the file.

### rtl/band_count.sv

```
Counts fdiv clocks while the band search's window is open, in the fdiv domain. The window
enters through a two-register synchronizer; the count restarts at 1 on the window's first
synchronised clock, and its echo goes back to the reference side one clock after the last
count, so that once the reference side sees the echo fall, count_o no longer moves and
may be read there (a synchronised stop). Start and stop pass the same synchronizer, so the
count is the window's length in fdiv clocks within one.
```

### rtl/band_search.sv

```
With the tune lines forced to vmid and the divider on the integer modulus nint, counts of
fdiv clocks over 256 reference cycles pick the band nearest the channel (architecture,
section 5; design review, DR6). B = 0 is the highest band. Each window: SETTLE cycles for
the band switch, WINDOW cycles counting, then the wait for the counter's echo to fall;
16 + 256 + 4 cycles = 1.84 µs, four or five windows 7.4 to 9.2 µs. A window whose echo
has not come and gone STOP_MAX cycles after it closed (no fdiv clock) ends the search at
once with error_o.
```

### rtl/chan_sync.sv

```
Carries the fdiv domain's control word (integer mode, PNC on, dither, nint, frac) from the
reference domain by a four-phase handshake. The reference side holds the word in word_q
and raises enable_q; the fdiv side loads word_q on every fdiv clock while its synchronised
enable is high. To change the word, the reference side
  1. drops enable_q,
  2. waits until the fdiv side's synchronised enable comes back low (it loads no more),
  3. loads the new word and raises enable_q again,
  4. waits until the fdiv side echoes it high.
word_q is then at least two fdiv clocks old when the fdiv side samples it.
Both enables reset high, so the fdiv side takes the reset word from its first clock on;
without an fdiv clock (bias off) a change waits in step 2, and busy_o stays high.
```

### rtl/cmp_cal.sv

```
With vta and vtb shorted, a successive approximation over the comparator's five trim
bits, most significant first, finds the code where its decisions split evenly. Each bit:
the trial code (the bits so far plus this one) is applied, SETTLE cycles pass (the
decision then reaches q_i through its synchronizer), and VOTES decisions are counted; the
majority says which side of zero the trimmed offset lies on. Code 16 adds no offset.
POLARITY = 1: a higher code pushes q toward 1 (so a majority of ones clears the bit);
POLARITY = 0: the other way. A result at either end of the range (0 or 31) means the
offset is beyond the trim: fail_o.
Time: 5 (SETTLE + VOTES) cycles, 95 at the defaults (0.63 µs).
```

### rtl/lms.sv

```
Two gears on one accumulator, a DeltaSigma LSB in the slow one, freeze and preset
(architecture, sections 4 and 8; design review, DR4). The fast gear starts coarse (four
times the step) until its first turn, then takes the present step; its first turn there is
not counted, REVERSALS more are convergence, and the slow gear starts at their turning
points' mean (DR42, DR49). The trim leaves on the falling reference edge, away from the DAC
window. A restart (each commit, each icp write from the fast gear on, and the fast gear's
start) clears the turns, the DeltaSigma and a fail, keeps the accumulator and starts coarse
again (DR29, DR45).
```

### rtl/lock_det.sv

```
DN sampled just before ref rising (on ref rising), UP on ref falling, each through two
registers (they are asynchronous to the reference out of lock); CYCLES (1536) clean cycles
in a row is lock, one miss clears it (design review, DR2, DR30, DR37). In offset lock no
divider edge has come before ref rises, and every pulse has ended by 2.11 ns (slow, +20 %
gain, Phi = 2), before ref falls. The pump level's late sample (no divider edge at the DAC
window's end) is a miss on cycles with steer 0 (Phi < 0), its steer carried beside it through
the synchronizer: a loop held 0.5 ns late. The sequencer never waits on it: PNC comes on after
the sequencer's settle timer.
```

### rtl/mash111.sv

```
A 20-bit MASH 1-1-1 sigma-delta modulator in the fdiv domain.
N = nint + frac/2^20 (24.0 ... 25.2). x = frac + d, d = one pseudo-random LSB from a
17-bit LFSR (x^17 + x^14 + 1, fixed seed) added at the first accumulator's carry-in,
so that the frac spurs of simple fractions break up (mean of d: 1/2 LSB, 2^-21).

Pipelined for the 5.0 ns fdiv cycle (modulus 21 at 3.75 GHz is 5.6 ns): one 20-bit
adder a stage, a register between the accumulators. With E_k the accumulator
residues (normalized by 2^20) and C_k the carries:
  C1 = X - (1 - z^-1) E1
  C2 = z^-1 E1 - (1 - z^-1) E2
  C3 = z^-1 E2 - (1 - z^-1) E3
  Y  = z^-2 C1 + z^-1 (1 - z^-1) C2 + (1 - z^-1)^2 C3 = z^-2 X - (1 - z^-1)^3 E3
so y in {-3 ... +4} and the running sum of (y - x) is -(e3[n] - 2 e3[n-1] + e3[n-2]),
the quantization phase that the pnc computes from e3_o (architecture, section 1; DR7).

Outputs y_o, nint_o and e3_o are registered and aligned: y_o[n] = x[n - LAT_X] - D^3 e3_o[n]
(D the first difference, x counted in clock edges); d_o is the dither bit inside that x.
nint_o travels with it, so the modulus is nint_o + y_o.
The channel word (nint, frac) is held by the instantiating level (it enters the fdiv
domain through the handshake of chan_sync).
```

### rtl/pll_logic.sv

```
The top of the logic (architecture, section 5). Reference domain (clk_ref_i): regs, seq,
band_search, cmp_cal, lms, lock_det, the reference side of chan_sync and the pnc's two
output registers. Fdiv domain (clk_fdiv_i = fdiv_raw): mash111, pnc, band_count and the
fdiv side of chan_sync. Crossings:
  channel word (integer mode, PNC on, dither, nint, frac) into fdiv: chan_sync's handshake
  band count out of fdiv: read after a synchronised stop (band_count)
  code and steer out of fdiv: on ref rising, then ref falling (pnc)
  comparator decision and PFD outputs: two-register synchronizers
Each domain has its own reset synchronizer; the pnc's reference-side data registers take
rst_ni directly.
```

### rtl/pnc.sv

```
Phase from e3, requantizer, DAC code and steer, the modulus word P, and the crossing of
code and steer to the reference domain.

Phi[n] = -(e3[n] - 2 e3[n-1] + e3[n-2]) / 2^20 in VCO periods, bounded in (-2, +2) with no
memory (architecture, section 1; design review, DR7). It is the running sum of
(y - alpha - d), the quantization part of divider edge n's timing error (Phi > 0: late).
Requantizer: w = 12 Phi (10 fractional bits), second-order error feedback
  u = w - 2 eps[n-1] + eps[n-2],  q = round(u),  eps = q - u,  q = w + (1 - z^-1)^2 eps,
so |q - w| <= 2 codes (plus 2^-10 from dropping the low bits of w); q clamps to -24 ... +24
(that keeps the bound, since |w| < 24). Code c = 32 + q in 8 ... 56, steer s = (Phi >= 0).

Alignment: Phi takes PIPE = 3 fdiv cycles from e3_i to the code register. The modulus
word P = nint + y - 16 is delayed so that the code register holds Phi[m] P_LATENCY
cycles after the P register first holds y[m]:
  P_LATENCY = 0: the divider takes the P presented after fdiv_raw rising edge k for the
                 period from edge k to edge k+1;
  P_LATENCY = 1: ... for the period from edge k+1 to edge k+2 (one period later);
  P_LATENCY = 2: two periods later.
Either way the code register, updated on divider edge n-1, holds the Phi of edge n (made
by the moduli up to the period n-1 -> n): the code is ready a cycle early.

Crossing (architecture, section 1; design review, DR12). fdiv_raw leads the retimed edge
by about 11.3 VCO periods (3.1 ns), so in lock its edges fall from 3.5 to 5.1 ns after ref
rising over Phi (+-0.54 ns), a +-20 % gain error (+-0.5 Tvco) and the corners; the rest of
the cycle, 5.1 ns to 3.5 ns of the next (6.7 ns wide), holds no fdiv_raw edge. The
code register of edge n-1 is captured on ref rising of cycle n-1, 1.6 ns after the latest
fdiv_raw edge and 3.5 ns before the earliest next one. A second register moves it to the
outputs on ref falling of cycle n-1: after the last pump pulse of cycle n-1 (2.3 ns),
3.3 ns before the DAC window of cycle n opens, and held through it. No register samples
an fdiv-domain signal on ref falling. out_en_i (reference domain) holds the outputs at
code 32, steer 1 until the sequencer's settle timer has run: out of lock the crossing has
no margin.
The two reference-side registers carry data only (no state), so they take the chip's
reset directly: a release near a reference edge picks the reset value or the data.
```

### rtl/regs.sv

```
Eight-bit registers on a four-bit address, written on the reference clock when reg_we_i
is high; reg_rdata_o shows the addressed register at once (a read has no side effect).
  0x0 ctrl     rw  0x04  [0] preset  [1] lms_run (preset: LMS in the slow gear)  [2] dither
                         [3] pnc_off  [4] lms_freeze
  0x1 nint     rw  0x18  [4:0] integer part of N (24 or 25), written to a shadow
  0x2 frac0    rw  0x00  frac[7:0], shadow
  0x3 frac1    rw  0x00  frac[15:8], shadow
  0x4 frac2    rw  0x00  [3:0] frac[19:16], shadow
  0x5 commit   w         any write: nint and frac from the shadows at once, and the
                         sequencer restarts at the band search; reads 0
  0x6 status   r         [0] lock  [1] band search done  [2] fail  [3] calibrated
                         [7:4] sequencer state
  0x7 band     rw  0x08  [3:0] preset band; reads the band in use
  0x8 trim     rw  0x34  [6:0] preset trim and the LMS's starting trim; reads the trim in use
  0x9 icp      rw  0x04  [2:0] pump current code (one reset code, used at every corner); a
                         write from the fast gear on restarts the fast gear
  0xa cmp      rw  0x10  [4:0] preset comparator offset code; reads the code in use
  0xb fault    r         [0] no fdiv clock  [1] comparator trim at an end  [2] LMS trim at an
                         end  [3] fast gear time-out; status[2] is their OR; a commit clears them
  0xc-0xf      r   0x00
```

### rtl/seq.sv

```
From reset: bias on and 1 µs for it to settle, the band search with the tune lines at vmid
and the divider on the integer modulus, the loop closed on the fractional channel and a
settle timer, then PNC on, the comparator's offset trim with vta and vtb shorted, the
LMS's fast gear until it has converged, and its slow gear for good (architecture,
section 5). PNC waits for the settle timer, never for the lock detector (design review,
DR2): its crossing to the reference domain holds its margins only in lock.
A commit write restarts at the band search (second review, case 3) and clears every fault;
the LMS goes on from its accumulator, its turns cleared, in the fast gear again (DR29). An
icp write in the fast or slow gear sends the sequencer back to the fast gear, the loop
closed, with the LMS restarted the same way and the time-out cleared (DR45). The
fast gear's time-out is a fault, never calibrated. A dead fdiv clock (the channel word's
handshake open HANDSHAKE_MAX cycles into the band search, or a window with no echo) stops the
sequencer in Stopped with fault no_fdiv; a commit, preset or reset leaves it.
Preset (ctrl.preset): band, trim and comparator code come from their registers, the loop
is closed with PNC on and the LMS frozen (or in the slow gear with ctrl.lms_run). The
closed-loop outputs follow the preset bit at once, so a block that starts in preset never
passes through the band search's settings.
```

### rtl/sync2.sv

```
One bit into the clock domain of clk_i. The first register may go metastable; the second
gives it a whole cycle to settle. With d_i tied high and rst_ni the chip's reset, it is a
reset synchronizer: asserted at once, released on the second clock edge.
```

### rtl/tb/tb_edge.sv

```
mash111 + pnc clocked by a behavioural divider that counts VCO cycles, with the divider
bench's measured delays: fdiv_raw leads the retimed edge fdiv by LEAD VCO periods (11.335 at
tt, 10.953 at slow, 11.870 at fast; 13.5 periods from the launching VCO edge less
fdiv_raw's own 0.44 to 0.69 ns) and P reaches the divider 0.60 ns after fdiv_raw. The
150 MHz reference sits on the ideal N Tvco grid, in lock: fdiv rises L = 2.667 g VCO
periods after ref rising plus the edge's quantization phase, g the DAC gain (a +-20 %
gain error moves it by +-0.53 periods). So fdiv_raw edge n falls at
  ref_rise[n] + (L - LEAD + Phi[n]) Tvco.
Checks, on every reference cycle:
  code_of_edge  the code and steer that the DAC window of cycle n sees come from the
                moduli that made edge n: c - 32 - 12 e within the requantizer's +-2 (+0.02)
                of one fitted constant (the lock point), e the measured edge error in VCO
                periods; steer = sign of the measured Phi; both known and steady through the
                window (ref rising to + 0.72 ns)
  xing_margin   the fdiv domain's code register reads unknown (X) from 1 ns before to 1 ns
                after every fdiv_raw edge; a reference register that samples it there
                passes the X on and the code check fails. Also printed: the distance from
                each ref rising edge (the capture) to the fdiv_raw edges on both sides
  code_timing   code and steer change only from 2.3 ns after ref rising (the last pump
                pulse has ended) to 1 ns before the next ref rising
  code_range    c in 8 ... 56
Plusargs: +gain=1.0 +lead=11.335 +nint=24 +frac=647286 +nedge=10000
```

### rtl/tb/tb_logic.sv

```
pll_logic in a behavioural loop: an oscillator whose frequency comes from a table of band
centres while the tune lines are forced to vmid, and sits on N f_ref once the loop is
closed (the bench then places its phase in lock, the retimed edge L = 2.667 g VCO periods
after ref rising, as the loop would); a divider that counts VCO cycles on 16 + P, P 0.60 ns
late; the retimed edge +lead VCO periods after fdiv_raw; a PFD (UP from ref rising, DN from
the retimed edge, both reset +trst ps after the later, 470 by default); a comparator on a
differential voltage that settles in 30 reference cycles to 1.4 mV per 1 % of DAC gain error
(with PNC on), plus its offset, its trim (0.4 mV a code, code 16 none) and 0.3 mV rms of
noise. The DAC gain g0 is given at the logic's reset trim on 24.0 and icp code 4; the gain
that cancels scales with 1/N and with the pump current, (35 + 2 icp)/43 of code 4's.
One scenario a run (+scen=...): sequence, strong, icp, preset, band, lms_fail, cmp_fail,
timeout, dead_fdiv, lock_det (+trst, +lead, +hold). In scenario icp the lock point follows
the DAC gain (the oscillator held or advanced by each change of L).
Every scenario also checks, on every reference edge after the reset, that no output is
unknown, and that icp_o keeps its reset code (in scenario icp, the code written).
```

### rtl/tb/tb_mash_pnc.sv

```
mash111 + pnc on a plain fdiv clock (no VCO). Checks: (1) mean modulus, (2) over 10^6
cycles and a channel change the phase that the moduli make, the running sum of
(M - nint - alpha - d), moves with Phi on every cycle and stays in (-2, 2), the code
holds |c - 32 - 12 Phi| <= 2 (+2^-10) and steer = (Phi >= 0) on every cycle, clamps
counted, (3) Phi equals that running sum from reset on a fixed sequence, (5) codes in
8 ... 56, PNC off. Prints one "PASS ..." or "FAIL ..." line a check and "tb done".
```

### rtl/cosim/pll_logic_cosim.sv

```
pll_logic in preset mode for the analog loop in ngspice's d_cosim; not for synthesis.
Icarus: iverilog -g2012 -o pll_logic_cosim.vvp rtl/cosim/pll_logic_cosim.sv rtl/*.sv, then
in the deck
  .model logic d_cosim simulation="ivlng" delay=10e-12 sim_args=["pll_logic_cosim.vvp" "+N=24.6173"]
  alogic [rst_n ref fdiv_raw warm late] [late_miss i2 i1 i0 short o4 ... p0] logic
One input vector and one output vector (Verilator reorders ports; ivlng maps a vector's
most significant bit to the first node of the bracket).
  din  = {rst_n, ref, fdiv_raw, warm, late}   warm: extra fdiv clock pulses from the deck after
         the reset, so that the fdiv domain's reset synchronizer, the channel word, the MASH and
         the PNC are past their pipeline's start when the divider's first edge comes; late: the
         pump level's late sample
  dout = {late_miss, icp[2:0], short, cmp_trim[4:0], trim[6:0], band[3:0], steer, c[5:0], p[3:0]}
         (32 bits, the most ivlng passes back)
Run-time settings (sim_args after the .vvp file, as vvp plusargs):
  +N=24.6173            channel as a number (nint = 24 or 25, frac = round((N - nint) 2^20))
  +nint=24 +frac=647286 channel as the register words (override +N)
  +pnc_en=1             0: c = 32 and steer = 1 every cycle (ctrl.pnc_off)
  +dither=1             0: no LSB dither
  +band=8 +trim=42 +cmp_trim=16   preset band, DAC trim and comparator code
  +lms=0                1: the LMS runs in the slow gear from the preset trim (ctrl.lms_run)
Compile time: -Ppll_logic_cosim.P_LATENCY=0|1|2 (see pnc); the other parameters give the
defaults (Verilator: the only way, -GNINT=... to vlnggen).

Preset: the register file holds these settings from the reset on, as if written before it
was released: they are forced while the reference domain is in reset and released when
its reset synchronizer lets go (a released register keeps its value). The reference side
of the channel-word handshake is preset the same way, so the fdiv domain runs the channel
from its first clock after the reset, before any reference edge (the loop bench starts
the reference after the divider's first edges). No timed events: everything follows the
deck's edges.
```
