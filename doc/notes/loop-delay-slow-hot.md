# Upper-trip step too slow at the slow-and-hot crossing

At the slow-and-hot crossing (ss, 1.62 V, 105 C) PUMP took 5.31 ns to fall after the rail passed the upper trip by 12 mV, against the loop's 5 ns budget. At ff_hot the same step took 4.80 ns, which left 0.2 ns. Both figures are from the extracted comparator and hyst_mirror of commit 9ba5ba1 (`signoff sim signoff/leira.toml comp_delay --corner ss_cold --at temp=105`, and the CI run of that commit at ff_hot). A miss of the budget lets a second clock cycle follow a crossing, and a burst of two cycles raises the ripple toward the 80 mV limit.

Cause: the drawn wiring on the comparator's fast nodes. Scratch runs at the slow-and-hot crossing, each with the extracted comparator netlist edited and everything else as in the drawn cells, gave:

| Change to the extracted comparator | upper12_ns (ns) |
|---|---|
| none | 5.31 |
| second stage at 15 uA (five more load units, stage device w=3 um, 3 fF more on n2) | 5.27 |
| wiring capacitors on n1 removed (14 fF) | 4.19 |
| wiring capacitors on n2 removed (11 fF) | 4.28 |
| wiring capacitors on n1, nd and n2 removed | 3.41 |

The first stage sets this edge, and the second-stage current hardly moves it. Each femtofarad on n1 or n2 costs about 0.08 to 0.09 ns. Most of the wiring on n2 is the metal1 of its five drain strips in the PMOS array, each between two VIN strips, and most of that on n1 and nd is the pair's own drain strips beside the tail. Neither can lose 4 fF without a new floorplan.

Fix: every bias current of the comparator grew by 13/11. hyst_mirror's diode has 11 units in place of 13, so IBP gives 5.9 uA and ITH grows in the same ratio, which keeps the hysteresis. The two freed slots of the array hold spare units with their drains on VSS, so the map stays point symmetric and LVS sees them in the schematic too. The tail is now 35 uA and the second stage 12 uA. `signoff sim signoff/leira.toml comp_delay` on the redrawn hyst_mirror and the drawn comparator, both extracted, gave:

| Corner | upper12_ns before (ns) | upper12_ns after (ns) |
|---|---|---|
| slow-and-hot crossing | 5.31 | 4.82 |
| ff_hot | 4.80 | 4.28 |

The cost is supply current. comp_current at tt reads 57.7 uA at code 11 against the specification's 60 uA (49.7 uA before), and the efficiency at tt and 1.8 V fell from 66.3% to 65.4%, so the stretch row of 66% is now missed. In scratch runs with the edited extracted hyst_mirror, the tail's headroom at ss_cold fell from 0.795 V to 0.779 V (limit 0.75 V), code 00 at ss_cold rose from 2.91 to 3.01 mV, and the ripple at tt stayed at 36.9 mV.
