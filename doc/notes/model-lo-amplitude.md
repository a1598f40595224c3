# Model quadrature and the limiter amplitude

The model took the Q over I amplitude of the limiter outputs as the gain of the Q path against the I path. At the fast corner the limiter outputs differed by 0.0044 dB and by 0.018 degree at 2.4 GHz, and the model gave 71.83 dBc of sideband suppression against 78.26 dBc from the transistor chain, 6.4 dB apart, over the 3 dB of the model agreement row (model bench at the fast corner, 2026-12-22). The phase alone predicts 76.3 dBc. The quads switch hard at the limiters' swing, so their conversion follows the LO amplitude only weakly, and the amplitude difference of the limiter outputs does not appear at rfout. The model now applies the LO phase error alone and gives both LO copies unit amplitude. At typical and slow the limiter amplitudes differ by 0.001 dB, and the change moves the model's suppression there by less than 0.1 dB.
