# trim_sar: a power-up register value reached the trim ladder

## Failure
In the thresh bench, raising TM with TCLK stopped moved the AVDD33 threshold
by about 5%: the comparators no longer tripped inside the sweep.

## Cause
The code mux chose the search register whenever TM was high and PD low. The
search register is reset asynchronously when TM falls, but at power-up TM is
already low, so no edge ever reset it. In Verilator it came up as 00000, and
in silicon it would hold whatever the flops woke with.

## Fix
The search drives the trim only once it has loaded 10000, one TCLK edge after
the synchroniser has seen TM. Until then TRIM drives the ladder. With TM high
and TCLK stopped, the fused code therefore stays in place while the falling
taps are held, which the trim bench uses to read the trimmed threshold.
