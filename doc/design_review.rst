Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below was worked through a concrete case, and the plan was fixed before any circuit was drawn.
The last column names the run that shows the fix, with its result where the run exists.
Figures are from ``signoff run signoff/wake.toml``, with the carrier amplifier extracted from its layout and the other blocks as schematics, at tt_027C_1v80 unless the row says otherwise.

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
     - make bleed (schematic) prints the interstage corner (393, 366 and 424 Hz at tt, ss and ff) and the detector coupling corner (5.3, 4.9 and 5.6 kHz). chain_3mv wakes once at ff_070C_1v98.
   * - R2
     - A PMOS coupling resistor at the detector rectified against the NMOS max follower, so ENV - REF was about -1.9 mV at 3 mV.
     - serious
     - NMOS coupling resistors with the detector gates near VCM, ENV near 0.3 V and a PMOS-input slicer, so both rectifications add.
     - det_env drives the detector from the real stage-2 waveform at 3 mV and holds the row env_step_3mv (10 mV at least). ENV - REF is +18.5, +25.6 and +11.7 mV at tt, ss and ff.
   * - R3
     - At 300 mV in low range ENV charged 0.3 to 0.4 V above REF and fell at 1.25 mV/us on 5 nA, so DATA stayed high longer than a chip.
     - serious
     - Detector sink of 50 nA in low range, swing clamps on each stage output, and a slicer tail cut that pulls DATA low once ENV falls about 15 mV below its held peak. The plan's tenfold low-range delta was replaced by the tail cut (case S3).
     - make tail gives T_tail of 75, 57 and 111 us at 30, 100 and 300 mV (tt, low range). chain_300mv wakes once with T_tail of 114, 119 and 105 us at tt, ss and ff.
   * - R4
     - No decision rule and clock phase closed the chip timing once the comparator and output delays were counted.
     - serious
     - One sample a chip, the correlator trying all four phases, T_up budgeted at 150 us and T_tail at 120 us.
     - Every chain run clocks four correlators a quarter period apart from the same DATA and reports the wake count farthest from one. make phases moves the word by 0, 5.2 and 10.4 us at the three corners. All four correlators wake exactly once in all 18 runs, with T_up of 75 to 102 us at 3 mV and T_tail of 100 to 117 us at 300 mV.
   * - R5
     - The gain budget left out n_p/n_n, the coupling-resistor load, the capacitive divider and the poles, so the gain was about 25 dB and the step about 17 dB.
     - serious
     - b near 0.84 from the gm/ID tables with real loads, coupling resistors at 35 times the output resistance, 1 pF coupling, and a diode current that does not move with RANGE.
     - amp_ac gives 29.1 dB high range and a 19.5 dB step at tt on the extracted amplifier. Term by term at tt: the bleed ratios (b = 0.874 and 0.783 from make bleed) give +31.2 dB, n_p/n_n from the tables' gm/ID gives -0.5 dB, and coupling loads, output poles and the drawn couplings take the remaining -1.6 dB.
   * - R6
     - The bleed ratio was formed in separate mirrors in the bias block, with a gain lever of 2 x 4.3, so a 20-sample run failed about one time in three.
     - serious
     - One reference current into carrier_amp, and every mirror that sets b inside it as repeated unit devices in moderate to strong inversion with long channels.
     - gain_high_mismatch over 20 fixed-seed samples spans 28.2 to 31.3 dB on the extracted amplifier. The spread of b was a sigma of 0.011 (stage 1) and 0.009 (stage 2) on the first schematic.
   * - R7
     - Without body effect in the headroom table ENV was about 0.64 V against a 0.71 V floor for an NMOS-input slicer at ss, 0 C, 1.62 V.
     - serious
     - Detector gates near VCM, ENV near 0.28 V, PMOS-input slicer.
     - make headroom gives the saturation margins in the table below. chain_3mv wakes once at ss_000C_1v62.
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
     - burst_recovery sends a 1 ms burst at 300 mV in high range and the 3 mV word 0.5 ms later. The word wakes once at the three corners (row burst_recovery_wake), and DATA is last high 213, 220 and 201 us after the burst ends (data_tail_us at tt, ss and ff).
   * - R11
     - A hold-off of 64 cycles blocked a word repeated right after the first.
     - moderate
     - A 16-cycle hold-off and a word that differs in three chips or more from each of its cyclic shifts.
     - tests/test_correlator.py sends the word twice back to back through d_cosim and counts two wakes on each of the four instances, with one-error and two-error words. logic_bench (row logic_bench, 0 failures) sends words back to back with gaps of 0 to 4 chips and a second word on another sampling phase ending 1 to 23 clock edges after the first, which is swallowed up to 16 edges and wakes from 17.
   * - R12
     - A 0.5 pF coupling capacitor into about 30 fF of next input cost 0.5 dB an interface.
     - moderate
     - 1 pF coupling capacitors, with the loss counted in the gain budget.
     - amp_ac on the extracted amplifier: 29.1, 30.0 and 28.1 dB at tt, ss and ff.
   * - R13
     - With the kit's thermal-noise model the pair gives about 2.2 times shot noise, so noise was about 375 nV/rtHz at 70 C.
     - moderate
     - 40 nA a side in stage 1.
     - amp_noise gives 244, 221 and 281 nV/rtHz at tt, ss and ff. At tt the stage-1 pair makes 76 % of the output noise power (flicker about 6 %), the stage-1 bleed units 15 %, the diodes 4 %, the coil 3 % and stage 2 2 %.
   * - R14
     - The 1000-word model run took about 15 minutes on one core.
     - moderate
     - Eight decks of 125 words saving only DATA and WAKE, with seeded noise sized from .noise.
     - model_wake runs the 1000 words as eight decks of 125 side by side, saving only DATA and WAKE. It now runs a baseband form of the model, whose amplifier and detector take the carrier's complex amplitude, with noise as two seeded trrandom sources in phase and in quadrature sized from the same .noise density, so the decks step at 4 us and need not resolve the carrier (doc/model.rst). It took 733 s of processor time at tt_027C_1v80 on two cores, against about 22 core-minutes for the carrier form, and missed_wakes_2mv reads 0 % (row met, stretch). A clean-clone CI run took 14 to 15 minutes on eight cores and 95 to 99 core-minutes before VCM was damped, and 32 min 45 s and 208 core-minutes after it on a machine that runs chain_3mv about three times slower (README).

