MODEL_SOURCES := $(wildcard model/*) rtl/sar_logic.sv

.PHONY: model

model: $(BUILD)/model/build.stamp

$(BUILD)/model/build.stamp: $(MODEL_SOURCES) scripts/model_run.py
	$(PYTHON) scripts/model_run.py --build $(BUILD)/model
