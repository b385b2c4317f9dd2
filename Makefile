PDK_ROOT ?= /opt/pdk
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := $(VENV)/installed
TEST_PACKAGES := $(VENV)/installed-test
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all rtl model benches test signoff tt blocks schematic plots crossings mismatch loop-mismatch model-records model-fault datasheet layout layout-plot clean

BENCHES = filter_ac filter_loops filter_noise filter_iip3 filter_tran

all: rtl model benches layout

$(PACKAGES): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# pytest and matplotlib are left out of the build's environment, which make tt waits for
$(TEST_PACKAGES): requirements-test.txt $(PACKAGES)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements-test.txt
	touch $@

rtl: build/rtl/boclin_tune.spice build/rtl/boclin_tune_cosim.spice build/rtl/boclin_tune.vvp

model: build/model/boclin_opamp.osdi

build/model/boclin_opamp.osdi: model/boclin_opamp.va
	mkdir -p build/model
	openvaf $< -o $@

benches: build/benches/boclin_filter_probed.spice

build/benches/boclin_filter_probed.spice: cells/boclin_filter.spice benches/probe_filter.py $(PACKAGES)
	$(PYTHON) benches/probe_filter.py $< $@

build/rtl/boclin_tune.json: rtl/boclin_tune.sv rtl/synth.tcl
	mkdir -p build/rtl
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -c rtl/synth.tcl

build/rtl/boclin_tune.spice: build/rtl/boclin_tune.json rtl/json_to_spice.py $(PACKAGES)
	$(PYTHON) rtl/json_to_spice.py $< $(KIT_SPICE) boclin_tune $@

# the rtl in d_cosim with the gate netlist's output drivers, for filter_cal and filter_pd
build/rtl/boclin_tune_cosim.spice: build/rtl/boclin_tune.json rtl/json_to_spice.py $(PACKAGES)
	$(PYTHON) rtl/json_to_spice.py --cosim $< $(KIT_SPICE) boclin_tune $@

# d_cosim advances icarus in steps of its time precision, which is 1 s unless a timescale sets it
build/rtl/boclin_tune.vvp: rtl/boclin_tune.sv
	mkdir -p build/rtl
	printf '+timescale+1ns/1ps\n' > build/rtl/timescale.f
	iverilog -g2012 -c build/rtl/timescale.f -o $@ $<

# the tests beside the sign-off, which keeps every core busy long after they end
test: all $(TEST_PACKAGES)
	$(PYTHON) -m pytest -q tests & tests=$$!; \
	$(MAKE) signoff; status=$$?; \
	wait $$tests || status=1; \
	exit $$status

# the configurations side by side, each printed whole once every run has ended
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	mkdir -p build/logs
	pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# the long single runs start at once, each in its own folder, and the short benches share the other
# cores in one more call, because a single call starts the runs in the configuration's order
TT_LONG = filter_pd filter_cal filter_tran
TT_SHORT = filter_ac filter_iip3 filter_loops filter_noise refcheck_dc
TT_JOBS ?= $(shell nproc)
TT_SHORT_JOBS = $(shell echo $$(( $(TT_JOBS) > $(words $(TT_LONG)) + 1 ? $(TT_JOBS) - $(words $(TT_LONG)) : 1 )))
.PHONY: tt-short $(TT_LONG:%=tt-%)
tt:
	$(MAKE) --no-print-directory -j $(TT_JOBS) all
	$(MAKE) --no-print-directory -j $(words $(TT_LONG) short) --output-sync=target $(TT_LONG:%=tt-%) tt-short

$(TT_LONG:%=tt-%):
	signoff sim signoff/boclin.toml $(@:tt-%=%) --corner tt -j 1 --out build/tt/$(@:tt-%=%)

tt-short:
	signoff sim signoff/boclin.toml $(TT_SHORT) --corner tt -j $(TT_SHORT_JOBS) --out build/tt/short

blocks: all
	for bench in opamp_block bias_dc capbank_ac rctune_block; do \
	  signoff sim signoff/boclin.toml $$bench --corner tt || exit 1; \
	done

# every row's bench at its corners with the op-amp from its schematic and the kit cells still extracted
schematic: all
	signoff sim signoff/boclin.toml $(BENCHES) -D opamp_layout= -D opamp_extracted= --out build/schematic

