Leira comparator and hysteresis mirror: loop gain of the first-stage clamps and of the mirror's diode

* the comp_loop command adds the kit header and the cells, with each loop opened for injection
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

* the rail 20 mV above or below the reference, one resting state of the comparator each
.param level=0.72
.param vac_comparator=0 iac_comparator=0 vac_mirror=0 iac_mirror=0
vlevel inm_source 0 {level}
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

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* comparator with pump low, then with pump high
* each state: its operating point, then voltage and current injection at the second stage's gate
alterparam level = 0.72
alterparam vac_comparator = 1
alterparam iac_comparator = 0
reset
op
let pump_v = v(pump)
print pump_v
ac dec 20 1k 10G
let forward_re = real(v(xcomp.loop_load))
let forward_im = imag(v(xcomp.loop_load))
let back_re = real(v(xcomp.n1))
let back_im = imag(v(xcomp.n1))
wrdata comparator_low_voltage.dat forward_re forward_im back_re back_im
alterparam vac_comparator = 0
alterparam iac_comparator = 1
reset
ac dec 20 1k 10G
let source_re = real(i(v.xcomp.vloop))
let source_im = imag(i(v.xcomp.vloop))
wrdata comparator_low_current.dat source_re source_im

alterparam level = 0.68
alterparam vac_comparator = 1
alterparam iac_comparator = 0
reset
op
let pump_v = v(pump)
print pump_v
ac dec 20 1k 10G
let forward_re = real(v(xcomp.loop_load))
let forward_im = imag(v(xcomp.loop_load))
let back_re = real(v(xcomp.n1))
let back_im = imag(v(xcomp.n1))
wrdata comparator_high_voltage.dat forward_re forward_im back_re back_im
alterparam vac_comparator = 0
alterparam iac_comparator = 1
reset
ac dec 20 1k 10G
let source_re = real(i(v.xcomp.vloop))
let source_im = imag(i(v.xcomp.vloop))
wrdata comparator_high_current.dat source_re source_im
alterparam vac_comparator = 0
alterparam iac_comparator = 0

* mirror diode, injection between the gate tie and the gates
alterparam level = 0.72
alterparam vac_mirror = 1
reset
ac dec 20 1k 10G
let forward_re = real(v(vbn))
let forward_im = imag(v(vbn))
let back_re = real(v(xmirror.loop_source))
let back_im = imag(v(xmirror.loop_source))
wrdata mirror_voltage.dat forward_re forward_im back_re back_im
alterparam vac_mirror = 0
alterparam iac_mirror = 1
reset
ac dec 20 1k 10G
let source_re = real(i(v.xmirror.vloop))
let source_im = imag(i(v.xmirror.vloop))
wrdata mirror_current.dat source_re source_im
.endc
.end
