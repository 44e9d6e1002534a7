# Offset sigma above the planned 2.5 mV

The offset sigma at code 01 is 3.48 mV over the 30 seeded samples of comp_offset at tt (CI run of commit bc33b18, schematic). The first comparator gave 3.43 mV there, and 3.2 mV over 105 samples in a longer scratch run outside CI, against the specification's 4 mV and the plan's 2.5 mV. The NMOS load adds about 2.1 mV referred to the input, because its gm is 0.87 of the pair's, so a 5 mV shift on its gate moves the centre by 4.35 mV.

Tried: a four-deep stack of W = 8 um load devices cut the offset, but its 270 fF gate line slowed the delay to 6.9 ns. A three-deep stack gave no measurable gain. A wider pair (W = 50 or 60 um) costs 0.2 to 0.5 ns of delay. Left as it is, because the row is met. Drain resistors that equalise the load's drain voltages, or more tail current with a larger pair, are the ways to reach the planned figure.
