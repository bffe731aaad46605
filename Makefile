PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := signoff/nemwakesar.limits.toml

.PHONY: all tables rtl test pytest signoff pending run clean

all: tables rtl

tables: build/tables/inverter_delay.csv

build/tables/inverter_delay.csv: sizing/sweep.py
	$(PYTHON) sizing/sweep.py --out build/tables

rtl: build/rtl/nemwakesar_ctrl

build/rtl/nemwakesar_ctrl: rtl/nemwakesar_ctrl.sv rtl/nemwakesar_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

pytest: tables rtl
	$(PYTHON) -m pytest -q tests

# Every configuration but the locked limits file, which the configurations include.
signoff: tables rtl
	@status=0; for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff pending

run: tables rtl
	$(PYTHON) benches/converter_dc.py --standalone --corner tt

clean:
	rm -rf build
