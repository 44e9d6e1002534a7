# Layout of hyst_mirror, the comparator and the drivers

Each cell is drawn by one Tcl script in layout/, with the drawing procedures they share in layout/draw.tcl. Each script places devices from the kit's Magic generators (sky130A.tcl) and paints straight wires between them by coordinates. `make layout` runs the scripts in batch Magic and writes build/layout/hyst_mirror.gds, build/layout/comparator.gds and build/layout/drivers.gds. Every device is generated with `guard 0` and one row of gate contacts. Its drains and sources leave on metal1 to horizontal metal2 tracks in a channel on the diffusion side, and its gates leave to a channel on the contact side. Fingers on one gate net share a metal1 rail. In the comparator, vertical metal3 trunks join the channels of a net. Dummies have their gates strapped to every contact on metal1 and go to the local rail, so LVS drops them.

## hyst_mirror

The 30 units (nfet_01v8, w=1 um, l=4 um) stand in three rows of twelve slots. Each row has a dummy at both ends. Eleven units form the diode, and two spare units, gated from VBN with their drains on VSS, take the slots that make the diode group 13 slots. The map is point symmetric about the centre of the array, apart from one diode slot and one IBP unit, which take a mirrored pair of slots next to the centre because each group has 13 slots.

| Row | Slots, left to right |
|---|---|
| top | x d b d b d b b d b o x |
| middle | x b d b l1 f l0 l1 b d b x |
| bottom | x o b d b d d b d b d x |

Here d is a diode unit (IBIAS), o a spare unit, b an IBP unit, f the fixed unit (ITH), l0 the bit0 unit, l1 a bit1 unit and x a dummy. The fixed and bit0 units take the two centre slots of the middle row, and the bit1 units stand on either side of them.

Each row's gates share a metal1 rail that crosses the left dummy on metal2 to a VBN spine. The IBIAS spine stands beside it, and the gate tie (res_high_po, w=0.35 um, l=3.5 um) between the spines and the left side of the ring. The IBP spine is at the right, followed by the two code switches, whose drains are on the ITH track of the middle channel. ITH runs last in that channel with empty slots above it, away from IBP. A p-tap ring with metal1 on VSS surrounds the cell.

| Port | Layer | Place |
|---|---|---|
| VSS | metal1 | the ring |
| IBIAS, VBN | metal2 | left edge |
| IBP, ITH, HYST0, HYST1 | metal2 | right edge |

## comparator

From the bottom up, the cell holds the input pair, its drain channel, the NMOS row and its gate channel, all inside a p-tap ring on VSS, and then the PMOS array and the small PMOS inside an n-well ring on VIN.

The input pair (pfet_01v8_lvt, l=1 um) is one row of eight fingers of w=15 um, INP INP INM INM INM INM INP INP, so that each side has four fingers on two drain strips (nd and n1) and all other strips are the tail. One dummy finger on the tail stands at each end, and an n-tap strip on the tail beyond it. The pair has its own n-well, apart from the VIN well. Its gate contacts are at the bottom, so its drains rise straight into the channel under the NMOS row.

The NMOS mirror load is one row of eight fingers (w=3 um, l=0.5 um), all gates on nd, ordered loadp, loadp_low, loadm_low, loadm, loadm, loadm_low, loadp_low, loadp. The two series devices of each side share their middle strip, and n1 is the single centre strip. A dummy on VSS stands at each end. The hysteresis pair, second stage, clamps, output inverters and power-down clamps follow in the same row to the right.

The PMOS array holds the bias, tail and second-stage load units (pfet_01v8, w=2 um, l=1 um), three rows of fifteen fingers that share diffusion, with a two-finger dummy on VIN at each end. Each drain strip serves the two units beside it, except the strip at a row's end, which serves one. The rows alternate their single-unit end.

| Row | Drain strips, left to right |
|---|---|
| top | b t t t t t t t, single unit at the left |
| middle | t t t b t t t b, single unit at the right |
| bottom | b t t s s s s s, single unit at the left |

Here t is a tail strip, s a second-stage load strip (n2) and b a bias strip (IBP). The bias pair sits in the middle of the array. The second-stage load takes the right of the bottom row, next to the output pull-ups and the power-down switches of IBP and n2, which stand beside that row above the second stage. This keeps n2 short, and its ratio to the tail matters only through the second stage's trip, which the first stage's gain divides.

