# bourn-wake

bourn-wake is an always-on 125 kHz wake-up receiver for wearable and implant SoCs, built in SKY130 at transistor level from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po.
A centre-tapped pickup coil outside the core receives an on-off-keyed field.
A two-stage current-bleeding amplifier, an envelope detector and a continuous-time slicer turn the field into DATA, and a correlator pulses WAKE once for each 16-chip wake word at 4 kb/s.
The RANGE pin selects high gain for weak fields (3 mV peak at the coil) and low gain for strong near fields (up to 300 mV), where the coil's ringing tail would otherwise add false chips.
The analog supply current in high range is 0.381 uA at tt_027C_1v80 (chain_idle, extracted amplifier), against a limit of 0.6 uA.

```
   coil (off chip, Q 20, 225 pF)
  INP ----+---- VCM ----+---- INN
          |             |
          v             v
  carrier_amp: stage 1 -> 1 pF + MOS resistor -> stage 2 --> envelope_detector --> slicer --> SLICE --> correlator --> WAKE
          ^                                       ^           (MIM + MOS resistor,  (VTH from REF,   (16 kHz CLK,
          |                                       |            max follower,         tail cut from    one chip error)
          +----------- bias (IREF 20 nA, RANGE) --+            replica for REF)      the held peak)
                                                                                        |
                                                                                        +--> buffer --> DATA pin
```

## Results

Every figure below comes from `signoff run signoff/wake.toml` with the bench named in the last column, which ends SIGNOFF PASS.
The carrier amplifier is simulated as extracted from its layout (capacitance only), and the bias block, detector and slicer as schematics with estimated wire loads.
Corners are tt_027C_1v80, ss_000C_1v62 and ff_070C_1v98, and mismatch rows use fixed seeds at tt_027C_1v80.

| Row | Limit | tt | ss | ff | Bench |
| --- | --- | --- | --- | --- | --- |
| wake_tt, wake_3mv: wakes at 3 mV, high range | exactly 1 at tt, at least 1 | 1 | 1 | 1 | chain_3mv |
| wake_once_300mv: wakes at 300 mV, low range | exactly 1 | 1 | 1 | 1 | chain_300mv |
| gain_high: carrier gain at 125 kHz, high range | 26 to 32 dB | 29.13 | 30.01 | 28.09 | amp_ac |
| gain_high_mismatch: 20 samples | 26 to 32 dB | 27.78 to 30.75 | | | amp_ac |
| gain_step: step between ranges | 18 to 22 dB | 19.50 | 19.22 | 19.77 | amp_ac |
| noise: input-referred at 125 kHz | 400 nV/rtHz at most | 244 | 221 | 281 | amp_noise |
| current: VDDA, high range, idle | 0.6 uA at most | 0.381 | | | chain_idle |
| slicer_offset: sigma of 30 samples | 4 mV at most | 1.26 | | | slicer_offset |
| gain_spread (stretch): 20 samples a corner | 28 to 30 dB | 27.78 to 30.75 | 28.63 to 31.77 | 26.78 to 29.45 | amp_ac, missed (pending) |
| model_agreement: model gain against the transistors at 125 kHz, worst of both ranges | 1 dB at most | 0.36 | 0.37 | 0.37 | model (model) |
| model_gain_high: model gain at 125 kHz, high range | 26 to 32 dB | 29.50 | 30.37 | 28.46 | model (model) |
| missed_wakes_2mv (stretch): 1000 words at 2 mV with input noise | 1 % at most | 0 | | | model_wake (model) |
| logic_bench: failed checks against the reference model | 0 | 0 | | | logic_bench (Icarus) |
| logic_reset: unknown outputs after reset | 0 | 0 | | | logic_reset (Icarus) |
| flow_violations: routing, antenna and electrical violations | 0 | 0 | | | logic_flow (OpenROAD) |
| flow_setup_slack, flow_hold_slack: worst of the slow and fast corners | 0 ns at least | 49,997, 0.142 | | | logic_flow (OpenROAD) |

The project adds its own rows, from the design review.

