PYTHON ?= /usr/bin/python3.13
VENV := .venv
CORNER ?= tt
CELLS ?= all
WORKERS ?= $(shell nproc)

.PHONY: characterize test liberty check

$(VENV)/installed: pyproject.toml
	@$(PYTHON) -c 'import ensurepip' 2>/dev/null || (apt-get update -qq && apt-get install -y -qq python3.13-venv)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

characterize: $(VENV)/installed
	$(VENV)/bin/evalsigma characterize --corner $(CORNER) --cells $(CELLS) --workers $(WORKERS)

liberty: $(VENV)/installed
	$(VENV)/bin/evalsigma liberty --corner $(CORNER)

check: $(VENV)/installed
	$(VENV)/bin/evalsigma check --corner $(CORNER) --workers $(WORKERS)

test: $(VENV)/installed
	$(VENV)/bin/pytest -q -p no:cacheprovider
