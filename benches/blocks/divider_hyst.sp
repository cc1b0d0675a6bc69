divider thresholds and hysteresis, each divider with its comparator, VREF = 0.530 V
.include header.spi
.include cells.spice

* Three slow sweeps of both rails, AVDD33 at 0.25 mV/us and DVDD12 at 0.1 mV/us:
* normal, TM33 high (from 1.4 ms) and HOLD high (2.8 to 4.2 ms). Then 100 mV/us falls
* through the real dividers, and power-down from 4.27 ms. A second AVDD33 divider
* with SRCH33 held high, on its own comparator, gives the shift of the search tap
* from the TM33-high sweep.
Vavdd avdd_src 0 pwl(0 {vdd} 10u {vdd} 30u 3.00 630u 2.85 1310u 3.02
+ 1420u 3.00 2020u 2.85 2700u 3.02
+ 2820u 3.00 3420u 2.85 4100u 3.02
+ 4210u 3.02 4213.2u 2.70 4230u 2.70 4240u {vdd} 4400u {vdd})
Ravdd avdd_src AVDD33 10
Cavdd AVDD33 0 10p
Vdvdd dvdd_src 0 pwl(0 {dvdd} 10u {dvdd} 30u 1.08 630u 1.02 1230u 1.08
+ 1430u 1.08 2030u 1.02 2630u 1.08
+ 2830u 1.08 3430u 1.02 4030u 1.08
+ 4245u 1.08 4246u 0.98 4255u 0.98 4258u {dvdd} 4400u {dvdd})
Rdvdd dvdd_src DVDD12 10
Cdvdd DVDD12 0 10p

* current sensing of each block
Vida AVDD33 avdd_div 0
Vidd DVDD12 dvdd_div 0
Vica AVDD33 avdd_cmpa 0
Vicd AVDD33 avdd_cmpd 0

* bias lines from one diode-connected unit each, VREF through the trim ladder's resistance
XPB VBP VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=1
IPB VBP 0 250n
XNB VBN VBN 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
INB AVDD33 VBN 250n
Vref vref_src 0 0.530
Rref vref_src VREF 500k

* 3.3 V logic from level shifters on AVDD33, through their output resistance
Vpdctl pdctl 0 pwl(0 0 4270u 0 4270.01u 1)
Vtmctl tmctl 0 pwl(0 0 1400u 0 1400.01u 1 2800u 1 2800.01u 0)
Vholdctl holdctl 0 pwl(0 0 2800u 0 2800.01u 1 4200u 1 4200.01u 0)
Bpd pd_src 0 V = v(AVDD33)*v(pdctl)
Bpdb pdb_src 0 V = v(AVDD33)*(1 - v(pdctl))
Btm tm_src 0 V = v(AVDD33)*v(tmctl)
Bhold hold_src 0 V = v(AVDD33)*v(holdctl)
Rpd pd_src PD33 1k
Rpdb pdb_src PDB33 1k
Rtm tm_src TM33 1k
Rhold hold_src HOLD 1k
Bsrch srch_src 0 V = v(AVDD33)
Rsrch srch_src SRCH33 1k

XDA avdd_div 0 PD33 tapf_a tapr_a 0 divider_avdd
XCA avdd_cmpa 0 VBP VBN tapf_a tapr_a VREF TM33 HOLD out_a comparator
XDS AVDD33 0 PD33 tapf_s tapr_s SRCH33 divider_avdd
XCS AVDD33 0 VBP VBN tapf_s tapr_s VREF TM33 HOLD out_s comparator
XDD dvdd_div 0 PDB33 tapf_d tapr_d divider_dvdd
XCD avdd_cmpd 0 VBP VBN tapf_d tapr_d VREF TM33 HOLD out_d comparator
Couta out_a 0 15f
Couts out_s 0 15f
Coutd out_d 0 15f

.control
set num_threads=1
option method=gear reltol=1e-4
save AVDD33 DVDD12 out_a out_d out_s tapf_d i(Vida) i(Vidd) i(Vica) i(Vicd)
tran 20n 4400u 0 200n

