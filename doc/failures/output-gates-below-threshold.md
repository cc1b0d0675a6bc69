# Kit output gates below their thresholds

Once level_down held its output low from DVDD12 = 0 V, RSTn still rose to 0.17 V at tt and 0.27 V at slow_cold on a 1 us DVDD12 ramp, and to 0.15 V on a 100 us ramp at slow_cold, with AVDD33 at 0 V (lowrail bench, signoff sim, schematic). The BOD flags sat at 50 to 65% of DVDD12 at the same time. A kit sg13g2_and4_1 with its input tied to VSS did the same in the level_down design bench, so the cell in front was not the cause. Below about 0.3 V at tt and 0.45 V at slow_cold no gate has gain, and the kit gates are sized for speed in both directions, so their outputs rest near half of DVDD12 and a fast ramp couples them up through the PMOS drain junctions.

RSTn now comes from reset_driver, a NAND4 whose inverter has a 0.3u/0.5u PMOS against a 3u/0.13u NMOS, and the flags from flag_driver, a NAND2 with 2u PMOS against two 0.3u/0.5u NMOS in series. Skewed this far, an output rests at the rail it defaults to when no device has gain. Skew alone left RSTn at 0.14 V on the 1 us ramp at slow_cold, because the NAND4 output lagged the ramp and the weak PMOS was briefly on. A 14 fF cap_cmim from the NAND4 output to DVDD12 (and from each flag output to DVDD12) carries that node up with the rail. The highest RSTn while a rail is low is then 0.059, 0.093 and 0.021 V on the 1 us ramp at tt, slow_cold and fast_hot, and every flag point reads asserted relative to DVDD12 (lowrail bench in the whole .ci/run, schematic).
