# Leira

Leira is a hard-macro 2:1 switched-capacitor step-down converter for SKY130. It makes a 0.70 V retention rail at up to 1 mA from a 1.62 to 1.98 V input. A series-parallel stage with a 100 pF MIM flying capacitor runs from a 50 MHz clock, and the clock is gated by a two-stage comparator under lower-bound hysteretic control, so the stage pumps only while the rail is below VREF less half the hysteresis. The comparator's hysteresis is set by a 2-bit code to 4, 8, 12 or 16 mV, centred on VREF, by the tail current of a small cross-fed secondary pair. A wake-up sequencer in SystemVerilog releases the bias, waits 32 clock cycles, ungates the clock and raises READY.

```
 VREF ──►┌────────────┐ PUMP ┌────────────┐ GCLK ┌────────────┐ PH1,PH2 ┌─────────┐ G1..G4 ┌─────────────┐
 VOUT ──►│ comparator │─────►│ clock_gate │─────►│ nonoverlap │────────►│ drivers │───────►│ power_stage │──► VOUT
         └────────────┘  │   └────────────┘      └────────────┘         └─────────┘        └─────────────┘
     IBP ▲   ITH ▲  PD   │     ▲ CLK  ▲ CLKEN          ▲ HOLD                               CT │       │ CB
         ┌─────────────┐ │     │      │                │                              ┌──────┴───────┴─┐
 IBIAS ─►│ hyst_mirror │◄┼─ HYST[1:0] │       ┌────────┴──┐                           │   flying_cap   │
         └─────────────┘ │            │       │ powerdown │◄─ BIAS_EN                 └────────────────┘
                 ▲ VBN   ▼            │       └───────────┘        ▲
                 └── PD  ┌────────────┴─────────────┐              │
                         │ sequencer (SystemVerilog) │──────────────┘
              EN, CLK ──►│ BIAS_EN, CLKEN, READY     │──► READY
                         └───────────────────────────┘
```

## Results

Every figure below is from one run of `bash .ci/run` (which runs `make test`) on a clean clone of commit 9ba5ba1, on 2026-12-25. An earlier CI run of commit a2f00fd, with the same cells, layouts and benches, gave the same figures. The column Source says what was simulated. "Extracted" means the comparator and hyst_mirror from their drawn layouts (Magic extraction, capacitance only) with every other block from its schematic with estimated wire loads. The converter rows come from the whole macro with the sequencer in d_cosim. Efficiency is taken at 1.8 V at every corner, as the specification asks. The kit's models are stated for 0 to 1.95 V, so every ff_hot figure lies 30 mV past them.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Comparator delay, 10 mV beyond each trip (ns) | at most 10 | extracted | 3.99 | 7.47 | 5.03 |
| The same, drawn core alone (signoff/comparator.toml, ns) | at most 10 | extracted | 4.00 | 7.48 | 5.04 |
| Hysteresis, code 00 / 01 / 10 / 11 (mV) | 4 / 8 / 12 / 16, within 35% | extracted | 3.79 / 7.54 / 11.31 / 15.06 | 2.91 / 6.10 / 9.30 / 12.50 | 4.35 / 8.63 / 12.92 / 17.21 |
| Hysteresis monotonic in code | 1 | extracted | 1 | 1 | 1 |
| Trip midpoint less VREF, worst code (mV) | within ±2 | extracted | +0.06 | -0.48 | +0.28 |
| Offset sigma, code 01, 30 mismatch samples (mV) | at most 4 | extracted | 2.21 | | |
| Highest input common mode keeping the tail within 10% (V) | at least 0.75 | extracted | 1.162 | 0.795 | 1.543 |
| Comparator, mirror and bias current, code 11 (uA) | at most 60 at tt | extracted | 49.7 | 47.6 | 51.3 |
| PUMP fall after a 12 mV upper-trip step (ns) | at most 5 at ff_hot | extracted | 3.73 | 2.70 | 4.80 |
| Mean rail at 1 mA, code 01 (V) | 0.68 to 0.76 | extracted | 0.7009 | 0.6984 | 0.7073 |
| Ripple at 1 mA, code 01 (mV) | at most 80 (stretch 50 at 1.8 V) | extracted | 37.0 | 37.1 | 50.1 |
| Lowest rail in regulation (V) | at least 0.665 | extracted | 0.6802 | 0.6790 | 0.6807 |
| Efficiency at 1.8 V and 1 mA (%) | at least 55 (stretch 66 at tt) | extracted | 66.3 | 67.5 | 65.4 |
| Wake-up from EN to 0.680 V (us) | at most 3 | extracted | 0.854 | 0.925 | 0.834 |
| Input current in power-down (uA) | at most 5 at ff_hot | extracted | | | 0.236 |
| Worst switch gate voltage in regulation (V) | at most 1.98 | extracted | 1.800 | 1.657 | 1.980 |
| Worst switch gate voltage in wake-up (V) | printed | extracted | 1.849 | 1.663 | 2.036 |
| Highest CT and lowest CB over the run (V) | printed | extracted | 1.806, -0.554 | 1.655, -0.546 | 1.993, -0.564 |
| Peak VIN pin current, wake-up and regulation (mA) | printed | extracted | 38.1, 16.3 | 20.9, 8.9 | 57.8, 26.4 |
| Most clock pulses in one burst | printed | extracted | 1 | 3 | 1 |
| READY after PUMP first falls (ns) | within 5 clock periods | extracted | 53 | 40 | 56 |
| Sequencer restart after a short EN pulse and EN falling in the count | clean | schematic | clean | clean | clean |

