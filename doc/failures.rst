Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix now in place.

Bias mirror ratios set by width
-------------------------------
The first bias block scaled its outputs by width at a fixed length. At tt the 20 nA amplifier reference came out at 11 nA and the 5 nA detector references at 8 nA. A 1/8 pfet carries about half the current per um of a 4/8 one in this kit, so narrow devices do not scale with W. The outputs are now whole units repeated with m, and every output lands within 1% of its design value at the three corners.

vlnggen library name
--------------------
vlnggen names the library after the first ``*.v`` source. With only ``.sv`` sources it wrote a hidden file named ``.so``, and it exits with 0 even when Verilator or g++ fails. The make fragment renames the file and fails when it is missing.

Two d_cosim instances crashed ngspice
-------------------------------------
Two or more d_cosim instances with the default ``irreversible=1`` printed "Duplicate value 1 in cm_irreversible()" and ngspice then stopped on a segmentation fault, even with separate library copies. Each correlator subcircuit now has its own ``irreversible`` value.

One co-simulation library shared by four instances
--------------------------------------------------
The shim that vlnggen builds keeps the last outputs in a static array, so instances that load one library disturb each other. Two of four never pulsed and one stuck high for milliseconds. ``make cosim`` now builds four real copies, since dlopen treats a link as the same library.

Parameter inside the library path
---------------------------------
numparam turned ``{index}`` inside the quoted ``simulation=`` path into a spaced number and dropped the quotes. There are four correlator subcircuits instead of one with a parameter.

d_cosim output delay
--------------------
With the default output delay of 1 ns each output edge cut the step short after the other instances had already run to its end, which gave 36 "XSPICE time is behind vtime" warnings. An output delay of 100 ns removes them.

A missing library passes silently
---------------------------------
A missing or unloadable co-simulation library only prints "d_cosim failed to load simulation binary", and ngspice still exits with 0. The correlator test scans the log for that message. In a chain bench the WAKE outputs then stay low, so the wake rows fail rather than pass.

Amplifier master with no gate driver
------------------------------------
The first carrier-amplifier master left the unit gate line undriven, and the operating point failed on a singular matrix. The gate line is now the IAMP node itself, in a self-biased wide-swing cascode, which also has no start-up loop.

Models end at L = 20 um
-----------------------
Units of L = 32 um stopped ngspice with "could not find a valid modelname", because the kit's models have no longer bin. Each long unit is two devices in series (nfet 0.5/20, pfet 1/16).

Narrow long nfet at ss
----------------------
An nfet of W = 0.42 um and L = 20 um stopped BSIM4 with "Pclm is not positive" at ss_000C_1v62. The unit width is 0.5 um.

Stage-1 pole at 308 kHz
-----------------------
The stage-1 output carried about 94 fF from a W = 8 stage-2 pair, a 0.42/16 coupling resistor whose gate-drain capacitance loaded the stage-2 gate, and four bleed cascodes a side. The stage-2 pair is now W = 4, the resistor devices are 0.42/2 with an m = 8 replica, and each side has one bleed cascode.

Bleed currents off by 2 to 3 %
------------------------------
Cascodes at unequal current density left the unit drains at different voltages, so the bleed ratio drifted and in one trial the stage-1 diode carried 1.45 nA in place of 5 nA. Every unit now has its own cascode, and the pfet master cascode sits near the density of the bleed cascodes.

Gain sigma of 1.64 dB under mismatch
------------------------------------
b rested on two turnaround units and four pfet master units, each a single device. There are now four and eight units, each a stack of two devices, and the 20-sample gain sigma is about 1 dB.

Step of 18.7 dB
---------------
Moving the diode currents shrank the step, through the pair's output conductance and its gm/ID shift with side current. The stage-2 tail ratio is now 14 to 4, with one low-range bleed unit.

Gain over 32 dB at ss
---------------------
A 4/0.5 pfet diode sat in moderate inversion (gm/ID about 22), which spread the gain over 2.3 dB across corners. The diode is now 10/0.5, deep in weak inversion.

Noise analysis with no data
---------------------------
A ``save`` list placed before ``.noise`` left the noise analysis nothing to write, and the deck printed "no data saved". The noise analysis now runs first, then ``save`` and the ``.ac``.

Undefined pi in the coil
------------------------
The coil's inductance used ``pi``, which numparam does not define outside a compatibility mode, and every deck that included the coil stopped. The coil and tank now use the number.

Detector resistors off their replica
------------------------------------
A first detector netlist gave the resistor replica its own gate net in place of IRES, so the gate bias sat at 0 V. IRES is now the replica's drain and gate and the resistors' gate, and the replica carries 5.0 nA with VB at 0.756 V at tt.

