# OCAB build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIGS := signoff/ocab_opamp.toml signoff/ocab.toml
CROSSING_JOBS ?= 2

XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
SCHEMATIC_CELLS := ocab_opamp ocab_bias ocab_capbank ocab_resistors ocab_testmux
NETLISTS := $(SCHEMATIC_CELLS:%=build/netlist/%.spice) build/netlist/ocab_testreg.spice

.PHONY: all netlists test measure-test blocks signoff pending crossings supply-step clean
.DELETE_ON_ERROR:

all: netlists
	signoff sim signoff/ocab.toml chip --corner typ_1p20V_27C

netlists: $(NETLISTS)

# Netlist a leaf schematic; xschem exits 0 on some failures, so the output is checked
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $*.sch > $(CURDIR)/build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/netlist/$*.log)"; rm -f $@; exit 1; }

build/netlist/ocab_opamp.spice: xschem/ocab_cmfb.sch xschem/ocab_cmfb.sym

include mk/logic.mk

# Everything that CI runs; the pending list is printed whatever the verdict
test: netlists measure-test blocks
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

measure-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

blocks: netlists
	scripts/run_blocks.sh

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.md
crossings: netlists
	$(PYTHON) scripts/run_crossings.py --jobs $(CROSSING_JOBS)

# Late rst_n release and a supply step at ss, 1.08 V, -40 C; the corner's own supply is overridden by its rows
supply-step: netlists
	signoff sim crossings/ocab_crossings.toml supply_step --corner slow_1p32V_m40C --out build/supply_step --samples 0 -j 1

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
