# Model bench stopped at 1.5 GHz in the high band at fast and 0 dBm

The model's block runs at the fast corner with the chain deck's LO power raised to 0 dBm stopped in the short band-point run at 1.5 GHz in the high band, with "Timestep too small" at 2.14 ns on the PTAT core's HBT (xq1 of the bias loops), the device of the low-band stall at fast (design note "Model bench stopped at 0.3 GHz at the fast corner"). The high-band runs keep the chain's default truncation-error tolerance of 7, while the low-band runs use 1. The same runs at -6 dBm went through at fast, and both LO powers went through at typical and slow.

The model bench's decks are not changed here, so the band sweep at fast and 0 dBm is missing from the model records. A tolerance of 1 in the high-band runs too, as the low band and the lo bench have, is the likely fix and is left open.

The failure comes from `make model-sweep SWEEP_CORNERS=slow,fast SWEEP_RECORD=build/records/sweep_corners` on 2026-12-22 (records/haute_quad.toml, model_sweep, fast, plo=0), log in point_high_1500/run.log of that run.
