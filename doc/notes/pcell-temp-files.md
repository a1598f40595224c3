# Kit PCell library and parallel layout builds

In the local `make check` of commit f2c0177 (2026-12-22) the fault
ppf_stage2_rotation was not caught because its build failed: KLayout stopped
in the kit's PCell library with "No such file or directory:
'/tmp/via_stack_code_pre.py'". signoff builds the two faults' copies at once,
each with `make layout`, and the library writes each preprocessed PCell module
to the temporary folder under a fixed name, loads it and deletes it, so one
build deleted the file that the other was about to load. The check before it,
of commit a0eee3d, had caught both faults. `make layout` now gives KLayout and
the extraction a temporary folder of their own under build/tmp.
