# bourn-wake

bourn-wake is an always-on 125 kHz wake-up receiver for wearable and implant SoCs, built in SKY130 at transistor level from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po.
A centre-tapped pickup coil outside the core receives an on-off-keyed field.
A two-stage current-bleeding amplifier, an envelope detector and a continuous-time slicer turn the field into DATA, and a correlator pulses WAKE once for each 16-chip wake word at 4 kb/s.
The RANGE pin selects high gain for weak fields (3 mV peak at the coil) and low gain for strong near fields (up to 300 mV), where the coil's ringing tail would otherwise add false chips.
The analog supply current in high range is 0.42 uA at tt_027C_1v80 (chain_idle, schematic), against a limit of 0.6 uA.

```
   coil (off chip, Q 20, 225 pF)
  INP ----+---- VCM ----+---- INN
          |             |
          v             v
  carrier_amp: stage 1 -> 1 pF + MOS resistor -> stage 2 --> envelope_detector --> slicer --> DATA --> correlator --> WAKE
          ^                                       ^           (MIM + MOS resistor,  (VTH from REF,   (16 kHz CLK,
          |                                       |            max follower,         tail cut from    one chip error)
          +----------- bias (IREF 20 nA, RANGE) --+            replica for REF)      the held peak)
```

## Results

Every figure below comes from the schematic netlists of the four blocks (no block is drawn yet), simulated by `signoff run signoff/wake.toml` with the bench named in the last column.
Corners are tt_027C_1v80, ss_000C_1v62 and ff_070C_1v98, and mismatch rows use fixed seeds at tt_027C_1v80.

| Row | Limit | tt | ss | ff | Bench |
| --- | --- | --- | --- | --- | --- |
| wake_tt, wake_3mv: wakes at 3 mV, high range | exactly 1 at tt, at least 1 | 1 | 1 | 1 | chain_3mv |
| wake_once_300mv: wakes at 300 mV, low range | exactly 1 | 1 | 1 | 1 | chain_300mv |
| gain_high: carrier gain at 125 kHz, high range | 26 to 32 dB | 29.4 | 30.5 | 28.3 | amp_ac |
| gain_high_mismatch: 20 samples | 26 to 32 dB | 27.6 to 30.3 | | | amp_ac |
| gain_step: step between ranges | 18 to 22 dB | 19.6 | 19.3 | 19.7 | amp_ac |
| noise: input-referred at 125 kHz | 400 nV/rtHz at most | 248 | 225 | 286 | amp_noise |
| current: VDDA, high range, idle | 0.6 uA at most | 0.42 | | | chain_idle |
| slicer_offset: sigma of 30 samples | 4 mV at most | 1.28 | | | slicer_offset |
| gain_spread (stretch): 20 samples and corners | 28 to 30 dB | 26.6 to 31.5, missed (pending) | | | amp_ac |
| model_agreement, model_gain_high, missed_wakes_2mv | | not built | | | model |
| logic_bench, logic_reset, flow_* | | not built | | | correlator |

The project adds its own rows, from the design review.

| Row | Limit | tt | ss | ff | Bench |
| --- | --- | --- | --- | --- | --- |
| span_high_top: wakes at 20 mV, high range | exactly 1 | 1 | 1 | 1 | chain_20mv_high |
| span_low_bottom: wakes at 20 mV, low range | exactly 1 | 1 | 1 | 1 | chain_20mv_low |
| env_step_3mv: ENV - REF at 3 mV, steady carrier | 10 mV at least | 22.3 | 32.9 | 13.8 | det_env |
| range_toggle_idle: DATA edges as RANGE toggles while idle | 0 | 0 | 0 | 0 | range_toggle |
| range_toggle_wake: wakes just after a range change | exactly 1 | 1 | 1 | 1 | range_toggle |
| burst_recovery_wake: wakes 0.5 ms after a 300 mV burst, high range | exactly 1 | 1 | 1 | 1 | burst_recovery |
| idle_margin: trip point above idle ENV - REF, 20 samples | 0 mV at least | 2.1 to 8.5 | | | det_slicer_offset |

Each wake count is the one farthest from one among four correlators clocked a quarter clock period apart from the same DATA, so every sampling phase is covered.
The two ranges overlap in input span.
At tt_027C_1v80 the high range wakes once at every phase from 3 to 100 mV peak and the low range from 20 to 300 mV, from the chain_20mv_high and chain_20mv_low benches swept with `--at peak=...` (schematic).

## Blocks and pins

| Block | File | Function |
| --- | --- | --- |
| bias | cells/bias.spice | self-cascode NMOS and PMOS mirrors from IREF, one reference current into each block, VCM, the RANGE-switched detector current |
| carrier_amp | cells/carrier_amp.spice, cells/amp_stage.spice | two current-bleeding stages with the interstage coupling and every mirror that sets the bleed ratio |
| envelope_detector | cells/envelope_detector.spice | MIM and NMOS-resistor coupling, NMOS max follower on a hold capacitor, replica for REF |
| slicer | cells/slicer.spice | threshold REF + delta + k (avg(ENV) - REF) with k = 1/4, PMOS-input comparator, current-limited output, and a tail cut that pulls DATA low once ENV falls about 15 mV below its held peak |
| wake_rx | cells/wake_rx.spice | the analog top level, which only connects the four blocks |
| correlator | rtl/correlator.sv | two-flop synchroniser, 61-sample history, one-error match of the word 0011 0101 0110 1100, 16-cycle hold-off |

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
| DATA | digital output | slicer output |
| WAKE | digital output | one clock period high for each detected word |

## Running it

The machine needs ngspice 45, Verilator, g++, make, Python 3 and the SKY130 PDK under `$PDK_ROOT`.
The project also needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification.
Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make wake    # the whole chain at tt_027C_1v80 on the word at 3 mV, with doc/chain_3mv.png
make test    # the tests (pytest)
```

`make signoff` runs `signoff run` on each configuration in signoff/, as CI does in `.ci/run`.
`make tail` prints the ringing tail in low range at 30, 100 and 300 mV, `make phases` moves the word against the four correlator clocks at the three corners, and `make headroom` prints the operating points of every block at the two extreme corners.
`make tables` sweeps the gm/ID tables into build/gmid/, from which the scripts in sizing/ give the device sizes.

## Sign-off

signoff/wake.toml (kind models) includes signoff/wake.limits.toml, the specification's locked limits, and lists the four leaf blocks as cells with their schematics.
Every bench is a plain ngspice deck in benches/, and each figure names its netlist (schematic until a block is drawn).
Rows that are not met yet, and parts of the specification that are not built yet, stand in signoff/pending with their reasons and best figures.

## Documents

- doc/design_review.rst: the review's failing cases, their fixes and the runs that show them, with the headroom table.
- doc/chain_3mv.png: DATA and the four WAKE outputs of chain_3mv at tt_027C_1v80 (schematic), made by `make wake`.
- doc/failures.rst: design failures met on the way, with cause and fix.
