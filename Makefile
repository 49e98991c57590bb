PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
CORNER ?= tt

RTL := $(wildcard rtl/*.sv)
COSIM_TOPS := xo_release
VVP := $(COSIM_TOPS:%=build/rtl/%.vvp) build/loop/ctrl_pll.vvp

BENCHES := xo_rn xo_start comparator bands regulator pump counter mux model logic reset flow loop

.PHONY: all rtl test signoff tt plots clean loop-long loop-whole loop-steps crossings layout flow

all: rtl

rtl: $(VVP)

build/rtl/%.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s $* $(RTL)

# the loop run's build: its crystal starts at full swing, so the release comes after one pulse and
# one cycle; the regulator state lasts long enough for the band override to settle and for the
# run's open-loop calibration; lock is declared after 16 near cycles instead of 32, so the fabric
# moves to the pll a microsecond sooner and less settled, and the run is a microsecond shorter
build/loop/ctrl_pll.vvp: benches/ctrl_pll.sv $(RTL) Makefile
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -P ctrl_pll.RELEASE_SCALE=1024 -P ctrl_pll.RELEASE_CYCLES=1 -P ctrl_pll.REGULATOR_CYCLES=11 -P ctrl_pll.LOCK_COUNT=16 \
	    -o $@ -s ctrl_pll benches/ctrl_pll.sv $(RTL)

test: rtl layout
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	$(SIGNOFF) run signoff/pll.toml

# typical-corner characterisation and closed-loop run, one bench at a time; every bench runs, and
# only a bench that could not run or a miss that signoff/pending does not list fails the target
tt: rtl layout
	$(PYTHON) scripts/tt_run.py $(CORNER) $(BENCHES)

# the whole transistor loop for 10 us at any corner, outside the sign-off (about an hour of cpu);
# LOOP_RUN=whole stops it where the sign-off run stops, which is how ff's whole deck is timed
LOOP_RUN ?= long
loop-long: rtl layout
	@mkdir -p build/loop-$(LOOP_RUN)
	sed -e 's#benches/loop.py"#benches/loop.py --$(LOOP_RUN)"#' \
	    -e '/name = "loop"/,/^minutes/ s/^minutes = .*/minutes = 300/' signoff/pll.toml > build/loop-$(LOOP_RUN)/pll.toml
	$(SIGNOFF) sim build/loop-$(LOOP_RUN)/pll.toml loop --corner $(CORNER) --out build/signoff/loop-$(LOOP_RUN)-$(CORNER)

loop-whole:
	$(MAKE) loop-long LOOP_RUN=whole CORNER=$(CORNER)

# the tt loop at the sign-off step and at about two thirds of it, side by side, outside the sign-off;
# fails unless the two lock figures agree within 20 ps (about 50 cpu minutes)
loop-steps: rtl layout
	$(PYTHON) scripts/loop_steps.py tt

# each block's shortest bench at the crossing corners, outside the sign-off (doc/notes/crossings.md)
crossings: rtl layout
	$(PYTHON) scripts/crossings.py

# the controller through the stock OpenROAD flow, timed at the slow and fast Liberty corners
flow:
	$(PYTHON) flow/run.py

# the ring's GDS, for the sign-off of signoff/ring.toml; klayout's own python has the klayout module
layout:
	@mkdir -p build/layout
	$(or $(PYTHON_EXE),$(PYTHON)) layout/ring.py build/layout/ring.gds

clean:
	rm -rf build
