# Model threshold 5 mV low from the comparator fit

## Failure
The first model bench at tt put the model's falling threshold at 2.8904 V
against 2.8954 V for the transistors (`python3 -m reed_sentry.model --corner
tt`, drawn cells extracted): -5.0 mV, inside the 10 mV of model agreement but
far from the 2 mV we aim at.

## Cause
The comparator's offset was taken as the mean of its two trips less VREF, with
VREF read at the moment of the rising trip. The comparator kicks charge into
VREF when its output flips, and through the 500 kOhm of the fit deck (the
ladder's output resistance) VREF stood 0.77 mV high at that instant. The fit
gave -1.26 mV of offset at the tap, about 7 mV at the rail, where the macro
showed about -0.45 mV (its tap and VREF read at the trips of the same pass).
Running the fit's comparator at 2.90 V instead of 3.30 V changed nothing.

## Fix
VREF is read before the tap ramp starts, away from any flip. The offset is
now -0.50 mV and the model sits 0.8 mV below the transistors at tt. The
bandgap's own VBG moves by 0.11 mV between 3.3 and 2.9 V, so the fit keeps
the corner's supply there.

A second, smaller error came from the model itself. Its first comparator was a
first-order lag behind a tanh step 0.5 mV wide at the tap; with TM low the tap
select fed that step back and tripped it early, so the model's hysteresis read
56.7 mV against about 60.5 mV on transistors (thresh bench). The decision is
now an integrator of the overdrive with a 1 uV step, and the model gives
59.7 to 61.6 mV over the corners.
