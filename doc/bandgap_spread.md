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

The gain is 9.98 at tt and 9.99 at slow_cold with the first amplifier, and
10.05 at tt and 10.07 at slow_cold with the second. It is close to 1 + R1/Rptat = 8.9 plus the change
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
saw 2.8% over its 12 samples at tt.

## Second amplifier

The input pair is now 80u/5u (400 um2 a device, in weak inversion with a gm of
10 uS) and the mirror 4u/32u (128 um2, gm 3.0 uS, so its mismatch counts a third
at the input). The class-A sink is two mirror units, so the output rests at the
mirror's level and adds no systematic offset. The pair's gate capacitance
needed a larger Miller capacitor (doc/failures).

| Term | tt (24 copies) | slow_cold (24 copies) | as input offset, tt |
|---|---|---|---|
| all devices | 0.91% | 0.85% | 0.95 mV |
| input pair | 0.30% | 0.30% | 0.31 mV |
| NMOS mirror | 0.25% | 0.25% | 0.26 mV |
| npn13G2 units, 8 + 64 | 0.92% (unchanged) | 0.76% | |

The amplifier's two terms now add to 0.39% at tt and slow_cold, under the 0.45% aimed at, and
the npn13G2 array is the largest term left. Its area error is not removed by
the ratio trim at 0 and 85 C, but at 27 C it is trimmed like the rest. The
array stays at 8 + 64 units, because the trimmed thresholds of the sign-off
samples already lie inside the +-20 mV target (see the datasheet) and every
extra unit costs time in every macro transient.

## Centring over the corners

Without mismatch, at TRIM = 10000, the untrimmed threshold sat at 2.9053 V
(tt), 2.9183 V (slow_cold) and 2.8927 V (fast_hot) on the schematic, because
VBG itself moves 0.8% between slow_cold and fast_hot. divider_avdd now has five
fine units T in its upper section instead of six, which moves all three down by
0.19% (2.8999 V at tt) and leaves each within 0.5% of 2.90 V. The own row
untrimmed_nominal holds this figure within 1% at every corner in sign-off, and
untrimmed_centred prints it against 0.5%.
