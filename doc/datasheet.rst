=========================================================
Leira, a 2:1 switched-capacitor step-down converter
=========================================================

Leira is a hard macro that makes a 0.70 V retention and idle rail at up to 1 mA from a 1.62 to 1.98 V input. A series-parallel power stage with a 100 pF MIM flying capacitor halves the input, and a two-stage comparator gates the 50 MHz clock of the stage under lower-bound hysteretic control. The stage pumps one clock cycle at a time while the rail is below its lower trip, VREF less half the hysteresis, and rests in its parallel phase otherwise. The hysteresis is set to 4, 8, 12 or 16 mV by a 2-bit code, through the tail current of a small cross-fed pair inside the comparator. A wake-up sequencer releases the bias, waits for it to settle, ungates the clock and raises READY once the rail has reached its upper trip. READY then serves as a power-good, and falls if the stage pumps for longer than any regulation burst.

Every figure on this page names the run that made it and says whether it comes from the model, the schematic or the extracted layout. "Extracted" means the drawn blocks simulated from their layouts (Magic, capacitance only), with every other block from its schematic with estimated wire loads. The comparator and hyst_mirror are drawn in every run on this page, and power_stage, flying_cap and drivers in the runs of commit d5806f4 and later, which the figure's run names. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 105 C, low).

The electrical characteristics table, the wake-up figures, the power path's conditions and the wake-up curve come from the CI run of commit 63f7d11 (`bash .ci/run` on a clean clone), the final design, with the power path drawn. Unless another figure names its run, it comes from `make datasheet-runs` at commit 9fbed97, on 2026-12-25, whose comparator, hyst_mirror and comp benches are those of the final design. Its converter figures were taken before the power path was drawn and are not quoted here. That run held comp_hyst, comp_overdrive, comp_noise and comp_loop at each corner with `signoff sim signoff/leira.toml BENCH --corner C --out build/datasheet/BENCH_C`, and then the other benches of the characteristics in one `signoff sim signoff/leira.toml comp_delay comp_icmr comp_current powerdown seq_restart converter -j 1 --out build/datasheet/characteristics`. The target now runs logic_power as well, but the logic figures below come from separate runs of that bench. `make datasheet-plots` draws the curves from those runs.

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

