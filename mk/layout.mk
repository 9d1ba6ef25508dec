# Op-amp layout

PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/ocab_opamp.gds

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

# Draw the cell in Magic, then add the rhigh layers that Magic leaves out of its GDS
$(LAYOUT_GDS): layout/ocab_opamp.tcl scripts/resistor_layers.py
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/ocab_opamp_magic.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ocab_opamp.tcl > ocab_opamp.log 2>&1 </dev/null
	@grep -q '^LAYOUT WRITTEN' $(@D)/ocab_opamp.log || { echo "layout.mk: Magic stopped early (see $(@D)/ocab_opamp.log)" >&2; exit 1; }
	$(PYTHON_EXE) scripts/resistor_layers.py $(@D)/ocab_opamp_magic.gds $@ ocab_opamp

# Redraw the picture in doc/
layout-plot: $(LAYOUT_GDS) scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/ocab_opamp_layout.png
