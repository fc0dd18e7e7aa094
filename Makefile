PYTHON ?= python3
CONFIG = signoff/booquad.toml
CONFIGS = signoff/booquad.toml signoff/booquad_gmcell.toml signoff/booquad_gm2.toml \
	signoff/booquad_capbank.toml signoff/booquad_buffer.toml
CORNERS = tt_27C_1v80 ss_125C_1v62 ss_n40C_1v62 ff_n40C_1v98
JOBS ?= 2

.PHONY: all typical test pytest signoff gmid blocks plots sweep-codes crossings mismatch results lock layout layout-png logic flow model model-record clean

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

results: signoff
	$(PYTHON) -m booquad.results booquad booquad_gmcell booquad_gm2 booquad_capbank booquad_buffer \
		--markdown doc/results/signoff_table.md --rst doc/results/performance.rst

# Plot the datasheet's curves with gm1, gm3 and gm4 from the drawn cell's extraction
plots: layout
	signoff extract signoff/booquad_gmcell.toml booquad_gmcell
	$(PYTHON) -m booquad.plots --out doc/plots --jobs $(JOBS)
	$(PYTHON) -m booquad.frame_plot --out doc/plots/trim_frame.png

sweep-codes: layout
	signoff extract signoff/booquad_gmcell.toml booquad_gmcell
	$(PYTHON) -m booquad.sweep --out doc/results/code_sweep.csv --jobs $(JOBS) \
		--drawn build/extracted/booquad_gmcell.spice $(CORNERS)

crossings:
	$(PYTHON) -m booquad.crossings --out doc/results/crossings.csv --jobs $(JOBS)

mismatch:
	$(PYTHON) -m booquad.mismatch --out doc/results/mismatch.csv --jobs $(JOBS)

model: build/model/booquad.osdi

build/model/booquad.osdi: model/booquad.va
	@command -v openvaf >/dev/null || { echo "openvaf is not installed: it compiles model/booquad.va"; exit 1; }
	mkdir -p build/model
	openvaf $< -o $@

# Run the long record on the model, with parameters from the drawn gm cell's extraction
model-record: model layout
	signoff extract signoff/booquad_gmcell.toml booquad_gmcell
	$(PYTHON) -m booquad.model --corner tt_27C_1v80 --parameters build/model/parameters_tt.json \
		--drawn build/extracted/booquad_gmcell.spice
	$(PYTHON) -m booquad.record --parameters build/model/parameters_tt.json --out doc/results/model_record.csv

layout:
	$(PYTHON) layout/booquad_gmcell.py
	$(PYTHON) layout/booquad_bias.py
	$(PYTHON) layout/booquad_followers.py
	$(PYTHON) layout/booquad_gm2.py
	$(PYTHON) layout/booquad_arrays.py

layout-png: layout
	$${PYTHON_EXE:-/opt/eda/bin/python} layout/render_gmcell.py
	$${PYTHON_EXE:-/opt/eda/bin/python} layout/render_followers.py
	$${PYTHON_EXE:-/opt/eda/bin/python} layout/render_gm2.py
	$${PYTHON_EXE:-/opt/eda/bin/python} layout/render_arrays.py

logic:
	$(PYTHON) -m booquad.logic

flow:
	$(PYTHON) flow/flow.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
