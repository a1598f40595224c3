=====================================
haute-quad datasheet
=====================================

1. Description
==============

haute-quad is a quadrature upconversion modulator hard macro on IHP SG13G2
for the transmit path of an industrial radio. It mixes differential I and Q
baseband signals onto a local oscillator of 0.3 to 5 GHz in two bands and
drives the wanted sideband single-ended into 50 ohm. It runs from 3.0 to
3.6 V over -40 to 105 C, and every figure of section 5 is taken untrimmed.

The LO is split into quadrature by a three-stage RC polyphase filter driven
on its I inputs only. In that drive the filter's outputs are in quadrature
for any absolute R and C and differ only in amplitude. A two-stage limiting
amplifier on each of I and Q removes the amplitude difference and keeps the phase, so
the quadrature error is set by matching alone. Two Gilbert cells with
resistive emitter degeneration share one pair of 100 ohm loads, and an
active balun with no inductor drives the output. Every bipolar stage runs
from an internal 2.75 V rail, which keeps each npn13G2 below 1.5 V collector
to emitter over the supply range, while the supply ramps up, on a step from
3.0 to 3.6 V in 0.1 us and on the return from a dip to 2.0 V. The rail is
disabled below about 2.75 V and whenever it drops out, and it then comes back
through its soft start.

A serial register in a 1.2 V logic domain sets four binary current sinks on
the Gm collectors, so that the carrier feedthrough of one part can be nulled
after test. The register wakes in reset, which leaves the sinks off.

2. Block diagram
================

The blocks and their signal flow are shown below. Each block is one SPICE
subcircuit under circuit/, and the register is SystemVerilog under rtl/.

::

  lop/lon --> lo_buffer --> ppf (3 stages, band switches) --+--> limiter I --> quad I --+
  (100 ohm)                (Q inputs tied)                   +--> limiter Q --> quad Q --+
  bbip/bbin ------------------------------------------------------> Gm I ---+           |
  bbqp/bbqn ------------------------------------------------------> Gm Q ---+-- 100 ohm loads --> balun --> rfout
                                                                            |
  trim_sclk/sdi/senb/rstn --> trim_reg (vddl) --> 20 enables --> trim_dac --+ (Gm collectors)
  vddl --> trim_por --> trim_reg reset
  iref --> bias (PTAT + constant, start-up) --> rail (VR 2.75 V) --> every bipolar block, trim_dac unit
  band --> band decoder --> ppf switches

Table 1 lists the blocks.

.. list-table:: Table 1. Blocks
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - bias
     - PTAT core with its own start-up, iref mirror, cascoded PMOS current
       outputs, rail reference, 1.5 V baseband common mode, PTAT unit
       current of the trim DAC
   * - rail
     - 2.75 V regulator (VR) with a thick-oxide PMOS pass device, a
       cascode-compensated error amplifier and soft start, enabled by the
       reference and iref together, with an undervoltage lockout and a
       dropout detector that disable it
   * - lo_buffer
     - 100 ohm termination and emitter followers
   * - lo_core
     - polyphase filter with its band switches and decoder, and both
       limiters. This core is drawn, and every bench simulates its
       extraction
   * - mixer
     - two Gilbert cells on shared 100 ohm loads
   * - balun
     - differential to single-ended stage, cascoded common-emitter output
       with 50 ohm back-termination
   * - trim_dac
     - four arrays of binary current sinks (1.5 uA to 24 uA cells) on the Gm
       collectors, switched by thin-oxide devices from vddl
   * - trim_por
     - power-on reset of the register on vddl
   * - trim_reg
     - twelve-bit serial register that drives the twenty enables

3. Pins
=======

Table 2 lists the pins of the macro. The SPICE subcircuit haute_quad holds
the analog core and takes the register's twenty enables as ports, because
the register and its power-on reset are placed beside the core by the
digital flow.

.. list-table:: Table 2. Pins
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Type
     - Description
   * - vcc
     - supply
     - 3.0 to 3.6 V
   * - gnd
     - supply
     - ground and substrate
   * - lop, lon
     - input
     - LO from a 100 ohm differential source, -6 to 0 dBm, AC-coupled
       outside the macro through at most 1 nF a side. The on-chip 100 ohm
       termination has its centre tap at 2.70 V
   * - bbip, bbin, bbqp, bbqn
     - input
     - baseband, 400 mV peak differential per pair from 100 ohm sources,
       DC-coupled at 1.5 V. Each input is also held at 1.5 V inside
       through 5 kohm
   * - iref
     - input
     - 100 uA into the pin, which sits near 0.9 V
   * - band
     - input
     - 0 V selects the low band (0.3 to 1.5 GHz) and VCC the high band
       (1.5 to 5 GHz)
   * - rfout
     - output
     - single-ended into 50 ohm, AC-coupled outside the macro
   * - vddl
     - supply
     - 1.08 to 1.32 V for the trim register and its power-on reset
   * - trim_rstn
     - input
     - asynchronous reset of the register, low active
   * - trim_senb
     - input
     - frame enable, low active. Its rising edge copies a complete frame
   * - trim_sclk
     - input
     - shift clock, rising edge, at most 10 MHz
   * - trim_sdi
     - input
     - serial data, most significant bit first

