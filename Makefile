PYTHON_VENV := .venv
PYTHON := $(PYTHON_VENV)/bin/python
export PATH := $(abspath $(PYTHON_VENV))/bin:$(PATH)
CORNER ?= tt_027C_1v80

.PHONY: all setup tables layout test signoff wake tail phases headroom crossings bleed caps layout-plot \
	logic logic-bench logic-reset flow model sensitivity false-wakes cosim-stress model-blocks clean \
	gain-plot noise sensitivity-chain span span-high span-low span-beyond span-beyond-high span-beyond-low \
	current supply-steps supply-steps-tt supply-steps-ss supply-steps-ff powerup-start device-area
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
	signoff sim signoff/wake.toml chain_3mv --corner $(CORNER) --samples 0 --out build/wake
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

# datasheet runs, outside CI

# gain against frequency in both ranges, extracted amplifier
gain-plot: setup all
	signoff sim datasheet/datasheet.toml amp_sweep --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/gain
	$(PYTHON) doc/plot_gain.py build/gain/spec/amp_sweep doc/gain.png --corners $(CORNERS)

# input-referred noise at 125 kHz on the extracted and on the schematic amplifier
noise: setup all
	signoff sim signoff/wake.toml amp_noise --corner $(CORNERS) -j $(JOBS) --out build/noise
	signoff sim signoff/wake.toml amp_noise --corner $(CORNERS) --schematic -j $(JOBS) --out build/noise_schematic

# lowest peak that wakes, high range
sensitivity-chain: setup all
	signoff sim signoff/wake.toml chain_3mv --corner $(CORNERS) --at peak=1m,1.25m,1.5m,1.75m,2m,2.5m --samples 0 \
		-j $(JOBS) --out build/sensitivity

# input span of each range, with T_up and T_tail
# signoff sim ends non-zero where a wake row misses at a swept peak, so the ranges are separate targets
span: span-high span-low

span-high: setup all
	signoff sim signoff/wake.toml chain_3mv --corner $(CORNERS) --at peak=3m,10m,30m,100m --samples 0 \
		-j $(JOBS) --out build/span_high

span-low: setup all
	signoff sim signoff/wake.toml chain_300mv --corner $(CORNERS) --at peak=20m,30m,100m,300m --samples 0 \
		-j $(JOBS) --out build/span_low

# peaks past each span: the high range above 100 mV, the low range under 20 mV
span-beyond: span-beyond-high span-beyond-low

span-beyond-high: setup all
	signoff sim signoff/wake.toml chain_3mv --corner $(CORNERS) --at peak=200m,300m --samples 0 \
		-j $(JOBS) --out build/span_beyond_high

span-beyond-low: setup all
	signoff sim signoff/wake.toml chain_300mv --corner $(CORNERS) --at peak=10m,15m --samples 0 \
		-j $(JOBS) --out build/span_beyond_low

# idle analog current, high range at the three corners and the crossings, low range at the three corners
current: setup all
	signoff sim crossings/crossings.toml chain_idle --corner $(CORNERS),$(CROSSINGS) --samples 0 \
		-j $(JOBS) --out build/current
	signoff sim datasheet/datasheet.toml chain_idle_low --corner $(CORNERS) --samples 0 \
		-j $(JOBS) --out build/current_low

# idle VDDA steps inside the supply range, 1 us edges, one target a corner
supply-steps: supply-steps-tt supply-steps-ss supply-steps-ff

supply-steps-tt: setup all
	signoff sim signoff/wake.toml supply_step --corner tt_027C_1v80 --at step=100m,180m,-100m,-180m \
		-j $(JOBS) --out build/supply_steps_tt

supply-steps-ss: setup all
	signoff sim signoff/wake.toml supply_step --corner ss_000C_1v62 --at step=100m,200m,360m \
		-j $(JOBS) --out build/supply_steps_ss

supply-steps-ff: setup all
	signoff sim signoff/wake.toml supply_step --corner ff_070C_1v98 --at step=-100m,-200m,-360m \
		-j $(JOBS) --out build/supply_steps_ff

# word moved closer to the supply ramp, IREF with the supplies and 1 ms late, one corner a run
powerup-start: setup all
	signoff sim signoff/wake.toml chain_powerup chain_iref_late --corner $(CORNER) --at start=0.5m,1m,1.5m,2m \
		--samples 0 -j $(JOBS) --out build/powerup_start_$(CORNER)

# device area of the blocks not yet drawn
device-area: setup
	$(PYTHON) doc/device_area.py cells/bias.spice cells/envelope_detector.spice cells/slicer.spice

# Verilog-A model of the analog chain
model: build/model/wake_chain.osdi

build/model/wake_chain.osdi: model/wake_chain.va
	mkdir -p build/model
	openvaf $< -o $@

# missed wakes against amplitude on the model at tt, with doc/sensitivity.png; JOBS decks at once
sensitivity: setup all
	MODEL_JOBS=$(JOBS) signoff sim model/records.toml model_sensitivity --corner tt_027C_1v80 --samples 0 \
		--out build/model_sensitivity
	$(PYTHON) model/plot_sensitivity.py build/model_sensitivity/spec/model_sensitivity/tt_027C_1v80/sensitivity.csv \
		doc/sensitivity.png

# false wakes over 10 s of noise alone on the model at tt
false-wakes: setup all
	MODEL_JOBS=$(JOBS) signoff sim model/records.toml model_false_wakes --corner tt_027C_1v80 --samples 0 \
		--out build/false_wakes

# detector and slicer fits and the detector against the transistors, at the three corners
model-blocks: setup all
	MODEL_JOBS=$(JOBS) signoff sim model/records.toml model_blocks --corner $(CORNERS) --samples 0 \
		-j $(JOBS) --out build/model_blocks

# model_wake decks over nudged parameters and seeds, each run to its end without a step of no length
cosim-stress: setup all
	MODEL_JOBS=$(JOBS) signoff sim model/records.toml model_cosim_stress --corner tt_027C_1v80 --samples 0 \
		--out build/cosim_stress

clean:
	rm -rf build
