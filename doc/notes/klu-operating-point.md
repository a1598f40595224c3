# KLU solver and the operating point

To cut make check's CPU time, every transistor deck was given ngspice's KLU solver (`option klu`) in place of the default sparse solver. It moved no figure of the spec check by more than 0.0025 degree or 0.001 dB and took 26 % less CPU time in the chain and 14 % less in the lo bench, but its operating point failed where the sparse solver's converges: the p1db run at typical, four of the six ramp runs, chain samples 7 and 24 of the 30-sample record, and seven of seeds 141 to 200 of the lo bench at typical. Each log shows a singular matrix during dynamic gmin stepping (at a limiter stage-2 base, or in the PTAT core's resistor), then failed true gmin and source stepping and a failed transient operating point; rerun with the sparse solver, each converged.

A shunt of 1e12 ohm on every node (rshunt) let those runs converge with KLU, but a whole make check with it then lost the chain's nominal run and sample 4 at slow and two lo samples at slow the same way.

Fix: no deck uses KLU. The runs and their figures are in the benches document, section 5.1 (runs of 2026-12-23 on drafts over commit 8f25127).
