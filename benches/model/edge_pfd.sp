* Model bench: PFD and pump-gate edge noise
* The PFD and the pump's gates as in benches/model/pfd.sp, every signal node held by a source at
* the voltage it has when one path node crosses (from the pfd run's waveforms); the
* noise current into that node's source at 1 GHz and its DC current (the current that slews it)
* give the node's timing noise. Stack nodes and the pump's analog part stay free.
.include header.spice
.include cells.spice

Vdd  vdd 0 {vdd}
Vddp vddp 0 {vdd}
Xpfd vdd 0 ref div up upb dn dnb pfd
Iibp ibp 0 dc 50u
Iibn vddp ibn dc 50u
Vsa sa 0 {vdd}
Vsb sb 0 0
Va outa 0 @VT@
Vb outb 0 @VT@
* pump current: the reset icp code 4
Xcp vddp 0 up upb dn dnb sa sb outa outb ibp ibn vddp 0 0 cp
* noise analysis input (no path to the held nodes)
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

* held nodes
@HOLDS@
.options method=trap

.control
@POINTS@
.endc
.end
