# Model bench missing a kit cell

After the sequencer's clock gate took a sky130_fd_sc_hd__nand2b_1 in place of an inverter, `make model-records` stopped at tt: the model bench's own converter deck failed with "unknown subckt" for that cell (`signoff sim signoff/leira.toml model --corner tt`, commit 9fbed97).

Cause: the bench wrote the kit cells that its decks need from a fixed list of names, because $SIGNOFF_NETLIST holds only the project's cells. The list still named inv_1 and not nand2b_1.

Fix: model/bench.py now takes the names from the top netlist, the converter bench and its own decks, and a test checks that every kit cell named in cells/leira.spice is among them. The model bench then met model_agreement at every corner in `make model-records` (commit 8f75828) and in CI.
