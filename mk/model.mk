# make model LOAD=deep: the model over records too long for CI. The model bench runs at typical
# through the sign-off command (its block simulations, fit and comparison with the transistors;
# the parameters land in build/model/signoff/.../model.json), then model/train.py runs PAIRS pulse
# pairs at RATE pairs a second into LOAD with the passive discharge, and DRAWS dies for the DNL
# and the trim yield. It prints a short table and writes build/model/LOAD.png.
LOAD ?= deep
PAIRS ?= 10000
RATE ?= 1000
DRAWS ?= 10000
MODEL_OUT := build/model/signoff
MODEL_PARAMS := $(MODEL_OUT)/spec/model/tt/model.json

.PHONY: model model-load
model: model-load gds
	signoff sim --out $(MODEL_OUT) -j 1 $(CONFIG) model --corner tt
	@test -s $(MODEL_PARAMS) || { echo "make model: the model bench wrote no $(MODEL_PARAMS)"; exit 1; }
	python3 -m model.train --params $(MODEL_PARAMS) --load $(LOAD) --pairs $(PAIRS) --rate $(RATE) \
	  --draws $(DRAWS) --plot build/model/$(LOAD).png

# an unknown load stops the target before any simulation
model-load:
	@python3 -c 'import sys; from model import electrode; n = electrode.loads(); \
	  sys.exit(0 if "$(LOAD)" in n else "make model: unknown LOAD=$(LOAD); tests/cases/loads.spice names " + ", ".join(n))'
