# Empty cut arrays in metal.py

When layout/ppf.py moved to the wires, vias and cut arrays of layout/metal.py, LVS of the filter drawn alone failed with 215 nmosHV in the layout against 15 in the schematic after parallel devices were merged, and 280 nets against 45. Via1 cuts were missing on source and drain pads of the band switches and on the drain pads of the decoder. Those pads are 0.29 um wide, which leaves exactly 0.19 um for one cut inside the 0.05 um enclosure. In floating point the room came out 3e-17 um short of the cut, the test for room still passed, and the floor division gave a count of zero, so the array was drawn empty without an error.

The count now adds its tolerance before the floor division. The limiter's GDS is the same with either count, since none of its arrays sits on that edge, and the filter alone then passed DRC and LVS.

The runs were `signoff run --only drc,lvs` on a configuration of the filter alone, kept outside the repository, on 2026-12-22. They used the metal.py of the commit that carries this note and a draft of the next commit's layout/ppf.py, which moves the filter onto metal.py.
