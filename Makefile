# ==========================================================================
# Makefile : sevrail tables, benches, sign-off and tests
# ==========================================================================
PYTHON  ?= python3
CONFIG  := signoff/sevrail.toml
HBM_RUN := build/signoff/sevrail.sim.hbm/spec/hbm

.PHONY: setup hbm layout lef lu-b layout-png tables check test signoff signoff-macro-network signoff-rows crossings sweeps model-map rbus clean

# tools the project needs beyond the machine's EDA set
setup:
	bash scripts/setup

# layout of the slice, the trigger, the sense cell and the macro from the cell netlists, and their abstracts
DRAWN := sevrail sevrail_slice sevrail_trigger sevrail_sense

layout:
	$(PYTHON) layout/sevrail.py --cells cells --out build/gds
	$(MAKE) --no-print-directory lef

# LEF abstracts, from the GDS that make layout wrote
lef:
	for cell in $(DRAWN); do \
	  $(PYTHON) layout/sevrail_lef.py --cell $$cell --gds build/gds/$$cell.gds \
	    --spice cells/$$cell.spice --out build/lef/$$cell.lef || exit 1; \
	done

# LU.b on every part of the drawn cells' N+ Activ; the kit's deck flags an
# N+ area only when all of it lies beyond the 20 um
lu-b: layout
	$(PYTHON) layout/lu_b.py $(DRAWN:%=build/gds/%.gds)

# picture of the macro for the documents
layout-png: layout
	$(PYTHON) layout/plot_layout.py build/gds/sevrail.gds doc/sevrail_layout.png 688 800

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

# sign-off, whole: the drawn cells, then the compact macro, the network and
# the sense cell beside every row of the main configuration. The two
# streams share the cores, so the macro's, the network's and the sense
# cell's runs fill the cores that the planted faults, one core each, leave
# idle.
signoff: layout
	signoff run signoff/sevrail_slice.toml
	signoff run signoff/sevrail_trigger.toml
	$(MAKE) --no-print-directory -j 2 -O signoff-macro-network signoff-rows

signoff-macro-network:
	signoff run signoff/sevrail_layout.toml
	signoff run signoff/sevrail_network.toml
	signoff run signoff/sevrail_sense.toml

signoff-rows:
	signoff run $(CONFIG)

test: check lu-b signoff

# Block and whole-clamp benches at the corner crossings, outside CI. The
# first call extracts the drawn clamp once for every bench and crossing, the
# next two repeat the release benches on a stiff supply (0.1 ohm), hbm with
# the longer run that its release figure needs, and the last runs the far
# HBM on the network with the trigger's pad decoupled, for its hold.
# clamp_iv has no supply, which signoff refuses at a corner that sets one,
# and the function row covers the clamp at 1 A there.
CROSSINGS := fast_low,slow_fastpass,fast_slowpass
CROSS_BENCHES := driver_kick detect_tau thyristor_hold thyristor_stiff hbm tlp testmode ramp leak cdm
CROSS_LOG := build/crossings/crossings.log
crossings: layout
	mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings/run > $(CROSS_LOG) 2>&1 || true
	signoff sim benches/crossings.toml testmode tlp --corner $(CROSSINGS) --samples 0 \
	  --at rsup=0.1 --out build/crossings/stiff >> $(CROSS_LOG) 2>&1 || true
	signoff sim benches/crossings.toml hbm --corner $(CROSSINGS) --samples 0 \
	  --at rsup=0.1 --at trun=16e-6 --out build/crossings/stiff_hbm >> $(CROSS_LOG) 2>&1 || true
	signoff sim benches/network.toml network_decap --corner $(CROSSINGS) --samples 0 \
	  --at vdd=1.08,1.32 --at temp=-40,105 --at rsup=0.1,1 --at trun=8e-6 \
	  --out build/crossings/decap >> $(CROSS_LOG) 2>&1 || true
	if grep -qi 'not measured\|gave no value\|error' $(CROSS_LOG); then \
	  cat $(CROSS_LOG); exit 1; fi
	grep -E '^(row|[a-z_]+ (fast_low|slow_fastpass|fast_slowpass))' $(CROSS_LOG)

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

# Trigger map of the model, outside CI: the detector's and the gate lag's
# parameters from block runs over supply and temperature at each corner,
# the threshold ramp rate from the model, and the transistor ramps of
# `make sweeps` on top, with their agreement.
model-map: layout
	test -f build/sweeps/ramp.log || { echo "model-map needs make sweeps first"; exit 1; }
	mkdir -p build/model_map
	signoff sim model/map.toml trigger --corner tt,slow,fast --samples 0 \
	  --at vdd=1.08,1.2,1.32 --at temp=-40,27,105 --out build/model_map/runs \
	  > build/model_map/trigger.log 2>&1
	$(PYTHON) model/plot_map.py build/model_map/trigger.log build/sweeps/ramp.log \
	  --out doc/trigger_map.png | tee build/model_map/map.txt

# Largest pad-to-clamp bus resistance in each rail that keeps hbm_peak, by
# bisection of the hbm bench's rbus on the drawn clamp with wiring
# resistance, outside CI. Every call extracts the clamp again, about 3
# minutes, so each round runs three points.
rbus: layout
	mkdir -p build/rbus
	$(PYTHON) benches/bus_resistance.py --config signoff/sevrail_layout.toml --out build/rbus

# Datasheet curves, outside CI, each from its own runs under build/plots/.
# signoff sim exits 1 wherever a row is judged away from its own corner, so
# a curve fails on a run error or on a figure its plot script cannot find.
PLOTS   := build/plots
NETLIST := "extracted, capacitance only"
RUN_LOG_BAD := 'not measured\|gave no value\|error'

