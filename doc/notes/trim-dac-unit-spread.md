# Trim DAC unit against the step and range rows

The trim unit is a copy of the PTAT core current, delta-Vbe over rppd, so that it follows the Gm offset it cancels, which is Vbe mismatch over the rppd tails. The trim_dac bench gives a unit of 1.51 uA at typical, 1.07 uA at slow and 2.08 to 2.11 uA at fast, which is the ratio of absolute temperatures (0.78 and 1.26) times the rppd sheet spread of 10 % each way. The rows ask for every step within 1.05 to 1.95 uA and a span of at least 40 uA at every corner. No unit meets both ends. A span of 40 uA at slow needs a unit of 1.29 uA there, and so 2.5 uA at fast, while a step of 1.95 uA at fast allows only 1.0 uA at slow. The design keeps the 1.5 uA unit at typical. The bench measures a span of 33.2 uA at slow and a largest step of 2.106 uA at fast, so those two rows are unmet and pending, and the smallest step at slow, 1.067 uA, meets its row. The span stays 31 units at every corner, and the offset spread that it must cover shrinks at slow in the same ratio as the unit.

The figures come from the trim_dac bench at typical, slow and fast, run on 2026-12-22.
