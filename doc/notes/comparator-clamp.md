# First-stage clamps

The first low-side clamp on the first-stage output was a switch from the mirror's diode node, gated by the second-stage output. It fought the node as it rose past the diode voltage, and the delay on that edge was 11 to 14 ns at tt. It was replaced by a source follower from the tail with its gate on the second-stage output, which can only push current in, and the delay fell to about 3.6 ns. The follower's drain first went to VIN, which added the first stage's imbalance (up to the tail current) to the supply current with PUMP low. Its drain now goes to the tail node.

The first high-side clamp was a diode from the first-stage output into the second-stage output. It let the second-stage output fall to 0.13 to 0.2 V, so the second stage went into triode and the first-stage output waited 25 to 70 mV past its trip. On the loop's slow rise through the upper trip this cost 5.5 to 8.5 ns (see the note on double pulses). It was replaced by a W = 0.42 um, L = 2 um nfet switch from the first-stage output to the second-stage output with its gate on the tail, which holds the second-stage output near 0.4 V with the stage saturated. At W = 2 um, L = 0.15 um the switch held that node at 0.6 V at ss_cold, just under the output inverter's threshold, and moved the code-01 upper trip from 3.2 to -0.1 mV. At L = 4 um fast steps that stopped 1 to 2 mV short of the upper trip tripped the comparator at tt.

Open at ss_cold: the follower's body effect keeps the low clamp from holding the first-stage output near its trip, so the second-stage load goes into triode and the current with PUMP low rises. The delay row is still met (4.58 ns at ss_cold in the CI run of commit bc33b18, schematic). A follower with its body on its source, in an isolated p-well, would remove this.
