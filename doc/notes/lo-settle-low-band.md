# LO bench settling in the low band

The lo bench measured from max(3/flo, 3 ns) after the LO started. A deck of the lo bench run 300 ns long at typical showed the low band still moving there, by damped swings rather than one exponential: at 0.3 GHz and 0 dBm the phase error read 0.119 degree after 3 ns, 0.147 after 10 ns, 0.097 after 30 ns and 0.069 from 80 ns on. At 0.9 and 1.5 GHz the same swings died out within about 20 periods, and in the high band the figures moved less than 0.003 degree between 3 and 60 ns. The transient appears to scale with LO periods rather than time, so the low band now settles 24 periods (80 ns at 0.3 GHz) and the high band keeps three periods and 3 ns.

The figures come from lo decks of commit 7c4c4fe with their settle lengthened to 300 ns in the low band and 60 ns in the high band, run at typical on 2026-12-22 and measured over every four-period window. The recorded check of the rule is in the benches document.