Replica gates tied straight to VB
---------------------------------
The follower gates sit about 1 mV below VB because leakage crosses their coupling resistors, and they take the carrier current that the resistors return into VB. The replica gates tied to VB saw neither, so ENV - REF was -0.79 mV at idle and the 3 mV step fell from 18.0 to 16.7 mV. The replica gates now take VB through an identical resistor, and the idle offset is below 0.01 mV.

Averaging node sag from leakage
-------------------------------
The first averaging ladder of the slicer had 16 series devices, and junction leakage of about 0.28 pA a node pulled the average 0.9 mV (tt) to 1.5 mV (ff) below REF. The ladder is now four narrow units of lower resistance, and the sag is 0.4 to 0.6 mV.

Averaging-resistor replica off its level
----------------------------------------
The replica that sets the ladder's gate sat 20 mV above REF with one stack and 40 mV below with another, because its level-shift pair carried unequal currents, and the ladder resistance was off by a factor of 2 to 3. The pair and replica now take whole current units (5 nA each), and the replica sits within 1.4 mV of REF at the three corners.

Slow comparator
---------------
The first comparator took 54 us to trip and 144 us to release, because the first-stage output rose to 0.98 V while ENV was above the threshold and a W = 4, L = 8 second-stage gate loaded it. A diode clamp from D2 to D1 and a W = 1 second-stage device bring the delays to about 22 and 37 us at tt.

Measures that name other measures
---------------------------------
A ``.meas`` with ``at=`` set to another measure stopped ngspice with "Undefined parameter", and ``meas find v(a)-v(b)`` found no such vector. Every bench now measures inside ``.control``, after forming differences with ``let``.

Idle current not printed
------------------------
The idle bench first measured with ``.meas`` cards and then computed from them in ``.control``. In batch mode those results are not vectors, so the figure was never printed. The measures now run inside ``.control``.

Detector tail of 673 us at 20 mV in high range
----------------------------------------------
A saturated stage 2 pumped the detector gates up by about 120 mV through their NMOS coupling resistors. A stack of five units drained that at its saturated current, about 0.125 nA on 1 pF, so the gates took hundreds of microseconds to return and DATA stayed high through the following zero chips. The coupling is now one unit (about 54 MOhm) on 0.5 pF, a corner near 5 kHz, and the gates recover in about 100 us.

ENV held up by its sink alone
-----------------------------
With the faster coupling the 20 mV tail was still 315 us, because ENV sat about 240 mV above REF and only the 5 nA sink on 4 pF pulled it down. Matched nfet diodes on ENV and REF, idling near 0.8 nA, now cut the plateau to about 155 mV and drain it exponentially. The 3 mV step at tt fell from 27.5 to about 24 mV.

Coupling resistor that loaded stage 2
-------------------------------------
A coupling resistor of about 13 MOhm (four units in parallel) recovered fast but loaded the 2.5 MOhm stage-2 output. The gain fell 2.2 dB to 27.6 dB, which would put the mismatch minimum under 26 dB. The capacitor was halved in its place.

Low-range delta against the 20 mV span
--------------------------------------
At 20 mV in low range the detector gives about 8 mV of ENV - REF against a 40 mV delta, so every burst is missed. A low-range delta of 6 mV (IDLT 15 nA) woke at 20 mV at tt but not at ff_070C_1v98, and it stretched the 300 mV tail to 175 us (tt) and 187 us (ss_000C_1v62). A delta of 14 mV (IDLT 35 nA) still missed at 20 mV and gave a 142 to 151 us tail. With any fixed threshold the tail after a strong chip lasts about 51 us times ln(peak / threshold input), so no single delta can both pass 20 mV and cut a 300 mV tail in time. The slicer now holds the peak of ENV and cuts DATA once ENV falls about 15 mV below it, whatever the peak, and the delta is 4 mV in both ranges (see the next entries).

Range change from low to high trips DATA
----------------------------------------
When the switched bleed units turn back on, their drains, open in low range, fall about 130 mV from VDDA and pull the bleed gate line down 28 mV through their gate area for about 100 us. The bleed current then briefly exceeds the side current and both outputs of each stage rise to their clamps in common mode. The detector couplings pass that step to the follower gates but not to the replica, so ENV - REF reaches about 112 mV and DATA is high for about 125 us. The range_toggle bench showed it at every corner. The switched tail and bleed units are now steered into dump cascodes of the same density when off, so their drains move by 16 mV at most. That alone left a 96 us pulse, because the bias block's low-range IDET units were left open in the same way and the switch dipped IAMP by 11 mV and VCM by 42 mV, an error that the bleeding stages multiply about eight times. A dump switch in the bias block steers those units to ground in high range, for 45 nA more supply current, and range_toggle now shows no DATA edge at the three corners.

Measures that fail on a quiet die
---------------------------------
A ``meas ... when`` on DATA fails on a die where DATA never moves, and a failed measure voids the run. The review benches count edges and find trip times with vector arithmetic over fixed windows, which always gives a value.

