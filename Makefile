# Sampling-clock PLL

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/pll.toml

.PHONY: check unit signoff lock logic model bench crossings speed wire-double plots clean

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

# control logic around the real-number models
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# blocks measured into the loop model at one corner
model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# one bench at one corner: make bench BENCH=ring CORNER=tt
BENCH ?= ring
CORNER ?= tt
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings outside the three corners; see doc/crossings.rst
CROSSINGS = ss_cold:"--corner ss_hot --at temp=-40" \
            ff_hot_low:"--corner ff_cold --at temp=125 --at vdd=0.665" \
            ss_rc_low:"--corner ss_hot --at rscale=0.8 --at cscale=0.8" \
            ff_rc_high:"--corner ff_cold --at rscale=1.2 --at cscale=1.2"
crossings:
	@mkdir -p build/crossings
	@for bench in pfd_cp ring div2 divn; do \
	    for crossing in $(CROSSINGS); do \
	        name=$${crossing%%:*}; settings=$${crossing#*:}; \
	        echo "crossings: $$bench at $$name"; \
	        eval $(SIGNOFF) sim $(CONFIG) $$bench $$settings --out build/crossings/$${bench}_$${name} \
	            > build/crossings/$${bench}_$${name}.log 2>&1 || echo "crossings: $$bench at $$name failed"; \
	    done; \
	done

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
