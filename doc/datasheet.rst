bourn-wake datasheet
====================

bourn-wake is an always-on 125 kHz wake-up receiver for wearable and implant SoCs in SKY130, built at transistor level from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po.
A centre-tapped pickup coil outside the core receives an on-off-keyed field at 4 kb/s.
A two-stage current-bleeding amplifier, an envelope detector and a continuous-time slicer turn the field into a data signal, and a correlator clocked at 16 kHz pulses WAKE once for each 16-chip wake word.
The RANGE pin selects high gain for weak fields and low gain for strong near fields, and the two input spans overlap.
The analog supply draws 0.381 uA in the high range at tt_027C_1v80 (chain_idle, extracted amplifier).

Block diagram
-------------

::

        coil (off chip, 225 pF, Q 20)
       INP ----+---- VCM ----+---- INN
               |             |
   +-----------v-------------v--------------------------------------------------+
   |  carrier_amp                  envelope_detector     slicer                 |
   |  stage 1 -> 1 pF -> stage 2 ---> MIM coupling, ---> VTH from REF, ------+---> SLICE ---> correlator ---> WAKE
   |                                  max follower,      tail cut from       |                 ^     ^
   |                                  replica for REF    the held peak       |                CLK  RST_N
   |  bias: mirrors from IREF, VCM, range switching                          +---> buffer ---> DATA
   +--------^-----------^-------------------------------------------------------+
          IREF        RANGE

The analog core is cells/wake_rx.spice, which connects the bias block, the carrier amplifier, the envelope detector and the slicer.
The correlator (rtl/correlator.sv) takes the slicer's internal node SLICE, and the DATA pin is a buffered copy of it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD
     - supply
     - correlator supply, equal to VDDA
   * - VSS
     - ground
     - common ground of both supplies
   * - INP, INN
     - analog input
     - coil terminals, biased through the coil from VCM
   * - VCM
     - analog output
     - common-mode bias for the coil's centre tap, damped on chip by a series RC
   * - IREF
     - analog input
     - 20 nA reference current, sourced into the pin from VDDA
   * - RANGE
     - digital input
     - 1 (VDDA) selects the high-gain range, 0 the low-gain range
   * - CLK
     - digital input
     - 16 kHz correlator clock
   * - RST_N
     - digital input
     - asynchronous correlator reset, active low
   * - DATA
     - digital output
     - slicer output through a CMOS buffer with no static current, rated for a load of 1 pF
   * - WAKE
     - digital output
     - high for one clock period for each detected word

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - VDDA, VDDD
     - 1.62 to 1.98 V, VDDD equal to VDDA
   * - supply ramp
     - 100 us for the power-up figures (slower ramps under Power-up)
   * - temperature
     - 0 to 70 C
   * - IREF
     - 20 nA, settling without overshoot
   * - CLK
     - 16 kHz (62.5 us), four samples a chip
   * - coil
     - 225 pF tuning capacitor, resonance 125 kHz, Q 20, centre tap on VCM
   * - field
     - on-off keying, 250 us chips (4 kb/s), carrier edges of 1 us
   * - DATA load
     - 1 pF at most

Every input level below is the peak differential voltage between INP and INN with the coil in place, which is Q times the coil's EMF at resonance.

Sources and corners
-------------------

Each figure below names its bench, its corner and its netlist.
Extracted means that the carrier amplifier is simulated as extracted from its layout (capacitance only), with the bias block, the detector and the slicer as schematics carrying estimated wire loads and junction areas.
Schematic means that every block is its schematic.
Every transistor figure uses nominal devices unless it names a mismatch run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - Temperature
     - Resistors and capacitors
   * - tt_027C_1v80
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_000C_1v62
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_070C_1v98
     - ff
     - 1.98 V
     - 70 C
     - low
   * - ss_000C_1v98
     - ss
     - 1.98 V
     - 0 C
     - high
   * - ff_070C_1v62
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ss_000C_1v62_pl
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_070C_1v98_ph
     - ff
     - 1.98 V
     - 70 C
     - high