Every net that spans more than one channel has a metal3 trunk at the median of its connections. n1, nd and n2 have empty slots beside their tracks and take the slot nearest their devices, because their capacitance sets the delay (see the note on the comparator's wiring). For the same reason metal1 covers only the connected end of the pair's drain strips and of the load and array strips, and local interconnect carries the rest of each strip.

| Port | Layer | Place |
|---|---|---|
| VIN | metal1 | the n-well ring |
| VSS | metal1 | the p-tap ring |
| INP, INM | metal2 | left edge, under the pair |
| PUMP, PUMPB, ITH, PD | metal2 | right edge, at the NMOS row |
| IBP, PDB | metal2 | right edge, at the bottom PMOS row |

## drivers

The drivers are a strip 70.09 um wide and 45.83 um tall that is placed directly under the power stage, with the four chains side by side in the order of the switches above them.

| Chain | x range (um) | Output pin x (um) |
|---|---|---|
| G1, its window logic at the left | 1.40 to 35.27 | 29.69 |
| G2, with the sense inverter on G2 | 37.27 to 50.58 | 48.77 |
| G3 | 52.58 to 58.85 | 58.40 |
| G4 | 60.85 to 68.69 | 68.29 |

The x positions are measured from the cell's origin, its lower left corner. From the bottom up the strip holds the VSS rail with its p-tap, a channel of metal2 tracks for the NMOS drains, the NMOS row with its gate contacts on top, a p-tap strip, the gate channel, an n-tap strip, the PMOS row with its gate contacts at the bottom, a channel for the PMOS drains, and the VIN rail with its n-tap. The two inner tap strips carry local interconnect only, so the gate drops cross them on metal1, and they keep every diffusion within the kit's 15 um of a tap.

Every device is drawn as single fingers. The wide ones are split into fingers of 6.72 to 9.24 um, which LVS merges. The NMOS and PMOS devices on one gate net share a column, so their gate drops meet in one straight metal1 line and one via on the net's track. A source on its row's own rail drops straight onto the rail on metal1. Every other diffusion and gate reaches a metal2 track, nets whose spans leave room share a track, and a net on more than one channel has a metal3 trunk at the median of its connections. VSS for G2's drop and pre-drop pfets and VIN for the lifts, G2's hold and G4's follower reach the opposite row through a metal3 trunk with a via stack onto the rail.

Each output is sized for the last stage's peak of a few tens of mA. Its drains land on metal2 tracks 1.2 um tall with a row of via1 cuts along each drain strip, and a metal3 trunk 1.4 um wide joins the NMOS and PMOS tracks and runs on to the top edge, where it is the port. By hand from the kit's sheet resistances (metal2 0.125 ohm/sq, metal3 0.047 ohm/sq), the trunk is about 1.3 ohm and a track about 1 ohm, so a 30 mA edge loses under 0.1 V for its 0.3 ns. The rails are metal1 2 um tall with metal2 1.8 um tall over them, joined by rows of via1 cuts, about 2 ohm from end to end. VIN's track under the NMOS row is 1.2 um tall as well.

| Port | Layer | Place |
|---|---|---|
| VSS | metal1, with metal2 over it | bottom rail, full width |
| VIN | metal1, with metal2 over it | top rail, full width |
| PH1 | metal2 | left edge, gate channel |
| PH2 | metal2 | right edge, gate channel |
| G1 to G4 | metal3, 1.4 um wide | top edge, at the x positions above |

Extraction gives 30.9 fF on G1, 27.5 fF on G2, 21.9 fF on G3 and 15.5 fF on G4 inside the cell, and 2 to 25 fF on each inner net against the 0.5 to 4 fF that the schematic estimated. The largest inner loads are g1_2p and g1_1 (25.4 and 21.8 fF). PH1 and PH2 carry 17.3 and 27.6 fF of the cell's wire, PH2 the more because it also feeds the window logic at the far left and the pre-drop pfets of G1 and G2. The present cell holds the G1 stack, its end nand and G2's pre-drop of the third drawn version (see the note on switch order and gate levels at wake-up), which made it 6.8 um wider than the second and moved every output pin 5 to 7 um to the right. Its wiring is 483.3 fF in all, against 429.8 fF before.

Two placements follow from the extracted coupling. The window logic takes its own inverse of PH2 rather than g4_1, and the sense inverter on G2 stands beside G2's last stage rather than in the G4 chain. With g4_1 run across the strip to the window logic and G2 run back to the G4 chain, 2.8 fF between them kicked G2 4 mV over VIN at the end of the parallel phase. The hold devices stand next to G1's last stage, away from the window logic.

## Results

| Cell | Area (um²) | Wiring (fF) | DRC | LVS |
|---|---|---|---|---|
| hyst_mirror | 1235 | 115.5 | no violation | 33 devices and 7 ports match |
| comparator | 2179 | 257.3 | no violation | 65 devices and 10 ports match |
| drivers | 3212 | 483.3 | no violation | 58 devices and 8 ports match |

DRC covers both the KLayout deck and Magic's full rules. The figures of hyst_mirror and the comparator come from `signoff run signoff/comparator.toml` on the extracted layouts, as do the delays in the note on the comparator's wiring. Those of the drivers come from `signoff run signoff/power.toml --only drc,lvs` and from the extracted netlist that `signoff extract signoff/power.toml drivers` writes, for the third drawn version. Magic's `drc check` counts no error in the flattened drivers. Checked one by one, the kit's generated device cells report a metal1 minimum area at their contacts and the latch-up distance to a tap, which the cell's own wiring and taps clear. `make layout-plots` draws doc/img/hyst_mirror_layout.png, doc/img/comparator_layout.png and doc/img/drivers_layout.png from the GDS.
