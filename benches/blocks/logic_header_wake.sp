logic_header: trim_sar asleep, waking, searching and going back to sleep
.include header.spi
.include cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/spice/trim_sar.spice
* d_cosim does not expand $ROOT, so the library is found from build/blocks/NAME/CORNER
.model trim_sar_cosim d_cosim(simulation="../../../cosim/trim_sar_cosim.so")

* trim_sar runs through d_cosim with its kit buffers, as in the macro. Its
* gate netlist stopped here with "timestep too small" as the flops left reset.

* TM stays high and TCLK runs at 100 kHz throughout. PD falls at 5 us, rises at
* 105 us and falls again at 120 us; each wake is followed by a whole search.
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
vpd pd 0 pwl(0 0 1u {dvdd} 5u {dvdd} 5.01u 0 105u 0 105.01u {dvdd} 120u {dvdd} 120.01u 0)
vtm tm 0 pwl(0 0 1u {dvdd})
vtclk tclk 0 pulse(0 {dvdd} 2.5u 1n 1n 5u 10u)
vtrim4 trim4 0 pwl(0 0 1u {dvdd})

xhdr dvdd 0 pd pdn sleep dvdd_sw sw_ready logic_header
xsar dvdd_sw 0 tclk tm pd sw_ready trim4 0 0 0 0 bod33
+ code4 code3 code2 code1 code0 tcode4 tcode3 tcode2 tcode1 tcode0 search trim_sar
xclc sleep 0 code4 code3 code2 code1 code0 search output_clamp
xclt sleep 0 tcode4 tcode3 tcode2 tcode1 tcode0 0 output_clamp

* die model: the threshold passes 2.90 V between codes 13 and 14, and BOD33
* settles 1 us after the code (a high BOD33 clears the bit under test)
.param half={dvdd / 2}
bdie die 0 v = {dvdd} * ((v(code4) > half ? 16 : 0) + (v(code3) > half ? 8 : 0) + (v(code2) > half ? 4 : 0)
+ + (v(code1) > half ? 2 : 0) + (v(code0) > half ? 1 : 0) > 13.5 ? 1 : 0)
rdie die bod33 1meg
cdie bod33 0 1p

* loads of the code lines (level_up inputs) and of TCODE (kit gates)
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
ctcode4 tcode4 0 5f
ctcode3 tcode3 0 5f
ctcode2 tcode2 0 5f
ctcode1 tcode1 0 5f
ctcode0 tcode0 0 5f

.option method=gear maxord=2 reltol=1e-4

.control
set num_threads=1
save all
tran 5n 220u 0 20n

* times in ns, levels in V
meas tran level find v(dvdd) at=4u
meas tran rail_up when v(dvdd_sw)=0.95*$&level rise=1 from=5u
meas tran ready_up when v(sw_ready)=0.5*$&level rise=1 from=5u
let rail_ns = (rail_up - 5.01u) * 1e9
let ready_ns = (ready_up - 5.01u) * 1e9
echo "rail within 5% after PD falls, ns: $&rail_ns"
echo "SW_READY after PD falls, ns: $&ready_ns"
meas tran ready_down when v(sw_ready)=0.5*$&level fall=1 from=105u
let ready_down_ns = (ready_down - 105.01u) * 1e9
echo "SW_READY after PD rises, ns: $&ready_down_ns"
meas tran rail_low min v(dvdd_sw) from=7u to=104u
meas tran rail_low2 min v(dvdd_sw) from=122u to=220u
echo "lowest rail while searching, V: $&rail_low $&rail_low2"
meas tran rail_asleep find v(dvdd_sw) at=119u
meas tran code_asleep max v(code4) from=106u to=119u
meas tran tcode_asleep max v(tcode0) from=106u to=119u
echo "asleep at 119 us, V: rail $&rail_asleep code4 $&code_asleep tcode0 $&tcode_asleep"
foreach at 100u 215u
  meas tran t4 find v(tcode4) at=$at
  meas tran t3 find v(tcode3) at=$at
  meas tran t2 find v(tcode2) at=$at
  meas tran t1 find v(tcode1) at=$at
  meas tran t0 find v(tcode0) at=$at
  echo "TCODE at $at, V: $&t4 $&t3 $&t2 $&t1 $&t0"
end
meas tran awake_a avg i(vdvdd) from=90u to=100u
let awake_ua = -awake_a * 1e6
echo "DVDD12 current with the search held, uA: $&awake_ua"
.endc
.end
