# First-stage clamp that slowed the rising edge

The first low-side clamp on the first-stage output was a switch from the mirror's diode node, gated by the second-stage output. It fought the node as it rose past the diode voltage, and the delay on that edge was 11 to 14 ns at tt.

Fix: the low-side clamp is a source follower from the tail, with its gate on the second-stage output, so it can only push current in. The delay on that edge fell to about 3.6 ns. The follower's drain first went to VIN, which added the first stage's imbalance (up to the tail current) to the supply current with PUMP low. Its drain now goes to the tail node.

Open at ss_cold: the follower's body effect keeps the clamp from releasing fully, so the first-stage output settles 0.14 V below the diode node, the second-stage load goes into triode, and the current with PUMP low reaches 28 uA. The delay still meets the row (5.8 ns). A follower with its body on its source, in an isolated p-well, would remove this.
