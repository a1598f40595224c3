# Bias operating point at the slow corner

With the NMOS cascode gate made by a diode-connected NMOS stacked directly on Q1 of the PTAT core, ngspice found no operating point at the slow corner (ss, -40 C). Gmin and source stepping both failed and the HBT self-heating network reported NaN. A 1e13 ohm shunt on the cascode gate node alone was enough to converge, so the node was ill-conditioned while the core branches were off during the homotopy steps. The cascode gate now comes from a separate replica branch (PMOS copy, diode NMOS on a diode-connected npn13G2), and Q1 is fed straight from its PMOS cascode. The bias block and the whole chain now converge at all three corners, with and without iref.
