# BERGA core layout

PYTHON ?= python3

LAYOUT_DIR := build/layout
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout

# Magic exits 0 even when the script stops on an error, so its log is searched as well.
layout:
	mkdir -p $(LAYOUT_DIR) doc
	rm -f $(LAYOUT_DIR)/berga_core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/berga_core.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	@if grep -q "Error parsing" $(LAYOUT_DIR)/magic.log || [ ! -s $(LAYOUT_DIR)/berga_core.gds ]; then \
	  tail -20 $(LAYOUT_DIR)/magic.log; echo "layout: Magic did not write $(LAYOUT_DIR)/berga_core.gds"; exit 1; fi
	$(PYTHON) layout/rules.py $(LAYOUT_DIR)/berga_core.gds
	$(PYTHON) layout/picture.py $(LAYOUT_DIR)/berga_core.gds doc/berga_core_layout.png 1200 $(KLAYOUT_LAYERS)
