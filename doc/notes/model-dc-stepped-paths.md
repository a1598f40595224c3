# Model quadrature from DC-stepped paths

The first model took its quadrature error from the conversion of each path with the baseband held at DC: the carrier phasor with the I pair stepped by 0.1 V, then with the Q pair stepped, each less the phasor with both at the common mode and over the step of the Gm collector current difference. At 2.4 GHz in the high band the Q path led the I path by 0.297 degree less than 90 and was 0.036 dB larger, where the limiter outputs alone gave 0.161 degree and 0.001 dB. The model built on the path figures gave 49.95 dBc of sideband suppression against 57.19 dBc from the transistor chain in the same bench, 7.2 dB apart (model bench at typical, 2026-12-22). The limiter outputs alone predict 57.1 dBc.

The extra error of the DC-stepped paths does not reach the sideband of a 60 MHz tone. Correcting window 2 for the I cell's own current residual moved it by only 0.004 degree, and the limiter outputs kept their phase within 0.003 degree in every window, so the extra error arises in the quads, loads or balun under a held Gm imbalance and was not traced further. The model now takes its quadrature from the limiter outputs, and the bench still prints the DC-stepped path figures in its log. Rerun on the same records, the model gave 57.24 dBc, 0.06 dB from the chain.
