# Stop time rounded to six digits

After the chain deck took its stop time from settle and periods through `.csparam tstop` and `tran 1p $&tstop`, a run with a 120 ns settle lost its post script with "window 1.2e-07 to 1.533e-07 s is outside the record". ngspice substitutes a vector into a command with six significant digits, so tran stopped at 153.333 ns, 0.3 ps before the end of the window. The short settle of before hid this, because the error then stayed inside the window's tolerance. The chain and p1db decks now run 0.1 ns past their last window.

The failure comes from `signoff sim signoff/haute_quad.toml chain --corner typical --samples 5 --at settle=1.2e-7` on 2026-12-22.
