# bias: start-up pull-up drew too much at 3.63 V

The first start-up detector used a long PMOS with its gate on VSS to pull the start node up, against a sense NMOS on the core gate. At AVDD33 = 3.63 V such a device is in strong inversion. A w=0.3u l=50u PMOS carried 0.66 uA at fast_hot and 0.75 uA at slow_cold, and l=100u still carried 0.33 uA. That is a second core's worth of current, drawn for as long as the bias runs.

The start node is now preset to AVDD33 by a PMOS on PORB, the clamp's complement of POR, which is low in power-down and while AVDD33 is under the clamp's level. Every PD falling edge and every release of the clamp therefore begins with the kick on. The kick path has an NMOS on PDB33 in series, so the preset draws nothing in power-down. Once running, the only pull-up is a w=0.3u l=20u PMOS on VBP, about IU/50, which the sense NMOS overpowers. The bandgap start-up uses the same scheme.

A preset on PDB33 alone was tried first. In the whole-macro sim bench the bias then never started on a ramp from 0 V with PD held low, because nothing kicked it, and RSTn stayed asserted until the first PD cycle. The preset device is 0.3u/10u, weaker than the sense NMOS, so that a running core keeps the start node low when POR rises at the clamp's trip; a strong preset kicked the core there and stopped the solver.
