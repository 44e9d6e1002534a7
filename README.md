# Leira

Leira is a hard-macro 2:1 switched-capacitor step-down converter for SKY130. It makes a 0.70 V retention rail at up to 1 mA from a 1.62 to 1.98 V input. A series-parallel stage with a 100 pF MIM flying capacitor runs from a 50 MHz clock, and the clock is gated by a two-stage comparator under lower-bound hysteretic control, so the stage pumps only while the rail is below VREF less half the hysteresis. The comparator's hysteresis is set by a 2-bit code to 4, 8, 12 or 16 mV, centred on VREF, by the tail current of a small cross-fed secondary pair. A wake-up sequencer in SystemVerilog releases the bias, waits 32 clock cycles, ungates the clock and raises READY once the rail has reached its upper trip. READY then acts as a power-good and falls if the pump runs for eight clock periods without a break, or, should the clock stop, once a pump timer has seen PUMP high for about 300 ns.

The reference manual is doc/datasheet.rst. It holds the ports, the operating conditions, the electrical characteristics over the corners and the main curves.

```
 VREF ──►┌────────────┐ PUMP ┌────────────┐ GCLK ┌────────────┐ PH1,PH2 ┌─────────┐ G1..G4 ┌─────────────┐
 VOUT ──►│ comparator │─────►│ clock_gate │─────►│ nonoverlap │────────►│ drivers │───────►│ power_stage │──► VOUT
         └────────────┘  │   └────────────┘      └────────────┘         └─────────┘        └─────────────┘
     IBP ▲   ITH ▲  PD   │     ▲ CLKG ▲ CLKEN          ▲ HOLD                               CT │       │ CB
         ┌─────────────┐ │     │      │                │                              ┌──────┴───────┴─┐
 IBIAS ─►│ hyst_mirror │◄┼─ HYST[1:0] │       ┌────────┴──┐                           │   flying_cap   │
         └─────────────┘ │            │       │ powerdown │◄─ BIAS_EN                 └────────────────┘
                 ▲ VBN   ▼            │       └───────────┘        ▲
                 └── PD  ┌────────────┴─────────────┐              │
                         │ sequencer (SystemVerilog) │──────────────┘
  EN, CLK ──► AND (CLKG)►│ BIAS_EN, CLKEN, READY     │──► READY
                         └───────────────────────────┘
```

## Results

