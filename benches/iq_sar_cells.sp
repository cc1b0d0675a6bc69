trim_sar gate netlist behind its header: DVDD12 leakage in power-down
* The supply and the high inputs ramp up together from 0 V, so the transient
* starts from a plain all-zero point and the header never closes. The header
* is counted here and again in the macro's deck, where it feeds the kit
* buffers. Each copy passes the off current of the one header in silicon,
* about 0.2 nA at fast_hot, so the sum is high by that much.
vdsar dvdd 0 pwl(0 0 1u {dvdd})
vpd pd 0 pwl(0 0 1u {dvdd})
vbod33 bod33 0 pwl(0 0 1u {dvdd})
vtrim4 trim4 0 pwl(0 0 1u {dvdd})

xhdr dvdd 0 pd pdn sleep dvdd_sw sw_ready logic_header
xsar dvdd_sw 0 0 0 pd sw_ready trim4 0 0 0 0 bod33
+ code4 code3 code2 code1 code0 tcode4 tcode3 tcode2 tcode1 tcode0 search trim_sar_cells
xclc sleep 0 code4 code3 code2 code1 code0 search output_clamp
xclt sleep 0 tcode4 tcode3 tcode2 tcode1 tcode0 0 output_clamp

* KLU, which the macro benches use, stopped this deck at slow_cold with
* "timestep too small" 0.42 us into the supply ramp; the default solver runs it
* at every corner, and the deck is small.
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dvdd) i(vdsar) v(sleep) v(dvdd_sw) v(code4) v(code0) v(tcode4) v(tcode0)
tran 10n 20u 0 0.1u
wrdata sar_cells.txt v(dvdd) i(vdsar) v(sleep) v(dvdd_sw) v(code4) v(code0) v(tcode4) v(tcode0)
.endc
.end
