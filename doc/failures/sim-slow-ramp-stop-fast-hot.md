# sim bench stopped in its slow ramp at fast_hot

## Failure
In the whole run at commit 4c5e3a9 (extracted drawn core, KLU), the sim
bench at fast_hot stopped with "Timestep too small" at 12.9 us of its second
transient, the slow AVDD33 ramp, at one npn13G2 unit on the bandgap's nq side.
AVDD33 had just reached 1.2 V. The rows function and bod12_at_low_avdd33 had
no value at that corner, so reed_sentry.toml ended FAIL. tt and slow_cold ran.
The same deck stops at the same point when run alone, but not when its first
transient is left out, so the state that ngspice carries from the first run
matters.

## Cause
Not traced to a device. It is the same kind of stop as the trimcode bench's at
the bandgap's start-up (trimcode-powerup-stop), where the extracted dummy
npn13G2 units leave internal nodes that the solver reports as singular.

## Fix
The bench sets `.option rshunt=1e12`, as the trimcode bench does, which puts
1 TOhm from every node to ground (3.6 pA at most). The failing deck then runs
to its end, and sim at all three corners was rerun with it (`signoff sim`,
extracted drawn core) before it landed.
