reed-sentry bandgap and trim ladder through all 32 codes
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
vpd pd 0 0
vtm tm 0 0
vtclk tclk 0 0

* a binary count, one code every 20 us from 40 us on
vtrim0 trim0 0 pulse(0 {dvdd} 60u 10n 10n 20u 40u)
vtrim1 trim1 0 pulse(0 {dvdd} 80u 10n 10n 40u 80u)
vtrim2 trim2 0 pulse(0 {dvdd} 120u 10n 10n 80u 160u)
vtrim3 trim3 0 pulse(0 {dvdd} 200u 10n 10n 160u 320u)
vtrim4 trim4 0 pulse(0 {dvdd} 360u 10n 10n 320u 640u)

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

.control
set num_threads=1
save v(xf.xdut.vref) v(xf.xdut.vbg) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 0.1u 680u 0 1u
set wr_singlescale
set wr_vecnames
wrdata trimcode.txt v(xf.xdut.vref) v(xf.xdut.vbg) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
