PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
CORNER ?= tt

RTL := $(wildcard rtl/*.sv)
COSIM_TOPS := xo_release pll_ctrl_loop
VVP := $(COSIM_TOPS:%=build/rtl/%.vvp)

BENCHES := xo_rn xo_start comparator bands regulator pump counter mux loop

.PHONY: all rtl test signoff tt plots clean

all: rtl

rtl: $(VVP)

build/rtl/%.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s $* $(RTL)

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run signoff/pll.toml

# typical-corner characterisation and closed-loop run, one bench at a time
tt: rtl
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/pll.toml $$bench --corner $(CORNER) || exit 1; \
	done
	@for bench in $(BENCHES); do \
	  tail -n +3 build/signoff/pll.sim.$$bench/spec/table.md; \
	done | sort -u | sed '1i | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|'

clean:
	rm -rf build
