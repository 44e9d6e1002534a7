# Delay with the planned bias

With the planned 16 uA tail and 8 uA second stage, PUMP took 9.7 ns to fall 10 mV past the upper trip at tt, limited by the second-stage load current and the capacitance on the second-stage output. Smaller bias-mirror units, a smaller second-stage device, an output inverter skewed toward that edge, and 20 uA with 10 uA brought it to 4.9 ns at tt. The comparator, mirror and bias then draw 40 uA at code 11 (comp_current, counting the bench IBIAS leg), against the specification's 60 uA.

The output inverter's regular pull-up was half open with PUMP low, because the low clamp leaves the second-stage output about 0.4 V under VIN, and drew 7 uA at ff_hot. A pfet_01v8_hvt pull-up cut this to 0.63 uA, and the power-down leakage of comparator and mirror from 0.12 uA to 4 nA.
