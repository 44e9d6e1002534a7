Leira comparator: tail current of the input pair against the input common mode, INP 50 mV above INM

* supply, 0.5 ohm and 1 nF at the pin
vsupply supply 0 {vdd}
rsupply supply vin_decouple 0.5
cdecouple vin_decouple 0 1n
vmeter vin_decouple vin 0

* bias mirror, reference leg on its own supply, output leg from the vin pin
vbias_ref bias_ref 0 {vdd}
iref bias_gate 0 5u
xpref bias_gate bias_gate bias_ref bias_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias_pin bias_gate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inp through the reference network and inm 50 mV below it, swept together from 0.3 V to 1.6 V in 26 us
vinp_source inp_source 0 pwl(0 0.3 26u 1.6)
rinp inp_source inp 1k
cinp inp 0 5p
vdifference inp_source inm_source 0.05
rinm inm_source inm 100

* code 01
vhyst0 hyst0_source 0 {vdd}
vhyst1 hyst1_source 0 0
rhyst0 hyst0_source hyst0 1k
rhyst1 hyst1_source hyst1 1k

* enabled bias, hysteresis mirror and comparator, with the wire loads of the top level
ven bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en 1k
xpd vin 0 bias_en ibias_pin ibias vbn pd pdb hold powerdown
xmirror 0 ibias hyst0 hyst1 ith ibp vbn hyst_mirror
xcomp vin 0 inp inm pump pumpb ibp ith pd pdb comparator
cw_ibias ibias 0 10f
cw_vbn vbn 0 15f
cw_ith ith 0 10f
cw_ibp ibp 0 10f
cw_pd pd 0 15f
cw_pdb pdb 0 15f
cw_pump pump 0 8f
cw_pumpb pumpb 0 3f

* replica of one of the 30 tail units, its drain held at the tail, reads the pair's own tail current
xreplica replica_drain ibp vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
vreplica replica_drain replica_held 0
ereplica replica_held 0 xcomp.tail 0 1

* the clock gate is the load on pump, its clock held low and its enable high
* it has its own supply, so that the meter reads the comparator, mirror and bias alone
vgate_supply gate_supply 0 {vdd}
xgate gate_supply 0 0 pump gate_supply gclk clock_gate
cw_gclk gclk 0 6f

.save v(inp) v(inm) v(pump) v(vin) v(xcomp.tail) i(vmeter) i(vreplica)

.options method=gear

.control
tran 10n 26u 0 20n
let inp = v(inp)
let inm = v(inm)
let ivin = i(vmeter)
let itail = 30 * i(vreplica)
let vtail = v(xcomp.tail)
let pump = v(pump)
let vin = v(vin)
set wr_singlescale
set wr_vecnames
* twelve digits, so that short steps next to breakpoints keep distinct times in the file
set numdgt=12
wrdata icmr.dat inp inm itail vtail ivin pump vin
.endc
.end
