# Switch resistance measured in the wrong direction

The first power-stage switches were sized from R times W with the current flowing the favourable way, which gives each nfet the full gate drive. In the stage S2 and S3 have their source at VOUT, so their gate drive is VIN less VOUT. Measured through the cell at ss_cold, S1, S2 and S3 were 20.2, 22.2 and 26.5 ohm against the 20 ohm budget.

Fix: S1, S2 and S3 were widened to 270, 120 and 186 um, and S4 to 48 um because it reached 21 ohm at ff_hot. All four are now at or below 18.5 ohm at every corner (scratch runs of the power stage alone, schematic).