Headroom
--------

``make headroom`` runs the bench headroom on the schematic (it reads devices by name) with no carrier, in both ranges, at the two extreme corners and the four crossings.
For every current source and cascode of the four blocks it takes the margin vds - max(vdsat, 4 kT/q), where vdsat is BSIM4's and the floor stands for the few UT that a weak-inversion drain needs.
Stacked units and self-cascodes are read at their top device, and devices whose drain sits at a rail at idle (comparator loads, the second slicer stage, the output limits, the peak charge limit) are left out.
The table gives the smallest margin of each block over both ranges, in mV.
Every margin is at least 50 mV, the project's rule, at all six corners.

.. list-table::
   :header-rows: 1

   * - Block
     - ss_000C_1v62
     - ff_070C_1v98
     - ss_000C_1v98
     - ff_070C_1v62
     - ss_000C_1v62_pl
     - ff_070C_1v98_ph
   * - bias
     - 74.9
     - 788.6
     - 433.1
     - 429.4
     - 74.9
     - 788.6
   * - carrier_amp
     - 69.4
     - 70.3
     - 71.9
     - 68.0
     - 69.4
     - 70.3
   * - envelope_detector
     - 227.8
     - 61.1
     - 229.9
     - 59.4
     - 227.8
     - 61.1
   * - slicer
     - 221.3
     - 60.6
     - 228.0
     - 58.8
     - 221.3
     - 60.6

