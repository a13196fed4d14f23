# nailrf: the one entry point.
#   make            the main job: the pattern on the whole macro at tt, with the drawn column
#                   extracted and the other blocks as schematics
#   make setup      checks the machine's EDA tools and kit, installs make, patch and git from
#                   Debian where missing, and pytest and matplotlib from PyPI
#   make test       what CI runs: generator checks, short tests, the drawn column, the self-test's
#                   flow, then signoff run on each configuration in signoff/
#   make bench B=margin C=ss_hot   one bench at one corner while designing
#   make layout     draws each block of LAYOUT_BLOCKS into build/layout/BLOCK.gds (Magic, the kit's
#                   generators)
#   make flow       the self-test through the stock ORFS flow at 100 MHz (build/flow/)
#   make plots      the datasheet's plots from the last signoff run (build/signoff/nailrf)
SHELL := /bin/bash
PY ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# A whole-macro ngspice run holds about 3.5 GB with the drawn blocks extracted (the kit's device
# subcircuits carry their binned models into each of 3,500 devices), and the model bench runs one
# beside a block deck (about 4.5 GB); six jobs at once ran out of 23 GB. Cores for signoff run: one
# a 4.5 GB of available memory, at most the cores there are.
JOBS ?= $(shell $(PY) -c "import os; m=[int(l.split()[1]) for l in open('/proc/meminfo') if l.startswith('MemAvailable')][0]/2**20; print(max(1, min(os.cpu_count(), int(m // 4.5))))")
B ?= pattern
C ?= tt

.PHONY: all setup test generated unit signoff bench netlist decks layout plots clean

all: layout
	signoff sim signoff/nailrf.toml pattern --corner tt

setup:
	bash .ci/setup

netlist:
	$(PY) cells/gen_nailrf.py
	$(PY) cells/gen_predec.py

decks:
	$(PY) benches/gen_benches.py

generated:
	$(PY) cells/gen_nailrf.py --check
	$(PY) cells/gen_predec.py --check || { echo "cells/predec.sp differs from cells/gen_predec.py"; exit 1; }
	$(PY) benches/gen_benches.py --check
	$(PY) benches/gen_bist_spice.py --check

unit:
	$(PY) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run -j $(JOBS) $$c"; signoff run -j $(JOBS) $$c; done

test: generated unit layout flow signoff

bench: layout
	signoff sim signoff/nailrf.toml $(B) --corner $(C)

# drawn blocks, one Magic script each (layout/BLOCK.tcl to build/layout/BLOCK.gds)
LAYOUT_BLOCKS := column rowdrv predec din dout

layout:
	@mkdir -p build/layout; set -e; for b in $(LAYOUT_BLOCKS); do \
	  rm -f build/layout/$$b.gds; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$b.tcl < /dev/null > build/layout/$$b.log 2>&1 || { tail -20 build/layout/$$b.log; exit 1; }; \
	  test -s build/layout/$$b.gds || { echo "layout/$$b.tcl wrote no build/layout/$$b.gds"; tail -20 build/layout/$$b.log; exit 1; }; \
	  echo "drew build/layout/$$b.gds"; \
	done
	# the drawn blocks' extractions for the command benches, which signoff hands only their own cell
	signoff extract signoff/nailrf.toml rowdrv predec din dout

plots: layout
	$(PY) doc/plots/datasheet.py

clean:
	rm -rf build

# The self-test's flow: stock ORFS on sky130hd at 100 MHz, work area build/flow/
#   make flow           routed and finished nailrf_bist (about 2 minutes on 2 cores)
#   make macro-timing   flow/macro_timing.sdc from the read and inreg benches at every corner and
#                       both temperature ends, JOBS runs at a time (about an hour)
MACRO_CORNERS := tt,ss_hot,ff_cold,fs_cold,sf_hot

.PHONY: flow macro-timing model-params

flow:
	bash flow/run.sh

macro-timing: layout
	signoff sim -j $(JOBS) --out build/macro_timing/read --corner $(MACRO_CORNERS) signoff/nailrf.toml read
	signoff sim -j $(JOBS) --out build/macro_timing/inreg --corner $(MACRO_CORNERS) signoff/nailrf.toml inreg
	$(PY) flow/macro_timing.py --read build/macro_timing/read/spec/read \
	    --inreg build/macro_timing/inreg/spec/inreg flow/macro_timing.sdc

# the model's parameters at each corner, copied from the model bench's run folders; the model's
# own defaults are then set equal to the typical corner's
MODEL_CORNERS := tt ss_hot ff_cold fs_cold sf_hot
model-params: layout
	@set -e; for c in $(MODEL_CORNERS); do \
	  signoff sim signoff/nailrf.toml model --corner $$c --samples 0 -j 1 --out build/model-params/$$c; \
	  cp build/model-params/$$c/spec/model/$$c/params.svh model/params/$$c.svh; \
	done
	$(PY) benches/model.py --defaults model/params/tt.svh

# The self-test on transistors: the RTL in Icarus through ngspice's d_cosim, driving the macro with
# the extracted column at tt for a whole March (about an hour; outside CI)
.PHONY: rtl bist-spice

rtl:
	mkdir -p build/bist
	iverilog -g2012 -o build/bist/nailrf_bist.vvp rtl/nailrf_bist.sv

bist-spice: layout rtl
	$(PY) benches/gen_bist_spice.py --check
	signoff sim signoff/nailrf.toml bist_spice --corner tt
