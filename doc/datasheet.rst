=========================================================
Leira, a 2:1 switched-capacitor step-down converter
=========================================================

Leira is a hard macro that makes a 0.70 V retention and idle rail at up to 1 mA from a 1.62 to 1.98 V input. A series-parallel power stage with a 100 pF MIM flying capacitor halves the input, and a two-stage comparator gates the 50 MHz clock of the stage under lower-bound hysteretic control. The stage pumps one clock cycle at a time while the rail is below its lower trip, VREF less half the hysteresis, and rests in its parallel phase otherwise. The hysteresis is set to 4, 8, 12 or 16 mV by a 2-bit code, through the tail current of a small cross-fed pair inside the comparator. A wake-up sequencer releases the bias, waits for it to settle, ungates the clock and raises READY once the rail has first reached its upper trip.

Every figure on this page names the run that made it and says whether it comes from the model, the schematic or the extracted layout. "Extracted" means the comparator and hyst_mirror simulated from their drawn layouts (Magic, capacitance only), with every other block from its schematic with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 105 C, low).

Unless a figure names another run, it comes from `make datasheet-runs` on the cells of commit e78bf47, on 2026-12-25. That target runs comp_hyst, comp_overdrive, comp_noise and comp_loop at each corner with `signoff sim signoff/leira.toml BENCH --corner C --out build/datasheet/BENCH_C`, and then the other benches of the characteristics in one `signoff sim signoff/leira.toml comp_delay comp_icmr comp_current powerdown seq_restart converter -j 1 --out build/datasheet/characteristics`. `make datasheet-plots` draws the curves from those runs.

† marks a figure at ff_hot. Its 1.98 V lies 30 mV past the range of 0 to 1.95 V for which the kit's device models are stated.

Block diagram
=============

::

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
         EN, CLK ──► AND ─►│ BIAS_EN, CLKEN, READY     │──► READY
                   (CLKG)  └───────────────────────────┘

CLK enters through a kit AND gate with EN (CLKG), so nothing toggles in power-down. The sequencer's own clock passes a kit clock-gating cell enabled by NOT READY, and its outputs leave through kit buffers. In power-down the powerdown block opens the IBIAS path, pulls the mirror gates to VSS, clamps the comparator and holds all four switches off through HOLD.

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 56

   * - Port
     - Direction
     - Level
     - Description
   * - VIN
     - supply
     - 1.62 to 1.98 V
     - Input supply, feeds every block
   * - VSS
     - ground
     - 0 V
     - Substrate and return
   * - VOUT
     - output
     - 0.70 V
     - Regulated rail, with the 2 nF load capacitor outside the macro
   * - VREF
     - input
     - 0.70 V
     - Reference, gate input only
   * - IBIAS
     - input
     - 5 uA sunk to VSS
     - Bias current, cut in power-down
   * - CLK
     - input
     - VIN-level CMOS, 50 MHz
     - Converter clock
   * - EN
     - input
     - VIN-level CMOS
     - Low is power-down, a rising edge starts the wake-up sequence (asynchronous)
   * - HYST[1:0]
     - input
     - VIN-level CMOS, static
     - Hysteresis code, 00 to 11 for 4 to 16 mV
   * - READY
     - output
     - VIN-level CMOS
     - High once the rail has first passed its upper trip after EN

Operating conditions
====================

.. list-table::
   :header-rows: 1
   :widths: 36 10 10 10 8 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Input supply VIN
     - 1.62
     - 1.80
     - 1.98
     - V
     - 1.98 V lies 30 mV past the kit's stated model range
   * - Ambient temperature
     - -40
     - 27
     - 105
     - C
     -
   * - Load current
     - 0
     -
     - 1
     - mA
     -
   * - Output capacitor at VOUT
     -
     - 2
     -
     - nF
     - outside the macro
   * - VREF
     -
     - 0.70
     -
     - V
     - through 1 kohm with 5 pF at the pin in every testbench
   * - IBIAS
     -
     - 5
     -
     - uA
     - sunk from the pin
   * - CLK frequency
     -
     - 50
     -
     - MHz
     - 100 ps edges in every testbench
   * - HYST[1:0]
     - 00
     - 01
     - 11
     -
     - every row of the specification is held at code 01

Operation
=========

Wake-up sequence
----------------

While EN is low the sequencer holds BIAS_EN, CLKEN and READY low, the bias is cut and the power stage is held off. After EN rises:

#. BIAS_EN rises two clock cycles later, which connects IBIAS and releases the comparator.
#. The sequencer counts 32 cycles (640 ns) while the bias settles.
#. CLKEN rises and the clock gate passes clock cycles whenever PUMP is high. The rail, which starts discharged, charges in about 0.17 us at 1 mA.
#. READY rises when PUMP, through a two-stage synchroniser, is first seen low, that is once the rail has passed its upper trip. The clock of the sequencer then stops.

