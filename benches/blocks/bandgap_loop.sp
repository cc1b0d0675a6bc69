bandgap loop gain, loop broken between the first stage and the output device gate
.include header.spi
.include cells.spice

* The gate of Mout draws no current, so a large L and C break there is exact and
* cuts both the Kuijk loop and the Miller loop. bandgap_break below is a copy of
* build/netlist/bandgap.spice with that gate on its own port XG; refresh it when
* the schematic changes.
.subckt bandgap_break AVDD33 VSS PD33 PDB33 VBP VBG x XG
XMtail tail VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=4
XMp1 xd nb tail tail sg13_hv_pmos w=20u l=2u ng=1 m=1
XMp2 x na tail tail sg13_hv_pmos w=20u l=2u ng=1 m=1
XMn1 xd xd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMn2 x xd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMload VBG VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=14
XMout VBG XG VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=2
XCc x VBG cap_cmim w=7u l=7u m=1
XR1A0 VBG ra1 VSS rppd w=0.5u l=53u m=1 b=0
XR1A1 ra1 ra2 VSS rppd w=0.5u l=53u m=1 b=0
XR1A2 ra2 ra3 VSS rppd w=0.5u l=53u m=1 b=0
XR1A3 ra3 ra4 VSS rppd w=0.5u l=53u m=1 b=0
XR1A4 ra4 ra5 VSS rppd w=0.5u l=53u m=1 b=0
XR1A5 ra5 ra6 VSS rppd w=0.5u l=53u m=1 b=0
XR1A6 ra6 ra7 VSS rppd w=0.5u l=53u m=1 b=0
XR1A7 ra7 ra8 VSS rppd w=0.5u l=53u m=1 b=0
XR1A8 ra8 ra9 VSS rppd w=0.5u l=53u m=1 b=0
XR1A9 ra9 ra10 VSS rppd w=0.5u l=53u m=1 b=0
XR1A10 ra10 ra11 VSS rppd w=0.5u l=53u m=1 b=0
XR1A11 ra11 ra12 VSS rppd w=0.5u l=53u m=1 b=0
XR1A12 ra12 ra13 VSS rppd w=0.5u l=53u m=1 b=0
XR1A13 ra13 ra14 VSS rppd w=0.5u l=53u m=1 b=0
XR1A14 ra14 ra15 VSS rppd w=0.5u l=53u m=1 b=0
XR1A15 ra15 na VSS rppd w=0.5u l=53u m=1 b=0
XR1B0 VBG rb1 VSS rppd w=0.5u l=53u m=1 b=0
XR1B1 rb1 rb2 VSS rppd w=0.5u l=53u m=1 b=0
XR1B2 rb2 rb3 VSS rppd w=0.5u l=53u m=1 b=0
XR1B3 rb3 rb4 VSS rppd w=0.5u l=53u m=1 b=0
XR1B4 rb4 rb5 VSS rppd w=0.5u l=53u m=1 b=0
XR1B5 rb5 rb6 VSS rppd w=0.5u l=53u m=1 b=0
XR1B6 rb6 rb7 VSS rppd w=0.5u l=53u m=1 b=0
XR1B7 rb7 rb8 VSS rppd w=0.5u l=53u m=1 b=0
XR1B8 rb8 rb9 VSS rppd w=0.5u l=53u m=1 b=0
XR1B9 rb9 rb10 VSS rppd w=0.5u l=53u m=1 b=0
XR1B10 rb10 rb11 VSS rppd w=0.5u l=53u m=1 b=0
XR1B11 rb11 rb12 VSS rppd w=0.5u l=53u m=1 b=0
XR1B12 rb12 rb13 VSS rppd w=0.5u l=53u m=1 b=0
XR1B13 rb13 rb14 VSS rppd w=0.5u l=53u m=1 b=0
XR1B14 rb14 rb15 VSS rppd w=0.5u l=53u m=1 b=0
XR1B15 rb15 nb VSS rppd w=0.5u l=53u m=1 b=0
XRP0 nb rp1 VSS rppd w=0.5u l=53u m=1 b=0
XRP1 rp1 nq VSS rppd w=0.5u l=53u m=1 b=0
XQA0 na na VSS VSS npn13G2 Nx=1
XQA1 na na VSS VSS npn13G2 Nx=1
XQA2 na na VSS VSS npn13G2 Nx=1
XQA3 na na VSS VSS npn13G2 Nx=1
XQA4 na na VSS VSS npn13G2 Nx=1
XQA5 na na VSS VSS npn13G2 Nx=1
XQA6 na na VSS VSS npn13G2 Nx=1
XQA7 na na VSS VSS npn13G2 Nx=1
XQB0 nq nq VSS VSS npn13G2 Nx=1
XQB1 nq nq VSS VSS npn13G2 Nx=1
XQB2 nq nq VSS VSS npn13G2 Nx=1
XQB3 nq nq VSS VSS npn13G2 Nx=1
XQB4 nq nq VSS VSS npn13G2 Nx=1
XQB5 nq nq VSS VSS npn13G2 Nx=1
XQB6 nq nq VSS VSS npn13G2 Nx=1
XQB7 nq nq VSS VSS npn13G2 Nx=1
XQB8 nq nq VSS VSS npn13G2 Nx=1
XQB9 nq nq VSS VSS npn13G2 Nx=1
XQB10 nq nq VSS VSS npn13G2 Nx=1
XQB11 nq nq VSS VSS npn13G2 Nx=1
XQB12 nq nq VSS VSS npn13G2 Nx=1
XQB13 nq nq VSS VSS npn13G2 Nx=1
XQB14 nq nq VSS VSS npn13G2 Nx=1
XQB15 nq nq VSS VSS npn13G2 Nx=1
XQB16 nq nq VSS VSS npn13G2 Nx=1
XQB17 nq nq VSS VSS npn13G2 Nx=1
XQB18 nq nq VSS VSS npn13G2 Nx=1
XQB19 nq nq VSS VSS npn13G2 Nx=1
XQB20 nq nq VSS VSS npn13G2 Nx=1
XQB21 nq nq VSS VSS npn13G2 Nx=1
XQB22 nq nq VSS VSS npn13G2 Nx=1
XQB23 nq nq VSS VSS npn13G2 Nx=1
XQB24 nq nq VSS VSS npn13G2 Nx=1
XQB25 nq nq VSS VSS npn13G2 Nx=1
XQB26 nq nq VSS VSS npn13G2 Nx=1
XQB27 nq nq VSS VSS npn13G2 Nx=1
XQB28 nq nq VSS VSS npn13G2 Nx=1
XQB29 nq nq VSS VSS npn13G2 Nx=1
XQB30 nq nq VSS VSS npn13G2 Nx=1
XQB31 nq nq VSS VSS npn13G2 Nx=1
XQB32 nq nq VSS VSS npn13G2 Nx=1
XQB33 nq nq VSS VSS npn13G2 Nx=1
XQB34 nq nq VSS VSS npn13G2 Nx=1
XQB35 nq nq VSS VSS npn13G2 Nx=1
XQB36 nq nq VSS VSS npn13G2 Nx=1
XQB37 nq nq VSS VSS npn13G2 Nx=1
XQB38 nq nq VSS VSS npn13G2 Nx=1
XQB39 nq nq VSS VSS npn13G2 Nx=1
XQB40 nq nq VSS VSS npn13G2 Nx=1
XQB41 nq nq VSS VSS npn13G2 Nx=1
XQB42 nq nq VSS VSS npn13G2 Nx=1
XQB43 nq nq VSS VSS npn13G2 Nx=1
XQB44 nq nq VSS VSS npn13G2 Nx=1
XQB45 nq nq VSS VSS npn13G2 Nx=1
XQB46 nq nq VSS VSS npn13G2 Nx=1
XQB47 nq nq VSS VSS npn13G2 Nx=1
XQB48 nq nq VSS VSS npn13G2 Nx=1
XQB49 nq nq VSS VSS npn13G2 Nx=1
XQB50 nq nq VSS VSS npn13G2 Nx=1
XQB51 nq nq VSS VSS npn13G2 Nx=1
XQB52 nq nq VSS VSS npn13G2 Nx=1
XQB53 nq nq VSS VSS npn13G2 Nx=1
XQB54 nq nq VSS VSS npn13G2 Nx=1
XQB55 nq nq VSS VSS npn13G2 Nx=1
XQB56 nq nq VSS VSS npn13G2 Nx=1
XQB57 nq nq VSS VSS npn13G2 Nx=1
XQB58 nq nq VSS VSS npn13G2 Nx=1
XQB59 nq nq VSS VSS npn13G2 Nx=1
XQB60 nq nq VSS VSS npn13G2 Nx=1
XQB61 nq nq VSS VSS npn13G2 Nx=1
XQB62 nq nq VSS VSS npn13G2 Nx=1
XQB63 nq nq VSS VSS npn13G2 Nx=1
XMpre start PDB33 AVDD33 AVDD33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMpu start VBP AVDD33 AVDD33 sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMsd start VBG VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 m=1
XMsu x start VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMpd VBG PD33 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends

