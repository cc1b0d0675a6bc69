# level_down read "good" while DVDD12 came up

With AVDD33 at 0 V and DVDD12 ramping from 0 V in 1 us, RSTn rose to DVDD12 (0.58 V for 40 ns) while DVDD12 passed 0.52 to 0.58 V, and on a 10 us ramp it followed DVDD12 from 0.29 to 0.43 V. Both BOD flags read good at the same time. The first level_down was an sg13_hv inverter on DVDD12 driving a thin-oxide inverter. The thick-oxide PMOS could not lift the inner node before DVDD12 passed its threshold, while the thin-oxide inverter after it already worked, so an inner node at 0 V read as good. The function check did not see it, because it judged only above DVDD12 = 0.95 V and on a 0.1 us grid.

The inner node now rests at DVDD12. A minimum thin-oxide keeper conducts at DVDD12 levels where the thick-oxide PMOS is still off, a 14 fF cap_cmim to DVDD12 carries the node up a 1 us ramp, and only the sg13_hv NMOS on IN pulls it down. In the level_down design bench (make block, schematic), OUT stays under 0.09 V on DVDD12 ramps of 1 us, 100 us and 1 ms at every corner, with AVDD33 at 0 V and up.

The first version of the fix had a 0.6u/0.5u pull-down. Against the keeper, OUT then rose only once IN reached 1.71 V at fast_hot (1.42 V at tt), so on a slow AVDD33 ramp BOD12 stayed asserted up to 1.7 V, above the 1.5 V from which the outputs must be right. At 2u/0.5u the trip is 0.96 to 1.06 V at every corner (level_down design bench, schematic).
