# Tail headroom at ss_cold

The first headroom bench took the level of INP at which the whole supply current of comparator, mirror and bias had fallen 10%. About 20 of the 49 uA do not depend on the common mode, and INP sits 25 mV above the common mode, so the figure of 0.813 V at ss_cold hid a tail that had already lost 16.7% there. comp_icmr now reads the pair's own tail current from a replica of one tail unit in the bench, its gate on IBP and its drain held at the tail by a bench source, and takes the common mode as the mean of the two inputs. On the first comparator it gave 0.754 V at ss_cold, with the tail 5.8% below its value at 0.35 V already at the loop's 0.70 V (`signoff sim signoff/leira.toml comp_icmr --corner ss_cold`, schematic).

Cause: at 1.62 V and -40 C the pair needed 0.72 V of source-gate voltage at 0.70 V, which left 0.17 to 0.20 V across the tail. The tail units were w=1 um, l=0.5 um at 1 uA, with 0.115 V of saturation voltage and little output resistance at that length.

Fix: every bias, tail and second-stage load device is now a single-finger pfet of w=2 um, l=1 um at 1 uA, which doubles the output resistance at the same saturation voltage, and the input pair is w=60 um, l=1 um in four fingers (W/L of 60 against 40), which lowers its source-gate voltage. Units of one finger also keep the mirror ratios exact in ngspice, which evaluates a multi-finger device at its total width: a tail of w=8 nf=2 units against a w=4 diode ran 16% low in a scratch run.

| Corner | vcm_max_v | Tail at 0.35 V (uA) | Tail at 0.70 V (uA) | Loss at 0.70 V |
|---|---|---|---|---|
| ss_cold | 0.795 | 28.6 | 27.8 | 2.9% |
| tt | 1.162 | 29.9 | 29.5 | 1.1% |
| ff_hot | 1.542 | 30.9 | 30.6 | 0.7% |

Figures from `signoff sim signoff/leira.toml comp_icmr --corner C` on commit 1f560f2 (schematic). The row input_headroom asks for 0.75 V, so 45 mV of margin remains at ss_cold.

Variants tried in scratch copies at ss_cold (schematic, same benches):

| Tail unit | Pair | vcm_max_v | Loss at 0.70 V | Delay ss_cold (ns) | upper12 ff_hot (ns) | Offset sigma, 30 samples (mV) |
|---|---|---|---|---|---|---|
| w=1 l=0.5 (first comparator, as single fingers) | w=40 l=1 | 0.757 | 5.7% | 4.76 | 2.78 | 3.39 |
| w=2 l=1 | w=40 l=1 | 0.771 | 3.5% | not measured, PUMP gave two edges at a code-01 trip of the ramp | 3.08 | 3.38 |
| w=2 l=1 | w=80 l=0.5 | 0.898 | 1.9% | 4.68 | 3.24 | 3.10 |
| w=2 l=1 | w=80 l=1 | 0.812 | 2.6% | 5.58 | 3.86 | 2.69 |
| w=2 l=1 | w=60 l=1 | 0.795 | 2.9% | 5.03 | 3.27 | 2.95 |

The shorter pair gave the most headroom, but at l=0.5 um its hysteresis at ss_cold fell to 2.9 mV for code 00 and its ramp delay at ff_hot to 5.4 ns. The w=60 um, l=1 um pair was kept as the balance of headroom, offset and loop delay.
