bandgap loop gain, loop broken between the first stage and the output device gate
.include header.spi
.include cells.spice

* The gate of Mout draws no current, so a large L and C break there is exact and
* cuts both the Kuijk loop and the Miller loop. The cell brings that gate out on
* its own port (GATE), apart from the first-stage output (AMP).

Vsup sup 0 {vdd}
Rsup sup AVDD33 10
Cdec AVDD33 0 10p
Vpd PD33 0 0
Vpdb PDB33 0 {vdd}

* The bias cell feeds VBP, as in bandgap_temp: Mload must follow the branch
* current. With a fixed 250 nA unit instead, fast_hot still shows 95 degrees
* but only 18 dB of loop gain, because Mout is starved.
Xbias AVDD33 0 PD33 PDB33 VBP VBN PDB33 bias
Vpl pl_drain 0 0
Xpl pl_drain VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=10
Vnl nl_drain 0 0.8
Xnl nl_drain VBN 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=10

Xbg AVDD33 0 PD33 PDB33 VBP VBG x xg bandgap
Lbreak x xg 1e6
Cinject inject xg 1
Vinject inject 0 dc 0 ac 1

* trim_ladder at code 10000 with the comparator gates on VREF
Bhi hi 0 v=v(AVDD33)
Rc4 hi c4 1k
Rcb4 0 cb4 1k
Rc3 0 c3 1k
Rcb3 hi cb3 1k
Rc2 0 c2 1k
Rcb2 hi cb2 1k
Rc1 0 c1 1k
Rcb1 hi cb1 1k
Rc0 0 c0 1k
Rcb0 hi cb0 1k
Xladder AVDD33 0 VBG c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 VREF trim_ladder
Xgate_load AVDD33 VREF AVDD33 AVDD33 sg13_hv_pmos w=10u l=10u ng=1 m=3

.option method=gear reltol=1e-4

.control
set num_threads=1
op
print v(VBG) v(x) v(xg)
ac dec 20 10 100meg
let loop=-v(x)/v(xg)
let gain_db=db(loop)
let phase_deg=180/pi*cph(loop)
meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0
meas ac phase_at_unity find phase_deg when gain_db=0
let pm=180+phase_at_unity
echo "loop dc_gain_db=$&dc_gain_db unity_hz=$&unity_hz phase_margin_deg=$&pm"
.endc
.end
