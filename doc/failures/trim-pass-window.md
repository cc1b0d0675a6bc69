# A trimmed threshold above the trim bench's pass

## Failure
In the whole run on the extracted drawn cells (commit 3a44ff9, KLU), the trim
session of slow_cold sample 5 gave no value: the comparator never fell during
the 27 C pass from 2.93 to 2.845 V, so every trim row lacked that sample. Its
bandgap sits high, the search ends at TCODE 00000, and the trimmed threshold
is 2.927 V at 27 C and 2.941 V at 85 C, inside the 2.857 to 2.943 V limit
but above the 2.895 V +- 20 mV that the pass had been sized for.

## Cause
The pass started only 3 mV above that threshold and held there for 1 us. The
comparator had decided "low" during the search at 2.90 V and never decided
"good" at 2.93 V, so there was no fall to find.

## Fix
The pass now covers the whole specification window with the lag on either
side: it starts at 2.99 V, 47 mV above 2.943 V, holds there for 2 us, falls to
2.81 V and rises to 3.00 V, still at 5 mV/us. By hand (`python3 -m
reed_sentry.trim`, extracted drawn cells, KLU) slow_cold seed 5 now gives
TCODE 0, 2.918 / 2.927 / 2.941 V at 0 / 27 / 85 C and DVDD12 1.052 V falling
and 1.061 V rising, and tt seed 1 gives the figures of the whole run to the
last digit. `signoff sim` of the trim bench at slow_cold and fast_hot (24
sessions) then met every trim row, and the 23 sessions that also ran in the
whole run moved by at most 0.2 mV. The whole run was not repeated with this
change.
