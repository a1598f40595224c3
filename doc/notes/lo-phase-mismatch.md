# LO phase error under mismatch

The first cut reached 0.99 degree of LO phase error at 2.4 GHz in five mismatch samples a corner, and 40.6 dBc of sideband suppression, while its nominal error was below 0.02 degree. The spread was traced to the limiter, and within it to the npn13G2 area error. The kit draws a 10 % sigma of emitter area for every instance whatever its size, and the area scales the junction capacitances along with the saturation current. Stage 1 sees its input capacitance through its Miller gain and through the filter's source impedance, so an area error there turns into a delay difference between the I and Q limiters.

The runs were made on the lo bench's deck at typical, 2.4 GHz, high band and -6 dBm with the kit's mismatch models, with mm_ok=0 on every device outside the group under test, on 2026-12-22. Table 1 lists them.

| Devices with mismatch | Seeds | Phase error, rms | Largest |
|---|---|---|---|
| every device, first cut | 101 to 140 | 0.63 deg | 1.56 deg |
| limiter only | 101 to 112 | 0.83 deg | 1.88 deg |
| limiter npn13G2 only | 101 to 112 | 0.83 deg | 2.25 deg |
| limiter resistors and capacitors | 101 to 112 | 0.06 deg | 0.11 deg |
| filter resistors | 101 to 112 | 0.09 deg | 0.17 deg |
| filter capacitors | 101 to 112 | 0.01 deg | 0.03 deg |
| mixer | 101 to 112 | 0.09 deg | 0.22 deg |
| LO buffer, bias and rail | 101 to 112 | 0.01 deg | 0.02 deg |

A DC offset of 10 mV forced at the input of either limiter stage moved the nominal phase by at most 0.03 degree, so the Vbe offset is not the cause. More instances do not help either, because the absolute capacitance error of a node grows with the square root of the number of instances on it.

Table 2 gives the limiter variants, each with every device in mismatch over seeds 101 to 140.

| Stage 1 pair | Stage 2 pair | Phase error, rms | Largest | LO swing per side, nominal |
|---|---|---|---|---|
| two Nx=2 a side (first cut) | two Nx=2 a side | 0.63 deg | 1.56 deg | 0.152 V |
| four Nx=1 a side | four Nx=1 a side | 0.53 deg | 1.33 deg | 0.153 V |
| two Nx=1 a side | four Nx=1 a side | 0.39 deg | 0.95 deg | 0.152 V |
| one Nx=1 a side | four Nx=1 a side | 0.35 deg | 0.77 deg | 0.150 V |
| one Nx=1 a side | one Nx=1 a side | 0.35 deg | 0.82 deg | 0.138 V |
| two Nx=1 a side, 250 ohm, four followers a side (typical) | eight Nx=1 a side | 0.28 deg | 0.76 deg | 0.148 V |
| the same (slow, 39 seeds) | eight Nx=1 a side | 0.34 deg | 0.86 deg | 0.141 V |
| the same, filter outputs in bands of their own and limiter inputs routed as pairs (typical) | eight Nx=1 a side | 0.375 deg | 0.887 deg | not read |
| the same (slow, 40 seeds) | eight Nx=1 a side | 0.413 deg | 0.954 deg | not read |
| the same (typical, seeds 101 to 200) | eight Nx=1 a side | 0.319 deg | 0.887 deg | not read |
| the same (slow, seeds 101 to 200) | eight Nx=1 a side | 0.357 deg | 0.954 deg | not read |

