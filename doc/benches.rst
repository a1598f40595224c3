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
       coherent. 70 ns to settle, then one baseband period (16.7 ns) with a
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
     - VCC from 0 to ``vdd`` in ``tramp`` after 100 ns, to 35 us, 10 ns
       largest step. Then, from the operating point, LO at 2.4 GHz and
       0 dBm and baseband held at its peak, for 8 ns at a 4 ps step.
     - 137 s (fast, 100 ns ramp)
     - 1 min
   * - supply
     - step_vce_max_v, dip_vce_max_v, step_vr_peak_v, dip_vr_peak_v
     - From the powered operating point, no LO signal, baseband at its
       common mode. VCC stepped from 3.0 to 3.6 V in 0.1 us at 1 us, to
       16.1 us. VCC dipped from ``vdd`` to 2.0 V in 0.2 us at 1 us, held
       2 us and returned in 0.2 us or at 0.36 V/us, each 25 us beyond the
       return. 10 ns largest step.
     - 55 s (typical, three analyses, CI of 11b819c)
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
ramp and p1db benches once more at -40 C and 3.6 V on the slow process, and
the supply bench's dips once more at 105 C and 3.0 V on the fast process and at
-40 C and 3.6 V on the slow process. The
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
f_LO - f_BB and f_LO over the baseband period of its window, so no harmonic folds onto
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

3.4a Supply step and dip
------------------------

The supply bench scans every npn13G2 of the expanded netlist as the ramp bench
does, over three transient analyses from the operating point of the powered
circuit, each changed from the last by ``alter`` on the VCC source:

1. VCC at 3.0 V, raised to 3.6 V in 0.1 us, whatever the corner's supply,
2. VCC at ``vdd``, down to 2.0 V in 0.2 us, held 2 us and back in 0.2 us,
3. the same dip, back at 0.36 V/us (the 3.6 V in 10 us of the ramp bench).

The band pin is tied to VCC through 1 kohm, the LO inputs see 100 ohm
through 1 nF a side with no signal, and the trim register holds its reset
code. step_vce_max_v is the largest Vce of the first analysis and
dip_vce_max_v the larger of the other two. The VR peaks are printed beside
them. With ``step_run=0`` the step is left out, as it is in the two
crossing rows, whose supply does not change it.

Table 1a gives the figures on commit de2849a (``signoff sim
signoff/haute_quad.toml supply``, five runs, 2026-12-23), before it on the
rail of f278631 and after it. Deeper and shallower dips were run once more
on de2849a with ``--at vdip=2.6,2.8,2.9 --at step_run=0`` at the three
corners and at tt, ss and ff, each at 105 C and 3.0 V and at -40 C and 3.6 V:
the largest Vce of those 27 runs was 1.431 V (ff, 105 C, 3.6 V, dip to 2.9 V
and back in 0.2 us, VR peak 3.02 V).

.. list-table:: Table 1a. Supply bench, largest Vce in V (VR peak in V)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - step, f278631
     - dip, f278631
     - step, de2849a
     - dip, de2849a
   * - typical
     - 1.567 (3.28)
     - 1.658 (3.15)
     - 1.254 (2.89)
     - 1.298 (2.74)
   * - slow
     - 1.523 (3.29)
     - 1.560 (2.89)
     - 1.237 (2.87)
     - 1.347 (2.76)
   * - fast
     - 1.625 (3.27)
     - 1.741 (3.39)
     - 1.347 (2.93)
     - 1.244 (2.73)
   * - ff, 105 C, 3.0 V
     - not run
     - 1.393 (2.86)
     - not run
     - 1.252 (2.73)
   * - ss, -40 C, 3.6 V
     - not run
     - 1.921 (3.43)
     - not run
     - 1.337 (2.75)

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