EN falling clears the sequencer at once and returns the macro to power-down. The counts were read from the seq_restart runs of `make datasheet-runs` (2, 32 and 3 cycles at every corner, schematic), and the same bench shows a clean restart after a short EN pulse and after EN falls during the count.

.. list-table:: Wake-up, from the converter runs of `make datasheet-runs`, extracted
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - EN crossing VIN/2 to VOUT first at 0.680 V (us)
     - 0.854
     - 0.925
     - 0.834 †
   * - READY after PUMP first falls (ns)
     - 53
     - 40
     - 56 †

.. note::

   **Power-up with EN tied high.** The behaviour of READY when the macro powers up with EN already high is being changed. Today READY is high once the rail has first passed its upper trip after EN, and the sequencer's power-on clear is listed as an open item.

Regulation
----------

With the rail above its lower trip PUMP is low, the clock gate passes no cycle and the stage rests in its parallel phase, with S2 and S4 on and the flying capacitor across the rail. When the rail falls through the lower trip PUMP rises, and the latch of the clock gate passes the next whole clock cycle. Each series phase moves charge from VIN through the flying capacitor into VOUT and each parallel phase moves the rest, so the input supplies half the output charge. At 1 mA one cycle lifts the rail by about 40 mV, and the rail then falls at 0.5 mV/ns under the load until the next lower trip. A burst is therefore usually one cycle about every fourth clock period. The ripple and rail minimum depend on the comparator's delay at the lower trip and on the wait for the next clock edge, and PUMP must fall within about 5 ns of an upper-trip crossing so that each crossing gives exactly one cycle.

.. list-table:: Hysteresis code
   :header-rows: 1

   * - HYST[1:0]
     - Nominal hysteresis (mV)
     - Nominal lower trip
     - Nominal upper trip
   * - 00
     - 4
     - VREF - 2 mV
     - VREF + 2 mV
   * - 01
     - 8
     - VREF - 4 mV
     - VREF + 4 mV
   * - 10
     - 12
     - VREF - 6 mV
     - VREF + 6 mV
   * - 11
     - 16
     - VREF - 8 mV
     - VREF + 8 mV

.. include:: characteristics.rst

Curves
======

Hysteresis against code
-----------------------

.. image:: img/hysteresis.png

From `signoff sim signoff/leira.toml comp_hyst --corner C --out build/datasheet/comp_hyst_C` at each corner, extracted. The band is the specification's 35% about the nominal code. The spread follows the thermal voltage, because the pair runs in weak inversion, where the hysteresis is 4 n UT atanh(ITH/ITAIL).

Delay against overdrive
-----------------------

.. image:: img/overdrive.png

From `signoff sim signoff/leira.toml comp_overdrive --corner C --out build/datasheet/comp_overdrive_C`, extracted. The testbench finds both trips of code 01 on a slow ramp, then steps the rail input with 1 ns edges through a 100 ohm source from 40 mV short of each trip to 2, 3, 5, 7, 10, 20, 30 and 50 mV beyond it. A clock_gate loads PUMP, and the delay runs from the input crossing its trip to PUMP crossing VIN/2. The slow corner answers a small overdrive at the lower trip slowly (22.1 ns at 2 mV, 7.5 ns at 10 mV), because its low clamp does not hold the first-stage output near its trip there (see Stability and start-up).

.. list-table:: Delay at the lower trip (PUMP rises) and the upper trip (PUMP falls), ns
   :header-rows: 1

   * - Overdrive (mV)
     - tt, lower
     - tt, upper
     - ss_cold, lower
     - ss_cold, upper
     - ff_hot, lower
     - ff_hot, upper
   * - 2
     - 5.97
     - 5.14
     - 22.14
     - 3.42
     - 5.21 †
     - 7.51 †
   * - 5
     - 4.75
     - 4.46
     - 11.30
     - 3.02
     - 4.32 †
     - 5.97 †
   * - 10
     - 3.83
     - 3.98
     - 7.47
     - 2.74
     - 3.62 †
     - 5.01 †
   * - 50
     - 2.26
     - 3.36
     - 3.00
     - 2.66
     - 2.35 †
     - 3.70 †

Offset over mismatch
--------------------

.. image:: img/offset_histogram.png

