Leira model: comparator trips of every code on slow ramps, and its supply current at code 01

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

* codes 00, 01, 10, 11, 100 us each
vhyst0 hyst0_source 0 pwl(0 0 100u 0 100.001u {vdd} 200u {vdd} 200.001u 0 300u 0 300.001u {vdd})
vhyst1 hyst1_source 0 pwl(0 0 200u 0 200.001u {vdd})
rhyst0 hyst0_source hyst0 1k
rhyst1 hyst1_source hyst1 1k

* each code: 4 us at 20 mV below the reference, 1 mV/us up to 20 mV above, 8 us there,
* 1 mV/us back down, then 8 us at the bottom
* pump is low over the top hold and high over the bottom one, where the supply current is taken
vinm inm_source 0 pwl(0 0.68 4u 0.68 44u 0.72 52u 0.72 92u 0.68 100u 0.68) r=0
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

* clock gate as the load on pump, on its own supply so that the meter reads the control blocks alone
vgate_supply gate_supply 0 {vdd}
xgate gate_supply 0 0 pump gate_supply gclk clock_gate
cw_gclk gclk 0 6f

.save v(inm) v(vref) v(pump) v(vin) v(hyst0) v(hyst1) i(vmeter)
.options method=gear

.control
tran 10n 400u 0 20n
let inm = v(inm)
let vref = v(vref)
let pump = v(pump)
let vin = v(vin)
let hyst0 = v(hyst0)
let hyst1 = v(hyst1)
let ivin = i(vmeter)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata trips.dat inm vref pump vin hyst0 hyst1 ivin
.endc
.end
