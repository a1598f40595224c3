# Mixer collector feed resistors

The first cut fed 1 mA from VR into each Gm collector through 1.14 kohm, so that the 100 ohm loads carried 2 mA a side with 2 mA in each Gm device. With 0.35 V per side of baseband the Gm Vce reached 1.6 V at typical, and it passed 2 V further into compression. Near the baseband peak the Gm device carried less than the feed current, the quad above it cut off, and the feed resistor then pulled the collector toward VR. The cold corner made it worse, since the rppd tails give less Gm current there while the feed gives more. The feed resistors were removed. Each Gm device now runs at 1.25 mA, so the loads carry 2.5 mA a side and sit at 2.48 V, and a 0.1 mA keep-alive resistor to ground holds each quad on. With 0.4 V per side, one step past the output compression point, the largest Gm Vce is now 1.45 V at typical and 1.40 V at fast in the whole chain, and 1.43 V at slow in the block deck.

The figures come from the p1db bench at typical and fast and from a block deck of the mixer and balun at slow, run on 2026-12-21.
