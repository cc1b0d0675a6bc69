level_up and level_up_pd: delay, levels, static current, and rest state without DVDD12
.include header.spi
.include cells.spice
.include sg13g2_stdcell.spice

.param a33={vdd} d12={dvdd}

* the seven shifters of the macro, each input from a kit buffer on DVDD12
.subckt shifters avdd dvdd pd tm code pd33 pdb33 tm33 tmb33
+ c33_4 c33_3 c33_2 c33_1 c33_0 cb33_4 cb33_3 cb33_2 cb33_1 cb33_0
Xbpd pd_buf pd dvdd 0 sg13g2_buf_1
Xbtm tm_buf tm dvdd 0 sg13g2_buf_1
Xbc4 c4_buf code dvdd 0 sg13g2_buf_1
Xbc3 c3_buf code dvdd 0 sg13g2_buf_1
Xbc2 c2_buf code dvdd 0 sg13g2_buf_1
Xbc1 c1_buf code dvdd 0 sg13g2_buf_1
Xbc0 c0_buf code dvdd 0 sg13g2_buf_1
Xupd avdd dvdd 0 pd_buf pd33 pdb33 level_up_pd
Xutm avdd dvdd 0 pd33 pdb33 tm_buf tm33 tmb33 level_up
Xuc4 avdd dvdd 0 pd33 pdb33 c4_buf c33_4 cb33_4 level_up
Xuc3 avdd dvdd 0 pd33 pdb33 c3_buf c33_3 cb33_3 level_up
Xuc2 avdd dvdd 0 pd33 pdb33 c2_buf c33_2 cb33_2 level_up
Xuc1 avdd dvdd 0 pd33 pdb33 c1_buf c33_1 cb33_1 level_up
Xuc0 avdd dvdd 0 pd33 pdb33 c0_buf c33_0 cb33_0 level_up

* PD drives the bias, bandgap, divider and clamp gates, the others a few switch gates
Cpd33 pd33 0 80f
Cpdb33 pdb33 0 50f
Ctm33 tm33 0 20f
Ctmb33 tmb33 0 20f
Cc4 c33_4 0 20f
Cc3 c33_3 0 20f
Cc2 c33_2 0 20f
Cc1 c33_1 0 20f
Cc0 c33_0 0 20f
Ccb4 cb33_4 0 20f
Ccb3 cb33_3 0 20f
Ccb2 cb33_2 0 20f
Ccb1 cb33_1 0 20f
Ccb0 cb33_0 0 20f
.ends

* sweep: both cells toggled at the supplies set in .control
Vstim stim 0 pulse(0 {d12} 1u 2n 2n 2u 5u)

Va33p a33p_src 0 {a33}
Ra33p a33p_src avdd_p 10
Vd12p d12p_src 0 {d12}
Rd12p d12p_src dvdd_p 10
Xdrive_p in_p stim dvdd_p 0 sg13g2_buf_1
Xshift_p avdd_p dvdd_p 0 in_p out_p outb_p level_up_pd
* loads of pd33 and pdb33 in the macro
Cout_p out_p 0 80f
Coutb_p outb_p 0 50f

Va33 a33_src 0 {a33}
Ra33 a33_src avdd 10
Vd12 d12_src 0 {d12}
Rd12 d12_src dvdd 10
Xdrive in stim dvdd 0 sg13g2_buf_1
Xshift avdd dvdd 0 pd33_h pdb33_h in out outb level_up
* each output drives a few sg13_hv switch gates and its route
Cout out 0 20f
Coutb outb 0 20f

* PD held low for the level_up under test, on rails of its own
Va33h a33h_src 0 {a33}
Ra33h a33h_src avdd_h 10
Vd12h d12h_src 0 {d12}
Rd12h d12h_src dvdd_h 10
Xdrive_h in_h 0 dvdd_h 0 sg13g2_buf_1
Xhold avdd_h dvdd_h 0 in_h pd33_h pdb33_h level_up_pd
Cpd33_h pd33_h 0 80f
Cpdb33_h pdb33_h 0 50f

* ramp: AVDD33 up from 0 V in 10 us, DVDD12 and every input at 0 V
Va33r a33r_src 0 pwl(0 0 10u {vdd})
Ra33r a33r_src avdd_r 10
Vd12r d12r_src 0 0
Rd12r d12r_src dvdd_r 10
Xramp avdd_r dvdd_r 0 0 0 pd33_r pdb33_r tm33_r tmb33_r
+ c33_4_r c33_3_r c33_2_r c33_1_r c33_0_r cb33_4_r cb33_3_r cb33_2_r cb33_1_r cb33_0_r shifters

