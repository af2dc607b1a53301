# bombus-tone: design failures

Each table below holds the failures met while building one group of blocks, newest last, with what you see, its cause, its fix and the run that showed it ("not recorded" where the source of the entry names none).

## Integration (benches, loop, logic co-simulation)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| logic co-simulation | Two Icarus co-simulations in one ngspice run crash; an Icarus and a Verilator d_cosim in one run end in a segmentation fault. | ngspice's ivlng loads one libvvp, which runs one simulation per process ("This VVP simulation has already run and can not be reused"). | One Icarus instance per run, holding all the logic (rtl/cosim/pll_logic_cosim.sv); the behavioural divider twin is a d_state machine, not a second co-simulation. | loop bench with behavioural twins |
| bench decks | Control text lands in a deck's comment: the control lines after the first become netlist lines. | A placeholder (@POINTS@) written inside a comment line is substituted too. | Placeholders only where they are meant to be filled. | the decks that take @POINTS@ (benches/vco_tune.sp, benches/loop_vco.sp); run not recorded |
| twin swap (bench::use_twins) | Swapping a block for its twin deletes other blocks. | A Tcl regular expression whose first quantifier is greedy makes every later quantifier greedy, so `.subckt pump … .ends` runs to the file's last `.ends`. | Line-by-line removal of the one subcircuit. | loop bench with `LOOP_TWINS` |
| pump twin | The behavioural loop starts with its tune at 0 V. | The pump twin has no force switches, so the preset never reaches the filter. | Force switches in the twin, like the transistor `lf`. | loop bench with `LOOP_TWINS` |
| whole transistor loop | The loop runs far over its 20-minute budget: about 2.5 h a corner for about 930 devices. | ngspice evaluates every PSP transistor at every time point, and the VCO sets the time points (≈ 3 ps apart): 20 ns with the oscillator, PFD, bias, buffer and ckout in transistors (≈ 150 devices) took 20 s, the PFD's kit flip-flops alone 9 s; the divider's first cut had ≈ 700 devices. | The specification's two runs: a 2 µs settling run with the oscillator and divider as a fitted twin (0.45 s of ngspice a simulated ns at a 50 ps step) and ten cycles on transistors alone (9 s a ns at 5 ps): 40 to 43 minutes a corner in all. | loop bench at tt, short runs by hand and a profiling run (10 ns of the whole loop: 70 s) |
| loop bench, divider check | Every run stops at "the divider divides by 10". | The check's two measures start at different times (the first edge after 40 ns against the sixth after 20 ns): a bench error, not the divider's. | Both from 40 ns. The looser tolerances on trial when it appeared (reltol 1e-2, abstol 1 nA, vntol 0.1 mV) were dropped with it and not tried again. | loop bench at tt |
| behavioural loop | The loop settles later after the divider's retimed edge moves: 18.9 ps over 0.5–1.5 µs. | With fdiv 13 VCO periods after fdiv_raw and the logic's 0.5 ns output delay, the loop's first 0.4 µs after the release still carries the acquisition. | A 1.8 µs run, so that the judged 1 µs starts 0.65 µs after the release. | loop bench at tt by hand, every block's twin |
| loop bench, cycles run | For four cycles the codes stay at 32 while D falls 0.62 VCO periods a cycle; the pump's charge falls from 203 to 3 fC. | The logic starts from reset three divider cycles before the judged cycles: the MASH's pipeline has not filled, so the modulator's quantization is not yet cancelled. | The co-simulation wrapper runs 16 fdiv cycles at once after the reset (`+warm=16`), standing in for the sequencer's preset mode. | `tclsh benches/loop.tcl tt`, cycles run, by hand before the warm start |
| loop bench, cycles run | Before the step the pump and DAC put 53 fC a cycle on average into the filter at tt: the cycles run starts about 116 ps off its lock. | In part: the reference is placed from the warm-up's retimed edges, but the warm-up ran its reference train in another phase, and the pump's pulses through the force switches moved the tune and so the edges. The rest is not found yet. | A second warm-up with the reference already in the placed phase moves the placement by 23 / 35 / 48 ps at tt / slow / fast; 45 fC a cycle (about 100 ps) remained at tt; its cause was found later (the row on the code offset, below). | `tclsh benches/loop.tcl tt`, cycles run, by hand before and after the second warm-up |
| loop bench under signoff | At every corner the second warm-up stops: "Syntax error: letter [$]", a second `.subckt vcodiv` ignored. | signoff writes the netlist as the run folder's own cells.spice, which the bench's later preparations overwrite: each read the last one's text, the twin's include with it. | The netlist is read once and kept. | clean-clone `.ci/run`, `signoff run` loop bench |
| oscillator and divider twin | A period counts one modulus too many after P moves. | XSPICE's d_dff has output rise_delay and fall_delay (1 ns each by default) besides clk_delay, so the select flip-flop toggled 1.15 ns after its clock, after P had moved. | rise_delay and fall_delay of 1 ps. | `tests/cases/vcodiv_twin.sp` (own test `twin`) |
| oscillator and divider twin | The select flip-flop misses its clock. | With in_low below in_high, adc_bridge passes 0 → U → 1, which d_dff does not take as a rising edge. | One threshold. | the same |
| oscillator and divider twin | The retimed edge lands 5.5 ps rms off its count at a 50 ps step (18 ps at 100 ps). | A 13 ps tanh edge is sampled by the time step. | 68 ps edges into kit buffers: 2.2 ps rms at 50 ps. | settling run by hand, tt, 200 ns |
| loop bench, short runs | With force on, the tune drifts 60 mV in 50 ns, the DM to −115 mV. | With no reference train the PFD's DN stays on after each divider edge, and the pump sinks Icp against the force switches. | A reference train from 1 ns in every short run. | `tclsh benches/loop.tcl tt`, settle_pre |
| loop bench, tune-line capacitance | 1.27 pF a half, twice the review's 0.72 pF. | Averaged over whole nanoseconds, the tank's own current on the tune line outweighs the ramp's 13 µA. | Averages over whole tank periods: 0.657 pF. | `tclsh benches/loop.tcl tt`, vco_cap |
| loop bench, logic co-simulation | A preset mode's outputs (band, trim, comparator code) do not reach the deck. | The d_cosim wrapper keeps its one input and one output vector of the first loop (rst_n, ref, fdiv_raw, warm; steer, code, P), so the deck still drives band and trim from its own sources. | The wrapper's output vector took the preset's outputs later (the row on the preset's outputs, below). | `tclsh rtl/cosim/smoke.tcl`; loop bench, tt |
| loop bench, band fit | From the old search voltage (0.45 V) the landing can reach 0.37 V, where the repaired varactor's Kvco falls at fast. | The search voltage was chosen for the first varactor's steep part. | The bench's band fit at the tune window's middle, (vdd − 0.05)/2, as the band search. | oscillator bench, fast; loop bench |
| model bench | Three early runs died mid-run on changed ports. | The hand-SPICE levels are included by path at run time while cells.spice is a copy made at preparation: a port changed between the two breaks the deck. | Runs from a snapshot of the tree. | `tclsh benches/model.tcl tt` by hand |
| model bench | One DAC charge took 80 s. | ngspice's default largest step equals tstep. | 1 ns largest step, reltol 1e-4: 4.5 s, within 0.02 %. | model bench, tt |
| model bench | About 1 fC of noise in each DAC charge. | Two separate runs subtracted. | Twin pumps in one transient. | model bench, tt |
| pump bench | Identical cycles differ by 2–4 fC. | The transient's charge error at the default chgtol (1e-14 C). | reltol 1e-4, chgtol 1e-16 (three times the run time). | `tclsh benches/pump.tcl tt` |
| pump bench | UP/DN read 394/324 µA. | The 0.3–0.6 ns test pulses swing the 1.3 pF pump node 0.2–0.35 V, out of the source's and sink's compliance. | UP and DN measured at DC (benches/pump_dc.sp). | `tclsh benches/pump.tcl tt` |
| divider bench | A false 2–5 ps hold time (25.9 ps hold margin at fast, 3.60 GHz). | The hold end was measured against the first clock edge after the data, which pins it near 0 ps. | Each probe pulse classified by the edge that took it and its clock-to-output push-out: 49.0 ps. | `tclsh benches/divider.tcl fast` |
| oscillator bench | The 10 mV tune step read exactly 100.00 %. | echo prints six digits (10 kHz), too coarse for a 2.4 MHz change. | print at ten digits. | `tclsh benches/vco.tcl tt` |
| oscillator bench | 9 min 20 s at tt, loaded. | Every band in 25 mV steps; start-up in all 16 bands, some falling back to a transient operating point (15–30 s each). | Bands at the tune ends, 12 cycles a point, 25 mV steps over the window only, start-up in bands 0, 5, 10, 15 (band 15 is the worst): 6–7 min loaded. | `tclsh benches/vco.tcl tt` |
| loop bench, model_match | The model's step (linear loop at the lock point) peaks at 1.28 of the step against the transistor run's 1.13: 28.7 % apart on the first loop's blocks. | Not found yet; the first varactor's Kvco changes by 2× over the step's tune excursion, and the linear loop takes the local slope. | Open (model_match). | loop bench, tt, on the first loop's blocks (by hand) |
| model bench, pump bench under signoff | In the clean-clone CI run the model bench failed at every corner ("'seed' takes one value") and the pump bench printed no steer_change_fc or dac_lin_pct at its corners. | signoff sets SIGNOFF_SEED on every run, empty on a corner's own: both benches took its presence for a mismatch sample (by hand it is unset, so no by-hand run showed it). | A sample is a run whose SIGNOFF_SEED is set and not empty. | clean-clone `.ci/run`, `signoff run`, model and pump benches |
| model bench, mismatch samples | Two of the eight jitter and frac_spur runs gave no value: the PFD deck's measure `ur` out of interval at tt sample 4. | The deck counted the second rising edge of UP from time zero; a sample's PFD may wake with UP high, so the first cycle has no rising edge and the second cycle's is the first. | The second cycle's edges are counted from 7 ns (rise=1 td=7n). | CI of 445856f (`signoff run`, model bench, tt sample 4); `signoff sim ... model --samples 8` after the fix: every sample measured |
| divider bench under signoff | retimer_window_setup 11 ps and retimer_setup_margin 120.7 ps at slow, though the 3.60 and 3.78 GHz runs give 66.9 and 166.9 ps. | The bench printed each run's figures as `f410.setup_margin_ps = 11`; signoff read the 4.1 GHz search-frequency run's lines (where the window does not apply) as values of the rows. | A run's own figures are printed in words (`divider: f410 setup_margin_ps 11`); only the corner's figures are `name = value`. | CI of 445856f; `signoff sim ... divider --corner slow` |
| steer bench | At trim 42 with the divider 2.67 Tvco after ref, the cycle after a steer change reads 1.27 fC off the two after it at tt. | Each cycle netted −18 fC, so the active half's pump node drifted between cycles (−18.35, −17.79, −17.50 fC): the row read the drift, not the bias. | A short first run (Φ = 0, then one Tvco more UP) places the divider edge where a Φ = 0 cycle nets no charge, and the changes run at Φ = 0 (code 32): 0.20 fC at tt. | `tclsh benches/steer.tcl tt` before and after |
| loop bench, pump fit | The settling run locks with vta − vtb at 20.6 / 25.6 / 12.9 mV at tt / slow / fast, though the trim is set for unity gain. | The bench fitted Icp and the DAC step on a stiff node (a voltage source, one 1 ns UP): 383–389 µA where the pump bench, with the real filter and the node's dip, measures 342–355 µA, so its unity trim was not the pump bench's. | The pump bench's calibration (benches/lib/cycles.tcl: the pump level with the real filter, Icp from one Tvco more UP, the trim in two steps) inside the loop bench: 3.7 / 8.9 / −2.0 mV. | `tclsh benches/loop.tcl CORNER`, each corner, before and after |
| loop bench, pump calibration | With the calibration at the preset, the slow corner locked at 0.854 V with 110.5 ps of phase error (33 ps rms). | The preset comes from the oscillator fit; in the loop the oscillator ran 1.4 % below it (with a ckout variant then under work), so the loop locked 0.27 V above the tune where the trim was set, where the DAC's gain against Icp is far off. | The calibration runs after the warm-up, at the tune where the warm-up's oscillator runs at the channel (its offset over the local Kvco): 16.9 ps at slow. | `tclsh benches/loop.tcl slow`, before and after |
| loop bench, placed warm-up | At tt the placed warm-up stops: "Transient op failed, timestep too small". | The whole transistor loop's operating point converges only through source stepping (both gmin steppings fail at every corner); at the tune 0.447 V and trim 49, source stepping failed too. | 1 TΩ from every node to ground (`rshunt=1e12`, 1 pA at 1 V): the warm-up and placed warm-up of every corner converge (operating-point runs of each). | `tclsh benches/loop.tcl tt`; op-only copies of each corner's decks |
| model bench (DAC form) | The six fitted bit charges missed the measured codes by about 20 fC, bit 0 came out 15.8 fC (about two code steps) and the step between neighbouring codes ran from −9.3 to +15.8 fC. | The measured code-to-charge map is smooth and compressive (the pump node's dip), with a constant term; six binary bits can hold neither. | Bits and a smooth bow (a0 + a2 x² + a3 x³, x = (code − 32)/24) fitted together to 15 codes: the fit misses by under 0.1 fC at every corner; calibration now meets 3 % at every corner. The bow itself stays (jitter, frac_spur, lock_time at slow: pending, pump_repair). | `tclsh benches/model.tcl CORNER` by hand, tt, slow, fast; the CI run's parameter files before and after |
| model run | The model's Python part took about 240 s of each model bench in the clean-clone CI run. | Its thirteen independent co-simulated runs (jitter channel, six spur channels, two loop channels, four calibration cases) ran one after another. | Four worker processes side by side: the same printed lines and files to the last digit, 0.32–0.42 of the time. | model/run.py before and after on the CI run's parameter files at tt, fast and a mismatch sample |
| loop bench, cycles run (code offset) | The cycles run started off its lock: at tt +30 to +47 fC a cycle before the step and the oscillator 9000 ppm fast 30 ns after the force's release; correction ratio −1.764 / −0.672 / 2.959 at tt / slow / fast in the clean-clone CI run. | The reference was placed from the settling run's lock offset less D_k; D_k counts from the first raw edge after the reset, and the modulator's state at that edge differs between runs (the warm pulses meet the divider's first edge differently), so the offset carried another run's constant: 0.37 VCO periods at tt, 0.79 at fast (the CI run's waveforms read again: the codes' phase Φ_k − D_k is −0.47 at tt in the cycles run). | The reference placed where the pump bench's calibration locks, Φ_k read from the logic's own codes in the same run (Φ_k = D_k + the run's code offset); the cycles run no longer waits for the settling run, and the two run side by side. The ten cycles still drift (correction ratio 2.734 / 4.778 / 2.340): in the placed warm-up the oscillator runs −3145 / −11540 / −859 ppm off the channel at the held tune, and the calibration's lock point sits 0.19–0.37 VCO periods after the settling run's (2.91 against 2.62 at tt); open (pending, cycles_correction). | the CI run's loop waveforms read again; `tclsh benches/loop.tcl CORNER` before and after, tt, slow, fast |
| logic co-simulation, warm start | In some runs the modulator stayed at code 32 and modulus 24 for the first three to five reference cycles (the first warm-up at tt and fast: code offsets +0.6173, +1.2346, +1.8519, one modulus 24 after another). | The wrapper ORed the deck's 16 warm pulses into the fdiv clock; while the divider's output was high they made no edges, so the fdiv domain's reset, channel word and modulator waited for the divider's own edges. | XOR: each warm pulse makes one rising edge whatever fdiv_raw's level; the loop bench stops when a run's codes stay at 32 with every modulus 24. | `tclsh benches/loop.tcl fast` before and after |
| logic co-simulation, preset's outputs | With the preset's band, trim and comparator code driven into the pll from the logic, the operating point would see band 0 and trim 0. | d_cosim's outputs first move after the operating point (1 ns after it with the default delay, 10 ps in the loop deck), and the DAC trim's 20 pF bias would then take some 100 ns to follow. | The wrapper's output vector carries short, comparator code, trim and band; the deck keeps its band and trim sources for the analog blocks and reads the logic's preset outputs at each run's end, stopping if they differ; the smoke deck checks them (+band=9, +trim=45, +cmp_trim=21). | `tclsh rtl/cosim/smoke.tcl`; loop bench, every corner |
| model (lock_time, DR31) | The lock-time row read 39.2 µs at slow where the last trim held gave 12.4 µs; at tt the spur channels read up to 131 µs the same way, but the row looked at the jitter channel alone. | The row added the trim's ΔΣ move of the lock point (≈ 8.5 ps a step) cycle by cycle, while the loop follows it only through its closed loop. | The move passes through the closed loop's step response, as the jitter row's trim line does; the row is the worst of the nine loop channels, and a channel not within 20 ps over the last 3 µs of its run counts its run length: 9.83 / 10.65 / 9.57 µs. | tests/model_loop.tcl (a toggling-trim record reads 3.000 µs, the old row 6.000); `tclsh benches/model.tcl tt`, `slow`, `fast` by hand before and after |
| model (logic pins) | After the lock detector's change the model's lock flag could not see a loop whose divider runs early. | The model passed UP and DN to the co-simulated logic at ref↓ only, while the detector now samples DN on ref↑. | UP and DN are set just before ref↑ as well: lock_o 18.92 µs after reset at 24.6173 (18.85 before), every logic case passes. | `python3 model/logic_cases.py model/params_plan.txt` |
| model bench (pump and DAC noise) | The pump's and DAC's device-noise lines read 933 and 878 fs at tt. | Each source's noise was taken as white (its 10 MHz level and its flicker) and weighted by its on-time, S·Ton/fref; noise slower than the cycle counts by the duty squared, S·Ton². | Each source's spectrum from 1 kHz to 10 GHz, its charge over its own window, folded at fref: 387 and 348 fs with the same ideal references. | `tclsh benches/model.tcl tt` before (a8c6cfd) and after (h-noise 1d8b337) |
| model bench (bias noise, DR28) | The bias block's noise was left out of the jitter. | The noise deck fed the pump and DAC from ideal 50 µA sources. | The deck runs fed from the bias block as in the pll and from ideal references; the difference in the net charge a cycle is the bias line, 506 / 676 / 444 fs at tt / slow / fast, the largest device line (pending, pump_dac_noise). | `tclsh benches/model.tcl CORNER` by hand (h-noise 1d8b337) |
| model bench (assumed inputs, DR35) | The divider's, retimer's and PFD's jitter (150 fs), the comparator's trim step and residual, and the charge after a steer change (0) were the plan's figures. | No bench measured them inside the model bench. | The bench runs its own edge decks (each node held at its crossing: its noise current over its slewing current), a comparator deck (balance at each trim code, input noise) and the steer bench's decks: div line 185 / 270 / 134 fs, trim step 0.468 / 0.549 / 0.414 mV, q_steer 0.199 / 0.264 / 0.150 fC at tt / slow / fast; only the comparator's sigma and the reference floor stay assumed. | `tclsh benches/model.tcl CORNER` by hand (h-noise 1d8b337) |
| loop bench, warm-up tune (DR33) | The placed warm-up ran −3149 / −11540 / −859 ppm off the channel at the held tune. | The pump's net UP current through the force switches (≈ 1.5 kΩ) lifts the first warm-up's tune above its hold: 0.5646 V held at 0.5125 V at tt. The bench took the hold for the tune, so the channel's tune, the calibration and the twin's scaling sat 52 mV low. | Tried on a branch (attempt 4 at cycles_correction, not merged): each warm-up reads its own tune and the channel's tune comes from the fit scaled to that oscillator (0.5588 V at tt, where the settling run locked, 0.5589 V); placed warm-ups then ran −61, −277, −2419 and −108 ppm. | `tclsh benches/loop.tcl tt` on branch h-loop (3304b75), by hand |
| loop bench, placed warm-up at a new hold (DR33) | Held 46 mV higher, the retimed edges came 9.4–12.1 VCO periods after their reference, the tune ran 67 mV above the hold (+4004 ppm) and the placement moved 2170.6 ps; a 4.5 mV hold step did the same (−2304.5 ps). | The operating point leaves the divider in another state at another hold: the first fdiv_raw edge came after 27 tank periods at 0.5125 V and after 10 at 0.5588 V, so every later edge moves by whole VCO periods. | Not mended: with a stop past four placed warm-ups the bench stopped at −108 ppm after 63 minutes at tt, so every loop row would have failed; the change was not merged. Next: the operating point at one hold (vmid started at the channel's tune, moved after the operating point, or nodesets on the divider's latches), so each hold step costs one warm-up. | the same run |
| loop bench, model_match (DR32) | step_error_pct compares the transistors with the bench's own linear loop. | The bench never reads the model bench's parameters. | Tried on the same branch: the model bench as a child in the loop's folder and the event-driven `--step` on its parameters: 8.19 % at tt (read from the run's files; the bench stopped before printing it), the model starting from its own reset, not from preset; the child took 20.4 minutes beside the warm-up on a loaded machine. Not merged with the rest (pending, model). | the same run |
| model bench (DAC map, twin's compression) | The model's DAC bow read a2 = −10.0 / −13.3 / −7.1 fC at tt / slow / fast, and its mismatch line 1483 / 2168 / 1026 fs made jitter and frac_spur miss at tt and slow; pump b's own net charge over the same 15 codes in the same runs bows only +2.2 / +2.2 / +3.0 fC. | Each code's DAC charge was read as twin a's charge (UP alone) less pump b's (UP and DAC). With no DAC to cancel it, a's pump node runs up by up to about 0.47 V through the longest UP and bends a's UP charge (a2 = −7.8 / −11.1 / −4.1 fC), a compression that no cycle of the loop sees, where the DAC and its UP share one node. | The map from pump b's own net charge: q(c) = q(32) + Icp (w(c) − w(32)) − (b(c) − b(32)), code 32's charge still a less b; the twin's reading is printed for the record. The bow is now a2 = −2.26 / −2.24 / −3.04 fC, the mismatch line 320 / 390 / 456 fs; jitter 1018.8 / 1326.3 / 1098.4 fs, frac_spur −55.27 / −52.83 / −54.75 dBc, calibration 1.958 / 2.712 / 2.432 %. On the 8 mismatch samples at tt, jitter 1053.7–1390.9 fs and frac_spur −53.77 to −34.19 dBc (five above −45: the units' own mismatch, pending frac_spur_mismatch). | `tclsh benches/model.tcl CORNER` by hand at tt, slow, fast, and `signoff sim signoff/bombus_tone.toml model --corner tt --samples 8`, on ba87586; before: the clean-clone CI run of 03dc8e3 |
| model (gain after calibration) | The jitter channel's "DAC gain after calibration" read 1.0323 at tt, as if the LMS settled 3 % high. | The figure, and the MASH line from it, left out the DAC charge's dependence on the pump node (dac_q_vt_slope), which the event-driven loop, and so the LMS, includes: at the pump-node voltages the loop holds, the DAC carries about 3 % less charge a code than at vmid (1.0323 / 1.0015). | The gain at each cycle's pump-node voltage: 1.0015 at tt; the jitter row, which takes the event-driven run's phase where it is larger, did not move. | `python3 model/run.py` on the tt parameter file of the by-hand model bench, on ba87586 |
| bench logs (every ngspice run) | A mismatch sample's model bench stopped: "edge noise: no figures for xpfd.x2.net1", though the deck had printed the figure. | ngspice's stdout and stderr went into one log; stdout is buffered and stderr is not, so the notes of the next operating point ("Note: Starting dynamic gmin stepping") landed inside the line "es_11 = 2.64286E-12", which no longer parsed. | stdout into NAME.log, stderr into NAME.err, the bench reading the log with the stderr lines after it. | `signoff sim signoff/bombus_tone.toml model --corner tt --samples 8` on 4c83fee, sample 6 |
| loop bench, placed warm-ups at a new hold (DR33) | On branch h-loop every new hold moved the divider's edges by whole VCO periods, and the bench stopped at −108 ppm after four warm-ups. | The divider's latches settle at the DC operating point, and the operating point follows vmid: 4.16 mV of vmid moved the divider's edges by 4.3 ns (about 16 VCO periods). | Every placed warm-up starts from one operating point at the channel's tune and steps to its hold at 50 ps (0–4 ps of edge move); each reads its tune, frequency and mean charge under the force's last 5 ns and sets the next one's hold, lock point and reference; the bench stops past eight. Placed within −2 / −5 / −72 ppm at tt / slow / fast. | `tclsh benches/loop.tcl tt` by hand on branch try-loop (build/test/op); `signoff sim signoff/bombus_tone.toml loop --corner tt,slow,fast` on 8323671 |
| loop bench, cycles run (operating point at the preset) | Placed at +59 ppm at tt, the correction ratio still read 2.832. | C1 keeps the operating point's voltage through the force; after the release the tune ran towards it. | The operating point at the channel's tune, and the force 30 ns (the first reference cycle's charge lifts the tune for several ns): correction ratio 0.836 / 0.922 / 0.957 at tt / slow / fast (2.907 / 2.176 / 1.956 in CI's run of 03dc8e3). | `tclsh benches/loop.tcl tt` by hand on branch try-loop (tt_r2, tt_r3); `signoff sim ... loop` on 8323671 |
| loop bench, cycles run at slow (old pump) | With the pump before this revision's cascode fingers the slow corner read −0.814: the tune under the force sat 49–55 mV above the hold with about 5 fC of net charge a cycle, and after the release the oscillator ran 400–6500 ppm fast. | Not found: the hold sat 55 mV below the operating point; a 50 ns force did not help (−1.032). | Gone with this revision's pump (0.922 at slow, placed at −5 ppm); the cause at 105 °C was not isolated. | `tclsh benches/loop.tcl slow` by hand on branch try-loop (slow_r1); `signoff sim ... loop` on 8323671 |
| loop bench, model_match (DR32) | step_error_pct compared the transistors with the bench's own linear loop. | The bench never read the model bench's parameters, so no model error could move the row. | The bench runs benches/model.tcl as a child in its model/ folder (signoff's netlist and header, two model workers) and compares the settling run's step with the event-driven model's (`model/run.py --step --preset BAND,TRIM`: the logic in preset like the deck, LMS off, the tune from the model's channel tune), four-cycle means: 9.17 / 6.63 / 14.92 % at tt / slow / fast. | `signoff sim signoff/bombus_tone.toml loop --corner tt,slow,fast` on 8323671 |
| loop bench, its model child (MODEL_PART=linear) | In the clean-clone CI run of da320ea the child at slow stopped at once: "unknown subckt" in its first oscillator deck, its header.spice empty. | The child read signoff's header from the loop's own folder while the loop's prepare_cells rewrote that file (truncated, then written) beside it: a race that its timing had missed before. | The loop hands the child a header copy of its own in the child's folder (benches/loop.tcl). | clean-clone `.ci/run` of da320ea, then of 56df1e8 |
| loop bench, model_match at fast (DR32, DR47) | In the clean-clone CI run of 860dfa6 the transistor loop's 100 ps step peaks at 1.302 against the event-driven model's 1.184: step_error_pct 22.67 at fast (limit 20; 4.92 / 5.52 at tt / slow, 11.27 at fast in CI's run of 79bc8b8). | The pump reference of 2b127a1 raised the loop's Icp at fast from 321.8 to 384.0 µA. The transistor loop rises faster (0.98 of the step at 100 ns against the model's 0.81) and overshoots more (1.30 against 1.18), and still stands at 1.22 after 375 ns (model 1.13); at slow the two agree within 0.05 all the way. The child's parameters equal the loop's own figures (Icp 385.3 / 384.0 µA, Kvco 217.2 / 218.0 MHz/V, the divider's delay 11.70 / 11.76 VCO periods), and no single change of the model's Icp, C1, C2, R or tune-line capacitance (×0.6 to ×2) meets both the rise and the peak (the least difference 14.9 % with C1 × 0.6). A run with the PFD's behavioural twin (LOOP_TWINS=pfd) settled with 28.8 ps rms of phase error, too noisy to judge. Not traced. | No circuit attempt on this row. With the divider's references half from the pump reference (the bias leaf's change for the divider chain) the row reads 18.81 % at fast in the clean-clone CI run of b8e8fdb, inside its 20 %, the transistor loop still peaking higher (1.276 against 1.184); the settling run's divider is the twin, so the change reaches it through the warm-up's fit of that twin (fdiv 11.771 VCO periods after fdiv_raw, 11.759 before) and through the pump reference's mirror line; which of them moved it is not traced. | `tclsh benches/loop.tcl fast` by hand on 05dcdd6 (the circuits of 860dfa6); `model/run.py --step` on the child's parameter file with one parameter scaled; the clean-clone CI run of b8e8fdb |
| loop bench, cycles run at slow (new pump reference) | In the clean-clone CI run of 860dfa6 the correction ratio at slow reads −0.881 (limit 0.5–2.0; 0.870 / 0.895 at tt / fast): the ten cycles' charges run 10–111 fC below the bench's prediction, most on the cycles with the lowest codes. | The placed warm-ups land within ±100 ppm (+54 ppm), but the tune under the force sits 40–52 mV above the hold at slow (0.1–1.9 mV at tt and fast), and the lock point they set (3.077 VCO periods) is far from the free settling run's (2.599). Two causes were tried: the early reference edge's UP, which runs 7 ns to the first divider edge (1.6 pC, the tune 0.90 V at 5 ns and 0.68 V at the release), and a DC current into the filter that the force sinks. The tank's own current on the tune line is 1.2–2.4 µA at slow over 0.50–0.76 V (band 9, a deck by hand), but the force's current over the last 5 ns reads +26 to +58 µA: a transient still draining at the release, not a leak. Between the runs the cycles' residuals repeat within 1 fC cycle by cycle: they follow the run's codes, not its start. | Attempt 1: the placed warm-ups drop the early edge where the train's first edge comes before the last run's first retimed edge: −0.867 at slow (six warm-ups, one more), 1.059 at fast; not kept. Attempt 2: the lock point and the hold placed on the force's measured current (i(vvmid)) instead of the pump's charge: at slow the lock point jumped by two VCO periods on the transient current and the warm-ups ran misplaced; stopped after four, not kept. Open (signoff/pending, cycles_correction). | `LOOP_DIR=build/runs/loop/slow-v2 tclsh benches/loop.tcl slow` and `fast` by hand (attempt 1), the same as slow-v3 (attempt 2), on 13f9fe4 (the circuits of 860dfa6) with each change; the tank's current from the loop's vco_cap deck at six tunes |
| model bench analysis (ngspice per-device noise) | The per-device contributions named the wrong devices (an UP switch in the DN output). | `wrdata` writes the noise1 plot's per-device vectors in the order they were made; `display` lists them sorted by name. | Names and values from one `write` raw file (`set filetype=ascii`). | the per-device deck, slow |
| model bench (DAC bits) | On the 8 mismatch samples at tt frac_spur read −56.78 to −41.36 dBc, three above −45, all at the fractional frequency (3.0 MHz on 24.02, 24.98, 25.02); set to the nominal's, the sample's bit charges alone moved sample 8 from −41.36 to −55.92 dBc and sample 4 from −44.33 to −55.91 (pump current, trim map, comparator, steer charge, window, oscillator: under 1 dB). The nominal design's fitted bits were not binary either (bit 0 −6.40 %, bit 4 +0.76 %). | Six free bits and a cubic bow were fitted to 15 codes each run with its own UP; that map turns where the UP's end passes the window's end (near code 24 at tt), a cubic cannot follow it, and the least squares put the rest into the bits: 0.3–0.6 fC of bit pattern that no unit carries (sample 8: bits 0–3 −2.27 −2.71 +0.78 −1.26 % of their weight, against +0.96 −1.08 +0.39 −0.39 % from 35 codes at one UP width, which bits and a cubic meet within 0.007 fC). | The same codes again at code 32's UP give the bits' pattern; the map is that pattern times one scale plus a bow a0 + a2 x² … a5 x⁵ (misses 0.36–0.73 fC). The 8 samples: −56.54 to −45.90 dBc (sample 8 worst); nominal −55.97 dBc, jitter 788 fs (864 before); every row of the bench met. | `signoff sim signoff/bombus_tone.toml model --corner tt --samples 8` on e67053a (before) and on branch try-spur 26fd325 (after); sample 8's pump deck by hand over codes 8–42 at both UP widths; parameter swaps with `python3 model/run.py FILE --sample` |
| CI time (5745207) | The clean-clone run took 98.6 minutes, the loop bench 50–61 minutes of simulation a corner (a third of its 130: 43) and the faults 35. | Not slower decks: the pump bench at tt took 541 / 560 / 555 / 554 s on e67053a / 43e2fdb / 4c79a8f / 36505e6, and the loop's decks the same on e67053a and 36505e6. The loop is a chain (warm-up, calibration, two or three placed warm-ups, the cycles run: 30.5 and 37.8 minutes at slow and fast by hand beside other runs), and signoff runs eight benches side by side, each model run on four workers, so the chain waited for processors; the first placed warm-up's hold came from a 1.5 kOhm prior where two runs at tt show 0.50 kOhm and a +1.9 mV offset (three warm-ups where two do); the planted icp_bits_reversed reran the whole pump bench at three corners for one DC figure. | The pump's DC figures in their own bench (`pump_dc`, seconds a corner; rows pump_icp_step and pump_updn_balance); the next hold from the offset and rf fitted on the placed warm-ups (0.5 kOhm prior); the model runs on two workers; every bench's ngspice at nice 5 but the loop's own runs. The loop's figures at slow and fast are unchanged (phase error 13.207 / 11.998 ps, correction 0.921 / 0.975). Not enough: CI's clean-clone run of 79bc8b8 took 105.0 minutes with 749 minutes of processor time (at least 94 minutes on 8 cores whatever the order), the loop 42.3–52.0 minutes a corner, its niced model child 39 minutes at fast, where the child's parameters end the loop's chain; still open (pending, ci_bench_time). | `tclsh benches/pump.tcl tt` on four commits and `tclsh benches/loop.tcl tt` on e67053a and 36505e6 side by side; `tclsh benches/loop.tcl slow` and `fast` on b2570f8; `.ci/run` on a clean clone of 79bc8b8 |
| CI time (0ffce3c) | The clean-clone run took 81.7 minutes (the hour the issue asks for): its rows 67.4 minutes with 527 processor minutes, the nine faults 12.8 more. | The rows keep the eight cores busy: the model bench's eight mismatch samples (151 processor minutes), the loop bench (167, its model child inside), the pump bench's samples and corners (98). The loop's chain is no longer the end (37–45 minutes). | The model bench reads its maps' codes on pump b alone (a third of a twin run's time): 20.1 / 18.6 / 21.1 processor minutes at tt / slow / fast and 18.4–19.3 a sample (29.3 / 27.0 / 31.2 and about 28 in CI's run of 860dfa6); the drawn pump's sign-off runs beside the synthesizer's (50 s). Not enough: still open (signoff/pending, ci_bench_time). | `.ci/run` on a clean clone of 0ffce3c; each bench's cpu_minutes (doc/benches.md, "Processor minutes") |
| planted faults (0ffce3c) | The clean-clone CI run of 0ffce3c ended SIGNOFF FAIL on two faults, every row that missed being pending: cp_cascode_gate_steer's patch failed to apply (two of three hunks), and lms_no_slow_gear printed 'FAIL slow_gear_trim_walk' but exited 0. | The pump reference of 2b127a1 resized cp's UP switches (15u), which the patch's context still held at 60u; the fault moved to the logic bench (DR46) as a command with a printed line, and signoff takes a command fault as caught only when the command fails, while the logic bench exits 0 with its failures figure for the row logic_bench. | The patch made again on this cp (the same fault: one UP switch shared by both halves, the cascodes' gates muxed between vcp and vdd by the steer; steer_change_fc 286.09 at tt by hand, limit 1); lms_no_slow_gear judged by the row logic_bench (`fails = "spec:logic_bench"`; failures 3 and more with it, 0 clean). | the clean-clone CI run of 0ffce3c (the fault's logic bench run: rtl_bench_failures = 3); `tclsh benches/steer.tcl tt` on a copy with the new patch; the clean-clone CI run of 0298cd6 (all nine faults caught, SIGNOFF OPEN, 90.6 minutes) |
| model bench | A longer warm-up in the calibration moved tt's unity trim from 47 to 48. | The second run's warm-up cycles were built at the first run's lock point. | The calibration's cycle lists as before. | `tclsh benches/model.tcl tt`, branch h3 |
| model bench | A mismatch sample would have run the ends' code maps at an empty tune. | The ends' loop paired an empty tune list with `{lo hi}`, which Tcl pads. | A name-tune list, empty on a sample. | review of branch h3 |

## Oscillator (vco_core, vco_bank_bit, vco_var, vco, coil_pi; vco bench)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| vco_core | A 16u/32u pair passes only 0.9 mA. | The pair's two gate-source voltages use the supply; the PMOS tail sits in deep triode. | Wider pair, 24u/0.3u tail units. | vco bench |
| vco_core | Low bands at slow give a false frequency. | The oscillation never sustains, and the bench reads the kick's decaying ring. | Pair 56u/400u; the bench rejects a small or decaying swing. | vco bench, slow |
| vco_var | The upper tune range is flat: Kvco ≈ 290 MHz/V below 0.48 V, 30 MHz/V above 0.58 V (tt). | The NMOS inversion varactor tunes only while the top of the tank swing minus vt exceeds Vth. | Tried: wider pair (lower common mode, less tuning), narrower pair (start-up 1.16×), larger varactor (steeper low end only). Not fixed in the first loop; mended by coupling the gates through cmim with staggered bias (rows below): Kvco 182–245 MHz/V over 0.40–0.75 V. | vco bench, tt |
| vco_core | Pair 72u/560u loses the bands' overlap at fast. | Not recorded. | Back to 56u/400u. | vco bench, fast |
| vco_var | Varactor l = 0.2 µm loses range; l = 1 µm lowers Q. | 0.2 µm: the overlap capacitance; 1 µm: more channel resistance. | l = 0.35 µm. | vco bench |
| vco_bank_bit | 40 kΩ bank bias resistors draw 0.4 mA from the tank. | The bias resistors load the tank. | 110 kΩ. | vco bench |
| vco_core, coil_pi | Start-up margin 1.39× at slow against the plan's 2.5×. | 1.2 nH at Q 10 and 1.14 V leave no headroom for more gm. | Mended: coil 1.6 nH (row below), 2.13 at slow. | start-up bench (benches/blocks/vco_startup.sp), slow |
| vco_var | Gates coupled through cmim with taps 0.833/0.917/1.0 vdd, equal slices: Kvco 194–253 MHz/V at slow, 186–215 at fast over 0.40–0.75 V. | The ≈ 0.5 V gate swing spreads each slice's C–V step over about 1 V of tune, so staggering moves little; the taps follow vdd (±0.06 V between slow and fast). | Taps and slice weights below. | `tclsh benches/vco.tcl` slow and fast, scratch sweeps |
| vco_var | Taps 0.854/0.937/1.0 vdd, equal 30 µm slices: fast's lowest Kvco 174.7 MHz/V. | Fast's taps sit higher (vdd 1.26 V): its curve starts rising inside the window. | Taps 0.854/0.92/1.0 vdd, the lowest tap's slice 1.3× larger. | `tclsh benches/vco.tcl fast` |
| vco_var | At 27.7/35.6 µm, slow's highest Kvco 250.8 MHz/V after the bench picked band 8, not 9. | Slow's smaller swing steepens its curve; with vdd taps the slow-to-fast Kvco ratio is ≈ 1.37 against the 1.39 that 180–250 allows. | All slices × 0.99: 182–245 MHz/V at every corner (thin margins). | `tclsh benches/vco.tcl` slow and fast |
| vco_core, coil_pi | Start-up gm·Rp 1.39 at slow (1.2 nH, Q 10). | Coil and the varactor's Q (≈ 12). | Coil 1.6 nH, varactor l = 0.2 µm (Q ≈ 25): gm·Rp 2.13 at slow, 1.86 at Q 8. | `tclsh benches/vco.tcl slow` |

## Buffer, output clock, bias (vcobuf, ckout, bias)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| vcobuf | The tail gets 0.5 of 1.2 mA. | The DC-coupled tank common mode (vdd/2) leaves the tail 40 mV. | AC-coupled pair, gates at 3/4 vdd. | vcobuf bench (benches/blocks/vcobuf.sp) |
| ckout | Duty 44 %. | The CML output is not symmetric about its mean, and a self-biased inverter has a gain of ≈ 1.3 at 3.7 GHz. | A resistor-loaded differential preamp first. | ckout bench (benches/blocks/ckout.sp) |
| ckout | Cross-coupled inverters latch; a two-path sum fails at slow. | The coupled nodes do not swing to the rails; in the sum, the transfer gate attenuates at mid-rail and the other path drifts off its trip point. | One path. | ckout bench; slow for the two-path sum |
| ckout | Edges 50 ps, and no switching at slow. | Too steep a taper. | Fan-outs 1 / 1.5 / 2 / 2.3 / 2.6 and a 38u/84u driver. | ckout bench |
| bias | Output 42 µA. | A high first µCox estimate. | Resistor 11 → 9.8 µm. | bias bench (benches/blocks/bias.sp), tt |
| vcobuf | With the pll's real loads the swing falls to 0.36 V at tt (0.33 V at slow). | The loads of three stage-1 units, the retimer, ckout and 30 fF a side. | Tail 1.4 mA (m = 28), within the 1.5 mA budget: 0.405 V at tt. | vcobuf bench (benches/blocks/vcobuf.sp), tt |
| ckout | On the loop's loads at 3.78 GHz: duty 45.0–46.7 %, rise 35.06 ps at slow. | The single-ended chain has too little gain and bandwidth at slow, so the rise/fall asymmetry builds up. | Tried: a stronger PMOS on the second inverter (the chain dies at slow), larger last stages (duty 41–43 %); both reverted. Open (pending rows ckout_duty_low, ckout_rise). | ckout bench, slow |
| ckout | At slow a few mV of offset at the first inverter's input stops `ck` switching; loops that sense `ck` (a sense inverter on `bp` or into `ap`, 20 k–400 k) oscillate or limit-cycle (duty 5–97 %), and moving the self-bias resistor to the driver's input leaves the chain unable to start. | At slow the stages after the first do not clip, so an offset in a node's mean is multiplied by each stage's DC gain (about 250 from `ap` to the mean of `ep`), while the clock gains about 1.4 a stage. | R1's local self-bias kept, and a weak duty loop beside it: the driver's input `ep` (five inversions on) low-passed by 100 kΩ and 150 fF (15 ns) back into `ap` through 100 kΩ; M3an 15 → 17 µm for the rise. | ckout bench, slow (trial folders of the ckout work) |
| ckout | With the duty loop the bench's eight judged cycles read 48.7–50.7 % at slow, but over a whole divider period the duty falls to 46.0 % for 2–3 cycles after each divider event. | The divider's load kick moves vcobuf's common mode; the resistor-tailed preamp passes it to `qp` and the chain amplifies it; the loop is too slow to follow. The bench's eight cycles (20–27 before, 44–51 in the first cut) held none of those cycles. | The bench judges one whole divider period (24 cycles from cycle 44, after the loop has settled): tt 51.7–52.1 %, slow 46.0–51.1 %, fast 50.9–51.0 %; the dip stays open (pending ckout_duty_low): a preamp with less common-mode gain, or both of its outputs. | `tclsh benches/lib/run_deck.tcl benches/blocks/ckout.sp CORNER`, each corner |
| bias (pump reference) | A self-biased V_GS/R reference (its own start-up) left the pump-cycles deck's operating point unsolved at every corner ("timestep too small at node ref1") when both the pump's ibp and ibn came from it; without the start-up it settled at zero current; a cascoded version failed the same way. | Two coupled self-biased loops (the reference and the pump's mirrors) with a strong start-up kick give the Newton solve no path; an uncascoded copy also tilted ibp0 against ib8 by 2–4 % with vdd. | MR1 biased from the beta multiplier (about 10 µA), its V_GS across rppd R2 ∥ R3: no loop and no start-up of its own; followers at L = 2u hold the 2:1 split. Icp·R within −2.0 / −2.6 % of tt at slow / fast (+15.5 / −15.0 % before). | `tclsh benches/pump.tcl CORNER` and a pll operating point at seven corners, branch h1 (2b127a1) |

## Pump path (pfd, dacwin, cp, dac_bit, dac_trim)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| dac_bit | `dac_bit m=32` fails in ngspice. | An instance `m` is passed into nested kit cells, which take no parameters. | The unit's logic in plain sg13_lv devices. | charge bench (benches/blocks/charge.sp) |
| dac_bit | The plan's window switch on the sink gate. | Estimate, not simulated: up to 56 unit gates charged from vbn each cycle, a code-dependent error. | The sink stays on and is steered to outa, outb or a dump. | none: an estimate, not simulated |
| dac_bit | The dump to vdd eats 36 % of a unit's charge at vt = 0.30 V. | Not recorded. | Dump into a PMOS diode, drain parked at ≈ 0.43 V, narrow steering switches. | charge bench |
| dacwin | `win` rises in 0.6 ns. | inv_4 against 63 units. | inv_2, then inv_16. | charge bench |
| cp | The pump sink in triode; then UP at 466 µA. | Not recorded. | Narrower cascode diode; 14 source units. | charge bench |
| dac_trim | Trim span 3.6× instead of 4×. | Units at a higher Vds than the master; weak-inversion current ∝ units^0.92. | Input diode 86 units, base 36. | charge bench |
| dac_trim | 3 % INL. | The sink drains kick vbn at the window edges. | 20 pF MOS decap on vbn. | charge bench |
| pfd, cp | −41 fC at zero phase. | In the PFD's reset overlap, DN first charges its drain node. | DN sink 13 units (320 µA DC): net −1.9 fC at tt. | charge bench, tt |
| cp | The first pulse after a steer change carried 2.4 fC more. | The bench's own calibration left a 13.5 % gain error, so every cycle carried ≈ 10 fC that the pump node remembered. | Two-step calibration (gain within 1–3 %). | `tclsh benches/pump.tcl tt` |
| cp | A sink of 2.5 µm fingers gave −22 % current for −9 % width. | Narrow-width threshold shift against the 5 µm diode. | 14 fingers of 5 µm. | `tclsh benches/pump.tcl` tt, slow |
| cp | The first pulse after a rest still carries +1.2 to +1.5 fC at every corner (row ≤ 1 fC). | Found later: the DAC unit's gate stacks kept the last window's charge on their internal nodes (DAC bits bench); the x nodes were not the cause. | The DAC unit's gates reordered (row below): 0.43 / 0.71 / 0.61 fC at tt / slow / fast (pump bench). | pump bench, every corner |
| cp, pfd | A −25 to −36 fC·ns dipole a cycle and 1.6–1.9 mV of common-mode ripple at fref. | The source and sink drains collapse to the rails between pulses (≈ +60 fC at UP-on, −60 fC at DN-on). | The dump path (rows below). | pump bench, tt |
| cp | UP falls across the tune window in the pulse: 442 µA at 0.30 V, 369 at the lock voltage, 190 at 0.85 V (≈ 2.4 kΩ at lock); with UP running the DAC's net charge is 24 % lower and compressive in code. | The source's drain collapses to vdd between pulses and its charge goes to the output at switch-on; the source also ran near triode (Vds ≈ 0.28 V). | The dump path and the wider cascode (rows below): in the pulse UP 363 → 346 µA over 0.40–0.75 V at tt (cp bench). | model bench, tt |
| cp | The reset pulse's DN sinks 581 µA against UP 369 µA (ratio 1.81 at slow, 2.14 at fast): ≈ −94 fC a cycle. | The sink's drain collapses to 0 V between pulses; the DN switches turned on late. | The dump path and AND2 switch gates (rows below): reset-only charge −6 to −12 fC at tt (cp bench). | model bench, every corner |
| dac_bit | The bits are heavy with their weight: bit 5 +5.5 %, bit 4 +3 % over bit 0 × its weight; code 32 carries ≈ 15.5 fC more than code 31. | Not found yet (the cp's falling UP current above is a candidate: the DAC's charge was measured with UP running). | Open (pump_repair): the model reads −28.9 dBc of fractional spur from it (−54.6 with ideal weights). | model bench and model, tt |
| lf_half | PM 46.6° and a third pole at 12 MHz once the 0.66 pF of varactor is counted. | The tune line's capacitance was not in C3 (DR10). | C3 is the varactor's tune line, R3 5 kΩ, C2/2 1.3 pF. | lf bench (benches/blocks/lf.sp), tt |
| cp | In the pulse, UP fell 539 → 454 µA over 0.40–0.75 V while DC was flat; DN was large in the reset; a ±60 fC dipole. | Between pulses the source and sink drains collapsed to the rails, and at switch-on that charge went to the output. | Source and sink run all the time: between pulses through twin switches (M12, M22) into a dump node held at the mean of outa and outb by a small buffer (M30–M34). | cp bench (benches/blocks/cp_out.sp), tt, slow, fast |
| cp | UP current falls at the top of the tune window. | vcp at 0.25 V and a 40 µm cascode left the source ≈ 0.25 V. | Cascode 80 µm, M6 4u: ≈ 0.17 V more. | cp bench, DC sweep |
| cp | The reset's DN charge 14 % short. | DN switches from a NOR of dnb: a slow turn-on, one inverter earlier than up. | AND2 gates from dn. | cp bench, tt |
| cp | 35 half-width sink units give 342 µA, not 400. | Narrow-width effect (≈ 0.85× the current per µm). | Full 5 µm units. | cp bench, tt |
| cp | At slow, UP and DN part at the top of the window: DC 380 against 403 µA at 0.75 V; reset-only charge −13 to −27 fC. | The cascode runs out of headroom at 1.14 V. | Tried: a wider M6, a wider M4, a 150 µA buffer tail; none helped. Open. | cp bench, slow |
| pump_level bench | upb and dnb at 1.44 V high and 0.24 V low, outside the rails. | `Eupb upb 0 vdd upn {vdd}` and its twin. | Not mended in pump_level.sp; cp_out.sp uses a 1 V reference node. | cp bench, first run |
| dac_bit | The first window after a rest sinks 2.6 fC less at tt (3.3 slow, 2.0 fast). | The window edge drove the bottom of the NAND stack and enb the top of the NOR stack, so their internal nodes kept the last window's charge. | The window edge next to the output in each stack: −0.72 / −0.92 / −0.53 fC. | DAC bits bench (benches/blocks/dac_bits.sp), tt, slow, fast |
| dac_bit | Large bits look 10–19 % heavy when each is measured against UP alone. | The cp delivers extra charge while a bit holds the node lower, a smaller share for larger bits (the cp near its compliance at 0.97 V with UP alone); the DAC's own charge is binary within 0.2 % of full scale with the first cp. | Not in the DAC: the model bench's method (codes near 32, not each bit against UP alone) or the cp. | DAC bits bench, tt; ideal-sink probes |
| dac_bit | The DAC's own bow 4.7 / 3.1 / 1.2 % at 0.40 / 0.575 / 0.75 V (tt), 5.7 % at fast 0.40 V. | The steer switch is in triode below ≈ 0.7 V, so its node x (≈ 5 fF) follows the pump node's code-dependent dip. | Tried: a composite sink (halves the bow, but the upper device sets the current: 15 % less and worse matching), a cascode with an ideal bias (no headroom at 0.40 V). Open: a cascode line from dac_trim (a port change) or a smaller dip. | DAC bits bench, tt, slow, fast |
| dac_bit (DR26, the cause shown) | At vt 0.40 V, tt, the net charge a cycle is flat within 0.5 fC for Φ = −2 … −0.5 and rises 4.5–5.4 fC a half step above Φ = 0: 13.00, 12.88, 12.55, 12.99, 14.92, 19.44, 24.02, 28.81, 34.19 fC for Φ = −2 … +2 (≈ 19 fC short at code 56, half the review's 38–42 fC). | Each unit's node x (≈ 5 fF) followed the pump node through its triode steer switch; the UP of a Φ > 0 pulse outlasts the 0.72 ns window, so the node closes low and x's charge goes missing. | The sink under a cascode, the window 1.1 ns (rows below). On the new cells at slow the knee is gone: 3.10 … 0.98 fC, a 4.5 fC step left between the halves. | a Φ sweep on the pump bench's cycle tools (benches/lib/cycles.tcl), calibrated, then one run at vt 0.40 V in 0.5 steps, tt, the cells of a8c6cfd; the same at slow on the new cells (script in its run folder, not committed) |
| dac_bit (the plan's switched cascodes) | With the pump node held at 0.575 V, code 32 sat 4.4 fC (1.6 %) off the line through codes 8 and 56; with vcas from an ideal source, 0.13 fC. | The active units' gate charge (≈ 1.5 fC an edge) drew vcas down with the code (7.9 mV at code 56 on 12 pF, its mean through the replica's ≈ 3.5 kΩ), and the weak-inversion sink moves ≈ 0.07 % per mV of its node; a buffer of ten times the load (≳ 150 µA) does not fit at 1.14 V. | The cascode's gate held static at vcas, the three switches above it: no gate charge on vcas, 0.01 % on the same deck, vcas dips 0.1–1.1 mV at codes 8–56 (DR38 answered by taking the load off the line). | stiff-node deck by hand, tt (not committed); DAC bits bench, tt |
| dac_bit (static cascode) | At vt 0.40 V a 65 mV dip over the window costs the code-56 charge 7.0 fC (3.0 fC at 0.575 V); a lower x, a wider cascode or wider switches do not help (6.5–11.3 fC). | The switches' node above the cascode (≈ 1.3–1.9 fF a unit) still follows the pump node. | The window at 1.1 ns (the Φ = +2 UP outlasts it by ≈ 0.2 ns, not 0.3): bow 1.647 / 1.998 / 1.338 % at tt / slow / fast, all at vt 0.40 V (0.09–0.96 % at the lock voltage and 0.75 V); open (pending, pump_dac_linearity). | dip deck by hand, tt; `tclsh benches/pump.tcl CORNER`, tt, slow, fast |
| dac_trim | With the master under the units' cascode, 36 base units gave a trim span of 4.47×, not 4×. | The master's Vds now equals the units', so the sum is linear in units (the old 0.92 power came from the Vds difference). | Base 42 units, Iu = 8 µA × (42 + t)/84: 0.502 / 1.005 / 1.956 at t = 0 / 42 / 127. | charge bench, tt |
| dacwin | Tw 0.72 ns let the Φ = +2 pulse's node close 0.13–0.145 V low (DR26). | The window ended well before the widest UP. | cmim 7.1 µm: Tw 1.11 / 1.22 / 0.98 ns at tt / slow / fast (+10 / −11 %, DR39); the units at 8 µA keep the mid-code charge at 2.67·Icp·Tvco and bring the pump level to 1.445 mA at tt (budget 1.5). | dacwin deck by hand (0.35 pF on win); charge bench and pump bench, tt |
| cp (DR27, DR28; tried on a branch, not merged) | UP and DN 6 % apart at slow at 0.75 V; the pump's device noise 2.14e-21 A²/Hz in band at tt with ideal references, 1.88e-20 fed from the bias block. | At 1.14 V the source (0.16–0.18 V), cascode (0.11–0.15 V) and switch (0.11 V) leave no room at the window's top; the mirror diodes' and the bias block's noise pass the mirrors unfiltered. | Tried: each input a diode through a replica of its output cascode, cascode 5.9× its W/L, switches 3× with a driver each, rppd and MOS capacitance on the mirror gates (≈ 27 kΩ, ≈ 40 pF, 0.15 MHz) and on the cascode gates (0.2 MHz): UP/DN within 1.1–3.1 % at tt, slow, fast, slow_bcs, fast_hot_low (pump output bench) and 1.879 % on the pump bench at slow; noise 1.04e-21 (ideal) and 6.93e-21 (bias block). Not merged: the pump calibration's Icp fell to 303 µA at slow (342 before; DC unchanged), the DN side's drains taking charge from the dump node's sag, and the pump bench at tt and fast and the loop were not run on it. The plan's 100 kΩ with ≈ 20 pF alone made the noise worse (4.9e-21 against 1.36e-21 unfiltered): the rppd's thermal noise reaches the gate below the pole. | `tclsh benches/lib/run_deck.tcl benches/blocks/cp_out.sp CORNER`, `tclsh benches/pump.tcl slow`, `tclsh benches/steer.tcl tt` (0.280 fC; the remade planted fault 141 fC), a noise deck by hand, all on branch h-cp (7f1c1af) |
| cp (the replica-cascoded pump, DR27) | With replica-cascoded mirrors (39:5) and filtered gates the pump balanced UP and DN at every corner, but its calibration read Icp 287 / 301 / 266 µA at tt / slow / fast for 390 µA at DC, and the model's bandwidth at fast fell to 2.60–2.93 MHz. | The shared cascode's drain (39 separate 12u/0.2u devices, about 0.43 pF) follows the pump node while UP is on and empties into the dump node xd when UP ends: about 60 µA of 383 µA went into it. | The cascodes as 43 shared-drain fingers of 6u/0.2u, the vcp diode 0.5u, 43:5 mirrors (430 µA at DC). Icp 339 / 351 / 322 µA; UP/DN 1.29 / 1.56 / 1.23 %; jitter 850.0 / 1086.0 / 937.2 fs, its pump line 328 / 447 / 305 fs; bandwidth 3.21–4.71 MHz over corners and channels, 5 % inside 3.0–5.0. The net charge's bow rose to 2.99 / 3.51 / 2.51 % (pump_dac_linearity). | `tclsh benches/pump.tcl CORNER`, `tclsh benches/model.tcl CORNER` by hand on branch try-cp (04c1249, the model bench of ba87586); merged |
| cp (per-path cascodes, not kept) | The steer change cost 15.5 / 19.6 fC at tt / slow. | With a cascode for each half and one for the dump, an idle cascode's source keeps draining into its output below threshold for cycles after its last pulse; after a steer change that tail goes to the other half. | Not kept: one shared cascode, steered above it. | pump bench at tt and slow on that schematic, not committed |
| dac_bit, dac_trim (unit matching) | The model's fractional spur on the 8 mismatch samples at tt read −53.77 to −34.19 dBc, five above −45: the units were 2.97 % apart at one sigma at tt, 4.61 % at slow (64 single units on one dac_trim, the kit's mismatch models). A 16× sink (24u/4u) alone made it worse, 6.08 %. | The 0.3u/0.13u cascode's threshold mismatch moves the unit's node x as much as the sink's own; the long sink's lower threshold, with the 24-unit replica, put x at 0.074 V and the sink in triode. | Sink 24u/4u, cascode 1u/0.5u, replica at 1/12 density (x back to 0.13 V), a four-unit master for the drive on vbn's 74 pF (a trim step settles to 90 % in 147 / 207 / 108 ns at tt / slow / fast, 247 ns at tt before): 0.77 / 1.58 / 0.80 % a unit; samples −53.50 to −42.01 dBc, two above −45; the DAC's noise line 422 / 450 / 455 fs (480 / 530 / 514 before). The bow rose (pump_dac_linearity 2.08 / 2.34 / 1.77 % with the old pump), and the worst samples are not the bits: sample 8's bits match within 1.2 % while its pump current is 8 % low, sample 4's bit 0 is 4.1 % off | `benches/blocks/dac_units_mc.sp` and `dac_trim_step.sp` (through `signoff sim`), pump and model benches by hand and `signoff sim signoff/bombus_tone.toml model --corner tt --samples 8`, on branch try-dac (452a842, the model bench of ba87586); merged |
| model bench (pump and DAC noise), dac_trim | The DAC's device-noise line read 450 / 456 / 484 fs at tt / slow / fast, and with the pump's 448 fs at slow the two made 639 fs against the 600 fs goal (issue 13, part 2). | dac_trim's own devices, not the sinks (dac_bit under 7 % of the line at slow): the gf filter's kT/C through the 1u/2u copies' gm/I (43 % at slow, 55 % at tt), the PMOS mirror after the trim's switches, which nothing filters (M4, M5: 19 %), and the vcas replica (M31, M32: 16 % at slow, where the units' sink node x sits at 0.09 V, near triode at 105 °C; under 1 % at tt). | Copies and input diode 0.5u/8u (133 input units: the same code-32 current at tt), PMOS mirror and replica feed at l=4u, R1 65 k (pole 0.15–0.18 MHz, beside the pump's mirror poles): DAC 258 / 288 / 270 fs; the two lines together 407 / 512 / 399 fs with the vcp diode below. The trim step settles as fast as before; the model's calibration reads 2.52 / 2.86 / 2.43 % at tt / slow / fast (1.74 / 2.62 / 1.75 before), because its trim step at the unity code is 0.0102 a code at tt against 0.0092 (the old copies' drain-voltage gain flattened it) and the +20 % start hands the slow gear more. | per-device copy of the noise deck (benches/model/noise_cp.sp with ngspice's per-device summary) at slow and tt; `tclsh benches/model.tcl CORNER` by hand on e67053a, 4c79a8f, 5755406 and 96927a1; `tclsh benches/lib/run_deck.tcl benches/blocks/dac_trim_step.sp CORNER` |
| dac_trim (vcas filter, not kept) | An rppd of 100 k between the replica and vcas took the DAC line at slow from 290 to 248 fs. | vcas follows the trim (1.6 mV a step at slow) and behind the rppd and M34 lagged a trim step: 90 % of the step after 327 ns at slow against 186 ns without, inside the fast gear's 430 ns but no longer "not delayed" (DR40). | Left out: vcas stays on the replica with M34 alone. | benches/blocks/dac_trim_step.sp with the cell swapped in, slow; per-device deck |
| dac_trim (the bias block's line) | With the long copies and the 100 k filter the bias block's line at fast rose from 196 to 223 fs (the same decks), 204 in CI before. | The copies' larger gates put the gf pole at 0.10–0.12 MHz, off the pump's mirror poles (0.15–0.18 MHz): the bias core's noise, common to the pump's and the DAC's references, cancels in the net charge only where the three transfers match (the DAC's at 100 kHz 0.77 at −43° against 0.88 at −31° before; UP 0.82 at −34°). | R1 100 k → 65 k: the pole back at 0.15–0.18 MHz, the bias line 500.7 / 281.9 / 211.6 fs at slow / tt / fast on the model bench (518.0 / 293.0 on e67053a, 200.7 on 43e2fdb at fast; in the same decks 514 / 290 / 196 before and 499 / 285 / 213 after); the rest at fast follows the copies' size (1u/2u copies in the same cell: 206 fs), which the DAC line needs. | the model runs' noise_cp decks re-run with the cell swapped in (build/ana/biasline.py), an AC transfer deck, `tclsh benches/model.tcl CORNER` on 96927a1 |
| cp (vcp diode) | The vcp diode's flicker made 14 % of the UP noise at slow (138 of 367 fs in the per-device reading). | At 0.5u/0.2u (0.1 µm²) its flicker on vcp moves the mirror's drain, which the replica cancels only below the pg pole. | M6 1.4u/0.8u, vcp within 2 mV at slow (M10's drain 5 / 12 mV less at tt / fast): 44 fs; the model's pump line 447.0 → 422.8 fs at slow, 326.4 → 314.8 at tt, 304.0 → 293.7 at fast; UP and DN at DC and the pulse charges at the window's top unchanged within 0.3 µA (cp_out bench at slow). | per-device deck; `tclsh benches/model.tcl CORNER` on 4c79a8f, 5755406, 96927a1; `tclsh benches/lib/run_deck.tcl benches/blocks/cp_out.sp slow` on 43e2fdb and 96927a1 |
| cp (mirror gm/I, not kept) | The source mirror's units at l=2u cut the UP noise only with the large vcp diode (367 → 303 fs at slow), and UP at DC then fell 1.18 % by 0.75 V and 1.80 % by 0.80 V (0.70 / 1.09 % before). | M10's drain voltage is vcp's diode less the cascode's Vgs (0.14 V at slow) whatever M10's size, so a longer unit comes near triode: the cascode's and vcp's noise reach the output more, and the window's top loses its 0.05 V of margin. | Not taken (l=1.5u: 310 fs, 0.94 / 1.46 %). What is left of the pump's line is white: M10's channel noise and R1's kT/C on pg through M10's gm, both set by the gm/I that the headroom at slow allows; CP at 1.5 times its area would take UP from 345 to 326 fs (+1600 µm²). | per-device deck and a DC sweep of the deck's pumps, slow |
| dac_bit (cascode 2u/1u, not kept) | With the unit's cascode at 2u/1u (same W/L as the trim's replica) the unit spread at DC fell from 0.755 to 0.608 % (64 units, four seeds), but on the 8 samples at tt frac_spur read −58.31 to −22.56 dBc (−56.54 to −45.90 with 1u/0.5u): sample 8 −41.99 dBc, sample 1 −22.56 dBc with 7465 fs of jitter; the nominal −53.57 dBc (−55.97). | Sample 1's steer bench read −20.3 / −33.9 fC on the steered half after a steer change (0.07 fC with 1u/0.5u), cause not found; the longer gate lifts x from 0.129 to 0.165 V (the master's stays 0.126 V), which costs headroom at the window's bottom (pump_dac_linearity 3.51 → 4.20 % at tt); sample 8's bit pattern moved for the worse. | Not kept: the cascode stays 1u/0.5u. The cascode carries about half of the unit's spread (0.52 % of 0.755 %); a larger one wants dac_trim's master cascodes and replica changed with it, so that x stays at the master's. | `tclsh benches/lib/run_deck.tcl benches/blocks/dac_units_mc.sp tt DIR mismatch` (seeds 1–4 by hand), `tclsh benches/pump.tcl tt` and `signoff sim signoff/bombus_tone.toml model --corner tt --samples 8` on branch try-spur 12409c2 |
| dac_bit (window pass gates, not kept) | On the tt mismatch samples frac_spur read −40.09 dBc on sample 6: on its pump deck (trim 42, every code at code 32's UP) bit 5 carried 1.91 fC more than 32/31 of bits 0–4 (nominal 0.08 fC); bits 2–4 were 0.9–1.6 % light, bit 5 0.2 %. Over seeds 1–8 that excess spread 0.82 fC rms about the nominal. | No one group. With each group's draws held off in every bit the excess fell by 0.50 fC (sink), 0.22 (cascode), 0.34 (steer and dump switches, dump diode) and 0.76 (gate drivers); with all of dac_bit's held off, to 0.09 fC; with cp's, dac_trim's or dacwin's held off, by under 0.06 fC. The threshold and mobility draws carry 1.37 fC of it, the width and length draws 0.43 fC. The drivers' share did not follow their area (four times their width: 0.79 fC), since each bit's window edges pass its own two-stage chain, and the length draw (2 nm on 0.13 µm, one draw for an instance whatever its m) moves them. The kit's mm_ok=0 skips a device's draws, so every later device takes its neighbour's: the groups were held off through a copy of the kit's MOS library whose off switch scales a draw to nothing but still takes it. | Tried: ga and gb passed from the shared win through a PMOS pass gate on static NAND enables (d.sa, d.sb), the dump gate one NAND from win, weak pull-downs (0.3u/1u, gate gd) taking ga and gb to vss between windows, steer switches 0.6u/0.26u (24 devices, 22 before). The drivers' share fell to 0.10 fC, the excess to 0.44 fC rms over seeds 1–8 (new draws: the two added devices move them), and the model's samples read −52.64 to −41.00 dBc; steer_change_fc 0.21 fC (steer bench), 0.61 (pump bench). Not kept: pump_dac_linearity rose to 3.87 % at tt (4.85 % with the 0.3u/0.13u switches), and the pump level to 1.660 mA, since the pass gate shortens the window the switch sees (DAC gain at trim 42 0.922 against 0.960, unity trim 52 against 47). Without the pull-downs the pass gate left ga at about |Vtp| between windows, and the first window after a steer change swung further: 9.15 fC on the steer bench. The cell stays as it was. | sample 6's pump deck by hand (benches/model/pump.sp with signoff's header for seed 6, codes 0, 31, 32 and single bits at trim 42, groups held off by mm_ok on the copy; script in the run folder, not committed); `tclsh benches/pump.tcl tt` and `tclsh benches/steer.tcl tt` on try-spur3 010866d, and with the 0.3u/0.13u switches; `signoff sim signoff/bombus_tone.toml model --corner tt --samples 8` on 010866d: the 8 samples −52.64 to −41.00 dBc, one above −45 (sample 1, its bit 4 +0.42 % and bit 5 −0.14 % of their weight), jitter 731.8–1077.1 fs; nominal −54.97 dBc, 712.6 fs |
| cp | The pulse delivered 74.6 % of the pump's DC UP current at fast and 81.4 % at slow, 6.8 points apart. | While UP is on, the cascode drain rides up with the pump node (0.54 V a volt at fast with 60 µm switches, 0.26 at slow) and that charge goes to the source's node when UP ends. | UP switches 60u → 15u: the drain follows 0.19 / 0.24 / 0.32 V a volt at slow / tt / fast, the share 82.3 / 83.4 / 79.9 % (3.5 points); 30u, 20u, L = 0.26u switches, a shorter cascode, smaller DN switches and a larger C3 each did less. | `tclsh benches/pump.tcl CORNER` and `tclsh benches/pump_dc.tcl CORNER`, branch h1 |
| pump cycles (calibration) | On the tt mismatch sample of seed 1 the calibration's second run read the DAC gain 0.58 against the first run's 0.99 and put the unity trim at 114. | The PFD's kit flip-flops settled with DN latched at that sample's operating point: DN dumped 0.72 pC into half A before the first reference edge, and the charge stayed about 40 fC a cycle high on both halves. | The deck starts the PFD reset (.ic on up, dn and their complements): trim 51 on that sample (`PUMP_SAMPLE=1 tclsh benches/pump.tcl tt`); the calibration also stops a bench where its second gain reading misses the first's prediction by more than 5 %. | model bench on the tt sample of seed 1, branch h3; pump bench by hand on main |
| dac_trim (layout) | Read part by part, the kit's latch-up rule LU.b (every part of N+Activ outside NWell within 20 µm of a substrate tie) failed in three places: the middle 1.68 µm of the vbn decap's devices 1 to 3 lay up to 20.84 µm from a tie. The kit's deck passed it, since it flags only a diffusion with no part in reach. | A 40 µm channel puts its middle 20.84 µm from the stack's side rings, and the five devices stood 10.8 µm apart with ties only at the stack's bottom and top. | A ptap strip over every second device where the channel middle lies beyond 19.5 µm of the side rings: M30's stack 2.22 µm taller, M33 moved up with it, the block's size the same; every part of the decap within 10.8 µm of a tie. | KLayout by hand on build/layout/cpdac.gds (the kit's N+Activ in PWell less its ptaps grown by 20 µm: 3 parts before, 0 on 33e6fe1); `signoff run signoff/bombus_tone_pump.toml --only drc,lvs,pex` on 33e6fe1 |

## Filter, comparator, pump level (lf_half, lf, cmp, pump)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| cmp | cmp does not resolve ±0.5 mV. | A NAND SR latch on the StrongARM nodes loads them by its state (hysteresis). | Inverters, then a NOR SR latch. | cmp bench (benches/blocks/cmp.sp) |
| cmp | Offset σ 2.7 mV. | Small latch devices behind a preamp gain of 5.5. | 2u/0.3u latch, 8u/0.3u latch inputs, 60 kΩ loads (gain ≈ 8): σ 2.0 mV. | cmp bench with the kit's mismatch models, 24 samples by hand (deck not committed; one sample's measure failed) |
| cmp | Kit NAND instances named U1 are read as distributed RC lines. | ngspice reads an instance name that begins with U as a distributed RC line. | XU1. | cmp bench |
| lf_half | The second pole falls to 8 MHz with C3 = 0.6 pF. | Not recorded. | C3 0.40 pF, R3 12 kΩ. | lf bench (benches/blocks/lf.sp) |
| lf_half, lf | The DM time constant comes out 0.50 µs, not 0.2 µs. | A leak between the pump nodes reaches C1/2 only through 2R (2R·C1/2 = 0.31 µs). | lf_half has a port on the C1/2 plate and the leak sits across the C1 plates: τ 0.201 µs. | lf bench, tt |
| cmp | With the trim first injected into op/on the comparator stuck at code 16: 21 of 42 resolve errors, −2.4 mV of offset at vmid. | The steering switches sat as cascodes near 0.63 V; the latch's kick pulled op/on below that and the switch nodes' recharge took charge from op/on after each decision, a memory of the last decision. | The trim units sink from the fold diodes a1/a2 (low impedance, not kicked): the memory back to ±0.16 mV. | cmp bench, tt |
| cmp | 0.69 mV a trim code. | A 16-unit trim diode. | 21 units: 0.47 mV at tt, ≤ 0.55 mV at slow. | cmp trim bench (benches/blocks/cmp_trim.sp), DC code sweep |
| cmp trim bench | The residual read below −0.4 mV just after the last bit. | The fold node settles slowly (43 % at 6 ns, 97 % at 20 ns). | Four reference cycles a bit (three decisions ignored), the ramp five cycles after the last bit. | cmp trim bench, tt |
| cmp | The trim's range covers ±8 mV (±4σ of 2.0 mV) at slow only (±7 mV tt, ±6.5 mV fast); the residual always lands on one side of zero, so its mean plus 3σ is 0.6–0.8 mV. | The step follows the preamp's Id/gm (0.41–0.55 mV a code over the corners); a search on the comparator's own sign leaves the offset between 0 and one step. | Tried: direct injection into op/on, a load-resistor trim, an auxiliary pair (slow/fast step ratios 1.38, 1.27, 1.47 against the 1.08 needed). Open: six bits, or an LSB toggled by the comparator's noise. | cmp trim bench, 8 mismatch samples a corner, seeds 1–3 |

## Logic (mash111, pnc)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| pnc, mash111 | Φ path 0.02 ns late at 5.0 ns (slow library). | One three-input 22-bit add. | 2e3[n−1] − e3[n−2] formed a cycle ahead: slack +0.46 ns (pnc), +0.60 ns (mash111). | OpenSTA on the kit's slow library (1.08 V, 125 °C), by hand; the flow bench is not built |
| pnc | P could glitch into the 2/3 cells. | P leaves through an adder after its register. | P formed before its delay line, leaving a register. | none: seen in the RTL's structure |
| RTL bench (tb_edge) | The RTL bench's divider produces no edges. | A reset low from time 0 has no negedge. | Reset asserted at 1 ps. | RTL bench (`tclsh rtl/tb/run.tcl`) |
| RTL bench | The code-range watch compares unsigned with signed. | A 6-bit unsigned code against a signed longint. | Converted to longint first. | RTL bench |
| pll_logic_cosim | The Verilator co-simulation hangs ngspice. | `$value$plusargs` stops its d_cosim shim. | Plusargs Icarus-only; parameters under Verilator. | d_cosim smoke deck (rtl/cosim/smoke.tcl) under Verilator |
| pnc | The code was captured on ref↓, 0.15–1.6 ns from fdiv_raw edges (DR12). | The crossing's phase was fixed at ref↓, where fdiv_raw moves with Φ and the lock offset. | Captured on ref↑ of the cycle before, moved to the outputs on ref↓: ≥ 1.575 ns after the last fdiv_raw edge, ≥ 2.492 ns before the next. | RTL bench, tb_edge |
| RTL bench | phi_bounded and code_range could not fail (DR18). | A 22-bit Φ register and a clamp that forces 8–56. | Moduli-phase equals Φ, per-cycle code error, clamp events counted. | RTL bench |
| tb_logic | The fdiv reset synchronizer stayed X. | A reset held low from time 0 gives no negedge, and the VCO is off during bias. | Reset asserted at 1 ps. | RTL bench |
| tb_edge | Every window read as unknown. | Icarus 13's $isunknown on a concatenation returned 1 for known values. | `(^{...}) === 1'bx`. | RTL bench |
| band_search | 1346 generic cells, 37 % of the logic. | Three multipliers. | One product a window, distances stored: 729 cells. | RTL bench, synth |
| lms | With a MASH 1-1 LSB and an LFSR dither, the trim's jitter stayed (451 → 454 fs) and the event jitter rose 561 → 694 fs. | The trim line comes from the sign-LMS accumulator's wander, not from ΔΣ tones; more toggling multiplies the (c − 32) charge and folds Φ's noise into the band. | Slow-gear accumulator steps every 16 cycles, first-order LSB kept: 56 fs (plan's figures). | model, plan's figures (`python3 model/run.py model/params_plan.txt`) |
| lms | Slow gear 16× slower alone: calibration residual 4.26 %. | The fast gear stopped early on noisy turns. | A turn counts after half a trim step of return: 1.44 %. | model, plan's figures |
| lms | −2.36 ns setup slack at the slow corner. | Turn tracking built on the accumulator's next value. | Tracked from the register: +1.27 ns. | OpenSTA on the kit's slow library, by hand |
| lms, seq (DR29) | After a commit 24.0 → 25.2 the gain error stayed 5.44 % 50–60 µs later while status read calibrated (logic bench on the plan's figures, the logic before the fix). | The LMS's turns were cleared only on a load, so after a commit the fast gear lasted one cycle and the slow gear (1.2 % a 16 384 cycles) was left with the 4.8 % move; a fail and the fast gear's time-out never cleared on a commit. | Each commit and each start of the fast gear restart the LMS with its accumulator kept; a commit clears every fault; the fast gear's time-out is a fault (bit 3 of the fault register): 1.16 % and 1.57 % after 24.0 → 25.2 and back. | `python3 model/logic_cases.py model/params_plan.txt` before and after; RTL bench (commit_* checks) |
| lock_det (DR30, DR37) | A loop slipping 6.7 ps a cycle read as locked. | UP and DN were sampled once, at ref↓, blind over 6.2 of the 6.67 ns, and 256 clean cycles were fewer than a slow slip spends in the blind zone. | DN sampled on ref↑ and UP on ref↓, each through two registers, 1536 clean cycles in a row (1024 missed the 2 ps-a-cycle walk): ±6.7 and ±2 ps-a-cycle walks never lock, a loop 0.5 ns early never locks, lock held 10⁵ cycles at gains 0.8, 1.0, 1.2 with the slow corner's reset. A loop held 0.5 ns late still read as locked (1466 of 3000 cycles): mended by the late sample (row below). | RTL bench, scenarios lock_det_tt and lock_det_slow |
| lock_det, pump (DR30, second attempt) | A loop held still 0.5 ns late read as locked: its widest pulse ends at about 2.23 ns at tt, before an in-lock pulse at slow with +20 % gain does (2.11 ns), so no sample on the reference's two edges tells them apart. | The lock point is known only with the cycle's Φ: the in-lock divider edge comes (L + Φ)·Tvco after ref rising. | The pump level samples UP and not DN at the DAC window's end (kit inverter, and2, dfrbpq_1; 7.3–7.6 µA), the logic counts it a miss on cycles with steer 0 (Φ < 0). The sample flips for a divider edge 0.995 / 1.085 / 0.905 ns after ref at tt / slow / fast; the latest judged in-lock edge at gain 1.2 comes 80 / 182 / −10 ps before it, a loop 0.5 ns late is caught on Φ above −0.63 / −0.21 / −0.92. RTL bench: lock_det_static_late_g1.0 0 of 6000 cycles at tt and slow, holds at gains 0.8, 1.0, 1.2 kept. Left open: gain above ≈ 1.16 before calibration at fast. | late bench (`tclsh benches/lib/run_deck.tcl benches/blocks/late.sp CORNER`), RTL bench, by hand on try-lockdet |
| lock_det (DR30, late sample's cycles) | Judging the late sample on cycles with code 31 or 32 and steer 1 (Φ in 0 … 1/6, the narrowest the code gives) judged none at all on the channels N = 24.0, 24.2, 24.25, 24.33, 24.4, 24.5, 24.67, 24.75, 24.8. | At simple fractions Φ takes a few values, none of them in 0 … 1/6 with that code; the requantizer's ±2 codes let the code bound Φ only within ±1/6. | Dropped: every cycle with steer 0 (Φ < 0) is judged, 50–75 % of cycles on every channel tried, a lower bound on Φ adds nothing, since an in-lock edge with a lower Φ comes earlier still. | a model of pnc.sv's Φ and requantizer over 25 channels, by hand |
| model (late sample) | With the late sample fed from the model's own PFD at its window's end, the logic bench's channel_change_locked_before failed: lock_o 0 on 24.0. | The model's window is the plan's 0.73 ns from ref rising, while the circuit's sample flips for divider edges 0.9–1.1 ns after it; at 24.0 the locked edge (2.67 Tvco = 0.74 ns) came after the model's window on cycles with Φ just below 0. | The model holds late_i low; the RTL bench and the loop bench judge the sample. | `python3 model/logic_cases.py model/params_plan.txt` by hand |
| pll_logic_cosim (late sample) | With a 33rd output bit (the late check beside the late miss) the smoke deck's ngspice ran 11 minutes without ending, and a 100 ns cut of it over a minute (the whole 2 µs took 7 s before). | ivlng passes no more than 32 bits back from the output vector: 32 ran, 33 stalled. | One output bit for the late sample (late_miss); the smoke deck and the loop bench count it. | `tclsh rtl/cosim/smoke.tcl` by hand |
| seq, band_search (logic_timeout) | With the fdiv clock dead the sequencer waited for ever in the band search. | It waited on the channel word's handshake, and the search on a counter echo stuck high, with no time-out. | A 64-cycle handshake time-out and a 32-cycle stop time-out, ending in a state Stopped with bit 0 of the fault register (readable at 0xb). | RTL bench, scenario dead_fdiv |
| lms | After a commit, a trim left at 0 or 127 failed on its first step, even a step away from the end. | Any step landing on an end set the fail. | Only a step into an end is a fail. | RTL bench, lms_fail |
| RTL bench (tb_logic) | The strong scenario ran at frac 647168, not 647286. | The first register write after reset was lost in the reset synchronizer. | The bench waits five cycles after reset before its first write. | RTL bench |
| lms | A coarse fast gear (64 of 2^10 a cycle) ended at once on slow's channel 25.2: lock 15.1 µs. | The DM voltage starts at zero after the comparator trim's short, so the first decision is noise, and the move the right way counted as the coarse start's turn. | The coarse start takes its direction once acc is a step from where it began. | `python3 model/run.py` on the slow parameter file, branch h2 |
| lms | With four counted turns, slow's channel 25.18 locked at 19.1 µs. | The present step's trim wanders up to two steps (≈ 19 ps) with the DM voltage's slow noise, which counts as turns. | The present gear's first turn, which carries the coarse overshoot, is not counted; two more are convergence. | the same |
| lms | Handing the slow gear the last acc, or a mean with the first turn in it, left +20 % starts on the start side: 3.05 % at fast. | The first turn carries the coarse overshoot. | The slow gear starts at the mean of the two counted turning points: calibration 1.84 / 2.22 / 1.92 % from the reset trim 52 on the baseline's files. | the same, at the three corners |
| lms | With the pump reference of 2b127a1 the calibration read 2.96 / 3.01 / 1.02 % at tt / slow / fast (limit 3): the +20 % start with the comparator at +3 sigma sat at trim 37, +1.25 % off, and touched 38, +2.52 %. | The slow gear moves acc at most 0.18 of a step in the 50–60 µs window, so the residual is where the mean of the two counted turning points lands, and the DM voltage's slow noise moves each turning point by a step or so. | Four counted turns (REVERSALS 4): 1.72 / 2.93 / 0.99 %, lock time 14.52 / 13.11 / 11.99 µs (14.52 / 12.69 / 11.90 with two). | `python3 model/run.py params.txt` on each corner's parameter file of `tclsh benches/model.tcl CORNER`, by hand on 65f87b5 |
| RTL bench (tb_logic) | lms_sign and lock_in_sequence failed on the new gears. | Both assumed a fast gear of at least 640 and 1536 cycles; it now ends after about 600. | The sign read within the first 160 cycles (or at the fast gear's end), lock read at least 1544 cycles after placement. | `tclsh rtl/tb/run.tcl`, branch h2 |
| logic bench | The logic's trim in reset read 0 from the Verilated logic. | Its registers start at 0 and the asynchronous reset acts only on a clock edge. | Reset held over two reference cycles (cosim.reset_trim). | `tclsh benches/logic.tcl`, branch h2 |

## Divider (div23_cml, cml2cmos, div23_cmos, retimer, divider)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| div23_cml | An instance `m=5` on the CML cell leaves the stage stuck. | ngspice scales the transistors but not the rppd loads. | Parallel unit instances. | divider bench |
| div23_cml | The high level droops with the clock's peak current; no p0 swallow at tt. | Latches without a tail. | A tail source a latch, the clock AC-coupled onto a bias from a clock-device replica. | divider bench, tt |
| div23_cml | 50 µA latches with 8 kΩ loads do not regenerate in half a clock period. | Not recorded. | 100 µA a latch, 5.2 kΩ, wider hold pair. | divider bench |
| div23_cml | The logic inputs' reference sits 50–70 mV off mid-swing. | Not recorded. | The reference is the common mode of the cell's own output pair. | divider bench |
| div23_cml, div23_cmos | Stage 3 in CML races at slow. | Stage 2's small ≈ 1 GHz swing clocks it. | Stage 3 in CMOS behind a cml2cmos. | divider bench, slow |
| div23_cml | Stage 1 too slow at slow with two units; p3 missed at slow. | Not recorded. | Three units; p sampled by a bare flip-flop, a stronger flip-flop for o. | divider bench, slow |
| retimer | Retiming stage 4's output on stage 2's output takes more than 4 VCO periods at slow. | Not recorded. | The retimer samples stage 2's mo directly (a CML-only path), on ckn. | divider bench, slow |
| retimer, divider | The first divider's chain delay crosses a whole VCO period between fast and tt (2.61 to 3.88 periods; second review, case 2). | Not recorded. | The short CML path above: 0.56–0.72 periods from fast to slow. 16 ps from the earlier sampling edge at fast remained; mended by differential sampling (rows below): ≥ 49 ps to the swept window's ends. | divider bench (benches/blocks/div_alt.sp) at fast and tt; fast also `signoff sim … divider --corner fast` |
| divider | 4.1 GHz at slow miscounts (fdiv_raw periods 15.8/28.2; the band search's fastest band). | Not recorded. | Mended by stage 4's pck (row below). | div_fast deck (benches/blocks/div_fast.sp), slow |
| div23_cmos, divider | At slow, 3.78 GHz, P at its latest: 5 of 10 periods wrong (27 → 19, 21 → 29). | Stage 4 loads p3 on o3 rising, only 1.69 ns after fdiv_raw. | The p flip-flop clocks on o3 falling (port pck): deadline 2.70 ns. | `tclsh benches/divider.tcl slow` |
| retimer | Input pair widened to 6u: odd moduli one short at slow. | Stage 2's mo is also stage 1's modulus input. | Reverted. | divider bench, slow |
| retimer | A series resistor at the input shrank the window to 62 ps at slow; a clock lead network cut it 240 → 217 ps at fast. | Slower data edges; less setup at slow 4.1 GHz. | Both reverted; differential sampling with a faster master: window ≥ 153 ps, margins ≥ 49 ps. | divider bench, slow and fast |
| divider | 4.1 GHz at slow miscounted. | Stage 4's p3 deadline (above). | Fixed with pck: 24.00 × 3 at 4.1 GHz, setup margin 11 ps there. | `tclsh benches/divider.tcl slow` |
| divider | 4.115 mA at fast against the 4.0 mA budget. | The faster master (+100 µA, DR16) and the new inverter. | Open (pending row divider_current). | divider bench, fast |
| divider, bias | Fed by the bias block with slow transistors and passives at −40 °C and 1.14 V, the chain counts 23 for 21 and 31 for 29 at N 24.6173 and 25.2 (3.70 and 3.79 GHz), 22 for 23 at 3.79 GHz, and 27–29 for 25 wherever P sets 25: at N 25.2 and on all four of its search trials at vmid (3.66–3.80 GHz): 11 of 37 periods wrong, fdiv_raw and fdiv alike; N 24.0 (3.59 GHz) and the trials on nint 24 count right. The divider bench, on ideal 50 µA references, never saw it. | The beta multiplier's current falls as it cools: the divider's references read 31.6 µA there where 50 µA are meant (the stages' swing 0.69 of tt's); on ideal references the same chain counts right from 38 µA. | The divider's six references each join a half from the beta multiplier and a half from the pump reference (V_GS/R on rppd), whose current rises as it cools: 44.5 µA there, 40–62 µA over the corners and four crossings, 49.9 / 48.7 / 52.0 µA at tt / slow / fast. 0 of 37 periods wrong. | `tclsh benches/chain.tcl slow_cold` by hand before and after the change (bench_sc, 37.2 processor minutes); the reference sweep on chain.sp by hand (38, 42, 46 µA); `tclsh benches/lib/run_deck.tcl benches/blocks/bias.sp CORNER` at seven corners |