The smallest margins are the IRES output at ss (74.9 mV), the stage-2 tail units at ff and 1.62 V (68.0 mV), the stage-2 gate feed R0 at ss (69 mV), and the low-range ENV and REF sinks with the slicer devices at the ENV level at ff (58.8 to 61.1 mV).
Three changes closed the thin points of the first design, where the stage-1 and stage-2 tail cascodes had -37 and -61 mV at ff_070C_1v98, the amplifier's unit arrays 27 to 39 mV (NMOS) and -7 to 12 mV (PMOS), and the IRES output 28 mV at ss.
VCM now comes from a copy of the stage-1 pair at its own density over a copy of a tail unit, so the stage-1 tail node follows the tail units' gate level.
The stage-2 tail cascode is removed, because the stage-2 tail node sits at only 0.22 V at ff, 70 C.
In the self-biased unit masters a unit's drain sits one unit VGS less one cascode VGS from its rail, so the NMOS cascodes are four times wider (16/0.5) and the PMOS cascodes shorter (4/0.25 and 2.4/0.25) at the same width, which keeps the stage outputs unloaded.
IRES comes from one long pfet, the clamp gate replica from narrow short devices with six load replicas, and the coupling resistors from 3.36/1 devices with an 11-unit replica.

Crossings
---------

``make crossings`` runs the shortest bench of each block once on nominal devices at the four crossings of the specification's ranges, defined in crossings/crossings.toml, outside CI.
The carrier amplifier is the extracted layout and the other blocks are schematics (signoff sim labels every row "on the schematic", which is its wording for a models configuration, not the netlist used).
These runs were made before the slicer's bias monitor was added, which draws about 3 nA more at tt.
Every locked row that these benches carry is met at every crossing.
T_tail at 300 mV in low range reaches 120.1 and 121.0 us at the two ss crossings against the plan's 120 us budget, which is no row, and chain_300mv still wakes once there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - ss_000C_1v98
     - ff_070C_1v62
     - ss_000C_1v62_pl
     - ff_070C_1v98_ph
   * - wakes at 3 mV, high range (chain_3mv)
     - wakes
     - 1
     - 1
     - 1
     - 1
   * - wakes at 300 mV, low range (chain_300mv)
     - wakes
     - 1
     - 1
     - 1
     - 1
   * - gain_high (amp_ac)
     - dB
     - 30.24
     - 27.98
     - 29.98
     - 28.12
   * - gain_step (amp_ac)
     - dB
     - 19.34
     - 19.71
     - 19.20
     - 19.79
   * - noise (amp_noise)
     - nV/rtHz
     - 221.8
     - 281.1
     - 221.1
     - 281.0
   * - analog supply current (chain_idle)
     - uA
     - 0.423
     - 0.437
     - 0.421
     - 0.455
   * - ENV - REF at 3 mV (det_env)
     - mV
     - 27.16
     - 11.38
     - 24.48
     - 12.27
   * - T_up at 3 mV (chain_3mv)
     - us
     - 76.7
     - 103.6
     - 70.2
     - 119.2
   * - T_tail at 300 mV (chain_300mv)
     - us
     - 120.1
     - 103.9
     - 121.0
     - 103.2
   * - slicer trip less the 4 mV delta, nominal devices (slicer_offset)
     - mV
     - 1.49
     - 0.74
     - 0.30
     - 2.03
   * - slicer delta (slicer_delay)
     - mV
     - 4.02
     - 3.41
     - 3.05
     - 4.47
   * - slicer trip delay, 10 mV step (slicer_delay)
     - us
     - 26.8
     - 16.9
     - 16.8
     - 27.1

The slicer delta follows the res_high_po corner (3.05 to 4.47 mV), because IDLT is a fixed copy of IREF across RD.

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

Review of the landed circuit
----------------------------

