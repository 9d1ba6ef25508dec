# Passive and bias leaf cells

PASSIVE_CELLS := ocab_bias ocab_capbank ocab_resistors
PASSIVE_NETLISTS := $(PASSIVE_CELLS:%=build/netlist/%.spice)
PASSIVE_XSCHEM ?= xschem

.PHONY: passive-netlists
passive-netlists: $(PASSIVE_NETLISTS)

# Remove a failed netlist, because xschem writes one even when it reports errors
# and make would take it as up to date next time.
$(PASSIVE_NETLISTS): build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@echo "netlisting $*"
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd xschem && PDK=ihp-sg13g2 $(PASSIVE_XSCHEM) -n -s -q -x --rcfile xschemrc \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) -N $(@F) $(<F) \
		|| { rm -f $(abspath $@); exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
