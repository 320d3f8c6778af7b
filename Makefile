# Devarc: 2.4 GHz tail-less complementary LC oscillator on IHP SG13G2.
#   make typical        every bench at the typical corner, then the results table
#   make corners        every bench at the slow and fast corners
#   make mc N=500       the mismatch rows at slow (-40 and 85 C) with N samples;
#                       results, failures too, recorded in doc/mc_results.md
#   make test           CI: the build, the tool and logic tests, then signoff run
# Build outputs go to build/ (never committed). The sign-off command is `signoff`,
# a tool that the project needs; only its last line SIGNOFF PASS is signed off.
SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/devarc.toml
BENCHES := margin ldo_loop startup swing tuning mc_osc pnoise top pdown
N       ?= 500

include rtl/seq.mk

.PHONY: all build test tool-tests typical corners mc clean

all: build

# what the benches need beside the netlists: the sequencer for d_cosim (top) and its
# gate-level netlist as kit cells (pdown)
build: seq-vvp seq-gl

tool-tests:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test: build tool-tests seq-test
	$(SIGNOFF) run $(CONFIG)

typical: build
	@mkdir -p build/typical
	@for b in $(BENCHES); do \
	  echo "== $$b"; $(SIGNOFF) sim $(CONFIG) $$b --corner typical | tee build/typical/$$b.txt || exit 1; \
	done
	@cat build/signoff/devarc.sim.*/spec/table.md 2>/dev/null || true

corners: build
	@mkdir -p build/corners
	@for c in slow fast; do for b in $(BENCHES); do \
	  echo "== $$b $$c"; $(SIGNOFF) sim $(CONFIG) $$b --corner $$c | tee build/corners/$$b.$$c.txt || exit 1; \
	done; done

mc: build
	@mkdir -p build/mc
	@for b in margin mc_osc; do for t in -40 85; do \
	  echo "== $$b slow $$t C, $(N) samples"; \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner slow --at temp=$$t --samples $(N) > build/mc/$$b.$$t.txt 2>&1; \
	  echo "exit $$?" >> build/mc/$$b.$$t.txt; \
	done; done
	$(PYTHON) tools/mc_record.py build/mc $(N) > doc/mc_results.md

clean:
	rm -rf build
