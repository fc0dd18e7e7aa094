PYTHON ?= python3
CONFIG = signoff/booquad.toml
CONFIGS = signoff/booquad.toml signoff/booquad_gmcell.toml signoff/booquad_gm2.toml \
	signoff/booquad_capbank.toml signoff/booquad_buffer.toml
CORNERS = tt_27C_1v80 ss_125C_1v62 ss_n40C_1v62 ff_n40C_1v98
JOBS ?= 2
# Each process at each supply end; the tune sweep runs both temperature ends at each
TUNE_CORNERS = tt_27C_1v80 ss_125C_1v62 ss_n40C_1v98 ff_n40C_1v98 ff_125C_1v62
# Drawn blocks, and the options that put their extractions in our own runs
DRAWN = booquad_gmcell booquad_bias booquad_gm2 booquad_arrays booquad_followers booquad_tune_dac
DRAWN_OPTIONS = $(foreach cell,$(DRAWN),--drawn build/extracted/$(cell).spice)

.PHONY: all extracted typical test pytest signoff gmid blocks plots sweep-codes crossings mismatch results lock layout layout-png logic flow model model-record clean

all: typical

typical:
	$(PYTHON) -m booquad.typical

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Run every configuration, then fail if any of them failed.
signoff: layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

gmid:
	$(PYTHON) -m booquad.gmid --out tables

blocks:
	$(PYTHON) -m booquad.blocks gmcell_dc gm2_dc --corner ff_n40C_1v98 --corner ss_n40C_1v62
	$(PYTHON) -m booquad.benches branch --corner ff_n40C_1v98
	$(PYTHON) -m booquad.benches branch --corner ss_n40C_1v62
	$(PYTHON) -m booquad.blocks gmcell_ac gmcell_cm gmcell_noise gmcell_hd3 gm2_codes gm2_switch \
		bias_units capbank_codes buffer_ac buffer_hd $(addprefix --corner ,$(CORNERS))
	$(PYTHON) -m booquad.tuning $(addprefix --corner ,$(TUNE_CORNERS))

results: signoff
	$(PYTHON) -m booquad.results booquad booquad_gmcell booquad_gm2 booquad_capbank booquad_buffer \
		--markdown doc/results/signoff_table.md --rst doc/results/performance.rst

# Extract every drawn block for the runs of our own
extracted: layout
	signoff extract signoff/booquad.toml $(DRAWN)

# Plot the datasheet's curves with every drawn block from its extraction
plots: extracted
	$(PYTHON) -m booquad.plots --out doc/plots --jobs $(JOBS) $(DRAWN_OPTIONS)
	$(PYTHON) -m booquad.frame_plot --out doc/plots/trim_frame.png

sweep-codes: extracted
	$(PYTHON) -m booquad.sweep --out doc/results/code_sweep.csv --jobs $(JOBS) --chunk 8 \
		$(DRAWN_OPTIONS) $(CORNERS)

crossings: extracted
	$(PYTHON) -m booquad.crossings --out doc/results/crossings.csv --jobs $(JOBS) $(DRAWN_OPTIONS)

mismatch: extracted
	$(PYTHON) -m booquad.mismatch --out doc/results/mismatch.csv --jobs $(JOBS) $(DRAWN_OPTIONS)

model: build/model/booquad.osdi

build/model/booquad.osdi: model/booquad.va
	@command -v openvaf >/dev/null || { echo "openvaf is not installed: it compiles model/booquad.va"; exit 1; }
	mkdir -p build/model
	openvaf $< -o $@

# Run the long record on the model, with parameters from the drawn blocks' extractions
model-record: model extracted
	$(PYTHON) -m booquad.model --corner tt_27C_1v80 --parameters build/model/parameters_tt.json \
		$(DRAWN_OPTIONS)
	$(PYTHON) -m booquad.record --parameters build/model/parameters_tt.json --out doc/results/model_record.csv

layout:
	$(PYTHON) layout/booquad_gmcell.py
	$(PYTHON) layout/booquad_bias.py
	$(PYTHON) layout/booquad_followers.py
	$(PYTHON) layout/booquad_gm2.py
	$(PYTHON) layout/booquad_arrays.py
	$(PYTHON) layout/booquad_tune_dac.py

layout-png: layout
	$${PYTHON_EXE:-/opt/eda/bin/python} layout/render.py booquad_gmcell booquad_gm2 booquad_arrays \
		booquad_followers booquad_tune_dac

logic:
	$(PYTHON) -m booquad.logic

flow:
	$(PYTHON) flow/flow.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
