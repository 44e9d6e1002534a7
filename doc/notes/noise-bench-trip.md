# Finding the trip for the noise bench

The first comp_noise found the lower trip of code 01 with a DC sweep of the rail input from 0.72 V down to 0.68 V. The sweep did not follow one branch of the hysteresis: between 0.703 V and 0.697 V the second-stage output jumped between its two states from one 0.5 mV point to the next, and the sweep put the lower trip at 0.7038 V, above VREF (`signoff sim signoff/leira.toml comp_noise --corner tt`, a scratch run, extracted). Each DC point starts from the last solution, but near a regenerative point Newton's method can land on either state.

Fix: the bench finds the trip on a transient ramp at 0.25 mV/us, as the other ramp benches do (0.69627 V at tt, against 0.69627 V from comp_overdrive), and then holds the input 1 mV above it with a nodeset that starts PUMP low. The measurement fails unless PUMP is low at the operating point that .noise uses.
