* Bias bench
* The beta multiplier's outputs (ib0-ib7, ib9, ib11) and the pump reference's (ib8, ib10, ibp0),
* their power-down and start-up; and the pump reference against the filter's rppd: ibp0 times
* R, the loop filter's R (half of lf_half's series rppd, w=1u l=36.3u), which the reference keeps
* flat over corners so that the pump's Icp R does (design review, DR20, DR47)
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vss vss 0 0
* pd high for 0.5 us, then falls
Vpd pd 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0)
X1 vdd vss pd o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 op0 bias
Vm0 o0 l0 0
XMl0 l0 l0 vss vss sg13_lv_nmos w=2u l=0.26u
Vm1 o1 l1 0
XMl1 l1 l1 vss vss sg13_lv_nmos w=2u l=0.26u
Vm2 o2 l2 0
XMl2 l2 l2 vss vss sg13_lv_nmos w=2u l=0.26u
Vm3 o3 l3 0
XMl3 l3 l3 vss vss sg13_lv_nmos w=2u l=0.26u
Vm4 o4 l4 0
XMl4 l4 l4 vss vss sg13_lv_nmos w=2u l=0.26u
Vm5 o5 l5 0
XMl5 l5 l5 vss vss sg13_lv_nmos w=2u l=0.26u
Vm6 o6 l6 0
XMl6 l6 l6 vss vss sg13_lv_nmos w=2u l=0.26u
Vm7 o7 l7 0
XMl7 l7 l7 vss vss sg13_lv_nmos w=2u l=0.26u
Vm8 o8 l8 0
XMl8 l8 l8 vss vss sg13_lv_nmos w=2u l=0.26u
Vm9 o9 l9 0
XMl9 l9 l9 vss vss sg13_lv_nmos w=2u l=0.26u
Vm10 o10 l10 0
XMl10 l10 l10 vss vss sg13_lv_nmos w=2u l=0.26u
Vm11 o11 l11 0
XMl11 l11 l11 vss vss sg13_lv_nmos w=2u l=0.26u
Vmp0 pl op0 0
XMlp pl pl vdl vdl sg13_lv_pmos w=8u l=0.26u
* second copy: pd = 0, vdd ramps 0 -> vdd in 1 us
Vdr vdr 0 PWL(0 0 1u {vdd})
Vz z 0 0
X2 vdr vss z r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 rp0 bias
XMr0 r0 r0 vss vss sg13_lv_nmos w=2u l=0.26u
XMr1 r1 r1 vss vss sg13_lv_nmos w=2u l=0.26u
XMr2 r2 r2 vss vss sg13_lv_nmos w=2u l=0.26u
XMr3 r3 r3 vss vss sg13_lv_nmos w=2u l=0.26u
XMr4 r4 r4 vss vss sg13_lv_nmos w=2u l=0.26u
XMr5 r5 r5 vss vss sg13_lv_nmos w=2u l=0.26u
XMr6 r6 r6 vss vss sg13_lv_nmos w=2u l=0.26u
XMr7 r7 r7 vss vss sg13_lv_nmos w=2u l=0.26u
XMr8 r8 r8 vss vss sg13_lv_nmos w=2u l=0.26u
XMr9 r9 r9 vss vss sg13_lv_nmos w=2u l=0.26u
XMr10 r10 r10 vss vss sg13_lv_nmos w=2u l=0.26u
XMr11 r11 r11 vss vss sg13_lv_nmos w=2u l=0.26u
Vmr0 rq rp0 0
XMrp rq rq vdr vdr sg13_lv_pmos w=8u l=0.26u
* the filter's series rppd (lf_half R1: 2R), at 1 V
Vrf rf 0 1
XRf rf 0 0 rppd w=1u l=36.3u m=1 b=0
.control
set num_threads=1
option method=trap
tran 1n 3u 0 2n
meas tran ipd avg i(vdd) from=0.3u to=0.5u
let i_pd_ua = -ipd*1e6
echo "i_pd_ua = $&i_pd_ua"
meas tran ibpd avg i(vm0) from=0.3u to=0.5u
meas tran ibppd avg i(vmp0) from=0.3u to=0.5u
let ib_pd_ua = ibpd*1e6
let ibp0_pd_ua = ibppd*1e6
echo "ib_pd_ua = $&ib_pd_ua"
echo "ibp0_pd_ua = $&ibp0_pd_ua"
let isum = 0
let imin = 1
let imax = 0
meas tran ib0 avg i(vm0) from=2.8u to=3u
let ib0_ua = ib0*1e6
echo "ib0_ua = $&ib0_ua"
let isum = isum + ib0
if ib0 < imin
  let imin = ib0
end
if ib0 > imax
  let imax = ib0
end
meas tran ib1 avg i(vm1) from=2.8u to=3u
let ib1_ua = ib1*1e6
echo "ib1_ua = $&ib1_ua"
let isum = isum + ib1
if ib1 < imin
  let imin = ib1
