# OCAB test register netlist

PYTHON ?= python3
STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIBERTY := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice
TESTREG_PORTS := rst_n tclk tcs_n tdi tdo init en_lp en_bp en_op en_inj en_in

# synthesise the register onto kit cells
build/synth/ocab_testreg.json: rtl/ocab_testreg.sv rtl/ocab_testreg.tcl
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	yosys -q -l build/synth/ocab_testreg.log -c rtl/ocab_testreg.tcl -- $(STDCELL_LIBERTY) $@

# convert the mapped netlist to a subcircuit
build/netlist/ocab_testreg.spice: build/synth/ocab_testreg.json scripts/yosys_spice.py
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	$(PYTHON) scripts/yosys_spice.py $< --top ocab_testreg --cells $(STDCELL_SPICE) --ports "$(TESTREG_PORTS)" -o $@
