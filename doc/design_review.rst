Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below was worked through a concrete case, and the plan was fixed before any circuit was drawn.
The last column names the run that shows the fix, with its result where the run exists.
Figures are from the schematic at tt_027C_1v80 unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - One gate line for every MOS resistor. The resistors sit at about 0.8, 1.4 and 0.85 V, and a weak-inversion triode conductance moves as exp(-VS/UT), so one line either opens the detector resistor or shorts stage 2 to its bias.
     - serious
     - Blocks exchange currents only. Each MOS resistor takes its gate from a local replica of its own type whose source sits at the resistor's DC level.
     - amp_ac prints the interstage corner (390, 392 and 407 Hz at tt, ss and ff) and the detector coupling corner (5.3, 5.0 and 5.6 kHz). chain_3mv wakes once at ff_070C_1v98.
   * - R2
     - A PMOS coupling resistor at the detector rectified against the NMOS max follower, so ENV - REF was about -1.9 mV at 3 mV.
     - serious
     - NMOS coupling resistors with the detector gates near VCM, ENV near 0.3 V and a PMOS-input slicer, so both rectifications add.
     - det_env drives the detector from the real stage-2 waveform at 3 mV and holds the row env_step_3mv (10 mV at least). ENV - REF is +22.3, +32.9 and +13.8 mV at tt, ss and ff.
   * - R3
     - At 300 mV in low range ENV charged 0.3 to 0.4 V above REF and fell at 1.25 mV/us on 5 nA, so DATA stayed high longer than a chip.
     - serious
     - Detector sink of 50 nA in low range, swing clamps on each stage output, and a slicer tail cut that pulls DATA low once ENV falls about 15 mV below its held peak. The plan's tenfold low-range delta was replaced by the tail cut (case S3).
     - make tail gives T_tail of 75, 57 and 111 us at 30, 100 and 300 mV (tt, low range). chain_300mv wakes once with T_tail of 111, 117 and 100 us at tt, ss and ff.
   * - R4
     - No decision rule and clock phase closed the chip timing once the comparator and output delays were counted.
     - serious
     - One sample a chip, the correlator trying all four phases, T_up budgeted at 150 us and T_tail at 120 us.
     - Every chain run clocks four correlators a quarter period apart from the same DATA and reports the wake count farthest from one. make phases moves the word by 0, 5.2 and 10.4 us at the three corners. All four correlators wake exactly once in all 18 runs, with T_up of 75 to 102 us at 3 mV and T_tail of 100 to 117 us at 300 mV.
   * - R5
     - The gain budget left out n_p/n_n, the coupling-resistor load, the capacitive divider and the poles, so the gain was about 25 dB and the step about 17 dB.
     - serious
     - b near 0.84 from the gm/ID tables with real loads, coupling resistors at 35 times the output resistance, 1 pF coupling, and a diode current that does not move with RANGE.
     - amp_ac gives 29.4 dB high range and a 19.6 dB step at tt. Term by term at tt: the bleed ratios (b = 0.872 and 0.785) give +31.2 dB, n_p/n_n from the tables' gm/ID gives -0.5 dB, and coupling loads and output poles take the remaining -1.2 dB.
   * - R6
     - The bleed ratio was formed in separate mirrors in the bias block, with a gain lever of 2 x 4.3, so a 20-sample run failed about one time in three.
     - serious
     - One reference current into carrier_amp, and every mirror that sets b inside it as repeated unit devices in moderate to strong inversion with long channels.
     - gain_high_mismatch over 20 fixed-seed samples spans 27.6 to 30.3 dB (sigma 0.76 dB). The spread of b is a sigma of 0.011 (stage 1) and 0.009 (stage 2).
   * - R7
     - Without body effect in the headroom table ENV was about 0.64 V against a 0.71 V floor for an NMOS-input slicer at ss, 0 C, 1.62 V.
     - serious
     - Detector gates near VCM, ENV near 0.28 V, PMOS-input slicer.
     - make headroom gives the operating points at ss_000C_1v62 and ff_070C_1v98 in the table below. chain_3mv wakes once at ss_000C_1v62.
   * - R8
     - A range change stepped each stage's common mode by about 37 mV, which passed the couplings and gave DATA one or two false samples.
     - moderate
     - The diode current is the same in both ranges, the detector's main and replica sinks mirror one current, and the average capacitor returns to REF. The switched range units of the amplifier and the bias block are steered into dump devices when off, because open units pulled the bleed gate line and IAMP when they came back on (doc/failures.rst).
     - range_toggle toggles RANGE while idle and 0.3 ms before a 3 mV word. DATA has no edge while idle and the word wakes once at the three corners (rows range_toggle_idle and range_toggle_wake).
   * - R9
     - The detector's own offset was not budgeted. With 2/2 followers its sigma was about 2.5 mV, and a die with DATA high at idle never wakes.
     - moderate
     - Followers and sinks of 11 um2 or more, and delta sized to three sigma of detector and slicer offsets together.
     - det_slicer_offset runs detector and slicer together over 20 samples at tt and holds the row idle_margin. The trip point lies 2.1 to 8.5 mV above the idle ENV - REF in every sample.
   * - R10
     - After a strong burst the coupling resistor passes at most about UT/R, so the stage-2 gates took about 400 us to return.
     - moderate
     - Stage output clamps bound the displacement, and the slicer's held peak has a diode release, so a strong burst does not blind the tail cut.
     - burst_recovery sends a 1 ms burst at 300 mV in high range and the 3 mV word 0.5 ms later. The word wakes once at the three corners (row burst_recovery_wake). The stage-2 gates are pumped 165 to 180 mV in common mode and take 0.7 to 0.9 ms to come within 20 mV, with no split between the sides.
   * - R11
     - A hold-off of 64 cycles blocked a word repeated right after the first.
     - moderate
     - A 16-cycle hold-off and a word that differs in three chips or more from each of its cyclic shifts.
     - tests/test_correlator.py sends the word twice back to back through d_cosim and counts two wakes on each of the four instances, with one-error and two-error words.
   * - R12
     - A 0.5 pF coupling capacitor into about 30 fF of next input cost 0.5 dB an interface.
     - moderate
     - 1 pF coupling capacitors, with the loss counted in the gain budget.
     - amp_ac on the schematic now, on the extracted core once drawn.
   * - R13
     - With the kit's thermal-noise model the pair gives about 2.2 times shot noise, so noise was about 375 nV/rtHz at 70 C.
     - moderate
     - 40 nA a side in stage 1.
     - amp_noise gives 248, 225 and 286 nV/rtHz at tt, ss and ff. At tt the stage-1 pair makes 76 % of the output noise power (flicker about 6 %), the stage-1 bleed units 15 %, the diodes 4 %, the coil 3 % and stage 2 2 %.
   * - R14
     - The 1000-word model run took about 15 minutes on one core.
     - moderate
     - Eight decks of 125 words saving only DATA and WAKE, with seeded noise sized from .noise.
     - Not built yet (the model).

