Leira logic: supply current of the gate-level sequencer and its kit cells while regulating

.include cells/leira.spice
* the sequencer as the flow's gate netlist of kit cells
.include build/flow/sequencer_gates.spice

vsupply supply 0 {vdd}
vmeter supply vin 0
vbench_supply bench_supply 0 {vdd}

vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclockbuf clock_source 0 0 bench_supply bench_supply clk sky130_fd_sc_hd__clkbuf_4

ven en_source 0 pwl(0 0 30n 0 30.1n {vdd})
xenbuf en_source 0 0 bench_supply bench_supply en sky130_fd_sc_hd__buf_1

* wake-up with pump high through the count, low from 900 ns so that ready rises, then from
* 1200 ns the regulation pattern of one period high in four, 3 ns clear of the clock edges
vpump pump_source 0 pwl(0 {vdd} 903n {vdd} 903.1n 0 1203n 0
+ 1203.1n {vdd} 1223n {vdd} 1223.1n 0 1283n 0 1283.1n {vdd} 1303n {vdd} 1303.1n 0 1363n 0
+ 1363.1n {vdd} 1383n {vdd} 1383.1n 0 1443n 0 1443.1n {vdd} 1463n {vdd} 1463.1n 0 1523n 0
+ 1523.1n {vdd} 1543n {vdd} 1543.1n 0 1603n 0 1603.1n {vdd} 1623n {vdd} 1623.1n 0 1683n 0
+ 1683.1n {vdd} 1703n {vdd} 1703.1n 0 1763n 0 1763.1n {vdd} 1783n {vdd} 1783.1n 0 1843n 0
+ 1843.1n {vdd} 1863n {vdd} 1863.1n 0 1923n 0 1923.1n {vdd} 1943n {vdd} 1943.1n 0 2003n 0)
xpumpbuf pump_source 0 0 bench_supply bench_supply pump sky130_fd_sc_hd__buf_1

* bias as at the top, a bench pmos mirror of 5 ua into powerdown and hyst_mirror, for the pump timer's vbn,
* on the bench supply so that the meter sees the logic alone
vbias_ref bias_ref 0 {vdd}
iref bias_gate 0 5u
xpref bias_gate bias_gate bias_ref bias_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias bias_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd bench_supply 0 bias_en ibias ibias_int vbn pd pdb hold powerdown
xhyst 0 ibias_int 0 0 bench_supply bench_supply vbn hyst_mirror
cw_ibias_int ibias_int 0 10f
cw_vbn vbn 0 15f

xlogic vin 0 clk en pump vbn clkg bias_en clken ready leira_logic
cclkg clkg 0 3f
cbias_en bias_en 0 5f
cclken clken 0 5f
cready ready 0 5f

.control
tran 20p 2003n 0 50p
* pump stays low from 903 ns to 1203 ns with ready high, then bursts one period in four
meas tran ready_v find v(ready) at=1190n
meas tran supply_idle avg i(vmeter) from=1003n to=1203n
meas tran supply_bursts avg i(vmeter) from=1203n to=2003n
let idle = supply_idle * 1e6
let bursts = supply_bursts * 1e6
let clocking = bursts - idle
echo "idle_ua = $&idle"
echo "bursts_ua = $&bursts"
echo "burst_clocking_ua = $&clocking"
.endc
.end
