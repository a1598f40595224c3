# ----------------------------------------------------------------------------
# Makefile    Simulation, tests and sign-off of haute-quad
# ----------------------------------------------------------------------------

SIGNOFF  ?= signoff
PYTHON   ?= python3
KLAYOUT  ?= klayout
PYTHON_EXE ?= $(PYTHON)
PDK_ROOT ?= /opt/pdk
CONFIG   := signoff/haute_quad.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= typical

.PHONY: setup sim check test layout layout-png coupling signoff cpu bench mismatch-record crossings drive-edge flow model clean

# ---- set-up -----------------------------------------------------------------

setup:
	@tools/setup

# ---- main job ---------------------------------------------------------------

# Every bench simulates the reduced extraction of lo_core, so the layout is
# drawn and extracted before any simulation, on a fresh clone too.
sim: setup model layout
	$(SIGNOFF) sim $(CONFIG) chain --corner typical --samples 0

# one bench at one corner while designing: make bench BENCH=lo CORNER=slow
bench: setup model layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# 30 fixed-seed mismatch samples of the chain at typical, outside CI
mismatch-record: setup model layout
	$(SIGNOFF) sim $(CONFIG) chain --corner typical --samples 30
	$(PYTHON) tools/mismatch_record.py build/signoff/haute_quad.sim.chain/spec/values.csv

# ---- Verilog-A model ----------------------------------------------------------

OPENVAF ?= openvaf

# The configuration loads the compiled model into every simulation, so each
# target that simulates builds it first.
model: build/model/haute_quad.osdi

build/model/haute_quad.osdi: model/haute_quad.va
	mkdir -p build/model
	$(OPENVAF) model/haute_quad.va -o $@

# ---- tests and sign-off -------------------------------------------------------

check: setup test model layout signoff cpu

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

# lo_core GDS from its klayout.db script, with the kit's PCells, then its
# extraction and the reduced netlist that the benches simulate
# The kit's PCell library writes its preprocessed modules under the temporary
# folder by fixed names, so layouts built at once (the faults' copies) each
# get a folder of their own.
# It is rebuilt only when a script it runs has changed, so that make check
# after make sim draws it once; the planted layout faults force it (make -B).
REDUCED := build/extracted/lo_core.reduced.spice

layout: $(REDUCED)

