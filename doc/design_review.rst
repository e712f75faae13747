Design review
=============

This table keeps the faults that the review of the plan found, with the test or run that covers each. The plan's own account of them is its design review, which cites the architecture by section. A cover marked "not yet" names the part of the work that adds it, and the part stands as a row of ``signoff/pending`` until then.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PTAT-biased error amplifier spreads the unity-gain frequency by 2.5 times; at ff with low resistance, 125 C and 10 uA the phase margin is about 22 degrees.
     - serious
     - Tail current from Vref across res_high_po and a 20 uA res_high_po divider, so both gm scale as 1/(R T).
     - In part. The error amplifier's tail is Vref across RBIAS (Regulator, Error amplifier and top cell). The phase_margin and psrr_1k rows pass on the schematic at every corner, temperature, supply and load (worst 46.0 degrees and 50.0 dB). The window search of ``dibsize/window.py`` with its empty-window test (``tests/test_erroramp.py``) exists, and it refuses the drawn size (pending unbuilt:size:window).
   * - 2
     - The kit's res_xhigh_po is noiseless and temperature-flat in ngspice, so an LNA prediction that includes the load noise misses by 43 to 60 %.
     - serious
     - The compared prediction is the 8kT gamma/gm term; the load term is reported beside it; the regulator uses no res_xhigh_po.
     - ``tests/test_xhigh_po_noise.py`` on the one-resistor case ``tests/cases/xhigh_po_noise.spice``, the noise row of ``dibsize compare lna`` (LNA proof, Comparison), and the fault lna_noise_factor of ``signoff/ldo.toml`` with ``tests/test_lna.py``. The regulator's three cells use no res_xhigh_po.
   * - 3
     - A [[rebuilt]] entry that compared the parameter file with itself could never fail, and a fault's rebuild could undo its own patch.
     - serious
     - CI writes a fresh sizing to build/size only; netlists and layouts are built from the committed include.
     - In part. The Makefile builds every netlist and layout from the committed ``xschem/ldo_params.spice`` and nothing in CI writes to ``xschem/``. The [[rebuilt]] entry of ``signoff/ldo.toml`` holds that file equal to the fresh sizing of ``dibsize size ldo``, and a changed pass_fingers failed it in the recorded run (Regulator, Parameter include). The two parameter faults, divider_long and compensation_quarter, run in the sign-off on the whole regulator and are caught (Regulator, Faults). The error amplifier's include is not written by ``dibsize size ldo``, because its window search refuses it (pending unbuilt:size:ldo).
   * - 4
     - The PSRR budget at 1 kHz left 0.2 dB, because both ripple paths add in phase; ss with high resistance and capacitance at -40 C gives 39.6 dB.
     - serious
     - Budget by amplitude: loop gain at least 49 dB at 1 kHz and the reference path at least 56 dB down.
     - In part. The psrr_1k row passes on the schematic with 50.0 dB at worst, and the loop gain at 1 kHz is printed by the ac bench and held to the loop model by ``dibsize compare ldo``. The prediction of the PSRR at 1 kHz drives vref with the bandgap's predicted ripple and holds within 1.65 dB at the compared points (Regulator, Predictions).
   * - 5
     - During a 10 us ramp to 5.0 V at -40 C, Cc drags vout to about 3.2 to 3.5 V.
     - serious
     - A power-on hold and a tail boost while the feedback exceeds Vref.
     - The startup bench ramps vin in 10 us at 10 uA and 1 mA, and the rows vout_peak and vout_startup pass on the schematic at every corner, -40 C and 125 C and both supplies (peak at most 1.793 V). Vout approaches its final value from below, because the hold is released while Vref is still low, so no tail boost is needed for the start-up (Regulator, Start-up). The boost that the load release needs pulls the pass gate up while the feedback exceeds Vref, and with it the start-up rows keep the same worst figures (Regulator, Steps, Boost).
   * - 6
     - A 10/1 bandgap op amp pair gives sigma(vout) of about 80 mV.
     - serious
     - A 12 mV budget for sigma(vout), a large input pair and large mirrors, and a predicted sigma.
     - In part. The row bg_vref_sigma holds the bandgap's sigma of Vref over 30 samples to its 4.7 mV share, the budget of the third review, and ``dibsize compare ldo`` holds the predicted sigma to it (Regulator, Bandgap). The row's 30 samples give 3.64 mV, but 300 samples give 5.26 mV, past the share, against a prediction of 5.68 mV. ``make mc300`` gives a sigma of vout of 11.4 mV over 300 samples of the top cell's schematic at the fixed seeds and 13.1 mV with another seed (Regulator, Monte Carlo and crossings). ``dibsize/offset.py`` predicts 13.0 mV source by source (Regulator, Offset), and the budget is missed (pending unbuilt:size:offset).
   * - 7
     - The divider fault passed by under a millivolt with short units and a small ratio.
     - serious
     - Units at least 40 um long and a ratio Rtop / Rbottom of 0.5, with Vref at 1.200 V.
     - The divider is drawn with 44 um units and a ratio of 0.500, which the divider_ratio row holds within 0.5 % after extraction. The fault divider_long of ``signoff/ldo.toml`` lengthens the top units by 10 % and must fail spec:vout/schematic.
   * - 8
     - CI would take over 60 minutes on two cores.
     - serious
     - The 1 ms ramp moves to ``make crossings``, fewer ac points, and every bench timed on two cores when it lands.
     - Every bench is timed on two cores, and a whole ``.ci/run`` on two cores took 1831 s, about 31 minutes, with the start-up of the bias generator (Regulator, CI time).
   * - 9
     - The unfiltered bandgap gives about 330 uVrms at vout against 100 uVrms.
     - minor
     - A Vref filter with a corner under 4 kHz and at least 6 pF, and no NMOS switch in the noise path.
     - The noise bench measures the noise_10_100k row, and it is missed at every point, 261 uV to 334 uV against 100 uV, with the reference carrying 82 % to 92 % of the power (Regulator, Noise; pending unbuilt:stretch:noise_10_100k). No fully-on nfet stands in the noise path.
   * - 10
     - No row ran at the typical point, so the datasheet had no typical column.
     - minor
     - Binding project rows at tt, 27 C and 3.3 V.
     - The rows vout_typical, load_regulation_typical, phase_margin_typical and psrr_1k_typical stand in ``signoff/ldo.toml``. Their schematic items pass, and the rows are pending until the top layout exists.
   * - 11
     - With body effect in the NMOS pair, the error amplifier's common-mode margin at fs and -40 C is about 0.03 V.
     - minor
     - A wide input pair deep in weak inversion, a weak-inversion tail, and a checked margin of 0.1 V.
     - ``dibsize/window.py`` checks the common-mode margin of the pair and the headroom of node A, the cascodes and the tail at vin = 2.5 V at every corner and temperature, with a test just past each margin in ``tests/test_erroramp.py``.
   * - 12
     - Load regulation is negative, so a lone maximum is met only by sign.
     - minor
     - Line and load regulation are printed as magnitudes.
     - The dc bench prints line_mv_per_v and load_mv_per_ma as magnitudes, and ``tests/test_regulator_bench.py`` holds both against separate operating points.

