reed_sentry power-down current by cell and by supply
.include header.spi
.include cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/spice/trim_sar.spice
* d_cosim does not expand $ROOT, so the library is found from build/blocks/NAME/CORNER
.model trim_sar_cosim d_cosim(simulation="../../../cosim/trim_sar_cosim.so")

* The top level of spice/reed_sentry.spice, wired again with a 0 V source in
* every supply pin. Sources named va* sit on AVDD33 and vd* on DVDD12.
.subckt reed_sentry_sensed AVDD33 DVDD12 VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM TCLK
+ TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 RSTn BOD33 BOD12

* shifters
vaupd AVDD33 a_upd 0
vdupd DVDD12 d_upd 0
xupd a_upd d_upd VSS PD pd33 pdb33 level_up_pd
vautm AVDD33 a_utm 0
vdutm DVDD12 d_utm 0
xutm a_utm d_utm VSS pd33 pdb33 TM tm33 tmb33 level_up
vauc4 AVDD33 a_uc4 0
vduc4 DVDD12 d_uc4 0
xuc4 a_uc4 d_uc4 VSS pd33 pdb33 code4 c33_4 cb33_4 level_up
vauc3 AVDD33 a_uc3 0
vduc3 DVDD12 d_uc3 0
xuc3 a_uc3 d_uc3 VSS pd33 pdb33 code3 c33_3 cb33_3 level_up
vauc2 AVDD33 a_uc2 0
vduc2 DVDD12 d_uc2 0
xuc2 a_uc2 d_uc2 VSS pd33 pdb33 code2 c33_2 cb33_2 level_up
vauc1 AVDD33 a_uc1 0
vduc1 DVDD12 d_uc1 0
xuc1 a_uc1 d_uc1 VSS pd33 pdb33 code1 c33_1 cb33_1 level_up
vauc0 AVDD33 a_uc0 0
vduc0 DVDD12 d_uc0 0
xuc0 a_uc0 d_uc0 VSS pd33 pdb33 code0 c33_0 cb33_0 level_up
vausr AVDD33 a_usr 0
vdusr DVDD12 d_usr 0
xusr a_usr d_usr VSS pd33 pdb33 search srch33 srchb33 level_up

* reference
vabias AVDD33 a_bias 0
xbias a_bias VSS pd33 pdb33 vbp vbn porb bias
vabg AVDD33 a_bg 0
xbg a_bg VSS pd33 pdb33 vbp vbg bg_amp bg_amp bandgap
valadder AVDD33 a_ladder 0
xladder a_ladder VSS vbg c33_0 c33_1 c33_2 c33_3 c33_4 cb33_0 cb33_1 cb33_2 cb33_3 cb33_4 vref
+ trim_ladder
cwvref vref VSS 20f

* rail sensing
vadiv33 AVDD33 a_div33 0
xdiv33 a_div33 VSS pd33 tapf33 tapr33 srch33 divider_avdd
vddiv12 DVDD12 d_div12 0
xdiv12 d_div12 VSS pdb33 tapf12 tapr12 divider_dvdd
vacmp33 AVDD33 a_cmp33 0
xcmp33 a_cmp33 VSS vbp vbn tapf33 tapr33 vref tm33 hold cmp33 comparator
vacmp12 AVDD33 a_cmp12 0
xcmp12 a_cmp12 VSS vbp vbn tapf12 tapr12 vref tm33 hold cmp12 comparator

* start-up and deglitch
vaclamp AVDD33 a_clamp 0
xclamp a_clamp VSS pd33 por porb power_on_clamp
vahold AVDD33 a_hold 0
xhold a_hold VSS vbp por hold ready startup_hold
vadg33 AVDD33 a_dg33 0
xdg33 a_dg33 VSS vbp vbn cmp33 hold good33 deglitch
vadg12 AVDD33 a_dg12 0
xdg12 a_dg12 VSS vbp vbn cmp12 hold good12 deglitch

* down to DVDD12
vadgood33 AVDD33 a_dgood33 0
vddgood33 DVDD12 d_dgood33 0
xdgood33 a_dgood33 d_dgood33 VSS good33 good33_c level_down
vadgood12 AVDD33 a_dgood12 0
vddgood12 DVDD12 d_dgood12 0
xdgood12 a_dgood12 d_dgood12 VSS good12 good12_c level_down
vadready AVDD33 a_dready 0
vddready DVDD12 d_dready 0
xdready a_dready d_dready VSS ready ready_c level_down

