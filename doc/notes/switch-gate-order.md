# Switch order and gate levels at wake-up

At wake-up the rail starts at VSS, so S2 and S3 have their sources at 0 V and the full VIN from gate to source while they are on, and CT sits at VSS through the parallel phase while S1 holds VIN on its gate. At ff_hot the bench's VIN is 1.9797 V, 0.3 mV under the 1.98 V limit of row switch_stress_wake. Any CT or CB below VSS while S1 is off, or any gate kicked above VIN while the rail is low, then breaks the row. Before this fix the first cycles after CLKEN gave 2.036 V on S1, 2.007 V on S3 and 2.004 V on S2 (`signoff sim signoff/leira.toml converter --corner ff_hot`, schematic drivers with the extracted comparator and hyst_mirror).

## Causes

Four separate effects added up, each found in the waveforms of the first parallel and series phases.

1. G4 falls one stage after PH2 and G2 four stages after it. With VOUT near 0 V, S2 turns off only when G2 is nearly at VSS, so S4 opened first and S2's turn-off charge pulled the floating CT and CB 56 mV below VSS.
2. With the order mended, S4 is the last switch of the parallel phase to open, and its own channel charge and gate overlap still pull CT and CB about 50 mV below VSS. The last switch to open always leaves the pair floating, so this dip can't be removed by order alone. A slower G4 fall halves it, but then S4 is still on when S3 turns on.
3. The last stage of G2 kicks G2 about 20 mV above VIN through its gate-drain overlap as its input rises, before G2 falls.
4. G3 settled at VIN before S1 turned on. The first series surge then lifted CB by 0.27 V within 0.15 ns, and S3's channel coupled that into G3, 30 to 35 mV above VIN, which its pull-up pfet could not return in time.

## Fix

The sizes below are those of the schematic version. The drawn version changed some of them, as its own section describes.

- G4's pull-down is a stack of two 8 um nfets, the lower one gated by g2_low from a sense inverter on G2 (trip near 0.75 V). G4 therefore falls only once G2 is low, and S2 opens while S4 still holds CB. The rising edges are unchanged.
- A 2 um pfet from G2 to VSS gated by g2_2, the mirror of the existing lift, pulls G2 down a little as the last stage's input starts to move, so the kick no longer reaches above VIN.
- For about 2.7 ns after PH2 falls, G1's big pull-up is off (its gate is now a nand of g1_1 and a window signal), a 1.68 um keeper holds G1, and a stack of two 0.84 um nfets pulls it 30 to 60 mV below VIN, so S1 stays off but the dip of item 2 no longer appears across it. The window comes from a copy of PH2 whose falling edge is delayed by a 4 um long nfet into a 2x2 um gate capacitor. It closes well inside the series phase (2.7 ns at ff_hot, 3.0 ns at ss_cold), which it must, because G1 can rise only through the keeper while the window is open.
- The first nfet of the G1 chain went from 0.55 to 0.25 um, so S1 turns on while G3 is still about 0.15 V below VIN. The surge then completes G3's rise instead of lifting it past VIN.

Power-down is unaffected in kind, because every added path conducts only during an edge or inside the window, which needs PH2 to have fallen a few nanoseconds before. The powerdown bench gives 0.274 uA at ff_hot, against 0.264 uA before (`signoff sim signoff/leira.toml powerdown --corner ff_hot`, schematic).

## Order of the switches

A switch is counted on when its gate passes 0.35 V above its source (VIN less 0.45 V for S1), and the margin is the least over every edge of a converter run. At ff_hot S2 used to open 114 ps after S4, and now opens 199 ps before it.

| Order | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| S2 off before S4 off (ps) | -166 | 210 | -260 | 270 | -114 | 199 |
| S4 on before S2 on (ps) | 140 | 96 | 161 | 111 | 127 | 90 |
| S3 on before S1 on (ps) | 222 | 112 | 201 | 109 | 219 | 111 |
| S1 off before S3 off (ps) | 112 | 158 | 102 | 162 | 116 | 150 |
| S4 off before S3 on (ps) | 750 | 379 | 1158 | 634 | 544 | 237 |

