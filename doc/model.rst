=====================================
haute-quad Verilog-A model
=====================================

1. Equations
============

model/haute_quad.va (module ``haute_quad_model``) is continuous-time
Verilog-A, compiled by OpenVAF into build/model/haute_quad.osdi by ``make
model``. It has the pins lop, lon, bbip, bbin, bbqp, bbqn, rfout and gnd, and
is driven by an LO tone at the frequency ``flo`` that it is given. Every
frequency-dependent parameter is interpolated in straight lines between the
band points of the band ``band`` and held flat outside them.

The LO copy that lags by 90 degrees is the derivative of the differential LO
over omega, and the limiters divide both by the LO amplitude:

.. code-block:: text

   s      = -d v_lo/dt / omega
   lo_i   = v_lo / sqrt(v_lo^2 + s^2)
   lo_q   = -g (s cos(lo_phase) + v_lo sin(lo_phase)) / sqrt(v_lo^2 + s^2)
   g      = 10^(lo_amp / 20)

so that lo_q leads lo_i by 90 degrees plus ``lo_phase`` and is ``lo_amp`` dB
larger. Both are taken from the quads' switching functions, not from the
limiter output voltages: with the two-stage limiter the I and Q outputs differ
in shape at fast, so that their zero crossings and their fundamentals give
different phases, and the conversion follows the share of current that each
quad steers (design note "Model LO quadrature at the quads"). Each Gm stage gives
the difference of its two collector currents, with the trim DAC sinks added
on the collector nodes:

.. code-block:: text

   i_i    = i_lim tanh(gm_i v(bbip, bbin) / i_lim) + i_off_i + trim_ip - trim_in
   i_q    = i_lim tanh(gm_q v(bbqp, bbqn) / i_lim) + i_off_q + trim_qp - trim_qn

The quads commutate both currents onto the summing load, and the balun drives
rfout through r_out from an open-circuit voltage that saturates softly:

.. code-block:: text

   v_open = 10^(zt/20) (lo_i i_i + lo_q i_q)
   i(rfout) = (v(rfout) - v_sat tanh(v_open / v_sat)) / r_out

The LO pins are terminated by r_lo differentially, and each baseband pin sees
r_in to v_cm. The model draws no supply current.

2. Parameters
=============

Table 1 lists the parameters. The band points are 0.3, 0.9 and 1.5 GHz in the
low band (suffixes l1 to l3) and 1.5, 2.4, 3.0 and 5.0 GHz in the high band
(h1 to h4).

.. list-table:: Table 1. Model parameters
   :header-rows: 1
   :widths: 22 10 34 34

   * - Parameter
     - Unit
     - Meaning
     - Source
   * - flo, band
     - Hz, -
     - LO frequency and band of the run
     - the testbench
   * - lo_phase_*
     - degree
     - phase by which Q leads I less 90 degrees
     - the quads' switching functions, window 0 of each band-point run
   * - lo_amp_*
     - dB
     - Q over I amplitude of the switching functions
     - the same fundamentals
   * - zt_*
     - dB ohm
     - conversion from commutated current to the open-circuit output
     - carrier of window 1 less window 0, over the I cell's current step
   * - gm_i, gm_q
     - S
     - small-signal transconductance of each Gm stage
     - Gm collector currents in windows 1 and 3 (I) and 2 (Q)
   * - i_lim
     - A
     - current at which tanh limits the Gm stage
     - the same two I-cell points, fitted
   * - i_off_i, i_off_q
     - A
     - collector current offsets behind the carrier feedthrough
     - carrier of window 0, resolved onto the two path conversions
   * - trim_ip, trim_in, trim_qp, trim_qn
     - A
     - trim DAC sinks on the Gm collector nodes, 0 by default
     - the trim search
   * - v_sat
     - V
     - output saturation
     - carrier of window 3 against the fitted Gm current
   * - r_lo, r_in, v_cm, r_out
     - ohm, ohm, V, ohm
     - pin terminations, 100, 5000, 1.5 and 50
     - the pin table of the README

3. Measurement
==============

The model bench measures every parameter at the corner that it runs at, on
the transistor netlist of that corner (section 10 of the benches document).
Each band-point run holds the baseband at its common mode in window 0, steps
the I pair by 0.2 V in window 1 and the Q pair by 0.2 V in window 2, and at
2.4 GHz steps the I pair to 0.8 V in window 3. Each window is whole LO
periods. Every point settles three periods and at least 3 ns, enough for the
conversion but not for the last hundredth of a degree of the quadrature.

The model_agree bench holds the model against the transistor chain at 2.4 GHz.
Its 2.4 GHz point runs on inside the transistor chain run after the chain's
own window and gives every parameter of the model there. That run settles
30 ns rather than the chain bench's 70 ns, which only its mismatch samples
need. At the three nominal corners 30 ns moved the chain's suppression by
0.02 dB at typical and slow and by 0.5 dB at fast, near 78 dBc, against the
90 ns that the chain bench settled when this was measured.

The quadrature of the model is the phase and amplitude of the quads'
switching functions: each side's collector current to out_p less that to
out_n over their sum, the two sides subtracted, its fundamental in window 0.
Until the two-stage limiter it was the phase of the limiter outputs, which at
fast put the model 26.8 dB above the chain (design note "Model LO quadrature
at the quads"). The Q path's
conversion against the I path's under a DC step was tried as the quadrature
error and overstated the image by 7 dB (design note "Model quadrature from
DC-stepped paths"), so it is printed in the bench's log only.