| Row | Limit | tt | ss | ff | Bench |
| --- | --- | --- | --- | --- | --- |
| span_high_top: wakes at 20 mV, high range | exactly 1 | 1 | 1 | 1 | chain_20mv_high |
| span_low_bottom: wakes at 20 mV, low range | exactly 1 | 1 | 1 | 1 | chain_20mv_low |
| env_step_3mv: ENV - REF at 3 mV, steady carrier | 10 mV at least | 18.5 | 25.6 | 11.7 | det_env |
| range_toggle_idle: DATA edges as RANGE toggles while idle | 0 | 0 | 0 | 0 | range_toggle |
| range_toggle_wake: wakes just after a range change | exactly 1 | 1 | 1 | 1 | range_toggle |
| burst_recovery_wake: wakes 0.5 ms after a 300 mV burst, high range | exactly 1 | 1 | 1 | 1 | burst_recovery |
| idle_margin: trip point above idle ENV - REF, 20 samples | 0 mV at least | 2.32 to 7.14 | | | det_slicer_offset |
| wake_3mv_mismatch: wakes at 3 mV, 8 samples | exactly 1 | 1 in every sample | | | chain_3mv |
| supply_step_idle: DATA edges as idle VDDA steps 50 mV each way in 1 us | 0 | 0 | 0 | 0 | supply_step |
| powerup_wake, powerup_early: wakes for the word 1.15 ms after VDDA, VDDD and IREF ramp up together in 100 us, and before it | exactly 1, 0 | 1, 0 | 1, 0 | 1, 0 | chain_powerup |
| iref_late_wake, iref_late_early: the same with IREF 1 ms late | exactly 1, 0 | 1, 0 | 1, 0 | 1, 0 | chain_iref_late |
| iref_step_idle, iref_step_wake, iref_step_early: DATA edges from a fall of IREF to zero in 10 us until the word, wakes for the word 1.1 ms after IREF returns, and before it | 0, exactly 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | chain_iref_step |
| iref_drop_idle, iref_drop_wake, iref_drop_early: the same for a linear fall over 1 ms | 0, exactly 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | chain_iref_drop |
| iref_slow_idle, iref_slow_wake, iref_slow_early: the same for a linear fall over 10 ms | 0, exactly 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | chain_iref_slow |
| iref_partial_idle, iref_partial_wake, iref_partial_early: the same for a drop to 30 % held 1 ms | 0, exactly 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | chain_iref_partial |

The model rows compare the Verilog-A model, fitted at each corner to the extracted amplifier and the schematic bias block, detector and slicer, with the transistors. The logic rows run at one corner, since no analog corner bears on them, and the flow times the correlator at ss_100C_1v60 and ff_n40C_1v95, the kit's Liberty corners nearest the supply range.

Five planted faults are caught. fault_bleed_unit (the stage-1 bleed cascode of one side left off its output) moves gain_high to 23.3 dB at ff, and fault_bleed_model, the same patch, moves the model's model_gain_high to 24.2 dB at ff. fault_slicer (the slicer input pair at a tenth of its size) gives a sigma of 6.36 mV, fault_correlator (the history fed from the first synchroniser flop) gives 5,017 failed checks in logic_bench, and the layout fault of signoff/carrier_amp.toml is refused by LVS.
signoff/carrier_amp.toml ends SIGNOFF PASS, with amp_gain_high met on the drawn amplifier alone.

Each wake count is the one farthest from one among four correlators clocked a quarter clock period apart from the same SLICE, so every sampling phase is covered.
Every chain bench loads the DATA pin with 1 pF, and the four correlator clocks are sines behind 1 kOhm whose rise passes the correlator input's upper threshold where a pulse edge would (doc/failures.rst).
The mismatch rows draw other values than in the first release at the same seeds, because the bias block and the slicer gained and lost devices (last, the resistor and capacitor that damp VCM), so their ranges moved although no matched device changed.

## Datasheet

