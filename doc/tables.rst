Device and junction tables
==========================

The sizing tool reads its own tables of sky130_fd_pr__pfet_01v8 and sky130_fd_pr__nfet_01v8, built from DC sweeps in ngspice with the kit's combined models. They differ from the usual gm/ID tables in the bulk axis, which runs into forward bias, because MP1 takes the input on its bulk. A second set of tables holds the n-well to substrate junction, so the input current and input capacitance of a drawn well can be predicted. The tables are built into ``build/tables/`` by ``python -m blubuffersizer tables`` (``make tables``) and are never committed.

Device tables
-------------

Each table holds one device type at one corner (tt, ss, ff from the kit's ``.lib`` sections) and one temperature (-40, 27 and 125 C). Voltages are stored in the n-channel sense, so a pfet is tabled against VSG, VSD and VSB and a positive VBS is forward bias of the source junction for both types. A query takes the terminal voltages as ngspice reports them and turns them into that sense itself.

.. list-table::
   :header-rows: 1

   * - axis
     - range
     - step
   * - VGS
     - 0 V to 2.0 V
     - 25 mV
   * - VDS
     - 50 mV to 2.0 V
     - 50 mV
   * - VBS, nfet_01v8
     - -0.3 V to +0.3 V
     - 50 mV
   * - VBS, pfet_01v8
     - -0.3 V to +1.1 V
     - 50 mV
   * - L
     - 0.15, 0.2, 0.25, 0.3, 0.35, 0.5, 0.6, 0.75, 1, 1.5, 2, 3, 4, 6 and 8 um
     -

Every point stores ID, gm, gmb, gds, cgg, cbb and the bulk terminal current of one 10 um finger. ID and the bulk current are read from 0 V sources in series with the drain and the bulk, and the rest are the model's operating-point values. The source and drain junctions are 0.29 um long, as the kit's xschem symbols size them, so the bulk current includes a forward-biased source junction. The pfet table reaches 1.1 V of forward bias for the DTMOS neighbour, whose bulk sits on its gate: the highest DTMOS point of a 10 um finger of L up to 1 um at 0.1 uA/um to 1 uA/um is VSG = 0.976 V (ss, -40 C, L = 1 um, 1 uA/um), and ``test_built_tables_hold_the_dtmos_point`` keeps 0.1 V of margin to the edge at every corner and temperature. One such point, 0.1 uA/um in a 10/0.15 finger with 1.83 V across it at ff, 125 C, needs VSG below 0 V, where the VGS axis ends, and stays a listed miss of the tests. The neighbours' follower runs at 0.56 uA/um.

A query must name a tabled L and a finger width from 7 um to 15 um. Results scale with the finger width and the number of fingers. The kit bins both models in width, and the widest bin starts at 7 um. Narrower fingers fall into other bins, where the threshold moves with width: at L = 1 um and VSG = 0.5 V, ngspice gives a 1 um pfet finger about twelve times the current that the 10 um table scaled to 1 um predicts (``test_narrow_pfet_fingers_leave_the_scaling``). Inside the band the scaled table stays within 10% of ngspice at L = 1 um and VGS of 0.5 V and 0.9 V, which ``test_width_scaling_at_the_band_edges`` checks at both edges. Between grid points the table is interpolated linearly, in the logarithm for every quantity that is positive over the whole table, because ID, gm and gmb spread over decades in weak inversion. The bulk current changes sign near zero bias, so it is interpolated in asinh(I / 1 fA), which keeps decades apart on both sides (linear interpolation put it 20 % high at the DTMOS point of the agreement check). A point outside the axes raises an error and is never extrapolated.

One gm of each type is compared with the finite difference of ID from two ngspice operating points 10 mV apart (``test_gm_against_two_operating_points``, 10/0.25 at 0.9 V of gate and drain, within 2%).

Build time
~~~~~~~~~~

The 18 device runs and 9 junction runs are spread over one worker per available core, one ngspice thread each. The command prints its progress and the total.

.. list-table::
   :header-rows: 1

   * - cores
     - command
     - time (s)
   * - 8
     - ``python -m blubuffersizer tables``
     - 57.0
   * - 2
     - ``taskset -c 0,1 python -m blubuffersizer tables``
     - 176.4

The pfet runs take about twice as long as the nfet runs because of their longer bulk axis. A run that fails removes the whole new set, and the earlier tables stay in place.

Junction tables
---------------

The well junction is the kit's ``sky130_fd_pr__model__parasitic__diode_pd2nw`` in ``libs.tech/combined/continuous/models_diodes.spice`` of sky130A, with the substrate as anode and the n-well as cathode. Two instances of different area and perimeter are swept together from 0.3 V forward to 2.0 V reverse, and the current and capacitance per um2 and per um are solved from them at every voltage. The deck sets gmin to 1e-20 S, because ngspice's default of 1e-12 S across a junction passes more current than the junction itself. Currents below about 1e-20 A per um2 (every figure at -40 C) are that gmin and not the junction.

Each n-well of ``bdfvf_pair`` is 1053.2 um2 with a perimeter of 135.1 um. The prediction for one well at Vin = 1.5 V, from ``python -m blubuffersizer fit``, is below.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - current (A)
     - capacitance (fF)
   * - tt
     - 27
     - 3.20e-15
     - 108.7
   * - tt
     - 125
     - 4.50e-10
     - 107.2
   * - ss
     - 27
     - 3.20e-15
     - 123.2
   * - ff
     - 125
     - 4.50e-10
     - 92.4

The input current row holds at 27 C, where the well leaks a few fA. Note that at 125 C the same well leaks about 0.5 nA, and that its capacitance alone is ten times the 9.3 fF of the input capacitance stretch row.

Substrate tables
----------------

A pfet's p+ source, its n-well and the p-substrate form a vertical pnp, which the MOS model does not hold. When the source-to-well junction is forward biased, as in the DTMOS follower, the pnp carries current from the source into the substrate. The kit gives the device only as two fixed cells, ``sky130_fd_pr__pnp_05v5_W0p68L0p68`` and ``sky130_fd_pr__pnp_05v5_W3p40L3p40`` (square emitters of 0.68 um and 3.4 um), so the collector current per um2 and per um of emitter edge is solved from the two at every emitter-base voltage from 0 V to 1.1 V in 10 mV steps, as for the well diode. The collector is held on the base, so the well's own leakage stays in the junction tables. The large cell carries 5.6 to 10 times the current of the small one from 0.1 V to 0.7 V against an area ratio of 25, so neither term can be dropped. Above about 0.8 V both cells are in high injection and the split only interpolates between the two drawn emitters. The kit scales the saturation current with the p+ sheet resistance, so each corner takes the resistor corner that the specification pairs with it. A Gummel-Poon hand calculation from the model's parameters at 0.5 V, tt, 27 C agrees with the table within 0.03 % for both cells (``tests/test_substrate.py``).

An n-well at the input of a DTMOS follower sits at the input voltage, which never falls below ``vss``, so the well never forward-biases against the substrate and the junction tables need no forward range past 0.3 V.

Bulk transconductance fit
-------------------------

Eq. 1 of "Bulk-Driven Flipped Voltage Follower" (section II.B) gives gmbs from gamma, beta, ID and the surface potential 2 phi_F. With beta taken as gm^2 / (2 ID) from the table, it becomes gmb/gm = gamma / (2 sqrt(2 phi_F - VBS)), which is fitted by least squares over VBS from -0.3 V to +0.3 V at every corner, temperature and L. The bias is VDS = 0.9 V and the gate voltage at which gm/ID falls to 10 /V at VBS = 0, so every fit sits in moderate inversion. The fit error is the largest relative miss of gmb over that range. The parameters are those of the fit and not the process's own gamma and phi_F, which is why 2 phi_F rises with temperature.

The table lists the lengths of MP1 and MN4. Every figure comes from ``python -m blubuffersizer fit``, which writes all 270 fits to ``build/fit/level1.csv``.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - pfet L = 0.25 um gamma (V^0.5)
     - 2 phi_F (V)
     - error (%)
     - nfet L = 3 um gamma (V^0.5)
     - 2 phi_F (V)
     - error (%)
   * - tt
     - -40
     - 0.376
     - 0.668
     - 2.3
     - 0.449
     - 0.886
     - 0.8
   * - tt
     - 27
     - 0.439
     - 0.748
     - 1.2
     - 0.476
     - 0.995
     - 0.7
   * - tt
     - 125
     - 0.542
     - 0.863
     - 0.6
     - 0.556
     - 1.383
     - 0.9
   * - ss
     - -40
     - 0.382
     - 0.678
     - 2.1
     - 0.449
     - 0.886
     - 0.8
   * - ss
     - 27
     - 0.446
     - 0.756
     - 1.1
     - 0.475
     - 0.990
     - 0.7
   * - ss
     - 125
     - 0.546
     - 0.866
     - 0.5
     - 0.552
     - 1.363
     - 0.9
   * - ff
     - -40
     - 0.366
     - 0.658
     - 2.5
     - 0.449
     - 0.892
     - 0.8
   * - ff
     - 27
     - 0.434
     - 0.740
     - 1.4
     - 0.476
     - 1.001
     - 0.6
   * - ff
     - 125
     - 0.536
     - 0.862
     - 0.6
     - 0.559
     - 1.403
     - 0.9

From L = 0.5 um up the fit error is at most 1.3%. Short devices fit worse, up to 15.8% for the pfet and 40.5% for the nfet at L = 0.15 um (ff, -40 C), where the short-channel terms of the model dominate.

.. figure:: level1_gmb.png

   gmb/ID against forward VBS at tt, 27 C, table points and eq. 1, from ``python -m blubuffersizer fit --chart doc/level1_gmb.png``. The shaded band is the fitted range. Past about 0.4 V of forward bias the pfet table falls away from eq. 1 as the source junction conducts.

Agreement with ngspice
----------------------

``python -m blubuffersizer check`` (``make check``) compares the tables with ngspice at tt, 27 C. The core of ``designs/core.toml`` (MP1 to MN5C, fed by 2 uA into ``out`` at Vin = 1.3 V) is solved in one operating point, and ID, gm and gmb of every device are predicted from the tables at its terminal voltages. VBS of MP1 is near zero there, where a sign error in the bulk axis would not show, so MP1 is also held at its own VGS and VDS with VBS at -0.2 V, -0.1 V, +0.1 V and +0.2 V. A DTMOS finger (10/0.2, gate and well at 1.0 V, 4.5 uA into its source) and the two pnp cells at its emitter-base voltage are solved in the same run. Every figure must lie within 20% of ngspice, and the command ends with ``AGREEMENT PASS`` or ``AGREEMENT FAIL``.

.. list-table:: Largest error per device, from ``python -m blubuffersizer check``
   :header-rows: 1

   * - device or case
     - VBS (V)
     - error (%)
   * - MP1, MP2
     - 0
     - 1.0
   * - MP1C, MP2C
     - 0.13
     - 3.1
   * - MN4, MN5
     - 0
     - 4.6
   * - MN4C, MN5C
     - -0.09
     - 4.3
   * - MP1 held
     - -0.2, -0.1, +0.1, +0.2
     - 1.3
   * - DTMOS finger, 10/0.2 at 4.5 uA (ID, gm, gmb, bulk current)
     - +0.583
     - 3.4
   * - pnp cells at the same emitter-base voltage (current into the substrate)
     - +0.583
     - 1.0

The largest errors fall on MN4 and MN5, whose drains sit at 88 mV, between the first two points of the VDS axis. The fault ``vbs_sign_flip`` (``tests/faults/vbs_sign_flip.patch``) flips the sign of VBS in the table query. In ``signoff run`` on the core alone it put 24 of the 36 figures outside 20%, the worst being gmb of MP1 at +0.2 V at about eleven times the ngspice value. With the DTMOS rows, a patched copy put 28 of the 42 figures outside 20%, the worst being the DTMOS point, which the flipped bulk axis puts off the table.
