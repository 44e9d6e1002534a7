# Wiring capacitance of the drawn comparator

The first drawn comparator put the small NMOS beside the pair at the bottom of the cell, ran every net to one column of trunks between the pair and the small devices, and packed the tracks of each channel at the minimum pitch. Its extraction gave n1, nd and n2 between 19 and 26 fF of wiring each, against the 3 to 4 fF that the schematic estimated. A scratch run of the drawn delay bench, with the comparator sizes of commit 1f560f2, gave 5.7 ns at tt and 10.3 ns at ss_cold, over the 10 ns limit. Scratch runs of the schematic, with one grounded capacitor added at a time, showed which nodes set the delay at tt: 25 fF on n1 added 1.2 ns and 25 fF on n2 added 1.6 ns, while 23 fF on nd and 80 fF on the tail added 0.4 and 0.3 ns.

Cause: n1 and nd ran side by side in every channel, the second stage sat at the bottom of the cell so that n2 crossed the whole pair on its trunk, and tracks ran out to the fixed column of trunks and back. About 9 fF on each of n1 and nd comes from the pair itself, whose 15 um drain strips lie beside the tail strips and the gates.

Fix:

- The NMOS row lies directly under the PMOS array, and the pair, flipped, lies under the NMOS row, so that the pair's drains rise into one short channel.
- Each trunk stands at the median of its net's connections.
- n1, nd and n2 have empty slots beside their tracks and take the slot nearest their devices.
- The second-stage load takes the end of the bottom array row next to the output pull-up.
- Metal1 covers only the connected end of the long strips of the pair, the load and the array. On the pair this removed 1.7 fF from each of n1 and nd against the tail.

These changes brought the wiring to 14.2 fF on n1, 16.8 fF on nd and 11.0 fF on n2. The delay row then holds at every corner, and so does the converter's loop_delay on the extracted cells, though with only 0.2 ns to spare.

| Corner | delay_ns (ns) | upper12_ns (ns) |
|---|---|---|
| tt | 4.00 | 3.73 |
| ss_cold | 7.48 | 2.70 |
| ff_hot | 5.04 | 4.80 |

Figures from the drawn bench in `signoff run signoff/comparator.toml`, on the extracted comparator and hyst_mirror with the comparator sizes of commit c02746c. The converter's loop_delay row (upper12_ns at ff_hot, at most 5 ns) read 4.80 ns in `signoff sim signoff/leira.toml comp_delay --corner ff_hot` on the same extracted cells.
