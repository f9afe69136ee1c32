# sib_ldo views from the committed design

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DESIGN := designs/start.toml
CELL := sib_ldo

.PHONY: all install views test signoff clean

all: install
	$(BIN)/python -m sibrailsizer build $(DESIGN) --out build

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(BIN)/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

views: all
	cp build/cells/$(CELL).spice cells/
	cp build/lef/$(CELL).lef lef/
	cp build/benches/*.sp benches/

test: install
	$(BIN)/python -m pytest -q tests

signoff: all
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build
