reed-sentry supply currents, active and in power-down, from a transient
.include $ROOT/spice/trim_sar.spice
.include $ROOT/spice/reed_sentry.spice
.include $ROOT/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="$ROOT/build/cosim/trim_sar_cosim.so")

* Active from 50 to 70 us. DVDD12 then falls to 0 V while the macro runs, and
* AVDD33 is read from 105 to 125 us. DVDD12 comes back with PD high at 130 us,
* and the power-down current is read from 165 to 185 us.
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd} 75u {dvdd} 76u 0 130u 0 131u {dvdd})
vpd pd 0 pwl(0 0 130u 0 131u {dvdd})
vtm tm 0 0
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
save v(rstn) i(vavdd) i(vdvdd)
tran 0.1u 185u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata iq.txt v(rstn) i(vavdd) i(vdvdd)
.endc
.end
