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
     - amp_ac prints hp_corner_hz and det_env prints det_hp_corner_hz. RESULT_R1
   * - R2
     - A PMOS coupling resistor at the detector rectified against the NMOS max follower, so ENV - REF was about -1.9 mV at 3 mV.
     - serious
     - NMOS coupling resistors with the detector gates near VCM, ENV near 0.3 V and a PMOS-input slicer, so both rectifications add.
     - det_env prints env_ref_mv, the detector driven by the real stage-2 waveform at 3 mV. RESULT_R2
   * - R3
     - At 300 mV in low range ENV charged 0.3 to 0.4 V above REF and fell at 1.25 mV/us on 5 nA, so DATA stayed high longer than a chip.
     - serious
     - Detector sink of 50 nA in low range, swing clamps on each stage output, and a low-range delta ten times the high-range one.
     - make tail prints t_tail_us at 30, 100 and 300 mV in low range, and chain_300mv holds wake_once_300mv. RESULT_R3
   * - R4
     - No decision rule and clock phase closed the chip timing once the comparator and output delays were counted.
     - serious
     - One sample a chip, the correlator trying all four phases, T_up budgeted at 150 us and T_tail at 120 us.
     - Every chain run clocks four correlators a quarter period apart from the same DATA and reports the wake count farthest from one, with t_up_us and t_tail_us. RESULT_R4
   * - R5
     - The gain budget left out n_p/n_n, the coupling-resistor load, the capacitive divider and the poles, so the gain was about 25 dB and the step about 17 dB.
     - serious
     - b near 0.84 from the gm/ID tables with real loads, coupling resistors at 35 times the output resistance, 1 pF coupling, and a diode current that does not move with RANGE.
     - amp_ac holds gain_high and gain_step. RESULT_R5
   * - R6
     - The bleed ratio was formed in separate mirrors in the bias block, with a gain lever of 2 x 4.3, so a 20-sample run failed about one time in three.
     - serious
     - One reference current into carrier_amp, and every mirror that sets b inside it as repeated unit devices in moderate to strong inversion with long channels.
     - gain_high_mismatch, 20 fixed-seed samples, with b printed by amp_ac. RESULT_R6
   * - R7
     - Without body effect in the headroom table ENV was about 0.64 V against a 0.71 V floor for an NMOS-input slicer at ss, 0 C, 1.62 V.
     - serious
     - Detector gates near VCM, ENV near 0.28 V, PMOS-input slicer.
     - Operating points of each block at ss_000C_1v62 and ff_070C_1v98. RESULT_R7
   * - R8
     - A range change stepped each stage's common mode by about 37 mV, which passed the couplings and gave DATA one or two false samples.
     - moderate
     - The diode current is the same in both ranges, the detector's main and replica sinks mirror one current, and the average capacitor returns to REF.
     - Not run yet: a chain run that toggles RANGE while idle and before a word.
   * - R9
     - The detector's own offset was not budgeted. With 2/2 followers its sigma was about 2.5 mV, and a die with DATA high at idle never wakes.
     - moderate
     - Followers and sinks of 11 um2 or more, and delta sized to three sigma of detector and slicer offsets together.
     - Not run yet: a 20-sample mismatch run of detector and slicer together.
   * - R10
     - After a strong burst the coupling resistor passes at most about UT/R, so the stage-2 gates took about 400 us to return.
     - moderate
     - Stage output clamps bound the displacement.
     - Not run yet: a 300 mV burst in high range followed 0.5 ms later by a 3 mV word.
   * - R11
     - A hold-off of 64 cycles blocked a word repeated right after the first.
     - moderate
     - A 16-cycle hold-off and a word that differs in three chips or more from each of its cyclic shifts.
     - tests/test_correlator.py sends the word twice back to back through d_cosim and counts two wakes. RESULT_R11
   * - R12
     - A 0.5 pF coupling capacitor into about 30 fF of next input cost 0.5 dB an interface.
     - moderate
     - 1 pF coupling capacitors, with the loss counted in the gain budget.
     - amp_ac on the schematic now, on the extracted core once drawn.
   * - R13
     - With the kit's thermal-noise model the pair gives about 2.2 times shot noise, so noise was about 375 nV/rtHz at 70 C.
     - moderate
     - 40 nA a side in stage 1.
     - amp_noise at every corner. RESULT_R13
   * - R14
     - The 1000-word model run took about 15 minutes on one core.
     - moderate
     - Eight decks of 125 words saving only DATA and WAKE, with seeded noise sized from .noise.
     - Not built yet (the model).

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
     - chain_3mv and chain_300mv. RESULT_S1
   * - S2
     - .noise refers noise to the EMF, which the tank multiplies by Q = 20 before it reaches the pins, so the figure read about 20 times low.
     - serious
     - noise_nv is the output noise density divided by the gain from V(INP,INN) to the output at 125 kHz, with the tank connected.
     - amp_noise. RESULT_S2
   * - S3
     - Near 20 mV neither range wakes. In low range the detector cannot lift ENV over the 40 mV delta, and in high range the coupling charge holds ENV over the threshold for more than a chip.
     - serious
     - Overlapping input spans for the two ranges, with the low-range delta and the detector coupling recovery sized to meet them.
     - Not built yet: project rows at the top of high range and the bottom of low range are listed in signoff/pending.
