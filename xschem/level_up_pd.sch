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
C {devices/opin.sym} -200 -250 0 0 {name=p6 lab=OUTB}
T {Without DVDD12 the cell rests at OUT high and OUTB low, as in power-down. M7 draws current only while IN is low} -200 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M1
w=0.6u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l1 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l3 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l4 sig_type=std_logic lab=DVDD12}
T {input inverter on DVDD12 for the complement, thick oxide because it stays powered in power-down. A 0.5u/0.13u lv PMOS leaked 2.5 nA off at fast_hot, this one 10 pA} 140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -400 0 0 {name=M2
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 380 -370 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {drives one gate. 0.3u/0.45u thick oxide still gives 7 uA at 1.08 V, ss 0 C, where a minimum lv NMOS leaked 0.5 nA off at fast_hot} 400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -400 0 0 {name=M3
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l9 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2u/0.45u: at 1.08 V gate, ss 0 C, beats M5 at 3.63 V} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -400 0 0 {name=M4
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as M3} 920 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -400 0 0 {name=M5
w=0.3u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1160 -430 0 0 {name=l17 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1160 -370 0 0 {name=l19 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l20 sig_type=std_logic lab=AVDD33}
T {0.3u/2u: weak latch PMOS, still flips the latch at 1.5 V} 1180 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=M6
w=0.3u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l21 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l22 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l23 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l24 sig_type=std_logic lab=AVDD33}
T {as M5} 1440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=M7
w=0.3u
l=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l25 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l26 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l28 sig_type=std_logic lab=AVDD33}
T {0.3u/60u: about 0.16 uA against M4 while IN is low, and M4 still holds OUT low down to a DVDD12 of 0.25 V. The gate is on DVDD12, so the pull-up is three times stronger once DVDD12 is gone} 140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -150 0 0 {name=M8
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -180 0 0 {name=l29 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l30 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 640 -120 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -150 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {pulls OUTB low once OUT is high, so the rest state needs neither M3 nor DVDD12} 660 -110 0 0 0.2 0.2 {}
C {capa.sym} 2200 -400 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=lwCW1a sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2200 -370 0 0 {name=lwCW1b sig_type=std_logic lab=VSS}
T {estimated wire loads of the latch outputs, which run to the trim ladder and the comparators} 2230 -420 0 0 0.2 0.2 {}
C {capa.sym} 2200 -280 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2200 -310 0 0 {name=lwCW2a sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2200 -250 0 0 {name=lwCW2b sig_type=std_logic lab=VSS}
T {estimated wire loads: 2 fF on internal nets, 5 fF on outputs that leave the cell} 2600 -660 0 0 0.2 0.2 {}
C {capa.sym} 2600 -600 0 0 {name=CW3
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -630 0 0 {name=lcw3a sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=lcw3b sig_type=std_logic lab=VSS}
