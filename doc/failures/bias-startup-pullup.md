# bias: start-up pull-up drew too much at 3.63 V

The first start-up detector used a long PMOS with its gate on VSS to pull the start node up, against a sense NMOS on the core gate. At AVDD33 = 3.63 V such a device is in strong inversion. A w=0.3u l=50u PMOS carried 0.66 uA at fast_hot and 0.75 uA at slow_cold, and l=100u still carried 0.33 uA. That is a second core's worth of current, drawn for as long as the bias runs.

The start node is now preset to AVDD33 during power-down by a PMOS on PDB33, so every PD falling edge begins with the kick on. The kick path has an NMOS on PDB33 in series, so the preset draws nothing in power-down. Once running, the only pull-up is a w=0.3u l=20u PMOS on VBP, about IU/50, which the sense NMOS overpowers. The bandgap start-up uses the same scheme.
