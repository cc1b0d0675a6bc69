# The Verilog-A model

model/reed_sentry.va describes the macro at its pins with the equations of the
design. `make model` compiles it with OpenVAF into build/model/reed_sentry.osdi,
which ngspice loads with `pre_osdi`. The trim search is logic and is not in
the model: TRIM sets the code at all times, TCLK is ignored and TCODE reads
00000.

## Equations

| Block | Model |
|---|---|
| bandgap | VBG = vbg27 + vbg_tc1 dT + vbg_tc2 dT^2, with dT = T - 27 C |
| trim ladder | VREF = VBG (ladder_mid + ladder_slope (code - 15.5)) |
| dividers | tap = rail x tap33_fall or tap33_rise (tap12_... for DVDD12) |
| comparators | an integrator of the overdrive (tap - VREF - cmp_offset) x cmp_gain between stops at -1 and +1; its sign is the decision |
| tap select | the decision picks the falling tap while the rail is good and the rising tap while it is low; TM holds the falling tap |
| deglitch | a second integrator that runs up in deglitch_rise and down in deglitch_fall, with a Schmitt trigger at 0.7 and 0.3 |
| start-up | a timer that runs for hold_time once AVDD33 passes clamp_release with PD low, and empties at once otherwise |
| outputs | RSTn = DVDD12 while both rails are good, the timer has run and PD is low; BOD33 and BOD12 are high otherwise, through out_resistance |
| supplies | iq33 and iq12, active or power-down |
| DVDD12 absent | read as PD high |

Every state is a node of its own with a capacitor-like `ddt` term, so the
hysteresis and the timers are continuous. cross, timer, transition, idtmod and
absdelay are not used, because OpenVAF compiles them and they give wrong
results. Decisions use a tanh step of 1 uV (comparators) or 0.01 (states).

An integrating comparator answers a ramp of slope s at its input after
sqrt(2 / (cmp_gain s)), so its lag grows with the square root of the slope,
as a high-gain open-loop comparator's does.

## Parameters

The model bench (`python3 -m reed_sentry.model`, bench model in
signoff/reed_sentry.toml) fits every parameter at the corner it runs at, from
block simulations on the corner's netlists:

| Parameters | Block simulation |
|---|---|
| vbg27, vbg_tc1, vbg_tc2 | bias, bandgap and ladder load, VBG at 0, 27 and 85 C |
| ladder_mid, ladder_slope | trim_ladder from an ideal VBG, VREF/VBG at all 32 codes, a straight line through them (residual printed) |
| tap33_fall, tap33_rise, tap12_fall, tap12_rise | both dividers at their thresholds (2.90 and 2.96 V, 1.05 and 1.06 V) |
| tap33_search | the AVDD33 divider at 2.90 V with SRCH33 high, for the search only |
| cmp_offset, cmp_gain | one comparator with its own bias cell at 2.90 V, the tap falling and rising through VREF at the slope of a 5 mV/us AVDD33 ramp |
| deglitch_rise, deglitch_fall, hold_time | deglitch and start-up hold with the bias cell, input steps and PD falling |
| iq33_active, iq12_active, iq33_down, iq12_down | the whole macro, the run that the model is compared with |

The model then runs the production search at 27 C on itself, with AVDD33 held
higher than 2.90 V by the ratio tap33_search/tap33_fall, because the divider
compares its search tap (one trim unit shorted) while trim_sar searches. That
ratio comes from the divider fit too but is not a parameter of the model card.
The model and the whole transistor macro go through the same pass at the
corner temperature with that code: AVDD33 from 2.99 V down to 2.81 V and back to 3.00 V at
5 mV/us with TM high, the threshold being the mean of the two BOD33 edges. The
difference is model.vth33_error_mv (row model_agreement, 10 mV, aim 2 mV).
The model's own threshold and hysteresis have rows of their own.

## Limits

The comparator gain is fitted on the slow threshold pass. At 100 mV/us the
model answers on BOD33 2.3 us after the rail crosses its threshold
(doc/ramps/ramp_rates.csv, parameters from tt), where the detect bench on
transistors (whole run of commit 2746fe5, drawn core extracted) gives 3.2 us
to RSTn at tt. The model has no noise, no supply
rejection and no DVDD12-side logic delays.
