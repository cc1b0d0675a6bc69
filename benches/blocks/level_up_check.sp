level_up: delay, levels and static current over DVDD12 and AVDD33
.include header.spi
.include cells.spice
.include sg13g2_stdcell.spice

.param a33={vdd} d12={dvdd}

Va33 a33_src 0 {a33}
Ra33 a33_src avdd 10
Vd12 d12_src 0 {d12}
Rd12 d12_src dvdd 10

* IN comes from a kit buffer on DVDD12, like the PD, TM and code inputs
Vstim stim 0 pulse(0 {d12} 1u 2n 2n 2u 5u)
Xdrive in stim dvdd 0 sg13g2_buf_1

Xshift avdd dvdd 0 in out outb level_up

* each output drives a few sg13_hv switch gates and its route
Cout out 0 20f
Coutb outb 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4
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
      end
      tran 1n 6u
      let half12 = mean(v(dvdd)) / 2
      let half33 = mean(v(avdd)) / 2
      meas tran tplh trig v(in) val=$&half12 rise=1 targ v(out) val=$&half33 rise=1
      meas tran tphl trig v(in) val=$&half12 fall=1 targ v(out) val=$&half33 fall=1
      meas tran outb_fall trig v(in) val=$&half12 rise=1 targ v(outb) val=$&half33 fall=1
      meas tran out_high min v(out) from=2.5u to=2.95u
      meas tran out_low max v(out) from=5u to=5.9u
      meas tran outb_high min v(outb) from=5u to=5.9u
      meas tran i33_high avg i(Va33) from=2.5u to=2.95u
      meas tran i33_low avg i(Va33) from=5u to=5.9u
      meas tran i12_low avg i(Vd12) from=5u to=5.9u
      let dvdd12 = 2 * half12
      let avdd33 = 2 * half33
      echo "RESULT dvdd12 $&dvdd12 avdd33 $&avdd33 tplh $&tplh tphl $&tphl out_high $&out_high out_low $&out_low outb_high $&outb_high i33_high $&i33_high i33_low $&i33_low i12_low $&i12_low"
      destroy all
    end
  end
end
.endc
.end