The open item of the plan, whether device sizes written as expressions of the parameter include pass LVS as sizes, is settled. signoff reads the ``.include`` of the xschem netlist, evaluates W = pass_w_finger * pass_fingers, and compares the result. A copy of the ldo_pass netlist that pointed at an include with 50 fingers failed LVS with "W=250 L=0.5 in the schematic and W=300 L=0.5 in the layout". The netlists therefore keep the expressions.

Cases of the second review
--------------------------

The second review read the plan and the specification without simulating. Each case was checked with a hand calculation and its rule was written into the description of the block. Case S1 is now held by the bandgap's benches (Regulator, Bandgap). The compensation of case S3 is built and its row is measured. The step bench of case S2 is not built yet, and both cases stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Hand check
     - Rule and row
   * - S1
     - At start-up both bandgap branches can settle at 0.3 V with current only in their parallel resistors, where the op amp's offset alone decides whether the core starts.
     - At 0.3 V a PNP carries about 1e-5 of its current at 0.6 V, so each branch is a resistor of about 1.3 MOhm and the op amp sees equal inputs at any current. The case holds.
     - The start-up pull and the hold stay active until the unfiltered reference passes the detector's threshold, 0.65 V to 0.92 V over the corners. The bandgap_startup bench runs with the op amp offset at plus and minus 4 sigma, held by the rows bg_startup_offset_low and bg_startup_offset_high at every corner, and the fault bandgap_early_release, which releases the hold once the op amp conducts, fails bg_startup_offset_high with vref under 3 mV (Regulator, Bandgap). The regulator's startup bench repeats the case at the top level, and the rows startup_offset_low and startup_offset_high hold vout to at least 1.65 V 300 us after the ramp (least 1.7386 V).
   * - S2
     - A vin step from 2.5 V to 5.0 V in 1 us drives vout above 3.5 V, and no row limits it.
     - Cc of 4 pF at 2.5 V/us needs 10 uA at node A against a 2 uA boost. The case holds.
     - The binding project row step_vout_peak, at most 1.95 V over the supply step and the load release at both loads. The step bench measures it at every corner, -40 C and 125 C, and the schematic passes with 1.870 V to 1.918 V, with the boost on the pass gate. A boost into node A held the peak but left vout as low as 0.34 V after the release, so the project row step_vout_after_release holds vout to at least 1.65 V after the release, and the fault boost_into_node_a, which rewires the boost to node A, must fail it (Regulator, Steps).
   * - S3
     - Miller compensation to node A leaves PSRR at 1 MHz near 2 dB against the 20 dB stretch row.
     - With vout/vin = 1 / (1 + fu/jf + jf/f2), fu = 0.42 MHz and f2 = 0.85 MHz give 1.97 dB at 1 MHz, and f2 = 5 MHz at 1 mA gives 0.2 dB. The case holds.
     - Cc returns to the source of the node-A-side NMOS cascode, with Cc on sense. The psrr_1m row is measured at every point and missed, best 17.0 dB at 10 uA, and three attempts are recorded (Regulator, PSRR at 1 MHz; pending unbuilt:review:psrr_1m_budget).

