# BAGLIN
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/baglin.toml
BENCHES := sparam stab noise iip3 calcode whole logic sensestab sense step_gen flow model
CORNER ?= tt
JOBS ?= $(shell nproc)
GDS := build/gds/lna_core.gds
PDK_ROOT ?= /opt/pdk
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all rtl logic layout layout-rules layout-png pytest signoff signoff-core test main \
	bench crossings blocks flow records breakdown datasheet curves clean

all: main

# controller for ngspice's d_cosim, compiled by Verilator through ngspice's vlnggen; rebuilt when
# its sources are newer. Built in a folder of its own and moved into place, so that a bench never
# loads a half-written library
rtl: build/rtl/baglin_cal_cosim.so

build/rtl/baglin_cal_cosim.so: rtl/baglin_cal.sv benches/cosim/baglin_cal_cosim.v
	rm -rf build/rtl/vl && mkdir -p build/rtl/vl
	cd build/rtl/vl && ngspice -- vlnggen --top-module baglin_cal_cosim -Wall \
	  $(abspath benches/cosim/baglin_cal_cosim.v) $(abspath rtl/baglin_cal.sv) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	test -f build/rtl/vl/baglin_cal_cosim.so || { tail -20 build/rtl/vl/vlnggen.log; exit 1; }
	mv build/rtl/vl/baglin_cal_cosim.so $@

logic:
	bash benches/logic.sh

# the controller from RTL to a routed layout (ORFS, ihp-sg13g2); refreshes flow/hold_current.txt,
# the controller's hold current that the whole bench adds to idd_hold
flow:
	bash flow/run.sh build/flow/run --update

# the drawn core: GDS in build/, the project's own LU.b and wide-spacing check, the PNG
layout: $(GDS)

$(GDS): layout/lna_core.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) GDS=$@ klayout -zz -r layout/lna_core.py

layout-rules: layout
	$(PYTHON) layout/rules.py $(GDS)

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) GDS=$(GDS) PNG=doc/lna_core_layout.png klayout -zz -r layout/lna_core_png.py

pytest:
	$(PYTHON) -m pytest tests -v

# sign-off: every check, every corner; the verdict is the last line
signoff-core: layout
	signoff run signoff/core.toml -j $(JOBS)

signoff: rtl layout
	signoff run $(CONFIG) -j $(JOBS)

test: pytest layout-rules signoff-core signoff
	@echo "signoff/pending:"; cat signoff/pending

# main job: each bench at one corner (default tt)
main: rtl layout
	@for b in $(BENCHES); do \
	  echo "== $$b at $(CORNER)"; \
	  signoff sim $(CONFIG) $$b --corner $(CORNER) --samples 0 --out build/main/$$b || exit 1; \
	done
	$(MAKE) datasheet

bench: rtl layout
	signoff sim $(CONFIG) $(B) --corner $(CORNER) --out build/bench/$(B)

# each block's shortest bench at the crossings of process, supply, temperature and passives,
# recorded in doc/crossings.md (outside CI)
crossings: rtl layout
	$(PYTHON) benches/crossings.py --out doc/crossings.md

# the block benches that no row reads (lag, sense, step_gen, replica_g3) at the sign-off corners,
# recorded in doc/blocks.md (outside CI)
blocks: rtl layout
	$(PYTHON) benches/blocks.py --out doc/blocks.md --jobs $(JOBS)

# the model's records at the sign-off corners and over temperature at tt, with the model's
# parameters from block simulations at each, into doc/records.md and build/records/records.json
# (outside CI)
records: rtl layout
	$(PYTHON) benches/records.py --collect --jobs 2

# the IIP3 contributors at tt and the stretch row's attempts at tt, ss_cold, ss_hot and ff_cold,
# on the model with its parameters from block simulations at each, into doc/breakdown.md
# (outside CI)
breakdown: rtl layout
	$(PYTHON) benches/breakdown.py --collect --jobs 2

# doc/datasheet.md from the sign-off reports (build/signoff), the typical runs (build/main),
# the model's records and the committed plots; missing figures are written "not in this run"
datasheet:
	PYTHONPATH=python $(PYTHON) -m baglin.datasheet

# the datasheet's plots at tt through signoff sim (outside CI): build/curves, doc/datasheet
curves: layout
	$(PYTHON) benches/curves.py

clean:
	rm -rf build
