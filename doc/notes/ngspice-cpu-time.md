# CPU time of an ngspice run

The first try printed each run's CPU time with `rusage` in the control block. This ngspice build is compiled with OpenMP, and both "Total analysis time" and the resource that other builds call CPU time report elapsed time there. Two runs sharing one core each reported about 152 s for 76 s of CPU. Each deck now ends with `shell python3 $ROOT/tools/run_cpu.py`, which reads the user and system time of the ngspice process and its finished children from /proc. ngspice in batch mode discards the standard output of a shell command, so the script writes its line to standard error, which the run log holds as well.

The figures come from a two-resistor deck run twice at once on one core on 2026-12-22.
