# Anaphix: tests, the main simulation and the sign-off

PYTHON ?= python3
CONFIG := signoff/anaphix.toml

.PHONY: all setup test main gds layout picture signoff model frequency trim outputs chain restart powerup gapstep logic changes clean

all: test signoff

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# whole circuit at the typical corner, 350 MHz, vt 1.2 V, and a PNG of the four phases
main: layout
	signoff sim $(CONFIG) chain --corner tt --at fout=350e6 --at vt=1.2 --out build/main
	$(PYTHON) -m anaphix.plot build/main build/phases.png

# the drawn blocks in build/gds, and the output stage's extracted netlist with the fingers of each device
# merged, which the sign-off simulates (signoff extracts the ring and the divider itself)
gds:
	$(PYTHON) layout/output_stage.py build/gds/output_stage.gds
	$(PYTHON) layout/ring_oscillator.py build/gds/ring_oscillator.gds
	$(PYTHON) layout/divider.py build/gds/divider.gds

layout: gds
	signoff extract -D merged= signoff/output_stage.toml output_stage
	$(PYTHON) layout/merge_fingers.py build/extracted/output_stage.spice build/extracted/output_stage.merged.spice

# the pictures in doc/
picture: gds
	$(PYTHON) layout/picture.py build/gds/output_stage.gds doc/output_stage_layout.png 1200
	$(PYTHON) layout/picture.py build/gds/ring_oscillator.gds doc/ring_oscillator_layout.png 1200
	$(PYTHON) layout/picture.py build/gds/divider.gds doc/divider_layout.png 1200

signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/output_stage.toml
	signoff run signoff/ring_oscillator.toml
	signoff run signoff/divider.toml

# the model's table of each corner (doc/model) and the sequencer's legality table (rtl/legality.svh), from the
# frequency bench's model.json of every corner of a sign-off run, which LABEL names (see datasheet below)
MODEL_RUNS ?= $(wildcard build/signoff/anaphix/spec/frequency/*/model.json)

model:
	$(PYTHON) -m anaphix.model table doc/model $(MODEL_RUNS) --label "$(LABEL)"
	$(PYTHON) -m anaphix.legality doc/model rtl/legality.svh

# running changes through the sequencer at every corner, about an hour of CPU a corner, so outside CI
changes: layout
	signoff sim sweeps/changes.toml changes -j 3 --out build/changes

# one bench at the typical corner, while designing (logic is the sequencer's testbench and reset test)
frequency trim outputs chain restart powerup gapstep logic:
	signoff sim $(CONFIG) $@ --corner tt --out build/sim-$@

# the sequencer's OpenROAD flow, from rtl/ to the routed layout, with its slack and violations
.PHONY: flow flow-picture
flow:
	signoff sim $(CONFIG) flow --corner tt --out build/sim-flow

# the sequencer's routed layout in doc/, from a flow run of its own in build/flow
flow-picture:
	$(PYTHON) -m anaphix.flow --work build/flow --picture doc/sequencer_layout.png

# the generated tables and plots of doc/datasheet.rst, from a sign-off run and the model's tables (MODEL= leaves
# the model's columns out, and the tables say so)
RUN ?= build/signoff/anaphix
LABEL ?= sign-off run in $(RUN)
MODEL ?= doc/model

.PHONY: datasheet
datasheet:
	$(PYTHON) -m anaphix.datasheet --run $(RUN) --label "$(LABEL)" $(if $(MODEL),--model $(MODEL),--no-model) --out doc/datasheet

# the CPU budget's reference deck, three times on one core (build/reference)
.PHONY: reference
reference:
	$(PYTHON) -m anaphix.reference --repeat 3

clean:
	rm -rf build
