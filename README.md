# haute-quad

haute-quad is a wideband quadrature upconversion modulator hard macro on IHP
SG13G2, built from npn13G2 HBTs, thick-oxide MOS devices, rppd resistors and
MIM capacitors. It mixes differential I and Q baseband signals onto a local
oscillator of 0.3 to 5 GHz in two bands and drives the wanted sideband
single-ended into 50 ohm, for the transmit path of an industrial radio. It runs
from 3.0 to 3.6 V over -40 to 105 C with no trim.

The LO is split into quadrature by a three-stage RC polyphase filter driven on
its I inputs only. In that drive the filter outputs are in quadrature for any
absolute R and C, and only their amplitudes differ. Limiting amplifiers on I and
Q remove the amplitude difference and keep the phase, so the quadrature error is
set by matching alone. Every bipolar circuit runs from an internal 2.75 V rail or
sits under a thick-oxide cascode, which keeps each npn13G2 below 1.5 V collector
to emitter over the whole supply range and during power-up.

## 1. Block diagram

```
 lop/lon --> lo_buffer --> ppf (3 stages, band switches) --+--> limiter I --> quad I --+
 (100 ohm term.)          (Q inputs tied)                   +--> limiter Q --> quad Q --+
 bbip/bbin -----------------------------------------------------> Gm I ----+           |
 bbqp/bbqn -----------------------------------------------------> Gm Q ----+-- shared loads --> balun --> rfout
 iref --> bias (PTAT + constant, start-up, references) --> rail (VR 2.75 V) --> every bipolar block
 band --> band decoder (hv CMOS) --> ppf switches
```

Table 1 lists the blocks, one SPICE subcircuit each under circuit/.

| Cell | Contents |
|---|---|
| bias | PTAT core with start-up, iref mirror, cascoded hv PMOS current outputs, 1.04 V rail reference, 1.5 V baseband common mode |
| rail | regulator for VR, hv PMOS pass device, soft start, enabled by vref and iref together |
| lo_buffer | 100 ohm termination, emitter followers |
| lo_core | polyphase filter with its band switches and decoder, and both limiters (ppf.sp, limiter.sp) |
| mixer | two Gilbert cells on shared 100 ohm loads |
| balun | differential to single-ended, cascoded common-emitter output with 50 ohm back-termination |
| haute_quad | top level, wiring and wire loads only |

## 2. Results

Table 2 is spec/table.md of the sign-off run `signoff run
signoff/haute_quad.toml` (signoff 1.6c) that `make check` made on 2026-12-22 at
commit f2c0177. Every row simulates lo_core (filter and limiters) as drawn by
layout/lo_core.py, extracted and reduced by tools/reduce_extraction.py
("lo_core extracted" in the status column); the other blocks are
transistor-level SPICE with estimated wire loads. Rows with mismatch report the
worst of five fixed-seed samples at each corner. The last three rows are the
project's own. In that run both planted faults were built, but one build
stopped in the kit's PCell library when the two ran at once (design note "Kit
PCell library and parallel layout builds"); the check before it, at commit
a0eee3d, caught both.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wanted sideband, 2.4 GHz LO at -6 dBm, 60 MHz and 400 mV baseband | at least -10 | -4.058 | dBm | typical | -4.058 | -4.058 | met, lo_core extracted |
| wanted sideband at every corner, same conditions | at least -13 | -4.256 | dBm | slow | -4.256 | -3.912 | met, lo_core extracted |
| sideband suppression, 2.4 GHz LO, 60 MHz baseband, untrimmed, mismatch | at least 33 | 42.274 | dBc | fast sample 4 | 42.274 | 82.388 | met, lo_core extracted |
| carrier feedthrough relative to the wanted sideband, untrimmed, mismatch | at most -30 | -43.089 | dBc | fast sample 3 | -60.982 | -43.089 | met, lo_core extracted |
| sideband suppression at the typical corner | at least 45 | 57.176 | dBc | typical | 57.176 | 57.176 | met, lo_core extracted (stretch) |
| LO quadrature phase error, low band | at most 1.5 | 0.7679 | deg | slow band=0 flo=1500000000.0 plo=0 | 0.0135 | 0.7679 | met, lo_core extracted |
| LO quadrature phase error, high band | at most 1.5 | 0.8854 | deg | slow band=1 flo=5000000000.0 plo=0 | 0.0296 | 0.8854 | met, lo_core extracted |
| LO amplitude imbalance, low band | at most 0.3 | 0.0117 | dB | fast band=0 flo=300000000.0 plo=-6 | 0 | 0.0117 | met, lo_core extracted |
| LO amplitude imbalance, high band | at most 0.3 | 0.0262 | dB | fast band=1 flo=5000000000.0 plo=-6 | 0.0001 | 0.0262 | met, lo_core extracted |
| LO phase error with mismatch, 0.9 GHz, low band | at most 1.5 | 0.4309 | deg | fast band=0 flo=900000000.0 plo=-6 sample 4 | 0.0009 | 0.4309 | met, lo_core extracted |
| LO phase error with mismatch, 2.4 GHz, high band | at most 1.5 | 0.8866 | deg | fast band=1 flo=2400000000.0 plo=-6 sample 4 | 0.0023 | 0.8866 | met, lo_core extracted |
| output 1 dB compression, 2.4 GHz LO | at least -3 | -1.499 | dBm | slow | -1.499 | -0.805 | met, lo_core extracted |
| wanted-sideband level across the low band, model | at most 3 |  | dB |  |  |  | not measured |
| wanted-sideband level across the high band, model | at most 3 |  | dB |  |  |  | not measured |
| supply current, LO and baseband running | at most 60 | 52.661 | mA | typical | 52.661 | 52.661 | met, lo_core extracted |
| output noise at 20 MHz offset, .noise estimate with the quad held | at most -150 | -151.48 | dBm/Hz | typical | -151.48 | -151.48 | met, lo_core extracted (stretch) |
| largest npn13G2 collector-emitter voltage, supply ramp then full signals | at most 1.5 | 1.3672 | V | typical tramp=1e-07 | 0.781 | 1.3672 | met, lo_core extracted |
| PTAT core started after the supply ramp, as measured over designed | at least 0.9, at most 1.1 | 1.0458 |  | fast tramp=1e-07 | 1.0234 | 1.0458 | met, lo_core extracted |
| least phase margin of the feedback loops | at least 45 | 75.996 | deg | fast | 75.996 | 76.751 | met, lo_core extracted |
| least gain margin of the feedback loops | at least 10 | 26.317 | dB | fast | 26.317 | 29.316 | met, lo_core extracted |
| model against transistors, sideband suppression at 2.4 GHz | at most 3 |  | dB |  |  |  | not measured |
| trim register outputs that differ from its reference model, self-checking bench in Icarus | at most 0 |  |  |  |  |  | not measured |
| trim register outputs still unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and design-rule violations of the trim register after the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup or hold slack of the routed trim register at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack of the routed trim register at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| largest npn13G2 collector-emitter voltage at -40 C and 3.6 V, supply ramp then full signals | at most 1.5 | 1.3569 | V | slow temp=-40 tramp=1e-07 vdd=3.6 | 0.9222 | 1.3569 | met, lo_core extracted |
| largest npn13G2 collector-emitter voltage up to the output compression step | at most 1.5 | 1.4333 | V | typical | 1.3758 | 1.4333 | met, lo_core extracted |
| largest npn13G2 collector-emitter voltage up to compression at -40 C and 3.6 V | at most 1.5 | 1.3773 | V | slow temp=-40 vdd=3.6 | 1.3773 | 1.3773 | met, lo_core extracted |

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
| trim_rstn | input | asynchronous reset of the trim register, low active, sets both codes to zero. The on-chip pull-down that holds an open pin low is planned and not yet in any netlist |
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
- Python 3 with NumPy, for the measurement code in measure/.