Every figure below is from one run of `bash .ci/run` (which runs `make test`) on a clean clone of commit 63f7d11, on 2026-12-26, unless its row names another run. The column Source says what was simulated. "Extracted" means that the comparator, hyst_mirror, power_stage, flying_cap and drivers were simulated from their drawn layouts (Magic extraction, capacitance only), with clock_gate, nonoverlap, powerdown and the logic from their schematics with estimated wire loads. The converter rows come from the whole macro with the sequencer in d_cosim, and the power-down row from the whole macro with the sequencer as the flow's gate netlist of kit cells. Efficiency is taken at 1.8 V at every corner, as the specification asks. The kit's models are stated for 0 to 1.95 V, so every ff_hot figure lies 30 mV past them.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Comparator delay, 10 mV beyond each trip (ns) | at most 10 | extracted | 3.79 | 6.90 | 4.49 |
| Hysteresis, code 00 / 01 / 10 / 11 (mV) | 4 / 8 / 12 / 16, within 35% | extracted | 3.92 / 7.81 / 11.74 / 15.60 | 3.01 / 6.32 / 9.62 / 12.94 | 4.52 / 9.00 / 13.46 / 17.98 |
| Hysteresis monotonic in code | 1 | extracted | 1 | 1 | 1 |
| Trip midpoint less VREF, worst code (mV) | within ±2 | extracted | +0.07 | -0.51 | +0.32 |
| Offset sigma, code 01, 30 mismatch samples (mV) | at most 4 | extracted | 2.18 | | |
| Highest input common mode keeping the tail within 10% (V) | at least 0.75 | extracted | 1.144 | 0.779 | 1.522 |
| Comparator, mirror and bias current, code 11 (uA) | at most 60 at tt | extracted | 57.7 | 55.2 | 59.5 |
| PUMP fall after a 12 mV upper-trip step (ns) | at most 5 at ff_hot, and at ss and 1.62 V with 105 C | extracted | 3.58 | 2.45 (4.82 at 105 C) | 4.28 |
| Mean rail at 1 mA, code 01 (V) | 0.68 to 0.76 | extracted | 0.7015 | 0.6989 | 0.7083 |
| Ripple at 1 mA, code 01 (mV) | at most 80 (stretch 50 at 1.8 V) | extracted | 40.0 | 39.2 | 52.9 |
| Lowest rail in regulation (V) | at least 0.665 | extracted | 0.6803 | 0.6790 | 0.6804 |
| Efficiency at 1.8 V and 1 mA (%) | at least 55 (stretch 66 at tt) | extracted | 64.1 | 65.4 | 62.7 |
| Wake-up from EN to 0.680 V (us) | at most 3 | extracted | 0.844 | 0.916 | 0.825 |
| Input current in power-down (uA) | at most 5 at ff_hot | extracted, logic as kit cells | | | 0.287 |
| Worst switch gate voltage in regulation (V) | at most 1.98 | extracted | 1.79968 | 1.65841 | 1.97986 |
| Worst switch gate voltage from EN to regulation (V) | at most 1.98 | extracted | 1.80005 | 1.61996 | 1.97992 |
| Highest switch on-resistance, each in its own phase (ohm) | at most 25 at tt, ss_cold, ff_hot and ss_hot | extracted power path | 14.68 | 19.22 (23.43 at ss_hot) | 12.72 |
| Highest CT and lowest CB over the run (V) | printed | extracted | 1.803, -0.547 | 1.651, -0.532 | 1.991, -0.559 |
| Peak VIN pin current, wake-up and regulation (mA) | printed | extracted | 38.4, 16.9 | 21.0, 9.4 | 58.2, 26.8 |
| Most clock pulses in one burst, longest PUMP high (ns) | printed | extracted | 1, 38 | 3, 62 | 1, 36 |
| READY after PUMP first falls (ns) | within 5 clock periods | extracted | 44 | 51 | 44 |
| READY falling after the last CLK edge, with PUMP raised 20 ns after it (ns) | at most 500 | schematic logic, extracted hyst_mirror | 326 | 368 | 305 |
| Pump timer's time-out (ns) | at least 160, the eight-period count | schematic logic, extracted hyst_mirror | 306 | 347 | 285 |
| Sequencer restart after a short EN pulse and EN falling in the count | clean | schematic | clean | clean | clean |
| Model's mean rail less the transistors' (mV) | at most 10 | model and extracted | 0.47 | 1.12 | 0.06 |
| Model's ripple at 1 mA, code 01 (mV) | at most 80 | model | 39.1 | 33.5 | 50.5 |
| Sequencer testbench failures, reset-test unknown outputs | 0, 0 | RTL in the model | 0, 0 | | |
| Sequencer route violations, worst setup and hold slack, slow and fast Liberty with 5% derate (ns) | 0, at least 0 | flow | 0 violations; setup 13.46 slow, 14.99 fast; hold 0.816 slow, 0.091 fast | | |

The switch resistance comes from signoff/power.toml, whose switches bench holds only the three drawn cells of the power path, at its corners tt, ss_cold and ff_hot and at ss_hot (ss, 1.62 V, 105 C, passives high), where S2 and S3 have the least gate drive for their mobility. The four switches there read 18.56, 22.60, 23.43 and 13.61 ohm. Every other row comes from signoff/leira.toml. At 1.8 V the ripple is 43.9 mV at ss_cold and 48.8 mV at ff_hot, so the ripple stretch row is met at every corner. The power-down figure holds the VIN pin and the IBIAS pin, with the sequencer's leakage from its gate netlist.

