PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_DIR := $(BUILD)/layout
LAYOUT_CELLS := comparator msb_array

.PHONY: layout layout-png

layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

$(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds) &: layout/core.py
	$(PYTHON_EXE) layout/core.py --out $(LAYOUT_DIR)

# pictures for doc/, remade by hand after a layout change
layout-png: layout
	$(PYTHON_EXE) layout/core.py --out $(LAYOUT_DIR) --png doc
