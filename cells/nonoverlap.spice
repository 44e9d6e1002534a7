.subckt nonoverlap VIN VSS GCLK HOLD PH1 PH2

* every pfet is 0.18 um long because the 0.15 um bin leaks about 100 nA/um at ff_hot

* input inverters
* minimum inverters, gclkb feeds one nand input and holdb two
xclkinvn gclkb GCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkinvp gclkb GCLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdinvn holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdinvp holdb HOLD VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* series phase
* the nand3 runs from gclk, holdb and the parallel branch's off signal, twice minimum for its stack
xsnn1 series_nand GCLK series_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnn2 series_stack1 holdb series_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnn3 series_stack2 parallel_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnp1 series_nand GCLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnp2 series_nand holdb VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnp3 series_nand parallel_off VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the two delay stages at 0.55 um set the dead time near 0.7 ns
xsd1n series_delay series_nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd1p series_delay series_nand VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsd2n series_off series_delay VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd2p series_off series_delay VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2.5 units for 7 units of driver input and 10 fF of wire
xson PH1 series_off VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsop PH1 series_off VIN VIN sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78

* parallel phase
* same sizes as the series branch, so both dead times match
xpnn1 parallel_nand gclkb parallel_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnn2 parallel_stack1 holdb parallel_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnn3 parallel_stack2 series_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnp1 parallel_nand gclkb VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnp2 parallel_nand holdb VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnp3 parallel_nand series_off VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd1n parallel_delay parallel_nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1p parallel_delay parallel_nand VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd2n parallel_off parallel_delay VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2p parallel_off parallel_delay VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon PH2 parallel_off VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xpop PH2 parallel_off VIN VIN sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78

cw_gclkb gclkb VSS 3f
cw_holdb holdb VSS 3f
cw_series_nand series_nand VSS 3f
cw_series_stack1 series_stack1 VSS 0.5f
cw_series_stack2 series_stack2 VSS 0.5f
cw_series_delay series_delay VSS 2f
cw_series_off series_off VSS 4f
cw_parallel_nand parallel_nand VSS 3f
cw_parallel_stack1 parallel_stack1 VSS 0.5f
cw_parallel_stack2 parallel_stack2 VSS 0.5f
cw_parallel_delay parallel_delay VSS 2f
cw_parallel_off parallel_off VSS 4f

.ends nonoverlap
