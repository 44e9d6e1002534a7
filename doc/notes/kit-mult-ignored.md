# mult= on a kit device gives one device

A scratch run of the power stage with `mult=4` on a kit MOSFET gave exactly the current of one device, while `m=4` gave four times. Every cell therefore sizes its devices by width and fingers (nf) or by repeated instances, and uses neither.

A related trap: ngspice picks the model bin by the total width but evaluates it at the finger width. A driver nfet of w=5.46 with nf=2 stopped at ff_hot with a negative mobility. Fingers are used only where each finger is at least 7 um wide, and smaller devices have nf=1.
