Leira comparator: hysteresis trips of every code from slow ramps of INM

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

* reference through 1 kohm, 5 pF at the pin
vref_source vref_source 0 0.7
rref vref_source vref 1k
cref vref 0 5p

* codes 00, 01, 10, 11 in turn, 336 us each
vhyst0 hyst0_source 0 pwl(0 0 336u 0 336.001u {vdd} 672u {vdd} 672.001u 0 1008u 0 1008.001u {vdd})
vhyst1 hyst1_source 0 pwl(0 0 672u 0 672.001u {vdd})
rhyst0 hyst0_source hyst0 1k
rhyst1 hyst1_source hyst1 1k

* each code: 8 us at 20 mV below the reference, then 0.25 mV/us up to 20 mV above and back
* a faster ramp widens the measured hysteresis, by 0.3 mV at 1 mV/us
vinm inm_source 0 pwl(0 0.68
+ 8u 0.68 168u 0.72 328u 0.68 344u 0.68 504u 0.72 664u 0.68
+ 680u 0.68 840u 0.72 1000u 0.68 1016u 0.68 1176u 0.72 1336u 0.68 1344u 0.68)
rinm inm_source inm 100

* enabled bias, hysteresis mirror and comparator, with the wire loads of the top level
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

* the clock gate is the load on pump, its clock held low and its enable high
xgate vin 0 0 pump vin gclk clock_gate
cw_gclk gclk 0 6f

.save v(inm) v(vref) v(pump) v(vin) v(hyst0) v(hyst1)

* gear integration, because trapezoidal steps ring at the trips of a slow ramp
.options method=gear

.control
tran 10n 1344u 0 20n
let inm = v(inm)
let vref = v(vref)
let pump = v(pump)
let vin = v(vin)
let hyst0 = v(hyst0)
let hyst1 = v(hyst1)
set wr_singlescale
set wr_vecnames
* twelve digits, so that short steps next to breakpoints keep distinct times in the file
set numdgt=12
wrdata hyst.dat inm vref pump vin hyst0 hyst1
.endc
.end
