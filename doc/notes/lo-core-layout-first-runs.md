# First DRC and LVS runs of the drawn LO core

The first limiter layout shorted VR, ground, the bias divider node and both limiter bases into one net, and LVS stopped on the ports vr and gnd. The bias divider and base feed resistors lie along x, so the script rotates their PCells by 90 degrees, and its helper returned the two heads of a rotated resistor in the wrong order. The via stacks meant for the right-hand heads (ground, the bases and VR) therefore landed on the left-hand heads, which all sit on the bias spine. The helper now returns the heads in drawn order, left before right, and the limiter matches its schematic.

The same run gave three DRC errors. The pSD and EXTBlock of each load resistor came 0.24 um from those of the common-mode resistor above it, against 0.31 um, so the gap between their bodies was widened to 1.0 um. The Metal2 landing of a via stack on a 0.3 um resistor head had 0.138 um2 against the least area of 0.144 um2, so those landings are now 0.6 um long.

In lo_core the first channel between the two limiters joined their ground rails on Metal1 and Metal2 with a via array of its own, which overlapped the via arrays of the limiters' rails and gave 3760 Via1 width and space errors. The channel now joins the rails on Metal2 alone.

The runs were `signoff run` with `--only drc,lvs` on configurations of the limiter and of lo_core with a stand-in filter, made on 2026-12-22 and kept outside the repository.
