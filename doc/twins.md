# Behavioural twins

Each block of the loop has a behavioural twin in `spice/behav/` with the same ports, which a bench
swaps in for the transistor block (`bench::use_twins`; the loop bench's `LOOP_TWINS`). You use them
to run the loop in minutes where transistors take hours, and as the reference for the model. This
page says what each twin does; the twins' files carry only labels.

## bias

Ideal 50 uA references.

## ckout

An ideal CML-to-CMOS converter.

## divider

A modulus counter on the VCO clock, a d_state machine. State s counts VCO edges; the next state is 0 once s+1 >= 16 + P, so the P present at the count's end sets the period just ending: P written after fdiv_raw rises (edge k) sets the length of the period from edge k to edge k+1 (as the transistor divider). fdiv_raw is high for states 0..7; fdiv, the retimed edge, for states 13..20 (the transistor divider retimes stage 2's mo, 13.5 VCO periods after fdiv_raw's launching edge). The state table divider.state is written into the run folder by benches/lib/bench.tcl (bench::divider_state).

## pfd

Two reset flip-flops, AND reset after a 150 ps delay.

## pump

Ideal pump and DAC currents, ideal split filter, ideal comparator. Icp = 400 uA; the DAC sinks code*Iu*(0.5 + 1.5 t/127) during the window Tw after ref rises; steer = 1 sends both to half A. Filter halves: 2R = 9.4k + C1/2 = 33p, C2/2 = 1.7p, R3 = 2k / C3 = 2.4p (pole 33 MHz); DM leak 11.4k between the C1 nodes (tau ~ 0.2 us).

## vco

The oscillator as an ideal phase integrator. Ports as the transistor level (doc/interfaces.md). f = fb0 - B*fstep + kvco*(vcm - vmid), vcm = (vta + vtb)/2: the common mode tunes, the differential mode does nothing (the split varactor). The phase node ph counts cycles (1 V a cycle on 1 F); the deck sets .ic v(x….ph)=0.

## vcobuf

A limiting CML buffer, high = vdd, low = vdd - 0.4 V.

## vcodiv

Oscillator and divider as one block, fitted per corner by the loop bench: no 3.7 GHz waveform. The loop bench's fit defines .func vcodiv_f(v), the band in use from tune to Hz (both halves tied), and .param vcodiv_f0 (N fref), vcodiv_ct (tune-line capacitance a half) and vcodiv_dr (fdiv after fdiv_raw, VCO periods). w is the edge width in VCO periods: wide enough that a 50 ps step resolves it; kit buffers sharpen it.
