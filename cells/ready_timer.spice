.subckt ready_timer VIN VSS VBN PUMP BIAS_EN TIMEOUT

* every pfet is 0.18 um long because the 0.15 um bin leaks about 100 nA/um at ff_hot

* ramp capacitor, held at vin while pump is low
* 115 fF discharged by one unit from vin to the sense threshold gives about 300 ns at tt
xcap ramp VSS sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xreset ramp PUMP VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharge while pump is high, one hyst_mirror unit of about 0.45 ua
* the switch sits on the drain side, where its edges reach vbn only through the unit's drain
xswitch ramp PUMP sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit sink VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamp of the unit's drain, which the unit no longer holds with vbn at vss
* with pump high in power-down the clamp empties the ramp through the switch, so timeout rests high
* there, and with nothing pulling the ramp up no current flows
xbiasn bias_n BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbiasp bias_n BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp sink bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense, long channel for a small crowbar current on the slow ramp
xsensen expired ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsensep expired ramp VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* snap: once the sense starts to switch, this empties the ramp, so the sense passes its threshold
* in a few nanoseconds; pump low opens the switch, so the reset never fights it
xsnap sink expired VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
xbuf1n expired_n expired VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1p expired_n expired VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2n TIMEOUT expired_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2p TIMEOUT expired_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends ready_timer
