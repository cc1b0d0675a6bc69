# Untrimmed spread of the bandgap

The untrimmed AVDD33 threshold is VREF divided by a fixed tap ratio, and VREF is
a fixed ratio of VBG, so every percent of VBG spread is a percent of threshold
spread. The trim covers 5.2% each way, and a die whose VBG lies outside that
cannot be trimmed. We measure the spread term by term with `make spread
CORNER=...` (reed_sentry/bandgap_spread.py). Each term is a copy of the
bandgap in which only that term's devices keep their mismatch (the others get
the kit's mm_ok=0), and 24 to 30 copies in one deck give one draw each. The
bench also moves the threshold of the na input device by +-1 mV without
mismatch, which gives the gain from the amplifier's input offset to VBG.

## Gain from the amplifier's offset

The gain is 9.98 at tt and 9.99 at slow_cold with the first amplifier,
10.05 and 10.07 with the second, and 10.04 and 10.06 with the landed one. It
is close to 1 + R1/Rptat = 8.9 plus the change
of the npn8 side's VBE with its current, so a 1 mV offset moves the threshold
by about 1%.

## The terms, first amplifier

The first amplifier had a 20u/2u input pair (40 um2 a device) and a 2u/4u NMOS
mirror, whose gm was 0.57 of the pair's. Figures are sigma of VBG, which is
sigma of the untrimmed threshold, on the schematic.

| Term | tt (30 copies) | slow_cold (24 copies) | as input offset, tt |
|---|---|---|---|
| all devices | 2.47% | 2.35% | 2.59 mV |
| input pair | 0.65% | 0.69% | 0.68 mV |
| NMOS mirror | 1.28% | 1.35% | 1.35 mV |
| npn13G2 units, 8 + 64 | 0.92% | 0.76% | |
| rppd resistors | 0.14% | | |
| every other device (24 copies) | 0.006% | | |

The mirror dominated, because its threshold mismatch (8 um2 a device) reaches
the input scaled by gm_n/gm_p. The terms add to 1.7% in quadrature while all
of them together gave 2.4 to 2.5%, so they do not add quite independently (the
mirror term also moved the mean by 8 mV). The sign-off run of the first release
saw 2.8% over its 12 samples at tt, and the whole run at commit 27f36e3, with
the centred divider below, 2.83% at tt, 2.76% at slow_cold and 2.96% at
fast_hot (extracted drawn core).

## A second amplifier, tried and set back

The first attempt at the amplifier term sized the input pair 80u/5u (400 um2 a
device, weak inversion, gm 10 uS) and the mirror 4u/32u (128 um2, gm 3.0 uS, so
its mismatch counts a third at the input), with the class-A sink as two mirror
units. On the schematic the terms then read as follows.

| Term | tt (24 copies) | slow_cold (24 copies) | as input offset, tt |
|---|---|---|---|
| all devices | 0.91% | 0.85% | 0.95 mV |
| input pair | 0.30% | 0.30% | 0.31 mV |
| NMOS mirror | 0.25% | 0.25% | 0.26 mV |
| npn13G2 units, 8 + 64 | 0.92% (unchanged) | 0.76% | |

The amplifier's two terms added to 0.39%, under the 0.45% aimed at, and the
npn13G2 array became the largest term. In one whole `.ci/run` (clean clone of
commit 33e113d, drawn bandgap extracted) the untrimmed threshold of the 14 tt
and slow_cold samples that had finished lay between 2.810 and 2.958 V, and
their searches ended between codes 8 and 25. tt sample 1 was the worst die:
untrimmed 2.810 V, trimmed 2.8955 V at 27 C and 2.8797 V at 85 C, 20.3 mV low.

That design did not hold the rest of the specification, so it was set back
to the first amplifier until the landed one below. What failed, with the notes in doc/failures:

- The pair's gate capacitance cost phase margin (48 degrees at tt), which a
  14u x 14u Miller capacitor restored (bandgap-phase-margin-pair-capacitance).
- The loop bench's operating point was not found without help
  (bandgap-loop-operating-point).
- After PD fell with AVDD33 under its threshold, RSTn was released at tt and
  fast_hot (wake bench, 1.2 and 1.32 V on RSTn), because VBG now settled in
  8.5 and 12.8 us, past the end of the start-up hold.
