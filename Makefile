# railsense
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: deps sim test pytest signoff layout layout-plots
# Install the Python packages the scripts import, where missing
deps:
	@python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q numpy pytest
	@$(LAYOUT_PY) -c 'import klayout.db' 2>/dev/null || $(LAYOUT_PY) -m pip install -q klayout

LAYOUT_PY := $(or $(PYTHON_EXE),python3)

sim: deps layout
	signoff sim signoff/railsense.toml transfer --corner tt --samples 0

pytest: deps
	python3 -m pytest -q tests

signoff: deps layout
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; exit $$status

test: pytest signoff

layout: deps
	$(LAYOUT_PY) layout/core.py

layout-plots: layout
	klayout -zz -r layout/plot.py