.PHONY: plots tlp-iv leak-plot cdm-plot release-plot

plots: tlp-iv leak-plot cdm-plot release-plot

tlp-iv: layout
	mkdir -p $(PLOTS)
	signoff sim benches/plots.toml tlp_iv --corner tt,slow,fast --samples 0 -j 2 \
	  --out $(PLOTS)/tlp_iv > $(PLOTS)/tlp_iv.log 2>&1 || true
	if grep -qi $(RUN_LOG_BAD) $(PLOTS)/tlp_iv.log; then cat $(PLOTS)/tlp_iv.log; exit 1; fi
	$(PYTHON) benches/plot_tlp_iv.py $(PLOTS)/tlp_iv/spec/tlp_iv --corners tt,slow,fast \
	  --out doc/tlp_iv.png --netlist $(NETLIST)

leak-plot: layout
	mkdir -p $(PLOTS)
	signoff sim $(CONFIG) leak --corner tt,slow,fast --samples 0 -j 2 --out $(PLOTS)/leak \
	  --at temp=-40,0,27,50,85,105 > $(PLOTS)/leak.log 2>&1 || true
	if grep -qi $(RUN_LOG_BAD) $(PLOTS)/leak.log; then cat $(PLOTS)/leak.log; exit 1; fi
	$(PYTHON) benches/plot_leak.py $(PLOTS)/leak/spec/leak --corners tt,slow,fast \
	  --temps=-40,0,27,50,85,105 --out doc/leak_temp.png --netlist $(NETLIST)

cdm-plot: layout
	mkdir -p $(PLOTS)
	signoff sim $(CONFIG) cdm --corner tt,slow,fast --samples 0 -j 2 --out $(PLOTS)/cdm \
	  --at vdd=0,1.08,1.2,1.32 > $(PLOTS)/cdm.log 2>&1 || true
	if grep -qi $(RUN_LOG_BAD) $(PLOTS)/cdm.log; then cat $(PLOTS)/cdm.log; exit 1; fi
	$(PYTHON) benches/plot_cdm.py $(PLOTS)/cdm/spec/cdm --corners tt,slow,fast \
	  --vdds 0,1.08,1.2,1.32 --plot slow:0,slow:1.32 --out doc/cdm_turn_on.png --netlist $(NETLIST)

release-plot: layout
	mkdir -p $(PLOTS)
	signoff sim $(CONFIG) testmode --corner tt --samples 0 -j 2 --out $(PLOTS)/release \
	  --at vdd=1.32 --at rsup=0.1 > $(PLOTS)/release.log 2>&1 || true
	if grep -qi $(RUN_LOG_BAD) $(PLOTS)/release.log; then cat $(PLOTS)/release.log; exit 1; fi
	$(PYTHON) benches/plot_release.py $(PLOTS)/release/spec/testmode --temp 27 \
	  --out doc/release_test.png --netlist $(NETLIST)

# Network records, outside CI: the far HBM on the four-slice network, on
# eight slices on one trigger and with the supply pad between slices 2 and
# 3, the test mode through the network, the far HBM with the trigger's pad
# decoupled on four and on eight slices, and the largest ring segment that
# keeps network_hbm_peak. Every call extracts the trigger and the slice
# again. signoff sim exits 1 wherever a row is judged away from its own
# corner, so a record fails only on a run that gave no figure.
# NETWORK_FLAGS=--schematic runs the schematic in place of the layout.
NETWORK       := build/network
NETWORK_LOG   := $(NETWORK)/network.log
NETWORK_FLAGS ?=
NETWORK_RUN   := --corner tt,slow,fast --samples 0 -j 3

.PHONY: network

network: layout
	mkdir -p $(NETWORK)
	signoff sim benches/network.toml network_hbm network_eight network_midsupply $(NETWORK_RUN) \
	  $(NETWORK_FLAGS) --at vdd=0,1.08,1.32 --at temp=-40,105 --at rsup=10 --at trun=16e-6 \
	  --out $(NETWORK)/hbm > $(NETWORK_LOG) 2>&1 || true
	signoff sim benches/network.toml network_testmode $(NETWORK_RUN) $(NETWORK_FLAGS) \
	  --at vdd=1.08,1.32 --at temp=-40,105 --at rsup=10,0.1 \
	  --out $(NETWORK)/testmode >> $(NETWORK_LOG) 2>&1 || true
	signoff sim benches/network.toml network_decap $(NETWORK_RUN) $(NETWORK_FLAGS) \
	  --at vdd=1.08,1.32 --at temp=-40,105 --at rsup=0.1,0.3,1 --at trun=8e-6 \
	  --out $(NETWORK)/decap >> $(NETWORK_LOG) 2>&1 || true
	signoff sim benches/network.toml network_eight_decap $(NETWORK_RUN) $(NETWORK_FLAGS) \
	  --at vdd=1.08,1.32 --at temp=-40,105 --at rsup=0.3 --at trun=8e-6 \
	  --out $(NETWORK)/eight_decap >> $(NETWORK_LOG) 2>&1 || true
	if grep -qi 'not measured\|gave no value\|error' $(NETWORK_LOG); then cat $(NETWORK_LOG); exit 1; fi
	grep -E '^network_(hbm|eight|midsupply|testmode|decap|eight_decap) ' $(NETWORK_LOG)
	$(PYTHON) benches/network_rseg.py --config signoff/sevrail_network.toml --out $(NETWORK)/rseg \
	  $(NETWORK_FLAGS)

clean:
	rm -rf build
