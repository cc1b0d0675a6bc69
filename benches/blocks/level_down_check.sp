level_down: delay, static current and default-low output during an AVDD33 ramp
.include header.spi
.include cells.spice
.include sg13g2_stdcell.spice

Vd12 d12_src 0 {dvdd}
Rd12 d12_src dvdd 10

* AVDD33: held at 0 V, ramped up in 100 us, then held at the corner value
Va33 a33_src 0 pwl(0 0 20u 0 120u {vdd})
Ra33 a33_src avdd 10

* case 1: IN from an sg13_hv inverter that drives low, as a held deglitch output does
Xlow_p in_low avdd avdd avdd sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
Xlow_n in_low avdd 0 0 sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
Xshift_low avdd dvdd 0 in_low out_low level_down
Xgate_low y_low out_low dvdd dvdd dvdd dvdd 0 sg13g2_and4_1

* case 2: IN toggled by an sg13_hv inverter once AVDD33 is up
Vstim stim 0 pwl(0 {vdd} 140u {vdd} 140.002u 0 150u 0 150.002u {vdd})
Rstim stim stim_r 1k
Xtog_p in_tog stim_r avdd avdd sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
Xtog_n in_tog stim_r 0 0 sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
Xshift_tog avdd dvdd 0 in_tog out_tog level_down
Xgate_tog y_tog out_tog dvdd dvdd 0 sg13g2_nand2_1

* case 3: IN follows AVDD33 up, to find the level at which OUT may rise
Xrail_p in_rail 0 avdd avdd sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
Xrail_n in_rail 0 0 0 sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
Xshift_rail avdd dvdd 0 in_rail out_rail level_down
Xgate_rail y_rail out_rail dvdd dvdd 0 sg13g2_nand2_1

* route from the shifter to the logic
Cw_low out_low 0 5f
Cw_tog out_tog 0 5f
Cw_rail out_rail 0 5f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 2n 160u

let half12 = v(dvdd)[length(v(dvdd)) - 1] / 2

* OUT must stay low while AVDD33 is off and ramping, and with IN held low after
meas tran out_low_max max v(out_low) from=0 to=160u
meas tran out_tog_max_ramp max v(out_tog) from=0 to=139u
meas tran t_rail when v(out_rail)=$&half12 rise=1
meas tran avdd33_out_rises find v(avdd) at=t_rail

* delays, IN rises at 140 us and falls at 150 us
let half33 = v(avdd)[length(v(avdd)) - 1] / 2
meas tran tplh trig v(in_tog) val=$&half33 rise=1 from=130u targ v(out_tog) val=$&half12 rise=1 from=130u
meas tran tphl trig v(in_tog) val=$&half33 fall=1 from=130u targ v(out_tog) val=$&half12 fall=1 from=130u
meas tran out_high min v(out_tog) from=145u to=149.5u
meas tran out_low_final max v(out_tog) from=155u to=160u

* static currents from DVDD12, AVDD33 up with IN high then low, and AVDD33 off
meas tran i12_in_high avg i(Vd12) from=145u to=149.5u
meas tran i12_in_low avg i(Vd12) from=155u to=160u
meas tran i12_a33_off avg i(Vd12) from=5u to=19u
.endc
.end