The 200 seeded mismatch samples of `make mismatch` (`signoff sim signoff/leira.toml comp_offset --corner tt --samples 200 -j 2 --out build/mismatch/signoff`, extracted comparator and hyst_mirror, at commit c02746c), read from the run folders by `python3 doc/plots/offset_histogram.py`. The offset is the midpoint of the two trips of code 01 less VREF. Its sigma is 2.53 mV (one-sided 95% upper bound 2.76 mV) against the specification's 4 mV, with a mean of +0.20 mV and a range of -7.19 to +7.03 mV. The code-01 hysteresis over the same samples is 7.56 mV with a sigma of 0.25 mV. The record Offset over mismatch holds these figures.

Wake-up
-------

.. image:: img/wakeup_tt.png

The first 1.5 us of `signoff sim signoff/leira.toml converter --corner tt` (the converter run of `make datasheet-runs`), extracted. EN rises at 0.1 us, PUMP rises once the bias is released, the clock is ungated 32 cycles later and the rail charges. READY follows the first fall of PUMP, and the loop then regulates with single-cycle bursts.

Efficiency and ripple from the model
------------------------------------

.. image:: img/model_efficiency.png

.. image:: img/model_ripple.png

Efficiency against load and ripple against code are drawn from the real-number model of the converter, not from transistors. The runs behind these curves and their figures are given with the model.

Comparator noise
================

ngspice has no periodic noise analysis, and its devices make no noise in a transient run, so the comparator's noise is an estimate from a .noise analysis at a fixed operating point. The testbench comp_noise holds comparator, hyst_mirror and powerdown as in comp_hyst, with every bench resistor noiseless so that the figure holds the macro and the bench's IBIAS mirror alone. It ramps the rail input down at 0.25 mV/us to find the lower trip of code 01, then holds the input 1 mV above that trip with PUMP low, and runs .noise from 1 kHz to 10 GHz on the first-stage output n1 with the rail input as its source. The gain from rail input to n1 is the ratio of output density to input-referred density. The band runs from 100 kHz, below which noise moves the trip as a slow offset, to the frequency above the gain's peak where the gain has fallen by 3 dB. The input-referred density is integrated over that band.

The trip jitter is that noise divided by the rail's slope at the trip, 0.5 mV/ns at 1 mA into 2 nF.

.. list-table:: From `signoff sim signoff/leira.toml comp_noise --corner C`, extracted
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Input-referred noise over the band (uV rms)
     - 298
     - 81
     - 342 †
   * - Trip jitter at 0.5 mV/ns (ps rms)
     - 596
     - 162
     - 683 †
   * - Top of the band (MHz)
     - 96
     - 21
     - 83 †
   * - Peak gain, rail input to n1 (at MHz)
     - 8.9 (71)
     - 42 (0.001)
     - 8.3 (63) †
   * - Input-referred density at a tenth of the band's top (nV/√Hz)
     - 43
     - 21
     - 53 †

At tt and ff_hot the clamp loop holds n1 at low frequency, so the gain peaks near the loop's crossover and the band reaches about 90 MHz. At ss_cold the low clamp is off in the PUMP-low state, the gain is highest at low frequency and the band ends at 21 MHz, which gives the lower figure. A jitter of 0.6 to 0.7 ns is small against the 4 to 7 ns delay and against the 20 ns clock period that the clock gate may add at the lower trip.

Stability and start-up
======================

The macro has no feedback amplifier and no self-biased block. Every bias current comes from the IBIAS pin through hyst_mirror, whose NMOS diode feeds the comparator's PMOS bias diode, and nothing in the macro sets its own current. Reading every cell for loops found two small-signal loops, which are analysed below:

- In the comparator the first-stage clamps close a local negative loop from the first-stage output n1 through the second stage to n2 and back. With PUMP high the high clamp (an nfet switch from n1 to n2, its gate on the tail) conducts, and with PUMP low the low clamp (a follower from the tail into n1, its gate on n2).
- In hyst_mirror the NMOS diode is closed through its res_high_po gate tie, so the drain node, the resistor and the gate capacitance of the 30 mirror units form a two-pole loop.

The other loops are regenerative by design and take their state from their inputs: the comparator's cross-fed hysteresis pair, the latch of clock_gate (transparent while CLK is low) and the cross-coupled NAND pair of nonoverlap (both phases forced low by HOLD). The converter's own regulation loop is a hysteretic bang-bang loop with no small-signal stability, and its behaviour is held by the ripple, rail minimum and pulse-count figures.

The command bench comp_loop (`signoff sim signoff/leira.toml comp_loop --corner C`) copies the netlist that signoff simulates, extracted layouts included, and opens each loop at a high-impedance gate: the second stage's gate for the clamps and the gate end of the resistor for the mirror. It injects a voltage in series and a current in shunt there, and combines the two by Middlebrook's double injection, 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), which holds whatever the impedances on each side. The comparator is held 20 mV above and 20 mV below VREF, one resting state each, at code 01.

