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
reltol of 1e-4 in the transient benches. Every deck ends by printing the CPU
time of its ngspice process (``ngspice cpu time N s``, through
tools/run_cpu.py), and ``make check`` closes with a table of these times.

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
- vddl at ``{vdd_logic}``, and the trim register in its reset code, so that
  each of its twenty enables is held at ground through 2.2 kohm. That is the
  slope of the Q fall delay of sg13g2_dfrbp_1 between 108 and 180 fF in the
  kit's typical Liberty (1.20 V, 25 C). The chain bench takes signed codes
  ``trim_i`` and ``trim_q`` (0 by default), which drive the set enables to
  vdd_logic through the same resistance (bench/trim_register.sp).

2. Benches
==========

Table 1 lists the benches, their figures and their CPU time. The settles and
largest time steps come from the runs of sections 4 and 5. The CPU time is
that of one run in the check of section 8, against the allowance of the
architecture's simulation budget.

.. list-table:: Table 1. Benches
   :header-rows: 1
   :widths: 10 24 36 12 10

   * - Bench
     - Figures
     - Stimulus and measurement
     - CPU per run
     - Allowance
   * - chain
     - wanted_dbm, ssb_dbc, lo_ft_dbc, icc_ma
     - 2.4 GHz LO at -6 dBm, 60 MHz baseband at 400 mV peak differential,
       coherent. 90 ns to settle, then two baseband periods (33.3 ns) with a
       4 ps largest step. Supply current averaged over the same window.
     - 142 s (typical)
     - 3 min
   * - lo
     - phase_err_deg, amp_imb_db, lim_in_dc_min_v, lo_swing_v
     - Baseband at its common mode, LO at ``flo``, ``plo`` and ``band``.
       24 LO periods to settle in the low band, three in the high band (at
       least 9 ns in both), then four whole periods at 100 points a period.
     - 5 s (1.5 GHz, high band) to 18 s (1.5 GHz, low band), typical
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
     - 2.4 GHz LO at -6 dBm, baseband stepped through 0.1, 0.4, 0.6, 0.8 and
       1.0 V peak differential in one run, each step 25 ns of settling and
       one baseband period, the first 5 ns more. 8 ps largest step.
     - 191 s (typical)
     - 9 min
   * - ramp
     - vce_max_v (four values), ptat_ratio (two values)
     - VCC from 0 to ``vdd`` in ``tramp`` after 100 ns, to 35 us, 2 ns
       largest step. Then, from the operating point, LO at 2.4 GHz and
       0 dBm and baseband held at its peak, for 8 ns at a 4 ps step.
     - 137 s (fast, 100 ns ramp)
     - 1 min
   * - stability
     - pm_deg, gm_db
     - Four loops opened by Tian's method, AC from 10 Hz to 10 GHz: the rail
       loaded by the real blocks and with no load, the vcm regulator and the
       PTAT core. The least margins of all are printed.
     - 19 s (typical)
     - 0.3 min
   * - noise
     - floor_dbm_hz
     - .noise with both quads held, an estimate as described in section 3.6.
     - 3 s (typical)
     - 0.3 min
   * - drive
     - vce_max_v
     - Run outside CI. 2.4 GHz LO at -6 dBm, the I pair held at the crest of
       ``bbpeak`` around ``bbcm`` and the Q pair at ``bbcm``, 3 ns to settle
       and four LO periods.
     - 10 s
     -
   * - trim_dac
     - range_ua, step_min_ua, step_max_ua
     - The bias block and the four trim arrays, each output held at 1.63 V
       (the Gm collectors sit at 1.60 to 1.66 V over the corners). One DC
       operating point for each of the 32 codes, all four arrays at once.
     - 9 to 13 s
     -
   * - trim_por
     - por_width_ns, and each case
     - Three copies of trim_por from an unpowered start: vddl ramped to
       ``vdd_logic`` in 1 us and in 1 ms, and ramped in 1 us, then dipped to
       0.5 V in 1 us at 50 us, held 10 us and raised in 1 us. 1.1 ms with a
       50 ns largest step.
     - 7 to 9 s
     -

In CI the configuration runs each bench but drive at the three corners, the
chain and lo benches also with five mismatch samples at each corner, and the
ramp and p1db benches once more at -40 C and 3.6 V on the slow process. The
drive bench and the crossing corners of section 6 are in
crossings/haute_quad.toml, which CI does not run.

signoff/lo_core.toml runs the lo_core bench once at each corner on the
extracted core. Its settle is checked in section 4.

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

p1db_post.py measures the wanted sideband of each amplitude step over its one
baseband period. The output 1 dB compression point is interpolated between the
two steps where the gain first falls 1 dB below that of the smallest step. If
no step compresses by 1 dB, the last step's output is printed and the log says
that it is a lower bound. vce_max_v is the largest Vce of any npn13G2 from the
start of the run to the end of the first compressed step.

3.4 Supply ramp
---------------

