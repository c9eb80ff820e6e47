CONFIG := signoff/kowhai_tank.toml
SIGNOFF ?= signoff

.PHONY: all vco test signoff pending sweep-crossings clean

all: test signoff

# VCO at the typical corner: frequency, amplitude and power of every band,
# buffer swing in band 1 at vtune 0.8 V
vco:
	$(SIGNOFF) sim $(CONFIG) vco swing --corner typical --at band=1 --at vtune=0.8 --samples 0 --out build/vco

test:
	tclsh tests/run.tcl
	$(SIGNOFF) validate $(CONFIG)

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
