bandgap start-up from PD falling with the bias cell, amplifier offset 0 and +-10 mV
.include header.spi
.include cells.spice

* bandgap_offset is a copy of build/netlist/bandgap.spice with a source of value
* offset in series with the gate of Mp2. It exists only here; refresh it when
* the schematic changes.
.subckt bandgap_offset AVDD33 VSS PD33 PDB33 VBP VBG offset=0
XMtail tail VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=4
XMp1 xd nb tail tail sg13_hv_pmos w=20u l=2u ng=1 m=1
XMp2 x na_offset tail tail sg13_hv_pmos w=20u l=2u ng=1 m=1
Voffset na_offset na {offset}
XMn1 xd xd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMn2 x xd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMload VBG VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=14
XMout VBG x VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=2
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
XRP0 nb rp1 VSS rppd w=0.5u l=53.6u m=1 b=0
XRP1 rp1 nq VSS rppd w=0.5u l=53.6u m=1 b=0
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

.param vsup=vdd offset=0
Vsup sup 0 pwl(0 0 5u {vsup})
Rsup sup AVDD33 10
Cdec AVDD33 0 10p

* PD falls at 10 us, AVDD33 levels, 5 ns edges
Vpd pdl 0 pwl(0 1 10u 1 10.005u 0)
Bpd pd_src 0 v=v(AVDD33)*v(pdl)
Bpdb pdb_src 0 v=v(AVDD33)*(1-v(pdl))
Rpd pd_src PD33 1k
Rpdb pdb_src PDB33 1k

* each cell on its own ammeter, and avdd=0 in the loop below means the corner supply
Vi_bias AVDD33 avdd_bias 0
Vi_bg AVDD33 avdd_bg 0
Vi_ladder VBG vbg_ladder 0

Xbias avdd_bias 0 PD33 PDB33 VBP VBN PDB33 bias
Xbg avdd_bg 0 PD33 PDB33 VBP VBG bandgap_offset offset={offset}

* a measured PMOS unit and the rest of the macro's gate load on VBP and VBN
* The unit currents are read across 100 kOhm. The branch current of a voltage
* source on these nodes rings from one time point to the next.
Rpu pu_drain 0 100k
Xpu pu_drain VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=1
Vpl pl_drain 0 0
Xpl pl_drain VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=9
Vnl nl_drain 0 0.8
Xnl nl_drain VBN 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=10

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
Xladder AVDD33 0 vbg_ladder c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 VREF trim_ladder
Xgate_load AVDD33 VREF AVDD33 AVDD33 sg13_hv_pmos w=10u l=10u ng=1 m=3

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(VBG) v(VREF) v(pu_drain) i(Vi_bias) i(Vi_bg) i(Vi_ladder)
let worst_bias=0
let worst_vbg=0

foreach v 1.5 3.63 0
  foreach os 0 10m -10m
    if $v = 0
      alterparam vsup=vdd
    else
      alterparam vsup=$v
    end
    alterparam offset=$os
    reset
    tran 10n 30u
    meas tran vbg_end find v(VBG) at=29.9u
    meas tran vref_end find v(VREF) at=29.9u
    let iu=v(pu_drain)/100k
    meas tran iu_end find iu at=29.9u
    let iu_error=abs(iu/iu_end-1)
    let vbg_error=abs(v(VBG)/vbg_end-1)
    let vref_error=abs(v(VREF)/vref_end-1)
    meas tran t_bias when iu_error=0.1 cross=last
    meas tran t_vbg when vbg_error=0.005 cross=last
    meas tran t_vref when vref_error=0.005 cross=last
    let bias_us=(t_bias-10u)*1e6
    let vbg_us=(t_vbg-10u)*1e6
    let vbg_after_bias_us=(t_vbg-t_bias)*1e6
    let vref_us=(t_vref-10u)*1e6
    if bias_us > worst_bias
      let worst_bias=bias_us
    end
    if vbg_after_bias_us > worst_vbg
      let worst_vbg=vbg_after_bias_us
    end
    echo "startup avdd=$v offset=$os vbg=$&vbg_end vref=$&vref_end iu=$&iu_end bias_us=$&bias_us vbg_us=$&vbg_us vbg_after_bias_us=$&vbg_after_bias_us vref_us=$&vref_us"
  end
end
echo "worst bias_us=$&worst_bias vbg_after_bias_us=$&worst_vbg"

* cell currents at the corner supply, offset 0: active, then power-down
alterparam vsup=vdd
alterparam offset=0
reset
tran 10n 30u
let i_bias=i(Vi_bias)
let i_bg=i(Vi_bg)
let i_ladder=i(Vi_ladder)
meas tran bias_on avg i_bias from=25u to=29.9u
meas tran bandgap_on avg i_bg from=25u to=29.9u
meas tran ladder_on avg i_ladder from=25u to=29.9u
meas tran bias_pd avg i_bias from=8u to=9.9u
meas tran bandgap_pd avg i_bg from=8u to=9.9u
meas tran vbg_pd find v(VBG) at=9.9u
echo "currents bias=$&bias_on bandgap=$&bandgap_on ladder=$&ladder_on bias_pd=$&bias_pd bandgap_pd=$&bandgap_pd vbg_pd=$&vbg_pd"
.endc
.end
