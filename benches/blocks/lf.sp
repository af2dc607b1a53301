* Loop filter bench
.include header.spice
.include cells.spice
.param vmidv={vdd/2-0.025}
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmidv}
Vlo lo 0 0
* varactor tune-line capacitance a half (oscillator bench: about 0.66 pF at tt) and its route
.param cvar=0.69p

* 1) one half alone: AC current into its pump node (1 G to vmid only sets the DC point)
Xh hin hvt 0 hc1 lf_half
Cvh hvt 0 {cvar}
Rbh hin vmid 1G
Ih 0 hin dc 0 ac 1

* 2) common mode: equal AC currents into both pump nodes of the whole filter
Xc cina cinb cvta cvtb lo vmid 0 vdd lf
Cvca cvta 0 {cvar}
Cvcb cvtb 0 {cvar}
Rbca cina vmid 1G
Rbcb cinb vmid 1G
Ica 0 cina dc 0 ac 0.5
Icb 0 cinb dc 0 ac 0.5

* 3) differential mode: 1 pC DM charge (10 uA for 100 ns), then the free decay
Xd dina dinb dvta dvtb lo vmid 0 vdd lf
Cvda dvta 0 {cvar}
Cvdb dvtb 0 {cvar}
Rbda dina vmid 1G
Rbdb dinb vmid 1G
Ida 0 dina pulse(0 10u 10n 1n 1n 100n 1)
Idb dinb 0 pulse(0 10u 10n 1n 1n 100n 1)

* 4) force: halves start at 0.30 V and vdd-0.35 V, force rises at 0.2 us and falls at 4 us
Xf fina finb fvta fvtb fforce vmid 0 vdd lf
Cvfa fvta 0 {cvar}
Cvfb fvtb 0 {cvar}
Vf fforce 0 pulse(0 {vdd} 0.2u 0.1n 0.1n 3.8u 100u)
.ic v(fina)=0.30 v(xf.c1a)=0.30 v(fvta)=0.30 v(finb)={vdd-0.35} v(xf.c1b)={vdd-0.35} v(fvtb)={vdd-0.35}

.control
* Zero and poles from the phase peak of Z
* b = (1 + sin pk)/(1 - sin pk) = (C1 + C2)/C2, zero = f_pk/sqrt(b), pole = f_pk sqrt(b);
* C2 so read includes the varactor's share below the third pole (c2_eff)
ac dec 50 1k 1g
let zh = v(hin)
let zc = v(cina)
let phc = 180/pi*cph(zc) + 90
let phh = 180/pi*cph(zh) + 90
let mzc = mag(zc)
let mzh = mag(zh)
meas ac zc10k find mzc at=10k
meas ac zh10k find mzh at=10k
let ct_pf = 1e12/(2*pi*10e3*zc10k)
let cth_pf = 1e12/(2*pi*10e3*zh10k)
meas ac phm max phc from=50k to=100meg
let dph = deriv(phc)
meas ac fpk when dph=0 from=50k
let sphi = sin(phm*pi/180)
let b = (1+sphi)/(1-sphi)
let fz_mhz = fpk/sqrt(b)/1e6
let fp2_mhz = fpk*sqrt(b)/1e6
let c2_pf = ct_pf/b
let c1_pf = ct_pf - c2_pf
let r_kohm = 1/(2*pi*fz_mhz*1e6*c1_pf*1e-12)/1e3
let hv = mag(v(cvta)/v(cina))
meas ac fp3 when hv=0.7071
let fp3_mhz = fp3/1e6
* one half: same reading
meas ac phmh max phh from=50k to=100meg
let dphh = deriv(phh)
meas ac fpkh when dphh=0 from=50k
let sh = sin(phmh*pi/180)
let bh = (1+sh)/(1-sh)
let half_fz_mhz = fpkh/sqrt(bh)/1e6
let half_fp2_mhz = fpkh*sqrt(bh)/1e6
let half_c1_pf = cth_pf*(1-1/bh)
let half_c2_pf = cth_pf/bh
let half_r_kohm = 1/(2*pi*half_fz_mhz*1e6*half_c1_pf*1e-12)/1e3
meas ac zc_1mhz find mzc at=1e6
meas ac zh_1mhz find mzh at=1e6
let zc_1mhz_k = zc_1mhz/1e3
let zh_1mhz_k = zh_1mhz/1e3
echo "c_total_pf = $&ct_pf"
echo "c1_pf = $&c1_pf"
echo "c2_eff_pf = $&c2_pf"
echo "r_kohm = $&r_kohm"
echo "zero_mhz = $&fz_mhz"
echo "pole2_mhz = $&fp2_mhz"
echo "pole3_mhz = $&fp3_mhz"
echo "phase_peak_deg = $&phm"
echo "half_c1_pf = $&half_c1_pf"
echo "half_c2_eff_pf = $&half_c2_pf"
echo "half_r_kohm = $&half_r_kohm"
echo "half_zero_mhz = $&half_fz_mhz"
echo "half_pole2_mhz = $&half_fp2_mhz"
echo "z_cm_1mhz_kohm = $&zc_1mhz_k"
echo "z_half_1mhz_kohm = $&zh_1mhz_k"
* DM time constant from the free decay
tran 2n 8u
let vdm = v(dvta)-v(dvtb)
meas tran vdm1 find vdm at=1.5u
meas tran vdm2 find vdm at=2.5u
let tau_dm_us = 1/ln(vdm1/vdm2)
echo "tau_dm_us = $&tau_dm_us"
let ea = abs(v(fvta)-v(vmid))
let eb = abs(v(fvtb)-v(vmid))
meas tran ea_end find ea at=3.9u
meas tran eb_end find eb at=3.9u
meas tran t_a when ea=1m fall=1
meas tran t_b when eb=1m fall=1
let force_settle_us = (max(t_a,t_b)-0.2u)/1e-6
let force_err_mv = max(ea_end,eb_end)*1e3
echo "force_settle_us = $&force_settle_us"
echo "force_err_mv = $&force_err_mv"
meas tran vcm_rel find v(fvta) at=5u
let fdm = v(fvta)-v(fvtb)
meas tran vdm_rel find fdm at=5u
let release_step_mv = (vcm_rel - v(vmid)[0])*1e3
let release_dm_mv = vdm_rel*1e3
echo "release_cm_step_mv = $&release_step_mv"
echo "release_dm_mv = $&release_dm_mv"
.endc
.end
