# Slow ramps in the comparator benches

Three traps met in the ramp benches of the comparator:

- With trapezoidal integration and a 200 ns maximum step, PUMP rang at each trip and gave two edges a code. The ramp benches use `.options method=gear`, and the measurement still fails when a code shows more than one edge each way.
- At 1 mV/us the ramp read 4.29 mV of hysteresis for code 00, against 3.98 mV from a DC sweep. The benches ramp at 0.25 mV/us, which reads 4.05 mV.
- wrdata's default of 8 digits wrote two equal times near 1.008 ms, which the reader rejects. Every deck sets `numdgt=12` before writing its data.
