# trim_sar's gate netlist stopped under KLU

## Failure
In the whole run at commit 57e8602 the iq bench gave no value at slow_cold:
its second deck, trim_sar's synthesised gate netlist held in power-down
(benches/iq_sar_cells.sp), stopped with "timestep too small" 0.42 us into the
1 us supply ramp, at an internal node of one of the kit's cells. Only a
stretch row reads that corner's iq figures, so the run still passed, with a
note.

## Cause
The corner header of every macro bench selects the KLU solver. The same deck
with the default solver (Sparse 1.3) runs to the end at slow_cold. A 10 us
supply ramp under KLU stopped as well. The gate netlist inside the macro's
own iq deck had already stalled under KLU in a hand run at tt.

## Fix
The deck sets `.option sparse` after the header. By hand on the headers of
that run it gives 0.69 nA at slow_cold, and 8.676 nA at tt and 425.85 nA at
fast_hot, equal to the KLU figures of the same run.