$(REDUCED): $(wildcard layout/*.py) tools/reduce_extraction.py signoff/lo_core.toml | setup
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/lo_core.py
	TMPDIR=$(CURDIR)/build/tmp $(SIGNOFF) extract -D reduced= signoff/lo_core.toml lo_core
	$(PYTHON) tools/reduce_extraction.py build/extracted/lo_core.spice build/extracted/lo_core.reduced.spice

# doc/lo_core_layout.png, a generated file that is committed, from the GDS
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/gds/lo_core.gds \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/lo_core_layout.png 1400

# Coupling of the four filter outputs, one column a phase. It reads the
# unreduced extraction, whose couplings are the extractor's own.
coupling: layout
	$(PYTHON) tools/coupling_table.py build/extracted/lo_core.spice

# The configurations run side by side, since the drawn core's own run is
# short, and their logs are printed in turn.
signoff:
	@cat signoff/pending
	@mkdir -p build/signoff
	@echo "$$(date -u '+%Y-%m-%d %H:%M') UTC, tree $$(git describe --always --dirty 2>/dev/null || echo 'outside git')" > build/signoff/run.txt
	@for config in $(CONFIGS); do \
	  log=build/signoff/$$(basename $$config .toml).log; \
	  ( $(SIGNOFF) run $$config > $$log 2>&1; echo $$? > $$log.rc ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  log=build/signoff/$$(basename $$config .toml).log; \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat $$log; \
	  [ "$$(cat $$log.rc)" = 0 ] || status=1; \
	done; \
	exit $$status

# CPU time of every run that the sign-off left
cpu:
	$(PYTHON) tools/cpu_table.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

# ---- trim register ------------------------------------------------------------

# the kit's stock OpenROAD flow on the trim register, into build/flow/trim_reg
flow: setup
	flow/trim_reg/run

# ---- records outside CI -------------------------------------------------------

# shortest bench of each block at the crossing corners, logs in build/crossings
crossings: setup layout
	SIGNOFF=$(SIGNOFF) crossings/run

# baseband drive at the low common-mode edge of its range, every peak up to
# the largest, at every corner
drive-edge: setup layout
	$(SIGNOFF) sim crossings/haute_quad.toml drive --out build/drive_edge \
	  --corner typical,slow,fast,slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives \
	  --at bbcm=1.5 --at bbpeak=0.2,0.4,0.6,0.8,0.9,1.0

# ---- model records -------------------------------------------------------------

RECORDS         := records/haute_quad.toml
TRIM_RECORD     := build/records/trim
SWEEP_RECORD    := build/records/sweep
TWO_TONE_RECORD := build/records/two_tone
SWEEP_CORNERS   ?= typical,slow,fast

.PHONY: trim-record model-sweep two-tone lo-seeds

# Feedthrough trim of the worst three of 30 samples at typical: the samples
# ranked by their Gm DC differences, then the search on the model of each and
# its transistor checks at 27, -40 and 105 C, one sample at a time.
trim-record: setup model layout
	$(SIGNOFF) sim $(RECORDS) trim_rank --corner typical --samples 30 -j 3 --out $(TRIM_RECORD)/rank
	RECORDS_TRIM_SEEDS="$$($(PYTHON) records/trim_table.py worst $(TRIM_RECORD)/rank/spec/trim_rank)" \
	  $(SIGNOFF) sim $(RECORDS) trim --corner typical --samples 30 -j 1 --out $(TRIM_RECORD)/search
	$(PYTHON) records/trim_table.py table $(TRIM_RECORD)/rank/spec/trim_rank \
	  $(TRIM_RECORD)/search/spec/trim --csv $(TRIM_RECORD)/trim.csv > $(TRIM_RECORD)/summary.txt
	cat $(TRIM_RECORD)/summary.txt

# model parameters at -6 and 0 dBm LO, then the model across both bands
model-sweep: setup model layout
	$(SIGNOFF) sim $(RECORDS) model_sweep --corner $(SWEEP_CORNERS) --at plo=-6,0 -j 1 --out $(SWEEP_RECORD)/runs
	$(PYTHON) records/gather.py $(SWEEP_RECORD)/runs/spec/model_sweep --table sweep.csv --out $(SWEEP_RECORD)

# counter-intermodulation and two-tone intercept of the model at typical
two-tone: setup model layout
	$(SIGNOFF) sim $(RECORDS) two_tone --corner typical -j 1 --out $(TWO_TONE_RECORD)/runs
	$(PYTHON) records/gather.py $(TWO_TONE_RECORD)/runs/spec/two_tone --table spectrum.csv --out $(TWO_TONE_RECORD)

# LO phase error at 2.4 GHz, high band and -6 dBm over the literal mismatch
# seeds 101 to 200 of the mismatch note, at one corner: one sample run of the
# lo bench, then its deck rerun with each seed (make lo-seeds CORNER=slow)
LO_SEEDS ?= build/records/lo_seeds
LO_SEEDS_JOBS ?= 3
LO_SEEDS_FIRST ?= 101
LO_SEEDS_LAST ?= 200

lo-seeds: setup model layout
	$(SIGNOFF) sim $(CONFIG) lo --corner $(CORNER) --samples 2 --at band=1 --at flo=2.4e9 \
	  --at plo=-6 -j 2 --out $(LO_SEEDS)/base_$(CORNER)
	$(PYTHON) tools/lo_seeds.py $(LO_SEEDS)/base_$(CORNER) $(LO_SEEDS)/$(CORNER) $(LO_SEEDS_FIRST) $(LO_SEEDS_LAST) -j $(LO_SEEDS_JOBS) \
	  > $(LO_SEEDS)/$(CORNER).txt; status=$$?; cat $(LO_SEEDS)/$(CORNER).txt; exit $$status

# ---- datasheet plots ------------------------------------------------------------

# The curves are generated files, committed under doc/. Each plot prints the
# run that it was drawn from; the sign-off run is the last make check's.
CHECK_RUN = signoff run signoff/haute_quad.toml in make check, $(shell cat build/signoff/run.txt 2>/dev/null)
PLOT      = $(PYTHON) tools/plots.py

.PHONY: plots plots-setup datasheet-table

plots-setup:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

# Table 5 of the datasheet from the last make check's specification table
datasheet-table:
	$(PYTHON) tools/results_table.py $(CONFIG) build/signoff/haute_quad/spec/table.md \
	  "$(CHECK_RUN)" doc/datasheet_table.rst "Table 5. Electrical characteristics"

plots: plots-setup
	$(PLOT) lo_phase build/signoff/haute_quad/spec doc/plot_lo_phase.png "$(CHECK_RUN)"
	$(PLOT) compression build/signoff/haute_quad/spec/p1db doc/plot_compression.png "$(CHECK_RUN)"
	$(PLOT) band_sweep $(SWEEP_RECORD)/sweep.csv doc/plot_band_sweep.png "make model-sweep, $(SWEEP_RECORD)"
	$(PLOT) two_tone $(TWO_TONE_RECORD)/spectrum.csv doc/plot_two_tone.png "make two-tone, $(TWO_TONE_RECORD)"
	$(PLOT) trim $(TRIM_RECORD)/trim.csv doc/plot_trim.png "make trim-record, $(TRIM_RECORD)"

clean:
	rm -rf build
