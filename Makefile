PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := signoff/nemwakesar.limits.toml

.PHONY: all tables rtl lockstep layout extract plots figures test pytest signoff pending run crossings sleep-breakdown clean

all: tables rtl

tables: build/tables/inverter_delay.csv

build/tables/inverter_delay.csv: sizing/sweep.py
	$(PYTHON) sizing/sweep.py --out build/tables

rtl: build/rtl/nemwakesar_ctrl

build/rtl/nemwakesar_ctrl: rtl/nemwakesar_ctrl.sv rtl/nemwakesar_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# The controller against the reference commit's copy, port for port over seeded random cycles and resets.
LOCKSTEP_REFERENCE ?= 33e8269
LOCKSTEP_CYCLES ?= 200000

lockstep:
	mkdir -p build/lockstep
	git show $(LOCKSTEP_REFERENCE):rtl/nemwakesar_ctrl.sv \
		| sed 's/^module nemwakesar_ctrl /module nemwakesar_ctrl_reference /' > build/lockstep/reference.sv
	grep -q '^module nemwakesar_ctrl_reference ' build/lockstep/reference.sv
	timeout 60 iverilog -g2012 -Wall -o build/lockstep/lockstep.vvp rtl/nemwakesar_ctrl.sv \
		build/lockstep/reference.sv model/ctrl_lockstep.sv
	timeout 600 vvp -n build/lockstep/lockstep.vvp +cycles=$(LOCKSTEP_CYCLES) | tee build/lockstep/lockstep.log
	grep -q '^mismatches = 0$$' build/lockstep/lockstep.log

# The drawn comparator core: preamp, trim and latch.
layout:
	$(PYTHON) layout/core.py build/gds

# The picture of the core in doc/, committed with this target as its generator.
plots: layout
	$(PYTHON) layout/render.py build/gds doc/core_layout.png

# The datasheet's curves, from the run folders of the last `signoff run signoff/nemwakesar.toml`.
figures:
	$(PYTHON) doc/figures.py build/signoff/nemwakesar/spec doc

# The extracted preamp, whose input wiring goes into the DAC's Cp.
extract: layout
	signoff extract signoff/preamp.toml preamp

pytest: tables rtl extract
	$(PYTHON) -m pytest -q tests

# Every configuration but the locked limits file, which the configurations include.
signoff: tables rtl layout
	@status=0; for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# pytest, then sign-off, then the open list, which is printed whatever went before.
test: tables rtl extract
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# The eight DC inputs at typical, after the production trim search, with the codes printed.
run: tables rtl layout
	signoff sim signoff/nemwakesar.toml converter_dc --corner tt

# Outside CI: each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.md.
crossings: tables rtl layout
	$(PYTHON) crossings/run.py -j 4

# Outside CI: the sleep current of each block at ff_hot, clock running and stopped, recorded in doc/sleep_breakdown.md.
sleep-breakdown: tables rtl layout
	timeout 1800 signoff sim signoff/nemwakesar.toml sleep --corner ff_hot -j 1 --out build/signoff/sleep_breakdown
	timeout 2400 $(PYTHON) benches/sleep_breakdown.py build/signoff/sleep_breakdown/spec/sleep/ff_hot doc/sleep_breakdown.md

clean:
	rm -rf build
