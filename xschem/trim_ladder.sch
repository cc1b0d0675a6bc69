v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=AVDD33}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=VBG}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=C0}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=C1}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=C2}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=C3}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=C4}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=CB0}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=CB1}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=CB2}
C {ipin.sym} -600 -160 0 0 {name=p12 lab=CB3}
C {ipin.sym} -600 -120 0 0 {name=p13 lab=CB4}
C {opin.sym} -600 -80 0 0 {name=p14 lab=VREF}
T {String: 8 bottom segments, 31 tap units between taps t0..t31, 8 top segments. Bottom and top are 284.35 units each, so the 01111/10000 midpoint is VBG/2 and a step is 1/299.85 of it (0.3335%)} -600 -700 0 0 0.2 0.2 {}
T {AVDD33 is unused inside: the switches are gated from the AVDD33-level code bits} -600 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RB0
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {section segment: 2 um wide, only sets the absolute VREF, which the trim removes} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 0 0 0 {name=RB1
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 -30 0 0 {name=l3 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 60 30 0 0 {name=l4 sig_type=std_logic lab=bot1}
C {sg13g2_pr/rhigh.sym} 120 0 0 0 {name=RB2
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 120 -30 0 0 {name=l5 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 120 30 0 0 {name=l6 sig_type=std_logic lab=bot2}
C {sg13g2_pr/rhigh.sym} 180 0 0 0 {name=RB3
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 -30 0 0 {name=l7 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 180 30 0 0 {name=l8 sig_type=std_logic lab=bot3}
C {sg13g2_pr/rhigh.sym} 240 0 0 0 {name=RB4
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 -30 0 0 {name=l9 sig_type=std_logic lab=bot5}
C {lab_pin.sym} 240 30 0 0 {name=l10 sig_type=std_logic lab=bot4}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RB5
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -30 0 0 {name=l11 sig_type=std_logic lab=bot6}
C {lab_pin.sym} 300 30 0 0 {name=l12 sig_type=std_logic lab=bot5}
C {sg13g2_pr/rhigh.sym} 360 0 0 0 {name=RB6
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 -30 0 0 {name=l13 sig_type=std_logic lab=bot7}
C {lab_pin.sym} 360 30 0 0 {name=l14 sig_type=std_logic lab=bot6}
C {sg13g2_pr/rhigh.sym} 420 0 0 0 {name=RB7
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=t0}
C {lab_pin.sym} 420 30 0 0 {name=l16 sig_type=std_logic lab=bot7}
C {sg13g2_pr/rhigh.sym} 0 150 0 0 {name=RT0
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 120 0 0 {name=l17 sig_type=std_logic lab=top1}
C {lab_pin.sym} 0 180 0 0 {name=l18 sig_type=std_logic lab=t31}
C {sg13g2_pr/rhigh.sym} 60 150 0 0 {name=RT1
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 120 0 0 {name=l19 sig_type=std_logic lab=top2}
C {lab_pin.sym} 60 180 0 0 {name=l20 sig_type=std_logic lab=top1}
C {sg13g2_pr/rhigh.sym} 120 150 0 0 {name=RT2
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 120 120 0 0 {name=l21 sig_type=std_logic lab=top3}
C {lab_pin.sym} 120 180 0 0 {name=l22 sig_type=std_logic lab=top2}
C {sg13g2_pr/rhigh.sym} 180 150 0 0 {name=RT3
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 120 0 0 {name=l23 sig_type=std_logic lab=top4}
C {lab_pin.sym} 180 180 0 0 {name=l24 sig_type=std_logic lab=top3}
C {sg13g2_pr/rhigh.sym} 240 150 0 0 {name=RT4
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 120 0 0 {name=l25 sig_type=std_logic lab=top5}
C {lab_pin.sym} 240 180 0 0 {name=l26 sig_type=std_logic lab=top4}
C {sg13g2_pr/rhigh.sym} 300 150 0 0 {name=RT5
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 120 0 0 {name=l27 sig_type=std_logic lab=top6}
C {lab_pin.sym} 300 180 0 0 {name=l28 sig_type=std_logic lab=top5}
C {sg13g2_pr/rhigh.sym} 360 150 0 0 {name=RT6
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 120 0 0 {name=l29 sig_type=std_logic lab=top7}
C {lab_pin.sym} 360 180 0 0 {name=l30 sig_type=std_logic lab=top6}
C {sg13g2_pr/rhigh.sym} 420 150 0 0 {name=RT7
w=2u
l=176.13u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 120 0 0 {name=l31 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 420 180 0 0 {name=l32 sig_type=std_logic lab=top7}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RU0
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 270 0 0 {name=l33 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 330 0 0 {name=l34 sig_type=std_logic lab=t0}
T {tap unit: 63 um2 and 5 um wide for 0.65% sigma} 20 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 300 0 0 {name=RU1
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 270 0 0 {name=l35 sig_type=std_logic lab=t2}
C {lab_pin.sym} 60 330 0 0 {name=l36 sig_type=std_logic lab=t1}
C {sg13g2_pr/rhigh.sym} 120 300 0 0 {name=RU2
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 120 270 0 0 {name=l37 sig_type=std_logic lab=t3}
C {lab_pin.sym} 120 330 0 0 {name=l38 sig_type=std_logic lab=t2}
C {sg13g2_pr/rhigh.sym} 180 300 0 0 {name=RU3
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 270 0 0 {name=l39 sig_type=std_logic lab=t4}
C {lab_pin.sym} 180 330 0 0 {name=l40 sig_type=std_logic lab=t3}
C {sg13g2_pr/rhigh.sym} 240 300 0 0 {name=RU4
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 270 0 0 {name=l41 sig_type=std_logic lab=t5}
C {lab_pin.sym} 240 330 0 0 {name=l42 sig_type=std_logic lab=t4}
C {sg13g2_pr/rhigh.sym} 300 300 0 0 {name=RU5
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 270 0 0 {name=l43 sig_type=std_logic lab=t6}
C {lab_pin.sym} 300 330 0 0 {name=l44 sig_type=std_logic lab=t5}
C {sg13g2_pr/rhigh.sym} 360 300 0 0 {name=RU6
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 270 0 0 {name=l45 sig_type=std_logic lab=t7}
C {lab_pin.sym} 360 330 0 0 {name=l46 sig_type=std_logic lab=t6}
C {sg13g2_pr/rhigh.sym} 420 300 0 0 {name=RU7
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 270 0 0 {name=l47 sig_type=std_logic lab=t8}
C {lab_pin.sym} 420 330 0 0 {name=l48 sig_type=std_logic lab=t7}
C {sg13g2_pr/rhigh.sym} 480 300 0 0 {name=RU8
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 270 0 0 {name=l49 sig_type=std_logic lab=t9}
C {lab_pin.sym} 480 330 0 0 {name=l50 sig_type=std_logic lab=t8}
C {sg13g2_pr/rhigh.sym} 540 300 0 0 {name=RU9
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 540 270 0 0 {name=l51 sig_type=std_logic lab=t10}
C {lab_pin.sym} 540 330 0 0 {name=l52 sig_type=std_logic lab=t9}
C {sg13g2_pr/rhigh.sym} 600 300 0 0 {name=RU10
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 270 0 0 {name=l53 sig_type=std_logic lab=t11}
C {lab_pin.sym} 600 330 0 0 {name=l54 sig_type=std_logic lab=t10}
C {sg13g2_pr/rhigh.sym} 660 300 0 0 {name=RU11
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 660 270 0 0 {name=l55 sig_type=std_logic lab=t12}
C {lab_pin.sym} 660 330 0 0 {name=l56 sig_type=std_logic lab=t11}
C {sg13g2_pr/rhigh.sym} 720 300 0 0 {name=RU12
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 270 0 0 {name=l57 sig_type=std_logic lab=t13}
C {lab_pin.sym} 720 330 0 0 {name=l58 sig_type=std_logic lab=t12}
C {sg13g2_pr/rhigh.sym} 780 300 0 0 {name=RU13
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 270 0 0 {name=l59 sig_type=std_logic lab=t14}
C {lab_pin.sym} 780 330 0 0 {name=l60 sig_type=std_logic lab=t13}
C {sg13g2_pr/rhigh.sym} 840 300 0 0 {name=RU14
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 270 0 0 {name=l61 sig_type=std_logic lab=t15}
C {lab_pin.sym} 840 330 0 0 {name=l62 sig_type=std_logic lab=t14}
C {sg13g2_pr/rhigh.sym} 900 300 0 0 {name=RU15
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 270 0 0 {name=l63 sig_type=std_logic lab=t16}
C {lab_pin.sym} 900 330 0 0 {name=l64 sig_type=std_logic lab=t15}
C {sg13g2_pr/rhigh.sym} 0 450 0 0 {name=RU16
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 420 0 0 {name=l65 sig_type=std_logic lab=t17}
C {lab_pin.sym} 0 480 0 0 {name=l66 sig_type=std_logic lab=t16}
C {sg13g2_pr/rhigh.sym} 60 450 0 0 {name=RU17
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 420 0 0 {name=l67 sig_type=std_logic lab=t18}
C {lab_pin.sym} 60 480 0 0 {name=l68 sig_type=std_logic lab=t17}
C {sg13g2_pr/rhigh.sym} 120 450 0 0 {name=RU18
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 120 420 0 0 {name=l69 sig_type=std_logic lab=t19}
C {lab_pin.sym} 120 480 0 0 {name=l70 sig_type=std_logic lab=t18}
C {sg13g2_pr/rhigh.sym} 180 450 0 0 {name=RU19
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 420 0 0 {name=l71 sig_type=std_logic lab=t20}
C {lab_pin.sym} 180 480 0 0 {name=l72 sig_type=std_logic lab=t19}
C {sg13g2_pr/rhigh.sym} 240 450 0 0 {name=RU20
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 420 0 0 {name=l73 sig_type=std_logic lab=t21}
C {lab_pin.sym} 240 480 0 0 {name=l74 sig_type=std_logic lab=t20}
C {sg13g2_pr/rhigh.sym} 300 450 0 0 {name=RU21
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 420 0 0 {name=l75 sig_type=std_logic lab=t22}
C {lab_pin.sym} 300 480 0 0 {name=l76 sig_type=std_logic lab=t21}
C {sg13g2_pr/rhigh.sym} 360 450 0 0 {name=RU22
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 420 0 0 {name=l77 sig_type=std_logic lab=t23}
C {lab_pin.sym} 360 480 0 0 {name=l78 sig_type=std_logic lab=t22}
C {sg13g2_pr/rhigh.sym} 420 450 0 0 {name=RU23
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 420 0 0 {name=l79 sig_type=std_logic lab=t24}
C {lab_pin.sym} 420 480 0 0 {name=l80 sig_type=std_logic lab=t23}
C {sg13g2_pr/rhigh.sym} 480 450 0 0 {name=RU24
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 420 0 0 {name=l81 sig_type=std_logic lab=t25}
C {lab_pin.sym} 480 480 0 0 {name=l82 sig_type=std_logic lab=t24}
C {sg13g2_pr/rhigh.sym} 540 450 0 0 {name=RU25
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 540 420 0 0 {name=l83 sig_type=std_logic lab=t26}
C {lab_pin.sym} 540 480 0 0 {name=l84 sig_type=std_logic lab=t25}
C {sg13g2_pr/rhigh.sym} 600 450 0 0 {name=RU26
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 420 0 0 {name=l85 sig_type=std_logic lab=t27}
C {lab_pin.sym} 600 480 0 0 {name=l86 sig_type=std_logic lab=t26}
C {sg13g2_pr/rhigh.sym} 660 450 0 0 {name=RU27
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 660 420 0 0 {name=l87 sig_type=std_logic lab=t28}
C {lab_pin.sym} 660 480 0 0 {name=l88 sig_type=std_logic lab=t27}
C {sg13g2_pr/rhigh.sym} 720 450 0 0 {name=RU28
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 420 0 0 {name=l89 sig_type=std_logic lab=t29}
C {lab_pin.sym} 720 480 0 0 {name=l90 sig_type=std_logic lab=t28}
C {sg13g2_pr/rhigh.sym} 780 450 0 0 {name=RU29
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 420 0 0 {name=l91 sig_type=std_logic lab=t30}
C {lab_pin.sym} 780 480 0 0 {name=l92 sig_type=std_logic lab=t29}
C {sg13g2_pr/rhigh.sym} 840 450 0 0 {name=RU30
w=5u
l=12.59u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 420 0 0 {name=l93 sig_type=std_logic lab=t31}
C {lab_pin.sym} 840 480 0 0 {name=l94 sig_type=std_logic lab=t30}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MS0_0
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l95 sig_type=std_logic lab=t0}
C {lab_pin.sym} -20 700 0 0 {name=l96 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 20 730 0 0 {name=l97 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} 20 700 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {bit 0 switch: carries no current, so only leakage matters} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=MS0_1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 670 0 0 {name=l99 sig_type=std_logic lab=t1}
C {lab_pin.sym} 80 700 0 0 {name=l100 sig_type=std_logic lab=C0}
C {lab_pin.sym} 120 730 0 0 {name=l101 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} 120 700 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=MS0_2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 670 0 0 {name=l103 sig_type=std_logic lab=t2}
C {lab_pin.sym} 180 700 0 0 {name=l104 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 220 730 0 0 {name=l105 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 220 700 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 700 0 0 {name=MS0_3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 670 0 0 {name=l107 sig_type=std_logic lab=t3}
C {lab_pin.sym} 280 700 0 0 {name=l108 sig_type=std_logic lab=C0}
C {lab_pin.sym} 320 730 0 0 {name=l109 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 320 700 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MS0_4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 0 {name=l111 sig_type=std_logic lab=t4}
C {lab_pin.sym} 380 700 0 0 {name=l112 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 420 730 0 0 {name=l113 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 420 700 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MS0_5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 670 0 0 {name=l115 sig_type=std_logic lab=t5}
C {lab_pin.sym} 480 700 0 0 {name=l116 sig_type=std_logic lab=C0}
C {lab_pin.sym} 520 730 0 0 {name=l117 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 520 700 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MS0_6
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 670 0 0 {name=l119 sig_type=std_logic lab=t6}
C {lab_pin.sym} 580 700 0 0 {name=l120 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 620 730 0 0 {name=l121 sig_type=std_logic lab=s1_3}
C {lab_pin.sym} 620 700 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 700 0 0 {name=MS0_7
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 670 0 0 {name=l123 sig_type=std_logic lab=t7}
C {lab_pin.sym} 680 700 0 0 {name=l124 sig_type=std_logic lab=C0}
C {lab_pin.sym} 720 730 0 0 {name=l125 sig_type=std_logic lab=s1_3}
C {lab_pin.sym} 720 700 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=MS0_8
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 0 {name=l127 sig_type=std_logic lab=t8}
C {lab_pin.sym} 780 700 0 0 {name=l128 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 820 730 0 0 {name=l129 sig_type=std_logic lab=s1_4}
C {lab_pin.sym} 820 700 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 700 0 0 {name=MS0_9
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 670 0 0 {name=l131 sig_type=std_logic lab=t9}
C {lab_pin.sym} 880 700 0 0 {name=l132 sig_type=std_logic lab=C0}
C {lab_pin.sym} 920 730 0 0 {name=l133 sig_type=std_logic lab=s1_4}
C {lab_pin.sym} 920 700 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 700 0 0 {name=MS0_10
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 670 0 0 {name=l135 sig_type=std_logic lab=t10}
C {lab_pin.sym} 980 700 0 0 {name=l136 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 1020 730 0 0 {name=l137 sig_type=std_logic lab=s1_5}
C {lab_pin.sym} 1020 700 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 700 0 0 {name=MS0_11
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 670 0 0 {name=l139 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1080 700 0 0 {name=l140 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1120 730 0 0 {name=l141 sig_type=std_logic lab=s1_5}
C {lab_pin.sym} 1120 700 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=MS0_12
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l143 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1180 700 0 0 {name=l144 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 1220 730 0 0 {name=l145 sig_type=std_logic lab=s1_6}
C {lab_pin.sym} 1220 700 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 700 0 0 {name=MS0_13
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 670 0 0 {name=l147 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1280 700 0 0 {name=l148 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1320 730 0 0 {name=l149 sig_type=std_logic lab=s1_6}
C {lab_pin.sym} 1320 700 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 700 0 0 {name=MS0_14
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 670 0 0 {name=l151 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1380 700 0 0 {name=l152 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 1420 730 0 0 {name=l153 sig_type=std_logic lab=s1_7}
C {lab_pin.sym} 1420 700 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=MS0_15
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 670 0 0 {name=l155 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1480 700 0 0 {name=l156 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1520 730 0 0 {name=l157 sig_type=std_logic lab=s1_7}
C {lab_pin.sym} 1520 700 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 700 0 0 {name=MS0_16
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 670 0 0 {name=l159 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1580 700 0 0 {name=l160 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 1620 730 0 0 {name=l161 sig_type=std_logic lab=s1_8}
C {lab_pin.sym} 1620 700 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 700 0 0 {name=MS0_17
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 670 0 0 {name=l163 sig_type=std_logic lab=t17}
C {lab_pin.sym} 1680 700 0 0 {name=l164 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1720 730 0 0 {name=l165 sig_type=std_logic lab=s1_8}
C {lab_pin.sym} 1720 700 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 700 0 0 {name=MS0_18
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 670 0 0 {name=l167 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1780 700 0 0 {name=l168 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 1820 730 0 0 {name=l169 sig_type=std_logic lab=s1_9}
C {lab_pin.sym} 1820 700 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 700 0 0 {name=MS0_19
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 670 0 0 {name=l171 sig_type=std_logic lab=t19}
C {lab_pin.sym} 1880 700 0 0 {name=l172 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1920 730 0 0 {name=l173 sig_type=std_logic lab=s1_9}
C {lab_pin.sym} 1920 700 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 700 0 0 {name=MS0_20
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 670 0 0 {name=l175 sig_type=std_logic lab=t20}
C {lab_pin.sym} 1980 700 0 0 {name=l176 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 2020 730 0 0 {name=l177 sig_type=std_logic lab=s1_10}
C {lab_pin.sym} 2020 700 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 700 0 0 {name=MS0_21
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 670 0 0 {name=l179 sig_type=std_logic lab=t21}
C {lab_pin.sym} 2080 700 0 0 {name=l180 sig_type=std_logic lab=C0}
C {lab_pin.sym} 2120 730 0 0 {name=l181 sig_type=std_logic lab=s1_10}
C {lab_pin.sym} 2120 700 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 700 0 0 {name=MS0_22
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 670 0 0 {name=l183 sig_type=std_logic lab=t22}
C {lab_pin.sym} 2180 700 0 0 {name=l184 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 2220 730 0 0 {name=l185 sig_type=std_logic lab=s1_11}
C {lab_pin.sym} 2220 700 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 700 0 0 {name=MS0_23
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 670 0 0 {name=l187 sig_type=std_logic lab=t23}
C {lab_pin.sym} 2280 700 0 0 {name=l188 sig_type=std_logic lab=C0}
C {lab_pin.sym} 2320 730 0 0 {name=l189 sig_type=std_logic lab=s1_11}
C {lab_pin.sym} 2320 700 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 700 0 0 {name=MS0_24
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 670 0 0 {name=l191 sig_type=std_logic lab=t24}
C {lab_pin.sym} 2380 700 0 0 {name=l192 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 2420 730 0 0 {name=l193 sig_type=std_logic lab=s1_12}
C {lab_pin.sym} 2420 700 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 700 0 0 {name=MS0_25
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 670 0 0 {name=l195 sig_type=std_logic lab=t25}
C {lab_pin.sym} 2480 700 0 0 {name=l196 sig_type=std_logic lab=C0}
C {lab_pin.sym} 2520 730 0 0 {name=l197 sig_type=std_logic lab=s1_12}
C {lab_pin.sym} 2520 700 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 700 0 0 {name=MS0_26
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 670 0 0 {name=l199 sig_type=std_logic lab=t26}
C {lab_pin.sym} 2580 700 0 0 {name=l200 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 2620 730 0 0 {name=l201 sig_type=std_logic lab=s1_13}
C {lab_pin.sym} 2620 700 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 700 0 0 {name=MS0_27
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 670 0 0 {name=l203 sig_type=std_logic lab=t27}
C {lab_pin.sym} 2680 700 0 0 {name=l204 sig_type=std_logic lab=C0}
C {lab_pin.sym} 2720 730 0 0 {name=l205 sig_type=std_logic lab=s1_13}
C {lab_pin.sym} 2720 700 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 700 0 0 {name=MS0_28
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 670 0 0 {name=l207 sig_type=std_logic lab=t28}
C {lab_pin.sym} 2780 700 0 0 {name=l208 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 2820 730 0 0 {name=l209 sig_type=std_logic lab=s1_14}
C {lab_pin.sym} 2820 700 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 700 0 0 {name=MS0_29
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 670 0 0 {name=l211 sig_type=std_logic lab=t29}
C {lab_pin.sym} 2880 700 0 0 {name=l212 sig_type=std_logic lab=C0}
C {lab_pin.sym} 2920 730 0 0 {name=l213 sig_type=std_logic lab=s1_14}
C {lab_pin.sym} 2920 700 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 700 0 0 {name=MS0_30
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 670 0 0 {name=l215 sig_type=std_logic lab=t30}
C {lab_pin.sym} 2980 700 0 0 {name=l216 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 3020 730 0 0 {name=l217 sig_type=std_logic lab=s1_15}
C {lab_pin.sym} 3020 700 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 700 0 0 {name=MS0_31
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3120 670 0 0 {name=l219 sig_type=std_logic lab=t31}
C {lab_pin.sym} 3080 700 0 0 {name=l220 sig_type=std_logic lab=C0}
C {lab_pin.sym} 3120 730 0 0 {name=l221 sig_type=std_logic lab=s1_15}
C {lab_pin.sym} 3120 700 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 850 0 0 {name=MS1_0
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 820 0 0 {name=l223 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} -20 850 0 0 {name=l224 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 20 880 0 0 {name=l225 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} 20 850 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {bit 1 switch: carries no current, so only leakage matters} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 850 0 0 {name=MS1_1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 820 0 0 {name=l227 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 80 850 0 0 {name=l228 sig_type=std_logic lab=C1}
C {lab_pin.sym} 120 880 0 0 {name=l229 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} 120 850 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 850 0 0 {name=MS1_2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 820 0 0 {name=l231 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 180 850 0 0 {name=l232 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 220 880 0 0 {name=l233 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 220 850 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 850 0 0 {name=MS1_3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 820 0 0 {name=l235 sig_type=std_logic lab=s1_3}
C {lab_pin.sym} 280 850 0 0 {name=l236 sig_type=std_logic lab=C1}
C {lab_pin.sym} 320 880 0 0 {name=l237 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 320 850 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 850 0 0 {name=MS1_4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 820 0 0 {name=l239 sig_type=std_logic lab=s1_4}
C {lab_pin.sym} 380 850 0 0 {name=l240 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 420 880 0 0 {name=l241 sig_type=std_logic lab=s2_2}
C {lab_pin.sym} 420 850 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 850 0 0 {name=MS1_5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 820 0 0 {name=l243 sig_type=std_logic lab=s1_5}
C {lab_pin.sym} 480 850 0 0 {name=l244 sig_type=std_logic lab=C1}
C {lab_pin.sym} 520 880 0 0 {name=l245 sig_type=std_logic lab=s2_2}
C {lab_pin.sym} 520 850 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 850 0 0 {name=MS1_6
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 820 0 0 {name=l247 sig_type=std_logic lab=s1_6}
C {lab_pin.sym} 580 850 0 0 {name=l248 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 620 880 0 0 {name=l249 sig_type=std_logic lab=s2_3}
C {lab_pin.sym} 620 850 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 850 0 0 {name=MS1_7
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 820 0 0 {name=l251 sig_type=std_logic lab=s1_7}
C {lab_pin.sym} 680 850 0 0 {name=l252 sig_type=std_logic lab=C1}
C {lab_pin.sym} 720 880 0 0 {name=l253 sig_type=std_logic lab=s2_3}
C {lab_pin.sym} 720 850 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 850 0 0 {name=MS1_8
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 820 0 0 {name=l255 sig_type=std_logic lab=s1_8}
C {lab_pin.sym} 780 850 0 0 {name=l256 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 820 880 0 0 {name=l257 sig_type=std_logic lab=s2_4}
C {lab_pin.sym} 820 850 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 850 0 0 {name=MS1_9
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 820 0 0 {name=l259 sig_type=std_logic lab=s1_9}
C {lab_pin.sym} 880 850 0 0 {name=l260 sig_type=std_logic lab=C1}
C {lab_pin.sym} 920 880 0 0 {name=l261 sig_type=std_logic lab=s2_4}
C {lab_pin.sym} 920 850 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 850 0 0 {name=MS1_10
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 820 0 0 {name=l263 sig_type=std_logic lab=s1_10}
C {lab_pin.sym} 980 850 0 0 {name=l264 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 1020 880 0 0 {name=l265 sig_type=std_logic lab=s2_5}
C {lab_pin.sym} 1020 850 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 850 0 0 {name=MS1_11
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 820 0 0 {name=l267 sig_type=std_logic lab=s1_11}
C {lab_pin.sym} 1080 850 0 0 {name=l268 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1120 880 0 0 {name=l269 sig_type=std_logic lab=s2_5}
C {lab_pin.sym} 1120 850 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 850 0 0 {name=MS1_12
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 820 0 0 {name=l271 sig_type=std_logic lab=s1_12}
C {lab_pin.sym} 1180 850 0 0 {name=l272 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 1220 880 0 0 {name=l273 sig_type=std_logic lab=s2_6}
C {lab_pin.sym} 1220 850 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 850 0 0 {name=MS1_13
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 820 0 0 {name=l275 sig_type=std_logic lab=s1_13}
C {lab_pin.sym} 1280 850 0 0 {name=l276 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1320 880 0 0 {name=l277 sig_type=std_logic lab=s2_6}
C {lab_pin.sym} 1320 850 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 850 0 0 {name=MS1_14
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 820 0 0 {name=l279 sig_type=std_logic lab=s1_14}
C {lab_pin.sym} 1380 850 0 0 {name=l280 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 1420 880 0 0 {name=l281 sig_type=std_logic lab=s2_7}
C {lab_pin.sym} 1420 850 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 850 0 0 {name=MS1_15
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 820 0 0 {name=l283 sig_type=std_logic lab=s1_15}
C {lab_pin.sym} 1480 850 0 0 {name=l284 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1520 880 0 0 {name=l285 sig_type=std_logic lab=s2_7}
C {lab_pin.sym} 1520 850 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MS2_0
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l287 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} -20 1000 0 0 {name=l288 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 20 1030 0 0 {name=l289 sig_type=std_logic lab=s3_0}
C {lab_pin.sym} 20 1000 0 0 {name=l290 sig_type=std_logic lab=VSS}
T {bit 2 switch: carries no current, so only leakage matters} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=MS2_1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 970 0 0 {name=l291 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 80 1000 0 0 {name=l292 sig_type=std_logic lab=C2}
C {lab_pin.sym} 120 1030 0 0 {name=l293 sig_type=std_logic lab=s3_0}
C {lab_pin.sym} 120 1000 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MS2_2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 970 0 0 {name=l295 sig_type=std_logic lab=s2_2}
C {lab_pin.sym} 180 1000 0 0 {name=l296 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 220 1030 0 0 {name=l297 sig_type=std_logic lab=s3_1}
C {lab_pin.sym} 220 1000 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MS2_3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 970 0 0 {name=l299 sig_type=std_logic lab=s2_3}
C {lab_pin.sym} 280 1000 0 0 {name=l300 sig_type=std_logic lab=C2}
C {lab_pin.sym} 320 1030 0 0 {name=l301 sig_type=std_logic lab=s3_1}
C {lab_pin.sym} 320 1000 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MS2_4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 0 {name=l303 sig_type=std_logic lab=s2_4}
C {lab_pin.sym} 380 1000 0 0 {name=l304 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 420 1030 0 0 {name=l305 sig_type=std_logic lab=s3_2}
C {lab_pin.sym} 420 1000 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1000 0 0 {name=MS2_5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 970 0 0 {name=l307 sig_type=std_logic lab=s2_5}
C {lab_pin.sym} 480 1000 0 0 {name=l308 sig_type=std_logic lab=C2}
C {lab_pin.sym} 520 1030 0 0 {name=l309 sig_type=std_logic lab=s3_2}
C {lab_pin.sym} 520 1000 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MS2_6
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 0 {name=l311 sig_type=std_logic lab=s2_6}
C {lab_pin.sym} 580 1000 0 0 {name=l312 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 620 1030 0 0 {name=l313 sig_type=std_logic lab=s3_3}
C {lab_pin.sym} 620 1000 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1000 0 0 {name=MS2_7
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 970 0 0 {name=l315 sig_type=std_logic lab=s2_7}
C {lab_pin.sym} 680 1000 0 0 {name=l316 sig_type=std_logic lab=C2}
C {lab_pin.sym} 720 1030 0 0 {name=l317 sig_type=std_logic lab=s3_3}
C {lab_pin.sym} 720 1000 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1150 0 0 {name=MS3_0
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1120 0 0 {name=l319 sig_type=std_logic lab=s3_0}
C {lab_pin.sym} -20 1150 0 0 {name=l320 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 20 1180 0 0 {name=l321 sig_type=std_logic lab=s4_0}
C {lab_pin.sym} 20 1150 0 0 {name=l322 sig_type=std_logic lab=VSS}
T {bit 3 switch: carries no current, so only leakage matters} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1150 0 0 {name=MS3_1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1120 0 0 {name=l323 sig_type=std_logic lab=s3_1}
C {lab_pin.sym} 80 1150 0 0 {name=l324 sig_type=std_logic lab=C3}
C {lab_pin.sym} 120 1180 0 0 {name=l325 sig_type=std_logic lab=s4_0}
C {lab_pin.sym} 120 1150 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1150 0 0 {name=MS3_2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1120 0 0 {name=l327 sig_type=std_logic lab=s3_2}
C {lab_pin.sym} 180 1150 0 0 {name=l328 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 220 1180 0 0 {name=l329 sig_type=std_logic lab=s4_1}
C {lab_pin.sym} 220 1150 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1150 0 0 {name=MS3_3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1120 0 0 {name=l331 sig_type=std_logic lab=s3_3}
C {lab_pin.sym} 280 1150 0 0 {name=l332 sig_type=std_logic lab=C3}
C {lab_pin.sym} 320 1180 0 0 {name=l333 sig_type=std_logic lab=s4_1}
C {lab_pin.sym} 320 1150 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MS4_0
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 0 {name=l335 sig_type=std_logic lab=s4_0}
C {lab_pin.sym} -20 1300 0 0 {name=l336 sig_type=std_logic lab=CB4}
C {lab_pin.sym} 20 1330 0 0 {name=l337 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 1300 0 0 {name=l338 sig_type=std_logic lab=VSS}
T {bit 4 switch: carries no current, so only leakage matters} 40 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1300 0 0 {name=MS4_1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1270 0 0 {name=l339 sig_type=std_logic lab=s4_1}
C {lab_pin.sym} 80 1300 0 0 {name=l340 sig_type=std_logic lab=C4}
C {lab_pin.sym} 120 1330 0 0 {name=l341 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 120 1300 0 0 {name=l342 sig_type=std_logic lab=VSS}
