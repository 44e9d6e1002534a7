Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second reading of the plan added two cases (D1 and D2). A review of the first landing found three more (L1 to L3), and the corner crossings, the datasheet's analyses and the logic's gate netlist found five (C1 to C5). A review of the signed-off landing found three (S1 to S3) and a later check of the datasheet against converter runs one more (S4), drawing the power path found four (P1 to P4), and its slow-and-hot corner one more (P5). Each finding below gives the failing case, its severity, the fix (or the reason for none) and the run that covers it, with what that run showed. The figures of R1 to C5 are from one run of `bash .ci/run` (`make test`, which runs `signoff run` on every configuration in signoff/) on a clean clone of commit e3c6ebf, unless the last column says otherwise. In that run the comparator and hyst_mirror were simulated from their extracted layouts and every other block from its schematic. The figures of S1 to P4 are from the CI run of commit d5806f4, in which power_stage, flying_cap and drivers are extracted as well, those of P5 from the CI run of commit 63f7d11, and the README's Results give every row's present figure.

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
     - comp_offset, 30 seeded samples at tt: sigma 2.18 mV (limit 4 mV). `make mismatch`, 200 samples outside CI at commit 5f09734: sigma 2.49 mV, 95% upper bound 2.72 mV (doc/mismatch.rst).
   * - R2
     - With a fixed bench bias the first stage alone takes about 10 ns at ss_cold and at ff_hot.
     - blocks delay
     - The first-stage output is clamped near the second stage's threshold, so it swings a few hundred mV and not rail to rail, and the tail was raised to 35 uA with a 12 uA second stage (57.7 uA in all at code 11 at tt, against 60 uA, after C1).
     - comp_delay at every corner, extracted comparator: delay 3.79 ns at tt, 6.90 ns at ss_cold, 4.49 ns at ff_hot (limit 10 ns). The drawn core alone (signoff/comparator.toml, row delay_drawn) gives 3.79, 6.90 and 4.49 ns. At the slow-and-hot crossing the delay is given in doc/crossings.rst.
   * - R3
     - An upper-trip crossing late in the parallel phase lets a second pump cycle through, and the ripple grows to 77 to 87 mV at ff_hot.
     - risks ripple
     - PUMP must fall within 5 ns of a crossing with 12 mV of overdrive at ff_hot (row loop_delay). The converter bench prints the most clock pulses in a burst.
     - ripple row and pulses_max of the converter bench: 36.9 mV and one pulse a burst at tt, 50.1 mV and one pulse at ff_hot. The 12 mV step gives 4.28 ns at ff_hot with the extracted comparator (row loop_delay, limit 5 ns), and 4.82 ns at the slow-and-hot crossing (row loop_delay_slow_hot). The loop's own slow rise gives ramp_upper_ns of 4.51 ns at tt and 5.78 ns at ff_hot. At ff_hot with VIN at 1.8 V the ripple is 48.9 mV. At 1.62 V one cycle does not reach the upper trip and bursts have up to 3 pulses, with 37.1 mV of ripple.
   * - R4
     - A bench bias mirror whose reference leg runs from VIN is counted in the power-down current.
     - blocks powerdown_current
     - The reference leg has its own bench supply. Only the output leg is counted with the VIN pin, and the bench prints the IBIAS pin current beside the total.
     - powerdown bench at ff_hot: 0.264 uA in all (limit 5 uA), with the sequencer's gate netlist as kit cells. It was 0.236 uA with the sequencer in d_cosim and 0.106 uA before the driver change of L2.
   * - R5
     - The bench clock toggles the sequencer in power-down, and d_cosim hides that power.
     - blocks powerdown_current, hides logic power
     - CLK enters through a kit AND gate with EN, and the sequencer clock passes a kit clock-gating cell enabled by NOT READY. Both are kit transistors in the top netlist. The powerdown bench runs the sequencer as the flow's gate netlist of kit cells (flow/run.sh, flow/gates_spice.py), so its leakage is counted. The clock gate now also opens while PUMP is high (L3), and the benches/logic_power.sp deck gives that clocking's cost, which the converter's d_cosim sequencer leaves out.
     - powerdown bench at ff_hot, total above, with the logic. `signoff sim signoff/leira.toml logic_power` outside CI: 6.2, 5.1 and 7.9 uA from VIN for the sequencer's clocking during bursts at one period in four (tt, ss_cold, ff_hot), about 0.7 points of efficiency at tt that the efficiency row does not hold.
   * - R6
     - The locked configuration is of kind models and runs no DRC, LVS or extraction.
     - makes drawn-block checks impossible
     - The comparator and hyst_mirror are drawn in Magic by layout/comparator.tcl and layout/hyst_mirror.tcl, and signoff/comparator.toml of kind analog holds them with the drawn comp_delay bench. signoff/leira.toml gives both cells their layouts, so every row runs on their extraction.
     - signoff/comparator.toml: DRC clean in KLayout's deck and Magic's full rules, LVS match, delay_drawn met at every corner (SIGNOFF PASS). The planted layout fault (an IBP unit drawn as a diode unit) is caught by LVS.
   * - R7
     - Fault reruns of converter rows would push CI past its time.
     - risks the CI time
     - Circuit faults aim at comparator benches, except the one that moves the model. One converter run is timed.
     - The whole of CI took 1150 s on 8 cores, with the three faults in signoff/leira.toml and the one in signoff/comparator.toml, against 30 minutes. One converter run took 373 s at tt and 415 s at ss_cold against a target of 4 minutes, with the six converter runs, the three inside the model bench and the three of the model fault sharing the cores, so that target is missed. A later CI run of commit 6ee59d5, with only documents and signoff/pending changed and the machine to itself, gave the same figures in 978 s, with 243 s at tt and 302 s at ss_cold.
   * - R8
     - During wake-up the first parallel phases pull CB below VSS until the junctions of S3 and S4 clamp it.
     - minor, silicon hazard
     - The converter bench prints the lowest CB during wake-up and over the whole run. The drawn power stage has an n-well guard ring at VIN around S3 and S4 (note on the power-path layout), and in the CI run of d5806f4, with the stage extracted, cb_min_v is -0.551, -0.552 and -0.561 V.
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
     - comp_icmr: vcm_max_v 0.779 V at ss_cold (limit 0.75 V), down from 0.795 V before the bias of C1 was raised.
   * - L2
     - In each parallel phase CB is pulled below VSS while S4's gate sits at VIN, so S4 saw 2.30 V gate to source at ff_hot and 1.99 V at tt in regulation, against the kit's stated 1.95 V. S1's turn-off charge lifted CT 0.12 V above VIN, across S2's gate.
     - silicon hazard, oxide stress
     - G4 comes from a source follower a threshold below VIN into a 144 um nfet_01v8_lvt S4, and the drivers switch S1 and S2 only inside S3 and S4 (note on gate oxide stress). Row switch_stress of the project's own holds the worst gate-to-source or gate-to-drain voltage of S1 to S4 in regulation to 1.98 V.
     - converter bench, stress_reg_v: 1.80 V at tt, 1.66 V at ss_cold, 1.98 V at ff_hot (S1 on, with VIN itself across its gate, so no margin is possible there). In wake-up stress_wake_v is 1.85, 1.66 and 2.04 V, which exceeds 1.98 V at ff_hot for the first cycles with the rail near 0 V. CT reaches 1.81, 1.65 and 1.99 V. The peak VIN pin current is 38, 21 and 58 mA in wake-up and 16, 9 and 26 mA in regulation.
   * - L3
     - The sequencer clears only while EN is low. With EN high at power-up a READY that starts high with BIAS_EN low stops the sequencer's own clock, and the macro rests with READY high and the rail at 0 V.
     - blocks wake-up when EN is tied high
     - Each output of the sequencer is held low unless the stage before agrees, the count restarts while the bias is off, and READY is also a power-good that falls after eight sequencer clock periods of unbroken PUMP. The sequencer's clock gate opens while PUMP is high or READY is low. A start with every register in its finished state can't be told from regulation by the registers, so READY from such a start is wrong for at most 9 clock periods (note on the power-on clear).
     - seq_bench (the sequencer's RTL in the real-number model, 300 power-ups with EN high from set and seeded random register states, and the EN sequences): failures = 0, worst wrong READY 8.25 periods against the bound of 9. seq_reset: unknowns = 0 over 603 starting states. The planted fault (count one short) gives 4 failures.
   * - C1
     - At the slow-and-hot crossing (ss, 1.62 V, 105 C) the extracted comparator takes 5.31 ns to answer a 12 mV upper-trip step, past the 5 ns loop budget that row loop_delay holds at ff_hot.
     - risks ripple
     - Row loop_delay_slow_hot of the project's own. Scratch runs showed that the wiring on n1 and n2 sets the edge and a faster second stage does not (5.27 ns at 15 uA). Every bias current of the comparator grew by 13/11 through an 11-unit mirror diode, which keeps the hysteresis ratio (note on the slow-and-hot loop delay). It costs 8 uA and about 0.9 points of efficiency, so the 66% stretch row is missed.
     - comp_delay in CI at ss_cold with the temperature at 105 C: 4.82 ns (limit 5 ns), and 4.28 ns at ff_hot. Efficiency at tt and 1.8 V: 65.4%.
   * - C2
     - A ramp bench with a 200 ns maximum step showed PUMP rising, falling back and rising again at a trip in 3 of 200 mismatch samples at ss_cold, which voids those samples and could hide real chatter.
     - voids offset samples
     - Every ramp bench now has a 20 ns maximum step (note on the ramp benches).
     - `signoff sim signoff/leira.toml comp_offset --corner ss_cold --samples 200`, outside CI: all 200 samples clean, sigma 2.43 mV on the schematic.
   * - C3
     - At the slow-transistor, fast-passive crossing (ss, 1.62 V, -40 C, passives low) PUMP rose at the code-01 lower trip of comp_delay's 0.25 mV/us ramp, fell back after about 9 ns and rose again 143 ns later, so the measurement refused the run. The same crossing was clean before the bias of C1 was raised.
     - void record, outside the corners
     - None in the circuit. Before the edge PUMP sits near 0.6 V for tens of nanoseconds, because at ss and -40 C the low clamp does not conduct and the first stage crawls through its trip on so slow a ramp. The run's own deck, rerun outside signoff with its start-up file, repeats the double edge at its 20 ns maximum step and gives one clean edge at a 2 ns maximum step, so the double edge comes from the time step. The ramp benches keep their 20 ns step, which CI's time needs (note on the ramp benches), and the record keeps the void run.
     - `make crossings` at commit 1bedf4d (doc/crossings.rst): comp_delay void at that crossing, every other bench there met. The reruns were outside CI.
   * - C4
     - With the sequencer's gate netlist in the powerdown bench the slow-and-hot crossing drew 4.58 uA in power-down, against 0.26 uA at ff_hot. 4.57 uA of it was in the 14 delay cells that the flow added to repair hold, whose pfet_01v8_hvt bin has a slow model that fails BSIM4's own parameter check.
     - risks powerdown_current, model artifact
     - The flow keeps the delay cells out (DONT_USE_CELLS) and repairs hold with plain buffers (note on delay-cell leakage).
     - `signoff sim signoff/leira.toml powerdown --corner ss_cold --at temp=105`: 0.0086 uA. seq_flow in CI: no route violation, hold slack 0.087 ns at the fast Liberty corner with the 5% derate.
   * - C5
     - The plan held that no stability or start-up analysis applies. The comparator's two first-stage clamps close a loop from n1 through the second stage to n2 and back, and hyst_mirror's diode closes a loop through its kit gate resistor.
     - analysis missing
     - The comp_loop bench opens each loop at a gate by double injection and gives its gain, unity-gain frequency and phase margin at each corner (datasheet, Stability and start-up). No block is self-biased, since the bias comes from the IBIAS pin.
     - `make datasheet-runs` at commit 9fbed97, extracted: every loop stable, least phase margin 39° (clamps, PUMP high, ss_cold). No row holds these margins.
   * - S1
     - At ff_hot every EN rise put 2.036 V across S1 (gate to drain), 2.007 V across S3 and 2.004 V across S2. G4's pull-down sat one stage after PH2 while G2 fell through four, and at wake-up S2, with VOUT near 0 V on its source, turned off last. S4 therefore opened before S2, CT and CB were dragged below VSS, and S1 had VIN on its gate.
     - silicon hazard, oxide stress
     - G4's pull-down waits for a sense inverter on G2, so S2 opens while S4 still holds CB. With the order mended, the last switch to open still pulls CT and CB about 50 mV below VSS, so G1 and G2 leave VIN as soon as PH2 falls and a short stack holds G1 a little below VIN for a few nanoseconds. G2's falling edge and G3's rise were mended against kicks above VIN (note on the switch order). Row switch_stress_wake of the project's own holds the worst gate-to-source or gate-to-drain voltage of any switch from EN to regulation to 1.98 V.
     - converter bench, stress_wake_v: 1.80008 V at tt, 1.61997 V at ss_cold and 1.97991 V at ff_hot (limit 1.98 V). The row can't read below VIN, because S1 is on with VIN across its gate in every series phase and S2 and S3 have VIN from gate to source while the rail is at 0 V, and the bench's VIN at ff_hot is 1.97987 V, so the margin there is 0.04 mV above that floor and 0.09 mV below the limit. The mend cost about 0.5 points of efficiency at tt on the schematic drivers (65.37% to 64.86%, `signoff sim` runs in the note on the switch order).
   * - S2
     - READY cleared only on a clock edge or with EN low. With EN high, READY high and CLK stopped, the pump stops and the rail falls at 0.5 V/us under 1 mA, yet READY stayed high (the RTL in Icarus: still high 5 us after the clock stopped).
     - power-good blind to a stopped clock
     - A pump timer in leira_logic (cells/ready_timer.spice) ramps a 115 fF MIM capacitor down with one hyst_mirror unit while PUMP is high and resets it while PUMP is low. Its output clears READY asynchronously. The eight-period count stays the normal drop, since the time-out is above it at every corner (note on READY with the clock stopped).
     - ready_stop bench at every corner: READY falls 326, 368 and 305 ns after the last clock edge (row ready_clock_stop, at most 500 ns), the time-out is 306, 347 and 285 ns (row ready_timer_above_count, at least 160 ns), and READY stays high through a seven-period burst (row ready_burst_kept). seq_bench's clock-stop case on the model: READY low 340.5 ns after the last edge, no failure.
   * - S3
     - At code 11 and the slow-and-hot crossing (ss, 1.62 V, 105 C) a regulation burst held PUMP high for 91.6 ns (5 pulses), against READY's drop after 160 ns, and an offset that raises the trips makes bursts longer. The datasheet spoke of a longest burst of 4 cycles.
     - risks a false power-fail
     - None in the circuit. The margin is recorded with VREF raised by 7.47 mV, three times the 200-sample offset sigma, and the datasheet quotes it.
     - `make burst-margin` outside CI (doc/crossings.rst, READY's drop margin): with VREF raised by 7.47 mV at code 11, ss, 1.62 V and 105 C, on the extracted comparator, hyst_mirror and power path at commit 2d0e772, the longest burst holds PUMP high for 114.5 ns (5 pulses), 45.5 ns (2.3 periods) short of READY's drop, and READY stays high. The pump timer's shortest time-out, 285 ns at ff_hot, lies well beyond it.
   * - S4
     - The datasheet bounded READY at power-up with EN high on any VIN ramp, and timed its clock-stop fall from a PUMP raised 20 ns after the last edge.
     - statement too wide
     - Both narrowed, datasheet and README.
     - none, documents only.
   * - P1
     - Magic extracts 4.64 pF from CT to CB beside the 55 MIM devices, the overlap of metal4 over metal3 counted under every top plate, although the MIM top plate lies between the two metals at CT's potential. The simulated array holds about 104.6 pF where the silicon holds 100 pF.
     - extraction artifact, small
     - None in the layout. The model bench reads the same extracted array, so the model and the transistors agree. The extra 4.6% lowers the simulated output resistance a little and raises the ripple by about 1.7 mV (note on the power-path layout).
     - converter bench at tt: ripple 39.3 mV, against 36.9 mV with the schematic array.
   * - P2
     - The switches' diffusion contacts (licon) are not in the kit's transistor models and not in the capacitance-only extraction. Computed from the drawn cut counts they add 2.9, 1.7, 1.4 and 1.7 ohm to S1 to S4, 7 to 16% of the channel at ss_cold, beyond the 10% aimed for the switches' wiring in all but S3.
     - unsimulated series resistance
     - None. The number of contacts is set by the schematic's finger width and count and the generator's one column a strip. The wiring beyond the contacts is 0.72, 0.98, 0.69 and 0.76 ohm, within 10% of each switch. With contacts and wiring S1 would read about 22 ohm at ss_cold, and S2 and S3 about 25.3 and 25.5 ohm at ss_hot, against 25 ohm (note on the power-path layout).
     - hand computation only, listed in signoff/pending.
   * - P3
     - The top level estimated the bottom plate's 0.62 pF to substrate, which the model bench read from the top netlist. Once the array is extracted the estimate goes, and the model bench would have read only the wire load on CB.
     - model parameter lost
     - The model bench reads the load on CB with a copy of the drawn array whose top plate follows CB from its own source, so only the bottom plate and the stage's junctions are counted.
     - model bench at tt (scratch run before CI): cb_pf 1.12 pF, model_agreement 0.54 mV.
   * - P4
     - The first drawn drivers put 2 to 20 fF of wire on each inner net, where the schematic estimated 0.5 to 4 fF, which cost about one point of efficiency and moved the switch order.
     - costs efficiency
     - The drivers' delays were set again on the extracted loads, and the window logic and G2's sense inverter were placed beside the stages they serve so that no edge crosses the strip (note on the switch order). A compact drawing, with each inverter's NMOS and PMOS drains in one channel, was not attempted, so the point is not won back.
     - converter bench, efficiency at 1.8 V: 64.2% at tt, 65.5% at ss_cold, 63.0% at ff_hot (limit 55%, stretch 66% at tt missed), against 64.86, 66.20 and 63.70% with the schematic drivers.
   * - P5
     - S2 read 27.5 ohm at ss, 1.62 V and 105 C, against 25 ohm.
     - misses switch_resistance
     - S2 and S4 widened to 144 um (note on switch resistance at slow, hot and low supply).
     - switches bench at ss_hot: 23.4 ohm (S3).
