# Two limiter stages on the drawn core

The review's trial of two stages (stage 3 of the three-stage limiter fed from stage 1 through the AC coupling) gave 0.09 dB of I/Q amplitude difference at 5 GHz, -6 dBm and the fast corner on the schematic core. Drawn and extracted, the same limiter gave 0.178 dB at fast and 0.245 dB at slow, against 0.3 dB.

The drawn filter delivers 19 mV peak differential to each limiter at 5 GHz, where the schematic filter delivered 45 mV. An AC run of the extracted core at fast put stage 1 at 12.3 dB up to 1 GHz and 10.9 dB at 5 GHz, the coupling at -0.7 dB and stage 2 at 10.6 dB, flat. Bandwidth was not what limited it: the gain of a resistively loaded pair is its half swing over VT plus its emitter resistance drop, 0.2 V over about 47 mV in stage 1 and 0.15 V over about 40 mV in stage 2, and the quads fix stage 2's swing. With 19 mV in, the limiter was still close to linear at 5 GHz and passed most of the filter's 0.3 dB on.

The phase spread of that limiter was set by stage 2. In runs of the lo bench with the extracted filter and the rest of the chain, a schematic limiter carrying the extracted wire loads, and mismatch in one group of devices at a time (typical, 2.4 GHz, high band, -6 dBm, seeds 101 to 124), stage 2's pair alone gave 0.27 degree rms, stage 1's pair 0.10 and every device 0.37. Stage 2's input capacitance, Miller-multiplied and drawn with each device's 10 % area error, loaded the 200 ohm stage 1 collectors.

Emitter followers between stage 1 and the coupling capacitors took both problems apart. With followers, stage 1's load can rise without losing bandwidth, and stage 2 can have more devices. With mismatch by group as above, the followers (four a side) gave 0.03 degree, stage 2's pair (eight a side) 0.14 and stage 1's pair 0.16 at 200 ohm, whose Miller capacitance grows with its load. The table gives the extracted core at 5 GHz and -6 dBm, and at 0.3 GHz (low band) and -6 dBm, where the filter's outputs are 2.6 dB apart at the fast corner.

| Limiter | 5 GHz fast | 5 GHz slow | 0.3 GHz fast | Spread at typical, 40 seeds |
|---|---|---|---|---|
| two stages, stage 1 at 200 ohm, stage 2 four a side | 0.178 dB | 0.245 dB | | |
| followers, stage 1 at 200 ohm, stage 2 eight a side | 0.164 dB | 0.183 dB | 0.216 dB | 0.237 deg sigma, 0.694 deg largest |
| followers, stage 1 at 250 ohm, stage 2 eight a side | 0.148 dB | 0.146 dB | 0.138 dB | 0.245 deg sigma, 0.755 deg largest |

The last row is the limiter now. A 300 ohm stage 1 load brought the amplitude difference to about 0.1 dB at these points in the runs with a schematic limiter, but with a quarter more phase spread than 200 ohm. Followers at 0.5 mA gave 15 % more spread than at 1 mA, and one device a side 0.13 degree of its own.

The runs were made on 2026-12-22 on drafts of the branch wip-limiter over commit abddbb1, with the filter as drawn at that commit, after `make layout`: `signoff sim signoff/haute_quad.toml lo` at the points named, and tools/lo_seeds.py for the 40 seeds. The runs with one group in mismatch were decks of the lo bench with mm_ok=0 on every other device, kept outside the repository.
