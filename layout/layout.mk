LAYOUT_DIR := build/layout
LAYOUT_LEAVES := boost_n boost_p ota_core
ARRAY_LEAVES := bootsw mdac_caps cmfb vrefn_sw
MAGIC_BATCH := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

build: layout

layout: $(LAYOUT_DIR)/mdac.gds

# magic leaves an old file in place when a script stops on an error, so the target goes first
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/tracks.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	$(MAGIC_BATCH) $< < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	test -f $@

$(LAYOUT_DIR)/ota.gds: $(LAYOUT_LEAVES:%=$(LAYOUT_DIR)/%.gds)

$(LAYOUT_DIR)/mdac_array.gds: $(ARRAY_LEAVES:%=$(LAYOUT_DIR)/%.gds) layout/mdac_bus.tcl

$(LAYOUT_DIR)/mdac.gds: $(LAYOUT_DIR)/ota.gds $(LAYOUT_DIR)/mdac_array.gds layout/mdac_bus.tcl

layout-png: $(LAYOUT_DIR)/ota.gds $(LAYOUT_DIR)/mdac.gds
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_DIR)/ota.gds doc/ota_layout.png --width 500 --height 800
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_DIR)/mdac.gds doc/mdac_layout.png --width 1200 --height 260
