Leira model: clock path, non-overlap, drivers and power stage pumping a held rail in single-cycle bursts

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* supply, 0.5 ohm and 1 nF at the pin, then one meter each for the stage, the drive and the clock path
vsupply supply 0 {vdd}
rsupply supply vin_pin 0.5
cdecouple vin_pin 0 1n
vmeter_stage vin_pin vin_stage 0
vmeter_drive vin_pin vin_drive 0
vmeter_clock vin_pin vin_clock 0

* 50 mhz clock through a kit buffer on its own supply, rising edges at 10 ns + k 20 ns
vclock_supply clock_supply 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclockbuf clock_source 0 0 clock_supply clock_supply clk sky130_fd_sc_hd__clkbuf_4

* pump high across one low half of the clock in every four periods, so the gate passes one cycle in four,
* then low from 1600 ns so that only the clock path runs
vpump pump_source 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 80n 0) r=0
vpump_stop pump_gate 0 pwl(0 {vdd} 1600n {vdd} 1600.1n 0)
bpump pump_ideal 0 v = v(pump_source) * v(pump_gate) / {vdd}
rpump pump_ideal pump 1k

* clock and with en, the sequencer's clock gate stopped by ready, and the analog clock gate
xclkand clk vin_clock 0 0 vin_clock vin_clock clkg sky130_fd_sc_hd__and2_2
xseqgate clkg 0 0 0 vin_clock vin_clock clks sky130_fd_sc_hd__dlclkp_1
xcg vin_clock 0 clkg pump vin_clock gclk clock_gate

* non-overlap, drivers, power stage and flying capacitor, the rail held at the reference
xnov vin_drive 0 gclk 0 ph1 ph2 nonoverlap
xdrv vin_drive 0 ph1 ph2 g1 g2 g3 g4 drivers
xstage vin_stage vss_stage vout ct cb g1 g2 g3 g4 power_stage
vmeter_vss vss_stage 0 0
xfly ct cb flying_cap
vrail rail 0 0.7
vmeter_out vout rail 0

* wire loads and bottom plate, as in the top level
@WIRES@

.ic v(ct)=0.7 v(cb)=0
.save v(gclk) v(clkg) v(g1) v(g2) v(g3) v(g4) v(ct) v(cb) v(vout) v(vin_pin)
.save i(vmeter_stage) i(vmeter_drive) i(vmeter_clock) i(vmeter_out) i(vmeter_vss)
.options method=gear

.control
tran 10p 2000n 0 50p
let gclk = v(gclk)
let clkg = v(clkg)
let g1 = v(g1)
let g2 = v(g2)
let g3 = v(g3)
let g4 = v(g4)
let ct = v(ct)
let cb = v(cb)
let vout = v(vout)
let vin = v(vin_pin)
let istage = i(vmeter_stage)
let idrive = i(vmeter_drive)
let iclock = i(vmeter_clock)
let iout = i(vmeter_out)
let ivss = i(vmeter_vss)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata stage.dat gclk clkg g1 g2 g3 g4 ct cb vout vin istage idrive iclock iout ivss
.endc
.end
