reed-sentry bandgap alone: VBG at 0, 27 and 85 C after a start from power-down
* VBP comes from a PMOS unit of the bias cell's mirror carrying a PTAT current,
* as the bias cell's own does (it goes as T/R of rppd), and the drawn trim
* ladder at code 10000 loads VBG with the comparator gates on VREF.

vsup sup 0 pwl(0 0 5u {vdd})
rsup sup avdd33 10
cdec avdd33 0 10p

* PD falls at 10 us, at AVDD33 levels
vpd pdl 0 pwl(0 1 10u 1 10.005u 0)
bpd pd_src 0 v=v(avdd33)*v(pdl)
bpdb pdb_src 0 v=v(avdd33)*(1-v(pdl))
rpd pd_src pd33 1k
rpdb pdb_src pdb33 1k

xpb vbp vbp avdd33 avdd33 sg13_hv_pmos w=4u l=4u ng=1 m=1
bpb vbp 0 i={250n / 300.15} * (temper + 273.15) * min(v(pdb33), 1)
xbg avdd33 0 pd33 pdb33 vbp vbg bg_amp bg_amp bandgap

* code 10000 through 1 kOhm
bhi hi 0 v=v(avdd33)
rc4 hi c4 1k
rcb4 0 cb4 1k
rc3 0 c3 1k
rcb3 hi cb3 1k
rc2 0 c2 1k
rcb2 hi cb2 1k
rc1 0 c1 1k
rcb1 hi cb1 1k
rc0 0 c0 1k
rcb0 hi cb0 1k
xladder avdd33 0 vbg c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 vref trim_ladder
xgate avdd33 vref avdd33 avdd33 sg13_hv_pmos w=20u l=5u ng=1 m=2

* reset restores .temp, so the temperature is set after it
.control
set num_threads=1
let vbg_at = vector(3)
let index = 0
foreach t 0 27 85
  reset
  set temp=$t
  tran 10n 30u 0 0.1u
  meas tran vbg_t find v(vbg) at=29.9u
  let vbg_at[index] = vbg_t
  let index = index + 1
end
let vbg_27c = vbg_at[1]
let vbg_drift_mv = (vecmax(vbg_at) - vecmin(vbg_at)) * 1000
print vbg_27c vbg_drift_mv
.endc
.end
