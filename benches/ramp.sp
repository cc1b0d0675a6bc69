reed-sentry 100 us AVDD33 ramp from 0 V, then a slow fall through the falling threshold
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* DVDD12 is up before AVDD33 starts its 100 us ramp from 0 V. TM then rises
* and AVDD33 falls from 114 us and rises from 126 us at 10 mV/us, which gives
* the falling threshold with the ramp lag cancelled.
vavdd avdd 0 pwl(0 0 2u 0 102u {vdd} 110u {vdd} 112u 2.96 114u 2.96 126u 2.84 140u 2.98)
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
vpd pd 0 0
vtm tm 0 pwl(0 0 110u 0 110.01u {dvdd})
vtclk tclk 0 0
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

* Every rail is at 0 V at t = 0, so each run starts there (uic): KLU's operating
* point search failed at slow_cold with the switched logic rail in the macro.
.control
set num_threads=1
save v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.cmp33)
tran 0.1u 140u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.cmp33)
.endc
.end
