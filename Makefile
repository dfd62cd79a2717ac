PYTHON ?= python3
NGSPICE ?= ngspice
IVERILOG ?= iverilog
MAGIC ?= magic
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CELLS := bias frontend vcm opamp sampler comparator clockgen
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl logic-sim flow layout layout-plot sizing sizing-monomial sizing-fits test convert model step-check crossings
.PHONY: fixed-charge plots clean

all: rtl layout

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# SEQUENCER
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

# Both Icarus testbenches, as the logic_sim bench runs them
logic-sim:
	$(PYTHON) benches/logic_sim.py

# The stock OpenROAD flow on the sequencer, about a minute and a half. Everything lands in build/flow/.
flow:
	flow/run.sh build/flow

# LAYOUT
# Magic draws each drawn block from layout/BLOCK.tcl into build/layout/costherm_BLOCK.gds and .lef,
# which are never committed. Magic exits 0 after a Tcl error, so the old GDS is removed first, stdin
# is closed and the rule fails unless the script wrote a new GDS. A test points LAYOUT_SCRIPTS and
# LAYOUT_DIR elsewhere.
DRAWN_BLOCKS := opamp
LAYOUT_SCRIPTS := layout
LAYOUT_DIR := build/layout

layout: $(DRAWN_BLOCKS:%=$(LAYOUT_DIR)/costherm_%.gds)

$(LAYOUT_DIR)/costherm_%.gds: $(LAYOUT_SCRIPTS)/%.tcl
	rm -f $@ $(@:.gds=.lef)
	LAYOUT_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null
	test -s $@ || { echo "$<: no GDS written" >&2; exit 1; }

# Rewrites the committed doc/opamp_layout.png
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_DIR)/costherm_opamp.gds doc/opamp_layout.png

# OP-AMP SIZING
# Sweeps go to build/sizing/, the result to circuits/opamp.sizing.toml.
sizing:
	$(PYTHON) -m sizing

# The published monomial formulation on the same sweeps, for the datasheet; writes build/sizing/ only
sizing-monomial:
	$(PYTHON) -m sizing --monomial

# Worst fit errors of the monomial and piecewise-linear models at six lengths, outside CI. Rewrites
# doc/sizing_fits.rst from the typical sweeps in build/sizing/.
sizing-fits:
	$(PYTHON) -m sizing.accuracy

# TESTS AND SIGN-OFF
test: setup rtl layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ONE 1024-CYCLE CONVERSION AT TYPICAL
# Prints the code and the temperature that it reads with the model's trim of the typical part.
CONVERT_DIR := build/convert

convert: setup rtl layout
	signoff sim signoff/costherm.toml convert_1024 --corner tt --out $(CONVERT_DIR)
	$(PYTHON) -m model.read --code-file $(CONVERT_DIR)/spec/convert_1024/tt/code.txt

# MODEL
# The model bench at the typical corner. Its run and trim_error.csv go to build/model/tt/.
model: setup layout
	signoff sim signoff/costherm.toml model --corner tt --out build/model/tt

# STEP CHECK
# convert_128 at tt at the default step control and with a 0.5 ns step cap, about 20 minutes outside
# CI. The codes must agree within one count; the capped deck exists only under build/.
STEP_DIR := build/step_check

step-check: setup rtl
	mkdir -p $(STEP_DIR)
	sed 's#benches/conversion.inc#$(STEP_DIR)/conversion_capped.inc#' benches/convert_128.sp > $(STEP_DIR)/convert_128_capped.sp
	sed 's/^tran \([^ ]*\) \([^ ]*\).*/tran \1 \2 0 0.5n/' benches/conversion.inc > $(STEP_DIR)/conversion_capped.inc
	grep -q '^tran .* 0 0.5n$$' $(STEP_DIR)/conversion_capped.inc
	$(PYTHON) benches/step_check.py $(STEP_DIR)/run

# CORNER CROSSINGS
# Each block's shortest testbench once at every crossing in benches/crossings.toml, outside CI, three
# simulations at a time. Rewrites doc/crossings.rst; the runs go to build/crossings/.
crossings: setup rtl layout
	$(PYTHON) benches/crossings.py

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
# Rewrites the committed PNG files in doc/ at the typical corner: the front end and the op-amp from
# their schematics, the trim error from the model bench, whose run goes to build/plots/model/.
plots: setup layout
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/trim_plot.py

clean:
	rm -rf build
