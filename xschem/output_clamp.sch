v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=SLEEP}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=Y4}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=Y3}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=Y2}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=Y1}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=Y0}
C {devices/iopin.sym} -200 -190 0 0 {name=p8 lab=Y5}
T {Holds six lines at 0 V while SLEEP is high, with the rail of their drivers off. The gates take SLEEP, the control of the header itself, so a clamp is on only while its driver has no supply. In the macro one instance holds the five code lines and SEARCH, the other the five TCODE lines, with its Y5 tied to VSS} -200 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -300 0 0 {name=MN4
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l1 sig_type=std_logic lab=Y4}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l2 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {smallest thick oxide: it only has to beat leakage, and it leaks pA when off at fast_hot} 140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -300 0 0 {name=MN3
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l5 sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l6 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {as MN4} 400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -300 0 0 {name=MN2
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l9 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l10 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {as MN4} 660 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -300 0 0 {name=MN1
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l13 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l14 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as MN4} 920 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -300 0 0 {name=MN0
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1160 -330 0 0 {name=l17 sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l18 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 1160 -270 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {as MN4} 1180 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MN5
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l21 sig_type=std_logic lab=Y5}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l22 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as MN4} 1440 -260 0 0 0.2 0.2 {}
