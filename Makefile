PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all rtl test signoff tt clean

all: rtl

rtl: build/rtl/boclin_tune.spice

build/rtl/boclin_tune.json: rtl/boclin_tune.sv rtl/synth.tcl
	mkdir -p build/rtl
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -c rtl/synth.tcl

build/rtl/boclin_tune.spice: build/rtl/boclin_tune.json rtl/json_to_spice.py
	$(PYTHON) rtl/json_to_spice.py $< $(KIT_SPICE) boclin_tune $@

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
