* trim_sar: the search controller through d_cosim, with kit buffers on every output
* The model trim_sar_cosim is defined by the deck, which knows where the build put the library.
* In this view an input change (a TRIM bit, TM or PD) that falls in the same
* time step as another can be lost, so a bench changes them at least 0.2 us apart.
* Every buffer runs from the switched rail DVDD_SW, so the wrapper draws no
* current while that rail is off.

.subckt trim_sar DVDD_SW VSS TCLK TM PD SW_READY TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BOD33
+ CODE4 CODE3 CODE2 CODE1 CODE0 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 SEARCH

* input receivers
xrtclk tclk_b TCLK DVDD_SW VSS sg13g2_buf_1
xrtm tm_b TM DVDD_SW VSS sg13g2_buf_1
xrpd pd_b PD DVDD_SW VSS sg13g2_buf_1
xrrdy ready_b SW_READY DVDD_SW VSS sg13g2_buf_1
xrt4 trim4_b TRIM4 DVDD_SW VSS sg13g2_buf_1
xrt3 trim3_b TRIM3 DVDD_SW VSS sg13g2_buf_1
xrt2 trim2_b TRIM2 DVDD_SW VSS sg13g2_buf_1
xrt1 trim1_b TRIM1 DVDD_SW VSS sg13g2_buf_1
xrt0 trim0_b TRIM0 DVDD_SW VSS sg13g2_buf_1
xrbod bod33_b BOD33 DVDD_SW VSS sg13g2_buf_1

* Thresholds sit near half of the lowest DVDD12 in use, 1.08 V.
ain [ready_b bod33_b trim4_b trim3_b trim2_b trim1_b trim0_b pd_b tm_b tclk_b]
+ [d_rdy d_bod d_t4 d_t3 d_t2 d_t1 d_t0 d_pd d_tm d_tclk] adc_in
.model adc_in adc_bridge(in_low=0.5 in_high=0.58 rise_delay=1n fall_delay=1n)

* d_cosim takes the first element of each vector as its MSB
acore [d_rdy d_bod d_t4 d_t3 d_t2 d_t1 d_t0 d_pd d_tm d_tclk]
+ [d_srch d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_c4 d_c3 d_c2 d_c1 d_c0] trim_sar_cosim

aout [d_srch d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [srch_a tc4_a tc3_a tc2_a tc1_a tc0_a c4_a c3_a c2_a c1_a c0_a] dac_out

* The high level is the corner's DVDD12. A fixed 1.08 V left the input stage of
* a driver half on at 1.32 V, about 0.5 uA in power-down at fast_hot.
.model dac_out dac_bridge(out_low=0 out_high={dvdd} t_rise=2n t_fall=2n)

* output drivers
xbc0 CODE0 c0_a DVDD_SW VSS sg13g2_buf_1
xbc1 CODE1 c1_a DVDD_SW VSS sg13g2_buf_1
xbc2 CODE2 c2_a DVDD_SW VSS sg13g2_buf_1
xbc3 CODE3 c3_a DVDD_SW VSS sg13g2_buf_1
xbc4 CODE4 c4_a DVDD_SW VSS sg13g2_buf_1
xbt0 TCODE0 tc0_a DVDD_SW VSS sg13g2_buf_1
xbt1 TCODE1 tc1_a DVDD_SW VSS sg13g2_buf_1
xbt2 TCODE2 tc2_a DVDD_SW VSS sg13g2_buf_1
xbt3 TCODE3 tc3_a DVDD_SW VSS sg13g2_buf_1
xbt4 TCODE4 tc4_a DVDD_SW VSS sg13g2_buf_1
xbsr SEARCH srch_a DVDD_SW VSS sg13g2_buf_1
.ends
