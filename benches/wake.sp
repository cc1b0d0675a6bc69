reed-sentry wake-up from PD with both rails good, and with AVDD33 under or near its falling threshold
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* The first run finds the falling threshold; the second sets the three low levels from it.
.param find=1 low1=2.8 low2=2.89 inside=2.93
.param vstart={find ? 3.0 : vdd}
.param pdhi={find ? 0 : dvdd}
vavdd avdd 0 pwl(0 0 20u {vstart} 60u {vstart} 260u {find ? 2.8 : vdd}
+ 300u {find ? 2.8 : vdd} 305u {low1} 380u {low1} 385u {low2} 460u {low2} 465u {inside})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* PD falls at 40 and 100 us with both rails good, then at 340, 420 and 500 us with AVDD33 low
vpd pd 0 pwl(0 {dvdd} 40u {dvdd} 40.01u 0 80u 0 80.01u {pdhi} 100u {pdhi} 100.01u 0
+ 320u 0 320.01u {pdhi} 340u {pdhi} 340.01u 0
+ 400u 0 400.01u {pdhi} 420u {pdhi} 420.01u 0 480u 0 480.01u {pdhi} 500u {pdhi} 500.01u 0)
vtm tm 0 0
vtclk tclk 0 0
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

* bias current replica: one NMOS unit on the bias line, read across 100 kOhm
vibias ibias_supply 0 1.5
rsense ibias_supply ibias_drain 100k
xmprobe ibias_drain xf.xdut.vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.control
set num_threads=1
save v(xf.avdd33) v(xf.xdut.cmp33)
tran 0.1u 300u 0 1u
meas tran tfall when v(xf.xdut.cmp33)=1.45 fall=1 from=60u
meas tran vth find v(xf.avdd33) at=tfall
set vth_found = "$&vth"
let level1 = vth - 0.1
let level2 = vth - 0.01
let level3 = vth + 0.03
alterparam find=0
alterparam low1=$&level1
alterparam low2=$&level2
alterparam inside=$&level3
reset
save v(xf.avdd33) v(pd) v(rstn) v(ibias_drain) v(xf.xdut.vbg)
tran 0.1u 560u 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(xf.avdd33) v(pd) v(rstn) v(ibias_drain) v(xf.xdut.vbg)
echo "vth33_fall = $vth_found"
.endc
.end
