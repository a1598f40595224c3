# Stability bench operating point and the rppd vmax warnings

Every ac run of the stability bench searched for its operating point from scratch, so each of its nine operating points (one op and eight ac runs) failed in Newton's method and was found by dynamic gmin stepping, at all three corners. The slow log held 792 and the fast log 3384 warnings that an rppd's voltage "is greater than specified by vmax", 88 and 376 for each operating point, on resistors of lo_buffer, lo_core, balun and mixer and, at fast, of the rail loop and bias.

The warnings come from the iterations and not from the circuit. The kit's res_rppd card sets no vmax, so r3_cmc keeps its default of 9.9e9 V, and the check fires only on a Newton iterate more than 9.9e9 V from a resistor's body node. At slow every warning is printed before the HBT's temperature limiting function receives NaN and gmin stepping starts, and at fast every one is printed during gmin stepping. The operating point that is reached holds every node between 0 V and VCC (3.0 V at slow, 3.6 V at fast), and the HBT thermal nodes at most 9.4 K and 11.3 K. Neither the opened loops nor the length of a resistor play a part, since the first op runs with every probe at 0 V and vmax is an absolute voltage.

The bench now finds the closed loops' operating point once, writes it, and sources a copy of its deck in which every node is set to it (measure/nodeset.py). The eight ac runs of the copy converge at once, with no gmin stepping and no warning. The first op still needs gmin stepping and still prints its 88 (slow) and 376 (fast) warnings. Every margin of every loop is the same to the printed digit, and the bench takes 13.7 to 15.1 s of CPU time against 26.7 to 37.0 s. The table gives the least margins and the log of each corner.

| Corner | pm_deg | gm_db | vmax warnings, before and after | CPU time, before and after |
|---|---|---|---|---|
| typical | 76.064 | 27.884 | 0, 0 | 26.7 s, 13.7 s |
| slow | 76.458 | 29.168 | 792, 88 | 37.0 s, 15.1 s |
| fast | 75.753 | 26.319 | 3384, 376 | 34.8 s, 14.5 s |

The runs were `signoff sim signoff/haute_quad.toml stability --corner typical,slow,fast -j 1` on 2026-12-22, on commit abddbb1 and on the draft of the commit that carries this note, each on a machine shared with other simulations.
