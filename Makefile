CONFIG := signoff/kowhai_tank.toml
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all vco test layout extract layout-png signoff crossings pending clean

all: test extract signoff

# VCO at the typical corner: frequency, amplitude and power of every band,
# buffer swing in band 1 at vtune 0.8 V
vco:
	$(SIGNOFF) sim $(CONFIG) vco swing --corner typical --at band=1 --at vtune=0.8 --samples 0 --out build/vco

test:
	tclsh tests/run.tcl
	$(SIGNOFF) validate $(CONFIG)

# Drawn blocks, from scratch each time: the generators name their cells by a
# hash of the parameters, so a stale cell would be reloaded
layout:
	rm -rf build/layout
	mkdir -p build/layout
	for script in layout/*.tcl; do \
		[ -e "$$script" ] || continue; \
		(cd build/layout && $(MAGIC) ../../$$script </dev/null) || exit 1; \
	done

# Extractions that the VCO's sign-off simulates: Magic's through signoff, one
# device a finger, then the parallel fingers merged into one instance with m,
# which simulates several times faster
extract: layout
	for script in layout/*.tcl; do \
		[ -e "$$script" ] || continue; \
		block=$$(basename $$script .tcl); \
		$(SIGNOFF) extract signoff/$$block.toml $$block || exit 1; \
		tclsh scripts/merge_fingers.tcl build/extracted/$$block.spice build/merged/$$block.spice || exit 1; \
	done

# Plots of the drawn blocks for the documents, doc/layout_BLOCK.png
layout-png: layout
	for script in layout/*.tcl; do \
		[ -e "$$script" ] || continue; \
		block=$$(basename $$script .tcl); \
		(cd build/layout && BLOCK=$$block $(MAGIC) ../../scripts/write_gds.tcl </dev/null) || exit 1; \
		klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$block.gds \
			-rd png=doc/layout_$$block.png -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp || exit 1; \
	done

signoff:
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# The crossings of the specification's ranges off the three corners, run once
# and recorded, not judged in CI
CROSSINGS := slow_cold_high fast_hot_low slow_passives_low fast_passives_high
crossings: extract
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim sweeps/crossings.toml swing --corner $$corner --at band=0,3 --at vtune=0.2,1.4 \
			--samples 0 --out build/crossings/$$corner/swing || exit 1; \
		$(SIGNOFF) sim sweeps/crossings.toml tune vco --corner $$corner --samples 0 \
			--out build/crossings/$$corner/tune || exit 1; \
		$(SIGNOFF) sim sweeps/crossings.toml startup cmkick --corner $$corner --at band=3 --at vtune=1.4 \
			--samples 0 --out build/crossings/$$corner/kick || exit 1; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build
