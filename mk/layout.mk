# Drawn cells

PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYOUT_PNG := $(LAYOUT_CELLS:%=doc/%_layout.png)

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

# Draw each cell in Magic, then add the rhigh layers that Magic leaves out of its GDS
build/layout/%.gds: layout/%.tcl scripts/resistor_layers.py
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/$*_magic.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > $*.log 2>&1 </dev/null
	@grep -q '^LAYOUT WRITTEN' $(@D)/$*.log || { echo "layout.mk: Magic stopped early (see $(@D)/$*.log)" >&2; exit 1; }
	$(PYTHON_EXE) scripts/resistor_layers.py $(@D)/$*_magic.gds $@ $*

# Redraw the pictures in doc/, each cell by its own script
layout-plot: $(LAYOUT_PNG)

doc/ocab_opamp_layout.png: build/layout/ocab_opamp.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

doc/%_layout.png: build/layout/%.gds scripts/plot_layout_%.py
	$(PYTHON_EXE) scripts/plot_layout_$*.py $< $@
