Regulator
=========

The regulator is a 1.8 V low-dropout regulator that feeds the receiver of the structural health monitoring transceiver from a 2.5 V to 5.0 V rail. Its limits are those of ``signoff/ldo.limits.toml``. This page describes the output stage, which is built and signed off, the bandgap, which is held on its schematic, and the rules that the blocks still to be built must keep.

Output stage
------------

The output stage is three cells. Each is drawn in xschem and by a Magic Tcl generator, and both views read the parameter include ``xschem/ldo_params.spice``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - ``ldo_pass``
     - vin, gate, vout
     - one pfet_g5v0d10v5 of 60 fingers, 5 um wide at L = 0.5 um, with source and body on vin
   * - ``ldo_divider``
     - sense, fb, vss
     - 18 unit resistors of res_high_po_2p85, six from sense to fb and twelve from fb to vss, and a dummy at each end
   * - ``ldo_cout``
     - vout, vss
     - 56 unit capacitors of cap_mim_m3_1, 30 um by 30 um, top plate on vout

``dibsize size ldo`` writes the parameter include from the equations of the three sections below. It reads the current of one pass finger from the pfet_g5v0d10v5 table and takes the resistor and capacitor figures of the kit's Magic device generators, which ``dibsize/ldo.py`` holds.

Pass device
~~~~~~~~~~~

At the least input of 2.5 V the pass device has 0.7 V between source and drain. The pass driver must bring the gate down to 1.0 V, so the device carries the load at a source-gate voltage of 1.5 V. The stage bench holds it to at least 1.5 mA there, which covers the 1 mA load and the 20 uA divider current.

The weakest point is the sf corner at -40 C. One finger of 5 um at L = 0.5 um carries 36.7 uA there in ngspice (``tests/cases/pass_finger.spice`` at vdd = 2.5 V). The sizing reads 35.8 uA from the table, which holds VSD = 0.5 V and 1.0 V and interpolates between them. The table value is 2.4 % low, within the limit that the tables are held to off the grid (gm/ID tables, Checks), and errs towards more fingers. ``tests/test_ldo_size.py`` holds the two figures together.

The sizing adds 40 % to the 1.5 mA floor for the pass driver's headroom and the wiring drop, which needs 2.1 mA or 59 fingers, and rounds the count up to whole rows of 20 fingers. The device is drawn with 60 fingers (300 um), which give 2.20 mA on the schematic and 2.145 mA after extraction, 43 % above the floor. A floor that needs 61 fingers adds a fourth row. The minimum length of the 5 V device is kept, because the pass device needs current and not output resistance.

The fingers are drawn in three rows of 20 inside an n-tap guard ring on vin. Sources and drains are strapped in metal1 and collected on metal2 stripes into a vin bus on the west side and a vout bus on the east side, on metal2 and metal3.

Feedback divider
~~~~~~~~~~~~~~~~

The regulator sets vout = Vref (1 + Rtop / Rbottom). With Vref trimmed to 1.200 V, a 1.8 V output needs Rtop / Rbottom = 0.5, which six units over twelve give. A ratio of 0.5 is also what keeps the divider fault visible (Design review, finding 7).

The divider current sets the least current in the pass device and is budgeted at 20 uA at 1.8 V, so the chain is 90 kOhm, or 5 kOhm a unit. The kit gives res_high_po_2p85 a sheet resistance of 319.8 Ohm and 194.8 Ohm for its two heads, so a 5 kOhm unit is 42.8 um long. The sizing rounds the length up to a whole step of 2 um, so that the current stays within its budget, and keeps it at least at the 40 um floor of the plan. The units are 44 um long.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
     - ngspice, tt, 27 C
   * - unit resistance at 44 um
     - 5132 Ohm
     - 5155 Ohm
   * - divider current at 1.8 V
     - 19.5 uA
     - 19.4 uA
   * - Rtop / Rbottom
     - 0.500
     - 0.500

The ngspice column is the stage bench run by ``tests/test_stage_bench.py`` on the schematic netlists. The heads take 4.2 % of a unit in the kit's model. A top section 10 % longer adds 9.6 % to Rtop and raises vout by 57.5 mV, from 1.800 V to 1.858 V, which is past the 1.854 V limit of the vout row.

The units stand in one row at a pitch of 3.33 um, with the active units interleaved in the order B T B six times, so that a gradient along the row leaves the ratio unchanged. Neighbours are joined by metal1 at the heads, longer links run on metal2, and a p-tap ring on vss surrounds the row.

Output capacitor
~~~~~~~~~~~~~~~~

