# Slow ramps in the comparator benches

Three traps met in the ramp benches of the comparator:

- With trapezoidal integration and a 200 ns maximum step, PUMP rang at each trip and gave two edges a code. The ramp benches use `.options method=gear`, and the measurement still fails when a code shows more than one edge each way.
- At 1 mV/us the ramp read 4.29 mV of hysteresis for code 00, against 3.98 mV from a DC sweep. The benches ramp at 0.25 mV/us, which reads 4.05 mV.
- wrdata's default of 8 digits wrote two equal times near 1.008 ms, which the reader rejects. Every deck sets `numdgt=12` before writing its data.

A fourth trap showed under mismatch. A 200-sample run of comp_offset at ss_cold with the 200 ns maximum step lost 3 samples of the new comparator (and 6 of the first one), each with PUMP rising, falling back and rising again about 126 ns later at the lower trip (`signoff sim signoff/leira.toml comp_offset --corner ss_cold --samples 200 -j 4`, outside CI, schematic). The same samples gave one clean edge with a 2 ns step. Every ramp bench now has a 20 ns maximum step, with which all 200 samples at ss_cold passed (offset sigma 2.43 mV there). A ramp run takes about 45 s instead of 5 s.
