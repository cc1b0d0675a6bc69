v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=AVDD33}
C {iopin.sym} -600 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -620 0 0 {name=p3 lab=PD33}
C {opin.sym} -600 -580 0 0 {name=p4 lab=TAPF}
C {opin.sym} -600 -540 0 0 {name=p5 lab=TAPR}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=SRCH33}
T {AVDD33 divider, 1 uA at 3.3 V, with the falling tap TAPF and the rising tap TAPR} -600 -860 0 0 0.3 0.3 {}
T {Units: U is rhigh 2u x 72u (51.1 kOhm at tt, 144 um2), T is rhigh 2u x 9u (6.46 kOhm, U/7.91).
TAPR sits on 12 U, and 4 U in parallel (U/4) join it to TAPF. The ratio TAPR/TAPF = 1 + 1/48
puts the rising threshold 2.08% (60.4 mV) above the falling one for any VREF.
Upper section: N_U units and N_T trim units with N_U + N_T/7.91 = 12.25 (2.900/VREF - 1), N_T from 0 to 7.
The bandgap puts VREF at 0.5229 V midway between codes 01111 and 10000 (tt), which gives 55.69,
so N_U = 55 and N_T = 6 (2.901 V). Only the upper counts move with VREF.
The untrimmed threshold then sat at +0.18% (tt), +0.63% (slow_cold) and -0.25% (fast_hot),
from VBG's corner shift, so N_T = 5 moves all three down by 0.19% and centres them.
One of the five, RS, sits just above TAPF, where SRCH33 shorts it while trim_sar searches:
TAPF then reads the forced 2.90 V as if it were 0.19% (5.4 mV, about half a trim step) higher,
so the search ends on the code nearer 2.90 V instead of always on the one below it.} -600 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MDIS
l=0.5u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 0 {name=l1 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 20 -470 0 0 {name=l2 sig_type=std_logic lab=top}
C {lab_pin.sym} -20 -500 0 0 {name=l3 sig_type=std_logic lab=PD33}
C {lab_pin.sym} 20 -500 0 0 {name=l4 sig_type=std_logic lab=AVDD33}
T {disconnect, off in PD: 20u/0.5u is 0.7 kOhm at 1.5 V slow_cold, 0.02% of the string} 120 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -400 0 0 {name=RT[3:0]
w=2u
l=9u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -430 0 0 {name=l5 sig_type=std_logic lab=top,trim[2:0]}
C {lab_pin.sym} 20 -370 0 0 {name=l6 sig_type=std_logic lab=trim[2:0],upper_end}
T {4 of the 5 trim units T, set from VREF and the corners} 140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -300 0 0 {name=RU[54:0]
w=2u
l=72u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -330 0 0 {name=l7 sig_type=std_logic lab=upper_end,upper[53:0]}
C {lab_pin.sym} 20 -270 0 0 {name=l8 sig_type=std_logic lab=upper[53:0],srch}
T {55 units U, set from VREF} 140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -250 0 0 {name=RS
w=2u
l=9u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -280 0 0 {name=l17 sig_type=std_logic lab=srch}
C {lab_pin.sym} -300 -220 0 0 {name=l18 sig_type=std_logic lab=TAPF}
T {the fifth trim unit T, shorted during the search} -560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -250 0 0 {name=MSR
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 -280 0 0 {name=l19 sig_type=std_logic lab=srch}
C {lab_pin.sym} -140 -220 0 0 {name=l20 sig_type=std_logic lab=TAPF}
C {lab_pin.sym} -180 -250 0 0 {name=l21 sig_type=std_logic lab=SRCH33}
C {lab_pin.sym} -140 -250 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {search switch: 5u/0.45u thick oxide, gate at AVDD33 and source near 0.53 V; off, it leaks pA across 5 mV} -160 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -200 0 0 {name=RH[3:0]
w=2u
l=72u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -230 0 0 {name=l9 sig_type=std_logic lab=TAPF}
C {lab_pin.sym} 20 -170 0 0 {name=l10 sig_type=std_logic lab=TAPR}
T {hysteresis: 4 U in parallel, U/4} 140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -100 0 0 {name=RL[11:0]
w=2u
l=72u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -130 0 0 {name=l11 sig_type=std_logic lab=TAPR,lower[10:0]}
C {lab_pin.sym} 20 -70 0 0 {name=l12 sig_type=std_logic lab=lower[10:0],VSS}
T {12 units U below TAPR} 140 -120 0 0 0.2 0.2 {}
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