* thresholds: normal, TM33 high, HOLD high
meas tran a_fall_normal find v(AVDD33) when v(out_a)=1.2 fall=1 td=30u
meas tran a_rise_normal find v(AVDD33) when v(out_a)=1.2 rise=1 td=630u
meas tran a_fall_tm find v(AVDD33) when v(out_a)=1.2 fall=1 td=1420u
meas tran a_rise_tm find v(AVDD33) when v(out_a)=1.2 rise=1 td=2020u
meas tran s_fall_tm find v(AVDD33) when v(out_s)=1.2 fall=1 td=1420u
meas tran s_rise_tm find v(AVDD33) when v(out_s)=1.2 rise=1 td=2020u
meas tran a_fall_hold find v(AVDD33) when v(out_a)=1.2 fall=1 td=2820u
meas tran a_rise_hold find v(AVDD33) when v(out_a)=1.2 rise=1 td=3420u
meas tran d_fall_normal find v(DVDD12) when v(out_d)=1.2 fall=1 td=30u
meas tran d_rise_normal find v(DVDD12) when v(out_d)=1.2 rise=1 td=630u
meas tran d_fall_tm find v(DVDD12) when v(out_d)=1.2 fall=1 td=1430u
meas tran d_rise_tm find v(DVDD12) when v(out_d)=1.2 rise=1 td=2030u
meas tran d_fall_hold find v(DVDD12) when v(out_d)=1.2 fall=1 td=2830u
meas tran d_rise_hold find v(DVDD12) when v(out_d)=1.2 rise=1 td=3430u

* no glitch at HOLD release, then detection at 100 mV/us through the dividers
meas tran a_release_min min v(out_a) from=4200u to=4209u
meas tran d_release_min min v(out_d) from=4200u to=4209u
meas tran a_cross when v(AVDD33)=$&a_fall_normal fall=1 td=4210u
meas tran a_out when v(out_a)=1.2 fall=1 td=4210u
meas tran d_cross when v(DVDD12)=$&d_fall_normal fall=1 td=4245u
meas tran d_out when v(out_d)=1.2 fall=1 td=4245u

* currents at the corner supplies, then in power-down
meas tran supply_avdd avg v(AVDD33) from=2u to=10u
meas tran supply_dvdd avg v(DVDD12) from=2u to=10u
meas tran i_div_avdd avg i(Vida) from=2u to=10u
meas tran i_div_dvdd avg i(Vidd) from=2u to=10u
meas tran i_cmp_avdd avg i(Vica) from=2u to=10u
meas tran i_cmp_dvdd avg i(Vicd) from=2u to=10u
meas tran i_pd_avdd avg i(Vida) from=4330u to=4400u
meas tran i_pd_dvdd avg i(Vidd) from=4330u to=4400u
meas tran tap_pd_dvdd avg v(tapf_d) from=4330u to=4400u

let avdd_fall_mv = a_fall_normal*1e3
let avdd_rise_mv = a_rise_normal*1e3
let avdd_hyst_mv = (a_rise_normal - a_fall_normal)*1e3
let avdd_hyst_tm_mv = (a_rise_tm - a_fall_tm)*1e3
let search_shift_mv = (a_fall_tm + a_rise_tm - s_fall_tm - s_rise_tm)*0.5e3
let avdd_hold_fall_mv = a_fall_hold*1e3
let avdd_hold_rise_mv = a_rise_hold*1e3
let dvdd_fall_mv = d_fall_normal*1e3
let dvdd_rise_mv = d_rise_normal*1e3
let dvdd_hyst_mv = (d_rise_normal - d_fall_normal)*1e3
let dvdd_hyst_tm_mv = (d_rise_tm - d_fall_tm)*1e3
let dvdd_hold_fall_mv = d_fall_hold*1e3
let dvdd_hold_rise_mv = d_rise_hold*1e3
let avdd_detect_us = (a_out - a_cross)*1e6
let dvdd_detect_us = (d_out - d_cross)*1e6
let div_avdd_ua = i_div_avdd*1e6
let div_dvdd_ua = i_div_dvdd*1e6
let cmp_avdd_ua = i_cmp_avdd*1e6
let cmp_dvdd_ua = i_cmp_dvdd*1e6
let div_avdd_pd_na = i_pd_avdd*1e9
let div_dvdd_pd_na = i_pd_dvdd*1e9
print avdd_fall_mv avdd_rise_mv avdd_hyst_mv avdd_hyst_tm_mv avdd_hold_fall_mv avdd_hold_rise_mv
print dvdd_fall_mv dvdd_rise_mv dvdd_hyst_mv dvdd_hyst_tm_mv dvdd_hold_fall_mv dvdd_hold_rise_mv
print avdd_detect_us dvdd_detect_us a_release_min d_release_min search_shift_mv
print supply_avdd supply_dvdd div_avdd_ua div_dvdd_ua cmp_avdd_ua cmp_dvdd_ua
print div_avdd_pd_na div_dvdd_pd_na tap_pd_dvdd
.endc
.end