The first landed schematic was read by one fresh reviewer, who also ran the idle chain with a late reference current, supply steps and supply ripple.
The four faults found (L1 to L4) and the open points of the design's own review are fixed as below.
Figures are from ``signoff run signoff/wake.toml`` on the extracted carrier amplifier with the other blocks as schematics, at tt_027C_1v80, ss_000C_1v62 and ff_070C_1v98 in that order, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - L1
     - A VDDA step reached the follower gates through the stage-2 outputs and the detector couplings but not the replica gate. A step of +30 mV with a 1 us edge gave ENV - REF = +7.7 mV against the 4 mV delta and DATA high for 44 us.
     - serious
     - The replica gate GR takes the step from VDDA through two 0.5 pF MIMs, with two resistor units, so it has the capacitance and resistance of GP and GN together and the same divider and time constant. A copy of the stage-2 load as the source fell 4 mV short (doc/failures.rst).
     - supply_step steps VDDA by 50 mV each way with 1 us edges, the first step towards mid-range so the supply stays inside 1.62 to 1.98 V. Row supply_step_idle, no DATA edge: 0, 0 and 0 edges.
   * - L2
     - With no reference current DATA floated at 0.52 V, inside the correlator input's switching range, and pulsed high when IREF arrived. AVG started 11 mV above REF and settled with a 2.1 ms time constant.
     - serious
     - A bias-good hold in the slicer. A 1.25 nA copy of ISLC charges 1.5 pF, and a comparator releases HOLD once READY is 0.6 to 0.8 V below VDDA, about 0.9 to 1.2 ms after the bias is up, when the detector gates have come back from the supply ramp. HOLD pulls SLICE low and ties AVG to REF, and without IREF it is driven high by an on pfet, not by leakage.
     - chain_powerup ramps VDDA and VDDD from 0 V in 100 us with IREF, and chain_iref_late with IREF 1 ms late, then sends the 3 mV word at 3 ms. Rows powerup_wake and iref_late_wake, one wake: 1, 1 and 1 and 1, 1 and 1. Rows powerup_early and iref_late_early, no pulse before the word on any of the four correlators: 0, 0 and 0 and 0, 0 and 0. DATA is below a tenth of VDDD 0, 0 and 27.8 us after the ramp starts (data_quiet_us), and at ff it rises to 0.33 V before the hold is established while VDDA is still near 0.5 V.
   * - L3
     - DATA was the correlator input and a pin, driven by 5 nA limits. At 1 pF an isolated one chip reached only about 0.75 V and nothing woke.
     - serious
     - The correlator takes the slicer's internal node SLICE, and the DATA pin has its own two-inverter CMOS buffer with no static current, rated for 1 pF. Its first inverter is long (0.42/1) to load SLICE little, and its second is sized for the pin.
     - Every chain bench loads DATA with 1 pF and SLICE with 5 fF, and every wake row holds (README).
   * - L4
     - The kit takes a MIM's top plate first, so the detector couplings had their metal3 bottom plates on the stage-2 outputs while the comment said the gates.
     - minor
     - The comment follows the netlist, the bottom-plate load (3 fF) moved onto the stage-2 outputs, and every MIM was checked: the interstage couplings (top on G2P and G2N), XCE, XCR, XCH and XCT (bottom on VSS), XCA (bottom on REF) and XCG1, XCG2 (bottom on VDDA).
     - The drawn interstage coupling puts its bottom plate on O1P and O1N, whose extracted capacitance is 25.4 and 29.1 fF (make caps).
   * - H1
     - The tail cascodes had -37 mV (stage 1) and -61 mV (stage 2) of saturation margin at ff_070C_1v98, the amplifier's unit arrays 27 to 39 mV (NMOS) and -7 to 12 mV (PMOS), the clamp gate unit -57 mV and the IRES output 28 mV at ss_000C_1v62.
     - moderate
     - VCM from a copy of the stage-1 pair over a copy of a tail unit, no stage-2 tail cascode, wider NMOS and shorter PMOS cascodes, IRES from one long pfet, and resized clamp and resistor replicas (Headroom).
     - make headroom: every current source and cascode has 58.8 mV or more at ss_000C_1v62, ff_070C_1v98 and the four crossings.
   * - H2
     - amp_ac read the bleed ratio by device name, which fails on the extracted amplifier.
     - minor
     - The bleed ratios, amplifier current and coupling corners moved into amp_bleed, run by make bleed on the schematic.
     - amp_ac's gain rows run on the extracted amplifier. make bleed gives b of 0.874 and 0.783 at tt.
   * - H3
     - burst_recovery computed its DATA tail and gate recovery by untested vector arithmetic in the deck.
     - minor
     - The DATA tail is measured by the tested benches/chain_measure.py, and the gate prints, which probed inner nets of the amplifier, were dropped.
     - burst_recovery prints data_tail_us: 213, 220 and 201 us.
   * - H4
     - The slicer's peak hold is the one feedback loop in the signal path, and its stability had not been shown. No other feedback amplifier exists in the IP.
     - moderate
     - None needed.
     - peak_hold (not in CI, run at the three corners) under a steady carrier. At 3 mV in high range PEAK settles 2.6, 3.4 and 1.6 mV under ENV's peak with no overshoot above it and 0.017, 0.020 and 0.012 mV of ripple. At 300 mV in low range it overshoots by 3.7, 2.6 and 4.1 mV, dips once and settles 7.6, 8.2 and 6.5 mV under ENV's peak with 0.16, 0.14 and 0.17 mV of ripple.
   * - H5
     - The whole chain had been run only on nominal devices.
     - moderate
     - None needed.
     - Row wake_3mv_mismatch, chain_3mv over 8 fixed-seed samples at tt_027C_1v80: every sample wakes once.
   * - H6
     - slicer_offset ramped ENV up from REF, so a die whose offset lay below -delta started with DATA high and its trip could not be measured.
     - minor
     - The ramp starts 24 mV below REF, and the trip is measured against AVG by the tested benches/trip_measure.py. The step delay moved into its own bench, slicer_delay.
     - Row slicer_offset: sigma 1.15 mV over 30 samples at tt_027C_1v80. The planted fault fault_slicer (input pair at a tenth of its size) gives 8.50 mV.

