# reed-sentry

reed-sentry is a trimmed supply-supervisor hard macro in IHP SG13G2 for an
optical-link transceiver. It watches the 3.3 V I/O rail (AVDD33) and the 1.2 V
core rail (DVDD12), and holds RSTn asserted while either rail is low, while PD
is high, or while the macro has not finished waking up. Its main figure is a
2.90 V falling AVDD33 threshold, held to +-43 mV over 0 to 85 C after one trim
at 27 C.

Each comparator's own output picks the tap of its rail divider that it
compares, so the hysteresis is set by a ratio of rhigh resistors and not by
device skew. The trim is a resistor ratio after the bandgap, so its step does
not move with temperature or process.

## Block diagram

```
 AVDD33 ─► divider_avdd ─ TAPF/TAPR ─► comparator ─► deglitch ─┐     level_down (DVDD12)
                ▲ tap select ◄──────────────┘                  ├─ good, ready ─► reset_driver ─► RSTn
 DVDD12 ─► divider_dvdd ─ TAPF/TAPR ─► comparator ─► deglitch ─┘              flag_driver ─► BOD33, BOD12
                ▲ tap select ◄──────────────┘    ▲ VREF
 bias ─► bandgap (npn13G2 8:64) ─ VBG ─► trim_ladder ◄─ code[4:0] ◄─ level_up ◄─ TM, code
 PD ─► level_up_pd ─ pd33 (asserted without DVDD12) ─► every AVDD33-side block, level_up resets
 power_on_clamp ─ POR ─► bias and bandgap held off, startup_hold ─ HOLD ─► taps and deglitch
 trim_sar (d_cosim, DVDD12 domain): TM ? search : TRIM ─► code[4:0], result ─► TCODE[4:0]
```

Everything left of level_down runs on AVDD33 with sg13_hv devices. The leaf
cells are xschem schematics in `xschem/`, the top level `spice/reed_sentry.spice`
only wires them with a few kit logic cells, and `rtl/trim_sar.sv` is the trim
search, run in ngspice through d_cosim and Verilator. Without DVDD12 the PD
shifter rests in power-down and resets the other shifters, so the AVDD33 side
draws leakage only. The output drivers are skewed toward their asserted level,
so RSTn, BOD33 and BOD12 read asserted from DVDD12 = 0 V up.

The drawn core is the bandgap with its npn13G2 array, the trim ladder and the
comparator, each one Magic Tcl script in `layout/`. The npn units form a
common-centroid array with a ring of dummies, the ladder's tap units stand in
one row with a dummy at each end, and the input pairs of the bandgap amplifier
and the comparator are common-centroid. signoff/core.toml checks their DRC and
LVS and holds one row on each cell alone, on its extracted netlist. The macro
benches of signoff/reed_sentry.toml and `make trim` simulate the same three
cells from their extracted netlists (capacitance from Magic, no estimated wire
loads), and every other cell from its schematic.

| Cell | Size (um) | Area (um2) | Plot |
|---|---|---|---|
| bandgap | 100.4 x 85.6 | 8588 | doc/plots/bandgap_layout.png |
| trim_ladder | 183.6 x 74.6 | 13694 | doc/plots/trim_ladder_layout.png |
| comparator | 83.3 x 17.6 | 1466 | doc/plots/comparator_layout.png |

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| AVDD33 | supply | in | 3.3 V rail, watched and used, 0 to 3.63 V |
| DVDD12 | supply | in | 1.2 V rail, watched, 1.08 to 1.32 V in use |
| VSS | ground | in | common ground |
| PD | 1.2 V | in | high: everything off but leakage, dividers open, RSTn asserted |
| TRIM[4:0] | 1.2 V | in | fused trim code, used while TM is low |
| TM | 1.2 V | in | trim mode: falling taps held, the search drives the trim |
| TCLK | 1.2 V | in | search clock, 100 kHz or slower |
| TCODE[4:0] | 1.2 V | out | search result, valid eight TCLK edges after TM rises |
| RSTn | 1.2 V | out | low while either rail is low, PD is high or the macro is not ready |
| BOD33, BOD12 | 1.2 V | out | high while that rail is low or the macro is not ready |

## Results

