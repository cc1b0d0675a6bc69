reed-sentry bandgap and trim ladder through all 32 codes
* The code inputs count in binary, one code every 10 us from 20 us on, at
* AVDD33 levels as level_up drives them. Both comparators load VREF.

vsup sup 0 pwl(0 0 15u {vdd})
rsup sup avdd33 10

cdec avdd33 0 10p
vpd pd33_src 0 pwl(0 {vdd} 16u {vdd} 16.01u 0)
vpdb pdb33_src 0 pwl(0 0 16u 0 16.01u {vdd})
rpd pd33_src pd33 1k
rpdb pdb33_src pdb33 1k

* Breakpoints every 25 ns for the first 18 us hold the step short while the
* cells start. With 0.2 us steps there, fast_hot samples stopped in ngspice at
* the start-up, and a 50 ns limit on the whole run doubles its time.
vsteps steps 0 pulse(0 1m 0 25n 25n 0 50n 360)
rsteps steps 0 1meg

* PD falling drives VBG to the rail for a few hundred ns at fast_hot, and with
* the 60u/4u pair ngspice stopped at an npn13G2 there in 2 to 3 of 12
* samples. A 1 TOhm shunt on every node lets them finish and moves VREF by
* 11 uV at most where both finish.
.option rshunt=1e12

xbias avdd33 0 pd33 pdb33 vbp vbn pdb33 bias
xbg avdd33 0 pd33 pdb33 vbp vbg amp amp bandgap

vc0 c0_src 0 pulse(0 {vdd} 30u 5n 5n 10u 20u)
vc1 c1_src 0 pulse(0 {vdd} 40u 5n 5n 20u 40u)
vc2 c2_src 0 pulse(0 {vdd} 60u 5n 5n 40u 80u)
vc3 c3_src 0 pulse(0 {vdd} 100u 5n 5n 80u 160u)
vc4 c4_src 0 pulse(0 {vdd} 180u 5n 5n 160u 320u)
vcb0 cb0_src 0 pulse({vdd} 0 30u 5n 5n 10u 20u)
vcb1 cb1_src 0 pulse({vdd} 0 40u 5n 5n 20u 40u)
vcb2 cb2_src 0 pulse({vdd} 0 60u 5n 5n 40u 80u)
vcb3 cb3_src 0 pulse({vdd} 0 100u 5n 5n 80u 160u)
vcb4 cb4_src 0 pulse({vdd} 0 180u 5n 5n 160u 320u)
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k
rcb0 cb0_src cb0 1k
rcb1 cb1_src cb1 1k
rcb2 cb2_src cb2 1k
rcb3 cb3_src cb3 1k
rcb4 cb4_src cb4 1k
xladder avdd33 0 vbg c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 vref trim_ladder
cwvref vref 0 20f

* both comparators on VREF, their taps held above it
rtop avdd33 tap 4.1meg
rbot tap 0 1meg
xcmp33 avdd33 0 vbp vbn tap tap vref 0 0 out33 comparator
xcmp12 avdd33 0 vbp vbn tap tap vref 0 0 out12 comparator

.control
set num_threads=1
save v(vref) v(vbg) v(c0) v(c1) v(c2) v(c3) v(c4)
tran 0.1u 340u 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata trimcode.txt v(vref) v(vbg) v(c0) v(c1) v(c2) v(c3) v(c4)
.endc
.end
