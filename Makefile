# Bessel-Thomson lowpass

PYTHON ?= python3
CONFIG = signoff/bessel.toml
BLOCKS = $(sort $(basename $(notdir $(wildcard benches/blocks/*.sp))))
JOBS ?= 2

.PHONY: deps tt test pytest signoff blocks crossings clean

# Install the Python packages that the measurement code and tests import
deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || \
		$(PYTHON) -m pip install --quiet numpy pytest

# Regenerate the capacitor bank from its generator
cells/capbank.spice: scripts/capbank.py
	$(PYTHON) scripts/capbank.py --out $@

# Run the whole filter at the typical corner
tt: deps
	signoff sim $(CONFIG) lowpass --corner tt

# Run the unit tests, then every sign-off check
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -v tests

signoff: deps
	signoff run $(CONFIG)

# Run every block testbench at the typical corner
blocks:
	signoff sim $(CONFIG) $(BLOCKS) --corner tt --out build/blocks -j $(JOBS)

# Run each block's shortest bench and the ac bench at the crossing corners, outside CI, and
# write the table into the design notes
crossings: deps
	$(PYTHON) scripts/crossings.py -j $(JOBS)

clean:
	rm -rf build
