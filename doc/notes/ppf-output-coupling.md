# Filter output coupling and band switch placement

The q_n output wire of the drawn filter (Metal3, 2 um) lay under the Metal5 stub of an i_n resistor row of stage 3 across the whole of bus 3, the only output wire under a stub of another phase. The extraction gave 6.86 fF between ppf_in and ppf_qn against 5.96 to 6.18 fF for the other neighbouring phase pairs. The outputs now leave bus 3 in a band between the resistor rows and the capacitor halves of stage 3, i_n and i_p above the rows and q_n and q_p mirrored below, where no stub of stage 3 crosses the bus. Stage 3 grew by 4.3 um at each end for this, within the room under the band decoder.

With the wire moved, ppf_ip still coupled 0.59 fF more than the other outputs to low_band and 0.5 fF more to ground. The kit's extraction rules add fringe capacitance out to 8 um from an edge, and the first track of bus 3, which carries ip, lay 2.8 um from the gate trunk of stage 3 and 4.3 um from its ptap strip. Swapping the first two tracks moved the excess to in. A grounded Metal3 strip over the trunk did not remove it, since the fringe runs beside the strip, and it added 1.1 fF to ground on every output. The margin between stage 3 and bus 3 is now 8.6 um instead of 3.2 um. This costs 5.4 um of width and 3 fF more to ground on every output, from the longer stubs.

Every gate trunk ended 0.4 um below its lowest gate, so the stubs of the lower outer switch crossed it over 2 of their 12 um and that output coupled 0.11 fF less to low_band than the others. The trunks now reach as far below the centre line as above it.

The band switches were placed with I outside and Q inside. Sixteen placements give I and Q one inner and one outer switch each. Their output couplings agreed within 0.05 fF, but they differed on the nodes between the stages. The part of the neighbouring-phase couplings that tilts I against Q, C(ip,qp) - C(qp,in) + C(in,qn) - C(qn,ip), is -0.45 fF after stage 1 and -0.03 fF after stage 2 for the placement drawn (ip inside in above, qn inside qp below), against -4.72 and -2.90 fF for the old placement, and its opposite pairs agree within 0.02 fF. The spread of the neighbouring-phase line on those nodes is still 5.8 to 5.9 %, and their buses keep the 2.8 um from the trunks, so s1_ip and s2_ip carry 0.4 to 0.6 fF more to low_band than the other phases. Only the output bus got the wider margin.

The table below gives the worst value of each LO row at each corner before and after the change.

| Row               | typical          | slow             | fast             |
|-------------------|------------------|------------------|------------------|
| lo_phase_low      | 0.670 -> 0.590   | 0.769 -> 0.683   | 0.467 -> 0.432   |
| lo_phase_high     | 0.522 -> 0.439   | 0.885 -> 1.045   | 0.351 -> 0.287   |
| lo_amplitude_low  | 0.0035 -> 0.0035 | 0.0030 -> 0.0030 | 0.0118 -> 0.0117 |
| lo_amplitude_high | 0.0093 -> 0.0087 | 0.0238 -> 0.0236 | 0.0262 -> 0.0300 |

Phase is in degrees and amplitude in dB. At 2.4 GHz in the high band at -6 dBm the phase error is 0.090 degree at typical and 0.202 degree at slow, against 0.147 and 0.266 before. Every high-band point at 3 and 5 GHz moved by +0.06 to +0.16 degree (Q leading I further), and those at 1.5 GHz by 0.02 degree or less. At the filter outputs the extracted core now differs from the schematic core by 0.08 degree at typical and 0.02 degree at slow at 2.4 GHz, against 0.15 and 0.10 degree before. At 5 GHz and slow the filter's own +0.25 degree, which the schematic core shows as well, is no longer partly cancelled by the wiring (+0.08 degree before), and the limiters add 0.8 degree there at 0 dBm in both runs, so lo_phase_high at slow rose to 1.045 degree against its limit of 1.5 degrees.

The LO figures come from `signoff sim signoff/haute_quad.toml lo --corner typical,slow,fast --samples 0 -j 2` and the same with `--corner typical,slow --at band=1 --at flo=2.4e9 --at plo=-6`, run on 2026-12-22 at commit 85031f4 (before) and on a draft of the commit that carries this note (after). The schematic core was run with `--schematic --corner typical,slow --at band=1 --at flo=2.4e9,5e9 --at plo=-6,0` on the same draft. lo_post.py stops on those runs, since its probes of the limiter bases are named for the extraction, so their quadrature and that of the filter outputs in every run were taken from the raw files with measure/quadrature.py. The couplings come from `make coupling` on the same trees and from extractions of the filter alone on a configuration kept outside the repository. `signoff run signoff/lo_core.toml` passed on the draft: DRC, LVS, lo_core_phase_high (worst 0.217 degree, slow) and both planted faults.