# crossings of the ranges outside ci, on the extracted op-amp unless CROSSINGS_NETLIST=schematic
CROSSINGS_NETLIST ?= extracted
CROSSINGS_extracted = the extracted op-amp and CMFB (parallel fingers merged) with every other block from its schematic
CROSSINGS_schematic = every block from its schematic
LOOP_ROWS = code,exact_code,threshold_code,loaded_code,cal_cutoff
crossings: all
	status=0; signoff sim benches/crossings.toml filter_ac filter_loops opamp_block bias_dc capbank_ac rctune_block refcheck_dc filter_cal \
	  --out build/crossings/$(CROSSINGS_NETLIST) $(if $(filter schematic,$(CROSSINGS_NETLIST)),--schematic) || status=$$?; \
	$(PYTHON) doc/crossings_table.py build/crossings/$(CROSSINGS_NETLIST)/spec/values.csv \
	  --run "make crossings CROSSINGS_NETLIST=$(CROSSINGS_NETLIST)" --netlist "$(CROSSINGS_$(CROSSINGS_NETLIST))" \
	  > doc/crossings_$(CROSSINGS_NETLIST).rst || exit 1; \
	$(if $(filter extracted,$(CROSSINGS_NETLIST)),$(PYTHON) doc/crossings_table.py build/crossings/extracted/spec/values.csv \
	  --run "make crossings" --netlist "$(CROSSINGS_extracted)" --rows $(LOOP_ROWS) \
	  > doc/crossings_loop.rst || exit 1;) \
	exit $$status

# 200 mismatch samples of the op-amp at both cold corners, where the first stage is nearest to latching
mismatch: all
	signoff sim signoff/boclin.toml opamp_block --corner ss_cold,ff_cold --samples 200 --out build/mismatch

# the whole loop under mismatch at the corners with the highest and the lowest code
loop-mismatch: all
	signoff sim signoff/boclin.toml filter_cal --corner ss_cold,ff_hot --samples 10 --out build/loop_mismatch

# the model's long records at the five corners, with its fit and agreement
model-records: all
	signoff sim signoff/boclin.toml model_agree model_sweep model_delay model_iip3 --out build/model_records

# the model's fit at tt with the planted feedforward fault, in a patched copy of the sources
FAULT_TREE = build/model_fault/tree
model-fault: all
	rm -rf build/model_fault
	mkdir -p $(FAULT_TREE)/build
	cp -rp benches cells layout model rtl signoff synth Makefile requirements.txt requirements-test.txt $(FAULT_TREE)/
	for folder in venv benches rtl model; do ln -s $(CURDIR)/build/$$folder $(FAULT_TREE)/build/$$folder; done
	cd $(FAULT_TREE) && patch -p1 < $(CURDIR)/tests/faults/ff_gates_swapped.patch && $(MAKE) layout
	# the fault is meant to miss opamp_pm, so a missed row is reported and not an error
	cd $(FAULT_TREE) && signoff sim signoff/boclin.toml model_agree filter_loops --corner tt \
	  --out $(CURDIR)/build/model_fault/run || echo "model-fault: rows missed with the fault in place"

# supply rejection and in-band distortion at tt and the extreme corners, and over mismatch at tt
datasheet: all
	signoff sim signoff/boclin.toml filter_psrr filter_hd3 --corner tt,ss_cold,ff_hot --out build/datasheet/corners
	signoff sim signoff/boclin.toml filter_psrr --corner tt --samples 10 --out build/datasheet/samples

# the datasheet's plots and tables from the runs above, make test and make schematic
plots: $(TEST_PACKAGES)
	$(PYTHON) doc/plot_datasheet.py --signoff build/signoff/boclin --records build/model_records --out doc
	$(PYTHON) doc/datasheet_tables.py > build/datasheet_figures.rst
	mv build/datasheet_figures.rst doc/datasheet_figures.rst

layout: build/layout/boclin_opamp.gds build/layout/boclin_opamp_merged.spice

build/layout/boclin_opamp.gds: layout/boclin_opamp.py $(PACKAGES)
	mkdir -p build/layout
	$(PYTHON) layout/boclin_opamp.py $@

# magic's netlist with each row's parallel fingers as one device, which the filter benches simulate
build/layout/boclin_opamp_merged.spice: build/layout/boclin_opamp.gds layout/merge_fingers.py signoff/boclin_opamp.toml \
	  cells/boclin_opamp.spice cells/boclin_cmfb.spice
	signoff extract signoff/boclin_opamp.toml boclin_opamp
	python3 layout/merge_fingers.py build/extracted/boclin_opamp.spice $@

layout-plot: build/layout/boclin_opamp.gds doc/plot_layout.py
	$(PYTHON) doc/plot_layout.py $< doc/boclin_opamp_layout.png

clean:
	rm -rf build
