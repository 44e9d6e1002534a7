# Gate oxide stress on the power switches

The kit states 0 to 1.95 V across gate and channel for nfet_01v8, its low-threshold variant and pfet_01v8, and the project holds every power switch to the specification's highest VIN, 1.98 V, in regulation (row switch_stress on converter.stress_reg_v). The converter bench prints the worst gate-to-source and gate-to-drain magnitude of each switch in regulation and in wake-up, taking the source as the lower channel terminal of an nfet and the higher of a pfet at each point, together with the lowest CB and highest CT over the whole run and the peak VIN pin current. The wake-up figure cb_min_v keeps its meaning (EN rise to wake-up).

## Cause

In the parallel phase the flying capacitor, charged to about VIN less VOUT, is placed across the rail and its excess charge flows through S2 and S4. The current leaves VSS through S4 into CB, so CB falls below VSS by that current times S4's resistance, while S4's gate sat at VIN. Its gate-to-source voltage was VIN plus the undershoot, so at ff_hot no width of S4 could bring it to 1.98 V, because even the load share of the flying capacitor at rest keeps CB a fraction of a millivolt below VSS.

At the end of the series phase G3 fell one driver stage before G1 rose, so S1 turned off with CB floating. Its channel charge then lifted CT and CB together against their 0.7 pF of parasitics, by 0.12 V, and S2 had that CT across its gate-drain with its gate at VSS.

At ff_hot VIN itself is the limit, so millivolts count. The last stage of each driver kicks its output 12 to 15 mV past VSS through its gate-drain overlap before the output moves. S1, with VIN on its source and its gate at VSS, saw 1.995 V, and G4 and G2 rose 20 mV above VIN.

## Fix

- G4 comes from an nfet_01v8_lvt source follower (16 um) with an nfet pull-down, so it stops about a threshold below VIN: 0.93 V at ss_cold, 1.20 V at tt and 1.49 V at ff_hot 2 ns after PH2, then creeping up in weak inversion. S4 became nfet_01v8_lvt of 120 um for this lower drive, 15.2 ohm at ss_cold against 15.4 ohm before (see the note on the switch budget).
- S1 and S2 switch only inside S3 and S4, so neither CT switch moves while CB floats. G3 has four stages, one more than G1, with a 0.55 um nfet that delays only its falling edge. G2 has four stages with a 0.55 um first nfet, which delays only its rising edge until S4 has pulled CB, and with it CT, down. A 0.55 um first nfet in the G1 chain delays only the falling edge of G1, so S1 turns on after S3.
- G1 and G2 are lifted a little off VSS by small nfets from VIN one stage ahead of their last stage (gates on g1_1 and g2_2), so the kick of the last stage starts from above VSS.
- Even with S3 holding CB, S1's turn-off charge flows out through S3 and leaves CT up to 13 mV above VIN at ff_hot. A stack of two 0.84 um nfets, gated by g1_1 and G3, holds G2 30 to 40 mV up from the end of the series phase until S3 is off. It conducts only in that window, so it draws nothing at rest or in power-down.

A first version of that hold used a single nfet on g1_1, which conducts whenever PH1 is low with G2 held low, and drew 242 uA in power-down at ff_hot (`signoff sim signoff/leira.toml powerdown --corner ff_hot`).

## Results

Every figure below comes from `signoff sim signoff/leira.toml converter --corner CORNER` (schematic), at the corner's own supply (tt 1.8 V, ss_cold 1.62 V, ff_hot 1.98 V), except efficiency, which is that command's run at 1.8 V. Both columns use the new measurement, before with the previous driver and power-stage cells.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| stress_reg_v (V) | 1.991 | 1.800 | 1.762 | 1.659 | 2.300 | 1.980 |
| s1_vgs_reg_v (V) | 1.819 | 1.800 | 1.678 | 1.659 | 1.995 | 1.980 |
| s2_vgd_reg_v (V) | 1.915 | 1.793 | 1.762 | 1.645 | 2.102 | 1.977 |
| s4_vgs_reg_v (V) | 1.991 | 1.347 | 1.756 | 1.080 | 2.300 | 1.695 |
| stress_wake_v (V) | 2.576 | 1.849 | 2.298 | 1.663 | 2.824 | 2.036 |
| ct_max_run_v (V) | 1.925 | 1.806 | 1.767 | 1.654 | 2.114 | 1.993 |
| cb_min_run_v (V) | −0.780 | −0.554 | −0.683 | −0.546 | −0.850 | −0.564 |
| ipin_peak_reg_ma (mA) | 15.7 | 16.3 | 8.8 | 8.9 | 25.8 | 26.3 |
| efficiency_pct at 1.8 V | 66.66 | 66.46 | 67.89 | 67.74 | 65.57 | 65.24 |

At ff_hot the worst switch in regulation is S1 while on, with VIN itself (1.9798 V after the bench's 0.5 ohm) from source to gate, so that row has no margin beyond the drop in the bench supply. The ss_cold supply ramps to 1.66 V in the second half of the run, which sets its S1 figure. Power-down current at ff_hot went from 0.106 uA to 0.236 uA (`signoff sim signoff/leira.toml powerdown --corner ff_hot`).

## Wake-up

At ff_hot the wake-up figures stay above 1.98 V (2.036 V on S1, 2.007 V on S3, 2.004 V on S2), in the first clock cycles while the rail is still at 0 V. S4 turns off before S2 there, so S2's turn-off charge pulls the floating CT and CB about 56 mV below VSS, and the first edges of G1 and G2 kick 20 to 30 mV above VIN. Neither case occurs once CT has left VSS. Row switch_stress_wake now holds the wake-up figures, and the note on switch order and gate levels at wake-up describes how they were brought to 1.98 V.
