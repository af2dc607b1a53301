* vco -- the LC oscillator level: core, two varactor halves, 4-bit band bank (coil outside, on tp/tn).
* Ports: vdd vss tp tn vta vtb b3 b2 b1 b0 ibias. Band code B = b[3:0]; B = 0 is the highest band.
* Measured (benches/vco.tcl, Cwire_buf 15 fF a side): bands 3.47-3.88 GHz at tt, 3.39-3.86 slow,
* 3.52-3.89 fast; overlap >= 1.36 band steps; tail 3.3 mA tt; tank CM ~0.52 V.
* Design notes (cause -> fix):
* - 16u/32u pair passed 0.9 mA: the pair's Vgs stack left the PMOS tail in deep triode -> pair 56u/400u,
*   tail unit 24u/0.3u.
* - slow, low bands: no sustained oscillation (a decaying ring was read as a frequency) -> wider
*   pair; the bench now rejects a swing < 0.2 Vpp or one that decays.
* - the varactor tunes only while tank top (~1.0 V) - vt > Vth: above vt ~0.5 V Kvco falls to
*   30-60 MHz/V. A wider NMOS pair lowers the CM and the tuning; a narrow one loses start-up.
*   Kept: 56u NMOS; the tune window of the interface is the open point.
* - 72u/560u pair: start-up margin 1.7 but the fast corner's bands no longer overlapped -> reverted.
* - bank bias 40 kOhm drew 0.4 mA from the tank with all bits on -> 110 kOhm.
.subckt vco vdd vss tp tn vta vtb b3 b2 b1 b0 ibias
* negative resistance, fixed tank C and the tail mirror from ib0 (50 uA in)
Xcore vdd vss tp tn ibias vco_core
* varactor half A, on the loop filter's half A tune line
Xvara tp tn vta vss vco_var
* varactor half B, on half B
Xvarb tp tn vtb vss vco_var
* band bank, binary weighted by m: b3 = 8 units ... b0 = 1 unit (one unit = one band step)
Xbank3 tp tn b3 vss vco_bank_bit m=8
Xbank2 tp tn b2 vss vco_bank_bit m=4
Xbank1 tp tn b1 vss vco_bank_bit m=2
Xbank0 tp tn b0 vss vco_bank_bit m=1
* tank route core - bank - varactors, ~50 um a side at 0.2 fF/um
Cwire_tp tp vss 10f
Cwire_tn tn vss 10f
.ends vco
