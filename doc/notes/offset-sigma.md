# Offset sigma above the planned 2.5 mV

The first comparator gave an offset sigma of 3.48 mV at code 01 over the 30 seeded samples of comp_offset at tt (CI run of commit bc33b18, schematic), against the specification's 4 mV and the plan's 2.5 mV. Its 95% upper bound over 30 samples was about 4.45 mV, which left no real margin. The NMOS load added about 2.1 mV referred to the input, because its gm was 0.87 of the pair's, so a 5 mV shift on its gate moved the centre by 4.35 mV.

Fix: the input pair grew from 40 to 60 um² a side (w=60 um, l=1 um), which lowers the pair's own share from 2.4 to 2.0 mV and, at a lower current density, raises the pair's gm against the load's. The same change gave the tail its headroom (see the note on tail headroom). comp_offset gave 2.81 mV over its 30 samples on the schematic (`signoff sim signoff/leira.toml comp_offset --corner tt`, commit 1f560f2). With the drawn comparator and hyst_mirror extracted it gives 2.21 mV over the same 30 samples (CI run of commit a2f00fd), and 2.53 mV over 200 samples, with a 95% upper bound of 2.76 mV and a mean of +0.20 mV (`make mismatch` at commit c02746c). With the bias raised by 13/11 (note on the slow-and-hot loop delay) the same 200 samples give 2.49 mV, 95% upper bound 2.72 mV (`make mismatch` at commit 5f09734, recorded in doc/mismatch.rst). That meets the aim of 3.0 mV.

Tried and dropped, in scratch copies with the same seeds:
- A four-deep stack of w=8 um load devices cut the offset, but its 270 fF gate line slowed the delay to 6.9 ns. A three-deep stack gave no measurable gain.
- A pair of w=80 um, l=1 um gave 2.69 mV, but 5.58 ns of delay at ss_cold and 3.86 ns on the 12 mV upper step at ff_hot, where the loop allows 5 ns before extraction adds its share.
- A second stage of 15 uA (w=3 um) gave 2.72 mV with the w=60 um pair, for 5 uA more supply current, about 0.7 points of efficiency at tt.
- Source degeneration of the load was not tried, because it slows the mirror's diode node, which already sets the delay at the lower trip.
