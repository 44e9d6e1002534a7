Leira power switches, drawn: on-resistance of S1 to S4 in their own phases, drivers, stage and flying capacitor alone

* supply, 0.5 ohm and 1 nF at the pin
vsupply supply 0 {vdd}
rsupply supply vin 0.5
cdecouple vin 0 1n

* phases at 50 mhz with 0.7 ns between them each way, as nonoverlap gives, through kit buffers
* on a supply of their own
vphase_supply phase_supply 0 {vdd}
vph1 ph1_source 0 pulse(0 {vdd} 0.7n 100p 100p 9.2n 20n)
vph2 ph2_source 0 pulse(0 {vdd} 10.7n 100p 100p 9.2n 20n)
xph1buf ph1_source 0 0 phase_supply phase_supply ph1 sky130_fd_sc_hd__buf_2
xph2buf ph2_source 0 0 phase_supply phase_supply ph2 sky130_fd_sc_hd__buf_2

* rail held at 0.70 V through a meter
vhold hold 0 0.7
vmeter_vout vout hold 0

* ct and cb pass through meters between the stage and the array
xdrv vin 0 ph1 ph2 g1 g2 g3 g4 drivers
xstage vin 0 vout ct cb g1 g2 g3 g4 power_stage
vmeter_ct ct ct_array 0
vmeter_cb cb_array cb 0
xfly ct_array cb_array flying_cap

* top-level wire loads between the cells, as in the leira subcircuit
cw_g1 g1 0 3f
cw_g2 g2 0 3f
cw_g3 g3 0 3f
cw_g4 g4 0 3f
cw_ct ct 0 2f
cw_cb cb 0 2f

.save v(vin) v(vout) v(ct) v(cb) v(g1) v(g2) v(g3) v(g4) i(vmeter_ct) i(vmeter_cb)
.options method=gear

.control
tran 10p 500n 0 50p

* the series phase from 460 ns, the parallel phase from 470 ns, both well after the stage has settled
* each switch is judged halfway between its gate's crossings of 0.5 V
meas tran on1 when v(g1)=0.5 fall=1 td=460n
meas tran off1 when v(g1)=0.5 rise=1 td=460n
meas tran on3 when v(g3)=0.5 rise=1 td=460n
meas tran off3 when v(g3)=0.5 fall=1 td=460n
meas tran on2 when v(g2)=0.5 rise=1 td=465n
meas tran off2 when v(g2)=0.5 fall=1 td=465n
meas tran on4 when v(g4)=0.5 rise=1 td=465n
meas tran off4 when v(g4)=0.5 fall=1 td=465n
let mid1 = (on1 + off1) / 2
let mid2 = (on2 + off2) / 2
let mid3 = (on3 + off3) / 2
let mid4 = (on4 + off4) / 2

* s1 and s3 carry the array's current in the series phase, s2 and s4 in the parallel phase
let across1 = v(vin) - v(ct)
let across2 = v(ct) - v(vout)
let across3 = v(cb) - v(vout)
let across4 = 0 - v(cb)
meas tran vds1 find across1 at=$&mid1
meas tran id1 find i(vmeter_ct) at=$&mid1
meas tran vds3 find across3 at=$&mid3
meas tran id3 find i(vmeter_cb) at=$&mid3
meas tran vds2 find across2 at=$&mid2
meas tran id2 find i(vmeter_ct) at=$&mid2
meas tran vds4 find across4 at=$&mid4
meas tran id4 find i(vmeter_cb) at=$&mid4

let r_s1 = vds1 / id1
let r_s2 = vds2 / (0 - id2)
let r_s3 = vds3 / id3
let r_s4 = vds4 / (0 - id4)
echo "r_s1 = $&r_s1"
echo "r_s2 = $&r_s2"
echo "r_s3 = $&r_s3"
echo "r_s4 = $&r_s4"

* a current in the wrong direction gives a negative figure, and then no highest is printed
if (r_s1 > 0) & (r_s2 > 0) & (r_s3 > 0) & (r_s4 > 0)
  compose resistances values $&r_s1 $&r_s2 $&r_s3 $&r_s4
  let r_max_ohm = vecmax(resistances)
  echo "r_max_ohm = $&r_max_ohm"
end
.endc
.end
