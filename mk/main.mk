# The project's main commands (README). Each runs its benches through `signoff sim`, which loads
# the kit's models for the corner; `make check` is CI's test.
CONFIG := signoff/sprig_bridge.toml
SEEDS ?= 20

.PHONY: typ trim trim-code check
# make typ: one pulse pair at typical into each of the four loads, full scale and code 1, with a
# summary against the limits; the exit status is the sign-off command's or the summary's
typ: cosim gds
	python3 scripts/typ_summary.py run

# make trim SEEDS=20: the production trim procedure on mismatch samples at every corner
trim: gds
	signoff sim $(CONFIG) trim --samples $(SEEDS)

# make trim-code MEASURED=93.1e-6: the trim code for one full-scale reading at TRIM = 8
trim-code:
	@test -n "$(MEASURED)" || { echo "usage: make trim-code MEASURED=93.1e-6"; exit 2; }
	python3 scripts/trimlaw.py $(MEASURED)

NETLISTS := spice/*.spice benches/*.sp benches/inc/*.inc tests/cases/loads.spice

# make check: CI's test. The measurement code's own tests and the netlists' name check first, then
# the co-simulation library, the drawn blocks' sign-off, the whole sign-off and the list of what is
# not met yet. Only a last signoff line of SIGNOFF PASS is signed off. A failed layout does not stop
# the whole sign-off; the worse of the two exit statuses is returned.
check: cosim
	python3 -m pytest -q -p no:cacheprovider tests/unit
	python3 scripts/netcase.py $(NETLISTS)
	$(MAKE) --no-print-directory layout; lrc=$$?; \
	signoff run $(CONFIG); rc=$$?; \
	echo "---- signoff/pending: what is not met or not built yet ----"; \
	grep -vE '^\s*(#|$$)' signoff/pending; \
	if [ $$rc -eq 0 ]; then rc=$$lrc; fi; \
	exit $$rc
