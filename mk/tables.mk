# make tables: ngspice sweeps of sg13_hv and sg13_lv into gm/ID, switch and delay tables
# under build/tables/ (never committed); scripts/gmid.py reads them. Then each block's sizing
# script prints the sizes used in spice/ with the numbers behind them.
PYTHON ?= python3
SIZING := size_dac size_bias size_bridge size_lshift size_comp size_guard
.PHONY: tables
tables:
	$(PYTHON) scripts/tables.py
	@set -e; for s in $(SIZING); do echo "==== scripts/$$s.py"; (cd scripts && $(PYTHON) $$s.py); done