The last four are the crossings of the specification's ranges, defined in crossings/crossings.toml.

Carrier gain
------------

The gain is V(OUTP, OUTN) / V(INP, INN) of the carrier amplifier, loaded by the envelope detector, with the coil as source.
The high-range gain and the step at 125 kHz are the rows gain_high and gain_step of ``signoff run signoff/wake.toml`` (bench amp_ac, extracted).
The rest of the table comes from ``make gain-plot`` (bench amp_sweep, extracted), a sweep of 20 points a decade whose figures at 125 kHz agree with amp_ac within 0.01 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range
     - tt_027C_1v80
     - ss_000C_1v62
     - ff_070C_1v98
   * - gain at 125 kHz
     - high
     - 29.13 dB
     - 30.01 dB
     - 28.09 dB
   * - gain at 125 kHz
     - low
     - 9.63 dB
     - 10.78 dB
     - 8.32 dB
   * - step between ranges at 125 kHz
     -
     - 19.50 dB
     - 19.22 dB
     - 19.77 dB
   * - largest gain, and its frequency
     - high
     - 30.95 dB, 2.5 kHz
     - 31.81 dB, 2.2 kHz
     - 30.04 dB, 2.5 kHz
   * - upper -3 dB frequency
     - high
     - 181 kHz
     - 182 kHz
     - 171 kHz
   * - upper -3 dB frequency
     - low
     - 183 kHz
     - 182 kHz
     - 176 kHz

Over 20 fixed-seed mismatch samples at tt_027C_1v80 the high-range gain at 125 kHz spans 28.21 to 31.33 dB (row gain_high_mismatch, amp_ac, extracted).
The gain at 125 kHz lies about 1.9 dB under its largest value, because the upper -3 dB frequency of the two stage outputs together sits near 180 kHz.
The lower -3 dB frequency lies below the 1 kHz start of the sweep, since the interstage coupling corner is 393, 366 and 424 Hz at tt, ss and ff (``make bleed``, schematic).
Above about 1 MHz the response has a notch and then rises again, far from the carrier, where the coil's resonance attenuates any field.

The high-range gain is set by the bleed ratio b of each stage, the fraction of the side current that the bleed source takes from the diode load.
The table splits the gain at 125 kHz into the two bleed terms, 20 log(1 / (1 - b)) a stage, and the rest.
b is read by device name from the schematic (bench amp_bleed, ``make bleed``), and the gain is that of the extracted amplifier, so the rest also holds the loss of the drawn wiring.

.. list-table::
   :header-rows: 1

   * - Term
     - tt_027C_1v80
     - ss_000C_1v62
     - ff_070C_1v98
   * - stage 1, b and its term
     - 0.874, +18.03 dB
     - 0.874, +18.01 dB
     - 0.875, +18.04 dB
   * - stage 2, b and its term
     - 0.783, +13.27 dB
     - 0.781, +13.20 dB
     - 0.787, +13.43 dB
   * - slope factors, coupling loads, output poles and wiring
     - -2.17 dB
     - -1.20 dB
     - -3.38 dB
   * - gain at 125 kHz, high range
     - 29.13 dB
     - 30.01 dB
     - 28.09 dB

.. figure:: gain.png

   Gain against frequency in both ranges (amp_sweep at the three corners, extracted, ``make gain-plot``).

Input span and chip timing
--------------------------

A word wakes when each of four correlators, clocked a quarter clock period apart from the same SLICE, asserts WAKE exactly once, so every sampling phase is covered.
T_up is the time from the carrier's start to DATA rising through VDDD / 2, and T_tail the time from the carrier's stop to DATA falling through it, each the worst of the word's five bursts.
The high range is run by ``make span-high`` (chain_3mv, extracted) and the low range by ``make span-low`` (chain_300mv, extracted), with DATA loaded by 1 pF.

