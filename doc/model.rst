Receiver model
==============

The model describes the analog chain by its equations, in Verilog-A (model/wake_chain.va), compiled by OpenVAF into build/model/wake_chain.osdi by ``make model``, which ``make all`` runs.
It is continuous in time and has no events, so OpenVAF's output can be trusted in ngspice.
model/wake_rx_model.spice connects the three blocks with the pins of wake_rx less the bias, and the correlator stays the RTL, co-simulated through d_cosim.
The amplifier and detector come in two forms with the same parameters.
The carrier form (wake_rx_model) takes INP - INN as it is and serves the .ac and .noise comparisons with the transistors.
The baseband form (wake_rx_envelope) takes the complex amplitude of INP - INN at 125 kHz on two pins, in phase (INI) and in quadrature (INQ), so a transient need not resolve the carrier, and it runs the wake records.
Every parameter is fitted at the corner where the model is used, from block simulations of the transistor netlists that sign-off supplies: the carrier amplifier extracted from its layout (capacitance only), and the bias block, detector and slicer as schematics.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Module
     - Equations
     - Fitted from
   * - carrier_amp_model
     - A high-pass corner and two equal poles, H = G (s/wL)/(1 + s/wL)/(1 + s/wH)^2, with G, fL and fH set by RANGE through a smooth step. The input-referred noise is white_noise at the input terminals, so it appears in .noise and is silent in a transient.
     - model/decks/amp.sp: an .ac sweep from 100 Hz to 10 MHz in both ranges, loaded by the detector, fitted in dB by least squares from 200 Hz to 700 kHz. Above 700 kHz feed-through past the stages sets the response. A .noise at 125 kHz gives the density referred to INP - INN, as amp_noise gives it.
   * - carrier_amp_envelope
     - The same amplifier at baseband. With u and y the complex amplitudes at the input and output, each pole follows tau dy/dt = u - y - j w tau y, where tau = 1/(2 pi fH) and w = 2 pi 125 kHz, which is the pole of the carrier form shifted by the carrier. The high-pass corner lies 400 times below the carrier and enters as its value there, j f/(j f + fL), so only its slow transient is left out. There is no noise source in the module.
     - The parameters of carrier_amp_model. model/decks/model_amp_envelope.sp takes its gain for a steady carrier from an operating point, and the model bench fails when it is more than 0.02 dB from the carrier form's gain at 125 kHz.
   * - envelope_detector_model
     - The carrier amplitude is pi/2 times the mean rectified input, through two poles of 3 us. ENV - REF follows a polynomial of the amplitude (square, cube and fourth terms, with its tangent above the largest fitted amplitude) with separate charge and discharge time constants. REF is a fixed level.
     - model/decks/detector.sp: six decks of one receiver on transistors, run side by side, each driven behind the coil's winding resistance with a 0.3 ms burst at 0.5, 1, 2, 3, 4 and 6 mV, in high range. The amplitude axis is the input amplitude times the amplifier model's gain at 125 kHz, so the conversion also holds the expansion of the transistor amplifier at large signal, and the amplifier model stays linear. The time constants are the mean of the 10 to 90 % times, over ln 9, of the 2, 3 and 4 mV bursts.
   * - envelope_detector_envelope
     - The amplitude is the magnitude of the complex input, through the same two poles of 3 us. The rest is envelope_detector_model.
     - The parameters of envelope_detector_model.
   * - slicer_model
     - VTH = REF + delta + AVG, where AVG settles to k (ENV - REF) plus an offset with the averaging time constant. A held peak charges at a limited rate and releases at a constant rate. SLICE is the product of two smooth steps, ENV above VTH and ENV above the peak less the cut step, through an output lag with its own rise and fall time constants.
     - model/decks/slicer.sp: the slicer on its bias block with the detector loads, ENV driven through 7 MOhm. A slow ramp gives delta against AVG and the width of the decision. A 20 mV hold and a rest at REF give k, the offset and the time constant by least squares. A 150 mV step gives the peak's charge rate, a drop to 60 mV gives the cut step, the rest gives the release rate between 30 and 5 mV, and a 20 mV pulse gives the delays.

The detector and slicer are fitted in high range only. Their parameters in low range, where the detector's sink is about ten times larger, are not fitted, so the model is a high-range model beyond the amplifier.

Running it
----------

The command bench ``model`` (model/model_bench.py) runs the amplifier deck at each corner, fits the amplifier, runs the amplifier model of both forms, and prints the gain figures below, in about 4 s a corner.
``model_gain_high_db`` is the carrier form's gain at 125 kHz in high range, and ``gain_error_db`` is the larger of the two ranges' differences from the transistors at 125 kHz.
``baseband_gain_error_db`` is the larger difference between the two forms at 125 kHz.
With ``--blocks`` the same bench also fits the detector and slicer and runs the detector models of both forms on the transistor detector's bursts, and ``env_3p0mv_baseband_mv`` and its neighbours give ENV - REF of the baseband form there.
``make model-blocks`` runs it so at the three corners (bench model_blocks of model/records.toml, outside CI), and the detector and slicer figures below come from that run.
In CI the detector and slicer are fitted by model_wake, at tt_027C_1v80 only, since no row reads their parameters at the other corners.
The six detector decks run side by side, MODEL_JOBS at a time (six by default), and with two at a time a corner takes about a minute (51 to 67 s on two cores, 89 to 117 s of processor time).
It writes only into its own run folder and exits non-zero when a simulation fails or a figure cannot be read.
The command bench ``model_wake`` (model/model_wake.py) fits the same parameters at tt_027C_1v80 and then runs words through the model in decks side by side.
model/wake_count.py counts the missed and false wakes.

