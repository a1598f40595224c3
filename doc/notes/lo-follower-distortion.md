# LO follower distortion

The first cut ran each LO follower at 3 mA. At 0 dBm the limiter outputs showed 4.2 degrees of phase error at 1.5 GHz in the low band and 2.2 degrees at 3 and 5 GHz in the high band at the slow corner, while the filter outputs were within 0.3 degree of quadrature. Near the top of each band the filter input sinks about 5 mA peak, so the followers cut off on the falling half and added harmonics. The filter keeps exact quadrature at the fundamental only, and it passes each harmonic to I and Q with different amplitude and phase, so the two waveforms cross zero at shifted times and the limiters turn that into phase error. The followers now run at 6 mA each, which brings the same cases to 0.9 degree or less.

The figures come from decks of the LO path with an ideal VR and ideal bias currents, run on 2026-12-21.
