reed-sentry outputs while DVDD12 ramps from 0 V, with AVDD33 at 0 V and at the corner level
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* One run a DVDD12 ramp time: DVDD12 ramps up with AVDD33 at 0 V, holds 5 us
* and drops. AVDD33 then comes up with DVDD12 absent, and 20 us later DVDD12
* ramps up again, and the macro is watched for 40 us.
.param tramp=1u
vavdd avdd 0 pwl(0 0 {tramp + 11u} 0 {tramp + 21u} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd} {tramp + 5u} {dvdd} {tramp + 6u} 0 {tramp + 41u} 0 {2 * tramp + 41u} {dvdd})
vpd pd 0 0
vtm tm 0 0
vtclk tclk 0 0
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

* The step of each run is a fiftieth of its ramp or less, so that a pulse on
* an output is seen, and at most 50 ns where the macro wakes up.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
tran 0.1u 83u 0 20n
wrdata lowrail_1us.txt v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
alterparam tramp=100u
reset
save v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
tran 0.1u 281u 0 50n
wrdata lowrail_100us.txt v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
alterparam tramp=1m
reset
save v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
tran 0.1u 2081u 0 0.2u
wrdata lowrail_1ms.txt v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
.endc
.end
