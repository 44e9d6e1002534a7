# Leakage of the flow's delay cells at slow and hot

With the sequencer's gate netlist in the powerdown bench, the slow-and-hot crossing (ss, 1.62 V, 105 C) drew 4.58 uA in power-down against 0.008 uA before the logic was counted (`make crossings` at commit 1bedf4d), while ff_hot drew only 0.26 uA. A scratch operating point of that run, with a meter on each supply branch of leira_logic, put 4.57 uA in the 14 delay cells (sky130_fd_sc_hd__dlygate4sd3_1 and clkdlybuf4s15_1) that the flow had added to repair hold at the fast corner.

Cause: without the start-up file's ng_nomodcheck, ngspice stops on the kit's slow model of the pfet_01v8_hvt bin that these cells use, because its Dsub and Pclm are negative, which BSIM4 treats as fatal. With the check off, that bin conducts about 0.33 uA a cell at 105 C. The other cells of the netlist use other bins.

Fix: flow/config.mk keeps the delay cells out of the flow (DONT_USE_CELLS), so hold is repaired with plain buffers. The flow still routes with no violation and meets hold at the fast corner with 0.087 ns to spare (`make flow`). `signoff sim signoff/leira.toml powerdown` then gives 0.0086 uA at the slow-and-hot crossing (`--corner ss_cold --at temp=105`) and 0.264 uA at ff_hot, on the extracted comparator and hyst_mirror and the flow's new gate netlist.
