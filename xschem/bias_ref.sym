v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vdd dir=inout}
L 7 -80 -90 -60 -90 {}
T {vdd} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vss dir=inout}
L 7 -80 -70 -60 -70 {}
T {vss} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=out1 dir=inout}
L 7 -80 -50 -60 -50 {}
T {out1} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=out2 dir=inout}
L 7 -80 -30 -60 -30 {}
T {out2} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=out3 dir=inout}
L 7 -80 -10 -60 -10 {}
T {out3} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=out4 dir=inout}
L 7 -80 10 -60 10 {}
T {out4} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=out5 dir=inout}
L 7 -80 30 -60 30 {}
T {out5} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=out6 dir=inout}
L 7 -80 50 -60 50 {}
T {out6} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=out7 dir=inout}
L 7 -80 70 -60 70 {}
T {out7} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=out8 dir=inout}
L 7 -80 90 -60 90 {}
T {out8} -55 84 0 0 0.2 0.2 {}
T {@symname} 0 -145 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 125 0 0 0.25 0.25 {hcenter=true}
