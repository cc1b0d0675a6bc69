level_down: delay, static current and default-low output over AVDD33 and DVDD12 ramps
.include header.spi
.include cells.spice
.include sg13g2_stdcell.spice

* ramps=0: DVDD12 held, AVDD33 ramped up and down, IN toggled
* ramps=1: AVDD33 held, DVDD12 ramped from 0 V in d12_rise
.param ramps=0 d12_rise=1u

Vd12 d12_src 0 pwl(0 {dvdd * (1 - ramps)} {d12_rise} {dvdd})
Rd12 d12_src dvdd 10
Va33 a33_src 0 pwl(0 {vdd * ramps} 20u {vdd * ramps} 120u {vdd} 170u {vdd} 270u {vdd * ramps})
Ra33 a33_src avdd 10

* each shifter draws its DVDD12 through its own meter
Vm_low dvdd d12_low 0

* case 1: IN from an sg13_hv inverter that drives low, as a held deglitch output does
Xlow_p in_low avdd avdd avdd sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
Xlow_n in_low avdd 0 0 sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
Xshift_low avdd d12_low 0 in_low out_low level_down
Xgate_low y_low out_low dvdd dvdd dvdd dvdd 0 sg13g2_and4_1
Xnand_low y_nand_low out_low dvdd dvdd 0 sg13g2_nand2_1
Cw_low out_low 0 5f

.if (ramps == 0)
* case 2: IN toggled by an sg13_hv inverter once AVDD33 is up
Vm_tog dvdd d12_tog 0
Vstim stim 0 pwl(0 {vdd} 140u {vdd} 140.002u 0 150u 0 150.002u {vdd})
Rstim stim stim_r 1k
Xtog_p in_tog stim_r avdd avdd sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
Xtog_n in_tog stim_r 0 0 sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
Xshift_tog avdd d12_tog 0 in_tog out_tog level_down
Xgate_tog y_tog out_tog dvdd dvdd 0 sg13g2_nand2_1
Cw_tog out_tog 0 5f

* case 3: IN follows AVDD33 up and down, to find where OUT changes
Xrail_p in_rail 0 avdd avdd sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
Xrail_n in_rail 0 0 0 sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
Xshift_rail avdd dvdd 0 in_rail out_rail level_down
Xgate_rail y_rail out_rail dvdd dvdd 0 sg13g2_nand2_1
Cw_rail out_rail 0 5f
.else
* case 0: AVDD33 never powered, IN left to the unpowered inverter
Vm_off dvdd d12_off 0
Xoff_p in_off 0 0 0 sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
Xoff_n in_off 0 0 0 sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
Xshift_off 0 d12_off 0 in_off out_off level_down
Xand_off y_and_off out_off dvdd dvdd dvdd dvdd 0 sg13g2_and4_1
Xnand_off y_nand_off out_off dvdd dvdd 0 sg13g2_nand2_1
Cw_off out_off 0 5f

* the same kit gates with their input at VSS, for what they give on their own
Xand_floor y_and_floor 0 dvdd dvdd dvdd dvdd 0 sg13g2_and4_1
Xnand_floor y_nand_floor 0 dvdd dvdd 0 sg13g2_nand2_1
.endif

.control
set num_threads=1
option method=gear reltol=1e-4

* AVDD33 ramp with DVDD12 up
tran 2n 280u 0 10n

let half12 = v(dvdd)[length(v(dvdd)) - 1] / 2
let half33 = vecmax(v(avdd)) / 2

* OUT must stay low while AVDD33 is off and ramping, and with IN held low after
meas tran out_low_max max v(out_low) from=0 to=280u
meas tran out_tog_max_ramp max v(out_tog) from=0 to=139u
meas tran t_rail when v(out_rail)=$&half12 rise=1
meas tran avdd33_out_rises find v(avdd) at=t_rail
meas tran t_rail_fall when v(out_rail)=$&half12 fall=1
meas tran avdd33_out_falls find v(avdd) at=t_rail_fall

* delays, IN rises at 140 us and falls at 150 us
meas tran tplh trig v(in_tog) val=$&half33 rise=1 from=130u targ v(out_tog) val=$&half12 rise=1 from=130u
meas tran tphl trig v(in_tog) val=$&half33 fall=1 from=130u targ v(out_tog) val=$&half12 fall=1 from=130u
meas tran out_high min v(out_tog) from=145u to=149.5u
meas tran out_low_final max v(out_tog) from=155u to=160u

* DVDD12 current of one shifter, AVDD33 up with IN high then low, and AVDD33 off
meas tran i12_in_high avg i(Vm_tog) from=145u to=149.5u
meas tran i12_in_low avg i(Vm_tog) from=155u to=160u
meas tran i12_a33_off avg i(Vm_low) from=5u to=19u
destroy all

* DVDD12 ramps from 0 V, AVDD33 off (case 0) and up with IN low (case 1)
alterparam ramps=1
foreach rise 1u 100u 1m
  alterparam d12_rise=$rise
  reset
  let rise_time = $rise
  let stop = rise_time + 2u
  let max_step = 10n

  * 20 ns still puts two points on a 40 ns pulse and halves the 1 ms run
  if rise_time gt 500u
    let max_step = 20n
  end
  tran 1n $&stop 0 $&max_step

  * every simulated point counts, the nand2 outputs only once DVDD12 is past 0.3 V
  let early = 10 * (v(dvdd) le 0.3)
  let out_max_a33_off = vecmax(v(out_off))
  let and4_max_a33_off = vecmax(v(y_and_off))
  let nand2_min_a33_off = vecmin(v(y_nand_off) - v(dvdd) + early)
  let out_max_a33_on = vecmax(v(out_low))
  let and4_max_a33_on = vecmax(v(y_low))
  let nand2_min_a33_on = vecmin(v(y_nand_low) - v(dvdd) + early)
  let and4_max_floor = vecmax(v(y_and_floor))
  let nand2_min_floor = vecmin(v(y_nand_floor) - v(dvdd) + early)
  let points = length(time)
  echo "out_max_a33_off_$rise = $&out_max_a33_off"
  echo "and4_max_a33_off_$rise = $&and4_max_a33_off"
  echo "nand2_min_a33_off_$rise = $&nand2_min_a33_off"
  echo "out_max_a33_on_$rise = $&out_max_a33_on"
  echo "and4_max_a33_on_$rise = $&and4_max_a33_on"
  echo "nand2_min_a33_on_$rise = $&nand2_min_a33_on"
  echo "and4_max_floor_$rise = $&and4_max_floor"
  echo "nand2_min_floor_$rise = $&nand2_min_floor"
  echo "points_$rise = $&points"
  destroy all
end
.endc
.end
