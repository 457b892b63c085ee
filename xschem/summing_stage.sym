v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
L 7 -80 -50 -60 -50 {}
T {vdd} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
L 7 -80 -30 -60 -30 {}
T {vss} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=pg dir=inout}
L 7 -80 -10 -60 -10 {}
T {pg} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pc dir=inout}
L 7 -80 10 -60 10 {}
T {pc} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=cp dir=inout}
L 7 -80 30 -60 30 {}
T {cp} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=sum dir=inout}
L 7 -80 50 -60 50 {}
T {sum} -55 44 0 0 0.2 0.2 {}
T {@symname} 0 -105 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.25 0.25 {hcenter=true}
