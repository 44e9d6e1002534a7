# Layout of the power stage and the flying capacitor

power_stage and flying_cap are drawn by one Tcl script each, layout/power_stage.tcl and layout/flying_cap.tcl, from the kit's Magic generators with straight wires painted by coordinates. `make layout` writes build/layout/power_stage.gds and build/layout/flying_cap.gds, and `make layout-plots` draws doc/img/power_stage_layout.png and doc/img/flying_cap_layout.png. The configuration signoff/power.toml holds both cells and drivers to their layouts, and the converter's benches in signoff/leira.toml simulate both cells from their extracted netlists.

## power_stage

The four switches stand in one row, S1 to S4 from the left, each one generator device with the fingers of the schematic. At this pitch the generator puts the gate contacts of alternate fingers at opposite ends, so each switch has a metal1 gate rail along both ends, joined by a bar at its left. A via from the lower rail drops on metal2 to the gate pin on the bottom edge, where the drivers sit.

| Switch | Device | Fingers | Even strips (metal4 riser) | Odd strips (metal2 riser) | Well |
|---|---|---|---|---|---|
| S1 | pfet_01v8, w=9 um, l=0.18 um | 30 | VIN | CT | n-well on VIN |
| S2 | nfet_01v8_lvt, w=8 um | 18 | VOUT | CT | isolated p-well on VOUT over a deep n-well |
| S3 | nfet_01v8_lvt, w=7.75 um | 24 | VOUT | CB | substrate (VSS) |
| S4 | nfet_01v8_lvt, w=8 um | 18 | VSS | CB | substrate (VSS) |

Every source and drain strip carries its own metal1, and a column of via1 joins it to a metal2 strap over the lower half of the device (the even strips, counted from the left) or over the upper half (the odd strips). The upper strap continues straight up as a metal2 riser to its metal3 bus. The lower strap is joined by via2 to a metal3 plate and by via3 to a metal4 riser, which crosses all the buses and ends at the top edge as the port. Both risers widen past their device into the gaps between switches, the metal4 ones to within 0.5 um of their neighbours and the metal2 ones to within 0.3 um of the ring taps' metal2.

Three n-well rings on VIN share their vertical bars. The left one holds S1, with n-well over its whole region. The middle one lies over the edge of S2's deep n-well (0.7 um outside it, 1.3 um inside), and a p-tap ring on VOUT inside it taps S2's isolated p-well. The right one is the guard ring around S3 and S4, which stand in p-tap rings on VSS, because CB falls to -0.56 V in wake-up and injects into the substrate. VSS is the only net that taps the substrate. Each ring reaches its bus through a metal2 riser in the gaps.

The buses run the whole width of the cell, bottom up:

| Bus | Layer | Width (um) | Carries |
|---|---|---|---|
| CB | metal3 | 6 | S3 and S4 to the array |
| CT | metal3 | 10 | S1 and S2 to the array |
| VOUT | metal3 | 6 | joins the risers of S2 and S3, and the VOUT taps |
| VIN | metal3 | 2 | joins the n-well taps to S1's riser |
| VSS | metal3 | 2 | joins the VSS taps to S4's riser |