- At slow_cold BOD12 pulsed for 9 us when AVDD33 stepped from 1.52 to 3.135 V
  (bandgap-supply-step). A short class-A sink (2u/8u) cut the VBG excursion
  from 21 to 9 mV and removed the pulse on the schematic, but was not run
  through the wake bench before it was set back.
- trimcode samples 7 and 10 at fast_hot stopped in ngspice during the
  bandgap's start-up, and sample 9 with the short sink.

That attempt showed what the next one had to keep: the mirror's gate
capacitance small enough for the loop to stay near 1 MHz, and the start-up
hold longer than VREF's settling at every corner.

## The landed amplifier

The amplifier now has a 60u/4u input pair (240 um2 a device, four 15 um
fingers each in one ABBAABBA row) and a 3u/24u mirror (72 um2, two 1.5 um
fingers each, ABBA). The tail stays at 1 uA, so the pair is in weak inversion
with gm near 9 uS, and the mirror's gm is about a quarter of that. The mirror
keeps W/L at 1/8, because a 2u/24u mirror put its gate at 0.94 V at fast_hot,
0.1 V under the pair's tail, and VBG fell by 2.7% at that corner. The class-A
sink Mout is 4u/8u. At twice the mirror's W/L (2u/8u) the first stage output
would rest exactly at the mirror's level, but that sink held VBG at the rail
for about 0.5 us after PD fell, and ngspice stopped there at fast_hot in the
trimcode and lowrail benches (doc/failures/trimcode-powerup-stop.md). With
4u/8u the output rests 0.1 V under the mirror's gate, which moves VBG by
-0.05% (slow_cold) to -0.14% (fast_hot) on the schematic block bench (bandgap_loop operating point). The Miller
capacitor stays 7u x 7u.
The terms below come from `make spread` on the schematic, with the mirror at
ng=2 as drawn and the sink still at 2u/8u (its mismatch is part of every other
device).

| Term | tt (24 copies) | slow_cold (24 copies) | as input offset, tt |
|---|---|---|---|
| all devices | 0.99% | 0.93% | 1.03 mV |
| input pair | 0.39% | 0.39% | 0.40 mV |
| NMOS mirror | 0.34% | 0.33% | 0.35 mV |
| npn13G2 units, 8 + 64 | 0.85% | 0.76% | |
| rppd resistors | 0.15% | 0.13% | |
| every other device | 0.002% | 0.002% | |

The gain from the input offset to VBG is 10.04 at tt and 10.06 at
slow_cold. The amplifier's two terms add to 0.51% at tt, near the 0.45% aimed
at, and the npn13G2 array is now the largest term. Its 16 + 128 version was
not built: it costs about 15% more for every time point of every macro
transient, and the whole run is already close to its 90 minutes.

The loop crosses unity at 1.0 to 1.2 MHz with 65 to 75 degrees of phase
margin on the extracted cell (`signoff sim` of the loop bench at each corner). The mirror's narrow fingers matter
to the model: with the schematic at one 3 um finger a device, the drawn
bandgap's VBG fell 15 mV more from 27 to 85 C than the schematic's, so the
schematic now carries ng=2 as drawn. On the extracted cell the bandgap_drift
row reads 0.50 to 7.71 mV over its 36 samples (limit 12 mV, `signoff sim
signoff/core.toml bandgap`).

The start-up hold had to grow with this amplifier, because VREF, which follows
VBG through the trim ladder, settles later than the hold ended at fast_hot
(doc/failures/wake-hold-before-vref.md). startup_hold's timer is now
18u x 18u. On the extracted core the wake bench (`signoff sim`) releases RSTn 6.31 us after PD
at fast_hot and 12.10 us at slow_cold (limit 20 us), and RSTn stays under
4 uV with AVDD33 10 mV under its threshold.

## In the whole run

The whole `.ci/run` at commit 4c5e3a9 (extracted drawn core, 12 mismatch
samples at each corner) gave the figures below from its trim sessions.

| Corner | Untrimmed mean | Untrimmed sigma | Untrimmed range | TCODE |
|---|---|---|---|---|
| tt | 2.9145 V | 26.9 mV (0.92%) | 2.8859 to 2.9679 V | 8 to 17 |
| slow_cold | 2.9268 V | 24.6 mV (0.84%) | 2.9026 to 2.9777 V | 7 to 15 |
| fast_hot | 2.9019 V | 32.1 mV (1.11%) | 2.8639 to 2.9608 V | 9 to 18 |