doc/datasheet.rst is the reference for a user of the IP: pins, operating conditions, both ranges, current, noise, sensitivity, the correlator's rules, power-up, supply steps, the DATA pin and area.
Its figures beyond the rows above come from make targets outside CI, with nominal devices, on the extracted carrier amplifier and the other blocks as schematics unless a row says otherwise. The main ones are below.

| Figure | tt | ss | ff | Run |
| --- | --- | --- | --- | --- |
| sensitivity: lowest peak that wakes, high range | 1.75 mV | 1.5 mV | 2.0 mV | make sensitivity-chain (chain_3mv) |
| input span, high range: wakes once at every phase | 3 to 200 mV | 3 to 200 mV | 3 to 300 mV | make span-high, make -k span-beyond (chain_3mv) |
| input span, low range: wakes once at every phase | 20 to 300 mV | 15 to 300 mV | 20 to 300 mV | make span-low, make -k span-beyond (chain_300mv) |
| T_up at 3 mV, high range | 87 us | 78 us | 103 us | make span-high (chain_3mv) |
| T_tail at 300 mV, low range | 114 us | 119 us | 105 us | make span-low (chain_300mv) |
| gain at 125 kHz, low range | 9.63 dB | 10.78 dB | 8.32 dB | make gain-plot (amp_sweep) |
| upper -3 dB frequency, high range | 181 kHz | 182 kHz | 171 kHz | make gain-plot (amp_sweep) |
| input-referred noise, schematic amplifier | 247 nV/rtHz | 224 nV/rtHz | 285 nV/rtHz | make noise (amp_noise) |
| analog current, idle, high range | 0.381 uA | 0.379 uA | 0.413 uA | make current (chain_idle) |
| analog current, idle, low range | 0.617 uA | 0.613 uA | 0.649 uA | make current (chain_idle_low) |
| idle VDDA steps run with no DATA edge, 1 us edges | +-180 mV | +360 mV | -360 mV | make supply-steps (supply_step) |
| earliest word start that wakes after the supplies ramp in 100 us, IREF with them (0.5 to 2 ms run, first-release bias monitor) | 0.5 ms | 0.5 ms | 0.5 ms | make powerup-start (chain_powerup) |
| the same with IREF 1 ms late (first-release bias monitor) | 1.5 ms | 1.0 ms | 1.5 ms | make powerup-start (chain_iref_late) |

The drawn carrier amplifier takes 16,900 um2, and the bias block, detector and slicer hold 14,754 um2 of device area together (`make device-area`), most of it MIM capacitors.

## Blocks and pins

| Block | File | Function |
| --- | --- | --- |
| bias | cells/bias.spice | self-cascode NMOS and PMOS mirrors from IREF, one reference current into each block, VCM from a copy of the stage-1 pair over a copy of a tail unit with a series RC that damps the coil in common mode, the RANGE-switched detector current |
| carrier_amp | cells/carrier_amp.spice, cells/amp_stage.spice, both written by cells/gen_carrier_amp.py; layout/carrier_amp.py | two current-bleeding stages with the interstage coupling and every mirror that sets the bleed ratio, drawn |
| envelope_detector | cells/envelope_detector.spice | MIM and NMOS-resistor coupling, NMOS max follower on a hold capacitor, replica for REF whose gate takes supply steps from VDDA as the follower gates do |
| slicer | cells/slicer.spice | threshold REF + delta + k (avg(ENV) - REF) with k = 1/4, PMOS-input comparator, current-limited output SLICE, a tail cut that pulls SLICE low once ENV falls about 15 mV below its held peak, a bias-good hold that keeps SLICE low and AVG at REF until about 1 ms after the bias is up or returns, a bias monitor that starts the hold once the reference current falls below 3/4 of its held level at any rate of fall, and the DATA pin buffer |
| wake_rx | cells/wake_rx.spice | the analog top level, which only connects the four blocks |
| correlator | rtl/correlator.sv | two-flop synchroniser on SLICE, 61-sample history, one-error match of the word 0011 0101 0110 1100, 16-cycle hold-off |
| model | model/wake_chain.va, model/wake_rx_model.spice | Verilog-A model of the amplifier, detector and slicer, on the carrier and at baseband, with parameters fitted at each corner by model/model_bench.py |

