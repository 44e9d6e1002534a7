Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second reading of the plan added two cases (D1 and D2). A review of the first landing found three more (L1 to L3). Each finding below gives the failing case, its severity, the fix (or the reason for none) and the run that covers it, with what that run showed. Figures are from one run of `bash .ci/run` (`make test`, which runs `signoff run` on signoff/leira.toml and signoff/comparator.toml) on a clean clone of commit 9ba5ba1, unless the last column says otherwise. In that run the comparator and hyst_mirror are simulated from their extracted layouts and every other block from its schematic.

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
     - Each pfet_01v8_lvt input device has 60 um² of gate (W = 60 um, L = 1 um) and the NMOS load 6 um² a side. The pair was 40 um² until the tail's headroom was mended (L1), which gave 3.48 mV over 30 samples.
     - comp_offset, 30 seeded samples at tt: sigma 2.21 mV (limit 4 mV). `make mismatch`, 200 samples outside CI: sigma 2.53 mV, 95% upper bound 2.76 mV (doc/mismatch.rst).
   * - R2
     - With a fixed bench bias the first stage alone takes about 10 ns at ss_cold and at ff_hot.
     - blocks delay
     - The first-stage output is clamped near the second stage's threshold, so it swings a few hundred mV and not rail to rail, and the tail was raised to 30 uA with a 10 uA second stage (49.7 uA in all at code 11 at tt, against 60 uA).
     - comp_delay at every corner, extracted comparator: delay 3.99 ns at tt, 7.47 ns at ss_cold, 5.03 ns at ff_hot (limit 10 ns). The drawn core alone (signoff/comparator.toml, row delay_drawn) gives 4.00, 7.48 and 5.04 ns. At the slow-and-hot crossing the delay is given in doc/crossings.rst.
   * - R3
     - An upper-trip crossing late in the parallel phase lets a second pump cycle through, and the ripple grows to 77 to 87 mV at ff_hot.
     - risks ripple
     - PUMP must fall within 5 ns of a crossing with 12 mV of overdrive at ff_hot (row loop_delay). The converter bench prints the most clock pulses in a burst.
     - ripple row and pulses_max of the converter bench: 37.0 mV and one pulse a burst at tt, 50.1 mV and one pulse at ff_hot. The 12 mV step gives 4.80 ns at ff_hot with the extracted comparator (row loop_delay, limit 5 ns), against 3.27 ns on its schematic, so the margin is thin. The loop's own slow rise gives ramp_upper_ns of 4.92 ns at tt and 6.28 ns at ff_hot, and at ff_hot with VIN at 1.8 V two pulses appear in a burst (49.8 mV). At 1.62 V one cycle does not reach the upper trip and bursts have up to 3 pulses, with 37.1 mV of ripple.
   * - R4
     - A bench bias mirror whose reference leg runs from VIN is counted in the power-down current.
     - blocks powerdown_current
     - The reference leg has its own bench supply. Only the output leg is counted with the VIN pin, and the bench prints the IBIAS pin current beside the total.
     - powerdown bench at ff_hot: 0.236 uA in all (limit 5 uA), up from 0.106 uA before the driver change of L2.
   * - R5
     - The bench clock toggles the sequencer in power-down, and d_cosim hides that power.
     - blocks powerdown_current, hides logic power
     - CLK enters through a kit AND gate with EN, and the sequencer clock passes a kit clock-gating cell enabled by NOT READY. Both are kit transistors in the top netlist. The logic's own leakage waits for the gate netlist and is listed in signoff/pending.
     - powerdown bench at ff_hot, total above (d_cosim excluded)
   * - R6
     - The locked configuration is of kind models and runs no DRC, LVS or extraction.
     - makes drawn-block checks impossible
     - The comparator and hyst_mirror are drawn in Magic by layout/comparator.tcl and layout/hyst_mirror.tcl, and signoff/comparator.toml of kind analog holds them with the drawn comp_delay bench. signoff/leira.toml gives both cells their layouts, so every row runs on their extraction.
     - signoff/comparator.toml: DRC clean in KLayout's deck and Magic's full rules, LVS match, delay_drawn met at every corner (SIGNOFF PASS). The planted layout fault (an IBP unit drawn as a diode unit) is caught by LVS.
   * - R7
     - Fault reruns of converter rows would push CI past its time.
     - risks the CI time
     - Circuit faults aim at comparator benches, except the one that moves the model. One converter run is timed.
     - The whole of CI took 613 s on 8 cores, with the two faults. One converter run took 260 s at tt and 326 s at ss_cold against a target of 4 minutes, with the six converter runs sharing the cores.
   * - R8
     - During wake-up the first parallel phases pull CB below VSS until the junctions of S3 and S4 clamp it.
     - minor, silicon hazard
     - The converter bench prints the lowest CB during wake-up and over the whole run. The drawn power stage needs an n-well guard ring at VIN around S3, S4 and CB.
     - cb_min_v of the converter bench: -0.55 V at tt, -0.55 V at ss_cold and -0.56 V at ff_hot, both in wake-up and over the run, after the driver change of L2 (-0.78, -0.68 and -0.85 V before).
   * - R9
     - 1.98 V is 30 mV past the kit's stated model range of 0 to 1.95 V.
     - minor, caveat
     - The datasheet states the caveat beside every ff_hot figure. The first landing also said that no node goes beyond 0 to VIN, which was wrong: CT reached 1.92 V at tt and 2.11 V with VIN at 1.98 V, and CB went below VSS in every parallel phase (L2).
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
   * - L1
     - comp_icmr took the INP level where the whole supply current fell 10%. About 20 of the 49 uA do not depend on the common mode and INP sits 25 mV above it, so 0.813 V at ss_cold hid a tail that had lost 16.7%. The tail lost 10% at 0.755 V and 5.8% already at 0.70 V.
     - blocks input_headroom
     - comp_icmr reads the pair's own tail current from a replica tail unit in the bench, against the mean of the inputs. The tail units became w = 2 um, L = 1 um single fingers and the pair W = 60 um, L = 1 um (note on tail headroom).
     - comp_icmr: vcm_max_v 0.795 V at ss_cold (limit 0.75 V), with the tail 2.9% below its value at 0.35 V at the loop's 0.70 V (1.1% at tt, 0.7% at ff_hot).
   * - L2
     - In each parallel phase CB is pulled below VSS while S4's gate sits at VIN, so S4 saw 2.30 V gate to source at ff_hot and 1.99 V at tt in regulation, against the kit's stated 1.95 V. S1's turn-off charge lifted CT 0.12 V above VIN, across S2's gate.
     - silicon hazard, oxide stress
     - G4 comes from a source follower a threshold below VIN into a 120 um nfet_01v8_lvt S4, and the drivers switch S1 and S2 only inside S3 and S4 (note on gate oxide stress). Row switch_stress of the project's own holds the worst gate-to-source or gate-to-drain voltage of S1 to S4 in regulation to 1.98 V.
     - converter bench, stress_reg_v: 1.80 V at tt, 1.66 V at ss_cold, 1.98 V at ff_hot (S1 on, with VIN itself across its gate, so no margin is possible there). In wake-up stress_wake_v is 1.85, 1.66 and 2.04 V, which exceeds 1.98 V at ff_hot for the first cycles with the rail near 0 V. CT reaches 1.81, 1.65 and 1.99 V. The peak VIN pin current is 38, 21 and 58 mA in wake-up and 16, 9 and 26 mA in regulation.
   * - L3
     - The sequencer clears only while EN is low. With EN high at power-up a READY that starts high with BIAS_EN low stops the sequencer's own clock, and the macro rests with READY high and the rail at 0 V.
     - blocks wake-up when EN is tied high
     - Logic that recovers from every starting state with EN held high. Not mended yet, and listed in signoff/pending.
     - not run (the sequencer's own bench is not built yet)
   * - C1
     - At the slow-and-hot crossing (ss, 1.62 V, 105 C) the extracted comparator takes 5.31 ns to answer a 12 mV upper-trip step, past the 5 ns loop budget that row loop_delay holds at ff_hot.
     - risks ripple, open
     - Kept as row loop_delay_slow_hot of the project's own, listed in signoff/pending with its figure. Not mended: a faster second stage or shorter n1, nd and n2 wiring needs the comparator drawn again.
     - comp_delay in CI at ss_cold with the temperature at 105 C: 5.31 ns. The converter at that crossing (`make crossings`, doc/crossings.rst) keeps 38.6 mV of ripple with up to 4 pulses a burst, and 55.8 mV with two pulses a burst at 1.8 V.
   * - C2
     - A ramp bench with a 200 ns maximum step showed PUMP rising, falling back and rising again at a trip in 3 of 200 mismatch samples at ss_cold, which voids those samples and could hide real chatter.
     - voids offset samples
     - Every ramp bench now has a 20 ns maximum step (note on the ramp benches).
     - `signoff sim signoff/leira.toml comp_offset --corner ss_cold --samples 200`, outside CI: all 200 samples clean, sigma 2.43 mV on the schematic.

