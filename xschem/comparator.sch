v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -900 0 0 {name=p1 lab=AVDD33}
C {iopin.sym} -800 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -820 0 0 {name=p3 lab=VBP}
C {ipin.sym} -800 -780 0 0 {name=p4 lab=VBN}
C {ipin.sym} -800 -740 0 0 {name=p5 lab=INF}
C {ipin.sym} -800 -700 0 0 {name=p6 lab=INR}
C {ipin.sym} -800 -660 0 0 {name=p7 lab=VREF}
C {ipin.sym} -800 -620 0 0 {name=p8 lab=TM33}
C {ipin.sym} -800 -580 0 0 {name=p9 lab=HOLD}
C {opin.sym} -800 -540 0 0 {name=p10 lab=OUT}
T {Rail comparator: OUT is high while the selected tap is above VREF.
The falling tap INF is compared while !HOLD & (TM33 | OUT), otherwise the rising tap INR.
A flip of OUT moves the switch to the other tap, which adds overdrive in the direction of the decision,
so the comparator needs no hysteresis of its own.} -800 -1080 0 0 0.25 0.25 {}
T {tap select, static CMOS on AVDD33} 0 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -860 0 0 {name=MPS1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -890 0 0 {name=l1 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 20 -830 0 0 {name=l2 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} -20 -860 0 0 {name=l3 sig_type=std_logic lab=TM33}
C {lab_pin.sym} 20 -860 0 0 {name=l4 sig_type=std_logic lab=AVDD33}
T {NOR(TM33, OUT): minimum-size logic} 120 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -760 0 0 {name=MPS2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -790 0 0 {name=l5 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 20 -730 0 0 {name=l6 sig_type=std_logic lab=rise_wanted}
C {lab_pin.sym} -20 -760 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -760 0 0 {name=l8 sig_type=std_logic lab=AVDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -660 0 0 {name=MNS1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -690 0 0 {name=l9 sig_type=std_logic lab=rise_wanted}
C {lab_pin.sym} 20 -630 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -660 0 0 {name=l11 sig_type=std_logic lab=TM33}
C {lab_pin.sym} 20 -660 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -660 0 0 {name=MNS2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -690 0 0 {name=l13 sig_type=std_logic lab=rise_wanted}
C {lab_pin.sym} 320 -630 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -660 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 -660 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -860 0 0 {name=MPS3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -890 0 0 {name=l17 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 720 -830 0 0 {name=l18 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 680 -860 0 0 {name=l19 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 720 -860 0 0 {name=l20 sig_type=std_logic lab=AVDD33}
T {sel_fall = NOR(HOLD, rise_wanted)} 820 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -760 0 0 {name=MPS4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -790 0 0 {name=l21 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 720 -730 0 0 {name=l22 sig_type=std_logic lab=sel_fall}
C {lab_pin.sym} 680 -760 0 0 {name=l23 sig_type=std_logic lab=rise_wanted}
C {lab_pin.sym} 720 -760 0 0 {name=l24 sig_type=std_logic lab=AVDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -660 0 0 {name=MNS3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -690 0 0 {name=l25 sig_type=std_logic lab=sel_fall}
C {lab_pin.sym} 720 -630 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -660 0 0 {name=l27 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 720 -660 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -660 0 0 {name=MNS4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -690 0 0 {name=l29 sig_type=std_logic lab=sel_fall}
C {lab_pin.sym} 1020 -630 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -660 0 0 {name=l31 sig_type=std_logic lab=rise_wanted}
C {lab_pin.sym} 1020 -660 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -760 0 0 {name=MPS5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -790 0 0 {name=l33 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 1420 -730 0 0 {name=l34 sig_type=std_logic lab=sel_rise}
C {lab_pin.sym} 1380 -760 0 0 {name=l35 sig_type=std_logic lab=sel_fall}
C {lab_pin.sym} 1420 -760 0 0 {name=l36 sig_type=std_logic lab=AVDD33}
T {sel_rise = !sel_fall} 1520 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -660 0 0 {name=MNS5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -690 0 0 {name=l37 sig_type=std_logic lab=sel_rise}
C {lab_pin.sym} 1420 -630 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -660 0 0 {name=l39 sig_type=std_logic lab=sel_fall}
C {lab_pin.sym} 1420 -660 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MSF
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 0 {name=l41 sig_type=std_logic lab=INF}
C {lab_pin.sym} 20 -370 0 0 {name=l42 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 -400 0 0 {name=l43 sig_type=std_logic lab=sel_fall}
C {lab_pin.sym} 20 -400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {tap switches: the tap drives only the input gate, no DC current flows,
so their resistance does not matter and minimum size keeps the charge injection small} 120 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MSR
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l45 sig_type=std_logic lab=INR}
C {lab_pin.sym} 20 -270 0 0 {name=l46 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 -300 0 0 {name=l47 sig_type=std_logic lab=sel_rise}
C {lab_pin.sym} 20 -300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MTAIL
l=4u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -430 0 0 {name=l49 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 720 -370 0 0 {name=l50 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 -400 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 -400 0 0 {name=l52 sig_type=std_logic lab=AVDD33}
T {tail: 2 units, 0.5 uA} 820 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=MIN1
l=5u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -280 0 0 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -220 0 0 {name=l54 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 480 -250 0 0 {name=l55 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 -250 0 0 {name=l56 sig_type=std_logic lab=tail}
T {input pair: 100 um2 each for 0.45 mV sigma Vt; W/L 4 keeps Vsg near 0.74 V
at slow_cold so the tail keeps 0.2 V at AVDD33 = 1.5 V. Own well on the tail, no body effect} 620 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=MIN2
l=5u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -280 0 0 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 -220 0 0 {name=l58 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 880 -250 0 0 {name=l59 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 920 -250 0 0 {name=l60 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MLD1
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 0 {name=l61 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 -70 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -100 0 0 {name=l63 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 -100 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {load mirror: 2u/20u runs in strong inversion, so its gm is a third of the input pair's
and its Vt mismatch counts a third at the input} 620 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MLD2
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -130 0 0 {name=l65 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 920 -70 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -100 0 0 {name=l67 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 -100 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MSRC
l=4u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -430 0 0 {name=l69 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 1420 -370 0 0 {name=l70 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1380 -400 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 -400 0 0 {name=l72 sig_type=std_logic lab=AVDD33}
T {second stage source: 2 units, 0.5 uA} 1520 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MGAIN
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 0 {name=l73 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1420 -70 0 0 {name=l74 sig_type=std_logic lab=gain_source}
C {lab_pin.sym} 1380 -100 0 0 {name=l75 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1420 -100 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {2u/2u: a small gate on stage1 keeps the decision fast. Its threshold error is divided
by the first-stage gain, so it need not match the load mirror} 1520 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=MPB
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -430 0 0 {name=l77 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 1920 -370 0 0 {name=l78 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1880 -400 0 0 {name=l79 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1920 -400 0 0 {name=l80 sig_type=std_logic lab=AVDD33}
T {buffer: long channels keep the crowbar current low while stage2 crosses} 2020 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -100 0 0 {name=MNB
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -130 0 0 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1920 -70 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -100 0 0 {name=l83 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1920 -100 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 50 0 0 {name=MFOOT
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 20 0 0 {name=l85 sig_type=std_logic lab=gain_source}
C {lab_pin.sym} 1420 80 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 50 0 0 {name=l87 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 50 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {footer: 20 times the NMOS unit, a few mV in operation. With VBN at VSS in power-down it
cuts the MGAIN path, so nothing fights the HOLD pull-up} 1520 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 450 0 0 {name=MPHB
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 420 0 0 {name=l89 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 1920 480 0 0 {name=l90 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1880 450 0 0 {name=l91 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1920 450 0 0 {name=l92 sig_type=std_logic lab=AVDD33}
T {hold_b = !HOLD} 2020 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 550 0 0 {name=MNHB
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 520 0 0 {name=l93 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1920 580 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 550 0 0 {name=l95 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1920 550 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 250 0 0 {name=MKEEP
l=80u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 220 0 0 {name=l97 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 1720 280 0 0 {name=l98 sig_type=std_logic lab=keep_mid}
C {lab_pin.sym} 1680 250 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 250 0 0 {name=l100 sig_type=std_logic lab=AVDD33}
T {HOLD pull-up: HOLD is high through power-down, and with the footer off this holds stage2
high and OUT low, so no node rests on leakage. 0.5u/80u sources under 1 uA at fast_hot,
well below what MGAIN sinks, so OUT still follows the rising tap while HOLD is high} 1820 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 350 0 0 {name=MKSW
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 320 0 0 {name=l101 sig_type=std_logic lab=keep_mid}
C {lab_pin.sym} 1720 380 0 0 {name=l102 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1680 350 0 0 {name=l103 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1720 350 0 0 {name=l104 sig_type=std_logic lab=AVDD33}
T {small switch apart from the long device: its channel charge would kick stage2 at HOLD release} 1820 330 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 2600 -530 0 0 {name=lcw2a sig_type=std_logic lab=gain_source}
C {devices/lab_pin.sym} 2600 -470 0 0 {name=lcw2b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -400 0 0 {name=CW3
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -430 0 0 {name=lcw3a sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2600 -370 0 0 {name=lcw3b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -300 0 0 {name=CW4
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=lcw4a sig_type=std_logic lab=hold_mid}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=lcw4b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -200 0 0 {name=CW5
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=lcw5a sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2600 -170 0 0 {name=lcw5b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -100 0 0 {name=CW6
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -130 0 0 {name=lcw6a sig_type=std_logic lab=keep_mid}
C {devices/lab_pin.sym} 2600 -70 0 0 {name=lcw6b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 0 0 0 {name=CW7
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=lcw7a sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2600 30 0 0 {name=lcw7b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 100 0 0 {name=CW8
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 70 0 0 {name=lcw8a sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 2600 130 0 0 {name=lcw8b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 200 0 0 {name=CW9
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 170 0 0 {name=lcw9a sig_type=std_logic lab=rise_wanted}
C {devices/lab_pin.sym} 2600 230 0 0 {name=lcw9b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 300 0 0 {name=CW10
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 270 0 0 {name=lcw10a sig_type=std_logic lab=sel_fall}
C {devices/lab_pin.sym} 2600 330 0 0 {name=lcw10b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 400 0 0 {name=CW11
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 370 0 0 {name=lcw11a sig_type=std_logic lab=sel_rise}
C {devices/lab_pin.sym} 2600 430 0 0 {name=lcw11b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 500 0 0 {name=CW12
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 470 0 0 {name=lcw12a sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 2600 530 0 0 {name=lcw12b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 600 0 0 {name=CW13
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 570 0 0 {name=lcw13a sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 2600 630 0 0 {name=lcw13b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 700 0 0 {name=CW14
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 670 0 0 {name=lcw14a sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2600 730 0 0 {name=lcw14b sig_type=std_logic lab=VSS}
