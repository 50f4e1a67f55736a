SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all rtl layout flow seq test signoff sim plots datasheet crossings fullscale clean
BENCHES := closedloop loopgain noise slew settle offset wakeup wakeup_x4 gainstep clamp supply cmstep startup function thd swing psrr cm2range
PYTHON ?= python3
VENV := build/venv

all: rtl layout

rtl: build/wake_sequencer.vvp

build/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the sequencer through the stock flow, and its routed netlist for the supply bench
FLOW_NETLIST := build/flow/wake_sequencer_layout.v
SEQ_SPICE := build/seq/wake_sequencer_sc.spice

flow:
	sh flow/run.sh

$(FLOW_NETLIST): rtl/wake_sequencer.sv flow/config.mk flow/constraint.sdc flow/sta.tcl flow/write_netlist.tcl flow/run.sh flow/flow_figures.py
	sh flow/run.sh

seq: $(SEQ_SPICE)

$(SEQ_SPICE): $(FLOW_NETLIST) flow/netlist_spice.py
	$(PYTHON) flow/netlist_spice.py $(FLOW_NETLIST) $@

PYTHON_EXE ?= python3
LAYOUT := build/layout/core.gds

layout: $(LAYOUT)

$(LAYOUT): $(wildcard layout/*.py)
	$(PYTHON_EXE) layout/core.py $@

# the sequencer bench's tests run the model for minutes each, so the tests run on every core
$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q pytest pytest-xdist

test: rtl $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q -n auto tests

# only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all that failed is pending
signoff: rtl layout seq
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		name=$$(basename $$config .toml); echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config | tee build/signoff-$$name.log; \
		tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; done

# one bench at one corner while designing, e.g. make sim BENCH=closedloop
sim: rtl layout seq
	$(SIGNOFF) sim signoff/cuediffdriver.toml $(BENCH) --corner $(CORNER)

# every bench at the crossings that are not sign-off corners, outside CI; each figure at each
# crossing lands in build/crossings/spec/values.csv
CROSSINGS := fast_cold,fast_hot_low_supply,fast_hot_passives_high

crossings: rtl layout seq
	$(SIGNOFF) sim signoff/crossings/cuediffdriver.toml $(BENCHES) --corner $(CROSSINGS) -j 4 --out build/crossings \
		| grep '^row'

# the full-scale wake-ups over 30 mismatch samples at the three corners that the sign-off leaves to
# this target, outside CI; each figure of each sample lands in build/fullscale/spec/values.csv
fullscale: rtl layout
	$(SIGNOFF) sim signoff/cuediffdriver.toml wakefull_pos wakefull_neg --corner tt,slow_hot,fast_hot --out build/fullscale \
		| grep '^row'

# curves of doc/plots from one run of the benches at tt, the core's drawing, and the datasheet that
# shows them; make datasheet reads the spec table of the last make signoff
PLOT_RUN := build/plots
PLOT_BENCHES := closedloop loopgain noise slew wakeup function

plots: rtl layout $(VENV)/bin/pytest
	$(VENV)/bin/python -m pip install -q matplotlib
	$(SIGNOFF) sim signoff/cuediffdriver.toml $(PLOT_BENCHES) --corner tt -j 4 --out $(PLOT_RUN)
	$(VENV)/bin/python doc/plots/waveforms.py \
		$(PLOT_RUN)/spec/wakeup/tt/wakeup.dat $(PLOT_RUN)/spec/function/tt/function.dat doc/plots
	$(VENV)/bin/python doc/plots/curves.py $(PLOT_RUN)/spec doc/plots
	$(PYTHON_EXE) doc/plots/layout.py $(LAYOUT) doc/plots/core_layout.png 900

# FIGURES names a signoff sim of every bench at the five corners instead of the last make signoff
FIGURES ?=
datasheet:
	$(SIGNOFF) sim signoff/cuediffdriver.toml model --corner tt --out build/datasheet
	$(PYTHON) doc/datasheet.py --spec $(if $(FIGURES),$(FIGURES)/spec,build/signoff/cuediffdriver/spec) \
		$(if $(FIGURES),--run "\`signoff sim signoff/cuediffdriver.toml\` of every bench at the five corners ($(FIGURES))") \
		--model-log build/datasheet/spec/model/tt/command.log --out doc/datasheet.md

clean:
	rm -rf build
