# Where the sign-off time goes

The whole `.ci/run` must finish in 90 minutes on this 8-core machine, with no
single run over 15 minutes and each bench's longest run within a third of its
`minutes`. The trim sessions set the run: 36 of them, one ngspice session a
mismatch sample, take two thirds of the CPU time.

## Whole runs

| Commit | Wall | CPU (user + system) | Verdict | Notes |
|---|---|---|---|---|
| 2746fe5 | 65 min | 7.7 h | PASS, PASS | first release, idle machine |
| a95c3c5 | 75 min | 8.8 h | PASS, PASS | machine with other load |
| 33e113d | 91 min | 10.2 h | core PASS, reed_sentry FAIL | larger bandgap amplifier and the switched logic rail; design runs of our own shared the machine for about half of it |
| 27f36e3 | stopped by hand after 76 min | not taken | core PASS, reed_sentry not finished | first amplifier again; five benches had already stopped at slow_cold (initial operating point) |
| f3a7d16 | 86 min (5169 s) | not taken | CI passed | the run after that session, on the CI machine; only its wall time was kept |
| 4c5e3a9 | 84.5 min (5068 s) | 10.1 h (user 36,214 s, system 135 s) | core PASS, reed_sentry FAIL | 60u/4u bandgap pair; sim at fast_hot stopped at 12.9 us at an npn13G2 during the slow AVDD33 ramp; idle machine |
| b71c9b5 | 82 min (4914 s) | not taken | CI passed | the run after that session, on the CI machine; only its wall time was kept |
| 63973b4 | 86 min (5175 s) | 9.6 h (user 34,470 s, system 119 s) | core PASS, reed_sentry PASS | search on the nearer code; a helper's bandgap runs (one core) and, for about 25 minutes, three runs of our own shared the machine |
| 0c7ffff | 80 min (4781 s) | 9.6 h (user 34,556 s, system 122 s) | core PASS, reed_sentry PASS | docs only after 63973b4, clone with nothing beside it, idle machine; every figure equal to the run at 63973b4; longest trim session 704 s |
| ca5e8cb | 92 min (5537 s) | 10.9 h (user 39,253 s, system 137 s) | core PASS, reed_sentry PASS | docs only after 0c7ffff, clone with ../shared beside it, no other job of ours on the machine; every figure equal to the run at 63973b4; longest trim session 824 s, longest other run 728 s (sim, slow_cold); over the 90-minute target, see below |

Wall and CPU time come from /usr/bin/time around the whole `.ci/run` on a
clean clone with ../shared beside it and an empty HOME.

The run at ca5e8cb took 92 minutes, over the 90-minute target, with the same
netlists, benches and figures as the 80-minute run at 0c7ffff. Its CPU time was
14% higher (39,390 s against 34,678 s), and against the by-bench table below
lowrail, wake, trimcode and detect each took 22 to 34% longer while trim took
2% longer. No other job of ours ran during it (load average 8.1 when read at
51 minutes), so the same work cost more CPU on the machine that time; the cause
was not traced. Two hours stop CI, so it passed, but the margin to 90 minutes
is gone on such a machine, and the savings named below (the thresh faults on a
shorter bench) are the next step.

## Run time by bench

Each run is one single-threaded ngspice (or one tool) on its own core, so its
wall time from its command file to its log is close to its CPU time. The sums
below come from the run folders of the whole run at 63973b4, where every bench
and fault ran, eight at once. A fault's count holds its build and patch
commands as well as its simulations.

| Bench or fault | Commands | Sum (s) | Longest (s) |
|---|---|---|---|
| trim | 36 | 25,500 | 842 (tt sample 5) |
| sim | 3 | 2,283 | 773 (slow_cold) |
| trimcode | 36 | 1,202 | 39 |
| wake | 3 | 1,132 | 380 |
| lowrail | 3 | 1,045 | 361 |
| fault hysteresis_count (thresh) | 12 | 850 | 334 |
| fault rptat_length (thresh) | 12 | 840 | 330 |
| fault hysteresis_count_model (model) | 12 | 745 | 293 |
| thresh | 3 | 613 | 216 |
| detect | 3 | 515 | 191 |
| model | 3 | 487 | 171 |
| fault ladder_unit_size (core.toml) | 41 | 397 | 50 |
| iq | 3 | 394 | 139 |
| offset_start | 3 | 356 | 124 |
| ramp | 3 | 307 | 106 |
| sar_flow | 1 | 113 | 113 |
| loop | 3 | 39 | 26 |
| fault search_sync (sar_bench) | 3 | 33 | 17 |
| sar_bench | 1 | 18 | 18 |
| core.toml: bandgap, ladder, comparator, DRC | 111 | 2,188 | 54 |

