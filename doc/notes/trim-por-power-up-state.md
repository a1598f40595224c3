# Power-on reset wakes released

The first cut of trim_por took the detector's hysteresis from its own inverter, which switched the strong pull-up off once the detector output fell. On a 1 ms ramp at the fast corner the thick-oxide detector device leaked more than the weak pull-up below 0.3 V, the inverter output rose with vddl, the strong pull-up stayed off, and por_n went high at 0.36 V with no reset pulse at all. The strong pull-up is now gated by por_n, and the timer capacitor hangs from vddl rather than from ground, so an unpowered start holds the timer at vddl and por_n low until the detector has tripped and the delay has run.

A second cut drove the timer directly from the detector output. Its slow edge had to fall below the thin-oxide threshold of the discharge device (0.06 V at fast) before the delay began, so the 1 ms ramp released at 1.03 V at fast, above the 0.95 V of typical. An inverter now squares the detector output, and the release on a 1 ms ramp is 0.83, 0.91 and 0.97 V at fast, typical and slow.

The figures come from a deck of three copies of trim_por on a 1 us ramp, a 1 ms ramp and a dip to 0.5 V, run at the three corners on 2026-12-22.
