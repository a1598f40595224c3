# Balun input stage bandwidth

The first cut drove the 2 pF coupling capacitor and the output-stage base straight from the 200 ohm collector load of the input pair. The held-quad AC run showed the balun 2.5 dB down at 5 GHz against 1 GHz, nearly all of it at that collector. The output-stage input capacitance, about 100 fF with its wire, made a pole near 7 GHz. A 0.7 mA emitter follower now drives the capacitor, and the balun is 0.9 dB down at 5 GHz.

The figures come from an AC run of a block deck of the mixer and balun with the quads held, run on 2026-12-21.
