# Bandgap NMOS block out of reach of a substrate tie

This happened in the first attempt at a larger bandgap amplifier (80u/5u pair, 4u/32u mirror), which was set back (doc/bandgap_spread.md).

The long mirror (XMn1, XMn2) and the class-A sink (XMout) are drawn as a block of four rows of 2u/32u fingers, above the start-up devices. In the first cut the only substrate ties near the block were the pSD rings of the npn array below it. KLayout reported LU.b on the two upper rows, whose N+ Activ sat more than 20 um from a pSD tie.

A pSD strip on VSS now runs along the top of the block, tied to the block's VSS spine, and every NMOS finger is within about 17 um of a tie. The input pair has the matching rule for its well (LU.a): with four 5 um fingers a row, a tie on one side leaves the far fingers about 23 um away, so the pair well is tied on both sides.
