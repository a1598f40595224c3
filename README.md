# haute-quad

haute-quad is a wideband quadrature upconversion modulator hard macro on IHP
SG13G2, built from npn13G2 HBTs, thick-oxide MOS devices, rppd resistors and
MIM capacitors. It mixes differential I and Q baseband signals onto a local
oscillator of 0.3 to 5 GHz in two bands and drives the wanted sideband
single-ended into 50 ohm, for the transmit path of an industrial radio. It runs
from 3.0 to 3.6 V over -40 to 105 C, and every figure is taken untrimmed. A
serial trim register and current-sink DAC let a part's carrier feedthrough be
nulled after test.

The LO is split into quadrature by a three-stage RC polyphase filter driven on
its I inputs only. In that drive the filter outputs are in quadrature for any
absolute R and C, and only their amplitudes differ. Two-stage limiting amplifiers
on I and Q remove the amplitude difference and keep the phase, so the quadrature error is
set by matching alone. Every bipolar circuit runs from an internal 2.75 V rail or
sits under a thick-oxide cascode, which keeps each npn13G2 below 1.5 V collector
to emitter over the whole supply range, during power-up, on a supply step from
3.0 to 3.6 V in 0.1 us and on the return from a 2 us dip to 2.0 V (rows
supply_step_vce and supply_dip_vce in Table 2). The rail is disabled below
about 2.75 V and whenever it drops out, and it then comes back through its
soft start.

## 1. Block diagram

```
 lop/lon --> lo_buffer --> ppf (3 stages, band switches) --+--> limiter I --> quad I --+
 (100 ohm term.)          (Q inputs tied)                   +--> limiter Q --> quad Q --+
 bbip/bbin -----------------------------------------------------> Gm I ----+           |
 bbqp/bbqn -----------------------------------------------------> Gm Q ----+-- shared loads --> balun --> rfout
 trim_* pins --> trim_reg (vddl) --> 20 enables --> trim_dac --> Gm collectors
 iref --> bias (PTAT + constant, start-up, references) --> rail (VR 2.75 V) --> every bipolar block
 band --> band decoder (hv CMOS) --> ppf switches
```

Table 1 lists the blocks, one SPICE subcircuit each under circuit/ except the register.

| Cell | Contents |
|---|---|
| bias | PTAT core with start-up, iref mirror, cascoded hv PMOS current outputs, 1.04 V rail reference, 1.5 V baseband common mode, PTAT reference of the trim DAC |
| rail | regulator for VR, hv PMOS pass device, cascode-compensated error amplifier, soft start, enabled by vref and iref together, undervoltage lockout and dropout detector |
| lo_buffer | 100 ohm termination, emitter followers |
| lo_core | polyphase filter with its band switches and decoder, and both two-stage limiters (ppf.sp, limiter.sp) |
| mixer | two Gilbert cells on shared 100 ohm loads |
| balun | differential to single-ended, cascoded common-emitter output with 50 ohm back-termination |
| trim_dac | four binary sink arrays of 0 to 31 PTAT units of 1.5 uA on the Gm collectors, thin-oxide switches from vddl |
| trim_por | power-on reset of the trim register on vddl, with the pull-down of trim_rstn |
| trim_reg | twelve-bit serial register in SystemVerilog (rtl/trim_reg.sv), placed by the stock OpenROAD flow |
| haute_quad | top level, wiring and wire loads only |

## 2. Results

