# power_on_clamp: the bandgap lost regulation before the clamp tripped

## Failure
On a 1 ms AVDD33 ramp down, the whole-macro bench stopped at about 1.2 V
(tt). The saved nodes showed the bandgap's amplifier tail in triode, with
12 mV across it, and VBG still at 1.048 V: the bandgap was about to lose its
operating point, while POR, which trips at 1.19 V on that ramp, was still low.

## Cause
The clamp's falling trip sat below the lowest AVDD33 at which the bandgap
regulates (an npn Vbe, plus the input pair's Vsg, plus the tail). Between the
two, the bias and the bandgap ran on a starved supply, and the collapse of the
bandgap was an uncontrolled event.

## Fix
The clamp's sense mirror went from 1:5 to 4:5, which raises its release and
trip by about 50 mV (tt 1.35 and 1.30 V on a 1 ms ramp), so POR asserts while
the bandgap still regulates. The release stays under 1.5 V on 1 ms ramps at
every corner; on a 100 us ramp at slow_cold it reaches 1.54 V.

We also tried letting POR power the bias and the bandgap down as PD does. The
shutdown at the clamp's trip then stopped the solver on the same 1 ms ramp, so
that change was taken back. With the wire loads on the regenerative loops the
collapse of the bandgap below the clamp's level runs through, and POR holds
every output while it happens.