.. list-table::
   :header-rows: 1

   * - Range
     - Peak
     - Wakes (tt, ss, ff)
     - T_up, tt / ss / ff
     - T_tail, tt / ss / ff
   * - high
     - 3 mV
     - 1, 1, 1
     - 87 / 78 / 103 us
     - 97 / 108 / 84 us
   * - high
     - 10 mV
     - 1, 1, 1
     - 39 / 37 / 45 us
     - 39 / 44 / 35 us
   * - high
     - 30 mV
     - 1, 1, 1
     - 19 / 18 / 22 us
     - 93 / 101 / 83 us
   * - high
     - 100 mV
     - 1, 1, 1
     - 11 / 10 / 12 us
     - 157 / 163 / 144 us
   * - low
     - 20 mV
     - 1, 1, 1
     - 116 / 92 / 185 us
     - 56 / 67 / 38 us
   * - low
     - 30 mV
     - 1, 1, 1
     - 71 / 61 / 87 us
     - 77 / 88 / 63 us
   * - low
     - 100 mV
     - 1, 1, 1
     - 30 / 30 / 33 us
     - 59 / 64 / 53 us
   * - low
     - 300 mV
     - 1, 1, 1
     - 17 / 17 / 19 us
     - 114 / 119 / 105 us

Both ranges wake once at every phase over their specified spans, 3 to 100 mV in the high range and 20 to 300 mV in the low range, at the three corners.
``make tail`` (chain_300mv at 30, 100 and 300 mV, tt_027C_1v80) gives the same figures as the tt column of the low range.
At 100 mV in the high range the tail reaches 144 to 163 us and at 20 mV in the low range T_up reaches 185 us at ff_070C_1v98.
Both still wake at every phase, because a chip reads correctly while 250 us less the difference of T_tail and T_up exceeds one sample period.

``make -k span-beyond`` runs both benches past the ends of their spans (it ends with a non-zero status, since rows miss there by design).

.. list-table::
   :header-rows: 1

   * - Range
     - Peak
     - Wakes (tt, ss, ff)
     - T_up, tt / ss / ff
     - T_tail, tt / ss / ff
   * - high
     - 200 mV
     - 1, 1, 1
     - 10 / 9 / 10 us
     - 192 / 199 / 181 us
   * - high
     - 300 mV
     - 0, 0, 1
     - 8 / 7 / 10 us
     - 212 / 220 / 202 us
   * - low
     - 15 mV
     - 0, 1, 0
     - 297 / 150 / no rise
     - 19 / 45 / no rise
   * - low
     - 10 mV
     - 0, 0, 0
     - no rise
     - no rise

At 300 mV in the high range some of the four correlators miss the word at tt and ss (the other phases wake once), because the tail then takes most of a chip.
At 15 mV in the low range DATA rises in one burst of five at tt and in none at ff, and at 10 mV in none at any corner.
The high range therefore serves up to 200 mV and the low range down to 20 mV (15 mV at ss_000C_1v62), so the ranges overlap from 20 to 200 mV.

Sensitivity
-----------

The sensitivity is the lowest peak in the high range at which the word wakes once at every phase.
``make sensitivity-chain`` runs chain_3mv (extracted) at 1, 1.25, 1.5, 1.75, 2 and 2.5 mV.
It ends with a non-zero status, since the rows wake_tt and wake_3mv are judged at every swept peak and miss below the sensitivity.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sensitivity
     - Highest peak that missed
     - T_up / T_tail at the sensitivity
   * - tt_027C_1v80
     - 1.75 mV
     - 1.5 mV
     - 194 / 53 us
   * - ss_000C_1v62
     - 1.5 mV
     - 1.25 mV
     - 211 / 48 us
   * - ff_070C_1v98
     - 2.0 mV
     - 1.75 mV
     - 212 / 50 us

These are nominal devices with no noise.
At the highest peak that missed, DATA rises in none of the word's five bursts, so the limit is the detector's ENV step against the slicer's 4 mV threshold step rather than the chip timing.
Near the sensitivity T_up grows to 190 to 210 us, and the word still wakes because the tail shrinks with it.
The specification's wake level of 3 mV lies 3.5 dB above the sensitivity at ff_070C_1v98, 4.7 dB at tt_027C_1v80 and 6.0 dB at ss_000C_1v62.

