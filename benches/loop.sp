reed-sentry bandgap loop gain, broken between the first stage and the output device gate
* The gate draws no current, so an L and C break there is exact and opens both
* the Kuijk loop and the Miller loop. The trim ladder and both comparators load
* the reference as in the macro.

vsup sup 0 {vdd}
rsup sup avdd33 10
cdec avdd33 0 10p
rpd avdd33 pdb33 1k
rpdn pd33 0 1k

xbias avdd33 0 pd33 pdb33 vbp vbn pdb33 bias
xbg avdd33 0 pd33 pdb33 vbp vbg amp gate bandgap
lbreak amp gate 1e6
cinject inject gate 1
vinject inject 0 dc 0 ac 1

* code 10000
rc4 avdd33 c4 1k
rcb4 0 cb4 1k
rc3 0 c3 1k
rcb3 avdd33 cb3 1k
rc2 0 c2 1k
rcb2 avdd33 cb2 1k
rc1 0 c1 1k
rcb1 avdd33 cb1 1k
rc0 0 c0 1k
rcb0 avdd33 cb0 1k
xladder avdd33 0 vbg c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 vref trim_ladder
cwvref vref 0 20f

* both comparators on VREF, their taps held above it
rtop avdd33 tap 4.1meg
rbot tap 0 1meg
xcmp33 avdd33 0 vbp vbn tap tap vref 0 0 out33 comparator
xcmp12 avdd33 0 vbp vbn tap tap vref 0 0 out12 comparator

* KLU found no operating point with the 40u/4u pair and the long mirror at tt
* and slow_cold, and its transient fallback settled in the zero-current state.
* Sparse 1.3 finds it by gmin stepping.
.option sparse

.control
set num_threads=1
op
ac dec 20 10 100meg
let loop = -v(amp)/v(gate)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0
meas ac phase_at_unity find phase_deg when gain_db=0
let bandgap_pm_deg = 180 + phase_at_unity
print bandgap_pm_deg
print dc_gain_db
.endc
.end
