bandgap start-up from PD falling with the bias cell, amplifier offset 0 and +-10 mV
.include header.spi
.include cells.spice

* The amplifier offset is forced by moving the threshold of Mp2, the input
* device on the npn8 side, with alter after each reset.

.param vsup=vdd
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
Xbg avdd_bg 0 PD33 PDB33 VBP VBG amp amp bandgap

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
    reset
    alter @n.xbg.xmp2.nsg13_hv_pmos[delvto] = $os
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