.. list-table:: Loop gain T, extracted
   :header-rows: 1
   :widths: 28 24 24 24

   * - Loop
     - tt
     - ss_cold
     - ff_hot
   * - Clamps, PUMP low: gain at 1 kHz, unity-gain frequency, phase margin
     - 12.9 dB, 161 MHz, 74°
     - -35.4 dB, under unity at every frequency
     - 35.9 dB, 239 MHz, 45° †
   * - Clamps, PUMP high
     - 21.1 dB, 174 MHz, 68°
     - 30.1 dB, 306 MHz, 37°
     - -5.1 dB, under unity at every frequency †
   * - Mirror diode
     - 46.9 dB, 15.2 MHz, 83°
     - 46.3 dB, 16.3 MHz, 83°
     - 46.5 dB, 13.9 MHz, 84° †

Every loop is stable at every corner. The least margin is 37° in the PUMP-high state at ss_cold, where the high clamp holds n2 near 0.4 V with the most gain, so a small disturbance of n1 there settles with some overshoot. No row of the specification holds these margins. In one state at each of the slow and the fast corner a clamp is not conducting and its loop gain stays under unity, so that state has no loop to lose its stability.

Start-up needs no analysis of its own, because no block can rest in a zero-current state while its input is present: the bias starts with IBIAS when BIAS_EN rises, and the comparator, clock gate and non-overlap generator take their state from their inputs. The wake-up figures above show the whole sequence at every corner.

Conditions for the floorplan
============================

The power stage and flying capacitor are not drawn yet. The converter bench prints the extremes that their floorplan must respect, over the whole run of wake-up and regulation at 1 mA.

.. list-table:: From the converter runs of `make datasheet-runs`, extracted
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Highest CT (V)
     - 1.806
     - 1.655
     - 1.993 †
   * - Lowest CB (V)
     - -0.554
     - -0.546
     - -0.564 †
   * - Peak VIN pin current in wake-up (mA)
     - 38.1
     - 20.9
     - 57.8 †
   * - Peak VIN pin current in regulation (mA)
     - 16.3
     - 8.9
     - 26.4 †

CB is pulled below VSS in the parallel phases of wake-up and of regulation, until the drains of S3 and S4 clamp it, and injects current into the substrate while it is there. The drawn stage must therefore have an n-well guard ring at VIN around S3, S4 and CB. S2 has its body on VOUT in an isolated p-well, which needs a deep n-well. The VIN and VSS straps must carry the peak pin current above, which comes from the first series phases with the rail near 0 V.

Corner crossings and mismatch
=============================

Beyond the three corners, every bench runs once at the crossings of process, supply, temperature and passives that the specification's ranges allow, by `make crossings` (for example `signoff sim signoff/leira.toml BENCH --corner ss_cold --at temp=105 --samples 0 -j 2 --out build/crossings/runs/BENCH.ss_hot` for slow and hot), extracted. The record Corner crossings gives every figure. Every binding row is met at every crossing. The extremes are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Crossing
     - Value
     - Limit
   * - Comparator delay, 10 mV beyond each trip
     - ss, 1.62 V, -40 C, passives low
     - 7.47 ns
     - at most 10 ns
   * - PUMP fall after a 12 mV upper-trip step
     - ss, 1.62 V, 105 C, passives high
     - 5.31 ns
     - 5 ns loop budget, open row loop_delay_slow_hot
   * - Highest input common mode keeping the tail within 10%
     - ss, 1.62 V, -40 C, passives low
     - 0.795 V
     - at least 0.75 V
   * - Ripple at 1.8 V and 1 mA, code 01
     - ss, 1.8 V, 105 C, passives high
     - 55.8 mV, two pulses a burst
     - at most 80 mV (stretch 50 mV)
   * - Input current in power-down
     - ff, 1.98 V, 105 C, passives high
     - 0.236 uA †
     - at most 5 uA
   * - Hysteresis, code 00
     - ss, 1.62 V, -40 C, passives low
     - 2.91 mV
     - 2.6 to 5.4 mV

The offset over mismatch is given above and in the record Offset over mismatch, from `make mismatch`.

Layout
======

.. image:: img/comparator_layout.png

.. image:: img/hyst_mirror_layout.png

The comparator (2179 um², 257 fF of wiring) and hyst_mirror (1235 um², 115 fF) are drawn in Magic from the kit's device generators, with the input pair and the mirror units in common-centroid rows. Both are clean in KLayout's DRC deck and Magic's full rules and match their schematics in LVS, by `signoff run signoff/comparator.toml`. The other blocks are simulated from their schematics with estimated wire loads.
