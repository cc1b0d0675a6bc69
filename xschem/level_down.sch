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
T {thick oxide, on while IN is low or absent, so OUT defaults low} 140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -400 0 0 {name=M2
w=0.3u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 380 -370 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {0.3u/2u: weak against M1, IN must pass about Vtn to pull inb down} 400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -400 0 0 {name=M3
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l9 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l10 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l12 sig_type=std_logic lab=DVDD12}
T {output inverter on DVDD12} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -400 0 0 {name=M4
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum lv NMOS, drives one cell input} 920 -360 0 0 0.2 0.2 {}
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
