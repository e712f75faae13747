gm/ID tables
============

Every sizing of dibsize reads the gm/ID tables. They hold the operating point of one transistor of each device type over a grid of lengths and bias voltages, at each process corner and at -40, 27 and 125 C, swept in ngspice on ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``.

What is swept
-------------

.. list-table::
   :header-rows: 1

   * - Device
     - Finger width
     - L (um)
     - VGS
     - VDS (V)
     - VSB (V)
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 5 um
     - 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8
     - 0 to 5.0 V in 25 mV
     - 0.1, 0.25, 0.5, 1.0, 2.0, 3.3, 5.0
     - 0, 0.5, 1.0
   * - nfet_01v8, pfet_01v8
     - 2 um
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8
     - 0 to 1.8 V in 10 mV
     - 0.1, 0.2, 0.4, 0.8, 1.2, 1.8
     - 0, 0.3, 0.6

The device is one finger of the table width, with the drain and source areas, perimeters and squares that the kit's xschem symbols write for one finger. The kit's models are binned in W, so a table holds only at its finger width, and a sizing rounds every transistor to whole fingers of that width. The models are binned in L as well, and an interpolation between two lengths of the grid was found 7 % off in drain current (nfet_01v8 at L = 0.3 um), so the lookups take only the lengths of the grid.

The noise sweep is coarser. It runs ngspice ``.noise`` on one device at each length, at VSB = 0 and at one VDS (1.5 V for the 5 V devices and 0.9 V for the 1.8 V ones), with VGS from 0.2 V to 3.0 V in steps of 0.1 V (5 V devices) or from 0.2 V to 1.8 V in steps of 50 mV (1.8 V devices). The drain current noise Sid is read at 1 Hz, 1 kHz and 1 GHz, with gate, drain, source and body held by ideal sources.

The kit's flicker noise falls as 1/f^ef with ef near 0.85, not as 1/f. A corner frequency extrapolated from the 1 Hz value with a slope of one came out 15 times too low for the LNA's input pair. The tables therefore keep the flicker density at 1 Hz and at 1 kHz, which give its slope, and the white part is the 1 GHz value less the flicker that this slope leaves there (up to 1 % of it in strong inversion at long L).

One ngspice process sweeps one device at one corner on one thread. All lengths stand in the one deck as parallel devices, so one ``.dc`` sweep of VGS serves every length, and the control block loops over temperature, VSB and VDS inside the process.

Files
-----

``dibsize tables`` writes three files for each device and corner under ``build/tables/DEVICE/``.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``CORNER.csv.gz``
     - the sweep, one row a bias point, all three temperatures
   * - ``CORNER.noise.csv.gz``
     - the noise sweep
   * - ``CORNER.json``
     - kit path, ngspice version, grid, columns with their units, the definitions below, row count and run time

.. list-table:: Columns of the sweep
   :header-rows: 1

   * - Column
     - Unit
     - Meaning
   * - temp, l
     - C, um
     - temperature and drawn length
   * - vgs, vds, vsb
     - V
     - bias, as magnitudes referred to the source
   * - id, gm, gds, gmb
     - A, S
     - drain current and the model's small-signal conductances
   * - cgg, cgs, cgd, cdd
     - F
     - total capacitances, defined below
   * - vth, vdsat
     - V
     - the model's threshold and saturation voltages, as magnitudes
   * - gm_id, id_w, gm_gds, ft
     - 1/V, A/um, 1, Hz
     - gm/ID, ID per um of width, intrinsic gain and gm/(2 pi cgg)

.. list-table:: Columns of the noise sweep
   :header-rows: 1

   * - Column
     - Unit
     - Meaning
   * - temp, l, vgs, vds, vsb, id, gm, gm_id
     -
     - as in the sweep
   * - sid_white
     - A^2/Hz
     - white part of the drain current noise
   * - gamma
     - 1
     - sid_white / (4 k T gm)
   * - flicker_1hz, flicker_1khz
     - A^2/Hz
     - drain current noise at 1 Hz and at 1 kHz less the white part

Signs
~~~~~

The tables use one sign convention for both polarities. The voltages are magnitudes, so for a pfet vgs holds VSG, vds holds VSD and vsb holds VBS. The drain current is stored in the conducting sense, into the drain of an nfet and out of the drain of a pfet, so id, gm, gds and gmb are positive for both. ngspice's BSIM4 reports id in that sense for both polarities, and vth and vdsat are stored as magnitudes.

