reed-sentry wake-up from PD with both rails good, and with AVDD33 under or near its falling threshold
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* The first run finds the falling threshold with TM high (a fall from 24 us and
* a rise from 36 us at 10 mV/us). The second wakes the macro from PD at 20 us
* with both rails good, then at 60, 100 and 140 us with AVDD33 100 mV and
* 10 mV under that threshold and 30 mV over it, inside the hysteresis.
.param find=1 low1=2.8 low2=2.89 inside=2.93
.param tmhi={find ? dvdd : 0}
.param pdhi={find ? 0 : dvdd}
vavdd avdd 0 pwl(0 0 10u {find ? 2.96 : vdd} 22u {find ? 2.96 : vdd} 24u {find ? 2.96 : vdd}
+ 36u {find ? 2.84 : vdd} 50u {find ? 2.98 : vdd} 52u {find ? 2.98 : vdd}
+ 54u {low1} 92u {low1} 94u {low2} 132u {low2} 134u {inside})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
vpd pd 0 pwl(0 {pdhi} 20u {pdhi} 20.01u 0 50u 0 50.01u {pdhi} 60u {pdhi} 60.01u 0
+ 90u 0 90.01u {pdhi} 100u {pdhi} 100.01u 0 130u 0 130.01u {pdhi} 140u {pdhi} 140.01u 0)
vtm tm 0 {tmhi}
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

* A 50 ns step: longer steps reach the deglitch triggers' flips so far off
* that a model returns NaN, and ngspice never recovers from that.
.control
set num_threads=1
save v(xf.avdd33) v(xf.xdut.cmp33)
tran 0.1u 50u 0 50n
meas tran tfall when v(xf.xdut.cmp33)=1.48 fall=1 from=24u
meas tran vfall find v(xf.avdd33) at=tfall
meas tran trise when v(xf.xdut.cmp33)=1.48 rise=1 from=36u
meas tran vrise find v(xf.avdd33) at=trise
let vth = (vfall + vrise) / 2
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
tran 0.1u 180u 0 50n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(xf.avdd33) v(pd) v(rstn) v(ibias_drain) v(xf.xdut.vbg)
echo "vth33_fall = $vth_found"
.endc
.end
