v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -102 0 0 0.2 0.2 {}
P 4 5 130 -90 -130 -90 -130 90 130 90 130 -90 {}
B 5 147.5 -82.5 152.5 -77.5 {name=VDD dir=inout}
L 7 130 -80 150 -80 {}
T {VDD} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VSS dir=inout}
L 7 130 -60 150 -60 {}
T {VSS} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=NWS dir=inout}
L 7 130 -40 150 -40 {}
T {NWS} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VG dir=inout}
L 7 130 -20 150 -20 {}
T {VG} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=D2 dir=inout}
L 7 130 0 150 0 {}
T {D2} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=G34 dir=inout}
L 7 130 20 150 20 {}
T {G34} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=D4 dir=inout}
L 7 130 40 150 40 {}
T {D4} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=VX dir=inout}
L 7 130 60 150 60 {}
T {VX} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=VR dir=inout}
L 7 130 80 150 80 {}
T {VR} 125 76 0 1 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=EN dir=in}
L 4 -150 -80 -130 -80 {}
T {EN} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=ENB dir=in}
L 4 -150 -60 -130 -60 {}
T {ENB} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=TI dir=in}
L 4 -150 -40 -130 -40 {}
T {TI} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=TIB dir=in}
L 4 -150 -20 -130 -20 {}
T {TIB} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=T0 dir=in}
L 4 -150 0 -130 0 {}
T {T0} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=T1B dir=in}
L 4 -150 20 -130 20 {}
T {T1B} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=SNB dir=in}
L 4 -150 40 -130 40 {}
T {SNB} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=NL dir=in}
L 4 -150 60 -130 60 {}
T {NL} -125 56 0 0 0.2 0.2 {}