Tail cut that never tripped
---------------------------
The first peak hold released at 0.1 mV/us (0.2 nA on 2 pF) and a 5 to 2 unit ratio set the cut about 37 mV under the peak. The peak less that step fell below the slow 300 mV low-range tail before ENV did, so DATA fell only at the delta, 199 us after the chip. A 4 pF hold (0.05 mV/us) and a 4 to 3 ratio (about 15 mV) fixed it.

Tail cut applied upstream
-------------------------
Pulling the first comparator stage low still waited on the 5 nA second stage and the current-limited output, which gave a 123 us tail at 300 mV in low range. The cut now pulls DATA itself against the output's 5 nA pull-up, from a 20 nA pair, and the tail is about 110 us.

A strong burst blinded the slicer
---------------------------------
With only the linear release the held peak needed about 3 ms to come down from 165 mV, and in the burst_recovery case (300 mV burst, then a 3 mV word 0.5 ms later, high range) three of five chips were missed and nothing woke. An nfet diode on the hold node, near 0.1 nA at the ENV level and e-fold every 35 to 43 mV above it, releases a strong peak within a chip. The cost is a longer 20 mV tail in high range (49 to 74 us at tt).

Margin measure that passed a failing die
----------------------------------------
The first det_slicer_offset deck found the trip with vector arithmetic. A die with DATA high at idle read a trip at the ramp start, a margin near 0 that the row's bound of 0 mV accepts, and a die that never tripped read the ramp end, a large margin. The margin is now measured by benches/trip_measure.py, which refuses both cases, so such a sample fails the row, and its tests cover them.

First extraction 1.7 dB low
---------------------------
The first drawn amplifier gave 1.7 dB less gain than the schematic at tt. Its metal2 tracks were in alphabetical order, which put OUTN beside O1P (4.3 fF of feedback around stage 2) and INN beside O1P. Each signal track now lies next to its own row with a quiet, low-impedance net between two signals, the stage devices sit over the coupling capacitors, and the plates rise in metal4. The extracted gain is now 0.6 dB below the schematic without wire loads.

Tracks for nets of one point
----------------------------
The layout script first gave every net a metal2 track, even the middle node of two gates on one diffusion, and one such track ran beside G2P. Only nets reached at two or more points now get a track.

Layout not repeatable
---------------------
Two builds of the same device list gave different GDS, because the order of a Python set chose a finger's orientation. A fixed rule now chooses it, and the GDS carries a fixed time stamp.

First drawing against DRC
-------------------------
The first drawing broke implant spacing between islands of one row, licon shape and spacing where the tap ring met the tap rows, li.5 on the unit bridges, and metal1 spacing between via pads of one net. Each row now has one implant rectangle, the ring columns carry no licons, the bridges reach 0.08 um past their licons, and pads of one net closer than the spacing rule are joined.

Stage-1 tail cascode out of saturation at ff
--------------------------------------------
The coil centre tap came from two wide nfet diodes, whose voltage falls about 0.13 V from ss, cold to ff, hot while the tail units' drains rise. The stage-1 tail cascode had -37 mV of margin at ff_070C_1v98. VCM now comes from a copy of the stage-1 pair at its own density over a copy of a tail unit, and the cascode has 227 mV or more.

IRES output at ss
-----------------
The detector's gate stack puts IRES 1.42 to 1.45 V up at ss_000C_1v62, and the self-cascode's triode drop left 28 mV across its top device. IRES now comes from one long pfet with 75 mV of margin.

Detector sinks in low range at ff
---------------------------------
The 50 nA low-range sink pulled ENV to 0.15 V at ff_070C_1v98, which left the ENV and REF sinks 31 mV of margin. The lower gate-level diode is now half as wide, which raises ENV and REF by about 30 mV.

A missing device read as its neighbour
--------------------------------------
When a device named in the headroom deck was not in the netlist, ngspice kept the previous vds and vdsat and printed them under the new name. The deck now clears both before each read, so the measure script fails instead.

Load replica for the replica gate
---------------------------------
A first fix for supply steps gave the detector's replica gate a copy of the stage-2 load, fed 2.5 nA mirrored from VM. The step's charge returning through the coupling resistors lifted VB and VM by about 6 mV, so the copy's current rose about 20 % and its node fell 8 mV short of the outputs' step, and GR had one capacitor for two follower gates. ENV - REF still reached 3.9 to 4.2 mV. GR now takes the step straight from VDDA through the capacitance and resistors of GP and GN together.

Hold released before the detector gates settled
-----------------------------------------------
The replica gate's coupling to VDDA pumps GR to about 1.7 V during the supply ramp, while its resistors have no bias. A first bias-good timer released 0.45 to 0.9 ms after the bias, while REF was still up to 0.2 V above ENV. AVG, tied to the falling REF, ended 36 mV below it, and DATA stayed high from 2 to 6.5 ms (tt, IREF late). The timer now charges 1.5 pF from 1.25 nA and releases 0.9 to 1.2 ms after the bias.

