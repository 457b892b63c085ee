v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 7 -80 -60 -60 -60 {}
T {vdd} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
L 7 -80 -40 -60 -40 {}
T {vss} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pg dir=inout}
L 7 -80 -20 -60 -20 {}
T {pg} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pc dir=inout}
L 7 -80 0 -60 0 {}
T {pc} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=nc dir=inout}
L 7 -80 20 -60 20 {}
T {nc} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ng dir=inout}
L 7 -80 40 -60 40 {}
T {ng} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rb dir=inout}
L 7 -80 60 -60 60 {}
T {rb} -55 54 0 0 0.2 0.2 {}
T {@symname} 0 -115 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 95 0 0 0.25 0.25 {hcenter=true}
