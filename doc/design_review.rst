Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second reading of the plan added two cases (D1 and D2). Each finding below gives the failing case, its severity, the fix (or the reason for none) and the run that covers it, with what that run showed at tt. Figures are from the schematic, from one run of `signoff run signoff/leira.toml` in CI on a clean clone of commit bc33b18 unless the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed at tt
   * - R1
     - An input pair of 8 um² a device gives an offset sigma of 5.4 mV before the load, against 4 mV.
     - blocks offset_sigma
     - Each pfet_01v8_lvt input device has 40 um² of gate (W = 40 um, L = 1 um) and the NMOS load 4 um² a side.
     - comp_offset, 30 seeded samples: sigma 3.48 mV (limit 4 mV). A 200-sample run for the datasheet has not been made yet.
   * - R2
     - With a fixed bench bias the first stage alone takes about 10 ns at ss_cold and at ff_hot.
     - blocks delay
     - The first-stage output is clamped near the second stage's threshold, so it swings a few hundred mV and not rail to rail, and the tail was raised to 30 uA with a 10 uA second stage (49.5 uA in all at code 11, against 60 uA).
     - comp_delay at every corner: delay 2.36 ns at tt, 4.58 ns at ss_cold, 2.79 ns at ff_hot (limit 10 ns).
   * - R3
     - An upper-trip crossing late in the parallel phase lets a second pump cycle through, and the ripple grows to 77 to 87 mV at ff_hot.
     - risks ripple
     - PUMP must fall within 5 ns of a crossing with 12 mV of overdrive at ff_hot (row loop_delay). The converter bench prints the most clock pulses in a burst.
     - ripple row and pulses_max of the converter bench: ripple 35.9 mV and one pulse a burst at tt. The 12 mV step gives 2.68 ns at ff_hot (row loop_delay, limit 5 ns). The loop's own slow rise is slower than a step, so comp_delay also prints ramp_upper_ns (3.11 ns at tt, 4.13 ns at ff_hot). At 1.62 V one cycle does not reach the upper trip and bursts have up to 3 pulses, with 35.4 mV of ripple.
   * - R4
     - A bench bias mirror whose reference leg runs from VIN is counted in the power-down current.
     - blocks powerdown_current
     - The reference leg has its own bench supply. Only the output leg is counted with the VIN pin, and the bench prints the IBIAS pin current beside the total.
     - powerdown bench at ff_hot: 0.106 uA in all, of which 0.08 nA at the IBIAS pin (limit 5 uA).
   * - R5
     - The bench clock toggles the sequencer in power-down, and d_cosim hides that power.
     - blocks powerdown_current, hides logic power
     - CLK enters through a kit AND gate with EN, and the sequencer clock passes a kit clock-gating cell enabled by NOT READY. Both are kit transistors in the top netlist. The logic's own leakage waits for the gate netlist and is listed in signoff/pending.
     - powerdown bench at ff_hot, total above (d_cosim excluded)
   * - R6
     - The locked configuration is of kind models and runs no DRC, LVS or extraction.
     - makes drawn-block checks impossible
     - The drawn comparator and hyst_mirror get signoff/comparator.toml of kind analog. Not built yet, and listed in signoff/pending.
     - not run (no layout yet)
   * - R7
     - Fault reruns of converter rows would push CI past its time.
     - risks the CI time
     - Circuit faults aim at comparator benches, except the one that moves the model. One converter run is timed.
     - converter run at tt: 182 s for one converter run at tt, and 4 min 43 s for the whole of CI on 8 cores, with no fault yet.
   * - R8
     - During wake-up the first parallel phases pull CB below VSS until the junctions of S3 and S4 clamp it.
     - minor, silicon hazard
     - The converter bench prints the lowest CB during wake-up. The drawn power stage needs an n-well guard ring at VIN around S3, S4 and CB.
     - cb_min_v of the converter bench: -0.78 V at tt, -0.68 V at ss_cold and -0.85 V at ff_hot, deeper than the planned -0.65 V.
   * - R9
     - 1.98 V is 30 mV past the kit's stated model range of 0 to 1.95 V.
     - minor, caveat
     - The datasheet states the caveat beside every ff_hot figure. No node goes beyond 0 to VIN.
     - not a run
   * - D1
     - With the converter run locked to one clock phase, every upper-trip crossing can fall where one cycle suffices, so the double pulse that breaks the ripple limit is never seen.
     - risks ripple
     - VIN ramps by 40 mV toward mid-range over the second half of the converter run, so that the trips meet every clock phase, and row loop_delay holds the 5 ns budget at ff_hot.
     - converter bench: ripple and rail minimum met at every corner with the ramp, and at tt one pulse a burst over the whole window. With the first comparator, `signoff sim signoff/leira.toml converter --corner tt` showed two pulses in about half of the late bursts at tt.
   * - D2
     - Every converter row can pass when the loop never regulates or READY never rises (PUMP stuck high, or PUMP miswired into the sequencer).
     - hides a dead loop
     - Rows ready and regulating: PUMP must fall with the rail above VREF, READY must then rise within five clock periods and stay high, and the pump must stop and restart at least three times after wake-up. Without that the measurement exits with an error after printing.
     - converter bench at every corner: ready = 1 and regulating = 1 at every corner. The measurement tests cover a pump stuck high, READY late, READY before PUMP falls and READY dropping.
