reed-sentry cold start with the bandgap amplifier's offset forced both ways
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* DVDD12 up first, AVDD33 ramps from 0 V in 10 us with PD low
vavdd avdd 0 pwl(0 0 2u 0 12u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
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

* The input pair (Mp1, Mp2, 20u/2u) has 1.0 mV sigma of threshold mismatch and
* the NMOS mirror adds about 1.2 mV at the input, so 3 sigma is near 4.7 mV.
* Mp2's threshold is moved by +10 mV and then -10 mV.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @n.xf.xdut.xbg.xmp2.nsg13_hv_pmos[delvto] = 0.01
save v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.vbg)
tran 0.1u 50u 0 50n
wrdata offset_plus.txt v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.vbg)
reset
alter @n.xf.xdut.xbg.xmp2.nsg13_hv_pmos[delvto] = -0.01
save v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.vbg)
tran 0.1u 50u 0 50n
wrdata offset_minus.txt v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.vbg)
.endc
.end
