reed-sentry trim ladder alone: VREF at every code from operating points
* VBG comes from a source at the bandgap's level through the bandgap's output
* impedance, and VREF drives the gates of both comparators' input devices.

vbg_src vbg_in 0 1.045
rvbg vbg_in vbg 2k
.param code=0
vc0 c0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vc1 c1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 c2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 c3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc4 c4 0 {vdd * floor(code / 16)}
vcb0 cb0 0 {vdd - vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcb1 cb1 0 {vdd - vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcb2 cb2 0 {vdd - vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcb3 cb3 0 {vdd - vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcb4 cb4 0 {vdd - vdd * floor(code / 16)}
vsup avdd33 0 {vdd}
xladder avdd33 0 vbg c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 vref trim_ladder
xgate1 avdd33 vref avdd33 avdd33 sg13_hv_pmos w=20u l=5u ng=1 m=1
xgate2 avdd33 vref avdd33 avdd33 sg13_hv_pmos w=20u l=5u ng=1 m=1

.control
set num_threads=1
let levels = vector(32)
let index = 0
while index < 32
  alterparam code = $&index
  reset
  op
  let levels[index] = v(vref)
  let index = index + 1
end
let middle = (levels[15] + levels[16]) / 2
let steps = (levels[1,31] - levels[0,30]) / middle * 2900
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let range_down_pct = (middle - levels[0]) / middle * 100
let range_up_pct = (levels[31] - middle) / middle * 100
print step_max_mv step_min_mv range_down_pct range_up_pct
.endc
.end
