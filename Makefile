# OCAB build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIGS := signoff/ocab_opamp.toml signoff/ocab_capbank.toml signoff/ocab_resistors.toml signoff/ocab.toml
CROSSING_JOBS ?= 2
MODEL_JOBS ?= 3
MISMATCH_JOBS ?= 4
CORNERS := typ_1p20V_27C slow_1p08V_m40C fast_1p32V_125C

XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
SCHEMATIC_CELLS := ocab_opamp ocab_bias ocab_capbank ocab_resistors ocab_testmux ocab_clamp ocab_gain
NETLISTS := $(SCHEMATIC_CELLS:%=build/netlist/%.spice) build/netlist/ocab_testreg.spice

.PHONY: all netlists test measure-test blocks signoff pending crossings supply-step psrr-mismatch recover-hold ramp-limit gain-steps flow plots results model-map schematic-plots clean
.DELETE_ON_ERROR:

all: netlists layout
	signoff sim signoff/ocab.toml chip --corner typ_1p20V_27C

netlists: $(NETLISTS)

# Port order of each leaf, as the compositions and the layout use it
PORTS_ocab_opamp := vdd vss inp inn vcm vbp init outp outn
PORTS_ocab_bias := vdd vss ibias pd vbn vbp vcm init_in init sleep
PORTS_ocab_capbank := a b t0 t1 t2 t3 vdd vss
PORTS_ocab_resistors := finp finn s1p s1n s2p s2n bpp bpn lpp lpn vss
PORTS_ocab_testmux := vdd vss inp inn finp finn lpp lpn bpp bpn o1p o1n tbusp tbusn en_lp en_bp en_op en_inj en_in
PORTS_ocab_clamp := vss sleep outp outn
PORTS_ocab_gain := vdd vss finp finn s1p s1n gain0 gain1

