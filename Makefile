# ==========================================================================
# Makefile : sevrail tables, benches, sign-off and tests
# ==========================================================================
PYTHON  ?= python3
CONFIG  := signoff/sevrail.toml
HBM_RUN := build/signoff/sevrail.sim.hbm/spec/hbm

.PHONY: setup hbm tables check test signoff clean

# tools the project needs beyond the machine's EDA set
setup:
	bash scripts/setup

# main job: HBM at the typical corner, figures and a plot
hbm:
	signoff sim $(CONFIG) hbm --corner tt --samples 0
	$(PYTHON) benches/plot_hbm.py $(HBM_RUN)/tt_temp_-40_vdd_0 $(HBM_RUN)/tt_temp_-40_vdd_1.32 --out build/hbm_tt.png

# device tables from ngspice sweeps
tables:
	$(MAKE) -C tables tables

# unit tests of the project's own measurement code
check:
	$(PYTHON) -m unittest discover -s tables -p 'test_*.py'
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# sign-off, whole
signoff:
	signoff run $(CONFIG)

test: check signoff

clean:
	rm -rf build
