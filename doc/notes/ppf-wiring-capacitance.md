# Polyphase filter wiring capacitance

Until the extraction could supply them, the schematic of the filter carried 10 fF of wire load on each inner node and 15 fF on each output. The drawn filter (layout/ppf.py, 327 by 278 um) carries much more. Its 30,000 um2 of MIM lies in three columns joined by four vertical buses, and every node reaches about ten devices spread over the height of a column. It extracts at 160 to 210 fF on each node between stages, of which 100 to 125 fF is to ground and the rest to the other three phases of the same bus. Each output carries 80 fF, 55 fF of it to ground. In the schematic, 50 fF more to ground on every node of one kind costs this much high-band gain: 1.0 dB on the outputs, 0.5 dB on the nodes after stage 2, 0.26 dB on those after stage 1, and nothing on the inputs, which the buffer drives.

The first drawing had grounded shields 0.3 um from the resistor stubs and 0.6 um from the bus tracks. It extracted at 200 to 330 fF a node and lost 5.7 and 7.4 dB more than the schematic at 2.4 and 5 GHz, though it held quadrature within 0.25 degree. Without the shields, 2 to 3 dB came back, but quadrature moved by 1 to 1.5 degrees, since the neighbouring stubs of the ring's phases then couple unequally. The drawing keeps the shields but at 0.8 to 2 um, with narrower tracks. It puts the resistor rows and capacitor halves at the output side of each stage, so that the long stubs land on the less sensitive input side, and places a Metal5 shield between any two capacitor halves or switches. Every stub still crosses its whole bus, so each phase meets every track once.

The filter alone, driven from 10 ohm into 0.2 pF loads at the typical corner, now loses 3.6 and 4.8 dB more than the schematic at 2.4 and 5 GHz in the high band, and 1.1 dB more at 0.45 GHz in the low band. Its quadrature stays within 0.35 degree of the schematic's: -0.08 and -0.12 degree at 2.4 and 5 GHz against -0.01 and 0.21, and -0.13 degree at 0.45 GHz against 0.08. In the lo bench at -6 dBm the limiters absorb the loss up to 2.4 GHz, with 0.150 V of swing against 0.153 V and a phase error of 0.13 degree against 0.01. At 5 GHz the swing falls to 0.130 V from 0.151 V, and the amplitude imbalance rises to 0.20 dB from 0.025 dB, against a limit of 0.3 dB. In the low band the phase error is 0.12, 0.04 and 0.42 degree at 0.3, 0.9 and 1.5 GHz, against 0.11, 0.10 and 0.28 for the schematic. With mismatch, five samples at each corner at 2.4 GHz, the worst phase error is 0.51 degree against the limit of 1.5 degrees. The schematic's worst sample gave 1.21 degrees, but its seeds draw differently, since the drawn devices are split. If the high band needs more margin, the capacitors of stages 2 and 3 could be trimmed by the extracted loads, or a wire load of this size could be put back into the schematic.

The figures come from an AC deck of the filter alone and from the lo bench with lo_core built on the extracted filter, both on private configurations and run on 2026-12-22.