The sum of every run is 39,070 s against 34,590 s of CPU from /usr/bin/time
for the whole `.ci/run`; the difference is the wait of runs that shared a core
with the other work on the machine. The trim sessions are 65% of it, and the
longest session, 14.0 minutes, is within a third of trim's 45 minutes but
close to it, on a loaded machine (12.3 minutes on an idle one at 4c5e3a9).
Within a session the fourth power-up (the DVDD12 and untrimmed passes at the
corner's own temperature, about 150 s a sample) costs most. The two thresh
faults together cost 28 CPU-minutes, and aiming them at a shorter bench is
the cheapest saving left.

## Cost of one time point

A whole-macro transient costs about 3.9 ms of CPU for each Newton iteration
on an idle core and needs 3.7 iterations for each accepted time point, so
about 14 ms a point, and 20 to 30 ms with eight runs sharing the machine. The
device evaluation is 78% of it and the matrix solve under 5%. The macro holds
372 PSP transistors (7.5 us each an evaluation), 72 npn13G2 (7 us) and 194
r3_cmc resistors (2 us), so the transistors alone take about 2.8 ms of each
iteration. The extracted bandgap adds 38 dummy npn13G2 and 1,358 capacitors
across the three drawn cells.

These figures come from a 60 us cut of the iq deck and from single-device
decks with 200 copies of each device, run by hand with `rusage all`.

## Cost of one trim session

A trim session takes 12,000 to 20,000 time points. The step limit is not what
sets that count. Most points sit in a few kinds of event:

| Event | Points, each | Count a session |
|---|---|---|
| power-up from 0 V (clamp, bias, bandgap, hold, deglitch, outputs) | about 1,400 | 3 or 4 |
| a comparator flip and the logic edges after it (picosecond steps) | 200 to 700 | about 20 |
| a change of the trim code (five bits one after another) | about 600 | 1 to 6 |
| flat stretches at the step limit | 5 a microsecond | about 400 us |

## What was tried

| Change | Result | Kept |
|---|---|---|
| step limit 50 ns to 200 ns | trim at fast_hot seed 2 368 s to 348 s, slow_cold seed 1 516 s to 492 s, every figure within 0.01 mV; but with the drawn cells extracted, 2 of 12 fast_hot trimcode samples stopped at the start-up with 0.2 us steps | no |
| start each run from the operating point with the rails up, not from 0 V | a third fewer points, but ngspice found no operating point in 2 of 3 trim sessions (fast_hot at 27 C, tt) and in 4 of 12 trimcode samples at tt, even with gmin and source stepping and a transient operating point | no |
| reltol 1e-3 | stops at the bandgap's npn13G2 during the power-up | no |
| KLU solver | 7% less analysis time on the schematic netlists; with the drawn cells extracted, 7 times less (below) | yes |
| trtol 20, itl4 30 | no change in points or iterations | no |

## Extraction and the solver

With the drawn cells extracted, the macro grew by 38 dummy npn13G2 tied to
VSS, 1,358 capacitors and several hundred internal nets, and the first whole
run on it took far longer than on the schematic: trim sessions 15 to 19
minutes where they had taken 8 to 12, and the sim bench at slow_cold 33
minutes for its first transient alone. The same first 120 us of that
transient, by hand on an idle machine, took 128 s on the schematic netlists
and 500 s on the extracted ones with the same number of Newton iterations.
The time went into the sparse solver (Sparse 1.3), not into the devices.
With KLU the extracted run took 70 s. The kit's .spiceinit warns that KLU
does not work for every simulation, so the figures were compared. A trim
session on the extracted cells (tt, seed 1) gave TCODE 19 and the same
thresholds with both solvers to 0.01 mV (27 C 2.89573 V, DVDD12 falling
1.04133 V with KLU and 1.04134 V with Sparse 1.3), in 9 minutes instead of
15 on the loaded machine, and thresh on the extracted cells gave hysteresis
within 0.5 mV of the schematic runs. The macro benches and `make trim` use KLU; the drawn core's own benches
in signoff/core.toml keep the default solver. The loop bench asks for Sparse 1.3 again, because KLU found
no operating point for it once the bandgap had its larger input pair; it is
small, so the cost is seconds.

The time of a session is set by its events, and each event is the circuit
doing its job. What is left is to simulate fewer of them: fewer power-ups a
session, fewer code changes, or a model where the specification allows one.

## Where a session's time goes, and the floor

A trim session at tt (seed 1, drawn cells extracted, KLU) was run by hand on a
machine with one other ngspice job, with `rusage` after each transient:

| Run | Analysis time | Time points | Newton iterations |
|---|---|---|---|
| search at 27 C: power-up, eight TCLK edges, the 27 C pass | 144 s | 9,111 | 27,391 |
| 0 C: power-up and one pass | 64 s | 4,694 | 13,888 |
| 85 C: power-up and one pass | 68 s | 4,552 | 13,233 |

The run at the corner's own temperature, which adds the DVDD12 passes and the
untrimmed pass, took about 150 s in the whole run (195 s with eight runs at
once). A session is therefore about 7.5 CPU-minutes on an idle core, and the
36 sessions about 4.5 CPU-hours before any other bench.

A sampling profile of the same deck (`perf record`, 100 s) put 43% of the time
in the PSP model's evaluation (psp103.osdi), 16% in the maths library (most of
it the PSP model's pow, exp and log), 33% in ngspice itself (the VBIC npn13G2,
the matrix, the capacitors and the time-step control) and 4% in the r3_cmc
resistors. The cost of a point is the transistors, and the number of points
is the events.

A 200 ns step limit with breakpoints every 25 ns during each power-up was
tried on the same session: its search run had reached only 65 us of 178 us
after 350 s, against 144 s for the whole run at 50 ns, because Newton failed
more often on the longer steps and each failure cut the step by eight. It was
stopped and not kept.

Even with the DVDD12 and untrimmed passes free and each single-temperature run
halved, the search run alone (about 144 s a session) and one other run would
take about 2.1 CPU-hours for the 36 sessions, and the other benches took 2.6
CPU-hours in the whole run. So the 3 CPU-hour budget cannot be met while the
specification asks for the trimmed threshold of 12 mismatch samples at each
corner from a transistor search on the whole macro with the extracted core.
Cutting the cost further needs a cheaper device evaluation or fewer
transistors in the session, neither of which the benches can change.