Cases of the third review
-------------------------

The third review checked the revised compensation with a transistor-level model of the loop. Its cases bind the error amplifier.

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - Case
     - Failing case
     - Rule and cover
   * - R1
     - With Cc on the pass drain, a loop through Cc, the cascode, node A, stage two and the pass device bypassed the probe, which read 102 degrees while a transient oscillated near 12 MHz.
     - Cc hangs on sense in ``ldo_erroramp``, so the probe of the ac bench sees every loop through the output. The ac bench prints a ringing figure after a 5 % load step at each load, and the project row ringing holds it to at most 0.3 at every corner and supply (worst 0.117 on the schematic). The loop model of ``dibsize/loop.py`` reports the local pole pair, and the window search of ``dibsize/window.py`` refuses a damping under 0.5 (pending unbuilt:size:window, where it refuses the drawn size).
   * - R2
     - With cascode compensation, Cc cut to a quarter kept 93 degrees of phase margin in the model, so the compensation fault would not fail.
     - The fault compensation_quarter of ``signoff/ldo.toml`` cuts Cc to a quarter and fails phase_margin_typical with 20.6 degrees against 45. The loop model predicts 21.4 degrees there, and the window search refuses a size whose margin with Cc/4 stays above 40 degrees (``tests/test_erroramp.py``).
   * - R3
     - A 12 mV sigma budget filled the whole window of the Monte Carlo row.
     - The 9 mV budget stands in the plan. The 30-sample row vout_mc_3sigma reads 1.7739 V to 1.8307 V on the schematic at the fixed seeds and misses at other seeds, and ``make mc300`` gives a sigma of 11.4 mV at the fixed seeds and 13.1 mV with another seed, past the budget (Regulator, Monte Carlo and crossings). The predicted sigma of vout is 13.0 mV, with the error amplifier's load mirror, the bandgap and the extra cascode sinks as its largest shares (Regulator, Offset; pending unbuilt:size:offset).

Findings of the fourth review
-----------------------------