| Port | Layer | Place |
|---|---|---|
| G1 to G4 | metal2 | bottom edge, under S1 to S4 |
| VIN, VOUT, VSS | metal4 | top edge, on the risers of S1, S2 and S4 (S3's riser is VOUT too) |
| CT, CB | metal3 | right edge, toward the array |

The cell is 70.2 um wide and 51.7 um tall (3624 um²).

### Wiring resistance

Extraction is capacitance only, so no wire resistance is simulated, and the figures below are computed by hand from the drawn widths and cut counts. Sheet and cut resistances are those of the kit's Magic technology file for sky130A, extraction section, style ngspice (metal1 and metal2 0.125 ohm/sq, metal3 and metal4 0.047 ohm/sq, mcon 9.3 ohm, via1 4.5 ohm, via2 and via3 3.41 ohm, licon 185 ohm on n+ and 585 ohm on p+ diffusion, each cut). The cuts were counted in the GDS: S1 has 26 licon, 25 mcon and 12 via1 on each strip, S2 and S4 23, 22 and 11, S3 22, 21 and 10.

A strip or strap that takes its current evenly along its length and delivers it at one end counts one third of its end-to-end resistance, and a metal1 strip of length w that takes current along its whole length and gives it to vias over one half counts w/12 times its resistance per um. Each bus counts from the middle of its switch to the port at the right edge, and each metal4 riser from the middle of the lower half of its device to the top edge.

| Switch | Diffusion contacts | mcon and vias | Metal | Wiring beyond the contacts | 10% of the channel at ss_cold |
|---|---|---|---|---|---|
| S1 | 2.91 | 0.14 | 0.58 | 0.72 | 1.86 |
| S2 | 1.70 | 0.26 | 0.72 | 0.98 | 1.52 |
| S3 | 1.35 | 0.22 | 0.48 | 0.69 | 1.92 |
| S4 | 1.70 | 0.26 | 0.50 | 0.76 | 1.11 |

All figures are in ohm. The channel resistances are the extracted switches bench at ss_cold below. S2 and S4 have 19 strips each in the present drawing, with the cuts of each strip as before, so their contacts and cuts were computed again for 10 strips on one side and 9 on the other. Their metal column is that of the 15-finger drawing and was not computed again. The wiring beyond the diffusion contacts meets the 10% budget of every switch. The diffusion contacts alone take 7 to 16% of the channel, and the kit's transistor models leave them out too. Their number is set by the finger width and count of the schematic and by the generator's single column of contacts a strip, so no routing can lower them. With the contacts added, S1 has 3.6 ohm of series resistance and would read about 22 ohm at ss_cold against the row's 25 ohm. At ss_hot (1.62 V, 105 C) S2 and S3 would read about 25.3 and 25.5 ohm with their contacts and wiring at these room-temperature values. The technology file's high-resistance variant raises the wiring beyond the contacts to 1.07, 1.68, 1.15 and 1.43 ohm (S2 and S4 as in the 15-finger drawing), which puts S4 over its 1.11 ohm.

### Strap current density

In the CI run of commit 63f7d11 the converter bench prints 58.2 mA at the VIN pin at its peak in wake-up at ff_hot and 26.8 mA in regulation, with an average of about 0.5 mA from VIN and 1 mA into VOUT. The kit's current-density rules (sky130_fd_sc_hd technology LEF, nominal corner, Tj = 90 C) give no peak limit, so the peak is held to the RMS limit, which bounds it from above.

| Strap | Layer | Narrowest width (um) | 58.2 mA peak (mA/um) | RMS limit (mA/um) | 1 mA average (mA/um) | Average limit (mA/um) |
|---|---|---|---|---|---|---|
| VIN riser (S1) | metal4 | 20.4 | 2.9 | 14.9 | 0.05 | 6.8 |
| VOUT risers (S2, S3) | metal4 | 15.4 | 3.8 | 14.9 | 0.06 | 6.8 |
| VSS riser (S4) | metal4 | 15.3 | 3.8 | 14.9 | 0.07 | 6.8 |
| VOUT bus | metal3 | 6 | 9.7 | 14.9 | 0.17 | 6.8 |
| CT bus | metal3 | 10 | 5.8 | 14.9 | 0.10 | 6.8 |
| CB bus | metal3 | 6 | 9.7 | 14.9 | 0.17 | 6.8 |
| CT and CB risers (S2, S4) | metal2 | 10.9 | 5.3 | 6.1 | 0.09 | 2.8 |

The VOUT bus is sized for S3's whole current, in case the level above joins VOUT only at S2's riser. The metal2 risers of S2 and S4 meet the RMS limit with the peak taken as RMS, and have a wide margin on the true RMS current. A pulse that decays exponentially from Ipk carries Iavg = Q f and an RMS current of sqrt(Iavg Ipk / 2), which is 2.6 mA in regulation (0.5 mA, 26.8 mA), or 0.24 mA/um on these risers. Each side of a switch has at least 88 via1 cuts, so 1 mA on average is 0.011 mA a cut against the 0.29 mA limit.

## flying_cap

The 55 units of cap_mim_m3_1 (30 x 30 um) form one array of 11 columns and 5 rows, 367.5 um by 158 um. The generator joins the top plates of a column on metal4 and leaves each bottom plate apart with a metal4 tab at its right edge. Metal3 bridges across every gap join the bottom plates, and a metal4 line along each gap between rows joins the columns through the generator's stubs, clear of the tabs. CB is a metal3 strap the height of the left edge, joined to the bottom plates' margins, and CT a metal4 strap over it and onto the first column's top plates, so that the stage's buses meet them at any height.

Magic extracts the bottom plate's capacitance to substrate, 0.775 pF (metal3 area and fringe), where the top level used to estimate 0.62 pF, and 52.0 fF from CT to substrate. It also extracts 4.64 pF from CT to CB beside the 55 MIM devices. This is the metal4-over-metal3 overlap (84 aF/um² in the technology file) counted under every top plate, although the MIM top plate lies between the two metals at CT's potential. The extracted array therefore holds about 104.6 pF where the silicon holds 100 pF, which raises the converter's ripple a little (see Results).

## Floorplan

The macro places the cells as follows:

- The drivers lie directly under power_stage, their last stages along their top edge with G1 to G4 from left to right, under the stage's gate pins.
- The flying capacitor stands to the right of the stage, 5 um away, with its bottom edge level with the drivers' bottom edge. The stage's CB bus runs straight across the gap into the array's CB strap, and its CT bus crosses the gap and steps up by via3 onto the array's CT strap.
- The VIN, VOUT and VSS straps of the macro run along the top edge of the stage, over the stage's metal4 risers.
- The 3:2 ratio of a later release adds a second array above the first, and its switches above the stage's power straps, reaching the second array the same way. The space above the array and above those straps is kept free for them.

The top level's wire loads in cells/leira.spice follow from these positions. The gate wires are now hops of at most 30 um of metal2 from the drivers' pins to the stage's, 3 fF each instead of 60 fF, since the stage's own gate rails are extracted (11 to 22 fF a gate). CT and CB are the straps across the gap, 2 fF each instead of 40 fF, because the buses within the stage and the array are extracted. The bottom plate's estimated 0.62 pF is removed. Each comment there gives the length, width, layer and the kit's area and fringe capacitance.

## Results

Both cells pass DRC (the kit's KLayout deck and Magic's full rules) and LVS. The stage extracts 657 fF of wiring and the array 5464 fF (mostly the 4.64 pF above), in the CI run of commit d5806f4 with S2 and S4 of 120 um.

The switches bench (benches/switches.sp) holds the drivers, the stage and the array alone. PH1 and PH2 come from bench sources at 50 MHz with 0.7 ns of dead time each way through kit buffers on their own supply, VIN through 0.5 ohm with 1 nF at the pin, and VOUT is held at 0.70 V through a meter. From 460 ns on, each switch's voltage is divided by its current halfway through its own phase, between its gate's crossings of 0.5 V. Taken at 960 ns instead, the figures at ss_cold were the same to five digits, so the stage has settled.

| Corner | Netlist | r_s1 | r_s2 | r_s3 | r_s4 | r_max_ohm |
|---|---|---|---|---|---|---|
| tt | extracted | 14.68 | 9.53 | 8.47 | 7.31 | 14.68 |
| tt | schematic | 14.61 | 9.47 | 8.45 | 7.25 | 14.61 |
| ss_cold | extracted | 18.62 | 15.24 | 19.22 | 11.13 | 19.22 |
| ss_cold | schematic | 18.54 | 14.98 | 18.86 | 10.91 | 18.86 |
| ss_hot | extracted | 18.56 | 22.60 | 23.43 | 13.61 | 23.43 |
| ss_hot | schematic | 18.51 | 22.34 | 23.19 | 13.40 | 23.19 |
| ff_hot | extracted | 12.72 | 8.52 | 7.14 | 6.57 | 12.72 |
| ff_hot | schematic | 12.68 | 8.50 | 7.14 | 6.55 | 12.68 |

Resistances in ohm against the row's 25 ohm, from `signoff sim signoff/power.toml switches --corner X` at commit e8f2e1c, with `--schematic` for the schematic rows. The extracted rows equal those of the CI run of commit 63f7d11. "Extracted" is power_stage, flying_cap and drivers from their layouts. ss_hot is ss at 1.62 V and 105 C with passives high, where S2 and S3 have the least gate drive for their mobility. S2 and S4 have 144 um each (note on the switch resistance at slow, hot and low supply). The extracted figures are up to 2% higher.

The two tables below compare the stage and array from schematics with their first drawing, with 120 um for S2 and S4 and the drivers still from their schematic.

The converter at tt (`signoff sim signoff/leira.toml converter --corner tt`, comparator and hyst_mirror extracted in both runs):

| Figure | Stage and array from schematics | Stage and array extracted |
|---|---|---|
| Efficiency at 1.8 V and 1 mA (%) | 65.37 | 65.78 |
| Ripple at 1 mA, code 01 (mV) | 36.86 | 40.09 |
| Mean rail (V) | 0.7009 | 0.7019 |
| Lowest rail in regulation (V) | 0.6805 | 0.6804 |
| Worst switch gate voltage in regulation (V) | 1.800 | 1.800 |
| Worst switch gate voltage in wake-up (V) | 1.849 | 1.845 |
| Highest CT and lowest CB (V) | 1.806, -0.554 | 1.805, -0.557 |
| Peak VIN pin current, wake-up and regulation (mA) | 38.1, 16.3 | 38.2, 17.0 |
| Wake-up to 0.680 V (us) | 0.854 | 0.844 |
| Run time (wall clock, s) | 244 | 314 and 372 |

The schematic column equals the CI run of commit e3c6ebf at tt. Efficiency rises by 0.4 points. The drivers now charge 14 to 25 fF of gate wiring a gate in place of 60 fF, about 0.3 pC less a cycle at 1.8 V, against the 2.75 pC a cycle that the model records give at tt for the clock gate, non-overlap and drivers. Ripple rises by 3.2 mV. If the ripple scales with the flying capacitance, the 4.6% that the extraction adds accounts for 1.7 mV of it. The run takes 30 to 50% longer, since the extracted stage holds 84 single-finger transistors where the schematic holds four. Every run shared the machine with other work of this branch (layout checks and the switches bench) and with other simulations on the machine, so the times are approximate. The two extracted runs differ only in the array's port straps and a 6 fF wire load on CT, and gave the same figures within 0.01 mV and 0.02 points.

At the other corners the extracted power path gives, against the README's CI figures:

| Figure | ss_cold, schematic | ss_cold, extracted | ff_hot, schematic | ff_hot, extracted |
|---|---|---|---|---|
| Efficiency at 1.8 V and 1 mA (%) | 66.6 | 66.98 | 64.3 | 64.64 |
| Ripple at 1 mA, code 01 (mV) | 37.0 | 38.00 | 50.1 | 51.99 |
| Ripple at 1.8 V (mV) | 42.1 | 43.49 | 48.9 | 49.08 |
| Lowest rail in regulation (V) | 0.6792 | 0.6795 | 0.6807 | 0.6810 |
| Worst switch gate voltage in regulation (V) | 1.658 | 1.658 | 1.980 | 1.980 |
| Worst switch gate voltage in wake-up (V) | 1.663 | 1.659 | 2.036 | 2.031 |
| Run time (wall clock, s) | 302 | 447 | not recorded | 294 |

The ss_cold and ff_hot runs used the array before its port straps reached the height of its left edge. At ff_hot the ripple stretch row at 1.8 V keeps 0.9 mV of its 50 mV, and the gate-voltage row stays at VIN itself (1.9797 V against 1.98 V).

In the CI run of commit 63f7d11, `signoff run signoff/power.toml` passes DRC, LVS, extraction, the planted fault and switch_resistance, with r_max_ohm of 14.68 ohm at tt (S1), 19.22 ohm at ss_cold (S3), 23.43 ohm at ss_hot (S3) and 12.72 ohm at ff_hot (S1). The stage's extracted wiring is 688 fF and the drivers' 483 fF. The drivers' pins stand 8 to 21 um to the right of the stage's gate pins, within the 30 um that the top level's 3 fF gate hops assume.