# Netlist a leaf schematic
# xschem exits 0 when a symbol is missing, so the netlist is read back before it is kept.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@.tmp
	cd xschem && $(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice.tmp $*.sch > $(CURDIR)/build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@.tmp || { echo "xschem wrote no subcircuit $* (see build/netlist/$*.log)"; exit 1; }
	@test -z "$(PORTS_$*)" || grep -qxF '.subckt $* $(PORTS_$*)' $@.tmp || { echo "$@: ports differ from: $(PORTS_$*)"; exit 1; }
	@! grep -n 'IS MISSING' $@.tmp || { echo "$@: missing symbols"; exit 1; }
	@! grep -nwE 'net[0-9]+' $@.tmp || { echo "$@: unlabelled pins"; exit 1; }
	@mv $@.tmp $@

build/netlist/ocab_opamp.spice: xschem/ocab_cmfb.sch xschem/ocab_cmfb.sym

include mk/logic.mk
include mk/layout.mk

# Everything that CI runs; the pending list is printed whatever the verdict
test: netlists measure-test blocks
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

measure-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

blocks: netlists
	scripts/run_blocks.sh

# Every configuration runs at once, each on every core, so that the short runs of the op-amp and the
# resistor array fill the filter's tail; each log is printed whole once all have ended, and a missing
# exit status fails.
signoff: netlists layout
	@mkdir -p build/signoff-logs; rm -f build/signoff-logs/*; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/signoff-logs/$$name.log 2>&1; echo $$? > build/signoff-logs/$$name.rc ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
	  test "$$(cat build/signoff-logs/$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# Each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.md
crossings: netlists layout
	$(PYTHON) scripts/run_crossings.py --jobs $(CROSSING_JOBS)

# Late rst_n release and a supply step at ss, 1.08 V, -40 C; the corner's own supply is overridden by its rows
supply-step: netlists layout
	signoff sim crossings/ocab_crossings.toml supply_step --corner slow_1p32V_m40C --out build/supply_step --samples 0 -j 1

# Supply rejection over 30 mismatch samples at typical, outside CI
psrr-mismatch: netlists layout
	signoff sim mismatch/ocab_psrr.toml psrr --corner typ_1p20V_27C --samples 30 --out build/psrr_mismatch -j $(MISMATCH_JOBS)

# The recovery bench without its rst_n pulse at each corner, outside CI
# signoff sim calls the recover row not measured, because this run prints no recovery
# figure, so the target judges the bench's own lines instead.
recover-hold: netlists layout
	@rm -rf build/recover_hold
	@for corner in $(CORNERS); do \
	  echo "== recover without a pulse at $$corner"; \
	  OCAB_RECOVER_HOLD=1 signoff sim signoff/ocab.toml recover --corner $$corner --samples 0 \
	    --out build/recover_hold/$$corner; \
	  grep -q '^hold_latch_ns = ' build/recover_hold/$$corner/spec/recover/$$corner/command.log || exit 1; \
	done

# The longest linear reference ramp from 0 to 5 uA that still meets iq_branch_power_order at the
# slow corner, by bisection over at most 8 runs, outside CI. signoff sim calls the bench's rows not
# measured, because this run prints none of their figures, so the target judges its own line instead.
ramp-limit: netlists layout
	@rm -rf build/ramp_limit
	-OCAB_RAMP_SEARCH=1 signoff sim signoff/ocab.toml power_order --corner slow_1p08V_m40C --samples 0 \
	  --out build/ramp_limit -j 1
	@grep '^longest_ramp_us = ' build/ramp_limit/spec/power_order/slow_1p08V_m40C/command.log

# Datasheet figures of the gain steps, outside CI: each step's input common-mode range at each corner,
# the output and input-referred noise of each step at typical, and the loops at the +18 dB step at each
# corner. signoff sim calls the gain rows not measured in the range runs, which print none of their
# figures, so the target judges each run's own lines instead.
gain-steps: netlists layout
	@rm -rf build/gain_steps
	@for corner in $(CORNERS); do \
	  echo "== input common-mode range of each step at $$corner"; \
	  OCAB_GAIN_RANGE=1 signoff sim signoff/ocab.toml gain --corner $$corner --samples 0 -j 1 \
	    --out build/gain_steps/range/$$corner > /dev/null 2>&1; \
	  grep -E '^(cm_|summing_)' build/gain_steps/range/$$corner/spec/gain/$$corner/command.log || exit 1; \
	done
	@for step in 0 1 2 3; do \
	  echo "== noise at step $$step, typ_1p20V_27C"; \
	  OCAB_GAIN_STEP=$$step signoff sim signoff/ocab.toml noise --corner typ_1p20V_27C --samples 0 -j 1 \
	    --out build/gain_steps/noise/$$step > /dev/null 2>&1; \
	  grep -E '^(vn_|noise_peak)' build/gain_steps/noise/$$step/spec/noise/typ_1p20V_27C/command.log || exit 1; \
	done
	@for corner in $(CORNERS); do \
	  echo "== loops at step 3, $$corner"; \
	  OCAB_GAIN_STEP=3 signoff sim signoff/ocab.toml loop --corner $$corner --samples 0 -j 1 \
	    --out build/gain_steps/loop/$$corner > /dev/null 2>&1; \
	  grep -E '^pm_' build/gain_steps/loop/$$corner/spec/loop/$$corner/command.log || exit 1; \
	done

# The test register through the stock OpenROAD flow, timed at slow and fast
flow:
	flow/run_flow.sh build/flow

# Datasheet plots and results table from a signoff run of signoff/ocab.toml, outside CI; plots need matplotlib
RUN ?= build/signoff/ocab
RUN_NAME ?=

# Model f0 at every trim pair of each corner, outside CI; writes doc/model_f0_map.png
model-map: netlists layout
	@rm -rf build/model_map
	@for corner in $(CORNERS); do \
	  echo "== model map at $$corner"; \
	  OCAB_MODEL_MAP=1 OCAB_MODEL_JOBS=$(MODEL_JOBS) signoff sim signoff/ocab.toml model --corner $$corner \
	    --samples 0 --out build/model_map/$$corner || exit 1; \
	done
	$(PYTHON) scripts/plot_model_map.py build/model_map --name "make model-map on commit $$(git describe --always --dirty)"

plots:
	$(PYTHON) scripts/plot_datasheet.py $(RUN)

results:
	@test -n "$(RUN_NAME)" || { echo 'results: name the run, e.g. RUN_NAME="CI run of commit c4e3023"'; exit 1; }
	$(PYTHON) scripts/datasheet_table.py $(RUN) --name "$(RUN_NAME)"

# Redraw the op-amp and CMFB schematic pictures in doc/, outside CI
# The netlist comes first, so a drawing with a missing symbol stops here.
schematic-plots: build/netlist/ocab_opamp.spice
	scripts/export_schematics.sh

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
