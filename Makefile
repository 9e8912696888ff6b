# levcal4 build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/levcal4.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

# Python environment
# Every Python step runs in a virtual environment under build/, because a
# stock Debian Python refuses pip into the system (PEP 668). Bench commands
# and post scripts call python3, so signoff runs with the environment first
# on PATH.
VENV := $(BUILD)/venv
VENV_PYTHON := $(VENV)/bin/python3
PACKAGES := numpy scipy matplotlib pytest klayout==0.30.12
IN_VENV := env PATH="$(abspath $(VENV))/bin:$$PATH"

.PHONY: setup rtl gds layout picture converter drawn-converter plots sndr-check hop flow encoder-timing test check pending convergence crossings clean

setup: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

rtl: $(BUILD)/rtl/levcal4_cal.vvp $(BUILD)/rtl/levcal4_cal.json

$(BUILD)/rtl/levcal4_cal.vvp: rtl/levcal4_cal.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

$(BUILD)/rtl/levcal4_cal.json: rtl/levcal4_cal.sv
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang $<; synth -top levcal4_cal; write_json $@"

# Comparator layout
LAYOUT_SOURCES := $(wildcard layout/*.py)

gds: $(BUILD)/layout/comparator.gds

$(BUILD)/layout/comparator.gds: $(LAYOUT_SOURCES) | setup
	$(VENV_PYTHON) layout/comparator.py --out $@

layout: gds
	$(SIGNOFF) run signoff/comparator.toml --only drc,lvs,pex

# The committed picture of the drawn comparator
picture: $(BUILD)/layout/comparator.gds
	$(VENV_PYTHON) layout/picture.py --gds $< --out doc/comparator_layout.png --width 1400

flow: setup
	$(IN_VENV) $(SIGNOFF) sim $(CONFIG) flow

encoder-timing: setup
	$(VENV_PYTHON) benches/encoder_timing.py --out $(BUILD)/encoder

converter: setup gds
	$(IN_VENV) $(SIGNOFF) sim $(CONFIG) converter --corner tt

# The datasheet's plots come from the run folders of a whole sign-off run
# (make check), and PLOT_LABEL names that run.
PLOT_RUN ?= $(BUILD)/signoff/levcal4/spec
PLOT_LABEL ?= signoff run of the working tree

plots: setup gds
	$(VENV_PYTHON) doc/plots.py --run $(PLOT_RUN) --label "$(PLOT_LABEL)"

test: setup
	$(VENV_PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole; a failed one fails the target
# after the others have run.
check: test rtl gds
	status=0; for config in $(CONFIGS); do $(IN_VENV) $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

# Time-step convergence, outside CI: each latch-deciding deck again with a
# finer step or tolerance on the same netlist, at the corners in CORNERS.
# doc/convergence.md records the results against the sign-off settings.
CORNERS ?= tt
JOBS ?= 1
CONVERGENCE ?= resolve
FINER_resolve := s/^tran 5p 16n$$/tran 2.5p 16n/
FINER_clock_tree := s/^tran 5p 4.5n$$/tran 2.5p 4.5n/
FINER_cal_settle := s/^tran 10p 250n$$/tran 5p 250n/
FINER_memory := s/^tran 10p \([0-9]*n\)$$/tran 5p \1/
FINER_converter := s/^\.options klu trtol=1$$/.options klu trtol=0.5/

# Command benches take their finer settings from their entry in
# runs/convergence.toml, so they have no deck to make.
COMMAND_CONVERGENCE := calibrate calibrate_1010 calibrate_pam4 model agreement
comma := ,

build/convergence/%.sp: benches/%.sp Makefile
	mkdir -p $(@D)
	sed -e '$(FINER_$*)' $< > $@
	@! cmp -s $< $@ || { echo "convergence: no step changed in $<" >&2; rm -f $@; exit 1; }

convergence: setup gds $(patsubst %,build/convergence/%.sp,$(filter-out $(COMMAND_CONVERGENCE),$(CONVERGENCE)))
	for bench in $(CONVERGENCE); do \
		$(IN_VENV) $(SIGNOFF) sim -j $(JOBS) runs/convergence.toml $$bench --corner $(CORNERS) --out $(BUILD)/signoff/convergence.$$bench.$(subst $(comma),_,$(CORNERS)) || exit 1; \
	done

# Corner crossings, outside CI: each block's shortest bench once at the
# crossings of runs/crossings.toml. doc/crossings.md records the results.
# A missed row does not stop the benches after it, but fails the target.
CROSSINGS ?= input_ac startup trim_ref_ac trim_ref_op dda_range chain_ac resolve memory trim cal_settle clock_tree calibrate
CROSSING_CORNERS ?= ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high
# signoff sim takes no fewer than two samples, so calibrate runs two.
SAMPLES_calibrate := --samples 2
CPU_TIME := /usr/bin/time -f "cpu_s = %U user + %S system, every corner together"

crossings: setup gds
	status=0; $(foreach bench,$(CROSSINGS),$(CPU_TIME) $(IN_VENV) $(SIGNOFF) sim -j $(JOBS) $(SAMPLES_$(bench)) runs/crossings.toml $(bench) --corner $(CROSSING_CORNERS) --out $(BUILD)/signoff/cx_$(bench).$(subst $(comma),_,$(CROSSING_CORNERS)) || status=1;) exit $$status

# The converter on fifteen drawn comparators, outside CI: the sign-off deck with
# an array of the extracted comparator in place of the schematic one.
DRAWN_CORNERS ?= tt

$(BUILD)/drawn/comparator_array.spice: circuits/comparator_array.spice
	mkdir -p $(@D)
	sed -e '/^Xcmp/s/ comparator_estimated$$/ comparator/' $< > $@

$(BUILD)/drawn/converter.sp: benches/converter.sp
	mkdir -p $(@D)
	sed -e 's|\$$ROOT/circuits/comparator_array.spice|$$ROOT/$(BUILD)/drawn/comparator_array.spice|' $< > $@
	@! cmp -s $< $@ || { echo "drawn: the array include was not replaced in $<" >&2; rm -f $@; exit 1; }

drawn-converter: setup gds $(BUILD)/drawn/comparator_array.spice $(BUILD)/drawn/converter.sp
	$(CPU_TIME) $(IN_VENV) $(SIGNOFF) sim -j $(JOBS) runs/drawn.toml converter_drawn --corner $(DRAWN_CORNERS) --out $(BUILD)/signoff/drawn.$(subst $(comma),_,$(DRAWN_CORNERS))

# The whole nominal macro on a coherent sine near Nyquist against the model's
# nominal instance, outside CI. doc/sndr_check.md records the runs.
SNDR_CORNERS ?= tt,ss_cold

sndr-check: setup gds
	$(CPU_TIME) $(IN_VENV) $(SIGNOFF) sim -j $(JOBS) runs/sndr.toml sine --corner $(SNDR_CORNERS) --out $(BUILD)/signoff/sndr.$(subst $(comma),_,$(SNDR_CORNERS))

# Comparator 15 recovering from the converter's full-scale hop, outside CI.
hop: setup gds
	$(IN_VENV) $(SIGNOFF) sim -j 3 runs/hop.toml hop --corner tt,ss_cold,ff_hot --out $(BUILD)/signoff/hop

clean:
	rm -rf $(BUILD)
