# make errors: the error cases that CI's time leaves out, at typical. The clock stopped low in CATH
# and high in the discharge, the open and the shorted electrode, and the load past compliance at
# code 16, pw 200 and 3.0 V. Each prints its figures; the results stand in signoff/pending.
.PHONY: errors
errors: cosim gds
	signoff sim --out build/errors/clockloss $(CONFIG) clockloss --corner tt --samples 0 --at stop=1,2
	signoff sim --out build/errors/electrode $(CONFIG) electrode --corner tt --samples 0 --at load=5,6
	signoff sim --out build/errors/overdriven $(CONFIG) electrode --corner tt --samples 0 \
	  --at load=4 --at code=16 --at pw=200 --at vdd=3.0
