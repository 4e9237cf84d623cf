# ------------------------------------------------------------------------------
# Makefile  build, convert at typical, test and sign off sar10
# ------------------------------------------------------------------------------
PYTHON  ?= python3
JOBS    ?= $(shell env -u OMP_NUM_THREADS nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR := /tmp
export TERM   ?= xterm
# one thread a ngspice run: the runs themselves go in parallel
export OMP_NUM_THREADS := 1

.PHONY: all build logic layout flow convert model-runs crossings convert-sample vcm-kick stress test pytest signoff clean

# default: build, then convert eight inputs at typical
all: convert

build: logic layout

# conversion control onto kit cells
logic: build/sar10_ctrl.spice build/sar10_ctrl_evt.spice build/sar10_evt.spice

build/sar10_ctrl.json: rtl/sar10_ctrl.sv rtl/synth.tcl
	@mkdir -p build
	yosys -q -l build/sar10_ctrl.yosys.log -c rtl/synth.tcl

build/sar10_ctrl.spice: build/sar10_ctrl.json rtl/to_spice.py
	$(PYTHON) rtl/to_spice.py $< rtl/sar10_ctrl.sv $@

# the same netlist event-driven, and the converter that uses it
build/sar10_ctrl_evt.spice: build/sar10_ctrl.json rtl/to_xspice.py rtl/to_spice.py
	$(PYTHON) rtl/to_xspice.py $< rtl/sar10_ctrl.sv $@

build/sar10_evt.spice: top/sar10.spice rtl/to_xspice.py
	$(PYTHON) rtl/to_xspice.py --top $< $@

# the conversion control through the stock OpenROAD flow, into build/flow
flow:
	sh flow/run.sh

# drawn blocks: one Magic Tcl script a cell, GDS into build/gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.magic.log 2>&1 \
	    || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "no GDS written: $@" >&2; tail -20 build/gds/$*.magic.log; exit 1; }

# one conversion run at typical
convert: build
	signoff sim signoff/sar10.toml convert --corner tt -j $(JOBS)

# model records for the datasheet: ramp and long spectrum at each corner, with
# mismatch samples of the block runs (outside CI)
MODEL_SAMPLES ?= 5

model-runs: build
	$(PYTHON) runs/run_model.py $(MODEL_SAMPLES)

# each block's shortest bench at the crossings of the ranges (outside CI)
crossings: build
	$(PYTHON) runs/run_crossings.py 3

# convert on the comparator's largest-offset sample of comp_offset (outside CI)
SAMPLE_CORNER ?= ff_hot
SAMPLE_SEED   ?= 18

convert-sample: build
	$(PYTHON) runs/run_convert_sample.py $(SAMPLE_CORNER) $(SAMPLE_SEED)

# vcm's residue 417 ns after the sampler's kick, at the three corners (outside CI)
vcm-kick: build
	signoff sim runs/vcm_kick.toml vcm_kick --corner tt,ss_cold,ff_hot -j 3 --out build/vcm_kick

# terminal-pair stress of every analog block's devices in the converter (outside CI)
STRESS_CORNER ?= ff_hot

stress: build
	$(PYTHON) runs/run_stress.py $(STRESS_CORNER)

# checks
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations run beside the converter's, whose whole-converter
# benches are the longest path: at a lower priority (nice 5) and one run at a time,
# so that the converter's runs keep most of a core each while all are busy. Their
# logs are printed once all have ended.
BLOCK_CONFIGS := $(filter-out signoff/sar10.toml,$(CONFIGS))
BLOCK_JOBS    ?= 1

signoff: build
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	    nice -n 5 signoff run $$config -j $(BLOCK_JOBS) > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	signoff run signoff/sar10.toml -j $(JOBS) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf build
