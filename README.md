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

Every figure below is from the schematic with estimated wire loads (no block is drawn yet), from one run of `signoff run signoff/leira.toml` in CI on a clean clone of commit bc33b18, on 2026-12-25. The converter rows come from the whole macro with the sequencer in d_cosim. Efficiency is taken at 1.8 V at every corner, as the specification asks. The kit's models are stated for 0 to 1.95 V, so every ff_hot figure lies 30 mV past them.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Comparator delay, 10 mV beyond each trip (ns) | at most 10 | 2.36 | 4.58 | 2.79 |
| Hysteresis, code 00 / 01 / 10 / 11 (mV) | 4 / 8 / 12 / 16, within 35% | 4.16 / 8.36 / 12.52 / 16.73 | 3.33 / 6.78 / 10.22 / 13.80 | 4.77 / 9.53 / 14.33 / 19.12 |
| Hysteresis monotonic in code | 1 | 1 | 1 | 1 |
| Trip midpoint less VREF, worst code (mV) | within ±2 | -0.07 | -0.80 | +0.27 |
| Offset sigma, code 01, 30 mismatch samples (mV) | at most 4 | 3.48 | | |
| Highest input common mode keeping the bias (V) | at least 0.75 | 1.171 | 0.813 | 1.549 |
| Comparator, mirror and bias current, code 11 (uA) | at most 60 | 49.5 | | |
| PUMP fall after a 12 mV upper-trip step (ns) | at most 5 at ff_hot | | | 2.68 |
| Mean rail at 1 mA, code 01 (V) | 0.68 to 0.76 | 0.7012 | 0.6982 | 0.7076 |
| Ripple at 1 mA, code 01 (mV) | at most 80 (stretch 50 at 1.8 V) | 35.9 | 35.4 | 48.3 |
| Lowest rail in regulation (V) | at least 0.665 | 0.6815 | 0.6801 | 0.6818 |
| Efficiency at 1.8 V and 1 mA (%) | at least 55 (stretch 66 at tt) | 66.7 | 67.9 | 65.6 |
| Wake-up from EN to 0.680 V (us) | at most 3 | 0.858 | 0.925 | 0.843 |
| Input current in power-down (uA) | at most 5 at ff_hot | | | 0.106 |
| Most clock pulses in one burst | printed | 1 | 3 | 1 |
| Lowest CB during wake-up (V) | printed | -0.78 | -0.68 | -0.85 |
| READY after PUMP first falls (ns) | within 5 clock periods | 53 | 42 | 53 |
| Sequencer restart after a short EN pulse and EN falling in the count | clean | clean | clean | clean |

At 1.8 V the ripple is 41.0 mV at ss_cold and 44.5 mV at ff_hot, and ff_hot gives two pulses in a burst there. The power-down figure holds the VIN pin and the IBIAS pin (0.08 nA of it). The sequencer runs as d_cosim, so its own leakage is not in it.

In that CI run one converter run at tt took 182 s (the longest, at ss_cold, 225 s), against a target of 4 minutes, and the whole of `.ci/run` took 4 min 43 s on 8 cores, against a target of 30 minutes.

![Converter at tt](doc/img/converter_tt.png)

The plot is from `signoff sim signoff/leira.toml converter --corner tt` at the same commit (schematic). EN rises at 0.1 us, the bias settles for 32 clock cycles, and the rail then charges in about 0.17 us. In regulation each burst is one clock cycle about every fourth period. The rail steps up in the series phase, rises a little more in the parallel phase, and falls at 0.5 mV/ns under the 1 mA load until the lower trip.

Open items are listed in signoff/pending: the real-number model and its bench, the sequencer's own bench, reset test and flow, the layout of the comparator and hyst_mirror with its configuration, the four planted faults, the logic's leakage in power-down, and the datasheet.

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
| rtl/ | the sequencer, and the wrapper that d_cosim simulates |
| benches/ | plain ngspice decks, one a bench |
| meas/ | the measurements that turn each bench's data into figures |
| signoff/ | the configuration, its locked limits, and the list of open items (pending) |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
| doc/ | the design review, design notes and plots |

## Use

The project needs ngspice with d_cosim and Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the sign-off command installed on the design machines. A run of signoff ends in one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do everything on a fresh machine, each installing what it uses first:

```
make run     # the converter bench at tt, printing its figures
make test    # the tests of the measurements, then signoff run on signoff/leira.toml (what CI runs)
```

`make bench BENCH=comp_delay CORNER=ff_hot` runs one bench at one corner. `make plots` draws the waveform plots from the last converter run.
