v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=DVDD12}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -200 -310 0 0 {name=p4 lab=B}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=Y}
T {Y = !(A & B). Skewed hard toward DVDD12, so that below the thresholds Y rests near DVDD12 (the flag asserted)} -200 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MP1
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l1 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l3 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l4 sig_type=std_logic lab=DVDD12}
T {strong pull-up, W/L 15} 140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -400 0 0 {name=MP2
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l5 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 -370 0 0 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l8 sig_type=std_logic lab=DVDD12}
T {as MP1} 400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=MN1
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {weak series pull-down, thick oxide: 3.5 uA at 1.08 V, ss 0 C, still drives the flag in ns. In power-down both are off, and a 0.3u/0.5u lv pair leaked 1.8 nA at fast_hot where this one leaks pA} 140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -200 0 0 {name=MN2
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as MN1} 400 -160 0 0 0.2 0.2 {}
T {estimated wire loads: 2 fF on internal nets, 5 fF on the output} 900 -660 0 0 0.2 0.2 {}
C {capa.sym} 900 -600 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l17 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {capa.sym} 900 -500 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l19 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 620 -200 0 0 {name=C1
w=3u
l=3u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l900 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l901 sig_type=std_logic lab=DVDD12}
T {3u x 3u, about 14 fF to DVDD12: Y follows a fast DVDD12 ramp, so the flag reads asserted before the gates have gain} 660 -160 0 0 0.2 0.2 {}
