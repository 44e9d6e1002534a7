Leira model: comparator delay on the loop's ramps through both trips, every code

.include @HEADER@
.include @NETLIST@

* supply, 0.5 ohm and 1 nF at the pin
vsupply supply 0 {vdd}
rsupply supply vin_decouple 0.5
cdecouple vin_decouple 0 1n
vmeter vin_decouple vin 0

* bias mirror, reference leg on its own supply, output leg behind the meter
vbias_ref bias_ref 0 {vdd}
iref bias_gate 0 5u
xpref bias_gate bias_gate bias_ref bias_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias_pin bias_gate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference through 1 kohm, 5 pF at the pin
vref_source vref_source 0 0.7
rref vref_source vref 1k
cref vref 0 5p

* codes 00, 01, 10, 11 in turn, one segment each
vhyst0 hyst0_source 0 pwl(@HYST0@)
vhyst1 hyst1_source 0 pwl(@HYST1@)
rhyst0 hyst0_source hyst0 1k
rhyst1 hyst1_source hyst1 1k

* each code from 20 mV below its lower trip up at @RISE_RATE@ mV/ns to 20 mV above its upper trip,
* then down at @FALL_RATE@ mV/ns to 20 mV below the lower trip, with 400 ns holds between
vinm inm_source 0 pwl(@INM@)
rinm inm_source inm 100

* bias, hysteresis mirror and comparator with the top level's wire loads
ven bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en 1k
xpd vin 0 bias_en ibias_pin ibias vbn pd pdb hold powerdown
xmirror 0 ibias hyst0 hyst1 ith ibp vbn hyst_mirror
xcomp vin 0 vref inm pump pumpb ibp ith pd pdb comparator
cw_ibias ibias 0 10f
cw_vbn vbn 0 15f
cw_ith ith 0 10f
cw_ibp ibp 0 10f
cw_pd pd 0 15f
cw_pdb pdb 0 15f
cw_pump pump 0 8f
cw_pumpb pumpb 0 3f

* clock gate as the load on pump
vgate_supply gate_supply 0 {vdd}
xgate gate_supply 0 0 pump gate_supply gclk clock_gate
cw_gclk gclk 0 6f

.save v(inm) v(pump) v(vin) v(hyst0) v(hyst1)
.options method=gear

.control
tran 20p @STOP@ 0 0.2n
let inm = v(inm)
let pump = v(pump)
let vin = v(vin)
let hyst0 = v(hyst0)
let hyst1 = v(hyst1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata delay.dat inm pump vin hyst0 hyst1
.endc
.end