The specification puts 100 pF on chip. A 30 um square unit of cap_mim_m3_1 gives 2.0 fF/um^2 x 900 um^2 + 0.19 fF/um x 120 um = 1.823 pF (1.818 pF in the kit's model). 100 pF needs 55 units. The sizing places them in the smallest array that is square or has one column more than rows, which is 8 by 7 units, 101.8 pF. The 56th unit is needed in the kit's model, where 55 units give 99.99 pF. A capacitance that needs 57 units takes an array of 8 by 8.

The cell uses met3, capm, via3 and met4 only, so the area under it stays free for the other cells. Each column of top plates is filled into a solid met4 column, and two met4 bars join the columns. The vout pin runs along the south edge on met4. The bottom plates form one met3 sheet, with the vss pin on the west edge. The cell is 263.28 um by 232.2 um.

Parameter include
~~~~~~~~~~~~~~~~~

``dibsize size ldo`` writes the include to ``build/size/ldo_params.spice``, and with ``--accept`` to the committed ``xschem/ldo_params.spice`` as well. The netlists and layouts are built from the committed file. A [[rebuilt]] entry of ``signoff/ldo.toml`` holds it equal to the fresh sizing that ``make size`` writes, so a committed value that the equations do not give fails the sign-off, and a fault that patches the committed file is not undone by a rebuild.

The entry was tried once on a copy of the repository in which pass_fingers was changed from 60 to 80 in ``xschem/ldo_params.spice``. There ``signoff run signoff/ldo.toml --only rebuilt`` reported ``fail xschem/ldo_params.spice: differs from build/size/ldo_params.spice`` and ended with ``SIGNOFF FAIL ldo (not signed off): 0 passed; failed: rebuilt; not run: lock, drc, lvs, pex, lef, spec, goals, faults``.

The include holds the output stage only. The parameters of the bandgap and the error amplifier come with those blocks (pending unbuilt:size:ldo).

Stage bench
-----------

The bench ``xschem/stage_tb.sch`` places the three cells and prints four figures. Its input supply is {vdd}.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Measured as
   * - pass_ma
     - mA
     - drain current of ldo_pass with the gate at vdd - 1.5 V and the drain at vdd - 0.7 V
   * - divider_ua
     - uA
     - current into sense at 1.8 V
   * - ratio
     -
     - (v(sense) - v(fb)) / v(fb), which is Rtop / Rbottom
   * - cout_pf
     - pF
     - imaginary part of the admittance between vout and vss at 100 kHz

``tests/test_stage_bench.py`` holds each figure to a second figure on the schematic at tt, 27 C and 3.3 V. The divider current and ratio are held to the sizing's equations within 2 % and 0.2 %, the capacitance to its equation within 2 %, and the pass current to 60 times a one-finger run (``tests/cases/pass_finger.spice``) within 2 %.

Sign-off results
----------------

The table gives the figures of the sign-off run of ``make test`` on a clean clone of the repository (build/signoff/ldo/spec/table.md of that run). Every row is simulated on the netlists that Magic extracts with wire resistance and capacitance.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range
   * - pass_current
     - at least 1.5 mA
     - 2.145 mA
     - sf, -40 C, 2.5 V
     - 2.145 to 5.760 mA
   * - divider_ratio
     - 0.4975 to 0.5025
     - 0.5005
     - ff with low resistance, -40 C, 2.5 V
     - 0.5003 to 0.5005
   * - cout
     - at least 100 pF
     - 106.67 pF
     - tt
     -

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC (Magic and KLayout)
     - LVS
     - Area
     - Wiring capacitance
   * - ldo_pass
     - clean
     - 1 device, 3 ports match
     - 478 um^2
     - 167 fF, 1300 resistors
   * - ldo_divider
     - clean
     - 20 devices, 3 ports match
     - 3514 um^2
     - 51 fF
   * - ldo_cout
     - clean
     - 56 units merged to one device, 2 ports match
     - 61134 um^2
     - 5619 fF

Two effects of Magic's extraction are worth knowing when these figures are read.

* The extracted output capacitance is 4.9 pF above the 101.8 pF of the devices. Magic counts coupling from met4 to met3 through the capm plate, which lies at the vout potential; a lone unit extracts 79 fF of such coupling beside its 1.82 pF device. The cout row is met by the devices alone.
* The resistance that Magic extracts in ldo_pass lowers the pass current by 1.6 %. At tt, 27 C and 3.3 V the extracted stage carries 3.94 mA against 4.00 mA on the schematic (``signoff sim signoff/ldo.toml stage --corner tt``, with and without ``--schematic``). No second extractor was run.

Bandgap
-------

The cell ``ldo_bandgap`` (``xschem/ldo_bandgap.sch``) is a current-mode PNP bandgap of 5 V devices only. Its figures are held by the project rows bg_* of ``signoff/ldo.toml`` on the schematic, and the rows stay pending until the cell is laid out (release 0.3).

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vin
     - input supply, 2.5 V to 5.0 V
   * - vss
     - ground and substrate
   * - vref
     - filtered reference, 1.200 V at tt and 27 C
   * - hold
     - high while the start-up circuit holds the core, for the error amplifier's power-on hold

Design
~~~~~~

An op amp forces equal voltages on node a, which carries one pnp_05v5_W3p40L3p40 and a resistor R2 to ground, and node b, which carries R1 in series with eight such PNPs and a second R2. Each branch then carries I = VBE / R2 + VT ln 8 / R1, about 1.17 uA at 27 C, and a third mirror branch drives it into R3 to give the reference. All resistors are res_high_po.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - core
     - Q1, eight PNPs for Q2, R1, two R2 and R3
   * - mirror
     - a master diode and three mirror devices of pfet_g5v0d10v5, each with a res_high_po source resistor, and pfet cascodes on the three outputs
   * - cascode bias
     - an nfet source follower from the mirror gate, whose sink mirrors the op amp's load
   * - op amp
     - a pfet_g5v0d10v5 input pair with its bodies on its sources, an nfet load with source resistors, and a second stage that sinks the master diode's current
   * - compensation
     - five 30 um units of cap_mim_m3_1 on the first stage's output
   * - loop probe tie
     - RLOOPTIE, a res_generic_m1 of 1 um by 1 um, about 0.12 Ohm, from the first stage's output to the second stage's gate
   * - start-up and hold
     - a detector nfet with its gate on the unfiltered reference, a weak pull-up mirrored from the core, a 0.2 pF kick capacitor from vin, and two nfets that pull the mirror gate down through 1 MOhm and the cascode gate to ground while held
   * - Vref filter
     - res_high_po_0p35 and four units of cap_mim_m3_1, with its corner at 3.9 kHz

The source resistors drop 0.35 V and reduce the mismatch of each mirror device by 1 + gm Rs, about six times. The cascodes keep the mirror outputs at one source-drain voltage, so that vin reaches vref only through their much smaller output conductance; without them PSRR at 1 kHz was 46 to 53 dB at 5.0 V. Their gate follows the mirror gate from a source follower and falls to ground at the lowest supply, where the cascodes are not needed. A cascode of L = 2 um lost 12 % of its current to impact ionisation at ff and 5.0 V, so the cascodes use L = 8 um.

Start-up and hold
~~~~~~~~~~~~~~~~~

While vin ramps, the kick capacitor raises hold, the pull-down nfets turn the mirror and the cascodes on, and current flows into the core. The detector nfet, whose gate is on the unfiltered reference, releases hold only once the reference passes its threshold at the pull-up's 0.12 uA, which the nfet_g5v0d10v5 table puts at 0.80 V at tt and 27 C, 0.92 V at ss and -40 C and 0.65 V at ff and 125 C. Below that point both branches of the core can carry current in their R2 alone, where the op amp sees equal inputs at any current and its offset decides whether the core starts (Design review, case S1). After the release the pull-up draws about 0.1 uA through the detector. The pull-down is limited by its source resistor, because a direct pull drove the reference to 2.5 V, and the loop then took the core back to zero current when it let go.

Hold is also the power-up start of the error amplifier's bias generator, whose MSTART pulls the bias OTA's output low while hold is high. Hold does not rise again once the bandgap runs, so the bias generator has its own start-up, MSTARTREF, which works at any steady supply (Error amplifier and top cell, Design).

The bench ``bandgap_startup`` ramps vin from 0 V in 10 us and reads vref 300 us after the ramp, then repeats the run with the op amp's offset at minus and plus 4 sigma, 1.45 mV added to the threshold of one input device. The fault bandgap_early_release moves the detector's gate to the op amp's diode node, so that the hold lets go as soon as the op amp conducts. The core then falls back to no current at every corner, temperature and supply, with vref under 3 mV, and the row bg_startup_offset_high catches it.

Sizing
~~~~~~

``dibsize size ldo`` writes the bandgap section of the parameter include from ``dibsize/bandgap.py``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rule
     - Value
   * - mirror
     - the table's longest length, gm/ID of 14.5 at 1.2 uA from the pfet_g5v0d10v5 table
     - 10 fingers, L = 8 um
   * - mirror source resistors
     - 0.35 V at 1.2 uA
     - 615 um
   * - op amp pair
     - area for 0.24 mV of offset from the kit's 12 mV um threshold mismatch
     - 126 fingers, L = 8 um
   * - op amp load
     - gm/ID of 17 at 0.6 uA, 0.15 V across its source resistors
     - 5 fingers, 530 um
   * - R1
     - 100 kOhm
     - 210 um
   * - R2
     - least drift of Vref over -40 C, 27 C and 125 C, by ngspice on a grid of 50 um
     - 2250 um
   * - R3
     - Vref of 1.200 V at tt, 27 C and 3.3 V, by ngspice
     - 2172 um
   * - Vref filter
     - the fewest units for 6 pF, then the resistor for a corner of 3.9 kHz
     - 4 units, 5630 um
   * - compensation
     - five units, which gave at least 55 degrees of phase margin at every corner in a loop-gain study of the 60-finger draft, where one of 5 pF gave 34 to 55 degrees
     - 5 units

Both simulations run in ngspice on the cell's own netlist, with the rest of the include given as parameters, and take about 30 s.

Rows and results
~~~~~~~~~~~~~~~~

The Vref window follows from the vout row. Vout may lie 54 mV either side of 1.8 V, which is 36 mV at Vref through the divider's gain of 1.5. Two thirds of that, 24 mV, go to the bandgap, and the rest to the error amplifier's offset, the divider's mismatch and load regulation. The window is therefore 1.176 V to 1.224 V.

The figures below are the worst of each row's schematic item over the seven corners, both supplies and the row's temperatures, from ``make signoff`` on this commit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst value
     - Where
   * - bg_vref
     - 1.176 V to 1.224 V
     - 1.1914 V to 1.2015 V
     - sf, -40 C, 2.5 V and ss_rc_high, 27 C, 5.0 V
   * - bg_psrr_1k
     - at least 56 dB
     - 58.3 dB
     - ff, -40 C, 2.5 V
   * - bg_iq
     - at most 9 uA
     - 7.60 uA
     - ff_rc_low, -40 C, 5.0 V
   * - bg_vref_startup
     - 1.176 V to 1.224 V
     - 1.1787 V
     - ss_rc_high, 125 C, 2.5 V
   * - bg_startup_offset_low
     - at least 1.1 V
     - 1.197 V
     - ss_rc_high, 125 C, 2.5 V
   * - bg_startup_offset_high
     - at least 1.1 V
     - 1.161 V
     - ss_rc_high, 125 C, 2.5 V
   * - bg_vref_sigma
     - at most 4.7 mV
     - 4.50 mV
     - tt, 30 samples

Three rows pass with thin margins. At ss_rc_high, 125 C and 2.5 V the hold lets go late, at about 70 us, once the first stage's output has slewed into the compensation capacitor, and the filter has not settled 300 us after the ramp, so bg_vref_startup passes by 2.7 mV. Sigma passes by 0.2 mV, and PSRR by 2.3 dB. The sigma in the table is that of the row's 30 samples before the loop probe's tie was drawn.

The sizing was found over the sign-off runs below. The pair, the output mirror, the mirror of branch b and the load give most of the sigma, and each change that lowers it costs PSRR at 1 kHz or start-up time elsewhere.

.. list-table::
   :header-rows: 1

   * - Pair fingers
     - Other changes from the adopted sizing
     - sigma
     - PSRR at 1 kHz, worst
     - bg_vref_startup, worst
   * - 60
     - mirror sources across 0.3 V, load gm/ID 16.5 with 4 fingers, corner 3.7 kHz
     - 5.44 mV
     - 59.6 dB
     - 1.1761 V
   * - 86
     - as the first, with load gm/ID 17.5 and 7 fingers
     - 4.77 mV
     - 54.6 dB
     - 1.1761 V
   * - 126
     - as the first, with 7 load fingers across 0.2 V and mirror sources across 0.4 V
     - 3.99 mV
     - 53.8 dB
     - 1.1740 V
   * - 86
     - mirror sources across 0.45 V, load gm/ID 16.5 with 4 fingers across 0.2 V, 4 compensation units, corner 3.7 kHz
     - 4.47 mV
     - 54.7 dB, the tail mirror in triode at sf, -40 C, 2.5 V
     - 1.1771 V
   * - 126
     - load across 0.2 V
     - 4.36 mV
     - 49.7 dB, the pair in triode at fs, 125 C, 5.0 V
     - 1.1774 V
   * - 126
     - adopted
     - 4.50 mV
     - 58.3 dB
     - 1.1787 V

The pair's size hardly moves PSRR at 1 kHz (59.6 dB to 59.9 dB at ff, -40 C, 2.5 V for 60 to 126 fingers). The load's fingers do, because the sink of the cascode follower is sized like the load. At 2.5 V the cascode gate sits near 0.1 V, the sink is in triode, and its gate-drain capacitance couples the 0.59 of the vin ripple that reaches the cascode gate into the load's diode node, where the loop reads it as an input offset. Feeding the sink's drain from a copy of the cascode gate without ripple raised PSRR there from 59.6 dB to 73.6 dB. A sink sized apart from the load would lift this limit, and it is not drawn yet.

The op amp's own loop is held by the row bg_loop_phase_margin, at least 45 degrees at every corner, at -40 C and 125 C and at 2.5 V and 5.0 V. The loop runs from the first stage's output y through MSECONDSTAGE, the mirror gate g, the mirrors and the nodes a and b back to the input pair. A bench cannot place a source in series inside the cell, so the cell splits the net between y and the gate of MSECONDSTAGE with the tie RLOOPTIE, and the gate has a net of its own, stage_gate. The tie is a kit device, which Magic extracts from the rm1 layer and netgen compares. The bandgap layout must label y and stage_gate, because the bench reaches both by name in the extracted netlist as well.

The bandgap bench places the voltage source vloop across the tie, from xdut.stage_gate to xdut.y, and the current source iloop into xdut.stage_gate. Both are at dc 0 and ac 0 outside their own runs, so they leave the other figures as they were. With vloop in parallel with the tie, the two nets differ by exactly its voltage, so it injects in series. With its ac at 0 the tie has no voltage across it and carries no current, so vloop carries the whole current of the loop. The run with vloop at ac 1 gives Tv = -v(y) / v(stage_gate). The run with iloop at ac 1 gives Ti as the current that vloop carries back to y over the current that the gate takes, which is the injected current less that of vloop. The bench prints loop_pm_deg and loop_ugf_hz from T = (Tv Ti - 1) / (Tv + Ti + 2), as the regulator's ac bench does, before the drift sweep sets the temperature for the rest of the deck.

The row misses at one of its 28 points on the schematic, with 42.0 degrees at ff_rc_low, -40 C and 2.5 V, where the loop crosses unity at 93.7 kHz. The table gives the phase margin at every point from ``signoff sim signoff/ldo.toml bandgap --schematic --at temp=-40,125 --at vdd=2.5,5.0``. The item bg_loop_phase_margin/schematic stays pending with this figure until the bandgap layout of release 0.3 mends it.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C, 2.5 V
     - -40 C, 5.0 V
     - 125 C, 2.5 V
     - 125 C, 5.0 V
   * - tt
     - 47.0
     - 51.8
     - 63.3
     - 64.6
   * - ss
     - 48.0
     - 51.7
     - 62.4
     - 64.6
   * - ff
     - 46.3
     - 51.7
     - 64.0
     - 64.7
   * - sf
     - 47.1
     - 51.8
     - 63.2
     - 64.6
   * - fs
     - 46.9
     - 51.7
     - 63.9
     - 65.1
   * - ss_rc_high
     - 51.5
     - 55.2
     - 65.4
     - 67.2
   * - ff_rc_low
     - 42.0
     - 47.8
     - 60.7
     - 61.7

The margin is least at -40 C and 2.5 V, and least of all with the low resistors and capacitors of ff_rc_low, where the loop crosses unity at 93.7 kHz against 60.2 kHz at ss_rc_high and 73 kHz to 75 kHz at the others.

The tie's model draws a random number in every run, even where its own variation is switched off, so every mismatch sample of a run that holds the bandgap is drawn afresh. With the tie, bg_vref_sigma reads 3.64 mV against 4.50 mV without it, and the 30 samples of vout_mc_3sigma span 1.7739 V to 1.8307 V against 1.7689 V to 1.8266 V (``signoff sim signoff/ldo.toml bandgap --schematic --corner tt`` and the same for dc, with and without the tie). The figures of the nominal runs move by less than one part in 10^7.

Thirty samples estimate sigma only to about 13 %, one standard error, and the two draws differ by 19 %. ``signoff sim signoff/ldo.toml bandgap --schematic --corner tt --samples 300`` ran the bandgap bench at signoff's fixed seeds with the tie, and the 300 values of vref in its run logs give a sigma of 5.26 mV, past the row's 4.7 mV. The first 30 of them are the row's 3.64 mV. The bandgap therefore misses its 7 mV share of the offset budget at vout (7.9 mV), although the row passes, and the prediction of 5.68 mV lies 8 % above the 300-sample figure. The resizing belongs to the sizing issue's offset budget (pending unbuilt:size:offset). The run took 2 min 38 s on six cores shared with other simulations.

Predictions
~~~~~~~~~~~

``dibsize compare ldo`` first predicts the bandgap's figures and holds them to the sign-off run at tt, 27 C, 2.5 V and at the extremes ss, -40 C, 2.5 V and ff, 125 C, 5.0 V. The prediction solves the core's two node equations for the branch current, with VBE of one PNP from an ngspice characterisation at each corner and temperature, and with the kit's resistor model and its temperature coefficients. The supply current is 5.6 branch currents, for the master, three mirror outputs and the op amp's tail, half a branch in the cascode follower and a tenth in the start-up pull-up. Sigma sums the shares of the pair, its load, the three mirror outputs and the resistors, each the kit's mismatch parameter over the square root of the device area times the sensitivity of Vref from the same core equations.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C, 2.5 V
     - ss, -40 C, 2.5 V
     - ff, 125 C, 5.0 V
     - Limit
   * - Vref
     - 1.2012 V against 1.1997 V
     - 1.1960 V against 1.1949 V
     - 1.1989 V against 1.1971 V
     - 1 %
   * - supply current
     - 6.57 uA against 6.33 uA
     - 6.74 uA against 6.17 uA
     - 6.18 uA against 5.96 uA
     - 30 %
   * - drift over -40 C to 125 C
     - 5.70 mV against 5.64 mV
     - 5.61 mV against 5.66 mV
     - 5.79 mV against 5.62 mV
     - 30 %
   * - noise density at 1 kHz
     - 2484 nV/rtHz against 2305 nV/rtHz
     - 2385 nV/rtHz against 2209 nV/rtHz
     - 2597 nV/rtHz against 2390 nV/rtHz
     - 30 %
   * - start-up time
     -
     - 232.9 us against 231.6 us
     - 258.4 us against 258.3 us
     - 30 %
   * - PSRR at 1 kHz
     - 57.71 dB against 57.08 dB
     - 68.38 dB against 68.36 dB
     - 65.74 dB against 65.73 dB
     - 2.28 dB
   * - sigma of Vref
     - 5.68 mV against 3.64 mV, and 5.26 mV over 300 samples
     -
     -
     - 30 %

The noise prediction takes the noise voltage of Q1 and of the array of Q2 at their predicted currents from a one-device ``.noise`` run, and the op amp pair's noise current from the table's noise sweep at the pair's own finger current. Both pass through the core's offset gain of 12.2, with the thermal noise of R1, and R3 and the filter add theirs. At a given gm/ID the sweep's lone finger can sit at a current where junction leakage sets its white noise, so the pair is not read at its gm/ID.

The start-up time is the regulator's reference model of ``dibsize/transient.py`` (Predictions of the transient and noise benches), run towards the predicted Vref. The hold lets go once the tail current has charged the pair's gate capacitance across its VSG and the core's imbalance at the held current has slewed the compensation node up to the second stage's gate voltage. Until then vref rises towards the detector's threshold with the time constant Rf C, and after it towards Vref with (R3 + Rf) C, since the cascode drives R3 and the filter as a current source. The start-up time ends where vref reaches 99 % of its value 300 us after the ramp, as in the bench. The bench holds it at ss, -40 C and ff, 125 C only, so the table has no typical value.

The PSRR at 1 kHz comes from a small-signal network of the whole cell in ``dibsize/bandgap_psrr.py``, built as the regulator's loop model is. The operating point follows the core's branch current through the mirrors, the op amp, the cascode follower and the cascodes, with each device read from the gm/ID tables, and each device enters the network with its conductances, its capacitances and the slopes of its impact-ionisation current. The PNPs enter with the slope of their characterised VBE, each resistor with half of its capacitance to the substrate at either end, and the compensation and filter capacitors with the kit's unit. The hold's pull-up is drawn with its drain on ground, because the detector holds hold within a few millivolts of it. The network is solved for vref's ripple over vin's at 1 kHz.

Three devices lie past the tables. At 2.5 V the follower's sink carries 0.45 uA with 32 mV from drain to source at tt and 27 C, and 0.05 uA with 0.5 mV at ss and -40 C, below the tables' least vds of 0.1 V. There a device is taken as symmetric. Its current is the saturated current from the source less the saturated current from the drain, both read at a vds of 0.5 V and scaled to meet the table at 0.1 V, and its gate's channel capacitance at 0.1 V is split evenly between source and drain. At ff and 5.0 V the follower's source lies 2.44 V above its body and the cascodes' sources 1.31 V above theirs, past the tables' largest vsb of 1 V. There, and between the tables' three vsb values, a device is read at the neighbouring vsb values with its gate moved by the threshold's shift along a square-root body effect that is fitted to the table's thresholds. The parabola through the three vsb values, which the regulator's model uses, reads the gm of the op amp's load and of its second stage 7 % to 25 % low at their vsb of 0.13 V, and the shift reads it within 5 % of ngspice.

What sets the figure differs from point to point.

* At tt, 27 C and 2.5 V the sink's gate capacitances carry the ripple of the cascode gate, 0.64 of vin's, and that of the sink's own source, 0.28 of vin's, into the load's diode node. The loop reads the current over the pair's gm as an offset, which the core's offset gain of 12.2 carries to vref. Without the sink's capacitances the model reads 70.5 dB.
* At ss, -40 C and 2.5 V the follower carries only 0.05 uA and the cascode gate takes 0.21 of the ripple. The sink's path alone gives 64.7 dB, and the output conductances of the mirrors and of the op amp, which set 73.2 dB at 1 Hz, take part of it back.
* At ff, 125 C and 5.0 V the sink is saturated and carries almost none of the ripple. The mirror gate follows vin, and the impact-ionisation current of the second stage, which leaves its drain for the body, rises by 14 nA for each volt. The second stage's source resistors divide its gm by 3.8, so the compensation node swings 4.1 mV for each volt of ripple to take that current back, and the first stage's current into the compensation capacitor and into its own output conductance sets the offset. Without the substrate current the model reads 71.2 dB. An earlier estimate that left out the source resistors found a third of the swing.

Fed with ngspice's own operating-point values of every device instead of the tables', the network reads 57.04 dB, 68.14 dB and 65.86 dB at the three points, against 57.08 dB, 68.36 dB and 65.73 dB in the bench (scratch scripts, not kept). At the regulator's typical point, tt, 27 C and 3.3 V, where the sink is saturated, the prediction is 76.59 dB against 76.52 dB from ``signoff sim signoff/ldo.toml bandgap --schematic --corner tt --at vdd=3.3 --at temp=27``.

``tests/test_bandgap_psrr.py`` holds the network at tt, 27 C and 2.5 V to a hand calculation of the sink's path alone. The follower's gain into its sink and resistor, the sink's gate current, the pair's gm, the core's offset gain and the filter give 55.9 dB, and the network's ripple is 0.81 of it with 2 degrees between them, the rest being the other paths. The test holds the real part of the ratio between 0.7 and 1.0 and its imaginary part under 0.15, so that a factor of 2 or a reversed sign fails. It also checks that the triode reading meets the table at 0.1 V, that a missing or garbled size, missing tables, and a bench log without a readable psrr_1k_db fail, and that the row's limit of 2.28 dB is met just inside it and missed just past it.

Second checks
~~~~~~~~~~~~~

Each figure that the bandgap bench computes itself is held to a second simulation or a hand calculation at tt, 27 C and 2.5 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second figure
     - Source
   * - psrr_1k_db
     - 57.08 dB
     - 57.11 dB
     - a transient with 100 mV of 1 kHz ripple on vin, ``tests/cases/bandgap_ripple.spice``
   * - noise_1k_nv
     - 2305 nV/rtHz
     - 2307 nV/rtHz
     - the noise at the unfiltered node, 2362 nV/rtHz, and the filter resistor's 305 nV/rtHz through the filter's 0.969 at 1 kHz, ``tests/cases/bandgap_noise.spice``
   * - iq_ua
     - 6.33 uA
     - 6.56 uA
     - 5.6 branch currents of Vref / R3
   * - loop_pm_deg
     - 53.21 degrees
     - 51.37 degrees
     - the loop broken at the tie by an inductor and a capacitor, in a copy of the cell without RLOOPTIE that the test writes, ``tests/cases/bandgap_loop_break.spice``
   * - drift_mv
     - 5.64 mV
     - 5.64 mV
     - the bg_vref row's separate runs at -40 C, 27 C and 125 C

``tests/test_bandgap_bench.py`` runs the first four, and ``dibsize compare ldo`` prints the fifth.

The break takes the gate's 0.82 pF off y, so its loop crosses unity at 60.1 kHz against the bench's 57.3 kHz and reads 1.8 degrees lower. With 0.82 pF added on y the break reads 54.2 degrees. The test holds the two margins within 3 degrees and the two unity-gain frequencies within 10 %. Twice the bench's loop gain gives 23.3 degrees, and half of it 72.1 degrees.

The noise at 1 kHz is 2.3 uV/rtHz, three times the 700 nV/rtHz that the plan expected of an unfiltered bandgap. Most of it is flicker noise of the PNPs, 154 nV/rtHz across Q1 and 121 nV/rtHz across the array at 1 kHz, multiplied by the core's offset gain. The noise stretch row will need a lower filter corner or a quieter core.

Error amplifier and top cell
----------------------------

The top cell ``ldo`` (``xschem/ldo.sch``) joins the bandgap, the error amplifier ``ldo_erroramp``, the pass device, the divider and the output capacitor. The divider is fed from sense, so the loop closes through the sense pin, and the compensation capacitor hangs on sense as well (third review, R1). The top cell has no layout yet, so every row below is held on the schematic (ROW/schematic) and stands in ``signoff/pending`` for the layout.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vin
     - input supply, 2.5 V to 5.0 V
   * - vss
     - ground and substrate
   * - vout
     - regulated output, drain of the pass device, with the 100 pF output capacitor. The rows hold for a load drawn as a current sink that adds no capacitance to vout beyond the output capacitor, and capacitance at the load lowers the phase margin
   * - sense
     - top of the divider and of Cc, joined to vout at the load
   * - vref
     - filtered bandgap output, monitor only

Design
~~~~~~

All devices are 5 V devices with fingers 5 um wide, but for the single narrow gates of MCASBIAS and MSTARTREF. Every size comes from ``dibsize size ldo`` (Window search below) and stands in ``xschem/ldo_erroramp_params.spice``. The cell has five groups.

* Bias generator. A small NMOS-input OTA drives the gate of PMOS MBIAS so that the resistor RBIAS (res_high_po_0p69) carries Vref / R, about 0.5 uA. Copies of MBIAS feed the load-following NMOS bias diode (node nb), the fixed NMOS bias diode (node nbf) and the cascode bias. The OTA's tail is a copy of nbf, so the loop has a second state at zero current. The bandgap's hold signal pulls the OTA output low at power-up through MSTART. At any other time the start-up MSTARTREF takes the loop out of the zero-current state. It is an nfet 0.42 um wide and 8 um long with its gate on vref and its source on r. While the loop rests, RBIAS pulls r towards vss, MSTARTREF conducts, and the PMOS mirror MSTARTDIODE and MSTARTCOPY turns its current into nbf, which gives the OTA its tail. The OTA then pulls its output low and the loop starts. Once r reaches vref, MSTARTREF has no gate drive and the start-up draws only leakage, at most 5 pA in the mirror at 125 C. In a hand deck that held the generator off with switches on o and nbf and released it at 2.5 V and 1 mA, r was back within 34 us to 83 us at seven pairs of process corner and temperature, and vout was in its window 1 ms later. The deck and its operating point runs are not kept in the repository. The gate is narrow because r swings by up to 1.9 V on a supply step, and the gate-source capacitance of a 5 um finger couples enough of that swing into vref to raise vout's peak on the step by about 1 mV.
* Bias that follows the load. A replica of the pass device adds a current to nb that grows with the load, as the next section describes.
* Stage one. An NMOS pair with the feedback on the diode side, NMOS cascodes, and a cascoded PMOS mirror load. The cascode gate is a diode on the tail node, so the pair keeps its drain-source voltage at every corner. Sinks on both cascode sources (MEXTRAD and MEXTRAA) make each cascode carry more current than the pair, which moves the pole of the cascode source above the local loop's crossover. The PMOS load is cascoded (wide-swing, with its drain-source voltage set by a fixed current through RCASCODELOAD) because with the extra cascode current an uncascoded load gave a systematic offset that moved with vin.
* Compensation. Cc, a MIM array, runs from sense to the source k of the node-A-side cascode. C_A runs from node A to vin and damps the local loop through Cc, the cascode, node A, stage two and the pass device.
* Stage two and pass driver. MSTAGETWO drives the NMOS mirror at node c, which feeds the diode MDRIVER at the pass gate, so the pass device is a mirror of ratio K. MBLEED draws a fixed current from node c, so that stage two carries current at the least load. While the bandgap's hold is high, MHOLD pulls node c to vss, which leaves the pass gate at vin.

Bias that follows the load
~~~~~~~~~~~~~~~~~~~~~~~~~~

With a fixed bias, the phase margin at 10 uA wants a small gm1 against Cc, while the damping of the local pair and the loop gain at full load want a large one, and release 0.2 met both with 1 degree and 3 uA to spare. The plan allows three changes (architecture, "As built in release 0.2, and what the tool still owes"). Release 0.2 completed draws the first of them, a bias that follows the load, and leaves the other two out.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
   * - MREPLICA, RREPLICA
     - replica of the pass device (pfet_g5v0d10v5 on the pass gate) with a res_high_po resistor from vin to its source and well; its drain feeds nb beside the copy of MBIAS
   * - MBIASFIXED, MFIXEDDIODE
     - a second copy of MBIAS into its own NMOS diode, nbf, which the load does not move
   * - MCASSINK
     - a sink on nbf at the tail node that takes back the fixed current of the cascode bias diode
   * - MLEVELTRACK
     - a sink on nb at the gate diode of the load cascodes, so that their gate follows the load's VSG

The tail and both extra sinks are copies of nb, so the pair and the cascodes keep their ratio of currents at every load and the mismatch of a sink weighs the same at every load (fourth review, F4). The cascode bias diode sits on the tail node and draws a fixed copy of MBIAS. A sink on nbf of the same size returns that current, so that the pair takes the whole of the tail. A first schematic fed the cascode bias from a second replica instead. The loop model then put the pass gate's signal on the cascode gates and through Cc back onto sense, and the phase margin at 1 mA fell from 45 to 32 degrees at fs, 125 C, 5.0 V, and a 30-sample run of that schematic gave load regulation up to 9.04 mV/mA, because the two replicas' mismatch changed the pair's share with load.

The bias OTA, the bleed at node c and the fixed sink of the load cascodes' level sit on nbf. In the plan's feasibility run an OTA tail on the load-following bias made a loop through the OTA that oscillated at 1 mA, and a level resistor that carried the load-following current squeezed the load cascodes to 0.02 V at 1 mA.

The replica is a few fingers of the pass device's width at a longer gate, with the resistor in its source. A replica at the pass device's length carries a sixtieth of the pass current a finger, far more than the tail needs, and a long replica without the resistor follows the pass device's VSG exponentially, which at 2.5 V, where the pass device needs a larger VSG for the same current, gave three times the current that it gave at 5.0 V. The resistor takes part of the overdrive and narrows that spread. The replica's gate area loads the pass gate, so its length and fingers are chosen by the search.

The pull-down path on the pass gate is not drawn. The plan's feasibility run showed that it must be referred to vout, and that 150 mV of undershoot needs it to rest near 9 uA, which the 45 uA guard band on the quiescent current at 125 C does not leave. The stage-one cascodes are not held under 3 V, because the longer cascodes that the search chose keep their substrate current, and with it the load regulation at 5.0 V, inside the window (Rows and results).

Placement of Cc
~~~~~~~~~~~~~~~

Both placements were simulated with the same cell in ngspice, through a hand netlist of the schematic and the same Middlebrook probe as the ac bench, at six points that include the worst corners (tt 27 C 3.3 V, tt -40 C 2.5 V, ss_rc_high 125 C 2.5 V and 5.0 V, ff_rc_low -40 C 5.0 V, fs 125 C 5.0 V), with the sizing that preceded the final one (8 extra-sink fingers, C_A of 8 units). The scripts of that study were not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Placement
     - Phase margin
     - PSRR at 1 kHz
     - PSRR at 1 MHz
   * - node A (Miller), no C_A
     - 49.4 to 91.5 degrees
     - 38.1 to 48.4 dB
     - -1.7 to 3.6 dB
   * - cascode source, with C_A
     - 47.0 to 66.3 degrees
     - 46.3 to 72.2 dB
     - -2.9 to 11.9 dB

The Miller placement misses the binding psrr_1k row at ss_rc_high, 125 C, 5.0 V, and it holds node A to vout, which case S2 shows drives vout far up on a supply step. The cascode placement meets both binding ac rows and lets node A follow vin through C_A, so it was chosen. Without C_A the cascode placement oscillated, as the plan's model had found, and without the extra cascode current its phase margin at 10 uA stayed near 20 degrees.

Rows and results
~~~~~~~~~~~~~~~~

The dc bench (``xschem/dc_tb.sch``) prints vout at 10 uA and 1 mA, vout_mid at 100 uA, load regulation at the run's supply, line regulation at 10 uA and 1 mA, and iq_ua at 10 uA, each regulation figure as a magnitude. The ac bench (``xschem/ac_tb.sch``) prints pm_deg, ugf_hz, gain_1k_db and gm_db at 10 uA, 100 uA and 1 mA from a double-injection probe between vout and sense, psrr_1k_db and psrr_1m_db at 10 uA and 1 mA, and a ringing figure after a 5 % load step at each load. Like the other benches, it draws the load as a current sink that adds no capacitance to vout beyond the output capacitor, and capacitance at the load lowers the phase margin. The dip is the lowest vout in the 10 us after the step and the final value the mean of the last 5 us. Two figures are taken from the step, and ringing is the greater of them.

* The rebound is the highest vout from the dip to the end of the run, less the final value, over the dip's depth below the final value.
* The swing is taken on the first ring after the dip, with a hysteresis of 5 % of the dip's depth. Its peak is the first maximum that vout then falls below by the hysteresis, and its trough the least value after the peak until vout rises again by the hysteresis or the run ends. The swing is the peak less the trough over the peak less the dip.

For a damped ring about a constant both figures equal exp(-pi zeta / sqrt(1 - zeta^2)), so a monotone recovery reads 0 and a sustained oscillation about 1. The swing also sees a fast ring on a slower recovery, whose rebound stays under the final value. The rebound was kept beside it because a single overshoot that settles without a ring reads lower on the swing, by the factor 1 + rebound. The hysteresis, about 75 uV at 10 uA and 2 mV at 1 mA at the typical point, keeps the tail's slow drift of a few microvolts from counting as a ring, and it hides only a ring whose swing is less than 5 % of the dip. The bench walks the samples from the dip in a loop of the control language, which takes about 0.6 s a load where the walk reaches the end of the run (``clean_recovery.spice`` below). The project row ringing holds the figure to at most 0.3 at every corner, -40 C, 27 C and 125 C, and both supplies.

The project row load_regulation_mc holds load regulation to at most 2 mV/mA in each of the row's 30 mismatch samples of the dc bench, at tt, 27 C and 3.3 V, so that a bias whose branches change their shares with the load cannot turn the sinks' mismatch into load regulation unseen (fourth review, F4). With the bias that follows the load the samples read 0.0007 mV/mA to 1.101 mV/mA, against 0.018 mV/mA without mismatch, and ``dibsize/offset.py`` predicts their sigma (Offset).

The locked phase_margin row runs at -40 C and 125 C, while the loop model of release 0.2 found its least phase margin at 27 C. The project row phase_margin_27c therefore holds pm_deg to at least 45 degrees at every corner, 27 C and both supplies, at the three loads (fourth review, F2). In the run below the least phase margin at 27 C is 50.35 degrees at ss, 2.5 V, 10 uA.

The table gives the worst schematic value of each row over its corners, temperatures, supplies and loads, from ``signoff run signoff/ldo.toml`` on the error amplifier that the window search sized (Window search), with the start-up MSTARTREF, run on eight cores before the commit that records it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - vout
     - 1.746 V to 1.854 V
     - 1.7871 V to 1.8025 V
     - sf -40 C 2.5 V (least)
   * - line_regulation
     - at most 5 mV/V
     - 0.629 mV/V
     - fs 125 C 2.5 V
   * - load_regulation
     - at most 2 mV/mA
     - 0.828 mV/mA
     - fs 125 C 5.0 V
   * - load_regulation_mc
     - at most 2 mV/mA in each of 30 samples
     - 1.101 mV/mA
     - tt, sample 4
   * - iq_125c
     - at most 50 uA
     - 44.90 uA
     - ff_rc_low 125 C 2.5 V
   * - phase_margin
     - at least 45 degrees
     - 48.43 degrees
     - ss -40 C 2.5 V, 10 uA
   * - phase_margin_27c
     - at least 45 degrees
     - 50.35 degrees
     - ss 27 C 2.5 V, 10 uA
   * - psrr_1k
     - at least 40 dB
     - 48.41 dB
     - ff 125 C 2.5 V
   * - ringing
     - at most 0.3
     - 0.192
     - ss -40 C 2.5 V
   * - step_vout_peak
     - at most 1.95 V
     - 1.9491 V
     - ff_rc_low 125 C 2.5 V
   * - step_vout_after_release
     - at least 1.65 V
     - 1.7407 V
     - ff_rc_low -40 C 5.0 V
   * - vout_after_fall
     - 1.746 V to 1.854 V
     - 1.7871 V to 1.7986 V
     - sf -40 C 2.5 V (least)
   * - psrr_1m (stretch)
     - at least 20 dB
     - 2.2 dB (best point 42.2 dB)
     - ff_rc_low -40 C 2.5 V
   * - vout_mc_3sigma (stretch)
     - 1.764 V to 1.836 V
     - 1.7819 V to 1.8192 V
     - tt, 30 samples

At the typical point vout is 1.7997 V, load regulation 0.018 mV/mA, the phase margin 51.4 to 62.1 degrees and the PSRR at 1 kHz 54.7 to 55.6 dB. Every binding and project row is met on the schematic. The guard bands are held on the model, and on the schematic the quiescent current at 125 C (44.90 uA) and the PSRR at 1 kHz (48.41 dB) keep them, while the least phase margin, 48.43 degrees at ss, -40 C, 2.5 V, 10 uA, lies 2.3 degrees under the model's 50.73 degrees at sf, -40 C, 2.5 V and misses the 50-degree band by 1.6 degrees before any extraction. step_vout_peak passes by 0.9 mV at ff_rc_low, 125 C, 2.5 V, on the supply step, where the boost's mirror sets the peak (Equations of the boost). Load regulation fell from 1.751 mV/mA in release 0.2 to 0.828 mV/mA, because the cascodes are 4 um long, so the plan's third change, cascodes held under 3 V, was not needed for the row.

The rebound alone had a blind spot. At 1 mA a fast ring can ride on a slower recovery whose first rebound stays below the final value, and the rebound then reads 0. The swing closes it. ``tests/test_ringing.py`` takes the ringing section from the built bench ``build/benches/ac.spice`` and runs it in ngspice on decks in ``tests/cases`` whose vout is a behavioural source of time, and it fails where the bench has not been built. The hand calculation takes both figures in numpy on the same formula, sampled every 1 ns. The test holds the damped rings to their closed form within 0.002, the first two decks to the hand calculation within 0.005, and the clean recovery under 0.01.

.. list-table::
   :header-rows: 1

   * - Deck
     - Waveform
     - Ringing in ngspice
     - Hand calculation
   * - ``ring_on_slow_recovery.spice``
     - a 2.5 MHz ring on a 3 us recovery
     - 0.806
     - swing 0.805, rebound 6e-5
   * - ``overshoot_without_ring.spice``
     - an overshoot that settles over 3 us
     - 0.326
     - rebound 0.326, swing 0.246
   * - ``clean_recovery.spice``
     - a monotone 3 us recovery
     - 1.2e-4
     - rebound 8e-5, swing 0
   * - ``damped_ring.spice``, zeta = 0.355
     - a 500 kHz ring
     - 0.3033
     - 0.3033
   * - ``damped_ring.spice``, zeta = 0.361
     - a 500 kHz ring
     - 0.2964
     - 0.2964

The section as it stood before the swing, with the rebound alone, read 8e-5 on the first deck. ``signoff sim signoff/ldo.toml ac --schematic --at temp=-40,27,125 --at vdd=2.5,5.0`` ran the bench with the swing at all seven corners, three temperatures and both supplies. No figure moved by more than 0.002 from the rebound worked out from the same run's final_v, dip_v and rebound_v, so no ring was found under the recovery at these points.

.. list-table::
   :header-rows: 1

   * - Load
     - Worst ringing
     - Where
   * - 10 uA
     - 0.116
     - ff_rc_low -40 C 2.5 V
   * - 100 uA
     - 1.9e-4
     - ff_rc_low 125 C 2.5 V
   * - 1 mA
     - 1.2e-4
     - ff_rc_low -40 C 2.5 V

Start-up
~~~~~~~~

The bench ``xschem/startup_tb.sch`` ramps vin from 0 V to the run's supply in 10 us and reads vout 300 us after the end of the ramp, once at 10 uA and once at 1 mA. The load sinks its current above 0.2 V and falls linearly to zero below it, because a current source would drive vout far below ground while the hold keeps the pass device off. Two more runs at 10 uA repeat the ramp with the bandgap op amp's offset at minus and plus 4 sigma, 1.45 mV taken from or added to the delvto of XMPAIRA in the bandgap, which is case S1 at the top level.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Measured as
   * - vout_settled
     - V
     - vout 300 us after the ramp, at each load
   * - vout_peak
     - V
     - the highest vout of the run, at each load
   * - startup_us
     - us
     - time from the start of the ramp to the last instant at which vout is more than 1 % away from vout_settled, at each load
   * - vout_offset_low, vout_offset_high
     - V
     - vout 300 us after the ramp at 10 uA, with the offset at minus and plus 4 sigma

The binding rows vout_startup and vout_peak hold the first two figures. The project rows startup_offset_low and startup_offset_high hold the last two to at least 1.65 V, the bandgap's own case S1 limit of 1.1 V times the divider's gain of 1.5, at every corner, -40 C and 125 C, and both supplies. They hold the start, because the offset itself moves vout by about 27 mV.

Normal start-up
^^^^^^^^^^^^^^^

While vin ramps, the bandgap raises hold, and MSTART pulls the output of the bias OTA to vss. The bias generator then runs far above its normal current. At the twelve points of the table below and 10 uA, the tail carries 7 uA to 74 uA during the hold against 1.6 uA to 2.1 uA once settled, and the input draws up to 2.2 mA, the most at ff, -40 C and 5.0 V. The bandgap lets hold go 44 us to 84 us after the start of the ramp, long after vin has settled. The Vref filter lags the unfiltered reference that the detector watches, so vref is only 0.40 V to 0.70 V at the release. Vout then follows 1.5 times the rising vref and reaches its final value from below. The figure vout_peak therefore equals vout_settled at every point, and the start-up time of 215 us to 282 us is set by the reference.

At 2.5 V MHOLD holds node c near vss, and vout stays near ground until hold falls. At 5.0 V the boosted bias keeps node A about 2.2 V below vin, stage two sources more current than MHOLD sinks, and the pass gate sits about 0.9 V below vin during the hold. Vout rises as hold falls, and at 5.0 V already during the hold, to at most 1.59 V at ff, -40 C and 5.0 V, where the feedback exceeds vref by 0.20 V. It falls back to 1.12 V after the release and then follows vref. In a hand deck with hold fixed at 2.0 V, about its level during the ramp, and vref at 0.3 V for 300 us, vout settled at 1.45 V at ff, -40 C and 5.0 V and lower at the other corners at 5.0 V, so a longer hold does not take vout towards 1.95 V.

The plan expected vout to overshoot while Cc couples node A to the output and the tail carries little current (Design review, finding 5), and it called for a tail boost while the feedback exceeds vref. In this cell Cc hangs on the cascode source k, C_A ties node A to vin, and the loop is released only after the ramp, while vref is still low. The peak is at most 1.793 V, 157 mV under its limit, without a boost, so no tail boost is drawn. The boost that the steps need (Steps, Boost) acts on the pass gate only while the feedback exceeds vref, and with it drawn the start-up rows gave the same worst figures as without it.

Results
^^^^^^^

The figures below come from ``signoff sim signoff/ldo.toml startup --schematic`` over the seven corners, -40 C and 125 C, and 2.5 V and 5.0 V. The figures of the hold and the release quoted above come from a hand deck of the same netlist with the same load at 10 uA, which is not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - vout_startup
     - 1.746 V to 1.854 V
     - 1.7654 V to 1.7934 V
     - ss_rc_high 125 C 2.5 V, 1 mA (least)
   * - vout_peak
     - at most 1.95 V
     - 1.7934 V
     - ff_rc_low 125 C 5.0 V, 10 uA
   * - startup_offset_low
     - at least 1.65 V
     - 1.7926 V
     - ss_rc_high 125 C 2.5 V
   * - startup_offset_high
     - at least 1.65 V
     - 1.7386 V
     - ss_rc_high 125 C 2.5 V

.. list-table::
   :header-rows: 1

   * - Point
     - vout_settled, 10 uA
     - vout_settled, 1 mA
     - startup_us
     - vout_offset_low
     - vout_offset_high
   * - tt -40 C 2.5 V
     - 1.7854 V
     - 1.7854 V
     - 241 us
     - 1.8123 V
     - 1.7585 V
   * - tt -40 C 5.0 V
     - 1.7868 V
     - 1.7861 V
     - 237 us
     - 1.8136 V
     - 1.7598 V
   * - tt 125 C 2.5 V
     - 1.7853 V
     - 1.7851 V
     - 259 us
     - 1.8124 V
     - 1.7581 V
   * - tt 125 C 5.0 V
     - 1.7873 V
     - 1.7861 V
     - 256 us
     - 1.8144 V
     - 1.7602 V
   * - ff -40 C 5.0 V
     - 1.7847 V
     - 1.7840 V
     - 242 us
     - 1.8115 V
     - 1.7578 V
   * - ss 125 C 2.5 V
     - 1.7882 V
     - 1.7880 V
     - 256 us
     - 1.8153 V
     - 1.7610 V
   * - ss_rc_high -40 C 5.0 V
     - 1.7767 V
     - 1.7760 V
     - 268 us
     - 1.8035 V
     - 1.7498 V
   * - ff_rc_low 125 C 5.0 V
     - 1.7934 V
     - 1.7921 V
     - 215 us
     - 1.8205 V
     - 1.7662 V
   * - sf -40 C 2.5 V
     - 1.7814 V
     - 1.7813 V
     - 242 us
     - 1.8082 V
     - 1.7544 V
   * - fs 125 C 5.0 V
     - 1.7882 V
     - 1.7864 V
     - 255 us
     - 1.8152 V
     - 1.7610 V
   * - ss_rc_high 125 C 2.5 V
     - 1.7657 V
     - 1.7654 V
     - 282 us
     - 1.7926 V
     - 1.7386 V
   * - ss_rc_high 125 C 5.0 V
     - 1.7688 V
     - 1.7675 V
     - 281 us
     - 1.7958 V
     - 1.7418 V

The start-up time is given at 10 uA, and at 1 mA it differs by less than 1 us.

The offset of 4 sigma moves vout by about 27 mV either way, and the regulator starts at every point. The rows were first written with the window of the vout row, and startup_offset_high then missed at ss_rc_high and 125 C, by 7.4 mV at 2.5 V and 4.2 mV at 5.0 V, because the reference has not settled 300 us after the ramp there. The same slow settling leaves vout_startup with 19.6 mV of margin at that corner. In the run at 2.5 V the hold lets go 73 us after the start of the ramp, and vref reads 1.1593 V 300 us after the ramp against 1.1808 V 790 us after it. Vout passes 1.746 V 317 us after the ramp and settles at 1.7712 V. The miss lies in the settling of the reference at that corner, and not in the regulator.

One point of the bench, with its four transients, takes 8.3 s on two cores through ``signoff sim`` with no mismatch samples, and the four typical points take 14.5 s. Those times were taken while other simulations ran on the machine.

Noise
~~~~~

The bench ``xschem/noise_tb.sch`` runs ``.noise`` at vout from 10 Hz to 100 kHz, 50 points a decade, at 10 uA and at 1 mA with sense tied to vout. It prints vn_uvrms, the integrated output noise in uV rms, once for each load. It also prints bandgap_uvrms, the integrated noise at vref times the divider's gain of 1.5, as an estimate of the reference's share. The stretch row noise_10_100k holds vn_uvrms to at most 100 uV at tt, ss and ff, -40 C and 125 C, and 2.5 V and 5.0 V.

.. list-table::
   :header-rows: 1

   * - Point
     - vn_uvrms at 10 uA
     - vn_uvrms at 1 mA
     - bandgap_uvrms
   * - tt, 27 C, 3.3 V
     - 288.7 uV
     - 287.8 uV
     - 271.7 uV
   * - ss, -40 C, 2.5 V
     - 272.9 uV
     - 272.5 uV
     - 262.1 uV
   * - ff, 125 C, 5.0 V
     - 306.8 uV
     - 304.9 uV
     - 277.9 uV

The figures come from ``signoff sim signoff/ldo.toml noise --schematic`` at each point. Over the row's twelve points vn_uvrms lies between 260.8 uV at ss, 125 C, 2.5 V and 1 mA and 333.7 uV at ff, -40 C, 2.5 V and 10 uA, so the row is missed at every point.

The reference carries 82 % to 92 % of the noise power at the three points above. Its noise at vref is mostly flicker noise of the PNPs (Bandgap, Second checks), and the filter's corner of 3.9 kHz passes it below the corner. Without the reference's share, about 98 uV remain at tt, 27 C and 3.3 V, and about 130 uV at 125 C. Most of the remainder comes from the extra cascode sinks MEXTRAD and MEXTRAA, the PMOS load and the input pair of the error amplifier. The row therefore needs a quieter first stage as well as a quieter reference.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. The nfets driven by hold are off in normal operation, and the detector MDETECT, which is fully on, drives only hold. In the device summary of ngspice no device gave a negative share at any of the twelve points, and none of these five devices gave more than 0.22 uV. At 2.5 V and 1 mA the pass device runs at 2.5 to 3.9 times its vdsat, so it is in saturation, and vn_uvrms at 2.5 V lies within 1 % of its value at 5.0 V.

``tests/test_noise_bench.py`` runs the bench at tt, 27 C and 3.3 V beside ``tests/cases/regulator_noise_spectrum.spice``, which writes the output spectrum to a file. The trapezoid rule over its 201 points gives 288.76 uV and 287.90 uV against the bench's 288.70 uV and 287.83 uV, and the test holds the two within 2 %. One point of the bench takes 4.2 s through ``signoff sim`` on two cores, and the row's twelve points take 15.7 s, both measured while other simulations ran.

Monte Carlo and crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

Neither study is part of ``make test``. ``make mc300`` runs the dc bench at tt, 27 C and 3.3 V with 300 mismatch samples and signoff's fixed seeds. ``dibsize montecarlo`` then writes the mean, the sigma and the five samples farthest from 1.8 V of vout_mid and of vout at both loads to ``build/mc300/summary.txt``. The target fails if a run fails or a sample lacks a figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Mean less 3 sigma
     - Mean plus 3 sigma
   * - vout_mid, 100 uA
     - 1.7996 V
     - 11.42 mV
     - 1.7654 V
     - 1.8339 V

Vout at 10 uA and at 1 mA follows vout_mid within 0.1 mV. The row's 30 samples are the first 30 of these, and they give 1.7739 V to 1.8307 V in the sign-off run. The farthest samples are 35 at 1.7626 V, 200 at 1.8334 V, 125 at 1.7708 V, 245 at 1.7709 V and 159 at 1.7727 V. The figures come from ``make mc300`` on the repairs of release 0.2, after the bandgap gained the tie of its loop probe, whose model draws a random number of its own in every run and so changed every sample (Bandgap, Rows and results). The same target on the commit that drew the boost, without the tie, gave a sigma of 12.60 mV and 1.7611 V to 1.8367 V, and the row's 30 samples 1.7689 V to 1.8266 V. Both draws come from one circuit, so their difference shows how far a draw moves these figures. A sigma of 11 mV to 13 mV is above the plan's budget of 9 mV for sigma(vout). The prediction of the next section sets the error amplifier's load mirror and its extra cascode sinks, whose current is five times the pair's, beside the bandgap as the causes (Offset).

The window at the fixed seeds is therefore no proof of the row. ``make mc300 SEED=N`` and ``make mc30 SEED=N`` draw other samples through signoff's ``--seed``, which numbers them N0001 onwards. ``make mc30`` runs the row's 30 samples at ss and at ff and writes ``build/mc30/CORNER/summary.txt``. Every draw below misses the window, and each sigma is above the budget.

.. list-table::
   :header-rows: 1

   * - Draw
     - Samples
     - Sigma
     - Mean less and plus 3 sigma
   * - ``make mc300 SEED=23``, tt
     - 230001 to 230300
     - 13.10 mV
     - 1.7607 V to 1.8393 V
   * - ``make mc30 SEED=17``, ss
     - 170001 to 170030
     - 14.89 mV
     - 1.7576 V to 1.8469 V
   * - ``make mc30 SEED=17``, ff
     - 170001 to 170030
     - 15.01 mV
     - 1.7549 V to 1.8450 V

These draws ran on the repairs of release 0.2 with the tie in place. ``make mc300`` took about 8 minutes and ``make mc30`` about 2 minutes on six cores that a two-core CI run shared. Before the tie the same seeds gave 13.03 mV at tt, 13.17 mV at ss and 13.34 mV at ff, and missed the window as well.

``make crossings`` runs the dc bench at the crossings that the corners of the specification leave out, together with a 1 ms ramp of vin and the step bench at 27 C. ``signoff sim`` takes only corners of its configuration, so the crossings have their own file, ``signoff/crossings.toml``. It holds its own corners, benches and rows with the limits of the binding rows, and it is not a sign-off configuration. The target prints each row's worst figure against its limit and fails if a row is missed or a run fails.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Passives
     - Temperature and supply of the dc rows
   * - ss_cold
     - ss
     - typical
     - -40 C, 2.5 V
   * - ff_hot
     - ff
     - typical
     - 125 C, 2.5 V
   * - ss_rc_low
     - ss
     - low resistance and capacitance
     - -40 C, 27 C and 125 C, 2.5 V and 5.0 V
   * - ff_rc_high
     - ff
     - high resistance and capacitance
     - -40 C, 27 C and 125 C, 2.5 V and 5.0 V

The step bench runs at 27 C, which the step rows of the sign-off leave out, at the seven corners of the specification and at ss_rc_low and ff_rc_high, each at 2.5 V, 3.3 V and 5.0 V. Its rows release_peak_27c and release_after_27c hold vout_peak and vout_after_release to the limits of step_vout_peak and step_vout_after_release.

The bench ``xschem/ramp_tb.sch`` ramps vin from 0 V to the run's supply in 1 ms and reads vout 300 us after the ramp. Its load is 180 kOhm, which draws 10 uA at 1.8 V and nothing while vout is at ground. A 10 uA current source would pull vout to -0.93 V through the divider while vin is still 0 V. The ramp runs at 5.0 V at tt and at the four corners above, each at its own temperature.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - vout_cold_hot
     - 1.746 V to 1.854 V
     - 1.7922 V to 1.7948 V
     - ss_cold (least)
   * - line_regulation_cold_hot
     - at most 5 mV/V
     - 0.557 mV/V
     - ff_hot
   * - load_regulation_cold_hot
     - at most 2 mV/mA
     - 0.156 mV/mA
     - ff_hot
   * - iq_hot
     - at most 50 uA
     - 40.3 uA
     - ff_hot
   * - vout_passives
     - 1.746 V to 1.854 V
     - 1.7909 V to 1.8007 V
     - ff_rc_high -40 C 2.5 V (least)
   * - line_regulation_passives
     - at most 5 mV/V
     - 0.577 mV/V
     - ff_rc_high 125 C 2.5 V
   * - load_regulation_passives
     - at most 2 mV/mA
     - 1.519 mV/mA
     - ff_rc_high 125 C 5.0 V
   * - iq_passives
     - at most 50 uA
     - 47.6 uA
     - ss_rc_low 125 C 2.5 V
   * - ramp_vout_peak
     - at most 1.95 V
     - 1.8010 V
     - ff_rc_high
   * - ramp_vout
     - 1.746 V to 1.854 V
     - 1.7929 V to 1.8007 V
     - ss_cold (least)
   * - release_peak_27c
     - at most 1.95 V
     - 1.9248 V
     - ss_rc_low 27 C 5.0 V
   * - release_after_27c
     - at least 1.65 V
     - 1.7784 V
     - ff_rc_low 27 C 5.0 V

Every row is met. The quiescent current at ss_rc_low, 125 C and 2.5 V is 47.6 uA, above the 46.96 uA of the specification's worst corner, because low resistance raises the bias, boost and divider currents. At -40 C the same corner draws 50.2 uA, 48.3 uA before the boost was drawn, which no row limits, since the specification holds the quiescent current only at 125 C. The iq figures of this table come from ``make crossings`` on the commit that drew the boost, and the other figures were unchanged by it within 0.2 mV, 0.01 mV/V and 0.01 mV/mA. During the 1 ms ramp the bandgap lets hold go 294 us to 461 us after the start, with vin at 1.47 V to 2.31 V and vref at 0.34 V to 0.67 V. Vout then follows vref from below, and its peak lies at most 1.0 mV above the settled value. These release figures come from the ramp deck with hold measured as well, which is not kept in the repository. The target ran 19 simulations in 12.6 s on eight cores. With the step bench it runs 46, which took 1 min 32 s on eight cores shared with other simulations, and the two release rows above come from that run on the repairs of release 0.2.

Offset
~~~~~~

``dibsize/offset.py`` predicts sigma(vout) at tt, 27 C, 3.3 V and 100 uA source by source, from the kit's mismatch parameters and the operating point of the loop model. Under mismatch the kit varies only the threshold of pfet_g5v0d10v5 and nfet_g5v0d10v5, by 12.0 mV um and 8.2 mV um over the square root of the gate area. Its terms for oxide thickness and mobility are commented out of the models, so there is no current-factor term. res_high_po varies its body sheet by 2.06 % um over the square root of the body area and its head by 6.3 % um^0.5 over the square root of its width. These figures are in the kit's ``continuous/models_global.spice``, and ``dibsize/bandgap.py`` and ``dibsize/offset.py`` hold them.

The bandgap's share is its predicted sigma of Vref (Bandgap, Predictions) times the divider's gain of 1.5. Each device of the input pair has a threshold sigma of 0.917 mV. The load mirror and the extra sinks put their current errors on the pair's drains through the cascodes, so their thresholds are referred to the input by gm_load/gm_pair, 38.42 uS over 19.83 uS, and gm_sink/gm_pair, 33.89 uS over 19.83 uS. A cascode's threshold moves its current only through the conductance under its source, so their share is small. The cascodes and every other transistor are followed through the dc network of the loop model, in which a threshold shift is a current gm times the shift from drain to source. The same network gives the pair's, the load mirror's and the sinks' shares within 3 % of the gm ratios. Each unit of the divider has a 5048 Ohm body that varies by 0.18 % and a 115 Ohm head that varies by 3.7 %, and vout moves by a third of the relative change of Rtop/Rbottom.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
     - Share of sigma(vout)
   * - bandgap
     - Vref times 1.5
     - 8.52 mV
   * - error amplifier's load mirror
     - MLOADDIODE, MLOADA
     - 2.16 mV
   * - input pair
     - MPAIRFB, MPAIRREF
     - 1.94 mV
   * - extra cascode sinks
     - MEXTRAD, MEXTRAA
     - 1.57 mV
   * - divider
     - 18 res_high_po units
     - 0.60 mV
   * - load cascodes
     - MCASCODELOADD, MCASCODELOADA
     - 0.024 mV
   * - pair cascodes
     - MCASCODEDIODE, MCASCODEA
     - 0.004 mV
   * - every other transistor
     - the rest of the loop model's devices
     - 0.001 mV
   * - total, root of the sum of squares
     -
     - 9.16 mV

The error amplifier and the divider give 3.36 mV at vout, inside the 5.66 mV that the budget leaves beside the bandgap's 7 mV, and the window search holds that share. The total misses the 9 mV budget by the bandgap's share, which is above its 7 mV (pending unbuilt:size:offset). Against release 0.2 the load mirror fell from 8.65 mV to 2.16 mV, because it is 8 um long and at 100 uA the pair carries 2.2 uA against about 1 uA. The boost's comparator stays off at rest. With the sizes of the boost's equations it starts only when fb lies 22.3 mV above vref, and the error amplifier's offset and the comparator's move fb - vref by 4.2 mV sigma together, which puts the start 5.3 sigma away. Even its start current of 1 uA would move vout by 1.6 uV through the pass gate, so no share of the boost reaches vout.

``dibsize compare ldo`` holds the total to the sign-off row vout_mc_3sigma, whose two values are the mean less and plus 3 sigma of its 30 samples, as the row sigma_vout_mv with the ratio limit of 30 %, and prints the shares below it. The sign-off run of the window search's sizing with the start-up MSTARTREF reads 1.7819 V to 1.8192 V, a sigma of 6.22 mV, so the prediction of 9.16 mV stands 47 % above it (pending predict:ldo:sigma_vout_mv). The bandgap's 30 samples read 3.64 mV of Vref against a prediction of 5.68 mV, and 300 samples of the bandgap gave 5.26 mV, which points at the bandgap's 30-sample draw for most of the gap. ``make mc300`` at signoff's fixed seeds gives 8.30 mV on the same netlist (1.7747 V to 1.8245 V at 3 sigma about a mean of 1.7996 V), and the prediction stands 10.3 % above it. The run took 1 min 55 s on eight cores. The start-up's devices draw mismatch numbers of their own, so every sample differs from the draw before them. The first two rows of the table are of release 0.2.

.. list-table::
   :header-rows: 1

   * - Samples
     - Sigma of vout_mid
     - Prediction against it
   * - ``make mc300``, signoff's fixed seeds, release 0.2
     - 11.42 mV
     - +14.2 % against 13.04 mV
   * - ``make mc300 SEED=23``, release 0.2
     - 13.10 mV
     - -0.5 % against 13.04 mV
   * - ``make mc300``, signoff's fixed seeds, window search's sizing
     - 8.30 mV
     - +10.3 % against 9.16 mV
   * - the row's 30 samples in the sign-off run, window search's sizing
     - 6.22 mV
     - +47 % against 9.16 mV

The shares of the pair, the load mirror and the sinks are held to a second simulation in ``tests/test_offset.py``. The deck ``tests/cases/offset_delvto.spice`` runs the regulator at the same point without mismatch and raises the delvto of one device at a time by its threshold sigma. The magnitude of the change of vout must lie within 10 % of the device's predicted share.

.. list-table::
   :header-rows: 1

   * - Device
     - Threshold step
     - Predicted change of vout
     - ngspice
   * - MPAIRFB
     - 0.917 mV
     - 1.375 mV
     - 1.381 mV
   * - MLOADA
     - 0.526 mV
     - 1.529 mV
     - 1.461 mV
   * - MEXTRAA
     - 0.432 mV
     - 1.108 mV
     - 1.032 mV

Load regulation over mismatch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With a bias that follows the load, a device's threshold error moves vout by a different amount at 10 uA and at 1 mA, because the devices change their inversion level as the current grows, and the difference is load regulation that the nominal circuit does not have (fourth review, F4). ``offset.load_regulation_shares`` takes each transistor's signed move of vout at the least and the greatest load at tt, 27 C, 3.3 V, each through the dc network of the loop model at that load, and divides the difference by the loads' span. The bandgap and the divider move vout alike at every load. The sigma is 0.625 mV/mA, 0.409 mV/mA from each device of the load mirror and 0.167 mV/mA from each extra sink, and with the nominal 0.032 mV/mA the window search holds 0.032 + 3 x 0.625 = 1.907 mV/mA under the row's 2 mV/mA.

``tests/test_offset.py`` holds one device to a second simulation. The deck ``tests/cases/load_regulation_delvto.spice`` raises the delvto of MLOADA by its sigma of 0.526 mV and reads vout at 10 uA and 1 mA with and without it. The load regulation moves by 0.414 mV/mA in ngspice against the predicted 0.409 mV/mA, and the test holds the two within 15 %. ``dibsize compare ldo`` holds the predicted sigma to the row load_regulation_mc as sigma_load_mv_per_ma, with the ratio limit of 30 %. The bench prints the magnitude of each sample's regulation, so the sigma is taken from the samples' mean square less the square of the typical point's figure. On the sign-off run of the window search's sizing the 30 samples give 0.510 mV/mA against the predicted 0.625 mV/mA, 23 % above it and inside the limit.

Window search
~~~~~~~~~~~~~

``dibsize/loop.py`` holds a small-signal model of the loop with every node of the cell, the tables' gm, gds and capacitances, and a fitted substrate current for the NMOS cascodes at 5 V. It is taken at the operating point that ``dibsize/operating_point.py`` solves device by device, and the substrate current is fitted in ``dibsize/models.py``. At tt, 27 C, 3.3 V it gives 54.0, 61.1 and 57.9 degrees against 52.8, 60.3 and 57.1 degrees from a hand netlist of the schematic in ngspice, and unity-gain frequencies within 2 %. The window search of ``dibsize/search.py`` judges a sizing on this model at the seven corners, three temperatures, both supplies and the three loads, and at the typical point.

The search's first candidate is the Specification's own values, and the rest are drawn with a numpy generator of the seed that ``dibsize size ldo --seed`` gives. Each drawn candidate takes one value of each row of the table ``GRID`` in ``dibsize/search.py``, whose rows are fields of the Specification of ``dibsize/window.py`` (bias, pair and cascode currents, the mirror ratio K, the Miller unity-gain frequency that sets Cc, the damping that sets C_A, the replica's gain, length and fingers, lengths, inversion levels and the pair's offset), and ``erroramp.equations()`` turns it into sizes. A field that the equations gain is drawn by adding a row, and every row holds the Specification's own value. Sizes outside the kit's ranges of ``dibsize/params.py`` refuse a candidate. The window holds these entries, each at its least point.

.. list-table::
   :header-rows: 1

   * - Entry
     - Limit
     - Reason
   * - vout
     - 1.746 V to 1.854 V at every point and load
     - rows vout and vout_typical
   * - line regulation, 2.5 V to 5.0 V
     - at most 5 mV/V
     - row line_regulation
   * - load regulation, 10 uA to 1 mA
     - at most 2 mV/mA
     - rows load_regulation and load_regulation_typical
   * - load regulation over mismatch, typical point
     - the model's figure plus 3 times its predicted sigma at most 2 mV/mA
     - row load_regulation_mc, whose 30 samples each must stay under 2 mV/mA (fourth review, F4)
   * - headroom at 2.5 V
     - the input pair's common-mode margin at least 0.1 V, the other devices at least 0.05 V past saturation
     - the budgets of the error amplifier
   * - phase margin
     - at least 50 degrees at every point and load
     - guard band for layout over the rows phase_margin, phase_margin_27c and phase_margin_typical
   * - quiescent current at 125 C and 10 uA
     - at most 45 uA
     - guard band for layout over the row iq_125c
   * - PSRR at 1 kHz
     - at least 45 dB at every point and load
     - guard band for layout over the rows psrr_1k and psrr_1k_typical
   * - phase margin with Cc cut to a quarter, typical point
     - at most 40 degrees at the least load
     - the compensation fault must fail phase_margin_typical with margin
   * - the error amplifier's share of sigma(vout), tt, 27 C, 3.3 V, 100 uA
     - at most 5.66 mV
     - the 9 mV budget less the bandgap's 7 mV, added in quadrature
   * - damping factor of the local pole pair
     - at least 0.5 at every point and load, a refusal
     - fourth review, F5
   * - the boost's full current against the driver's at 1 mA, and its threshold against the comparator's offset
     - above each at all 42 corners, temperatures and supplies, a refusal
     - fourth review, F1

The guard bands are the plan's (architecture, Layout, guard bands). Extraction adds capacitance at node A, the cascode source and the pass gate, which lowers the phase margin, adds wiring to the divider and the bias resistor, which moves the quiescent current, and adds resistance to the power path, which lowers the PSRR at 1 kHz. Each layout step writes down what its extraction took from each row. The start-up rows, the step rows and ringing are not in the window, because the model does not predict them, and the sign-off run holds them.

The search runs in three stages on a pool of two processes. Every candidate is first probed at a short list of points, ``SCREEN_PROBES``, where earlier runs found the least figures, and ranked by its least normalised margin: the distance of a figure inside its limit over the limit, or for vout over the limit's distance from 1.8 V. Candidates that tie on their least margin are ranked on the next. Hill climbs then step from the best screened candidates to their best neighbour on the grid, one row up or down, while that neighbour is better, for at most ``--refine-count`` neighbours in all. The best are then judged over the whole window in that order until one passes or ``--full-count`` of them have been judged. Before each is judged, its boost is sized by the boost's equations (the screening counts the committed boost's tail in the quiescent current), and it is probed again where the candidates judged before it missed. A point with no operating point, or one off the tables' grid, refuses a candidate, and its reason is kept. ``dibsize size ldo`` writes the error amplifier's and the boost's sizes to ``build/size/ldo_erroramp_params.spice`` when a candidate passes, and every candidate's figures or reason to ``build/size/ldo_erroramp_search.txt``. When none passes it prints the best candidate's figures and misses, writes no include and exits with 1. The [[rebuilt]] entry of ``signoff/ldo.toml`` holds the committed include equal to the one that ``make size`` writes.

``make size`` runs seed 1 with a count of 200, a full count of 8 and no hill climbs. The Specification's targets, candidate 0, pass the window, and the whole ``dibsize size ldo`` took 3 min 42 s on two cores (taskset), with 121 of the 200 candidates refused by the screening. The targets come from earlier runs of the same search on eight cores. Seeds 2 to 6 with counts of 400 to 1500 and up to 2500 neighbours in hill climbs found no candidate inside the window, and the best of them, from seed 6, missed by a margin of -0.062 (phase margin 49.4 degrees at sf, -40 C, 2.5 V, 10 uA, and damping 0.469 at ff, 125 C, 5.0 V, 100 uA). Climbs from it by single steps and then by steps of two rows at once, with finer grids of the damping, Miller frequency, replica and bleed rows, reached the targets at a margin of +0.010. The scripts of those runs were not kept in the repository. The chosen sizing's least figures:

.. list-table::
   :header-rows: 1

   * - Entry
     - Least figure
     - Point
   * - phase margin
     - 50.73 degrees
     - sf, -40 C, 2.5 V, 10 uA
   * - quiescent current at 125 C
     - 44.54 uA
     - ff_rc_low, 125 C, 2.5 V, 10 uA
   * - PSRR at 1 kHz
     - 45.97 dB
     - ss_rc_high, 125 C, 2.5 V, 1 mA
   * - damping factor of the local pole pair
     - 0.508
     - ff, 27 C, 5.0 V, 100 uA
   * - load regulation over mismatch
     - 1.907 mV/mA, 0.032 mV/mA and sigma 0.625 mV/mA
     - tt, 27 C, 3.3 V
   * - headroom at 2.5 V
     - the common-mode margin 106 mV against 100 mV
     - fs, -40 C, 2.5 V, 1 mA
   * - the error amplifier's share of sigma(vout)
     - 3.36 mV, 9.16 mV in all with the bandgap's 8.52 mV
     - tt, 27 C, 3.3 V, 100 uA
   * - load regulation
     - 0.955 mV/mA
     - fs, 125 C, 5.0 V
   * - phase margin with Cc cut to a quarter
     - 24.5 degrees
     - tt, 27 C, 3.3 V, 10 uA
   * - the boost's full current
     - 61.4 uA against the driver's 50 uA
     - fs, -40 C, 5.0 V, 1 mA

Every entry passes with a margin of 1 % to 6 %, so the guard bands, not the rows, bind the sizing. C_A comes out at 53 units of 30 um square, about 96 pF, which the damping of the local pair at 100 uA asks for against the larger Cc that the pair's current of 1.5 uA needs. It takes about 48,000 um^2 of MIM, and with the 100 pF output capacitor the area row's 100,000 um^2 is out of reach for this sizing. The total sigma(vout) of 9.16 mV misses the 9 mV budget by the bandgap's share, which the bandgap's own sizing owes (pending unbuilt:size:offset).

The replica's own loop inside the amplifier (pass gate, replica, nb, tail and sinks, node A, stage two, pass gate) is not in the window. ``loop.replica_loop_gain`` measures it with fb held. Its nominal gain is the small difference of the two extra sinks' paths into node A, each about 4,250 at sf, 125 C, 2.5 V, 10 uA, against a difference of 0.38, so mismatch sets its sign and size. In closed loop the main loop's dc gain, 2.3e5 there, dominates it, and the dc bench's 30 mismatch samples hold its effect on load regulation. ``tests/test_erroramp.py`` holds the dc loop gain to the product of the stage gains divided by one less the replica loop's gain.

The model's damping factor was held once to ngspice before it refuses a size. Over the window the drawn sizes give their least damping at ff, 27 C, 5.0 V, 100 uA, and the typical point tt, 27 C, 3.3 V, 1 mA was taken as a second point. The first comparison, on the sizes of release 0.2, was at fs, 125 C, 5.0 V, 1 mA, where the model read 0.326 and ngspice 0.321. The deck ``tests/cases/local_loop.spice`` instantiates the top cell with sense tied to vout and the load drawn as a current. It holds fb, vref and the bias nodes o, r, od, ot and nbf of the error amplifier at ac ground with 1 F each, as the model holds them, so that only the local loop is closed while the divider, the bandgap and the bias loop still set the operating point. An ac current into vout gives the output impedance from 100 kHz to 20 MHz, whose poles are those of the local loop. ``dibsize/damping.py`` fits a rational function to the complex response by Sanathanan-Koerner iteration, raising its order from 2 until the fit lies within 1 % at every frequency, and takes the least damped pair within the band. At both points an order of 3 suffices, and orders 3 to 7 give the same pair within 0.1 %. The ``pz`` analysis of ngspice was tried at the first worst point and returned 391 real poles, most of them in the right half plane and none of them complex, so it was not used.

.. list-table::
   :header-rows: 1

   * - Point
     - Model pair (kHz)
     - ngspice pair (kHz)
     - Model damping
     - ngspice damping
   * - ff, 27 C, 5.0 V, 100 uA
     - 545
     - 544
     - 0.508
     - 0.489
   * - tt, 27 C, 3.3 V, 1 mA
     - 1108
     - 1098
     - 0.587
     - 0.581

At the worst point ngspice reads 0.489, under the window's 0.5 that the model holds with 0.508, so the drawn sizing misses that refusal by 0.011 in ngspice (pending predict:ldo:local_damping). The ringing row, which sees such a pair from outside, reads at most 0.19 against 0.3.

``tests/test_damping.py`` runs the deck at both points and holds the model to ngspice within 10 % on the pair's frequency and 0.05 on its damping. It also checks that the first point is the least damping of the window, and tests the fit on second-order sections with damping 0.49 and 0.51 and on a parallel resonance run through ngspice.

The model's damping agrees with ngspice within 0.02 and its frequency within 2 % at both points.

Predictions
~~~~~~~~~~~

``dibsize compare ldo`` holds the loop model of ``dibsize/loop.py`` against the dc and ac benches of the sign-off run at the typical point and two extremes. The bench figures are predicted and compared in ``dibsize/regulator.py``. Vout must agree within 1 %, the other figures within a factor of 1.3, which is 2.28 dB for a figure in dB. The table gives prediction / ngspice from ``signoff run signoff/ldo.toml --only spec`` and ``python3 -m dibsize compare ldo`` on the commit that drew the boost, at the final sizes, with the PSRR at 1 kHz from the model that counts the bandgap's ripple.

On the window search's sizing, ``python3 -m dibsize compare ldo`` against the last sign-off run of that sizing met every regulator prediction but these (prediction / ngspice), each standing in ``signoff/pending``. The table after them keeps the figures of release 0.2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C, 3.3 V
     - ss, -40 C, 2.5 V
     - ff, 125 C, 5.0 V
   * - phase margin at 10 uA, 100 uA, 1 mA (degrees)
     - 52.9 / 51.4, 62.9 / 60.8, 65.4 / 62.1
     - 51.0 / 48.4, 65.7 / 61.7, 80.7 / 73.1
     - 53.6 / 54.7, 56.0 / 56.2, 56.3 / 54.3
   * - quiescent current at 10 uA (uA)
     - 39.05 / 39.11
     - 40.75 / 40.78
     - 37.08 / 37.48
   * - load regulation (mV/mA), a miss at the two small figures
     - 0.032 / 0.018
     - 0.031 / 0.013
     - 0.732 / 0.738
   * - PSRR at 1 kHz at 10 uA and 1 mA (dB), a miss at ff
     - 55.6 / 55.6, 54.3 / 54.7
     - 59.8 / 60.8, 55.2 / 57.4
     - 51.8 / 49.2, 52.0 / 49.7
   * - PSRR at 1 MHz at 10 uA and 1 mA (dB), pending before
     - 33.1 / 28.7, 5.3 / 5.3
     - 28.9 / 24.9, 3.5 / 2.9
     - 23.8 / 23.6, 6.2 / 3.4

The model's phase margin reads 1.5 to 4 degrees above ngspice at 10 uA at the first two points, which is why the schematic's least phase margin, 48.4 degrees, misses the 50-degree band that the model holds. The step bench's overshoot at tt, 125 C, 2.5 V is predicted at 139 mV against 75 mV (pending predict:ldo:overshoot_mv), and every other transient and noise prediction met.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C, 3.3 V
     - ss, -40 C, 2.5 V
     - ff, 125 C, 5.0 V
   * - vout at 10 uA (V)
     - 1.800 / 1.800
     - 1.792 / 1.792
     - 1.796 / 1.796
   * - vout at 1 mA (V)
     - 1.800 / 1.800
     - 1.792 / 1.792
     - 1.795 / 1.795
   * - line regulation at 10 uA (mV/V)
     - 0.367 / 0.348
     - 0.301 / 0.282
     - 0.513 / 0.557
   * - line regulation at 1 mA (mV/V)
     - 0.0173 / 0.0090, miss
     - 0.0054 / 0.0374, miss
     - 0.0169 / 0.0593, miss
   * - load regulation (mV/mA)
     - 0.064 / 0.061
     - 0.054 / 0.042
     - 1.423 / 1.413
   * - quiescent current (uA)
     - 41.7 / 41.5
     - 43.2 / 43.1
     - 39.5 / 38.7
   * - phase margin, 10 uA / 100 uA / 1 mA (degrees)
     - 54.0, 61.1, 57.9 / 52.8, 60.1, 58.6
     - 53.4, 64.0, 68.3 / 51.0, 61.7, 67.1
     - 48.5, 54.7, 49.6 / 49.5, 54.6, 49.1
   * - unity-gain frequency at 10 uA (kHz)
     - 354 / 357
     - 353 / 365
     - 415 / 409
   * - unity-gain frequency at 1 mA (MHz)
     - 1.42 / 1.39
     - 1.54 / 1.52
     - 1.29 / 1.34
   * - loop gain at 1 kHz, 10 uA (dB)
     - 64.9 / 65.4
     - 64.6 / 65.7
     - 66.2 / 65.9
   * - loop gain at 1 kHz, 1 mA (dB)
     - 59.2 / 60.0
     - 58.1 / 59.6
     - 58.7 / 59.2
   * - PSRR at 1 kHz, 10 uA (dB)
     - 64.9 / 64.0
     - 74.8 / 75.9
     - 52.4 / 50.8
   * - PSRR at 1 kHz, 1 mA (dB)
     - 57.5 / 57.6
     - 61.1 / 62.6
     - 52.2 / 51.3
   * - PSRR at 1 MHz, 10 uA (dB)
     - 16.8 / 14.0, miss
     - 21.6 / 15.8, miss
     - 12.7 / 11.3
   * - PSRR at 1 MHz, 1 mA (dB)
     - 5.2 / 2.0, miss
     - 16.0 / 6.2, miss
     - 0.4 / -1.1

The PSRR at 1 kHz drives vref with the bandgap's predicted ripple beside vin's (Bandgap, Predictions), a complex transfer through the bandgap's filter at the regulator's own corner, temperature and supply, which reaches vout through the divider's gain of 1.5. The two ripples arrive with different phases, and at ss, -40 C and 2.5 V they nearly cancel, which the model with a quiet vref missed by 9.1 dB at 10 uA. At 1 MHz the bandgap's predicted ripple lies 68.6 dB to 78.5 dB under vin's and moves no figure by 0.01 dB, so vref stays quiet there. ``tests/test_bandgap_psrr.py`` checks that vref reaches vout through the divider's gain at 1 kHz, and that a vref ripple in phase with vout's own ripple raises it by the divider's gain times the ripple and one in opposite phase lowers it.

The misses stand as predict: rows of ``signoff/pending``. At 1 mA the loop's own line regulation and the bandgap's line regulation, carried to vout with the divider's gain of 1.5, are each near 0.18 mV/V and of opposite sign, so their small residue is not predicted within 30 %. At 1 MHz the model reads 1.4 dB to 9.7 dB high, because vout's ripple there is the small difference between the ripple of the pass gate and that of vin.

Steps
~~~~~

The bench ``xschem/step_tb.sch`` runs three transients in one deck, each from the operating point. The first steps the load from 10 uA to 1 mA at the run's supply with an edge of 1 us, holds it for 59 us and releases it to 10 uA with an edge of 1 us. The second and third step vin from 2.5 V to 5.0 V in 1 us, hold it for 59 us and return it to 2.5 V in 1 us, at 10 uA and at 1 mA. The longest settling time at any point is 15.2 us, at ss_rc_high, 125 C and 2.5 V, so each hold ends settled.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Measured as
   * - undershoot_mv
     - mV
     - drop of vout below its value before the load step
   * - overshoot_mv
     - mV
     - rise of vout after the load release above its mean over the last 5 us
   * - settle_us
     - us
     - time from the start of the load step until vout stays within 18 mV, 1 % of 1.8 V, of its mean over the last 5 us at 1 mA
   * - line_step_mv
     - mV
     - largest excursion of vout from its operating point during the supply steps, at either load
   * - line_dip_mv
     - mV
     - drop of vout below its value at 65 us, where vin starts to fall, to its least value over the rest of the run, the greater of the two loads
   * - vout_peak
     - V
     - highest vout in the three transients
   * - vout_after_release
     - V
     - least vout from the start of the load release to the end of the load run

The project row step_vout_peak holds vout_peak to at most 1.95 V at every corner, -40 C and 125 C (case S2). The project row step_vout_after_release holds vout_after_release to at least 1.65 V at the same points, 1.8 V less the 150 mV of the undershoot row, because a boost that lifts the peak can leave a deep dip behind it. Both rows run the load transient at the corners' 3.3 V and at 2.5 V and 5.0 V, because the release overshoots most at the ends of the supply (fourth review, F1), 42 points in all. ``make crossings`` runs the same two figures at 27 C, at the seven corners and the two crossings of the passives, each at 2.5 V, 3.3 V and 5.0 V. The stretch row undershoot holds undershoot_mv to at most 150 mV.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - On the schematic, 42 points
     - Worst point
   * - step_vout_peak
     - at most 1.95 V
     - 1.8536 V to 1.9635 V, 2 points outside
     - ss_rc_high 125 C 2.5 V
   * - step_vout_after_release
     - at least 1.65 V
     - 1.7621 V to 1.7987 V
     - ff_rc_low -40 C 5.0 V

The figures come from ``signoff sim signoff/ldo.toml step --schematic`` on the repairs of release 0.2, which took 5 min 43 s on three cores, and the least vout after the release from the sign-off run of the same rows, which read 1.7621 V where that first run had read 1.7635 V, after the ringing figure and the bandgap's tie had been merged. At 3.3 V the peak is 1.9182 V at most, as before. At 2.5 V and 125 C the load release overshoots by up to 165 mV, and the peak reaches 1.9635 V at ss_rc_high and 1.9543 V at fs, so the schematic item of step_vout_peak stands in ``signoff/pending`` with those figures. Why the overshoot grows at 2.5 V was not studied in this run. The repair is left to the sizing of the error amplifier, whose window search is to hold the boost's full current at every point as a refusal.

The project stretch row step_line_dip holds line_dip_mv to at most 150 mV, the limit of the undershoot row, at the 42 points of step_vout_peak, whose runs it shares. ``signoff sim signoff/ldo.toml step --schematic -j 3 --out build/linedip_study`` on the commit that added the row took 5 min 11 s on three cores and gave 492.3 mV to 741.3 mV, so the row is missed at every point. The dip is greatest at ff, 125 C and least at ss, -40 C. Both supply transients start from 2.5 V whatever the run's supply, so the three supplies of a corner and temperature read alike. The 1 mA run sets the figure at every point, and the 10 uA run alone dips by 228.0 mV to 323.7 mV, past the limit as well. At tt, 27 C and 3.3 V the figure is 553.2 mV.

The row is recorded as measured and unmet. The error amplifier has no pull-down path on the pass gate, the mirror image of the boost that the architecture plan calls for on the load step and on the fall of vin. The plan's feasibility run of a capacitive pull-down, a PMOS coupled to sense through 2 pF and feeding node c, was referred to vin, and the fall of vin left vout below ground. The second attempt under Undershoot below, which was not kept, cut the dip at 1 mA to about 0.1 V. The row stands in ``signoff/pending`` until the sizing of the error amplifier makes the attempt.

The bench ``xschem/fall_tb.sch`` repeats the supply step of the step bench at 10 uA and at 1 mA, vin from 2.5 V to 5.0 V in 1 us at 5 us and back to 2.5 V in 1 us at 65 us, and then holds vin at 2.5 V. It prints vout_after_fall, vout 1 ms after the end of the fall, at each load. The project row vout_after_fall holds that figure to the vout row's window, 1.746 V to 1.854 V, at every corner, -40 C and 125 C. The supply of the run sets only the level that vin starts from and returns to, so the row runs at 2.5 V, 14 points in all. The row holds the bias generator's start-up (Design), since without it a fast fall of vin leaves the generator at zero current and vout drifts out of its window. The transient takes time steps of up to 100 ns, which read vout within 0.5 mV of steps of 10 ns at tt, 27 C, in an eighth of the time. ``tests/test_fall_bench.py`` holds the printed figures to vout in the written waveform 1 ms after vin is back at 2.5 V. It also runs the bench's control block on a formula deck whose vout has a notch 0.4 us wide at 1066 us, with one load just past a limit of the row and the other just inside it, in both orders, so that a reading from the start of the fall, from the rise or at the wrong load fails.

Boost
^^^^^

While the feedback exceeds vref by more than a threshold, the boost pulls the pass gate towards vin and so cuts the pass current. It acts on the pass gate and not on node A, for the reason given under the study below.

* Lead network. RBOOSTLEAD (res_high_po_0p69, 1100 um) runs from fb to node bf and CBOOSTLEAD (cap_mim_m3_1, 27 um square) from bf to sense. Bf follows fb at low frequency and follows a fast edge of sense directly, so the comparator sees a rising vout before the divider's share of it has crossed the threshold.
* Comparator. MBOOSTFB (3 fingers) on bf and MBOOSTREF (5 fingers) on vref share the tail resistor RBOOSTTAIL (res_high_po_0p69, 310 um), both at L = 1 um. A PMOS mirror (W = 5 um, L = 2 um) copies the current of MBOOSTFB into node bo against the drain of MBOOSTREF. The finger ratio holds bo low until bf exceeds vref by the pair's share of the threshold.
* Switch and keeper. The diode MBOOSTCLAMP (W = 0.7 um, L = 4 um) sets bo, and MBOOSTSWITCH (W = 5 um, L = 1 um), 28.6 times its size, pulls node bg down against the keeper MBOOSTLOAD (W = 1 um, L = 8 um, gate at vss). The keeper holds bg at vin, and the boost off, until the switch's current exceeds its own.
* Output. MBOOSTOUTDIODE (W = 1.15 um, L = 1 um) at bg and MBOOSTOUT (W = 2.8 um, L = 1 um) form a mirror of 2.43 whose output is the pass gate.

The sizes come from the equations of ``dibsize/boost.py`` (Equations of the boost). At the operating point the keeper holds the boost off, so the dc, ac and start-up rows see only the tail resistor's current, which iq_125c counts. The boost starts 29.3 mV above vref at fb at tt, 27 C, 3.3 V in ngspice, some 44 mV at vout, because the switch must first overcome the keeper. Once the boost acts, vout is held near that level while node A slews towards its light-load value, and the boost lets go as node A arrives. Vout then settles from above.

Study
^^^^^

The boost's topology and its first sizes came from an ngspice study on the schematic's netlist, with the bench's three transients run at four points where the peak was worst (tt 125 C, ff_rc_low 125 C, ss_rc_high -40 C and fs 125 C, all at 3.3 V), and each choice confirmed at all fourteen points of the rows through ``signoff sim``. The study's scripts are not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Variant
     - vout_peak
     - Least vout after the release
   * - output into node A, out 5 um, fingers 2 and 4, lead 700 um and 16 um (the first draft)
     - 1.859 V to 1.929 V at 14 points
     - 0.34 V at ff -40 C, 0.42 V to 1.52 V elsewhere
   * - output on the pass gate, out 10 um, otherwise as the draft
     - 1.959 V to 2.032 V at 14 points
     - 1.786 V to 1.793 V at 3 points
   * - as above, with CBOOSTLEAD cut to 2 um
     - 2.138 V to 2.201 V at 3 points
     - 1.786 V to 1.794 V
   * - out 5 um, fingers 2 and 3
     - 1.898 V to 1.994 V at 3 points
     - 1.788 V to 1.794 V
   * - fingers 2 and 3, lead 1400 um and 24 um, out 3 um
     - 1.877 V to 1.937 V at 4 points
     - 1.785 V to 1.794 V
   * - as above, out 2 um
     - 1.865 V to 1.942 V at 14 points
     - 1.785 V to 1.794 V at 4 points
   * - as above, out 1.5 um
     - 1.922 V to 1.959 V at 4 points
     - 1.785 V to 1.794 V
   * - as above, out 2.5 um (the study's choice)
     - 1.870 V to 1.918 V at 14 points
     - 1.785 V to 1.794 V at 4 points

The first draft drove node A, as the plan's tail boost would. It held the peak, but it pushed node A far past its light-load value, and node A then slewed back at only about 0.12 V/us, so the pass device stayed off while the load and the divider discharged Cout. A source of 20 uA into node A gave the same dip. Driving the pass gate leaves node A to the loop, and the boost lets go as soon as vout is back under its threshold. A wider output raised the peak of the supply step at 1 mA, and a narrower one the peak of the load release. With CBOOSTLEAD cut to 2 um the peak rose by about 0.15 V. The study's width of 2.5 um lay between these, with a margin of 32 mV at fs 125 C.

Equations of the boost
^^^^^^^^^^^^^^^^^^^^^^^

The class ``Comparator`` in ``dibsize/boost.py`` follows the boost through the tables at one corner, temperature and supply, and the function ``boost`` returns its threshold, tail current, keeper current, full current, lead time constant and offset there, with the checks that miss. The boost is taken to start where MBOOSTOUT sources 1 uA, because the keeper makes the onset a knee rather than a step. The threshold is the feedback above vref at that start. In weak inversion it is n kT/q times the logarithm of the finger ratio and of the pair's imbalance, and the tables carry it into the moderate inversion where the pair sits. The full current is the whole tail in the clamp, copied into the switch, less the keeper's current, and copied by the out mirror into the pass gate. It is held against the driver's current at 1 mA, 1 mA over K, which it must exceed to turn the pass device off by itself.

The threshold must exceed the comparator's 3-sigma offset, taken from the kit's mismatch figures that ``dibsize/bandgap.py`` holds, because the tables give none. The offset is the pair's threshold mismatch together with that of the PMOS mirror referred to fb. The mirror's error in its copy of MBOOSTFB's current is its gm/ID times the difference of its two thresholds, and the pair makes it up at MBOOSTFB's gm/ID. At tt, 27 C and 3.3 V the mirror's share is 5.2 mV of 11.3 mV with the study's sizes (L = 4 um) and 9.4 mV of 12.4 mV with the equations' sizes (L = 2 um).

``tests/test_erroramp.py`` runs the error amplifier alone in ngspice at tt, 27 C, 3.3 V with fb forced above and below vref (``tests/cases/erroramp_boost.spice``) and holds the model to it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - ngspice
     - Held within
   * - threshold at fb
     - 34.6 mV
     - 29.3 mV
     - 30 %
   * - tail current at the start
     - 2.38 uA
     - 2.38 uA
     - 5 %
   * - keeper current, full
     - 8.39 uA
     - 8.50 uA
     - 10 %
   * - full current into the pass gate
     - 112.5 uA
     - 118.0 uA
     - 30 %

The tables hold fingers 5 um wide, scaled by width, and a narrow clamp sits some tens of millivolts above that in ngspice, so the model puts the threshold high and the full current low. With the study's sizes it gave 34.3 mV against 29.7 mV and 81.1 uA against 94.5 uA.

The function ``check`` runs both checks at the 42 points of the window, the seven corners at -40 C, 27 C and 125 C and at 2.5 V and 5.0 V, as a refusal for the window search (fourth review, F1). It returns the worst point of each check, the one of least figure over limit, with its figure and limit, and raises SizingError naming every point that misses, the worst first. A threshold passes at its limit, and a full current must exceed the driver's. A figure that is missing or not a number fails the check. ``tests/test_boost_size.py`` holds it to figures just either side of each limit, to unequal figures in either order, and to missing and garbled figures and sizes.

Sizing equations
""""""""""""""""

The function ``equations`` writes every size of the boost from the error amplifier's and the output stage's sizes. These set the driver's current at 1 mA, the pass gate's voltage and the error amplifier's offset, which the threshold must clear at rest. The targets are those of ``boost.Specification``.

.. list-table::
   :header-rows: 1

   * - Target
     - Value
     - Sets
   * - pair_offset
     - 10.5 mV
     - the pair's 3-sigma offset, and the threshold that the finger ratio alone gives at -40 C
   * - pair_length
     - 1 um
     - MBOOSTFB and MBOOSTREF
   * - most_ratio
     - 2
     - the largest finger ratio tried
   * - rest_sigmas
     - 4
     - the least distance of the start from rest, in sigma of the error amplifier's and the comparator's offsets at fb
   * - threshold_margin
     - 1.3
     - the least threshold over the comparator's 3-sigma offset at any point, since the model puts the threshold about 15 % above ngspice's
   * - tail_current
     - 2.25 uA
     - RBOOSTTAIL, at rest at tt, 27 C and 3.3 V, the tail's share of the quiescent current as the study drew it
   * - mirror_length
     - 3 um
     - the PMOS mirror, between the rest current when hot and the speed on the supply step (below)
   * - keeper_width
     - 1 um
     - the least width of the keeper, from the study below
   * - clamp_length, switch_length
     - 4 um, 1 um
     - the clamp and the switch as the study drew them
   * - full_margin
     - 1.05
     - the least full current over the driver's current at any point
   * - switch_headroom
     - 0.3 V
     - the gate of MBOOSTOUT above vss when it sources the full current at the least supply
   * - out_length, out_ratio
     - 1 um, 2.5
     - the out mirror
   * - lead_coupling
     - 0.95
     - the share of a fast edge of sense that CBOOSTLEAD couples into bf
   * - lead_time
     - 0.75 us
     - the lead's time constant at 27 C, three quarters of the bench's 1 us edges

The equations take these steps.

* Pair. In weak inversion at -40 C the pair alone starts the boost at its offset target when the finger ratio is exp(offset / (n kT/q)), where n kT/q is the inverse of the largest gm/ID of the pair's length in the tables. The pairs of finger counts whose ratio is at least this and at most most_ratio, and whose 3-sigma offset is within its target, are tried from the least ratio up, the fewer fingers first. MBOOSTFB takes up to twice the fewest fingers that hold the offset.
* Tail. At rest, with fb at vref, the mirror's copy of MBOOSTFB's current drives MBOOSTREF into triode, so each side carries half the tail and MBOOSTFB sets the tail node. RBOOSTTAIL is that node over the tail current, rounded up to 10 um.
* Lead. CBOOSTLEAD is solved together with the RBOOSTLEAD that it implies, so that it holds its coupling against MBOOSTFB's gate and half of RBOOSTLEAD's body at bf. It is rounded up to a whole side, and RBOOSTLEAD, rounded up to 50 um, gives the lead's time constant with it.
* Out mirror. At 2.5 V the out device, and not the switch, limits the full current. MBOOSTOUT is as wide as it must be to source full_margin times the driver's current with its gate at switch_headroom at every point, rounded up to 0.05 um, and MBOOSTOUTDIODE is that over out_ratio, rounded up.
* Keeper. The keeper has the longest length of the tables and is widened from keeper_width only while the threshold at some point falls under threshold_margin times the comparator's offset, because a wider keeper must be overcome by more of the clamp's current.
* Clamp. At each point the out device's gate for full_margin times the driver's current gives bg, the keeper and the out diode at that bg give the switch's current, the switch's gate for that current gives bo, and the clamp's width is the one at which the mirror's copy of the full tail holds bo. The narrowest width over the points, rounded down to 0.05 um, is drawn.
* The keeper and the clamp are sized again until both settle. If the start then lies under rest_sigmas of the offsets from rest at tt, 27 C and 3.3 V, at the operating point of ``dibsize/offset.py``, the next pair of finger counts is tried.

The equations first ran on the error amplifier of release 0.2, whose offset at fb was 7.2 mV sigma, with a 2 um mirror, and gave 3 and 5 fingers, the sizes that the table and the studies below call the equations'. On the error amplifier that the window search sized, whose offset at fb is 2.2 mV sigma, they gave 3 and 4 fingers and a keeper of 2 um. In the sign-off run of that include the boost was on at rest at ff_rc_low, 125 C, 5.0 V, with 21 uA in its switch and 74.7 uA of quiescent current, and at sf, -40 C, 2.5 V it held the pass gate at vin and vout near 0 V, while the model's check put the threshold at least 16.1 mV above vref at every point. The model's comparator does not see that a short mirror turns the boost on at rest when hot. A slower mirror, on the other hand, lets vout rise further on the supply step at 2.5 V and 125 C. ``signoff sim`` of the dc bench at ff_rc_low, 125 C, 5.0 V and of the step bench at ff_rc_low, 125 C, 2.5 V gave these figures.

.. list-table::
   :header-rows: 1

   * - Pair, mirror length
     - Quiescent current, ff_rc_low, 125 C, 5.0 V
     - Peak on the supply step, ff_rc_low, 125 C, 2.5 V
   * - 2 and 3 fingers, 2 um
     - 52.0 uA
     - not run
   * - 2 and 3 fingers, 4 um
     - 42.7 uA
     - 1.9718 V, and 9 of the 42 points of step_vout_peak over 1.95 V in a sign-off run
   * - 3 and 4 fingers, 4 um
     - 43.0 uA
     - 1.9681 V
   * - 3 and 4 fingers, 3 um
     - 43.5 uA
     - 1.9488 V
   * - 3 and 4 fingers, 2.5 um
     - 55.4 uA
     - 1.9164 V

The mirror is therefore 3 um long, with the offset target of 10.5 mV. The equations give 3 and 4 fingers, a clamp of 0.65 um and a keeper of 1 um, with the start 22.3 mV above vref at fb, 5.3 sigma from rest. Both figures sit close to their limits, and the model predicts neither (pending predict:ldo:boost_rest). The equations take about 10 s.

.. list-table::
   :header-rows: 1

   * - Size
     - Equations
     - Study
   * - ea_boost_lead_l, ea_boost_lead_side
     - 1100 um, 27 um
     - 1400 um, 24 um
   * - ea_boost_pair_l
     - 1 um
     - 1 um
   * - ea_boost_fb_fingers, ea_boost_ref_fingers
     - 3, 5
     - 2, 3
   * - ea_boost_tail_l
     - 310 um
     - 300 um
   * - ea_boost_mirror_l
     - 2 um
     - 4 um
   * - ea_boost_clamp_w, ea_boost_clamp_l
     - 0.7 um, 4 um
     - 1 um, 4 um
   * - ea_boost_switch_l
     - 1 um
     - 1 um
   * - ea_boost_load_w, ea_boost_load_l
     - 1 um, 8 um
     - 1 um, 8 um
   * - ea_boost_out_l
     - 1 um
     - 1 um
   * - ea_boost_outdiode_w, ea_boost_out_w
     - 1.15 um, 2.8 um
     - 1 um, 2.5 um

With the study's sizes the check refuses the boost. The threshold passes at every point, least at sf, -40 C, 2.5 V (21.7 mV against an offset of 11.2 mV), but the full current misses at 7 of the 42 points, all at -40 C or 27 C and most at 5.0 V, the least being 27.6 uA against 50 uA at fs, -40 C, 5.0 V. The keeper's gate is at vss, so its current rises with vin to about 24 uA at 5.0 V and takes most of what the switch sinks. The equations' sizes pass. The least threshold is 24.4 mV against an offset of 12.0 mV at sf, -40 C, 2.5 V, and the least full current is 57.1 uA against 50 uA at fs, -40 C, 5.0 V. The full current reaches 134 uA at sf, 27 C, 5.0 V.

Study of the choices
""""""""""""""""""""

The lengths of the mirror and the clamp and the keeper's least width were chosen in a study on copies of the step bench's deck at two points, not kept in the repository. Each copy ran the load transient alone, with the figures below taken from 65 us to 125 us. A boost that is stronger near its start chatters after the release, in a loop through the lead network, the pass gate and Cout, and its chatter raises the peak and digs a dip behind it.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt, 27 C, 3.3 V: peak, least
     - fs, -40 C, 5.0 V: peak, least
   * - the study's sizes
     - 1.8889 V, 1.7990 V
     - 1.9066 V, 1.7927 V
   * - the study's, with the clamp at L = 8 um and W = 1.2 um (a ratio of 33)
     - 1.9217 V, 1.7486 V
     - 1.9203 V, 1.7487 V
   * - the study's, with the keeper at 0.42 um
     - 1.8970 V, 1.7894 V
     - 1.9003 V, 1.7505 V, and a limit cycle of 88 mV at 10 uA
   * - the study's, with the mirror at L = 2 um
     - 1.8797 V, 1.7990 V
     - 1.8934 V, 1.7927 V
   * - the equations with a least keeper width of 0.42 um (keeper 0.42 um, clamp 0.95 um, 2 and 3 fingers)
     - 1.8710 V, 1.7867 V
     - 1.8749 V, 1.7547 V, and a limit cycle of 80 mV at 10 uA
   * - the equations with the finger ratio of the study (2 and 3 fingers)
     - 1.8869 V, 1.7966 V
     - 1.8802 V, 1.7750 V

The clamp sets the small-signal gain near the start, and a longer clamp also loads bo with more gate area, so the clamp keeps the study's length and the full current comes from its width. The mirror's two gates load bd with an area that grows with the square of the length, and at L = 2 um the comparator is fast enough to chatter less. At L = 1 um the mirror's offset would reach 19 mV at 3 sigma, more than the threshold. A keeper of 0.42 um would pass the check with the narrowest clamp, but with the error amplifier's light-load bias the boost and the loop then settle into a limit cycle at 10 uA at fs, -40 C, 5.0 V, so the keeper is no narrower than 1 um.

Hold to ngspice
"""""""""""""""

``signoff sim signoff/ldo.toml step --schematic --corner NAME --at vdd=...,temp=...`` ran the step bench at four points with the equations' sizes and with the study's, both on the schematic with the bias that follows the load.

.. list-table::
   :header-rows: 1

   * - Point
     - vout_peak, equations
     - vout_peak, study
     - step_vout_after_release, equations
     - step_vout_after_release, study
   * - fs, -40 C, 5.0 V
     - 1.9019 V
     - 1.9066 V
     - 1.7737 V
     - 1.7927 V
   * - ss_rc_high, 125 C, 2.5 V
     - 1.8910 V
     - 1.8928 V
     - 1.7971 V
     - 1.7971 V
   * - fs, 125 C, 2.5 V
     - 1.8859 V
     - 1.8929 V
     - 1.7952 V
     - 1.7951 V
   * - tt, 27 C, 3.3 V
     - 1.9017 V
     - 1.8889 V
     - 1.7989 V
     - 1.7990 V

At all 42 points of the rows, ``signoff sim signoff/ldo.toml step --schematic -j 2`` gave 1.8645 V to 1.9159 V (worst at ss, 125 C, 5.0 V) for step_vout_peak and 1.7321 V to 1.7985 V (worst at ff_rc_low, 125 C, 5.0 V) for step_vout_after_release with the equations' sizes. The study's sizes gave 1.8603 V to 1.9246 V (worst at ff_rc_low, 125 C, 2.5 V) and 1.7462 V to 1.7985 V (worst at ff_rc_low, -40 C, 5.0 V). Each run took about 11 min on two cores.

Undershoot
^^^^^^^^^^

The boost acts only while vout is high, so the undershoot on the load step is that of the loop alone, 530 mV to 1109 mV against the stretch row's 150 mV. Three attempts are recorded.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Undershoot
     - Why it was not kept
   * - C_A cut from 10 units to 1 (before the boost)
     - 50 mV to 142 mV
     - phase margin between -21 and 30 degrees
   * - a mirror image of the boost, with its own tail of 300 um, pulling the pass gate down through node c while the feedback sits under vref
     - about 100 mV to 145 mV at five points (ss 125 C 2.5 V, ff -40 C 5.0 V, and tt, ff_rc_low and fs at 125 C and 3.3 V), from the least vout and a vout of about 1.79 V before the step
     - a second tail of about 3.4 uA, the rise of iq_125c that the first tail caused, would take iq_125c past 50 uA
   * - both tails lengthened to 450 um to keep iq_125c, with switches of 5 um or 7.5 um
     - 120 mV to 220 mV at the same points
     - the undershoot row still missed at two or three of the five points, and with 7.5 um switches vout_peak reached 1.956 V at ff_rc_low 125 C

The second attempt also cut the dip of vout on the falling supply step at 1 mA from 0.5 V to 0.7 V to about 0.1 V. The undershoot row stands unmet with its best figure of 530 mV, in ``signoff/pending``. The iq_125c figure of the second attempt is an estimate and was not simulated.

The bias that follows the load is the attempt of release 0.2 completed for this row. With it the undershoot reads 1266 mV to 2402 mV at the row's twelve points, worst at ss, 125 C, 2.5 V, against 530 mV to 1109 mV with the fixed bias, and the dip of vout on the falling supply step (row step_line_dip) reads 696 mV to 1026 mV, worst at ff, 125 C, 2.5 V, against 492 mV to 741 mV. The replica adds current to the tail only after the pass gate has moved, and C_A grew from 18 pF to about 96 pF, which slows node A, whose swing carries the load step into the pass gate. Which of the two costs more was not separated by simulation.

Without a boost
^^^^^^^^^^^^^^^

Before the boost was drawn, ``signoff sim signoff/ldo.toml step --schematic`` at the seven corners, -40 C and 125 C, and at tt and 27 C, all at 3.3 V, gave the figures below.

.. list-table::
   :header-rows: 1

   * - Point
     - undershoot_mv
     - overshoot_mv
     - settle_us
     - line_step_mv
     - vout_peak
   * - tt, 27 C
     - 855.3
     - 1473.2
     - 8.44
     - 552.7
     - 3.273
   * - least over the corners
     - 637.6, ff_rc_low -40 C
     - 1009.9, ff_rc_low -40 C
     - 5.17, ff_rc_low -40 C
     - 492.4, ss -40 C
     - 2.799, ff_rc_low -40 C
   * - most over the corners
     - 1092.8, ss_rc_high 125 C
     - 1489.3, sf 125 C
     - 13.83, ss_rc_high 125 C
     - 856.0, ff 125 C
     - 3.287, ss_rc_high 125 C

Both rows were missed at every point. The load release set vout_peak everywhere. The supply step alone took vout to 1.91 V to 2.02 V at 10 uA, past 1.95 V at every corner at 125 C and at ff at -40 C, and to 2.18 V to 2.65 V at 1 mA. On the release, Cc lifts the cascode source k and turns the node-A cascode off. Node A then rises only by the current of the PMOS load into C_A, about 0.2 V/us, so the pass device stays on for about 2 us and charges Cout towards vin. After that only the divider and the load discharge Cout, at about 0.3 V/us. On the load step, C_A takes most of the charge of Cc, so node A moves by only about a quarter of the drop of vout.

A study on copies of the netlist, not kept in the repository, showed what moves the figures. With C_A cut from 10 units to 1, vout_peak fell to 1.90 V to 1.99 V and undershoot_mv to 50 mV to 142 mV, but the phase margin fell to between -21 and 30 degrees. A capacitor of 1.7 pF from sense to the pass gate raised the phase margin and left the steps unchanged. A current of 20 uA into node A from vin, drawn by an ideal source in the copy only while fb exceeded vref by 30 mV, held vout_peak to 1.86 V to 1.91 V at all fifteen points. The load release therefore needed the boost of the plan (Design review, finding 5).

Second checks
^^^^^^^^^^^^^

``tests/test_step_bench.py`` holds four figures to a second figure at tt, 27 C and 3.3 V, with the boost drawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second figure
     - Source
   * - settle_us
     - 8.475 us
     - 8.482 us
     - the last exit from the band, interpolated in the load-step waveform that the bench writes with wrdata, within 0.05 us
   * - vout_after_release
     - 1.79659 V
     - 1.79659 V
     - the least sample of the same waveform from 65 us to 125 us, within 0.1 mV, which fails for a window over the whole run or over the load step
   * - undershoot_mv
     - 856.9 mV
     - 982.9 mV
     - the charge that Cout gives up before the loop reacts, ΔI / (C ωu) times 1 - (1 - exp(-ωu tr)) / (ωu tr) for the 1 us ramp, with the ac bench's unity-gain frequency of 1.391 MHz at 1 mA and 102.1 pF, within 30 %
   * - line_dip_mv
     - 553.22 mV
     - 553.22 mV
     - the drop from vout at 65 us, interpolated, to the least later sample of vout in the 1 mA supply transient alone (``tests/cases/supply_step_heavy.spice``, written with wrdata), within 2 %

At this point the 10 uA run dips by 245.9 mV, so the second figure fails a bench that takes the lesser load. The same test runs the bench's control block on a formula for vout (``tests/cases/line_dip_formula.spice``). The formula rises by 20 mV with vin and dips by 300 mV at 30 us, and after the fall it dips by a set depth at each load. With dips of 151 mV and 149 mV in either order, and of 149 mV and 148 mV, the bench reads the greater within 0.01 mV.

With the boost, the six points of the step bench's rows at tt take 72 s on two cores through ``signoff sim`` with no mismatch samples, about 23 s of processor time a point, against 55 s before the boost was drawn.

Predictions of the transient and noise benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``dibsize/transient.py`` predicts the figures of the startup, step and noise benches, and ``dibsize compare ldo`` prints them as its third table under the same verdict. The start-up prediction follows the hold's release (the tail charging the bandgap op amp's input capacitance, then the slew of its compensation node) and the Vref filter, whose time constant is Rf C while held and (R3 + Rf) C after the release. The step figures come from a nodal transient of every node of the error amplifier with each device's current from the tables, its capacitances at the operating point and Vref held. The noise is the bandgap's core noise through the filter and every device and resistor of the amplifier and the divider, each through the closed loop. The sign-off run has no tt, 27 C, 3.3 V point for these benches, so tt is compared at 125 C and 2.5 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 125 C, 2.5 V
     - ss, -40 C, 2.5 V
     - ff, 125 C, 5.0 V
   * - vout_settled at 10 uA (V)
     - 1.786 / 1.785
     - 1.788 / 1.787
     - 1.786 / 1.784
   * - startup_us (us)
     - 258.0 / 259.5
     - 232.9 / 238.1
     - 258.4 / 260.4
   * - vout_offset_low and vout_offset_high (V)
     - 1.813 / 1.812, 1.760 / 1.758
     - 1.814 / 1.814, 1.761 / 1.760
     - 1.812 / 1.811, 1.759 / 1.757
   * - undershoot_mv
     - 1085 / 1087
     - 799 / 793
     - 847 / 788
   * - overshoot_mv
     - 178 / 140
     - 110 / 86
     - 99 / 109
   * - settle_us
     - 12.13 / 11.97
     - 8.08 / 7.62
     - 9.29 / 9.03
   * - line_step_mv
     - 643 / 617
     - 537 / 493
     - 652 / 741
   * - vn_uvrms at 10 uA and 1 mA
     - 309 / 287, 304 / 282
     - 299 / 273, 298 / 273
     - 329 / 307, 327 / 305

Each cell gives prediction / ngspice from ``signoff run signoff/ldo.toml --only spec`` and ``python3 -m dibsize compare ldo`` on the commit that drew the boost. Every figure is met within its limit, 1 % for the output voltages and a factor of 1.3 for the others. The step model holds the boost's nine devices, its lead network and its tail as drawn, each node of the comparator starting from its rest. The largest deviations are the overshoot at tt, 125 C and at ss, -40 C, 2.5 V, +27 % and +28 %. In the last 0.3 us of the rise the pass device is nearly off, and there the model's gate lies about 10 mV from ngspice's, which moves the pass current by about a third. Without the boost the model had given 691 mV, 690 mV and 2008 mV of overshoot against ngspice's 694 mV, 697 mV and 1903 mV. The noise reads 7 % to 10 % high, mostly in the bandgap's share, as the bandgap's own prediction at 1 kHz does.

PSRR at 1 MHz
~~~~~~~~~~~~~

The stretch row psrr_1m is missed at every point. At 1 mA no loop has gain left at 1 MHz, and vin reaches vout through the pass device against Cout, as the plan's analysis expected. Three attempts were simulated at the six points of the placement study.

.. list-table::
   :header-rows: 1

   * - Attempt
     - PSRR at 1 MHz, 10 uA / 1 mA
     - Cost
   * - pass device at L = 1 um, 120 fingers, driver at L = 1 um
     - 5.2 to 9.6 dB / -4.0 to 3.9 dB
     - phase margin down to 28.1 degrees
   * - feed-forward capacitor of 2.5 pF across the top divider
     - 4.8 to 11.8 dB / -3.2 to 5.6 dB
     - phase margin down by up to 2 degrees
   * - K of 12 (5 driver fingers) in place of 20
     - 8.3 to 13.8 dB / -2.2 to 5.7 dB
     - psrr_1k down to 37.3 dB at sf 125 C 2.5 V, 1 mA

None reaches 20 dB, so the row stays unmet with its best figure, 17.0 dB at 10 uA and -2.9 dB at 1 mA.

Faults
~~~~~~

Three faults of the specification and one of the bias generator's start-up are planted as patches on a copy, each of which says in its first lines that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - Cc cut to a quarter (side 25 um to 12.5 um)
     - ``tests/faults/compensation_quarter.patch``
     - spec:phase_margin_typical/schematic
   * - top divider units 10 % long (44 um to 48.4 um)
     - ``tests/faults/divider_long.patch``
     - spec:vout/schematic
   * - boost output wired to node A in place of the pass gate, as the first draft had it
     - ``tests/faults/boost_into_node_a.patch``
     - spec:step_vout_after_release_typical/schematic
   * - gate of the start-up MSTARTREF on vss in place of vref
     - ``tests/faults/start_up_off.patch``
     - spec:vout_after_fall/schematic

In the clean-clone ``.ci/run`` of the commit that added them, both were caught. With Cc cut to a quarter the typical row read 20.6 degrees at 10 uA against the limit of 45, a catch margin of 24.4 degrees, and the loop model had predicted 21.4 degrees there. With the top units 10 % long vout reached 1.8610 V at ss_rc_high, 27 C, 5.0 V, 7.0 mV past the limit of 1.854 V, and 45 of the 84 values of the vout row fell outside it. The other 39 stay inside, because vout sits as low as 1.787 V on the schematic at some points, so the divider fault is caught with a margin of 7 mV and not at every point, as the plan had hoped for a vout centred at 1.800 V. In the sign-off run of the commit that drew the boost, the boost fault was caught at all 14 points of its row, with vout as low as 0.399 V after the release at ss_rc_high, -40 C, 3.3 V against the limit of 1.65 V, while step_vout_peak still passed (1.932 V at ff, 125 C, in a separate ``signoff sim`` of the patched copy). Once step_vout_after_release ran at 2.5 V and 5.0 V as well, the fault simulated all 42 points of the row, 39 of which caught it. In the sign-off run of those rows the fault's run took 1031 s on eight cores, about the sum of its 42 step simulations at some 23 s each, and it set the length of the whole faults check. The project rows step_vout_peak_typical and step_vout_after_release_typical therefore hold the step bench at the typical point, tt, 27 C and 3.3 V, for the datasheet's typical column, and the fault fails the second in one run. A ``signoff sim`` of the patched copy at that point gave 0.444 V after the release against 1.65 V.

With the start-up's gate on vss the bias generator keeps only hold as its start, and in the sign-off run of the commit that planted the fault the row vout_after_fall read 1.5175 V at ss, 125 C, 1 mA, 17 of its 28 values outside the window, the figures of the schematic before the start-up was drawn.

Release 0.2
-----------

Release 0.2 holds every bench of the specification on the schematic. The table gives each row of ``signoff/ldo.toml`` that the regulator's schematic answers, with its worst value over the row's corners, temperatures, supplies and loads, the margin to its limit and the point where the worst value lies. The values come from ``signoff run signoff/ldo.toml`` in the two-core ``.ci/run`` on the repairs of release 0.2 (CI time), which ended SIGNOFF OPEN with every failing item in ``signoff/pending``. The figures of load_regulation_mc and step_line_dip come from the ``signoff sim`` runs named in their sections, which were made before those rows joined the configuration. The top cell, the error amplifier and the bandgap have no layout yet, so each binding and project row stands in ``signoff/pending`` for the layout of release 0.3, and no row is signed off. The output stage's own rows are signed off on its extracted layout (Output stage).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Margin
     - Where
     - Status
   * - Binding rows of the specification
     -
     -
     -
     -
     -
   * - vout
     - 1.746 V to 1.854 V
     - 1.7871 V to 1.8026 V
     - 41.1 mV
     - sf -40 C 2.5 V
     - met
   * - line_regulation
     - at most 5 mV/V
     - 0.751 mV/V
     - 4.25 mV/V
     - fs 125 C 2.5 V
     - met
   * - load_regulation
     - at most 2 mV/mA
     - 1.751 mV/mA
     - 0.249 mV/mA
     - fs 125 C 5.0 V
     - met
   * - iq_125c
     - at most 50 uA
     - 46.96 uA
     - 3.04 uA
     - ff_rc_low 125 C 2.5 V
     - met
   * - phase_margin
     - at least 45 degrees
     - 46.02 degrees
     - 1.02 degrees
     - ff_rc_low -40 C 5.0 V
     - met
   * - psrr_1k
     - at least 40 dB
     - 50.01 dB
     - 10.01 dB
     - fs 125 C 5.0 V
     - met
   * - vout_startup
     - 1.746 V to 1.854 V
     - 1.7651 V to 1.7934 V
     - 19.1 mV
     - ss_rc_high 125 C 2.5 V
     - met
   * - vout_peak
     - at most 1.95 V
     - 1.7934 V
     - 156.6 mV
     - ff_rc_low 125 C 5.0 V
     - met
   * - Project rows
     -
     -
     -
     -
     -
   * - phase_margin_27c
     - at least 45 degrees
     - 46.75 degrees
     - 1.75 degrees
     - ff_rc_low 27 C 5.0 V
     - met
   * - ringing
     - at most 0.3
     - 0.116
     - 0.184
     - ff_rc_low -40 C 2.5 V
     - met
   * - step_vout_peak
     - at most 1.95 V
     - 1.9635 V
     - 13.5 mV over
     - ss_rc_high 125 C 2.5 V
     - missed at 2 of 42 points
   * - step_vout_after_release
     - at least 1.65 V
     - 1.7621 V
     - 112.1 mV
     - ff_rc_low -40 C 5.0 V
     - met
   * - step_vout_peak_typical
     - at most 1.95 V
     - 1.8917 V
     - 58.3 mV
     - tt
     - met
   * - step_vout_after_release_typical
     - at least 1.65 V
     - 1.7966 V
     - 146.6 mV
     - tt
     - met
   * - load_regulation_mc
     - at most 2 mV/mA
     - 0.068 mV/mA
     - 1.93 mV/mA
     - tt, sample 7 of 30
     - met
   * - startup_offset_low
     - at least 1.65 V
     - 1.7923 V
     - 142.3 mV
     - ss_rc_high 125 C 2.5 V
     - met
   * - startup_offset_high
     - at least 1.65 V
     - 1.7383 V
     - 88.3 mV
     - ss_rc_high 125 C 2.5 V
     - met
   * - vout_typical
     - 1.746 V to 1.854 V
     - 1.7996 V to 1.7997 V
     - 53.6 mV
     - tt
     - met
   * - load_regulation_typical
     - at most 2 mV/mA
     - 0.061 mV/mA
     - 1.94 mV/mA
     - tt
     - met
   * - phase_margin_typical
     - at least 45 degrees
     - 52.76 degrees
     - 7.76 degrees
     - tt
     - met
   * - psrr_1k_typical
     - at least 40 dB
     - 57.61 dB
     - 17.61 dB
     - tt
     - met
   * - bg_vref
     - 1.176 V to 1.224 V
     - 1.1914 V to 1.2015 V
     - 15.4 mV
     - sf -40 C 2.5 V
     - met
   * - bg_psrr_1k
     - at least 56 dB
     - 58.29 dB
     - 2.29 dB
     - ff -40 C 2.5 V
     - met
   * - bg_iq
     - at most 9 uA
     - 7.60 uA
     - 1.40 uA
     - ff_rc_low -40 C 5.0 V
     - met
   * - bg_vref_startup
     - 1.176 V to 1.224 V
     - 1.1787 V to 1.1952 V
     - 2.7 mV
     - ss_rc_high 125 C 2.5 V
     - met
   * - bg_startup_offset_low
     - at least 1.1 V
     - 1.1967 V
     - 96.7 mV
     - ss_rc_high 125 C 2.5 V
     - met
   * - bg_startup_offset_high
     - at least 1.1 V
     - 1.1606 V
     - 60.6 mV
     - ss_rc_high 125 C 2.5 V
     - met
   * - bg_vref_sigma
     - at most 4.7 mV
     - 3.64 mV (5.26 mV over 300 samples)
     - 1.06 mV
     - tt, 30 samples
     - met with 30 samples, missed with 300
   * - bg_loop_phase_margin
     - at least 45 degrees
     - 42.05 degrees
     - 2.95 degrees short
     - ff_rc_low -40 C 2.5 V
     - missed at 1 of 28 points
   * - Stretch rows
     -
     -
     -
     -
     -
   * - psrr_1m
     - at least 20 dB
     - -2.97 dB (best point 17.05 dB)
     - 22.97 dB short
     - ss_rc_high 125 C 5.0 V
     - unmet
   * - undershoot
     - at most 150 mV
     - 1109.3 mV (least 530.2 mV)
     - 959.3 mV over
     - ss 125 C 2.5 V
     - unmet
   * - step_line_dip
     - at most 150 mV
     - 741.3 mV (least 492.3 mV)
     - 591.3 mV over
     - ff 125 C
     - unmet
   * - vout_mc_3sigma
     - 1.764 V to 1.836 V
     - 1.7739 V to 1.8307 V
     - 5.3 mV
     - tt, 30 samples
     - met with the fixed seeds, missed at others
   * - noise_10_100k
     - at most 100 uV
     - 333.8 uV (least 260.9 uV)
     - 233.8 uV over
     - ff -40 C 2.5 V
     - unmet
   * - area
     -
     - not measured
     -
     -
     - needs the top cell's layout

Every binding row is met on the schematic, and so is every project row but two. step_vout_peak is missed at 2.5 V and 125 C at ss_rc_high and fs (Steps), and bg_loop_phase_margin at ff_rc_low, -40 C and 2.5 V (Bandgap, Rows and results). Both schematic items stand in ``signoff/pending`` with their figures. The thinnest margins of the met rows are those of the phase margin, 1.02 degrees at ff_rc_low -40 C 5.0 V and 1.75 degrees at 27 C, of bg_vref_startup, 2.7 mV at ss_rc_high 125 C 2.5 V, and of iq_125c, 3.04 uA. bg_vref_sigma passes with its 30 samples but not with 300. Four stretch rows are unmet and stand with their best figures in ``signoff/pending`` (PSRR at 1 MHz, Steps, Noise, Monte Carlo and crossings).

CI time
-------

The whole ``.ci/run`` was run on two cores (``taskset -c 0,1``, with CI set and an empty HOME) on a clean clone of the commit that added the start-up of the error amplifier's bias generator, with every bench and row of this document, while other runs used the machine's other six cores. It took 1831 s, about 31 minutes, against the specification's 60, and ended SIGNOFF OPEN with every prediction met or open. The second column gives the two-core run on the repairs of release 0.2, which took 2977 s.

.. list-table::
   :header-rows: 1

   * - Stage
     - 2 cores
     - Repairs of release 0.2
   * - pytest, 530 tests
     - 494 s
     - 742 s, 382 tests
   * - sign-off: DRC, LVS, extraction, lock and rebuilt
     - 51 s
     - 112 s
   * - sign-off: every row on the schematic (64 items)
     - 795 s
     - 1386 s, 62 items
   * - sign-off: five faults
     - 108 s
     - 234 s
   * - the rest: the gm/ID tables, netlists, layouts, sizing and ``dibsize compare`` of the LNA and the regulator
     - about 383 s
     - about 503 s

Since the repairs, the rows grew by the fall bench's 14 points and ``make size`` by the error amplifier's window search, and every stage still took less time. The two runs were made on different days under different loads of the machine, so the table does not split the difference between the work and the machine. The total stands under the 50 minutes at which the plan starts its remedies for the extracted rows of release 0.3 (fourth review, F3). The first of them, sharing pytest's bench runs with the sign-off run's folders, would save most of pytest's simulation time. The step bench also runs its two supply transients, which do not depend on the run's supply, at all three supplies of its rows.

One point of each bench takes the time below on two cores through ``signoff sim`` with no mismatch samples, each measured once while other simulations ran. The fall bench was measured on the commit that added it, the others on the repairs of release 0.2.

.. list-table::
   :header-rows: 1

   * - Bench
     - One point
     - Points in the sign-off run
   * - bandgap, bandgap_startup
     - 2.0 s to 2.4 s
     - 42 and 28, and 30 samples of the sigma row
   * - dc
     - 5.2 s
     - 42, one typical point, and 30 samples shared by vout_mc_3sigma and load_regulation_mc
   * - ac
     - 11.7 s, and about 1.7 s more for the ringing figure's walk
     - 42 and one typical point
   * - startup
     - 8.3 s
     - 28
   * - step
     - 23 s
     - 42 and one typical point, and the typical point again for the fault boost_into_node_a
   * - noise
     - 4.2 s
     - 12
   * - fall
     - about 9 s
     - 14

The two-core sign-off run above spent 27 s in DRC, most of it in the kit's KLayout deck on ldo_cout, whose met4 grid holds about 310,000 via3 cuts. Release 0.2 completed adds the error amplifier's window search to ``make size``. With seed 1, a count of 200 and a full count of 8, ``dibsize size ldo`` took 3 min 42 s on two cores (``taskset -c 0,1``) while nothing else ran, most of it in the screening of the 200 candidates and the boost's equations. pytest spends most of its time in ngspice, each test that runs a bench loading the kit once.
