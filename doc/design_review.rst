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
