# make errors: the error cases that CI's time leaves out, at typical. The open and the shorted
# electrode, and the load past compliance at code 16, pw 200 and 3.0 V. Each prints its figures;
# the results stand in signoff/pending. The four clock-loss cases are rows of the sign-off.
.PHONY: errors
errors: cosim gds
	signoff sim --out build/errors/electrode $(CONFIG) electrode --corner tt --samples 0 --at load=5,6
	signoff sim --out build/errors/overdriven $(CONFIG) electrode --corner tt --samples 0 \
	  --at load=4 --at code=16 --at pw=200 --at vdd=3.0

# make star: design review R12's case, the pulse bench at typical with 5 ohm planted between the
# DAC's source star and sb_bias's ground (tests/cases/dac_star_5ohm.patch), in a copy of the project
.PHONY: star
star: cosim gds
	rm -rf build/star && mkdir -p build/star/build
	git ls-files -z | xargs -0 cp --parents -t build/star
	ln -s $(abspath build/cosim) build/star/build/cosim
	ln -s $(abspath build/layout) build/star/build/layout
	cd build/star && patch -p1 -s < $(abspath tests/cases/dac_star_5ohm.patch)
	cd build/star && signoff sim --out $(abspath build/star_run) signoff/sprig_bridge.toml pulse \
	  --corner tt --samples 0 --at load=2
