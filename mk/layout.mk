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
	    || { grep '^liltrim_core:' $(LAYOUT_DIR)/magic.log | tail -n 2 | sed 's/^/layout: /'; \
	         echo "layout: Magic failed, see $(LAYOUT_DIR)/magic.log"; rm -f $@; exit 1; }
	@grep "liltrim_core: bounding box" $(LAYOUT_DIR)/magic.log | sed 's/^/layout: /'

# Datasheet picture of the drawn core, committed under doc/images
layout-image: $(LAYOUT_GDS)
	@echo "layout: rendering doc/images/liltrim_core.png"
	@$(PYTHON_EXE) layout/plot_core.py $(LAYOUT_GDS) doc/images/liltrim_core.png

# Resistive extraction in the kit's high-resistance style and the major-carry row at slow, outside CI
RC_HIGH_DIR := build/rc_high

.PHONY: core-rc-high
core-rc-high: $(LAYOUT_GDS) netlists
	@mkdir -p $(RC_HIGH_DIR) && rm -f $(RC_HIGH_DIR)/liltrim_core.spice
	@echo "core-rc-high: extracting liltrim_core with the high-resistance style"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_high.tcl \
	    </dev/null >$(RC_HIGH_DIR)/magic.log 2>&1 || true
	@grep -q "extract_high: wrote $(RC_HIGH_DIR)/liltrim_core.spice" $(RC_HIGH_DIR)/magic.log \
	    || { echo "core-rc-high: Magic failed, see $(RC_HIGH_DIR)/magic.log"; exit 1; }
	set -o pipefail; signoff sim tb/core_rc_high.toml linearity --corner slow --samples 0 \
	    --out $(RC_HIGH_DIR)/sim 2>&1 | tee $(RC_HIGH_DIR)/linearity.log
