# sib_ldo views from the committed design

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DESIGN := designs/sib_ldo.toml
CELL := sib_ldo

.PHONY: all install views test signoff predict crossings startup sim sim-trim bench size size-case refine-case parasitics parasitics-check check-layout extracted mc mc500 va datasheet datasheet-check trim-steps clean

all: install
	$(BIN)/python -m sibrailsizer build $(DESIGN) --out build
	mkdir -p build/va
	openvaf va/$(CELL).va -o build/va/$(CELL).osdi
	openvaf va/$(CELL)_trim.va -o build/va/$(CELL)_trim.osdi

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(BIN)/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

views: all
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/
	cp build/benches/*.sp benches/
	cp build/xschem/*.sym xschem/

test: install
	$(BIN)/python -m pytest -q tests

signoff: all
	signoff run signoff/$(CELL).toml

predict: install
	$(BIN)/python -m sibrailsizer predict designs/original.toml --original --report doc/predict_original.txt
	$(BIN)/python -m sibrailsizer predict designs/start.toml --report doc/predict_start.txt

crossings: all
	signoff extract signoff/$(CELL).toml
	$(BIN)/python -m sibrailsizer crossings --netlist build/extracted/$(CELL).spice \
		--trim-netlist build/extracted/$(CELL)_trim.spice --report doc/crossings.rst

startup: all
	signoff sim signoff/$(CELL).toml startup --corner ss_m40 --at iload=0,200u
	signoff sim signoff/$(CELL).toml startup --corner ff_125 --at iload=0,200u

parasitics: all
	signoff extract signoff/$(CELL).toml
	$(BIN)/python -m sibrailsizer parasitics --netlist build/extracted/$(CELL).spice
	$(BIN)/python -m sibrailsizer parasitics --cell $(CELL)_trim --netlist build/extracted/$(CELL)_trim.spice \
		--estimate designs/$(CELL)_trim.parasitics.toml

# after signoff run, against the netlists it extracted
parasitics-check: install
	$(BIN)/python -m sibrailsizer parasitics --check --netlist build/signoff/$(CELL)/netlists/$(CELL).spice
	$(BIN)/python -m sibrailsizer parasitics --check --cell $(CELL)_trim \
		--netlist build/signoff/$(CELL)/netlists/$(CELL)_trim.spice --estimate designs/$(CELL)_trim.parasitics.toml

# on the GDS as it stands, never rebuilt first
check-layout: install
	$(BIN)/python -m sibrailsizer check-layout build/gds/$(CELL).gds --cell $(CELL)
	$(BIN)/python -m sibrailsizer check-layout build/gds/$(CELL)_trim.gds --cell $(CELL)_trim --string

extracted: install
	$(BIN)/python -m sibrailsizer extracted $(DESIGN) --report doc/extracted.rst

# signoff's vout_mc figures go into the report when a signoff run has left them
mc: all
	$(BIN)/python -m sibrailsizer mc $(DESIGN) --samples 40

mc500: all
	$(BIN)/python -m sibrailsizer mc $(DESIGN) --samples 40 500

# after signoff run: the benches on both Verilog-A models against signoff's transistor figures at tt_27
va: all
	$(BIN)/python -m sibrailsizer va compare

# after signoff run and make trim-steps: the datasheet, its plots and the study beyond the specification on the run's
# extraction, with the part that make trim-steps wrote
datasheet: all
	$(BIN)/python -m sibrailsizer application --run build/signoff/$(CELL)
	$(BIN)/python -m sibrailsizer datasheet --run build/signoff/$(CELL)

# after signoff run: the datasheet's tables against the run just made, without the plots
datasheet-check: install
	$(BIN)/python -m sibrailsizer datasheet-check doc/datasheet.md --run build/signoff/$(CELL)

# after signoff run, outside CI: sib_ldo_trim's code changed under load on the run's extraction, into
# doc/trim_steps.rst and the datasheet's part; after signoff extract instead, TRIM_NETLIST=build/extracted/sib_ldo_trim.spice
TRIM_NETLIST ?= build/signoff/$(CELL)/netlists/$(CELL)_trim.spice

trim-steps: install
	$(BIN)/python -m sibrailsizer trim-steps --netlist $(TRIM_NETLIST)

sim: install
	$(BIN)/python -m sibrailsizer sim $(DESIGN) --report doc/corners.rst

# the trim benches on the committed schematic of sib_ldo_trim at every corner, code and load
sim-trim: all
	signoff sim signoff/$(CELL).toml trim_dc trim_lstb trim_noise trim_linearity --schematic --out build/trim_sim

# both stages from the start design and the last sized one, with the estimates of the last extracted layout
size: install
	$(BIN)/python -m sibrailsizer size designs/start.toml --also $(DESIGN) --population 40 --generations 10 \
		--parasitics designs/sib_ldo.parasitics.toml --trim-parasitics designs/sib_ldo_trim.parasitics.toml \
		--refine 30 --crossings --sized $(DESIGN)

# the pinned short search that tests/test_size.py repeats exactly, on one BLAS thread as the tests run it
size-case: install
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(BIN)/python -m sibrailsizer size designs/start.toml --corners ss_125,ff_125 --population 6 --generations 2 --workers 2 \
		--out build/size_case --report build/size_case/sizing.rst --candidates tests/cases/size_short.toml

refine-case: install
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(BIN)/python -m sibrailsizer refine-case

# the Verilog-A line needs a signoff run in build/signoff/sib_ldo
bench: all
	$(BIN)/python -m sibrailsizer bench $(DESIGN)
	$(BIN)/python -m sibrailsizer va speed

clean:
	rm -rf build
