# Switch resistance budget

At 1.62 V the unloaded 2:1 rail is 0.81 V, so at 1 mA the stage has 110 mV of headroom above the 0.70 V rail, which is an output resistance of at most 110 ohm. The 100 pF flying capacitor at 50 MHz gives a slow-switching resistance of 1/(4 f C) = 50 ohm. Each switch passes half the output charge of a period and conducts for half of it, so four switches of R each give a fast-switching resistance of 2R. Taking the sum of the two as an upper bound, 50 + 2R must stay under 110 ohm, so each switch may have up to 30 ohm when slow. The specification's figure of about 25 ohm leaves 10 ohm of the 110 ohm, the plan's 20 ohm leaves 20 ohm (90 ohm in all, 61 to 64 ohm by the exact phase arithmetic of the plan), and the cells are sized for about 18 ohm.

| Switch | Device | Gate drive when on | R at ss_cold |
|---|---|---|---|
| S1 | pfet_01v8, 270 um, L = 0.18 um | VSG = VIN | 18.1 ohm |
| S2 | nfet_01v8_lvt, 120 um, body on VOUT | VGS = VIN − VOUT | 17.5 ohm |
| S3 | nfet_01v8_lvt, 186 um, body on VSS | VGS = VIN − VOUT | 17.4 ohm |
| S4 | nfet_01v8_lvt, 120 um | G4 from a follower, 0.93 V | 15.2 ohm |

The resistances come from a scratch deck of the drivers and the power stage alone at ss_cold (1.62 V, −40 C, schematic), with S2 and S4 at 120 um. Both are now 144 um, so that S2 stays under 25 ohm at 1.62 V and 105 C as well, and the switches bench of signoff/power.toml gives 15.2 and 11.1 ohm for them at ss_cold in the CI run of commit 63f7d11 (note on the switch resistance at slow, hot and low supply). Each switch is driven in its own phase with 18 mV across it, about 1 mA, in the direction of its current in the converter, and is read 2 ns after its phase rises. S4 drops to 12.9 ohm 9 ns after the edge, because G4 keeps rising in weak inversion. With these four the fast-switching resistance, half their sum, is 34 ohm, so the bound above gives 84 ohm and a rail of at least 0.726 V at 1 mA and 1.62 V.

The previous S4 (nfet_01v8, 48 um, G4 at VIN) had 15.4 ohm in the same deck. The reason for the low-threshold device and the follower is given in the note Gate oxide stress on the power switches.