With bbq lagging bbi by 90 degrees the wanted sideband is f_LO + f_BB.

4. Operating conditions
=======================

4.1 Absolute maximum ratings
----------------------------

Table 3 gives the largest stresses that were simulated with every npn13G2
held below 1.5 V collector to emitter. Nothing beyond them was run, so they
are also the ratings.

.. list-table:: Table 3. Absolute maximum ratings
   :header-rows: 1
   :widths: 26 34 40

   * - Parameter
     - Rating
     - Run
   * - VCC
     - 3.6 V, ramped from 0 V in 0.1 to 10 us, iref before or after VCC,
       stepped from 3.0 to 3.6 V in 0.1 us, and back from a 2 us dip to
       2.0 V in 0.2 us or at 0.36 V/us
     - rows vce_limit and vce_limit_cold_high_supply (ramp bench, fast
       corner and slow process at -40 C and 3.6 V), supply_step_vce and
       the three supply_dip rows (supply bench, every corner, fast process
       at 105 C and 3.0 V, slow process at -40 C and 3.6 V)
   * - vddl
     - 1.32 V
     - every bench at the fast corner
   * - LO input
     - 0 dBm from 100 ohm, coupling capacitors of at most 1 nF a side
     - lo rows at 0 dBm, ramp bench (1 nF)
   * - Baseband
     - 1.0 V peak differential per pair at a common mode of 1.5 to 1.7 V
     - row p1db_vce_cold_high_supply and ``make drive-edge`` (bench
       document, section 7)
   * - Temperature
     - -40 to 105 C
     - slow and fast corners

In the clean-clone CI of commit 11b819c (Table 5) the largest Vce of any
npn13G2 was 1.347 V on the supply step (fast corner), 1.347 V on the dips
(slow corner), 1.252 V on the dips from 3.0 V at ff and 105 C, and 1.337 V
on the dips from 3.6 V at ss and -40 C.

4.2 Recommended operating conditions
------------------------------------

Table 4 gives the conditions under which section 5 holds. Each range is
covered by the runs named beside it.

.. list-table:: Table 4. Recommended operating conditions
   :header-rows: 1
   :widths: 26 34 40

   * - Parameter
     - Range
     - Run
   * - VCC
     - 3.0 to 3.6 V
     - slow (3.0 V) and fast (3.6 V) corners of every row
   * - vddl
     - 1.08 to 1.32 V
     - slow and fast corners
   * - Temperature
     - -40 to 105 C
     - slow (-40 C) and fast (105 C) corners, typical at 27 C
   * - LO frequency, band = 0
     - 0.3 to 1.5 GHz
     - rows lo_phase_low and lo_amplitude_low, flatness_low
   * - LO frequency, band = VCC
     - 1.5 to 5 GHz
     - rows lo_phase_high and lo_amplitude_high, flatness_high
   * - LO power
     - -6 to 0 dBm
     - lo rows at -6 and 0 dBm
   * - Baseband
     - 400 mV peak differential per pair, 1.5 V common mode, 100 ohm
       sources
     - chain bench, every row
   * - iref
     - 100 uA
     - every bench
   * - Load
     - 50 ohm through an external coupling capacitor
     - every bench
   * - trim_sclk
     - at most 10 MHz
     - rows flow_slack_slow and flow_slack_fast

4.3 Supply monitor
------------------

The rail is disabled, with VR pulled down by the load and its soft start
reset, while VCC is below the lockout of Table 4a, and also whenever the
rail drops out and its error amplifier pulls the pass gate near ground. It
then restarts at the soft start's pace. At typical, VR is within 1 % of its
value 14.3 us after VCC's return from a dip to 2.0 V in 0.2 us (the supply
bench's second analysis, commit de2849a). In a sustained brownout just
above the lockout the rail restarts repeatedly. The lockout has no
hysteresis. Table 4a gives the threshold, the VCC at which the lockout's
output falls 0.6 V below VCC, from a DC sweep of VCC from 3.3 to 2.5 V on
the bias and rail cells with a 52 ohm load on VR, run on 2026-12-23 at
commit de2849a.

