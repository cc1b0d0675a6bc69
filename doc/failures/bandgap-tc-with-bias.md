# bandgap: temperature coefficient moved when fed by the bias cell

The R1/Rptat ratio was first set with VBP made from a fixed 250 nA unit. VBG then bowed by only 0.7 mV from 0 to 85 C at tt (1.05046, 1.05100, 1.05027 V). Fed from the bias cell, the same cell rose by 1.7 mV (1.04998, 1.05087, 1.05171 V) and moved 0.5 mV with AVDD33 from 1.5 to 3.63 V.

The bias cell's IU is PTAT and the ladder current is not, so Mout's standing current changes with temperature and supply. The first stage has about 47 dB of gain, so the change in Mout's gate voltage leaves a small input error, and the Kuijk core multiplies that by 1 + R1/Rptat (about 9.8) onto VBG. Rptat was retuned against the bias-fed sweep, which is the configuration used in the macro.
