# power_on_clamp let go too late at slow_bcs

## Failure
At the crossed corner slow_bcs (ss transistors, bcs passives and npn, 0 C)
the power_on_clamp design bench showed POR letting go at 1.56 V on a 1 ms
AVDD33 ramp and at 1.62 V on a 100 us ramp (`make -j8 crossed`, schematic).
The outputs must be right from AVDD33 = 1.5 V, and BOD12 stays asserted while
POR is high, so BOD12 would have been wrong between 1.5 V and the release.

## Cause
The release adds a PMOS diode's source-gate voltage and the sense NMOS's
threshold, and both are largest with slow transistors at 0 C. The sign-off
corner slow_cold pairs them with wcs resistors; with bcs resistors the same
transistors let go about 80 mV later still.

## Fix
The mirror PMOS (M2, M3, M5) went from 0.5u/2u to 0.5u/4u, closer to strong
inversion where its drift over temperature is smaller, and the sense NMOS
from 0.3u/10u to 1u/4u. The release is now 1.40 V (1 ms) and 1.44 V (100 us)
at slow_bcs, 1.35 / 1.40 V at slow_cold and 0.94 / 1.00 V at fast_wcs. The
spread between the slowest and fastest corner stays near 0.5 V over about
twenty sizings tried, so meeting 1.45 V at slow_bcs leaves the fast corners
a little under the 1.0 V aimed at. The whole-macro sim bench, with its slow
3.3 V/ms ramps through 1.2 to 2.1 V, gave no wrong output point at tt,
slow_cold and fast_hot after the change (`signoff sim`, schematic netlists).