The ramp bench writes the expanded netlist with ``listing e`` and has
measure/vce.py write a script that saves the collector and emitter net of every
npn13G2 found there, so that no device can be left out. Four analyses follow,
changed only by ``alter`` on the sources:

1. the DC operating point with VCC up and iref missing,
2. the ramp with iref switched on 1 us after VCC has settled, to 35 us,
3. the ramp with iref flowing from 1 ns, before VCC starts to rise, to 35 us,
4. the full signals from the DC operating point of the powered circuit: the
   LO rising with a 0.5 ns time constant from 1 ns and the baseband stepped
   to its peak from 1 to 2 ns, over an 8 ns window at a 4 ps step.

Both ramps start unpowered, with every node at 0 V (``uic``), since the
operating point of a transient takes each source's dc value rather than its
value at t = 0. The signals run from the operating point rather than at the
end of a ramp, where the LO start stopped every fast-corner run (design note
"Ramp bench started from a powered circuit").

Each analysis prints the largest Vce of any npn13G2 over its whole record. Each
ramp also prints ptat_ratio, the PTAT core's delta-Vbe at its end, 35 us, over
(k T / q) ln 8.

3.5 Stability
-------------

The stability bench opens four loops in one netlist, each with its own series
voltage probe and shunt current probe (Tian's method). Only one probe is
excited at a time and every probe is zero at DC, so the other loops stay
closed and the operating point is that of the closed circuit. The loops are
opened at these points:

- the rail at full load, between the divider tap and the error amplifier
  input (fb_out and fb_in of rail_loop), with the real blocks on VR,
- the rail at no load, a second bias and rail with nothing on VR but the
  rail's own divider,
- the vcm shunt regulator, between its divider tap and the base of its
  transistor (vcm_tap and vcm_base of bias_loop),
- the PTAT core, between the drains of the mirror's diode branch and the
  mirror's gate line (pgate_drive and pgate of bias_loop).

Every loop of the PTAT core passes through the mirror's gate line, the
cascode-bias branches and the start-up included. A break at the base of the
diode-connected HBT would take in only the positive-feedback path through the
eight-emitter device, whose gain stays below unity at a stable operating
point, so that loop would have no crossing to read.

stability_post.py forms each loop gain with Tian's formula (measure/loop.py)
and prints the margins of every loop on a line of its own, then the least of
all as pm_deg and gm_db. The phase margin is the least of 180 degrees plus the
phase at every 0 dB crossing. The gain margin is the least attenuation where
the phase crosses -180 degrees modulo 360, or the attenuation at 10 GHz, a
lower bound, if the phase never gets there. A loop that never crosses 0 dB, or
is still above 0 dB at 10 GHz, fails the post script, so its run gives no
figure and the rows fail.

Table 2 gives the margins of each loop from ``signoff sim
signoff/haute_quad.toml stability --corner typical,slow,fast`` on 2026-12-22,
commit aea689c.

.. list-table:: Table 2. Loop margins, phase margin at the unity-gain frequency and gain margin
   :header-rows: 1
   :widths: 22 26 26 26

   * - Loop
     - typical
     - slow
     - fast
   * - rail, full load
     - 88.8 degree at 286 kHz, 46.0 dB
     - 89.9 degree at 131 kHz, 52.5 dB
     - 88.4 degree at 311 kHz, 47.5 dB
   * - rail, no load
     - 77.9 degree at 336 kHz, 32.8 dB
     - 79.0 degree at 329 kHz, 35.3 dB
     - 78.5 degree at 312 kHz, 31.7 dB
   * - vcm regulator
     - 128.3 degree at 44.9 MHz, 27.9 dB
     - 148.2 degree at 21.1 MHz, 29.1 dB
     - 116.6 degree at 71.0 MHz, 26.3 dB
   * - PTAT core
     - 76.2 degree at 2.89 MHz, 36.9 dB
     - 76.5 degree at 2.61 MHz, 37.2 dB
     - 75.9 degree at 3.15 MHz, 36.5 dB

The least phase margin is the PTAT core's and the least gain margin the vcm
regulator's at every corner. The vcm regulator has only 2.5 dB of loop gain at
typical, because the four 5 kohm bias resistors of the baseband inputs load its
output toward the 1.5 V sources.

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

3.7 Baseband drive
------------------

The drive bench holds the baseband where a tone pair of peak ``bbpeak`` stands
when I has its crest, so the I pair is at ``bbcm`` plus and minus half the peak
and the Q pair at ``bbcm``. The drive is slow beside every pole of the chain,
so the held state stands for the tone's crest. drive_post.py scans every
npn13G2 of the expanded netlist with measure/vce.py over the whole run, the LO
start included. A tone passes through every level below its crest, and the
largest Vce is not monotonic in the peak, so a range is checked at every peak
up to its largest.

3.8 Trim DAC
------------

Each output of trim_dac is held by a voltage source, whose current is the
array's sink current. The bench writes the four currents of every code to a
table, and trim_dac_post.py (measure/trim.py) prints the least span of the
four arrays from code 0 to 31 as range_ua, and the smallest and largest change
between adjacent codes over all four as step_min_ua and step_max_ua. The log
also holds each array's current at code 0, which is switch leakage.

Table 2a gives the figures of ``signoff sim signoff/haute_quad.toml trim_dac
--corner typical,slow,fast`` on 2026-12-22. The unit follows the PTAT core
current, so it moves with temperature and rppd sheet resistance as the Gm
offset does (design note "Trim DAC unit against the step and range rows").

.. list-table:: Table 2a. Trim DAC figures
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typical
     - slow
     - fast
   * - range_ua (at least 40)
     - 46.878
     - 33.213, missed
     - 64.755
   * - step_min_ua (at least 1.05)
     - 1.5054
     - 1.0671
     - 2.0767
   * - step_max_ua (at most 1.95)
     - 1.5228
     - 1.0782
     - 2.1058, missed
   * - current at code 0
     - 7 nA
     - 4 nA
     - 306 nA

3.9 Power-on reset
------------------

The register's flip-flops are taken to hold a state from 0.7 V of vddl up,
the level below which the power-on reset must act again. The width of a reset
pulse is the time from the last rise of vddl through 0.7 V to the rise of
por_n through half of vddl. trim_por_post.py prints it for each case
(por_width_1us_ns, por_width_1ms_ns, por_width_dip_ns) and the least of the
three as por_width_ns. It also prints vddl where por_n rises on the 1 ms ramp
(por_release_v) and where it falls in the dip (por_assert_v). Each output is
loaded by the two gates of input A of sg13g2_and2_1, the gate that combines
por_n with trim_rstn, which is high throughout.

Table 2b gives the figures of ``signoff sim signoff/haute_quad.toml trim_por
--corner typical,slow,fast`` on 2026-12-22.

.. list-table:: Table 2b. Power-on reset figures
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typical
     - slow
     - fast
   * - por_width_1us_ns
     - 1665.4
     - 1910.0
     - 1663.9
   * - por_width_1ms_ns
     - 175058
     - 247942
     - 99851
   * - por_width_dip_ns
     - 1829.4
     - 2137.7
     - 1791.6
   * - por_release_v
     - 0.910
     - 0.968
     - 0.832
   * - por_assert_v
     - 0.654
     - 0.748
     - 0.531

4. Settling
===========

Each transient bench settles for the shortest time after which a run with three
times that settle moves no figure by more than 0.02 degree or 0.01 dB, checked
at the typical corner with the five mismatch samples where the rows have them.
The runs of this section were made on 2026-12-22 on the tree of commit 3aa6b69,
which has the limiter and mixer of the main branch at that date and simulates
lo_core from its schematic. The runs of sections 5 to 8 simulate the
schematic too. The merge of commit fbf3901 brought the drawn and extracted
lo_core into every bench, and none of these records has been repeated on it.

Table 3 lists the settles and the largest move of each figure.

.. list-table:: Table 3. Settling runs at the typical corner
   :header-rows: 1
   :widths: 10 22 22 46

   * - Bench
     - Settle
     - Tripled
     - Largest move of a figure
   * - lo
     - 24 periods (low band), 3 ns (high band), now at least 9 ns
     - ``--at cycles=72`` (low band), ``--at settle=9e-9`` (high band)
     - phase_err_deg 0.0096 degree and amp_imb_db 0.0081 dB (2.4 GHz,
       sample 5), lim_in_dc_min_v 0.5 mV, lo_swing_v 0.1 mV
   * - chain
     - 90 ns
     - ``--at settle=2.7e-7``
     - wanted_dbm below 0.001 dB, icc_ma 0.001 mA, lo_ft_dbc 0.006 dB and
       ssb_dbc 0.012 dB (sample 2), over the rule
   * - p1db
     - 5 ns lead and 25 ns a step
     - ``--at settle=7.5e-8 --at lead=1.5e-8``
     - op1db_dbm 0.002 dB, wanted sideband of a step 0.001 dB, vce_max_v
       0.1 mV

The lo runs were ``signoff sim signoff/haute_quad.toml lo --corner typical
--samples 5`` against the same with ``--at band=0 --at flo=3e8,9e8,1.5e9
--at plo=-6,0 --at cycles=72 --samples 0``, ``--at band=0 --at flo=9e8
--at plo=-6 --at cycles=72``, ``--at band=1 --at flo=1.5e9,3e9,5e9 --at
plo=-6,0 --at settle=9e-9 --samples 0`` and ``--at band=1 --at flo=2.4e9
--at plo=-6 --at settle=9e-9``. The chain runs were ``signoff sim
signoff/haute_quad.toml chain --corner typical --samples 5`` with and without
``--at settle=2.7e-7``, and the p1db runs ``signoff sim
signoff/haute_quad.toml p1db --corner typical --at vdd=3.3 --at temp=27`` with
and without the tripled settle. The figures against settle that chose these
values are in the design notes "LO bench settling in the low band", "Chain
bench settling under mismatch" and "Compression steps drift after each edge".

The three-stage limiter and the extracted core came after these runs. Its
stage 2 is AC-coupled through 1 pF into 20 kohm, and the lo bench's high-band
settle was checked again at the slow corner, 5 GHz and 0 dBm, on the extracted
core with the filter of commit d0e503a: ``signoff sim signoff/haute_quad.toml
lo --corner slow --samples 0 --at band=1 --at flo=5e9 --at plo=0 --at
settle=3e-9,9e-9,2.7e-8`` gave 0.930, 0.885 and 0.895 degree and 0.029, 0.024
and 0.020 dB. The 3 ns settle broke the rule by 0.045 degree, so the lo bench
now settles at least 9 ns in either band, which tripling moves by 0.010 degree
and 0.004 dB. In the low band at 1.5 GHz and 0 dBm on the same corner and tree,
``--at band=0 --at flo=1.5e9 --at plo=0 --at cycles=24,72`` gave 0.768 and
0.756 degree and 0.003 and 0.002 dB, within the rule. The lo_core bench of
signoff/lo_core.toml, with its 5 ns settle, moved by at most 0.016 degree and
0.005 dB with 15 ns at the three corners (``signoff sim signoff/lo_core.toml
lo_core --corner slow,typical,fast --at settle=5e-9,1.5e-8``, same tree and
date).

The suppression of chain sample 2 breaks the rule by 0.002 dB. Its record
with the tripled settle shows it at 47.980 dBc from 90 to 100 ns and rising by
about 0.006 dB every 100 ns up to 47.992 dBc at 270 ns, a drift that a settle of
practical length does not remove. The suppression and feedthrough of the
typical run without mismatch are left out of the table. Near 75 dBc and below
-110 dBc they are the numerical floor of tones 79 dB and more below the wanted
sideband, and the feedthrough moved from -113.8 to -126.2 dBc.

5. Time steps
=============

The largest time step of each transient bench is one for which a run with half
that step moves no figure by more than 0.1 dB or 0.05 degree, at the typical
corner. Figures in volts are given as they moved. The runs were made on the
same tree and date as those of section 4, the ramp runs at commit aea689c,
which probes the PTAT core inside bias_loop.

Table 4 lists the steps and the largest move of each figure.

.. list-table:: Table 4. Time-step runs at the typical corner
   :header-rows: 1
   :widths: 10 20 20 50

   * - Bench
     - Largest step
     - Halved
     - Largest move of a figure
   * - chain
     - 4 ps
     - ``--at maxstep=2e-12``
     - wanted_dbm 0.003 dB, icc_ma 0.001 mA, ssb_dbc 0.061 dB (sample 5),
       lo_ft_dbc 0.274 dB (sample 4, -49.8 dBc), over the rule
   * - lo
     - a hundredth of a period
     - ``--at points=200``
     - phase_err_deg 0.036 degree (0.3 GHz, 0 dBm), amp_imb_db 0.0005 dB,
       lo_swing_v 0.3 mV
   * - p1db
     - 8 ps
     - ``--at maxstep=4e-12``
     - op1db_dbm 0.011 dB, wanted sideband of a step 0.015 dB, vce_max_v
       0.5 mV
   * - ramp
     - 2 ns
     - ``--at maxstep=1e-9``
     - vce_max_v 0.1 mV (1.3291 to 1.3292 V), ptat_ratio below 0.0001
   * - drive
     - a hundredth of a period
     - ``--at points=200``
     - vce_max_v below 0.1 mV at 0.8 and 1.0 V peak, fast corner

The chain and lo runs are those of section 4 with the halved step. The p1db,
ramp and drive runs were ``signoff sim signoff/haute_quad.toml p1db --corner
typical --at vdd=3.3 --at temp=27``, ``signoff sim signoff/haute_quad.toml
ramp --corner typical --at vdd=3.3 --at temp=27 --at tramp=1e-7,1e-5`` and
``signoff sim crossings/haute_quad.toml drive --corner fast --at bbcm=1.5
--at bbpeak=0.8,1.0``, each with and without the halved step.

The chain's 4 ps step fails the rule by its feedthrough under mismatch,
which moved by 0.274 dB in sample 4, 0.113 dB in sample 5 and 0.102 dB in
sample 2, all near -50 dBc against the -30 dBc limit. The typical run without
mismatch moved its suppression by 0.222 dB near 75 dBc. Halving the step
doubles the chain's CPU time (126 to 138 s a run at 4 ps, 261 to 291 s at
2 ps, three runs at once), and the 2 ps step of the first cut has no halved
run either. With the earlier mixer of eight instances a Gm device, the same
comparison with a 10 ns settle moved the feedthrough and suppression of two
samples by at most 0.061 dB.

