reed-sentry detection delay: AVDD33 and DVDD12 falling at 100 mV/us through their thresholds
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* slow falls find the thresholds, then the fast falls are timed against them
vavdd avdd 0 pwl(0 0 20u 3.0 60u 3.0 260u 2.8 270u {vdd} 500u {vdd} 510u 2.5 540u 2.5 550u {vdd})
vdvdd dvdd 0 pwl(0 0 1u 1.1 280u 1.1 480u 1.0 490u {dvdd} 620u {dvdd} 622u 0.9 650u 0.9 652u {dvdd})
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

.control
set num_threads=1
save v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.cmp33) v(xf.xdut.cmp12)
tran 0.1u 700u 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata detect.txt v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.cmp33) v(xf.xdut.cmp12)
.endc
.end
