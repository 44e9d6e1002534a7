Leira comparator: input-referred noise at the lower trip of code 01, from .noise

* supply, 0.5 ohm and 1 nF at the pin
vsupply supply 0 {vdd}
rsupply supply vin_decouple 0.5 noisy=0
cdecouple vin_decouple 0 1n
vmeter vin_decouple vin 0

* bias mirror, reference leg on its own supply, output leg from the vin pin
vbias_ref bias_ref 0 {vdd}
iref bias_gate 0 5u
xpref bias_gate bias_gate bias_ref bias_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias_pin bias_gate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the bench resistors are noiseless, so that the figure holds the comparator and its bias alone
* reference through 1 kohm, 5 pF at the pin
vref_source vref_source 0 0.7
rref vref_source vref 1k noisy=0
cref vref 0 5p

* code 01
vhyst0 hyst0_source 0 {vdd}
vhyst1 hyst1_source 0 0
rhyst0 hyst0_source hyst0 1k noisy=0
rhyst1 hyst1_source hyst1 1k noisy=0

* the rail, first ramped down at 0.25 mV/us to find the lower trip, then held 1 mV above it
* the noise run delays the ramp out of reach, so that only the level source remains
.param level=0.71 ramp_delay=0
vlevel level_source 0 {level} ac 1
vramp inm_source level_source pwl(0 0 8u 0 88u -0.02) td={ramp_delay}
rinm inm_source inm 100 noisy=0

* enabled bias, hysteresis mirror and comparator, with the wire loads of the top level
ven bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en 1k noisy=0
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

* the rail comes down from above, so pump rests low at the operating point
.nodeset v(pump)=0 v(pumpb)={vdd}

* gear integration, because trapezoidal steps ring at the trips of a slow ramp
.options method=gear

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* lower trip, where pump rises as the rail falls
tran 10n 88u 0 20n
let half = v(vin)[0] / 2
meas tran lower find v(inm) when v(pump)=$&half rise=1
let level = lower + 1m
alterparam level = $&level
alterparam ramp_delay = 1
reset

* the operating point must be the pump-low state
op
let pump_v = v(pump)
print pump_v

* first-stage output, referred to the rail input
noise v(xcomp.n1) vlevel dec 20 1k 10G
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
.end