The chain was halved once more on the extracted core of commit d0e503a:
``signoff sim signoff/haute_quad.toml chain --corner typical --samples 5 --at
maxstep=2e-12`` against samples 1 to 5 of the mismatch record of section 9,
which run at 4 ps with the same seeds (2026-12-22). The wanted sideband moved
by 0.001 dB and the supply current by less than 0.001 mA. The feedthrough
moved by 0.139 dB in sample 2 (-56.4 dBc) and 0.117 dB in sample 5
(-56.6 dBc), and by at most 0.060 dB in the three samples between -44.9 and
-47.9 dBc. The suppression moved by 0.178 dB in sample 3 (54.1 dBc) and
1.081 dB in sample 2 (82.4 dBc, the numerical floor), and by at most
0.034 dB in the two samples near 43 and 45 dBc; the nominal run moved by
0.048 dB at 57.2 dBc. The 4 ps step thus still breaks the rule, by figures
10 dB and more inside their limits, and stays because 2 ps doubles the
chain's CPU time, the largest part of make check. signoff/pending lists it
as chain_time_step.

6. Crossing corners
===================

The locked corners pair slow process with cold and low supply and fast process
with hot and high supply. crossings/haute_quad.toml adds the other pairings
that the specification's ranges allow, listed in Table 5, with the same cells
and benches and the rows of the locked limits. Every MOS device, HBT and passive
takes the model set named in the table.

