Class-AB bulk-driven flipped voltage follower
=============================================

The block is the class-AB bulk-driven flipped voltage follower (BDFVF) of "Bulk-Driven Flipped Voltage Follower" (Haga and Kale), section III and Fig. 4. MP1 takes the input on its bulk, MP2 is its replica diode, MN4 takes the sink current and MN5 mirrors it into the replica branch. MP1 and MP2 share gate and source, so the output follows the input when the two branches carry equal currents. The core and the central cells are described first, then the whole block with the bias that the bias study chose, and the benches that hold it to the specification.

Core
----

Each of MP1, MP2, MN4 and MN5 is the lower device of a self-cascode. The cascodes (MP1C, MP2C, MN4C, MN5C) share the gate of their lower device and take the drain swing, so the lower devices see nearly equal drain voltages on both branches. MN4's gate is tied to the drain of MN4C, which makes the MN4/MN4C pair the diode of the sink path. A gate-drain strap on MN4 itself would hold its drain at VGS4, about 0.3 V above the drain of MN5, where the sizing gate allows 50 mV.

.. list-table:: Devices of the core (``designs/core.toml``)
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - bulk
     - W/L per finger (um)
     - fingers
     - cell
   * - MP1
     - ``x1``
     - ``g``
     - ``out``
     - ``in``
     - 10/0.25
     - 24
     - ``bdfvf_pair``
   * - MP1C
     - ``y``
     - ``g``
     - ``x1``
     - ``in``
     - 10/0.2
     - 128
     - ``bdfvf_pair``
   * - MP2
     - ``x2``
     - ``g``
     - ``out``
     - ``out``
     - 10/0.25
     - 24
     - ``bdfvf_pair``
   * - MP2C
     - ``g``
     - ``g``
     - ``x2``
     - ``out``
     - 10/0.2
     - 128
     - ``bdfvf_pair``
   * - MN4
     - ``a``
     - ``y``
     - ``vss``
     - ``vss``
     - 12/3
     - 1
     - ``bdfvf_mirror``
   * - MN4C
     - ``y``
     - ``y``
     - ``a``
     - ``vss``
     - 12/1
     - 8
     - ``bdfvf_mirror``
   * - MN5
     - ``b``
     - ``y``
     - ``vss``
     - ``vss``
     - 12/3
     - 1
     - ``bdfvf_mirror``
   * - MN5C
     - ``g``
     - ``y``
     - ``b``
     - ``vss``
     - 12/1
     - 8
     - ``bdfvf_mirror``

Every device is sky130_fd_pr__pfet_01v8 or sky130_fd_pr__nfet_01v8. MP1 and MP2 have 60 um2 of gate each and MN4 and MN5 36 um2 each.

Sizing gates
------------

The gate command sweeps the core alone, fed by an ideal current into ``out`` from 0.1 uA to 11 uA in 0.1 uA steps, at ss, -40 C, Vin = 1.1 V and at ff, 125 C, Vin = 1.5 V. The schematics are the ones the netlist writer produces for the cells. At every point it reports:

- the headroom of ``g``, which is V(g) less the larger of V(b) and the saturation voltage of MN5, less the saturation voltage of MN5C (ngspice's ``vdsat``), at least 50 mV,
- the drain difference \|V(a) - V(b)\| of MN4 and MN5, at most 50 mV,
- the systematic error \|V(out) - V(in)\|, at most 10 mV,
- the predicted mismatch sigma of the output, at most 6 mV.

The sigma is predicted from the kit's threshold matching constants (``sw_mm_vth0`` in the kit's global model parameters, 5.856 mV um for pfet_01v8 and 3.356 mV um for nfet_01v8). The command steps the threshold of every finger of one device by 2 mV at a time with ngspice's ``alter``, sweeps again, and adds the output shifts, each scaled by the device's sigma A/sqrt(W L), as independent terms.

The figures below come from ``python -m blubuffersizer --design designs/core.toml gate`` (``make gate``).