The figures below come from the whole `.ci/run` on a clean clone of commit
3a44ff9 (the `signoff run` of signoff/reed_sentry.toml and signoff/core.toml
in it), on 12 mismatch samples a corner where a row has samples. The three
drawn cells (bandgap, trim_ladder, comparator) are simulated from their
extracted netlists and every other cell from its schematic, with the KLU
solver. No figure comes from a model. `signoff run` writes the full table to
build/signoff/NAME/spec/table.md.

| Figure | Limit | Worst over corners and samples | Where | Bench |
|---|---|---|---|---|
| Wrong output states, whole macro, every point from DVDD12 = 0 V | 0 | 0 at every corner | | sim |
| BOD12 errors with AVDD33 from 1.5 to 2.0 V | 0 | 0 at every corner | | sim |
| AVDD33 falling threshold after trim, 27 C | 2.857 to 2.943 V | 2.889 to 2.911 V over 35 samples, see below | tt samples 7 and 5 | trim |
| the same at 0 C | 2.857 to 2.943 V | 2.887 to 2.903 V over 35 | slow_cold sample 4, tt sample 5 | trim |
| the same at 85 C | 2.857 to 2.943 V | 2.881 to 2.922 V over 35 | fast_hot sample 8, tt sample 5 | trim |
| DVDD12 falling threshold after trim | 1.020 to 1.080 V | 1.031 to 1.049 V over 35 | fast_hot sample 3, tt sample 5 | trim |
| DVDD12 rising threshold after trim | at most 1.080 V | 1.040 to 1.059 V over 35 | tt sample 5 | trim |
| AVDD33 threshold before trim (stretch) | 2.813 to 2.987 V | 2.799 to 3.074 V, 10 of 35 outside, missed | fast_hot sample 7, tt sample 5 | trim |
| AVDD33 hysteresis | 40 to 80 mV | 60.15 to 60.83 mV | slow_cold | thresh |
| Largest trim step at 2.90 V | at most 10 mV | 9.88 mV | fast_hot sample 10 | trimcode |
| Trim range down / up | at least 5 % | 5.17 / 5.17 % | slow_cold samples 10 and 4 | trimcode |
| Highest RSTn below the falling threshold, 100 us ramp | at most 0.1 V | 1.8 uV | fast_hot | ramp |
| Highest RSTn while a rail is low, DVDD12 ramps of 1 us to 1 ms | at most 0.1 V | 0.092 V | slow_cold, 1 us ramp | lowrail |
| Output points wrong relative to DVDD12 on those ramps | 0 | 0 | | lowrail |
| Wake-up, PD falling to RSTn released | at most 20 us | 8.9 us | slow_cold | wake |
| Highest RSTn after a wake with AVDD33 low | at most 0.1 V | 2.6 uV | fast_hot | wake |
| Bias / bandgap settled after PD falls | at most 20 us | 7.4 / 7.5 us | slow_cold | wake |
| Detection delay, AVDD33 / DVDD12 at 100 mV/us | at most 5 us | 4.0 / 2.7 us | slow_cold | detect |
| Bandgap loop phase margin | at least 45 deg | 96 deg | fast_hot | loop |
| Quiescent current, both rails | at most 20 uA | 10.2 uA | tt | iq |
| Power-down current | at most 100 nA | 2.3 nA | tt | iq |
| AVDD33 current with DVDD12 at 0 V | at most 100 nA | 0.13 nA (tt), 1.5 nA (fast_hot) | | iq |
| Power-down current at fast_hot (stretch) | at most 30 nA | 119 nA, missed | fast_hot | iq |
| Cold start with the bandgap offset forced +-10 mV: VBG settled | at most 20 us | 6.8 us | slow_cold | offset_start |
| the same: VBG at the end, lower of the two | at least 0.8 V | 0.940 V | fast_hot | offset_start |

That run ended SIGNOFF FAIL on one trim session. slow_cold sample 5 has a
high bandgap, so the search ends at TCODE 00000 and its trimmed threshold
lies at 2.92 to 2.94 V, inside the limit but above the start of the bench's
pass (2.93 V), and the session gave no value for any trim row. The pass now
starts at 2.99 V (doc/failures/trim-pass-window.md). Run by hand after that
change on the same netlists, that sample gives 2.918, 2.927 and 2.941 V at 0,
27 and 85 C (2 mV inside the limit at 85 C), DVDD12 1.052 V falling and
1.061 V rising, and 3.082 V before trim. After the change `signoff sim` of
the trim bench at slow_cold and fast_hot (24 sessions, same netlists) met
every trim row; the 23 sessions that also ran in the whole run moved by at
most 0.2 mV. The whole run was not repeated with the new pass.

