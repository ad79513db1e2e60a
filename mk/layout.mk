# Drawn core in Magic

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/liltrim_core.gds

.PHONY: layout layout-image
layout: $(LAYOUT_GDS)

# Magic keeps going after a failed command in batch mode, so the old GDS is removed
# first and the script's last message is required in the log.
$(LAYOUT_GDS): layout/liltrim_core.tcl mk/layout.mk
	@mkdir -p $(LAYOUT_DIR) && rm -f $@
	@echo "layout: drawing liltrim_core with Magic"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/liltrim_core.tcl \
	    </dev/null >$(LAYOUT_DIR)/magic.log 2>&1 || true
	@grep -q "liltrim_core: wrote $@" $(LAYOUT_DIR)/magic.log && test -s $@ \
	    || { echo "layout: Magic failed, see $(LAYOUT_DIR)/magic.log"; rm -f $@; exit 1; }
	@grep "liltrim_core: bounding box" $(LAYOUT_DIR)/magic.log | sed 's/^/layout: /'

# Datasheet picture of the drawn core, committed under doc/images
layout-image: $(LAYOUT_GDS)
	@echo "layout: rendering doc/images/liltrim_core.png"
	@$(PYTHON_EXE) layout/plot_core.py $(LAYOUT_GDS) doc/images/liltrim_core.png
