* reed_sentry with its supplies through a source impedance and each output loaded by a kit gate

.subckt macro_fixture avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0
+ rstn bod33 bod12 tcode4 tcode3 tcode2 tcode1 tcode0

* supplies
ravdd avdd avdd33 10
rdvdd dvdd dvdd12 10
cavdd avdd33 0 10p
cdvdd dvdd12 0 10p

* inputs
rpd pd pd_pin 1k
rtm tm tm_pin 1k
rtclk tclk tclk_pin 1k
rtrim4 trim4 trim4_pin 1k
rtrim3 trim3 trim3_pin 1k
rtrim2 trim2 trim2_pin 1k
rtrim1 trim1 trim1_pin 1k
rtrim0 trim0 trim0_pin 1k

xdut avdd33 dvdd12 0 pd_pin trim4_pin trim3_pin trim2_pin trim1_pin trim0_pin tm_pin tclk_pin
+ tcode4 tcode3 tcode2 tcode1 tcode0 rstn bod33 bod12 reed_sentry

* loads, on a copy of DVDD12 so that their own leakage is not counted as the macro's
eload dvdd_load 0 dvdd12 0 1
xlrstn rstn_load rstn dvdd_load 0 sg13g2_inv_1
xlbod33 bod33_load bod33 dvdd_load 0 sg13g2_inv_1
xlbod12 bod12_load bod12 dvdd_load 0 sg13g2_inv_1
xltc4 tcode4_load tcode4 dvdd_load 0 sg13g2_inv_1
xltc3 tcode3_load tcode3 dvdd_load 0 sg13g2_inv_1
xltc2 tcode2_load tcode2 dvdd_load 0 sg13g2_inv_1
xltc1 tcode1_load tcode1 dvdd_load 0 sg13g2_inv_1
xltc0 tcode0_load tcode0 dvdd_load 0 sg13g2_inv_1
.ends
