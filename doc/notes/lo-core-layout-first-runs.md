# First DRC and LVS runs of the drawn LO core

The first limiter layout shorted VR, ground, the bias divider node and both limiter bases into one net, and LVS stopped on the ports vr and gnd. The bias divider and base feed resistors lie along x, so the script rotates their PCells by 90 degrees, and its helper returned the two heads of a rotated resistor in the wrong order. The via stacks meant for the right-hand heads (ground, the bases and VR) therefore landed on the left-hand heads, which all sit on the bias spine. The helper now returns the heads in drawn order, left before right, and the limiter matches its schematic.

The same run gave three DRC errors. The pSD and EXTBlock of each load resistor came 0.24 um from those of the common-mode resistor above it, against 0.31 um, so the gap between their bodies was widened to 1.0 um. The Metal2 landing of a via stack on a 0.3 um resistor head had 0.138 um2 against the least area of 0.144 um2, so those landings are now 0.6 um long.

In lo_core the first channel between the two limiters joined their ground rails on Metal1 and Metal2 with a via array of its own, which overlapped the via arrays of the limiters' rails and gave 3760 Via1 width and space errors. The channel now joins the rails on Metal2 alone.

The runs were `signoff run` with `--only drc,lvs` on configurations of the limiter and of lo_core with a stand-in filter, made on 2026-12-22 and kept outside the repository.

## Redrawing for the AC-coupled stage 2

When stage 1 went to one device a side, LVS of lo_core reported xlim_i/base_p, xlim_i/base_n, xlim_i/s1_n and 13 more nets unmatched, and found a layout net that held one npn13G2 base and nothing else. The stage 1 pair row had shrunk to slots 3 to 6, but the wires from the input capacitors, the base feeds and the stage 1 collectors still ended at slots 1 and 8, where the old row began and ended, so both bases and both collectors of stage 1 were open. They now end at the pair's own buses, whose ends the row reports from its devices.

The TopMetal1 that the cmim PCell draws follows its Vmim grid rather than a fixed inset. It lies 0.285 um inside a 25.77 um MIM but 0.04 um outside a 36.46 um one, so a bias2 capacitor placed 1.2 um from the bias capacitor gave two TM1.b errors (1.12 um against 1.64 um). The capacitor helper now reads both plates back from the PCell, and the two MIMs are 1.84 um apart.

These runs were `signoff run signoff/lo_core.toml --only drc,lvs` on 2026-12-22, the first on commit 0968fa9 and the second on a draft of commit 1aa8076.

## Redrawing for three stages

Stage 3 follows stage 2 on the same 7.1 um pitch, and the stage 2 collectors drop to the stage 3 bases in the gap between the two rows. The first draft passed DRC and LVS, but its extraction gave s2_n 2.3 fF more than s2_p. The difference was coupling to the stage 3 emitter node, 4.8 fF on s2_n against 2.2 fF on s2_p. The tail row's collector bus, which is that node, ran 0.5 um below the pair's lower base bus over the whole width of the tail, and the lower base bus carries s2_n. Every stage was drawn the same way, so base2_n and base_n carried the same excess. The tail collector bus now lies over its own cells, 2.0 to 2.8 um above the tail row, and the lower base bus of every pair row sits 0.5 um lower in the room that this freed. The second move also takes 1.6 fF of p-to-n coupling off the stage 2 collectors.

The table below gives the capacitance of each net summed over the extracted Cw elements, to ground and to other nets, in the I limiter. The Q limiter's values are the same.

| Net            | First draft (fF) | Final (fF) |
|----------------|-----------------:|-----------:|
| s1_p           | 17.93            | 17.93      |
| s1_n           | 17.70            | 17.70      |
| base2_p        | 24.82            | 23.25      |
| base2_n        | 27.63            | 24.99      |
| s2_p           | 25.37            | 24.03      |
| s2_n           | 27.66            | 24.43      |
| lo_ip          | 16.98            | 16.98      |
| lo_in          | 16.15            | 16.15      |

Both columns come from `signoff run signoff/lo_core.toml` on 2026-12-22, the first on commit 539fb34 and the second on commit e0c3062.
