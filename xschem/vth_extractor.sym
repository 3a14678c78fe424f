v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -76.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 147.5 -72.5 152.5 -67.5 {name=VDD dir=inout}
L 7 130 -70 150 -70 {}
T {VDD} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VSS dir=inout}
L 7 130 -50 150 -50 {}
T {VSS} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VG dir=inout}
L 7 130 -30 150 -30 {}
T {VG} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=EN dir=in}
L 4 -150 -70 -130 -70 {}
T {EN} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=ENB dir=in}
L 4 -150 -50 -130 -50 {}
T {ENB} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=TI dir=in}
L 4 -150 -30 -130 -30 {}
T {TI} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=TIB dir=in}
L 4 -150 -10 -130 -10 {}
T {TIB} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=T0 dir=in}
L 4 -150 10 -130 10 {}
T {T0} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=T1B dir=in}
L 4 -150 30 -130 30 {}
T {T1B} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=SNB dir=in}
L 4 -150 50 -130 50 {}
T {SNB} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=NL dir=in}
L 4 -150 70 -130 70 {}
T {NL} -125 66 0 0 0.2 0.2 {}