Missed wakes with noise
~~~~~~~~~~~~~~~~~~~~~~~

The Verilog-A model of the chain (Receiver model, below) carries the amplifier's input noise, which the transistor chain cannot in a transient.
Its noise is a seeded random source in series with INP, a new Gaussian value every 0.5 us, sized from the density that .noise gives for the transistor amplifier at the same corner (244 nV/rtHz at tt_027C_1v80), so every figure here is an estimate from .noise.
Words walk through the eight phases of one correlator's clock, and a word counts as found when WAKE rises 3 to 5 ms after its start.

.. list-table::
   :header-rows: 1

   * - Run
     - Words
     - Result
   * - model_wake of ``signoff run signoff/wake.toml``, 2 mV, tt_027C_1v80, model
     - 1000
     - 0 missed (0 %), 0 false wakes, against the stretch limit of 1 %
   * - ``make sensitivity``, 1 and 1.5 mV, tt_027C_1v80, model
     - 200 a point
     - every word missed
   * - ``make sensitivity``, 1.75 mV
     - 200
     - 3 missed (1.5 %)
   * - ``make sensitivity``, 2, 2.5, 3 and 4 mV
     - 200 a point
     - 0 missed
   * - ``make false-wakes``, noise alone for 10 s, tt_027C_1v80, model
     -
     - 0 false wakes

.. figure:: sensitivity.png

   Missed wakes against peak input on the model at tt_027C_1v80, 200 words a point (``make sensitivity``).

With noise the model's threshold at tt_027C_1v80 lies near 1.75 mV, where the noiseless transistor chain also first wakes.
The curve and the false-wake run were made once and are not rerun by CI.

Analog supply current
---------------------

The current is the average of the VDDA current from 2 to 3 ms with no carrier, IREF included, with the correlator on VDDD (bench chain_idle in the high range and chain_idle_low in the low range, extracted, ``make current``).
The specification binds the high-range current at tt_027C_1v80 alone, to 0.6 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - High range
     - Low range
   * - tt_027C_1v80
     - 0.381 uA
     - 0.617 uA
   * - ss_000C_1v62
     - 0.379 uA
     - 0.613 uA
   * - ff_070C_1v98
     - 0.413 uA
     - 0.649 uA
   * - ss_000C_1v98
     - 0.381 uA
     - not run
   * - ff_070C_1v62
     - 0.395 uA
     - not run
   * - ss_000C_1v62_pl
     - 0.379 uA
     - not run
   * - ff_070C_1v98_ph
     - 0.413 uA
     - not run

Every branch is a mirror of IREF, so the high-range current moves by less than 10 % over the seven corners, and the corners of the resistors and capacitors leave it unchanged to the printed digits.
The low range draws about 0.19 uA more, and no row of the specification bounds it.
Its ENV and REF sinks take 50 nA each in place of 5 nA, and the bias block's 45 nA of low-range detector current, switched off at its source in the high range, flows as well.
The split of the rest between the blocks has not been run.

Noise
-----

The input-referred noise is the differential output noise density of the carrier amplifier at 125 kHz divided by its gain from V(INP, INN), in the high range, with the coil in place as the source and the detector as load (bench amp_noise, ``.noise``, ``make noise``).
The specification limits it to 400 nV/rtHz at every corner.
Referred to the coil's EMF the figure is about Q times lower, because the tank multiplies the EMF at resonance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted
     - Schematic
     - Referred to the EMF, extracted
   * - tt_027C_1v80
     - 244 nV/rtHz
     - 247 nV/rtHz
     - 12.2 nV/rtHz
   * - ss_000C_1v62
     - 221 nV/rtHz
     - 224 nV/rtHz
     - 11.1 nV/rtHz
   * - ff_070C_1v98
     - 281 nV/rtHz
     - 285 nV/rtHz
     - 14.1 nV/rtHz

