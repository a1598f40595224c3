=====================================
haute-quad design review
=====================================

1. Scope
========

The plan of haute-quad was reviewed before design work by reviewers who had
no part in it, working concrete cases through the requirements and the plan by
hand. A second review of the plan added four cases. This table keeps every
finding with its fix and the run or test that covers it. Runs named here are
rows of ``signoff run signoff/haute_quad.toml`` unless a bench alone is named.
Every row runs at the typical, slow and fast corners, with fixed-seed mismatch
where the row asks for it.

2. Findings of the first review
===============================

Table 1 lists the thirteen findings of the first review.

.. list-table:: Table 1. First review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bias HBT that is not diode-connected, under hv PMOS mirrors, sees about
       one Vsg below VCC (2.0 to 2.6 V of Vce). Bias outputs that sink from a
       block's diode at VR do the same.
     - serious
     - Every npn13G2 in bias that is not diode-connected sits under an
       sg13_hv_nmos cascode. The bias outputs are cascoded hv PMOS sources
       from VCC into each block's grounded reference, so no consumer collector
       faces VCC.
     - vce_limit and vce_limit_cold_high_supply (ramp bench, every npn13G2 of
       the simulated netlist, including the DC point with iref missing)
   * - 2
     - Gm tail transistors saturate at the slow corner (tail Vce 0.05 to
       0.17 V).
     - serious
     - rppd tail resistors with no transistor, baseband common mode at 1.5 V.
     - function_corners, sideband_suppression and output_p1db at the slow
       corner, and the chain and p1db runs at the crossing corners (bench
       document, section 6).
   * - 3
     - Low-band switches barely conduct at the slow corner because of body
       effect at the filter common mode.
     - serious
     - Each switch sits between two capacitors whose inner plates return to
       ground through 100 kohm, so the gate sees the whole supply.
     - lo_phase_low and lo_amplitude_low at the slow corner, and the lo runs
       at the crossing corners (bench document, section 6).
   * - 4
     - Switch on-resistance in series with the low-band capacitors breaks the
       exact quadrature (2.4 degrees at 1.5 GHz for 20 ohm).
     - serious
     - Switches sized for w Csw Ron of 0.05 at 1.5 GHz.
     - lo_phase_low at 1.5 GHz and lo_phase_matching_low
   * - 5
     - The Q half of the filter has no DC path, the Q limiter cuts off and the
       sideband suppression is near 0 dBc.
     - serious
     - The tied Q inputs are held at the buffer common mode through the
       midpoint of two equal resistors across its outputs. The limiter inputs
       are now also AC-coupled (section 3, case 1).
     - function_typical, and the lo bench's lim_in_dc_min_v (lowest DC of
       the four filter outputs) at every point of the lo rows
   * - 6
     - The rail's pass device, sized at the slow corner, drops 0.49 V at
       3.0 V, 105 C and 55 mA.
     - serious
     - Pass device sized at ff, 105 C and 3.0 V, stability rechecked with its
       gate capacitance.
     - rail_phase_margin and rail_gain_margin, and the stability run at
       fast_hot_low (bench document, section 6).
   * - 7
     - With iref missing or late, tails fed from iref lose current and the
       collectors rise (1.69 V on limiter stage 1).
     - serious
     - The rail waits for both vref and the mirrored iref, and common-mode
       levels come from PTAT current, resistor dividers of VR or diode drops.
     - vce_limit (ramp bench: DC point with iref missing, iref after VCC,
       iref before VCC)
   * - 8
     - Both mixers' DC flows through the shared loads, 4 mA a side, and the
       quads saturate.
     - serious
     - The planned feed resistors from VR into the Gm collectors were tried
       and let the Gm Vce reach 1.6 V near the baseband peak. The Gm devices
       now run at 1.25 mA each, so the loads carry 2.5 mA a side and sit at
       2.48 V at typical (chain operating point, 2026-12-21), with a keep-alive
       resistor holding each quad on.
     - function_corners and sideband_suppression at the slow corner,
       p1db_vce_limit
   * - 9
     - Output compression is set by the Gm pairs near -2.9 dBm, not by the
       output stage.
     - serious
     - More gain after the mixer, Gm pairs degenerated to stay linear past
       0.3 V per side.
     - output_p1db at every corner
   * - 10
     - An output follower cannot swing 0.3 V peak at the cold corner within
       VR and the 1.5 V limit.
     - serious
     - Common-emitter output stage under an sg13_hv_nmos cascode with a
       50 ohm back-termination to VCC.
     - output_p1db, p1db_vce_limit and p1db_vce_cold_high_supply
   * - 11
     - CI time was undercounted (226 CPU-min).
     - serious
     - One stepped-amplitude run for compression, short benches for faults.
     - The CI log, which prints the time of ``make check``. The CPU time of
       each bench is in the bench document.
   * - 12
     - With four-instance Gm devices the feedthrough of the worst of 15
       samples is near -31.5 dBc.
     - minor
     - Eight instances per Gm device and rppd tails.
     - carrier_feedthrough
   * - 13
     - The LO swing at the quad was stated as 0.12 and as 0.15 V per side.
     - minor
     - 0.15 V per side.
     - The lo bench's lo_swing_v, printed at every point of the lo rows

