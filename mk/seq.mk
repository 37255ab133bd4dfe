# make seq-rtl: the sequencer's self-checking testbench and its reset test, in Icarus
# make flow: sb_seq through OpenROAD-flow-scripts for ihp-sg13g2, timed at the slow and fast corners
.PHONY: seq-rtl flow
seq-rtl:
	python3 benches/seq_rtl.py

flow:
	python3 benches/seq_flow.py
