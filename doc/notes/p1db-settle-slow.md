# Compression point settle at the slow corner

The p1db bench's 25 ns settle a step was chosen at typical, where three times that settle moved the compression point by 0.002 dB. At slow the same check gives 0.0134 dB (-1.5190 dBm with 25 ns, -1.5324 dBm with 75 ns and a 15 ns lead), over the 0.01 dB of the settle rule, while the wanted sideband of each step moved by at most 0.0037 dB. At slow the 1 dB point falls between the 0.4 and 0.6 V steps, where the gain falls slowly with amplitude, so the interpolation turns a small drift of a step into a move of the compression point about four times larger. A 20 ns settle, tried to cut the bench's CPU time, moved it by 0.027 dB against 60 ns at slow and by 0.006 dB at typical, so it is not used.

The bench keeps 25 ns, and signoff/pending lists the miss as p1db_settle_slow. The figure is 1.5 dB inside the -3 dBm row at slow. A longer settle, or a step between 0.4 and 0.6 V, is left open.

The runs were `signoff sim signoff/haute_quad.toml p1db` with the bench at 25 ns (commit abddbb1) and at 20 ns (commit ccbe482), and `signoff sim signoff/haute_quad.toml p1db --corner slow --at vdd=3.0 --at temp=-40` with `--at settle=6e-8 --at lead=1.5e-8` and with `--at settle=7.5e-8 --at lead=1.5e-8`, all on 2026-12-22. The typical figures are those of the bench document, section 4.
