VENV = .venv
PYTHON ?= $(VENV)/bin/python
RUBIQ = $(PYTHON) -m rubiq
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

.PHONY: all venv fit predict fit-cbpf3 predict-cbpf3 cbpf3-wiring check hold fit-size fit-cbpf3-size size size-bench size-map schematic layout netlist boundary-plot datasheet views test clean

all: fit schematic layout netlist predict predict-cbpf3

# the project's venv with the package and its test and plot extras, made on first use; it sees the system
# site-packages, so the machine's klayout module is used where it is present
VENV_STAMP = $(VENV)/.rubiq-installed
venv: $(VENV_STAMP)
$(VENV_STAMP): pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e '.[test,plot]'
	touch $@

# model fit at every corner for the lengths of the design, two workers
fit: venv
	$(RUBIQ) fit --jobs 2

predict: fit
	$(RUBIQ) predict

# cbpf3 at its locked corners and sf, fs, for the units of its design file
CBPF3_CORNERS = tt ss_cold ff_hot ss_hot sf fs
fit-cbpf3: venv
	$(RUBIQ) fit $(CBPF3_CORNERS) --design design/cbpf3.toml --limits signoff/cbpf3.limits.toml \
		--out build/rubiq/fit_cbpf3 --work build/rubiq/fit_cbpf3/work --jobs 2

predict-cbpf3: fit-cbpf3
	$(RUBIQ) predict --design design/cbpf3.toml

# the wiring table that predict-cbpf3 reads, from the extraction of the last signoff run; outside CI, and rerun
# after the sizes or the layout change
cbpf3-wiring: venv
	$(PYTHON) scripts/cbpf3_wiring.py

check: predict
	$(RUBIQ) check design/gmc_biquad.toml

# the knob temperature law and the predicted band over the hold range and over -40 C to 125 C
hold: fit
	$(RUBIQ) hold

# sizing, outside CI: the fit of every candidate finger and length, made once and reused while its inputs
# hold, then the search, which rewrites design/gmc_biquad.toml
JOBS ?= 2
FIT_SIZE = build/rubiq/fit_size
fit-size: venv
	$(RUBIQ) fit --widths 0.3 0.4 0.5 --lengths 0.13 0.18 0.25 --out $(FIT_SIZE) --work $(FIT_SIZE)/work --jobs $(JOBS)

# cbpf3 sizing fit, outside CI: its locked and skewed corners and hold grid for two unit widths at the long
# lengths of its pairs, with no design file
FIT_CBPF3_SIZE = build/rubiq/fit_cbpf3_size
CBPF3_UNITS = $(foreach length,2 3 4,0.3/0.6/$(length) 0.5/1.0/$(length)) 0.3/0.6/6 0.3/0.6/8
fit-cbpf3-size: venv
	$(RUBIQ) fit --limits signoff/cbpf3.limits.toml --units $(CBPF3_UNITS) --out $(FIT_CBPF3_SIZE) \
		--work $(FIT_CBPF3_SIZE)/work --jobs $(JOBS)

size: fit-size
	$(RUBIQ) size --fit $(FIT_SIZE) --jobs $(JOBS)

# three fixed targets, each with its wall and CPU time; a benchmark, not a test
size-bench: fit-size
	$(PYTHON) scripts/size_targets.py --fit $(FIT_SIZE) --jobs $(JOBS) --out build/rubiq/size_bench \
		100e6:10 70e6:9 50e6:5

# the map of reachable targets in doc/sizing.rst and doc/sizing_map.png, each target judged over its 400
# least-area candidates; REUSE=--reuse takes a report already in the folder for the same target and count
MAP_TARGETS = 50e6:5 50e6:10 50e6:20 100e6:5 100e6:10 100e6:20 200e6:5 200e6:10 200e6:20
size-map: fit-size
	$(PYTHON) scripts/size_targets.py --fit $(FIT_SIZE) --jobs $(JOBS) --out build/rubiq/size_map --candidates 400 \
		$(REUSE) $(MAP_TARGETS)
	$(PYTHON) scripts/size_targets.py --collect --out build/rubiq/size_map --summary doc/sizing_map.json
	$(PYTHON) scripts/plot_size_map.py doc/sizing_map.json --out doc/sizing_map.png

# the views of both blocks and of the primitives
BLOCKS = --design design/gmc_biquad.toml --cbpf3 design/cbpf3.toml
schematic: venv
	$(RUBIQ) schematic $(BLOCKS) --out build/xschem

layout: venv
	$(RUBIQ) layout $(BLOCKS) --out build/gds

netlist: schematic
	$(RUBIQ) netlist inv_pair mim_pair gmc_biquad cbpf3 --schematics build/xschem --out build/netlist

# boundary plot of the design notes at tt, after make and a signoff run; needs the plot extra
boundary-plot: venv
	$(RUBIQ) boundary --corner tt --out build/rubiq/boundary/tt --netlist build/signoff/gmc_biquad/netlists/gmc_biquad.spice
	$(PYTHON) scripts/plot_boundary.py build/rubiq/boundary/tt/boundary.json --out doc/boundary_tt.png

# datasheet and its plots from the last signoff run, with the crossing runs where build holds them; needs the plot extra
CROSSINGS = $(wildcard build/signoff/gmc_biquad_crossings.sim.tune build/signoff/gmc_biquad_crossings.sim.startup)
datasheet: venv
	$(RUBIQ) datasheet --build build --out doc/datasheet.rst $(addprefix --crossings ,$(CROSSINGS))

# refresh the committed xschem views from the generator
views: schematic
	cp build/xschem/*.sch build/xschem/*.sym xschem/

# each stage adds its wall and CPU time to build/stages.tsv; the benches call rubiq by name, so the
# interpreter's folder leads PATH
STAGE = $(PYTHON) scripts/stage.py run
test: venv
	$(STAGE) build -- $(MAKE) all PYTHON=$(PYTHON)
	$(STAGE) pytest -- $(PYTHON) -m pytest -q tests
	cat signoff/pending
	PATH="$(abspath $(dir $(PYTHON))):$$PATH" $(STAGE) signoff -- signoff run signoff/gmc_biquad.toml
	PATH="$(abspath $(dir $(PYTHON))):$$PATH" $(STAGE) signoff_cbpf3 -- signoff run signoff/cbpf3.toml

clean:
	rm -rf build
