# Sampling-clock PLL

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/pll.toml

.PHONY: check unit signoff lock logic model bench deck crossings presets sensitivity supply speed wire-double plots margins flow layout clean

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

# one bench deck by hand at the typical corner, in build/deck/DECK: make deck DECK=ring_probe
DECK ?= ring_probe
deck:
	$(PYTHON) benches/deck.py $(DECK)

# each block's shortest bench at the crossings outside the three corners; see doc/crossings.rst
# the converter runs at crossings ss_cold and ff_hot_low only
CROSSINGS = ss_cold:"--corner ss_hot --at temp=-40" \
            ff_hot_low:"--corner ff_cold --at temp=125 --at vdd=0.665" \
            ss_rc_low:"--corner ss_hot --at rscale=0.8 --at cscale=0.8" \
            ff_rc_high:"--corner ff_cold --at rscale=1.2 --at cscale=1.2"
crossings:
	@mkdir -p build/crossings
	@for bench in pfd_cp ring div2 divn dtc; do \
	    for crossing in $(CROSSINGS); do \
	        name=$${crossing%%:*}; settings=$${crossing#*:}; \
	        case $$bench:$$name in dtc:ss_rc_low|dtc:ff_rc_high) continue;; esac; \
	        echo "crossings: $$bench at $$name"; \
	        eval $(SIGNOFF) sim $(CONFIG) $$bench $$settings --out build/crossings/$${bench}_$${name} \
	            > build/crossings/$${bench}_$${name}.log 2>&1 || echo "crossings: $$bench at $$name failed"; \
	    done; \
	done

# lock and ten-cycle runs with deliberate preset offsets, outside CI; lock_preset_3mv ends
# with its settling margin short
PRESETS = lock_preset_1mv lock_preset_3mv cycles_preset_1mv cycles_preset_3mv
presets:
	$(SIGNOFF) sim signoff/presets.toml $(PRESETS) --corner tt -j 4 --out build/presets

# the divide-by-2's input sensitivity at three corners in parallel, outside CI, and its plot
sensitivity:
	@mkdir -p build/sensitivity
	@pids=""; for corner in tt ss_hot ff_cold; do \
	    echo "sensitivity: $$corner into build/sensitivity/$$corner"; \
	    $(SIGNOFF) sim signoff/characterise.toml div2_sensitivity --corner $$corner \
	        --out build/sensitivity/$$corner > build/sensitivity/$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then echo "sensitivity: a corner failed, see build/sensitivity/*.log"; fi; \
	exit $$status
	$(PYTHON) doc/sensitivity.py build/sensitivity/tt build/sensitivity/ss_hot build/sensitivity/ff_cold

# the ring and model benches with supply pushing at three corners in parallel, outside CI
supply:
	@mkdir -p build/supply
	@pids=""; for corner in tt ss_hot ff_cold; do \
	    for bench in ring_pushing supply; do \
	        echo "supply: $$bench at $$corner into build/supply/$${bench}_$$corner"; \
	        $(SIGNOFF) sim signoff/characterise.toml $$bench --corner $$corner \
	            --out build/supply/$${bench}_$$corner > build/supply/$${bench}_$$corner.log 2>&1 & \
	        pids="$$pids $$!"; \
	    done; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then echo "supply: a corner failed, see build/supply/*.log"; fi; \
	exit $$status

# simulator speed on inverter rings
speed:
	$(PYTHON) benches/speed.py --folder build/speed

# the sign-off with every wire load doubled, into build/wire_double; doc/wire_double.rst records it
wire-double:
	$(SIGNOFF) run $(CONFIG) -D wire=double --out build/wire_double 2>&1 | tee build/wire_double.log

plots:
	$(PYTHON) doc/plots.py

# logic through the kit's OpenROAD flow, routed and timed at its slow and fast corners
flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt --out build/flow

# layout plot of a routed run: make layout RUN=build/flow
layout:
	$$PYTHON_EXE doc/layout.py $(RUN)

# the datasheet's release table from a nominal run, and with DOUBLE the margin tables of the
# datasheet and doc/wire_double.rst as well:
# make margins NOMINAL=build/signoff/pll NOMINAL_LABEL=... [DOUBLE=build/wire_double DOUBLE_LABEL=...]
margins:
	$(PYTHON) doc/margins.py --nominal $(NOMINAL) --nominal-label "$(NOMINAL_LABEL)" \
	    $(if $(DOUBLE),--double $(DOUBLE) --double-label "$(DOUBLE_LABEL)")

clean:
	rm -rf build spec
