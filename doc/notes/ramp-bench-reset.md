# Ramp bench time step after a reset

The first ramp bench changed the iref timing between its runs with alterparam
and reset. The second and later transient runs then stopped with "timestep too
small" a few nanoseconds after the LO started at 40 us, on a different
npn13G2 each time, while the same deck run once from a fresh start finished.
An operating point followed by a transient, with no reset between them, also
finished. The runs now differ only by alter on the iref source, which keeps
the parsed circuit, and the transient has a 2 ns largest step during the ramp.
All three runs of the bench finish at every corner.

The last statement comes from the sign-off run named in the README.
