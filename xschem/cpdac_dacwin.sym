v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
schematic=xschem/dacwin.sch
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 80 100 80 {}
L 4 -100 -20 -100 80 {}
L 4 100 -20 100 80 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 100 0 120 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 100 20 120 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ref dir=in}
L 4 -120 0 -100 0 {}
T {ref} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ib dir=inout}
L 4 100 40 120 40 {}
T {ib} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=win dir=out}
L 4 100 60 120 60 {}
T {win} 95 54 0 1 0.2 0.2 {}
T {@symname} -30 85 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