3. Cases of the second review
=============================

Table 2 lists the four cases of the second review. Each held for the plan.

.. list-table:: Table 2. Second review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Discharged external LO coupling capacitors hold the follower bases low
       while VR rises, so the followers and limiter stage 1 see about VR.
       Limiter stage 1 also sat two Vbe below VR, so it saw about VR while VR
       passed 1.7 to 1.9 V at any ramp rate.
     - serious
     - The largest coupling capacitor is 1 nF a side (pin table). The centre
       tap is fed from VR through 100 ohm, and VR rises at 0.45 V/us or less
       from a soft start. The limiter inputs are AC-coupled and biased at
       0.745 of VR.
     - vce_limit (the ramp bench uses 1 nF coupling capacitors)
   * - 2
     - With iref already flowing when VCC rises, the rail enables part-way up
       and VR could follow VCC above 2.75 V.
     - serious
     - VR follows the soft-start node, not VCC.
     - vce_limit (the ramp bench runs iref after VCC and iref before VCC and
       prints both)
   * - 3
     - No run combined -40 C with 3.6 V, where Vbe is largest and the rail
       overshoot greatest.
     - serious
     - Rows of the project's own at -40 C and 3.6 V, slow process.
     - vce_limit_cold_high_supply (both ramp times) and
       p1db_vce_cold_high_supply
   * - 4
     - A bias cascode over an HBT that carries no current charges its source
       up in subthreshold, so the collector can settle above 1.5 V.
     - serious
     - The iref input is a diode-connected hv NMOS, so no HBT depends on iref.
       The two cascoded npn13G2 in bias (the core's eight-unit device and the
       common-mode regulator) carry PTAT current whenever the core runs, and
       the start-up runs the core as VCC rises. Their NMOS cascode gates sit at
       one Vgs above one Vbe, 1.70 V at the fast corner in an operating point
       of the noise bench's deck run on 2026-12-21.
     - vce_limit, whose ramp bench first scans every npn13G2 at the DC point
       with iref missing

4. Review of the first cut
==========================

The first cut, with every block on transistors and every bench running, was
reviewed as a whole and run again on a clean clone. Table 3 lists the five
findings with their fixes.

.. list-table:: Table 3. Review of the first cut
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Worst of the 15 CI samples: carrier feedthrough -34.35 dBc and
       sideband suppression 40.57 dBc, with 24 more samples at typical
       reaching -34.4 dBc and 38.5 dBc.
     - serious
     - The feedthrough came in equal parts from the Gm devices' Vbe offset
       and from the 4 um wide tail and degeneration resistors. The Gm
       devices are now sixteen Nx=1 instances each and those resistors three
       times wider and longer. The suppression came from the limiters' LO
       phase error, set by the capacitance that each npn13G2's area error
       carries, and in one sample from a stage 1 offset that reached the
       quad as a duty-cycle error. Stage 1 has two Nx=1 devices a side and
       stage 2 is AC-coupled behind emitter followers (finding 24, section
       6, for the third stage that stood here for a time). The notes on the carrier feedthrough, the
       LO phase error under mismatch and the limiter offset give the runs.
     - sideband_suppression and carrier_feedthrough; make mismatch-record,
       before and after, in the bench document
   * - 20
     - The stability bench opened only the rail, while the vcm shunt
       regulator and the PTAT core are loops as well.
     - serious
     - The bench opens the rail at full load and at no load, the vcm
       regulator and the PTAT core, prints each loop's margins on a line of
       its own and the least of all as pm_deg and gm_db.
     - rail_phase_margin and rail_gain_margin
   * - 21
     - The lo bench measured from max(3/flo, 3 ns), inside the 20 ns settling
       of the limiter input coupling (0.217 degree at 0.3 GHz), and the chain
       bench's feedthrough moved by 0.54 dB with a longer settle.
     - minor
     - The lo bench settles 24 LO periods in the low band and the chain bench
       settles long enough that tripling the settle moves no figure by more
       than 0.02 degree or 0.01 dB; the chain's stop time follows settle and
       periods.
     - the settling records in the bench document
   * - 22
     - make check took 1625 s on 8 cores, with p1db runs of 500 to 790 s.
     - serious
     - Every run prints its CPU time and make check prints the table and the
       total. p1db takes one baseband period a step, the time steps come from
       halving runs, and the benches simulate a reduced netlist of the
       extracted core.
     - the CPU table of make check, recorded in the bench document
   * - 23
     - At 1.0 V peak, 2.5 times the specified drive, the Q cell's Gm device
       sees 1.46 V at slow, -40 C and 3.6 V, 38 mV from the limit.
     - minor
     - The pin table states the baseband common-mode and peak ranges over
       which the 1.5 V limit holds.
     - make drive-edge, recorded in the bench document