| Pin | Direction | Function |
| --- | --- | --- |
| VDDA | supply | analog supply, 1.62 to 1.98 V |
| VDDD | supply | correlator supply, equal to VDDA |
| VSS | ground | common ground |
| INP, INN | analog input | coil terminals, biased through the coil from VCM |
| VCM | analog output | coil centre-tap bias |
| IREF | analog input | 20 nA reference current, sourced into the pin from VDDA |
| RANGE | digital input | 1 selects high gain, 0 low gain |
| CLK, RST_N | digital input | 16 kHz correlator clock, active-low reset |
| DATA | digital output | slicer output through a CMOS buffer with no static current, rated for 1 pF |
| SLICE | on-chip | slicer output into the correlator, 5 fF of input and wiring |
| WAKE | digital output | one clock period high for each detected word |

## Running it

The machine needs ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, g++, make, Python 3 and the SKY130 PDK under `$PDK_ROOT`.
The project also needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification.
Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make wake    # the whole chain at tt_027C_1v80 on the word at 3 mV, with doc/chain_3mv.png
make test    # the tests (pytest)
```

`make signoff` runs `signoff run` on each configuration in signoff/, as CI does in `.ci/run`.
`make tail` prints the ringing tail in low range at 30, 100 and 300 mV, and `make phases` moves the word against the four correlator clocks at the three corners.
`make headroom` prints the saturation margin of every current source and cascode at the two extreme corners and the four crossings, and `make crossings` runs each block's shortest bench at the crossings (crossings/crossings.toml, outside CI).
`make bleed` prints the bleed ratios, the amplifier current and the coupling corners, which read devices by name on the schematic.
`make layout` draws the carrier amplifier into build/layout/carrier_amp.gds, `make caps` extracts it and prints the capacitance of the stage outputs, and `make layout-plot` redraws doc/carrier_amp_layout.png with the KLayout Python module (`$PYTHON_EXE`).
`make tables` sweeps the gm/ID tables into build/gmid/, from which the scripts in sizing/ give the device sizes.
`make model` compiles the Verilog-A model into build/model/wake_chain.osdi (part of `make all`).
`make logic` runs the correlator's testbench and reset test in Icarus, and `make flow` takes the correlator through the stock OpenROAD flow on sky130_fd_sc_hd into build/flow.
`make model-blocks` fits the model's detector and slicer at the three corners and compares the detector with the transistors, which the CI bench model leaves to model_wake at tt_027C_1v80, and `make cosim-stress` runs 24 model_wake decks over nudged parameters and seeds, each of which must reach its end.
`make sensitivity` sends 200 words at each peak from 1 to 4 mV through the model with input noise and redraws doc/sensitivity.png, and `make false-wakes` runs 10 s of noise alone through it (model/records.toml, outside CI, JOBS decks at once).

The datasheet's runs are make targets outside CI, and several run benches of datasheet/datasheet.toml, which includes signoff/wake.toml and adds benches that no row needs.
`make gain-plot` sweeps the gain from 1 kHz to 10 MHz in both ranges and redraws doc/gain.png, `make noise` runs amp_noise on the extracted and on the schematic amplifier, and `make current` takes the idle current at the three corners and the crossings, and in low range.
`make sensitivity-chain` sweeps chain_3mv from 1 to 2.5 mV, `make span-high`, `make span-low` and `make -k span-beyond` sweep both ranges over and past their spans, `make supply-steps` steps VDDA while idle, and `make powerup-start` moves the word closer to power-up at one corner (`CORNER=...`).
signoff sim ends with a non-zero status whenever a row misses at a swept point, which the sensitivity, span-beyond and power-up sweeps do by design.
`make device-area` sums the device area of the blocks that are not drawn yet.

## Layout

The carrier amplifier is drawn by layout/carrier_amp.py, a gdstk script that reads the device list of cells/gen_carrier_amp.py, so the netlist and the layout carry the same devices and nets.
The NMOS and PMOS unit arrays share one gate line each and are interleaved on a common centroid about the stage-1 pair's axis, with dummy units at both ends of every row, and the two bleed sides of each stage are mirror images.
Both input pairs are common-centroid quads, and the diode loads sit side by side.
Each terminal drops in metal1 to a metal2 track of its net, signal tracks lie next to their own row with a quiet net between two signals, and the coupling capacitors' plates rise in metal4.
signoff/carrier_amp.toml judges the drawn amplifier alone (DRC in KLayout and Magic, LVS in netgen, extraction, and the row amp_gain_high), and signoff/wake.toml simulates the extracted amplifier in every bench.

| Figure | Value | Source |
| --- | --- | --- |
| area | 16,900 um2 (107.8 x 156.8 um) | carrier_amp.area_um2, signoff run signoff/carrier_amp.toml |
| O1P, O1N (stage-1 outputs) | 25.4, 29.1 fF | make caps, extracted |
| OUTP, OUTN (stage-2 outputs) | 11.9, 12.9 fF | make caps, extracted |

![carrier amplifier layout](doc/carrier_amp_layout.png)

## Sign-off

signoff/wake.toml (kind models) includes signoff/wake.limits.toml, the specification's locked limits, and lists the four leaf blocks as cells with their schematics, the carrier amplifier also with its layout, so that every bench simulates it extracted.
signoff/carrier_amp.toml (kind analog) includes signoff/carrier_amp.limits.toml and judges the drawn amplifier alone.
Every bench is a plain ngspice deck in benches/, and each figure names its netlist.
Rows that are not met yet, and parts of the specification that are not built yet, stand in signoff/pending with their reasons and best figures.

A clean clone's `.ci/run` (build, tests, both configurations) took 32 min 45 s on eight cores and 208.0 core-minutes of processor time (user 12,263 s and system 218 s, from /usr/bin/time), against an aim of 80 core-minutes that it misses, and a second run of the same circuit and decks 27 min 20 s and 183.1 core-minutes.
The machine of that run is slower than the one on which a clean-clone run of the release before VCM was damped took 14 min 40 s and 99.0 core-minutes: chain_3mv at tt_027C_1v80 alone took 157 to 160 s of analysis on the slower machine against 50.7 s on the other (doc/failures.rst, "Correlator clocks as sines"), and model_wake 1,056 s against 733 s. Single runs of one deck on it varied by about 30 %.
On that machine the circuit and decks before the damping took 492 and 922 s for chain_iref_late alone at tt_027C_1v80 and ff_070C_1v98, and did not finish within sign-off's 30 minutes at ss_000C_1v62, because the coil rang in common mode while IREF was absent (doc/failures.rst). With VCM damped and the power-up decks at a vntol of 10 uV, chain_iref_late takes 176 s alone at tt_027C_1v80 and 291 to 399 s inside the CI run, where up to 16 processes share the eight cores.
The carrier benches now take the largest share, because each resolves the carrier at 0.2 us through the extracted amplifier, about 6.6 ms of processor time a time point (chain_3mv, 24,201 points at tt_027C_1v80), and the eleven chain_3mv runs took about 42 of the run's 214 summed wall-minutes of benches (run folders of that CI run).

## Documents

- doc/datasheet.rst: the reference manual for a user of the IP, with the run behind every figure.
- doc/design_review.rst: the review's failing cases, their fixes and the runs that show them, with the headroom table.
- doc/chain_3mv.png: DATA and the four WAKE outputs of chain_3mv at tt_027C_1v80 (extracted amplifier, other blocks schematic), made by `make wake`.
- doc/carrier_amp_layout.png: the drawn carrier amplifier, made by `make layout-plot`.
- doc/gain.png: gain against frequency in both ranges at the three corners (extracted amplifier), made by `make gain-plot` with doc/plot_gain.py.
- doc/model.rst: the Verilog-A model's equations, its fits, its parameters at the three corners and its wake records.
- doc/sensitivity.png: missed wakes against peak input on the model at tt_027C_1v80, made by `make sensitivity` with model/plot_sensitivity.py.
- doc/failures.rst: design failures met on the way, with cause and fix.
