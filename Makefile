# ==========================================================================
# Makefile : sevrail tables, benches, sign-off and tests
# ==========================================================================
PYTHON  ?= python3
CONFIG  := signoff/sevrail.toml
HBM_RUN := build/signoff/sevrail.sim.hbm/spec/hbm

.PHONY: setup hbm layout layout-png tables check test signoff crossings sweeps clean

# tools the project needs beyond the machine's EDA set
setup:
	bash scripts/setup

# layout of the whole clamp from the cell netlists
layout:
	$(PYTHON) layout/sevrail.py --cells cells --out build/gds/sevrail.gds

# picture of the layout for the documents
layout-png: layout
	$(PYTHON) layout/plot_layout.py build/gds/sevrail.gds doc/sevrail_layout.png 500 760

# main job: HBM at the typical corner, figures and a plot
hbm: layout
	signoff sim $(CONFIG) hbm --corner tt --samples 0
	$(PYTHON) benches/plot_hbm.py $(HBM_RUN)/tt_temp_-40_vdd_0 $(HBM_RUN)/tt_temp_-40_vdd_1.32 --out build/hbm_tt.png --netlist "extracted, capacitance only"

# device tables from ngspice sweeps
tables:
	$(MAKE) -C tables tables

# unit tests of the project's own measurement code
check:
	$(PYTHON) -m unittest discover -s tables -p 'test_*.py'
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# sign-off, whole: the drawn clamp, then every row
signoff: layout
	signoff run signoff/sevrail_layout.toml
	signoff run $(CONFIG)

test: check signoff

# Block and whole-clamp benches at the corner crossings, outside CI. One call
# extracts the drawn clamp once for every bench and crossing. clamp_iv has no
# supply, which signoff refuses at a corner that sets one, and the function
# row covers the clamp at 1 A there.
CROSSINGS := fast_low,slow_fastpass,fast_slowpass
CROSS_BENCHES := driver_kick detect_tau thyristor_hold hbm tlp testmode ramp leak cdm
crossings: layout
	mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings/run > build/crossings/crossings.log 2>&1 || true
	if grep -qi 'not measured\|gave no value\|error' build/crossings/crossings.log; then \
	  cat build/crossings/crossings.log; exit 1; fi
	grep -E '^(row|[a-z_]+ (fast_low|slow_fastpass|fast_slowpass))' build/crossings/crossings.log

# Longer sweeps, outside CI: ramp map, leakage against temperature, negative
# HBM. signoff sim exits 1 wherever a row is judged away from its own corner,
# so a sweep fails only on a run that gave no figure.
sweeps: layout
	mkdir -p build/sweeps
	signoff sim $(CONFIG) ramp --corner tt,slow,fast --samples 0 --out build/sweeps/ramp \
	  --at rate=1e5,1e6,3e6,1e7,1e8,1e9 --at vdd=1.08,1.2,1.32 --at temp=-40,27,105 \
	  > build/sweeps/ramp.log 2>&1 || true
	signoff sim $(CONFIG) leak --corner tt,slow,fast --samples 0 --out build/sweeps/leak \
	  --at temp=-40,0,27,50,85,105 > build/sweeps/leak.log 2>&1 || true
	signoff sim $(CONFIG) hbm_neg --corner tt,slow,fast --samples 0 --out build/sweeps/hbm_neg \
	  --at vdd=0,1.08,1.32 --at temp=-40,105 > build/sweeps/hbm_neg.log 2>&1 || true
	if grep -qi 'not measured\|gave no value\|error' build/sweeps/*.log; then exit 1; fi
	grep -h '^ramp \|^leak \|^hbm_neg ' build/sweeps/*.log

clean:
	rm -rf build
