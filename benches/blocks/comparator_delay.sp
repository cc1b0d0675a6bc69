comparator decision delay and offset, slow and 18 mV/us tap ramps
.include header.spi
.include cells.spice

.param vref=0.530 hratio={2.90/2.96} rtap=500k

* One comparator with its bias lines, reference, tap drive and loads, on its own supply
.subckt rig sup ramp OUT INF INR VREF out_pd1 out_pd2
Rsup sup AVDD33 10
Cdec AVDD33 0 10p
Vdut AVDD33 avdd_dut 0
XPB VBP VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=1
IPB VBP 0 250n
XNB VBN VBN 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
INB AVDD33 VBN 250n

* reference through the trim ladder's output resistance
Vref vref_src 0 {vref}
Rref vref_src VREF 500k

* taps through the divider's output resistance, rising tap 2.03% below the falling one
Ein rise_src 0 ramp 0 {hratio}
RinF ramp INF {rtap}
RinR rise_src INR {rtap}
CinF INF 0 10f
CinR INR 0 10f

* logic inputs low through their drivers
Vlow low 0 0
RTM low TM33 1k
RHOLD low HOLD 1k

XDUT avdd_dut 0 VBP VBN INF INR VREF TM33 HOLD OUT comparator
COUT OUT 0 15f

* second comparator on the same VREF line, as in the macro
Vfix fix 0 0.6
XLOAD AVDD33 0 VBP VBN fix fix VREF low low out_load comparator
CLOAD out_load 0 15f

* power-down: bias off, VREF at 0, inputs at 0 (AVDD33 divider) or at DVDD12 (DVDD12 divider)
Vpd1 AVDD33 avdd_pd1 0
Vpd2 AVDD33 avdd_pd2 0
Vdv dv 0 {dvdd}
Rpbias AVDD33 vbp_off 1k
Rnbias vbn_off 0 1k
Rzero vref_off 0 500k
Rdv dv tap_float 500k
Rhigh AVDD33 hold_on 1k
XPD1 avdd_pd1 0 vbp_off vbn_off vref_off vref_off vref_off low hold_on out_pd1 comparator
XPD2 avdd_pd2 0 vbp_off vbn_off tap_float tap_float vref_off low hold_on out_pd2 comparator
CPD1 out_pd1 0 15f
CPD2 out_pd2 0 15f
.ends

* tap ramp: slow fall and rise at 0.1 mV/us, then 18 mV/us fall and rise. It starts
* above both trip points because 0.538 V lies inside the hysteresis, where either state holds.
Vin ramp 0 pwl(0 0.560 5u 0.560 10u 0.538 20u 0.538 180u 0.522 190u 0.522 460u 0.549 470u 0.560
+ 480u 0.560 {480u+60m/18k} 0.500 510u 0.500 {510u+80m/18k} 0.580 540u 0.580)

* at the corner supply and at 1.5 V
Vnom sup_nom 0 {vdd}
Vlow sup_low 0 1.5
XNOM sup_nom ramp out_nom inf_nom inr_nom vref_nom pd1_nom pd2_nom rig
XLOW sup_low ramp out_low inf_low inr_low vref_low pd1_low pd2_low rig

.control
set num_threads=1
option method=gear reltol=1e-4
save ramp out_nom inf_nom inr_nom vref_nom pd1_nom pd2_nom out_low inf_low inr_low vref_low pd1_low pd2_low
+ xnom.avdd33 xlow.avdd33 i(v.xnom.vdut) i(v.xnom.vpd1) i(v.xnom.vpd2) i(v.xlow.vdut) i(v.xlow.vpd1) i(v.xlow.vpd2)
tran 10n 540u 0 50n
let tap_f = v(ramp)
let tap_r = v(ramp)*2.90/2.96
let avdd_nom = xnom.avdd33
let avdd_low = xlow.avdd33
let idut_nom = i(v.xnom.vdut)
let idut_low = i(v.xlow.vdut)
let ipd1_nom = i(v.xnom.vpd1)
let ipd1_low = i(v.xlow.vpd1)
let ipd2_nom = i(v.xnom.vpd2)
let ipd2_low = i(v.xlow.vpd2)

foreach rig nom low
  let idut = idut_$rig
  meas tran supply avg avdd_$rig from=10u to=20u
  meas tran vref_dc avg vref_$rig from=10u to=20u
  let half = supply/2

  * offsets from the slow ramps, read on the ramp source because the tap switches kick the taps
  meas tran tap_fall find tap_f when out_$rig=$&half fall=1 td=20u
  meas tran tap_rise find tap_r when out_$rig=$&half rise=1 td=190u
  let offset_fall = tap_fall - vref_dc
  let offset_rise = tap_rise - vref_dc

  * delays from the fast ramps, from the slow trip point and from VREF
  let trip_fall = vref_dc + offset_fall
  let trip_rise = vref_dc + offset_rise
  meas tran t_out_fall when out_$rig=$&half fall=1 td=480u
  meas tran t_trip_fall when tap_f=$&trip_fall fall=1 td=480u
  meas tran t_ref_fall when tap_f=$&vref_dc fall=1 td=480u
  meas tran t_out_rise when out_$rig=$&half rise=1 td=510u
  meas tran t_trip_rise when tap_r=$&trip_rise rise=1 td=510u
  meas tran t_ref_rise when tap_r=$&vref_dc rise=1 td=510u

  * supply current, OUT high and OUT low, and the charge of one edge above the static current
  meas tran i_high avg idut from=10u to=20u
  meas tran i_low avg idut from=180u to=190u
  let edge_start = t_out_fall - 0.5u
  let edge_end = t_out_fall + 0.5u
  meas tran q_edge integ idut from=$&edge_start to=$&edge_end
  meas tran i_pd_low avg ipd1_$rig from=460u to=540u
  meas tran i_pd_float avg ipd2_$rig from=460u to=540u
  meas tran out_pd_low avg pd1_$rig from=460u to=540u
  meas tran out_pd_float avg pd2_$rig from=460u to=540u

  let offset_fall_mv = offset_fall*1e3
  let offset_rise_mv = offset_rise*1e3
  let delay_fall_us = (t_out_fall - t_trip_fall)*1e6
  let delay_rise_us = (t_out_rise - t_trip_rise)*1e6
  let delay_fall_vref_us = (t_out_fall - t_ref_fall)*1e6
  let delay_rise_vref_us = (t_out_rise - t_ref_rise)*1e6
  let current_out_high_ua = i_high*1e6
  let current_out_low_ua = i_low*1e6
  let edge_charge_pc = (q_edge - 1u*(i_high + i_low)/2)*1e12
  let pd_inputs_low_na = i_pd_low*1e9
  let pd_inputs_dvdd_na = i_pd_float*1e9
  echo "RIG $rig"
  print supply offset_fall_mv offset_rise_mv delay_fall_us delay_rise_us delay_fall_vref_us delay_rise_vref_us
  print current_out_high_ua current_out_low_ua edge_charge_pc
  print pd_inputs_low_na out_pd_low pd_inputs_dvdd_na out_pd_float
end
.endc
.end
