LNA proof
=========

The receiver's low-noise amplifier is the first circuit that dibsize sizes from its gm/ID tables and then holds to ngspice. It is a resistively loaded NMOS differential pair on the 1.8 V rail that the regulator supplies, after A Programmable CMOS Transceiver for Structural Health Monitoring, section II.B.

Design
------

The cell ``lna`` (``xschem/lna.sch``) reads the parameter include ``xschem/lna_params.spice``, which ``dibsize size lna --accept`` writes.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdd, vss
     - 1.8 V supply and ground
   * - inp, inn
     - differential input, common mode 0.9 V
   * - outp, outn
     - differential output
   * - bias
     - reference current of 6 uA into the diode of the tail mirror

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
   * - M1, M2, input pair
     - nfet_01v8
     - 12 fingers of 2 um, L = 1.5 um
   * - M3, tail
     - nfet_01v8
     - 4 fingers of 2 um, L = 4 um
   * - M4, reference diode
     - nfet_01v8
     - as the tail
   * - R1, R2, loads
     - res_xhigh_po_1p41
     - L = 27.05 um, 40.0 kOhm

The bench ``xschem/lna_tb.sch`` drives the inputs from ideal sources at a common mode of 0.9 V, feeds 6 uA into bias and loads each output with 1 pF. One ngspice process runs ``.op``, ``.ac`` and ``.noise`` and prints the figures below.

Sizing
------

``dibsize size lna`` reads the nfet_01v8 table at tt and 27 C.

The gain gm RL and the input noise 8kT gamma/gm both improve with gm, so the input pair runs at a gm/ID of 22, near the weak-inversion limit of about 27 at this length. A longer pair has less flicker noise, but at 3 uA its gate capacitance soon brings fT down to the bandwidth. The sizing therefore takes the longest length of the table whose fT at that gm/ID is at least ten times the bandwidth of the load, 1 / (2 pi RL (1 pF + Cres/2)) = 3.97 MHz. That is L = 1.5 um, with fT = 63 MHz, and the next length of 2 um gives 38 MHz. The finger count is the drain current over the table's ID per um of width and the 2 um finger, rounded.

The pair was first sized for a flicker corner a decade below the bandwidth. That gave L = 8 um and 67 fingers, with fT = 2.2 MHz and 4.1 pF of gate capacitance. There the drain-gate transcapacitance put a right-half-plane zero near 6 MHz, the simulated gain flattened at 3.5 dB instead of falling, and the -3 dB point moved from the predicted 3.7 MHz to 6.6 MHz. The fT rule replaced the corner rule.

The tail runs at a gm/ID of 12 and L = 4 um, so that its current follows the reference closely at the 0.28 V that it has across it. The reference diode has the tail's size. The loads are res_xhigh_po_1p41, whose length comes from the kit's model, two heads of 188.2 / (w - 0.056 + 1.41) Ohm and a body of 2000 Ohm per square on the effective length l - 0.0592 um.

Predictions
-----------

``dibsize predict lna`` solves the bias from the tables. It finds the reference diode's VGS at 6 uA, then iterates the tail node until the tail current, the pair's VGS and the output level agree. The pair's VSB is the tail node's voltage and its VDS is the output level less it. The prediction then takes every quantity of the pair from the table at that bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - Prediction
   * - differential gain
     - gm (RL || 1/gds)
   * - -3 dB bandwidth
     - 1 / (2 pi (RL || 1/gds) (1 pF + cdd + Cres/2))
   * - input-referred noise PSD
     - 8kT gamma / gm, with gamma from the table's noise sweep at the pair's gm/ID and length

The inputs are driven by ideal sources, so the gate is held and the whole drain capacitance cdd of the table, which holds cgd, loads the output. Cres is the kit's oxide capacitance of one load resistor, of which half hangs on the output. The table's cdd is that of a lone finger with a drain of its own, while the twelve fingers of M1 share six drains, so the prediction takes 15.2 fF where the bench's ``.op`` reports 11.4 fF. That is 0.4 % of the output capacitance.

Comparison
----------

``dibsize compare lna`` recomputes the prediction from the committed include, runs the bench and prints the table below, which is also written to ``build/compare/lna.md``. A miss exits with status 1, unless the figure stands in ``signoff/pending`` as ``predict:lna:FIGURE``. The noise is compared at the spot frequency that the bench picks, the lowest on its sweep of 20 points a decade where ngspice's flicker noise adds under 5 %. A spot with more flicker than that is a miss too.

The figures below come from ``make compare`` at tt and 27 C on the committed include.

.. list-table::
   :header-rows: 1

   * - Figure
     - Prediction
     - ngspice
     - Deviation
     - Limit
     - Paper, 0.5 um (comparison only)
   * - gain
     - 8.08 dB
     - 8.13 dB
     - -0.05 dB
     - 1.5 dB
     - 21.6 dB
   * - bandwidth
     - 3.97 MHz
     - 3.98 MHz
     - -0.3 %
     - 25 %
     - 4.3 MHz
   * - input noise PSD
     - 7.75e-16 V^2/Hz
     - 8.06e-16 V^2/Hz
     - -3.9 %
     - 25 %
     - 4.41e-16 V^2/Hz (21 nV/rtHz)
   * - drain current of M1
     - 2.91 uA
     - 2.92 uA
     -
     -
     - 3 uA

The spot frequency is 5.6 MHz, where flicker adds 4.4 %. The prediction puts the 5 % point at 3.5 MHz, from the slope of the table's flicker columns. The flicker corner therefore lies near the bandwidth, and the noise at signal frequencies below it is higher than the white figure.

The paper's gain of 21.6 dB is not reachable at 3 uA and 40 kOhm in this process. Even at the weak-inversion limit of gm/ID, gm RL stays near 3.2 (10 dB).

Two second checks stand in the same table. The gain of the ``.ac`` run is held within 0.5 dB of gm (RL || 1/gds) from the ``.op`` of the same run, and the predicted bandwidth within 10 % of 1 / (2 pi R C) from the capacitances that the ``.op`` reports. ``tests/test_lna.py`` shows that both catch a gm or a capacitance off by a factor of 2.

Load noise
----------

ngspice simulates the kit's res_xhigh_po with no thermal noise in its body, because the body is a voltage-dependent expression. ``tests/cases/xhigh_po_noise.spice`` biases one load at 0.9 V and gives 2.26e-18 V^2/Hz at 10 kHz, the noise of its two heads alone, against 6.63e-16 V^2/Hz for 4kTR. ``tests/test_xhigh_po_noise.py`` fails once a kit makes the resistor noisy, and the prediction must then include the load term.

The simulated LNA noise therefore holds the transistor term alone, which is the term that the prediction 8kT gamma/gm gives. The load term 8kT / (gm^2 RL), 2.0e-16 V^2/Hz, is physical noise that the simulation leaves out, and ``dibsize compare lna`` prints it beside the result.

Planted bug
-----------

``tests/faults/lna_noise_factor.patch`` changes the 8 of the noise expression to 4, which halves the predicted PSD. The noise row then misses by 52 %, against its limit of 25 %. The fault ``lna_noise_factor`` of ``signoff/ldo.toml`` plants it in a copy of the project and expects ``dibsize compare lna`` to exit with status 1 and print ``MISS noise``, and ``tests/test_lna.py`` does the same on a copy of the package.

Open items
----------

The LNA has no layout yet, which stands in ``signoff/pending`` as lna:layout. The sizing and the prediction run at tt and 27 C only.
