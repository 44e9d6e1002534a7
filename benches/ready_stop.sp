Leira logic: READY through a long burst and after the clock stops with the pump running

.include cells/leira.spice
.include cells/sequencer_cosim.spice

vsupply vin 0 {vdd}
vbench_supply bench_supply 0 {vdd}

* bias as at the top, a bench pmos mirror of 5 ua into powerdown and hyst_mirror, for the pump timer's vbn
* the mirror's outputs, which feed the comparator at the top, go to the supply
vbias_ref bias_ref 0 {vdd}
iref bias_gate 0 5u
xpref bias_gate bias_gate bias_ref bias_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias bias_gate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd vin 0 bias_en ibias ibias_int vbn pd pdb hold powerdown
xhyst 0 ibias_int 0 0 vin vin vbn hyst_mirror
cw_ibias_int ibias_int 0 10f
cw_vbn vbn 0 15f

* 50 mhz clock, rising edges at 10 ns + k 20 ns, stopped after its falling edge at 1600 ns
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vclock_run clock_run 0 pwl(0 {vdd} 1605n {vdd} 1605.1n 0)
xclockand clock_source clock_run 0 0 bench_supply bench_supply clock_gated sky130_fd_sc_hd__and2_1
xclockbuf clock_gated 0 0 bench_supply bench_supply clk sky130_fd_sc_hd__clkbuf_4

ven en_source 0 pwl(0 0 53n 0 53.1n {vdd})
xenbuf en_source 0 0 bench_supply bench_supply en sky130_fd_sc_hd__buf_1

* pump high through the count as with a discharged rail, so the timer runs out there, and low from
* 1003 ns so that ready rises
* a burst of seven clock periods from 1303 ns, as long as a burst gets with a +3 sigma comparator offset,
* must keep ready
* after the clock stops the rail falls, and pump rises 20 ns after the last clock edge and stays high
vpump pump_source 0 pwl(0 {vdd} 1003n {vdd} 1003.1n 0 1303n 0 1303.1n {vdd} 1443n {vdd} 1443.1n 0
+ 1620n 0 1620.1n {vdd})
xpumpbuf pump_source 0 0 bench_supply bench_supply pump sky130_fd_sc_hd__buf_1
cw_pump pump 0 8f

xlogic vin 0 clk en pump vbn clkg bias_en clken ready leira_logic

* input of the analog clock gate and the blocks that the outputs drive
cclkg clkg 0 3f
cbias_en bias_en 0 5f
cclken clken 0 5f
cready ready 0 20f

.save v(clk) v(en) v(pump) v(xlogic.timeout) v(clken) v(ready) v(vin) v(xlogic.xtimer.ramp) v(vbn)

.control
tran 20p 2400n 0 50p
let clk = v(clk)
let en = v(en)
let pump = v(pump)
let timeout = v(xlogic.timeout)
let clken = v(clken)
let ready = v(ready)
let vin = v(vin)
let ramp = v(xlogic.xtimer.ramp)
let vbn = v(vbn)
set wr_singlescale
set wr_vecnames
wrdata ready_stop.dat clk en pump timeout clken ready vin ramp vbn
.endc
.end