5. Review of the feedthrough trim plan
======================================

The feedthrough trim was added to the plan after the first cut and reviewed in
the same way before it was built. Table 4 lists its five findings. The review
found the rest of the trim plan sound: the Gm current mismatch dominates the
feedthrough, two sinks in quadrature reach any phase, three phasor
measurements find the null, and 20 fF on a Gm collector node leaves its pole
above 50 GHz.

.. list-table:: Table 4. Review of the feedthrough trim plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The plan took the Gm pair's signal current from the degeneration
       resistor alone (0.31 mA). The rppd tails carry signal too, so the
       pair swings about 1.3 mA peak differential, and the worst sample
       (-34.4 dBc, 1.9 %) needs about 25 uA against a range of 15.5 uA.
     - serious
     - Units of 1.5 uA, 0 to 46.5 uA an array.
     - trim_dac_range (trim_dac bench at every corner, 46.9 uA at typical
       and 33.2 uA at slow, where the PTAT unit shrinks with the offset, so
       the row is on the pending list), and the trim search on the model
       over the worst three of 30 mismatch samples, each checked by
       transistor chain runs (``make trim-record``, bench document section
       11.1)
   * - 15
     - With vddl ramping or browning out and trim_rstn held high, the
       flip-flops wake at a random code, and a code of 15.5 uA on the I p
       and Q p arrays puts the untrimmed feedthrough near -29 dBc.
     - serious
     - A power-on reset on vddl (circuit/trim_por.sp) resets the register
       together with trim_rstn, which has a pull-down.
     - trim_por_width (trim_por bench at every corner, vddl ramps of 1 us
       and 1 ms and a dip to 0.5 V with trim_rstn high), and the power-on
       case of the register's bench (logic_bench)
   * - 16
     - Arrays of repeated 1.5 uA units add about 200 PSP devices to every
       transistor deck and would carry CI past the 2-core limit.
     - serious
     - One device a binary cell with one cascode and one switch.
     - the CPU table of make check, recorded in the bench document
   * - 17
     - A unit current that follows iref leaves about 19 % of the hot
       offset after a trim at 27 C, because the offset grows with
       temperature as Vbe mismatch over rppd.
     - minor
     - The unit is a copy of the PTAT core current, delta-Vbe over rppd.
     - trim_dac_step_min and trim_dac_step_max at the three corners (the
       step follows the PTAT current, 1.08 uA at slow and 2.11 uA at fast,
       so trim_dac_step_max is on the pending list), and the trimmed
       feedthrough at -40 and 105 C in ``make trim-record``, which stays at
       -53.7 dBc or below
   * - 18
     - With trim_senb clocking the code register, a flow with one clock
       leaves the copy untimed, and a copy sampled on trim_sclk never
       happens for a host that stops the clock when trim_senb rises.
     - minor
     - trim_senb is the code register's clock and a second clock in the
       SDC, and the pin table asks for 100 ns from the last rising
       trim_sclk edge to the rising edge of trim_senb.
     - flow_slack_slow and flow_slack_fast, and the stopped-clock case of
       the register's bench (logic_bench)

6. Review of the drawn core: LO core and check
=============================================

The third step (lo_core drawn and extracted, the model, the trim path) was
reviewed as a whole and run again on a clean clone. Table 5 lists the
findings on the LO core and on the check, with the one on the plan's
follower (37); the findings on the trim path and the model (27 to 33, 38 to
41) are not built yet and stand on the pending list of the next step.

