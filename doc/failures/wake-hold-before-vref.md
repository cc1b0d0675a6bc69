# RSTn released on a low rail while VREF was still settling

## Failure
With the bandgap amplifier at a 40u/4u pair and a 2u/16u mirror, the wake
bench at fast_hot (schematic netlists, `signoff sim ... wake --corner fast_hot
--schematic`) released RSTn for about 1 us after PD fell with AVDD33 10 mV
under its falling threshold (1.37 V on RSTn). tt passed. The first release had
passed the same case.

## Cause
The divider tap sits only 2.3 mV under VREF in that case. VREF follows VBG
through the trim ladder, whose output resistance and the comparators' gates
give it a time constant near 0.5 us at fast_hot, and it starts only when VBG
has come up, about 1.2 us after PD falls. The hold ended at 2.99 us, when VREF
was still 0.4 to 1% low, so the comparator kept the "good" that it had held
since VREF started from zero, and the deglitch passed it 0.72 us later. The
comparator flipped at 4.2 us, once VREF had crossed the tap. The first
amplifier had passed with VREF a few tenths of a microsecond earlier, so the
margin had been thin before.

## Fix
startup_hold's timer capacitor is 18u x 18u instead of 16u x 16u. The hold
grows by about 40%, and more at the fast corners because the trip point is
reached later on the flatter part of the ramp. With the final amplifier
(60u/4u pair, 3u/24u mirror) the wake release is given in the bandgap spread
note. A 20u x 20u timer also passed and gave 15.7 us at slow_cold (wake bench,
schematic, with the 40u/4u pair), too close
to the 20 us of the specification.
