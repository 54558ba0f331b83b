SWEEP_CORES ?= 4

.PHONY: crossed mismatch

# longer sweeps than CI allows; their tables are committed in doc/
crossed: all
	$(PYTHON) scripts/sweeps.py crossed -j $(SWEEP_CORES)

mismatch: all
	$(PYTHON) scripts/sweeps.py mismatch -j $(SWEEP_CORES)