ngspice devices are silent in a transient, so the wake and sensitivity figures of the transistor chain carry no noise.
The missed-wake figures of the model (under Sensitivity) add the amplifier's input noise as a seeded random source, so they are an estimate from .noise.

Correlator
----------

The correlator samples SLICE through a two-flop synchroniser on every rising CLK edge and keeps 61 samples, which span 16 chips at four samples a chip.
On every cycle it compares the samples 0, 4, 8 ... 60 cycles old, one a chip, with the wake word.
Successive cycles try the four sampling phases of a chip in turn.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
   * - wake word
     - 16'h356C, 0011 0101 0110 1100, first chip in the most significant bit, 1 for carrier on
   * - samples a chip
     - 4, at 16 kHz and 4 kb/s
   * - chip errors allowed
     - 1
   * - WAKE pulse
     - one clock period (62.5 us)
   * - hold-off after a wake
     - 16 clock cycles (1 ms), in which no other match can fire
   * - latency
     - WAKE rises on the third clock edge after the edge that samples the word's last chip, 187.5 us later
   * - reset
     - RST_N low clears the samples to 0 (no carrier), the hold-off and WAKE at once

The word is balanced, has no run longer than two chips and differs from each of its fifteen cyclic shifts in 8 chips.
The hold-off covers the neighbouring sampling phases of the same word but not a word repeated back to back.
In chain_3mv at tt_027C_1v80 WAKE rises about 0.1 ms after the end of the word (figure below).

.. figure:: chain_3mv.png

   Field envelope, DATA and the WAKE outputs of the four correlators for the word at 3 mV (chain_3mv, tt_027C_1v80, extracted, ``make wake``).

The testbench tb/correlator_tb.sv (bench logic_bench, Icarus) compares WAKE with an independent reference model on every clock period.
It sends the word at the four sampling phases and five offsets within a period each, clean, with every single chip error and with every pair of chip errors, from idle and from steady carrier, back to back with gaps of 0 to 4 chips, a second word on another phase during the hold-off, seeded random streams and a reset in mid-word.
No word with two chip errors wakes, and the bench reports 0 failures over 5,968 cases.
The reset test tb/correlator_reset_tb.sv (bench logic_reset, Icarus) starts every input at X and reports no unknown WAKE after reset.

The correlator goes through the stock OpenROAD flow on sky130_fd_sc_hd (bench logic_flow, ``make flow``) with a 62.5 us clock, a derate of 5 % each way and input and output budgets of a fifth of the period.
The kit has no Liberty at 1.62 or 1.98 V, so the flow times the slow corner at ss_100C_1v60 and the fast one at ff_n40C_1v95.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_100C_1v60
     - ff_n40C_1v95
   * - worst setup slack
     - 49,997.09 ns
     - 49,998.74 ns
   * - worst hold slack
     - 0.590 ns
     - 0.142 ns
   * - power, OpenSTA default activity
     - 1.85 uW (96 % leakage)
     - 0.125 uW

The routed correlator has 139 cells (69 flip-flops) and 2,462 um2 of cell area on a die of 74.3 x 74.3 um, with no routing, antenna, slew, capacitance or fanout violation.
The setup slack is set by the input and output budgets, not by the logic.

Power-up
--------

Two benches ramp VDDA, VDDD and RANGE from 0 V to the corner's supply in 100 us and send the 3 mV word in the high range (extracted).
chain_powerup ramps IREF with the supplies, so it reaches 20 nA at 0.1 ms, and chain_iref_late ramps it from 1.0 to 1.1 ms.
The word's first carrier chip comes 0.5 ms after its start.
Until about 1 ms after the bias is up, the slicer's bias-good hold keeps SLICE low and AVG at REF, so that the detector gates can return from the supply ramp.
A carrier chip that arrives during the hold is lost, and the correlator's one allowed chip error covers one such chip.
``make powerup-start CORNER=...`` moves the word's start, counted from the start of the ramp, from 0.5 to 2 ms, and ends with a non-zero status because the row iref_late_wake misses at the early starts.