At 1.8 V the ripple is 42.2 mV at ss_cold and 49.8 mV at ff_hot, and ff_hot gives two pulses in a burst there. At ff_hot the worst switch in regulation is S1 while on, with VIN itself across its gate, so that row can have no margin there. In wake-up at ff_hot the first cycles, with the rail near 0 V, still put 2.04 V across S1. The power-down figure holds the VIN pin and the IBIAS pin. The sequencer runs as d_cosim, so its own leakage is not in it.

The 12 mV upper-trip step at ff_hot takes 4.80 ns on the extracted comparator, against 3.27 ns on its schematic, so the loop's 5 ns budget is met with little margin. The drawn wiring adds 11 to 17 fF on each of the comparator's three fast nodes (see doc/notes/comparator-wiring.md).

In that CI run the whole of `.ci/run` took 613 s on 8 cores, against a target of 30 minutes. One converter run took 260 s at tt and 326 s at ss_cold, against a target of 4 minutes, with all six converter runs and the other benches sharing the 8 cores, so the converter at ss_cold misses that target.

The 200-sample mismatch run is recorded in doc/mismatch.rst (offset sigma 2.53 mV, extracted) and the runs at the crossings of the specification's ranges in doc/crossings.rst, each with the command that made it. The crossing runs were made while commits c02746c to 425f8e8 landed, which differ in configuration, documents and the layout scripts' shared procedures, with the same cells, benches and GDS. Every binding row is met at every crossing. The 12 mV upper-trip step at the slow-and-hot crossing takes 5.31 ns against the 5 ns loop budget, which is kept as the open row loop_delay_slow_hot.

![Converter at tt](doc/img/converter_tt.png)

The plot is from `make plots` (`signoff sim signoff/leira.toml converter --corner tt`) with the cells of commit 9ba5ba1 (extracted comparator and hyst_mirror). EN rises at 0.1 us, the bias settles for 32 clock cycles, and the rail then charges in about 0.17 us. In regulation each burst is one clock cycle about every fourth period. The rail steps up in the series phase, rises a little more in the parallel phase, and falls at 0.5 mV/ns under the 1 mA load until the lower trip.

| Layout | Area (um²) | Wiring (fF) |
|---|---|---|
| comparator | 2179 | 257 |
| hyst_mirror | 1235 | 115 |

![Comparator layout](doc/img/comparator_layout.png)

![hyst_mirror layout](doc/img/hyst_mirror_layout.png)

Both layouts are clean in KLayout's DRC deck and Magic's full rules and match their schematics in LVS (`signoff run signoff/comparator.toml`, SIGNOFF PASS in the same CI run). doc/notes/layout.md describes their floorplans.

Open items are listed in signoff/pending: the real-number model and its bench, the sequencer's own bench, reset test and flow, its power-on clear, the model and logic faults, the logic's leakage in power-down, and the datasheet.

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
| READY | output | high once the rail has first passed its upper trip after EN |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top netlist leira.spice. The cells are edited by hand (the repeated unit lines of comparator and hyst_mirror were first typed out by a loop that is not kept), and flying_cap.spice is generated by flying_cap.py |
| layout/ | one Magic script a drawn cell (comparator, hyst_mirror), with their shared drawing procedures in draw.tcl; each places the kit's generated devices and draws the wires; `make layout` writes the GDS under build/layout/ |
| rtl/ | the sequencer, and the wrapper that d_cosim simulates |
| benches/ | plain ngspice decks, one a bench |
| meas/ | the measurements that turn each bench's data into figures |
| signoff/ | the two configurations (leira.toml for the whole converter, comparator.toml of kind analog for the drawn core), their locked limits, and the list of open items (pending) |
| tests/ | tests of the measurements and sweep scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| sweeps/ | the crossing and mismatch runs outside CI, and the scripts that write their records |
| doc/ | the design review, the crossing and mismatch records, design notes and plots |

## Use

The project needs ngspice with d_cosim, Icarus Verilog, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the sign-off command installed on the design machines. A run of signoff ends in one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do everything on a fresh machine, each installing what it uses first:

```
make run     # the converter bench at tt, printing its figures
make test    # the layouts, the tests, then signoff run on every configuration in signoff/ (what CI runs)
```

`make bench BENCH=comp_delay CORNER=ff_hot` runs one bench at one corner. `make plots` draws the waveform plot from a converter run at tt, and `make layout-plots` the two layout pictures (with the klayout module of `$PYTHON_EXE`). `make crossings` and `make mismatch` run the longer records outside CI and rewrite doc/crossings.rst and doc/mismatch.rst.
