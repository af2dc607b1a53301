* Model bench: comparator trim step and noise
* The comparator's preamp with the latch in reset (clk low), inputs about the lock common mode:
* the balance input at each trim code 0 .. 31 (DC), then the noise of op - on at code 16's balance
* over its DC gain, as input-referred rms.
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vcm cm 0 @CM@
Vr vr 0 dc 0 ac 1
Ep inp cm vr 0 1
Vclk clk 0 0
Vo4 o4 0 0
Vo3 o3 0 0
Vo2 o2 0 0
Vo1 o1 0 0
Vo0 o0 0 0
Xc vdd 0 inp cm clk q o4 o3 o2 o1 o0 cmp

.control
@POINTS@
.endc
.end
