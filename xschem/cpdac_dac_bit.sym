v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
schematic=xschem/dac_bit.sch
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 100 0 120 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 100 20 120 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=d dir=in}
L 4 -120 0 -100 0 {}
T {d} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=win dir=in}
L 4 -120 20 -100 20 {}
T {win} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=sa dir=in}
L 4 -120 40 -100 40 {}
T {sa} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=sb dir=in}
L 4 -120 60 -100 60 {}
T {sb} -95 54 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=outa dir=inout}
L 4 100 40 120 40 {}
T {outa} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=outb dir=inout}
L 4 100 60 120 60 {}
T {outb} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vbn dir=in}
L 4 -120 80 -100 80 {}
T {vbn} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vcas dir=in}
L 4 -120 100 -100 100 {}
T {vcas} -95 94 0 0 0.2 0.2 {}
T {@symname} -30 125 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
