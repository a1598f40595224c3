=====================================
haute-quad testbenches
=====================================

1. Common conditions
====================

Every bench is a plain ngspice deck in bench/ that instantiates the top level
(``xdut``) or, for the stability bench, the blocks wired as in the top level.
The lo_core bench instantiates lo_core alone, between the real LO buffer and
the real mixer.
The supply comes from ``{vdd}``, and signoff supplies the corner's models,
temperature and parameters. Each run uses one thread and Gear integration with
reltol of 1e-4 in the transient benches.

The stimuli are the same in every bench unless its section says otherwise.

- LO from a 100 ohm differential source (two 50 ohm halves) through external
  1 nF coupling capacitors, the largest the macro supports. The power ``plo`` is
  the available power, so -6 dBm is 0.224 V peak differential into a matched
  load.
- Baseband from 100 ohm per pair at a 1.5 V common mode, DC-coupled, with
  I = cos and Q = sin so that Q lags I by 90 degrees.
- 100 uA into the iref pin from a current source.
- The band pin at ``band * vdd`` through 1 kohm.
- rfout into 50 ohm through an external 100 pF capacitor.

2. Benches
==========

Table 1 lists the benches, their figures and their CPU time. The CPU time is
the user time of one ngspice run on this machine (2026-12-21), rerun alone from
the run folder that ``signoff sim`` left, against the allowance of the
architecture's simulation budget. The post scripts add well under a second.

.. list-table:: Table 1. Benches
   :header-rows: 1
   :widths: 10 26 34 12 10

   * - Bench
     - Figures
     - Stimulus and measurement
     - CPU per run
     - Allowance
   * - chain
     - wanted_dbm, ssb_dbc, lo_ft_dbc, icc_ma
     - 2.4 GHz LO at -6 dBm, 60 MHz baseband at 400 mV peak differential,
       coherent. 10 ns to settle, then two baseband periods (33.3 ns) with a
       2 ps largest step. Supply current averaged over the same window.
     - 52 s (typical)
     - 3 min
   * - lo
     - phase_err_deg, amp_imb_db, lim_in_dc_min_v, lo_swing_v
     - Baseband at its common mode, LO at ``flo``, ``plo`` and ``band``.
       Three LO periods (at least 3 ns) to settle, then four whole periods at
       100 points a period.
     - 4.5 s (0.3 GHz), 6.5 s (5 GHz), fast corner
     - 0.5 min
   * - lo_core
     - phase_err_deg, amp_imb_db
     - The extracted lo_core of signoff/lo_core.toml, fed by the LO buffer
       from the usual LO source and loaded by both Gilbert cells of the mixer
       with the baseband at its common mode. VR at 2.75 V, 200 uA into ib_i,
       ib_q and the buffer's bias input. 2.4 GHz LO at -6 dBm in the high band,
       5 ns to settle, then four whole periods at 100 points a period.
     - 132 s (typical, extracted, 2026-12-22)
     - part of the 50 min for faults and extraction
   * - p1db
     - op1db_dbm, vce_max_v
     - 2.4 GHz LO at -6 dBm, baseband stepped through 0.1, 0.2, 0.4, 0.6, 0.8
       and 1.0 V peak differential in one run, each step 5 ns of settling and
       two baseband periods, 5 ps largest step.
     - 110 s (typical)
     - 9 min
   * - ramp
     - vce_max_v (three values), ptat_ratio (two values)
     - VCC from 0 to ``vdd`` in ``tramp`` after 100 ns, LO and baseband
       sources present. Signals start at 35 us: LO at 2.4 GHz and 0 dBm,
       baseband held at its peak, for 8 ns.
     - 60 s (typical, 10 us ramp)
     - 1 min
   * - stability
     - pm_deg, gm_db
     - Rail loop opened between the divider tap and the amplifier input,
       series voltage and shunt current injection (Tian's method), AC from
       10 Hz to 10 GHz. The rail is loaded by the real blocks.
     - 3.8 s (typical)
     - 0.3 min
   * - noise
     - floor_dbm_hz
     - .noise with both quads held, an estimate as described in section 3.6.
     - 6.0 s (fast)
     - 0.3 min

In CI the configuration runs each bench at the three corners, the chain and
lo benches also with five mismatch samples at each corner, and the ramp and
p1db benches once more at -40 C and 3.6 V on the slow process. In the
sign-off run of 2026-12-21 named in the README, the spec check took 397 s of
wall time on 8 cores.

signoff/lo_core.toml runs the lo_core bench once at each corner on the
extracted core. Most of its CPU time goes to the 2,693 wiring capacitors of the
extraction, since the same typical run without them took 16 s. Tripling the
settling time to 15 ns moved its phase error by at most 0.002 degree on the
schematic at the typical and fast corners (2026-12-22).

3. Measurement
==============

3.1 Sidebands
-------------

chain_post.py reads the output voltage across the 50 ohm load and evaluates
the Fourier integral of the piecewise-linear waveform exactly at f_LO + f_BB,
f_LO - f_BB and f_LO over the two baseband periods, so no harmonic folds onto
the tones. The levels are peak power into 50 ohm. ssb_dbc is wanted over
image and lo_ft_dbc is carrier over wanted.

3.2 Quadrature
--------------

lo_post.py takes the differential limiter outputs over the last four whole LO
periods and reports the magnitude of the phase error (phase by which Q leads I,
less 90 degrees) and of the amplitude imbalance of the fundamentals. It also
prints the lowest DC level of the filter outputs and limiter bases, the
operating-point check of the filter's Q half, and the smaller limiter output
swing per side (a quarter of the differential peak-to-peak).

lo_core_post.py measures the outputs of lo_core in the same way and prints the
same two figures, with the DC level of the buffer outputs in its log.

3.3 Compression
---------------

p1db_post.py measures the wanted sideband of each amplitude step. The output
1 dB compression point is interpolated between the two steps where the gain
first falls 1 dB below that of the smallest step. If no step compresses by
1 dB, the last step's output is printed and the log says that it is a lower
bound. vce_max_v is the largest Vce of any npn13G2 from the start of the run to
the end of the first compressed step.

3.4 Supply ramp
---------------

The ramp bench writes the expanded netlist with ``listing e`` and has
measure/vce.py write a script that saves the collector and emitter net of every
npn13G2 found there, so that no device can be left out. Three analyses follow,
changed only by ``alter`` on the iref source:

1. the DC operating point with VCC up and iref missing,
2. the ramp with iref switched on 1 us after VCC has settled,
3. the ramp with iref flowing from 1 ns, before VCC starts to rise.

Each analysis prints the largest Vce of any npn13G2 over its whole record. Each
ramp also prints ptat_ratio, the PTAT core's delta-Vbe just before the signals
start, over (k T / q) ln 8.

3.5 Stability
-------------

The loop gain comes from the two injections by Tian's formula. The phase
margin is read where the gain first falls through 0 dB, and the gain margin
where the phase first falls through -180 degrees above that frequency, or at
10 GHz if it never does.

3.6 Noise
---------

ngspice has no periodic noise analysis, so floor_dbm_hz is an estimate from
.noise with both quads held in one state. The LO port cannot hold the quads,
because the limiter inputs are AC-coupled, so the bench forces each limiter's
output pair apart by 0.3 V through a 0.75 V floating source in series with
300 ohm. This is a test condition of the estimate and not part of the macro.
The baseband-side density at 20 MHz is taken at the mixer output and carried
to rfout with the balun gain at 2.42 GHz, since the switching quads would move
it next to the carrier. The larger of that and the rfout density at 2.42 GHz
is printed, in dBm/Hz into 50 ohm.
