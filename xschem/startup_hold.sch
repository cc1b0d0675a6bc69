v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=AVDD33}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -200 -310 0 0 {name=p4 lab=POR}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=HOLD}
C {devices/opin.sym} -200 -250 0 0 {name=p6 lab=READY}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=MT1
w=4u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l1 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l3 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l4 sig_type=std_logic lab=AVDD33}
T {four PMOS units in series: IU/4, 62 nA} 140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -400 0 0 {name=MT2
w=4u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l5 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 -370 0 0 {name=l7 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l8 sig_type=std_logic lab=AVDD33}
T {unit size, matches the bias unit} 400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -400 0 0 {name=MT3
w=4u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l9 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l11 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l12 sig_type=std_logic lab=AVDD33}
T {unit size} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -400 0 0 {name=MT4
w=4u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l13 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l15 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l16 sig_type=std_logic lab=AVDD33}
T {unit size} 920 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 -400 0 0 {name=CT
w=18e-6
l=18e-6
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1140 -430 0 0 {name=l17 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1140 -370 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {18u x 18u, 0.49 pF: the hold must outlast VREF settling to 0.2% behind the ladder at fast_hot, and wake-up stays near 12 us at slow_cold} 1180 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -400 0 0 {name=MT5
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l19 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l20 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {POR empties the timer at once} 1440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -400 0 0 {name=MS1
w=0.3u
l=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 -430 0 0 {name=l23 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 1640 -400 0 0 {name=l24 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1680 -370 0 0 {name=l25 sig_type=std_logic lab=running}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l26 sig_type=std_logic lab=AVDD33}
T {threshold inverter on the timer cap, 0.3u/3u: long devices limit the crowbar current while the timer ramps} 1700 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -200 0 0 {name=MS4
w=0.3u
l=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -230 0 0 {name=l35 sig_type=std_logic lab=running}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l36 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 640 -170 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {0.3u/6u: NMOS long to put the trip near mid-rail. No hysteresis: the timer only ramps up, and a regenerative trigger here stopped the solver} 660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MIRp
w=0.6u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l47 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l48 sig_type=std_logic lab=running}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l49 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l50 sig_type=std_logic lab=AVDD33}
T {READY drive} 1440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -200 0 0 {name=MIRn
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 -230 0 0 {name=l51 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1640 -200 0 0 {name=l52 sig_type=std_logic lab=running}
C {devices/lab_pin.sym} 1680 -170 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {logic size, 20 fF load} 1700 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MIHp
w=0.6u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l55 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 80 0 0 0 {name=l56 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 120 30 0 0 {name=l57 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 120 0 0 0 {name=l58 sig_type=std_logic lab=AVDD33}
T {HOLD drive} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MIHn
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l59 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 340 0 0 0 {name=l60 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 380 30 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {logic size, 20 fF load} 400 40 0 0 0.2 0.2 {}
C {capa.sym} 1800 -200 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l200 sig_type=std_logic lab=running}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l201 sig_type=std_logic lab=VSS}
T {estimated wire load of the timer trigger output, which fans out to three gates; the regenerative flip does not converge in ngspice without it} 1830 -220 0 0 0.2 0.2 {}
T {estimated wire loads: 2 fF on internal nets, 5 fF on outputs that leave the cell} 2600 -660 0 0 0.2 0.2 {}
C {capa.sym} 2600 -600 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -630 0 0 {name=lcw2a sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=lcw2b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -500 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -530 0 0 {name=lcw3a sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 2600 -470 0 0 {name=lcw3b sig_type=std_logic lab=VSS}
