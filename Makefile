CONFIG := signoff/kowhai_tank.toml
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all vco test layout extract layout-png signoff crossings model-params model-test pending clean

all: test signoff

# VCO at the typical corner: frequency, amplitude and power of every band,
# buffer swing in band 1 at vtune 0.8 V
vco: extract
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
# which simulates several times faster. A block whose own sign-off simulates
# the merged netlist names it in [vars] as netlist, which is emptied here,
# since signoff extract would otherwise hand back that netlist.
extract: layout
	for script in layout/*.tcl; do \
		[ -e "$$script" ] || continue; \
		block=$$(basename $$script .tcl); \
		magic=; grep -q '^netlist = ' signoff/$$block.toml && magic='-D netlist='; \
		$(SIGNOFF) extract $$magic signoff/$$block.toml $$block || exit 1; \
		tclsh scripts/merge_fingers.tcl build/extracted/$$block.spice build/merged/$$block.spice cells/$$block.spice || exit 1; \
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

signoff: extract
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# The crossings of the specification's ranges off the three corners, run once
# and recorded, not judged in CI
CROSSINGS := slow_cold_high fast_hot_low slow_passives_low fast_passives_high skewed_passives_low
# and the tune bench alone at the crossings where the bands' ends sit
CROSSINGS_COVER := top_ss_1v62,top_ss_1v98,top_ss_1v62_res_low,top_tt_1v62,top_ff_1v62,top_fs_1v62,top_fs_1v98,bottom_ff_1v62,bottom_ff_1v98,bottom_ff_1v98_res_high,bottom_sf_1v98,bottom_fs_1v98
crossings: extract
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim sweeps/crossings.toml swing --corner $$corner --at band=0,3 --at vtune=0.2,1.4 \
			--samples 0 --out build/crossings/$$corner/swing || exit 1; \
		$(SIGNOFF) sim sweeps/crossings.toml tune vco --corner $$corner --samples 0 \
			--out build/crossings/$$corner/tune || exit 1; \
		$(SIGNOFF) sim sweeps/crossings.toml startup cmkick --corner $$corner --at band=3 --at vtune=1.4 \
			--samples 0 --out build/crossings/$$corner/kick || exit 1; \
	done
	$(SIGNOFF) sim sweeps/crossings.toml tune --corner $(CROSSINGS_COVER) --samples 0 --out build/crossings/cover

# The model's fitted parameters of each corner, from the
# model bench's own runs. A missed model row still leaves its fit, so the
# sim's status is not taken, and a missing fit fails in the copy.
model-params: extract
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
# with the commit and the changed files it ran from in run.txt. signoff sim
# also exits with 1 when a locked row that shares the runs misses, so its
# status is kept in time.txt and the summary script judges it.
.PHONY: tune-sweep oxide-mismatch vtune-max sweeps plots
SWEEPS := sweeps/tuning.toml
SWEEP_SOURCES := cells benches/fixture.spice benches/lib/osc.tcl $(SWEEPS) signoff/kowhai_tank.limits.toml \
	scripts/sweep_lib.tcl scripts/sweep_stamp.tcl
TUNE_VTUNES := 0.2,0.25,0.3,0.35,0.4,0.45,0.5,0.55,0.6,0.65,0.7,0.75,0.8,0.85,0.9,0.95,1,1.05,1.1,1.15,1.2,1.25,1.3,1.35,1.4
TUNE_SIM = $(SIGNOFF) sim $(SWEEPS) tune_point --corner $$corner --at vtune=$(TUNE_VTUNES) --samples 0 -j 2 \
	--out build/sweeps/tune/$$corner

# Frequency over the whole tuning range in every band at the three corners,
# then the same points through the real-number model with each corner's
# parameter file
tune-sweep: extract
	rm -rf build/sweeps/tune
	mkdir -p build/sweeps/tune
	tclsh scripts/sweep_stamp.tcl build/sweeps/tune/run.txt \
		"$(SWEEP_SOURCES) benches/tune_point.sp benches/post/tune_point.tcl scripts/sweep_tune.tcl model" \
		'$(TUNE_SIM)'
	for corner in typical slow fast; do \
		/usr/bin/time -a -o build/sweeps/tune/time.txt -f "$$corner %x %e %U %S" \
			$(TUNE_SIM) >build/sweeps/tune/$$corner.log 2>&1 || true; \
	done
	tclsh scripts/sweep_tune.tcl --out build/sweeps/tune --corners typical,slow,fast --vtune $(TUNE_VTUNES) \
		--lock 0.5 --model model --results build/sweeps/tune/results.md --csv build/sweeps/tune/tuning.csv

# Pair and varactor oxide under 100 mismatch samples at fast process, band 3
# and vtune 1.4 V, at the corner's own 100 C and at 0 C
OXIDE_SIM := $(SIGNOFF) sim $(SWEEPS) swing --corner fast --at band=3 --at vtune=1.4 --samples 100 -j 2
oxide-mismatch: extract
	rm -rf build/sweeps/oxide
	mkdir -p build/sweeps/oxide
	tclsh scripts/sweep_stamp.tcl build/sweeps/oxide/run.txt \
		"$(SWEEP_SOURCES) benches/swing.sp benches/post/swing.tcl benches/post/oxide_parts.tcl scripts/sweep_oxide.tcl" \
		'$(OXIDE_SIM) --out build/sweeps/oxide/fast' '$(OXIDE_SIM) --at temp=0 --out build/sweeps/oxide/fast_cold'
	/usr/bin/time -a -o build/sweeps/oxide/time.txt -f "fast %x %e %U %S" \
		$(OXIDE_SIM) --out build/sweeps/oxide/fast >build/sweeps/oxide/fast.log 2>&1 || true
	/usr/bin/time -a -o build/sweeps/oxide/time.txt -f "fast_cold %x %e %U %S" \
		$(OXIDE_SIM) --at temp=0 --out build/sweeps/oxide/fast_cold >build/sweeps/oxide/fast_cold.log 2>&1 || true
	tclsh scripts/sweep_oxide.tcl --out build/sweeps/oxide --runs fast,fast_cold --corner fast --samples 100 \
		--limit 1.98 --results build/sweeps/oxide/results.md --csv build/sweeps/oxide/samples.csv

# Gate oxide with vtune driven past its range to either rail, as a charge pump
# may drive it while the loop acquires, at fast process, 1.98 V and 0 C
VTUNE_MAX_VTUNES := 0,1.4,1.45,1.5,1.55,1.6,1.65,1.7,1.75,1.8,1.85,1.9,1.95,1.98
VTUNE_MAX_SIM := $(SIGNOFF) sim $(SWEEPS) swing --corner fast --at temp=0 --at band=0,3 --at vtune=$(VTUNE_MAX_VTUNES) \
	--samples 0 -j 2 --out build/sweeps/vtune_max/fast_cold
vtune-max: extract
	rm -rf build/sweeps/vtune_max
	mkdir -p build/sweeps/vtune_max
	tclsh scripts/sweep_stamp.tcl build/sweeps/vtune_max/run.txt \
		"$(SWEEP_SOURCES) benches/swing.sp benches/post/swing.tcl benches/post/oxide_parts.tcl scripts/sweep_vtune_max.tcl" \
		'$(VTUNE_MAX_SIM)'
	/usr/bin/time -a -o build/sweeps/vtune_max/time.txt -f "fast_cold %x %e %U %S" \
		$(VTUNE_MAX_SIM) >build/sweeps/vtune_max/fast_cold.log 2>&1 || true
	tclsh scripts/sweep_vtune_max.tcl --out build/sweeps/vtune_max --run fast_cold --corner fast --bands 0,3 \
		--vtune $(VTUNE_MAX_VTUNES) --start 1.4 --limit 1.98 \
		--results build/sweeps/vtune_max/results.md --csv build/sweeps/vtune_max/points.csv

sweeps: tune-sweep oxide-mismatch vtune-max

# Plots for doc/sweeps.md: the tuning curves from make tune-sweep, the buffer
# waveform of a run made here, and the drawn pair and tank placed side by side
# in a folder of their own
PLOTS := build/sweeps/plots
BUFFER_SIM := $(SIGNOFF) sim $(SWEEPS) buffer_wave --corner typical --at band=1 --at vtune=0.8 --samples 0 -j 1 \
	--out $(PLOTS)/buffer
plots: extract
	rm -rf $(PLOTS)
	mkdir -p $(PLOTS)/core
	tclsh scripts/sweep_stamp.tcl $(PLOTS)/run.txt \
		"$(SWEEP_SOURCES) benches/buffer_wave.sp benches/post/buffer_wave.tcl scripts/sweep_plots.tcl \
		scripts/plot_tuning.gp scripts/plot_buffer.gp scripts/core_layout.tcl scripts/write_gds.tcl \
		scripts/layout_png.py layout" '$(BUFFER_SIM)'
	$(BUFFER_SIM) >$(PLOTS)/buffer.log 2>&1 || (cat $(PLOTS)/buffer.log; exit 1)
	tclsh scripts/sweep_plots.tcl --tuning build/sweeps/tune --buffer $(PLOTS)/buffer --out $(PLOTS)
	gnuplot -e "folder='$(PLOTS)'; png='doc/plot_tuning.png'" scripts/plot_tuning.gp
	gnuplot -e "folder='$(PLOTS)'; png='doc/plot_buffer.png'" scripts/plot_buffer.gp
	cp build/layout/*.mag $(PLOTS)/core/
	(cd $(PLOTS)/core && $(MAGIC) ../../../../scripts/core_layout.tcl </dev/null) || exit 1
	(cd $(PLOTS)/core && BLOCK=core $(MAGIC) ../../../../scripts/write_gds.tcl </dev/null) || exit 1
	klayout -zz -r scripts/layout_png.py -rd gds=$(PLOTS)/core/core.gds \
		-rd png=doc/plot_core.png -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# JITTER BUDGET
# doc/jitter.md and doc/plot_phase_noise.png are written from the runs under
# build/jitter, which jitter-runs and pushing-ends make (about 21 min of CPU)
# and stamp with their command and commit.
.PHONY: jitter jitter-runs pushing-ends
JITTER := tclsh scripts/jitter_budget.tcl
JITTER_SOURCES := cells layout benches/fixture.spice benches/lib/osc.tcl signoff/kowhai_tank.limits.toml
JITTER_PNOISE = $(SIGNOFF) sim $(CONFIG) pnoise --corner $$corner --out build/jitter/pnoise_$$corner -j 2
JITTER_FLICKER := $(SIGNOFF) sim sweeps/jitter.toml flicker --corner typical,slow,fast \
	--at band=0,1,2,3 --at vtune=0.2,0.8,1.4 --out build/jitter/flicker -j 2
JITTER_PUSHING := $(SIGNOFF) sim sweeps/jitter.toml pushing --corner typical,slow,fast \
	--at vtune=0.2,0.8,1.4 --out build/jitter/pushing -j 2

jitter-runs: pushing-ends
	for corner in typical slow fast; do \
		$(JITTER_PNOISE) || exit 1; \
		$(JITTER) stamp build/jitter/pnoise_$$corner "$(JITTER_PNOISE)" $(JITTER_SOURCES) $(CONFIG) \
			benches/pnoise.tcl benches/lib/deck.tcl benches/pnoise_open.sp benches/pnoise_loop.sp benches/post/pnoise.tcl || exit 1; \
	done
	$(JITTER_FLICKER)
	$(JITTER) stamp build/jitter/flicker "$(JITTER_FLICKER)" $(JITTER_SOURCES) sweeps/jitter.toml \
		benches/pnoise_flicker.sp

# Pushing over 1.62 to 1.98 V in every band at both tuning ends and mid tuning
pushing-ends: extract
	$(JITTER_PUSHING)
	$(JITTER) stamp build/jitter/pushing "$(JITTER_PUSHING)" $(JITTER_SOURCES) sweeps/jitter.toml \
		benches/pushing.sp benches/post/pushing.tcl
	$(JITTER) pushing build/jitter

jitter:
	$(JITTER) budget build/jitter doc/jitter.md build/jitter/plot
	gnuplot -e "folder='build/jitter/plot'" scripts/plot_phase_noise.gp

# CLOSED-LOOP TRANSIENTS
# The amplitude loop settles over about 100 us, so its closed-loop runs take
# over an hour of CPU each and are run here, outside CI, and recorded:
# power-up from the supply ramp at the three corners and at fast process, 0 C
# (band 3, vtune 1.4 V), and a step of the tank's loss at typical.
.PHONY: loop-runs
LOOP_RUNS := build/loop_runs
LOOP_RAMP = $(SIGNOFF) sim $(CONFIG) loop_ramp --samples 0 -j 3 --corner typical,slow,fast --out $(LOOP_RUNS)/ramp
LOOP_RAMP_COLD = $(SIGNOFF) sim $(CONFIG) loop_ramp --samples 0 -j 1 --corner fast --at temp=0 --out $(LOOP_RUNS)/ramp_cold
LOOP_STEP = $(SIGNOFF) sim $(CONFIG) loop_step --samples 0 -j 1 --corner typical --out $(LOOP_RUNS)/step
loop-runs: extract
	rm -rf $(LOOP_RUNS)
	mkdir -p $(LOOP_RUNS)
	tclsh scripts/sweep_stamp.tcl $(LOOP_RUNS)/run.txt \
		"cells layout benches/fixture.spice benches/loop_ramp.sp benches/loop_step.sp benches/loop_preset.inc \
		benches/rf_losses.inc $(CONFIG) scripts/loop_runs.tcl" '$(LOOP_RAMP)' '$(LOOP_RAMP_COLD)' '$(LOOP_STEP)'
	( /usr/bin/time -a -o $(LOOP_RUNS)/time.txt -f "ramp %x %e %U %S" $(LOOP_RAMP) >$(LOOP_RUNS)/ramp.log 2>&1 & \
	  /usr/bin/time -a -o $(LOOP_RUNS)/time.txt -f "ramp_cold %x %e %U %S" $(LOOP_RAMP_COLD) >$(LOOP_RUNS)/ramp_cold.log 2>&1 & \
	  /usr/bin/time -a -o $(LOOP_RUNS)/time.txt -f "step %x %e %U %S" $(LOOP_STEP) >$(LOOP_RUNS)/step.log 2>&1 & \
	  wait )
	tclsh scripts/loop_runs.tcl --out $(LOOP_RUNS) --runs ramp,loop_ramp,ramp_cold,loop_ramp,step,loop_step \
		--results $(LOOP_RUNS)/results.md

# Power-up at slow process, 1.62 V and 100 C, band 0, vtune 1.4 V, where the
# core needs the most current and does not start at the loop's least. The
# integrator must slew up first, for some hundreds of microseconds, which at
# 20 ps steps is beyond a recorded run, so the record takes the first 40 us,
# whose trajectory gives vc's slew with the core still dead.
.PHONY: loop-slow-hot
LOOP_SLOW_HOT := build/loop_slow_hot
LOOP_RAMP_SLOW_HOT := $(SIGNOFF) sim $(CONFIG) loop_ramp --samples 0 -j 1 --corner slow --at temp=100 --at band=0 \
	--at vtune=1.4 --at tstop=40e-6 --out $(LOOP_SLOW_HOT)/ramp
loop-slow-hot: extract
	rm -rf $(LOOP_SLOW_HOT)
	mkdir -p $(LOOP_SLOW_HOT)
	tclsh scripts/sweep_stamp.tcl $(LOOP_SLOW_HOT)/run.txt \
		"cells layout benches/fixture.spice benches/loop_ramp.sp benches/rf_losses.inc $(CONFIG) scripts/loop_runs.tcl" \
		'$(LOOP_RAMP_SLOW_HOT)'
	/usr/bin/time -a -o $(LOOP_SLOW_HOT)/time.txt -f "ramp %x %e %U %S" $(LOOP_RAMP_SLOW_HOT) >$(LOOP_SLOW_HOT)/ramp.log 2>&1 || true
	tclsh scripts/loop_runs.tcl --out $(LOOP_SLOW_HOT) --runs ramp,loop_ramp --results $(LOOP_SLOW_HOT)/results.md

pending:
	@cat signoff/pending

clean:
	rm -rf build
