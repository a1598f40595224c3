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

.PHONY: setup sim check test layout layout-png signoff cpu bench mismatch-record crossings drive-edge flow model clean

# ---- set-up -----------------------------------------------------------------

setup:
	@tools/setup

# ---- main job ---------------------------------------------------------------

sim: setup model
	$(SIGNOFF) sim $(CONFIG) chain --corner typical --samples 0

# one bench at one corner while designing: make bench BENCH=lo CORNER=slow
bench: setup model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# 30 fixed-seed mismatch samples of the chain at typical, outside CI
mismatch-record: setup model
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
layout: setup
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/lo_core.py
	TMPDIR=$(CURDIR)/build/tmp $(SIGNOFF) extract -D reduced= signoff/lo_core.toml lo_core
	$(PYTHON) tools/reduce_extraction.py build/extracted/lo_core.spice build/extracted/lo_core.reduced.spice

# doc/lo_core_layout.png, a generated file that is committed, from the GDS
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/gds/lo_core.gds \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/lo_core_layout.png 1400

signoff:
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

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

clean:
	rm -rf build
