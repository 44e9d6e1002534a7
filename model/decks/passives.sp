Leira model: flying capacitance, and the load on the bottom-plate node with every switch off

.include @HEADER@
.include @NETLIST@

* flying capacitor alone, top plate stepped by 1 V with the bottom plate held through a meter
vtop top 0 pwl(0 0 10n 0 20n 1 40n 1)
vmeter_fly bottom 0 0
xfly top bottom flying_cap

* power stage off (g1 at vin, the rest at vss), cb ramped from vss to the reference and back
* a copy of the array has its top plate driven with cb from its own source, so the meter sees only its bottom plate
vsupply vin 0 {vdd}
vrail vout 0 0.7
vct ct 0 {vdd}
vcb cb_source 0 pwl(0 0 10n 0 20n 0.7 40n 0.7)
vmeter_cb cb_source cb 0
xstage vin 0 vout ct cb vin 0 0 0 power_stage
vfollow plate 0 pwl(0 0 10n 0 20n 0.7 40n 0.7)
xfly_load plate cb flying_cap

* wire loads on cb, as in the top level
@WIRES@

.save v(top) v(cb) i(vmeter_fly) i(vmeter_cb)
.options method=gear

.control
tran 10p 40n 0 50p
let top = v(top)
let cb = v(cb)
let ifly = i(vmeter_fly)
let icb = i(vmeter_cb)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata passives.dat top cb ifly icb
.endc
.end