* core logic asleep
vdhdr DVDD12 d_hdr 0
xhdr d_hdr VSS PD pdn sleep dvdd_sw sw_ready logic_header
xclc sleep VSS code4 code3 code2 code1 code0 search output_clamp
xclt sleep VSS TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 VSS output_clamp

* outputs
vdrst DVDD12 d_rst 0
xrst d_rst VSS good33_c good12_c ready_c pdn RSTn reset_driver
vdbod33 DVDD12 d_bod33 0
xbod33 d_bod33 VSS good33_c pdn BOD33 flag_driver
vdbod12 DVDD12 d_bod12 0
xbod12 d_bod12 VSS good12_c pdn BOD12 flag_driver

* trim search, on the switched rail
vdsar dvdd_sw d_sar 0
xsar d_sar VSS TCLK TM PD sw_ready TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BOD33
+ code4 code3 code2 code1 code0 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 search trim_sar
.ends

* supplies and pins as in benches/macro_fixture.spi
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
ravdd avdd avdd33 10
rdvdd dvdd dvdd12 10
cavdd avdd33 0 10p
cdvdd dvdd12 0 10p

* Active until 40 us, then PD high. TRIM = 10000 as in the iq bench.
vpd pd 0 pwl(0 0 40u 0 41u {dvdd})
vtrim4 trim4 0 {dvdd}
rpd pd pd_pin 1k
rtrim4 trim4 trim4_pin 1k
rtrim3 trim3_pin 0 1k
rtrim2 trim2_pin 0 1k
rtrim1 trim1_pin 0 1k
rtrim0 trim0_pin 0 1k
rtm tm_pin 0 1k
rtclk tclk_pin 0 1k

xdut avdd33 dvdd12 0 pd_pin trim4_pin trim3_pin trim2_pin trim1_pin trim0_pin tm_pin tclk_pin
+ tcode4 tcode3 tcode2 tcode1 tcode0 rstn bod33 bod12 reed_sentry_sensed

* the fixture's output loads, on their own DVDD12 source
vdload dvdd12 dvdd12_load 0
xlrstn rstn_load rstn dvdd12_load 0 sg13g2_inv_1
xlbod33 bod33_load bod33 dvdd12_load 0 sg13g2_inv_1
xlbod12 bod12_load bod12 dvdd12_load 0 sg13g2_inv_1
xltc4 tcode4_load tcode4 dvdd12_load 0 sg13g2_inv_1
xltc3 tcode3_load tcode3 dvdd12_load 0 sg13g2_inv_1
xltc2 tcode2_load tcode2 dvdd12_load 0 sg13g2_inv_1
xltc1 tcode1_load tcode1 dvdd12_load 0 sg13g2_inv_1
xltc0 tcode0_load tcode0 dvdd12_load 0 sg13g2_inv_1

.option method=gear maxord=2 reltol=1e-4

.control
set num_threads=1
save all
save @n.xdut.xhdr.xmp3.nsg13_hv_pmos[ids] @n.xdut.xrst.xmn5.nsg13_lv_nmos[ige]
save @n.xdut.xrst.xmp5.nsg13_lv_pmos[ids] @n.xdut.xrst.xmn4.nsg13_lv_nmos[ids]
save @n.xdut.xbod33.xmp1.nsg13_lv_pmos[ids] @n.xdut.xbod33.xmp2.nsg13_lv_pmos[ids]
save @n.xdut.xbg.xmload.nsg13_hv_pmos[igidl] @n.xdut.xbg.xmload.nsg13_hv_pmos[ids]
save @n.xdut.xdiv33.xmdis.nsg13_hv_pmos[igidl] @n.xdut.xdiv33.xmdis.nsg13_hv_pmos[ids]
tran 0.1u 90u 0 50n

* every current in nA, averaged over the last 10 us
echo "supply  cell  i_na  i_na_at_70us"
foreach name upd utm uc4 uc3 uc2 uc1 uc0 bias bg ladder div33 cmp33 cmp12 clamp hold dg33 dg12 dgood33 dgood12 dready
  meas tran pd_a avg i(v.xdut.va$name) from=80u to=90u
  meas tran early_a avg i(v.xdut.va$name) from=70u to=72u
  let i_na = pd_a * 1e9
  let i_early = early_a * 1e9
  echo "AVDD33  $name  $&i_na  $&i_early"
