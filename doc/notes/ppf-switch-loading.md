# Polyphase filter band switches

The first cut of the filter gave each stage its own band ratio (stage 3 moved from 4.6 GHz to 0.35 GHz) and sized the switches for w Csw Ron of 0.03. In the high band the filter then lost 16 to 20 dB and its outputs were 3.7 degrees out of quadrature at 5 GHz. The off switches load every node with their junction and overlap capacitance, and the body and gate resistance of the model couples source to drain resistively, so a C branch that should be pure capacitance was about as resistive as capacitive at 5 GHz. Every stage now moves by the same ratio of about 3.7 (poles at 1.7, 2.9 and 4.6 GHz against 0.45, 0.75 and 1.3 GHz), and the switches are sized at the limit of w Csw Ron = 0.05 at 1.5 GHz. The high-band loss is 9 to 14 dB and the filter outputs are within 0.3 degree of quadrature.

The figures come from AC and transient decks of the filter alone, run on 2026-12-21.
