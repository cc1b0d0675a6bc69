trim_ladder at all 32 codes on the bandgap output
.include header.spi
.include cells.spice

Vsup sup 0 pwl(0 0 3u {vdd})
Rsup sup AVDD33 10
Cdec AVDD33 0 10p
Vpd PD33_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
Vpdb PDB33_src 0 pwl(0 0 5u 0 5.005u {vdd})
Rpd PD33_src PD33 1k
Rpdb PDB33_src PDB33 1k

* bench bias: one diode-connected PMOS unit on 250 nA
Ibias VBP 0 250n
Xbias_unit VBP VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=1

Xbg AVDD33 0 PD33 PDB33 VBP VBG bg_amp bg_amp bandgap

* binary count from 20 us, 10 us a code, bits and complements through 1 kOhm
.param t0=20u tc=10u
Vc0 c0_src 0 pulse(0 {vdd} {t0+tc} 5n 5n {tc-5n} {2*tc})
Vc1 c1_src 0 pulse(0 {vdd} {t0+2*tc} 5n 5n {2*tc-5n} {4*tc})
Vc2 c2_src 0 pulse(0 {vdd} {t0+4*tc} 5n 5n {4*tc-5n} {8*tc})
Vc3 c3_src 0 pulse(0 {vdd} {t0+8*tc} 5n 5n {8*tc-5n} {16*tc})
Vc4 c4_src 0 pulse(0 {vdd} {t0+16*tc} 5n 5n {16*tc-5n} {32*tc})
Vcb0 cb0_src 0 pulse({vdd} 0 {t0+tc} 5n 5n {tc-5n} {2*tc})
Vcb1 cb1_src 0 pulse({vdd} 0 {t0+2*tc} 5n 5n {2*tc-5n} {4*tc})
Vcb2 cb2_src 0 pulse({vdd} 0 {t0+4*tc} 5n 5n {4*tc-5n} {8*tc})
Vcb3 cb3_src 0 pulse({vdd} 0 {t0+8*tc} 5n 5n {8*tc-5n} {16*tc})
Vcb4 cb4_src 0 pulse({vdd} 0 {t0+16*tc} 5n 5n {16*tc-5n} {32*tc})
Rc0 c0_src c0 1k
Rc1 c1_src c1 1k
Rc2 c2_src c2 1k
Rc3 c3_src c3 1k
Rc4 c4_src c4 1k
Rcb0 cb0_src cb0 1k
Rcb1 cb1_src cb1 1k
Rcb2 cb2_src cb2 1k
Rcb3 cb3_src cb3 1k
Rcb4 cb4_src cb4 1k

Xladder AVDD33 0 VBG c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 VREF trim_ladder

* three comparator input gates on VREF
Xgate_load AVDD33 VREF AVDD33 AVDD33 sg13_hv_pmos w=10u l=10u ng=1 m=3

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(VREF) v(VBG)
tran 20n 340u

* VREF at the end of each code window
let code=0
let step_max=0
let step_min=1
let previous=0
while code < 32
  let t_sample=20u+(code+1)*10u-0.2u
  meas tran vref_code find v(VREF) at=$&t_sample
  echo "code $&code vref=$&vref_code"
  if code = 0
    let vref_00000=vref_code
  end
  if code = 15
    let vref_01111=vref_code
  end
  if code = 16
    let vref_10000=vref_code
  end
  if code = 31
    let vref_11111=vref_code
  end
  if code > 0
    let step=vref_code-previous
    if step > step_max
      let step_max=step
    end
    if step < step_min
      let step_min=step
    end
  end
  let previous=vref_code
  let code=code+1
end
meas tran vbg find v(VBG) at=339u

* scaled to the 2.90 V threshold at the 01111/10000 midpoint
let midpoint=(vref_01111+vref_10000)/2
let step_max_mv=step_max/midpoint*2.90*1000
let step_min_mv=step_min/midpoint*2.90*1000
let range_down_pct=(1-vref_00000/midpoint)*100
let range_up_pct=(vref_11111/midpoint-1)*100
echo "vbg=$&vbg vref_00000=$&vref_00000 vref_01111=$&vref_01111 vref_10000=$&vref_10000 vref_11111=$&vref_11111"
echo "trim step_max_mv=$&step_max_mv step_min_mv=$&step_min_mv range_down_pct=$&range_down_pct range_up_pct=$&range_up_pct"
.endc
.end