.. list-table::
   :header-rows: 1

   * - Word start
     - IREF with the supplies, wakes (tt, ss, ff)
     - IREF 1 ms late, wakes (tt, ss, ff)
   * - 0.5 ms
     - 1, 1, 1
     - 0, 0, 0
   * - 1.0 ms
     - 1, 1, 1
     - 0, 1, 0
   * - 1.5 ms
     - 1, 1, 1
     - 1, 1, 1
   * - 2.0 ms
     - 1, 1, 1
     - 1, 1, 1

A word whose first carrier chip arrives 0.9 ms or more after IREF reaches 20 nA wakes once at every phase at the three corners.
These figures hold for the 100 us ramp.
With the supplies, RANGE and IREF ramped together over 5 ms, DATA pulses high before the first word at ss_000C_1v62, and on a mismatch sample there the word whose first carrier comes 1.15 ms after the ramp is lost.
A later word wakes.
No bench of the project runs this ramp, so the case is not rerun.
At 0.4 ms after IREF (a start of 1.0 ms with IREF late) the word is missed at tt_027C_1v80 and ff_070C_1v98, where the hold swallows more than one chip.
No correlator pulses WAKE before the word in any of these runs.
DATA lies below a tenth of VDDD from the start of the ramp at tt_027C_1v80 and ss_000C_1v62, and from 27.8 us at ff_070C_1v98 (data_quiet_us of chain_measure.py).
The table was run with the bias monitor of the first release, which followed a slow fall of IREF, and has not been run again with the present monitor.
The rows powerup_wake, powerup_early, iref_late_wake and iref_late_early of ``signoff run signoff/wake.toml`` hold a word whose first carrier chip comes 1.15 ms after IREF reaches 20 nA (word start 0.75 ms, and 1.75 ms with IREF late) at the three corners.

The bias monitor holds the level of the slicer's reference current on a 2 pF gate, following it up within about 0.7 ms and down only by leakage, and starts the hold once the live current falls below 3/4 of the held level, whatever the rate of the fall.
Four losses of IREF, each starting from settled supplies and bias at 0.25 ms, are rows at the three corners: a fall to zero in 10 us (iref_step), over 1 ms (iref_drop) and over 10 ms (iref_slow), each off for 0.5 ms and back in 10 us, and a drop to 30 % in 10 us held for 1 ms (iref_partial).
In each, DATA has no rising edge from the start of the fall to the word's first carrier, no correlator pulses WAKE before the word, and the word, whose first carrier comes 1.1 ms after IREF is back, wakes once.
In runs with no word the hold starts 0.3 ms into a 1 ms fall and 2.5 to 3.0 ms into a 10 ms fall.
While IREF is absent the replica followers of the detector conduct, because their gate is lifted by its coupling to VDDA and nothing pulls it down without IRES, and the analog supply draws about 9 uA (chain_iref_late before IREF arrives, tt_027C_1v80, extracted amplifier). The hold keeps SLICE and DATA low meanwhile.

A reference that overshoots at start trips the monitor once it settles: with IREF at 30 nA for 0.5 ms, the word whose first carrier comes 1.15 ms after IREF settles is lost at tt_027C_1v80 and ff_070C_1v98.
A step of IREF to 80 % gives one DATA pulse at tt_027C_1v80.
No bench of the project runs these references, so the cases are not rerun.

Receiver model
--------------

model/wake_chain.va describes the analog chain by its equations in Verilog-A, with no events, compiled by OpenVAF (``make model``).
The carrier amplifier is a band-pass gain per range with its input noise density, the detector a fitted conversion from carrier amplitude to ENV - REF with its charge and discharge time constants, and the slicer REF + delta + k avg(ENV - REF) with a smooth comparator and the tail cut from the held peak.
The correlator stays the RTL.
The bench model of ``signoff run signoff/wake.toml`` fits the amplifier at each corner from its block simulation (the extracted amplifier, the other blocks as schematics) and compares the model's gain at 125 kHz with the transistors', and model_wake fits every block at tt_027C_1v80 for the wake records, which run a baseband form of the same model.
The detector and slicer are fitted in the high range only.
doc/model.rst gives the equations, the fits and the parameters.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_000C_1v62
     - ff_070C_1v98
   * - model gain at 125 kHz, high range
     - 29.50 dB
     - 30.37 dB
     - 28.46 dB
   * - model gain at 125 kHz, low range
     - 9.90 dB
     - 11.07 dB
     - 8.58 dB
   * - gain_error_db, worst of both ranges
     - 0.36 dB
     - 0.37 dB
     - 0.37 dB