Timer state set by leakage
--------------------------
With a plain inverter on READY the trip point (0.61 V at ss) lay within 0.06 V of READY's level without bias (0.55 V at ss), which leakage sets. HOLD now comes from the XMHP and XMHN comparator, whose trip lies 0.6 to 0.8 V below VDDA, at least 0.3 V above that level.

A one-shot hold
---------------
The bias-good hold only ran at power-up. When IREF was lost after power-up, READY sagged only from 1.80 to 1.73 V, so HOLD stayed low, the stage-2 outputs rose to VDDA, ENV sat 170 mV above REF and DATA stayed high through the loss (tt). At ff HOLD came back late and released 17 us after IREF returned, with a 37 us false pulse. A bias monitor now compares a slow copy of ISLC with a live unit and empties READY whenever the bias falls away, so the hold restarts on every return of IREF.

Wide PMOS cascodes on the stage outputs
---------------------------------------
Eight-times-wider PMOS bleed cascodes (32/0.5) gave the unit arrays their headroom but cost 1.3 dB of gain through drain capacitance on the stage outputs. The cascodes are now 4/0.25, the same width at half the length, which lowers their VSG by 0.12 to 0.16 V.

Clamp replica scaled across width bins
--------------------------------------
Scaling the clamp and its gate replica by W/L (6.72/0.5 and 1.68/0.5) raised CLAMP by only 16 mV of the 110 mV needed, because this kit's pfet threshold depends on the width bin and a 0.42 um device needs about 0.1 V less VSG than a wide one. The clamp and its replica are now narrow 0.42/0.5 devices, with six load replicas.

Coupling corner after the resistor change
-----------------------------------------
With the resistor replica scaled to the 0.42/0.5 resistor geometry (16 replicas) the interstage corner fell to 243 to 292 Hz. The resistors and their replica now share one 3.36/1 geometry, with 11 replicas, and the corner is 366 to 424 Hz.

Sizing script outside its table
-------------------------------
size_carrier_amp.py stopped on L = 0.25 um, which lies outside the swept gm/ID tables. It now reads the slope at L = 0.5 um at the same W/L and says so.

Reference model that never woke
-------------------------------
The correlator's reference counted chip errors with ``$countones`` of an expression. Icarus 13 returns wrong counts there (4 for ``a ^ 16'h356C`` with ``a`` equal to the word, 12 for a function result that holds 8 ones), so the reference never woke and the testbench reported every wake as a mismatch. Both the reference and the testbench now count bits in loops of their own, and no ``$countones`` is used.

Testbench crashed in vvp
------------------------
vvp stopped on a segmentation fault before the first time step when a task declared an automatic queue of its own. The queues the testbench needs are module variables, cleared by the tasks that fill them.

Expected wake edge off by one
-----------------------------
The testbench counted rising clock edges in an ``always @(posedge clk)`` block, and the task that aligns the data waited on the same edge. Which of the two ran first decided the count it read, so expected wake edges moved by one between cases. The clock process now moves the count just before it raises the clock.

Random streams with stray matches
---------------------------------
The first random-stream generator flipped chips of any window within one error of the word, and windows that spanned two planted words could not be moved. One stream held an extra wake (143 seen, 142 expected). Fill chips are now drawn one at a time, so that no window ending in them lies within one error of the word, and a whole stream is drawn again while any other window does.

OpenSTA fanout count crashed
----------------------------
``sta::max_fanout_violation_count`` stopped openroad on a segmentation fault when it was called before any check report in the session. The timing script runs ``report_check_types`` for slew, capacitance and fanout first, and writes the counts after it.

Hold repair on every shift stage
--------------------------------
With 0.25 ns of clock uncertainty on hold as well as setup, hold repair at the fast corner inserted 71 delay cells among 69 flops, and the correlator took 207 cells and 3,143 um2. A hold check compares one clock edge with itself, so edge-to-edge jitter does not apply. Hold now keeps 0.05 ns of uncertainty with the flow's 0.1 ns hold margin, and the correlator takes 139 cells, 2,462 um2 and 3 delay cells, with 0.14 ns of hold slack at the fast corner.

Model conversion fitted to the mid-band gain
--------------------------------------------
The first detector fit scaled the input amplitudes by the amplifier model's mid-band gain (30.7 dB at tt) in place of its gain at 125 kHz (29.5 dB). The model then fed the detector 1.2 dB less carrier than the fit assumed, and ENV - REF came out 20 % low at 3 mV (15.0 against 18.8 mV on the transistors, model bench at tt). The fit now uses the model's gain at the carrier, and the model lies within 6 % of the transistors from 0.5 to 6 mV.

