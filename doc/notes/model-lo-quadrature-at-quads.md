# Model LO quadrature at the quads

With the two-stage limiter the model_agreement row failed at fast: the transistor chain gave 69.78 dBc of sideband suppression at 2.4 GHz and the model 96.54 dBc, 26.76 dB apart against the row's 3 dB (clean-clone CI of commit fa207af, and `signoff sim signoff/haute_quad.toml model_agree --corner fast` on the same tree, 2026-12-23). Typical and slow agreed within 1.46 and 1.15 dB.

Cause. The model took its quadrature error from the fundamentals of the limiter output voltages, which at fast were 0.0010 degree from quadrature and 0.047 dB apart; it dropped the amplitude because the quads switch hard (design note "Model quadrature and the limiter amplitude"). With two stages the I and Q outputs at fast are no longer the same shape: their peaks differ by 0.03 %, but the zero crossings of the differential outputs are 0.137 degree from quadrature while the fundamentals are 0.001 degree from it (read from the chain run's raw file with the four limiter outputs saved). A quad converts with its switching function, the share of its tail current steered to one output, whose fundamental lies between those two. The 2.4 GHz chain run was repeated with the sixteen quad collector currents saved: the switching functions' fundamentals were 0.0202 degree from quadrature and 0.0033 dB apart, which alone give 71.7 dBc.

Fix. The model bench and model_agree now save the quad collector currents in every band-point run and take the LO phase and the Q over I amplitude from the fundamentals of the two cells' switching functions in window 0 (each side's current to out_p less that to out_n over their sum, the two sides' functions subtracted). The Verilog-A model gains lo_amp_* beside lo_phase_* and scales its Q copy by it. model_agree then gave 0.167, 0.615 and 1.955 dB at typical, slow and fast (chain 59.215, 55.385 and 69.779 dBc; model 59.382, 56.000 and 71.734 dBc), and the model bench at fast gave flatness 0.137 and 1.520 dB (runs of 2026-12-23 on the draft of the commit that carries this note). The trim record's chain point (records/trim.py) takes its quadrature the same way; that record was not run again.
