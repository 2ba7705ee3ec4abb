# Bessel-Thomson lowpass

PYTHON ?= python3
CONFIG = signoff/bessel.toml
CONFIGS = signoff/bessel.toml signoff/crossings.toml signoff/ota_node.toml
LAYOUT = build/layout
CELLS_DRAWN = capbank ota_full ota_node
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(PYTHON_EXE)
BLOCKS = $(sort $(basename $(notdir $(wildcard benches/blocks/*.sp))))
JOBS ?= 2
RUN ?= build/signoff/bessel
RUN_LABEL ?= $(RUN)
DATASHEET = doc/datasheet

.PHONY: deps tt test pytest layout signoff blocks crossings plots sweeps clean

# Install the Python packages that the measurement code and tests import
deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || \
		$(PYTHON) -m pip install --quiet numpy pytest

# Regenerate the capacitor bank from its generator
cells/capbank.spice: scripts/capbank.py
	$(PYTHON) scripts/capbank.py --out $@

# Draw the node cell and its two parts in Magic, in an emptied folder, since Magic loads any
# stale .mag that it finds there
layout:
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && for cell in $(CELLS_DRAWN); do \
		echo "layout: drawing $$cell"; \
		$(MAGIC) ../../layout/$$cell.tcl </dev/null >$$cell.log 2>&1; \
		test -s $$cell.gds || { echo "layout: no $$cell.gds, see $(LAYOUT)/$$cell.log"; exit 1; }; \
	done

# Draw the layout picture of the README
doc/ota_node_layout.png: layout scripts/layout_png.py
	$(PYTHON_KLAYOUT) scripts/layout_png.py $(LAYOUT)/ota_node.gds $@

# Run the whole filter at the typical corner
tt: deps layout
	signoff sim $(CONFIG) lowpass --corner tt

# Run the unit tests, then every sign-off check
test: pytest signoff

pytest: deps layout
	start=$$(date +%s); $(PYTHON) -m pytest -v tests; status=$$?; \
		echo "== pytest took $$(( $$(date +%s) - start )) s"; exit $$status

# Run every configuration, print the time that each took, and fail at the end if any failed
signoff: deps layout
	status=0; for config in $(CONFIGS); do start=$$(date +%s); signoff run $$config || status=1; \
		echo "== signoff run $$config took $$(( $$(date +%s) - start )) s"; done; exit $$status

# Run every block testbench at the typical corner
blocks: layout
	signoff sim $(CONFIG) $(BLOCKS) --corner tt --out build/blocks -j $(JOBS)

# Run each block's shortest bench and the ac bench at the crossing corners, outside CI, and
# write the table into the design notes
crossings: deps layout
	$(PYTHON) scripts/crossings.py -j $(JOBS)

# Draw the datasheet's plots and tables of both modes from a whole sign-off run, and the layout picture.
# matplotlib is installed here only, since neither CI nor the tests need it.
plots: doc/ota_node_layout.png
	@$(PYTHON) -c 'import numpy, matplotlib' 2>/dev/null || \
		$(PYTHON) -m pip install --quiet numpy matplotlib
	mkdir -p $(DATASHEET)
	$(PYTHON) scripts/plot_response.py $(RUN) $(DATASHEET)/response.png --label "$(RUN_LABEL)"
	$(PYTHON) scripts/plot_response.py $(RUN) $(DATASHEET)/response_mode1.png --mode 1 --label "$(RUN_LABEL)"
	$(PYTHON) scripts/plot_trim.py $(RUN) $(DATASHEET)/trim.png --table $(DATASHEET)/trim.rst \
		--label "$(RUN_LABEL)"
	$(PYTHON) scripts/plot_trim.py $(RUN) $(DATASHEET)/trim_mode1.png --mode 1 \
		--table $(DATASHEET)/trim_mode1.rst --label "$(RUN_LABEL)"
	$(PYTHON) scripts/plot_spectrum.py $(RUN) $(DATASHEET)/spectrum.png --label "$(RUN_LABEL)"
	$(PYTHON) scripts/datasheet_table.py $(RUN) $(DATASHEET)/performance.rst --label "$(RUN_LABEL)"

# Run the model bench at every corner, in both modes, then the model's long records of each mode: harmonics against
# frequency and amplitude, two-tone IM3 and dynamic range, with the datasheet's plot and table.
# signoff sim exits non-zero where the model row is missed (it is judged at tt alone), so its
# verdict is printed and the records go on; a corner without a parameter file fails the records.
SWEEPS = build/sweeps
CORNERS = tt ss_cold ss_hot ff_cold ff_hot
sweeps: deps layout
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	rm -rf $(SWEEPS)
	echo $(CORNERS) | tr ' ' '\n' | xargs -P $(JOBS) -I CORNER \
		sh -c 'signoff sim $(CONFIG) model --corner CORNER --out $(SWEEPS)/CORNER > $(SWEEPS)-CORNER.log 2>&1; tail -n 3 $(SWEEPS)-CORNER.log'
	$(PYTHON) -m model.sweeps $(SWEEPS)/records \
		$(foreach corner,$(CORNERS),$(SWEEPS)/$(corner)/spec/model/$(corner) $(SWEEPS)/$(corner)/spec/model/$(corner)_mode_1) \
		--datasheet $(DATASHEET) --label "make sweeps"

clean:
	rm -rf build
