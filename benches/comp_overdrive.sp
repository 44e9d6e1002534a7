Leira comparator: delay against overdrive beyond both trips of code 01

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

* code 01
vhyst0 hyst0_source 0 {vdd}
vhyst1 hyst1_source 0 0
rhyst0 hyst0_source hyst0 1k
rhyst1 hyst1_source hyst1 1k

* a ramp run finds the trips, and the control block hands them to a step run
* the trips below are placeholders that the ramp run replaces
.param ramp_delay=0 step_delay=1
.param u=0.704 l=0.696

* ramp run: 8 us at 20 mV below the reference, then 0.25 mV/us up to 20 mV above and back
* in the step run the delay holds this source at 0.68 V
vramp ramp_source 0 pwl(0 0.68 8u 0.68 168u 0.72 328u 0.68 336u 0.68) td={ramp_delay}

* step run, on top of the 0.68 V above, with 1 ns edges, for 2, 3, 5, 7, 10, 20, 30 and 50 mV:
* from 40 mV below the upper trip to the overdrive above it, then from 40 mV above the lower
* trip to the overdrive below it, 300 ns before each step and 500 ns after it
vstep inm_source ramp_source pwl(0 0
+ 1n {u-0.04-0.68} 300n {u-0.04-0.68} 301n {u+0.002-0.68} 800n {u+0.002-0.68}
+ 801n {l+0.04-0.68} 1100n {l+0.04-0.68} 1101n {l-0.002-0.68} 1600n {l-0.002-0.68}
+ 1601n {u-0.04-0.68} 1900n {u-0.04-0.68} 1901n {u+0.003-0.68} 2400n {u+0.003-0.68}
+ 2401n {l+0.04-0.68} 2700n {l+0.04-0.68} 2701n {l-0.003-0.68} 3200n {l-0.003-0.68}
+ 3201n {u-0.04-0.68} 3500n {u-0.04-0.68} 3501n {u+0.005-0.68} 4000n {u+0.005-0.68}
+ 4001n {l+0.04-0.68} 4300n {l+0.04-0.68} 4301n {l-0.005-0.68} 4800n {l-0.005-0.68}
+ 4801n {u-0.04-0.68} 5100n {u-0.04-0.68} 5101n {u+0.007-0.68} 5600n {u+0.007-0.68}
+ 5601n {l+0.04-0.68} 5900n {l+0.04-0.68} 5901n {l-0.007-0.68} 6400n {l-0.007-0.68}
+ 6401n {u-0.04-0.68} 6700n {u-0.04-0.68} 6701n {u+0.01-0.68} 7200n {u+0.01-0.68}
+ 7201n {l+0.04-0.68} 7500n {l+0.04-0.68} 7501n {l-0.01-0.68} 8000n {l-0.01-0.68}
+ 8001n {u-0.04-0.68} 8300n {u-0.04-0.68} 8301n {u+0.02-0.68} 8800n {u+0.02-0.68}
+ 8801n {l+0.04-0.68} 9100n {l+0.04-0.68} 9101n {l-0.02-0.68} 9600n {l-0.02-0.68}
+ 9601n {u-0.04-0.68} 9900n {u-0.04-0.68} 9901n {u+0.03-0.68} 10400n {u+0.03-0.68}
+ 10401n {l+0.04-0.68} 10700n {l+0.04-0.68} 10701n {l-0.03-0.68} 11200n {l-0.03-0.68}
+ 11201n {u-0.04-0.68} 11500n {u-0.04-0.68} 11501n {u+0.05-0.68} 12000n {u+0.05-0.68}
+ 12001n {l+0.04-0.68} 12300n {l+0.04-0.68} 12301n {l-0.05-0.68} 12800n {l-0.05-0.68}) td={step_delay}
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
set wr_singlescale
set wr_vecnames
* twelve digits, so that short steps next to breakpoints keep distinct times in the file
set numdgt=12

* ramp run
tran 10n 336u 0 20n
let inm = v(inm)
let vref = v(vref)
let pump = v(pump)
let vin = v(vin)
let hyst0 = v(hyst0)
let hyst1 = v(hyst1)
wrdata overdrive_ramp.dat inm vref pump vin hyst0 hyst1

* trips, where pump crosses half the supply
let half = vin[0] / 2
meas tran upper find v(inm) when v(pump)=$&half fall=1
meas tran lower find v(inm) when v(pump)=$&half rise=1
alterparam u = $&upper
alterparam l = $&lower
alterparam ramp_delay = 1
alterparam step_delay = 0
reset

* step run
tran 10p 12.8u 0 0.5n
let inm = v(inm)
let vref = v(vref)
let pump = v(pump)
let vin = v(vin)
wrdata overdrive_step.dat inm vref pump vin
.endc
.end
