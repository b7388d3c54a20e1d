# tamebeam build, calibration run and checks
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
# the layout scripts need the klayout module and the kit's PCells
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
CELLS = lna vecgen modulator outbuf dac5 bias
NETLISTS = $(CELLS:%=build/netlists/%.spice)
DRAWN = $(basename $(notdir $(wildcard layout/*.py)))
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CAL_RUN = build/signoff/tamebeam.sim.channel_cal/spec/channel_cal/tt

.PHONY: all netlists rtl layout model run check test tb flow signoff crossings plots schematic-plots \
	model-sweep datasheet-runs vector-case noise-study temperature-sweep clean \
	matplotlib klayout-module schematic-tools

all: netlists rtl layout model

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlists/%.spice: xschem/%.sch xschem/coil.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/netlists $< >build/netlists/$*.log 2>&1
	@test -s $@ || { cat build/netlists/$*.log; exit 1; }

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $@

# Verilog-A model of the channel for ngspice
model: build/model/tamebeam_channel.osdi

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

rtl: build/rtl/decoder_cosim.vvp build/rtl/cosim_stimulus.txt build/rtl/cosim_pacing.spice

build/rtl/decoder_cosim.vvp: rtl/decoder_cosim.sv rtl/decoder.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# decoder_cosim's d_source file and its breakpoints, written together
build/rtl/cosim_stimulus.txt build/rtl/cosim_pacing.spice &: bench/decoder_cosim_stimulus.py bench/decoder_stimulus.py
	@mkdir -p build/rtl
	$(PYTHON) bench/decoder_cosim_stimulus.py build/rtl/cosim_stimulus.txt build/rtl/cosim_pacing.spice

# decoder testbench in Icarus, and the decoder through the OpenROAD flow
tb:
	bash verif/run.sh

flow:
	bash flow/run.sh

# calibrate at the typical corner and print the table and figures
run: all
	signoff sim signoff/tamebeam.toml channel_cal --corner tt --samples 0
	@echo "calibration table, address {range, state}, word {q_pol, q_code, i_pol, i_code}:"
	@$(PYTHON) -m tamebeam.table $(CAL_RUN)/table.txt

test:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each log printed whole when all have ended
signoff: all
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config >build/logs/$$name.log 2>&1 & echo $$! >build/logs/$$name.pid; \
	done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $$(cat build/logs/$$name.pid) || status=1; \
	  cat build/logs/$$name.log; \
	done; \
	exit $$status

check: all test signoff

# what the plot targets use, installed where this user can, else named
REQUIRE = bash doc/plots/require.sh

matplotlib:
	@$(REQUIRE) python $(PYTHON) matplotlib matplotlib

klayout-module:
	@$(REQUIRE) python $(PYTHON_EXE) klayout.lay klayout

schematic-tools:
	@$(REQUIRE) command xvfb-run xvfb
	@$(REQUIRE) command magick imagemagick

# drawn cells as PNG for the documents
plots: klayout-module layout
	for cell in $(DRAWN); do $(PYTHON_EXE) doc/plots/layout.py build/layout/$$cell.gds doc/plots/$$cell.png; done

# leaf schematics as PNG for the datasheet, outside CI: xschem draws on a virtual display
# (xvfb-run) and ImageMagick cuts the export to 16 colours
SCHEMATIC_PLOTS = $(CELLS:%=doc/plots/schematic_%.png)
PLOT_DIR = build/schematic_plots

schematic-plots: schematic-tools
	$(MAKE) $(SCHEMATIC_PLOTS)

# The kit's rppd symbol prints its resistance as an expression that this xschem leaves
# unevaluated, so the plots use a copy of the symbol without that line.
$(PLOT_DIR)/sg13g2_pr/rppd.sym: $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/sg13g2_pr/rppd.sym
	@mkdir -p $(dir $@)
	sed '/R=@value/d' $< >$@

# PDK is set here because the kit's xschemrc, given a display, sources its menus from the kit that PDK names
doc/plots/schematic_%.png: xschem/%.sch xschem/coil.sym doc/plots/schematic.tcl $(PLOT_DIR)/sg13g2_pr/rppd.sym
	@mkdir -p $(PLOT_DIR) $(HOME)/.xschem
	@rm -f $(PLOT_DIR)/$*.png
	PDK=ihp-sg13g2 xvfb-run -a xschem -r --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set dark_colorscheme 0; set plot_scale 0.7; set plot_file $(CURDIR)/$(PLOT_DIR)/$*.png; set XSCHEM_LIBRARY_PATH $(CURDIR)/$(PLOT_DIR):$$XSCHEM_LIBRARY_PATH; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  --script doc/plots/schematic.tcl $< </dev/null >$(PLOT_DIR)/$*.log 2>&1
	@test -s $(PLOT_DIR)/$*.png || { cat $(PLOT_DIR)/$*.log; exit 1; }
	magick $(PLOT_DIR)/$*.png -colors 16 +dither PNG8:$@

# block benches once at the crossings of bench/crossings.toml, outside CI
CROSSINGS = ss_cold_high,ff_hot_low,ff_hot_high,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs
BLOCK_BENCHES = lna_ac vecgen_ac modulator_ac outbuf_ac dac5_dc bias_dc bias_loop
crossings: all
	signoff sim bench/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --out build/crossings/blocks
	signoff sim bench/crossings.toml stress --corner ff_hot_low,ss_cold_high --out build/crossings/stress

# datasheet runs at tt, outside CI: curves against frequency, the vector record of the noise
# study and the phase error over temperature on transistors
DATASHEET_RUNS = build/datasheet
datasheet-runs: matplotlib all
	signoff sim bench/datasheet.toml datasheet_curves --corner tt --samples 0 --out $(DATASHEET_RUNS)/curves
	$(PYTHON) doc/plots/curves.py $(DATASHEET_RUNS)/curves/spec/datasheet_curves/tt doc/plots

vector-case: all
	signoff sim bench/datasheet.toml vector_record --corner tt --samples 0 --out $(DATASHEET_RUNS)/vectors
	$(PYTHON) bench/vector_case.py $(DATASHEET_RUNS)/vectors/spec/vector_record/tt tests/cases/channel_tt_vectors.txt

noise-study:
	$(PYTHON) -m tamebeam.sensitivity tests/cases/channel_tt_vectors.txt --trials 50 --seed 1

temperature-sweep: all
	signoff sim signoff/tamebeam.toml channel_cal --corner tt --samples 0 --at temp=-40,-10,27,60,105 \
	  --out $(DATASHEET_RUNS)/temperature

# the channel model swept over temperature, supply and code at tt with its 27 C table, outside CI
MODEL_RUN = build/model_sweep/signoff/spec/model_check/tt
model-sweep: matplotlib all
	signoff sim signoff/tamebeam.toml model_check --corner tt --out build/model_sweep/signoff -j 1
	$(PYTHON) model/sweep.py $(MODEL_RUN)
	$(PYTHON) doc/plots/model_sweep.py doc/model_sweep.csv doc/plots/model_sweep.png

clean:
	rm -rf build
