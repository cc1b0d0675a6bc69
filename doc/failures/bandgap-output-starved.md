# bandgap: class-A output starved at fast_hot on a fixed bias

The bandgap output is a class-A stage. Mload (14 PMOS bias units on VBP) sources a fixed current into VBG, and Mout sinks whatever the two npn branches and the trim_ladder do not take. With VBP made from a fixed 250 nA unit, fast_hot at 85 C asks 2 x 1.31 uA for the branches (rppd at 234 ohm/sq, hot) plus 0.77 uA for the ladder (rhigh at 1020 ohm/sq and -2300 ppm/K). That leaves Mout about 0.1 uA. The loop gain fell to 18 dB and VBG sagged by 4.3 mV, compared with 0.4 mV at 0 C.

The output relies on IU tracking the branch current, which the bias cell provides because both currents go as T/R of rppd. At fast_hot the bias cell delivers about 1.35 x 250 nA. bandgap_temp and bandgap_loop now take VBP from the bias cell, and the bench comments record the fixed-bias result. If the bandgap is ever fed from another bias, Mload has to grow to 16 units (0.5 uA more at tt).
