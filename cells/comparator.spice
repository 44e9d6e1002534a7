.subckt comparator VIN VSS INP INM PUMP PUMPB IBP ITH PD PDB

* bias diode, 1.18 ua a unit from the 5.9 ua of ibp
* every bias, tail and second-stage load device is this single-finger unit, in one array sharing
* diffusion with its neighbours, so that the mirror ratios hold in the model as drawn
* l of 1 for the tail's output resistance, w of 2 for a saturation voltage that fits the tail's headroom
xbias0 IBP IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xbias1 IBP IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xbias2 IBP IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xbias3 IBP IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xbias4 IBP IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29

* tail, 30 units for 35 ua
* 35 rather than 20 ua for the pair's gm on the loop's slow ramps, which must outrun the wiring
* on n1 and n2 at the slow-and-hot crossing
xtail0 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail1 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail2 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail3 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail4 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail5 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail6 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail7 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail8 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail9 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail10 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail11 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail12 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail13 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail14 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail15 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail16 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail17 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail18 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail19 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail20 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail21 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail22 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail23 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail24 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail25 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail26 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail27 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail28 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xtail29 tail IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29

* input pair, 60 um2 a side for about 2 mv of pair sigma
* low threshold and body on the tail, and w/l of 60, so that 0.7 v plus vsg plus the tail's
* saturation voltage fits under 1.62 v at ss_cold
* four fingers, so that the two drains on n1 and nd are inner strips of a common-centroid row
xinp nd INP tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=31.16 ps=46.74
xinm n1 INM tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=31.16 ps=46.74

* mirror load, diode on the inp side
* each side is two l=0.5 devices in series, w=6 so that at half the tail its vgs tracks the
* second-stage device and n1 sits at nd when the stage trips; two fingers for the drain on n1
xloadp nd nd nd_mid VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xloadp_low nd_mid nd VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xloadm n1 nd n1_mid VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xloadm_low n1_mid nd VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* hysteresis pair, cross-fed from the outputs, tail ith from the mirror
* equal and minimum width, because the gate-drain overlap of each kicks n1 and nd against the
* transition as pump switches
xfeedp nd PUMP ITH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedm n1 PUMPB ITH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, 12 ua
* w/l of 4, the density of the load at the trip
xstage n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsload0 n2 IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xsload1 n2 IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xsload2 n2 IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xsload3 n2 IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xsload4 n2 IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xsload5 n2 IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xsload6 n2 IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xsload7 n2 IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xsload8 n2 IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xsload9 n2 IBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29

* first stage clamp
* both devices close the loop through the second stage, so they conduct only once n2 has
* left its middle and the trip is still set by the currents into n1
* high side, a switch from n1 into n2 with its gate on the tail, which stops n2 near 0.4 v while pump is high
* and keeps the stage out of triode, so that n1 waits closer to its trip and n2 has less to swing
* w=0.42 l=2 for a gate-source drop that keeps n2 under the output inverter's threshold at ss_cold
xclamph n1 tail n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low side, a follower fed from the tail so that its current is not drawn from vin
* minimum size for its gate-source coupling from n2 back to n1
* at ss_cold its body effect asks for more than vin on n2, and n1 settles about 0.1 v below nd instead
xclampl tail n2 n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter, threshold 0.76 v at tt, 0.65 v at ss_cold and 0.83 v at ff_hot, above the clamped n2
* the pull-up is high threshold because the low clamp leaves n2 about 0.4 v under vin at ff_hot,
* where a regular device would draw microamps through the inverter
xoutn PUMP n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoutp PUMP n2 VIN VIN sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* complement for the hysteresis pair, minimum size
xoutbn PUMPB PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutbp PUMPB PUMP VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down clamps, minimum size, regular threshold for leakage
* the bias and the second stage are cut and n2 is pulled high, so pump rests low, while n1, nd
* and the tail go to vss, where the pair, the load and the low clamp see no voltage
xoffbias IBP PDB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn2 n2 PDB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn1 n1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffnd nd PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofftail tail PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
