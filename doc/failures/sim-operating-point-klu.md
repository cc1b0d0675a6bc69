# sim bench: no operating point at slow_cold under KLU

With the larger bandgap amplifier and the switched logic rail in the netlist, the whole-macro sim bench stopped at slow_cold before its first time point. Every source is at 0 V at t = 0, so the operating point is all zeros, yet KLU's search failed: direct Newton, gmin stepping and source stepping all failed (the bandgap's start-up node, which only off devices touch at 0 V, was named singular), and the transient operating point that ngspice falls back to stopped with "timestep too small". The run then had no vectors and the function row at slow_cold had no value. The same deck with the default sparse solver, and the same deck at tt under KLU, found the operating point.

Both transients of the sim bench now start with uic, from 0 V everywhere, which is the true state of the circuit at t = 0. On that netlist the runs at tt and slow_cold then ended with no wrong state. The larger amplifier was set back later, and uic stays, because it is the circuit's real starting point and does not depend on the search.

Once the bandgap went back to its first amplifier, the same stop at the initial time point came back at slow_cold in the thresh, ramp, iq, lowrail and offset_start benches (whole `.ci/run` on commit 27f36e3), while detect, wake, trim and model ran. Those five decks now start with uic too; detect, wake, trim and model ran and are unchanged.

