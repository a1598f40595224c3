# Trim switch leakage

The first cut gave each trim cell a thin-oxide switch of 2 um a finger at 0.3 um length. With every enable low, each array still sank 0.62 uA at the fast corner, against 10 nA at typical. The current is the switches' subthreshold leakage at zero gate voltage, about 10 nA a micrometre of width at ff and 105 C, and the mirror devices above them pass it because their sources float only to 0.32 V. Longer switches did not help, since in this kit a 1 um switch leaks more than a 0.3 um one of the same width (0.42 against 0.32 uA for 32 um at 0.32 V). The switch fingers are now 1 um wide, which halves the leak to 0.31 uA an array at fast and costs the cells about 1 % of their current at slow through the switch drop. The four arrays leak alike, so the leak shifts both Gm collectors of a cell together and leaves the feedthrough alone.

The figures come from the trim_dac bench at the three corners and from a deck of single switches at 0.32 V, run on 2026-12-22.
