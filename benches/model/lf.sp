* Model bench: loop filter elements
* One half's elements from its port admittances at 1 MHz (the others at AC ground), and the DM
* leak from the DC resistance between the two pump nodes of the whole filter.
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vmid vmid 0 @VMID@
Vlo lo 0 0
* R1 and C1: the C1 plate driven, pump node and tune line still
Xa ia va 0 pa lf_half
Via ia 0 @VMID@
Vva va 0 @VMID@
Vpa pa 0 dc @VMID@ ac 1
* R3 and C3: the tune line driven
Xb ib vb 0 pb lf_half
Vib ib 0 @VMID@
Vvb vb 0 dc @VMID@ ac 1
Vpb pb 0 @VMID@
* C2: the pump node driven
Xc ic vc 0 pc lf_half
Vic ic 0 dc @VMID@ ac 1
Vvc vc 0 @VMID@
Vpc pc 0 @VMID@
* DM leak: 10 uA in at half A's pump node, out at half B's, the force switches off
Xl la lb lta ltb lo vmid 0 vdd lf
Rla la vmid 1g
Rlb lb vmid 1g
Ila 0 la dc 10u
Ilb lb 0 dc 10u

.control
op
let vl = v(la) - v(lb)
echo "v_leak = $&vl"
ac lin 1 1meg 1meg
let ya = -i(vpa)
let yb = -i(vvb)
let yc = -i(vic)
let w = 2*pi*1e6
let r1 = 1/real(ya)
let cc1 = imag(ya)/w
let r3 = 1/real(yb)
let cc3 = imag(yb)/w
let cc2 = imag(yc)/w
echo "half_r1 = $&r1"
echo "half_c1 = $&cc1"
echo "half_r3 = $&r3"
echo "half_c3 = $&cc3"
echo "half_c2 = $&cc2"
.endc
.end
