Design review
=============

The plan was reviewed before design by reading it against the requirements, and a second set of cases came from a later reading of the plan. The first cut was then reviewed block by block with its sign-off run repeated, and the work that followed it was read against the plan and the locked limits. Each failing case is kept below with its severity, the fix taken, and the test or run that covers it. A case whose cover is a part not built yet names that part, and that part stands in signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - Power-down current at ff_hot counts the bench's 20 uA reference mirror if it shares the macro's supply.
     - high
     - The reference mirror has its own bench supply (benches/fixtures.sp). The figure is the macro's vdd current plus the current into iref, which the bias block opens in power-down.
     - pd bench, row pd_current
   * - R2
     - Wake-up with 30 uA ambient: a weak-inversion offset OTA slews too slowly and the wake-up takes about 5.9 us.
     - high
     - The wake-up acquisition lasts 64 clocks counted from the bias block's ready flag. In acquisition the OTA gets a fixed 8 uA tail, 64 times its 78 dBohm tail, so the 10 pF integrator slews 0.8 V/us.
     - wake bench at every corner and over 8 mismatch samples, rows wake_up and wake_up_mismatch
   * - R3
     - With 5 uA the gain never changes, so counting from the last gain change starts while the offset loop has removed only the ambient.
     - high
     - The link bench counts 127 bits from the later of the last gain change plus 8 clocks and 2 us after the light starts, in a 6.4 us run.
     - link bench, rows link_tt, link, link_bits
   * - R4
     - At 60 dBohm a 450 uA signal puts about 112 uA of common-mode current into each output; a slow common-mode loop lets the input common mode swing 0.45 V and the input tail leave saturation at ss_cold.
     - high
     - A MIM capacitor from the Ri centre tap to the second-stage load gates gives a fast local common-mode path, and the common-mode amplifier trims the level. The input pair is lvt so its tail keeps about 0.2 V with the input 0.22 V low.
     - link bench at 450 uA at every corner; the slow-cold crossing run is listed (crossings)
   * - R5
     - A 1 MHz vpd filter with at most 0.3 V drop needs about 160 pF, too large for MIM.
     - medium
     - The filter capacitor is about 211 pF of NMOS gate in the bias leaf, with 0.9 kOhm, and stays outside the drawn core.
     - psrr bench; the drawn core is listed (drawn_core)
   * - R6
     - Ten link transients at transistor level with d_cosim may exceed the CI time.
     - medium
     - The CPU time of one link run is measured and recorded in the README. The link deck limits its time step to 0.5 ns.
     - README, link bench timing
   * - R7
     - Sticky flags that survive a freeze step the gain at the end of wake-up; a low flag cleared only at a step never clears after a burst.
     - high
     - Flags and their synchronisers are held clear in reset, wake-up and every freeze, and both flags are cleared at the start of each 8-clock window.
     - logic bench (tests/logic/tb_gain_ctrl.sv), row logic_bench
   * - R8
     - Rf and Ri switches on the outputs add about 250 fF and pull the output pole to 1.5 times the loop's natural frequency; NMOS switches near 1.1 V are off at ss_cold.
     - high
     - PMOS switches only. Each Ri branch has two switches at its centre, on the common-mode tap; Rf branches are switched at the input end. The switches of the branches that are off still hang on the outputs through half their Ri, which the bandwidth figures include.
     - ac and loop benches at every corner, rows bandwidth, peaking, tia_stability
   * - R9
     - A plain clock gate passes a runt edge when pd falls with the clock high.
     - medium
     - The kit latch clock gate sky130_fd_sc_hd__dlclkp_1 sits at the clk pin, and pd and rstn pass through a two-flop reset synchroniser.
     - logic bench, 25 power-down releases in each clock phase

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - pd falls while rstn is low and rstn rises 1 us later: an 8-clock freeze after rstn cuts the acquisition short, and the slow loop then takes about 18 us.
     - high
     - Fixed. Every reset, from pd or rstn, ends with the 64-clock acquisition, counted while ready is high and the reset is released, and fast stays high throughout. The bias block has a ready pin. The link bench therefore starts its light 3 us after the logic reset, and gain settling is timed from the light.
     - wake bench with rstn released 1 us after pd (project row wake_up_rstn_late); logic bench, both release orders
   * - C2
     - The power-down current is signed off on a netlist without the clock tree, whose root buffer would draw about 1.9 uA at 25 MHz.
     - high
     - The clock gate is the only cell on the raw clock. Synthesis asserts it, and the flow script keeps the raw clock net out of the tree and of repair and fails if the routed netlist has any other cell on it. The pd bench runs the routed kit cells with each net's extracted wire capacitance.
     - pd bench, row pd_current; flow bench
   * - C3
     - The estimated wire loads of nets between blocks (outp, outn, inn, ocm and the bias and gain lines) sit in botar_core, while the tia leaf also carries its own cw_* loads; once the leaf is drawn, its extraction would count the inner parts twice or drop the outer parts.
     - medium
     - The drawn tia leaf has no cw_* lines, and its extraction gives its own wiring. The loads of nets between blocks stay in botar_core until those routes are drawn.
     - tia configuration (lvs refuses ideal elements in the leaf); botar configuration simulates the extracted leaf

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - Supply rejection 20.1 dB at ff_cold: the output common mode followed vdd at -0.5 dB at 100 MHz, the inputs followed it through Rf, and the dummy, 130 fF off the bench photodiode at the cap corners, turned it into a differential signal.
     - high
     - The common-mode loop drives the stage-2 tails, referred to vss, and the stage-2 loads are biased from a replica on vdd. Stage 1 has PMOS sources and resistor loads to a vss-referenced node, so its common mode no longer follows vdd. The switch wells sit on vpd. The vpd filter has two sections.
     - psrr bench at every corner over 8 samples (row psrr) and its printed decomposition (project rows ocm_ripple_30mhz, ocm_ripple_100mhz, icm_ripple_100mhz, vpd_ripple_100mhz); failure note "Supply ripple in the output common mode"
   * - D2
     - The dark receiver oscillated at about 95 MHz: the slicer kicked back onto the TIA outputs while the offset loop parked it at its threshold.
     - high
     - The toggling came from the bench photodiode, not the slicer: ngspice resolved the reverse current of its kit junction only in steps of about 2 uA, 15 mV at the output at 78 dBohm. The junction was left out of the bench photodiode, which the specification models as 1 pF, a series resistance and the pad. The slicer's own kick was 0.19 mV. Stage 1 is now cascoded and 10 uA of positive feedback after stage 1 gives about 3 mV of hysteresis on outp minus outn.
     - kick bench (project rows slicer_kick and slicer_toggles), hysteresis bench (project row slicer_hysteresis), wake bench data edges at every corner with 0 and 30 uA (project row dark_edges); failure note "Dark toggling blamed on slicer kickback"
   * - D3
     - The offset loop could pull the output only about 16 mV (78 dBohm) and 2 mV (60 dBohm) the other way, against a slicer offset of 5.5 mV sigma.
     - medium
     - One pedestal unit a gain step on the dummy input, 4, 8, 15 and 30 uA from 78 down to 60 dBohm, each degenerated by 0.5 V of res_high_po with a filtered gate, so its noise falls below that of the old 2 uA mirror. The offset amplifier's mirrors are 4 by 4 um.
     - offset bench over 8 samples at tt, ss_cold and ff_hot (project rows offset_residual and offset_integrator); failure note "Offset loop out of range in the dark"
   * - D4
     - Noise 39.3 nA at ff_hot against 40 nA before the drawn input added capacitance.
     - medium
     - Stage-2 tails at a larger overdrive, a smaller compensation capacitor, and the Rf unit centred at tt. The figure on the extracted leaf is in the README.
     - noise bench at every corner on the extracted leaf (row noise); failure note "Noise margin at the fast hot corner"
   * - D5
     - vref reached 1.009 V (ff, 1.71 V) and 1.200 V (ss, 1.89 V), and no crossing run existed.
     - medium
     - vref follows an lvt replica of the input pair's gate-source voltage plus 40% of the supply above it, so it rises where the input pair needs headroom, at the slow cold corners, keeps the stage-2 loads their headroom at the low supply, and no longer moves with the resistor corner.
     - make crossings, recorded in Corner crossings; bias bench (project rows vref_range, vpd_drop and bias_ready)
   * - D6
     - A wake transient took about 6 CPU minutes, 28 of them, 197 CPU minutes in all.
     - medium
     - The long wake runs came from the same junction steps as D2, which kept the time step small. Without them a wake transient takes at most 1.5 minutes, and the whole sign-off of both configurations took 15 minutes on 8 cores in run S2, with about 100 CPU minutes in the receiver's benches. No bench was shortened.
     - README, CPU minutes of each bench in run S2
   * - D7
     - The 60 dBohm step was 2.7 dB off at ff_hot (stretch row).
     - low
     - Rf and Ri are strings of equal units with each switch a fixed share of its branch. The resistor corners alone move the absolute gain by about 1.2 dB, so 1 dB is out of reach without a trim; the best figure is in the README.
     - ac bench (stretch row gain_error); failure note "Gain steps off nominal at the resistor corners"
   * - D8
     - The window flags are clocked by the comparator outputs, which a stock flow treats as clocks or leaves untimed.
     - low
     - hi and lo get clocks of their own in the flow's constraints, and their crossings with clk are bounded by set_max_delay with no hold check, since the flags reach the sequencer only through two-flop synchronisers. The flow's timing script fails on any unconstrained endpoint.
     - flow bench, rows setup_slow, hold_slow, setup_fast and hold_fast

