# Trim DAC unit under mismatch

Every array copies one reference, the PTAT core current through the DAC's reference mirror, so mismatch in either moves all four units together. Which of the two dominates was not traced. In the trim record at typical, the DAC deck run on each sample's draws gave 1.484, 1.564 and 1.963 uA a code (seeds 12, 24 and 29, mean over the four arrays), against 1.51 uA without mismatch. Seed 29 steps by 1.93 to 1.99 uA, above the 1.95 uA of the project's row trim_dac_step_max, which the trim_dac bench checks without mismatch only. Its span reaches 60 uA, so the range row is not at risk, but the residual after trim grows with the step (half a step, about 1.0 uA, near -62 dBc).

The DAC deck instantiates the bias and the DAC outside the chain, so its mismatch draws need not be those of the chain. One operating point of the chain at seed 29 with every array at code 31 gave 60.69, 60.73, 60.85 and 60.92 uA, against 60.06, 60.24, 59.89 and 60.14 uA from the DAC deck, within 1.6 %. The unit's spread is not changed here. A row with samples on the step, or a PTAT core with less spread, is left open.

The figures come from `make trim-record` on 2026-12-22 and from the chain operating point run by hand in build/work/records on the same day.
