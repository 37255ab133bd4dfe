# make layout: layout/core.py draws each block of the core into build/layout/ (the devices are the
# kit's PCells through KLayout, the rest gdstk), then signoff runs DRC, LVS, extraction and the
# block's own rows from signoff/BLOCK.toml. The first failing sign-off fails the target.
# make layout-png: the plot of each drawn block in doc/ (committed with layout/plot.py).
PYTHON ?= python3
DRAWN := sb_bridge sb_dac

.PHONY: layout layout-png gds
# the GDS alone: the macro's benches simulate sb_dac as extracted from it
gds:
	$(PYTHON) layout/core.py $(DRAWN)

layout: gds
	@set -e; for block in $(DRAWN); do signoff run signoff/$$block.toml; done

layout-png: layout
	$(PYTHON) layout/plot.py $(DRAWN)
