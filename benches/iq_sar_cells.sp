trim_sar gate netlist: DVDD12 leakage in power-down
* The supply and the high inputs ramp up together from 0 V, so the transient
* starts from a plain all-zero point and PD resets every flop on the way up.
vdsar dvdd 0 pwl(0 0 1u {dvdd})
vpd pd 0 pwl(0 0 1u {dvdd})
vbod33 bod33 0 pwl(0 0 1u {dvdd})
vtrim4 trim4 0 pwl(0 0 1u {dvdd})

xsar dvdd 0 0 0 pd trim4 0 0 0 0 bod33
+ code4 code3 code2 code1 code0 tcode4 tcode3 tcode2 tcode1 tcode0 trim_sar_cells

* KLU, which the macro benches use, stopped this deck at slow_cold with
* "timestep too small" 0.42 us into the supply ramp; the default solver runs it
* at every corner, and the deck is small.
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dvdd) i(vdsar) v(code4) v(code0) v(tcode4) v(tcode0)
tran 10n 20u 0 0.1u
wrdata sar_cells.txt v(dvdd) i(vdsar) v(code4) v(code0) v(tcode4) v(tcode0)
.endc
.end
