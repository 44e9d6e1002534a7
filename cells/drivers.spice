.subckt drivers VIN VSS PH1 PH2 G1 G2 G3 G4

* a unit is 0.42 um of nfet and 0.84 um of pfet, about 2.2 fF of input
* each load is the switch gate plus 60 fF of gate wire along the array
* every pfet is 0.18 um long because the 0.15 um bin leaks about 100 nA/um at ff_hot, and the g2 to g4 pfets are off in power-down
* fingers stay at 7 um or more because ngspice bins by the total width but evaluates the bin at the finger width

* g1, three stages, so g1 is low while ph1 is high
* 2, 9 and 38 units, taper 4.5 into about 370 fF
xg1an g1_1 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1ap g1_1 PH1 VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg1bn g1_2 g1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
xg1bp g1_2 g1_1 VIN VIN sky130_fd_pr__pfet_01v8 w=7.56 l=0.18 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
xg1cn G1 g1_2 VSS VSS sky130_fd_pr__nfet_01v8 w=15.96 l=0.15 ad=4.6284 as=4.6284 pd=32.5 ps=32.5
xg1cp G1 g1_2 VIN VIN sky130_fd_pr__pfet_01v8 w=31.92 l=0.18 nf=4 ad=9.2568 as=9.2568 pd=66.16 ps=66.16

* g2, two stages
* 3.5 and 16 units, taper 4.6 into about 180 fF
xg2an g2_1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.47 l=0.15 ad=0.4263 as=0.4263 pd=3.52 ps=3.52
xg2ap g2_1 PH2 VIN VIN sky130_fd_pr__pfet_01v8 w=2.94 l=0.18 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
xg2bn G2 g2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xg2bp G2 g2_1 VIN VIN sky130_fd_pr__pfet_01v8 w=13.44 l=0.18 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* g3, two stages
* 5 and 22 units, taper 4.4 into about 240 fF
xg3an g3_1 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xg3ap g3_1 PH1 VIN VIN sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98
xg3bn G3 g3_1 VSS VSS sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 ad=2.6796 as=2.6796 pd=19.06 ps=19.06
xg3bp G3 g3_1 VIN VIN sky130_fd_pr__pfet_01v8 w=18.48 l=0.18 nf=2 ad=5.3592 as=5.3592 pd=38.12 ps=38.12

* g4, two stages
* 2.5 and 10.5 units, taper 4.2 into about 115 fF
xg4an g4_1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xg4ap g4_1 PH2 VIN VIN sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
xg4bn G4 g4_1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.41 l=0.15 ad=1.2789 as=1.2789 pd=9.4 ps=9.4
xg4bp G4 g4_1 VIN VIN sky130_fd_pr__pfet_01v8 w=8.82 l=0.18 ad=2.5578 as=2.5578 pd=18.22 ps=18.22

cw_g1_1 g1_1 VSS 2f
cw_g1_2 g1_2 VSS 4f
cw_g2_1 g2_1 VSS 3f
cw_g3_1 g3_1 VSS 3f
cw_g4_1 g4_1 VSS 2f

.ends drivers
