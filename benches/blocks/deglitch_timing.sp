deglitch and startup_hold: hold time, deglitch time both ways and glitch rejection
.include header.spi
.include cells.spice
.include sg13g2_stdcell.spice

Va33 a33_src 0 {vdd}
Ra33 a33_src avdd 10
Vd12 d12_src 0 {dvdd}
Rd12 d12_src dvdd 10

* bias lines from one diode-connected unit each, on their own supply so that the cell current is seen alone
Vbias bias_src 0 {vdd}
Rbias bias_src bias_supply 10
Ip vbp 0 250n
Xbias_p vbp vbp bias_supply bias_supply sg13_hv_pmos w=4u l=4u ng=1 m=1
In bias_supply vbn 250n
Xbias_n vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
* the bias lines run across the macro
Cw_vbp vbp bias_supply 50f
Cw_vbn vbn 0 50f

* POR: high until 5 us, again from 120 us to 121 us
Vpor por_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 120u 0 120.005u {vdd} 121u {vdd} 121.005u 0)
Rpor por_src por 1k

* IN: good from the start, falls at 40 us, rises at 55 us, a 0.8 us low glitch at 70 us,
* falls at 85 us, a 0.8 us high glitch at 100 us, rises at 108 us
Vin in_src 0 pwl(0 {vdd} 40u {vdd} 40.005u 0 55u 0 55.005u {vdd}
+ 70u {vdd} 70.005u 0 70.8u 0 70.805u {vdd} 85u {vdd} 85.005u 0
+ 100u 0 100.005u {vdd} 100.8u {vdd} 100.805u 0 108u 0 108.005u {vdd})
Rin in_src in 1k

Xhold avdd 0 vbp por hold ready startup_hold
Xcell avdd 0 vbp vbn in hold out deglitch

* OUT goes to level_down, HOLD and READY to the tap select and the ready path
Xdown avdd dvdd 0 out good level_down
Xgate y good dvdd dvdd dvdd dvdd 0 sg13g2_and4_1
Chold hold 0 20f
Cready ready 0 20f
Cw_out out 0 10f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5n 140u

let half = v(avdd)[length(v(avdd)) - 1] / 2

* start-up hold after POR falls, and after a second POR pulse
meas tran hold_time trig v(por) val=$&half fall=1 targ v(hold) val=$&half fall=1
meas tran ready_delay trig v(por) val=$&half fall=1 targ v(ready) val=$&half rise=1
meas tran hold_time_2 trig v(por) val=$&half fall=2 targ v(hold) val=$&half fall=2
meas tran por_to_hold trig v(por) val=$&half rise=1 from=110u targ v(hold) val=$&half rise=1 from=110u
meas tran por_to_out trig v(por) val=$&half rise=1 from=110u targ v(out) val=$&half fall=1 from=110u

* deglitch time: after the hold with IN already high, then IN falling and rising
meas tran deglitch_after_hold trig v(hold) val=$&half fall=1 targ v(out) val=$&half rise=1
meas tran deglitch_after_hold_2 trig v(hold) val=$&half fall=1 from=121u targ v(out) val=$&half rise=1 from=121u
meas tran deglitch_fall trig v(in) val=$&half fall=1 from=30u targ v(out) val=$&half fall=1 from=30u
meas tran deglitch_rise trig v(in) val=$&half rise=1 from=50u targ v(out) val=$&half rise=1 from=50u

* 0.8 us glitches must not reach OUT
meas tran out_min_low_glitch min v(out) from=65u to=80u
meas tran out_max_high_glitch max v(out) from=95u to=107u
meas tran good_max_during_hold max v(good) from=0 to=10u

* cell current from AVDD33: timer counting, then settled with OUT high and with OUT low
meas tran i_counting avg i(Va33) from=6u to=10u
meas tran i_settled_high avg i(Va33) from=30u to=39u
meas tran i_bias avg i(Vbias) from=30u to=39u
meas tran i_settled_low avg i(Va33) from=95u to=99u
.endc
.end
