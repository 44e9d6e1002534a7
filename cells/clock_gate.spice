.subckt clock_gate VIN VSS CLK PUMP CLKEN GCLK

* every pfet is 0.18 um long because the 0.15 um bin leaks about 100 nA/um at ff_hot

* enable nand
* minimum devices keep the load on pump small
xenn1 enb PUMP en1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn2 en1 CLKEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp1 enb PUMP VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp2 enb CLKEN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock inverter
* minimum inverter, it toggles every cycle and drives only two latch gates
xckn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckp clkb CLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch input, transparent while clk is low
* stacked pair, pfets at twice the nfet width for equal edges
xlip1 li1 enb VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlip2 q CLK li1 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlin2 q clkb li2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlin1 li2 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch keeper, closed while clk is high
* minimum devices, the keeper only holds q
xqbn qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbp qb q VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp1 lk1 qb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp2 q clkb lk1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2 q CLK lk2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1 lk2 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock and
* the nand takes clk directly so that the latch opens and the output closes on the same edge
* twice minimum in the nand, and 0.84 over 1.68 at the output for about 12 fF of non-overlap input and wire
xgn1 gb CLK g1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2 g1 q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp1 gb CLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2 gb q VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon GCLK gb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop GCLK gb VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

cw_enb enb VSS 2f
cw_en1 en1 VSS 0.5f
cw_clkb clkb VSS 3f
cw_li1 li1 VSS 0.5f
cw_li2 li2 VSS 0.5f
cw_q q VSS 3f
cw_qb qb VSS 2f
cw_lk1 lk1 VSS 0.5f
cw_lk2 lk2 VSS 0.5f
cw_gb gb VSS 3f
cw_g1 g1 VSS 0.5f

.ends clock_gate