Table 2 is made by tools/results_table.py from spec/table.md of the sign-off
run `signoff run signoff/haute_quad.toml` (signoff 1.6c) that `make check`
made in the clean-clone CI of commit 11b819c (`HOME=$(mktemp -d) bash
.ci/run` on a fresh clone) on 2026-12-23 at 21:50 UTC. The transistor rows
simulate lo_core (filter and limiters) as drawn by layout/lo_core.py,
extracted and reduced by tools/reduce_extraction.py, and the other blocks as
transistor-level SPICE with estimated wire loads ("schematic, lo_core
extracted"). The model rows come from the Verilog-A model with its parameters
from block runs at the same corner, the logic rows from the register's RTL in
Icarus, and the flow rows from the routed register. Rows with mismatch report
the worst of five fixed-seed samples at each corner. The last twelve rows are
the project's own.

| Row | Limit | Worst | Unit | Corner of the worst | Source | Status |
|---|---|---|---|---|---|---|
| wanted sideband, 2.4 GHz LO at -6 dBm, 60 MHz and 400 mV baseband | at least -10 | -4.131 | dBm | typical | schematic, lo_core extracted | met |
| wanted sideband at every corner, same conditions | at least -13 | -4.306 | dBm | slow | schematic, lo_core extracted | met |
| sideband suppression, 2.4 GHz LO, 60 MHz baseband, untrimmed, mismatch | at least 33 | 46.782 | dBc | typical sample 2 | schematic, lo_core extracted | met |
| carrier feedthrough relative to the wanted sideband, untrimmed, mismatch | at most -30 | -43.264 | dBc | fast sample 5 | schematic, lo_core extracted | met |
| sideband suppression at the typical corner | at least 45 | 59.244 | dBc | typical | schematic, lo_core extracted | met (stretch) |
| LO quadrature phase error, low band | at most 1.5 | 0.8547 | deg | slow band=0 flo=1500000000.0 plo=0 | schematic, lo_core extracted | met |
| LO quadrature phase error, high band | at most 1.5 | 0.6489 | deg | slow band=1 flo=3000000000.0 plo=0 | schematic, lo_core extracted | met |
| LO amplitude imbalance, low band | at most 0.3 | 0.1387 | dB | fast band=0 flo=300000000.0 plo=-6 | schematic, lo_core extracted | met |
| LO amplitude imbalance, high band | at most 0.3 | 0.1658 | dB | fast band=1 flo=5000000000.0 plo=-6 | schematic, lo_core extracted | met |
| LO phase error with mismatch, 0.9 GHz, low band | at most 1.5 | 0.2772 | deg | fast band=0 flo=900000000.0 plo=-6 sample 4 | schematic, lo_core extracted | met |
| LO phase error with mismatch, 2.4 GHz, high band | at most 1.5 | 0.4063 | deg | slow band=1 flo=2400000000.0 plo=-6 sample 2 | schematic, lo_core extracted | met |
| output 1 dB compression, 2.4 GHz LO | at least -3 | -1.309 | dBm | slow | schematic, lo_core extracted | met |
| wanted-sideband level across the low band, model | at most 3 | 0.142 | dB | fast | model | met |
| wanted-sideband level across the high band, model | at most 3 | 1.522 | dB | fast | model | met |
| supply current, LO and baseband running | at most 60 | 53.1 | mA | typical | schematic, lo_core extracted | met |
| output noise at 20 MHz offset, .noise estimate with the quad held | at most -150 | -151.97 | dBm/Hz | typical | schematic, lo_core extracted | met (stretch) |
| largest npn13G2 collector-emitter voltage, supply ramp then full signals | at most 1.5 | 1.3247 | V | slow tramp=1e-07 | schematic, lo_core extracted | met |
| PTAT core started after the supply ramp, as measured over designed | at least 0.9, at most 1.1 | 1.0458 |  | fast tramp=1e-07 | schematic, lo_core extracted | met |
| least phase margin of the feedback loops | at least 45 | 75.75 | deg | fast | schematic, lo_core extracted | met |
| least gain margin of the feedback loops | at least 10 | 13.675 | dB | slow | schematic, lo_core extracted | met |
| model against transistors, sideband suppression at 2.4 GHz | at most 3 | 2.284 | dB | fast | model against schematic, lo_core extracted | met |
| trim register outputs that differ from its reference model, self-checking bench in Icarus | at most 0 | 0 |  | no corner | RTL in Icarus | met |
| trim register outputs still unknown after reset, in Icarus | at most 0 | 0 |  | no corner | RTL in Icarus | met |
| routing and design-rule violations of the trim register after the kit's stock OpenROAD flow | at most 0 | 0 |  | the flow's slow and fast Liberty | routed register | met |
| worst setup or hold slack of the routed trim register at the slow corner, 5 % derate | at least 0 | 0.3745 | ns | the flow's slow and fast Liberty | routed register | met |
| worst setup or hold slack of the routed trim register at the fast corner, 5 % derate | at least 0 | 0.0975 | ns | the flow's slow and fast Liberty | routed register | met |
| largest npn13G2 collector-emitter voltage up to compression at -40 C and 3.6 V | at most 1.5 | 1.4358 | V | slow temp=-40 vdd=3.6 | schematic, lo_core extracted | met |
| largest npn13G2 collector-emitter voltage up to the output compression step | at most 1.5 | 1.4365 | V | slow | schematic, lo_core extracted | met |
| largest npn13G2 collector-emitter voltage at -40 C and 3.6 V, supply ramp then full signals | at most 1.5 | 1.3242 | V | slow temp=-40 tramp=1e-07 vdd=3.6 | schematic, lo_core extracted | met |
| largest npn13G2 collector-emitter voltage, VCC stepped from 3.0 to 3.6 V in 0.1 us with the rail regulating | at most 1.5 | 1.3466 | V | fast | schematic, lo_core extracted | met |
| largest npn13G2 collector-emitter voltage, VCC dipped to 2.0 V for 2 us and back in 0.2 us or at 0.36 V/us | at most 1.5 | 1.3474 | V | slow | schematic, lo_core extracted | met |
| largest npn13G2 collector-emitter voltage, the same dips from 3.0 V at 105 C | at most 1.5 | 1.2524 | V | fast step_run=0 temp=105 vdd=3.0 | schematic, lo_core extracted | met |
| largest npn13G2 collector-emitter voltage, the same dips from 3.6 V at -40 C | at most 1.5 | 1.3373 | V | slow step_run=0 temp=-40 vdd=3.6 | schematic, lo_core extracted | met |
| least span of the four feedthrough trim arrays, code 0 to 31 | at least 40 | 33.213 | uA | slow | schematic | missed |
| smallest trim current step between adjacent codes, four arrays | at least 1.05 | 1.0671 | uA | slow | schematic | met |
| largest trim current step between adjacent codes, four arrays | at most 1.95 | 2.1058 | uA | fast | schematic | missed |
| least power-on reset pulse after vddl reaches 0.7 V, ramps of 1 us and 1 ms and a dip to 0.5 V | at least 100 | 1663.9 | ns | fast | schematic | met |
| highest level of an open trim_rstn pin on its pull-down, 1 us vddl ramp | at most 0.3 | 0.1627 | V | slow | schematic | met |

## 3. Pins

Table 3 lists the pins of the macro. The subcircuit haute_quad has the pins
from vcc to vddl as ports in this order, followed by the twenty enables of the
trim register (en_ip0 to en_qn4, bit 0 the 1.5 uA cell), because the register
is logic placed beside the core and is not part of the SPICE netlist.

| Pin | Type | Description |
|---|---|---|
| vcc | supply | 3.0 to 3.6 V |
| gnd | supply | ground and substrate |
| lop, lon | input | LO from a 100 ohm differential source, -6 to 0 dBm, AC-coupled outside the macro through at most 1 nF a side; 100 ohm on-chip termination with its centre tap at 2.70 V |
| bbip, bbin, bbqp, bbqn | input | baseband, 400 mV peak differential per pair from 100 ohm sources, DC-coupled at 1.5 V, each input also held at 1.5 V inside through 5 kohm. Every npn13G2 stays below 1.5 V collector to emitter for common modes of 1.5 to 1.7 V with peaks up to 1.0 V differential per pair |
| iref | input | 100 uA into the pin, which sits near 0.9 V |
| band | input | 0 V selects the low band (0.3 to 1.5 GHz), VCC the high band (1.5 to 5 GHz) |
| rfout | output | single-ended into 50 ohm, AC-coupled outside the macro |
| vddl | supply | vdd_logic of the trim register and its power-on reset, 1.08 to 1.32 V |
| trim_rstn | input | asynchronous reset of the trim register, low active, sets both codes to zero. An on-chip pull-down (in circuit/trim_por.sp) holds an open pin low |
| trim_senb | input | frame enable, low active; its rising edge copies a complete frame |
| trim_sclk | input | shift clock, rising edge, at most 10 MHz; the last rising edge comes at least 100 ns before trim_senb rises |
| trim_sdi | input | serial data, most significant bit first |

With bbq lagging bbi by 90 degrees the wanted sideband is f_LO + f_BB. The
coupling capacitors of the LO must not exceed 1 nF, because the termination's
centre tap charges them while the rail ramps up.

## 4. Using the repository

The project needs these tools, which `make` checks and, where a package serves
them, installs:

- `signoff`, the project's sign-off tool. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
  on the pending list, signoff/pending.
- ngspice (45 was used) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout (0.30.8 was used), which runs the layout scripts with the kit's
  PCells.
- OpenVAF, which compiles the Verilog-A model into build/model/.
- Icarus Verilog (iverilog and vvp), for the trim register's testbench.
- OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform,
  OpenROAD and Yosys, for the trim register's flow.
- Python 3 with NumPy, for the measurement code in measure/, and Matplotlib
  for `make plots` only.

Three commands do the set-up and the work:

| Command | What it does |
|---|---|
| `make sim` | draws and extracts lo_core, compiles the model and runs the chain bench at the typical corner, printing its figures |
| `make layout` | draws lo_core into build/gds/lo_core.gds with layout/lo_core.py and extracts it |
| `make check` | runs the Python tests, draws lo_core, compiles the model, prints signoff/pending, runs `signoff run` on each configuration in signoff/ and prints the CPU time of every run |

`make bench BENCH=lo CORNER=slow` runs one bench at one corner while
designing, and `make flow` runs the trim register's flow on its own. CI runs
.ci/run, which installs any missing system package, calls `make sim` and then
`make check`, and prints the wall and CPU time of each. Table 4 lists the records kept outside CI,
whose results are in doc/benches.rst.

| Command | Record |
|---|---|
| `make crossings` | the shortest bench of each block at the crossing corners |
| `make drive-edge` | the low common-mode edge of the baseband drive range at every corner |
| `make mismatch-record` | 30 fixed-seed mismatch samples of the chain at typical |
| `make model-sweep` | the model across both bands at both LO powers |
| `make two-tone` | counter-intermodulation and output IP3 on the model |
| `make trim-record` | the trim search on the model for the worst mismatch samples, each checked by transistor chain runs at 27 C and both temperature ends |
| `make plots` | the datasheet's curves, doc/*.png, from the runs that tools/plots.py names under each plot |

Table 5 describes the repository.

| Path | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit per block, and the top level |
| layout/ | klayout.db scripts that draw lo_core, the filter and the limiter, and their wiring helpers |
| model/ | the Verilog-A model of the modulator |
| rtl/ | the trim register in SystemVerilog and its Icarus testbench |
| flow/ | the trim register's OpenROAD flow script, its configuration and constraints |
| bench/ | ngspice testbenches, their Python post scripts, and the model benches |
| measure/ | sideband extraction, quadrature estimator, npn13G2 Vce scan and other measurement code |
| tests/ | unit tests of measure/ and tools/, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/, records/ | the configurations of the crossing corners and of the model records, and their scripts |
| tools/ | set-up, the CPU time of a run and the table of them, report readers, the tables and plots of the datasheet |
| doc/ | datasheet, design review, benches, model, trim register and notes on design failures |

## 5. Status

In that run every binding row of the specification is met at the three
corners, the model's three rows and the register's five among them, and so
are both stretch rows. Two rows of the project's own miss: the trim arrays'
span at slow and largest step at fast, because the unit follows the PTAT core
current by design (doc/datasheet.rst, section 7.2). signoff therefore ends
SIGNOFF OPEN for haute_quad, with both rows on the pending list, and SIGNOFF
PASS for lo_core. The pending list also holds the chain bench's 4 ps step,
the p1db bench's settle at the slow corner, the stability bench's operating
point at the slow_fast_passives crossing, the nominal LO phase error against
the aim of under 0.1 degree, and the 30-sample record's worst suppression and
feedthrough against the project's aims of 45 and -40 dBc.

lo_core is drawn (layout/lo_core.py, 716.6 by 284.3 um, 203,700 um2) and
signed off alone by signoff/lo_core.toml: DRC with the kit's deck, LVS, its
extraction and its row (LO phase error at 2.4 GHz in the high band). Its
view, doc/lo_core_layout.png, is a generated file made by `make layout-png`
(tools/layout_png.py). Four planted faults run in CI and each is caught: a
filter stage wired with the opposite rotation and the Q limiter's output
wires drawn 300 um longer than I's (lo_core_phase_high of
signoff/lo_core.toml), a 1 pF load on a mixer output (flatness_high, through
the model), and a trim register that copies a frame of any length
(logic_bench).

In that CI, make sim took 153 s of wall time and 155 s of CPU time and make
check 1021 s and 7036 s (117.3 CPU-minutes, 115.0 in its table of runs) on
eight cores: .ci/run as a whole took 19.6 minutes and 119.9 CPU-minutes,
within the 20 minutes and 140 CPU-minutes that the project aims at
(doc/benches.rst, section 8).
doc/datasheet.rst is the datasheet, with its curves made by `make plots`.