The drawn core, alone and extracted (signoff/core.toml, same run, SIGNOFF
PASS, with the planted layout fault caught):

| Row | Limit | Worst over corners and 12 samples (extracted) |
|---|---|---|
| Largest step of the drawn trim ladder | at most 10 mV | 9.91 mV (fast_hot sample 3) |
| VBG change of the drawn bandgap from 0 to 85 C | at most 12 mV | 6.3 mV (fast_hot sample 12) |
| Input offset of the drawn comparator | -5 to 5 mV | -2.2 mV (fast_hot sample 9) |

The 35 trimmed sessions of the run hold with 21 mV or more to spare, but
slow_cold sample 5 comes within 2 mV at 85 C, and the untrimmed spread is
wide: 10 of 35 samples lie outside +-3% and two (slow_cold sample 5
and tt sample 5) above 3.07 V, where TCODE 00000 is the lowest the trim can
go. A forced amplifier offset reaches VBG with a gain near 11 (offset_start:
+-10 mV moves VBG by about 0.1 V), so the bandgap amplifier's mismatch is the
likely cause, and cutting it is the first thing the next round of design work
takes on. No attempt on it was made yet.

The whole `.ci/run` took 70 minutes on this 8-core machine and 8.1
CPU-hours (user time of every process, as /usr/bin/time counts it). The budget is 3 CPU-hours, so it is
not met (doc/cpu_budget.md). The longest single run was 10.2 minutes (a trim
session at fast_hot), under the 15-minute limit and a third of its 45
minutes. `doc/plots/sim_tt.png` shows the sim bench at tt, drawn from its
waveforms by `python3 -m reed_sentry.plots sim`.

## Commands

Sign-off needs the `signoff` command on PATH, with ngspice, xschem, Verilator,
Magic, Netgen, KLayout (its Python module under `PYTHON_EXE`) and the IHP
SG13G2 kit under `PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF
PASS is signed off; SIGNOFF OPEN means that the items in `signoff/pending` are
still open.

On a fresh machine these two commands do all the set-up:

```
make sim CORNER=tt    # the whole macro on transistors: ramps, brown-out dip, DVDD12 droop, PD cycle
make test             # pytest, then signoff run on every configuration in signoff/
```

| Command | What it does |
|---|---|
| `make sim CORNER=tt` | sim bench at one corner, and a plot in build/plots/ |
| `make trim CORNER=tt SEED=7` | the production trim of one mismatch sample (extracted drawn cells, the rest from schematics): prints TCODE and the trimmed threshold at 0, 27 and 85 C |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make test` | the Python tests, then `make signoff` |
| `make layout`, `make lvs`, `make pex` | the drawn core: GDS from the Magic scripts, DRC and LVS, extracted netlists (all under build/) |
| `make layout-plots` | the layout PNGs in doc/plots/, written by layout/snapshot.py |
| `make block DECK=benches/blocks/X.sp CORNER=tt` | one design bench of a leaf cell |
| `make -j8 crossed` | every design bench at the crossed corners, logs in build/crossed/ |
| `make setup` | the pinned Python packages (requirements.txt) in .venv; every target above runs it |

Corners are tt (27 C, 3.3 V, DVDD12 1.2 V), slow_cold (ss, 0 C, 3.135 V,
1.08 V, resistors, capacitors and npn at wcs) and fast_hot (ff, 85 C, 3.63 V,
1.32 V, bcs). The crossed corners of the design benches are fast_hot_low (ff,
85 C, 3.135 V, 1.08 V, bcs), slow_bcs (ss, 0 C, 3.135 V, 1.08 V, bcs) and
fast_wcs (ff, 85 C, 3.63 V, 1.32 V, wcs). `make ramps` and `make datasheet` are
not built yet and stop with a message.

The Python packages are numpy, scipy, matplotlib and pytest, pinned in
requirements.txt and installed by `make setup` into the project's own .venv.

## Further reading

- `doc/design_review.rst`: the faults found in the plan, and the runs that cover them
- `doc/failures/`: design failures met on the way, with cause and fix
- `signoff/pending`: what is not met or not built yet