To run one bench at one corner while working:

.. code-block:: sh

   PATH=$PWD/.venv/bin:$PATH signoff sim signoff/wake.toml model --corner tt_027C_1v80 --samples 0 -j 1 --out build/m1
   PATH=$PWD/.venv/bin:$PATH MODEL_JOBS=3 signoff sim signoff/wake.toml model_wake --corner tt_027C_1v80 --samples 0 -j 1 --out build/mw

MODEL_JOBS sets how many decks of model_wake run at once (eight by default).

Agreement with the transistors
------------------------------

From ``make model-blocks`` (model_bench.py --blocks) at the three corners (model, fitted to the extracted amplifier and the schematic bias block, detector and slicer, with the detector fitted from six decks). The gain rows are those that the CI bench ``model`` prints.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_000C_1v62
     - ff_070C_1v98
   * - model gain at 125 kHz, high range (dB)
     - 29.50
     - 30.37
     - 28.46
   * - baseband form against the carrier form at 125 kHz (dB)
     - 0.001
     - 0.001
     - 0.002
   * - transistor gain at 125 kHz, high range (dB)
     - 29.13
     - 30.00
     - 28.09
   * - model gain at 125 kHz, low range (dB)
     - 9.90
     - 11.07
     - 8.58
   * - transistor gain at 125 kHz, low range (dB)
     - 9.63
     - 10.78
     - 8.32
   * - gain_error_db, worst of both ranges (limit 1 dB)
     - 0.36
     - 0.37
     - 0.37
   * - rms error of the band-pass fit, high range (dB)
     - 0.27
     - 0.27
     - 0.26
   * - ENV - REF at 3 mV, carrier form, baseband form and transistors (mV)
     - 18.8, 18.6, 18.8
     - 25.9, 25.7, 26.0
     - 11.7, 11.7, 11.9
   * - ENV - REF at 2 mV, carrier form, baseband form and transistors (mV)
     - 7.86, 7.82, 7.46
     - 11.0, 10.9, 10.3
     - 4.98, 4.99, 4.83
   * - worst error of the detector conversion over 0.5 to 6 mV (%)
     - 6.3
     - 6.3
     - 6.6

The gain error is the same at every corner because the transistor amplifier's gain droops by about 0.7 dB between 3 and 56 kHz, well inside the band (model/decks/amp.sp at tt_027C_1v80), which a band-pass of two corners cannot follow, so the fit leaves the model about 0.37 dB high at 125 kHz.

Under the planted fault fault_bleed_model (the stage-1 bleed cascode of side P left off its output, the patch of fault_bleed_unit), the model follows the transistors down: model_gain_high_db is 25.24, 26.04 and 24.22 dB at tt, ss and ff against 24.44, 25.25 and 23.35 dB on the transistors, so the row model_gain_high fails at tt and ff (the faulty copy's ``model`` bench, run by sign-off's fault check).

.. list-table:: Fitted parameters
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt_027C_1v80
     - ss_000C_1v62
     - ff_070C_1v98
   * - low corner, high range (Hz)
     - 330
     - 303
     - 354
   * - high corner (two poles), high range (kHz)
     - 328
     - 332
     - 310
   * - input noise at INP - INN (nV/rtHz)
     - 244
     - 221
     - 281
   * - detector charge, discharge time constant (us)
     - 15.6, 22.4
     - 15.0, 24.2
     - 16.7, 21.1
   * - slicer delta against AVG (mV)
     - 5.14
     - 5.42
     - 4.82
   * - k
     - 0.177
     - 0.173
     - 0.180
   * - averaging time constant (ms)
     - 2.10
     - 2.12
     - 2.14
   * - tail cut step (mV)
     - 17.3
     - 16.9
     - 17.8
   * - peak release between 30 and 5 mV (mV/us)
     - 0.065
     - 0.046
     - 0.178
   * - slicer output rise, fall time constant (us)
     - 29.1, 56.7
     - 28.6, 57.3
     - 29.4, 54.6

Note that k, fitted on a 20 mV step, is about 0.18, below the 1/4 that the averaging ladder's unit count gives. An earlier form of the slicer deck, which held ENV 60 mV above REF, gave 0.11 at tt_027C_1v80, so k falls as ENV rises, as the ladder's MOS resistors would make it. The model takes k as a constant, fitted near the levels of ENV - REF that words at 2 to 4 mV reach.
The delta on a ramp of 16 uV/us includes the slicer's rise delay times the ramp, about 0.3 mV.

