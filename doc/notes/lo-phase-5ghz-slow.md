# LO phase error at 5 GHz on the slow corner, extracted

The CI run of commit 26856c0 on a clean clone (2026-12-22) missed
lo_phase_high by 0.14 degree: 1.638 degrees at the slow corner, 5 GHz and
0 dBm, on the extracted lo_core, against 1.5. Tripling and ninefolding the
settle (cycles 15, 150, 450) gave 1.638, 1.605 and 1.607 degrees, and halving
and quartering the step 1.641 and 1.644, so the figure is the circuit's and
not the bench's.

The filter outputs were within 0.2 degree of quadrature there but 0.82 dB
apart in amplitude (0.48 dB on the schematic), and the limiters turned that
imbalance into phase: at 5 GHz the slow limiter stages are not hard-switching,
and their delay depends on the drive. Stage 3 of the filter had its
high-band pole at 4.6 GHz on the schematic; the slow corner (larger R and C)
and about 55 fF of extracted wiring on each output pulled it lower, so that
5 GHz lay above every pole.

Stage 3's capacitors went from 8.5u to 6.4u wide (86 fF to 65 fF a pair),
which puts the pole at 6.1 GHz on the schematic and the low-band pole at
1.4 GHz instead of 1.3 GHz. On the extracted core at -6 and 0 dBm:

| case              | 8.5u          | 7.3u          | 6.4u          |
|-------------------|---------------|---------------|---------------|
| slow, 5 GHz       | 1.028, 1.638  | 0.716, 1.250  | 0.454, 0.930  |
| slow, 3 GHz       | 0.209, 0.405  | 0.305, 0.507  | 0.382, 0.587  |
| fast, 5 GHz       | -             | 0.208, 0.174  | 0.328, 0.326  |
| fast, 4 GHz       | -             | -             | 0.413, 0.516  |
| filter imbalance, slow 5 GHz | 0.82 dB | 0.54 dB | 0.30 dB   |

The runs were `signoff sim signoff/haute_quad.toml lo --corner slow,fast
--samples 0 --at band=1 --at flo=... --at plo=-6,0` on 2026-12-22, the first
column on commit 26856c0 and the others on drafts of the commit that carries
this note, each after `make layout`. The filter figures come from the saved
filter outputs of the same runs.
