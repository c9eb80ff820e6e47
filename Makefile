CONFIG := signoff/kowhai_tank.toml
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all vco test layout extract layout-png signoff crossings model-params model-test pending clean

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

# The model's fitted parameters of each corner (after make extract), from the
# model bench's own runs. A missed model row still leaves its fit, so the
# sim's status is not taken, and a missing fit fails in the copy.
model-params:
	-$(SIGNOFF) sim $(CONFIG) model --corner typical,slow,fast --samples 0 -j 3 --out build/model-params
	tclsh scripts/model_params.tcl build/model-params model/params typical slow fast

# The SystemVerilog model's testbench on each parameter file. vvp also exits
# with 0 when a run stops for want of events, so the closing PASS line is
# required as well.
model-test:
	mkdir -p build/model-test
	for params in typical slow fast; do \
		iverilog -g2012 -grelative-include -DKOWHAI_VCO_PARAMS=\"$(CURDIR)/model/params/$$params.svh\" \
			-o build/model-test/tb_$$params.vvp model/tb_kowhai_vco.sv model/kowhai_vco.sv || exit 1; \
		vvp -n build/model-test/tb_$$params.vvp >build/model-test/tb_$$params.log; status=$$?; \
		cat build/model-test/tb_$$params.log; \
		[ $$status -eq 0 ] && grep -q '^PASS all ' build/model-test/tb_$$params.log || exit 1; \
	done

# DATASHEET SWEEPS
# Run once for the datasheet and doc/sweeps.md and not judged in CI. Each
# writes its runs under build/sweeps/NAME/ and its tables to results.md there,
# with the commit and the changed files it ran from in run.txt.
SWEEPS := sweeps/tuning.toml
SWEEP_SOURCES := cells benches/fixture.spice benches/lib/osc.tcl $(SWEEPS) signoff/kowhai_tank.limits.toml \
	scripts/sweep_lib.tcl scripts/sweep_stamp.tcl
TUNE_VTUNES := 0.2,0.25,0.3,0.35,0.4,0.45,0.5,0.55,0.6,0.65,0.7,0.75,0.8,0.85,0.9,0.95,1,1.05,1.1,1.15,1.2,1.25,1.3,1.35,1.4
TUNE_SIM = $(SIGNOFF) sim $(SWEEPS) tune_point --corner $$corner --at vtune=$(TUNE_VTUNES) --samples 0 -j 2 \
	--out build/sweeps/tune/$$corner

# Frequency over the whole tuning range in every band at the three corners,
# then the same points through the real-number model with each corner's
# parameter file
tune-sweep:
	rm -rf build/sweeps/tune
	mkdir -p build/sweeps/tune
	tclsh scripts/sweep_stamp.tcl build/sweeps/tune/run.txt \
		"$(SWEEP_SOURCES) benches/tune_point.sp benches/post/tune_point.tcl scripts/sweep_tune.tcl model" \
		'$(TUNE_SIM)'
	for corner in typical slow fast; do \
		/usr/bin/time -a -o build/sweeps/tune/time.txt -f "$$corner %x %e %U %S" \
			$(TUNE_SIM) >build/sweeps/tune/$$corner.log 2>&1; \
	done
	tclsh scripts/sweep_tune.tcl --out build/sweeps/tune --corners typical,slow,fast --vtune $(TUNE_VTUNES) \
		--model model --results build/sweeps/tune/results.md --csv build/sweeps/tune/tuning.csv

pending:
	@cat signoff/pending

clean:
	rm -rf build