* drop: DVDD12 falls to 0 V in 1 us from 5 us, with PD low and TM and code high
Va33d a33d_src 0 {vdd}
Ra33d a33d_src avdd_d 10
Vd12d d12d_src 0 pwl(0 {dvdd} 5u {dvdd} 6u 0)
Rd12d d12d_src dvdd_d 10
Xdrop avdd_d dvdd_d 0 dvdd_d dvdd_d pd33_d pdb33_d tm33_d tmb33_d
+ c33_4_d c33_3_d c33_2_d c33_1_d c33_0_d cb33_4_d cb33_3_d cb33_2_d cb33_1_d cb33_0_d shifters

* level_up_pd alone with PD low (active) and PD high
Va33a a33a_src 0 {vdd}
Ra33a a33a_src avdd_a 10
Xdrive_a in_a 0 dvdd_s 0 sg13g2_buf_1
Xactive avdd_a dvdd_s 0 in_a pd33_a pdb33_a level_up_pd
Cpd33_a pd33_a 0 80f
Cpdb33_a pdb33_a 0 50f

Va33o a33o_src 0 {vdd}
Ra33o a33o_src avdd_o 10
Xdrive_o in_o dvdd_s dvdd_s 0 sg13g2_buf_1
Xoff avdd_o dvdd_s 0 in_o pd33_o pdb33_o level_up_pd
Cpd33_o pd33_o 0 80f
Cpdb33_o pdb33_o 0 50f

Vd12s d12s_src 0 {dvdd}
Rd12s d12s_src dvdd_s 10

.control
set num_threads=1
option method=gear reltol=1e-4

* rest state and static currents at the corner supplies
tran 10n 30u
let last = length(time) - 1
let avdd33 = v(avdd_d)[last]
let hi = 0.9 * avdd33
let lo = 0.1 * avdd33
let half = 0.5 * avdd33

* ramp: worst level of each output from 1 us after the ramp to the end
let ramp_avdd33 = v(avdd_r)[last]
let ramp_low_max = 0
foreach node pdb33_r tm33_r c33_4_r c33_3_r c33_2_r c33_1_r c33_0_r
  meas tran level max v($node) from=11u to=30u
  if level > ramp_low_max
    let ramp_low_max = level
  end
end
let ramp_high_min = ramp_avdd33
foreach node pd33_r tmb33_r cb33_4_r cb33_3_r cb33_2_r cb33_1_r cb33_0_r
  meas tran level min v($node) from=11u to=30u
  if level < ramp_high_min
    let ramp_high_min = level
  end
end
let ramp_i33_vec = -i(va33r)
let ramp_i12_vec = -i(vd12r)
meas tran ramp_i33 avg ramp_i33_vec from=25u to=30u
meas tran ramp_i12 avg ramp_i12_vec from=25u to=30u
let ramp_low_pct = 100 * ramp_low_max / ramp_avdd33
let ramp_high_pct = 100 * ramp_high_min / ramp_avdd33

* drop: last crossing of the 10 % or 90 % level, from the start of the fall at 5 us
meas tran drop_t_pd33_abs when v(pd33_d)=$&hi rise=last
let drop_t_pd33 = drop_t_pd33_abs - 5u
let drop_t_defined = drop_t_pd33
foreach node pdb33_d tm33_d c33_4_d c33_3_d c33_2_d c33_1_d c33_0_d
  meas tran cross when v($node)=$&lo fall=last
  if cross - 5u > drop_t_defined
    let drop_t_defined = cross - 5u
  end
end
foreach node tmb33_d cb33_4_d cb33_3_d cb33_2_d cb33_1_d cb33_0_d
  meas tran cross when v($node)=$&hi rise=last
  if cross - 5u > drop_t_defined
    let drop_t_defined = cross - 5u
  end
end
meas tran drop_dvdd12_trip find v(dvdd_d) when v(pd33_d)=$&half rise=1
let drop_i33_vec = -i(va33d)
meas tran drop_i33_active avg drop_i33_vec from=3u to=5u
meas tran drop_i33 avg drop_i33_vec from=26u to=28u