The margins come from the converter runs below.

## Results

Every figure comes from `signoff sim signoff/leira.toml converter --corner CORNER` with the schematic drivers, power stage and flying capacitor and the extracted comparator and hyst_mirror, before and after this fix. Stress figures are at the corner's own supply (tt 1.8 V, ss_cold 1.62 V, ff_hot 1.98 V), efficiency at 1.8 V.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| stress_wake_v (V) | 1.849 | 1.800 | 1.663 | 1.620 | 2.036 | 1.980 |
| s3_vgs_wake_v (V) | 1.810 | 1.787 | 1.612 | 1.610 | 2.007 | 1.973 |
| stress_reg_v (V) | 1.800 | 1.800 | 1.658 | 1.657 | 1.980 | 1.980 |
| efficiency_pct at 1.8 V | 65.37 | 64.86 | 66.64 | 66.20 | 64.29 | 63.70 |
| ripple_mv | 36.9 | 37.1 | 37.0 | 37.5 | 50.1 | 49.7 |
| vout_min_v (V) | 0.6805 | 0.6806 | 0.6792 | 0.6791 | 0.6807 | 0.6808 |
| wake_us | 0.854 | 0.854 | 0.925 | 0.924 | 0.834 | 0.834 |
| pulses_max | 1 | 1 | 3 | 3 | 1 | 1 |

At ff_hot the wake-up figure is now 1.979999 V, set by S2 with VIN itself from gate to source while the rail is at 0 V, so like switch_stress it has no margin beyond the drop in the bench supply. The window costs about 0.5 points of efficiency at every corner, almost all of it in the hold stack's current against the keeper and the big pull-up while it turns off. A 1 us scratch run with the interlock alone left 2.030 V on S1, and one with the hold stack at 0.6 um left 1.990 V, because G1 was not yet low enough when the dip began.

## With the drawn drivers

The drawn drivers (see the drivers section of the note on layout) put 2 to 20 fF of wire on each inner net, where the schematic estimated 0.5 to 4 fF, and that moves every edge. In the first drawn version G2 rose 4 mV over VIN at the end of the parallel phase, through 2.8 fF of wire between it and g4_1, which then ran across the strip to G1's window logic. S1 turned on later behind the slower g1_1, so G3 had settled when the surge came and was lifted to 1.983 V. G3 also fell later behind the 0.55 um nfet that now discharged 11.7 fF on g3_2, so S3 was still turning off as S4 turned on.

The stage delays were then set again against the extracted loads. The window logic has its own inverter on PH2, and the sense inverter stands beside G2's last stage, so neither g4_1 nor G2 crosses the strip. The first nfet of the G1 chain is 0.2 um long and the slow nfet of the G3 chain 0.25 um. The window's gate capacitor is 2x1 um, because the wire on ph2_late had stretched the window to 7.0 ns at ss_cold, too close to the end of the series phase. It now lasts 3.7 ns at ff_hot and 5.3 ns at ss_cold.

The figures below come from `signoff sim signoff/leira.toml converter --corner CORNER` with the drivers' extracted netlist and everything else as in the results above, for the first drawn version (drawn 1) and the present one (drawn 2).

| Figure | tt schematic | tt drawn 1 | tt drawn 2 | ff_hot schematic | ff_hot drawn 1 | ff_hot drawn 2 |
|---|---|---|---|---|---|---|
| stress_wake_v (V) | 1.8001 | 1.8037 | 1.8006 | 1.9800 | 1.9839 | 1.9801 |
| s3_vgs_wake_v (V) | 1.787 | 1.787 | 1.785 | 1.973 | 1.981 | 1.968 |
| stress_reg_v (V) | 1.800 | 1.800 | 1.800 | 1.980 | 1.980 | 1.980 |
| efficiency_pct at 1.8 V | 64.86 | 63.83 | 63.83 | 63.70 | 62.69 | 62.74 |
| ripple_mv | 37.1 | 36.8 | 36.9 | 49.7 | 49.7 | 49.6 |
| vout_min_v (V) | 0.6806 | 0.6803 | 0.6802 | 0.6808 | 0.6805 | 0.6806 |
| wake_us | 0.854 | 0.854 | 0.854 | 0.834 | 0.834 | 0.834 |
| S3 off before S4 on (ps) | 388 | 0 | 201 | 258 | -49 | 132 |
| S3 on before S1 on (ps) | 112 | 123 | 88 | 111 | 142 | 103 |

