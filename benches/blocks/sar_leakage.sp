trim_sar gate netlist: DVDD12 leakage in power-down
.include header.spi
.include cells.spice
.include sg13g2_stdcell.spice

* The supply and the high inputs ramp up together from 0 V, so the transient
* starts from a plain all-zero point and PD resets every flop on the way up.
vdsar dvdd 0 pwl(0 0 1u {dvdd})
vpd pd 0 pwl(0 0 1u {dvdd})
vbod33 bod33 0 pwl(0 0 1u {dvdd})
vtrim4 trim4 0 pwl(0 0 1u {dvdd})

xsar dvdd 0 0 0 pd trim4 0 0 0 0 bod33
+ code4 code3 code2 code1 code0 tcode4 tcode3 tcode2 tcode1 tcode0 trim_sar_cells

.option method=gear maxord=2 reltol=1e-4

.control
set num_threads=1
tran 10n 20u 0 0.1u

* current in nA, averaged over the last 5 us, and the output code
meas tran supply avg i(vdsar) from=15u to=20u
let i_na = -supply * 1e9
echo "sar_cells_pd_na = $&i_na"
let last = length(time) - 1
let half = v(dvdd)[last] / 2
let code = 16 * (v(code4)[last] gt half) + 8 * (v(code3)[last] gt half) + 4 * (v(code2)[last] gt half)
let code = code + 2 * (v(code1)[last] gt half) + (v(code0)[last] gt half)
let tcode = 16 * (v(tcode4)[last] gt half) + 8 * (v(tcode3)[last] gt half) + 4 * (v(tcode2)[last] gt half)
let tcode = tcode + 2 * (v(tcode1)[last] gt half) + (v(tcode0)[last] gt half)
echo "code = $&code (16 expected), tcode = $&tcode (0 expected)"
.endc
.end
