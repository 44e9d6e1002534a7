# Stimulus edges on clock edges in the restart deck

The first restart deck changed PUMP at 150, 650 and 1450 ns, on rising clock edges. PUMP then arrived about 0.3 ns before the sequencer's clock, which comes later through the AND gate and the clock-gating cell, so the count could come out one cycle off. Every stimulus edge of that deck is now at least 3 ns away from a clock edge, and the deck gives bias_cycles = 2, clken_cycles = 32 and ready_cycles = 3 at every corner.
