Leira power-down: input current with EN low and the load sink off

.include cells/leira.spice
* the sequencer as the flow's gate netlist of kit cells, so that its leakage is counted
.include build/flow/sequencer_gates.spice

* supply, 0.5 ohm and 1 nF of bench decoupling at the pin
vsupply supply 0 {vdd}
rsupply supply vin_pin 0.5
cdecouple vin_pin 0 1n
vmeter_pin vin_pin vin 0

* bias mirror, reference leg on its own supply so that only the output leg is counted
vbias_ref bias_ref 0 {vdd}
iref bias_gate 0 5u
xpref bias_gate bias_gate bias_ref bias_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeter_bias vin_pin bias_src 0
xpout ibias bias_gate bias_src bias_src sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference through 1 kohm, 5 pF at the pin
vref_source vref_source 0 0.7
rref vref_source vref 1k
cref vref 0 5p

* the bench clock keeps running in power-down
vclock_supply clock_supply 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclockbuf clock_source 0 0 clock_supply clock_supply clk sky130_fd_sc_hd__clkbuf_4

ven en_source 0 0
xenbuf en_source 0 0 clock_supply clock_supply en sky130_fd_sc_hd__buf_1

* code 11, the largest hysteresis tail
rhyst0 hyst0 vin_pin 1k
rhyst1 hyst1 vin_pin 1k

xdut vin 0 vout vref ibias clk en hyst0 hyst1 ready leira
cready ready 0 20f
cload vout 0 2n

.ic v(vout)=0
.save v(vin) i(vmeter_pin) i(vmeter_bias)

.control
tran 0.1n 2u 0 1n
let vin = v(vin)
let ipin = i(vmeter_pin)
let ibias = i(vmeter_bias)
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat vin ipin ibias
.endc
.end