* level_up_pd alone
let pd_i33_active_vec = -i(va33a)
let pd_i33_powerdown_vec = -i(va33o)
meas tran pd_i33_active avg pd_i33_active_vec from=20u to=30u
meas tran pd_i33_powerdown avg pd_i33_powerdown_vec from=20u to=30u
meas tran pd_active_pd33 avg v(pd33_a) from=20u to=30u
meas tran pd_active_pdb33 avg v(pdb33_a) from=20u to=30u

echo "avdd33 = $&avdd33"
echo "ramp_low_max = $&ramp_low_max"
echo "ramp_low_pct = $&ramp_low_pct"
echo "ramp_high_min = $&ramp_high_min"
echo "ramp_high_pct = $&ramp_high_pct"
echo "ramp_i33 = $&ramp_i33"
echo "ramp_i12 = $&ramp_i12"
echo "drop_t_pd33 = $&drop_t_pd33"
echo "drop_t_defined = $&drop_t_defined"
echo "drop_dvdd12_trip = $&drop_dvdd12_trip"
echo "drop_i33_active = $&drop_i33_active"
echo "drop_i33 = $&drop_i33"
echo "pd_i33_active = $&pd_i33_active"
echo "pd_i33_powerdown = $&pd_i33_powerdown"
echo "pd_active_pd33 = $&pd_active_pd33"
echo "pd_active_pdb33 = $&pd_active_pdb33"
destroy all

* sweep: d = 0 keeps the corner supplies
foreach d 0 1.08 1.32
  foreach a 0 1.5 3.63
    let use = 0
    if $d = 0
      if $a = 0
        let use = 1
      end
    else
      if $a <> 0
        let use = 1
      end
    end
    if use = 1
      if $d <> 0
        alterparam d12 = $d
        alterparam a33 = $a
        reset
        set tag = "d{$d}_a{$a}"
      else
        set tag = corner
      end
      tran 1n 6u 0 10n
      let half12 = mean(v(dvdd)) / 2
      let half33 = mean(v(avdd)) / 2
      let i33_p = -i(va33p)
      let i33 = -i(va33)
      let i12_p = -i(vd12p)
      let i12 = -i(vd12)

      meas tran pd_tplh trig v(in_p) val=$&half12 rise=1 targ v(out_p) val=$&half33 rise=1
      meas tran pd_tphl trig v(in_p) val=$&half12 fall=1 targ v(out_p) val=$&half33 fall=1
      meas tran pd_outb_fall trig v(in_p) val=$&half12 rise=1 targ v(outb_p) val=$&half33 fall=1
      meas tran pd_out_high min v(out_p) from=2.5u to=2.95u
      meas tran pd_out_low max v(out_p) from=5u to=5.9u
      meas tran pd_outb_high min v(outb_p) from=5u to=5.9u
      meas tran pd_i33_high avg i33_p from=2.5u to=2.95u
      meas tran pd_i33_low avg i33_p from=5u to=5.9u
      meas tran pd_i12_low avg i12_p from=5u to=5.9u

      meas tran up_tplh trig v(in) val=$&half12 rise=1 targ v(out) val=$&half33 rise=1
      meas tran up_tphl trig v(in) val=$&half12 fall=1 targ v(out) val=$&half33 fall=1
      meas tran up_outb_fall trig v(in) val=$&half12 rise=1 targ v(outb) val=$&half33 fall=1
      meas tran up_out_high min v(out) from=2.5u to=2.95u
      meas tran up_out_low max v(out) from=5u to=5.9u
      meas tran up_outb_high min v(outb) from=5u to=5.9u
      meas tran up_i33_high avg i33 from=2.5u to=2.95u
      meas tran up_i33_low avg i33 from=5u to=5.9u
      meas tran up_i12_low avg i12 from=5u to=5.9u

      let dvdd12 = 2 * half12
      let avdd33 = 2 * half33
      echo "{$tag}_dvdd12 = $&dvdd12"
      echo "{$tag}_avdd33 = $&avdd33"
      foreach cell pd up
        foreach fig tplh tphl outb_fall out_high out_low outb_high i33_high i33_low i12_low
          let value = {$cell}_{$fig}
          echo "{$tag}_{$cell}_{$fig} = $&value"
        end
      end
      destroy all
    end
  end
end
.endc
.end
