# railsense
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUT_PY := $(or $(PYTHON_EXE),python3)
OSDI := build/model/railsense.osdi

.PHONY: deps sim test pytest signoff layout paths layout-plots model records plots

# Install the Python packages the scripts import, where missing
deps:
	@python3 -c 'import numpy, scipy, pytest' 2>/dev/null || python3 -m pip install -q numpy scipy pytest
	@$(LAYOUT_PY) -c 'import klayout.db' 2>/dev/null || $(LAYOUT_PY) -m pip install -q klayout
	@python3 -c 'import klayout.db' 2>/dev/null || python3 -m pip install -q klayout

# The channel at typical
sim: deps layout
	signoff sim signoff/railsense.toml transfer --corner tt --samples 0

# What CI runs
test: pytest signoff

pytest: deps
	python3 -m pytest -q tests

signoff: deps layout model
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; exit $$status

# Drawn core in build/gds, with the metal over each matched set
layout: deps
	$(LAYOUT_PY) layout/core.py
	python3 layout/cover.py

# Resistance of every current path inside a leaf, from the drawn geometry (about a minute)
paths: layout
	python3 layout/paths.py

layout-plots: layout
	klayout -zz -r layout/plot.py

# Verilog-A model, compiled; never committed
model: $(OSDI)

$(OSDI): model/railsense.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Records too long for CI, through the model fitted at each corner
records: deps layout model
	rm -rf build/records
	signoff sim signoff/railsense.toml model --samples 0 -j 3 --out build/records
	python3 model/records.py build/records/spec/model doc/model_records.md

# Datasheet curves in doc/, from the channel's benches at every corner
plots: deps layout layout-plots
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	rm -rf build/plots
	# A missed row only marks the exit status here; plots.py stops on any run that is missing
	signoff sim signoff/railsense.toml transfer step ramp buffer_ac loop_ac psrr_ac --samples 0 -j 3 --out build/plots || true
	python3 benches/plots.py build/plots
