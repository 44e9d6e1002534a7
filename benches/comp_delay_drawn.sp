Leira comparator, drawn: delay 10 mV beyond each trip and on the loop's ramps through both trips, every code, comparator and hyst_mirror alone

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

* 9 kohm for the powerdown cell's bias switch, its 45 mV at 5 uA at ss_cold
rswitch ibias_pin ibias 9k

* reference through 1 kohm, 5 pF at the pin
vref_source vref_source 0 0.7
rref vref_source vref 1k
cref vref 0 5p

* a ramp run finds the trips, and the control block hands them to a step run
* the trips below are placeholders that the ramp run replaces
.param seg=336u lag=100n ramp_delay=0 step_delay=1
.param u0=0.702 l0=0.698 u1=0.704 l1=0.696 u2=0.706 l2=0.694 u3=0.708 l3=0.692

* codes 00, 01, 10, 11 in turn, one segment each, switched 100 ns into it
vhyst0 hyst0_source 0 pwl(0 0 {seg+lag} 0 {seg+lag+1n} {vdd} {2*seg+lag} {vdd} {2*seg+lag+1n} 0
+ {3*seg+lag} 0 {3*seg+lag+1n} {vdd})
vhyst1 hyst1_source 0 pwl(0 0 {2*seg+lag} 0 {2*seg+lag+1n} {vdd})
rhyst0 hyst0_source hyst0 1k
rhyst1 hyst1_source hyst1 1k

* ramp run: each code 8 us at 20 mV below the reference, then 0.25 mV/us up to 20 mV above and back
* in the step run the delay holds this source at 0.68 V
vramp ramp_source 0 pwl(0 0.68
+ 8u 0.68 168u 0.72 328u 0.68 344u 0.68 504u 0.72 664u 0.68
+ 680u 0.68 840u 0.72 1000u 0.68 1016u 0.68 1176u 0.72 1336u 0.68 1344u 0.68) td={ramp_delay}

* step run, on top of the 0.68 V above, with 1 ns edges, for each code in its 2.4 us:
* from 40 mV below the upper trip to 10 mV above it, from 40 mV above the lower trip to
* 10 mV below it, then from 38 mV below the upper trip to 12 mV above it
* then the loop's ramps: down at 0.5 mV/ns from there to 20 mV below the lower trip,
* and after 200 ns up at 1.3 mV/ns to 20 mV above the upper trip
.param rate_lower=0.5e6 rate_upper=1.3e6
vstep inm_source ramp_source pwl(0 0
+ 1n {u0-0.04-0.68} 400n {u0-0.04-0.68} 401n {u0+0.01-0.68} 600n {u0+0.01-0.68}
+ 601n {l0+0.04-0.68} 1000n {l0+0.04-0.68} 1001n {l0-0.01-0.68} 1200n {l0-0.01-0.68}
+ 1201n {u0-0.038-0.68} 1500n {u0-0.038-0.68} 1501n {u0+0.012-0.68} 1700n {u0+0.012-0.68}
+ {1.7e-06+(u0-l0+0.032)/rate_lower} {l0-0.02-0.68} 2000n {l0-0.02-0.68}
+ {2e-06+(u0-l0+0.04)/rate_upper} {u0+0.02-0.68} 2400n {u0+0.02-0.68}
+ 2401n {u1-0.04-0.68} 2800n {u1-0.04-0.68} 2801n {u1+0.01-0.68} 3000n {u1+0.01-0.68}
+ 3001n {l1+0.04-0.68} 3400n {l1+0.04-0.68} 3401n {l1-0.01-0.68} 3600n {l1-0.01-0.68}
+ 3601n {u1-0.038-0.68} 3900n {u1-0.038-0.68} 3901n {u1+0.012-0.68} 4100n {u1+0.012-0.68}
+ {4.1e-06+(u1-l1+0.032)/rate_lower} {l1-0.02-0.68} 4400n {l1-0.02-0.68}
+ {4.4e-06+(u1-l1+0.04)/rate_upper} {u1+0.02-0.68} 4800n {u1+0.02-0.68}
+ 4801n {u2-0.04-0.68} 5200n {u2-0.04-0.68} 5201n {u2+0.01-0.68} 5400n {u2+0.01-0.68}
+ 5401n {l2+0.04-0.68} 5800n {l2+0.04-0.68} 5801n {l2-0.01-0.68} 6000n {l2-0.01-0.68}
+ 6001n {u2-0.038-0.68} 6300n {u2-0.038-0.68} 6301n {u2+0.012-0.68} 6500n {u2+0.012-0.68}
+ {6.5e-06+(u2-l2+0.032)/rate_lower} {l2-0.02-0.68} 6800n {l2-0.02-0.68}
+ {6.8e-06+(u2-l2+0.04)/rate_upper} {u2+0.02-0.68} 7200n {u2+0.02-0.68}
+ 7201n {u3-0.04-0.68} 7600n {u3-0.04-0.68} 7601n {u3+0.01-0.68} 7800n {u3+0.01-0.68}
+ 7801n {l3+0.04-0.68} 8200n {l3+0.04-0.68} 8201n {l3-0.01-0.68} 8400n {l3-0.01-0.68}
+ 8401n {u3-0.038-0.68} 8700n {u3-0.038-0.68} 8701n {u3+0.012-0.68} 8900n {u3+0.012-0.68}
+ {8.9e-06+(u3-l3+0.032)/rate_lower} {l3-0.02-0.68} 9200n {l3-0.02-0.68}
+ {9.2e-06+(u3-l3+0.04)/rate_upper} {u3+0.02-0.68} 9600n {u3+0.02-0.68}) td={step_delay}
rinm inm_source inm 100

