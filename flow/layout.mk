# DRAWN COLUMN CORE
# KLayout draws the core from the kit's PCells; the GDS stays in build/.
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
LAYOUT_DIR := build/layout
LAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/column_core.gds

$(LAYOUT_DIR)/column_core.gds: layout/column_core.py
	@mkdir -p $(@D)
	$(LAYOUT_ENV) COLUMN_CORE_GDS=$@ $(KLAYOUT) -zz -r layout/column_core.py

layout-png: doc/column_core_layout.png

doc/column_core_layout.png: $(LAYOUT_DIR)/column_core.gds layout/render.py
	$(LAYOUT_ENV) COLUMN_CORE_GDS=$< COLUMN_CORE_PNG=$@ $(KLAYOUT) -zz -r layout/render.py
