PDK_ROOT ?= /opt/pdk
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
YOSYS ?= yosys
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CELLS = hr_inpairs hr_gmeq

.PHONY: all rtl layout layout-png flow flow-png model characterise plots datasheet test-rtl test-python signoff delay crossings mismatch bench-times rules testmode-cells test clean

all: rtl

# COUNTER NETLIST AND CO-SIMULATION OBJECT
rtl: build/rtl/hr_counter.spice build/rtl/hr_counter_cosim.vvp

build/rtl/hr_counter.spice: rtl/hr_counter.sv rtl/synth.tcl rtl/spice_netlist.py
	mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth.log -c rtl/synth.tcl
	$(PYTHON) rtl/spice_netlist.py build/rtl/hr_counter.json $(STDCELL_SPICE) > $@.tmp
	mv $@.tmp $@

build/rtl/hr_counter_cosim.vvp: rtl/hr_counter_cosim.sv rtl/hr_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/hr_counter_cosim.sv rtl/hr_counter.sv

# CORE LAYOUT
layout: $(CORE_CELLS:%=build/layout/%.gds) build/layout/hr_core.gds

build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	test -s $@

build/layout/hr_core.gds: layout/hr_core.tcl layout/common.tcl $(CORE_CELLS:%=build/layout/%.gds)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/hr_core.log 2>&1 < /dev/null
	test -s $@

# The picture needs KLayout's Python module, which PYTHON_EXE has.
layout-png: doc/layout.png

doc/layout.png: layout/picture.py build/layout/hr_core.gds
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/picture.py build/layout/hr_core.gds $@

# COUNTER THROUGH THE KIT'S OPENROAD FLOW
flow:
	bash flow/run.sh

# The picture needs the GDS of a finished flow run.
flow-png:
	$(PYTHON_EXE) flow/picture.py build/flow/results/ihp-sg13g2/hr_counter/base/6_final.gds doc/counter_layout.png

# OWN TESTS
test-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/reset_tb.vvp tests/rtl/reset_tb.sv rtl/hr_counter.sv
	vvp -n build/rtl/reset_tb.vvp

test-python:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Every configuration runs whole, and the pending list is printed whatever the verdict.
signoff: rtl layout
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

delay: rtl layout
	signoff sim signoff/homrail.toml delay --corner tt

# MODEL PARAMETERS
# One parameter set a corner, each from the model bench's own block runs at that corner.
MODEL_CORNERS = tt ss_hot ss_cold ff_cold ff_hot

model: $(MODEL_CORNERS:%=model/homrail_%.svh)

model/homrail_%.svh: rtl layout
	signoff sim signoff/homrail.toml model --corner $* --out build/signoff/model_$*
	$(PYTHON) model/params.py build/signoff/model_$*/spec/model/$* $@


# RECORDS OUTSIDE CI
JOBS ?= 3

crossings: rtl layout
	$(PYTHON) bench/crossings.py crossings --jobs $(JOBS)

mismatch: rtl layout
	$(PYTHON) bench/crossings.py mismatch --jobs $(JOBS)

# Each bench's wall time at each corner, from the folders of a whole CI run.
SIGNOFF_RUNS ?= $(CONFIGS:signoff/%.toml=build/signoff/%)

bench-times:
	$(PYTHON) bench/bench_times.py $(SIGNOFF_RUNS)

# DATASHEET
# The plots need matplotlib, which CI does not install: point PLOT_PYTHON at a Python that has it.
PLOT_PYTHON ?= $(PYTHON)
SIGNOFF_RUN ?= build/signoff/homrail

characterise: rtl layout
	$(PYTHON) bench/sweeps.py
	$(PYTHON) bench/characterise.py --jobs $(JOBS)

plots: layout-png
	$(PLOT_PYTHON) bench/plots.py build/characterise

# Fills the electrical table of doc/datasheet.rst from a whole signoff run, named by RUN_NAME.
# DATASHEET_FLAGS=--keep-sweeps leaves the delay-against-VCM table of an earlier characterise run.
DATASHEET_FLAGS ?=
datasheet:
	$(PYTHON) bench/datasheet.py $(SIGNOFF_RUN) --made "$(RUN_NAME)" $(DATASHEET_FLAGS)

# The testmode bench with the counter in kit cells takes about 40 minutes at one corner.
testmode-cells: rtl
	signoff sim bench/testmode_cells.toml testmode_cells --corner tt --out build/signoff/testmode_cells

# LAYOUT RULES
# LU.b and the wide-metal spacing on the drawn core, outside signoff.
rules: layout
	$(PYTHON) layout/rules.py build/layout/hr_core.gds

test: rtl layout test-python test-rtl signoff

clean:
	rm -rf build
