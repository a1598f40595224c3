# Limiter input routes of unequal length

After the filter outputs were moved to bands of their own, the coupling table of the extracted lo_core (bench document, Table 2d) left one line over the 2 % aim: each p output carried 2.2 to 2.4 fF more to ground than its n output, a spread of 3.95 %. The TopMetal1 routes from the filter to the limiters jogged 27.0 um for the p inputs and 3.3 um for the n inputs, because the limiter's two inputs were 27.7 um apart and the filter's outputs 4 um, so the p route of each limiter was longer by the difference. I and Q had the same difference, so it did not tilt I against Q, but the p and n inputs of each limiter saw loads 2.2 to 2.4 fF apart against the aim of equal neighbours for matched paths.

Fix: layout/lo_core.py routes each limiter's two inputs as a pair: both leave the filter side by side, jog together at one pitch, and fan out only at the limiter, the p input on the outer column, with the same number of bends on both. The ground line then spreads by 0.89 % and no line by more than 1.40 % (Table 2e, extraction of 2026-12-23). lo_core passed DRC, LVS and its row in `signoff run signoff/lo_core.toml` with both layout faults caught, at 203,700 um2.