The ready_stop testbench raises PUMP a fixed 20 ns after the last CLK edge, and READY's fall is counted from that edge. In the converter PUMP rises only once the rail has fallen from where the clock left it to its lower trip, so READY falls later by the time of that fall, which is longest at code 11.

The two switch-voltage rows can never read below VIN, because S1 is on with VIN across its gate in every series phase and S2 and S3 have VIN from gate to source while the rail is at 0 V in wake-up. At ff_hot the bench's VIN sits at 1.97987 V at the pin, so both rows are met by about 0.1 mV, the least margin any drive to the rails can have. The wake-up row was 2.036 V before the drivers' turn-off order was mended (design review S1).

The drawn power path moved these rows, against the CI run of commit e3c6ebf, where the power stage, array and drivers were schematics with estimated wire loads (tt, ss_cold, ff_hot):

| Row | e3c6ebf, power path from schematics | d5806f4, power path extracted |
|---|---|---|
| Efficiency at 1.8 V (%) | 65.4, 66.6, 64.3 | 64.2, 65.5, 63.0 |
| Ripple (mV) | 36.9, 37.0, 50.1 | 39.3, 38.8, 52.0 |
| Lowest rail (V) | 0.6805, 0.6792, 0.6807 | 0.6802, 0.6789, 0.6808 |
| Worst switch gate voltage in wake-up (V) | 1.849, 1.663, 2.036 | 1.800, 1.620, 1.980 |
| Power-down current at ff_hot (uA) | 0.264 | 0.283 |

The efficiency fell by about 1.2 points. About half a point is the drivers' mended turn-off order, mostly the charge of the stack that holds G1 below VIN after each parallel phase, about one point is the drawn drivers' inner wiring, 2 to 25 fF a net where the schematic estimated 0.5 to 4 fF (note on the switch order), and the drawn stage gave back about 0.4 points, because the 60 fF estimated for each gate wire became the stage's drawn gate rails of 11 to 22 fF and the drivers' output wires of 15 to 31 fF. The ripple rose by about 2 mV, of which 1.7 mV follows from the 4.6 pF that Magic counts between CT and CB under the MIM top plates (design review P1). The efficiency stretch row (66% at tt) is missed at 64.1%, 0.12 points below the table's figure, because S2 and S4 are 144 um wide for the switch resistance at ss_hot. The converter's efficiency also leaves out the sequencer's own flip-flops, which run as d_cosim. Their clocking during bursts costs about 6.2 uA at tt, about 0.7 points more (logic_power bench, doc/notes/sequencer-power-on-clear.md).

The sequencer testbench powers the real-number model up 300 times with EN tied high from set and seeded random register states, and stops the clock once with PUMP high after READY. READY then comes from the starting state for at most 8.25 clock periods against its bound of 9, is never high with the rail more than 20 mV below VREF after that, and falls 340.5 ns after the clock stops. Each of these power-ups starts with VIN already within its operating range. With EN tied high and VIN ramping up slowly, READY can rise before the comparator works and stay high with the rail at 0 V for longer than the bound of 9 periods, the longer the slower the ramp (ramps of 5 us and 10 us fail it). No logic whose READY is a register can hold it low from the first instant, so a user who needs READY valid at power-up must hold EN low until VIN is up.

In that CI run the whole of `.ci/run` took 1813 s on 8 cores with the machine to itself, 13 s over the target of 30 minutes. One converter run took 813 s at tt and 947 s at ss_cold, against a target of 4 minutes, which is missed. On the same machine a converter run at tt alone (`signoff sim signoff/leira.toml converter --corner tt`, nothing else running) took about 710 s of CPU at commit 63f7d11, and about 650 s at commit 9837927 with S2 and S4 at their former 120 um, so the machine of this run was about twice as slow as that of the earlier CI runs, which gave 340 s at tt. Both misses are listed in signoff/pending.

## Records outside CI