At ss_cold the present drawn drivers give 1.620 V in wake-up, 1.658 V in regulation, 65.14% at 1.8 V against 66.20% on the schematic, 36.8 mV of ripple, 0.6789 V at the lowest and 0.927 us to wake up. S3 now turns on only 36 ps before S1 there, the least of the three corners. The powerdown bench gives 0.276 uA at ff_hot with the drawn drivers.

The wake-up figure at ff_hot is 1.98012 V, 0.12 mV over the row. It comes from S1 at the start of the window, where G1 rises 0.15 mV over VIN as the window's PH2 inverter switches and CT sits 0.06 mV below VSS, and from S2 with G2 at VIN while CT is 0.16 mV below VSS a few tens of picoseconds later. With VIN at 1.97987 V, these couplings of a fraction of a femtofarad decide the row. The drawn drivers cost about one point of efficiency against the schematic, which fits the charge of the added wire on the switching inner nets, about 1 pJ a cycle at 1.8 V. A more compact drawing, with the NMOS and PMOS rows close enough that an inverter's output needs no trunk across the whole strip, is the way to win it back.

## Floor of the wake-up figure and the third drawn version

The wake-up figure can't fall below the bench's VIN. While the rail is at 0 V, S2 and S3 have exactly VIN from gate to source when they are on, and S1 has exactly VIN from gate to source in every series phase. A margin of a few mV at ff_hot would therefore need every on-level a few mV inside the rails, which CMOS drivers give only with a standing current. This version aims at the floor itself, so that no coupling lifts a figure above VIN.

In the second drawn version two effects decided the row, both found in the waveforms of the last parallel phase before the rail rises (about 791 ns into the ff_hot run). As PH2 falls, g4_1 rises and g4_2 falls, and the gate-source capacitance of G4's follower pulls G4 down by about 120 mV. S4 then pulls CB and CT 0.3 to 0.4 mV below VSS while G1 and G2 still sit at VIN. At the same moment the rising inner nodes of the G2 chain kicked G2 0.15 mV above VIN.

Four circuits were tried in this pass. The first two were judged in a 1 us scratch run of the ff_hot converter deck with the drivers' extracted netlist, which covers the whole wake-up, and the first also in a full converter run.

1. G1 floating in the window without a keeper, kicked about 60 mV down by a 2x1.2 um gate capacitor from a nand of g1_2p and G1, with G2 pulled down by an nfet on g2_1. It gave 1.98961 V at ff_hot. g2_1 rose too late, and the nfet's own overlap kicked G2 to 0.15 mV over VIN. The capacitor's edge came only as G1 fell, after S4 had opened, and S1's sharper turn-on lifted G3 16 mV over the sagging VIN through S3.
2. Pfets on PH2 for G2's pull-down and in place of the g1_ph2b nfet of G1's stack, without the capacitor. It gave 2.032 V, because the weaker stack let the pull-up's slow turn-off lift G1 45 mV over VIN.
3. The present circuit with a 0.84 um pfet on G2 and 1.26 um devices in G1's stack. It gave 1.97991 V at ff_hot, at the bench's VIN, with 64.08% at tt, 65.36% at ss_cold and 62.90% at ff_hot.
4. The present circuit, below, with those devices at 0.42 and 0.84 um. It gives the same wake-up figures and 0.1 point more efficiency at every corner.