end
if ib1 > imax
  let imax = ib1
end
meas tran ib2 avg i(vm2) from=2.8u to=3u
let ib2_ua = ib2*1e6
echo "ib2_ua = $&ib2_ua"
let isum = isum + ib2
if ib2 < imin
  let imin = ib2
end
if ib2 > imax
  let imax = ib2
end
meas tran ib3 avg i(vm3) from=2.8u to=3u
let ib3_ua = ib3*1e6
echo "ib3_ua = $&ib3_ua"
let isum = isum + ib3
if ib3 < imin
  let imin = ib3
end
if ib3 > imax
  let imax = ib3
end
meas tran ib4 avg i(vm4) from=2.8u to=3u
let ib4_ua = ib4*1e6
echo "ib4_ua = $&ib4_ua"
let isum = isum + ib4
if ib4 < imin
  let imin = ib4
end
if ib4 > imax
  let imax = ib4
end
meas tran ib5 avg i(vm5) from=2.8u to=3u
let ib5_ua = ib5*1e6
echo "ib5_ua = $&ib5_ua"
let isum = isum + ib5
if ib5 < imin
  let imin = ib5
end
if ib5 > imax
  let imax = ib5
end
meas tran ib6 avg i(vm6) from=2.8u to=3u
let ib6_ua = ib6*1e6
echo "ib6_ua = $&ib6_ua"
let isum = isum + ib6
if ib6 < imin
  let imin = ib6
end
if ib6 > imax
  let imax = ib6
end
meas tran ib7 avg i(vm7) from=2.8u to=3u
let ib7_ua = ib7*1e6
echo "ib7_ua = $&ib7_ua"
let isum = isum + ib7
if ib7 < imin
  let imin = ib7
end
if ib7 > imax
  let imax = ib7
end
meas tran ib8 avg i(vm8) from=2.8u to=3u
let ib8_ua = ib8*1e6
echo "ib8_ua = $&ib8_ua"
let isum = isum + ib8
if ib8 < imin
  let imin = ib8
end
if ib8 > imax
  let imax = ib8
end
meas tran ib9 avg i(vm9) from=2.8u to=3u
let ib9_ua = ib9*1e6
echo "ib9_ua = $&ib9_ua"
let isum = isum + ib9
if ib9 < imin
  let imin = ib9
end
if ib9 > imax
  let imax = ib9
end
meas tran ib10 avg i(vm10) from=2.8u to=3u
let ib10_ua = ib10*1e6
echo "ib10_ua = $&ib10_ua"
let isum = isum + ib10
if ib10 < imin
  let imin = ib10
end
if ib10 > imax
  let imax = ib10
end
meas tran ib11 avg i(vm11) from=2.8u to=3u
let ib11_ua = ib11*1e6
echo "ib11_ua = $&ib11_ua"
let isum = isum + ib11
if ib11 < imin
  let imin = ib11
end
if ib11 > imax
  let imax = ib11
end
meas tran ibp avg i(vmp0) from=2.8u to=3u
let ibp0_ua = ibp*1e6
echo "ibp0_ua = $&ibp0_ua"
meas tran irf avg i(vrf) from=2.8u to=3u
let r_kohm = -1/irf/2/1000
echo "r_kohm = $&r_kohm"
let ibp0_r_v = ibp*r_kohm*1000
echo "ibp0_r_v = $&ibp0_r_v"
let ib_min_ua = imin*1e6
let ib_max_ua = imax*1e6
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
meas tran itot avg i(vdd) from=2.8u to=3u
let i_core_ma = (-itot - isum)*1e3
echo "i_core_ma = $&i_core_ma"
* start-up: time from pd falling (0.5 us) to ib0 within 5 % of final; same for the ramp copy from its end (1 us)
let i95 = 0.95*ib0
meas tran tpd when i(vm0)=$&i95 rise=1 td=0.5u
let tsu_pd_ns = (tpd-0.501u)*1e9
echo "tsu_pd_ns = $&tsu_pd_ns"
meas tran ir0 avg i(vmr0) from=2.8u to=3u
let ibr_ua = ir0*1e6
echo "ibp0_ramp_ua = $&ibr_ua"
let i95r = 0.95*ir0
meas tran tr when i(vmr0)=$&i95r rise=1
let tsu_ramp_ns = (tr-1u)*1e9
echo "tsu_ramp_ns = $&tsu_ramp_ns"
let ok = (ib_min_ua gt 35)*(ib_max_ua lt 70)*(ibr_ua gt 35)*(tsu_pd_ns lt 1000)*(tsu_ramp_ns lt 1000)*(i_pd_ua lt 1)*(abs(ib_pd_ua) lt 0.1)*(abs(ibp0_pd_ua) lt 0.1)
echo "startup_ok = $&ok"
.endc
.end
