# bourn-wake

bourn-wake is an always-on 125 kHz wake-up receiver for wearable and implant SoCs, built in SKY130 at transistor level from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po.
A centre-tapped pickup coil outside the core receives an on-off-keyed field.
A two-stage current-bleeding amplifier, an envelope detector and a continuous-time slicer turn the field into DATA, and a correlator pulses WAKE once for each 16-chip wake word at 4 kb/s.
The RANGE pin selects high gain for weak fields (3 mV peak at the coil) and low gain for strong near fields (up to 300 mV), where the coil's ringing tail would otherwise add false chips.
The analog supply current in high range is budgeted at 0.36 uA against a limit of 0.6 uA.

```
   coil (off chip, Q 20, 225 pF)
  INP ----+---- VCM ----+---- INN
          |             |
          v             v
  carrier_amp: stage 1 -> 1 pF + MOS resistor -> stage 2 --> envelope_detector --> slicer --> DATA --> correlator --> WAKE
          ^                                       ^           (MIM + MOS resistor,  (VTH from REF)   (16 kHz CLK,
          |                                       |            max follower,                         one chip error)
          +----------- bias (IREF 20 nA, RANGE) --+            replica for REF)
```

## Results

RESULTS_TABLE

## Blocks and pins

| Block | File | Function |
| --- | --- | --- |
| bias | cells/bias.spice | self-cascode NMOS and PMOS mirrors from IREF, one reference current into each block, VCM, the RANGE-switched detector and delta currents |
| carrier_amp | cells/carrier_amp.spice, cells/amp_stage.spice | two current-bleeding stages with the interstage coupling and every mirror that sets the bleed ratio |
| envelope_detector | cells/envelope_detector.spice | MIM and NMOS-resistor coupling, NMOS max follower on a hold capacitor, replica for REF |
| slicer | cells/slicer.spice | threshold from REF, delta and the average of ENV, PMOS-input comparator, current-limited output |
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
`make tail` prints the ringing tail in low range at 30, 100 and 300 mV.
`make tables` sweeps the gm/ID tables into build/gmid/, from which the scripts in sizing/ give the device sizes.

## Sign-off

signoff/wake.toml (kind models) includes signoff/wake.limits.toml, the specification's locked limits, and lists the four leaf blocks as cells with their schematics.
Every bench is a plain ngspice deck in benches/, and each figure names its netlist (schematic until a block is drawn).
Rows that are not met yet, and parts of the specification that are not built yet, stand in signoff/pending with their reasons and best figures.

## Documents

- doc/design_review.rst: the review's failing cases, their fixes and the runs that show them.
- doc/failures.rst: design failures met on the way, with cause and fix.
