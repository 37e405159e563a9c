CONFIG := signoff/rosterbias.toml
PYTHON ?= python3

.PHONY: all tables plots test pytest signoff clean

# MAIN JOB
all:
	signoff sim $(CONFIG) ramp --corner tt
	signoff sim $(CONFIG) dc --corner tt

tables:
	$(PYTHON) tools/gmid.py --out tables

plots:
	$(PYTHON) tools/plot_startup.py --out doc/startup_tt.png

# WHAT CI RUNS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
