VENV ?= .venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CONFIGS := signoff/tsense.toml signoff/primitives.toml

.PHONY: all venv signoff check-layout test clean

all: venv
	$(PYTHON) -m asaprim.build --build build --jobs $(JOBS)
	$(PYTHON) -m tsense.build --build build --jobs $(JOBS)

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

venv: $(PYTHON)

# each configuration in turn: signoff spreads its own runs over the cores
signoff: all
	@status=0; for config in $(CONFIGS); do \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || status=1; \
	done; exit $$status

# the comparator's guard ring and the DAC's shield (KLayout Python, from the venv)
check-layout: all
	$(PYTHON) -m asaprim.layout_check build/gds/comparator.gds comparator
	$(PYTHON) -m asaprim.layout_check --shield build/gds/dac.gds dac

test: venv
	$(PYTHON) -m pytest -q -n $(JOBS)

clean:
	rm -rf build
