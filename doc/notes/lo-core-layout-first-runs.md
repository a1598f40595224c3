# First DRC and LVS runs of the drawn LO core

The first limiter layout shorted VR, ground, the bias divider node and both limiter bases into one net, and LVS stopped on the ports vr and gnd. The bias divider and base feed resistors lie along x, so the script rotates their PCells by 90 degrees, and its helper returned the two heads of a rotated resistor in the wrong order. The via stacks meant for the right-hand heads (ground, the bases and VR) therefore landed on the left-hand heads, which all sit on the bias spine. The helper now returns the heads in drawn order, left before right, and the limiter matches its schematic.

The same run gave three DRC errors. The pSD and EXTBlock of each load resistor came 0.24 um from those of the common-mode resistor above it, against 0.31 um, so the gap between their bodies was widened to 1.0 um. The Metal2 landing of a via stack on a 0.3 um resistor head had 0.138 um2 against the least area of 0.144 um2, so those landings are now 0.6 um long.

In lo_core the first channel between the two limiters joined their ground rails on Metal1 and Metal2 with a via array of its own, which overlapped the via arrays of the limiters' rails and gave 3760 Via1 width and space errors. The channel now joins the rails on Metal2 alone.

The runs were `signoff run` with `--only drc,lvs` on configurations of the limiter and of lo_core with a stand-in filter, made on 2026-12-22 and kept outside the repository.

## Redrawing for the AC-coupled stage 2

When stage 1 went to one device a side, LVS of lo_core reported xlim_i/base_p, xlim_i/base_n, xlim_i/s1_n and 13 more nets unmatched, and found a layout net that held one npn13G2 base and nothing else. The stage 1 pair row had shrunk to slots 3 to 6, but the wires from the input capacitors, the base feeds and the stage 1 collectors still ended at slots 1 and 8, where the old row began and ended, so both bases and both collectors of stage 1 were open. They now end at the pair's own buses, whose ends the row reports from its devices.

The TopMetal1 that the cmim PCell draws follows its Vmim grid rather than a fixed inset. It lies 0.285 um inside a 25.77 um MIM but 0.04 um outside a 36.46 um one, so a bias2 capacitor placed 1.2 um from the bias capacitor gave two TM1.b errors (1.12 um against 1.64 um). The capacitor helper now reads both plates back from the PCell, and the two MIMs are 1.84 um apart.

These runs were `signoff run signoff/lo_core.toml --only drc,lvs` on 2026-12-22, the first on commit 0968fa9 and the second on a draft of commit 1aa8076.
