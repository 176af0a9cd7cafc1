# ==========================================================================
# Makefile : sevrail tables, benches, sign-off and tests
# ==========================================================================
PYTHON  ?= python3
CONFIG  := signoff/sevrail.toml
HBM_RUN := build/signoff/sevrail.sim.hbm/spec/hbm

.PHONY: setup hbm tables check test signoff crossings sweeps clean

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

# block and whole-clamp benches at the corner crossings, outside CI
CROSSINGS := fast_low slow_fastpass fast_slowpass
CROSS_BENCHES := clamp_iv driver_kick detect_tau thyristor_hold hbm tlp testmode ramp leak cdm
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$bench.$$corner.log 2>&1; \
	  if grep -q 'not measured\|gave no value\|rror' build/crossings/$$bench.$$corner.log; then \
	    cat build/crossings/$$bench.$$corner.log; exit 1; fi; \
	  grep "^row\|^$$bench " build/crossings/$$bench.$$corner.log; \
	done; done

# Longer sweeps, outside CI: ramp map, leakage against temperature, negative
# HBM. signoff sim exits 1 wherever a row is judged away from its own corner,
# so a sweep fails only on a run that gave no figure.
sweeps:
	mkdir -p build/sweeps
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) ramp --corner $$corner --samples 0 \
	    --at rate=1e5,1e6,3e6,1e7,1e8,1e9 --at vdd=1.08,1.2,1.32 --at temp=-40,27,105 \
	    > build/sweeps/ramp.$$corner.log 2>&1; \
	  signoff sim $(CONFIG) leak --corner $$corner --samples 0 --at temp=-40,0,27,50,85,105 \
	    > build/sweeps/leak.$$corner.log 2>&1; \
	  signoff sim $(CONFIG) hbm_neg --corner $$corner --samples 0 --at vdd=0,1.08,1.32 --at temp=-40,105 \
	    > build/sweeps/hbm_neg.$$corner.log 2>&1; \
	done
	if grep -q 'not measured\|gave no value\|rror' build/sweeps/*.log; then exit 1; fi
	grep -h '^ramp \|^leak \|^hbm_neg ' build/sweeps/*.log

clean:
	rm -rf build
