Leira converter: wake-up from a discharged rail, then regulation at 1 mA, code 01

.include cells/leira.spice
.include cells/sequencer_cosim.spice

* vin ramps 40 mV toward mid-range in the second half so that the trips meet every clock phase
.param vend = {vdd < 1.7 ? vdd + 0.04 : vdd - 0.04}
.param tramp = 3u
.param tstop = 6u

* supply, 0.5 ohm and 1 nF of bench decoupling at the pin
vsupply supply 0 pwl(0 {vdd} {tramp} {vdd} {tstop} {vend})
rsupply supply vin_pin 0.5
cdecouple vin_pin 0 1n
vmeter_pin vin_pin vin 0

* bias mirror, reference leg on its own supply
vbias_ref bias_ref 0 pwl(0 {vdd} {tramp} {vdd} {tstop} {vend})
iref bias_gate 0 5u
xpref bias_gate bias_gate bias_ref bias_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeter_bias vin_pin bias_src 0
xpout ibias bias_gate bias_src bias_src sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference through 1 kohm, 5 pF at the pin
* vref_offset stands in for a comparator input offset in runs outside ci
.param vref_offset = 0
vref_source vref_source 0 {0.7 + vref_offset}
rref vref_source vref 1k
cref vref 0 5p

* 50 mhz clock through a kit buffer on its own supply
vclock_supply clock_supply 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclockbuf clock_source 0 0 clock_supply clock_supply clk sky130_fd_sc_hd__clkbuf_4

* enable rises with the rail discharged
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
xenbuf en_source 0 0 clock_supply clock_supply en sky130_fd_sc_hd__buf_1

* code 01 unless a run sets hyst0 and hyst1, each tied to the pin or to ground through 1 kohm
.param hyst0 = 1 hyst1 = 0
bhyst0 hyst0_tie 0 v = {hyst0} * v(vin_pin)
bhyst1 hyst1_tie 0 v = {hyst1} * v(vin_pin)
rhyst0 hyst0 hyst0_tie 1k
rhyst1 hyst1 hyst1_tie 1k

xdut vin 0 vout vref ibias clk en hyst0 hyst1 ready leira
cready ready 0 20f

* load: 2 nF with a sink of 1 mA tanh(vout / 50 mV)
cload vout 0 2n
bload vout 0 i = 1m * tanh(v(vout) / 0.05)

.ic v(vout)=0
.save v(vout) v(vref) v(xdut.pump) v(xdut.gclk) v(ready) v(en) v(xdut.cb) v(xdut.ct) v(vin) i(vmeter_pin) i(vmeter_bias)
.save v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
.options method=gear

.control
tran 0.05n 6u 0 0.25n
let vout = v(vout)
let vref = v(vref)
let pump = v(xdut.pump)
let gclk = v(xdut.gclk)
let ready = v(ready)
let en = v(en)
let cb = v(xdut.cb)
let ct = v(xdut.ct)
let g1 = v(xdut.g1)
let g2 = v(xdut.g2)
let g3 = v(xdut.g3)
let g4 = v(xdut.g4)
let vin = v(vin)
let ipin = i(vmeter_pin)
let ibias = i(vmeter_bias)
let iload = 1m * tanh(v(vout) / 0.05)
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata converter.dat vout vref pump gclk ready en cb ct g1 g2 g3 g4 vin ipin ibias iload
.endc
.end