Capacitances
~~~~~~~~~~~~

ngspice's BSIM4 operating point reports the intrinsic capacitances only. For nfet_01v8 at W/L = 2/0.15 um and VGS = 0.7 V it gives 1.30 fF for cgg, while an ``.ac`` run sees 2.29 fF at the gate. The tables add the overlaps and the drain junction that ngspice reports for the same instance.

.. list-table::
   :header-rows: 1

   * - Column
     - Definition
   * - cgg
     - cgg + cgso + cgdo + cgbo
   * - cgs
     - cgso - dQg/dVs
   * - cgd
     - cgdo - dQg/dVd
   * - cdd
     - dQd/dVd + cgdo + capbd

Here cgg, dQg/dVs, dQg/dVd and dQd/dVd are the intrinsic values that ngspice names cgg, cgs, cgd and cdd. Each column is then the capacitance that an ``.ac`` run measures at that terminal with the others held, and ft uses the total cgg.

Lookups
-------

``dibsize.lookup`` reads a table and interpolates it with scipy. A table is loaded once per process with ``lookup.load(device, corner)``.

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``table.at(temp=, l=, vgs=, vds=, vsb=)``
     - every quantity of the sweep at that bias
   * - ``table.at_gm_id(gm_id, temp=, l=, vds=, vsb=)``
     - every quantity, and vgs, at that gm/ID
   * - ``table.curve(temp=, l=, vds=, vsb=)``
     - every quantity along the whole VGS grid
   * - ``table.noise(temp=, l=, gm_id=)``
     - gamma, flicker_1hz and flicker_1khz at that gm/ID

The command ``dibsize lookup DEVICE CORNER --l L --vds V (--vgs V | --gm-id G)`` prints the same.

Interpolation is linear in VGS and VDS, on a log scale for id, gm, gds, gmb, id_w and ft. Across VSB the three grid values are joined by a parabola, because a straight line between 0 and 0.5 V misses the body effect (9 % in drain current for pfet_g5v0d10v5 at VSB = 0.25 V, 1.4 % with the parabola). Temperature and length are taken only at their grid values.

The gm/ID curve of pfet_01v8 against VSG has a hump in moderate inversion. At L = 0.15 um and VSD = 0.9 V a gm/ID of 15 is reached at three values of VSG. ``at_gm_id`` therefore walks down from the highest VGS while gm/ID rises, takes the crossing on that strong-inversion side, and refuses a gm/ID above the first maximum it meets.

A lookup fails with a message that names the fault, and never returns an extrapolated value or a NaN, when any of these occurs.

- A bias is outside the grid, or a length or temperature is not one of the table's.
- The device or corner is unknown.
- A file is missing, or a row is short, blank or not a number.
- The grid of a file is not the device's.

Checks
------

``dibsize check-tables`` holds one point of each table at tt and 27 C to a separate ngspice deck of single devices. ``tests/test_tables.py`` runs it for all four devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second simulation
     - Limit
   * - id, gm, gds
     - ``.op`` of one transistor at the same bias
     - 1 %
   * - gm, gds at the terminals
     - real part of the ``.ac`` drain current
     - 2 %
   * - four fingers
     - ``.op`` of a four-finger device against four times id
     - 0.5 %
   * - cgg, cgd, cdd
     - imaginary parts of the gate admittance, the gate current driven from the drain and the drain admittance, over omega, at 1 MHz
     - 2 %
   * - ft
     - gm over 2 pi times the measured cgg
     - 2 %
   * - gamma
     - ``.noise`` of one device
     - 2 %
   * - id, gm off the grid
     - ``.op`` at a point between grid lines of VGS, VDS and VSB
     - 3 %

The terminal gm and gds of the ``.ac`` run sit 0.5 % to 0.9 % below the model's values because of the kit's extrinsic source and drain resistance. The tables keep the model's values.

Time and size
-------------

One file of a 5 V device takes 31 s on one core of this machine and one of a 1.8 V device 30 s, of which about a third is the noise sweep. A 5 V table is 8.4 MB and a 1.8 V table 7.2 MB. These figures come from ``dibsize tables --device nfet_g5v0d10v5 --corner tt -j 1`` and the same for nfet_01v8, run alone. ``make tables`` builds the twelve files that the blocks read in 95 s on eight cores and in 175 s on two (``taskset -c 0,1`` with ``-j 2``).
