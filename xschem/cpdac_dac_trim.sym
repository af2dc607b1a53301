v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
schematic=xschem/dac_trim.sch
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 100 0 120 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 100 20 120 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=t6 dir=in}
L 4 -120 0 -100 0 {}
T {t6} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=t5 dir=in}
L 4 -120 20 -100 20 {}
T {t5} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=t4 dir=in}
L 4 -120 40 -100 40 {}
T {t4} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=t3 dir=in}
L 4 -120 60 -100 60 {}
T {t3} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=t2 dir=in}
L 4 -120 80 -100 80 {}
T {t2} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=t1 dir=in}
L 4 -120 100 -100 100 {}
T {t1} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=t0 dir=in}
L 4 -120 120 -100 120 {}
T {t0} -95 114 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=iin dir=inout}
L 4 100 40 120 40 {}
T {iin} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vbn dir=inout}
L 4 100 60 120 60 {}
T {vbn} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vcas dir=inout}
L 4 100 80 120 80 {}
T {vcas} 95 74 0 1 0.2 0.2 {}
T {@symname} -30 145 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