The fourth review read release 0.2 as built, and each finding was checked with the project's own benches on a scratch copy. Findings F1, F2 and F5 were repaired in release 0.2, and F1, F4 and F5 are held by the window search of release 0.2 completed. F3 binds the layout steps.

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - Finding
     - Failing case
     - Rule and cover
   * - F1
     - The step rows ran the load release only at the corners' 3.3 V, while it overshoots most at the ends of the supply, and vout's peak reached 1.9543 V at fs, 125 C, 2.5 V.
     - step_vout_peak and step_vout_after_release run at 2.5 V, 3.3 V and 5.0 V, -40 C and 125 C, at every corner (42 points), and ``make crossings`` runs both figures at 27 C at the seven corners and the two crossings of the passives (Regulator, Steps). The boost's full current and threshold are refusals of the window search at all 42 points, and the boost is sized by its equations on each candidate that is judged in full (Regulator, Window search; ``tests/test_boost_size.py``). On the error amplifier that the search sized, both rows are met on the schematic at all 42 points, the peak at most 1.9491 V at ff_rc_low, 125 C, 2.5 V on the supply step and vout after the release at least 1.7407 V (Regulator, Error amplifier and top cell, Rows and results).
   * - F2
     - The loop model finds its least phase margin at 27 C, where no ac row ran.
     - The project row phase_margin_27c holds pm_deg to at least 45 degrees at every corner, 27 C, 2.5 V and 5.0 V, and the ringing row runs at 27 C as well. On the schematic the least phase margin at 27 C is 46.74 degrees at ff_rc_low, 5.0 V, 10 uA (Regulator, Error amplifier and top cell, Rows and results).
   * - F3
     - At a slowdown of 2.2 on the extraction, the rows and faults alone would fill the 60 minutes of CI on two cores.
     - Not yet. The bandgap's layout step measures the slowdown on two cores and projects the total of the top layout (pending unbuilt:layout:ldo). The whole ``.ci/run`` took 2977 s on two cores after these repairs and 1831 s with the start-up of the bias generator, on the schematic rows alone, so the remedies are due with the first extracted rows (Regulator, CI time).
   * - F4
     - A bias that follows the load can turn the mismatch of the sinks into load regulation.
     - The tail, both extra sinks and the cascode bias's return are copies of the one load-following diode nb or of the fixed diode nbf in fixed ratios, so the pair's share of the sinks' current keeps its ratio at every load (Regulator, Bias that follows the load; ``tests/test_adaptive_bias.py``). The window search holds the typical point's load regulation plus 3 times its predicted sigma over mismatch to 2 mV/mA (1.907 mV/mA, sigma 0.625 mV/mA), the prediction of one device is held to a delvto run within 15 % (``tests/test_offset.py``, 0.409 mV/mA against 0.414 mV/mA for MLOADA), and ``dibsize compare ldo`` holds the predicted sigma to the 30 samples of the project row load_regulation_mc, whose samples read at most 1.101 mV/mA on the schematic (Regulator, Offset).
   * - F5
     - The ringing figure read 0 where a fast ring rides on a slower recovery, and the window search refuses the drawn sizes for a damping of 0.326 that the ringing row does not see.
     - The ringing figure is the greater of the rebound and the swing of the first ring after the dip, and ``tests/test_ringing.py`` runs the bench's own section on a ring on a slow recovery (0.806 against 0.805 by hand, where the rebound alone read 8e-5), a clean recovery, an overshoot without a ring and damped rings just either side of 0.3 (Regulator, Error amplifier and top cell, Rows and results). The model's damping was held to ngspice at its worst point before it refused a size (0.326 against 0.321 on the sizes of release 0.2), and the damping of the local pair is a refusal of the window search. On the sizing that the search chose, ``tests/test_damping.py`` holds the model at its worst point, ff, 27 C, 5.0 V, 100 uA, to ngspice within 0.05: the model reads 0.508 and ngspice 0.489, under the refusal's 0.5 (pending predict:ldo:local_damping), while the ringing row reads at most 0.192 (Regulator, Window search).

Findings of the output stage
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Finding
     - Outcome
   * - The plan's "six units over twelve (ratio 0.5)" is Rtop / Rbottom, which gives 1.8 V from a 1.2 V reference. Read as fb over sense, 0.5 would give 2.4 V.
     - The stage bench prints ratio as (v(sense) - v(fb)) / v(fb), which is Rtop / Rbottom, and the divider_ratio row holds it within 0.5 % of 0.500. fb over sense is 0.667.
   * - The plan puts the res_high_po heads under 2 % of a 40 um unit. In the kit's model they are 218 Ohm, 4.2 % of a 44 um unit.
     - The divider fault still moves vout by 57.5 mV from 1.800 V, because the body of a top unit 10 % long adds 494 Ohm (Regulator, Feedback divider).
   * - Magic counts met4 to met3 coupling through the capm plate of the MIM units.
     - The extracted output capacitance reads 4.9 pF above the devices. The cout row is met by the devices alone (Regulator, Sign-off results).

Findings of release 0.2 completed
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Finding
     - Outcome
   * - A 1 us fall of vin to 2.5 V left the bias generator at zero current and vout low.
     - MSTARTREF restarts it at any steady supply, and the row vout_after_fall reads vout 1 ms after the fall.
