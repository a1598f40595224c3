# First DRC and LVS runs of the drawn LO core

The first limiter layout shorted VR, ground, the bias divider node and both limiter bases into one net, and LVS stopped on the ports vr and gnd. The bias divider and base feed resistors lie along x, so the script rotates their PCells by 90 degrees, and its helper returned the two heads of a rotated resistor in the wrong order. The via stacks meant for the right-hand heads (ground, the bases and VR) therefore landed on the left-hand heads, which all sit on the bias spine. The helper now returns the heads in drawn order, left before right, and the limiter matches its schematic.

The same run gave three DRC errors. The pSD and EXTBlock of each load resistor came 0.24 um from those of the common-mode resistor above it, against 0.31 um, so the gap between their bodies was widened to 1.0 um. The Metal2 landing of a via stack on a 0.3 um resistor head had 0.138 um2 against the least area of 0.144 um2, so those landings are now 0.6 um long.

In lo_core the first channel between the two limiters joined their ground rails on Metal1 and Metal2 with a via array of its own, which overlapped the via arrays of the limiters' rails and gave 3760 Via1 width and space errors. The channel now joins the rails on Metal2 alone.

The runs were `signoff run` with `--only drc,lvs` on configurations of the limiter and of lo_core with a stand-in filter, made on 2026-12-22 and kept outside the repository.

## Redrawing for the AC-coupled stage 2

When stage 1 went to one device a side, LVS of lo_core reported xlim_i/base_p, xlim_i/base_n, xlim_i/s1_n and 13 more nets unmatched, and found a layout net that held one npn13G2 base and nothing else. The stage 1 pair row had shrunk to slots 3 to 6, but the wires from the input capacitors, the base feeds and the stage 1 collectors still ended at slots 1 and 8, where the old row began and ended, so both bases and both collectors of stage 1 were open. They now end at the pair's own buses, whose ends the row reports from its devices.

The TopMetal1 that the cmim PCell draws follows its Vmim grid rather than a fixed inset. It lies 0.285 um inside a 25.77 um MIM but 0.04 um outside a 36.46 um one, so a bias2 capacitor placed 1.2 um from the bias capacitor gave two TM1.b errors (1.12 um against 1.64 um). The capacitor helper now reads both plates back from the PCell, and the two MIMs are 1.84 um apart.

These runs were `signoff run signoff/lo_core.toml --only drc,lvs` on 2026-12-22, the first on commit 0968fa9 and the second on a draft of commit 1aa8076.

## Redrawing for a third stage, since removed

When the limiter had a third stage, it followed stage 2 on the same 7.1 um pitch, and the stage 2 collectors dropped to the stage 3 bases in the gap between the two rows. The first draft passed DRC and LVS, but its extraction gave s2_n 2.3 fF more than s2_p. The difference was coupling to the stage 3 emitter node, 4.8 fF on s2_n against 2.2 fF on s2_p. The tail row's collector bus, which is that node, ran 0.5 um below the pair's lower base bus over the whole width of the tail, and the lower base bus carries s2_n. Every stage was drawn the same way, so base2_n and base_n carried the same excess. The tail collector bus then went over its own cells, 2.0 to 2.8 um above the tail row, and the lower base bus of every pair row 0.5 um lower in the room that this freed, which is how both are still drawn. The second move also took 1.6 fF of p-to-n coupling off the stage 2 collectors.

The table below gives the capacitance of each net of that three-stage limiter summed over the extracted Cw elements, to ground and to other nets, in the I limiter. The Q limiter's values were the same.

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

## Redrawing for two stages and the followers

Stage 3 and the direct coupling to it are gone. The follower row continues stage 1's pitch, and the stage 1 collectors drop to the follower bases in the gap between them as the stage 2 collectors once dropped to stage 3. The coupling capacitors' axis now lies over the gap before stage 2, and stage 2 is an 18-slot row of eight devices a side with its six tail units centred under it.

The first draft failed LVS: the follower collector node fc and the n follower emitters were one net. The via stack on the lower head of the collector resistor above the follower row landed its Metal2 on the bus that carries fo_n. The resistor now starts 0.64 um above the highest bus.

In that draft fo_p lay between the collector bus and fo_n, and extracted 3.1 fF more than fo_n, most of it to the collector node, which the 1 pF decoupling holds still. A fourth bus above fo_n now carries the collector node as well, so each emitter bus has the other on one side and a collector bus on the other; they extract at 27.77 and 27.46 fF. As in the earlier drafts, the lower base bus of stage 2 (base2_n, 33.55 fF) carries more than the upper (base2_p, 30.68 fF), and the I and Q limiters are exact mirror images, net for net.

These runs were `signoff run signoff/lo_core.toml --only drc,lvs` and `make layout` on drafts of the branch wip-limiter over commit abddbb1, on 2026-12-22.
