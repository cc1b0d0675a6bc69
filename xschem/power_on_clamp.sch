v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=AVDD33}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=PD33}
C {devices/opin.sym} -200 -310 0 0 {name=p4 lab=POR}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=PORB}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l1 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=PD33}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l4 sig_type=std_logic lab=AVDD33}
T {power-down switch, opens every branch} 140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -400 0 0 {name=M2
w=0.5u
l=4u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l6 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 380 -370 0 0 {name=l7 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l8 sig_type=std_logic lab=AVDD33}
T {0.5u/4u x5: diode, Vsg about 0.63 V at tt is half the release level. Longer than 2u to take it nearer strong inversion, where the spread over temperature is smaller} 400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 -400 0 0 {name=R1
w=0.5e-6
l=6.8e-3
b=0
model=rhigh
body=VSS
spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l9 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {20 MOhm: 125 nA at 3.3 V, keeps the clamp under 0.2 uA} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -400 0 0 {name=M3
w=0.5u
l=4u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l11 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l12 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l13 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l14 sig_type=std_logic lab=AVDD33}
T {mirror of M2 at 4:5, same unit, load of the sense device} 920 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -400 0 0 {name=M4
w=1u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1160 -430 0 0 {name=l15 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l16 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1160 -370 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {1u/4u: sense, Vgs about 0.58 V at tt is the other half. Wider than 0.3u/10u to bring the release at slow_bcs under 1.45 V on a 100 us ramp, and short to keep the gate load on sense small for fast falls} 1180 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=M5
w=0.5u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l19 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l20 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l21 sig_type=std_logic lab=hys}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l22 sig_type=std_logic lab=AVDD33}
T {second 1:5 mirror, same unit, added while POR is high: hysteresis} 1440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M6
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l23 sig_type=std_logic lab=hys}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l24 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l25 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l26 sig_type=std_logic lab=AVDD33}
T {hysteresis switch} 140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -200 0 0 {name=M7
w=0.6u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l27 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l28 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l29 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l30 sig_type=std_logic lab=AVDD33}
T {NOR of low and PD33, logic size} 400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -200 0 0 {name=M8
w=0.6u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -230 0 0 {name=l31 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l32 sig_type=std_logic lab=PD33}
C {devices/lab_pin.sym} 640 -170 0 0 {name=l33 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l34 sig_type=std_logic lab=AVDD33}
T {series PMOS of the NOR, twice the NMOS width} 660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -200 0 0 {name=M9
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l35 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l36 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {minimum size, logic only} 920 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -200 0 0 {name=M10
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1160 -230 0 0 {name=l39 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l40 sig_type=std_logic lab=PD33}
C {devices/lab_pin.sym} 1160 -170 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {minimum size, logic only} 1180 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=M11
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l43 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l44 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l45 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l46 sig_type=std_logic lab=AVDD33}
T {output inverter, drives the POR line} 1440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M12
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l47 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 80 0 0 0 {name=l48 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 120 30 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {0.5u: pulls POR down in ns with 120 fF} 140 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 0 0 0 {name=CW1
value=20f
m=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l51 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 360 30 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {wire load estimate, POR runs to every block} 400 40 0 0 0.2 0.2 {}
T {POR is high until M4 beats the M3 mirror, at about Vsg of M2 plus Vgs of M4} -200 -545 0 0 0.25 0.25 {}
C {capa.sym} 2200 -400 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=lwCW2 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 2200 -370 0 0 {name=lwCW2b sig_type=std_logic lab=VSS}
T {estimated wire loads on the hysteresis loop; without them the loop flips in zero time and the solver stops} 2230 -420 0 0 0.2 0.2 {}
C {capa.sym} 2200 -280 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2200 -310 0 0 {name=lwCW3 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 2200 -250 0 0 {name=lwCW3b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 -160 0 0 {name=CW4
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2200 -190 0 0 {name=lwCW4 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 2200 -130 0 0 {name=lwCW4b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 -40 0 0 {name=CW5
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2200 -70 0 0 {name=lwCW5 sig_type=std_logic lab=hys}
C {devices/lab_pin.sym} 2200 -10 0 0 {name=lwCW5b sig_type=std_logic lab=VSS}
T {estimated wire loads: 2 fF on internal nets, 5 fF on outputs that leave the cell} 2600 -660 0 0 0.2 0.2 {}
C {capa.sym} 2600 -600 0 0 {name=CW6
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -630 0 0 {name=lcw6a sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=lcw6b sig_type=std_logic lab=VSS}