CLK enters through a kit AND gate with EN (CLKG), so nothing toggles in power-down. The sequencer's own clock passes a kit clock-gating cell enabled by PUMP or NOT READY (a sky130_fd_sc_hd__nand2b_1), so it runs through the wake-up and during each burst, and stops while the rail is up and PUMP is low. The sequencer's outputs leave through kit buffers. In power-down the powerdown block opens the IBIAS path, pulls the mirror gates to VSS, clamps the comparator and holds all four switches off through HOLD. The input current in power-down counts the leakage of the logic, because the powerdown testbench runs the sequencer as the flow's gate netlist of kit cells (sky130_fd_sc_hd) beside the kit cells of leira_logic, with the bench clock running. It is 0.287 uA at ff_hot, the corner of its row (CI run of commit 63f7d11, extracted power path), and was at most 0.26 uA over the crossings before the power path was drawn (see Corner crossings and mismatch).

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
     - Power-good, low in power-down. Rises once the rail has passed its upper trip after the wake-up count, falls when PUMP stays high for eight sequencer clock periods (or for the pump timer's time-out of about 300 ns with the clock stopped), and rises again once PUMP is next seen low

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
#. The sequencer counts 32 cycles (640 ns) while the bias settles. The count starts again whenever BIAS_EN is low.
#. CLKEN rises and the clock gate passes clock cycles whenever PUMP is high. The rail, which starts discharged, charges in about 0.17 us at 1 mA.
#. READY rises when PUMP, through a two-stage synchroniser, is first seen low with CLKEN high, that is once the rail has passed its upper trip. The sequencer's clock then stops, and runs again only while PUMP is high.

EN falling clears the sequencer at once and returns the macro to power-down. The counts were read from the seq_restart runs of `make datasheet-runs` (2, 32 and 3 cycles at every corner, schematic). The same testbench shows a clean restart after a short EN pulse and after EN falls during the count, and READY stays high through a two-period PUMP pulse after the rail is up.

.. list-table:: Wake-up, from the converter runs of the CI run of commit 63f7d11, extracted
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - EN crossing VIN/2 to VOUT first at 0.680 V (us)
     - 0.844
     - 0.916
     - 0.825 †
   * - READY after PUMP first falls (ns)
     - 44
     - 51
     - 44 †

READY is a power-good. While it is high, the sequencer counts its clock edges for as long as PUMP stays high, and a low PUMP clears the count. READY falls on the eighth edge, after about 160 ns of unbroken pumping, and rises again once PUMP is next seen low with CLKEN high. The longest regulation bursts come at code 11 with a slow, hot comparator at the lowest supply. With VREF also raised by three times the offset sigma, the longest burst holds PUMP high for 114.5 ns, 45.5 ns short of the drop (doc/crossings.rst, READY's drop margin, `make burst-margin`, extracted), so a rail in regulation does not reach the count.

The count needs the clock. If CLK stops while the rail is up, the stage stops pumping, the comparator raises PUMP and a pump timer in the logic clears READY without a clock. The timer (ready_timer) ramps a 115 fF MIM capacitor down with one hyst_mirror unit while PUMP is high and resets it within a few nanoseconds of PUMP falling, so its time-out, 285 to 347 ns over the corners, stays above the count, which remains the normal drop.

.. list-table:: READY with the clock stopped, from `signoff sim signoff/leira.toml ready_stop --corner C` in the CI run of commit 63f7d11, schematic logic and timer with the extracted hyst_mirror
   :header-rows: 1

   * - Corner
     - Time-out from PUMP rising (ns)
     - READY falling after the last CLK edge (ns)
     - Limit (ns)
   * - tt
     - 305.9
     - 326.1
     - 500
   * - ss_cold
     - 347.5
     - 367.7
     - 500
   * - ff_hot †
     - 284.8
     - 305.0
     - 500

The testbench raises PUMP a fixed 20 ns after the last CLK edge, so READY's fall in the table counts from a PUMP that rises then. In the converter PUMP rises only once the rail has fallen from where the clock left it to its lower trip, so READY falls later than the table gives by the time of that fall, which is longest at code 11.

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

Power-up with EN tied high
--------------------------

The sequencer's registers clear only while EN is low, so with EN tied high they power up in any state. Each output is held low unless the stage before it agrees, and the sequencer recovers from every starting state. A start with every register in its final state (bias on, count full, CLKEN and READY high) and the rail at 0 V is caught by the power-good count. With VIN already within its operating range at power-up, READY can then be high with the rail down for at most 9 sequencer clock periods (180 ns), that is the comparator's first decision within one period of power-up and the eight periods of pumping. With EN tied high and VIN ramping up slowly, READY can rise before the comparator works and stay high with the rail at 0 V for longer than this bound, the longer the slower the ramp (ramps of 5 us and 10 us fail it). A system that needs READY valid from the first instant must hold EN low until VIN is up.

The testbench seq_bench runs the real-number model with the sequencer's RTL and powers the macro up 300 times with EN high, from 8 chosen and 292 seeded random states of the registers and of the latch of the sequencer's clock gate. In the sign-off run at commit 8f75828 (`signoff run signoff/leira.toml`, model) it gave no failure, a longest wrong READY of 8.25 periods, and READY up at most 970 ns after power-up.

.. include:: characteristics.rst

Curves
======

Hysteresis against code
-----------------------

.. image:: img/hysteresis.png

From `signoff sim signoff/leira.toml comp_hyst --corner C --out build/datasheet/comp_hyst_C` at each corner, extracted. The band is the specification's 35% about the nominal code. hyst_mirror's diode of 11 units takes IBIAS, so each unit carries about 0.45 uA. Thirteen units give the 5.9 uA of IBP, from which the comparator's PMOS mirror sets the 35 uA tail and the 12 uA second stage, and 1 to 4 units give ITH. ITH/ITAIL is therefore set by unit counts alone. The spread follows the thermal voltage, because the pair runs in weak inversion, where the hysteresis is 4 n UT atanh(ITH/ITAIL).

Delay against overdrive
-----------------------

.. image:: img/overdrive.png

From `signoff sim signoff/leira.toml comp_overdrive --corner C --out build/datasheet/comp_overdrive_C`, extracted. The testbench finds both trips of code 01 on a slow ramp, then steps the rail input with 1 ns edges through a 100 ohm source from 40 mV short of each trip to 2, 3, 5, 7, 10, 20, 30 and 50 mV beyond it. A clock_gate loads PUMP, and the delay runs from the input crossing its trip to PUMP crossing VIN/2. The slow corner answers a small overdrive at the lower trip slowly (20.8 ns at 2 mV, 6.9 ns at 10 mV), because its low clamp does not hold the first-stage output near its trip there (see Stability and start-up).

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
     - 5.71
     - 4.86
     - 20.79
     - 3.02
     - 4.86 †
     - 6.72 †
   * - 5
     - 4.49
     - 4.24
     - 10.47
     - 2.70
     - 4.00 †
     - 5.34 †
   * - 10
     - 3.63
     - 3.77
     - 6.90
     - 2.51
     - 3.35 †
     - 4.47 †
   * - 50
     - 2.14
     - 3.10
     - 2.78
     - 2.43
     - 2.20 †
     - 3.28 †

Offset over mismatch
--------------------

.. image:: img/offset_histogram.png

The 200 seeded mismatch samples of `make mismatch` (`signoff sim signoff/leira.toml comp_offset --corner tt --samples 200 -j 2 --out build/mismatch/signoff`, extracted comparator and hyst_mirror, at commit 5f09734, which raised the bias to its final value), read from the run folders by `python3 doc/plots/offset_histogram.py`. The offset is the midpoint of the two trips of code 01 less VREF. Its sigma is 2.49 mV (one-sided 95% upper bound 2.72 mV) against the specification's 4 mV, with a mean of +0.21 mV and a range of -7.03 to +6.98 mV. The code-01 hysteresis over the same samples is 7.82 mV with a sigma of 0.24 mV. The record Offset over mismatch holds these figures.

Wake-up
-------

.. image:: img/wakeup_tt.png

The first 1.5 us of the tt converter run of the CI run of commit 63f7d11, extracted with the power path. EN rises at 0.1 us, PUMP rises once the bias is released, the clock is ungated 32 cycles later and the rail charges. READY follows the first fall of PUMP, and the loop then regulates with single-cycle bursts.

Efficiency and ripple from the model
------------------------------------

.. image:: img/model_efficiency.png

.. image:: img/model_ripple.png

Efficiency against load and ripple against code are drawn from the real-number model of the converter, not from transistors. The record Model records names the runs behind these curves and gives their figures, with the model's agreement with the transistors at each corner.

Logic supply current
====================

The converter testbench runs the sequencer through d_cosim, where it draws no current, while the kit cells of leira_logic around it are transistors. The testbench logic_power runs leira_logic with the sequencer as the flow's gate netlist of kit cells (sky130_fd_sc_hd), wakes it with PUMP high through the count, lets READY rise and then holds PUMP high for one clock period in four, the burst rate at tt and 1 mA. PUMP changes 3 ns clear of the clock edges.

.. list-table:: Current from VIN, from `signoff sim signoff/leira.toml logic_power --corner C` with the flow's gate netlist of commit e3c6ebf, schematic (kit cells)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Idle, PUMP low and READY high (uA)
     - 2.16
     - 1.89
     - 2.69 †
   * - With bursts (uA)
     - 8.32
     - 6.95
     - 10.62 †
   * - Clocking during bursts, the difference (uA)
     - 6.15
     - 5.06
     - 7.93 †

The converter's efficiency rows leave out the clocking during bursts, which costs about 0.7 points at tt and 1 mA. The converter run of the CI run of commit 63f7d11 gives 64.1% there, which already misses the specification's stretch row of 66%, and the clocking would lower it to about 63.4%. The gate netlist has no delay cells, because the kit's slow model of their long-channel pfet_01v8_hvt fails its own parameter check and leaked 4.6 uA in power-down at ss and 105 C, so the flow repairs hold with plain buffers.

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
     - 277
     - 80
     - 335 †
   * - Trip jitter at 0.5 mV/ns (ps rms)
     - 553
     - 160
     - 670 †
   * - Top of the band (MHz)
     - 107
     - 23
     - 93 †
   * - Peak gain, rail input to n1 (at MHz)
     - 8.9 (79)
     - 47 (0.001)
     - 8.3 (63) †
   * - Input-referred density at a tenth of the band's top (nV/√Hz)
     - 37
     - 19
     - 49 †

At tt and ff_hot the clamp loop holds n1 at low frequency, so the gain peaks near the loop's crossover and the band reaches 90 to 110 MHz. At ss_cold the low clamp is off in the PUMP-low state, the gain is highest at low frequency and the band ends at 23 MHz, which gives the lower figure. A jitter of 0.55 to 0.67 ns is small against the 4 to 7 ns delay and against the 20 ns clock period that the clock gate may add at the lower trip.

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
     - 7.3 dB, 133 MHz, 95°
     - -37.9 dB, under unity at every frequency
     - 35.1 dB, 264 MHz, 46° †
   * - Clamps, PUMP high
     - 16.2 dB, 123 MHz, 86°
     - 29.2 dB, 323 MHz, 39°
     - -8.5 dB, under unity at every frequency †
   * - Mirror diode
     - 46.7 dB, 14.0 MHz, 84°
     - 45.9 dB, 15.0 MHz, 84°
     - 46.4 dB, 12.9 MHz, 85° †

Every loop is stable at every corner. The least margin is 39° in the PUMP-high state at ss_cold, where the high clamp holds n2 near 0.4 V with the most gain, so a small disturbance of n1 there settles with some overshoot. No row of the specification holds these margins. In one state at each of the slow and the fast corner a clamp is not conducting and its loop gain stays under unity, so that state has no loop to lose its stability.

Start-up needs no analysis of its own, because no block can rest in a zero-current state while its input is present: the bias starts with IBIAS when BIAS_EN rises, and the comparator, clock gate and non-overlap generator take their state from their inputs. The wake-up figures above show the whole sequence at every corner, and the sequencer's start with EN tied high is given under Power-up with EN tied high.

Power path
==========

The power stage, the flying capacitor and the drivers are drawn (doc/notes/power-layout.md and doc/notes/layout.md). The four switches stand in one row with the drivers under them and the 11 by 5 array of MIM units beside them, with room left at the array's edge for the second array of a later 3:2 ratio. S1 has its own n-well on VIN, S2 its p-well on VOUT over a deep n-well, and S3 and S4 stand in p-tap rings inside an n-well guard ring on VIN, because CB falls below VSS in wake-up and injects into the substrate.

.. list-table:: From the CI run of commit 63f7d11, extracted (switches bench of signoff/power.toml, converter bench of signoff/leira.toml). ss_hot is ss at 1.62 V and 105 C with passives high, which only the switches bench runs.
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - S1, S2, S3, S4 on-resistance, each in the middle of its own phase (ohm), at most 25
     - 14.68, 9.53, 8.47, 7.31
     - 18.62, 15.24, 19.22, 11.13
     - 18.56, 22.60, 23.43, 13.61
     - 12.72, 8.52, 7.14, 6.57 †
   * - Highest CT (V)
     - 1.803
     - 1.651
     - not run
     - 1.991 †
   * - Lowest CB (V)
     - -0.547
     - -0.532
     - not run
     - -0.559 †
   * - Peak VIN pin current in wake-up (mA)
     - 38.4
     - 21.0
     - not run
     - 58.2 †
   * - Peak VIN pin current in regulation (mA)
     - 16.9
     - 9.4
     - not run
     - 26.8 †

Extraction is capacitance only, so wire resistance is not simulated. Computed by hand from the drawn widths and the kit's sheet and via resistances, each switch's wiring beyond its diffusion contacts adds 0.7 to 1.0 ohm, under 10% of its channel. The diffusion contacts add 1.4 to 2.9 ohm more, which neither the extraction nor the kit's transistor models hold, so S1 would read about 22 ohm at ss_cold, and S2 and S3 about 25.3 and 25.5 ohm at ss_hot. The straps are sized for the peak currents above by the kit's current-density rules. Magic counts 4.6 pF between CT and CB under the MIM top plates, which the silicon does not have, so the simulated array holds about 104.6 pF.

Corner crossings and mismatch
=============================

Beyond the three corners, the benches of the converter and the comparator run once at the crossings of process, supply, temperature and passives that the specification's ranges allow, by `make crossings` (for example `signoff sim signoff/leira.toml BENCH --corner ss_cold --at temp=105 --samples 0 -j 2 --out build/crossings/runs/BENCH.ss_hot` for slow and hot), extracted. The record Corner crossings holds every figure. Its runs were made at commit 1bedf4d, which holds the final comparator and hyst_mirror, except powerdown, which ran again at commit e3c6ebf with the flow's gate netlist of that time. They predate the drawn power path, the drivers' mended turn-off order and the pump timer, and have not been run again. Every binding row that gave a figure was met at every crossing.

The comparator delay testbench gave no figure at slow transistors with fast passives (ss, 1.62 V, -40 C, passives low). On its slow ramp at code 01, PUMP rose at the lower trip, fell 9 ns later and rose again 143 ns later, with the input 0.04 mV further down. The measurement expects one edge each way, so the rows delay and loop_delay are not judged at that crossing. The same deck, rerun outside CI with a 2 ns maximum step in place of its 20 ns, gives one clean edge, so the double edge comes from the time step and not from the circuit. The extremes of the other runs are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Crossing
     - Value
     - Limit
   * - Comparator delay, 10 mV beyond each trip
     - ss, 1.62 V, 105 C, passives high
     - 6.61 ns
     - at most 10 ns
   * - PUMP fall after a 12 mV upper-trip step
     - ss, 1.62 V, 105 C, passives high
     - 4.82 ns
     - at most 5 ns, row loop_delay_slow_hot
   * - Highest input common mode keeping the tail within 10%
     - ss, 1.62 V, -40 C, passives low
     - 0.779 V
     - at least 0.75 V
   * - Ripple at 1 mA, code 01
     - ff, 1.98 V, 105 C, passives high
     - 60.0 mV †
     - at most 80 mV
   * - Ripple at 1.8 V and 1 mA, code 01
     - ss, 1.8 V, 105 C, passives high
     - 53.3 mV, two pulses a burst
     - at most 80 mV (stretch 50 mV)
   * - Longest burst at 1 mA, code 01
     - ss, 1.62 V, 105 C, passives high
     - 4 cycles
     - no row, READY falls after 8 periods
   * - Input current in power-down
     - ff, 1.98 V, 105 C, passives high
     - 0.264 uA †
     - at most 5 uA
   * - Hysteresis, code 00
     - ss, 1.62 V, -40 C, passives low
     - 3.01 mV
     - 2.6 to 5.4 mV

The offset over mismatch is given above and in the record Offset over mismatch, from `make mismatch`.

Layout
======

.. image:: img/comparator_layout.png

.. image:: img/hyst_mirror_layout.png

The comparator (2179 um², 257 fF of wiring) and hyst_mirror (1235 um², 115 fF) are drawn in Magic from the kit's device generators, with the input pair and the mirror units in common-centroid rows. Both are clean in KLayout's DRC deck and Magic's full rules and match their schematics in LVS, by `signoff run signoff/comparator.toml`. The other blocks are simulated from their schematics with estimated wire loads.
