v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line bench: VO of sbcs over VDD 3.0 to 3.6 V and back, 1 nA sink at VG} -700 -220 0 0 0.5 0.5 {}
T {1 nA sink at VG} 450 -10 0 0 0.3 0.3 {}
N -640 -60 -640 -30 {}
N -640 30 -640 60 {}
N -520 -60 -520 -30 {}
N -520 30 -520 60 {}
N -400 -60 -400 -30 {}
N -400 30 -400 60 {}
N 150 -80 210 -80 {}
N 150 -60 210 -60 {}
N 150 -40 210 -40 {}
N 150 -20 210 -20 {}
N 150 0 210 0 {}
N 150 20 210 20 {}
N 150 40 210 40 {}
N 150 60 210 60 {}
N 150 80 210 80 {}
N -210 -80 -150 -80 {}
N -210 -60 -150 -60 {}
N 420 -60 420 -30 {}
N 420 30 420 60 {}
C {vsource.sym} -640 0 0 0 {name=vdd value="dc \{vdd\}"}
C {lab_pin.sym} -640 -60 0 0 {name=lt1 sig_type=std_logic lab=VDD}
C {gnd.sym} -640 60 0 0 {name=lg1 lab=0}
C {vsource.sym} -520 0 0 0 {name=vss value=0}
C {lab_pin.sym} -520 -60 0 0 {name=lt2 sig_type=std_logic lab=VSS}
C {gnd.sym} -520 60 0 0 {name=lg2 lab=0}
C {ammeter.sym} -400 0 0 0 {name=vnws savecurrent=false}
C {lab_pin.sym} -400 -60 0 0 {name=lt3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 60 0 0 {name=lb3 sig_type=std_logic lab=NWS}
C {sbcs.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 210 -80 0 1 {name=lr0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 210 -60 0 1 {name=lr1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 -40 0 1 {name=lr2 sig_type=std_logic lab=NWS}
C {lab_pin.sym} 210 -20 0 1 {name=lr3 sig_type=std_logic lab=G34}
C {lab_pin.sym} 210 0 0 1 {name=lr4 sig_type=std_logic lab=VG}
C {lab_pin.sym} 210 20 0 1 {name=lr5 sig_type=std_logic lab=VG}
C {lab_pin.sym} 210 40 0 1 {name=lr6 sig_type=std_logic lab=G34}
C {lab_pin.sym} 210 60 0 1 {name=lr7 sig_type=std_logic lab=VX}
C {lab_pin.sym} 210 80 0 1 {name=lr8 sig_type=std_logic lab=VR}
C {lab_pin.sym} -210 -80 0 0 {name=ll0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -210 -60 0 0 {name=ll1 sig_type=std_logic lab=VSS}
C {isource.sym} 420 0 0 0 {name=iload value="dc 1n"}
C {lab_pin.sym} 420 -60 0 0 {name=lt4 sig_type=std_logic lab=VG}
C {lab_pin.sym} 420 60 0 0 {name=lb4 sig_type=std_logic lab=VSS}
C {code_shown.sym} -700 160 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set numdgt=12

op
let loop_static = (i(vnws) - 1e-9) / 11
print loop_static

* up, then down from where the up sweep ends
dc vdd 3.0 3.6 0.01
let vo_up = v(VDD) - v(VG)
let vo_3v3 = vo_up[30]
let spread_up_pct = (vecmax(vo_up) - vecmin(vo_up)) / vo_3v3 * 100
let vdd_3v3 = v(VDD)[30]
print vo_3v3 vdd_3v3 spread_up_pct
dc vdd 3.6 3.0 -0.01
let vo_down = v(VDD) - v(VG)
let spread_down_pct = (vecmax(vo_down) - vecmin(vo_down)) / vo_down[30] * 100
print spread_down_pct
let vo_line_pct = max(spread_down_pct, dc1.spread_up_pct)
print vo_line_pct
.endc"}