.. list-table:: Table 4a. Undervoltage lockout threshold
   :header-rows: 1
   :widths: 25 25 25 25

   * - Models
     - -40 C
     - 27 C
     - 105 C
   * - tt, typical passives
     - 2.74 V
     - 2.74 V
     - 2.75 V
   * - ss, wcs passives and HBT
     - 2.77 V
     - 2.78 V
     - 2.80 V
   * - ff, bcs passives and HBT
     - 2.70 V
     - 2.70 V
     - 2.70 V

5. Electrical characteristics
=============================

Table 5 is the specification table of the sign-off run of ``make check`` in
the clean-clone CI of commit 11b819c on 2026-12-23 at 21:50 UTC, made into
this table by tools/results_table.py. Every row is run at the typical, slow
and fast corners of Table 11 unless its corner column says otherwise, and
rows with mismatch report the worst of five fixed-seed samples at each
corner. Every row of the specification is met. Two rows of the project's own
on the trim arrays miss (section 9). The source column says whether a figure
comes from the Verilog-A model, from transistor-level schematics with
lo_core extracted from its layout, from the register's RTL in Icarus or
from the routed register.

.. include:: datasheet_table.rst

The model carries the records that are too long for transistors, made by the
make targets named in Table 6 outside CI on the working tree over commit f84e2bc
(bench document, section 11). Its parameters come from transistor block runs
at the same corner, with lo_core extracted. Table 6 gives their main figures
at the typical corner and 2.4 GHz LO unless the row says otherwise. The
counter-intermodulation of the model is 10.6 dB lower than the transistor
chain's, so the model's two-tone figures are optimistic (design note "Model
counter-intermodulation against the chain"), and the chain's own figure is
given beside it.

.. list-table:: Table 6. Records on the model, typical corner
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Run
   * - wanted-sideband spread, low band, -6 / 0 dBm LO
     - 0.09 / 0.08 dB
     - ``make model-sweep``
   * - wanted-sideband spread, high band, -6 / 0 dBm LO
     - 1.10 / 1.04 dB
     - ``make model-sweep``
   * - least sideband suppression over the sweep, low band, -6 / 0 dBm LO
     - 45.9 / 46.1 dBc
     - ``make model-sweep``
   * - least sideband suppression over the sweep, high band, -6 / 0 dBm LO
     - 49.9 / 46.5 dBc
     - ``make model-sweep``
   * - counter-intermodulation at f_LO - 3 f_BB, 60 MHz, 400 mV peak
     - -51.9 dBc (model), -41.3 dBc (transistor chain)
     - ``make two-tone``, chain bench at typical
   * - output IP3, tones at 50 and 70 MHz of 200 mV peak each
     - 9.7 dBm
     - ``make two-tone``
   * - output IP3, tones at 50 and 70 MHz of 400 mV peak each
     - 9.4 dBm
     - ``make two-tone``

The chain bench prints the counter-intermodulation on transistors at every
corner (cim3_dbc, which no row holds). In the run of Table 5 it was -41.3 dBc
at typical, -39.3 dBc at slow and -43.6 dBc at fast.

6. Typical curves
=================

The curves below are drawn by tools/plots.py (``make plots``) from the runs
that each caption names, and every plot prints its run under the axes. They
are generated files.

.. figure:: plot_band_sweep.png

   Figure 1. Wanted sideband and sideband suppression across both bands from
   the model at the typical corner, -6 and 0 dBm LO (``make model-sweep``).

.. figure:: plot_lo_phase.png

   Figure 2. LO quadrature phase error at the limiter outputs against LO
   frequency, at the band points of the lo rows, three corners and both LO
   powers, without mismatch (sign-off run of Table 5).

.. figure:: plot_compression.png

   Figure 3. Wanted sideband against baseband drive at 2.4 GHz LO, three
   corners, with the small-signal line of each (p1db bench of the sign-off
   run of Table 5).

.. figure:: plot_two_tone.png

   Figure 4. Output spectrum of the model at 2.4 GHz LO under two baseband
   tones at 50 and 70 MHz (``make two-tone``).

.. figure:: plot_trim.png

   Figure 5. Carrier feedthrough before and after trim of the three worst of
   30 mismatch samples, trimmed at 27 C and held at -40 and 105 C, from
   transistor chain runs (``make trim-record``).

.. figure:: lo_core_layout.png

   Figure 6. Layout of lo_core, the polyphase filter and both limiters,
   659.6 by 284.3 um (``make layout-png``).

7. Feedthrough trim
===================

7.1 Register
------------

The register is written in twelve-bit frames while trim_senb is low, most
significant bit first, and the rising edge of trim_senb copies a frame of
exactly twelve bits into the code register. A frame of any other length
leaves the code as it was. Table 7 gives the frame. The register's design,
testbench and flow are described in the trim register document.

.. list-table:: Table 7. Trim frame
   :header-rows: 1
   :widths: 16 22 62

   * - Frame bits
     - Field
     - Meaning
   * - 11
     - i_sign
     - 0 puts the I magnitude on the p array (en_ip), 1 on the n array (en_in)
   * - 10 to 6
     - i_magnitude
     - I sink current in 1.5 uA units, 0 to 31
   * - 5
     - q_sign
     - 0 puts the Q magnitude on the p array (en_qp), 1 on the n array (en_qn)
   * - 4 to 0
     - q_magnitude
     - Q sink current in 1.5 uA units, 0 to 31

Table 8 gives the timing that a host must meet.

.. list-table:: Table 8. Host timing
   :header-rows: 1
   :widths: 70 30

   * - Parameter
     - Limit
   * - trim_sclk period
     - at least 100 ns
   * - trim_sdi setup before, hold after a rising trim_sclk edge
     - at least 20 ns, 10 ns
   * - trim_senb falling to the first rising trim_sclk edge
     - at least 25 ns
   * - last rising trim_sclk edge to trim_senb rising
     - at least 100 ns
   * - trim_senb rising to the next rising trim_sclk edge
     - at least 50 ns

The register is reset by trim_rstn, which an on-chip pull-down holds low when
the pin is open, and by the power-on reset on vddl. In the trim_por bench the
reset is held for at least 1.66 us after vddl passes 0.7 V, on ramps of 1 us
and 1 ms and after a dip to 0.5 V, and an open trim_rstn stays below 0.17 V
(rows trim_por_width and trim_rstn_open of Table 5).

7.2 Sink arrays
---------------

Each of the four arrays sinks 0 to 31 units from one Gm collector node. The
unit copies the PTAT core current, delta-Vbe over rppd, so that it follows the
Gm offset that it cancels over temperature and process. Table 9 gives the
trim_dac bench at the three corners, from the sign-off run of Table 5.

.. list-table:: Table 9. Sink arrays
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Typical
     - Slow
     - Fast
   * - least span of the four arrays, code 0 to 31
     - 46.9 uA
     - 33.2 uA
     - 64.8 uA
   * - smallest step between adjacent codes
     - 1.51 uA
     - 1.07 uA
     - 2.08 uA
   * - largest step between adjacent codes
     - 1.52 uA
     - 1.08 uA
     - 2.11 uA

The span at slow and the step at fast miss the project's rows of 40 uA and
1.95 uA (section 9), because the unit moves to 0.71 and 1.38 of its typical
value there. The offset moves in the same ratio, so the span stays 31 units
of the offset's own scale.

7.3 Trim search and results
---------------------------

A part is trimmed on the model. ``make trim-record`` extracts the model at the
part's corner and mismatch sample, measures its carrier phasor at three codes,
solves the two linear components for the I and Q codes, and checks the code
with a transistor chain run. Table 10 gives the three worst of 30 mismatch
samples at the typical corner, ranked by their Gm DC differences, trimmed at
27 C and then held at -40 and 105 C. Every figure is the transistor chain's
carrier feedthrough relative to the wanted sideband.

.. list-table:: Table 10. Feedthrough before and after trim
   :header-rows: 1
   :widths: 10 12 13 13 13 13 13 13

   * - Sample seed
     - Code (I, Q)
     - 27 C before
     - 27 C after
     - -40 C before
     - -40 C after
     - 105 C before
     - 105 C after
   * - 24
     - +4, -3
     - -44.2 dBc
     - -60.4 dBc
     - -46.5 dBc
     - -59.9 dBc
     - -42.3 dBc
     - -61.1 dBc
   * - 29
     - +1, -4
     - -42.5 dBc
     - -53.9 dBc
     - -44.5 dBc
     - -53.8 dBc
     - -40.3 dBc
     - -53.8 dBc
   * - 12
     - -6, -3
     - -42.1 dBc
     - -57.3 dBc
     - -43.8 dBc
     - -60.7 dBc
     - -40.4 dBc
     - -53.9 dBc

The trim lowers the feedthrough by 11.5 to 16.2 dB at 27 C, and the trimmed
parts stay at -53.7 dBc or below from -40 to 105 C. The trim moves the
sideband suppression by at most 0.29 dB. The transistor residual lies 6.5 to
10.6 dB above the model's prediction, because the model's carrier offsets
differ from the chain's by a few microamperes, so a second search step on
transistors would lower it further.

8. Verification summary
=======================

Table 11 gives the corners at which every row of Table 5 is run. The slow
corner is cold at the lowest supply and the fast corner hot at the highest,
and the passives and the npn13G2 model sets move with the transistors.

.. list-table:: Table 11. Corners
   :header-rows: 1
   :widths: 16 16 14 14 20 20

   * - Corner
     - MOS
     - VCC
     - vddl
     - Temperature
     - R, C and npn13G2
   * - typical
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 3.6 V
     - 1.32 V
     - 105 C
     - bcs

The rows of sideband suppression, carrier feedthrough and LO phase with
mismatch hold in five fixed-seed mismatch samples at each corner. A record of
30 samples at typical (bench document, section 9) gave a worst suppression of
41.0 dBc and a worst feedthrough of -41.2 dBc, made before the trim DAC was
added. ``make crossings`` runs the shortest bench of each block at the
crossings of the ranges (slow process cold at high supply, fast process hot at
low supply, and passives against transistors), also before the trim DAC. Every
row held there except the stability bench's operating point at
slow_fast_passives, which is listed in section 9 (bench document, section 6).

lo_core is drawn by layout/lo_core.py and signed off alone by
signoff/lo_core.toml (DRC with the kit's deck, LVS against its schematic, its
extraction and one row). Every transistor bench simulates its extraction. The
register passes its self-checking Icarus testbench and its reset test, and the
kit's stock OpenROAD flow routes it with no violation and positive slack at
the slow and fast Liberty corners with a 5 % derate.

Four faults are planted in CI, each a patch that signoff applies to a copy of
the project. Table 12 lists them with the row that catches each.

.. list-table:: Table 12. Planted faults
   :header-rows: 1
   :widths: 26 44 30

   * - Fault
     - Slip
     - Caught by
   * - ppf_stage2_rotation
     - filter stage 2 wired with the opposite rotation, schematic and layout
     - lo_core_phase_high (signoff/lo_core.toml)
   * - q_output_wires
     - the Q limiter's output wires drawn 300 um longer than I's
     - lo_core_phase_high (signoff/lo_core.toml)
   * - mixer_output_load
     - 1 pF on a mixer output where a 10 fF wire load was meant
     - flatness_high, through the model
   * - trim_reg_frame_check
     - the register copies a frame of any length
     - logic_bench

9. Known limits
===============

Every item below is on the project's pending list, signoff/pending, which
every check prints.

- The trim arrays' span at slow (33.2 uA) and largest step at fast (2.11 uA)
  miss the project's rows trim_dac_range and trim_dac_step_max, because the
  unit follows the PTAT core current (section 7.2).
- The chain bench's 4 ps step moves the feedthrough and suppression of some
  mismatch samples by 0.12 to 0.18 dB when halved, over the project's 0.1 dB
  rule, at figures far inside their limits (bench document, section 5).
- At the crossing corner slow_fast_passives the stability bench's operating
  point does not converge, so the loop margins are not measured there.
- The p1db bench's 25 ns settle, tripled, moves the compression point by
  0.0134 dB at slow, over the 0.01 dB rule, 1.5 dB inside its row (design
  note "Compression point settle at the slow corner").
- The nominal LO phase error at 2.4 GHz is 0.113 degree at typical and
  0.173 degree at slow, against the aim of under 0.1 degree. Under mismatch
  its sigma over 100 seeds is 0.286 and 0.296 degree and its worst 0.954
  degree, against the 1.5 degree row (design note "LO phase error under
  mismatch").
- The 30-sample record's worst suppression (44.59 dBc) and worst
  feedthrough (-38.94 dBc) miss the project's aims of 45 and -40 dBc in
  every sample; the rows are met (bench document, section 9).

The following are limits of the design and its records that no row holds.

- The specification's 45 dBc stretch row is met at typical without
  mismatch; under mismatch the project's aim of 45 dBc is the pending item
  above.
- The model's counter-intermodulation is 10.6 dB below the transistor chain's
  (section 5), and its carrier offsets differ from the chain's by a few
  microamperes (section 7.3).
- The model's band sweep at the fast corner and 0 dBm LO stopped in a
  transistor block run ("Timestep too small" at 1.5 GHz in the high band),
  so Table 6 gives typical only (design note "Model bench stopped at 1.5 GHz
  in the high band at fast and 0 dBm").
