# make plots: the datasheet's plots in doc/ (doc/plots.py) from the pulse, dnl and trim benches at tt,
# each run by signoff into its own folder under build/plots/. A run is repeated only when its
# sources change; a failed run leaves no values.csv behind, so it is never taken for a result.
# make datasheet RUN=build/signoff/sprig_bridge: the electrical-characteristics table of
# doc/datasheet.md from a sign-off run's spec/values.csv and spec/table.md; CONFIG names the
# configuration that made the run when it is not signoff/sprig_bridge.toml.
PLOTS_DIR := build/plots
PLOT_SAMPLES := 20
PLOT_RUNS := $(PLOTS_DIR)/pulse/spec/values.csv $(PLOTS_DIR)/dnl/spec/values.csv $(PLOTS_DIR)/trim/spec/values.csv

.PHONY: plots datasheet
plots: $(PLOT_RUNS)
	python3 doc/plots.py $(PLOTS_DIR)

# code 63 named as well, so that the code-1 row's run folds into the full-scale one
$(PLOTS_DIR)/pulse/spec/values.csv: benches/pulse.sp benches/inc/seq_dig.inc tests/cases/loads.spice \
  spice/*.spice $(COSIM_LIB) $(COSIM_INC) layout/core.py | gds
	signoff sim --out $(PLOTS_DIR)/pulse -j 1 signoff/sprig_bridge.toml pulse --corner tt --samples 0 \
	  --at load=2 --at code=63 || { rm -f $@; exit 1; }

$(PLOTS_DIR)/dnl/spec/values.csv: benches/dnl.sp spice/sb_bias.spice spice/sb_dac.spice layout/core.py | gds
	signoff sim --out $(PLOTS_DIR)/dnl -j 2 signoff/sprig_bridge.toml dnl --corner tt \
	  --samples $(PLOT_SAMPLES) || { rm -f $@; exit 1; }

$(PLOTS_DIR)/trim/spec/values.csv: benches/trim.py benches/trimlib.py scripts/trimlaw.py spice/*.spice \
  tests/cases/loads.spice layout/core.py | gds
	signoff sim --out $(PLOTS_DIR)/trim -j 2 signoff/sprig_bridge.toml trim --corner tt \
	  --samples $(PLOT_SAMPLES) || { rm -f $@; exit 1; }

datasheet:
	@test -n "$(RUN)" || { echo "usage: make datasheet RUN=build/signoff/sprig_bridge"; exit 2; }
	python3 doc/datasheet_data.py $(RUN) --config $(CONFIG)
