.subckt leira_logic VIN VSS CLK EN PUMP VBN CLKG BIAS_EN CLKEN READY

* clock enters only while enabled
xclkand CLK EN VSS VSS VIN VIN CLKG sky130_fd_sc_hd__and2_2
cw_clkg CLKG VSS 8f

* sequencer clock stops once the rail is up, and runs again while PUMP is high
* the sequencer times how long PUMP stays high, so that READY can drop if the rail is not up
xseqwake PUMP READY VSS VSS VIN VIN SEQ_WAKE sky130_fd_sc_hd__nand2b_1
xseqgate CLKG SEQ_WAKE VSS VSS VIN VIN CLKS sky130_fd_sc_hd__dlclkp_1
cw_seq_wake SEQ_WAKE VSS 2f
cw_clks CLKS VSS 4f

* pump timer, clears ready without the clock when the pump runs too long
xtimer VIN VSS VBN PUMP BIAS_EN TIMEOUT ready_timer
cw_timeout TIMEOUT VSS 2f
cw_timer_vbn VBN VSS 3f

* sequencer, from cells/sequencer_cosim.spice (icarus) or the flow's gate netlist
xseq VIN VSS CLKS EN PUMP TIMEOUT bias_en_s clken_s ready_s sequencer

* output buffers give the analog blocks real edges
xbufbias bias_en_s VSS VSS VIN VIN BIAS_EN sky130_fd_sc_hd__buf_2
xbufclken clken_s VSS VSS VIN VIN CLKEN sky130_fd_sc_hd__buf_2
xbufready ready_s VSS VSS VIN VIN READY sky130_fd_sc_hd__buf_4
cw_bias_en BIAS_EN VSS 6f
cw_clken CLKEN VSS 6f
cw_ready READY VSS 4f
.ends leira_logic

.subckt leira VIN VSS VOUT VREF IBIAS CLK EN HYST0 HYST1 READY

xlogic VIN VSS CLK EN PUMP VBN CLKG BIAS_EN CLKEN READY leira_logic

* bias and control
xpd VIN VSS BIAS_EN IBIAS IBIAS_INT VBN PD PDB HOLD powerdown
xhyst VSS IBIAS_INT HYST0 HYST1 ITH IBP VBN hyst_mirror
xcmp VIN VSS VREF VOUT PUMP PUMPB IBP ITH PD PDB comparator
cw_ibias_int IBIAS_INT VSS 10f
cw_vbn VBN VSS 15f
cw_ith ITH VSS 10f
cw_ibp IBP VSS 10f
cw_pd PD VSS 15f
cw_pdb PDB VSS 15f
cw_pump PUMP VSS 8f
cw_pumpb PUMPB VSS 3f

* clock path
xcg VIN VSS CLKG PUMP CLKEN GCLK clock_gate
xnov VIN VSS GCLK HOLD PH1 PH2 nonoverlap
xdrv VIN VSS PH1 PH2 G1 G2 G3 G4 drivers
cw_gclk GCLK VSS 6f
cw_hold HOLD VSS 10f
cw_ph1 PH1 VSS 10f
cw_ph2 PH2 VSS 10f

* gate hops from the drivers' top edge to the stage's gate pins, at most 30 um of metal2 0.6 um wide
* 16.9 aF/um2 of area and 37.8 aF/um of fringe on each edge, 2.6 fF, so 3 fF
cw_g1 G1 VSS 3f
cw_g2 G2 VSS 3f
cw_g3 G3 VSS 3f
cw_g4 G4 VSS 3f

* power stage and flying capacitor, whose extracted layouts hold their own straps and the bottom
* plate's capacitance to substrate
xstage VIN VSS VOUT CT CB G1 G2 G3 G4 power_stage
xfly CT CB flying_cap

* straps across the 5 um gap from the stage's metal3 buses to the array's port straps, which run
* the height of its left edge, 12.4 aF/um2 and 41.0 aF/um an edge
* cb: 5 um of metal3 6 um wide, 0.8 fF, so 2 fF
* ct: 5 um of metal3 10 um wide, then via3 up to the array's metal4 strap, 1.0 fF, so 2 fF
cw_ct CT VSS 2f
cw_cb CB VSS 2f
.ends leira
