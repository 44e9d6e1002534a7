.subckt drivers VIN VSS PH1 PH2 G1 G2 G3 G4

* a unit is 0.42 um of nfet and 0.84 um of pfet, about 2.2 fF of input
* each load is the switch gate plus 60 fF of gate wire along the array
* every pfet is 0.18 um long because the 0.15 um bin leaks about 100 nA/um at ff_hot, and the g2 to g4 pfets are off in power-down
* fingers stay at 7 um or more because ngspice bins by the total width but evaluates the bin at the finger width
* s1 and s2 switch only inside s3 and s4, so a ct switch never moves while cb floats
* a ct switch that turns off while cb floats lifts ct and cb together by its channel charge, 0.13 V above vin at ff_hot
* at 1.98 V a switch with vin across its gate has no margin, so g1 and g2 are lifted a little off vss before their last stage moves

* g1, three stages, so g1 is low while ph1 is high
* 2, 9 and 38 units, taper 4.5 into about 370 fF
* s1 turns on after s3, behind the slow first stage, which is small against the wire on g1_1
* a slower one let g3 settle at vin before s1 opened, and the surge through s3 then lifted g3 up to 30 mV over vin
* with s1 opening while g3 is still 0.15 V below vin, that lift only completes g3's rise
xg1an g1_1 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1ap g1_1 PH1 VIN VIN sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.16 ps=7.16
xg1bn g1_2 g1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
xg1bp g1_2 g1_1 VIN VIN sky130_fd_pr__pfet_01v8 w=7.56 l=0.18 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
xg1cn G1 g1_2 VSS VSS sky130_fd_pr__nfet_01v8 w=15.96 l=0.15 ad=4.6284 as=4.6284 pd=32.5 ps=32.5
xg1cp G1 g1_2p VIN VIN sky130_fd_pr__pfet_01v8 w=31.92 l=0.18 nf=4 ad=9.2568 as=9.2568 pd=66.16 ps=66.16
* lift, so the last stage's edge can't kick g1 below vss while s1 still has vin across its gate
xg1lift VIN g1_1 G1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* g1 window, from ph2 falling until 3 to 5 ns later
* the last switch of the parallel phase to open leaves ct and cb floating and pulls them about 50 mV below vss
* at wake-up ct starts at vss, so s1 would see vin and that dip across its gate and drain
* a stack pulls g1 down while the big pull-up turns off, and g1 then floats below vin with no keeper
* the stack stops once the pull-up is off, so it fights the pull-up for about 1 ns a cycle rather than a keeper for the whole window
* ph2_late is ph2 with its falling edge delayed by a 4 um nfet into a 2x1 um gate capacitor and its wire
* the window must close within the series phase, because g1 can't rise while it is open
* the window takes its own inverse of ph2, because g4_1 run across the strip kicked g2 4 mV over vin
xg1ph2n g1_ph2b PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1ph2p g1_ph2b PH2 VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg1latep ph2_late g1_ph2b VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1laten ph2_late g1_ph2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1latec VSS ph2_late VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* g1_free is low in the window
xg1freean g1_free ph2_late g1_fstack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1freebn g1_fstack g1_ph2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1freeap g1_free ph2_late VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1freebp g1_free g1_ph2b VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the big pull-up's gate, a nand of g1_1 and g1_free, its stack twice the width of the g1_2 stage
* its window pfet is small, so the edge that turns the pull-up off kicks g1 up no more than the stack pulls it down
xg1pan g1_2p g1_1 g1_pstack VSS sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
xg1pbn g1_pstack g1_free VSS VSS sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
xg1pap g1_2p g1_1 VIN VIN sky130_fd_pr__pfet_01v8 w=7.56 l=0.18 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
xg1pbp g1_2p g1_free VIN VIN sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* g1_end, a nand of g1_2p and g1, ends the stack once the pull-up is off or g1 has been pulled low
* the slow upper nfet makes it fall only after g1_2p is near vin
xg1endan g1_end g1_2p g1_estack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1endbn g1_estack G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1endap g1_end g1_2p VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1endbp g1_end G1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stack, from ph2 falling until g1_end falls, so the pull-up's slow turn-off can't lift g1 over vin
* the pfet on ph2 starts it one gate before g1_ph2b, so g1 leaves vin before g2's pre-drop and g4's edges pull ct down
* ph2_late keeps it off once the window has closed, so it draws nothing with the clock stopped
xg1holda G1 g1_end g1_hold VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1holdb g1_hold g1_ph2b g1_hold2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1holde g1_hold PH2 g1_hold2 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1holdc g1_hold2 ph2_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* g2, four stages, two more than g4, so s2 turns on after s4 has pulled ct down
* 1, 2, 4.5 and 16 units into about 180 fF, the first nfet 0.55 um long to delay only the rising edge
xg2an g2_1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2ap g2_1 PH2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2bn g2_2 g2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2bp g2_2 g2_1 VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg2cn g2_3 g2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xg2cp g2_3 g2_2 VIN VIN sky130_fd_pr__pfet_01v8 w=3.78 l=0.18 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
xg2dn G2 g2_3 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xg2dp G2 g2_3 VIN VIN sky130_fd_pr__pfet_01v8 w=13.44 l=0.18 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
* lift against the kick of the last stage
xg2lift VIN g2_2 G2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pre-drop, from ph2 falling until g2 passes a pfet threshold, so g2 leaves vin before g4's edges and g1's stack pull ct down
* those pull ct a fraction of a mV below vss through s4 and s1 while s2 still holds ct at vout
xg2early G2 PH2 VSS VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drop, the mirror of the lift, so the falling edge can't kick g2 above vin while vout is still near vss
* it conducts only between g2_2 falling and g2 passing a pfet threshold
xg2drop G2 g2_2 VSS VIN sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds g2 30 to 40 mV up from the end of the series phase until s3 is off, because s1's turn-off charge lifts ct 13 mV over vin at ff_hot
* the stack conducts only while g1_1 is high and g3 is still high, so it draws nothing at rest or in power-down
xg2holda VIN G3 g2_hold VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2holdb g2_hold g1_1 G2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* g3, four stages, one more than g1, so s3 turns off after s1
* 1, 2, 5 and 22 units into about 240 fF, the second nfet 0.25 um long to delay only the falling edge
* with the drawn wire on g3_2 a 0.55 um nfet left s3 turning off as s4 turned on
xg3an g3_1 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3ap g3_1 PH1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg3bn g3_2 g3_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3bp g3_2 g3_1 VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg3cn g3_3 g3_2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xg3cp g3_3 g3_2 VIN VIN sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98
xg3dn G3 g3_3 VSS VSS sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 ad=2.6796 as=2.6796 pd=19.06 ps=19.06
xg3dp G3 g3_3 VIN VIN sky130_fd_pr__pfet_01v8 w=18.48 l=0.18 nf=2 ad=5.3592 as=5.3592 pd=38.12 ps=38.12

* g4, two stages into a source follower, so g4 stops about a threshold below vin
* s4's gate then stays within vin of cb while the transfer pulls cb below vss
* 3 units into the pull-down and the second stage, 3 units into the follower
* g4 reaches 0.93 V at ss_cold, 1.2 V at tt and 1.49 V at ff_hot 2 ns after ph2, then creeps up in weak inversion
xg4an g4_1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xg4ap g4_1 PH2 VIN VIN sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xg4bn g4_2 g4_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xg4bp g4_2 g4_1 VIN VIN sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xg4up VIN g4_2 G4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* g4 falls only once g2 is sensed low, so s2 opens while s4 still holds cb
* with vout near vss at wake-up s2 opens last on g2's own edge, three stages after g4's, and left ct floating
* the sense inverter's wide nfet sets its trip near 0.75 V, and the pull-down stack is 8 um a device for a 0.25 ns fall
xg2sensen g2_low G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg2sensep g2_low G2 VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg4down G4 g4_1 g4_down VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xg4lock g4_down g2_low VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends drivers
