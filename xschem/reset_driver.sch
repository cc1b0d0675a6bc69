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
C {devices/ipin.sym} -200 -280 0 0 {name=p5 lab=C}
C {devices/ipin.sym} -200 -250 0 0 {name=p6 lab=D}
C {devices/opin.sym} -200 -220 0 0 {name=p7 lab=Y}
T {Y = A & B & C & D. The output stage is skewed hard toward VSS, so that below the thresholds, where no gate has gain, Y rests near 0 V and a fast DVDD12 ramp couples mostly to ground} -200 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MP1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l1 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l3 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l4 sig_type=std_logic lab=DVDD12}
T {nand pull-up, one a input} 140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -400 0 0 {name=MP2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l5 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 -370 0 0 {name=l7 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l8 sig_type=std_logic lab=DVDD12}
T {as MP1} 400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -400 0 0 {name=MP3
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l9 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l10 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l11 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l12 sig_type=std_logic lab=DVDD12}
T {as MP1} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 0 {name=MP4
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l13 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l15 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l16 sig_type=std_logic lab=DVDD12}
T {as MP1} 920 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MN1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l17 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {series stack of four, twice the width} 140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -200 0 0 {name=MN2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l22 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l23 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as MN1} 400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 0 {name=MN3
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -230 0 0 {name=l25 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l26 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 640 -170 0 0 {name=l27 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {as MN1} 660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=MN4
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l29 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l30 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {as MN1} 920 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MP5
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l33 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l34 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l35 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l36 sig_type=std_logic lab=DVDD12}
T {weak pull-up, W/L 0.6: a few uA still drive RSTn in ns at 1.08 V} 1240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MN5
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l37 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l38 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {strong pull-down, W/L 23, about 40 times MP5} 1240 -160 0 0 0.2 0.2 {}
T {estimated wire loads: 2 fF on internal nets, 5 fF on the output} 1800 -660 0 0 0.2 0.2 {}
C {capa.sym} 1800 -600 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1800 -630 0 0 {name=l41 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1800 -570 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 -500 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1800 -530 0 0 {name=l43 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1800 -470 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1460 -200 0 0 {name=C1
w=3u
l=3u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -230 0 0 {name=l900 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1460 -170 0 0 {name=l901 sig_type=std_logic lab=DVDD12}
T {3u x 3u, about 14 fF to DVDD12: nand follows a fast DVDD12 ramp, so MN5 holds Y low before the gates have gain} 1500 -160 0 0 0.2 0.2 {}
