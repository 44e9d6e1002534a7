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

@RESULTS@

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
| cells/ | one hand-written SPICE subcircuit a block, and the top netlist leira.spice (flying_cap.spice is written by flying_cap.py) |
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