Square-law conversion too shallow
---------------------------------
A conversion of the form g (sqrt(a0^2 + a^2) - a0) cannot rise faster than the square of the amplitude, but the transistor ENV - REF rises as the amplitude to the power 2.1 to 2.3 between 1 and 4 mV, because the amplifier's output expands at large signal. The fit ran to the pure square law and missed the 0.5 mV step by 28 %. The conversion is now a polynomial from the square term to the fourth, fitted on the relative error, with its tangent above the largest fitted amplitude.

Model detector stopped the transient
------------------------------------
The detector model first switched its time constant, the factor of ddt(V(level)), between the charge and discharge values. With input noise the switch toggled every few steps and ngspice stopped with "Timestep too small" on the model's implicit equation at 1.16 ms. The model now switches the rate (V(level) - target)/tau and keeps ddt(V(level)) with a constant factor, and the slicer's output lag is written the same way.

Co-simulation library path in the model decks
---------------------------------------------
benches/correlator.spice names its libraries under $ROOT, which only sign-off's own decks expand. The model's own decks included it as it is, d_cosim printed "failed to load simulation binary" and ngspice ran on with WAKE low. The model decks now take the file with the project's path written in, and a deck run fails when its log holds that message.

Tail cut measured during a fall
-------------------------------
The slicer fit first read the tail cut's step as ENV fell at 0.25 mV/us from 150 mV. At ff_070C_1v98 the held peak released as fast as ENV fell, the cut never acted, and the fit returned 6.6 mV from the comparator's own fall. ENV now drops to 60 mV and stays, the cut holds SLICE low until the peak has released to within its step, and the step is read one comparator delay before SLICE rises (17 to 18 mV at the three corners).

Model wake deck stalled in d_cosim
----------------------------------
With the detector fitted from six decks of one receiver each, in place of one deck holding all six, the fitted parameters moved by under 1 % and one of the eight model_wake decks stopped advancing at 0.28490625 s, a falling edge of the correlator clock. ngspice called the co-simulation again and again at the clock's breakpoint while the co-simulation stood one rounding step later, and the log filled with "XSPICE time is behind vtime" until the bench's time-out. The detector is fitted from one deck again, with which every deck runs to its end at the three corners and in model_wake. The split would have cut the model bench from about 3 minutes to 30 s a corner, and it stays out until the stall is understood, because any change to the fitted parameters or the noise seeds can move a deck onto such a tie.

Steps of no length at the correlator clock's edges
--------------------------------------------------
The d_cosim stall above came from ngspice's breakpoint spacing, not from the co-simulation. ngspice merges breakpoints closer than minbreak, which by default is 1e-10 of the largest step, 5e-17 s in the model_wake deck of 0.5 us steps. One rounding step of the time is 2.8e-17 s from 0.125 s and 5.6e-17 s from 0.25 s, so late in a 0.75 s deck two breakpoints a few rounding steps apart at a falling clock edge stayed apart, and the first step after them, a tenth of their spacing, did not move the time. ngspice then accepted steps of no length, each of which called d_cosim at the time it already stood at ("XSPICE time is behind vtime"). Most edges grew out of it by doubling the step, and a deck stalls where the error estimate over a step of no length holds the step down. With the six-deck fit restored, model_wake decks 0 to 3 at tt_027C_1v80 (carrier form) gave 300 to 730 such calls each, all after 0.236 s, and deck 0 run to 0.2662 s on a library that logs every call showed four calls at 0.26584375 s before the time moved one rounding step. The model_wake decks now set minbreak to 1 ps, and model/model_wake.py refuses a deck longer than about 8 s, where a tenth of that spans fewer than 100 rounding steps. The same deck 0 with minbreak at 1 ps ran to 0.2662 s with no call at or before the previous one. ``make cosim-stress`` (model_cosim_stress at tt_027C_1v80, baseband form, 24 decks of 125 words at 2 mV, every fitted parameter nudged within 1 % and a new noise seed each) ran all 24 decks to their ends with no step of no length, 3000 wakes and no miss or false wake, in 2002 s of processor time (user and system, two cores). The detector is fitted from six decks again.

Noise that did not repeat
-------------------------
The first baseband model_wake deck took its in-phase and quadrature noise from trnoise sources, which ran 30 % faster than trrandom because their values are linear between samples. Two runs of one trnoise deck with the same seed option gave different values in ngspice 45, while trrandom repeated, so a record could not be run again to the same count. The deck uses trrandom values held for 4 us, and model_wake took 733 s of processor time at tt_027C_1v80 on two cores (1000 words at 2 mV, none missed).

