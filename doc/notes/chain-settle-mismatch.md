# Chain bench settling under mismatch

The chain bench measured its two baseband periods from 10 ns after the start. Without mismatch the wanted sideband and the supply current settle within 20 ns, but with mismatch the limiter inputs drift for tens of nanoseconds, because the coupling capacitors charge toward a DC level that the offset of each sample moves, and the LO coupling capacitors add a tail with their 100 ns time constant. In one 153 ns run of each of the five typical samples, the suppression of sample 5 read 56.5 dBc at 10 ns, 58.3 dBc at 40 ns and 58.1 dBc from 75 ns on, and its feedthrough was still moving by 0.002 dB per 15 ns at 120 ns. A settle of 90 ns is the shortest at which three times the settle moves no figure of these samples by more than 0.01 dB.

The figures come from `signoff sim signoff/haute_quad.toml chain --corner typical --samples 5 --at settle=1.2e-7` of commit 7c4c4fe on 2026-12-22, measured over every two-period window of its records.

With the two-stage limiter and its 25 MHz input corner (note on the limiter's coupling corners), the extracted core's chain settles faster. Over every two-period window of 120 ns runs, three mismatch samples at typical and two each at slow and fast read within 0.01 dB of their final figures from 60 ns on, and within 0.07 dB from 40 ns (feedthrough at slow; 0.04 dB at typical). These runs were `signoff sim signoff/haute_quad.toml chain --samples 3 --at settle=1.2e-7` at typical and `--samples 2` at slow and fast on 2026-12-22, on a draft of the branch wip-limiter over commit abddbb1.
