PYTHON_VENV := .venv
PYTHON := $(PYTHON_VENV)/bin/python
export PATH := $(abspath $(PYTHON_VENV))/bin:$(PATH)
CORNER ?= tt_027C_1v80

.PHONY: all setup tables layout test signoff wake tail phases headroom crossings bleed caps layout-plot \
	logic logic-bench logic-reset flow model sensitivity false-wakes clean
CORNERS := tt_027C_1v80,ss_000C_1v62,ff_070C_1v98
CROSSINGS := ss_000C_1v98,ff_070C_1v62,ss_000C_1v62_pl,ff_070C_1v98_ph
CROSSING_BENCHES := amp_ac amp_noise det_env slicer_offset slicer_delay chain_idle chain_3mv chain_300mv
JOBS ?= 3

all: tables cosim layout model

include rtl/cosim.mk

setup: $(PYTHON_VENV)/.done

$(PYTHON_VENV)/.done: requirements.txt
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

tables: build/gmid/.done

build/gmid/.done: sizing/sweep_gmid.py | setup
	$(PYTHON) sizing/sweep_gmid.py --out build/gmid
	touch $@

# the drawn carrier amplifier, from the device list in cells/gen_carrier_amp.py
layout: setup
	$(PYTHON) layout/carrier_amp.py --out build/layout/carrier_amp.gds

test: setup all
	$(PYTHON) -m pytest -q tests

signoff: setup all
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit $$?; \
	done

# the chain at one corner, waking on the word, with a plot of DATA and WAKE
wake: setup all
	signoff sim signoff/wake.toml chain_3mv --corner $(CORNER) --out build/wake
	$(PYTHON) doc/plot_chain.py build/wake/spec/chain_3mv/$(CORNER)/chain.txt doc/chain_3mv.png

# ringing tail in low range at three field strengths
tail: setup all
	signoff sim signoff/wake.toml chain_300mv --corner $(CORNER) --at peak=30m,100m,300m --out build/tail

# word moved by thirds of the quarter period against the four correlator clocks
phases: setup all
	signoff sim signoff/wake.toml chain_3mv chain_300mv --corner $(CORNERS) --at offset=0,5.2u,10.4u --out build/phases

# saturation margin of every current source and cascode at the extreme corners and the crossings,
# read by device name, so on the schematic
headroom: setup all
	signoff sim crossings/crossings.toml headroom --corner ss_000C_1v62,ff_070C_1v98,$(CROSSINGS) \
		--schematic -j $(JOBS) --out build/headroom
	$(PYTHON) crossings/table.py build/headroom/spec/values.csv

# each block's benches once on nominal devices at the crossings, outside CI
crossings: setup all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		-j $(JOBS) --out build/crossings
	$(PYTHON) crossings/table.py build/crossings/spec/values.csv --corners $(CROSSINGS)

# bleed ratios, amplifier current and coupling corners, which read devices by name on the schematic
bleed: setup all
	signoff sim signoff/wake.toml amp_bleed --schematic --corner $(CORNERS) --out build/bleed

# total extracted capacitance on the stage outputs
caps: setup all
	signoff extract signoff/carrier_amp.toml carrier_amp
	$(PYTHON) layout/node_caps.py build/extracted/carrier_amp.spice O1P O1N OUTP OUTN

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/carrier_amp.gds doc/carrier_amp_layout.png

# correlator: testbench against the reference, reset test, and the stock OpenROAD flow
logic: logic-bench logic-reset

logic-bench: setup
	$(PYTHON) tb/run_sim.py --top correlator_tb --figure failures \
		tb/correlator_tb.sv tb/correlator_ref.sv rtl/correlator.sv

logic-reset: setup
	$(PYTHON) tb/run_sim.py --top correlator_reset_tb --figure unknown_outputs \
		tb/correlator_reset_tb.sv rtl/correlator.sv

flow: setup
	$(PYTHON) flow/run.py

clean:
	rm -rf build

# Verilog-A model of the analog chain
model: build/model/wake_chain.osdi

build/model/wake_chain.osdi: model/wake_chain.va
	mkdir -p build/model
	openvaf $< -o $@

# missed wakes against amplitude on the model at tt, with doc/sensitivity.png; JOBS decks at once
sensitivity: setup all
	MODEL_JOBS=$(JOBS) signoff sim model/records.toml model_sensitivity --corner tt_027C_1v80 --samples 0 \
		--out build/sensitivity
	$(PYTHON) model/plot_sensitivity.py build/sensitivity/spec/model_sensitivity/tt_027C_1v80/sensitivity.csv \
		doc/sensitivity.png

# false wakes over 10 s of noise alone on the model at tt
false-wakes: setup all
	MODEL_JOBS=$(JOBS) signoff sim model/records.toml model_false_wakes --corner tt_027C_1v80 --samples 0 \
		--out build/false_wakes
