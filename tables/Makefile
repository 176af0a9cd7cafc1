# ==========================================================================
# Makefile : remakes and checks the hv device tables
# ==========================================================================
PYTHON ?= python3

.PHONY: tables check

# ngspice sweeps over tt/ss/ff and -40/27/105 C, at most two runs at once
tables:
	$(PYTHON) sweep.py

# measurement and parsing tests, no ngspice needed
check:
	$(PYTHON) -m unittest discover -s . -p 'test_*.py' -v
