# Density rules on the routed trim register

The first KLayout run of the kit's minimal deck (sg13g2_minimal.lydrc) on the
trim register's final GDS, `make drc` of the stock flow on 2026-12-22, gave 15
markers. Every one was a density rule (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k
to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d). These rules hold for
the whole chip after its fill, and a 134 um block of standard cells cannot
meet them alone. The flow's metal fill (USE_FILL=1) left 13 of them. The flow
script therefore runs the deck with densityRules=false, which gave no marker,
and leaves density to the chip's fill and its full check. Every other rule of
the deck counts in the flow's violations.
