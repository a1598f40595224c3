=====================================
haute-quad trim register
=====================================

1. Design
=========

trim_reg (rtl/trim_reg.sv) is the write-only serial register that holds the
code of the feedthrough trim DAC. It runs from vdd_logic (vddl, 1.08 to
1.32 V) and drives the twenty enables of the DAC's four binary arrays, whose
bit 0 switches one 1.5 uA unit. The register is reset asynchronously by
trim_rstn and by the power-on reset (por_n) together, and every enable is low
while either is asserted. That is the untrimmed state in which every row of
the specification is taken.

A host writes the register in frames. While trim_senb is low, trim_sdi is
shifted in on each rising edge of trim_sclk, most significant bit first. The
rising edge of trim_senb clocks the code register, which takes the frame only
if exactly twelve bits arrived since trim_senb fell. A frame of any other
length leaves the enables as they were.

The bit count restarts on the first trim_sclk edge of a frame, not on the
rising edge of trim_senb, so the count is stable while the code register
samples it and a host may stop trim_sclk as soon as trim_senb rises. A flag
in each clock domain marks a frame as ended (trim_senb) and its first bit as
seen (trim_sclk), and the count restarts while the two differ.

2. Pins
=======

Table 1 lists the pins of the block. The enables are ports of trim_reg that
the macro wires to the DAC.

.. list-table:: Table 1. Pins
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - trim_rstn
     - input
     - asynchronous reset, low active
   * - por_n
     - input
     - power-on reset from the vddl monitor, low active
   * - trim_senb
     - input
     - frame enable, low active, whose rising edge clocks the code register
   * - trim_sclk
     - input
     - shift clock, rising edge, at most 10 MHz
   * - trim_sdi
     - input
     - serial data, most significant bit first
   * - en_ip[4:0], en_in[4:0]
     - output
     - I-side enables of the p and n arrays, bit 0 one 1.5 uA unit
   * - en_qp[4:0], en_qn[4:0]
     - output
     - Q-side enables of the p and n arrays

3. Register map
===============

Table 2 gives the frame in the order of transmission. Bit 11 is sent first.

.. list-table:: Table 2. Frame
   :header-rows: 1
   :widths: 16 22 62

   * - Frame bits
     - Field
     - Meaning
   * - 11
     - i_sign
     - 0 drives the I magnitude onto en_ip, 1 onto en_in
   * - 10 to 6
     - i_magnitude
     - I current in 1.5 uA units, 0 to 31
   * - 5
     - q_sign
     - 0 drives the Q magnitude onto en_qp, 1 onto en_qn
   * - 4 to 0
     - q_magnitude
     - Q current in 1.5 uA units, 0 to 31

The array of a pair that the sign does not select is held at zero, so at most
ten enables are high. Reset leaves every field at zero.

4. Timing
=========

Table 3 gives the timing that a host must meet at the pins. The constraint
file of the flow (flow/trim_reg/constraint.sdc) declares trim_sclk and
trim_senb as two 100 ns clocks and places the trim_senb edges so that each
path between the clocks is timed within the limits below.

.. list-table:: Table 3. Host timing
   :header-rows: 1
   :widths: 64 18 18

   * - Parameter
     - Limit
     - Timed in the SDC as
   * - trim_sclk period
     - at least 100 ns
     - 100 ns
   * - trim_sdi setup before a rising trim_sclk edge
     - at least 20 ns
     - 20 ns
   * - trim_sdi hold after a rising trim_sclk edge
     - at least 10 ns
     - 10 ns
   * - trim_senb falling to the first rising trim_sclk edge
     - at least 25 ns
     - 25 ns
   * - last rising trim_sclk edge of a frame to trim_senb rising
     - at least 100 ns
     - 50 ns
   * - trim_senb rising to the next rising trim_sclk edge
     - at least 50 ns
     - 50 ns
   * - trim_rstn or por_n released before the next clock edge
     - at least 10 ns
     - 10 ns, no hold check

Edges of trim_sclk while trim_senb is high are ignored, so a host can keep the
clock running between frames within the last row but one. The enables settle
within one period of the rising edge of trim_senb and change at no other time.

5. Verification
===============

5.1 Testbench
-------------

rtl/trim_reg_tb.sv drives trim_reg as a host would and compares the twenty
enables with a reference model of the frame in the testbench (seed 1).
tools/logic_bench.py compiles it with Icarus (``iverilog -g2012``), runs it
with vvp and prints its two figures. It exits non-zero when the compilation
or the simulation fails or when a count or the completion line is missing.
Table 4 lists the cases.

