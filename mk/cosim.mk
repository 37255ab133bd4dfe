# make cosim: the co-simulation library of sb_seq for ngspice's d_cosim.
# Verilator through ngspice's vlnggen script, in build/cosim/ (out of tree). The benches load
# build/cosim/sb_seq_cosim.so by the absolute path that build/cosim/sb_seq_cosim.inc holds.
# vlnggen names the library after the first *.v argument; our sources are *.sv, so it writes
# ".so" and "_obj_dir", and the rule renames the library. It exits 0 on failure, so the rule
# checks its product. No -march flag anywhere (the machine's gcc miscompiles under
# -march=native): the build log is checked for one.

COSIM_DIR  := build/cosim
COSIM_LIB  := $(COSIM_DIR)/sb_seq_cosim.so
# The library's absolute path as the string parameter sb_seq_cosim_so, for
# benches/inc/seq_dig.inc (which includes it relative to itself).
COSIM_INC  := $(COSIM_DIR)/sb_seq_cosim.inc
COSIM_SRC  := rtl/sb_seq.sv rtl/sb_seq_cosim.sv
COSIM_VLNG := /usr/local/share/ngspice/scripts/vlnggen
# The ports as the d_cosim shim will see them (see rtl/sb_seq_cosim.sv): din_a, din_b, dout.
COSIM_PORTS := VL_DATA(16,din_a,15,0) VL_DATA(,din_b,31,0) VL_DATA(,dout,26,0)

.PHONY: cosim cosim-clean
cosim: $(COSIM_LIB) $(COSIM_INC)

$(COSIM_LIB): $(COSIM_SRC) mk/cosim.mk
	@test -f $(COSIM_VLNG) || { echo "cosim: $(COSIM_VLNG) not found"; exit 1; }
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  ngspice $(COSIM_VLNG) -- --top-module sb_seq_cosim --x-initial 0 \
	  $(abspath rtl/sb_seq_cosim.sv) $(abspath rtl/sb_seq.sv) \
	  < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@if grep -q -- '-march' $(COSIM_DIR)/vlnggen.log; then \
	  echo "cosim: a -march flag reached the compiler"; exit 1; fi
	@got="$$(grep -h VL_DATA $(COSIM_DIR)/_obj_dir/inputs.h $(COSIM_DIR)/_obj_dir/outputs.h | tr '\n' ' ')"; \
	  if [ "$$got" != "$(COSIM_PORTS) " ]; then \
	  echo "cosim: port order '$$got' is not '$(COSIM_PORTS)'"; exit 1; fi
	@test -s $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: no library built"; exit 1; }
	mv $(COSIM_DIR)/.so $@
	@echo "cosim: $@"

$(COSIM_INC): $(COSIM_LIB)
	printf '* written by make cosim: the d_cosim library of sb_seq\n.param sb_seq_cosim_so="%s"\n' \
	  "$(abspath $(COSIM_LIB))" > $@

cosim-clean:
	rm -rf $(COSIM_DIR)