.. list-table:: Table 5. Crossing corners
   :header-rows: 1
   :widths: 24 22 18 18 18

   * - Corner
     - MOS and HBT
     - R and C
     - Supply
     - Temperature
   * - slow_cold_high
     - ss, wcs
     - wcs
     - 3.6 V
     - -40 C
   * - fast_hot_low
     - ff, bcs
     - bcs
     - 3.0 V
     - 105 C
   * - slow_fast_passives
     - ss, wcs
     - bcs
     - 3.0 V
     - -40 C
   * - fast_slow_passives
     - ff, bcs
     - wcs
     - 3.6 V
     - 105 C

``make crossings`` runs crossings/run, which runs the shortest bench of each
block at each of these corners, without mismatch: stability and ramp (both
ramp times) for bias and rail, lo at both edges of each band (0.3 and 1.5 GHz
in the low band, 1.5 and 5 GHz in the high band, -6 and 0 dBm) for lo_buffer,
filter and limiters, and chain for mixer and balun, followed by p1db where the
chain meets every row. The logs and run folders are in build/crossings.

Table 6 gives the results of ``make crossings`` on 2026-12-22 at commit
aea689c, the worst value of each row over the runs of that corner. Every row
was met except where the table says otherwise.

.. list-table:: Table 6. Results at the crossing corners
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Row (bench)
     - slow_cold_high
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - phase margin (stability)
     - 76.5 degree
     - 75.9 degree
     - 75.9 degree
     - 76.3 degree
   * - gain margin (stability)
     - 29.1 dB
     - 26.3 dB
     - 27.6 dB
     - 28.0 dB
   * - vce_limit (ramp)
     - 1.319 V
     - 1.323 V
     - 1.379 V
     - not measured, both ramps stopped at 35 us
   * - startup (ramp)
     - 1.023
     - 1.045
     - 1.025
     - not measured
   * - LO phase, low band (lo)
     - 0.880 degree (1.5 GHz, 0 dBm)
     - 0.370 degree (1.5 GHz, 0 dBm)
     - 0.517 degree (1.5 GHz, 0 dBm)
     - 0.796 degree (1.5 GHz, 0 dBm)
   * - LO amplitude, low band (lo)
     - 0.036 dB
     - 0.216 dB (0.3 GHz, -6 dBm)
     - 0.149 dB (0.3 GHz, -6 dBm)
     - 0.057 dB
   * - LO phase, high band (lo)
     - 0.646 degree (5 GHz, -6 dBm)
     - 0.473 degree (5 GHz, 0 dBm)
     - 0.826 degree (5 GHz, 0 dBm)
     - 0.634 degree (5 GHz, -6 dBm)
   * - LO amplitude, high band (lo)
     - 0.114 dB
     - 0.080 dB
     - 0.061 dB
     - 0.156 dB (5 GHz, -6 dBm)
   * - wanted sideband (chain)
     - -4.27 dBm
     - -4.02 dBm
     - -4.47 dBm
     - -4.05 dBm
   * - suppression, no mismatch (chain)
     - 59.8 dBc
     - 58.8 dBc
     - 58.1 dBc
     - 60.9 dBc
   * - supply current (chain)
     - 42.6 mA
     - 58.0 mA
     - 46.6 mA
     - 52.2 mA
   * - output_p1db (p1db)
     - -1.29 dBm
     - -0.81 dBm
     - -1.40 dBm
     - -0.79 dBm
   * - p1db_vce_limit (p1db)
     - 1.444 V
     - 1.393 V
     - 1.460 V
     - 1.375 V

