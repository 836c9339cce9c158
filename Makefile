# GYRA build: xschem netlists, the d_cosim decoder library, the decoder's gate netlist and the drawn core.

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BUILD     := build
LEAVES    := gyra_unit gyra_slice gyra_cell_r gyra_bias gyra_drv
NETLISTS  := $(LEAVES:%=$(BUILD)/xschem/%.spice)
COSIM     := $(BUILD)/cosim/gyra_dec_cosim.so
GATES     := $(BUILD)/synth/gyra_dec.spice
RTL       := rtl/gyra_dec.sv
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT    := $(BUILD)/layout/gyra_core.gds
MODEL     := $(BUILD)/model/gyra_model_tb
PYTHON    ?= $(or $(PYTHON_EXE),python3)
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists cosim gates patterns layout layout_png test check-scripts signoff ramp tone plots gnuplot clean crossed model model_tone sfdr_yield sfdr_draw
.DELETE_ON_ERROR:

all: netlists cosim gates patterns layout model

netlists: $(NETLISTS)
cosim: $(COSIM)
gates: $(GATES)
patterns: $(BUILD)/patterns/levels.vec
layout: $(LAYOUT)
model: $(MODEL)

# xschem leaves
# xschem wants a ~/.xschem folder, so it runs with a HOME of its own inside the build.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/xschem/home/.xschem
	HOME=$(abspath $(BUILD)/xschem/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1 || { cat $@.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@

# d_cosim library
# vlnggen names its output after a .v source, so a .sv source gives '.so', which is renamed here.
$(COSIM): rtl/gyra_dec_cosim.sv $(RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath $^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv $(@D)/.so $@

# decoder gate netlist
$(GATES): $(RTL) scripts/synth_dec.tcl scripts/gates_to_spice.tcl
	@mkdir -p $(@D)
	HD_LIB=$(HD_LIB) yosys -q -l $(@D)/yosys.log -c scripts/synth_dec.tcl
	tclsh scripts/gates_to_spice.tcl $(@D)/gyra_dec.v $(HD_SPICE) gyra_dec > $@

# drawn core: Magic paints it and writes the .mag beside the GDS
$(LAYOUT): layout/gyra_core.tcl scripts/array_map.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gyra_core.tcl < /dev/null > $(@D)/magic.log 2>&1 || { tail -20 $(@D)/magic.log; exit 1; }
	@grep -q "gyra_core written" $(@D)/magic.log || { tail -20 $(@D)/magic.log; exit 1; }

# real-number model with the decoder and its testbench, compiled once
# gyra_dec.sv has no timescale of its own, so Verilator is given the model's.
$(MODEL): model/gyra_model_pkg.sv model/gyra_model_tb.sv model/gyra_model.sv $(RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	verilator --binary --timing -Wno-fatal --timescale 1ns/1ps --top-module gyra_model_tb \
	    --Mdir $(@D) -o $(@F) $^ > $(@D)/verilator.log 2>&1 || { tail -20 $(@D)/verilator.log; exit 1; }

# bench code patterns
$(BUILD)/patterns/levels.vec: scripts/patterns.tcl
	tclsh scripts/patterns.tcl $(@D)

test: all check-scripts signoff

check-scripts:
	tclsh tests/run_tests.tcl
	tclsh tests/test_logic.tcl
	python3 tests/test_sfdr.py
	python3 tests/test_model.py
	tclsh tests/test_model_bench.tcl

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# plots need gnuplot, from Debian where it is missing
gnuplot:
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }

# main job: the whole DAC at tt in the 4 mA range, and a plot of its ramp
ramp: all gnuplot
	rm -rf $(BUILD)/ramp
	signoff sim signoff/gyra.toml levels --corner tt --at rng=1 --out $(BUILD)/ramp
	gnuplot -e "run='$(BUILD)/ramp/spec/levels/tt_rng_1.0'; out='doc/ramp.png'" scripts/plots/ramp.gp

# picture of the drawn core; needs a python with the klayout module ($$PYTHON_EXE)
layout_png: $(LAYOUT)
	$(PYTHON) scripts/plots/layout.py $(LAYOUT) doc/gyra_core.png

# transistor-level tone at tt in both ranges, with the ideal limit of its record beside each figure
tone: all
	rm -rf $(BUILD)/tone
	signoff sim signoff/gyra.toml tone --corner tt --at rng=0,1 --out $(BUILD)/tone
	@for range in 0 1; do \
	    echo "== tone, tt, rng $$range"; \
	    python3 scripts/sfdr.py $(BUILD)/tone/spec/tone/tt_rng_$$range.0/tone.dat $(BUILD)/patterns/tone.codes || exit 1; \
	done

# model against the transistor-level tone of `make tone`, at tt without mismatch in both ranges
# The model bench writes the parameters; MODEL_TONE_PARAMS may name a folder of tt_rng_0.0 and tt_rng_1.0
# runs (model.par and levels.dat) in its place. The target never runs `make tone` itself.
MODEL_CONFIG      := signoff/gyra.toml
TONE_RUNS         ?= $(BUILD)/tone/spec/tone
MODEL_TONE_PARAMS ?=
model_tone: model patterns
	@for range in 0 1; do \
	    test -f $(TONE_RUNS)/tt_rng_$$range.0/tone.dat || { echo "no transistor tone $(TONE_RUNS)/tt_rng_$$range.0/tone.dat (make tone)"; exit 1; }; \
	done
	rm -rf $(BUILD)/model_tone && mkdir -p $(BUILD)/model_tone
	$(if $(MODEL_TONE_PARAMS),,signoff sim $(MODEL_CONFIG) model --corner tt --at rng=0,1 --samples 0 --out $(BUILD)/model_tone)
	@status=0; for range in 0 1; do \
	    params=$(or $(MODEL_TONE_PARAMS),$(BUILD)/model_tone/spec/model)/tt_rng_$$range.0; \
	    echo "== model against transistors, tone at tt, rng $$range"; \
	    tclsh model/model_run.tcl $$params/model.par $$params/levels.dat $(BUILD)/model_tone/rng_$$range \
	        > $(BUILD)/model_tone/rng_$$range.log || { cat $(BUILD)/model_tone/rng_$$range.log; status=1; continue; }; \
	    python3 model/model_figures.py $(BUILD)/model_tone/rng_$$range --compare $(TONE_RUNS)/tt_rng_$$range.0/tone.dat || status=1; \
	done; exit $$status

# SFDR over mismatch: the model bench at every corner in both ranges over 20 samples, outside CI,
# then the transistor tone on the worst of those draws through that run's own deck
JOBS    ?= 4
SAMPLES ?= 20
YIELD   := $(BUILD)/sfdr_yield
sfdr_yield: all
	rm -rf $(YIELD)
	signoff sim $(MODEL_CONFIG) model --corner tt,ss_cold,ss_hot,ff_split --at rng=0,1 --samples $(SAMPLES) \
	    -j $(JOBS) --out $(YIELD) > $(YIELD).log 2>&1 || { tail -20 $(YIELD).log; exit 1; }
	tclsh model/model_yield.tcl $(YIELD)/spec/model

sfdr_draw: all
	@test -d $(YIELD)/spec/model || { echo "no yield run in $(YIELD) (make sfdr_yield)"; exit 1; }
	tclsh model/model_draw.tcl $(YIELD)/spec/model $(BUILD)/sfdr_draw

# design-note and datasheet plots
plots: all gnuplot
	rm -rf $(BUILD)/plots
	signoff sim signoff/gyra.toml cell_ac --corner tt --schematic --out $(BUILD)/plots
	gnuplot -e "run='$(BUILD)/plots/spec/cell_ac/tt'; out='doc/cell_zones.png'" scripts/plots/cell_zones.gp
	signoff sim $(MODEL_CONFIG) model --corner tt --at rng=1 --samples 0 --out $(BUILD)/plots/model
	python3 scripts/plots/spectrum.py $(BUILD)/plots/model/spec/model/tt_rng_1.0/model $(BUILD)/plots/spectrum.dat
	gnuplot -e "data='$(BUILD)/plots/spectrum.dat'; out='doc/model_tone.png'; label='model at tt, 4 mA, 1024 samples, 95.1 MHz'" \
	    scripts/plots/spectrum.gp

clean:
	rm -rf $(BUILD)

# block benches at crossed corners, outside CI (CROSSED is the run folder)
CROSSED ?= $(BUILD)/crossed/runs
crossed: all
	bash benches/crossed/run.sh $(CROSSED)