| Record | Command | Page |
|---|---|---|
| 200 mismatch samples of the offset, at commit 5f09734: sigma 2.49 mV, 95% upper bound 2.72 mV | `make mismatch` | doc/mismatch.rst |
| every bench but the model's, the logic's and the datasheet's at the five crossings of the ranges, at commit 1bedf4d (powerdown at e3c6ebf), before the power path was drawn | `make crossings` | doc/crossings.rst |
| READY's drop margin: the converter at code 11 and the slow-and-hot crossing with VIN at 1.62 V and VREF raised by three offset sigmas, at commit 2d0e772 on the drawn power path | `make burst-margin` | doc/crossings.rst, last section |
| the model's efficiency against load, ripple against code and rail against VIN at each corner, and one transistor run at 0.1 mA, at commit 8f75828 | `make model-records` | doc/model_records.rst |
| the datasheet's curves, noise and loop gains, at commit 9fbed97 (the cells of e3c6ebf but the flow's gate netlist), and its characteristics table from the CI run above | `make datasheet-runs datasheet-plots`, `make datasheet-characteristics` | doc/datasheet.rst |

At the crossings every binding row was met, and the 12 mV upper-trip step takes at most 4.82 ns (slow and hot). One run was void: comp_delay at the slow-transistor, fast-passive crossing (ss, 1.62 V, -40 C, passives low), where PUMP rose, fell back after about 9 ns and rose again at the code-01 lower trip of the 0.25 mV/us ramp, so that the measurement refused the run. A rerun of the same deck outside CI with a 2 ns maximum step in place of 20 ns gives one clean edge, so the double edge comes from the time step (design review C3). The crossings have not been run again on the drawn power path, which signoff/pending says. The drop-margin run gives a longest PUMP high of 114.5 ns (5 clock pulses) against READY's drop after 160 ns, a margin of 45.5 ns (2.3 periods), and READY stayed high through the run (the extracted comparator, hyst_mirror and power path, at commit 2d0e772).

![Converter at tt](doc/img/converter_tt.png)

The plot is drawn by doc/plots/converter_waves.py, as `make plots` does, from the tt converter run of the CI run of commit 63f7d11 (extracted, the power path included). EN rises at 0.1 us, the bias settles for 32 clock cycles, and the rail then charges in about 0.17 us. In regulation each burst is one clock cycle about every fourth period. The rail steps up in the series phase, rises a little more in the parallel phase, and falls at 0.5 mV/ns under the 1 mA load until the lower trip.

| Layout | Area (um²) | Wiring (fF) | Configuration |
|---|---|---|---|
| comparator | 2179 | 257 | signoff/comparator.toml |
| hyst_mirror | 1235 | 113 | signoff/comparator.toml |
| power_stage | 3624 | 688 | signoff/power.toml |
| flying_cap | 58059 | 5464 | signoff/power.toml |
| drivers | 3212 | 483 | signoff/power.toml |

Areas and wiring are from `signoff run` of each configuration in the CI run of commit 63f7d11 (extracted). flying_cap's wiring holds the 4.64 pF that Magic counts from CT to CB under the MIM top plates (design review P1) and 0.78 pF from its bottom plate to the substrate.

![Comparator layout](doc/img/comparator_layout.png)

![hyst_mirror layout](doc/img/hyst_mirror_layout.png)

![power_stage layout](doc/img/power_stage_layout.png)

![flying_cap layout](doc/img/flying_cap_layout.png)

![drivers layout](doc/img/drivers_layout.png)

Every layout is clean in KLayout's DRC deck and Magic's full rules and matches its schematic in LVS (`signoff run signoff/comparator.toml` and `signoff run signoff/power.toml`, both SIGNOFF PASS in the same CI run). doc/notes/layout.md describes the floorplans of the comparator, hyst_mirror and drivers, and doc/notes/power-layout.md those of the power stage and the array, with the switches' wiring resistance computed by hand, since wire resistance is not simulated.

