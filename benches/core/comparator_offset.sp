reed-sentry comparator alone: input offset of the drawn pair, from a slow fall and rise
* TM33 is high, so both taps are the falling one and no hysteresis acts. The
* mean of the two trips cancels the comparator's lag.

vsup avdd33 0 {vdd}
xpb vbp vbp avdd33 avdd33 sg13_hv_pmos w=4u l=4u ng=1 m=1
ipb vbp 0 250n
xnb vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
inb avdd33 vbn 250n

* reference and taps through the ladder's and divider's output resistance
vref_src vref_in 0 0.53
rref vref_in vref 500k
vtap tap_src 0 pwl(0 0.56 10u 0.56 40u 0.50 70u 0.56)
rtapf tap_src inf 500k
rtapr tap_src inr 500k
ctapf inf 0 10f
ctapr inr 0 10f
rtm avdd33 tm33 1k
rhold 0 hold 1k

xdut avdd33 0 vbp vbn inf inr vref tm33 hold out comparator
cout out 0 15f

.control
set num_threads=1
tran 0.1u 70u 0 50n
meas tran tfall when v(out)=1.65 fall=1 from=10u
meas tran vfall find v(inf) at=tfall
meas tran trise when v(out)=1.65 rise=1 from=40u
meas tran vrise find v(inf) at=trise
let offset_mv = ((vfall + vrise) / 2 - 0.53) * 1000
let lag_mv = (vrise - vfall) / 2 * 1000
print offset_mv lag_mv
.endc
.end
