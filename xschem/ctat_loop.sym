v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
L 7 -80 -80 -60 -80 {}
T {vdd} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vss dir=inout}
L 7 -80 -60 -60 -60 {}
T {vss} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pg dir=inout}
L 7 -80 -40 -60 -40 {}
T {pg} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pc dir=inout}
L 7 -80 -20 -60 -20 {}
T {pc} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=nc dir=inout}
L 7 -80 0 -60 0 {}
T {nc} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ng dir=inout}
L 7 -80 20 -60 20 {}
T {ng} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=cp dir=inout}
L 7 -80 40 -60 40 {}
T {cp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=e dir=inout}
L 7 -80 60 -60 60 {}
T {e} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rc dir=inout}
L 7 -80 80 -60 80 {}
T {rc} -55 74 0 0 0.2 0.2 {}
T {@symname} 0 -135 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 115 0 0 0.25 0.25 {hcenter=true}
