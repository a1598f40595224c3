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
commit 6da0fed. Every figure comes from the schematic, that is
transistor-level SPICE with estimated wire loads, since no block is drawn yet.
Rows with mismatch report the worst of five fixed-seed samples at each corner.
The last three rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wanted sideband, 2.4 GHz LO at -6 dBm, 60 MHz and 400 mV baseband | at least -10 | -4.102 | dBm | typical | -4.102 | -4.102 | met on the schematic |
| wanted sideband at every corner, same conditions | at least -13 | -4.292 | dBm | slow | -4.292 | -3.976 | met on the schematic |
| sideband suppression, 2.4 GHz LO, 60 MHz baseband, untrimmed, mismatch | at least 33 | 45.11 | dBc | fast sample 2 | 45.11 | 66.591 | met on the schematic |
| carrier feedthrough relative to the wanted sideband, untrimmed, mismatch | at most -30 | -41.25 | dBc | fast sample 1 | -50.383 | -41.25 | met on the schematic |
| sideband suppression at the typical corner | at least 45 | 75.252 | dBc | typical | 75.252 | 75.252 | met on the schematic (stretch) |
| LO quadrature phase error, low band | at most 1.5 | 0.9181 | deg | slow band=0 flo=1500000000.0 plo=0 | 0.0015 | 0.9181 | met on the schematic |
| LO quadrature phase error, high band | at most 1.5 | 0.6707 | deg | slow band=1 flo=3000000000.0 plo=0 | 0.0356 | 0.6707 | met on the schematic |
| LO amplitude imbalance, low band | at most 0.3 | 0.2158 | dB | fast band=0 flo=300000000.0 plo=-6 | 0.0014 | 0.2158 | met on the schematic |
| LO amplitude imbalance, high band | at most 0.3 | 0.1145 | dB | slow band=1 flo=5000000000.0 plo=-6 | 0.0004 | 0.1145 | met on the schematic |
| LO phase error with mismatch, 0.9 GHz, low band | at most 1.5 | 0.3115 | deg | slow band=0 flo=900000000.0 plo=-6 sample 3 | 0.006 | 0.3115 | met on the schematic |
| LO phase error with mismatch, 2.4 GHz, high band | at most 1.5 | 0.5293 | deg | slow band=1 flo=2400000000.0 plo=-6 sample 3 | 0.0159 | 0.5293 | met on the schematic |
| output 1 dB compression, 2.4 GHz LO | at least -3 | -1.314 | dBm | slow | -1.314 | -0.701 | met on the schematic |
| wanted-sideband level across the low band, model | at most 3 |  | dB |  |  |  | not measured |
| wanted-sideband level across the high band, model | at most 3 |  | dB |  |  |  | not measured |
| supply current, LO and baseband running | at most 60 | 48.817 | mA | typical | 48.817 | 48.817 | met on the schematic |
| output noise at 20 MHz offset, .noise estimate with the quad held | at most -150 | -152.01 | dBm/Hz | typical | -152.01 | -152.01 | met on the schematic (stretch) |
| largest npn13G2 collector-emitter voltage, supply ramp then full signals | at most 1.5 | 1.3291 | V | typical tramp=1e-07 | 0.7801 | 1.3291 | met on the schematic |
| PTAT core started after the supply ramp, as measured over designed | at least 0.9, at most 1.1 | 1.0455 |  | fast tramp=1e-07 | 1.0228 | 1.0455 | met on the schematic |
| least phase margin of the feedback loops | at least 45 | 75.879 | deg | fast | 75.879 | 76.508 | met on the schematic |
| least gain margin of the feedback loops | at least 10 | 26.298 | dB | fast | 26.298 | 29.121 | met on the schematic |
| model against transistors, sideband suppression at 2.4 GHz | at most 3 |  | dB |  |  |  | not measured |
| trim register outputs that differ from its reference model, self-checking bench in Icarus | at most 0 |  |  |  |  |  | not measured |
| trim register outputs still unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and design-rule violations of the trim register after the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup or hold slack of the routed trim register at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack of the routed trim register at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| largest npn13G2 collector-emitter voltage at -40 C and 3.6 V, supply ramp then full signals | at most 1.5 | 1.3191 | V | slow temp=-40 tramp=1e-05 vdd=3.6 | 0.921 | 1.3191 | met on the schematic |
| largest npn13G2 collector-emitter voltage up to the output compression step | at most 1.5 | 1.4431 | V | slow | 1.4037 | 1.4431 | met on the schematic |
| largest npn13G2 collector-emitter voltage up to compression at -40 C and 3.6 V | at most 1.5 | 1.4441 | V | slow temp=-40 vdd=3.6 | 1.4441 | 1.4441 | met on the schematic |

## 3. Pins

Table 3 lists the pins in the port order of the subcircuit haute_quad.

| Pin | Type | Description |
|---|---|---|
| vcc | supply | 3.0 to 3.6 V |
| gnd | supply | ground and substrate |
| lop, lon | input | LO from a 100 ohm differential source, -6 to 0 dBm, AC-coupled outside the macro through at most 1 nF a side; 100 ohm on-chip termination with its centre tap at 2.70 V |
| bbip, bbin, bbqp, bbqn | input | baseband, 400 mV peak differential per pair from 100 ohm sources, DC-coupled at 1.5 V, each input also held at 1.5 V inside through 5 kohm. Every npn13G2 stays below 1.5 V collector to emitter for common modes of 1.5 to 1.7 V with peaks up to 1.0 V differential per pair |
| iref | input | 100 uA into the pin, which sits near 0.9 V |
| band | input | 0 V selects the low band (0.3 to 1.5 GHz), VCC the high band (1.5 to 5 GHz) |
| rfout | output | single-ended into 50 ohm, AC-coupled outside the macro |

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

That run ends SIGNOFF OPEN. It meets 19 of the 27 binding rows, three of them
the project's own, and both stretch rows. The eight rows it cannot measure are
on the pending list.

The rows of the Verilog-A model (band flatness and model agreement) are not
built yet, nor are the datasheet, the feedthrough trim DAC and the planned
faults other than the layout fault; signoff/pending lists each of them. The
crossing corners of the specification's ranges have been run block by block on
the schematic (doc/benches.rst, section 6). Every row holds there except at the
fast process with slow passives, 105 C and 3.6 V, where the ramp bench stops
with "timestep too small" as the signals start, so its rows are not measured at
that corner.

lo_core is drawn (layout/lo_core.py, 588.6 by 284.3 um) and signed off alone
by signoff/lo_core.toml. In its run of 2026-12-22 (signoff 1.6c) the kit's DRC
deck found no error, LVS matched, and the extracted core held its row with a
worst LO phase error of 0.149 degree at 2.4 GHz in the high band (slow corner).
The rows of Table 2 still come from the schematic, since haute_quad.toml does
not take the layout of lo_core yet, and the layout fault
(tests/faults/q_output_wires.patch) is not listed in a configuration yet.
