# READY with the clock stopped

READY is a power-good. It rises once PUMP is seen low after the wake-up count, and the sequencer drops it after eight clock periods of unbroken PUMP (ready_q and pump_periods in rtl/sequencer.sv). A pump timer in the logic now drops it as well when PUMP stays high with no clock at all.

## Fault

ready_q was cleared only on a clock edge or by EN low, and the sequencer's clock is CLK through the AND with EN and the latch gate of leira_logic. With EN high, READY high and CLK stopped, the stage stops pumping, the 1 mA load pulls the rail down at 0.5 V/us and the comparator raises PUMP, but no clock edge reaches the count, so READY stayed high however far the rail fell. The sequencer testbench shows it on the real-number model with the timer's time-out set out of reach (`tb/run.sh seq_bench model/leira.sv rtl/sequencer.sv tb/seq_bench.sv +step_ns=0.05 +timeout_ns=100000` on commit d70a00a). READY was still high 600 ns after the last clock edge, and the new clock-stop case failed.

## Fix

The pump timer (cells/ready_timer.spice, schematic only) sits in leira_logic and drives a new sequencer input, TIMEOUT, which clears ready_q asynchronously together with EN. The eight-period count stays the normal drop, because the time-out is well above it at every corner.

| Port | Direction | Description |
|---|---|---|
| VBN | input | gate line of hyst_mirror, at VSS in power-down |
| PUMP | input | comparator output |
| BIAS_EN | input | sequencer output, low in power-down |
| TIMEOUT | output | high once PUMP has stayed high for the time-out, low within about 3 ns of PUMP falling |

A 115 fF MIM capacitor (7.6 um by 7.6 um) is held at VIN by a pfet while PUMP is low. While PUMP is high a switch connects it to one unit of the hyst_mirror array (w=1, l=4, gate on VBN, about 0.45 uA), which ramps it down at about 3.7 mV/ns. A long-channel inverter senses the ramp near 0.67 V, so that the slow ramp draws only a small crowbar current, and a feedback nfet empties the capacitor as soon as the inverter starts to switch. TIMEOUT therefore rises in a few nanoseconds. The feedback acts through the PUMP switch, so the reset pfet never has to overcome it. Because the switch is on the drain side of the unit, nothing draws current while PUMP is low and the timer takes only leakage at rest.

The time-out is C·(VIN − Vsense)/I. The MIM capacitance is 11% high at ss_cold and 11% low at ff_hot, against the lower and higher supply there, so over the corners and crossings the time-out stays between 7% below and 14% above its typical value.

In power-down VBN is at VSS, so a clamp driven by the inverse of BIAS_EN holds the unit's drain at VSS. With PUMP low the capacitor rests at VIN and TIMEOUT is low. With PUMP high the clamp empties the capacitor through the switch and TIMEOUT rests high, with nothing pulling the capacitor up. EN holds the sequencer cleared in both cases.

The timer lets go of the clear within a few nanoseconds of PUMP falling, while pump_low_sync takes two clock edges to follow PUMP, so with the clock running ready_q has a low input when the clear lifts. The flow treats TIMEOUT as a false path, as it does EN and PUMP.

## Results

Each figure below is from `signoff sim signoff/leira.toml BENCH --corner CORNER` on commit d70a00a, with the comparator and hyst_mirror from their layouts and the timer and the rest of the logic as schematics. The column Before is the same command on commit 334daf0, which has no timer. ready_stop runs leira_logic with the sequencer in d_cosim, the timer, and powerdown and hyst_mirror biased from a 5 uA bench mirror. READY rises after a wake-up, a seven-period PUMP burst runs with the clock, and then the clock stops after a falling edge and PUMP rises 20 ns later and stays high.

| Corner | Time-out from PUMP rising (ns) | READY falling after the last CLK edge (ns), at most 500 | READY held through the burst |
|---|---|---|---|
| tt, 1.8 V, 27 C | 305.9 | 326.1 | 1 |
| ss_cold, 1.62 V, -40 C | 347.5 | 367.7 | 1 |
| ff_hot, 1.98 V, 105 C | 284.8 | 305.0 | 1 |
| ss, 1.62 V, 105 C (`--corner ss_cold --at temp=105`) | 310.5 | 330.7 | 1 |
| ff, 1.98 V, -40 C (`--corner ff_hot --at temp=-40`) | 295.2 | 315.4 | 1 |

The shortest time-out, 285 ns, is twice the 140 ns of a seven-period burst and well above the 160 ns count.

| Bench | Figure | Before | After |
|---|---|---|---|
| seq_bench (model) | checks, failures | 1370, 0 | 1417, 0 |
| seq_bench (model) | READY low after the last clock edge, clock-stop case (ns) | | 340.5 |
| seq_reset (RTL) | unknowns | 0 | 0 |
| seq_flow | route violations | 0 | 0 |
| seq_flow | setup slack slow, fast (ns) | 13.475, 14.992 | 13.458, 14.987 |
| seq_flow | hold slack slow, fast (ns) | 0.805, 0.087 | 0.816, 0.091 |
| seq_restart at ff_hot | clean | 1 | 1 |
| powerdown at ff_hot | input current (uA), at most 5 | 0.2637 | 0.2693 |
| logic_power at tt | supply current idle, in bursts (uA) | 2.163, 8.317 | 2.163, 8.427 |
| converter at tt | ready_ok, READY after PUMP falls (ns) | 1, 53.81 | 1, 53.80 |
| converter at tt | mean rail (V), lowest rail (V), ripple (mV) | 0.70095, 0.68051, 36.856 | 0.70095, 0.68051, 36.857 |
| converter at tt | efficiency (%), wake-up (us) | 65.368, 0.8537 | 65.344, 0.8537 |
| model at tt | model less transistors (mV), model's ripple (mV) | 1.17, 36.3 (CI run of e3c6ebf) | 1.166, 36.264 |

The converter's efficiency falls by 0.024 points, and the logic takes 0.11 uA more in bursts. That is the charge the timer takes in each burst: the unit's current while PUMP is high, the unit's drain recharged at each PUMP rise and the extra load on PUMP. Each PUMP rise also lifts VBN by about 2.9 mV, and each fall lowers it by about 1.7 mV, for some 10 ns (ready_stop at tt), because the unit's drain swings with the switch. The converter's rail figures do not move at the fourth digit.

## Limits

The timer is not drawn in this release, so its rows run on the schematic with estimated wire loads. Mismatch was not simulated. One unit has about 4% current mismatch, which moves the time-out by the same share. The real-number model keeps the typical time-out at every corner (doc/notes/model.md).
