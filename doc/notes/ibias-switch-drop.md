# Drop across the IBIAS switch at ss_cold

A transmission gate between the IBIAS pin and the mirror diode dropped 0.31 V at ss_cold. The nfet's source sits at the diode voltage, so its body effect and the low supply left little gate drive, and the pfet's well at VIN made it no better. The bench mirror's output leg then ran out of headroom.

Fix: a single 8 um nfet gated by PDB, which drops 1.4 mV at tt and 44 mV at ss_cold at 5 uA (scratch runs of the powerdown cell). Dropping the pfet also removed its leakage.
