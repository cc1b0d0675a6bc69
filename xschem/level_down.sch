v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=AVDD33}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=DVDD12}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -200 -310 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=OUT}
T {inb rests at DVDD12 and only M2 pulls it down, so OUT stays low unless IN is actively high. AVDD33 is a port only} -200 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M1
w=1u
l=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l1 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l3 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l4 sig_type=std_logic lab=DVDD12}
T {thick oxide, lifts inb within a few ns once IN falls. Against M2 it sets the falling IN trip, 0.5 to 0.7 V} 140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -400 0 0 {name=M2
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 380 -370 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {only pull-down on inb. Against M5 it sets the rising IN trip, 0.96 to 1.06 V, under the 1.5 V from which outputs must be right (0.6u gave 1.71 V at fast_hot)} 400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M5
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l17 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l19 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l20 sig_type=std_logic lab=DVDD12}
T {keeper: thin oxide conducts at a DVDD12 where M1 is still off, so inb follows DVDD12 up from 0 V. Off once OUT is high, so IN high draws leakage only} 140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 -200 0 0 {name=C1
w=3u
l=3u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l21 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l22 sig_type=std_logic lab=DVDD12}
T {3u x 3u, about 14 fF: carries inb up with a 1 us DVDD12 ramp while M1 and M5 barely conduct. Bottom plate on DVDD12} 400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -400 0 0 {name=M3
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l9 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l10 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l12 sig_type=std_logic lab=DVDD12}
T {long and narrow against M4: OUT rises only once inb is well below DVDD12} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -400 0 0 {name=M4
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {keeps OUT low while the ramp is still in weak inversion} 920 -360 0 0 0.2 0.2 {}
T {estimated wire loads: 2 fF on internal nets, 5 fF on outputs that leave the cell} 2600 -660 0 0 0.2 0.2 {}
C {capa.sym} 2600 -600 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -630 0 0 {name=lcw1a sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=lcw1b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -500 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -530 0 0 {name=lcw2a sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 2600 -470 0 0 {name=lcw2b sig_type=std_logic lab=VSS}
