# Sampling-clock PLL

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/pll.toml

.PHONY: check unit signoff lock bench speed wire-double plots clean

# unit tests, the whole sign-off and the open list; what CI runs
check:
	bash tests/check.sh

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# whole transistor loop at the typical corner
lock:
	$(SIGNOFF) sim $(CONFIG) lock_tt --corner tt

# one bench at one corner: make bench BENCH=ring CORNER=tt
BENCH ?= ring
CORNER ?= tt
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# simulator speed on inverter rings
speed:
	$(PYTHON) benches/speed.py --folder build/speed

# the sign-off with every wire load doubled; results go to doc/wire_double.txt
wire-double:
	$(SIGNOFF) run $(CONFIG) -D wire=double 2>&1 | tee doc/wire_double.txt

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
