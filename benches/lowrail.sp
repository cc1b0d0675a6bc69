reed-sentry outputs while DVDD12 ramps from 0 V, with AVDD33 at 0 V and at the corner level
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* DVDD12 ramps to dtop in tfirst with AVDD33 at 0 V, holds 4 us and drops.
* AVDD33 rises from ta in 10 us with DVDD12 absent, and from tsecond DVDD12
* ramps at dvdd/tramp up to dend while the macro is watched.
.param tfirst=1u dtop={dvdd} ta=10u tsecond=30u tramp=1u dend={dvdd}
vavdd avdd 0 pwl(0 0 {ta} 0 {ta + 10u} {vdd})
vdvdd dvdd 0 pwl(0 0 {tfirst} {dtop} {tfirst + 4u} {dtop} {tfirst + 5u} 0 {tsecond} 0
+ {tsecond + tramp * dend / dvdd} {dend})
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

* Each run's step is at most a fiftieth of its ramp, so that a pulse on an
* output is seen, and at most 0.1 us where the macro is up. The 1 ms ramp with
* AVDD33 up stops at 0.7 V: above that the core logic has its full gain.
* Every rail is at 0 V at t = 0, so each run starts there (uic): KLU's operating
* point search failed at slow_cold with the switched logic rail in the macro.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
tran 0.1u 57u 0 20n uic
wrdata lowrail_1us.txt v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
alterparam tfirst=100u
alterparam ta=110u
alterparam tsecond=130u
alterparam tramp=100u
reset
save v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
tran 0.1u 255u 0 50n uic
wrdata lowrail_100us.txt v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
alterparam tfirst=1m
alterparam ta=2m
alterparam tsecond=2m
reset
save v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
tran 1u 1006u 0 1u uic
wrdata lowrail_1ms_avdd33_off.txt v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
alterparam tfirst=0.1u
alterparam dtop=0
alterparam ta=1u
alterparam tsecond=21u
alterparam tramp=1m
alterparam dend=0.7
reset
save v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
tran 0.1u 670u 0 0.1u uic
wrdata lowrail_1ms_avdd33_on.txt v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
.endc
.end
