# trim_sar's gate netlist stopped as its flops left reset

## Failure
The first version of the header design bench (benches/blocks/logic_header_wake.sp)
ran trim_sar's synthesised gate netlist behind logic_header, with TM high and
TCLK at 100 kHz. At tt it stopped with "timestep too small" 1.06 us after PD
fell, the moment SW_READY rose and the flops left reset. It stopped at the same
point with Sparse 1.3 and with KLU, with gear and with trapezoidal
integration, with a looser reltol of 1e-3, and with SW_READY from an ideal
source in place of the header's own. With the header taken out and the cells
on the bench supply, it ran past the reset release and stopped at a TCLK edge
57.5 us in.

## Cause
Not found. ngspice named the PD receiver's output node each time the header
was in, which only drives thick-oxide gates. The same gate netlist held in
power-down (the iq bench) never changes state and runs at every corner, and
the kit cells had stopped once before, under KLU during the supply ramp
(doc/failures/iq-gate-netlist-klu.md).

## Fix
The design bench runs trim_sar through d_cosim with its kit buffers, as the
macro's benches do, so the buffers' switching still loads DVDD_SW. It gives at
tt the rail within 5% 4.5 ns after PD falls, SW_READY 1.08 us after, the
rail's lowest point 40 mV down during a search, and TCODE 01101 on both wakes,
as the die model asks. The gate netlist stays in the iq bench, held in
power-down, where only its leakage is read.