.. list-table:: Table 4. Testbench cases
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Stimulus
   * - start
     - no reset at all, where every enable must show as unknown (20 of 20),
       which shows that the testbench sees x
   * - power-on reset
     - por_n pulsed with trim_rstn held high
   * - directed frames
     - all zeros, all ones, each field alone, both signs, alternating bits
   * - wrong lengths
     - 11, 13, 16, 1 and 0 bits after a good frame, with either host style
   * - reset in a frame
     - trim_rstn after 5 bits, por_n after 11 bits, and trim_rstn after 12
       of 24 bits, whose last 12 bits must then be copied
   * - unknown inputs
     - trim_rstn, then por_n, released while trim_senb, trim_sclk and
       trim_sdi are x, then the inputs returned to idle
   * - random frames
     - 400 frames, three quarters of them 12 bits long and the rest 0 to 16
       bits, periods of 100 to 400 ns, either host style, and one frame in
       twenty cut by trim_rstn or por_n

Two host styles are used. One runs trim_sclk only inside a frame and stops it
when trim_senb rises. The other keeps trim_sclk running between frames with
noise on trim_sdi. The outputs are compared after every rising trim_sclk
edge, after every frame and in and after every reset. failures counts each
enable that differs from the model at a check, x and z included.
unknown_outputs counts each enable that is x or z in and after a reset.

5.2 Results
-----------

``signoff sim signoff/haute_quad.toml logic`` gave the figures of Table 5 on
2026-12-22, on the working tree over commit b3c70d8, in about 1 s of wall time.

.. list-table:: Table 5. Testbench results
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Result
     - Limit
     - Row
   * - failures
     - 0
     - at most 0
     - logic_bench
   * - unknown_outputs
     - 0
     - at most 0
     - logic_reset

The run held 432 frames and 5672 checks. With the planted fault
tests/faults/trim_reg_frame_check.patch applied to a copy of rtl/ the same
testbench gave 10449 failures.

6. Physical design
==================

6.1 Flow settings
-----------------

flow/trim_reg/run runs the PDK's stock OpenROAD flow scripts (``$FLOW_HOME``,
platform ihp-sg13g2) from synthesis to the final database, with its work
folder under build/ (build/flow/trim_reg for ``make flow``, the run folder
under a sign-off). It then times the final database one corner at a time,
checks the routing and runs the kit's minimal KLayout rule deck on the GDS.
Table 6 lists the settings of flow/trim_reg/config.mk that differ from the
platform's.

.. list-table:: Table 6. Flow settings
   :header-rows: 1
   :widths: 32 26 42

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - SystemVerilog source
   * - CORNERS
     - slow fast
     - repair at both Liberty corners
   * - SLOW_LIB_FILES, FAST_LIB_FILES
     - 1.08 V and 125 C, 1.32 V and -40 C
     - standard cells at the ends of the vddl range
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.60
     -
   * - MAKE_TRACKS
     - 0.48 um in x, 0.42 um in y, Metal1 to Metal5
     - tracks on the cell grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     -
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - Liberty fanout limit of 8 on the clock nets
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, post_cts.tcl
     - repair after the SDC is read again with propagated clocks
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     -
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells after routing
   * - NUM_CORES
     - 2
     -

The SDC sets a derate of 5 % on every cell and net delay (0.95 early, 1.05
late), a clock uncertainty of 0.2 ns for setup and 0.1 ns for hold, an
sg13g2_buf_4 driving each input and 10 fF on each output. A hold margin of
0.2 ns was also tried. It inserted 26 hold buffers and raised the fast-corner
slack only to 0.107 ns, so 0.1 ns is kept.

6.2 Checks
----------

The figure violations is the sum of four counts taken on the final database
and GDS, each of which must be read or the script fails:

- the detailed router's rule check of the final database (drt::check_drc),
- the kit's minimal KLayout deck on the final GDS, with its density rules
  left out because they apply to the whole chip after fill,
- nets that break the antenna rule (check_antennas),
- signal and clock nets with two or more pins and no routed wire.

slack_slow_ns and slack_fast_ns are the worse of setup and hold slack (which
include recovery and removal) at each corner, from OpenSTA in an openroad
session that reads only that corner's Liberty, the SDC with propagated clocks
and the parasitics that the flow extracted from the routed block.
tools/flow_report.py reads the logs and reports and prints the figures.

6.3 Results
-----------

``signoff sim signoff/haute_quad.toml flow`` gave the figures of Table 7 on
2026-12-22, on the working tree over commit b3c70d8, in 74 s of wall time and
89 s of CPU time.

.. list-table:: Table 7. Flow results
   :header-rows: 1
   :widths: 34 20 16 30

   * - Figure
     - Result
     - Limit
     - Row
   * - violations
     - 0
     - at most 0
     - flow_violations
   * - slack_slow_ns
     - 0.3745 ns (hold)
     - at least 0
     - flow_slack_slow
   * - slack_fast_ns
     - 0.0975 ns (hold)
     - at least 0
     - flow_slack_fast

The block is 134.35 um square with 179 standard cells (38 flip-flops) and
3533 um2 of cell area. The worst setup slack is 8.16 ns at the slow corner,
on the 10 ns bound of the reset inputs. The flow's own LVS target was not
run.