In the present circuit G1 and G2 leave VIN as soon as PH2 falls, before G4's edges move CT. A 0.42 um pfet from G2 to VSS, gated by PH2, conducts from PH2 falling until G2 passes a pfet threshold. It never conducts while PH2 is high or while G2 is low, so it draws nothing with the clock stopped or in power-down. G1's stack (three 0.84 um devices) now has a pfet on PH2 beside its g1_ph2b nfet, so it starts one gate earlier. It is ended by g1_end, a nand of g1_2p and G1, once the big pull-up is off or G1 has been pulled low, and by ph2_late once the window closes. The keeper is gone, so G1 floats below VIN for the rest of the window, and it fights the pull-up only while the pull-up turns off, about 1 ns a cycle. G1 sits 70 to 100 mV below VIN at ff_hot when S4 opens and CT dips 44 mV below VSS. The first nfet of the G1 chain is 0.15 um long again, so S1 turns on before G3 settles.

The figures below come from `signoff sim signoff/leira.toml converter --corner CORNER` with the drivers' extracted netlist and everything else as before, for the second drawn version (drawn 2, the table above) and the present one (drawn 3). The stress figures are at the corner's own supply, the others at 1.8 V.

Both versions were run again on the same state of every other block, because blocks outside the drivers had changed since the table above was made. Drawn 2 now gives 1.98426 V at ff_hot, set by S3 (G3 lifted 10 mV over VIN by the first series surge, with S3 on 157 ps before S1), where the table above shows 1.98012 V.

| Figure | tt drawn 2 | tt drawn 3 | ss_cold drawn 2 | ss_cold drawn 3 | ff_hot drawn 2 | ff_hot drawn 3 |
|---|---|---|---|---|---|---|
| stress_wake_v (V) | 1.80026 | 1.80008 | 1.62010 | 1.61997 | 1.98426 | 1.97991 |
| s3_vgs_wake_v (V) | 1.789 | 1.786 | 1.611 | 1.610 | 1.984 | 1.964 |
| stress_reg_v (V) | 1.79960 | 1.79968 | 1.65805 | 1.65866 | 1.97977 | 1.97986 |
| efficiency_pct at 1.8 V | 64.21 | 64.18 | 65.49 | 65.46 | 63.05 | 62.96 |
| ripple_mv | 39.4 | 39.3 | 38.5 | 38.8 | 52.1 | 52.0 |
| vout_min_v (V) | 0.6803 | 0.6802 | 0.6790 | 0.6789 | 0.6807 | 0.6808 |
| wake_us | 0.845 | 0.845 | 0.919 | 0.920 | 0.826 | 0.826 |
| S2 off before S4 off (ps) | 275 | 272 | 398 | 398 | 234 | 231 |
| S4 on before S2 on (ps) | 455 | 474 | 601 | 614 | 384 | 392 |
| S3 on before S1 on (ps) | 159 | 119 | 166 | 176 | 157 | 106 |
| S1 off before S3 off (ps) | 327 | 306 | 466 | 439 | 242 | 226 |
| S4 off before S3 on (ps) | 230 | 220 | 395 | 372 | 146 | 130 |

The order margins were measured on the waveforms of these runs with the definition of the section on the order of the switches, each edge paired with the nearest edge of the other switch. They come out larger than in that section's table, whose pairing is not recorded, so only the columns of this table compare with each other.

At ff_hot every switch now stays at or under the bench's VIN (1.97987 V at rest) through the wake-up, and the row is met by 0.09 mV, like switch_stress in regulation. The third version costs 0.03 to 0.09 points of efficiency against the second. The likely causes, not separated by a run, are the stack's current against the full pull-up while that turns off, where the old stack fought a 1.68 um keeper, and the 54 fF of wiring that the cell gained. The powerdown bench gives 0.283 uA at ff_hot (`signoff sim signoff/leira.toml powerdown --corner ff_hot`, drawn 3), and `signoff sim signoff/power.toml switches --corner ss_cold` gives 19.09 ohm for the worst switch (S3).

A compact drawing, with each inverter's NMOS and PMOS drains meeting in one channel, is still the way to win back the point that the drawn wiring costs against the schematic. It is not done yet.