The closed loops' operating point fails in Newton's method at every corner
and is found by gmin stepping. The bench finds it once with ``op``, writes it,
and sources a copy of its own deck in which measure/nodeset.py sets every node
to that solution with ``.nodeset``. The ac runs of the copy then reach their
operating points directly, so gmin stepping runs once a corner instead of
nine times (design note "Stability bench operating point and the rppd vmax
warnings").

stability_post.py forms each loop gain with Tian's formula (measure/loop.py)
and prints the margins of every loop on a line of its own, then the least of
all as pm_deg and gm_db. The phase margin is the least of 180 degrees plus the
phase at every 0 dB crossing. The gain margin is the least attenuation where
the phase crosses -180 degrees modulo 360, or the attenuation at 10 GHz, a
lower bound, if the phase never gets there. A loop that never crosses 0 dB, or
is still above 0 dB at 10 GHz, fails the post script, so its run gives no
figure and the rows fail.

Table 2 gives the margins of each loop from ``signoff sim
signoff/haute_quad.toml stability`` on 2026-12-23, commit de2849a.

.. list-table:: Table 2. Loop margins, phase margin at the unity-gain frequency and gain margin
   :header-rows: 1
   :widths: 22 26 26 26

   * - Loop
     - typical
     - slow
     - fast
   * - rail, full load
     - 94.2 degree at 489 kHz, 25.1 dB
     - 91.4 degree at 354 kHz, 36.6 dB
     - 94.1 degree at 504 kHz, 23.8 dB
   * - rail, no load
     - 93.0 degree at 525 kHz, 14.2 dB
     - 93.9 degree at 512 kHz, 13.7 dB
     - 91.6 degree at 479 kHz, 16.6 dB
   * - vcm regulator
     - 129.0 degree at 44.1 MHz, 27.9 dB
     - 150.0 degree at 19.7 MHz, 29.2 dB
     - 117.0 degree at 70.4 MHz, 26.3 dB
   * - PTAT core
     - 76.1 degree at 2.84 MHz, 37.1 dB
     - 76.5 degree at 2.57 MHz, 37.4 dB
     - 75.8 degree at 3.08 MHz, 36.8 dB

The least phase margin is the PTAT core's at every corner, and the least gain
margin that of the rail with no load, near 7 MHz, where the pole of the
cascode that takes the compensation current sits. The vcm regulator has only
2.5 dB of loop gain at typical, because the four 5 kohm bias resistors of the
baseband inputs load its output toward the 1.5 V sources.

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

3.10 Filter output coupling
---------------------------

``make coupling`` lists the capacitance from each of the four filter outputs
of the extracted lo_core to every net that one output or more couples to by
1 fF or more (tools/coupling_table.py). It reads build/extracted/lo_core.spice,
the extractor's own netlist, since the reduced netlist that the benches
simulate folds floating metal into its neighbours. The columns are the
outputs in the order of the ring, and each line names a net as ppf_ip sees
it: the nets of the other columns are renamed by turning the ring back to
ppf_ip, so xppf_s2_ip in the column of ppf_qp is listed as xppf_s2_qn. The
spread of a line is its largest value less its smallest, in percent of its
mean.

Table 2c gives the drawn core at commit 85031f4, whose layout is that of
commit abddbb1, with I band switches outside the Q switches and the q_n
output wire under the Metal5 stub of an i_n resistor row of stage 3.

.. list-table:: Table 2c. Coupling of the filter outputs, before
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Net, from ppf_ip (fF)
     - ppf_ip
     - ppf_qp
     - ppf_in
     - ppf_qn
     - Spread (%)
   * - gnd
     - 60.821
     - 60.378
     - 57.557
     - 58.062
     - 5.51
   * - ppf_qp
     - 6.178
     - 6.109
     - 6.856
     - 5.957
     - 14.32
   * - ppf_in
     - 7.690
     - 7.783
     - 7.690
     - 7.783
     - 1.21
   * - ppf_qn
     - 5.957
     - 6.178
     - 6.109
     - 6.856
     - 14.32
   * - xppf_s2_qn
     - 3.838
     - 3.813
     - 3.845
     - 3.812
     - 0.87
   * - xlim_i_base_p
     - 1.898
     - 1.898
     - 1.914
     - 1.914
     - 0.84
   * - xppf_xsw3_ip_plate_b
     - 1.611
     - 1.600
     - 1.600
     - 1.600
     - 0.68
   * - xppf_low_band
     - 1.154
     - 0.642
     - 0.514
     - 0.642
     - 86.75

Table 2d gives the core after the outputs were moved to a band of their own
in stage 3, the band switches were placed with one inner and one outer switch
for each of I and Q, and the first track of the output bus was moved out of
reach of the switch gate line. The design note "Filter output coupling and
band switch placement" gives the causes. Both tables are from ``make
coupling`` on 2026-12-22, the second on a draft of the commit that adds this
section.

.. list-table:: Table 2d. Coupling of the filter outputs, after
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Net, from ppf_ip (fF)
     - ppf_ip
     - ppf_qp
     - ppf_in
     - ppf_qn
     - Spread (%)
   * - gnd
     - 62.995
     - 62.810
     - 60.575
     - 60.556
     - 3.95
   * - ppf_qp
     - 6.022
     - 6.037
     - 6.015
     - 5.953
     - 1.40
   * - ppf_in
     - 8.462
     - 8.503
     - 8.462
     - 8.503
     - 0.49
   * - ppf_qn
     - 5.953
     - 6.022
     - 6.037
     - 6.015
     - 1.40
   * - xppf_s2_qn
     - 3.828
     - 3.813
     - 3.847
     - 3.812
     - 0.92
   * - xlim_i_base_p
     - 1.898
     - 1.898
     - 1.901
     - 1.901
     - 0.14
   * - xppf_xsw3_ip_plate_b
     - 1.600
     - 1.600
     - 1.600
     - 1.600
     - 0.00

Every line but ground spreads by 1.4 % or less. xppf_low_band, at 1.154 fF
on ppf_ip and 0.514 to 0.642 fF on the others before, is now 0.592 fF on each
output and drops out of the table. The ground line spreads by 3.95 %, because
the p outputs carry 2.2 to 2.4 fF more than the n outputs. Their TopMetal1
routes in lo_core jog 27.0 um to the limiter inputs and those of the n
outputs 3.3 um, since the limiter's inputs are 27.7 um apart and the filter's
outputs 4 um. The difference is the same for I and Q (ppf_ip and ppf_in
together carry 0.2 fF more than ppf_qp and ppf_qn), so it does not tilt I
against Q, and it will change with the limiter's input pins.

Each limiter's two inputs were then routed from the filter as a pair of equal
length that jogs together and fans out at the limiter, with the p input on
the outer column (layout/lo_core.py). Table 2e gives the core after that
change, from ``python3 tools/coupling_table.py build/extracted/lo_core.spice``
(the command that ``make coupling`` runs) on the extraction of commit 8f25127,
whose layout is that of commit d4d5216, on 2026-12-23. The ground line now
spreads by 0.89 % and no line by more than 1.40 %.

.. list-table:: Table 2e. Coupling of the filter outputs, limiter inputs routed as pairs
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Net, from ppf_ip (fF)
     - ppf_ip
     - ppf_qp
     - ppf_in
     - ppf_qn
     - Spread (%)
   * - gnd
     - 62.741
     - 62.556
     - 62.207
     - 62.187
     - 0.89
   * - ppf_qp
     - 6.018
     - 6.037
     - 6.015
     - 5.953
     - 1.40
   * - ppf_in
     - 9.590
     - 9.632
     - 9.590
     - 9.632
     - 0.43
   * - ppf_qn
     - 5.953
     - 6.018
     - 6.037
     - 6.015
     - 1.40
   * - xppf_s2_qn
     - 3.828
     - 3.813
     - 3.847
     - 3.812
     - 0.92
   * - xlim_i_base_p
     - 1.914
     - 1.914
     - 1.896
     - 1.896
     - 0.95
   * - xppf_xsw3_ip_plate_b
     - 1.600
     - 1.600
     - 1.600
     - 1.600
     - 0.00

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
     - 90 ns, now 70 ns
     - ``--at settle=2.7e-7``, now a 180 ns window
     - wanted_dbm below 0.001 dB, icc_ma 0.001 mA, lo_ft_dbc 0.006 dB and
       ssb_dbc 0.012 dB (sample 2), over the rule; with 70 ns on the
       two-stage limiter 0.009 dB (ssb_dbc, slow sample 4)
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

A three-stage limiter and the extracted core came after these runs; the
limiter has since returned to two stages (design review, finding 24). Its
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

On the two-stage limiter, whose input corner is 25 MHz, the low band was run
with 8, 12 and 36 periods of settle against 24 at the three corners, both LO
powers and 0.3, 0.9 and 1.5 GHz (``signoff sim signoff/haute_quad.toml lo
--corner typical,slow,fast --samples 0 --at band=0 --at flo=3e8,9e8,1.5e9
--at plo=-6,0 --at cycles=8,12,36``, on the tree of commit 8f25127,
2026-12-23; every settle is at least 9 ns, so 8 and 12 periods at 1.5 GHz
are the same run). Against 36 periods, 24 moved the phase error by at most
0.013 degree (1.5 GHz) and 12 by up to 0.037 degree (1.5 GHz, 9 ns) and
0.025 degree (0.9 GHz, fast, 0 dBm, 13.3 ns), over the rule; at 0.3 GHz,
12 periods (40 ns) moved it by at most 0.004 degree and the amplitude by
0.0002 dB. The low band keeps 24 periods, and no settle is longer than
40 ns, which halves the 0.3 GHz runs.

Shorter p1db settles were tried to cut its CPU time, and none is used. At
typical, ``signoff sim signoff/haute_quad.toml p1db --corner typical --at
vdd=3.3 --at temp=27 --at settle=2e-8`` against the same with ``--at
settle=6e-8 --at lead=1.5e-8`` moved the compression point by 0.0058 dB
(-1.0981 against -1.1039 dBm), within the rule, and a 15 ns settle tripled
moved it by 0.0110 dB, over it. At slow, where output_p1db is least, the
bench with a 20 ns settle against ``--corner slow --at vdd=3.0 --at temp=-40
--at settle=6e-8 --at lead=1.5e-8`` moved it by 0.027 dB (-1.5065 against
-1.5337 dBm), though no step's wanted sideband moved by more than 0.005 dB. The bench keeps 25 ns, which itself moved the
slow compression point by 0.0134 dB against 75 ns (-1.5190 against
-1.5324 dBm, ``--at settle=7.5e-8 --at lead=1.5e-8``), over the rule that was
checked at typical only (design note "Compression point settle at the slow
corner"). All these runs were made on 2026-12-22 on the tree of commit
abddbb1.

The suppression of chain sample 2 breaks the rule by 0.002 dB. Its record
with the tripled settle shows it at 47.980 dBc from 90 to 100 ns and rising by
about 0.006 dB every 100 ns up to 47.992 dBc at 270 ns, a drift that a settle of
practical length does not remove. The suppression and feedthrough of the
typical run without mismatch are left out of the table. Near 75 dBc and below
-110 dBc they are the numerical floor of tones 79 dB and more below the wanted
sideband, and the feedthrough moved from -113.8 to -126.2 dBc.

The two-stage limiter, whose input coupling has a 25 MHz corner, lets the
chain settle sooner, and bench/chain.sp now settles 70 ns. The check was one
run of every chain case of make check with a 180 ns settle, ``signoff sim
signoff/haute_quad.toml chain --corner typical,slow,fast --samples 5 --at
settle=1.8e-7`` on 2026-12-23 (the extracted core of the merge of the
two-stage limiter and the symmetric filter outputs), measured over the
two-period windows that start at 40, 50, 60, 70 and 180 ns. Table 3a gives the
largest move of a figure of the 15 mismatch samples against the 180 ns window.

.. list-table:: Table 3a. Chain settle on the two-stage limiter, 15 mismatch samples
   :header-rows: 1
   :widths: 20 40 40

   * - Window start
     - Largest move
     - Sample
   * - 40 ns
     - 0.112 dB (ssb_dbc)
     - slow sample 4, near 59 dBc
   * - 50 ns
     - 0.100 dB (ssb_dbc)
     - slow sample 4
   * - 60 ns
     - 0.019 dB (ssb_dbc)
     - slow sample 4
   * - 70 ns
     - 0.009 dB (ssb_dbc)
     - slow sample 4

The wanted sideband moved by less than 0.001 dB from 40 ns on. As before, the
suppression and feedthrough of the runs without mismatch are left out: their
feedthrough near -80 dBc is the numerical floor, and it wanders by up to
0.07 dB between windows from 50 ns to 180 ns with no trend (typical -81.08 to
-81.19 dBc, slow -79.27 to -79.35 dBc, fast -83.40 to -83.51 dBc).

The window is one baseband period, where it was two. Every tone that the post
script reads (the wanted sideband, the image, the carrier and the counter
third-order product) lies on a multiple of fbb, so one period separates them
exactly once the output repeats. From the same 18 runs of 180 ns, a window of
one period from 70 ns read within 0.014 dB of the two-period window from
180 ns in suppression and within 0.004 dB in the feedthrough of every mismatch
sample (largest: slow sample 4, 0.012 dB of suppression), against 0.009 and
0.003 dB for two periods from 70 ns; the wanted sideband and the supply
current moved by less than 0.001 dB and 0.001 mA. The nominal runs'
feedthrough near -80 dBc moved by up to 0.078 dB (slow), within the wander
given above. The shorter window takes 16.7 ns off each 103 ns run. The
windows were read from the records of the 180 ns run with measure/spectrum.py,
on 2026-12-23.

The chain's 90 ns settle was traced on the extracted core of commit abddbb1,
with a scratch copy of bench/chain.sp whose LO coupling capacitors are a
parameter and which saves the DC levels of the LO path, run as ``signoff sim``
at typical with ``--samples 5 --at settle=2.1e-7`` and the coupling at 100 pF
and at 10 pF, and once without mismatch with VR saved too (2026-12-22). The
figures were taken over every two-period window from 10 ns on, in steps of 5
ns, and each node's level was averaged over the same windows. The wanted
sideband settles within 15 ns. Up to about 60 ns the largest drift in the LO
path is the differential level at the limiter stage-2 bases, a transient of
the LO coupling capacitors (0.16 mV across the LO pins at 10 ns, decaying in
10 ns with 100 pF) that the limiter's two 1 pF couplings into 20 kohm spread
over some 100 ns. After that the largest drift left is the common mode of the
limiters' bias dividers (xlim_i_bias and xlim_i_bias2), 0.39 mV above its
final level at 10 ns and 0.015 mV at 90 ns, with a time constant near 35 ns,
over VR, which still rose by 0.02 mV between 150 and 180 ns as the rail
recovers from the LO's load. With 10 pF the differential transient is gone by
40 ns, but the figures of the samples need as long a settle as with 100 pF
(the suppression 40 to 70 ns or more, the feedthrough 55 to 70 ns or more, by
the tripling rule within the 210 ns records), and the settled suppression
moved by up to 0.046 dB (sample 3, 62.46 against 62.42 dBc) and by 0.012 dB
without mismatch, since the LO reaches the buffer through a larger reactance.
A smaller LO coupling in the bench would thus change figures without
shortening the settle, and bench/chain.sp keeps 100 pF.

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
     - a hundredth of a period, trtol of 1 (low band) and 7 (high band)
     - ``--at points=200``
     - phase_err_deg 0.036 degree (0.3 GHz, 0 dBm), amp_imb_db 0.0005 dB,
       lo_swing_v 0.3 mV
   * - p1db
     - 8 ps
     - ``--at maxstep=4e-12``
     - op1db_dbm 0.011 dB, wanted sideband of a step 0.015 dB, vce_max_v
       0.5 mV
   * - ramp
     - 10 ns
     - 5 ns
     - vce_max_v and ptat_ratio unchanged to the printed digit (four
       decimals) in all eight runs of the sign-off
   * - drive
     - a hundredth of a period
     - ``--at points=200``
     - vce_max_v below 0.1 mV at 0.8 and 1.0 V peak, fast corner

The lo bench ran with a truncation-error tolerance (trtol) of 1 in both bands
until the high band was given the default of 7, which lets the truncation
error set longer steps where the hundredth of a period does not bind (up to
3 GHz). ``signoff sim signoff/haute_quad.toml lo --samples 0 --at band=1 --at
flo=1.5e9,3e9,5e9 --at plo=-6,0`` and ``signoff sim signoff/haute_quad.toml lo
--samples 5 --at band=1 --at flo=2.4e9 --at plo=-6``, each with the tolerance
of 1 on the tree of commit abddbb1 and with 7 on the draft of the commit that
carries this paragraph, both on 2026-12-22, cover every high-band run of the
sign-off at the three corners (36 runs). The finer tolerance of 1 moved
phase_err_deg by at most 0.023 degree (slow, 1.5 GHz, 0 dBm, 0.0059 against
0.0293 degree), amp_imb_db by at most 0.0005 dB and lo_swing_v by at most
2.1 mV, and lim_in_dc_min_v by less than 0.1 mV. The 36 runs took 786 s of
CPU time against 1042 s, beside other simulations. In the low band the
tolerance of 1 stays, since with 7 the run at fast, 0.3 GHz and 0 dBm still
stopped with "Timestep too small" at 1.6 ns on the PTAT core's HBT (``signoff
sim`` of a scratch copy of the lo deck whose tolerance is a parameter, same
date and tree). Fifty points a period in the high band as well would have
cut the CPU time to 580 s, but halving its step back to 100 points a period,
with the same tolerance, moved the phase error by up to 0.078 degree
(typical, 1.5 GHz, 0 dBm), over the rule, so it was dropped.

The chain and lo runs are those of section 4 with the halved step. The p1db,
ramp and drive runs were ``signoff sim signoff/haute_quad.toml p1db --corner
typical --at vdd=3.3 --at temp=27``, ``signoff sim signoff/haute_quad.toml
ramp --corner typical --at vdd=3.3 --at temp=27 --at tramp=1e-7,1e-5`` and
``signoff sim crossings/haute_quad.toml drive --corner fast --at bbcm=1.5
--at bbpeak=0.8,1.0``, each with and without the halved step.

A 16 ps step was tried on the p1db bench to cut its CPU time. With the 25 ns
settle it moved the compression point by 0.033 dB (-1.134
against -1.101 dBm) and the wanted sideband of a step by at most 0.025 dB
against 8 ps, within the rule, but the run took no less CPU time (328 s
against 287 s, each beside other simulations), because the truncation error
and not the largest step sets the step there. The bench keeps 8 ps. The runs
were ``signoff sim signoff/haute_quad.toml p1db --corner typical --at
vdd=3.3 --at temp=27 --at maxstep=1.6e-11`` and the same without the step,
on 2026-12-22 on the tree of commit abddbb1.

The ramp's step was 2 ns until the trim DAC added a quarter to the CPU time
of every transistor run. The eight ramp runs of the sign-off were then run
again at 5 ns (``signoff sim signoff/haute_quad.toml ramp`` on a copy of
commit f84e2bc with the larger step, 2026-12-22) against the same runs at
2 ns in ``make check`` of that commit. Every vce_max_v of the four analyses
and both ptat_ratio values came out the same to the printed digit, and a run
took 80 to 88 s against 174 to 212 s. The 2 ns step had itself been halved
to 1 ns with a move of 0.1 mV.

The step was then doubled to 10 ns. ``signoff sim signoff/haute_quad.toml
ramp --at maxstep=1e-8`` against ``signoff sim signoff/haute_quad.toml
ramp``, both on 2026-12-22 on the tree of commit abddbb1, gave every
vce_max_v of the four analyses and both ptat_ratio values of all eight runs
the same to the printed digit. Only the name of the device with the largest
Vce changed in some runs, between lo_core devices of equal Vce. The eight
runs took 505 s of CPU time against 612 s (55.6 to 76.9 s a run against
72.5 to 82.9 s), on a machine shared with other simulations. The ramps'
steps are mostly set by the truncation error, so the larger step saves less
than half.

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

5.1 Linear solver
-----------------

ngspice's KLU solver (``option klu``) was tried in place of its default
sparse solver to cut the CPU time, and no deck uses it. A solver changes no
model and no tolerance, only the round-off of each linear solve, and so,
through the step control, the time points a little. A 20 ns chain run at fast
with each solver, side by side, took the same 5017 time points and its output
differed by at most 3e-8 V against 0.24 V of swing, for 26.3 s against 32.5 s
of CPU time. The whole spec check was then run with KLU in every transistor
deck (``signoff run signoff/haute_quad.toml --only spec`` on a draft over
commit 8f25127, 2026-12-23) against the spec check of ``make check`` on the
same tree with the sparse solver an hour before. Every figure of the chain
and the model benches came out the same to the printed digit but one
feedthrough (0.001 dB, slow sample 2), and the lo figures moved by at most
0.0025 degree (lo_phase_low, typical, 1.5 GHz, 0 dBm) and 0.0001 dB. The
chain's 18 runs took 2019 s against 2746 s and the lo bench's 66 runs 1688 s
against 1957 s.

The operating point failed with KLU, though, where the sparse solver
converges: in the p1db run at typical, in four of the six ramp runs at 100 ns
and 10 us, in two of the 30 chain samples of ``make mismatch-record``
(samples 7 and 24: a singular matrix at a limiter stage-2 base during gmin
stepping, then a failed transient operating point), and in seven of the
seeds 141 to 200 of the lo bench at typical (a singular matrix in the PTAT
core's resistor), each of which converged with the sparse solver. With a
shunt of 1e12 ohm on every node added to KLU (``option klu rshunt=1e12`` in
the chain, lo and p1db decks and the model benches' decks), those failing
runs converged, but ``make check`` on the draft over commit 4f453ee lost the
chain's nominal run and sample 4 at slow and lo samples 2 at slow in both
bands to the same failure. The sparse solver is kept everywhere.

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
A command bench (model, logic, flow) writes command.log, which must end with
the CPU time of the command and everything it ran (``command cpu time N s``,
from tools/run_cpu.py), and the logs of the decks that it runs in its own
folder are counted in that time and not again.

Table 8 sums the table that ``make check`` printed on 2026-12-22 at 18:12 UTC
(working tree over commit f84e2bc, eight cores, no other jobs), with every row
on the extracted lo_core, the trim DAC in every transistor deck, the model,
the register's bench and flow and all four faults. The ramp bench ran with
the 5 ns step of section 5 and the model bench with the 30 ns chain settle of
section 10.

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
     - 3513 s (58.6 min)
     - 164 s
     - 228 s
   * - lo
     - 66
     - 2263 s (37.7 min)
     - 19 s
     - 62 s
   * - p1db
     - 4
     - 1249 s (20.8 min)
     - 278 s
     - 390 s
   * - ramp
     - 8
     - 635 s (10.6 min)
     - 77 s
     - 84 s
   * - model
     - 3
     - 642 s (10.7 min)
     - 179 s
     - 235 s
   * - stability
     - 3
     - 89 s
     - 24 s
     - 32 s
   * - flow
     - 1
     - 67 s
     - 67 s
     - 67 s
   * - trim_dac, trim_por, noise, logic
     - 8
     - 58 s
     - 0.3 s
     - 10 s
   * - lo_core (signoff/lo_core.toml)
     - 3
     - 24 s
     - 7 s
     - 9 s
   * - fault mixer_output_load (model)
     - 3
     - 636 s (10.6 min)
     - 179 s
     - 233 s
   * - faults ppf_stage2_rotation and q_output_wires (lo_core)
     - 6
     - 49 s
     - 6 s
     - 10 s
   * - fault trim_reg_frame_check (logic)
     - 1
     - 0.3 s
     - 0.3 s
     - 0.3 s
   * - total
     - 124
     - 9224 s (153.7 min)
     -
     -

The whole check took 1481 s of wall time and 9295 s of user CPU time
(154.9 CPU-minutes), the Python tests, the layout, the extraction and
signoff's own work included, within the 25 minutes and 180 CPU-minutes that
CI allows on eight cores, with 19 s of wall time to spare. The spec check of
haute_quad took 1290 s and its faults check 137 s. The trim DAC's 46 MOS
devices added about a quarter to every transistor run: an lo run at 0.9 GHz
in the low band took 34.0 s with them and 27.3 s without, both at typical and
at the same time on an idle machine. The two layout faults moved to
signoff/lo_core.toml, whose row runs three lo_core runs where lo_phase_high
ran eighteen lo runs, and cost 49 s against 846 s before. The same check run
an hour earlier with three more simulations beside it from other work took
2624 s and 13139 s, so the CPU time per run rises by a third when the
machine is overloaded.

The clean-clone CI of commit eb32e5c (``HOME=$(mktemp -d) bash .ci/run`` on a
fresh clone, 2026-12-22 18:56 UTC, the two configurations side by side) took
1592 s of wall time and 10251 s of user CPU time for make check, with
10180 s (169.7 CPU-minutes) in the table of runs: within the 180 CPU-minutes
and 92 s over the 25 minutes. Every run took about a tenth more CPU time than
in the tree an hour before (lo 2724 s against 2263 s, p1db 1381 s against
1249 s), on a virtual machine whose speed varies with its host. signoff starts
the runs in the order of the rows, so the p1db runs start once every chain
and lo run has started (at 802 s), and the spec check ends at 1409 s on the
p1db run of the project's row p1db_vce_cold_high_supply, which started at
1076 s and took 333 s. signoff/pending listed the wall time as
make_check_wall_time until the clean-clone CI of commit 5c23d10 below.

The check before the trim DAC, in the clean-clone CI of commit 0000ac7, took
1264 s and 8227 s (chain 3164 s, lo 1826 s, p1db 1105 s, ramp 998 s with the
2 ns step, and 846 s for the two layout faults on lo_phase_high).

The check was made cheaper for the review's finding 34 (design review,
section 6): the chain settles 70 ns and reads one baseband period, the model
bench is split from model_agree so that the mixer-load fault reruns only the
short block runs, the stability bench starts its opened loops from the
closed loop's operating point, the lo bench's settle is capped at 40 ns, and
make check does not draw lo_core again after make sim. Table 8a sums the
table that ``make check`` printed in the clean-clone CI of commit 5c23d10
(``HOME=$(mktemp -d) bash .ci/run`` on a fresh clone, 2026-12-23 07:11 UTC,
eight cores, no other jobs), with every row on the extracted lo_core.

.. list-table:: Table 8a. CPU time of make check, clean-clone CI of commit 5c23d10
   :header-rows: 1
   :widths: 16 12 18 18 18

   * - Bench
     - Runs
     - CPU time
     - Least run
     - Largest run
   * - chain
     - 18
     - 2514 s (41.9 min)
     - 128 s
     - 157 s
   * - lo
     - 66
     - 1616 s (26.9 min)
     - 12 s
     - 48 s
   * - p1db
     - 4
     - 1114 s (18.6 min)
     - 248 s
     - 306 s (5.1 min)
   * - ramp
     - 8
     - 473 s (7.9 min)
     - 53 s
     - 66 s
   * - model
     - 3
     - 342 s (5.7 min)
     - 105 s
     - 120 s
   * - model_agree
     - 3
     - 268 s
     - 84 s
     - 97 s
   * - flow
     - 1
     - 71 s
     - 71 s
     - 71 s
   * - stability
     - 3
     - 44 s
     - 14 s
     - 16 s
   * - trim_dac, trim_por, noise, logic
     - 8
     - 69 s
     - 0.3 s
     - 12 s
   * - lo_core (signoff/lo_core.toml)
     - 3
     - 23 s
     - 7.1 s
     - 8.9 s
   * - fault mixer_output_load (model)
     - 3
     - 324 s (5.4 min)
     - 100 s
     - 114 s
   * - faults ppf_stage2_rotation and q_output_wires (lo_core)
     - 6
     - 41 s
     - 5.6 s
     - 8.4 s
   * - fault trim_reg_frame_check (logic)
     - 1
     - 0.5 s
     - 0.5 s
     - 0.5 s
   * - total
     - 127
     - 6899 s (115.0 min)
     -
     -

make sim took 153 s of wall time and 155 s of CPU time, and make check 1021 s
and 7036 s (117.3 CPU-minutes, the tests, signoff's own work and the other
tools included): 1175 s and 119.9 CPU-minutes for .ci/run as a whole, within
the 20 minutes and 140 CPU-minutes aimed at in finding 34, and within the
25 minutes and 180 CPU-minutes that CI allows. The spec check of haute_quad
took 960 s and its faults check 59 s; its last run is the p1db run of the
project's row p1db_vce_cold_high_supply, which signoff starts after the
locked rows. The same check in the tree an hour before (commit 4f453ee, with
the model bench's block runs two at a time and lo_core drawn again by make
check) took 1062 s and 7391 s. The clean-clone CI of commit fa207af, before
the model fix and the one-period chain window, took 1366 s and 9754 s for
make check; the part of its output kept here does not hold its table of
runs.

Table 8b sums the table that ``make check`` printed in the clean-clone CI of
commit 11b819c (``HOME=$(mktemp -d) bash .ci/run`` on a fresh clone,
2026-12-23 21:50 UTC, eight cores, no other jobs), after the supply bench was
added.

.. list-table:: Table 8b. CPU time of make check, clean-clone CI of commit 11b819c
   :header-rows: 1
   :widths: 16 12 18 18 18

   * - Bench
     - Runs
     - CPU time
     - Least run
     - Largest run
   * - chain
     - 18
     - 2561 s (42.7 min)
     - 115 s
     - 179 s
   * - lo
     - 66
     - 1855 s (30.9 min)
     - 13 s
     - 50 s
   * - p1db
     - 4
     - 1253 s (20.9 min)
     - 277 s
     - 380 s (6.3 min)
   * - ramp
     - 8
     - 492 s (8.2 min)
     - 57 s
     - 67 s
   * - model
     - 3
     - 350 s (5.8 min)
     - 104 s
     - 141 s
   * - model_agree
     - 3
     - 294 s
     - 90 s
     - 110 s
   * - supply
     - 5
     - 287 s (4.8 min)
     - 52 s
     - 69 s
   * - flow
     - 1
     - 57 s
     - 57 s
     - 57 s
   * - stability
     - 3
     - 46 s
     - 15 s
     - 16 s
   * - trim_dac, trim_por, noise, logic
     - 8
     - 56 s
     - 0.2 s
     - 8.6 s
   * - lo_core (signoff/lo_core.toml)
     - 3
     - 17 s
     - 4.8 s
     - 6.9 s
   * - fault mixer_output_load (model)
     - 3
     - 417 s (6.9 min)
     - 123 s
     - 171 s
   * - faults ppf_stage2_rotation and q_output_wires (lo_core)
     - 6
     - 35 s
     - 4.8 s
     - 7.3 s
   * - fault trim_reg_frame_check (logic)
     - 1
     - 0.2 s
     - 0.2 s
     - 0.2 s
   * - total
     - 132
     - 7719 s (128.7 min)
     -
     -

make sim took 174 s of wall time and 175 s of CPU time, and make check 1117 s
and 7788 s of user CPU time (129.8 CPU-minutes): 1293 s (21.6 minutes) and
132.7 CPU-minutes for .ci/run as a whole. That is within the 25 minutes and
180 CPU-minutes that CI allows and the 140 CPU-minutes aimed at in finding
34, but 1.6 minutes over its 20 minutes. The supply bench's five runs add
287 s. The other benches also took more CPU time than in the CI of 5c23d10
(make sim's one chain run 174 s against 153 s, the chain's 18 runs 2561 s
against 2514 s), on a virtual machine whose speed varies with its host. The
spec check of haute_quad took 1043 s and its faults check 74 s.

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
   * - two-stage limiter, filter outputs in bands of their own and limiter
       inputs routed as pairs: commit 4e62436, extracted lo_core
     - 52.40 dBc
     - 4.51 dB
     - 44.59 dBc (sample 17)
     - -48.83 dBc (sigma 5.42 dB)
     - -38.94 dBc (sample 18)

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

The third row is ``make mismatch-record`` on 2026-12-23 on the tree of the
commit named in it (the chain deck with its 70 ns settle and one-period
window, the sparse solver). The suppression's sigma fell from 8.89 to 4.51 dB
and its worst sample rose by 3.6 dB to 44.59 dBc, still 0.4 dB short of the
project's aim of 45 dBc in every sample: one sample of the 30 is under 45 dBc
(sample 17) and the next two are at 45.02 and 45.47 dBc. The feedthrough's
worst sample is now -38.94 dBc (sample 18), 1.1 dB above the aim of -40 dBc
that the second record met, and the only one of the 30 above it (next,
-40.66 dBc). The records draw their seeds onto a netlist whose devices have
changed in number and order, so a sample of one record is not the same part
as the sample of that number in another, and this record does not split
the feedthrough's change between the new draws and the new LO core. The
design note on the carrier feedthrough traced it to the Gm devices and their
resistors, and the next step's trim is built to cover it. Both aims stand on
the pending list as mismatch_record_aims. A first try of this record with the KLU solver in
the chain deck lost samples 7 and 24 to the operating point (section 5.1).

9.1 LO phase over seeds
-----------------------

``make lo-seeds CORNER=typical`` and ``CORNER=slow`` (tools/lo_seeds.py) run
the lo bench at 2.4 GHz, -6 dBm in the high band, every device in mismatch,
once for each literal seed from 101 to 200, and print each phase error with
the mean, sigma, rms and largest (design note "LO phase error under
mismatch", whose Table 2 holds the earlier limiters). Table 9a gives the
extracted core with the two-stage limiter, the filter outputs in bands of
their own and the limiter inputs routed as pairs.

.. list-table:: Table 9a. LO phase error at 2.4 GHz over literal seeds, extracted core
   :header-rows: 1
   :widths: 22 12 12 12 12 14 16

   * - Seeds, corner
     - Mean
     - Sigma
     - Rms
     - Largest
     - Nominal
     - Run
   * - 101 to 140, typical
     - -0.136 deg
     - 0.354 deg
     - 0.375 deg
     - 0.887 deg
     - 0.113 deg
     - tree of d4d5216
   * - 101 to 140, slow
     - -0.192 deg
     - 0.371 deg
     - 0.413 deg
     - 0.954 deg
     - 0.173 deg
     - tree of d4d5216
   * - 101 to 200, typical
     - -0.143 deg
     - 0.286 deg
     - 0.319 deg
     - 0.887 deg
     - 0.113 deg
     - trees of d4d5216 and 4e62436
   * - 101 to 200, slow
     - -0.202 deg
     - 0.296 deg
     - 0.357 deg
     - 0.954 deg
     - 0.173 deg
     - trees of d4d5216 and aca2265

All runs were made on 2026-12-23. The nominal error is the lo bench without
mismatch at the same point, from the base run of the target. Seeds 101 to
140 were run again on the tree of commit 4e62436 and gave every figure to the
printed digit. Seeds 141 to 200 at typical ran there too, with the KLU solver
without a shunt in the lo deck, and seven of them found no operating point
and were run with the sparse solver (section 5.1). Four sigma with the
nominal error stays within the 1.5 degree row at both corners (1.26 and
1.36 degree); the nominal error misses the aim of under 0.1 degree and
stands on the pending list as lo_phase_mismatch_aim.

10. Model benches
=================

The model is measured and held by two command benches, model
(bench/model/run.py) and model_agree (bench/model/agree.py). Each lists the
leaf cells and the trim DAC, and simulates them through the header and
netlist that signoff gives at each corner. Their transistor decks are derived
from bench/chain.sp when the bench runs, so that they follow the top level's
pins, and every run writes its deck, log and raw file in a folder of its own
under the bench's run folder. Each bench exits non-zero when a run fails or a
figure cannot be measured. The flatness rows read the model bench, which runs
no transistor chain, so the planted mixer fault reruns only its block runs.
The agreement row reads model_agree.

Table 10 lists the runs of each bench at one corner.

.. list-table:: Table 10. Runs of the model benches at one corner
   :header-rows: 1
   :widths: 14 20 40 26

   * - Bench
     - Run
     - Stimulus
     - Gives
   * - model
     - seven band points
     - the chain deck at 0.3, 0.9 and 1.5 GHz (low band) and 1.5, 2.4, 3.0
       and 5.0 GHz (high band), 3 ns of settle and windows 0 to 2, step of
       1/50 of an LO period, the quad collector currents saved. At 2.4 GHz
       window 3 follows and the Gm collector currents are saved
     - LO quadrature and zt at each point, and at 2.4 GHz the Gm curve,
       carrier offsets and output saturation
   * - model
     - model, low and high band
     - the model under the chain's stimulus at 7 and 8 LO frequencies
       (multiples of 20 MHz), 30 ns of settle and three baseband periods at
       a 1 ps step
     - wanted sideband at each frequency
   * - model_agree
     - chain
     - bench/chain.sp with a 30 ns settle to the end of its window, then the
       tones faded out and the band point at 2.4 GHz (windows 0 to 3) with
       the Gm and quad collector currents saved
     - chain ssb_dbc and wanted_dbm, and every model parameter at 2.4 GHz
   * - model_agree
     - model at 2.4 GHz
     - the model with those parameters, 30 ns of settle and three baseband
       periods at a 1 ps step
     - model ssb_dbc and wanted_dbm

flat_low_db and flat_high_db are the largest less the smallest wanted-sideband
level of each band. ssb_agree_db is the magnitude of the model's suppression at
2.4 GHz less the chain's, and wanted_agree_db the same for the wanted
sideband. model_agree gives every high-band point the parameters of its one
point, so that the model at 2.4 GHz reads them without interpolating. The
model's parameters and their derivation are in the model document.

The chain run of model_agree settles 30 ns where bench/chain.sp then settled 90 ns,
because no mismatch offset drifts at a nominal corner. With 30 ns the chain's
suppression moved by 0.001 dB at typical, 0.02 dB at slow and 0.50 dB at fast
(78.26 to 77.76 dBc, near the numerical floor) against whole bench runs with
90 ns made on the same tree.

Until the split the model bench was one bench, whose 2.4 GHz point rode on
the chain run, so that the mixer fault reran a transistor chain at every
corner. Table 11 gives the figures of both forms and their CPU time. The
single bench ran as ``signoff sim signoff/haute_quad.toml model --corner
typical,slow,fast -j 1`` on the tree of commit abddbb1, and the two benches
as ``signoff sim signoff/haute_quad.toml model --corner typical,slow,fast``
and the same for model_agree, on the draft of the commit that carries this
section, all on 2026-12-22 on a machine shared with other simulations. The
CPU time is that of the command, its runs included.

.. list-table:: Table 11. Model bench figures before and after the split
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - flat_low_db
     - flat_high_db
     - chain ssb_dbc
     - model ssb_dbc
     - ssb_agree_db
     - CPU time
   * - typical, one bench
     - 0.090
     - 1.098
     - 57.184
     - 57.346
     - 0.162
     - 206 s (chain 110 s)
   * - typical, split
     - 0.090
     - 1.096
     - 57.184
     - 57.346
     - 0.162
     - model 101 s, model_agree 103 s
   * - slow, one bench
     - 0.101
     - 1.179
     - 51.989
     - 52.499
     - 0.510
     - 226 s (chain 123 s)
   * - slow, split
     - 0.101
     - 1.177
     - 51.989
     - 52.499
     - 0.510
     - model 159 s, model_agree 144 s
   * - fast, one bench
     - 0.076
     - 1.055
     - 77.757
     - 76.486
     - 1.271
     - 220 s (chain 122 s)
   * - fast, split
     - 0.075
     - 1.054
     - 77.757
     - 76.486
     - 1.271
     - model 128 s, model_agree 151 s

model_agree gives the suppression of the chain and of the model, and so the
agreement, exactly as the single bench did, and a wanted-level disagreement
of 0.054, 0.109 and 0.047 dB (typical, slow, fast). The flatness moved by at
most 0.002 dB, because the model bench's 2.4 GHz point now settles 3 ns like
the others. The model's own suppression and feedthrough at 2.4 GHz in the
model bench, which no row reads, moved more (56.33 against 57.35 dBc and
-77.6 against -56.7 dBc at typical), since its LO phase and carrier offsets
now come from that short run. The CPU times of the split benches were taken
while other simulations ran, and the block runs took 90 to 147 s against 85
to 94 s before, so the times compare within each run only.

With the two-stage limiter the row failed at fast in the clean-clone CI of
commit fa207af: 26.759 dB, the chain at 69.779 dBc and the model at 96.538.
The model took its quadrature from the limiter output voltages, whose
fundamentals at fast were 0.001 degree from quadrature while the quads
converted with 0.020 degree. It now takes it from the quads' switching
functions (model document, section 3; design note "Model LO quadrature at the
quads"). Table 11a gives model_agree before and after, each run as
``signoff sim signoff/haute_quad.toml model_agree --corner CORNER`` on
2026-12-23, before on the tree of commit fa207af and after on the draft of
the commit that carries this paragraph.

.. list-table:: Table 11a. model_agree with the quadrature from the limiter outputs and from the quads
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - chain ssb_dbc
     - model ssb_dbc, limiter outputs
     - ssb_agree_db
     - model ssb_dbc, quads
     - ssb_agree_db
   * - typical
     - 59.215
     - 60.670
     - 1.455
     - 59.382
     - 0.167
   * - slow
     - 55.385
     - 56.533
     - 1.148
     - 56.000
     - 0.615
   * - fast
     - 69.779
     - 96.538
     - 26.759
     - 71.734
     - 1.955

These runs read the chain over two baseband periods. With the one-period
window of section 4, the clean-clone CI of commit 5c23d10 gave 0.201, 0.616
and 2.176 dB at typical, slow and fast, and flatness of 0.127 to 0.137 dB
(low band) and 1.344 to 1.520 dB (high band).

With the mixer output loaded by 1 pF (the planted fault) the model bench
gave flat_high_db of 4.349, 4.219 and 4.395 dB at typical, slow and fast,
against 1.096, 1.177 and 1.054 dB without it, so flatness_high catches the
fault at every corner with the block runs alone. flat_low_db rose to 1.938,
2.388 and 1.500 dB, inside its 3 dB. These runs were ``signoff sim
signoff/haute_quad.toml model --corner typical,slow,fast -j 1`` on a copy of
the draft of the commit that carries this section with
tests/faults/mixer_output_load.patch applied, on 2026-12-22, and took 99 to
169 s of CPU time a corner. The faults check of ``signoff run`` itself was
not run, because without the spec check beside it its clean comparison runs
every row again.

11. Model records
=================

The records of this section run outside CI, from records/haute_quad.toml, a
configuration of kind models that includes the locked corners and lists the
cells of the sign-off configuration, the extracted lo_core among them. Each of
its benches is a command bench (records/trim.py and records/model.py) that
simulates the cells through the header and netlist of its corner and sample,
derives its transistor decks from bench/chain.sp as the model bench does, and
ends with its CPU line. Every figure below was run on 2026-12-22 on the
working tree over commit f84e2bc, with ``make -o layout`` so that the layout
then built was used as it stood.

Table 12 lists the targets.

.. list-table:: Table 12. Record targets
   :header-rows: 1
   :widths: 18 52 30

   * - Target
     - Runs
     - Results under build/records
   * - ``make trim-record``
     - trim_rank at typical, 30 samples (-j 3), then trim at typical, 30
       samples (-j 1), of which the worst three by rank are trimmed
     - trim/trim.csv, trim/summary.txt
   * - ``make model-sweep``
     - model_sweep at ``SWEEP_CORNERS`` (typical, slow and fast) and plo of
       -6 and 0 dBm, one run at a time
     - sweep/sweep.csv, sweep/figures.csv
   * - ``make two-tone``
     - two_tone at typical
     - two_tone/spectrum.csv, two_tone/figures.csv

11.1 Feedthrough trim
---------------------

The samples are ranked first. trim_rank takes the chain deck of each sample
to its operating point with the baseband at its common mode, and again with
the I pair stepped by 0.2 V. The collector currents of the Gm devices give the
Gm DC difference of each cell and the Gm transconductance, and the bench prints
the feedthrough that the model would give from these two offsets alone, their
root sum of squares over the Gm current at 400 mV (ft_dc_dbc). The rank costs
about 4 s of CPU time a sample, but it leaves out every carrier source other
than the Gm DC differences, so the three worst by rank need not be the three
worst of the chain. Over the 30 samples the Gm DC differences have a sigma of
3.75 uA on I and 3.52 uA on Q, and ft_dc_dbc runs from -70.1 to -43.3 dBc
(median -49.0 dBc). Adding the trim DAC changed the mismatch draws, so seed N
here is not sample N of the record in section 9.

For each selected seed, trim then runs:

1. the model bench's chain point (the chain to the end of its window, then the
   stepped windows with the Gm currents saved), from which the model's
   parameters at 2.4 GHz are derived as the model bench derives them; the
   chain's own window gives the untrimmed figures at 27 C,
2. bench/trim_dac.sp on the same header, which gives the sink current of every
   code of the four arrays at that corner, sample and temperature,
3. the model at codes (0, 0), (16, 0) and (0, 16), whose carrier phasors give
   the carrier change per ampere of each path; the real I and Q currents that
   null the carrier are solved from them, and each is rounded to the code whose
   measured current change is nearest,
4. the model at the found code, which is its prediction,
5. transistor chain runs at the found code at 27 C, and at code 0 and the found
   code at -40 and 105 C on a copy of the header with only its temperature
   changed, so that process, supply and mismatch draws stay those of the sample.

The DAC deck draws the mismatch of its devices in another order than the
chain does. At seed 29 one chain operating point with every array at code 31
gave 60.69 to 60.92 uA, against 59.89 to 60.24 uA from the DAC deck.

Table 13 gives the record. The feedthrough is relative to the wanted sideband,
the code is I then Q, and the unit is the mean code-1 current of the four
arrays.

.. list-table:: Table 13. Trim record at the typical corner, trimmed at 27 C
   :header-rows: 1
   :widths: 8 10 9 9 10 10 10 10 12 12

   * - Seed
     - Rank, ft_dc_dbc
     - Code
     - Unit
     - 27 C before
     - 27 C after
     - Model after
     - Suppression before, after
     - -40 C before, after
     - 105 C before, after
   * - 24
     - 1, -43.29
     - +4, -3
     - 1.564 uA
     - -44.20
     - -60.42
     - -67.60
     - 61.86, 61.99
     - -46.48, -59.87
     - -42.26, -61.09
   * - 29
     - 2, -43.45
     - +1, -4
     - 1.963 uA
     - -42.45
     - -53.91
     - -60.39
     - 53.96, 53.67
     - -44.54, -53.81
     - -40.31, -53.77
   * - 12
     - 3, -44.19
     - -6, -3
     - 1.484 uA
     - -42.07
     - -57.26
     - -67.81
     - 46.42, 46.50
     - -43.75, -60.73
     - -40.44, -53.92

The code found at 27 C lowers the transistor feedthrough by 11.5 to 16.2 dB
there, and by 9.3 to 18.8 dB at -40 and 105 C, so every trimmed sample stays
at -53.7 dBc or below across temperature. Untrimmed, the feedthrough rises by
1.6 to 2.1 dB from 27 to 105 C and falls by 1.7 to 2.3 dB at -40 C. The
trimmed figure moves by 0.1 dB (seed 29), 1.2 dB (seed 24) and 6.8 dB (seed
12, from -60.7 dBc at -40 C to -53.9 dBc at 105 C) over temperature. The trim
moves the suppression by at most 0.29 dB.
The transistor residual at 27 C lies 6.5 to 10.6 dB above the model's
prediction, because the model's carrier offsets differ from the chain's by a
few microamperes (design note "Trim residual left by the model's carrier
offsets"). The unit of seed 29, 1.963 uA, is above the 1.95 uA of the
project's step row, which is checked without mismatch (design note "Trim DAC
unit under mismatch").

The record took 113 s of CPU time to rank and 4233 s to search and check,
1332 to 1513 s for each trimmed sample, of which the six transistor chain runs
took 185 to 303 s each. Its 72 CPU-minutes are above the 60 that it was
planned for.

11.2 Band sweeps
----------------

model_sweep derives the model's parameters from the model bench's block runs at
its corner, its 2.4 GHz point riding on a transistor chain run as in
model_agree, with the chain deck's LO power set to ``plo`` (``--at plo=-6,0``),
and then runs the model at the model bench's sweep frequencies, seven in the low
band and eight in the high band, with 30 ns of settle and three periods of the
60 MHz baseband. The extraction here keeps the chain bench's settle (70 ns).
Each run writes one row a frequency to sweep.csv. The model's
carrier comes from the offsets that the extraction finds, so its feedthrough
is that of the model and not of the chain (-57.2 dBc against -88.5 dBc at
typical without mismatch).

Table 14 gives the figures of each run. flat_low_db and flat_high_db are the
largest less the smallest wanted-sideband level of each band, the suppression
is the least of each band, and the chain's suppression is that of the
transistor chain run of the extraction. The run at fast and 0 dBm stopped in
one of its block runs (design note "Model bench stopped at 1.5 GHz in the high
band at fast and 0 dBm") and has no figures. The typical runs come from ``make
-o layout model-sweep SWEEP_CORNERS=typical``, and the slow and fast runs from
``make -o layout model-sweep SWEEP_CORNERS=slow,fast
SWEEP_RECORD=build/records/sweep_corners``, which stopped there, so only the
typical runs are joined in build/records/sweep/sweep.csv. Both used the
extracted lo_core as the working tree held it. At 0 dBm the transistor chain's
suppression at 2.4 GHz is 6.2 dB lower than at -6 dBm at typical and 5.4 dB
lower at slow.

.. list-table:: Table 14. Model band sweeps
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner, LO
     - flat_low_db
     - flat_high_db
     - Least suppression, low band (dBc)
     - Least suppression, high band (dBc)
     - Largest model feedthrough (dBc)
     - Chain suppression at 2.4 GHz (dBc)
     - CPU time
   * - typical, -6 dBm
     - 0.090
     - 1.097
     - 45.92
     - 49.88
     - -57.13
     - 57.19
     - 301 s
   * - typical, 0 dBm
     - 0.080
     - 1.038
     - 46.12
     - 46.52
     - -56.66
     - 50.94
     - 331 s
   * - slow, -6 dBm
     - 0.101
     - 1.179
     - 47.82
     - 48.41
     - -58.35
     - 51.97
     - 334 s
   * - slow, 0 dBm
     - 0.094
     - 1.132
     - 45.49
     - 42.35
     - -57.94
     - 46.59
     - 345 s
   * - fast, -6 dBm
     - 0.076
     - 1.055
     - 44.09
     - 50.48
     - -56.61
     - 78.26
     - 351 s
   * - fast, 0 dBm
     - stopped
     -
     -
     -
     -
     -
     -

Table 15 gives the model at typical at every sweep frequency. The model's
feedthrough stays within -57.22 to -57.13 dBc at -6 dBm and -56.76 to -56.66 dBc
at 0 dBm over both bands. Between the band points the model draws the LO
phase error in straight lines, so the suppression there shows the trend only.

.. list-table:: Table 15. Model at the typical corner
   :header-rows: 1
   :widths: 12 16 18 18 18 18

   * - Band
     - LO frequency
     - Wanted at -6 dBm LO
     - Wanted at 0 dBm LO
     - Suppression at -6 dBm LO
     - Suppression at 0 dBm LO
   * - low
     - 0.3 GHz
     - -3.856 dBm
     - -3.863 dBm
     - 45.92 dBc
     - 46.12 dBc
   * - low
     - 0.5 GHz
     - -3.861 dBm
     - -3.865 dBm
     - 49.90 dBc
     - 50.72 dBc
   * - low
     - 0.7 GHz
     - -3.869 dBm
     - -3.871 dBm
     - 57.74 dBc
     - 61.61 dBc
   * - low
     - 0.9 GHz
     - -3.879 dBm
     - -3.877 dBm
     - 64.19 dBc
     - 58.00 dBc
   * - low
     - 1.1 GHz
     - -3.901 dBm
     - -3.899 dBm
     - 58.04 dBc
     - 52.16 dBc
   * - low
     - 1.3 GHz
     - -3.923 dBm
     - -3.921 dBm
     - 54.47 dBc
     - 48.69 dBc
   * - low
     - 1.5 GHz
     - -3.946 dBm
     - -3.942 dBm
     - 51.94 dBc
     - 46.22 dBc
   * - high
     - 1.5 GHz
     - -3.924 dBm
     - -3.917 dBm
     - 58.36 dBc
     - 60.93 dBc
   * - high
     - 2.0 GHz
     - -4.032 dBm
     - -4.024 dBm
     - 73.11 dBc
     - 58.99 dBc
   * - high
     - 2.4 GHz
     - -4.118 dBm
     - -4.109 dBm
     - 57.34 dBc
     - 51.24 dBc
   * - high
     - 3.0 GHz
     - -4.259 dBm
     - -4.223 dBm
     - 49.88 dBc
     - 46.52 dBc
   * - high
     - 3.5 GHz
     - -4.449 dBm
     - -4.405 dBm
     - 51.87 dBc
     - 49.59 dBc
   * - high
     - 4.0 GHz
     - -4.639 dBm
     - -4.588 dBm
     - 54.47 dBc
     - 54.38 dBc
   * - high
     - 4.5 GHz
     - -4.830 dBm
     - -4.771 dBm
     - 58.21 dBc
     - 66.00 dBc
   * - high
     - 5.0 GHz
     - -5.022 dBm
     - -4.955 dBm
     - 64.93 dBc
     - 60.78 dBc

11.3 Two-tone runs
------------------

two_tone derives the model's parameters at typical and -6 dBm LO as
model_sweep does, then runs the model at the chain's 2.4 GHz LO under three
baseband stimuli, each an SSB drive with I = cos and Q = sin from 50 ohm a
pin:

- one tone at 60 MHz and 400 mV peak, the chain's stimulus, over three
  baseband periods after 30 ns, for the tone at f_LO - 3 f_BB
  (counter-intermodulation, cim3_dbc),
- tones at 50 and 70 MHz of 200 mV peak each (400 mV peak composite),
- tones at 50 and 70 MHz of 400 mV peak each.

The two-tone runs settle for 30 ns and are measured over 100 ns, which holds
whole periods of the 10 MHz grid on which the tones, their third-order products
at f_LO + 30 MHz and f_LO + 90 MHz, and the LO all lie. The output intercept
is the weaker wanted tone plus half its distance to the stronger of the two
products. spectrum.csv holds the level of every grid frequency from 2.0 to
2.8 GHz for both pairs.

Table 16 gives the figures, the tone being the weaker of the two wanted tones
at the output. The model's counter-intermodulation is 10.6 dB
below the chain's, so the two-tone figures of the model are optimistic by a
similar amount (design note "Model counter-intermodulation against the
chain").

.. list-table:: Table 16. Model under one and two tones, typical, 2.4 GHz LO at -6 dBm
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stimulus
     - Tone
     - Third-order product
     - Output intercept
   * - one tone, 400 mV peak, model
     -
     - -51.89 dBc at f_LO - 3 f_BB
     -
   * - one tone, 400 mV peak, transistor chain
     -
     - -41.27 dBc at f_LO - 3 f_BB
     -
   * - two tones, 200 mV peak each
     - -10.05 dBm
     - -39.41 dBc
     - 9.66 dBm
   * - two tones, 400 mV peak each
     - -4.77 dBm
     - -28.38 dBc
     - 9.42 dBm

The run took 253 s of CPU time, of which 247 s are the block runs of the
extraction.

11.4 Not run
------------

The trim record was run at typical only and trimmed three of the 30 samples.
The model's prediction was made at 27 C only, because a prediction at -40 and
105 C would need the extraction at those temperatures. Neither the trim nor
the two-tone runs were made at 0 dBm LO, at slow or at fast, and the two-tone
figures were not compared with a transistor two-tone run. No figure of this
section is checked by CI.
