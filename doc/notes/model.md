# Real-number model

The real-number model of Leira is the module leira_model in model/leira.sv. It runs in Icarus (`iverilog -g2012`) with the sequencer's own RTL inside it as u_sequencer, and holds each analog block as the few equations that set the rail. A fixed step of 20 ps integrates the stage, the flying capacitor and the output, and every other block is logic with delays.

| Port | Direction | Description |
|---|---|---|
| clk | input | bench clock, 50 MHz |
| en | input | low is power-down, as the macro's EN |
| hyst[1:0] | input | hysteresis code |
| vout | output, real | the rail in volts |
| pump | output | comparator output, high while the rail is low |
| bias_en, clken, ready | output | the sequencer's outputs |

## Blocks

The clock is ANDed with EN. The sequencer's clock passes a latch-based gate enabled by PUMP or NOT READY, which is kept in an always block of its own. The sequencer sees EN high for the first picosecond, as in the d_cosim wrapper, so that a low EN at time zero clears it.

The pump timer of the logic raises TIMEOUT once PUMP has stayed high for timeout_ns, and drops it as soon as PUMP falls, which clears the sequencer's READY register without the clock. Each PUMP rise starts the time-out afresh. PUMP is held low while BIAS_EN is low, so the timer's power-down state needs no model of its own.

The comparator sets PUMP when the rail falls below VREF plus the code's lower trip and clears it above VREF plus the upper trip. PUMP follows that decision by a transport delay, one for each edge and code, and rests low while BIAS_EN is low. The clock gate is a latch transparent while the clock is low, so GCLK is the clock while PUMP and CLKEN are high and never glitches.

Both phases end a phase delay after their GCLK edge and the next phase starts a dead time later. The stage rests in the parallel phase while GCLK is stopped, and HOLD (BIAS_EN low) opens every switch. In the series phase the current is (VIN − VFLY − VOUT) / (0.5 ohm + R1 + R3), the 0.5 ohm being the bench's source. In the parallel phase it is (VFLY − VOUT) / (R2 + R4). It charges or discharges the flying capacitor and, less the load of 1 mA × tanh(VOUT / 50 mV), the 2 nF output.

S3 closes before S1, so each series phase first shares the rail's charge with the load on CB (bottom plate, wire and switch junctions). S4 closes before S2, so each parallel phase dumps that charge to VSS.

The input current is the series-phase current, the quiescent current of comparator, mirror and bias (one value with PUMP high, one with it low, IBIAS included), a charge for every GCLK cycle (clock gate output, non-overlap, drivers and switch gates) and a charge for every clock cycle (the AND gate, the sequencer's clock gate and the clock gate's input).

## Parameters

Each parameter is a plusarg, and its default is the figure of the model testbench's block runs at tt. The testbench (`model` in signoff/leira.toml, model/bench.py) takes them at each corner from its own decks in model/decks, with the corner's models, supply and temperature, and the comparator and hyst_mirror from their extracted layouts.

| Parameter | Block run |
|---|---|
| upperNN_mv, lowerNN_mv | comparator and hyst_mirror, INM ramped at 1 mV/us through both trips for each code |
| delay_riseNN_ns, delay_fallNN_ns | the same, INM ramped at 0.5 mV/ns down through the lower trip and at 1.3 mV/ns up through the upper trip, PUMP loaded by a clock_gate |
| iq_pump_ua, iq_idle_ua | the trip run at code 01, supply current in either state |
| r1_ohm to r4_ohm | clock path, non-overlap, drivers, power stage and flying capacitor pumping a rail held at 0.70 V in single-cycle bursts, each switch's ∫v·i / ∫i² over its conduction |
| phase_delay_ns, dead_ns | the same run, switch gates against GCLK |
| qdrive_pc, qclock_pc | the same run, supply charge of the clock path and drive, with GCLK running and stopped |
| cfly_pf | flying_cap alone, top plate stepped by 1 V |
| cb_pf | power_stage with every switch off and the top level's capacitors on CB, CB stepped from 0 to 0.70 V |

timeout_ns is the one parameter that the testbench does not take at the corner. It keeps its default, 306 ns, the pump timer's time-out in ready_stop at tt (`signoff sim signoff/leira.toml ready_stop --corner tt` on commit d70a00a, timer as schematic), because no PUMP run in the converter's regulation comes near it and none of the testbench's figures depends on it. The same bench gives 347 ns at ss_cold and 285 ns at ff_hot.

The testbench then runs the model and its own copy of the converter testbench, on the same stimulus, and prints the difference of their mean rails.

## Agreement

The table below was taken before the comparator's bias was raised by 13/11. doc/model_records.rst holds the same figures for the final cells (`make model-records` at commit 8f75828), and the CI run of commit e3c6ebf gave 1.17, 0.72 and 0.39 mV.

Each row is from `signoff sim signoff/leira.toml model --corner CORNER`, run by `make model-records` on commits 019149d (tt) and ebf5417 (ss_cold, ff_hot), which differ only in how a parameter file is read, with the comparator and hyst_mirror extracted and every other block schematic. The model's mean rail is compared with the transistors' over the same window.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mean rail, model (V) | 0.6994 | 0.6973 | 0.7069 |
| Mean rail, transistors (V) | 0.7009 | 0.6984 | 0.7073 |
| Difference (mV), at most 10 | 1.50 | 1.10 | 0.40 |
| Ripple, model and transistors (mV) | 36.6, 37.0 | 32.2, 37.1 | 49.1, 50.1 |
| Efficiency, model and transistors (%) | 66.2, 66.3 | 70.3, 70.6 | 60.8, 60.5 |

The planted fault tests/faults/flying_cap_unit_side.patch draws the flying capacitor's units 50 um wide in place of 30 um. At ff_hot the model then gives 94.7 mV of ripple against the 80 mV of the row model_ripple, while the mean rails still agree within 0.40 mV (the same command at ff_hot on a patched copy of commit 019149d).

## Limits

The comparator delays are taken on the rail's slopes at 1 mA, so light loads, where the rail falls more slowly, are the least certain. The switch resistances are constants, taken at a rail of 0.70 V. CT's own capacitance is left out, and so is the clamp of CB near −0.65 V in the first cycles of wake-up, which the testbench's figures do not see.
