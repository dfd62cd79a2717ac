PYTHON ?= python3
NGSPICE ?= ngspice
IVERILOG ?= iverilog
PDK_ROOT ?= /opt/pdk
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CELLS := bias frontend vcm opamp sampler comparator clockgen
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl sizing sizing-monomial test convert fixed-charge plots clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# SEQUENCER
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

# OP-AMP SIZING
# Sweeps go to build/sizing/, the result to circuits/opamp.sizing.toml.
sizing:
	$(PYTHON) -m sizing

# The published monomial formulation on the same sweeps, for the datasheet; writes build/sizing/ only
sizing-monomial:
	$(PYTHON) -m sizing --monomial

# TESTS AND SIGN-OFF
test: setup rtl
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ONE 1024-CYCLE CONVERSION AT TYPICAL
convert: setup rtl
	signoff sim signoff/costherm.toml convert_1024 --corner tt

# FIXED CHARGE PER CYCLE, TYPICAL
# Not a sign-off bench: it prints a figure for the datasheet and gates nothing.
fixed-charge: build/fixed_charge/run.sp
	cd build/fixed_charge && $(NGSPICE) -b run.sp | tee run.log | grep -E '^fixed_charge'

build/fixed_charge/run.sp: benches/fixed_charge.sp $(CELLS:%=circuits/%.spice)
	mkdir -p $(@D)
	sed -n 1p $< > $@
	echo '.lib $(MODELS) tt' >> $@
	echo '.param vdd=1.8' >> $@
	echo '.temp 25' >> $@
	for cell in $(CELLS); do echo ".include $(CURDIR)/circuits/$$cell.spice" >> $@; done
	sed 1d $< | sed 's#$$ROOT#$(CURDIR)#g' >> $@

# DATASHEET CURVES
# Rewrites the committed PNG files in doc/ from typical-corner schematic runs.
plots: setup
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
