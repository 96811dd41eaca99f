CONFIG := signoff/bitimage_filter.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac im3 idd tran noise cmfb startup gm dac nodes powerup
ROW_BENCHES := ac im3 idd tran noise cmfb startup
RUN_JOBS ?= 7
# The machine's own Python with the klayout module where it has one, else the klayout of requirements.txt
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: deps run test unit signoff layout layout-png plots crossings im3-mismatch mixer-current mismatch-doc model model-sweeps model-mismatch $(BENCHES)

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The filter at typical: the benches that have rows, side by side at tt with no mismatch samples, then
# their table. The run has its own folder, so it cannot empty that of a single bench target running beside it.
run: deps layout model rtl
	@status=0; signoff sim $(CONFIG) $(ROW_BENCHES) --corner tt --samples 0 -j $(RUN_JOBS) --out build/run || status=1; \
	echo; cat build/run/spec/table.md || status=1; exit $$status

# The README's test command: the measurement code's tests, then the whole sign-off of every configuration.
test: deps unit layout model signoff

unit:
	python3 -m pytest -q tests

signoff: layout model rtl
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

$(BENCHES): layout model rtl
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# Crossings of the specification's ranges, outside CI, CROSSING_JOBS ngspice runs at once (3 by default). Every run is
# recorded in doc/crossings.md, failures too, and any failure fails the target once the file is written.
CROSSINGS := crossings/crossings.toml
CROSSING_JOBS ?= 3
CROSSING_CORNERS := ss_cold_rc_low,ff_hot_rc_high,ff_hot_rc_low,ss_cold_high_vdd_rc_high,sf_cold_rc_high,fs_cold_rc_high,sf_hot_rc_high,fs_hot_rc_high,tt_rc_high,tt_rc_low,tt_low_vdd_rc_low

crossings: deps layout
	mkdir -p build/crossings
	-signoff sim $(CROSSINGS) gm dac cmfb startup ac --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) \
		--out build/crossings/benches > build/crossings/benches.log 2>&1
	-signoff sim $(CROSSINGS) ac_code --corner $(CROSSING_CORNERS) --at code=0,7,15 --samples 0 -j $(CROSSING_JOBS) \
		--out build/crossings/codes > build/crossings/codes.log 2>&1
	python3 crossings/report.py

# The ac bench at tt with the mixer's DC current 20% low and 20% high, outside CI.
mixer-current: deps layout model
	signoff sim $(CONFIG) ac --corner tt --at imix=1.6e-5,2.4e-5 --samples 0 -j 2 --out build/mixer_current

# The mismatch statistics of the last sign-off run (build/signoff/bitimage_filter), into doc/mismatch.md.
mismatch-doc: deps
	python3 doc/records.py mismatch build/signoff/bitimage_filter doc/mismatch.md

# IM3 at slow with 10 fixed-seed mismatch samples, outside CI. Every sample is recorded in doc/im3_mismatch.md.
im3-mismatch: deps layout model
	-signoff sim $(CONFIG) im3 --corner slow --samples 10 -j 4 --out build/im3_mismatch > build/im3_mismatch.log 2>&1
	python3 doc/records.py im3-mismatch build/im3_mismatch doc/im3_mismatch.md

# The Verilog-A model, compiled from model/ by OpenVAF. The sign-off configuration loads it (spice.osdi).
MODEL_OSDI := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# The model at every trim code of tt, slow and fast, outside CI: doc/model_sweeps.md and doc/model_sweeps.png.
model-sweeps: deps layout model
	python3 doc/model_records.py sweeps

# 1000 fixed-seed mismatch samples of the model at tt, with the spread of g and of the MIM capacitors from
# 30 samples of their blocks, outside CI: doc/model_mismatch.md and doc/model_mismatch.png.
model-mismatch: deps layout model
	python3 doc/model_records.py mismatch

# The drawn pole 1 core and its schematic for LVS, joined from ip/ without the estimated wire loads.
layout: deps
	$(LAYOUT_PYTHON) layout/bif_pole1.py
	python3 layout/join_schematic.py

layout-png: layout
	klayout -zz -r layout/render_png.py -rd gds=build/gds/bif_pole1.gds -rd png=doc/layout_pole1.png

# Datasheet curves, from the ac bench at tt, slow and fast.
plots: deps layout model
	signoff sim $(CONFIG) ac --corner tt,slow,fast --samples 0 -j 3 --out build/plots
	python3 doc/plots.py build/plots/spec/ac doc

# The trim register through the stock OpenROAD flow on sky130hd, in build/flow.
.PHONY: flow
flow:
	bash flow/run.sh

# The trim register in Icarus: the testbench and reset test, and the module that the tran bench runs
# through d_cosim. Icarus would give the module a 1 s time unit, hence the default timescale.
.PHONY: rtl rtl-test
rtl: build/rtl/bif_trim.vvp

build/rtl/bif_trim.vvp: rtl/bif_trim.sv
	@mkdir -p build/rtl
	echo '+timescale+1ns/1ps' > build/rtl/bif_trim.f
	iverilog -g2012 -Wall -c build/rtl/bif_trim.f -o $@ $<

rtl-test:
	python3 rtl/run_tests.py