Review of the work orders
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - W1
     - The supply-rejection budget added in phase gave 29.4 dB, not the 36 dB claimed.
     - medium
     - The budget holds the input common mode at -36 dB and vpd 40 dB down at 100 MHz, and both are printed and held as project rows.
     - psrr bench, project rows icm_ripple_100mhz and vpd_ripple_100mhz
   * - W2
     - A 10 to 15 dB cut of the common-mode ripple left the dummy term alone at 30.7 dB.
     - medium
     - The output common-mode ripple is held at -21 dB at 100 MHz and -20 dB at 30 MHz.
     - psrr bench, project rows ocm_ripple_30mhz and ocm_ripple_100mhz
   * - W3
     - The specification asks for a second circuit fault that moves a figure of the model.
     - medium
     - The fault tia_bias_quarter draws the four mirror units of the tia's bias at a quarter of their width. The model, fitted to the faulty block runs, follows the transistors down to 44 MHz at ff_hot (42 MHz on the transistors, run S3) and fails model_bandwidth.
     - model bench, fault tia_bias_quarter
   * - W4
     - A root buffer from the flow's clock tree on the raw clock would draw about 1.9 uA in power-down.
     - medium
     - The tree is rooted at the clock gate's output, the raw clock net is kept out of the tree and of repair, and the flow script fails if any cell but the gate sits on it.
     - flow bench; pd bench on the routed netlist, row pd_current
   * - W5
     - A kick fix alone can leave a smaller dark oscillation, a kick bench from a fixed impedance opens the loop, and the kick budget limits outp minus outn.
     - high
     - The slicer has hysteresis; the kick bench drives the slicer through the receiver's own TIA and compares outp minus outn with the slicer powered down; every corner holds zero dark data edges.
     - kick bench, hysteresis bench, wake bench (project rows slicer_kick, slicer_hysteresis, dark_edges)

