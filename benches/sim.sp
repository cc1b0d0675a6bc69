reed-sentry whole macro: ramps, brown-out dip, DVDD12 droop and ramp, PD cycle
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* AVDD33: 100 us ramp, dip to 2.7 V, down to 1.5 V and back, 1 ms ramps down and up
vavdd avdd 0 pwl(0 0 100u {vdd} 200u {vdd} 206u 2.7 236u 2.7 242u {vdd}
+ 720u {vdd} 770u 1.5 960u 1.5 1010u {vdd} 1100u {vdd} 2100u 0 2150u 0 3150u {vdd} 3250u {vdd})

* DVDD12: droop to 1.00 V, off and a 100 us ramp, droop at AVDD33 = 1.5 V
vdvdd dvdd 0 pwl(0 0 1u {dvdd} 300u {dvdd} 310u 1.0 340u 1.0 350u {dvdd}
+ 500u {dvdd} 510u 0 540u 0 640u {dvdd} 850u {dvdd} 860u 1.0 880u 1.0 890u {dvdd})

* PD cycle
vpd pd 0 pwl(0 0 400u 0 400.01u {dvdd} 430u {dvdd} 430.01u 0)

vtm tm 0 0
vtclk tclk 0 0
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

* The step stays at 0.2 us or less, so that the clamp's trip on the 1 ms ramp
* down is taken in small steps.
.control
set num_threads=1
save v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
tran 0.1u 3250u 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata sim.txt v(xf.avdd33) v(xf.dvdd12) v(pd) v(rstn) v(bod33) v(bod12)
.endc
.end
