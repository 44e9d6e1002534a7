# Two pump cycles for one upper-trip crossing

The first converter run at tt (`signoff sim signoff/leira.toml converter --corner tt`, schematic, first comparator) regulated (mean 0.7036 V) but printed pulses_max = 2 and 51.8 mV of ripple. One cycle lifts the rail about 14 mV in its series phase, less than the 18 mV from the start of a burst to the upper trip, so the upper trip is crossed in the parallel phase, 13.5 to 14.6 ns after the GCLK edge, with the rail rising at about 1.3 mV/ns. PUMP fell 5.5 to 7 ns after that crossing, close to the next rising clock edge. While VIN ramped, the clock phase walked and about half of the late bursts got a second cycle. The comparator met the step-based loop budget (4.4 ns at 12 mV), but a slow rise through the trip is slower than a step.

Fix: the high-side clamp of the first stage became a switch that keeps the second stage saturated (see the note on the clamps), the input pair got two fingers on a shared drain, the hysteresis pair shrank to W = 0.42 um to cut its gate-drain kick, and the tail went to 30 uA. PUMP now falls about 2.6 ns after the crossing (worst 2.75 ns), and the converter bench gives pulses_max = 1 with 35.9 mV of ripple at tt (CI run of commit bc33b18, schematic). comp_delay now also prints ramp_upper_ns and ramp_lower_ns, the delays on ramps of 1.3 mV/ns up and 0.5 mV/ns down.

Tried and dropped: a MIM capacitor from the second-stage output to the diode node (ringing, and a step 2 mV short of a trip flipped the state), the same capacitor switched in only while PUMP was high (a 15 ns oscillation just below the upper trip), and a capacitor to ITH (the lower crossing slowed to 12 to 24 ns).

At 1.62 V the series phase lifts the rail only about 12 mV against an undershoot of 11 to 20 mV below VREF, most of it the wait for a clock edge, so most bursts need more than one cycle whatever the comparator does. The ripple there stays under 40 mV (35.4 mV at ss_cold in the same CI run).
