# Carrier feedthrough under mismatch

The first cut reached -34.4 dBc of carrier feedthrough in the five mismatch samples of the fast corner, against the -30 dBc row. The carrier comes from the DC difference between the two Gm collector currents of each Gilbert cell. Two sources carried it in equal parts: the Vbe offset of the Gm devices (eight Nx=1 instances each, 10 % area sigma an instance) and the mismatch of the 4 um wide rppd tail and degeneration resistors.

The split was run on the lo bench's deck at typical, 2.4 GHz, high band and -6 dBm, with the output saved and the carrier taken relative to the -4.15 dBm wanted sideband of the nominal chain run, with mm_ok=0 on every device outside the group under test, over seeds 201 to 224 on 2026-12-22. Table 1 gives the power mean and the worst sample.

| Devices with mismatch | First cut, mean | First cut, worst | Now, mean | Now, worst |
|---|---|---|---|---|
| every device | -40.4 dBc | -35.3 dBc | -44.9 dBc | -40.6 dBc |
| Gm npn13G2 | -44.7 dBc | -38.9 dBc | -46.2 dBc | -39.7 dBc |
| Gm tail and degeneration resistors | -45.5 dBc | -40.2 dBc | -55.2 dBc | -49.9 dBc |
| switching quads | -57.1 dBc | -51.4 dBc | | |
| keep-alive resistors | -59.5 dBc | -51.9 dBc | | |
| limiters | -67.1 dBc | -62.2 dBc | | |

Each Gm device is now sixteen Nx=1 instances, and the tail and degeneration resistors are three times wider and longer at the same value. The keep-alive resistors went from 0.5 to 1 um wide, since a 0.01 um width error in a 0.5 um resistor is a 2 % error in its 0.1 mA.
