# Model bench stopped at 0.3 GHz at the fast corner

The model bench's short band-point run at 0.3 GHz in the low band stopped with "Timestep too small" at 15.8 ns, on the PTAT core's HBT (xq1 of the bias loops), in the gap after the I baseband step (model bench at the fast corner, 2026-12-22). Those runs used the chain bench's integration settings, with the default truncation-error tolerance of 7. The lo bench had met the same stall at the fast corner and 0.3 GHz and runs with a tolerance of 1, so the low-band runs of the model bench now do the same. With it the bench ran through at the fast corner (0.3 GHz point 18.6 s of CPU time), and the high-band runs keep the chain's settings.
