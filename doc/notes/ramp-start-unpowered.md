# Ramp bench started from a powered circuit

The CI run of commit 26856c0 on a clean clone (2026-12-22) gave no figure for
vce_limit, startup and vce_limit_cold_high_supply at the slow corner: the
operating point before each ramp failed through dynamic and true gmin stepping
and source stepping, and the transient fallback stopped with "timestep too
small" on the PTAT core's diode HBT, with every node at NaN. The kit's HBT
printed "The temperature limiting function received NaN" in the first Newton
steps; at typical, gmin stepping recovered from it.

Two faults lay behind it. The bench's supply, band and iref sources carry a
dc value for the first analysis (VCC up, iref missing), and ngspice takes that
dc value for the operating point of a transient, not the value at t = 0. So
each ramp began from a powered operating point and the supply then stepped to
zero at t = 0, which is not a power-up from cold. And that operating point, at
-40 C on the slow models, did not converge. Setting the dc values to zero
before the ramps (a draft of this fix) still failed the same way at the slow
corner, with the schematic of lo_core as well as the extracted one.

The ramps now run with uic: every node starts at 0 V, which is the unpowered
circuit with its capacitors discharged, and no operating point is solved. The
slow-corner ramp with the 100 ns ramp then finished in 153 s of CPU time,
with the PTAT ratio at 1.023 and the largest Vce 1.358 V (run by hand in a copy
of the signoff run folder of `signoff sim signoff/haute_quad.toml ramp
--corner slow --at tramp=1e-7`, 2026-12-22).

## The LO start at the fast corner

With the ramps started unpowered, every fast-corner ramp (both ramp times,
and at -40 C and 3.6 V) stopped at 35 us, the instant the LO starts, with
"timestep too small" on xlo_core.x667, a stage 3 HBT of the Q limiter in the
extracted core, while every node held a normal value. Copies of the run folder
failed in the same way, a few nanoseconds into the signals, with the step
halved to 1 ns, with the signals moved 1.3 ns later, with trapezoidal
integration, with backward Euler for the signals, with 40 Newton iterations a
step, with larger gmin, looser abstol and vntol, another pivoting threshold,
the KLU solver, without rshunt, and with the LO rising over 0.5 ns or 5 ns
instead of at once. With the baseband step alone the run finished; with the
LO alone it failed. A truncation-error tolerance of 1 for the whole run had
not reached 35 us after 17 minutes. The crossing run of commit aea689c had
met the same stop at fast_slow_passives on the schematic of lo_core, on the
PTAT core's HBTs.

The ramps now end where the signals would start, and the signals run as a
fourth analysis from the DC operating point of the powered circuit, which is
the state that the ramps settle to (the startup row checks the PTAT core just
before the signals), with the chain bench's 4 ps step: the LO rises with a
0.5 ns time constant from 1 ns and the baseband steps to its peak from 1 to
2 ns, in an 8 ns window. At the fast corner this run gave 1.364 V on
xlo_core.x715, the same as the one ramp that had reached the end of its
window by stopping at 34.99 us and resuming with other options (1.3642 V).
All twelve ramp runs of the three locked corners, with the -40 C and 3.6 V
pair, then finished (`signoff sim signoff/haute_quad.toml ramp --corner
typical,slow,fast`, 2026-12-22), at 137 s of CPU time a run at the fast
corner.