Review of the changed circuit
-----------------------------

The changes above (the DATA pin buffer and SLICE, the bias-good hold, the replica gate's supply coupling, the new VCM generator and IRES output, and the carrier amplifier's new cascodes, clamp and resistor replicas) were read by one more fresh reviewer, who ran scratch decks on the extracted amplifier with the other blocks as schematics.
Two faults were found.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - F1
     - The bias-good hold was a power-on timer only. With IREF lost for 1 ms after power-up, READY sagged from 1.80 to 1.73 V and HOLD stayed low, the stage-2 outputs rose to VDDA without IAMP, ENV sat 170 mV above REF and DATA stayed high through the loss (tt). At ff the hold released 17 us after IREF returned and DATA gave a 37 us false pulse. The word after the loss still woke once.
     - moderate
     - A bias monitor in the slicer compares a slow copy of ISLC (a quarter unit on 2 pF) with a live NG unit. When IREF falls away the live unit collapses within about 20 us while the copy lags, so ABSENT rises and empties READY, which cannot recharge until the bias returns. The hold then restarts on every return of IREF. The monitor's copy settles 1 to 2 ms after power-up, so a loss in that window is seen late, and a fall of IREF much slower than about 100 us or a partial drop may not be seen. Those cases have not been run.
     - chain_iref_drop ramps the supplies with IREF, drops IREF for 1 ms from 2.5 ms and sends the 3 mV word at 4.5 ms. Rows iref_drop_idle (no DATA edge from the loss to the word), iref_drop_wake (one wake) and iref_drop_early (no wake before the word) hold at the three corners (README).
   * - F2
     - The README and this document still gave schematic figures from before the amplifier was drawn, and the headroom table predated the new VCM generator.
     - minor
     - Both now give the figures of the present circuit and name their netlists.
     - README and the sections above.