.. list-table:: ss, -40 C, Vin = 1.1 V
   :header-rows: 1

   * - current (uA)
     - V(g) (V)
     - headroom (mV)
     - drain difference (mV)
     - systematic error (mV)
     - sigma (mV)
   * - 0.1
     - 0.393
     - 299.3
     - 0.7
     - 0.6
     - 4.82
   * - 1.0
     - 0.297
     - 196.2
     - 1.7
     - 1.9
     - 5.03
   * - 2.0
     - 0.264
     - 159.8
     - 2.2
     - 2.5
     - 4.95
   * - 5.0
     - 0.219
     - 107.5
     - 2.8
     - 3.6
     - 4.67
   * - 8.0
     - 0.196
     - 78.1
     - 3.2
     - 4.3
     - 4.46
   * - 11.0
     - 0.180
     - 53.2
     - 3.7
     - 4.9
     - 4.30

.. list-table:: ff, 125 C, Vin = 1.5 V
   :header-rows: 1

   * - current (uA)
     - V(g) (V)
     - headroom (mV)
     - drain difference (mV)
     - systematic error (mV)
     - sigma (mV)
   * - 0.1
     - 1.282
     - 1123.8
     - 5.4
     - 5.4
     - 3.57
   * - 1.0
     - 1.171
     - 1002.5
     - 4.1
     - 4.1
     - 3.72
   * - 2.0
     - 1.135
     - 962.0
     - 3.7
     - 4.0
     - 3.75
   * - 5.0
     - 1.084
     - 901.9
     - 3.0
     - 3.9
     - 3.69
   * - 8.0
     - 1.056
     - 866.1
     - 2.6
     - 3.8
     - 3.62
   * - 11.0
     - 1.036
     - 830.0
     - 2.4
     - 3.7
     - 3.55

Over the whole sweep the worst figures are a headroom of 53.2 mV (ss, 11 uA), a drain difference of 5.4 mV and a systematic error of 5.4 mV (both ff, 0.1 uA), and a sigma of 5.03 mV (ss, 0.9 uA). Every gate passes. The headroom at ss, -40 C and the largest current is the tightest of them, so a larger sink current or a longer MP1 would break it first.

Sizings that the gate rejected
------------------------------

Each candidate is kept under ``designs/candidates/`` and was judged by the same command with ``--design``.

.. list-table::
   :header-rows: 1

   * - sizing
     - change from the chosen one
     - worst figures
   * - ``narrow_mirror``
     - MN4/MN5 6/6, four fingers of MN4C/MN5C, MP1C/MP2C 96 fingers of 10/0.25
     - headroom -21.5 mV at ss, 11 uA. Near 5 uA and 7.5 uA the sweep also fell onto a second solution with ``out`` at 1.56 V, which shows as 472 mV of error.
   * - ``short_cascode``
     - MP1C/MP2C 96 fingers of 10/0.25
     - systematic error 12.96 mV at ff, 0.1 uA
   * - ``wide_cascode``
     - MP1C/MP2C 192 fingers of 10/0.25
     - passes (headroom 52.3 mV, error 7.81 mV at ff), with half again the cascode gate area of the chosen sizing

Mismatch check
--------------

The predicted sigma was compared with 30 fixed-seed mismatch samples of the kit's ``ss_mm`` and ``ff_mm`` libraries at 1 uA (``blubuffersizer.gate.monte_carlo``, seeds 1 to 30, one ``mc_source`` per sample). The test ``test_predicted_sigma_against_thirty_mismatch_samples`` repeats the ss comparison on every run.

.. list-table::
   :header-rows: 1

   * - condition
     - predicted sigma (mV)
     - sample sigma (mV)
     - sample mean (mV)
   * - ss, -40 C, Vin = 1.1 V
     - 5.03
     - 5.30
     - 1.19
   * - ff, 125 C, Vin = 1.5 V
     - 3.72
     - 3.95
     - -4.58

