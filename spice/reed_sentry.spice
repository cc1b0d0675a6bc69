* reed-sentry top level: leaf cells and kit logic cells only

.subckt reed_sentry AVDD33 DVDD12 VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM TCLK
+ TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 RSTn BOD33 BOD12

* core-domain controls up to AVDD33; without DVDD12 they rest in power-down
xupd AVDD33 DVDD12 VSS PD pd33 pdb33 level_up_pd
xutm AVDD33 DVDD12 VSS pd33 pdb33 TM tm33 tmb33 level_up
xuc4 AVDD33 DVDD12 VSS pd33 pdb33 code4 c33_4 cb33_4 level_up
xuc3 AVDD33 DVDD12 VSS pd33 pdb33 code3 c33_3 cb33_3 level_up
xuc2 AVDD33 DVDD12 VSS pd33 pdb33 code2 c33_2 cb33_2 level_up
xuc1 AVDD33 DVDD12 VSS pd33 pdb33 code1 c33_1 cb33_1 level_up
xuc0 AVDD33 DVDD12 VSS pd33 pdb33 code0 c33_0 cb33_0 level_up
xusr AVDD33 DVDD12 VSS pd33 pdb33 search srch33 srchb33 level_up

* reference
xbias AVDD33 VSS pd33 pdb33 vbp vbn porb bias
xbg AVDD33 VSS pd33 pdb33 vbp vbg bg_amp bg_amp bandgap
xladder AVDD33 VSS vbg c33_0 c33_1 c33_2 c33_3 c33_4 cb33_0 cb33_1 cb33_2 cb33_3 cb33_4 vref
+ trim_ladder
* route from the drawn ladder to both comparators, estimated
cwvref vref VSS 20f

* rail sensing
xdiv33 AVDD33 VSS pd33 tapf33 tapr33 srch33 divider_avdd
xdiv12 DVDD12 VSS pdb33 tapf12 tapr12 divider_dvdd
xcmp33 AVDD33 VSS vbp vbn tapf33 tapr33 vref tm33 hold cmp33 comparator
xcmp12 AVDD33 VSS vbp vbn tapf12 tapr12 vref tm33 hold cmp12 comparator

* start-up and deglitch
xclamp AVDD33 VSS pd33 por porb power_on_clamp
xhold AVDD33 VSS vbp por hold ready startup_hold
xdg33 AVDD33 VSS vbp vbn cmp33 hold good33 deglitch
xdg12 AVDD33 VSS vbp vbn cmp12 hold good12 deglitch

* down to DVDD12
xdgood33 AVDD33 DVDD12 VSS good33 good33_c level_down
xdgood12 AVDD33 DVDD12 VSS good12 good12_c level_down
xdready AVDD33 DVDD12 VSS ready ready_c level_down

* core logic asleep in power-down: PD receiver, header of dvdd_sw, and
* clamps that hold the code lines, SEARCH and TCODE at 0 V while dvdd_sw is off
xhdr DVDD12 VSS PD pdn sleep dvdd_sw sw_ready logic_header
xclc sleep VSS code4 code3 code2 code1 code0 search output_clamp
xclt sleep VSS TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 VSS output_clamp

* outputs, skewed so that they rest asserted below the thresholds of DVDD12
xrst DVDD12 VSS good33_c good12_c ready_c pdn RSTn reset_driver
xbod33 DVDD12 VSS good33_c pdn BOD33 flag_driver
xbod12 DVDD12 VSS good12_c pdn BOD12 flag_driver

* trim search, on the switched rail
xsar dvdd_sw VSS TCLK TM PD sw_ready TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BOD33
+ code4 code3 code2 code1 code0 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 search trim_sar
.ends
