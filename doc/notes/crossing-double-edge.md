# Double PUMP edge at the slow-transistor, fast-passive crossing

At ss, 1.62 V, -40 C with the passives low, comp_delay's ramp run showed PUMP rising at the code-01 lower trip, falling back after about 9 ns and rising again 143 ns later, so its measurement refused the run (`make crossings`, commit 1bedf4d). The crossing had been clean before the comparator's bias was raised by 13/11.

Cause: the time step. Before the edge PUMP creeps near 0.6 V for tens of nanoseconds, because at ss and -40 C the low clamp does not conduct and the first stage crosses its trip slowly on the 0.25 mV/us ramp. The run's own deck, rerun outside signoff with signoff's start-up file, repeats the double edge at its 20 ns maximum step and gives one clean edge at a 2 ns maximum step.

Fix: none in the circuit. The ramp benches keep their 20 ns step, since a 2 ns step takes the ramp run from about one minute to six, and the crossing record keeps the void run with its message.
