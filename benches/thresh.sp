reed-sentry thresholds and hysteresis at TRIM = 10000: slow ramps of both rails
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* TM low: AVDD33 falls from 22 us and rises from 42 us, DVDD12 falls from 69 us
* and rises from 82 us, all at 10 mV/us. TM high from 97 us: the same ramps,
* from 104, 116, 131 and 144 us, where no hysteresis acts, give the ramp lag.
* The macro powers up at the corner's AVDD33, and each rail is held above its
* rising threshold for 5 us or more before it falls.
vavdd avdd 0 pwl(0 0 10u {vdd} 12u 3.04 22u 3.04 42u 2.84 62u 3.04 100u 3.04 101u 2.96 104u 2.96 116u 2.84 130u 2.98
+ 158u 2.98)
vdvdd dvdd 0 pwl(0 0 1u {dvdd} 63u {dvdd} 64u 1.11 69u 1.11 82u 0.98 95u 1.11 131u 1.11 144u 0.98 157u 1.11
+ 158u {dvdd})
vpd pd 0 0
vtm tm 0 pwl(0 0 97u 0 97.01u {dvdd})
vtclk tclk 0 0
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

* A 50 ns step: longer steps reach the deglitch triggers' flips so far off
* that a model returns NaN, and ngspice never recovers from that.
* Every rail is at 0 V at t = 0, so each run starts there (uic): KLU's operating
* point search failed at slow_cold with the switched logic rail in the macro.
.control
set num_threads=1
save v(xf.avdd33) v(xf.dvdd12) v(xf.xdut.cmp33) v(xf.xdut.cmp12)
tran 0.1u 158u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata thresh.txt v(xf.avdd33) v(xf.dvdd12) v(xf.xdut.cmp33) v(xf.xdut.cmp12)
.endc
.end
