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
extracted core. Every node held a normal value at that instant. The same copy
of the run folder failed in the same place with the step halved to 1 ns, with
the signals moved 1.3 ns later, with the baseband step moved 2 ns after the
LO start, with trapezoidal integration, and with 40 Newton iterations a step
instead of 10. A truncation-error tolerance of 1, which cured the lo bench's
stall at the fast corner, had not reached 35 us after 17 minutes and was
stopped. The LO now rises as 1 - exp(-t / 0.5 ns) from the start, each side a
sine in series with the same sine negated and damped at 2e9/s, and is within
0.3 % of its full swing after 3 ns of the 8 ns window. The fast 100 ns ramp
then finished both analyses in 129 s of CPU time each with the largest Vce
1.364 V and the PTAT ratio 1.046 (copies of the run folder of `signoff sim
signoff/haute_quad.toml ramp --corner fast --at tramp=1e-7`, 2026-12-22).
