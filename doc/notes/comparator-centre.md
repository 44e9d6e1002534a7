# Hysteresis centre 1.6 mV low

The first comparator put the midpoint of its trips 1.6 mV below VREF at every code. The second-stage device ran at a different current density from the mirror load, so its threshold sat about 90 mV above the diode node, and the load's output device saw more drain voltage than its diode. The imbalance showed up as a systematic offset.

Fix: the load is a stack of two W = 4 um, L = 0.5 um devices a side, whose VGS tracks the second-stage device within about 4 mV over the corners. The centre is now -0.18 mV at tt, -0.29 mV at ss_cold and +0.09 mV at ff_hot (comp_hyst, schematic).
