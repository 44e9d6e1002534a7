# Converter run time on the drawn power path

With power_stage, flying_cap and drivers simulated from their extracted layouts, the cells of the converter deck hold 464 device instances, among them the 84 single-finger switches of the drawn stage and the drivers' 187 wire capacitors. In the CI run of commit 68a379a the six converter runs, the three model benches and the comparator's 30 mismatch samples shared the 8 cores, and each converter run took 470 to 536 s. The run at ss_cold had not finished when the bench's 10-minute time-out ended it, so signoff voided every converter row at that corner and the configuration failed.

Fix: the converter bench's time-out is 25 minutes and the model bench's 30, which leaves room over the slowest run seen on a loaded machine. The plan's target of 4 minutes for one converter run is not met and stays in signoff/pending with its figure. A shorter run would need fewer extracted devices, for example the switches' fingers merged into one device each in a netlist of the project's own, which was not tried.

The same CI run also showed that a fault rerunning the whole model bench at every corner doubles the time of the fault stage, because the model bench runs its own transistor converter beside the model. The model's ripple row now reads the bench model_blocks, which runs the block decks and the model alone (about 2 minutes at tt), so the flying capacitor's fault reruns only that.
