PYTHON ?= python3
BUILD := build

.PHONY: all tables test signoff clean

all: tables

tables: $(BUILD)/tables/delay_tt_1p20V_27C.csv

$(BUILD)/tables/delay_tt_1p20V_27C.csv: scripts/tables.py
	$(PYTHON) scripts/tables.py --out $(BUILD)/tables

-include mk/*.mk

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/intsplitsar.toml

clean:
	rm -rf $(BUILD)
