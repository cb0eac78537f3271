PDK_ROOT ?= /opt/pdk
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
YOSYS ?= yosys
PYTHON ?= python3

.PHONY: rtl test-rtl

rtl: build/rtl/hr_counter.spice

build/rtl/hr_counter.spice: rtl/hr_counter.sv rtl/synth.tcl rtl/spice_netlist.py
	mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth.log -c rtl/synth.tcl
	$(PYTHON) rtl/spice_netlist.py build/rtl/hr_counter.json $(STDCELL_SPICE) > $@.tmp
	mv $@.tmp $@

test-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/reset_tb.vvp tests/rtl/reset_tb.sv rtl/hr_counter.sv
	vvp -n build/rtl/reset_tb.vvp
