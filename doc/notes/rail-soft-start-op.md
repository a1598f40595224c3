# Rail soft start and the slow-corner operating point

The first soft start charged a 3.5 pF capacitor from a 0.3 uA PMOS current source. Once other blocks changed, the whole chain found no operating point at the slow corner. Gmin and source stepping failed, and in smaller decks ngspice fell back to a transient operating point that ended with the capacitor part charged and VR near 2.0 V instead of 2.75 V. The soft-start node had no DC path except the current source, and an ideal VR in place of the rail made the chain converge at once. The soft start is now an RC (rppd of about 520 kohm, 60 pF) from the enable inverter's output, so the node has a resistive path in DC. The whole chain now converges directly at typical, slow and fast, with and without iref, at 3.0 V and 105 C, and at -40 C with 3.6 V.

The operating points come from decks of the whole chain and of the rail alone, run on 2026-12-21.
