# Rail overshoot on a supply step and on recovery from dropout

The ramp bench raised VCC only from 0 V, where the rail starts disabled with its soft start armed. Moved while the rail regulated, VCC carried VR with it. A step from 3.0 to 3.6 V in 0.1 us peaked VR at 3.27 to 3.29 V and put 1.625 V (fast) on the I limiter's stage-2 tail. A dip to 2.0 V for 2 us reached 1.921 V on the LO buffer's follower at ss, -40 C and 3.6 V, back in 0.2 us, and 1.675 V at fast, back at 0.36 V/us.

There were two causes. At 3.0 V the pass device works in triode with 0.25 V across it, so a VCC step raises its current at a constant Vsg, and the compensation capacitor held the pass gate to VR, so VR rose until the error amplifier had slewed the gate up at its 20 uA. In the dip the rail dropped out with the gate pulled to ground and the soft start still charged, because the enable comes from ib and vref and both survive at 2.0 V. When VCC came back, the fully-on pass device took VR to 3.1 to 3.4 V. A fast return from dropout also stresses the LO followers even when VR stays near 2.86 V, because their bases sit on the 1 nF coupling capacitors and lag VR by about 150 ns.

The rail now has three changes. The compensation capacitor returns to the source of a cascode in the amplifier's output branch, so the gate carries only the pass device's own capacitance, mostly to VCC, and the output branch, raised to 15 uA, slews it in tens of nanoseconds. A comparator of a VCC divider against vref disables the rail below 2.70 to 2.80 V, which resets the soft start, and VR returns from a deep dip at the soft start's pace. A small copy of the pass device detects a gate pulled near ground and disables the rail as well, which closes the band between the lockout and the dropout onset. In a sustained brownout in that band the rail restarts over and over, each time at the soft start's pace, and VR is never carried up by a fully-on pass device.

Attempts that failed:

| Attempt | Result |
|---|---|
| Cascode compensation alone | step 1.29 V at typical, dip still 1.66 V |
| Lockout comparator with a mirror load, gating the enable pair in series | no operating point of the whole chain at four of eighteen process, temperature and supply points |
| The same with hysteresis | no operating point at typical |
| Output branch at twice the pair's share | step 1.32 V at fast, but 11.6 dB gain margin of the unloaded rail at slow |
| 3 pF from the pass gate to VCC | step worse, 1.48 V at fast |
| Headroom comparator of VCC against the feedback tap, in place of the lockout | dip 1.86 V at ss, -40 C and 3.6 V, because the dropout at 2.0 V is 6 % of VCC |
| Lockout alone, dips to 2.6, 2.8 and 2.9 V | up to 1.694 V (ff, -40 C, 3.6 V, dip to 2.6 V) and 1.669 V (fast, dip to 2.8 V) |

With all three changes, the supply rows read 1.254, 1.237 and 1.347 V for the step and 1.298, 1.347 and 1.244 V for the dips (typical, slow, fast), 1.252 V at ff, 105 C and 3.0 V, and 1.337 V at ss, -40 C and 3.6 V. Dips to 2.6, 2.8 and 2.9 V at the three corners and at tt, ss and ff with 105 C and 3.0 V or -40 C and 3.6 V stay at or below 1.431 V. The lockout has no hysteresis, since positive feedback there cost the operating point, and the benches drive VCC from an ideal source. The gain margin of the unloaded rail fell from 35.3 dB (bench document Table 2, commit aea689c) to 13.7 dB at slow, still inside the 10 dB row, and VR at typical moved from 2.7503 to 2.7443 V.

The figures come from `signoff sim signoff/haute_quad.toml supply` on the rail of commit 1234dbf with the bench of f278631, and on commit de2849a, run on 2026-12-23, with the extra dips run through `--at vdip=...`. A ramp from 0 V over 1 ms was not run on the mended rail.
