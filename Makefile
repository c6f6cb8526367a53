PYTHON ?= python3.11
VENV := .venv
# run the package of this tree, so that a patched copy of the project builds its own code
KRAIL := $(VENV)/bin/python -m krail
SPEC ?= specs/aon_0v8.toml

.PHONY: all build test agree signoff proof clean check-guard

all: build

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

build: $(VENV)/.installed
	$(KRAIL) size dldo --spec $(SPEC)
	$(KRAIL) tile passarray --bits 9 --from build/size.json
	$(KRAIL) tile vgl --from build/size.json
	$(KRAIL) tile vtc --from build/size.json
	$(KRAIL) tile tdcskew --from build/size.json
	$(KRAIL) cosim ctrl --from build/size.json
	$(KRAIL) cosim tdc --from build/size.json

test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q
	$(KRAIL) testbench

agree: build
	$(KRAIL) agree ctrl --from build/size.json
	$(KRAIL) agree tdc --from build/size.json

signoff: build
	signoff run signoff/dldo.toml

proof: $(VENV)/.installed
	$(KRAIL) proof lsb

clean:
	rm -rf build

check-guard: $(VENV)/.installed
	$(VENV)/bin/python rules/guard_ring.py build/gds/krail_passarray.gds
