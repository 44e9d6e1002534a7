Leira sequencer: short EN pulse, EN falling in the settling count, then a full wake-up

.include cells/leira.spice
.include cells/sequencer_cosim.spice

vsupply vin 0 {vdd}
vbench_supply bench_supply 0 {vdd}

* 50 mhz clock through a kit buffer, rising edges at 10 ns + k 20 ns
* every other edge of the stimulus stays at least 3 ns away from them
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclockbuf clock_source 0 0 bench_supply bench_supply clk sky130_fd_sc_hd__clkbuf_4

* enable: 6 ns around the edge at 90 ns, again from 205 ns to 555 ns (mid-count), then from 705 ns on
ven en_source 0 pwl(0 0 87n 0 87.1n {vdd} 93n {vdd} 93.1n 0
+ 205n 0 205.1n {vdd} 555n {vdd} 555.1n 0 705n 0 705.1n {vdd})
xenbuf en_source 0 0 vin vin en sky130_fd_sc_hd__buf_1

* pump low through the mid-count restart as with a charged rail, high through the final count,
* low some cycles after clken, then a two-period pulse, which wakes the stopped sequencer clock
* and must leave READY high
vpump pump_source 0 pwl(0 {vdd} 145n {vdd} 145.1n 0 645n 0 645.1n {vdd}
+ 1440n {vdd} 1440.1n 0 1600n 0 1600.1n {vdd} 1640n {vdd} 1640.1n 0)
xpumpbuf pump_source 0 0 vin vin pump sky130_fd_sc_hd__buf_1

* bias as at the top, a bench pmos mirror of 5 ua into powerdown and hyst_mirror, for the pump timer's vbn
vbias_ref bias_ref 0 {vdd}
iref bias_gate 0 5u
xpref bias_gate bias_gate bias_ref bias_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias bias_gate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd vin 0 bias_en ibias ibias_int vbn pd pdb hold powerdown
xhyst 0 ibias_int 0 0 vin vin vbn hyst_mirror
cw_ibias_int ibias_int 0 10f
cw_vbn vbn 0 15f

xlogic vin 0 clk en pump vbn clkg bias_en clken ready leira_logic

* input of the analog clock gate and the blocks that the outputs drive
cclkg clkg 0 3f
cbias_en bias_en 0 5f
cclken clken 0 5f
cready ready 0 5f

.save v(clk) v(en) v(pump) v(bias_en) v(clken) v(ready) v(vin)

.control
tran 20p 1800n 0 50p
let clk = v(clk)
let en = v(en)
let pump = v(pump)
let bias_en = v(bias_en)
let clken = v(clken)
let ready = v(ready)
let vin = v(vin)
set wr_singlescale
set wr_vecnames
wrdata seq_restart.dat clk en pump bias_en clken ready vin
.endc
.end