One case fails. At fast_slow_passives both ramp runs stopped with "Timestep
too small" at 35 us, the instant the LO and the held baseband start, on the
PTAT core's HBTs (xq1, and xq8_1 in the 10 us ramp). Up to that instant the
records show the core started (ptat_ratio 1.044), VR at 2.720 V and no
npn13G2 above 1.102 V, but the rows take their figures from the whole run, so
neither is measured. The supply current at fast_hot_low, 58.0 mA, is 2 mA
under the 60 mA of the supply-current row, which the specification gives at
3.3 V and 27 C only. The largest Vce up to compression, 1.460 V at
slow_fast_passives on the Q cell's Gm device, is the closest to the limit.
The crossing CPU time was 3600 s over 52 runs.

The crossings were run again on the extracted core: ``make crossings`` on
2026-12-22 at commit a0eee3d, then the ramp bench alone at the four crossing
corners (``signoff sim crossings/haute_quad.toml ramp --corner
fast_slow_passives,fast_hot_low,slow_cold_high,slow_fast_passives``) and p1db
at fast_hot_low at commit f2c0177, after the ramp's signals moved to their own
run. Table 6b gives the worst value of each row per corner.

.. list-table:: Table 6b. Crossing corners, extracted lo_core
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Row (bench)
     - slow_cold_high
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - phase margin / gain margin (stability)
     - 76.7 degree / 29.2 dB
     - 76.0 degree / 26.3 dB
     - not measured: operating point failed
     - 76.5 degree / 28.0 dB
   * - vce_limit / startup (ramp)
     - 1.357 V / 1.024
     - 1.363 V / 1.045
     - 1.411 V / 1.026
     - 1.305 V / 1.044
   * - LO phase, low / high band (lo)
     - 0.729 / 0.891 degree
     - 0.462 / 0.322 degree
     - 0.611 / 0.386 degree
     - 0.732 / 0.772 degree
   * - LO amplitude, low / high band (lo)
     - 0.003 / 0.024 dB
     - 0.012 / 0.026 dB
     - 0.006 / 0.015 dB
     - 0.004 / 0.040 dB
   * - wanted sideband, suppression (chain)
     - -4.24 dBm, 52.0 dBc
     - -3.96 dBm, 76.7 dBc
     - -4.41 dBm, 89.3 dBc
     - -4.00 dBm, 52.4 dBc
   * - supply current (chain)
     - 46.0 mA
     - 62.6 mA
     - 50.1 mA
     - 56.4 mA
   * - output_p1db / p1db_vce_limit (p1db)
     - -1.43 dBm / 1.377 V
     - -0.89 dBm / 1.400 V
     - -1.50 dBm / 1.470 V
     - -0.90 dBm / 1.382 V

