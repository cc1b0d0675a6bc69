v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=DVDD12}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=PD}
C {devices/opin.sym} -200 -310 0 0 {name=p4 lab=PDN}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=SLEEP}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=DVDD_SW}
C {devices/opin.sym} -200 -220 0 0 {name=p7 lab=SW_READY}
T {PD receiver and header of the switched rail DVDD_SW. SLEEP is high in power-down: MP3 opens, so trim_sar and its buffers lose their supply, and the output clamps hold the code lines and TCODE at 0 V. SW_READY falls with SLEEP and rises about 1 us after it, long after DVDD_SW is up, so the flops leave reset on a full rail. Every device is thick oxide because the cell stays powered in power-down} -200 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=MP1
w=0.6u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l1 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l3 sig_type=std_logic lab=PDN}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l4 sig_type=std_logic lab=DVDD12}
T {PD receiver, as the input inverter of level_up_pd. The thin-oxide kit inverter it replaces leaked 4.7 nA at fast_hot, this one pA} 140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -150 0 0 {name=MN1
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l5 sig_type=std_logic lab=PDN}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l6 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {PDN drives reset_driver, both flag_drivers and MP2/MN2, about 15 fF: 7 uA at 1.08 V, ss 0 C, is plenty} 140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -400 0 0 {name=MP2
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 -430 0 0 {name=l9 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l10 sig_type=std_logic lab=PDN}
C {devices/lab_pin.sym} 440 -370 0 0 {name=l11 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l12 sig_type=std_logic lab=DVDD12}
T {drives the gates of MP3 and of ten clamps, about 50 fF, in a few ns} 460 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -150 0 0 {name=MN2
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l13 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l14 sig_type=std_logic lab=PDN}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {half of MP2. Its edge closes the header, and the rail is within 5% 12 ns after PD falls at slow_cold} 460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -400 0 0 {name=MP3
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 760 -430 0 0 {name=l17 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l18 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 760 -370 0 0 {name=l19 sig_type=std_logic lab=DVDD_SW}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l20 sig_type=std_logic lab=DVDD12}
T {header, 20u/0.45u in four fingers. The kit buffers of a search droop DVDD_SW by 29 mV at slow_cold and 69 mV at fast_hot, and it leaks 0.19 nA off at fast_hot} 780 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 -150 0 0 {name=C1
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l21 sig_type=std_logic lab=DVDD_SW}
C {devices/lab_pin.sym} 740 -120 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {20u x 20u, about 0.6 pF: supplies the edges of the logic that the header cannot follow} 780 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -400 0 0 {name=MP4
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -430 0 0 {name=l23 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 1040 -400 0 0 {name=l24 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 1080 -370 0 0 {name=l25 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l26 sig_type=std_logic lab=DVDD12}
T {0.3u/10u: slow pull-up, with C2 SW_READY rises 0.63 us (fast_hot) to 2.7 us (slow_cold) after PD falls} 1100 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -150 0 0 {name=MN4
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l27 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1040 -150 0 0 {name=l28 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {fast pull-down, SW_READY falls 8 to 43 ns after PD rises} 1100 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 100 0 0 {name=C2
w=13u
l=13u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l31 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {13u x 13u, about 0.25 pF, the delay capacitor} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -400 0 0 {name=MP5
w=0.6u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l33 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 1360 -400 0 0 {name=l34 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l35 sig_type=std_logic lab=ready_b}
C {devices/lab_pin.sym} 1400 -400 0 0 {name=l36 sig_type=std_logic lab=DVDD12}
T {restoring inverters, smallest thick oxide. MP5/MN5 conduct together only while ramp passes their threshold, once a wake} 1420 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -150 0 0 {name=MN5
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1400 -180 0 0 {name=l37 sig_type=std_logic lab=ready_b}
C {devices/lab_pin.sym} 1360 -150 0 0 {name=l38 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1400 -120 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 -150 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {as MN1} 1420 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=MP6
w=0.6u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l41 sig_type=std_logic lab=DVDD12}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l42 sig_type=std_logic lab=ready_b}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l43 sig_type=std_logic lab=SW_READY}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l44 sig_type=std_logic lab=DVDD12}
T {as MP1} 1740 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -150 0 0 {name=MN6
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l45 sig_type=std_logic lab=SW_READY}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l46 sig_type=std_logic lab=ready_b}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as MN1} 1740 -110 0 0 0.2 0.2 {}
T {estimated wire loads: 2 fF on internal nets, 5 fF on the outputs} 2100 -660 0 0 0.2 0.2 {}
C {capa.sym} 2100 -600 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2100 -630 0 0 {name=l49 sig_type=std_logic lab=PDN}
C {devices/lab_pin.sym} 2100 -570 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 2100 -500 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2100 -530 0 0 {name=l51 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 2100 -470 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 2100 -400 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2100 -430 0 0 {name=l53 sig_type=std_logic lab=SW_READY}
C {devices/lab_pin.sym} 2100 -370 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} 2100 -300 0 0 {name=CW4
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l55 sig_type=std_logic lab=ready_b}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l56 sig_type=std_logic lab=VSS}
