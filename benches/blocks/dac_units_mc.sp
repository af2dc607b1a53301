* DAC unit mismatch bench
* The kit's mismatch models: dac_trim and 64 single dac_bit units (m = 1), each held on into its own
* source at 0.40 V (the window's bottom) and 0.75 V (its top). Prints each unit's current against
* their mean at 0.40 V (unit_sigma_pct, the spread that the bits' weights carry) and the mean's
* move from 0.40 to 0.75 V, with the units' node x and the master's xm. Run with the kit's mismatch
* models: tclsh benches/lib/run_deck.tcl benches/blocks/dac_units_mc.sp CORNER RUNDIR mismatch
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Iit vdd iin dc 50u
* trim t = 66
Vt6 t6 0 {vdd}
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 {vdd}
Vt0 t0 0 0
Vh h 0 {vdd}
Vl l 0 0
Xtrim vdd 0 t6 t5 t4 t3 t2 t1 t0 iin vbn vcas dac_trim
Vo o 0 0.40
Xu0 vdd 0 h h h l o0 ob vbn vcas dac_bit m=1
Vo0 o0 o 0
Xu1 vdd 0 h h h l o1 ob vbn vcas dac_bit m=1
Vo1 o1 o 0
Xu2 vdd 0 h h h l o2 ob vbn vcas dac_bit m=1
Vo2 o2 o 0
Xu3 vdd 0 h h h l o3 ob vbn vcas dac_bit m=1
Vo3 o3 o 0
Xu4 vdd 0 h h h l o4 ob vbn vcas dac_bit m=1
Vo4 o4 o 0
Xu5 vdd 0 h h h l o5 ob vbn vcas dac_bit m=1
Vo5 o5 o 0
Xu6 vdd 0 h h h l o6 ob vbn vcas dac_bit m=1
Vo6 o6 o 0
Xu7 vdd 0 h h h l o7 ob vbn vcas dac_bit m=1
Vo7 o7 o 0
Xu8 vdd 0 h h h l o8 ob vbn vcas dac_bit m=1
Vo8 o8 o 0
Xu9 vdd 0 h h h l o9 ob vbn vcas dac_bit m=1
Vo9 o9 o 0
Xu10 vdd 0 h h h l o10 ob vbn vcas dac_bit m=1
Vo10 o10 o 0
Xu11 vdd 0 h h h l o11 ob vbn vcas dac_bit m=1
Vo11 o11 o 0
Xu12 vdd 0 h h h l o12 ob vbn vcas dac_bit m=1
Vo12 o12 o 0
Xu13 vdd 0 h h h l o13 ob vbn vcas dac_bit m=1
Vo13 o13 o 0
Xu14 vdd 0 h h h l o14 ob vbn vcas dac_bit m=1
Vo14 o14 o 0
Xu15 vdd 0 h h h l o15 ob vbn vcas dac_bit m=1
Vo15 o15 o 0
Xu16 vdd 0 h h h l o16 ob vbn vcas dac_bit m=1
Vo16 o16 o 0
Xu17 vdd 0 h h h l o17 ob vbn vcas dac_bit m=1
Vo17 o17 o 0
Xu18 vdd 0 h h h l o18 ob vbn vcas dac_bit m=1
Vo18 o18 o 0
Xu19 vdd 0 h h h l o19 ob vbn vcas dac_bit m=1
Vo19 o19 o 0
Xu20 vdd 0 h h h l o20 ob vbn vcas dac_bit m=1
Vo20 o20 o 0
Xu21 vdd 0 h h h l o21 ob vbn vcas dac_bit m=1
Vo21 o21 o 0
Xu22 vdd 0 h h h l o22 ob vbn vcas dac_bit m=1
Vo22 o22 o 0
Xu23 vdd 0 h h h l o23 ob vbn vcas dac_bit m=1
Vo23 o23 o 0
Xu24 vdd 0 h h h l o24 ob vbn vcas dac_bit m=1
Vo24 o24 o 0
Xu25 vdd 0 h h h l o25 ob vbn vcas dac_bit m=1
Vo25 o25 o 0
Xu26 vdd 0 h h h l o26 ob vbn vcas dac_bit m=1
Vo26 o26 o 0
Xu27 vdd 0 h h h l o27 ob vbn vcas dac_bit m=1
Vo27 o27 o 0
Xu28 vdd 0 h h h l o28 ob vbn vcas dac_bit m=1
Vo28 o28 o 0
Xu29 vdd 0 h h h l o29 ob vbn vcas dac_bit m=1
Vo29 o29 o 0
Xu30 vdd 0 h h h l o30 ob vbn vcas dac_bit m=1
Vo30 o30 o 0
Xu31 vdd 0 h h h l o31 ob vbn vcas dac_bit m=1
Vo31 o31 o 0
Xu32 vdd 0 h h h l o32 ob vbn vcas dac_bit m=1
Vo32 o32 o 0
Xu33 vdd 0 h h h l o33 ob vbn vcas dac_bit m=1
Vo33 o33 o 0
Xu34 vdd 0 h h h l o34 ob vbn vcas dac_bit m=1
Vo34 o34 o 0
Xu35 vdd 0 h h h l o35 ob vbn vcas dac_bit m=1
Vo35 o35 o 0
Xu36 vdd 0 h h h l o36 ob vbn vcas dac_bit m=1
Vo36 o36 o 0
Xu37 vdd 0 h h h l o37 ob vbn vcas dac_bit m=1
Vo37 o37 o 0
Xu38 vdd 0 h h h l o38 ob vbn vcas dac_bit m=1
Vo38 o38 o 0
Xu39 vdd 0 h h h l o39 ob vbn vcas dac_bit m=1
Vo39 o39 o 0
Xu40 vdd 0 h h h l o40 ob vbn vcas dac_bit m=1
Vo40 o40 o 0
Xu41 vdd 0 h h h l o41 ob vbn vcas dac_bit m=1
Vo41 o41 o 0
Xu42 vdd 0 h h h l o42 ob vbn vcas dac_bit m=1
Vo42 o42 o 0
Xu43 vdd 0 h h h l o43 ob vbn vcas dac_bit m=1
Vo43 o43 o 0
Xu44 vdd 0 h h h l o44 ob vbn vcas dac_bit m=1
Vo44 o44 o 0
Xu45 vdd 0 h h h l o45 ob vbn vcas dac_bit m=1
Vo45 o45 o 0
Xu46 vdd 0 h h h l o46 ob vbn vcas dac_bit m=1
Vo46 o46 o 0
Xu47 vdd 0 h h h l o47 ob vbn vcas dac_bit m=1
Vo47 o47 o 0
Xu48 vdd 0 h h h l o48 ob vbn vcas dac_bit m=1
Vo48 o48 o 0
Xu49 vdd 0 h h h l o49 ob vbn vcas dac_bit m=1
Vo49 o49 o 0
Xu50 vdd 0 h h h l o50 ob vbn vcas dac_bit m=1
Vo50 o50 o 0
Xu51 vdd 0 h h h l o51 ob vbn vcas dac_bit m=1
Vo51 o51 o 0
Xu52 vdd 0 h h h l o52 ob vbn vcas dac_bit m=1
Vo52 o52 o 0
Xu53 vdd 0 h h h l o53 ob vbn vcas dac_bit m=1
Vo53 o53 o 0
Xu54 vdd 0 h h h l o54 ob vbn vcas dac_bit m=1
Vo54 o54 o 0
Xu55 vdd 0 h h h l o55 ob vbn vcas dac_bit m=1
Vo55 o55 o 0
Xu56 vdd 0 h h h l o56 ob vbn vcas dac_bit m=1
Vo56 o56 o 0
Xu57 vdd 0 h h h l o57 ob vbn vcas dac_bit m=1
Vo57 o57 o 0
Xu58 vdd 0 h h h l o58 ob vbn vcas dac_bit m=1
Vo58 o58 o 0
Xu59 vdd 0 h h h l o59 ob vbn vcas dac_bit m=1
Vo59 o59 o 0
Xu60 vdd 0 h h h l o60 ob vbn vcas dac_bit m=1
Vo60 o60 o 0
Xu61 vdd 0 h h h l o61 ob vbn vcas dac_bit m=1
Vo61 o61 o 0
Xu62 vdd 0 h h h l o62 ob vbn vcas dac_bit m=1
Vo62 o62 o 0
Xu63 vdd 0 h h h l o63 ob vbn vcas dac_bit m=1
Vo63 o63 o 0
Vob ob 0 0.40
.control
op
let s1 = 0
let s2 = 0
let s1 = s1 + i(vo0)
let s2 = s2 + i(vo0)^2
let s1 = s1 + i(vo1)
let s2 = s2 + i(vo1)^2
let s1 = s1 + i(vo2)
let s2 = s2 + i(vo2)^2
let s1 = s1 + i(vo3)
let s2 = s2 + i(vo3)^2
let s1 = s1 + i(vo4)
let s2 = s2 + i(vo4)^2
let s1 = s1 + i(vo5)
let s2 = s2 + i(vo5)^2
let s1 = s1 + i(vo6)
let s2 = s2 + i(vo6)^2
let s1 = s1 + i(vo7)
let s2 = s2 + i(vo7)^2
let s1 = s1 + i(vo8)
let s2 = s2 + i(vo8)^2
let s1 = s1 + i(vo9)
let s2 = s2 + i(vo9)^2
let s1 = s1 + i(vo10)
let s2 = s2 + i(vo10)^2
let s1 = s1 + i(vo11)
let s2 = s2 + i(vo11)^2
let s1 = s1 + i(vo12)
let s2 = s2 + i(vo12)^2
let s1 = s1 + i(vo13)
let s2 = s2 + i(vo13)^2
let s1 = s1 + i(vo14)
let s2 = s2 + i(vo14)^2
let s1 = s1 + i(vo15)
let s2 = s2 + i(vo15)^2
let s1 = s1 + i(vo16)
let s2 = s2 + i(vo16)^2
let s1 = s1 + i(vo17)
let s2 = s2 + i(vo17)^2
let s1 = s1 + i(vo18)
let s2 = s2 + i(vo18)^2
let s1 = s1 + i(vo19)
let s2 = s2 + i(vo19)^2
let s1 = s1 + i(vo20)
let s2 = s2 + i(vo20)^2
let s1 = s1 + i(vo21)
let s2 = s2 + i(vo21)^2
let s1 = s1 + i(vo22)
let s2 = s2 + i(vo22)^2
let s1 = s1 + i(vo23)
let s2 = s2 + i(vo23)^2
let s1 = s1 + i(vo24)
let s2 = s2 + i(vo24)^2
let s1 = s1 + i(vo25)
let s2 = s2 + i(vo25)^2
let s1 = s1 + i(vo26)
let s2 = s2 + i(vo26)^2
let s1 = s1 + i(vo27)
let s2 = s2 + i(vo27)^2
let s1 = s1 + i(vo28)
let s2 = s2 + i(vo28)^2
let s1 = s1 + i(vo29)
let s2 = s2 + i(vo29)^2
let s1 = s1 + i(vo30)
let s2 = s2 + i(vo30)^2
let s1 = s1 + i(vo31)
let s2 = s2 + i(vo31)^2
let s1 = s1 + i(vo32)
let s2 = s2 + i(vo32)^2
let s1 = s1 + i(vo33)
let s2 = s2 + i(vo33)^2
let s1 = s1 + i(vo34)
let s2 = s2 + i(vo34)^2
let s1 = s1 + i(vo35)
let s2 = s2 + i(vo35)^2
let s1 = s1 + i(vo36)
let s2 = s2 + i(vo36)^2
let s1 = s1 + i(vo37)
let s2 = s2 + i(vo37)^2
let s1 = s1 + i(vo38)
let s2 = s2 + i(vo38)^2
let s1 = s1 + i(vo39)
let s2 = s2 + i(vo39)^2
let s1 = s1 + i(vo40)
let s2 = s2 + i(vo40)^2
let s1 = s1 + i(vo41)
let s2 = s2 + i(vo41)^2
let s1 = s1 + i(vo42)
let s2 = s2 + i(vo42)^2
let s1 = s1 + i(vo43)
let s2 = s2 + i(vo43)^2
let s1 = s1 + i(vo44)
let s2 = s2 + i(vo44)^2
let s1 = s1 + i(vo45)
let s2 = s2 + i(vo45)^2
let s1 = s1 + i(vo46)
let s2 = s2 + i(vo46)^2
let s1 = s1 + i(vo47)
let s2 = s2 + i(vo47)^2
let s1 = s1 + i(vo48)
let s2 = s2 + i(vo48)^2
let s1 = s1 + i(vo49)
let s2 = s2 + i(vo49)^2
let s1 = s1 + i(vo50)
let s2 = s2 + i(vo50)^2
let s1 = s1 + i(vo51)
let s2 = s2 + i(vo51)^2
let s1 = s1 + i(vo52)
let s2 = s2 + i(vo52)^2
let s1 = s1 + i(vo53)
let s2 = s2 + i(vo53)^2
let s1 = s1 + i(vo54)
let s2 = s2 + i(vo54)^2
let s1 = s1 + i(vo55)
let s2 = s2 + i(vo55)^2
let s1 = s1 + i(vo56)
let s2 = s2 + i(vo56)^2
let s1 = s1 + i(vo57)
let s2 = s2 + i(vo57)^2
let s1 = s1 + i(vo58)
let s2 = s2 + i(vo58)^2
let s1 = s1 + i(vo59)
let s2 = s2 + i(vo59)^2
let s1 = s1 + i(vo60)
let s2 = s2 + i(vo60)^2
let s1 = s1 + i(vo61)
let s2 = s2 + i(vo61)^2
let s1 = s1 + i(vo62)
let s2 = s2 + i(vo62)^2
let s1 = s1 + i(vo63)
let s2 = s2 + i(vo63)^2
let m = s1/64
let sd = sqrt(s2/64 - m^2)
let sig = 100*sd/abs(m)
let iu = -1e6*m
echo "unit_ua = $&iu"
echo "unit_sigma_pct = $&sig"
let xa = v(xu0.x)
let xm = v(xtrim.xm)
let xr = v(xtrim.xr)
echo "x_v = $&xa"
echo "xm_v = $&xm"
echo "xr_v = $&xr"
set m40 = "$&m"
alter vo dc = 0.75
alter vob dc = 0.75
op
let s1 = 0
let s1 = s1 + i(vo0)
let s1 = s1 + i(vo1)
let s1 = s1 + i(vo2)
let s1 = s1 + i(vo3)
let s1 = s1 + i(vo4)
let s1 = s1 + i(vo5)
let s1 = s1 + i(vo6)
let s1 = s1 + i(vo7)
let s1 = s1 + i(vo8)
let s1 = s1 + i(vo9)
let s1 = s1 + i(vo10)
let s1 = s1 + i(vo11)
let s1 = s1 + i(vo12)
let s1 = s1 + i(vo13)
let s1 = s1 + i(vo14)
let s1 = s1 + i(vo15)
let s1 = s1 + i(vo16)
let s1 = s1 + i(vo17)
let s1 = s1 + i(vo18)
let s1 = s1 + i(vo19)
let s1 = s1 + i(vo20)
let s1 = s1 + i(vo21)
let s1 = s1 + i(vo22)
let s1 = s1 + i(vo23)
let s1 = s1 + i(vo24)
let s1 = s1 + i(vo25)
let s1 = s1 + i(vo26)
let s1 = s1 + i(vo27)
let s1 = s1 + i(vo28)
let s1 = s1 + i(vo29)
let s1 = s1 + i(vo30)
let s1 = s1 + i(vo31)
let s1 = s1 + i(vo32)
let s1 = s1 + i(vo33)
let s1 = s1 + i(vo34)
let s1 = s1 + i(vo35)
let s1 = s1 + i(vo36)
let s1 = s1 + i(vo37)
let s1 = s1 + i(vo38)
let s1 = s1 + i(vo39)
let s1 = s1 + i(vo40)
let s1 = s1 + i(vo41)
let s1 = s1 + i(vo42)
let s1 = s1 + i(vo43)
let s1 = s1 + i(vo44)
let s1 = s1 + i(vo45)
let s1 = s1 + i(vo46)
let s1 = s1 + i(vo47)
let s1 = s1 + i(vo48)
let s1 = s1 + i(vo49)
let s1 = s1 + i(vo50)
let s1 = s1 + i(vo51)
let s1 = s1 + i(vo52)
let s1 = s1 + i(vo53)
let s1 = s1 + i(vo54)
let s1 = s1 + i(vo55)
let s1 = s1 + i(vo56)
let s1 = s1 + i(vo57)
let s1 = s1 + i(vo58)
let s1 = s1 + i(vo59)
let s1 = s1 + i(vo60)
let s1 = s1 + i(vo61)
let s1 = s1 + i(vo62)
let s1 = s1 + i(vo63)
let m75 = s1/64
let dm = 100*(m75/$m40 - 1)
echo "mean_0p75_vs_0p40_pct = $&dm"
let xa = v(xu0.x)
echo "x_0p75_v = $&xa"
.endc
.end
