# Switch resistance at slow, hot and low supply

S2 was sized at ss_cold alone. At ss, 1.62 V and 105 C (corner ss_hot of signoff/power.toml) the switches bench gave 18.53, 27.46, 23.31 and 16.08 ohm for S1 to S4, so S2 missed the specification's bound of about 25 ohm for each switch when slow. S2 and S3 have only VIN less VOUT, about 0.92 V, of gate drive at 1.62 V, and at 105 C they lose more to mobility than the lower threshold gives back. The converter's rows still held there (lowest rail 0.680 V at 1 mA and code 01), so the miss cost headroom and not regulation. The switches bench ran only at tt, ss_cold and ff_hot, and the crossings had not been run on the drawn power path.

## Fix

S2 and S4 have 18 fingers of 8 um (144 um) each in place of 15 (120 um), in cells/power_stage.spice and layout/power_stage.tcl. S3 and S1 are unchanged.

S4 is widened with S2 because of the wake-up stress on S4's oxide. In the first parallel phases of wake-up the flying capacitor holds nearly VIN from the series phase before, and S2 and S4 in series return it to the discharged rail. CB then falls below VSS by about S4's share of the series resistance of S2 and S4, while G4 sits a follower threshold below VIN. A wider S2 alone raises that share and the dip, and the gate-to-source voltage of S4 rose past 1.98 V. With both widened the share is what it was.

## Attempts

Each figure is from `signoff sim signoff/power.toml switches --corner CORNER` and `signoff sim signoff/leira.toml converter --corner CORNER` (`--at vdd=1.8` for the ripple stretch row, `--at temp=105 --at vdd=1.8` on ss_cold for the slow-and-hot crossing), with every drawn cell extracted. Before is commit 9837927 with the lock's ss_hot corner, the second attempt is commit e8f2e1c, and the first attempt, S2 alone widened, was not committed.

| Figure | Before | S2 of 144 um | S2 and S4 of 144 um |
|---|---|---|---|
| S1, S2, S3, S4 at ss_hot (ohm) | 18.53, 27.46, 23.31, 16.08 | 18.55, 22.59, 23.38, 16.05 | 18.56, 22.60, 23.43, 13.61 |
| S1, S2, S3, S4 at ss_cold (ohm) | 18.59, 18.65, 19.09, 13.12 | 18.61, 15.24, 19.17, 13.08 | 18.62, 15.24, 19.22, 11.13 |
| Worst switch gate voltage in wake-up at ff_hot (V), at most 1.98 | 1.97991 | 2.04637 (S4) | 1.97992 |
| S4 gate to source in wake-up at ff_hot (V) | 1.9712 | 2.0464 | 1.9576 |
| Lowest CB at ff_hot (V) | -0.561 | -0.640 | -0.559 |
| Efficiency at tt and 1.8 V (%) | 64.18 | 64.13 | 64.06 |
| Ripple at ff_hot and 1.8 V (mV) | 50.44 | 49.71 | 48.79 |
| Ripple at ss, 105 C and 1.8 V (mV) | 57.67 | 58.10 | 57.57 |

The first attempt missed switch_stress_wake at ff_hot, a row that had been met, and was left out. The second meets switch_resistance at all four corners and keeps every converter row met at tt, ss_cold and ff_hot. It costs 0.12 points of efficiency at tt, the charge of 48 um more of switch gate each pumping cycle, and it lowers the ripple at ff_hot and 1.8 V below the stretch row's 50 mV.

The wake-up figure at ff_hot stays at the bench's VIN (S1 and S2 with VIN across their gates), as before, and S4 now has 22 mV of margin there.