Carrier step held at 0.2 us
---------------------------
A larger maximum step was tried to cut the CI time of the carrier benches, since a chain run costs about 2.3 ms of processor time a time point. The trapezoidal rule detunes the coil's tank by about (2 pi f h)^2 / 12 of its frequency, and at Q 20 a step of 0.4 us takes 5 % off the input. With the truncation-error control alone (maximum 1 us, and the trtol of 1 that XSPICE devices impose), chain_3mv at tt_027C_1v80 took steps of about 0.4 us through the carrier, its input peak fell from 2.981 to 2.815 mV and ENV - REF from 19.1 to 16.4 mV (6 ms deck, extracted amplifier). A trtol of 0.3 kept the input at 2.956 mV but rejected one point in five and saved no time. The cost also falls more slowly than the step grows, because the 100 ns edges of the four correlator clocks add about 1.3 points a microsecond at any step. A fixed maximum of 0.25 us was then run against 0.2 us on every carrier bench at the three corners, with the shortened decks (extracted amplifier, other blocks schematic). Every wake count stayed at one on all four correlators, range_toggle saw no DATA edge while idle, and the input fell by 0.6 %, for 10 % less processor time over the 18 runs. At the bottom of the low range, where ENV - REF is smallest (chain_20mv_low at ff_070C_1v98, 5.9 mV), T_up moved from 184.9 to 192.2 us of the 250 us chip and one correlator woke a clock period later, more than that figure's margin allows for a numerical setting. The step stays at 0.2 us, set by the deck parameter maxstep, and the carrier benches use the KLU solver, which gives the same figures about 15 % faster. The table gives each figure at 0.2 us, then at 0.25 us (ENV - REF late in the first burst, wakes on correlators 0 to 3).

=============== ============ ============= ============= =========== =============== ================= ==============================================
Bench           Corner       T_up (us)     T_tail (us)   Input (mV)  ENV - REF (mV)  Wakes             Other
=============== ============ ============= ============= =========== =============== ================= ==============================================
chain_3mv       tt_027C_1v80 87.3 / 87.8   96.8 / 96.4   2.98 / 2.96 19.08 / 18.74   1 1 1 1 / 1 1 1 1
chain_3mv       ss_000C_1v62 77.6 / 77.8   108.1 / 107.7 2.98 / 2.96 26.38 / 25.95   1 1 1 1 / 1 1 1 1
chain_3mv       ff_070C_1v98 103.2 / 103.9 83.8 / 83.3   2.98 / 2.96 12.07 / 11.85   1 1 1 1 / 1 1 1 1
chain_300mv     tt_027C_1v80 17.3 / 17.4   113.8 / 113.9 298 / 297   59.80 / 59.53   1 1 1 1 / 1 1 1 1
chain_300mv     ss_000C_1v62 17.0 / 17.1   119.3 / 119.4 298 / 297   63.23 / 63.08   1 1 1 1 / 1 1 1 1
chain_300mv     ff_070C_1v98 19.2 / 19.2   104.6 / 104.9 298 / 297   55.45 / 55.30   1 1 1 1 / 1 1 1 1
chain_20mv_high tt_027C_1v80 24.5 / 24.7   72.3 / 71.7   19.9 / 19.8 153.99 / 153.88 1 1 1 1 / 1 1 1 1
chain_20mv_high ss_000C_1v62 22.4 / 22.5   79.3 / 79.3   19.9 / 19.7 158.82 / 158.75 1 1 1 1 / 1 1 1 1
chain_20mv_high ff_070C_1v98 28.3 / 28.5   62.5 / 62.5   19.9 / 19.8 143.83 / 143.60 1 1 1 1 / 1 1 1 1
chain_20mv_low  tt_027C_1v80 116.4 / 117.6 55.9 / 55.6   19.9 / 19.8 9.21 / 9.11     1 1 1 1 / 1 1 1 1
chain_20mv_low  ss_000C_1v62 92.4 / 92.9   67.4 / 67.0   19.9 / 19.8 12.97 / 12.83   1 1 1 1 / 1 1 1 1
chain_20mv_low  ff_070C_1v98 184.9 / 192.2 38.6 / 37.2   19.9 / 19.8 5.94 / 5.79     1 1 1 1 / 1 1 1 1
range_toggle    tt_027C_1v80 88.2 / 88.7   97.7 / 97.2                               1 1 1 1 / 1 1 1 1 idle ENV - REF -2.54 / -2.55 to 1.30 / 1.30 mV
range_toggle    ss_000C_1v62 78.5 / 78.9   108.8 / 108.4                             1 1 1 1 / 1 1 1 1 idle ENV - REF -2.32 / -2.33 to 3.50 / 3.50 mV
range_toggle    ff_070C_1v98 104.2 / 104.9 84.8 / 84.2                               1 1 1 1 / 1 1 1 1 idle ENV - REF -3.52 / -3.52 to 1.04 / 1.04 mV
burst_recovery  tt_027C_1v80 91.4 / 91.8   89.0 / 88.7                               1 1 1 1 / 1 1 1 1 DATA tail 213.9 / 213.4 us
burst_recovery  ss_000C_1v62 80.8 / 81.2   100.8 / 100.3                             1 1 1 1 / 1 1 1 1 DATA tail 220.1 / 220.6 us
burst_recovery  ff_070C_1v98 115.4 / 116.0 76.0 / 75.5                               1 1 1 1 / 1 1 1 1 DATA tail 201.2 / 201.6 us
=============== ============ ============= ============= =========== =============== ================= ==============================================

