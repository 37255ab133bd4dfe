# sprig-bridge: the project's commands (see README).
# Each helper makefile under mk/ holds one command's recipe.
SHELL := /bin/bash
.DEFAULT_GOAL := help
help:
	@echo "make tables | cosim | typ | trim SEEDS=20 | trim-code MEASURED=93.1e-6 | errors | check | layout | layout-png | model LOAD=deep | seq-rtl | flow | plots | datasheet RUN=..."
-include mk/*.mk