Every row of the three configurations is met in that CI run, with SIGNOFF PASS on each, so signoff/pending holds no key of signoff's own. It lists the assembled macro, whose locked limits are not built yet, and under keys of the project's own the figures still short of an aim: the efficiency stretch row, the converter's run time against the plan's 4 minutes and the CI's against its 30 minutes, the switches' unsimulated contact resistance, the crossings not yet rerun on the drawn power path, and the void crossing run and ripple stretch miss of the earlier crossings.

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and return |
| VOUT | output | 0.70 V rail, with the 2 nF load capacitor outside the macro |
| VREF | input | 0.70 V reference, gate input only |
| IBIAS | input | 5 uA bias current sunk to VSS, cut in power-down |
| CLK | input | 50 MHz, VIN-level CMOS |
| EN | input | low is power-down, and a rising edge starts the wake-up sequence (asynchronous) |
| HYST[1:0] | input | hysteresis code, 00 to 11 for 4 to 16 mV, static |
| READY | output | power-good: high once the rail has passed its upper trip after the wake-up count, low again after eight clock periods of unbroken pumping, or about 300 ns of it with the clock stopped |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (ready_timer is the pump timer of the logic), the top netlist leira.spice, and sequencer_cosim.spice, the d_cosim form of the sequencer. The cells are edited by hand (the repeated unit lines of comparator and hyst_mirror were first typed out by a loop that is not kept), and flying_cap.spice is generated by flying_cap.py |
| layout/ | one Magic script a drawn cell (comparator, hyst_mirror, power_stage, flying_cap, drivers), with their shared drawing procedures in draw.tcl; each places the kit's generated devices and draws the wires; `make layout` writes the GDS under build/layout/ |
| rtl/ | the sequencer, and the wrapper that d_cosim simulates |
| flow/ | the stock OpenROAD flow on sky130hd for the sequencer (configuration, constraints, run.sh, the slack report), and gates_spice.py, which types out the flow's gate netlist as kit cells for the power-down bench |
| model/ | the real-number model of the converter (leira.sv), its testbench, and the model bench with its block decks and records |
| tb/ | the sequencer's self-checking testbench around the model, and its reset test |
| benches/ | plain ngspice decks, one a bench |
| meas/ | the measurements that turn each bench's data into figures |
| signoff/ | the three configurations (leira.toml for the whole converter, comparator.toml of kind analog for the drawn comparator core, power.toml of kind analog for the drawn power path), their locked limits, the locked limits of the assembled macro (macro.limits.toml), which is not built yet, and the list of open items (pending) |
| tests/ | tests of the measurements and scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| sweeps/ | the crossing and mismatch runs outside CI, and the scripts that write their records |
| doc/ | the datasheet, the design review, the records, design notes and plots |

The planted faults are an IBP unit of hyst_mirror drawn as a diode unit (caught by LVS), S2 of the power stage drawn without its deep n-well, so that its p-well and VOUT join the substrate (caught by LVS), the code bits of hyst_mirror swapped in schematic and drawing alike (caught by hysteresis_code01), the flying capacitor's unit typed 50 um wide in place of 30 um (caught by the model's ripple row, model_ripple), and the sequencer's settling count one short (caught by the sequencer testbench).

## Use

The project needs ngspice with d_cosim, Icarus Verilog, Magic, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the sign-off command installed on the design machines. A run of signoff ends in one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do everything on a fresh machine, each installing what it uses first:

```
make run     # the converter bench at tt, printing its figures
make test    # the flow, the layouts, the tests, then signoff run on every configuration in signoff/ (what CI runs)
```

`make bench BENCH=comp_delay CORNER=ff_hot` runs one bench at one corner. `make flow` takes the sequencer through the flow and writes its gate netlist as kit cells. `make plots` draws the waveform plot from a converter run at tt, and `make layout-plots` the five layout pictures (with the klayout module of `$PYTHON_EXE`). `make crossings`, `make burst-margin`, `make mismatch`, `make model-records` and `make datasheet-runs datasheet-plots` run the longer records outside CI and rewrite their pages.