* powerdown levels of an enabled converter, each through 1 kohm
vpd pd_source 0 0
rpd pd_source pd 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source pdb 1k

* hysteresis mirror and comparator, with the wire loads of the top level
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

* pump loaded as by the clock gate's enable nand, its enable high, on a supply of its own
vgate_supply gate_supply 0 {vdd}
xenn1 enb pump en1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn2 en1 gate_supply 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp1 enb pump gate_supply gate_supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp2 enb gate_supply gate_supply gate_supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_enb enb 0 2f

.save v(inm) v(vref) v(pump) v(vin) v(hyst0) v(hyst1)

* gear integration, because trapezoidal steps ring at the trips of a slow ramp
.options method=gear

.control
set wr_singlescale
set wr_vecnames
* twelve digits, so that short steps next to breakpoints keep distinct times in the file
set numdgt=12

* ramp run
tran 10n 1344u 0 20n
let inm = v(inm)
let vref = v(vref)
let pump = v(pump)
let vin = v(vin)
let hyst0 = v(hyst0)
let hyst1 = v(hyst1)
wrdata delay_ramp.dat inm vref pump vin hyst0 hyst1

* trips, where pump crosses half the supply, one pair for each code in turn
let half = vin[0] / 2
meas tran upper0 find v(inm) when v(pump)=$&half fall=1
meas tran lower0 find v(inm) when v(pump)=$&half rise=1
meas tran upper1 find v(inm) when v(pump)=$&half fall=2
meas tran lower1 find v(inm) when v(pump)=$&half rise=2
meas tran upper2 find v(inm) when v(pump)=$&half fall=3
meas tran lower2 find v(inm) when v(pump)=$&half rise=3
meas tran upper3 find v(inm) when v(pump)=$&half fall=4
meas tran lower3 find v(inm) when v(pump)=$&half rise=4
alterparam u0 = $&upper0
alterparam l0 = $&lower0
alterparam u1 = $&upper1
alterparam l1 = $&lower1
alterparam u2 = $&upper2
alterparam l2 = $&lower2
alterparam u3 = $&upper3
alterparam l3 = $&lower3
alterparam seg = 2.4u
alterparam ramp_delay = 1
alterparam step_delay = 0
reset

* step run
tran 10p 9.6u 0 0.5n
let inm = v(inm)
let pump = v(pump)
let vin = v(vin)
let hyst0 = v(hyst0)
let hyst1 = v(hyst1)
wrdata delay_step.dat inm pump vin hyst0 hyst1
.endc
.end
