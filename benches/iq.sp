reed-sentry supply currents, active and in power-down, from a transient
.include $ROOT/spice/trim_sar.spice
.include $ROOT/build/netlist/trim_sar_cells.spice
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

* The macro runs trim_sar through d_cosim, which has no leakage. Its gate
* netlist sits beside the macro in power-down from 1 us on, on a DVDD12 source
* of its own so that its current is read apart from the macro's.
vdsar dvdd_sar 0 pwl(0 0 1u {dvdd})
vsarpd sar_pd 0 pwl(0 0 1u {dvdd})
vsarbod33 sar_bod33 0 pwl(0 0 1u {dvdd})
vsartrim4 sar_trim4 0 pwl(0 0 1u {dvdd})
xsarcells dvdd_sar 0 0 0 sar_pd sar_trim4 0 0 0 0 sar_bod33
+ sar_c4 sar_c3 sar_c2 sar_c1 sar_c0 sar_tc4 sar_tc3 sar_tc2 sar_tc1 sar_tc0 trim_sar_cells

.control
set num_threads=1
save v(rstn) i(vavdd) i(vdvdd) i(vdsar)
tran 0.1u 185u 0 50n
set wr_singlescale
set wr_vecnames
wrdata iq.txt v(rstn) i(vavdd) i(vdvdd) i(vdsar)
.endc
.end
