# Limiter coupling corners and the low band

The limiter's input and interstage couplings were both 1 pF into 20 kohm, an 8 MHz corner, and the chain bench settled 90 ns, three quarters of each chain run. Both corners were first moved to 25 MHz (6.4 kohm feeds) so that the chain could settle in about 40 ns. At 0.3 GHz in the low band at the fast corner this raised the LO phase error from 0.32 to 0.50 degree at -6 dBm and from 0.50 to 0.93 degree at 0 dBm. Moving one corner at a time showed which one:

| Input corner | Interstage corner | 0.3 GHz, -6 dBm | 0.3 GHz, 0 dBm |
|---|---|---|---|
| 8 MHz | 8 MHz | 0.32 deg | 0.50 deg |
| 25 MHz | 8 MHz | 0.30 deg | 0.47 deg |
| 8 MHz | 25 MHz | 0.54 deg | 0.97 deg |

The input high-pass acts on the filter's sine, and a linear filter shifts I and Q alike whatever their amplitudes. The interstage high-pass acts on stage 1's limited output. Its droop over each half period moves the waveform's crossings by an amount that follows the duration of the edges, and at 0.3 GHz those edges are set by the slope of stage 1's input, so they are longer on the smaller of I and Q. The drawn filter gives I and Q 2.6 dB apart at 0.3 GHz at the fast corner, and the droop turns that into phase in proportion to the corner frequency. The input feeds are now 6.4 kohm (25 MHz) and 1 um wide, and the interstage feeds stay at 20 kohm.

The chain did not need the faster interstage corner. Three mismatch samples of the chain at typical, run 120 ns and measured over two-period windows from several starts, read within 0.04 dB of their 120 ns figures from a 40 ns start with the input at 25 MHz and the interstage at 8 MHz, and within 0.07 dB (on a sample at 60 dBc of suppression, 0.02 dB on the others) with both at 8 MHz. Since the LO coupling capacitors of the chain bench went from 1 nF to 100 pF, the limiter's couplings no longer set its settle. On the extracted core with the limiter as now drawn (followers, input at 25 MHz, interstage at 8 MHz), seven mismatch samples at the three corners read within 0.07 dB of their 120 ns figures from a 40 ns start (feedthrough of the two slow samples; suppression within 0.02 dB) and within 0.01 dB from a 60 ns start. The chain bench still settles 90 ns: 60 ns meets the rule of the benches document, that tripling the settle moves no figure by more than about 0.01 dB, and 40 ns does not.

The table comes from the lo bench on the schematic core of a two-stage limiter without followers; the settling figures from `signoff sim signoff/haute_quad.toml chain --schematic --corner typical --samples 3 --at settle=1.2e-7`, measured over two-period windows. The extracted settle check was `signoff sim signoff/haute_quad.toml chain --corner typical --samples 3 --at settle=1.2e-7` and the same at slow and fast with two samples. All were run on 2026-12-22 on drafts of the branch wip-limiter over commit abddbb1.
