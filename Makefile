PYTHON ?= python3.11
VENV := .venv
KRAIL := $(VENV)/bin/krail
SPEC ?= specs/aon_0v8.toml

.PHONY: all build test signoff clean

all: build

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

build: $(VENV)/.installed
	$(KRAIL) size dldo --spec $(SPEC)
	$(KRAIL) tile passarray --bits 9 --from build/size.json

test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q

signoff: build
	signoff run signoff/dldo.toml

clean:
	rm -rf build
