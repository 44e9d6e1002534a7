# The flying capacitor's fault once the array is drawn

The planted fault types the flying capacitor's unit as 50 um in place of 30 um and is caught by the model's ripple row. Its patch changed cells/flying_cap.py and cells/flying_cap.spice only. Once flying_cap had its layout key in signoff/leira.toml, every bench simulated the extracted array, which the patch did not touch, so the model's ripple did not move and the CI run of commit 68a379a reported that no item of spec:model_ripple went from pass to fail.

Fix: the slip is now made in layout/flying_cap.tcl as well, as a designer who changed the unit would, so that LVS still matches, and the fault rebuilds the layout before its runs (`build = "make layout"`). The patched tree gives a model ripple of 94.4 mV at ff_hot against the row's 80 mV (`signoff sim signoff/leira.toml model --corner ff_hot` on a patched copy of commit 7a810e7).
