# Model counter-intermodulation against the chain

The model's only nonlinearities are the tanh of each Gm stage and the soft saturation of the output, both fitted to the fundamental. Under the chain's own stimulus (2.4 GHz LO at -6 dBm, 60 MHz and 400 mV baseband) it gives a tone at f_LO - 3 f_BB of -51.9 dBc, where the transistor chain in the same run gives -41.3 dBc, so the model reads 10.6 dB optimistic on counter-intermodulation. Its two-tone products and output intercept carry the same gap and are not a transistor figure. Where the chain's larger third-order product arises was not traced. A model term fitted to the chain's counter-intermodulation is left open.

The figures come from `make two-tone` on 2026-12-22 (records/haute_quad.toml, two_tone bench at typical), whose log prints both.
