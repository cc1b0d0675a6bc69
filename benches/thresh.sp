reed-sentry thresholds and hysteresis at TRIM = 10000: slow ramps of both rails
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* The same sweeps are repeated with TM high, where the comparators have no
* hysteresis, to measure the lag of the ramps and remove it.
vavdd avdd 0 pwl(0 0 20u {vdd} 40u {vdd} 50u 3.05 60u 3.05 310u 2.8 560u 3.05 980u 3.05 1230u 2.8 1480u 3.05)
vdvdd dvdd 0 pwl(0 0 1u 1.1 560u 1.1 760u 1.0 960u 1.1 1480u 1.1 1680u 1.0 1880u 1.1)
vpd pd 0 0
vtm tm 0 pwl(0 0 970u 0 970.01u {dvdd})
vtclk tclk 0 0
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

.control
set num_threads=1
save v(xf.avdd33) v(xf.dvdd12) v(xf.xdut.cmp33) v(xf.xdut.cmp12)
tran 0.1u 1880u 0 1u
set wr_singlescale
set wr_vecnames
wrdata thresh.txt v(xf.avdd33) v(xf.dvdd12) v(xf.xdut.cmp33) v(xf.xdut.cmp12)
.endc
.end