Wake records
------------

Words reach the baseband form of the model as the field of the chain benches' wake word, 1 when the carrier is on, with 1 us edges.
The coil of benches/stimulus.spice, tuned to the carrier with a Q of 20 and an EMF of peak/q, gives INP - INN a carrier amplitude that follows the field times peak through one pole of 2 q/(2 pi 125 kHz), 50.9 us.
This is the coil's response near its resonance, in which the part of the tank's ringing at twice the carrier is left out.
The amplifier's input noise is a pair of trrandom sources at INI and INQ, each a new Gaussian value every 4 us, held in between, with a sigma of density/sqrt(4 us) (122 uV at tt_027C_1v80).
A carrier n(t) = nI cos(w t) - nQ sin(w t) built from them has the one-sided density near 125 kHz that the .noise figure of the transistor amplifier gives at the same corner (244 nV/rtHz at tt_027C_1v80), and tests/test_wake_count.py checks this on a synthetic record.
The density falls as sinc^2 of the offset from the carrier times 4 us, 0.02 dB low at 10 kHz, about the detector's bandwidth.
trnoise is not used because its values do not repeat with the seed in ngspice 45.
The largest time step is the same 4 us.
Each deck has its own fixed seed, so every run repeats.
Because ngspice devices are silent in a transient, every figure below is an estimate from .noise.
A word starts every 6 ms and an eighth of a clock period, so successive words walk through the eight phases of the 16 kHz clock of the one correlator.
A word is found when WAKE rises between 3 and 5 ms after its start. Every other rise of WAKE is a false wake.
Every deck sets minbreak to 1 ps, so that no step after a breakpoint is shorter than a rounding step of the time (doc/failures.rst, "Model wake deck stalled in d_cosim"), and model/model_wake.py refuses a deck longer than about 8 s, past which 0.1 ps spans fewer than 100 rounding steps.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - model_wake at tt_027C_1v80 (model, baseband form, detector fitted from six decks), 1000 words at 2 mV in eight decks of 125
     - 1000 wakes, 0 missed (0 %), 0 false wakes, against the stretch limit of 1 % missed. 539 s of processor time, fits included, and 4.7 min on two cores (MODEL_JOBS=2).
   * - model_wake at tt_027C_1v80 (model, carrier form with the input noise held 0.5 us a value, detector fitted from one deck), before the baseband form
     - 1000 wakes, 0 missed (0 %), 0 false wakes, in 22 or more minutes of processor time.
   * - make false-wakes: model_false_wakes at tt_027C_1v80 (model, carrier form), 10 s of input noise alone in twelve decks
     - 0 false wakes. Not rerun on the baseband form.

Co-simulation stress
--------------------

``make cosim-stress`` runs the bench model_cosim_stress of model/records.toml (model/cosim_stress.py) at tt_027C_1v80.
It fits the parameters once, then runs 24 model_wake decks of full length, 125 words at 2 mV in 0.75 s, each with every fitted parameter scaled by its own factor within 1 +- 1 % and its own noise seed.
A deck passes when it runs to its end and d_cosim never reports a time no later than its own ("XSPICE time is behind vtime"), which is the mark of a step of no length.

Sensitivity
-----------

``make sensitivity`` sends 200 words at each amplitude through the model at tt_027C_1v80, in eight decks an amplitude, and plots the missed share in doc/sensitivity.png.
The table and plot below come from the carrier form with the detector fitted from one deck, and have not been rerun on the baseband form.
It runs the bench model_sensitivity of model/records.toml, which includes signoff/wake.toml and is outside CI.
``make false-wakes`` runs model_false_wakes of the same file.
Both take JOBS decks at once (3 by default).

.. list-table:: model_sensitivity at tt_027C_1v80, model, 200 words a point
   :header-rows: 1
   :widths: 25 25 25 25

   * - Peak at INP - INN (mV)
     - Wakes
     - Missed
     - False wakes
   * - 1
     - 0
     - 200 (100 %)
     - 0
   * - 1.5
     - 0
     - 200 (100 %)
     - 0
   * - 1.75
     - 197
     - 3 (1.5 %)
     - 0
   * - 2
     - 200
     - 0 (0 %)
     - 0
   * - 2.5
     - 200
     - 0 (0 %)
     - 0
   * - 3
     - 200
     - 0 (0 %)
     - 0
   * - 4
     - 200
     - 0 (0 %)
     - 0

.. image:: sensitivity.png

The model misses every word at 1.5 mV, 3 of 200 at 1.75 mV and none from 2 mV up, so at typical its threshold lies near 1.75 mV, about 4.6 dB below the 3 mV at which the transistor chain must wake (the row wake_3mv).
ENV - REF on the model is 1.8 mV at 1 mV and 7.8 mV at 2 mV (model bench at tt_027C_1v80), either side of the slicer's 5.1 mV delta.
These records were made once and are not rerun by CI.
