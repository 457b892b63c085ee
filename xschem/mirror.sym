v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 -60 130 60 130 {}
L 4 -60 -130 -60 130 {}
L 4 60 -130 60 130 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vss dir=inout}
L 7 -80 -100 -60 -100 {}
T {vss} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=pc dir=inout}
L 7 -80 -80 -60 -80 {}
T {pc} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=sum dir=inout}
L 7 -80 -60 -60 -60 {}
T {sum} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=out1 dir=inout}
L 7 -80 -40 -60 -40 {}
T {out1} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=out2 dir=inout}
L 7 -80 -20 -60 -20 {}
T {out2} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=out3 dir=inout}
L 7 -80 0 -60 0 {}
T {out3} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=out4 dir=inout}
L 7 -80 20 -60 20 {}
T {out4} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=out5 dir=inout}
L 7 -80 40 -60 40 {}
T {out5} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=out6 dir=inout}
L 7 -80 60 -60 60 {}
T {out6} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=out7 dir=inout}
L 7 -80 80 -60 80 {}
T {out7} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=out8 dir=inout}
L 7 -80 100 -60 100 {}
T {out8} -55 94 0 0 0.2 0.2 {}
T {@symname} 0 -155 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 135 0 0 0.25 0.25 {hcenter=true}
