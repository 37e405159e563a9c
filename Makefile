CONFIG := signoff/rosterbias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := core rtrim startup

# PYTHON ENVIRONMENT
# The packages of requirements.txt live in a virtual environment under build/, made when it is
# missing, because a Debian system Python refuses pip outside one. Its bin/ comes first on the
# PATH, so the benches and builds that signoff starts as python3 run in it too.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all tables plots gds rules nwell-junctions test pending pytest signoff crossings trim-mismatch rtrim-netlist trim-design model-records datasheet-plots clean

# MAIN JOB
# It simulates the drawn leaves, so their layouts are built first.
all: gds
	signoff sim $(CONFIG) ramp --corner tt
	signoff sim $(CONFIG) dc --corner tt

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

tables: $(VENV)/ready
	$(PYTHON) tools/gmid.py --out tables

plots: datasheet-plots

# rtrim's netlist, typed out by its design tool.
rtrim-netlist: $(VENV)/ready
	$(PYTHON) tools/rtrim_units.py netlist

# The trim module's parameters, from the model fit at tt.
trim-design: gds
	$(PYTHON) tools/trim_design.py --out rosterbias/trim_design.py

# LAYOUT
gds: $(VENV)/ready
	for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done

rules: gds
	$(PYTHON) tools/rules.py $(BLOCKS:%=build/gds/%.gds)

# The NWell junctions of the power-down bench, from the drawn leaves.
nwell-junctions: gds
	$(PYTHON) tools/nwell_junctions.py

# WHAT CI RUNS
test: pending pytest rules signoff

# What is not met yet, or not built, printed first so that every CI log carries it.
pending:
	@echo "signoff/pending: rows not met yet"
	@cat signoff/pending

# Some tests read the drawn leaves.
pytest: gds
	$(PYTHON) -m pytest -q

# Every configuration runs, and any FAIL or ERROR fails the target at the end.
signoff: gds
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# OUTSIDE CI
crossings: gds
	signoff sim crossings/crossings.toml ramp
	signoff sim crossings/crossings.toml compliance
	signoff sim crossings/crossings.toml release
	signoff sim crossings/crossings.toml trim
	signoff sim crossings/crossings.toml margin
	signoff sim crossings/crossings.toml gm
	signoff sim crossings/crossings.toml tc

# signoff runs the samples at one corner a call, in one run folder, so each corner is run
# and its three worst seeds printed before the next call reuses the folder.
MISMATCH_RUNS = build/signoff/mismatch.sim.trim/spec/trim
trim-mismatch: gds
	for corner in ss_cold ff_hot; do \
	  signoff sim crossings/mismatch.toml trim --samples 30 --corner $$corner || exit 1; \
	  for run in $(MISMATCH_RUNS)/$${corner}_sample_*; do \
	    echo "$$run $$(grep -o 'seed=[0-9]*' $$run/header.spice) $$(grep '^iout_error_pct' $$run/command.log)"; \
	  done | sort -g -k5 | tail -3; \
	done

# Model records at each corner: every code at every 5 C, and the noise spectrum.
model-records: gds
	$(PYTHON) tools/model_records.py --out build/model

GM_RUNS = build/signoff/rosterbias.sim.gm/spec/gm
datasheet-plots: model-records
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) gm --corner $$corner || exit 1; \
	  mkdir -p build/gm/$$corner && cp $(GM_RUNS)/$$corner/command.log build/gm/$$corner/; \
	done
	$(PYTHON) tools/plot_datasheet.py --records build --out doc
	$(PYTHON) tools/plot_startup.py --run build/model/tt --out doc/startup_tt.png
	signoff sim $(CONFIG) power
	$(PYTHON) tools/plot_power.py --runs build/signoff/rosterbias.sim.power/spec/power --out doc/power.png

clean:
	rm -rf build