At slow_fast_passives the stability bench's operating point failed: the kit's
HBT gave NaN in the PTAT core at the first Newton step and gmin and source
stepping did not recover, the failure that the ramp bench met at the slow
corner (design note "Ramp bench started from a powered circuit"). It is listed
in signoff/pending. The supply current at fast_hot_low, 62.6 mA, is above the
60 mA of the supply-current row, which the specification gives at 3.3 V and
27 C only; crossings/run therefore left p1db out there, and it was run
separately. In the make crossings run itself, the ramps at fast_hot_low and
fast_slow_passives still stopped at the LO start, as at the locked fast
corner; the figures above come from the later runs.

7. Baseband drive range
=======================

The largest Vce of the baseband path falls on a Gm device whose base is at the
low side of its pair, and it rises as the common mode falls. Table 7 gives the
largest Vce of any npn13G2 from the drive bench over a grid of common modes and
peaks at the three corners where it is highest, from ``signoff sim
crossings/haute_quad.toml drive --corner fast,typical,slow_fast_passives --at
bbcm=1.4,1.45,1.5,1.6,1.7 --at bbpeak=0.2,0.4,0.6,0.8,0.9,1.0,1.2`` on
2026-12-22 at commit 6da0fed. The four other corners, run at common modes of
1.45, 1.5 and 1.7 V and peaks of 0.6 to 1.2 V, reach at most 1.487 V
(fast_hot_low, 1.45 V and 1.0 V peak), and at most 1.454 V at 1.5 V.

.. list-table:: Table 7. Largest Vce in volts against baseband common mode and peak differential
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner, common mode
     - 0.4 V
     - 0.6 V
     - 0.8 V
     - 0.9 V
     - 1.0 V
     - 1.2 V
     - Largest up to 1.0 V
   * - fast, 1.40 V
     - 1.283
     - 1.382
     - 1.472
     - 1.504
     - 1.514
     - 1.492
     - 1.514, over the limit
   * - fast, 1.45 V
     - 1.261
     - 1.332
     - 1.427
     - 1.466
     - 1.489
     - 1.477
     - 1.489
   * - fast, 1.50 V
     - 1.261
     - 1.282
     - 1.379
     - 1.423
     - 1.456
     - 1.461
     - 1.456
   * - fast, 1.70 V
     - 1.261
     - 1.261
     - 1.277
     - 1.336
     - 1.383
     - 1.431
     - 1.383
   * - typical, 1.40 V
     - 1.331
     - 1.429
     - 1.502
     - 1.503
     - 1.490
     - 1.461
     - 1.503, over the limit
   * - typical, 1.50 V
     - 1.273
     - 1.331
     - 1.423
     - 1.454
     - 1.458
     - 1.431
     - 1.458
   * - slow_fast_passives, 1.40 V
     - 1.383
     - 1.479
     - 1.506
     - 1.492
     - 1.477
     - 1.447
     - 1.506, over the limit
   * - slow_fast_passives, 1.50 V
     - 1.329
     - 1.383
     - 1.461
     - 1.461
     - 1.447
     - 1.417
     - 1.461

