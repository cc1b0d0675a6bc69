bias start-up from PD falling, after supply ramps up and down
.include header.spi
.include cells.spice

.param vset=3.3 vtop=3.3 tpd=30u tramp=10u tdown=15u pdhold=1

* supply: 0 to vtop, then down to vset, PD falls at tpd
Vsup sup 0 pwl(0 0 {tramp} {vtop} {tdown} {vtop} {tdown+tramp} {vset})
Rsup sup AVDD33 10
Cdec AVDD33 0 10p

* PD33 and PDB33 at AVDD33 levels, 5 ns edges, 1 kOhm drivers
Vpd pdl 0 pwl(0 {pdhold} {tpd} {pdhold} {tpd+5n} 0)
Bpd pd_src 0 v=v(AVDD33)*v(pdl)
Bpdb pdb_src 0 v=v(AVDD33)*(1-v(pdl))
Rpd pd_src PD33 1k
Rpdb pdb_src PDB33 1k

Xbias AVDD33 0 PD33 PDB33 VBP VBN PDB33 bias

* one measured unit on each line
* The unit currents are read across 100 kOhm. The branch current of a voltage
* source on these nodes rings from one time point to the next.
Rpu pu_drain 0 100k
Xpu pu_drain VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=1
Vnu nu_supply 0 1.0
Rnu nu_supply nu_drain 100k
Xnu nu_drain VBN 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* the rest of the macro's gate load: 23 PMOS and 9 NMOS units
Vpl pl_drain 0 0
Xpl pl_drain VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=23
Vnl nl_drain 0 0.8
Xnl nl_drain VBN 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=9

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(pu_drain) v(nu_drain) i(Vsup) i(Vpl) v(VBP) v(VBN) v(AVDD33)

* PD falling after a ramp up, then after a ramp down from 3.63 V
let worst=0
foreach vtop 0 3.63
  foreach v 1.5 2.5 3.63
    if $vtop > 0
      alterparam vtop=$vtop
    else
      alterparam vtop=$v
    end
    alterparam vset=$v
    reset
    tran 5n 40u
    let iu_p=v(pu_drain)/100k
    let iu_n=(1-v(nu_drain))/100k
    meas tran iu_final find iu_p at=39.9u
    meas tran iun_final find iu_n at=39.9u
    let error=abs(iu_p/iu_final-1)
    meas tran t_settle when error=0.1 cross=last
    let t_start=t_settle-30u
    if t_start > worst
      let worst=t_start
    end
    echo "start history_top=$vtop avdd=$v iu_p=$&iu_final iu_n=$&iun_final t_start=$&t_start"
  end
end

* power-up with PD held low, 10 us ramp to the corner supply
alterparam vtop=vdd
alterparam vset=vdd
alterparam pdhold=0
reset
tran 5n 40u
let iu_p=v(pu_drain)/100k
meas tran iu_ramp find iu_p at=39.9u
echo "ramp_pd_low iu_p=$&iu_ramp"

* currents at the corner supply from one transient: active, then power-down
alterparam pdhold=1
alterparam tpd=20u
reset
tran 5n 40u
let iu_p=v(pu_drain)/100k
let idd=-i(Vsup)-v(pu_drain)/100k-i(Vpl)
meas tran idd_pd avg idd from=15u to=19u
meas tran idd_on avg idd from=35u to=39.9u
meas tran iup_end find iu_p at=39.9u
let iu_n=(1-v(nu_drain))/100k
meas tran iun_end find iu_n at=39.9u
meas tran vbp find v(VBP) at=39.9u
meas tran vbn find v(VBN) at=39.9u
echo "corner_supply iu_p=$&iup_end iu_n=$&iun_end vbp=$&vbp vbn=$&vbn idd_on=$&idd_on idd_pd=$&idd_pd"
echo "worst_start=$&worst"
.endc
.end
