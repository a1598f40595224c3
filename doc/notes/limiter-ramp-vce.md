# Limiter stage 1 during the VR ramp

The first cut took the limiter inputs straight from the filter, so stage 1 sat two Vbe below VR. A ramp of VR at 0.5 V/us with the LO present put 1.71 V (typical) and 1.87 V (slow) across the stage 1 pair when VR was between 1.7 and 1.9 V. There the stage 1 emitters were near ground, the tail saturated, the pair carried almost no current, and the collectors rose to VR. The limiter inputs are now AC-coupled through 1 pF and biased at 0.745 of VR, and the stage 1 collectors were moved up to 2.20 V. In the same ramp the largest Vce in the limiter is now 1.35 V at typical, on the stage 2 tail, and the stage 1 pair stays below 1.2 V.

The whole-chain ramp bench saw the same first cut reach 1.66 V on the Q limiter's stage 1 at 18.7 us, with iref before and after VCC. A slower rail only moves that crossing in time, since stage 1 stays off until VR exceeds about two Vbe whatever the rate of rise. With the AC coupling the ramp bench reads at most 1.30 V, on the balun, at every corner.

The first two figures come from a deck of the LO path with VR ramped by a source and ideal bias currents, run on 2026-12-21. The ramp-bench figures come from the sign-off run named in the README.