Review of the signed-off receiver
---------------------------------

The receiver as signed off in run S3 was read again as at a design review, with its CI repeated on a clean clone and the whole receiver run outside CI beyond its specified conditions. The sensitivity findings, E1, E2 and E9, are answered by a model that counts every term of the decision and by a bench that holds it against the transistors. The circuit that lowers the threshold, the squelch, the supply rejection at three sigma and the two light-transient benches are not built yet, and each stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E1
     - The model's sensitivity, 0.52 to 0.56 uA pp in run S3, was the noise alone, while the noiseless link at tt made tens of errors in 127 bits above 0.53 uA pp, because a bit must also clear half the hysteresis and the offset left at the decision.
     - high
     - The sensitivity is now [(H + 2 abs(V_trip)) / Zt + 2 Q sqrt(i_n^2 + i_s^2)] / (1 - 2 abs(r) - c), each term from a transistor run at that corner (model/sensitivity.py, model/decision.py). With its noise at zero the same equation predicts the noiseless onset at tt, which the link holds within 20%. The honest figure misses the stretch goal of 1 uA pp at every corner; failure note "Sensitivity against its threshold".
     - model bench at every corner (stretch row sensitivity, its terms printed beside it); threshold bench (project rows threshold_above, threshold_below, threshold_bits); make threshold-search, recorded in Noiseless error onset of the link (run T1); signoff/pending row stretch-sensitivity
   * - E2
     - The offset loop nulls the slicer's first stage only, and the stages behind it add their own offsets, with no row on the trip centre.
     - medium
     - The trip bench measures, per mismatch sample, the threshold on outp minus outn against the loop-nulled operating point, and splits it into the loop's residual at s1 and the trip of the stages behind s1. The model takes the worst of 8 samples. Moving what sets the threshold ahead of the sense point is left to the threshold circuit, which brings the row's limit.
     - trip bench over 8 samples at tt, ss_cold and ff_hot (project row trip_centre, printed without a limit); signoff/pending row review-e2-trip-centre
   * - E3
     - A transient has no noise, so the dark-edge row cannot see the chatter that about 0.37 mV rms would cause at the trip points.
     - medium
     - Not built yet: a dark bench with seeded noise, and a squelch where the hysteresis must shrink.
     - signoff/pending row review-e3-dark-noise
   * - E4
     - Supply rejection is set by mismatch, and mean minus 3 sigma over 40 samples at ss_hot is 26.2 dB.
     - medium
     - A decomposition run moved each device by its own one-sigma mismatch and found that every offset which the offset loop leaves across d1p and d1n (the stage-2 pair, tails and loads, the slicer's first pair) turns supply ripple into a differential current, because the stage-1 sources sat near triode at ss_hot. The sources now run at half their current density with the first stage's common mode about 60 mV lower, and the slicer's first pair has four times its area. Over 40 samples the mean minus 3 sigma is 35.0 dB at ss_hot and 34.4 dB at ss_cold (failure note "Supply rejection spread by mismatch"). The tia layout follows, with the compensation capacitor split so that d1p and d1n extract equal.
     - project row psrr_3sigma (8 samples at ss_cold and ss_hot, statistic 3sigma); make psrr-stat, recorded in the README (run P2); tia configuration (drc, lvs, pex)
   * - E5
     - No bench steps the ambient during data.
     - low
     - The ambient-step bench steps the ambient from 0 to 30 uA in 50 ns under 5 uA PRBS7 at 78 dBohm and prints the bits lost and the recovery time. At ff_hot the step's peak stays under the high window, so no gain step brings the acquisition current, the offset loop slews alone and the data has not recovered 6.4 us later. The fix, a fast mode that a one-sign offset enters, is not built (failure note "Slow recovery from an ambient step").
     - ambient-step bench at every corner (project rows ambient_recovery, ambient_clean_bits, ambient_errors_before, ambient_bits_before, ambient_bits_lost printed); signoff/pending rows for ambient_recovery and ambient_clean_bits
   * - E6
     - Woken into live light, the gain waits for the acquisition and settles 3.3 us after the light.
     - low
     - A high window flag may end the acquisition with a step down from its clock 28 on, which the dark wake-up never reaches (failure note "Gain control woken into live light"). The gain now settles 1.80 to 1.92 us after the light. The logic bench covers the new sequence, and the flow routed it again.
     - wake-into-light bench at both amplitudes at every corner (project rows wake_light_settle, wake_light_errors, wake_light_bits, wake_light_settle_release printed); wake bench rows wake_gain_steps, wake_gain_steps_rstn_late and wake_gain_steps_mismatch; logic bench; flow
   * - E7
     - CI took 62 minutes on 8 cores.
     - medium
     - The model bench fits the 78 dBohm step alone in CI, which is the step its rows hold (make model-run fits all four), and traces the sink's range in slow mode only. The wake run ends at 8 us with its settled value from 7 to 8 us, the window-delay ramp ends at its last peak and its bit runs step at 20 ps, each checked at every corner against the untrimmed deck. The link bench keeps its 0.5 ns step, because a 5 ns bound passed the link's own rows but made the link optimistic near its error onset (5 errors at 0.911 uA pp and 0 uA ambient became none). Run S4, .ci/run on a clean clone, took 36 minutes on 8 cores.
     - README, CPU time of each bench in run S4
   * - E8
     - The dark-edge row named the wrong window, and the noise row did not say that it leaves out the shot noise of the ambient.
     - low
     - Corrected in the row and in the README and datasheet, which give the shot noise of 30 uA beside the noise row.
     - project row dark_edges; README and datasheet
   * - E9
     - The offset loop removes the light's own average with a time constant of about 2.4 us, so at the first counted bit the eye's midpoint is still a fifth of the amplitude away, and the eye plot overlaid the unsettled bits.
     - medium
     - The model counts the residual r at the first counted bit, from a burst of the link's light at the figure's own amplitude, as a term of the sensitivity. The eye plot shows the counted bits only. A faster start of the burst is left to the threshold circuit.
     - model bench (residual printed at every corner); datasheet eye figure; signoff/pending row review-e9-burst-start
   * - E10
     - Offset loop low corner 259 kHz at ff, 1.89 V, 0 C with high passives.
     - medium
     - Amplifier tail from a kT/q over res_high_po reference, 165 kHz there.
     - make crossings (run X5); project row aoc_ref_startup; fault missing_startup; failure note
   * - E11
     - No load on outp and outn and no power-up sequence were stated; chosen otherwise, peaking or settling after power-up misses.
     - low
     - Datasheet states both, README the load.
     - datasheet pins and operating conditions; README ports
