# Delay with the planned bias

With the planned 16 uA tail and 8 uA second stage, PUMP took 9.7 ns to fall 10 mV past the upper trip at tt, limited by the second-stage load current and the capacitance on the second-stage output. Smaller bias-mirror units, a smaller second-stage device, an output inverter skewed toward that edge, and 20 uA with 10 uA brought it to 4.9 ns (comp_delay at tt, schematic, first comparator). The loop then needed more (see the note on double pulses), and the tail is now 30 uA, with the hysteresis mirror's unit scaled with it to 0.385 uA. The comparator, mirror and bias draw 49.5 uA at code 11 at tt (comp_current in the CI run of commit bc33b18, schematic, counting the bench IBIAS leg), against the specification's 60 uA and the plan's 36 uA.

The output inverter's regular pull-up was half open with PUMP low, because the low clamp leaves the second-stage output about 0.4 V under VIN, and drew 7 uA at ff_hot. A pfet_01v8_hvt pull-up cut this to 0.63 uA, and the power-down leakage of comparator and mirror from 0.12 uA to a few nA.
