PYTHON ?= python3

.PHONY: tables
tables: build/tables/inverter_delay.csv

build/tables/inverter_delay.csv: sizing/sweep.py
	$(PYTHON) sizing/sweep.py --out build/tables
