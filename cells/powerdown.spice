.subckt powerdown VIN VSS BIAS_EN IBIAS_PIN IBIAS VBN PD PDB HOLD

* every pfet is 0.18 um long because the 0.15 um bin leaks about 100 nA/um at ff_hot

* enable decode
* minimum inverter, because pd is static in use and its slow edge on the clamps does no harm
xpdn PD BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp PD BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pdb drives the comparator clamps and the bias switch, about 20 fF
xpdbn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdbp PDB PD VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* hold gets its own stage so that the non-overlap load stays off pdb
xholdn HOLD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdp HOLD PDB VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bias switch
* a lone nfet passes 5 uA at 0.7 V with about 45 mV of drop at ss_cold, and a parallel pfet would add little there but leakage
xsw IBIAS_PIN PDB IBIAS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror gate clamp
* minimum width, it only discharges the mirror gates
xclamp VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends powerdown
