# tamebeam build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = lna vecgen modulator outbuf dac5 bias
NETLISTS = $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists rtl run check test signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlists/%.spice: xschem/%.sch xschem/coil.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/netlists $< >build/netlists/$*.log 2>&1
	@test -s $@ || { cat build/netlists/$*.log; exit 1; }

clean:
	rm -rf build
