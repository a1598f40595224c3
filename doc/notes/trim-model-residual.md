# Trim residual left by the model's carrier offsets

The trim search finds its code on the model, whose carrier offsets come from window 0 of the chain point (the baseband held at its common mode after the tones fade). In the three trimmed samples of the trim record the model predicted -67.6, -60.4 and -67.8 dBc at the found code, and the transistor chain gave -60.4, -53.9 and -57.3 dBc (seeds 24, 29 and 12). Half a DAC step, 0.75 to 1.0 uA in these samples, would leave about -65 to -62 dBc, so the transistor residual is several steps' worth of current away from the model's null.

The model's offsets differ from the Gm DC differences at the operating point by 0.2 to 3.4 uA in these samples (seed 29: -1.04 and +8.71 uA against +2.35 and +8.49 uA), and without mismatch at typical the model bench gives -57.2 dBc of model feedthrough where the chain gives -88.5 dBc. Window 0 thus holds a carrier of a few microamperes equivalent that the chain's window, with the tones on, does not, and the search trims it as if it were a Gm offset. Its source was not traced. The code found on the model still lowers the transistor feedthrough by 11.5 dB or more at -40, 27 and 105 C in every trimmed sample, so the record stands as run. A search that takes the carrier offsets from the chain's own window, or one transistor step after the model's code, is left open.

The figures come from `make trim-record` on 2026-12-22 (records/haute_quad.toml, typical, seeds 12, 24 and 29) and from the model bench at typical on the same day.