Slow loss of IREF not seen by the bias monitor
----------------------------------------------
The monitor compared a live NG unit with COPY, a diode-held copy of ISLC on 2 pF whose time constant was about 56 us, so it followed any fall slower than that and tripped only near zero. chain_iref_drop with IREF falling linearly to zero over 1 ms from 2.5 ms, 0.5 ms off and back in 10 us, and the 3 mV word at 5 ms (tt_027C_1v80, extracted amplifier, the rest schematic) raised DATA at 2,903 us, with IREF near 12 nA, and dropped it at 3,516 us with no carrier (data_edges_idle = 1, wakes = 1). With a 10 ms fall and no word DATA rose near 9 nA, with ENV - REF at 0.3 mV but AVG 2.3 mV below REF, because the averaging resistors lose their bias while the ladder leakage stays and IDLT shrinks the step with IREF. The monitor now holds the level of the bias on HG, the gate of an NMOS copy on 2 pF that a diode lifts whenever the live current exceeds it and only leakage lowers (0.6 mV/ms at ff_070C_1v98), and PRESENT falls once the live current is below 3/4 of the held copy. In runs with no word the hold then starts 0.3 ms into a 1 ms fall and 2.5 to 3.0 ms into a 10 ms fall at the three corners, with no DATA edge. The rows iref_step, iref_drop, iref_slow and iref_partial (falls to zero in 10 us, 1 ms and 10 ms, and a drop to 30 % for 1 ms) give no DATA edge from the fall to the word, one wake for the word and none before it at the three corners. The monitor adds 0.4 nA to chain_idle at each corner.

Bias monitor held on the PMOS side
----------------------------------
The first held copy sat on a PMOS gate 0.83 to 0.9 V below VDDA, tracked by a PMOS diode whose well is at VDDA. With 0.9 V of source-to-well bias at ss_000C_1v62 the diode needed 0.62 V, which left its node at 0.1 V, at the edge of the live stack's saturation (probe deck with a drop to 30 %, no word). The copy is now an NMOS gate near 0.45 V, where the NMOS diode works from 0.45 to 0.8 V, and its only diffusion on the held node is an n-diffusion in the substrate, so leakage can only lower the held copy.

Bias monitor draining READY at power-up
---------------------------------------
With the ABSENT pull-down taken from the held gate, ABSENT floated for the 0.7 ms that the held copy takes to follow the bias up, leaked high and held READY down. The hold then ended about 1.4 ms after IREF came up in place of 1 ms, and the first burst of the word came out 279 us late (chain_powerup, word at 0.75 ms, tt_027C_1v80). ABSENT is now pulled down by a live NG unit, and T_up is 89.7 us in the same run.

Chain decks that paid the carrier step before the word
------------------------------------------------------
The power-up decks ran at a maximum step of 0.2 us from 0 to 8 or 9 ms, with the word at 3 or 4.5 ms. The step after a breakpoint falls to a tenth of the breakpoint spacing, and each 100 ns edge of the four correlator clocks sets two breakpoints, which doubled the points of a run (101,512 points for 9.5 ms at tt_027C_1v80). The decks now set minbreak to 0.5 us, which merges each pair of clock breakpoints and keeps the word's 1 us edges, and a maximum step of 2 us. On the carrier the step is set by the truncation error, with trtol at 1, where ngspice holds it when XSPICE devices are present. The deck of today's power-up bench, word at 3 ms, gives with the new step T_up of 90.5, 80.1 and 102.9 us and T_tail of 94.0, 103.5 and 81.0 us at tt_027C_1v80, ss_000C_1v62 and ff_070C_1v98, against 88.0, 78.1 and 99.8 us and 96.9, 106.4 and 84.2 us at 0.2 us, with one wake and none early at every corner. With set xtrtol=7 the same deck missed all five bursts at tt_027C_1v80, so trtol stays at 1. The power-up words now start 0.65 ms after IREF is up (first carrier 1.15 ms after), the losses of IREF start from the operating point and their words start 0.6 ms after IREF returns, and every deck stops 4.75 ms after the word's start, 1 ms after the last carrier and past the last possible wake.

