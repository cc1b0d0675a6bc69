reed-sentry detection delay: AVDD33 and DVDD12 falling at 100 mV/us through their thresholds
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* With TM high, slow falls and rises at 10 mV/us find both thresholds with the
* ramp lag cancelled (AVDD33 from 22 and 34 us, DVDD12 from 50 and 63 us).
* TM then falls, and the rails fall at 100 mV/us through their thresholds:
* AVDD33 from 86 us, DVDD12 from 120 us.
vavdd avdd 0 pwl(0 0 10u 2.96 22u 2.96 34u 2.84 48u 2.98 77u 2.98 79u {vdd} 86u {vdd} {86e-6 + (vdd - 2.5) * 1e-5} 2.5
+ 100u 2.5 102u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd} 48u {dvdd} 49u 1.11 50u 1.11 63u 0.98 76u 1.11 77u {dvdd} 120u {dvdd}
+ {120e-6 + (dvdd - 0.9) * 1e-5} 0.9 135u 0.9)
vpd pd 0 0
vtm tm 0 pwl(0 {dvdd} 78u {dvdd} 78.01u 0)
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
save v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.cmp33) v(xf.xdut.cmp12)
tran 0.1u 135u 0 50n
set wr_singlescale
set wr_vecnames
wrdata detect.txt v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.cmp33) v(xf.xdut.cmp12)
.endc
.end