Vsup sup 0 {vdd}
Rsup sup AVDD33 10
Cdec AVDD33 0 10p
Vpd PD33 0 0
Vpdb PDB33 0 {vdd}

* The bias cell feeds VBP, as in bandgap_temp: Mload must follow the branch
* current. With a fixed 250 nA unit instead, fast_hot still shows 95 degrees
* but only 18 dB of loop gain, because Mout is starved.
Xbias AVDD33 0 PD33 PDB33 VBP VBN bias
Vpl pl_drain 0 0
Xpl pl_drain VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=10
Vnl nl_drain 0 0.8
Xnl nl_drain VBN 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=10

Xbg AVDD33 0 PD33 PDB33 VBP VBG x xg bandgap_break
Lbreak x xg 1e6
Cinject inject xg 1
Vinject inject 0 dc 0 ac 1

* trim_ladder at code 10000 with the comparator gates on VREF
Bhi hi 0 v=v(AVDD33)
Rc4 hi c4 1k
Rcb4 0 cb4 1k
Rc3 0 c3 1k
Rcb3 hi cb3 1k
Rc2 0 c2 1k
Rcb2 hi cb2 1k
Rc1 0 c1 1k
Rcb1 hi cb1 1k
Rc0 0 c0 1k
Rcb0 hi cb0 1k
Xladder AVDD33 0 VBG c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 VREF trim_ladder
Xgate_load AVDD33 VREF AVDD33 AVDD33 sg13_hv_pmos w=10u l=10u ng=1 m=3

.option method=gear reltol=1e-4

.control
set num_threads=1
op
print v(VBG) v(x) v(xg)
ac dec 20 10 100meg
let loop=-v(x)/v(xg)
let gain_db=db(loop)
let phase_deg=180/pi*cph(loop)
meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0
meas ac phase_at_unity find phase_deg when gain_db=0
let pm=180+phase_at_unity
echo "loop dc_gain_db=$&dc_gain_db unity_hz=$&unity_hz phase_margin_deg=$&pm"
.endc
.end
