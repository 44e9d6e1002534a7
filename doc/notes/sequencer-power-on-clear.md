# Sequencer start with EN tied high

The sequencer's flip-flops clear only while EN is low, so with EN tied high they power up in any state, and two kinds of start went wrong. A READY that came up high with BIAS_EN low closed the sequencer's own clock gate, which READY_N enables, so the macro stayed with READY high, the bias off and the rail at 0 V until EN was pulsed. A count that came up near 31 with BIAS_EN low raised CLKEN one cycle after the bias and READY a cycle or two later with the rail still at 0 V, because PUMP rests low while the bias is off.

## Fix

Each output is held low unless the stage before it agrees, and the count starts again whenever the bias is off:

| Signal | Rule |
|---|---|
| BIAS_EN | en_sync, as before |
| CLKEN | clken_q and BIAS_EN; clken_q and the count clear on any clock edge with BIAS_EN low |
| READY | ready_q and CLKEN; ready_q clears on any clock edge with CLKEN low |
| sequencer clock | passes the kit clock gate while PUMP is high or READY is low (one sky130_fd_sc_hd__nand2b_1 in leira_logic) |

A start with every register in the "done" state (bias on, count full, CLKEN and READY high) and the rail at 0 V can't be told from a converter in regulation by the registers alone. READY is therefore also a power-good. A 3-bit count, pump_periods, counts sequencer clock edges while PUMP stays high, and ready_q clears on the eighth. The longest regulation burst is 3 pulses (ss_cold, 1 mA), so a healthy rail never gets there. READY sets again when PUMP is next seen low with CLKEN high. While READY is high the clock runs only with PUMP high, so the sequencer never samples PUMP falling, and pump_periods is cleared directly by a low PUMP through its asynchronous clear instead. PUMP reaches the latch of the sequencer's clock gate asynchronously, as it already does in the converter's own clock gate, and the release of that clear is asynchronous too, which can cost one count of the eight. The flow's constraints must treat both as asynchronous paths.

## Bound

From any start READY can be wrong only until PUMP has been high for eight sequencer clock edges, that is the comparator's first decision (within one clock period of power-up) plus 8 periods, 9 periods or 180 ns in all. The bound covers only a READY that comes from the starting state itself, that is one high at power-up or set by one of the first two clock edges after the comparator's first decision, which still read the synchroniser's starting contents. A READY set later with the rail more than 20 mV below VREF is a failure at any time.

## Results

`signoff sim signoff/leira.toml seq_bench --corner tt` (real-number model at its typical parameters, sequencer RTL) powers up 300 times with EN high, from 8 chosen states and 292 seeded random states of the registers and the clock gate's latch. It gave failures = 0, a worst wrong READY of 8.25 periods against the bound of 9, and READY up at most 970 ns after power-up. A scratch run of the same bench on the previous sequencer and clock gate gave 355 failures. In 230 starts READY stayed high with the rail low past the bound, in 115 of them to the end of the run with the sequencer clock stopped (79 with the bias off), and 10 starts set READY from a PUMP low left over from power-down.

With the new logic and leira_logic, `signoff sim signoff/leira.toml converter --corner tt` (extracted comparator and hyst_mirror, other blocks schematic) gave a wake-up of 0.854 us, ready_ok = 1, regulating = 1 and 66.22% efficiency, against 66.28% from the same bench before the change. The small drop fits the clock gate's output now switching during bursts.

## Cost

The sequencer runs as d_cosim in the converter bench, so the efficiency rows leave out its 14 flip-flops, which are now clocked once a burst. benches/logic_power.sp runs leira_logic with the flow's gate netlist of the sequencer as kit cells, wakes it, and then drives PUMP high for one period in four, the burst rate at tt. `signoff sim signoff/leira.toml logic_power --corner tt` at commit e3c6ebf, with the flow's final gate netlist, gave 2.2 uA from VIN with PUMP low and READY high, and 8.3 uA with the bursts, so the clocking during bursts costs 6.2 uA, about 0.7 points of efficiency at 1 mA (5.1 uA at ss_cold, 7.9 uA at ff_hot).
