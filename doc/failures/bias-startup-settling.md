# bias: slow settling after the start-up kick

With the core NMOS at w=10u l=4u (Mn1 eight of them) and a w=1u l=1u kick device, IU overshot to about 480 nA after PD fell and took 3 to 5 us to come within 10% at tt with AVDD33 = 2.5 V. The limit is 2 us. The kick pulled VBP far below its final value, and the 0.8 pF of core NMOS gate on gate_n then recovered on the 0.5 uA branch currents.

Mn1 and Mn2 are now w=5u l=2u, which keeps the same W/L (weak inversion) at a quarter of the gate area, and the kick device is w=0.5u l=2u. The worst start at tt is now 1.3 us, and 1.5 us at slow_cold.
