# Hysteresis centre off VREF

The first comparator put the midpoint of its trips 1.6 mV below VREF at every code. The second-stage device ran at a different current density from the mirror load, so its threshold sat about 90 mV above the diode node, and the load's output device saw more drain voltage than its diode. The imbalance showed up as a systematic offset.

Fix: each side of the load is a stack of two L = 0.5 um devices whose VGS tracks the second-stage device over the corners. When the tail went from 20 to 30 uA the centre moved again (+0.65 mV at tt, +1.7 mV at ff_hot), because the load no longer matched the second stage's density, and the load was widened to W = 6 um with two fingers. The centre is now -0.07 mV at tt, -0.80 mV at ss_cold and +0.27 mV at ff_hot (comp_hyst in the CI run of commit bc33b18, schematic).