Three commands do the set-up and the work:

| Command | What it does |
|---|---|
| `make sim` | runs the chain bench at the typical corner and prints its figures |
| `make layout` | draws lo_core into build/gds/lo_core.gds with layout/lo_core.py |
| `make check` | runs the Python tests, draws lo_core, prints signoff/pending, runs `signoff run` on each configuration in signoff/ and prints the CPU time of every run |

`make bench BENCH=lo CORNER=slow` runs one bench at one corner while
designing. CI runs .ci/run, which installs any missing system package, calls
`make check` and prints its wall and CPU time. Three records are kept outside
CI: `make crossings` runs the shortest bench of each block at the crossing
corners, `make drive-edge` runs the low common-mode edge of the baseband drive
range at every corner, and `make mismatch-record` runs 30 samples of the chain.
doc/benches.rst gives their results.

Table 4 describes the repository.

| Path | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit per block, and the top level |
| layout/ | klayout.db scripts that draw lo_core, the filter and the limiter, and their wiring helpers |
| bench/ | ngspice testbenches and their Python post scripts |
| measure/ | sideband extraction, quadrature estimator, npn13G2 Vce scan and other measurement code |
| tests/ | unit tests of measure/ and tools/, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners and the script that runs them |
| tools/ | set-up, the CPU time of a run and the table of them, the mismatch record |
| doc/ | design review, benches and notes on design failures |

## 5. Status

That run ends with every binding row that is built met at the three corners
with lo_core extracted: 19 of the 27 binding rows, three of them the
project's own, and both stretch rows. The eight rows it cannot measure (the
Verilog-A model's and the trim register's) are on the pending list, with the
model, the datasheet, the trim DAC and two planned faults. The pending list
also holds two open items of this project: the chain bench's 4 ps step, which
a halved run moves by up to 0.18 dB on figures far inside their limits, and
the stability bench's operating point at the slow_fast_passives crossing.

lo_core is drawn (layout/lo_core.py, 659.6 by 284.3 um, 187,498 um2) and
signed off alone by signoff/lo_core.toml: DRC with the kit's deck, LVS, its
extraction and its row (LO phase error at 2.4 GHz in the high band). Its
view, doc/lo_core_layout.png, is a generated file made by `make layout-png`
(tools/layout_png.py). Two planted faults run in CI: a filter stage wired with
the opposite rotation (tests/faults/ppf_stage2_rotation.patch) and the Q
limiter's output wires drawn 300 um longer than I's
(tests/faults/q_output_wires.patch); lo_phase_high catches both.

The crossing corners, the 30-sample mismatch record, the settling and
time-step runs and the CPU table are in doc/benches.rst. In the mismatch
record the worst feedthrough is -41.2 dBc and the worst suppression 41.0 dBc,
short of the project's aim of 45 dBc.
