# Abemux build, benches and checks. `make typ` runs every bench of the macro at the typical corner.

JOBS ?= $(shell nproc)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := bandwidth sfdr ron isolation wakeup power powerdown macro
SEQUENCER := build/rtl/abemux_sequencer.spice
STRESS := build/stress/macro_save.spice
CORE_GDS := build/gds/abemux_core.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
BUILT := $(SEQUENCER) $(STRESS) $(CORE_GDS)

.PHONY: all typ corners crossings test unit logic signoff layout model sfdr-sweep clean

all: $(BUILT)

$(SEQUENCER): rtl/abemux_sequencer.sv synth/abemux_sequencer.ys synth/abemux_sequencer_netlist.py
	TMPDIR=/tmp $(PYTHON) synth/abemux_sequencer_netlist.py

# The series switches and replicas carry their constant Vgs by design, so they are not in the lv family.
$(STRESS): benches/macro.spice benches/macro_fixture.spice $(wildcard spice/*.spice) $(SEQUENCER) scripts/stress.py
	mkdir -p build/stress
	$(PYTHON) scripts/stress.py benches/macro.spice $(STRESS) build/stress/macro_measure.spice \
	  --exempt 'abemux_tswitch:xs[12]' --exempt 'abemux_tswitch:xrep*' --drawn abemux_core

$(CORE_GDS): layout/abemux_core.py spice/abemux_core.spice spice/abemux_tswitch.spice
	$(KLAYOUT_PYTHON) layout/abemux_core.py --gds $@ --png ""

# signoff sim exits 1 whenever a row at tt is missed, open rows included, so typ says so and exits 0.
# make test is the gate.
typ: $(BUILT)
	signoff sim signoff/abemux.toml $(BENCHES) --corner tt -j $(JOBS) --out build/typ || \
	  echo "make typ: a row at tt is missed or a run failed, as printed above; signoff/pending lists the open rows"

corners: $(BUILT)
	signoff sim signoff/abemux.toml $(BENCHES) --corner tt,slow_cold,slow_hot,fast_hot -j $(JOBS) --out build/corners

# Each block's bench once at every crossing of crossings/abemux_crossings.toml, outside CI. The table in
# build/crossings/table.md keeps the failures.
crossings: $(BUILT)
	signoff validate crossings/abemux_crossings.toml
	$(PYTHON) scripts/crossings.py --config crossings/abemux_crossings.toml --out build/crossings -j $(JOBS)

test: unit logic signoff

unit:
	$(PYTHON) -m pytest -q tests

logic: $(SEQUENCER)
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/sequencer_tb rtl/abemux_sequencer.sv tests/sequencer_tb.sv
	vvp -n build/logic/sequencer_tb

signoff: $(BUILT)
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

# The core drawn afresh with its picture, then its DRC, LVS and extraction
layout:
	$(KLAYOUT_PYTHON) layout/abemux_core.py --gds $(CORE_GDS) --png doc/abemux_core_layout.png
	signoff run signoff/abemux_core.toml --only drc,lvs,pex -j $(JOBS)
	signoff extract signoff/abemux_core.toml

# The model and its sweep are not built yet; signoff/pending lists them.
model sfdr-sweep:
	@echo "make $@: not built yet, see signoff/pending" && exit 1

clean:
	rm -rf build
