# Wiring resistance of the first drawn power stage

The first drawn power stage had five metal3 buses of 6 um across the cell, CT, CB, VOUT, VIN and VSS from the bottom up, with VIN, VOUT and VSS leaving at the left edge and CT and CB at the right. Each switch's risers were as wide as its device. Computed by hand as in the note on the layout of the power stage, the wiring beyond the diffusion contacts came to 0.95, 1.34, 1.14 and 1.54 ohm for S1 to S4. S4's budget is 1.30 ohm, 10% of its 13.0 ohm at ss_cold.

Cause: S4 sits at the right edge and its VSS current ran the whole width of the cell on the top bus to the left edge (0.46 ohm), after a 7.7 um metal4 riser past four buses (0.26 ohm). S1's CT current ran the same way to the right edge.

Fix:

- VIN, VOUT and VSS leave at the top edge on the metal4 risers themselves, so no switch current runs along a supply bus. The VIN, VOUT and VSS buses only join the tap rings, and VOUT's also joins the risers of S2 and S3.
- CB and CT take the two lowest buses, CT 10 um wide for its long run from S1.
- The risers widen into the gaps between the switches, from 7.7 um to 13.9 um (metal4) and 9.5 um (metal2) for S2 and S4.

This brought the four figures to 0.72, 1.03, 0.69 and 0.81 ohm, within every budget.
