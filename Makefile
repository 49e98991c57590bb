PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
CORNER ?= tt

RTL := $(wildcard rtl/*.sv)
COSIM_TOPS := xo_release pll_ctrl_loop
VVP := $(COSIM_TOPS:%=build/rtl/%.vvp)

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

clean:
	rm -rf build