The last two rows are the limiter with followers (section below) on the extracted core, with the filter wiring as of commit abddbb1, run on 2026-12-22 on a draft of the branch wip-limiter with tools/lo_seeds.py, as `make lo-seeds` runs it; the rows above them come from the first-cut schematic core. At typical the 40 seeds have a mean of -0.14 degree and a sigma of 0.25 degree, and the nominal error is 0.18 degree; at slow -0.23, 0.25 and 0.25 degree. Seed 105 at slow found no operating point (a timestep failure in the bias block's PTAT core).

The last two rows are the same limiter after the filter's outputs were put in bands of their own, the band switches placed common-centroid and each limiter's two inputs routed from the filter as a pair (commit d4d5216 and those before it), run with `make lo-seeds CORNER=typical` and `CORNER=slow` on the tree of commit d4d5216 (fa207af, which followed, changes the chain bench only), on 2026-12-23. At typical the 40 seeds have a mean of -0.136 degree, a sigma of 0.354 degree and the nominal error (the lo bench without mismatch at the same point) is 0.113 degree; at slow -0.192, 0.371 and 0.173 degree. Every seed found its operating point. The redraw moved the devices' order in the extracted netlist, so a seed draws other values for a given device than before; the routing change alone moved it again, so no seed compares one wiring with another on the same draws.

Since 40 seeds give a sigma only to about 11 %, seeds 141 to 200 were run as well on the same tree (the Makefile's range is now 101 to 200). Over seeds 141 to 200 the sigma was 0.234 degree at typical and 0.236 degree at slow, and over all 100 seeds it is 0.286 degree at typical (mean -0.143, rms 0.319, largest 0.887 degree) and 0.296 degree at slow (mean -0.202, rms 0.357, largest 0.954 degree), so the 40 seeds of 101 to 140 lay high. With the nominal errors, four sigma reaches 1.26 degree at typical and 1.36 degree at slow, inside the 1.5 degree row. The aim of a sigma of 0.3 degree or less is met at both corners over 100 seeds; the aim of a nominal error under 0.1 degree is not (0.113 and 0.173 degree), and stands on the pending list as lo_phase_mismatch_aim. At typical, seeds 141 to 200 ran with a deck that used the KLU solver, whose figures matched the sparse solver's to the printed digit on seeds 101 to 140; seven of them (150, 158, 162, 175, 177, 193, 199) found no operating point with it and were run with the sparse solver (benches document, section 5.1). The slow seeds 141 to 200 ran with the sparse solver.

Stage 1 then went to one Nx=1 device a side at 1 mA, with stage 2 four a side. The tails are Nx=1 units at 0.5 mA with rppd degeneration. An attempt with hv NMOS tails gave the same spread, but the whole-chain operating point then failed to converge at the slow corner, so the HBT tails were kept. A single device a side doubles the stage 1 offset, which then set the quad's duty cycle, so stage 2 was AC-coupled afterwards (note on the limiter offset and the quad's duty cycle).

## The three-stage limiter and what replaced it

The drawn filter loaded and delayed more than the schematic did, and with two stages the limiter no longer limited hard at 5 GHz on the slow corner, so its amplitude imbalance reached 0.70 dB. A third stage was added: stage 1 with two Nx=1 devices a side, stage 2 AC-coupled with four a side, and stage 3 DC-coupled with four a side. Its phase spread was larger than that of the two-stage variants of Table 2: with every device in mismatch, the same deck gave 0.50 to 0.56 degree rms and at most 1.86 degrees over seeds 101 to 140, and with mismatch in the limiter alone the rms of stage 2's devices was 0.36 degree, the largest of the three stages. In the chain bench at typical over seeds 301 to 316 the suppression had a power mean of 48.3 dBc and a worst sample of 41.3 dBc. These runs were made on 2026-12-22 on drafts of commit 539fb34.

The specification asks for two stages, and the limiter has two again (design review, findings 24, 37 and 42). Stage 1 keeps two Nx=1 devices a side at 1 mA a side, now with 250 ohm loads. Emitter followers, four Nx=1 a side at about 1 mA a side with their collectors decoupled at 2.25 V, drive the coupling capacitors, and stage 2, AC-coupled with eight Nx=1 a side on a 3 mA tail and 100 ohm loads, drives the quad bases at 2.45 V. Without the followers, stage 2's input capacitance behind stage 1's collectors was the largest part of the spread, and two stages did not limit hard enough on the drawn filter (note on two limiter stages on the drawn core). On the extracted core the new limiter gives 0.28 degree rms and at most 0.76 degree over seeds 101 to 140 at typical, and 0.34 and 0.86 degree at slow (Table 2).
