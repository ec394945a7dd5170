PYTHON := /usr/bin/python3
SIGNOFF := signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PDK := ihp-sg13g2

.PHONY: sim test pytest run-cost layout layout-rules layout-doc signoff pending stimuli switches noise sfdr-slow pedestal-figure hold-share crossings clock-sensitivity step-figure loop-figure datasheet-figures model-records clean

# WHOLE CIRCUIT AT TT
sim:
	$(SIGNOFF) sim signoff/goush.toml func --corner tt

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Each drawn leaf has its own top script, layout/CELL.tcl, beside the shared block scripts. The
# macro, layout/goush.tcl, reads the leaves' GDS and writes its own GDS and abstract.
LEAVES := $(basename $(notdir $(wildcard layout/goush_*.tcl)))
LEAF_GDS := $(LEAVES:%=build/layout/%.gds)
MACRO_GDS := build/layout/goush.gds
# The macro's schematic for LVS is spice/goush.spice without the estimated wires between the
# leaves, which the benches of the leaves alone keep (signoff/goush_macro.toml).
MACRO_SCHEMATIC := build/schematic/goush.spice

layout: $(LEAF_GDS) $(MACRO_GDS) $(MACRO_SCHEMATIC)

build/layout/%.gds: layout/%.tcl $(filter-out $(LEAVES:%=layout/%.tcl) layout/goush.tcl,$(wildcard layout/*.tcl))
	mkdir -p build/layout
	GDS_OUT=$@.tmp magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	mv $@.tmp $@

$(MACRO_SCHEMATIC): spice/goush.spice
	mkdir -p build/schematic
	sed -e '/^xwire_/d' -e 's|^\.include |.include ../../spice/|' \
		-e '1a * Written by make from spice/goush.spice without its estimated wires; edit that file.' $< > $@

$(MACRO_GDS): layout/goush.tcl layout/draw.tcl $(LEAF_GDS)
	GDS_OUT=$@.tmp LEF_OUT=build/layout/goush.lef.tmp magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/goush.log 2>&1 < /dev/null
	mv build/layout/goush.lef.tmp build/layout/goush.lef
	mv $@.tmp $@

layout-rules: layout
	for gds in $(LEAF_GDS) $(MACRO_GDS); do $(PYTHON) scripts/layout_rules.py $$gds || exit 1; done

# Pictures and wiring figures of the drawn leaves for doc/layout.md (klayout and the extractions)
layout-doc: layout
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/goush_core.gds -rd png=doc/layout.png
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/goush_bias.gds -rd png=doc/layout_bias.png
	$(SIGNOFF) extract signoff/goush_core.toml goush_core
	$(PYTHON) scripts/extraction_report.py build/extracted/goush_core.spice
	$(SIGNOFF) extract signoff/goush_bias.toml goush_bias
	$(PYTHON) scripts/extraction_report.py --bias build/extracted/goush_bias.spice
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/goush_clock.gds -rd png=doc/layout_clock.png
	$(SIGNOFF) extract signoff/goush_clock.toml goush_clock
	$(PYTHON) scripts/clock_wiring_report.py build/extracted/goush_clock.spice
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/goush.gds -rd png=doc/layout_macro.png
	$(SIGNOFF) extract signoff/goush_macro.toml goush
	$(PYTHON) scripts/macro_wiring_report.py

# CI
test: pytest layout-rules signoff pending run-cost

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn leaves' and the macro's configurations run one after another on one core beside the
# whole circuit's, which takes the others. Their output is printed once they end.
CORES := $(shell nproc)
MAIN_CORES := $(shell echo $$(( $(CORES) > 2 ? $(CORES) - 1 : 1 )))
MAIN_CONFIG := signoff/goush.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
signoff:
	@test -f $(MAIN_CONFIG) || { echo "no $(MAIN_CONFIG)"; exit 1; }
	@mkdir -p build
	@echo "== $(SIGNOFF) run $(SIDE_CONFIGS) -j 1 in turn, beside $(MAIN_CONFIG) -j $(MAIN_CORES)"
	@( status=0; for config in $(SIDE_CONFIGS); do 		$(SIGNOFF) run $$config -j 1 > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; 	done; exit $$status ) & side=$$!; 	$(SIGNOFF) run $(MAIN_CONFIG) -j $(MAIN_CORES); main=$$?; 	wait $$side; side_status=$$?; 	for config in $(SIDE_CONFIGS); do echo "== $(SIGNOFF) run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; 	test $$main -eq 0 && test $$side_status -eq 0

# CPU seconds of every simulation of every configuration's run, for the CI budget
run-cost:
	@echo "== CPU time of the simulations"
	$(PYTHON) -m measure.run_cost $(CONFIGS:signoff/%.toml=build/signoff/%)

# An empty list is printed as none; a missing list fails.
pending:
	@echo "== open items (signoff/pending)"
	@test -f signoff/pending
	@grep -v '^#' signoff/pending | grep -v '^ *$$' || echo "none"

# DESIGN RUNS
# Runs outside CI, recorded in doc/design_runs.md.
switches:
	$(SIGNOFF) sim signoff/goush.toml switches --schematic --corner tt,ss_cold

noise:
	$(SIGNOFF) sim signoff/goush.toml noise --schematic --corner tt --at temp=27,85

sfdr-slow:
	$(SIGNOFF) sim signoff/goush.toml sfdr_slow --schematic --corner tt,ss_hot

# Pedestal curve of GOUSH and of a copy that samples on the TG (the open-loop control case), from
# one run. The copy is the project with the planted fault tg_opens_first applied.
CONTROL := build/control
pedestal-figure:
	rm -rf $(CONTROL) && mkdir -p $(CONTROL)
	git ls-files | tar -cf - -T - | tar -xf - -C $(CONTROL)
	cd $(CONTROL) && patch -p1 --batch < tests/faults/tg_opens_first.patch
	$(SIGNOFF) sim signoff/goush.toml pedestal_curve --schematic --corner tt
	cd $(CONTROL) && $(SIGNOFF) sim signoff/goush.toml pedestal_curve --schematic --corner tt
	$(PYTHON) scripts/plot_pedestal.py build/signoff/goush.sim.pedestal_curve/spec/pedestal_curve/tt/pedestal.txt \
		$(CONTROL)/build/signoff/goush.sim.pedestal_curve/spec/pedestal_curve/tt/pedestal.txt doc/pedestal_control.png

# Pedestal bench of GOUSH and of a copy whose hold switch is ideal (no charge, no junction), for the
# hold switch's share of the interface error.
HOLD_SHARE := build/hold_share
HOLD_CORNERS := tt,ss_cold,ff_hot
hold-share:
	rm -rf $(HOLD_SHARE) && mkdir -p $(HOLD_SHARE)
	git ls-files | tar -cf - -T - | tar -xf - -C $(HOLD_SHARE)
	cd $(HOLD_SHARE) && patch -p1 --batch < runs/charge_free_hold.patch
	$(SIGNOFF) sim signoff/goush.toml pedestal --schematic --samples 0 --corner $(HOLD_CORNERS) --out build/runs/hold_share/goush
	cd $(HOLD_SHARE) && $(SIGNOFF) sim signoff/goush.toml pedestal --schematic --samples 0 --corner $(HOLD_CORNERS) --out build/runs/hold_share/ideal

# Shortest benches of each block at the crossings of the specification's ranges, on the drawn
# leaves' extractions; the amplifier bench holds the amplifier's schematic alone.
CROSSINGS := ss_cold,ff_cold_high,ff_hot_low,ss_hot_bcs,ff_hot_wcs,sf_low,fs_low
crossings: layout
	$(SIGNOFF) sim runs/crossings.toml func step pedestal --samples 0 --corner $(CROSSINGS) -j $(JOBS) --out build/runs/crossings
	$(SIGNOFF) sim runs/crossings.toml amplifier --schematic --corner $(CROSSINGS) --out build/runs/crossings_amplifier

JOBS ?= 2

# Clock bench at ss_hot and ff_hot on the tracked tree, on one copy a node, each copy with 5 fF more
# on that node of the clock driver (runs/clock_wiring.py --node), and on a copy with 5 fF more on
# every inner node and 10 fF more on each output, then the edge shifts per fF and the check of their
# sum against the loaded copy. The runs take the driver's schematic, since the loads are written
# into it.
CLOCK_SENSITIVITY := build/clock_sensitivity
SENSITIVITY_RUNS := build/runs/clock_sensitivity
SENSITIVITY_CORNERS := ss_hot,ff_hot
SENSITIVITY_LOAD := 5
SENSITIVITY_NODES = $(shell $(PYTHON) runs/clock_wiring.py --list spice/goush_clock.spice) track track_b bypass bypass_b hold
clock-sensitivity:
	rm -rf $(CLOCK_SENSITIVITY) $(SENSITIVITY_RUNS) && mkdir -p $(CLOCK_SENSITIVITY)
	$(SIGNOFF) sim signoff/goush.toml clock --schematic --corner $(SENSITIVITY_CORNERS) -j $(JOBS) --out $(SENSITIVITY_RUNS)/none
	echo $(SENSITIVITY_NODES) > $(SENSITIVITY_RUNS)/order.txt
	for node in $(SENSITIVITY_NODES); do \
		mkdir -p $(CLOCK_SENSITIVITY)/$$node && \
		git ls-files | tar -cf - -T - | tar -xf - -C $(CLOCK_SENSITIVITY)/$$node && \
		$(PYTHON) runs/clock_wiring.py $(CLOCK_SENSITIVITY)/$$node/spice/goush_clock.spice --node $$node --load $(SENSITIVITY_LOAD) && \
		(cd $(CLOCK_SENSITIVITY)/$$node && $(SIGNOFF) sim signoff/goush.toml clock --schematic --corner $(SENSITIVITY_CORNERS) -j $(JOBS) \
			--out $(CURDIR)/$(SENSITIVITY_RUNS)/$$node) || exit 1; \
	done
	mkdir -p $(CLOCK_SENSITIVITY)/all
	git ls-files | tar -cf - -T - | tar -xf - -C $(CLOCK_SENSITIVITY)/all
	$(PYTHON) runs/clock_wiring.py $(CLOCK_SENSITIVITY)/all/spice/goush_clock.spice
	cd $(CLOCK_SENSITIVITY)/all && $(SIGNOFF) sim signoff/goush.toml clock --schematic --corner $(SENSITIVITY_CORNERS) -j $(JOBS) \
		--out $(CURDIR)/$(SENSITIVITY_RUNS)/all
	$(PYTHON) runs/clock_sensitivity.py $(SENSITIVITY_RUNS) --load $(SENSITIVITY_LOAD) --corners $(SENSITIVITY_CORNERS)

# DATASHEET FIGURES
# The step figure comes from its own run of the step bench with the waveforms written
# (runs/step_figure.toml), on the extracted core at tt.
STEP_FIGURE := build/runs/step_figure
step-figure: layout
	$(SIGNOFF) sim runs/step_figure.toml step_wave --corner tt --out $(STEP_FIGURE)
	$(PYTHON) scripts/plot_step.py $(STEP_FIGURE)/spec/step_wave/tt doc/step_response.png --run "make step-figure"

# The loop, spectrum and model figures are read from CI's folder after signoff run
# signoff/goush.toml, or from FIGURE_RUNS (the --out folder of a signoff sim of the loop, sfdr and
# model benches at tt) where CI's is missing. The spectrum's second panel is the model's 4096-sample
# record at tt from the same folder.
CI_RUNS := build/signoff/goush
FIGURE_RUN ?= signoff sim signoff/goush.toml loop sfdr model --corner tt
RUNS := $(if $(wildcard $(CI_RUNS)/spec),$(CI_RUNS),$(FIGURE_RUNS))
RUN_LABEL := $(if $(wildcard $(CI_RUNS)/spec),signoff run signoff/goush.toml,$(FIGURE_RUN))
datasheet-figures:
	@test -n "$(RUNS)" || { echo "no $(CI_RUNS)/spec, run signoff run signoff/goush.toml or give FIGURE_RUNS"; exit 1; }
	$(MAKE) loop-figure
	$(PYTHON) scripts/plot_spectrum.py $(RUNS)/spec/sfdr/tt doc/spectrum.png --run "$(RUN_LABEL)" \
		--long $(RUNS)/spec/model/tt/model_spectrum.txt --cycles 1983 --long-run "$(RUN_LABEL), model"
	$(PYTHON) scripts/plot_model_pedestal.py $(RUNS)/spec/model/tt/pedestal_curves.txt doc/pedestal_model.png --run "$(RUN_LABEL)"
	$(MAKE) step-figure

# The loop-gain figure draws the loop_ac deck's curves at tt, run here and not in CI, with the loop
# bench's points from the same RUNS on top.
LOOP_FIGURE := build/runs/loop_figure
loop-figure:
	@test -n "$(RUNS)" || { echo "no $(CI_RUNS)/spec, run signoff run signoff/goush.toml or give FIGURE_RUNS"; exit 1; }
	$(SIGNOFF) sim signoff/goush.toml loop_ac --corner tt -j 1 --out $(LOOP_FIGURE)
	$(PYTHON) scripts/plot_loop.py $(RUNS)/spec/loop/tt doc/loop_gain.png --run "$(RUN_LABEL)" \
		--ac $(LOOP_FIGURE)/spec/loop_ac/tt --ac-run "make loop-figure"

# Records too long for CI, on the model with the parameters of each corner's model bench run
MODEL_PARAMETERS ?= $(wildcard $(RUNS)/spec/model/*/goush.params)
model-records:
	@test -n "$(MODEL_PARAMETERS)" || { echo "no model bench run: give MODEL_PARAMETERS or FIGURE_RUNS"; exit 1; }
	$(PYTHON) scripts/model_records.py $(MODEL_PARAMETERS)

# GENERATED BENCH INPUTS
stimuli:
	$(PYTHON) benches/stimuli.py

clean:
	rm -rf build