Central cells
-------------

Every cell is drawn by the project's own gdstk code from the sizing (``designs/bdfvf.toml``, which carries the core of ``designs/core.toml``) and written to ``build/gds/``. The schematics in ``cells/`` are written by the netlist writer, one instance per finger. Each cell passes drc (the kit's KLayout deck and Magic's full rules), lvs and pex in ``signoff run signoff/bdfvf.toml``.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - contents
     - area (um2)
     - extracted wiring (fF)
   * - ``bdfvf_pair``
     - ``in out g y vss``
     - MP1/MP1C in an n-well on ``in`` and MP2/MP2C in an n-well on ``out``, drawn by the same code in four rows each, a dummy at both ends of every row, each well in its own n-tap ring and both inside a p-tap ring on ``vss``
     - 2582
     - 1061
   * - ``bdfvf_mirror``
     - ``y g vss``
     - MN4 and MN5 in one row sharing their source, MN4C and MN5C in the row above, dummies at both ends of each row, a p-tap ring on ``vss``
     - 786.8
     - 85.3
   * - ``bdfvf_load``
     - ``out vss``
     - 25 cap_mim_m3_1 units of 14 um by 14 um (10.0 pF by the kit's model), top plates on ``out`` (met4), bottom plate on ``vss`` (met3)
     - 5533
     - 559.3
   * - ``iref_resistor``
     - ``top bot vss``
     - one res_xhigh_po body 0.35 um wide and 65 um long (479.2 kOhm by the kit's model at tt, 27 C), in a p-tap ring on ``vss``; the block places four in series
     - 315.2
     - 1.19

The link from the drain of MN4C to the gate line of the mirror is one met3 bar drawn by ``diode_strap`` in ``blubuffersizer/layout/mirror.py``. The fault ``mn4_diode_open_lvs`` (``tests/faults/mn4_diode_open.patch``) leaves it out, and LVS of ``bdfvf_mirror`` fails on it in ``signoff run``.

Magic counts the met4 top plates of the load as coupled to the met3 bottom plate, so the extracted load carries about 0.47 pF more than the 10.0 pF of the devices. The gate sweep has not yet been run on the extracted netlists of the pair and the mirror.

Whole block
-----------

The top cell ``bdfvf`` (ports ``in out vdd vss``) places the central cells and the bias of scheme b of the bias study below. ``python -m blubuffersizer size`` writes its sizing to ``designs/bdfvf.toml`` from the core of ``designs/core.toml``, the device tables and two ngspice probes, and ``python -m blubuffersizer netlist`` writes ``cells/bdfvf.spice`` from it, one instance per finger. The layout of the top cell is not drawn yet.

MP3 pushes current into ``out`` and is 12 fingers of the diode MP7 at ``w``. MN10 sinks Ib from ``w``, and MN6/MN6C copy the MN4 current I1 at 0.15 into MP8, which MP9 folds into ``w`` at 4 to 1. MP7 therefore carries Ib - a I1 with a = 0.6, the push current is m (Ib - a I1) with m = 12, and it can never exceed m Ib. At rest MP3 carries the current of both branches, so I1 = m Ib / (2 + m a). MN12 sinks one unit of the reference current from ``g``, which leaves the replica loop no state in which MP1 and MP2 carry no current and the push current flows into ``in`` through the source junction of MP1. The capacitors from ``g`` to ``in`` and from ``y`` to ``in`` let ``g`` follow the input at high frequency, so the replica loop only sets the DC accuracy, and the one from ``g`` to ``vss`` damps it.

.. list-table:: Bias, push and compensation (``designs/bdfvf.toml``)
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - W/L per finger (um)
     - fingers
     - role
   * - MP3
     - ``out``
     - ``w``
     - ``vdd``
     - 2/0.6
     - 12
     - push
   * - MP7
     - ``w``
     - ``w``
     - ``vdd``
     - 2/0.6
     - 1
     - push diode
   * - MN6, MN6C
     - ``c6``, ``f``
     - ``y``
     - ``vss``, ``c6``
     - 1.8/3, 1.8/1
     - 1, 8
     - copy of the MN4 current
   * - MP8, MP9
     - ``f``, ``w``
     - ``f``
     - ``vdd``
     - 1/0.5
     - 1, 4
     - fold of the copy into ``w``
   * - MN10
     - ``w``
     - ``nb``
     - ``vss``
     - 2/4
     - 16
     - Ib sink
   * - MN12
     - ``g``
     - ``nb``
     - ``vss``
     - 2/4
     - 1
     - floor of the replica current
   * - CGI, CYI, CGG
     - ``g``, ``y``, ``g``
     -
     - ``in``, ``in``, ``vss``
     - 14x14, 15.6x15.6, 10x10 (MiM)
     - 5, 1, 1
     - damping of the replica loop (about 2 pF, 0.5 pF, 0.2 pF)

The top plate of every MiM capacitor is on the first node.

Reference
~~~~~~~~~

Ib comes from a supply-independent reference. MPR3 (four fingers of 1/4) feeds four res_xhigh_po bodies in series (0.35 um by 65 um each, about 1.9 MOhm at tt) from node ``r``, whose voltage is the gate voltage of MNR1 (0.5/20). MNR5, a stack of three 0.5/20 fingers, compares the MNR1 current with the copy from MPR2 at ``d`` and drives the mirror gate ``e``. MPR4 copies a quarter of the resistor current into the diode MNB (2/4) at ``nb``, which MN10 and MN12 mirror. CD (five 14x14 MiM units, about 2 pF from ``d`` to ``vss``) makes ``d`` the dominant pole of the loop. Without it the cell rings at about 1 MHz from its operating point, and that swing reaches ``w`` through MN10.

The start-up device is MPS, one long pfet (0.5/20) from ``vdd`` into ``d`` with its gate on ``r``. While the cell is dead, ``r`` sits at ``vss`` and MPS lifts ``d``, so MNR5 pulls ``e`` down and the cell starts. Once ``r`` is up, MPS still feeds a small current into ``d``, which MNR1 must also sink, and that moves the VGS of MNR1 by n UT ln(1 + Is/Id), so the cell has no zero-current state and needs no switch that turns on and off. A first start-up of the usual kind (an inverter on ``r`` driving a pull-down on ``e``) started the cell, but after a supply ramp the cell could cycle through it with ``r`` swinging between about 0.3 V and 1.6 V. A chain of long pfets with their gates on ``vss`` in place of MPS started it cleanly, but with 8 or 16 of them in series ngspice found no operating point at ss, -40 C, 1.62 V, because their inner nodes carry only nanoamperes. With the gate of MPS on ``nb`` it fed so much current at ff, 125 C that the quiescent current rose by 2 uA.

The unit current into one MNB-sized sink is 97.4 nA at tt, 27 C, 1.8 V (``python -m blubuffersizer size``, note ``sink_ua``), of which MPS adds about 3 nA. The resistor corner alone moves it by about 1.35, because ngspice 45 applies no temperature coefficient to res_xhigh_po and the cell tracks the resistor only partly.

Bias study
----------

The paper's Fig. 4 drives MP3 from ``y``, which leaves the quiescent current to the supply and the temperature. Three schemes were sized by the tool and run on the schematic at every corner and condition of the binding rows. Each attempt is written by ``python -m blubuffersizer size --scheme X --out designs/attempts/X.toml`` (scheme b is ``designs/bdfvf.toml``), its netlists by ``python -m blubuffersizer --design designs/attempts/X.toml netlist --folder build/attempts/X``, and each bench by ``signoff sim signoff/bdfvf.toml BENCH --schematic --samples 0 -D cells=build/attempts/X``. The tables give the worst figure of each row over all its conditions and where it falls. Attempt a has no nodes ``r``, ``d`` and ``e``, so ngspice ignores the benches' ``.nodeset`` there.

Attempt a
~~~~~~~~~

MP3 (two fingers of 7/0.5) has its gate on ``yt``, the drain of MP1C, and a res_xhigh_po body (0.35 um by 23.4 um) drops I1 R between ``yt`` and the MN4 diode, with a Miller capacitor of about 1 pF from ``yt`` to ``out``. The tool sizes the body so that VDD - VGS4 - VSG3 falls across it at I1 = 1.5 uA at tt, 27 C, 1.8 V, VGS4 and VSG3 coming from the tables (0.569 V and 0.973 V).

.. list-table:: Attempt a on the schematic
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
     - conditions outside
   * - quiescent_current
     - at most 6 uA
     - 7.99 uA
     - ff, 125 C, 1.98 V
     - 3 of 27
   * - follower_error
     - at most 40 mV
     - 82.5 mV
     - ff, 125 C, 1.98 V
     - 3 of 27
   * - input_current
     - at most 100 pA
     - 2.94 pA
     - ff, 27 C, 1.62 V
     - 0 of 9
   * - psrr
     - at least 30 dB
     - -0.08 dB
     - ss, -40 C, 1.62 V, Vin 1.1 V
     - 54 of 54
   * - load_regulation
     - at most 15 mV
     - 958 mV
     - ss, -40 C, 1.62 V, Vin 1.5 V
     - 46 of 54
   * - bandwidth
     - at least 1 MHz
     - 0.119 MHz
     - ss, -40 C, 1.62 V, Vin 1.5 V
     - 28 of 54
   * - stability
     - at most 3 dB
     - 4.76 dB, and 12 runs without a -3 dB point
     - ff, 125 C, 1.62 V, Vin 1.5 V, IL -10 uA
     - not judged (12 of 162 runs void)
   * - startup
     - at most 40 mV
     - 82.5 mV
     - ff, 125 C, 1.98 V, Vin 1.1 V
     - 3 of 24
   * - startup_bias
     - 0.9 to 1.1
     - 0.996
     - ss, -40 C, 1.98 V, Vin 1.5 V
     - 0 of 24

The current moves by a factor of 21 over the grid (0.38 uA to 7.99 uA), as the plan expected, and the supply reaches the output through ``yt`` without rejection.

Attempt b
~~~~~~~~~

Scheme b is the block as described under Whole block. Its figures come from ``signoff sim signoff/bdfvf.toml BENCH --schematic --samples 0`` on ``cells/`` for each bench, and the mismatch row from ``signoff run signoff/bdfvf.toml``.

.. list-table:: Attempt b (the block) on the schematic
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
     - conditions outside
   * - quiescent_current
     - at most 6 uA
     - 9.49 uA
     - ff, 125 C, 1.98 V
     - 27 of 27
   * - follower_error
     - at most 40 mV
     - 12.2 mV
     - ff, 125 C, 1.62 V
     - 0 of 27
   * - follower_error_mc
     - at most 40 mV
     - 24.7 mV (mean plus 3 sigma of 30 samples)
     - ff, 125 C, 1.62 V
     - 0 of 12
   * - input_current
     - at most 100 pA
     - 3.14 pA
     - ff, 27 C, 1.62 V
     - 0 of 9
   * - psrr
     - at least 30 dB
     - 39.5 dB
     - tt, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 54
   * - load_regulation
     - at most 15 mV
     - 14.0 mV
     - ss, -40 C, 1.62 V, Vin 1.5 V
     - 0 of 54
   * - bandwidth
     - at least 1 MHz
     - 2.24 MHz
     - ss, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 54
   * - stability
     - at most 3 dB
     - 1.68 dB
     - ss, 125 C, 1.62 V, Vin 1.5 V, IL -10 uA
     - 0 of 162
   * - startup
     - at most 40 mV
     - 12.2 mV
     - ff, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 24
   * - startup_bias
     - 0.9 to 1.1
     - 1.033 (lowest 0.967)
     - ss, -40 C, 1.62 V, Vin 1.1 V
     - 0 of 24

Every row but the quiescent current holds at every corner and condition, load regulation with 1 mV to spare at ss, -40 C. The quiescent current is 6.42 uA to 9.49 uA over the grid. It follows from Ib, which must be near 1.6 uA so that MP3 can source 10 uA with 0.12 V across it at ss, 1.62 V, Vin = 1.5 V. At rest MP3 then carries 2 I1, about 4 uA, Ib flows from ``vdd`` through MP7 and MP9, and the reference and the copy branch draw the rest, all of which rises by about 1.5 between ss and ff with the resistor corner.

Attempt c
~~~~~~~~~

Scheme c replaces the subtraction at ``w`` by a translinear loop. MN6/MN6C copy I1 at 1/20, MP8/MP9 fold the copy at 10 into the diode MN11 at ``dt``, and MN7 (drain ``w``, gate ``t``, source ``dt``) carries the MP7 current I7. MNT1 and MNT2 are stacked diodes fed by MPT from the reference gate ``e``. The loop VGS(MNT1) + VGS(MNT2) = VGS(MN11) + VGS(MN7) holds (I1/k + I7) I7 near It^2 in weak inversion, so the push rises as I1 falls and is bounded near m It. MP3 is 20 fingers of 2/0.3 and MP7 one finger of 1/0.3. The reference, MN12 and CD are those of scheme b, and the replica loop has 10 units of 14x14 from ``g`` to ``in`` and one 2x2 unit each for CYI and CGG.

.. list-table:: Attempt c on the schematic
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
     - conditions outside
   * - quiescent_current
     - at most 6 uA
     - 7.12 uA
     - ff, 125 C, 1.98 V
     - 5 of 27
   * - follower_error
     - at most 40 mV
     - 17.8 mV
     - ff, -40 C, 1.62 V
     - 0 of 27
   * - input_current
     - at most 100 pA
     - 3.14 pA
     - ff, 27 C, 1.8 V
     - 0 of 9
   * - psrr
     - at least 30 dB
     - 13.8 dB
     - ss, -40 C, 1.62 V, Vin 1.5 V
     - 4 of 54
   * - load_regulation
     - at most 15 mV
     - 2039 mV
     - ss, -40 C, 1.62 V, Vin 1.5 V
     - 54 of 54
   * - bandwidth
     - at least 1 MHz
     - 0.752 MHz
     - ss, -40 C, 1.62 V, Vin 1.5 V
     - 3 of 54
   * - stability
     - at most 3 dB
     - 39.4 dB, and 25 runs without a -3 dB point
     - ss, 27 C, 1.98 V, Vin 1.5 V, IL +10 uA
     - not judged (25 of 162 runs void)
   * - startup
     - at most 40 mV
     - 18.0 mV
     - ff, -40 C, 1.62 V, Vin 1.5 V
     - 0 of 24
   * - startup_bias
     - 0.9 to 1.1
     - 0.993
     - ss, -40 C, 1.98 V, Vin 1.5 V
     - 0 of 24

The quiescent current and the error nearly hold, but the push gain of the product law grows as I1 falls, so the loop peaks up to 39.4 dB while sourcing 10 uA, and the output does not hold under the load at any condition.

Choice
~~~~~~

Scheme b is chosen. It is the only attempt that holds the output under load, in the step, from the supply ramp and in every small-signal row at every corner, and its one miss is the quiescent current (9.49 uA against 6 uA). Attempt a misses five rows because the supply and the temperature set its current, and attempt c cannot hold the loop stable while it sources the load. The quiescent current of scheme b is tied to the push ceiling that load regulation needs, because the loop gain a m that keeps the peaking under 3 dB also fixes MP3's resting share of m Ib. A push whose ceiling grows with the load rather than with Ib, or a reference that tracks MP3's drive across the corners, is what the next attempt must find.

Sizing of scheme b
~~~~~~~~~~~~~~~~~~

``size --scheme b`` takes three targets from the study: Ib = 1.6 uA, a push ceiling m Ib of 18 uA and a push-loop gain a m of 7.2. In the study's sizings of scheme b, which are not kept in the project, a m near 12 peaked 4 dB to 5 dB at ff, 125 C, 1.98 V, and 7.2 stayed under 3 dB. It sets m to the smallest whole number that reaches the ceiling (12), a to the loop gain over m (0.6), and the fold ratio to a over the copy ratio of MN6 (0.15, so MP9 has 4 fingers). The count of MN10 fingers is Ib over the unit current of the reference, which an ngspice operating point of the reference alone gives (16 fingers, 1.56 uA). The resting current of the push loop is then m Ib / (2 + m a) = 2.03 uA.

MP3 works with 0.12 V across it at VDD = 1.62 V and Vin = 1.5 V. The tool estimates its current there from a 10 um finger of the pfet table at L = 0.5 um and the same current per width, held at the VSG that the MP7 diode takes. The ratio to its saturated current is 0.823 at ss, -40 C, 0.818 at ff, -40 C and 0.811 at ss, 125 C (notes ``push_*`` in ``designs/bdfvf.toml``), so the ceiling at that point is about 15.2 uA, above the 10 uA of the load plus the core.

Mismatch of the block
~~~~~~~~~~~~~~~~~~~~~

The ``follower_error_mc`` row runs the ``dc`` bench on 30 fixed-seed mismatch samples at each corner, -40 C and 125 C, 1.62 V and 1.98 V, on the schematic of the block (``signoff run signoff/bdfvf.toml``). Each sample gives the largest \|Vout - Vin\| over the input range, and the row holds at every condition, with 24.7 mV at worst against 40 mV.

.. list-table:: Worst \|Vout - Vin\| over Vin of each sample, 30 fixed seeds per condition
   :header-rows: 1

   * - condition
     - mean (mV)
     - sigma (mV)
     - mean plus 3 sigma (mV)
   * - ss, -40 C, 1.62 V
     - 8.02
     - 4.53
     - 21.6
   * - ss, -40 C, 1.98 V
     - 7.72
     - 4.36
     - 20.8
   * - ss, 125 C, 1.62 V
     - 9.78
     - 4.16
     - 22.2
   * - ss, 125 C, 1.98 V
     - 9.60
     - 4.14
     - 22.0
   * - tt, -40 C, 1.62 V
     - 8.56
     - 4.72
     - 22.7
   * - tt, -40 C, 1.98 V
     - 8.23
     - 4.53
     - 21.8
   * - tt, 125 C, 1.62 V
     - 10.71
     - 4.14
     - 23.1
   * - tt, 125 C, 1.98 V
     - 10.54
     - 4.12
     - 22.9
   * - ff, -40 C, 1.62 V
     - 9.39
     - 4.82
     - 23.8
   * - ff, -40 C, 1.98 V
     - 9.00
     - 4.63
     - 22.9
   * - ff, 125 C, 1.62 V
     - 12.39
     - 4.12
     - 24.7
   * - ff, 125 C, 1.98 V
     - 12.20
     - 4.10
     - 24.5

The sigma that the sizing gate predicts for the core from the kit's matching constants is 3.6 mV to 5.0 mV over its sweep, against 4.1 mV to 4.8 mV here. The two figures are not the same statistic. The gate adds device shifts as independent terms at one current, while the block takes the largest error over the input range, which folds its sign and adds the bias devices, so the block's figure may lie a little above the prediction, as it does.

Faults on the schematic
~~~~~~~~~~~~~~~~~~~~~~~

Two planted faults of the block are judged on the schematic until the block is laid out. Each is a patch in ``tests/faults/`` that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - row it must break
     - figure with the fault (limit)
   * - ``mp2_half_width``
     - MP2 and MP2C, which share diffusion, at 5 um per finger in ``designs/bdfvf.toml``, which the netlist writer and the layout both read
     - ``follower_error``
     - 117.9 mV to 153.2 mV over the 27 conditions (at most 40 mV)
   * - ``startup_removed``
     - MPS left out of the netlist writer
     - ``startup``
     - above 40 mV at 12 of the 24 conditions, all of them at -40 C, up to 1264 mV at ss, -40 C, 1.62 V, Vin 1.5 V (at most 40 mV); at 125 C leakage starts the cell

The figure of ``mp2_half_width`` comes from the ``dc`` bench on the patched sizing with ``signoff sim --schematic --samples 0``, with clean ngspice logs. That of ``startup_removed`` comes from the ``startup`` bench on the patched netlist the same way. At two conditions the operating point before the ramp needed ngspice's transient fallback after source stepping failed, which moves only ``bias_ratio``, and the error after the ramp comes from the transient, which ran clean.

Benches
-------

The benches are plain ngspice decks in ``benches/``. Each instantiates the block as ``xdut in out vdd vss bdfvf``, takes ``{vdd}``, ``{vin}``, ``{il}`` and the temperature from signoff, and prints the figures that the rows name. Every bench starts the solution of the reference near its intended state with ``.nodeset`` on ``r`` (the top of the resistor), ``d`` and ``e``, because the voltage coefficient of the kit's res_xhigh_po model admits a second operating point with kilovolts across the body. The ``dc`` bench solves one operating point per input level rather than a DC sweep, because the sweep restarts its solution at every point under signoff's compatibility mode and then can land in a state whose currents do not balance.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - prints
   * - ``dc``
     - one operating point for each Vin from 1.1 V to 1.5 V in 50 mV steps, at no load
     - ``iq_ua`` (largest supply current), ``error_mv`` (largest \|Vout - Vin\|), ``iin_pa`` (largest \|current into in\|)
   * - ``psrr``
     - AC from ``vdd`` at ``{vin}``, 1 Hz to 100 kHz
     - ``psrr_db``, the least rejection over the band
   * - ``load``
     - DC sweep of the load from -10 uA to +8 uA in 1 uA steps and from +8 uA to +10 uA in 0.25 uA steps, then a transient that steps the load from -10 uA to +10 uA in 0.1 us at 20 us
     - ``reg_mv``, the largest of the DC shifts from the output at no load and of the transient excursion from 35 us to 60 us (15 us after the edge onwards)
   * - ``ac``
     - AC from ``in`` at ``{vin}`` with a DC load ``{il}`` drawn from ``out``, 10 Hz to 1 GHz
     - ``bw_mhz`` (first -3 dB point below the 10 Hz gain), ``peaking_db`` (largest gain above it)
   * - ``startup``
     - operating point, then a transient with ``uic`` in which VDD ramps from 0 V in 10 us, read at 200 us
     - ``error_mv`` (\|Vout - Vin\| at 200 us), ``bias_ratio`` (supply current at 200 us over the operating-point current)

The ``dc`` bench adds the n-well of MP1 to the substrate as the kit's ``sky130_fd_pr__model__parasitic__diode_pd2nw`` with the area and perimeter of the well that ``bdfvf_pair`` draws (1141.1 um2, 142.3 um), because neither the MOS models nor Magic's extraction hold it. It also sets ``gmin`` to 1e-15 S. The default of 1e-12 S sits across every junction of the 152 fingers on that well and adds about 140 pA at the input that no device passes.

Retention
---------

The retention bench is not built yet. Its ``aggressor_cycles`` figure must count a cycle only while the pass gate is closed and ``vdda`` lies within 100 mV of the buffer input, and it must print the smaller count of the two holds. A planted fault that keeps the pass gate open must break that row.