The README states the range as common modes of 1.5 to 1.7 V with peaks up to
1.0 V differential per pair, which keeps 39 mV below the limit at every corner.
At 1.45 V the limit still holds up to 1.2 V peak, by 11 mV, and at 1.40 V it
fails from 0.8 V peak. ``make drive-edge`` runs the low edge of the stated
range, 1.5 V at every peak up to 1.0 V, at all seven corners. Its run on
2026-12-22 at commit 6da0fed met the project's row drive_vce_limit in all 42
runs, the largest being 1.4612 V on the I cell's Gm device at
slow_fast_passives and 0.8 V peak.

8. CPU time
===========

``make check`` ends with tools/cpu_table.py, which reads the CPU time from the
run log of every ngspice run under build/signoff/ and fails when one is missing
or cannot be read, and .ci/run prints the wall and CPU time of the whole check.
The table tells a deck's log from the log of a nested sign-off (each planted
fault's run, and the clean run it is compared with) by the command that signoff
keeps beside it (run.log.cmd); the decks of a nested run are counted from their
own logs under its folder, and a log whose command runs neither ngspice nor
signoff fails the table. The clean-clone CI of commit 7d61f69 failed at this
step, when the table still took the fault runs' logs for deck logs; its make
check took 1145 s of wall time and 7452 s of user CPU time on eight cores
(124.2 CPU-minutes) with both faults, and the table itself was not printed.
A ``signoff run signoff/haute_quad.toml --only faults`` on 2026-12-22 (the
working tree of 7d61f69 with the table's fix) took 2173 s for the faults check
alone, since without the rest of the run its clean comparison ran every row
again; each fault reran the 18 runs of lo_phase_high, 475 s of CPU time for
ppf_stage2_rotation and 633 s for q_output_wires.
Table 8 sums the table that ``make check`` printed in the clean-clone CI of
commit 0000ac7 on 2026-12-22 (``HOME=$(mktemp -d) bash .ci/run`` on a fresh
clone, eight cores, with other jobs on the machine keeping the load average
near 5), with every row on the extracted lo_core and both faults run.

.. list-table:: Table 8. CPU time of make check
   :header-rows: 1
   :widths: 16 12 18 18 18

   * - Bench
     - Runs
     - CPU time
     - Least run
     - Largest run
   * - chain
     - 18
     - 3164 s (52.7 min)
     - 155 s
     - 197 s
   * - lo
     - 66
     - 1826 s (30.4 min)
     - 15 s
     - 55 s
   * - p1db
     - 4
     - 1105 s (18.4 min)
     - 230 s
     - 325 s
   * - ramp
     - 8
     - 998 s (16.6 min)
     - 114 s
     - 134 s
   * - stability
     - 3
     - 172 s (2.9 min)
     - 20 s
     - 128 s
   * - noise
     - 1
     - 3 s
     - 3 s
     - 3 s
   * - lo_core (signoff/lo_core.toml)
     - 3
     - 23 s
     - 7 s
     - 8 s
   * - fault ppf_stage2_rotation (lo)
     - 18
     - 353 s (5.9 min)
     - 10 s
     - 32 s
   * - fault q_output_wires (lo)
     - 18
     - 493 s (8.2 min)
     - 17 s
     - 42 s
   * - total
     - 139
     - 8137 s (135.6 min)
     -
     -

The whole check took 1264 s of wall time and 8227 s of user CPU time
(137.1 CPU-minutes), the Python tests, the layout, the extraction and
signoff's own work included, within the 25 minutes and 180 CPU-minutes that
CI allows on eight cores. The chain is 39 % of the CPU time; each fault reruns
the 18 runs of lo_phase_high, about 6 to 8 CPU-minutes. The largest stability
run, 128 s at the slow corner, is the one whose nine operating points each
failed gmin and source stepping and converged only through ngspice's transient
fallback (its run log; signoff notes it). The earlier table of commit 6da0fed,
on the schematic core and three shared cores, summed 5507 s over 100 runs.
After the merge of the extracted lo_core (commit 128ae1d), single typical runs took 18 s for stability, 18 s for
lo at 0.3 GHz in the low band (14 s on the schematic) and 40 s for the lo_core
bench, and the drive run at the fast corner 33 s (10 s on the schematic).
The ramp run with the 100 ns ramp took 352 s against 123 s on the
schematic, so the eight ramp runs alone would take about 47 CPU-minutes on
the extracted core. The chain and p1db benches were not run on it. The design
review's findings on the
first cut give 1625 s on eight cores for the first cut's check on a clean
clone, with each p1db run at 500 to 790 s against 191 to 255 s here.

9. Mismatch record
==================

``make mismatch-record`` runs 30 fixed-seed mismatch samples of the chain at
the typical corner (``signoff sim signoff/haute_quad.toml chain --corner
typical --samples 30``) and tools/mismatch_record.py prints the mean, sigma
and worst of the two mismatch rows over the samples, the mean and sigma taken
over the figures in dBc as printed. CI does not run it. Table 9 gives the
record before and after the changes of the design review's finding 19.

.. list-table:: Table 9. Chain at the typical corner, 30 mismatch samples
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Run
     - Suppression mean
     - Suppression sigma
     - Suppression worst
     - Feedthrough mean
     - Feedthrough worst
   * - before: commit 39c7f8b, the first cut, schematic
     - 48.88 dBc
     - 5.83 dB
     - 41.29 dBc
     - -44.16 dBc (sigma 7.89 dB)
     - -35.47 dBc
   * - after: commit d0e503a, extracted lo_core
     - 51.90 dBc
     - 8.89 dB
     - 41.01 dBc (sample 15)
     - -49.45 dBc (sigma 4.88 dB)
     - -41.18 dBc (sample 7)

Both runs were made on 2026-12-22, the first in a worktree of commit 39c7f8b
and the second as ``make mismatch-record`` on commit d0e503a after ``make
layout``. The worst feedthrough moved by 5.7 dB and now meets the project's
aim of -40 dBc in every sample. The worst suppression did not move: 41.0 dBc
stays 4 dB short of the aim of 45 dBc, though 8 dB above the row's 33 dBc.
The design notes "LO phase error under mismatch" and "Limiter offset and the
quad's duty cycle" trace the suppression's tail to the limiters' LO phase error,
whose largest part comes from the area, and so the capacitance, of each
limiter npn13G2; a larger limiter would cut it at the cost of LO current and
filter load, and it is not done here.

10. Model bench
===============

The model bench is a command bench (bench/model/run.py) that lists the leaf
cells and the trim DAC, and simulates them through the header and netlist that
signoff gives at each corner. Its transistor decks are derived from
bench/chain.sp when the bench runs, so that they follow the top level's pins,
and every run writes its deck, log and raw file in a folder of its own under
the bench's run folder. The bench exits non-zero when a run fails or a figure
cannot be measured.

Table 10 lists the runs of one corner.

.. list-table:: Table 10. Runs of the model bench at one corner
   :header-rows: 1
   :widths: 24 46 30

   * - Run
     - Stimulus
     - Gives
   * - chain
     - bench/chain.sp as it stands to the end of its window, then the tones
       faded out and the band point at 2.4 GHz (windows 0 to 3) with the Gm
       collector currents saved
     - chain ssb_dbc and wanted_dbm, LO quadrature, zt, Gm curve, carrier
       offsets and output saturation at 2.4 GHz
   * - six band points
     - the chain deck at 0.3, 0.9 and 1.5 GHz (low band) and 1.5, 3.0 and
       5.0 GHz (high band), 3 ns of settle and windows 0 to 2, step of 1/50
       of an LO period
     - LO quadrature and zt at each point
   * - model, low and high band
     - the model under the chain's stimulus at 7 and 8 LO frequencies
       (multiples of 20 MHz), 30 ns of settle and three baseband periods at
       a 1 ps step
     - wanted sideband at each frequency, suppression at 2.4 GHz

flat_low_db and flat_high_db are the largest less the smallest wanted-sideband
level of each band. ssb_agree_db is the magnitude of the model's suppression at
2.4 GHz less the chain's. The model's parameters and their derivation are in
the model document.

Table 11 gives the figures and CPU time of ``signoff sim
signoff/haute_quad.toml model --corner CORNER`` on 2026-12-22 on the working
tree with the trim DAC, the model on the schematic blocks and the extracted
lo_core. The CPU time is the sum of the runs' ngspice times.

.. list-table:: Table 11. Model bench figures
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - flat_low_db
     - flat_high_db
     - chain ssb_dbc
     - model ssb_dbc
     - ssb_agree_db
     - CPU time
   * - typical
     - 0.083
     - 1.097
     - 57.19
     - 57.34
     - 0.151
     - 197 s chain, 55 s band points, 10 s model
   * - slow
     - 0.094
     - 1.179
     - 51.97
     - 52.49
     - 0.524
     - 258 s chain, 90 s band points, 10 s model
   * - fast
     - 0.076
     - 1.055
     - 78.26
     - 76.24
     - 2.021
     - 225 s chain, 92 s band points, 9 s model

The fast row is a whole bench run of the final model. The typical and slow rows
take the transistor runs of whole bench runs made before the model dropped the
limiter amplitude (design note "Model quadrature and the limiter amplitude")
and repeat only the parameter extraction and the model runs on them. The bench
takes 350 s of CPU time at slow, above the 300 s it was planned for, because
the chain run alone takes 258 s there. With the mixer output loaded by 1 pF
(the planted fault) a whole bench run at typical gave flat_high_db of 4.344
against 1.093 without it, and flat_low_db of 1.939.