Run past its stop time with merged breakpoints
----------------------------------------------
With minbreak at 0.5 us chain_iref_step stopped at 5.64062 ms, past its stop of 5.625 ms, on "Timestep too small ... timestep = 0" at the three corners. The stop fell on a clock edge, and the run went on to the next clock edge and failed there, which fits the XSPICE rule that drops every breakpoint within minbreak of the present time, the stop's own included. The decks then stopped 3 us short of a clock edge. Since the clocks became sines (next note) they set no breakpoint, and the decks stop 4.75 ms after the word's start, on a clock edge, with no failure at tt_027C_1v80.

Correlator clocks as sines
--------------------------
Each corner of a clock pulse is a breakpoint, after which ngspice takes one tenth of the step and builds it up again, so the 100 ns edges of the four correlator clocks cost about a fifth of the points of every chain run, and minbreak could merge only the two corners of one edge. The clock of benches/stimulus.spice is now a sine behind the same 1 kOhm, phased so that its rise passes 0.7 VDDD, where the correlator's input bridge reads a one, at the time the pulse's edge passed it. chain_3mv at tt_027C_1v80 took 30,999 time points and 72.4 s of analysis with pulse clocks and 24,210 points and 50.7 s with sines, with the input peak at 2.981 and 2.980 mV, ENV - REF 19.06 and 19.03 mV, T_up 87.3 and 87.3 us and T_tail 96.8 and 96.8 us, and the four correlators woke 0.15 us after their clock's rising edge as before. A run of every chain bench at tt_027C_1v80 with the sine clocks met every row, and chain_iref_slow took 74 s against 221 s with pulse clocks and minbreak (the first run one of eight at once, the second one of two).


Coil common mode ringing while IREF was absent
----------------------------------------------
chain_iref_late spent 40,600 of its 51,671 time points between 0.1 and 0.3 ms, at steps of 3 to 8 ns, and took 492 s of processor time at tt_027C_1v80, 332 s of it in the first 0.4 ms. In runs of its first 0.4 ms at tt_027C_1v80 (332 s), a trickle of 0.5 nA into IREF (437 s) and a 1 GOhm pull-down on the replica gate (416 s) did not help, gmin at 1e-11 ran longer than the base run and was stopped, and Gear integration took 144 s at 23 Newton iterations a point. In runs of the first 0.25 ms with the schematic amplifier and no correlators (161 s), a 10 GOhm shunt on every node (rshunt) took 4 s and the same run without the carrier amplifier 1.5 s, so the cause lay at the amplifier. The coil's inductance resonates in common mode with the capacitance at INP, INN and VCM near 40 MHz. With no bias only junction leakage loads VCM, and an AC run at VCM gave a 10 MOhm peak at 41.8 MHz with IREF at zero (3.6 MOhm at 39.9 MHz with IREF at 20 nA). The trapezoidal rule rang on that mode, and the step stayed at a third to a tenth of its 25 ns period. The bias block now loads VCM with 200 kOhm of res_high_po in series with a 0.5 pF MIM capacitor, which holds the peak near 200 kOhm in both states and draws no DC current. chain_iref_late at tt_027C_1v80 then took 12,303 points and 276 s, with T_up 90.042 against 90.032 us and T_tail 91.902 against 91.895 us, and chain_powerup 310 s against 376 s, with T_up 89.996 against 89.830 us. At ss_000C_1v62 and ff_070C_1v98 T_up and T_tail of both decks moved by 0.07 us at most, and chain_iref_late at ss_000C_1v62, which had not finished within sign-off's 30 minutes before the change, finished in both clean-clone CI runs after it. The IREF-loss decks now use KLU as the carrier benches do. In chain_iref_step and chain_iref_slow the wake counts held, and T_up at tt_027C_1v80 moved by 0.04 us at most.

Unconverged steps at the start of the supply ramp
-------------------------------------------------
With VCM damped, the power-up decks still spent about 100 s in the first microsecond of the supply ramp, at steps of 0.2 ns with about 24 Newton iterations each. Runs of the first 20 us showed that it needs the extracted amplifier's coupling capacitors between signal nets together with the trtol of 1 that the correlators' XSPICE devices impose. With the supplies a few mV up and no device conducting, the nodes coupled through those capacitors move a few uV between iterations, more than the default vntol of 1 uV. With vntol at 10 uV the first 0.3 us took 576 iterations against 9,543, and the power-up decks set it. chain_powerup took 170 s and chain_iref_late 176 s at tt_027C_1v80, with T_up 90.078 and 90.090 us and T_tail 91.859 and 91.857 us, against 89.996 and 90.042 us and 91.904 and 91.902 us at the default. In clean-clone CI runs with and without it, T_up and T_tail of both decks at ss_000C_1v62 and ff_070C_1v98 moved by 0.05 us at most, with one wake and none early at every corner. The IREF-loss decks start from the operating point, and a vntol of 10 uV gave them no saving, so they keep the default. The run times here come from single runs on one machine, whose speed varied by about 30 % from run to run with the same deck.
