v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=AVDD33}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=PD33}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=PDB33}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=VBP}
C {opin.sym} -600 -400 0 0 {name=p6 lab=VBG}
C {opin.sym} -600 -360 0 0 {name=p7 lab=AMP}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=GATE}
T {AMP and GATE are joined one level up. The loop bench opens them there: the gate draws no current, so the break is exact} -560 -350 0 0 0.2 0.2 {}
T {Kuijk core: the amplifier holds na = nb, so both branches carry dVbe / Rptat with dVbe = Vt ln8} -600 -700 0 0 0.2 0.2 {}
T {rppd everywhere: its low TC keeps the branch current PTAT and tracking the bias IU (also rppd), which the class-A output source relies on} -600 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=Mtail
l=4u
w=4u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=AVDD33}
T {4 bias units, 1 uA tail} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -250 0 0 {name=Mp1
l=4u
w=60u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -130 -280 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -170 -250 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} -130 -220 0 0 {name=l7 sig_type=std_logic lab=xd}
C {lab_pin.sym} -130 -250 0 0 {name=l8 sig_type=std_logic lab=tail}
T {weak inversion: Vsg near 0.63 V at slow_cold leaves the tail 0.2 V at AVDD33 = 1.5 V} -110 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -250 0 0 {name=Mp2
l=4u
w=60u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 -280 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 -250 0 0 {name=l10 sig_type=std_logic lab=na}
C {lab_pin.sym} 170 -220 0 0 {name=l11 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 170 -250 0 0 {name=l12 sig_type=std_logic lab=tail}
T {240 um2 a device, four fingers in common centroid: its offset times 10 reaches VBG, 0.39% sigma} 190 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -100 0 0 {name=Mn1
l=24u
w=3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -130 -130 0 0 {name=l13 sig_type=std_logic lab=xd}
C {lab_pin.sym} -170 -100 0 0 {name=l14 sig_type=std_logic lab=xd}
C {lab_pin.sym} -130 -70 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {long mirror, 72 um2: gm a quarter of the pair's, so its offset counts 0.34% sigma on VBG. W/L 1/8 keeps its gate near 0.85 V, leaving the pair 0.18 V at fast_hot} -110 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -100 0 0 {name=Mn2
l=24u
w=3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 -130 0 0 {name=l17 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 130 -100 0 0 {name=l18 sig_type=std_logic lab=xd}
C {lab_pin.sym} 170 -70 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matched to Mn1} 190 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=Mload
l=4u
w=4u
ng=1
m=14
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -430 0 0 {name=l21 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 480 -400 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 -370 0 0 {name=l23 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 520 -400 0 0 {name=l24 sig_type=std_logic lab=AVDD33}
T {14 bias units: branches 2.0 uA, ladder 0.5 uA and the output sink's share} 540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=Mout
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 0 {name=l25 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 480 -100 0 0 {name=l26 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 520 -70 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -100 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {class-A sink, 4u/8u: pulls VBG back from its start-up spike to the rail before VREF overshoots. x rests 0.1 V under xd, which moves VBG by -0.14% at fast_hot} 540 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 -180 0 0 {name=Cc
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
C {lab_pin.sym} 350 -210 0 0 {name=l29 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 350 -150 0 0 {name=l30 sig_type=std_logic lab=VBG}
T {Miller compensation} 370 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1A0
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 70 0 0 {name=l31 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 0 130 0 0 {name=l32 sig_type=std_logic lab=ra1}
T {R1 unit} 20 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 100 0 0 {name=R1A1
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 70 0 0 {name=l33 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 60 130 0 0 {name=l34 sig_type=std_logic lab=ra2}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=R1A2
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 120 70 0 0 {name=l35 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 120 130 0 0 {name=l36 sig_type=std_logic lab=ra3}
C {sg13g2_pr/rppd.sym} 180 100 0 0 {name=R1A3
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 70 0 0 {name=l37 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 180 130 0 0 {name=l38 sig_type=std_logic lab=ra4}
C {sg13g2_pr/rppd.sym} 240 100 0 0 {name=R1A4
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 70 0 0 {name=l39 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 240 130 0 0 {name=l40 sig_type=std_logic lab=ra5}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R1A5
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 70 0 0 {name=l41 sig_type=std_logic lab=ra5}
C {lab_pin.sym} 300 130 0 0 {name=l42 sig_type=std_logic lab=ra6}
C {sg13g2_pr/rppd.sym} 360 100 0 0 {name=R1A6
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 70 0 0 {name=l43 sig_type=std_logic lab=ra6}
C {lab_pin.sym} 360 130 0 0 {name=l44 sig_type=std_logic lab=ra7}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=R1A7
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 70 0 0 {name=l45 sig_type=std_logic lab=ra7}
C {lab_pin.sym} 420 130 0 0 {name=l46 sig_type=std_logic lab=ra8}
C {sg13g2_pr/rppd.sym} 480 100 0 0 {name=R1A8
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 70 0 0 {name=l47 sig_type=std_logic lab=ra8}
C {lab_pin.sym} 480 130 0 0 {name=l48 sig_type=std_logic lab=ra9}
C {sg13g2_pr/rppd.sym} 540 100 0 0 {name=R1A9
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 540 70 0 0 {name=l49 sig_type=std_logic lab=ra9}
C {lab_pin.sym} 540 130 0 0 {name=l50 sig_type=std_logic lab=ra10}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R1A10
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 70 0 0 {name=l51 sig_type=std_logic lab=ra10}
C {lab_pin.sym} 600 130 0 0 {name=l52 sig_type=std_logic lab=ra11}
C {sg13g2_pr/rppd.sym} 660 100 0 0 {name=R1A11
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 660 70 0 0 {name=l53 sig_type=std_logic lab=ra11}
C {lab_pin.sym} 660 130 0 0 {name=l54 sig_type=std_logic lab=ra12}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=R1A12
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 70 0 0 {name=l55 sig_type=std_logic lab=ra12}
C {lab_pin.sym} 720 130 0 0 {name=l56 sig_type=std_logic lab=ra13}
C {sg13g2_pr/rppd.sym} 780 100 0 0 {name=R1A13
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 70 0 0 {name=l57 sig_type=std_logic lab=ra13}
C {lab_pin.sym} 780 130 0 0 {name=l58 sig_type=std_logic lab=ra14}
C {sg13g2_pr/rppd.sym} 840 100 0 0 {name=R1A14
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 70 0 0 {name=l59 sig_type=std_logic lab=ra14}
C {lab_pin.sym} 840 130 0 0 {name=l60 sig_type=std_logic lab=ra15}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=R1A15
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 70 0 0 {name=l61 sig_type=std_logic lab=ra15}
C {lab_pin.sym} 900 130 0 0 {name=l62 sig_type=std_logic lab=na}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R1B0
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 220 0 0 {name=l63 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 0 280 0 0 {name=l64 sig_type=std_logic lab=rb1}
T {R1 unit, matched to R1A} 20 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 250 0 0 {name=R1B1
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 220 0 0 {name=l65 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 60 280 0 0 {name=l66 sig_type=std_logic lab=rb2}
C {sg13g2_pr/rppd.sym} 120 250 0 0 {name=R1B2
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 120 220 0 0 {name=l67 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 120 280 0 0 {name=l68 sig_type=std_logic lab=rb3}
C {sg13g2_pr/rppd.sym} 180 250 0 0 {name=R1B3
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 220 0 0 {name=l69 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 180 280 0 0 {name=l70 sig_type=std_logic lab=rb4}
C {sg13g2_pr/rppd.sym} 240 250 0 0 {name=R1B4
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 220 0 0 {name=l71 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 240 280 0 0 {name=l72 sig_type=std_logic lab=rb5}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R1B5
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 220 0 0 {name=l73 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 300 280 0 0 {name=l74 sig_type=std_logic lab=rb6}
C {sg13g2_pr/rppd.sym} 360 250 0 0 {name=R1B6
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 220 0 0 {name=l75 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 360 280 0 0 {name=l76 sig_type=std_logic lab=rb7}
C {sg13g2_pr/rppd.sym} 420 250 0 0 {name=R1B7
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 220 0 0 {name=l77 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 420 280 0 0 {name=l78 sig_type=std_logic lab=rb8}
C {sg13g2_pr/rppd.sym} 480 250 0 0 {name=R1B8
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 220 0 0 {name=l79 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 480 280 0 0 {name=l80 sig_type=std_logic lab=rb9}
C {sg13g2_pr/rppd.sym} 540 250 0 0 {name=R1B9
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 540 220 0 0 {name=l81 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 540 280 0 0 {name=l82 sig_type=std_logic lab=rb10}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R1B10
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 220 0 0 {name=l83 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 600 280 0 0 {name=l84 sig_type=std_logic lab=rb11}
C {sg13g2_pr/rppd.sym} 660 250 0 0 {name=R1B11
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 660 220 0 0 {name=l85 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 660 280 0 0 {name=l86 sig_type=std_logic lab=rb12}
C {sg13g2_pr/rppd.sym} 720 250 0 0 {name=R1B12
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 220 0 0 {name=l87 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 720 280 0 0 {name=l88 sig_type=std_logic lab=rb13}
C {sg13g2_pr/rppd.sym} 780 250 0 0 {name=R1B13
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 220 0 0 {name=l89 sig_type=std_logic lab=rb13}
C {lab_pin.sym} 780 280 0 0 {name=l90 sig_type=std_logic lab=rb14}
C {sg13g2_pr/rppd.sym} 840 250 0 0 {name=R1B14
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 220 0 0 {name=l91 sig_type=std_logic lab=rb14}
C {lab_pin.sym} 840 280 0 0 {name=l92 sig_type=std_logic lab=rb15}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R1B15
w=0.5u
l=53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 220 0 0 {name=l93 sig_type=std_logic lab=rb15}
C {lab_pin.sym} 900 280 0 0 {name=l94 sig_type=std_logic lab=nb}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RP0
w=0.5u
l=53.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 370 0 0 {name=l95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 430 0 0 {name=l96 sig_type=std_logic lab=rp1}
T {Rptat: 2 x 53.6u against 16 x 53u (R1/Rptat = 7.91), set by the bias-fed 0/27/85 C sweep for the least VBG change} 20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 400 0 0 {name=RP1
w=0.5u
l=53.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 370 0 0 {name=l97 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 60 430 0 0 {name=l98 sig_type=std_logic lab=nq}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QA0
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 570 0 0 {name=l99 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 600 0 0 {name=l100 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 630 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {8 separate units, diode-connected so Vce = Vbe} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 80 600 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 100 570 0 0 {name=l103 sig_type=std_logic lab=na}
C {lab_pin.sym} 60 600 0 0 {name=l104 sig_type=std_logic lab=na}
C {lab_pin.sym} 100 630 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 600 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 600 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 180 570 0 0 {name=l107 sig_type=std_logic lab=na}
C {lab_pin.sym} 140 600 0 0 {name=l108 sig_type=std_logic lab=na}
C {lab_pin.sym} 180 630 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 600 0 0 {name=QA3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 570 0 0 {name=l111 sig_type=std_logic lab=na}
C {lab_pin.sym} 220 600 0 0 {name=l112 sig_type=std_logic lab=na}
C {lab_pin.sym} 260 630 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 600 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 600 0 0 {name=QA4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 340 570 0 0 {name=l115 sig_type=std_logic lab=na}
C {lab_pin.sym} 300 600 0 0 {name=l116 sig_type=std_logic lab=na}
C {lab_pin.sym} 340 630 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QA5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 570 0 0 {name=l119 sig_type=std_logic lab=na}
C {lab_pin.sym} 380 600 0 0 {name=l120 sig_type=std_logic lab=na}
C {lab_pin.sym} 420 630 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 600 0 0 {name=QA6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 570 0 0 {name=l123 sig_type=std_logic lab=na}
C {lab_pin.sym} 460 600 0 0 {name=l124 sig_type=std_logic lab=na}
C {lab_pin.sym} 500 630 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 600 0 0 {name=QA7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 570 0 0 {name=l127 sig_type=std_logic lab=na}
C {lab_pin.sym} 540 600 0 0 {name=l128 sig_type=std_logic lab=na}
C {lab_pin.sym} 580 630 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {Each npn13G2 keeps its thermal node inside the kit subcircuit with 1 GOhm to ground, so the node has a DC path while the bandgap is off; at 125 nA a unit self-heats by microkelvins} 0 530 0 0 0.2 0.2 {}
T {Units run at 125 nA (QA) and 16 nA (QB), Vbe 0.44 to 0.66 V: below the model's fitted 0.65 to 0.96 V at most corners, so the branch current is kept at the full 1.0 uA} 0 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QB0
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 770 0 0 {name=l131 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 800 0 0 {name=l132 sig_type=std_logic lab=nq}
C {lab_pin.sym} 20 830 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {64 separate units: each draws its own area error} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 80 800 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 100 770 0 0 {name=l135 sig_type=std_logic lab=nq}
C {lab_pin.sym} 60 800 0 0 {name=l136 sig_type=std_logic lab=nq}
C {lab_pin.sym} 100 830 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 800 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 800 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 180 770 0 0 {name=l139 sig_type=std_logic lab=nq}
C {lab_pin.sym} 140 800 0 0 {name=l140 sig_type=std_logic lab=nq}
C {lab_pin.sym} 180 830 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 800 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 770 0 0 {name=l143 sig_type=std_logic lab=nq}
C {lab_pin.sym} 220 800 0 0 {name=l144 sig_type=std_logic lab=nq}
C {lab_pin.sym} 260 830 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 800 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 800 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 340 770 0 0 {name=l147 sig_type=std_logic lab=nq}
C {lab_pin.sym} 300 800 0 0 {name=l148 sig_type=std_logic lab=nq}
C {lab_pin.sym} 340 830 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 800 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=QB5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 770 0 0 {name=l151 sig_type=std_logic lab=nq}
C {lab_pin.sym} 380 800 0 0 {name=l152 sig_type=std_logic lab=nq}
C {lab_pin.sym} 420 830 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 800 0 0 {name=QB6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 770 0 0 {name=l155 sig_type=std_logic lab=nq}
C {lab_pin.sym} 460 800 0 0 {name=l156 sig_type=std_logic lab=nq}
C {lab_pin.sym} 500 830 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 800 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 800 0 0 {name=QB7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 770 0 0 {name=l159 sig_type=std_logic lab=nq}
C {lab_pin.sym} 540 800 0 0 {name=l160 sig_type=std_logic lab=nq}
C {lab_pin.sym} 580 830 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 800 0 0 {name=QB8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 660 770 0 0 {name=l163 sig_type=std_logic lab=nq}
C {lab_pin.sym} 620 800 0 0 {name=l164 sig_type=std_logic lab=nq}
C {lab_pin.sym} 660 830 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 800 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=QB9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 770 0 0 {name=l167 sig_type=std_logic lab=nq}
C {lab_pin.sym} 700 800 0 0 {name=l168 sig_type=std_logic lab=nq}
C {lab_pin.sym} 740 830 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 800 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 800 0 0 {name=QB10
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 770 0 0 {name=l171 sig_type=std_logic lab=nq}
C {lab_pin.sym} 780 800 0 0 {name=l172 sig_type=std_logic lab=nq}
C {lab_pin.sym} 820 830 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 880 800 0 0 {name=QB11
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 770 0 0 {name=l175 sig_type=std_logic lab=nq}
C {lab_pin.sym} 860 800 0 0 {name=l176 sig_type=std_logic lab=nq}
C {lab_pin.sym} 900 830 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 800 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 800 0 0 {name=QB12
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 770 0 0 {name=l179 sig_type=std_logic lab=nq}
C {lab_pin.sym} 940 800 0 0 {name=l180 sig_type=std_logic lab=nq}
C {lab_pin.sym} 980 830 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 800 0 0 {name=QB13
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1060 770 0 0 {name=l183 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1020 800 0 0 {name=l184 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1060 830 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 800 0 0 {name=QB14
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1140 770 0 0 {name=l187 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1100 800 0 0 {name=l188 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1140 830 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 800 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QB15
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 770 0 0 {name=l191 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1180 800 0 0 {name=l192 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1220 830 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 950 0 0 {name=QB16
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 920 0 0 {name=l195 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 950 0 0 {name=l196 sig_type=std_logic lab=nq}
C {lab_pin.sym} 20 980 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 950 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 80 950 0 0 {name=QB17
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 100 920 0 0 {name=l199 sig_type=std_logic lab=nq}
C {lab_pin.sym} 60 950 0 0 {name=l200 sig_type=std_logic lab=nq}
C {lab_pin.sym} 100 980 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 950 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 950 0 0 {name=QB18
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 180 920 0 0 {name=l203 sig_type=std_logic lab=nq}
C {lab_pin.sym} 140 950 0 0 {name=l204 sig_type=std_logic lab=nq}
C {lab_pin.sym} 180 980 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 950 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 950 0 0 {name=QB19
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 920 0 0 {name=l207 sig_type=std_logic lab=nq}
C {lab_pin.sym} 220 950 0 0 {name=l208 sig_type=std_logic lab=nq}
C {lab_pin.sym} 260 980 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 950 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 950 0 0 {name=QB20
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 340 920 0 0 {name=l211 sig_type=std_logic lab=nq}
C {lab_pin.sym} 300 950 0 0 {name=l212 sig_type=std_logic lab=nq}
C {lab_pin.sym} 340 980 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 950 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 950 0 0 {name=QB21
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 920 0 0 {name=l215 sig_type=std_logic lab=nq}
C {lab_pin.sym} 380 950 0 0 {name=l216 sig_type=std_logic lab=nq}
C {lab_pin.sym} 420 980 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 950 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 950 0 0 {name=QB22
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 920 0 0 {name=l219 sig_type=std_logic lab=nq}
C {lab_pin.sym} 460 950 0 0 {name=l220 sig_type=std_logic lab=nq}
C {lab_pin.sym} 500 980 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 950 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 950 0 0 {name=QB23
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 920 0 0 {name=l223 sig_type=std_logic lab=nq}
C {lab_pin.sym} 540 950 0 0 {name=l224 sig_type=std_logic lab=nq}
C {lab_pin.sym} 580 980 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 950 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 950 0 0 {name=QB24
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 660 920 0 0 {name=l227 sig_type=std_logic lab=nq}
C {lab_pin.sym} 620 950 0 0 {name=l228 sig_type=std_logic lab=nq}
C {lab_pin.sym} 660 980 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 950 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 950 0 0 {name=QB25
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 920 0 0 {name=l231 sig_type=std_logic lab=nq}
C {lab_pin.sym} 700 950 0 0 {name=l232 sig_type=std_logic lab=nq}
C {lab_pin.sym} 740 980 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 950 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 950 0 0 {name=QB26
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 920 0 0 {name=l235 sig_type=std_logic lab=nq}
C {lab_pin.sym} 780 950 0 0 {name=l236 sig_type=std_logic lab=nq}
C {lab_pin.sym} 820 980 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 950 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 880 950 0 0 {name=QB27
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 920 0 0 {name=l239 sig_type=std_logic lab=nq}
C {lab_pin.sym} 860 950 0 0 {name=l240 sig_type=std_logic lab=nq}
C {lab_pin.sym} 900 980 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 950 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 950 0 0 {name=QB28
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 920 0 0 {name=l243 sig_type=std_logic lab=nq}
C {lab_pin.sym} 940 950 0 0 {name=l244 sig_type=std_logic lab=nq}
C {lab_pin.sym} 980 980 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 950 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 950 0 0 {name=QB29
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1060 920 0 0 {name=l247 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1020 950 0 0 {name=l248 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1060 980 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 950 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 950 0 0 {name=QB30
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1140 920 0 0 {name=l251 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1100 950 0 0 {name=l252 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1140 980 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 950 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 950 0 0 {name=QB31
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 920 0 0 {name=l255 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1180 950 0 0 {name=l256 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1220 980 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 950 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=QB32
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 1070 0 0 {name=l259 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 1100 0 0 {name=l260 sig_type=std_logic lab=nq}
C {lab_pin.sym} 20 1130 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 80 1100 0 0 {name=QB33
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 100 1070 0 0 {name=l263 sig_type=std_logic lab=nq}
C {lab_pin.sym} 60 1100 0 0 {name=l264 sig_type=std_logic lab=nq}
C {lab_pin.sym} 100 1130 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1100 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 1100 0 0 {name=QB34
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 180 1070 0 0 {name=l267 sig_type=std_logic lab=nq}
C {lab_pin.sym} 140 1100 0 0 {name=l268 sig_type=std_logic lab=nq}
C {lab_pin.sym} 180 1130 0 0 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1100 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1100 0 0 {name=QB35
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 1070 0 0 {name=l271 sig_type=std_logic lab=nq}
C {lab_pin.sym} 220 1100 0 0 {name=l272 sig_type=std_logic lab=nq}
C {lab_pin.sym} 260 1130 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 1100 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 1100 0 0 {name=QB36
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 340 1070 0 0 {name=l275 sig_type=std_logic lab=nq}
C {lab_pin.sym} 300 1100 0 0 {name=l276 sig_type=std_logic lab=nq}
C {lab_pin.sym} 340 1130 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1100 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 1100 0 0 {name=QB37
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 1070 0 0 {name=l279 sig_type=std_logic lab=nq}
C {lab_pin.sym} 380 1100 0 0 {name=l280 sig_type=std_logic lab=nq}
C {lab_pin.sym} 420 1130 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 1100 0 0 {name=QB38
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 1070 0 0 {name=l283 sig_type=std_logic lab=nq}
C {lab_pin.sym} 460 1100 0 0 {name=l284 sig_type=std_logic lab=nq}
C {lab_pin.sym} 500 1130 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1100 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 1100 0 0 {name=QB39
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 1070 0 0 {name=l287 sig_type=std_logic lab=nq}
C {lab_pin.sym} 540 1100 0 0 {name=l288 sig_type=std_logic lab=nq}
C {lab_pin.sym} 580 1130 0 0 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 1100 0 0 {name=QB40
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 660 1070 0 0 {name=l291 sig_type=std_logic lab=nq}
C {lab_pin.sym} 620 1100 0 0 {name=l292 sig_type=std_logic lab=nq}
C {lab_pin.sym} 660 1130 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1100 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1100 0 0 {name=QB41
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 1070 0 0 {name=l295 sig_type=std_logic lab=nq}
C {lab_pin.sym} 700 1100 0 0 {name=l296 sig_type=std_logic lab=nq}
C {lab_pin.sym} 740 1130 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1100 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1100 0 0 {name=QB42
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 1070 0 0 {name=l299 sig_type=std_logic lab=nq}
C {lab_pin.sym} 780 1100 0 0 {name=l300 sig_type=std_logic lab=nq}
C {lab_pin.sym} 820 1130 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1100 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 880 1100 0 0 {name=QB43
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 1070 0 0 {name=l303 sig_type=std_logic lab=nq}
C {lab_pin.sym} 860 1100 0 0 {name=l304 sig_type=std_logic lab=nq}
C {lab_pin.sym} 900 1130 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1100 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1100 0 0 {name=QB44
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 1070 0 0 {name=l307 sig_type=std_logic lab=nq}
C {lab_pin.sym} 940 1100 0 0 {name=l308 sig_type=std_logic lab=nq}
C {lab_pin.sym} 980 1130 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1100 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 1100 0 0 {name=QB45
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1060 1070 0 0 {name=l311 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1020 1100 0 0 {name=l312 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1060 1130 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1100 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 1100 0 0 {name=QB46
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1140 1070 0 0 {name=l315 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1100 1100 0 0 {name=l316 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1140 1130 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1100 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1100 0 0 {name=QB47
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 1070 0 0 {name=l319 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1180 1100 0 0 {name=l320 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1220 1130 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1250 0 0 {name=QB48
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 1220 0 0 {name=l323 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 1250 0 0 {name=l324 sig_type=std_logic lab=nq}
C {lab_pin.sym} 20 1280 0 0 {name=l325 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1250 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 80 1250 0 0 {name=QB49
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 100 1220 0 0 {name=l327 sig_type=std_logic lab=nq}
C {lab_pin.sym} 60 1250 0 0 {name=l328 sig_type=std_logic lab=nq}
C {lab_pin.sym} 100 1280 0 0 {name=l329 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1250 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 1250 0 0 {name=QB50
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 180 1220 0 0 {name=l331 sig_type=std_logic lab=nq}
C {lab_pin.sym} 140 1250 0 0 {name=l332 sig_type=std_logic lab=nq}
C {lab_pin.sym} 180 1280 0 0 {name=l333 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1250 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1250 0 0 {name=QB51
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 1220 0 0 {name=l335 sig_type=std_logic lab=nq}
C {lab_pin.sym} 220 1250 0 0 {name=l336 sig_type=std_logic lab=nq}
C {lab_pin.sym} 260 1280 0 0 {name=l337 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 1250 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 1250 0 0 {name=QB52
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 340 1220 0 0 {name=l339 sig_type=std_logic lab=nq}
C {lab_pin.sym} 300 1250 0 0 {name=l340 sig_type=std_logic lab=nq}
C {lab_pin.sym} 340 1280 0 0 {name=l341 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1250 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 1250 0 0 {name=QB53
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 1220 0 0 {name=l343 sig_type=std_logic lab=nq}
C {lab_pin.sym} 380 1250 0 0 {name=l344 sig_type=std_logic lab=nq}
C {lab_pin.sym} 420 1280 0 0 {name=l345 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1250 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 1250 0 0 {name=QB54
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 1220 0 0 {name=l347 sig_type=std_logic lab=nq}
C {lab_pin.sym} 460 1250 0 0 {name=l348 sig_type=std_logic lab=nq}
C {lab_pin.sym} 500 1280 0 0 {name=l349 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1250 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 1250 0 0 {name=QB55
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 1220 0 0 {name=l351 sig_type=std_logic lab=nq}
C {lab_pin.sym} 540 1250 0 0 {name=l352 sig_type=std_logic lab=nq}
C {lab_pin.sym} 580 1280 0 0 {name=l353 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1250 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 1250 0 0 {name=QB56
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 660 1220 0 0 {name=l355 sig_type=std_logic lab=nq}
C {lab_pin.sym} 620 1250 0 0 {name=l356 sig_type=std_logic lab=nq}
C {lab_pin.sym} 660 1280 0 0 {name=l357 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1250 0 0 {name=l358 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1250 0 0 {name=QB57
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 1220 0 0 {name=l359 sig_type=std_logic lab=nq}
C {lab_pin.sym} 700 1250 0 0 {name=l360 sig_type=std_logic lab=nq}
C {lab_pin.sym} 740 1280 0 0 {name=l361 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1250 0 0 {name=l362 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1250 0 0 {name=QB58
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 1220 0 0 {name=l363 sig_type=std_logic lab=nq}
C {lab_pin.sym} 780 1250 0 0 {name=l364 sig_type=std_logic lab=nq}
C {lab_pin.sym} 820 1280 0 0 {name=l365 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1250 0 0 {name=l366 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 880 1250 0 0 {name=QB59
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 1220 0 0 {name=l367 sig_type=std_logic lab=nq}
C {lab_pin.sym} 860 1250 0 0 {name=l368 sig_type=std_logic lab=nq}
C {lab_pin.sym} 900 1280 0 0 {name=l369 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1250 0 0 {name=l370 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1250 0 0 {name=QB60
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 1220 0 0 {name=l371 sig_type=std_logic lab=nq}
C {lab_pin.sym} 940 1250 0 0 {name=l372 sig_type=std_logic lab=nq}
C {lab_pin.sym} 980 1280 0 0 {name=l373 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1250 0 0 {name=l374 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 1250 0 0 {name=QB61
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1060 1220 0 0 {name=l375 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1020 1250 0 0 {name=l376 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1060 1280 0 0 {name=l377 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1250 0 0 {name=l378 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 1250 0 0 {name=QB62
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1140 1220 0 0 {name=l379 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1100 1250 0 0 {name=l380 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1140 1280 0 0 {name=l381 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1250 0 0 {name=l382 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1250 0 0 {name=QB63
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 1220 0 0 {name=l383 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1180 1250 0 0 {name=l384 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1220 1280 0 0 {name=l385 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1250 0 0 {name=l386 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=Mpre
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -430 0 0 {name=l387 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 880 -400 0 0 {name=l388 sig_type=std_logic lab=PDB33}
C {lab_pin.sym} 920 -370 0 0 {name=l389 sig_type=std_logic lab=start}
C {lab_pin.sym} 920 -400 0 0 {name=l390 sig_type=std_logic lab=AVDD33}
T {presets start high in power-down} 940 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=Mpu
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -430 0 0 {name=l391 sig_type=std_logic lab=AVDD33}
C {lab_pin.sym} 1180 -400 0 0 {name=l392 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 -370 0 0 {name=l393 sig_type=std_logic lab=start}
C {lab_pin.sym} 1220 -400 0 0 {name=l394 sig_type=std_logic lab=AVDD33}
T {about IU/50: the only static start-up current} 1240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=Msd
l=8u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 0 {name=l395 sig_type=std_logic lab=start}
C {lab_pin.sym} 1180 -200 0 0 {name=l396 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 1220 -170 0 0 {name=l397 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l398 sig_type=std_logic lab=VSS}
T {weak: releases start only once VBG is past 0.6 V, where the branches beat a 10 mV offset} 1240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=Msu
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 0 {name=l399 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 880 -200 0 0 {name=l400 sig_type=std_logic lab=start}
C {lab_pin.sym} 920 -170 0 0 {name=l401 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -200 0 0 {name=l402 sig_type=std_logic lab=VSS}
T {holds x low, so Mload lifts VBG} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=Mpd
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -230 0 0 {name=l403 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 1480 -200 0 0 {name=l404 sig_type=std_logic lab=PD33}
C {lab_pin.sym} 1520 -170 0 0 {name=l405 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -200 0 0 {name=l406 sig_type=std_logic lab=VSS}
T {power-down: VBG to VSS} 1540 -220 0 0 0.2 0.2 {}
T {estimated wire loads: 2 fF on internal nets, 5 fF on outputs that leave the cell} 2600 -660 0 0 0.2 0.2 {}
C {capa.sym} 2600 -600 0 0 {name=CW1
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -630 0 0 {name=lcw1a sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=lcw1b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -500 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -530 0 0 {name=lcw2a sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2600 -470 0 0 {name=lcw2b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -400 0 0 {name=CW3
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -430 0 0 {name=lcw3a sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2600 -370 0 0 {name=lcw3b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -300 0 0 {name=CW4
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=lcw4a sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=lcw4b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -200 0 0 {name=CW5
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=lcw5a sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2600 -170 0 0 {name=lcw5b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -100 0 0 {name=CW6
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -130 0 0 {name=lcw6a sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2600 -70 0 0 {name=lcw6b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 0 0 0 {name=CW7
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=lcw7a sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 2600 30 0 0 {name=lcw7b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 100 0 0 {name=CW8
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2600 70 0 0 {name=lcw8a sig_type=std_logic lab=VBG}
C {devices/lab_pin.sym} 2600 130 0 0 {name=lcw8b sig_type=std_logic lab=VSS}
