v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vdd dir=inout}
L 7 -80 -20 -60 -20 {}
T {vdd} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
L 7 -80 0 -60 0 {}
T {vss} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=out dir=inout}
L 7 -80 20 -60 20 {}
T {out} -55 14 0 0 0.2 0.2 {}
T {@symname} 0 -75 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 55 0 0 0.25 0.25 {hcenter=true}