.. list-table:: Table 5. Review of the drawn core: LO core and check
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The limiter had three gain stages where the specification has two;
       the third cost about 7 mA and raised the worst limiter phase error
       over 40 seeds from 0.95 to 1.86 degree.
     - serious
     - Two stages: stage 1 two Nx=1 devices a side with 250 ohm loads,
       four emitter followers a side with their collectors decoupled at
       2.25 V, and stage 2, AC-coupled, eight Nx=1 a side on a 3 mA tail
       with 100 ohm loads driving the quad bases (notes on two limiter
       stages on the drawn core and on the coupling corners). The I and Q
       outputs of two stages differ in shape at fast, so the model now
       takes its quadrature from the quads' switching functions (note
       "Model LO quadrature at the quads").
     - every lo row at every corner (lo_amplitude_high worst 0.166 dB at
       fast, 5 GHz, -6 dBm), the Vce rows, supply_current,
       model_agreement, and make mismatch-record (bench document,
       section 9)
   * - 25
     - The q_n filter output wire crossed the Metal5 wire of a stage-3
       resistor row, which no other output did (6.86 fF against 5.96 to
       6.18 fF).
     - serious
     - Each filter output runs in a band of its own with the same
       neighbours and crossings; ``make coupling`` prints the coupling of
       each output to every net above 1 fF from the extraction.
     - the coupling tables before and after in the bench document
       (section 3.10; every line within 2 % across the four phases), and
       lo_phase_high
   * - 26
     - The band switches were placed I outer and Q inner, with about 45 um
       more Metal4 to the I switches.
     - serious
     - One inner and one outer switch for each of I and Q (ip inner with in
       above it, qn inner with qp below it), and each limiter's two inputs
       routed from the filter as a pair of equal length with the same
       bends.
     - lo_phase_low at 1.5 GHz and lo_phase_matching_low, and the coupling
       tables
   * - 34
     - make check took 1704 s and 183.4 CPU-minutes on a clean clone on 8
       cores, over both budgets.
     - serious
     - The chain settles 70 ns and reads one baseband period; the model
       bench is split so that the mixer-load fault reruns only its block
       runs, and model_agree makes the one transistor chain run; the
       stability bench starts its opened loops from the closed loop's
       operating point; time steps and settles come from accuracy runs.
     - the CPU table of make check, recorded in the bench document
       (section 8)
   * - 35
     - The stability bench's operating point at slow and fast was found only
       after gmin stepping, with hundreds of rppd vmax warnings.
     - minor
     - Each opened loop is given the closed loop's operating point as a
       .nodeset (measure/nodeset.py). The closed loop's own first operating
       point still goes through gmin stepping.
     - the stability bench's log, and rail_phase_margin and
       rail_gain_margin
   * - 36
     - make sim failed on a fresh clone after 2 s: lo_core's reduced
       extraction is written by make layout only.
     - serious
     - make sim, make bench and make mismatch-record build the model and the
       layout first, and .ci/run runs make sim on its clean clone before
       make check.
     - .ci/run
   * - 37
     - A follower at the quad bases, fed from VR, would put about 1.9 V on
       the quads at 3.6 V and -40 C instead of 2.45 V.
     - serious
     - Stage 2 drives the quad bases directly; the followers sit only
       between the stages, their collectors decoupled at 2.25 V, feeding the
       AC-coupled stage 2.
     - vce_limit, vce_limit_cold_high_supply and p1db_vce_cold_high_supply
   * - 42
     - The LO phase row under mismatch held only for CI's five seeds a
       corner: 16 other samples at typical reached 1.68 degree at 2.4 GHz.
     - serious
     - The two-stage limiter and the phase-symmetric wiring above. Over
       seeds 101 to 200 on the extracted core the phase error at 2.4 GHz has
       a sigma of 0.286 degree and a largest of 0.887 degree at typical,
       and 0.296 and 0.954 degree at slow, with nominal errors of 0.113 and
       0.173 degree, so four sigma stays within 1.5 degree at both corners.
       The sigma aim of 0.3 degree is met; the nominal aim of under 0.1
       degree is not, and stands on the pending list.
     - lo_phase_matching_high, and ``make lo-seeds`` at typical and slow
       (note on the LO phase under mismatch, Table 2)

7. Findings in later work
=========================

Table 6 lists a fault found after the reviews, by a bench run on the whole
macro.

.. list-table:: Table 6. Findings in later work
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - VCC stepped from 3.0 to 3.6 V, or back from a dip to 2.0 V, carried
       VR to 3.4 V and an npn13G2 to 1.92 V.
     - serious
     - Cascode compensation, undervoltage lockout, dropout detector.
     - supply_step_vce and the three supply_dip rows
