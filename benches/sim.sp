reed-sentry whole macro: ramps, brown-out dip, DVDD12 droop and ramp, PD cycle
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* Two power-ups of one netlist, each source the sum of the two sequences.
* slow=0: 100 us ramp from 0 V, dip to 2.7 V, DVDD12 droop to 1.00 V, PD pulse,
* AVDD33 at 1.52 V with a DVDD12 droop there, and back.
* slow=1: AVDD33 up and down at 3.3 V/ms (a 1 ms ramp) between 1.2 and 2.1 V,
* where the clamp lets go and the comparators run starved, and fast elsewhere.
.param slow=0
.param fast={1 - slow}
vavdd_slow avdd_slow 0 pwl(0 0 10u {slow * 1.2} 283u {slow * 2.1} 303u {slow * vdd} 343u {slow * vdd}
+ 363u {slow * 2.1} 696u {slow * 1.0} 706u 0)
vavdd avdd avdd_slow pwl(0 0 100u {fast * vdd} 140u {fast * vdd} 146u {fast * 2.7} 176u {fast * 2.7}
+ 182u {fast * vdd} 342u {fast * vdd} 348u {fast * 1.52} 450u {fast * 1.52} 460u {fast * vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd} 212u {dvdd} 222u {fast * 1.0 + slow * dvdd} 242u {fast * 1.0 + slow * dvdd}
+ 252u {dvdd} 380u {dvdd} 390u {fast * 1.0 + slow * dvdd} 410u {fast * 1.0 + slow * dvdd} 420u {dvdd})
vpd pd 0 pwl(0 0 282u 0 282.01u {fast * dvdd} 312u {fast * dvdd} 312.01u 0)

vtm tm 0 0
vtclk tclk 0 0
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

* The events take a 50 ns step: longer steps reach a regenerative flip so far
* off that a model returns NaN, and ngspice never recovers from that. The slow
* ramps take 0.1 us, which ran to the end at every corner.
* Both runs start from 0 V everywhere (uic). Every rail is at 0 V at t = 0, so
* that is the operating point, but KLU's search for it failed at slow_cold with
* the bandgap's start-up node floating.

* With the 60u/4u bandgap pair the slow ramp stopped at fast_hot at an
* npn13G2 when AVDD33 reached 1.2 V. A 1 TOhm shunt on every node, 3.6 pA at
* most, lets it run.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
tran 0.1u 490u 0 50n uic
wrdata sim_events.txt v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
alterparam slow=1
reset
save v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
tran 0.1u 720u 0 0.1u uic
wrdata sim_ramps.txt v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
.endc
.end
