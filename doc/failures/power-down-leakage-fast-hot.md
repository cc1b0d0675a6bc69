# Power-down current at fast_hot

In power-down the whole macro drew 3.5 nA at tt but 658 nA at fast_hot (ff,
85 C, AVDD33 3.63 V, DVDD12 1.32 V), against the stretch goal of 30 nA. The
design bench benches/blocks/pd_leakage.sp puts a 0 V source in every cell's
supply pin and gives the breakdown below (make block, schematic netlists, PD
high, TRIM = 10000).

| Supply | Cell | fast_hot before | fast_hot after | tt after |
|---|---|---|---|---|
| DVDD12 | trim_sar wrapper (19 kit buffers) | 617.9 nA | 617.8 nA | 2.54 nA |
| DVDD12 | bench output loads (8 kit inverters) | 17.9 nA | 17.9 nA | 0.31 nA |
| DVDD12 | PD inverter at the top level | 4.7 nA | 4.7 nA | 0.05 nA |
| DVDD12 | level_up_pd and six level_up | 7.8 nA | 0.07 nA | 0 |
| DVDD12 | flag_driver, two | 4.9 nA | 1.4 nA | 0.19 nA |
| DVDD12 | reset_driver, level_down, divider_dvdd | 2.5 nA | 2.5 nA | 0.22 nA |
| AVDD33 | every AVDD33 cell | 2.4 nA | 2.4 nA | 0.06 nA |

Most of it was not the macro's circuits. The d_cosim bridge drove a high code
bit at a fixed 1.08 V, so with DVDD12 at 1.32 V the input stage of the code4
driver sat half on and drew 0.51 uA. The bridge's high level is now the
corner's DVDD12 (spice/trim_sar.spice). The bench's own output loads hung on
DVDD12 and counted as the macro's current; they now run from a copy of
DVDD12 (benches/macro_fixture.spi).

The attempts on the cells themselves:

1. The input inverters of level_up and level_up_pd went to thick oxide
   (0.6u/0.45u PMOS, 0.3u/0.45u NMOS). fast_hot 658.0 to 650.2 nA, tt 3.50 to
   3.38 nA. The shifters' falling delay grew from 1.3 to 2.4 ns at tt, which
   nothing downstream notices.
2. flag_driver's series NMOS went to thick oxide 0.3u/0.45u. A long thin-oxide
   NMOS leaked more than a short one (13 nA/um at 0.5 um against 1.9 nA/um at
   0.13 um). fast_hot 650.2 to 646.7 nA.
3. The divider_avdd disconnect PMOS went from 20u to 5u wide. It cut that
   cell from 0.40 to 0.10 nA, but the divider's design bench then stopped in
   ngspice at tt on a comparator flip, so it was taken back.

What is left at fast_hot is the trim controller's 18 other kit buffers, about
5.8 nA each (105 nA), and the kit inverter of PD. 30 nA at fast_hot therefore
needs the DVDD12 logic switched off in power-down, or thick-oxide receivers
and drivers around it; with thin-oxide logic that stays powered, the goal is
out of reach.

The synthesised gate netlist of trim_sar (60 kit cells, 11 of them flops, from
flow/synth_cells.tcl) now runs in the iq bench on the kit's transistors, in a
deck of its own (benches/iq_sar_cells.sp), and its power-down current is added
to the macro's. Held in power-down it draws 8.7 nA at tt and 426 nA at fast_hot
(`signoff sim` of the iq bench at each corner), and 0.7 nA at slow_cold in a
hand run of the same deck. The iq figure at fast_hot moves from 119 to 545 nA
against the 30 nA stretch goal, and at tt from 2.3 to 10.9 nA, well inside its
100 nA. The same conclusion holds:
the thin-oxide logic of the DVDD12 domain sets the fast_hot figure, and only
switching that domain off in power-down would reach 30 nA.

## Switched rail

The DVDD12 logic now sleeps. trim_sar and its 20 kit buffers run from
DVDD_SW, behind the thick-oxide header of logic_header, which also receives PD
on thick oxide in place of the kit inverter. output_clamp holds the code lines
and TCODE at 0 V while the rail is off. The iq bench gives 6.11 nA at fast_hot
and 0.46 nA at tt, of which the gate netlist behind its header is 0.23 nA and
0.003 nA. benches/blocks/pd_leakage.sp splits the fast_hot figure as follows.

| Supply | Cell | fast_hot |
|---|---|---|
| DVDD12 | reset_driver | 1.52 nA |
| DVDD12 | flag_driver, two | 1.37 nA |
| DVDD12 | level_down, three | 0.88 nA |
| DVDD12 | logic_header | 0.23 nA |
| DVDD12 | trim_sar wrapper behind the header | 0.19 nA |
| DVDD12 | level_up_pd, six level_up, divider_dvdd | 0.13 nA |
| AVDD33 | every AVDD33 cell | 2.37 nA |

The largest path left is the gate current of reset_driver's thin-oxide output
NMOS (MN5, 3u/0.13u), 1.04 nA with its gate at 1.32 V. We kept it: on thick
oxide it would hold RSTn low less firmly while DVDD12 rises from 0 V, which
the lowrail bench checks, and the whole figure is a fifth of the goal. Most
of a flag_driver's current (0.56 of 0.76 nA for BOD33) flows through its
pull-ups into the flag and leaves through the thin-oxide gates that the flag
drives, the bench's load inverter among them.
