.subckt power_stage VIN VSS VOUT CT CB G1 G2 G3 G4

* each switch is sized for about 18 ohm at 1 mA at ss_cold (1.62 V, -40 C) against 20 ohm, and for under 25 ohm
* at ss, 1.62 V and 105 C, where the weak gate drive of s2 and s3 loses more to mobility than it gains in threshold
* fingers stay at 7 um or more because ngspice bins by the total width but evaluates the bin at the finger width
* every net here is a port, so the gate wires, ct, cb and the mim bottom plate are loaded in the top level

* s1, series phase, vin to ct
* 0.18 um because the 0.15 um pfet bin leaks about 100 nA/um at ff_hot, which would be 27 uA here in power-down
xs1 CT G1 VIN VIN sky130_fd_pr__pfet_01v8 w=270 l=0.18 nf=30 ad=78.3 as=78.3 pd=557.4 ps=557.4

* s2, parallel phase, ct to vout
* low threshold because its gate drive is only vin less vout, body on vout in an isolated p-well
* 18 fingers for about 23 ohm at ss, 1.62 V and 105 C, the corner that sets its width
xs2 CT G2 VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=144 l=0.15 nf=18 ad=41.76 as=41.76 pd=298.44 ps=298.44

* s3, series phase, cb to vout
* low threshold for the same weak drive, and wider than s2 because its body sits on vss, 0.7 V below its source
xs3 CB G3 VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=186 l=0.15 nf=24 ad=53.94 as=53.94 pd=385.92 ps=385.92

* s4, parallel phase, cb to vss
* low threshold because its gate stops a follower threshold below vin
* the transfer pulls cb below vss by its share of the series resistance with s2, which adds to the gate drive
* across the oxide, so s4 keeps the width of s2 and that share stays what it was at ff_hot in wake-up
xs4 CB G4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=0.15 nf=18 ad=41.76 as=41.76 pd=298.44 ps=298.44

.ends power_stage
