# Compression steps drift after each edge

The p1db bench gave each amplitude step 5 ns to settle. A run with 20 ns a step showed the wanted sideband of the large steps still falling after 20 ns, by 0.06 dB at 0.8 V peak, and the compression point moving from -1.029 to -1.055 dBm between 3 and 9 ns of settling. A run that stepped between 0.8 and 1.0 V with 80 ns a step showed the drift to be a settling with a time constant near 8 ns, close to those of the balun's coupling and gate-bias networks and of the devices' self-heating. It ends within 30 ns, and 20 ns of settle left less than 0.006 dB against 60 ns even after a step from 0.1 to 0.8 V. Each step now settles 25 ns and lasts one baseband period, and the 0.2 V step is left out, since every run so far compressed between the 0.6 and 0.8 V steps and the smallest step alone sets the reference gain.

The figures come from `signoff sim signoff/haute_quad.toml p1db --corner typical --at lead=4e-8 --at settle=2e-8 --at maxstep=4e-12` and the same with settle=8e-8 and the amplitudes 0.1, 0.8, 1.0, 0.8, 1.0 and 1.0 V, at -40 C and 3.6 V, of commit 7c4c4fe with the p1db deck of the working tree on 2026-12-22.
