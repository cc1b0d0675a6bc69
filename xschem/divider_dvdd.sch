v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=DVDD12}
C {iopin.sym} -600 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -620 0 0 {name=p3 lab=PDB33}
C {opin.sym} -600 -580 0 0 {name=p4 lab=TAPF}
C {opin.sym} -600 -540 0 0 {name=p5 lab=TAPR}
T {DVDD12 divider, 1 uA at 1.2 V, with the falling tap TAPF and the rising tap TAPR} -600 -860 0 0 0.3 0.3 {}
T {Units: U is rhigh 2u x 72u (51.1 kOhm at tt, 144 um2), T is rhigh 2u x 9u (6.46 kOhm, U/7.91).
TAPR sits on 12 U, and 9 U in parallel (U/9) join it to TAPF. The ratio TAPR/TAPF = 1 + 1/108
puts the rising threshold 0.93% (9.7 mV) above the falling one for any VREF.
Upper section: N_U units and N_T trim units with N_U + N_T/7.91 = 12.1111 (1.045/VREF - 1), N_T from 0 to 7.
The bandgap puts VREF at 0.5229 V midway between codes 01111 and 10000 (tt), which gives 12.09,
so N_U = 12 and N_T = 1 (1.0465 V). Only the upper counts move with VREF.
In power-down the string floats up to DVDD12, and so do both taps.} -600 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -400 0 0 {name=RT[0:0]
w=2u
l=9u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=DVDD12}
C {lab_pin.sym} 20 -370 0 0 {name=l2 sig_type=std_logic lab=upper_end}
T {1 trim unit T, set from VREF} 140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -300 0 0 {name=RU[11:0]
w=2u
l=72u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=upper_end,upper[10:0]}
C {lab_pin.sym} 20 -270 0 0 {name=l4 sig_type=std_logic lab=upper[10:0],TAPF}
T {12 units U, set from VREF} 140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -200 0 0 {name=RH[8:0]
w=2u
l=72u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=TAPF}
C {lab_pin.sym} 20 -170 0 0 {name=l6 sig_type=std_logic lab=TAPR}
T {hysteresis: 9 U in parallel, U/9} 140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -100 0 0 {name=RL[11:0]
w=2u
l=72u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -130 0 0 {name=l7 sig_type=std_logic lab=TAPR,lower[10:0]}
C {lab_pin.sym} 20 -70 0 0 {name=l8 sig_type=std_logic lab=lower[10:0],bottom}
T {12 units U below TAPR} 140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MDIS
l=0.5u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=PDB33}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {disconnect, off in PD: 10u/0.5u is 0.35 kOhm with PDB33 at 1.5 V, 0.03% of the string} 120 -20 0 0 0.2 0.2 {}
C {capa.sym} 400 -200 0 0 {name=CWF
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 -230 0 0 {name=l13 sig_type=std_logic lab=TAPF}
C {lab_pin.sym} 400 -170 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {wire load estimate, tap route to the comparator} 460 -220 0 0 0.2 0.2 {}
C {capa.sym} 400 -100 0 0 {name=CWR
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 -130 0 0 {name=l15 sig_type=std_logic lab=TAPR}
C {lab_pin.sym} 400 -70 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {wire load estimate, tap route to the comparator} 460 -120 0 0 0.2 0.2 {}