The model reads 0.26 to 0.37 dB high in both ranges, because the transistor amplifier's gain droops by about 0.7 dB inside the band, which a band-pass of two corners cannot follow.

Supply steps
------------

``make supply-steps`` steps VDDA while idle in the high range, with no carrier, 1 us edges and VDDD unchanged (bench supply_step, extracted).
The first step leaves the corner's supply and the second returns to it, 1 ms later.
DATA has no rising edge in any of these runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps
     - DATA edges
   * - tt_027C_1v80
     - +100, +180, -100 and -180 mV
     - 0
   * - ss_000C_1v62
     - +100, +200 and +360 mV
     - 0
   * - ff_070C_1v98
     - -100, -200 and -360 mV
     - 0

The largest step run at each corner reaches an end of the supply range (1.62 or 1.98 V), so the largest idle step with no DATA edge is the largest that the supply range allows, 180 mV each way at tt_027C_1v80 and 360 mV at the two extreme corners.
Steps between the values in the table have not been run.
The row supply_step_idle of ``signoff run signoff/wake.toml`` holds steps of 50 mV at the three corners.
Steps with faster edges and steps during a word have not been run.

DATA pin
--------

DATA is rated for a load of 1 pF.
Every chain bench loads the DATA pin with 1 pF and the correlator's input SLICE with 5 fF, so every wake figure in this datasheet includes that load.
The buffer draws no static current.
The correlator takes SLICE, so the pin load does not reach it.
Loads above 1 pF have not been run.

Area
----

The carrier amplifier is drawn and the other blocks are not yet.
Their figures are device area, the sum of MOS gate area (W times L times m), MIM plate area and res_high_po body area, from ``make device-area`` (doc/device_area.py on the schematics).
Device area leaves out spacing, wells, taps and wiring, so a drawn block will be larger.

.. list-table::
   :header-rows: 1

   * - Block
     - MOS
     - MIM
     - Resistor
     - Area
     - Source
   * - carrier_amp
     -
     -
     -
     - 16,900 um2 (107.8 x 156.8 um)
     - drawn, carrier_amp.area_um2 of ``signoff run signoff/carrier_amp.toml``
   * - bias
     - 436 um2
     - 253 um2
     - 70 um2
     - 759 um2
     - device area, schematic
   * - envelope_detector
     - 350 um2
     - 5,025 um2
     - 0
     - 5,375 um2
     - device area, schematic
   * - slicer
     - 2,062 um2
     - 6,278 um2
     - 281 um2
     - 8,620 um2
     - device area, schematic

The three blocks hold 14,754 um2 of device area together, and the MIM capacitors take most of the area of the detector and the slicer (the 4 pF hold capacitors, the 5 pF averaging capacitor and the 4 pF peak hold).
The correlator is placed with the standard cells and is not counted here.

Layout
------

The carrier amplifier is drawn by layout/carrier_amp.py from the device list of its netlist.
The NMOS and PMOS unit arrays that set the bleed ratio are interleaved on a common centroid about the stage-1 pair's axis, with dummy units at both ends of every row.
Both input pairs are common-centroid quads.
signoff/carrier_amp.toml judges the drawn amplifier alone (DRC in KLayout and Magic, LVS in netgen, and the gain row on the extracted netlist).

.. figure:: carrier_amp_layout.png

   The drawn carrier amplifier, 107.8 x 156.8 um (``make layout-plot``).
