v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=AVDD33}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -200 -310 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -200 -280 0 0 {name=p5 lab=IN}
C {devices/ipin.sym} -200 -250 0 0 {name=p6 lab=HOLD}
C {devices/opin.sym} -200 -220 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=MIIp
w=0.6u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l63 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 600 0 0 0 {name=l64 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 640 30 0 0 {name=l65 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 640 0 0 0 {name=l66 sig_type=std_logic lab=AVDD33}
T {input inverter} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=MIIn
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l67 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 860 0 0 0 {name=l68 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 900 30 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 0 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {logic size, 20 fF load} 920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=MC1
w=4u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l71 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l72 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l73 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l74 sig_type=std_logic lab=AVDD33}
T {PMOS unit, IU charges while IN is high} 1180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MC2
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l75 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l76 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l77 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l78 sig_type=std_logic lab=AVDD33}
T {switch, IN high} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 0 0 0 {name=MC3
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l79 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l80 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l81 sig_type=std_logic lab=integ}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l82 sig_type=std_logic lab=AVDD33}
T {switch, no charge during HOLD} 1700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MC4
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l83 sig_type=std_logic lab=integ}
C {devices/lab_pin.sym} 80 200 0 0 {name=l84 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 120 230 0 0 {name=l85 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 120 200 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {switch, IN low} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=MC5
w=2u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 0 {name=l87 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 340 200 0 0 {name=l88 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 380 230 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {NMOS unit, IU discharges while IN is low} 400 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MC6
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 170 0 0 {name=l91 sig_type=std_logic lab=integ}
C {devices/lab_pin.sym} 600 200 0 0 {name=l92 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 640 230 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 200 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {HOLD holds the integrator empty} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 200 0 0 {name=CI
w=11e-6
l=11e-6
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 880 170 0 0 {name=l95 sig_type=std_logic lab=integ}
C {devices/lab_pin.sym} 880 230 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {11u x 11u, 0.18 pF: integ reaches mid-rail at IU in about 1.5 us} 920 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 200 0 0 {name=MD1
w=0.3u
l=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l97 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l98 sig_type=std_logic lab=integ}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l99 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l100 sig_type=std_logic lab=AVDD33}
T {inverter on the integrator, long to keep the crowbar while integ passes mid-rail near 0.2 uA. No hysteresis: integ ramps at a fixed slope either way, and a regenerative trigger here flipped faster than the solver could follow} 1180 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MD4
w=0.3u
l=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 0 {name=l109 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 80 400 0 0 {name=l110 sig_type=std_logic lab=integ}
C {devices/lab_pin.sym} 120 430 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 400 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {0.3u/6u: NMOS long to match the PMOS strength, so the trip sits near mid-rail} 140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 400 0 0 {name=MIOp
w=0.6u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l121 sig_type=std_logic lab=AVDD33}
C {devices/lab_pin.sym} 860 400 0 0 {name=l122 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 900 430 0 0 {name=l123 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 900 400 0 0 {name=l124 sig_type=std_logic lab=AVDD33}
T {OUT drive} 920 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 400 0 0 {name=MIOn
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1160 370 0 0 {name=l125 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l126 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {logic size, 20 fF load} 1180 440 0 0 0.2 0.2 {}
C {capa.sym} 1800 400 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l202 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {estimated wire load of the deglitch trigger output} 1830 380 0 0 0.2 0.2 {}
T {estimated wire loads: 2 fF on internal nets, 5 fF on outputs that leave the cell} 2600 -660 0 0 0.2 0.2 {}
C {capa.sym} 2600 -600 0 0 {name=CW5
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -630 0 0 {name=lcw5a sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=lcw5b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -500 0 0 {name=CW6
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -530 0 0 {name=lcw6a sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 2600 -470 0 0 {name=lcw6b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -400 0 0 {name=CW7
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -430 0 0 {name=lcw7a sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 2600 -370 0 0 {name=lcw7b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -300 0 0 {name=CW8
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=lcw8a sig_type=std_logic lab=integ}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=lcw8b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -200 0 0 {name=CW9
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=lcw9a sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2600 -170 0 0 {name=lcw9b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -100 0 0 {name=CW10
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -130 0 0 {name=lcw10a sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 2600 -70 0 0 {name=lcw10b sig_type=std_logic lab=VSS}
