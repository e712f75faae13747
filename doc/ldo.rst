Regulator
=========

The regulator is a 1.8 V low-dropout regulator that feeds the receiver of the structural health monitoring transceiver from a 2.5 V to 5.0 V rail. Its limits are those of ``signoff/ldo.limits.toml``. This page describes the output stage, which is built and signed off, and the rules that the blocks still to be built must keep.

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

Blocks still to be built
------------------------

The bandgap, the error amplifier with the pass driver, and the top cell are not built yet. The rules below come from the second review of the plan (Design review, cases S1 to S3) and bind those blocks when they are drawn.

* Bandgap start-up. The start-up pull and the power-on hold stay active until Vref passes about 0.9 V, where the PNPs conduct. Below that both branches carry current only in their parallel resistors, the op amp sees equal inputs at any current, and its offset alone decides whether the core starts. The startup bench runs with the op amp's offset set to plus and minus 4 sigma.
* Supply step. The step bench steps vin from 2.5 V to 5.0 V in 1 us with the regulator settled, and releases the load from 1 mA to 10 uA in 1 us, at both loads. The project row step_vout_peak holds vout to at most 1.95 V there. Node A must follow vin through Cc, which needs about 10 uA on such a step, so the tail boost is sized for the step as well as for the start-up ramp.
* Compensation and PSRR at 1 MHz. Cc returns to the source of an NMOS cascode in the first stage instead of to node A, so that node A follows vin at high frequency. The sizing carries a 1 MHz PSRR budget, and the schematic meets it before layout.

CI time
-------

The stages of ``make test`` on a clean clone were timed on this machine with all eight cores and with two cores (``taskset -c 0,1``).

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores
     - 2 cores
   * - Python packages (already in the cache)
     - 8.4 s
     - 7.2 s
   * - netlists
     - 0.3 s
     - 0.3 s
   * - layouts
     - 2.9 s
     - 3.1 s
   * - pytest
     - 22.0 s
     - 19.6 s
   * - sign-off run
     - 40.7 s
     - 40.2 s

The sign-off run spends 34 to 36 s in DRC, about 24 s of it in the kit's KLayout deck on ldo_cout, whose met4 grid holds about 310,000 via3 cuts. It took the same time on two cores as on eight. The Python stage timed only the check of packages already installed; a fresh machine also downloads numpy, scipy and pandas.