Cases worked that closed: the headroom at the three corners and the four crossings (smallest 58.8 mV, ff_070C_1v62), gain and step at seven corners on the extracted amplifier (27.98 to 30.24 dB and 19.20 to 19.79 dB), noise (221 to 281 nV/rtHz), the timer's rest state at six corners (READY within 78 mV of VDDA, so HOLD and SLICE are low), a slow power-up with supplies, IREF and RANGE ramped over 5 ms (no DATA edge before the word, one wake on every correlator, tt), power-up at ss, and the DATA buffer into 1 pF (edges of 10 to 250 ns, no static current).
Not run in that review: supply ramps faster than 100 us, RANGE changing during the hold, a supply step or a word during the hold, chain runs at the crossings and mismatch.

Review of the first release as built
------------------------------------

The signed-off first release was read by one fresh reviewer, and the plan of the second release by another.
The first found M1. The second found P1 to P5, of which P5 changes the continuous mode and is fixed here; P1 to P4 concern the listening modes and the second band.
Figures are from ``signoff sim signoff/wake.toml`` on the extracted carrier amplifier with the other blocks as schematics, at tt_027C_1v80, ss_000C_1v62 and ff_070C_1v98 in that order, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - M1
     - IREF falling linearly to zero over 1 ms, 0.5 ms off and back in 10 us, with no carrier: DATA rose at 2,903 us with IREF near 12 nA and fell at 3,516 us (data_edges_idle = 1, tt). The monitor's copy followed a slow fall, and with a 10 ms fall DATA rose near 9 nA, because AVG sank 2.3 mV below REF as the averaging resistors lost their bias.
     - serious
     - The monitor holds the level of the bias on HG, an NMOS gate on 2 pF that a diode lifts whenever the live current exceeds the held copy and only leakage lowers, and PRESENT falls once the live current is below 3/4 of the held copy, at any rate of fall. ABSENT then empties READY, and the bias-good hold keeps SLICE low and AVG at REF until the bias has been back about 1 ms. The monitor adds 0.4 nA.
     - Rows iref_step (fall in 10 us), iref_drop (over 1 ms), iref_slow (over 10 ms) and iref_partial (to 30 % for 1 ms), each with _idle (no DATA edge from the fall to the word's first carrier), _wake (one wake) and _early (no wake before the word): 0 edges, 1 wake and 0 early wakes at the three corners (chain_iref_step, chain_iref_drop, chain_iref_slow, chain_iref_partial). With no word the hold starts 0.3 ms into a 1 ms fall and 2.5 to 3.0 ms into a 10 ms fall.
   * - P5
     - The bias block's 45 nA of low-range detector current flowed in both ranges, dumped to VSS in the high range.
     - moderate
     - The stack is switched off at its source by a pfet on RANGE in the high range, and the dump switch and the bias block's range inverter are gone. The dump was added because an open drain pulled the gate line when it came back on (doc/failures.rst), and a source switch was expected to do the same, but range_toggle shows the idle ENV - REF excursion moved by 0.1 mV or less.
     - chain_idle: 0.4261 uA before, 0.3809 uA after (tt). range_toggle, idle ENV - REF from -2.54 to +1.40, -1.46 to +3.42 and -3.52 to +1.25 mV before, -2.54 to +1.29, -2.32 to +3.50 and -3.53 to +1.04 mV after, with no DATA edge and one wake at every corner. burst_recovery wakes once at ss and ff. make headroom: the low-range detector current is read in the low range alone, with margins of 423 and 851 mV at ss_000C_1v62 and ff_070C_1v98.
   * - D1
     - Power-up figures read as holding for any supply ramp and any start of IREF.
     - moderate
     - The datasheet states the 100 us ramp, IREF settling without overshoot, and the failing cases.
     - None: a change to the datasheet alone.
