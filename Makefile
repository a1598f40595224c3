# ----------------------------------------------------------------------------
# Makefile    Simulation, tests and sign-off of haute-quad
# ----------------------------------------------------------------------------

SIGNOFF  ?= signoff
PYTHON   ?= python3
KLAYOUT  ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIG   := signoff/haute_quad.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= typical

.PHONY: setup sim check test layout signoff bench mismatch-record clean

# ---- set-up -----------------------------------------------------------------

setup:
	@tools/setup

# ---- main job ---------------------------------------------------------------

sim: setup
	$(SIGNOFF) sim $(CONFIG) chain --corner typical --samples 0

# one bench at one corner while designing: make bench BENCH=lo CORNER=slow
bench: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# 30 fixed-seed mismatch samples of the chain at typical, outside CI
mismatch-record: setup
	$(SIGNOFF) sim $(CONFIG) chain --corner typical --samples 30
	$(PYTHON) tools/mismatch_record.py build/signoff/haute_quad.sim.chain/spec/values.csv

# ---- tests and sign-off -------------------------------------------------------

check: setup test layout signoff

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

# lo_core GDS from its klayout.db script, with the kit's PCells
layout: setup
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/lo_core.py

signoff:
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
