# hawser-column

PYTHON ?= python3
# the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER_VVP := build/sequencer/readout_sequencer_cosim.vvp

.PHONY: all build netlists lint sequencer sequencer_bench layout test read flow linearity signoff check crossings plots inl_plot clean

all: build

build: netlists lint sequencer layout

netlists:
	$(PYTHON) scripts/make_netlists.py --check

lint:
	verilator --lint-only -Wall rtl/readout_sequencer.sv

sequencer: $(SEQUENCER_VVP)

build/sequencer/%.vvp: rtl/readout_sequencer.sv tb/readout_sequencer_rows.sv tb/%.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s $* $^

# the self-checking bench in Verilator, around the channel model
sequencer_bench:
	$(PYTHON) -m hawser.sequencer_bench

# the drawn core, and its picture in doc/
layout:
	$(LAYOUT_PYTHON) layout/draw_core.py build/layout

doc/layout.png: layout/render.py layout
	$(LAYOUT_PYTHON) layout/render.py build/layout $@

test:
	$(PYTHON) -m pytest -q tests

# a dark and a full-scale read at typical
read: build
	signoff sim signoff/hawser_column.toml read --corner tt

# the sequencer through the stock OpenROAD flow, into build/flow/
flow:
	bash flow/run.sh

# each block's shortest bench once at the crossings of the ranges, outside CI
CROSSING_BENCHES := switch_ron ota_loop psrr buffer_loop read
CROSSING_CORNERS := ss_cold_nominal_rc,ff_hot_low_supply,ss_low_rc,ff_high_rc
crossings: build
	mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/crossings.toml $$bench --corner $(CROSSING_CORNERS) -j 4 2>&1 | tee build/crossings/$$bench.log; \
	done

# the model's full sweep at typical, 0 to 130% of full scale in 0.1% steps,
# with its parameters fitted to the block simulations of the same run
LINEARITY_RUN := build/signoff/hawser_column.sim.model/spec/model/tt
linearity: build
	signoff sim signoff/hawser_column.toml model --corner tt
	mkdir -p build/linearity
	cp $(LINEARITY_RUN)/linearity.csv $(LINEARITY_RUN)/model_parameters.json build/linearity/

# the datasheet's plots, from the spec folders that make check (or make signoff) leaves
SPEC_RUN ?= build/signoff/hawser_column/spec
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(SPEC_RUN) doc

# the INL plot: the model's sweep beside the inl bench's eleven reads at typical
inl_plot: linearity
	signoff sim signoff/hawser_column.toml inl --corner tt
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py build/signoff/hawser_column.sim.inl/spec doc --sweep build/linearity/linearity.csv --only-inl

signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: build test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
