bandgap VBG over temperature and supply, trim_ladder load at code 10000
.include header.spi
.include cells.spice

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

* The bias cell itself feeds VBP here, not a fixed 250 nA unit. Mload's current
* has to follow the branch current, and only the bias cell's IU does (both go
* as T/R of rppd). With a fixed 250 nA, Mload covers the load at fast_hot and
* 85 C by only about 0.1 uA, and VBG sags by 4 mV.
Xbias AVDD33 0 PD33 PDB33 VBP VBN PDB33 bias
Vpl pl_drain 0 0
Xpl pl_drain VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=10
Vnl nl_drain 0 0.8
Xnl nl_drain VBN 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=10

Xbg AVDD33 0 PD33 PDB33 VBP VBG bg_amp bg_amp bandgap

* trim_ladder at code 10000, bits driven through 1 kOhm
Vladder VBG vbg_ladder 0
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

* three comparator input gates on VREF
Xgate_load AVDD33 VREF AVDD33 AVDD33 sg13_hv_pmos w=10u l=10u ng=1 m=3

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(VBG) v(VREF) i(Vsup) i(Vladder)

* temperature at the corner supply; reset restores .temp, so set temp follows it
foreach t 0 27 85
  reset
  set temp=$t
  tran 10n 30u
  meas tran vbg_t find v(VBG) at=29.9u
  echo "vbg temp=$t vbg=$&vbg_t"
end

* supply range at 0 C and 85 C
foreach t 0 85
  foreach v 1.5 2.5 3.63
    alterparam vsup=$v
    reset
    set temp=$t
    tran 10n 30u
    meas tran vbg_v find v(VBG) at=29.9u
    echo "vbg temp=$t avdd=$v vbg=$&vbg_v"
  end
end
.endc
.end