Headroom
--------

The operating points below come from ``make headroom`` (bench headroom, schematic, no carrier, high range unless marked).
A voltage on a bias output is the drain's distance from the rail that feeds it, and the amplifier columns are the drain-source voltages of the tail cascode, the input pair and the bleed cascode of each stage.

.. list-table::
   :header-rows: 1

   * - Node or device
     - ss_000C_1v62
     - ff_070C_1v98
   * - IAMP, IDET, IRES outputs (below VDDA)
     - 1.01, 1.20, 0.20 V
     - 1.46, 1.68, 1.03 V
   * - ISLC, IDLT outputs (above VSS)
     - 0.65, 0.69 V
     - 1.18, 1.22 V
   * - VCM
     - 0.93 V
     - 0.66 V
   * - stage 1: tail cascode, pair, bleed cascode
     - 0.24, 0.50, 0.62 V
     - 0.08, 1.18, 0.40 V
   * - stage 2: tail cascode, pair, bleed cascode
     - 0.22, 0.50, 0.63 V
     - 0.06, 1.19, 0.41 V
   * - stage output common mode
     - 0.87 V
     - 1.42 V
   * - ENV and REF (detector sink), high and low range
     - 0.36, 0.30 V
     - 0.23, 0.15 V
   * - slicer tail (VDDA - pair sources), high and low range
     - 0.35, 0.41 V
     - 1.01, 1.09 V

Two points are thin.
The IRES output has 0.20 V at ss_000C_1v62, where its self-cascode needs about 0.16 V.
The tail cascodes of both stages have only 0.06 to 0.08 V at ff_070C_1v98, because VCM follows the low nfet threshold there, so they leave saturation and the tails rest on their long unit devices (drains near 0.18 V).
Gain, step and noise still hold at ff_070C_1v98, and a VCM generator with more headroom at the fast corner is left for the corner work.

Second review
-------------

A second reading of the plan against the specification gave three more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - S1
     - A sample just after a chip edge still reads the previous, settled chip, so the plan's worst phase was its easiest. At 300 mV with T_tail of 240 us about half of all clock phases lose the word while the plan's phase passes.
     - serious
     - Each wake run clocks four correlators from the same DATA, a quarter clock period (15.6 us) apart, and reports the wake count farthest from one.
     - chain_3mv, chain_300mv and every other chain bench. wakes_min and wakes_max are both 1 in every such run at the three corners.
   * - S2
     - .noise refers noise to the EMF, which the tank multiplies by Q = 20 before it reaches the pins, so the figure read about 20 times low.
     - serious
     - noise_nv is the output noise density divided by the gain from V(INP,INN) to the output at 125 kHz, with the tank connected.
     - amp_noise prints noise_nv so defined (248 nV/rtHz at tt) and, for comparison, the EMF-referred figure (12.4 nV/rtHz).
   * - S3
     - Near 20 mV neither range wakes. In low range the detector cannot lift ENV over the 40 mV delta, and in high range the coupling charge holds ENV over the threshold for more than a chip.
     - serious
     - Overlapping spans: 3 to 20 mV or more in high range and 20 to 300 mV in low range. The detector coupling recovers in tens of microseconds (one resistor unit on 0.5 pF), and the slicer cuts the tail once ENV falls about 15 mV below its held peak, so the tail no longer grows with the logarithm of the peak over a fixed threshold. The delta is 4 mV in both ranges.
     - Rows span_high_top (chain_20mv_high) and span_low_bottom (chain_20mv_low) wake once at the three corners. At tt, swept with ``--at peak=...``, high range wakes once at every phase at 3, 10, 20, 30, 50 and 100 mV but not at 300 mV (a 212 us tail), and low range at 20, 30, 50, 100 and 300 mV but not at 15 mV, so the spans overlap from 20 to 100 mV.