end
foreach name upd utm uc4 uc3 uc2 uc1 uc0 div12 dgood33 dgood12 dready hdr rst bod33 bod12 sar
  meas tran pd_d avg i(v.xdut.vd$name) from=80u to=90u
  meas tran early_d avg i(v.xdut.vd$name) from=70u to=72u
  let i_na = pd_d * 1e9
  let i_early = early_d * 1e9
  echo "DVDD12  $name  $&i_na  $&i_early"
end
meas tran pd_load avg i(vdload) from=80u to=90u
let i_na = pd_load * 1e9
echo "DVDD12  load  $&i_na"
meas tran total_a avg i(vavdd) from=80u to=90u
meas tran total_d avg i(vdvdd) from=80u to=90u
let ta = -total_a * 1e9
let td = -total_d * 1e9
let tsum = ta + td
echo "total AVDD33 $&ta DVDD12 $&td both $&tsum"

* largest single devices at 89 us, currents in nA
echo "device  current  i_na  v_gate  v_source  v_drain"
meas tran d1 find @n.xdut.xhdr.xmp3.nsg13_hv_pmos[ids] at=89u
meas tran g1 find v(xdut.sleep) at=89u
meas tran s1 find v(xdut.d_hdr) at=89u
meas tran n1 find v(xdut.dvdd_sw) at=89u
let i_na = abs(d1) * 1e9
echo "xhdr.xmp3  ids  $&i_na  $&g1  $&s1  $&n1"
meas tran d2 find @n.xdut.xrst.xmp5.nsg13_lv_pmos[ids] at=89u
meas tran g2 find v(xdut.xrst.nand) at=89u
meas tran s2 find v(xdut.d_rst) at=89u
meas tran o2 find v(rstn) at=89u
let i_na = abs(d2) * 1e9
echo "xrst.xmp5  ids  $&i_na  $&g2  $&s2  $&o2"
meas tran d3 find @n.xdut.xrst.xmn4.nsg13_lv_nmos[ids] at=89u
meas tran g3 find v(xdut.pdn) at=89u
meas tran o3 find v(xdut.xrst.n3) at=89u
let i_na = abs(d3) * 1e9
echo "xrst.xmn4  ids  $&i_na  $&g3  0  $&o3"
meas tran d4 find @n.xdut.xbod33.xmp1.nsg13_lv_pmos[ids] at=89u
meas tran d5 find @n.xdut.xbod33.xmp2.nsg13_lv_pmos[ids] at=89u
meas tran g4 find v(xdut.good33_c) at=89u
meas tran s4 find v(xdut.d_bod33) at=89u
meas tran o4 find v(bod33) at=89u
let i_na = abs(d4) * 1e9
echo "xbod33.xmp1  ids  $&i_na  $&g4  $&s4  $&o4"
let i_na = abs(d5) * 1e9
echo "xbod33.xmp2  ids  $&i_na  $&g3  $&s4  $&o4"
meas tran d6 find @n.xdut.xrst.xmn5.nsg13_lv_nmos[ige] at=89u
meas tran g6 find v(xdut.xrst.nand) at=89u
meas tran o6 find v(rstn) at=89u
let i_na = abs(d6) * 1e9
echo "xrst.xmn5  ige  $&i_na  $&g6  0  $&o6"
meas tran d7 find @n.xdut.xbg.xmload.nsg13_hv_pmos[igidl] at=89u
meas tran g7 find v(xdut.vbp) at=89u
meas tran s7 find v(xdut.a_bg) at=89u
meas tran o7 find v(xdut.vbg) at=89u
let i_na = abs(d7) * 1e9
echo "xbg.xmload  igidl  $&i_na  $&g7  $&s7  $&o7"
meas tran d8 find @n.xdut.xdiv33.xmdis.nsg13_hv_pmos[igidl] at=89u
meas tran d9 find @n.xdut.xdiv33.xmdis.nsg13_hv_pmos[ids] at=89u
meas tran g8 find v(xdut.pd33) at=89u
meas tran s8 find v(xdut.a_div33) at=89u
meas tran o8 find v(xdut.xdiv33.top) at=89u
let i_na = abs(d8) * 1e9
echo "xdiv33.xmdis  igidl  $&i_na  $&g8  $&s8  $&o8"
let i_na = abs(d9) * 1e9
echo "xdiv33.xmdis  ids  $&i_na  $&g8  $&s8  $&o8"

meas tran rstn_pd find v(rstn) at=89u
meas tran rstn_active find v(rstn) at=39u
.endc
.end