Every one of the 36 untrimmed thresholds lies within 3% of 2.90 V (the
untrimmed_fall stretch row), and every search ends at least seven codes from
either end. The trimmed threshold lies between 2.8876 and 2.9015 V at 27 C,
2.8793 and 2.8997 V at 0 C, and 2.8816 and 2.9046 V at 85 C. One sample
(slow_cold 10 at 0 C, -20.7 mV) misses the +-20 mV target. At 27 C the
trimmed thresholds lie up to 12.4 mV under 2.90 V and at most 1.5 mV over it,
so the search settles on the code just under the target and the quantisation
takes up to one step of the +-20 mV on the low side. The npn13G2 array's drift
from 27 C is the rest. A search that ends on the nearer of the two codes
would centre the quantisation and give about 5 mV more room on the low side,
and a 16 + 128 array would cut the drift by about 30%.

## The search ends on the nearer code

trim_sar keeps a bit whenever BOD33 reads low, so a plain search ends on the
largest code whose threshold lies at or below the forced 2.90 V, and the
trimmed threshold at 27 C sits up to one step (about 9.8 mV) under the target.
The search now compares a tap half a step high instead. trim_sar raises SEARCH
from the second TCLK edge until the last decision, a level_up takes it to
AVDD33, and a 5u/0.45u thick-oxide switch in divider_avdd shorts RS, one of
the five fine units T, which now sits just above TAPF. While it is shorted,
TAPF reads the forced rail 0.177% high at tt (5.2 mV at 2.90 V), 0.178% at
slow_cold and 0.170% at fast_hot (the tap33_search fit of the model bench on
the divider's schematic, in the whole run below; the divider_hyst design bench
reads 5.2 mV at tt on the schematic). The
string keeps its total, so no threshold moves outside the search: the thresh
bench reads the untrimmed threshold without mismatch within 0.01 mV of its
value at 4c5e3a9 at every corner.

The whole `.ci/run` at commit 63973b4 (extracted drawn core, 12 mismatch
samples at each corner) gave the figures below from its trim sessions. The
new devices change the order in which ngspice draws each device's mismatch,
so these are other dice than those of earlier runs.

| Corner | Untrimmed mean | Untrimmed sigma | Untrimmed range | TCODE |
|---|---|---|---|---|
| tt | 2.9057 V | 21.6 mV (0.74%) | 2.8630 to 2.9437 V | 12 to 20 |
| slow_cold | 2.9186 V | 19.5 mV (0.67%) | 2.8801 to 2.9529 V | 10 to 19 |
| fast_hot | 2.8919 V | 26.3 mV (0.91%) | 2.8402 to 2.9379 V | 12 to 21 |

| Temperature | Lowest trimmed threshold | Highest trimmed threshold |
|---|---|---|
| 27 C | 2.8925 V (-7.5 mV, tt sample 2) | 2.9075 V (+7.5 mV, slow_cold sample 11) |
| 0 C | 2.8912 V (-8.8 mV, fast_hot sample 12) | 2.9092 V (+9.2 mV, slow_cold sample 11) |
| 85 C | 2.8868 V (-13.2 mV, fast_hot sample 6) | 2.9141 V (+14.1 mV, slow_cold sample 5) |

The 27 C errors now straddle the target, and every trimmed threshold lies
within the +-20 mV target with at least 5.9 mV to spare. What is left is the
npn13G2 array's drift from 27 C, -13.6 to +9.5 mV at 85 C (sigma 5.5 mV) and
-6.1 to +4.1 mV at 0 C on these dice.
The untrimmed_fall and trim_code_margin stretch rows hold on all 36 samples
again.

## Centring over the corners

Without mismatch, at TRIM = 10000, the untrimmed threshold sat at 2.9053 V
(tt), 2.9183 V (slow_cold) and 2.8927 V (fast_hot) on the schematic, because
VBG itself moves 0.8% between slow_cold and fast_hot. divider_avdd now has five
fine units T in its upper section instead of six, which moves all three down by
0.19% (2.8999 V at tt) and leaves each within 0.5% of 2.90 V. These figures
come from the first amplifier. With the landed one the thresh bench reads
2.9131 V at slow_cold on the schematic, and the wake bench's own threshold
search 2.8875 V at fast_hot and 2.9131 V at slow_cold on the extracted core.
The own row
untrimmed_nominal holds this figure within 1% at every corner in sign-off, and
untrimmed_centred prints it against 0.5%.
