Class-AB bulk-driven flipped voltage follower
=============================================

The block is the class-AB bulk-driven flipped voltage follower (BDFVF) of "Bulk-Driven Flipped Voltage Follower" (Haga and Kale), section III and Fig. 4. MP1 takes the input on its bulk, MP2 is its replica diode, MN4 takes the sink current and MN5 mirrors it into the replica branch. MP1 and MP2 share gate and source, so the output follows the input when the two branches carry equal currents.

Specification
-------------

The table below holds every row of the specification with its limit, its figure at tt, 27 C, 1.8 V and its worst figure over every corner and condition of the row, all on the R/C-extracted block. The corners are the three of the specification (tt, ss with high resistance and capacitance, ff with low) and the crossing ``ff_high_rc`` (ff with high resistance and capacitance). The other crossings of transistors against passives and of the two device types run outside CI (see "Crossings"). Stretch rows run at each corner's own temperature and supply, are printed by ``signoff run`` and gate nothing.

Every row is measured with ``in`` driven from an ideal voltage source. The block hangs 1.2 pF to 1.5 pF on ``in`` (``input_capacitance``), and CGI and CYI tie ``g`` and ``y`` to it, so a source resistance becomes part of the replica loop. It lowers the bandwidth and raises the peaking. In runs of the ``ac`` decks of commit da4719e at tt, 27 C, 1.8 V outside CI, 100 kOhm in series with the source took the bandwidth at no load from 2.39 MHz to 0.91 MHz (Vin = 1.1 V), and the peaking while the block sinks 10 uA from 1.04 dB to 7.70 dB (Vin = 1.5 V). ngspice applies no temperature coefficient to res_xhigh_po (one 0.35 um by 65 um body reads 479.2 kOhm at -40 C, 27 C and 125 C under the kit library of the benches), so the figures at -40 C and 125 C hold the reference resistor at its 27 C value. The quiescent current is the one binding row that the block misses, and it stands in ``signoff/pending`` with the reason that the bias study gives. ``python -m blubuffersizer datasheet`` writes the table from the ``values.csv`` of a ``signoff run``.

.. include:: bdfvf_rows.rst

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

The sizing of the block (``designs/bdfvf.toml``) draws MP1, MP1C, MP2 and MP2C in fingers of 40 um, four core fingers each (6 fingers of MP1 and MP2, 32 of MP1C and MP2C), with the same width and length. The R/C-extracted block then holds a quarter of the pair's instances, which the budget below needs. The core keeps its 10 um fingers, because the tables scale only from 7 um to 15 um, and the sizing gate and the agreement check are run on it. Run on the 40 um fingers of ``designs/bdfvf.toml`` (``python -m blubuffersizer gate``), the gate gives a headroom of 49.8 mV at 11 uA at ss, -40 C, Vin = 1.1 V against its 50 mV, so the refolded pair would miss that gate by 0.2 mV at the top of the sweep.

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
     - MP1/MP1C in an n-well on ``in`` and MP2/MP2C in an n-well on ``out``, drawn by the same code in one row of 40 um fingers each, a dummy at both ends of every row, each well in its own n-tap ring and both inside a p-tap ring on ``vss``
     - 2391.5
     - 907.1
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
     - 1.20

The link from the drain of MN4C to the gate line of the mirror is one met3 bar drawn by ``diode_strap`` in ``blubuffersizer/layout/mirror.py``. The fault ``mn4_diode_open_lvs`` (``tests/faults/mn4_diode_open.patch``) leaves it out, and LVS of ``bdfvf_mirror`` fails on it in ``signoff run``.

Magic counts the met4 top plates of the load as coupled to the met3 bottom plate, so the extracted load carries about 0.47 pF more than the 10.0 pF of the devices. The gate sweep has not yet been run on the extracted netlists of the pair and the mirror.

Whole block
-----------

The top cell ``bdfvf`` (ports ``in out vdd vss``) places the central cells and the bias of scheme b of the bias study below. ``python -m blubuffersizer size`` writes its sizing to ``designs/bdfvf.toml`` from the core of ``designs/core.toml``, the device tables and two ngspice probes, and ``python -m blubuffersizer netlist`` writes ``cells/bdfvf.spice`` from it, one instance per finger. Its layout is described under "Layout of the block" below, and every binding row is judged on its R/C extraction.

MP3 pushes current into ``out`` and is 12 fingers of the diode MP7 at ``w``. MN10 sinks Ib from ``w``, and MN6/MN6C copy the MN4 current I1 at 0.15 into MP8, which MP9 folds into ``w`` at 4 to 1. MP7 therefore carries Ib - a I1 with a = 0.6, the push current is m (Ib - a I1) with m = 12, and it can never exceed m Ib. At rest MP3 carries the current of both branches, so I1 = m Ib / (2 + m a). MN12 sinks a quarter unit of the reference current from ``g`` (2/16 against the 2/4 of MNB), which leaves the replica loop no state in which MP1 and MP2 carry no current and the push current flows into ``in`` through the source junction of MP1. MP2 carries that floor on top of the current of MP1, and the bulk-driven pair turns the difference into an offset that grows as I1 falls under load, so the floor is kept small (see "Crossings"). The capacitors from ``g`` to ``in`` and from ``y`` to ``in`` let ``g`` follow the input at high frequency, so the replica loop only sets the DC accuracy, and the one from ``g`` to ``vss`` damps it.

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
     - 2/16
     - 1
     - floor of the replica current at a quarter unit
   * - CGI, CYI, CGG
     - ``g``, ``y``, ``g``
     -
     - ``in``, ``in``, ``vss``
     - 14x14, 15.6x15.6, 10x10 (MiM)
     - 5, 1, 1
     - damping of the replica loop (about 2 pF, 0.5 pF, 0.2 pF)
   * - CYO
     - ``y``
     -
     - ``out``
     - 14x14 (MiM)
     - 1
     - against the coupling of the drawn pair (about 0.4 pF)

The top plate of every MiM capacitor is on the first node.

CYO was added once the block was laid out. The finger metal of the drawn pair couples ``x1`` to ``y`` (205 fF) and ``x2`` to ``g`` (235 fF) in the R/C extraction, and without CYO the extracted block peaked 4.72 dB at ff, 125 C, 1.98 V, Vin = 1.1 V against 1.14 dB on the schematic; with the extracted wiring capacitors deleted it peaked 1.61 dB, and with the wiring resistors of any net merged it still peaked 4.7 dB. Over the 216 ``ac`` runs of the extracted block a capacitor from ``y`` to ``out`` brought the worst peaking to 3.29 dB at 0.2 pF, 2.61 dB at 0.3 pF and 1.98 dB at 0.4 pF, with the least bandwidth at 1.59 MHz. A larger CGG (2.5 pF more from ``g`` to ``vss``) brought the peaking to 2.46 dB but the bandwidth down to 0.52 MHz at ss, -40 C. These runs added an ideal capacitor to the extracted netlist of the first layout and are not kept in the project.

Reference
~~~~~~~~~

Ib comes from a supply-independent reference. MPR3 (four fingers of 1/4) feeds four res_xhigh_po bodies in series (0.35 um by 65 um each, about 1.9 MOhm at tt) from node ``r``, whose voltage is the gate voltage of MNR1 (0.5/20). MNR5, a stack of three 0.5/20 fingers, compares the MNR1 current with the copy from MPR2 at ``d`` and drives the mirror gate ``e``. MPR4 copies a quarter of the resistor current into the diode MNB (2/4) at ``nb``, which MN10 and MN12 mirror. CD (five 14x14 MiM units, about 2 pF from ``d`` to ``vss``) makes ``d`` the dominant pole of the loop. Without it the cell rings at about 1 MHz from its operating point, and that swing reaches ``w`` through MN10.

The start-up device is MPS, one long pfet (0.5/20) from ``vdd`` into ``d`` with its gate on ``r``. While the cell is dead, ``r`` sits at ``vss`` and MPS lifts ``d``, so MNR5 pulls ``e`` down and the cell starts. Once ``r`` is up, MPS still feeds a small current into ``d``, which MNR1 must also sink, and that moves the VGS of MNR1 by n UT ln(1 + Is/Id), so the cell has no zero-current state and needs no switch that turns on and off. A first start-up of the usual kind (an inverter on ``r`` driving a pull-down on ``e``) started the cell, but after a supply ramp the cell could cycle through it with ``r`` swinging between about 0.3 V and 1.6 V. A chain of long pfets with their gates on ``vss`` in place of MPS started it cleanly, but with 8 or 16 of them in series ngspice found no operating point at ss, -40 C, 1.62 V, because their inner nodes carry only nanoamperes. With the gate of MPS on ``nb`` it fed so much current at ff, 125 C that the quiescent current rose by 2 uA.

The unit current into one MNB-sized sink is 97.4 nA at tt, 27 C, 1.8 V (``python -m blubuffersizer size``, note ``sink_ua``), of which MPS adds about 3 nA. The resistor corner alone moves it by about 1.35, because ngspice 45 applies no temperature coefficient to res_xhigh_po and the cell tracks the resistor only partly.

Bias study
----------

The paper's Fig. 4 drives MP3 from ``y``, which leaves the quiescent current to the supply and the temperature. Four schemes were sized by the tool and run on the schematic at every corner and condition of the binding rows, scheme d in three attempts (d, e and f). Each attempt is written by ``python -m blubuffersizer size --scheme X`` to ``designs/attempts/X.toml`` (scheme b, the block, with ``--out designs/bdfvf.toml``), its netlists by ``python -m blubuffersizer --design designs/attempts/X.toml netlist --folder build/attempts/X``, and each bench by ``signoff sim signoff/bdfvf.toml BENCH --schematic --samples 0 -D cells=build/attempts/X``. The tables give the worst figure of each row over all its conditions and where it falls. Their ``load_regulation`` figures, and those of the extracted attempts below but for attempt f, were read by the ``load`` bench of that time, 15 us after a load step and over a ramp back, not at DC. Attempt a has no nodes ``r``, ``d`` and ``e``, so ngspice ignores the benches' ``.nodeset`` there.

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

Scheme c replaces the subtraction at ``w`` by a translinear loop. MN6/MN6C copy I1 at 1/20, MP8/MP9 fold the copy at 10 into the diode MN11 at ``dt``, and MN7 (drain ``w``, gate ``t``, source ``dt``) carries the MP7 current I7. MNT1 and MNT2 are stacked diodes fed by MPT from the reference gate ``e``. The loop VGS(MNT1) + VGS(MNT2) = VGS(MN11) + VGS(MN7) holds (I1/k + I7) I7 near It^2 in weak inversion, so the push rises as I1 falls and is bounded near m It. MP3 is 20 fingers of 2/0.3 and MP7 one finger of 1/0.3. The reference and CD are those of scheme b, MN12 is one whole unit (2/4), and the replica loop has 10 units of 14x14 from ``g`` to ``in`` and one 2x2 unit each for CYI and CGG.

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

Attempts d, e and f
~~~~~~~~~~~~~~~~~~~

The three attempts of scheme d keep the core, the damping of the replica loop and the VGS/R reference cell of scheme b, and change what the review of attempt d asked for. Each is written by ``python -m blubuffersizer size --scheme d --targets designs/targets/X.toml --out designs/attempts/X.toml`` (attempt d from the default targets).

.. list-table:: Devices of scheme d that differ from scheme b
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - W/L per finger (um)
     - role
   * - MP3, MP7
     - ``out``, ``w``
     - ``w``
     - ``vdd``
     - 1/0.6
     - push and its diode, half the gate area of scheme b
   * - MN10, MN10C
     - ``w10``, ``w``
     - ``nb``, ``r``
     - ``vss``, ``w10``
     - 2/4, 8/1
     - Ib sink under a cascode, so ``w``, which follows the supply, no longer reaches Ib
   * - MN12
     - ``g``
     - ``nb``
     - ``vss``
     - 2/16
     - floor of the replica current at a quarter unit
   * - MPK
     - ``k``
     - ``vss``
     - ``vdd``
     - 0.5/20, six in series
     - leak of the start-up
   * - MNK, MNS
     - ``k``, ``e``
     - ``k``
     - ``vss``
     - 2/4, 0.5/L
     - diode of the leak, and the sink from ``e`` that starts the reference

MPS is gone. The reference loop sets ``e`` by the balance at ``d`` alone, and MNR5 carries whatever MNS leaves of the MPR1 current, so a sink at ``e`` starts a dead cell without entering the unit current, however the supply moves the leak of MPK. The reference has six iref bodies (unit current 56.2 nA at tt, 27 C, 1.8 V).

The supply no longer reaches Ib. Study runs of the reference with MN10 at 16 fingers, not kept in the project, gave these spreads of Ib over tt, ss and ff, -40 C, 27 C and 125 C and 1.62 V, 1.8 V and 1.98 V. k is Ib at the quiescent-current corner over the least Ib at 1.62 V. The crossings pair fast transistors with high R and C and slow ones with low R and C.

.. list-table:: Ib over the grid, study runs of the reference alone
   :header-rows: 1

   * - reference
     - largest move from 1.62 V to 1.98 V
     - spread over the grid
     - k at ff, 125 C, 1.98 V
     - greatest at 1.98 V over least at 1.62 V
     - spread at the crossings
   * - scheme b (MPS gated by ``r``)
     - 17.3 % (ff, 125 C)
     - 1.545
     - 1.545
     - 1.545
     - 1.712
   * - scheme d (sink at ``e``, MN10C)
     - 0.12 %
     - 1.382
     - 1.281
     - 1.382
     - 1.670

Because the reference current now falls with temperature at every supply, the quiescent current of scheme d is worst at ff, -40 C, 1.98 V. ``tests/test_scheme_d.py`` checks that Ib moves by 1 % or less from 1.62 V to 1.98 V at ss and ff, -40 C and 125 C.

The sizing of scheme d takes its targets from a TOML file under ``designs/targets/`` (the load and core current that MP3 must source at 1.62 V and Vin = 1.5 V with a margin, the push conditions, the least ratio r, the push-loop gain a m, the least pole at ``w``, the push finger, the floor, the copy ratio, the number of iref bodies, the length of MNS, the units of CYO and CD, and the quiescent limit with the most rest ratio). The push finger is 1 um wide, below the band where the device tables scale, so the tool runs ngspice on the reference and on one drawn MP7 diode with an MP3 finger beside it at every push and quiescent condition. From those runs it takes the unit current and its spread, the copy ratio of the drawn MN6 (the narrow-width terms of the model move it, 0.122 for 1.8 um instead of 0.15), r at 0.12 V, the rest ratio at VDD - 1.1 V and the gm and cgg of MP7. Ib follows from the ceiling m Ib s r over the load and core at the weakest push condition, m is the largest count whose pole at ``w`` stays above the target at the nominal point, MN10 is Ib over the unit current rounded up, the fold is a over the copy ratio, and MN12 is a quarter of the MNB length. It prints the predicted quiescent current and the push margin, and fails when r falls under its least value at a push condition, when the rest ratio passes its most at a quiescent condition, or when the predicted current passes the limit. The prediction at tt, 27 C, 1.8 V agreed with the ``dc`` bench within 2.1 % for attempt d (4.878 uA against 4.778 uA on the schematic) and within 0.8 % for attempt f (4.647 uA against 4.611 uA on the R/C extraction); ``tests/test_scheme_d.py`` holds it within 10 %.

.. list-table:: Targets and results of the three attempts
   :header-rows: 1

   * - attempt
     - copy ratio, fold
     - a m drawn (probed)
     - CYO, CD (MiM units)
     - MNS
     - predicted quiescent current (worst)
   * - d
     - 0.05, 11
     - 10.45 (8.08)
     - 2, 5
     - 0.5/16
     - 5.35 uA
   * - e
     - 0.15, 4
     - 11.4 (9.25)
     - 4, 3
     - 0.5/8
     - 5.50 uA
   * - f
     - 0.15, 4
     - 11.4 (9.25)
     - 3, 3
     - 0.5/8
     - 5.50 uA

Every attempt has m = 19, Ib = 0.900 uA (16 units), MN10C of two fingers and MN12 at 2/16. The ratio r of MP3 at 0.12 V came out 0.82 to 0.88 over the push conditions at about 0.9 uA per finger, so the targets hold it at 0.80 or more. The 0.86 of the review was measured at 0.6 uA per finger.

.. list-table:: Attempt d on the schematic
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
     - conditions outside
   * - quiescent_current
     - at most 6 uA
     - 5.24 uA
     - ff, -40 C, 1.98 V
     - 0 of 27
   * - follower_error
     - at most 40 mV
     - 6.26 mV
     - ff, 125 C, 1.62 V
     - 0 of 27
   * - input_current
     - at most 100 pA
     - 0.758 pA
     - ff, 27 C, 1.8 V
     - 0 of 9
   * - psrr
     - at least 30 dB
     - 38.3 dB
     - ss, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 54
   * - load_regulation
     - at most 15 mV
     - 12.2 mV
     - ss, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 54
   * - bandwidth
     - at least 1 MHz
     - 1.55 MHz
     - ss, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 54
   * - stability
     - at most 3 dB
     - 0.987 dB
     - ff, 125 C, 1.98 V, Vin 1.1 V, no load
     - 0 of 162
   * - startup
     - at most 40 mV
     - 6.26 mV
     - ff, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 24
   * - startup_bias
     - 0.9 to 1.1
     - 0.981 to 1.006
     - ss, -40 C, 1.62 V, Vin 1.1 V
     - 0 of 24

Attempt d meets every row on the schematic. On its R/C extraction (``signoff run`` with its cells and layout, the push rows then at the bottom of the banks) the quiescent current held with 5.24 uA at worst, and so did the error (6.25 mV), the mismatch row (17.1 mV), PSRR (39.1 dB), load regulation (13.87 mV), bandwidth (1.27 MHz) and input current (0.12 pA). Two rows missed. The ``startup`` and ``startup_bias`` rows failed at 1.62 V at every corner (1357 mV and 0.018 at worst, 11 and 15 of 24 conditions outside), because the sink of about 6 nA charges CD through MPR2 and the extracted cell took longer than 200 us to start; it started within 1 ms. The ``stability`` row failed with 17.1 dB at ff, 125 C, 1.98 V, Vin = 1.1 V (57 of 162 outside). The wiring of the extracted block puts 55 fF on ``f`` and 62 fF on ``w``, where the copy of 0.05 carries only about 0.06 uA, and deleting the wiring capacitors of ``f`` alone from the extracted netlist brought the peaking to 4.4 dB, those of ``w`` alone to 6.6 dB.

.. list-table:: Attempt e on the schematic
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
     - conditions outside
   * - quiescent_current
     - at most 6 uA
     - 5.45 uA
     - ff, -40 C, 1.98 V
     - 0 of 27
   * - follower_error
     - at most 40 mV
     - 6.15 mV
     - ff, 125 C, 1.62 V
     - 0 of 27
   * - input_current
     - at most 100 pA
     - 0.757 pA
     - ff, 27 C, 1.62 V
     - 0 of 9
   * - psrr
     - at least 30 dB
     - 36.9 dB
     - ss, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 54
   * - load_regulation
     - at most 15 mV
     - 13.6 mV
     - ss, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 54
   * - bandwidth
     - at least 1 MHz
     - 0.506 MHz
     - ss, -40 C, 1.62 V, Vin 1.5 V
     - 48 of 54
   * - stability
     - at most 3 dB
     - 0.423 dB
     - tt, 125 C, 1.62 V, Vin 1.5 V, IL -10 uA
     - 0 of 162
   * - startup
     - at most 40 mV
     - 6.24 mV
     - ff, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 24
   * - startup_bias
     - 0.9 to 1.1
     - 0.992 to 1.007
     - tt, -40 C, 1.98 V, Vin 1.5 V
     - 0 of 24

Attempt e raises the copy to 0.15 with a fold of 4, so ``f`` carries about 0.2 uA, and damps the push loop with four CYO units. It starts within 200 us with MNS at 0.5/8 and CD at three units. On the schematic the bandwidth falls to 0.51 MHz at ss, -40 C (48 of 54 outside), and on its R/C extraction the ``ac`` runs showed 0.44 MHz at ss, -40 C, 1.62 V, Vin = 1.5 V with the peaking at 0.85 dB or less; that run was stopped after the ``ac`` bench.

.. list-table:: Attempt f on the schematic
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
     - conditions outside
   * - quiescent_current
     - at most 6 uA
     - 5.45 uA
     - ff, -40 C, 1.98 V
     - 0 of 27
   * - follower_error
     - at most 40 mV
     - 6.15 mV
     - ff, 125 C, 1.62 V
     - 0 of 27
   * - input_current
     - at most 100 pA
     - 0.757 pA
     - ff, 27 C, 1.62 V
     - 0 of 9
   * - psrr
     - at least 30 dB
     - 37.3 dB
     - ss, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 54
   * - load_regulation
     - at most 15 mV
     - 13.2 mV
     - ss, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 54
   * - bandwidth
     - at least 1 MHz
     - 0.809 MHz
     - ss, -40 C, 1.62 V, Vin 1.5 V
     - 7 of 54
   * - stability
     - at most 3 dB
     - 0.669 dB
     - ss, 125 C, 1.62 V, Vin 1.5 V, IL -10 uA
     - 0 of 162
   * - startup
     - at most 40 mV
     - 6.24 mV
     - ff, 125 C, 1.62 V, Vin 1.5 V
     - 0 of 24
   * - startup_bias
     - 0.9 to 1.1
     - 0.992 to 1.008
     - ss, -40 C, 1.62 V, Vin 1.1 V
     - 0 of 24

Attempt f takes three CYO units, and the layout now stacks the push and copy rows at the top of each bank, next to the channel, which took the wiring at ``f`` from 55 fF to 41 fF. It misses the bandwidth on the schematic (0.81 MHz at ss, -40 C, 7 of 54), where the coupling of the drawn pair that CYO works against is absent. On its R/C extraction DRC, LVS and PEX are clean. ``signoff run signoff/bdfvf.toml --only lock,drc,lvs,pex,spec`` with attempt f drawn as the block, outside CI on commit 0d92fbf with the ``load`` bench of commit da4719e, meets every binding row at tt, ss and ff, with the quiescent current at 5.445 uA at worst (ff, -40 C, 1.98 V) and load regulation at 11.61 mV at worst over the four corners (``ff_high_rc``, 125 C, 1.62 V, Vin = 1.5 V). PSRR misses at the crossing ``ff_high_rc``, 24.48 dB at 125 C, 1.98 V, Vin = 1.1 V (12 of 72 conditions outside, all of them at that crossing), where the block holds 37.3 dB. Edits of an earlier extraction of attempt f, not kept in the project, showed that with five CD units the cell needs MNS at 0.5/6 or shorter to start within 200 us at ss, -40 C, 1.62 V, and that the sink's supply ripple, which the reference loop cannot follow above a few kHz, then takes PSRR at ss, 125 C, 1.98 V, Vin = 1.1 V from 30.8 dB to 27.5 dB. A run of the ``startup`` bench outside CI with a 1 ms ramp on the extracted attempt f is recorded under "Start-up with a slow ramp".

Choice
~~~~~~

Scheme b stays the block (``designs/bdfvf.toml``). It is the only attempt that holds every row but the quiescent current on its extraction, and its one miss is 9.42 uA against 6 uA (9.48 uA before MN12 fell to a quarter unit). Attempts d and f meet the quiescent current on their extraction (5.24 uA and 5.44 uA), the extracted run of attempt e was stopped before its figures were written, and each attempt misses another row that the block meets, so none may replace it. Attempt a misses five rows because the supply and the temperature set its current, and attempt c cannot hold the loop stable while it sources the load.

The study leaves the quiescent current out of reach with this reference and this push drive. The supply-independent Ib and the narrower push fingers took the predicted and extracted current under 5.5 uA, but start-up, PSRR and bandwidth pull against each other through two small nodes. A start-up sink strong enough to start the cell within 200 us at 1.62 V carries supply ripple into ``e`` above the bandwidth of the reference loop, and attempt f misses PSRR at ``ff_high_rc``, the crossing that holds the least bias. The push loop at a m near 9 needs ``f`` and ``w`` faster than their 40 fF to 60 fF of wiring allow, and the CYO that damps it cuts the bandwidth at ss, -40 C. A next attempt would filter the sink at ``k``, raise the supply rejection of attempt f at ``ff_high_rc`` and give ``f`` a lower impedance.

Start-up with a slow ramp
~~~~~~~~~~~~~~~~~~~~~~~~~

The ``startup`` bench ramps VDD in 10 us. Once, outside CI, it ran with a 1 ms ramp and a reading 200 us after the ramp on the R/C extraction of attempt f, whose reference has the sink start-up, at its 24 conditions. The cell started at every one of them, with \|Vout - Vin\| of 6.24 mV at worst (ff, 125 C, 1.62 V, Vin = 1.5 V) and a supply current of 0.9993 to 1.0032 times the operating point, so the sink does not let the cell cycle after a slow ramp.

Sizing of scheme b
~~~~~~~~~~~~~~~~~~

``size --scheme b`` takes three targets from the study: Ib = 1.6 uA, a push ceiling m Ib of 18 uA and a push-loop gain a m of 7.2. In the study's sizings of scheme b, which are not kept in the project, a m near 12 peaked 4 dB to 5 dB at ff, 125 C, 1.98 V, and 7.2 stayed under 3 dB. It sets m to the smallest whole number that reaches the ceiling (12), a to the loop gain over m (0.6), and the fold ratio to a over the copy ratio of MN6 (0.15, so MP9 has 4 fingers). The count of MN10 fingers is Ib over the unit current of the reference, which an ngspice operating point of the reference alone gives (16 fingers, 1.56 uA). The resting current of the push loop is then m Ib / (2 + m a) = 2.03 uA.

MN12 is drawn four times as long as MNB, so it sinks about a quarter of the unit current (``floor`` of ``size_b``, 0.25). The figures of "Attempt b" above are those of the first sizing, with MN12 at one whole unit. The quarter unit came with the crossing runs (see "Crossings").

MP3 works with 0.12 V across it at VDD = 1.62 V and Vin = 1.5 V. The tool estimates its current there from a 10 um finger of the pfet table at L = 0.5 um and the same current per width, held at the VSG that the MP7 diode takes. The ratio to its saturated current is 0.823 at ss, -40 C, 0.818 at ff, -40 C and 0.811 at ss, 125 C (notes ``push_*`` in ``designs/bdfvf.toml``), so the ceiling at that point is about 15.2 uA, above the 10 uA of the load plus the core.

Mismatch of the block
~~~~~~~~~~~~~~~~~~~~~

The ``follower_error_mc`` row runs the ``dc`` bench on 30 fixed-seed mismatch samples at each corner, -40 C and 125 C, 1.62 V and 1.98 V, on the R/C extraction of the block (``signoff run signoff/bdfvf.toml``). Each sample gives the largest \|Vout - Vin\| over the input range, and the row holds at every condition, with 15.6 mV at worst against 40 mV. With MN12 at one whole unit the same row gave 20.9 mV at worst, and on the schematic of the first sizing (10 um pair fingers, no CYO) 24.7 mV.

.. list-table:: Worst \|Vout - Vin\| over Vin of each sample, 30 fixed seeds per condition, extracted block
   :header-rows: 1

   * - condition
     - mean (mV)
     - sigma (mV)
     - mean plus 3 sigma (mV)
   * - ss, -40 C, 1.62 V
     - 5.11
     - 2.64
     - 13.0
   * - ss, -40 C, 1.98 V
     - 4.99
     - 2.61
     - 12.8
   * - ss, 125 C, 1.62 V
     - 5.49
     - 2.79
     - 13.9
   * - ss, 125 C, 1.98 V
     - 5.44
     - 2.78
     - 13.8
   * - tt, -40 C, 1.62 V
     - 5.23
     - 2.64
     - 13.1
   * - tt, -40 C, 1.98 V
     - 5.18
     - 2.60
     - 13.0
   * - tt, 125 C, 1.62 V
     - 5.90
     - 2.85
     - 14.5
   * - tt, 125 C, 1.98 V
     - 5.86
     - 2.84
     - 14.4
   * - ff, -40 C, 1.62 V
     - 5.62
     - 2.55
     - 13.3
   * - ff, -40 C, 1.98 V
     - 5.51
     - 2.42
     - 12.8
   * - ff, 125 C, 1.62 V
     - 6.82
     - 2.82
     - 15.3
   * - ff, 125 C, 1.98 V
     - 6.92
     - 2.89
     - 15.6

The sigma that the sizing gate predicts for the core from the kit's matching constants is 3.6 mV to 5.0 mV over its sweep, against 2.4 mV to 2.9 mV here (3.1 mV to 3.7 mV with MN12 at one whole unit). The two figures are not the same statistic. The gate adds device shifts as independent terms at one current, while the block takes the largest error over the input range, which folds its sign and adds the bias devices, so they need not agree.

Layout of the block
-------------------

``python -m blubuffersizer layout`` draws the top cell ``bdfvf`` (``blubuffersizer/layout/block.py``) from ``designs/bdfvf.toml`` beside the central cells, which it places as they are signed off on their own. The floorplan is a row of modules at the bottom, a channel of met4 tracks above it and a row of MiM capacitors at the top, all inside one p-tap ring on ``vss``.

The spines of the bias banks and the tracks of the channel are assigned to nets in the order of their names, so every build of a sizing draws the same wiring. Up to commit 2bbf580 that order followed Python's sets of net names, which change with the hash seed of each run. ``tests/test_layout_block.py`` draws the block under three hash seeds and requires the same shapes and labels.

- ``bdfvf_pair`` sits at the left with ``bdfvf_mirror`` under it. The mirror is shifted so that its gate spine (``y``) lies on the line of the pair's ``y`` spine, and both ``y`` and ``g`` run straight up on met3 from the mirror into the pair. The ``y`` wire leaves the gate spine of the mirror, on the gate-line side of the strap from MN4C's drain, so cutting that strap isolates only the MN4C drains (``test_y_leaves_the_mirror_on_the_gate_line_side``).
- The NMOS bias bank (MN6, MN6C, MN10, MN12, MNB, MNR5, MNR1) and the PMOS bias bank (MP3, MP7, MP8, MP9, MPR1 to MPR4, MPS) sit to the right. Each bank stacks one row per gate net and finger width with the push and copy rows at the top, next to the channel, folds a row whose gates add up to more than 16 um (a series chain may break between rows), puts a dummy of at most 2 um at both ends of every row and has its own tap ring. Rows that short keep every diffusion within the 15 um of LU.2 from the bank's tap ring wherever the row sits in the stack; the longer rows of attempt d broke that rule in the middle of a tall bank. The PMOS bank is one n-well on ``vdd``, so the block has three n-wells (``in``, ``out`` and ``vdd``). A bank's bulk net leaves it on a spine only where a gate of the other bank needs it (the gate of MPK on ``vss`` in scheme d).
- The four iref bodies sit at the right, every second one flipped so that each join between them is a short met2 jumper at one end. The last body ends on its own ring.
- Every net that joins two modules leaves its module on a met3 stub and runs on one met4 track of the channel. The capacitors come down to the channel the same way from their top plates (met4 to a met3 pad, via3 at both ends). Bottom plates on ``vss`` are strapped up to the guard ring, those of CGI and CYI are joined into one plate on ``in``, and that of CYO drops to the ``out`` track.
- ``in`` runs on met3 along the far left, from the n-tap ring of MP1's well to the bottom plate of CGI, outside the channel, so it runs over no track of ``g``, ``y`` or the bias.

The pins ``in`` (met3), ``out`` (met4), ``vdd`` (met1, on the ring of the PMOS bank) and ``vss`` (met1, on the guard ring) are labelled in the top cell, and so are the nets that the benches start from (``g``, ``y``, ``w``, ``f``, ``nb``, ``r``, ``d`` and ``e``). Tap rings carry every fourth cut along each side: a ring carries no current, and every cut adds nodes to the substrate mesh of the R/C extraction.

Guard-ring check
~~~~~~~~~~~~~~~~

``python -m blubuffersizer ringcheck GDS NETLIST`` reads the top cell of the GDS flat with KLayout and finds the closed p-tap rings, meaning loops in which tap, psdm, li1 and met1 overlap all the way round and carry licon1 and mcon cuts. It passes when one such ring, on the net labelled ``vss`` in the top cell, holds every NMOS finger (dummies included) and every n-well inside its loop, when the number of NMOS fingers it finds, without dummies, equals the number of nfet instances of the netlist, and when the number of n-wells equals the number of distinct PMOS bulk nets. The check does not look at the spacing or density of the cuts on the ring, its width, latch-up distances or any other design rule. It ignores the n-tap rings of the wells and n-diffusion that carries no gate, compares the number of wells and not the net of each, and reads labels in the top cell only. That the ring reaches ``vss`` other than through its label is left to LVS. ``make build`` runs it on ``build/gds/bdfvf.gds`` against ``cells/bdfvf.spice``, and the fault ``guard_ring_deleted`` (the ring left out of the generator) makes it print ``RING FAIL``.

Schematic against extraction
----------------------------

At the three corners of the specification every binding row holds on the R/C-extracted block but ``quiescent_current``, which misses on the schematic by the same amount. The fourth corner of the configuration, ``ff_high_rc``, is under "Crossings". The extracted column comes from ``signoff run signoff/bdfvf.toml`` on commit da4719e and the schematic column from ``signoff sim signoff/bdfvf.toml BENCH --schematic`` on the same sizing (``designs/bdfvf.toml``, MN12 at a quarter unit), at the three corners of the specification. Each entry is the worst figure over every corner and condition of the row, with the corner, temperature, supply and input where it falls. The stretch rows of both are under "Stretch rows".

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic
     - extracted
     - note
   * - ``quiescent_current``
     - at most 6 uA
     - 9.421 uA (ff, 125 C, 1.98 V)
     - 9.417 uA (ff, 125 C, 1.98 V)
     - missed on both
   * - ``follower_error``
     - at most 40 mV
     - 6.13 mV (ff, 125 C, 1.98 V)
     - 6.11 mV (ff, 125 C, 1.98 V)
     - 
   * - ``follower_error_mc``
     - at most 40 mV
     - 15.28 mV (ff, -40 C, 1.98 V)
     - 15.59 mV (ff, 125 C, 1.98 V)
     - 
   * - ``startup``
     - at most 40 mV
     - 6.35 mV (ff, 125 C, 1.62 V, 1.5 V)
     - 6.33 mV (ff, 125 C, 1.62 V, 1.5 V)
     - 
   * - ``startup_bias``
     - 0.9 to 1.1
     - 0.984 to 1.018 (least at ff, -40 C, 1.98 V, 1.5 V)
     - 0.972 to 1.022 (least at ss, -40 C, 1.98 V, 1.1 V)
     - 
   * - ``psrr``
     - at least 30 dB
     - 38.92 dB (tt, 125 C, 1.62 V, 1.5 V)
     - 39.61 dB (ff, 125 C, 1.62 V, 1.5 V)
     - 
   * - ``load_regulation``
     - at most 15 mV
     - 5.63 mV (ss, -40 C, 1.62 V, 1.5 V)
     - 5.64 mV (ss, -40 C, 1.62 V, 1.5 V)
     - 
   * - ``bandwidth``
     - at least 1 MHz
     - 1.81 MHz (ss, 125 C, 1.62 V, 1.5 V)
     - 1.59 MHz (ss, 125 C, 1.62 V, 1.5 V)
     - moves 22% of its limit
   * - ``stability``
     - at most 3 dB
     - 1.34 dB (ss, 125 C, 1.62 V, 1.5 V, il -10 uA)
     - 1.56 dB (ff, 125 C, 1.98 V, 1.1 V, il 0)
     - 
   * - ``input_current``
     - at most 100 pA
     - 0.76 pA (ff, 27 C, 1.62 V)
     - 0.13 pA (ff, 27 C, 1.62 V)
     - 

One row moves by more than 10% of its limit. The bandwidth falls by 0.22 MHz, because the extraction adds 2.3 pF of wiring capacitance (``bdfvf.wiring_fF``), of which 0.62 pF sits on ``out`` beside the 10 pF load. Load regulation moves by 0.01 mV. The peaking rises by 0.22 dB and moves from the slow corner to the fast hot one, because the finger metal of the pair couples ``x1`` to ``y`` and ``x2`` to ``g`` (about 0.2 pF each), which CYO was sized against (see "Whole block"). The input current reads 0.76 pA on the schematic and 0.13 pA on the extraction, both under ngspice's current tolerance of 1 pA (see "Benches"), so the two say only that the current is that small. The load step also differs beyond the rows: after the step to +10 uA the extracted output dips 295 mV against 181 mV on the schematic, and it rings for a few periods before it settles (``doc/bdfvf_load_step.png``). Both are settled within 0.2 mV 15 us after the edge.

.. figure:: bdfvf_transfer.png

   Output and error against the input at tt, 27 C, 1.8 V, no load, from ``python -m blubuffersizer plots``. The worst error over 1.1 V to 1.5 V is -4.05 mV on the schematic and -4.03 mV on the extracted block, both at 1.5 V.

.. figure:: bdfvf_load_step.png

   Load step at tt, 27 C, 1.8 V, Vin = 1.3 V, from ``python -m blubuffersizer plots``. The output moves -2.98 mV (schematic) and -3.08 mV (extracted) 15 us after the step to +10 uA, and -2.97 mV and -2.96 mV at worst over the ramp back.

Stretch rows
------------

The stretch rows are bounded by the class-AB figures of Table I of "Bulk-Driven Flipped Voltage Follower" (section IV), which come from a 0.35 um process at VDD = 1.5 V to 2 V. ``signoff run`` measures them at the corners of the block (each at its own temperature and supply) and prints them without gating. The figures below come from ``signoff run signoff/bdfvf.toml`` in CI on commit 9520d4d (2 cores), the falling slopes from the log of the ``slew`` post of the same run, and the noise figures from the run of commit 0db2327 with Sparse 1.3. ngspice runs no noise analysis under the KLU solver, so since commit 9520d4d the ``noise`` bench gives no value and ``signoff run`` prints the row as not measured. The run of commit 8a06091 gives the same figures at these corners and, at ``ff_high_rc`` (125 C, 1.98 V), 0.560 % of distortion, 1316 fF and a rising slope of 0.412 V/us. The crossings are under "Crossings".

.. list-table:: Stretch rows on the extracted block
   :header-rows: 1

   * - row
     - limit
     - tt, 27 C, 1.8 V
     - ss, -40 C, 1.62 V
     - ff, 125 C, 1.98 V
   * - ``thd`` (%)
     - at most 0.08
     - 0.445
     - 0.700
     - 0.232
   * - ``input_capacitance`` (fF)
     - at most 9.3
     - 1362
     - 1466
     - 1196
   * - ``noise`` (nV/rtHz)
     - at most 880
     - 670
     - 728
     - 556
   * - ``slew_rate`` (V/us, rising)
     - at least 1.9
     - 0.466
     - 0.362
     - 0.665
   * - falling slope (V/us)
     - 
     - 4.79
     - 6.69
     - 4.27
   * - ``area`` (um2)
     - at most 10000
     - 39861
     - 
     - 

Four of the five are missed, and each miss is set by a choice that a binding row needs.

- **Distortion.** The second harmonic carries nearly all of it (0.444 % of 0.445 % at tt). A cubic fit of the DC transfer of ``python -m blubuffersizer plots`` (tt, 27 C, 1.8 V) gives 0.021 % at the same 0.4 Vpp, so the distortion at 100 kHz is dynamic. The block charges its load through the push loop of MP3 and discharges it through MN4 at different speeds (the rising and falling slopes above), and the error of the two half-periods differs.
- **Input capacitance.** The input is the common well of MP1 and MP1C, 38 fingers of 40 um, whose channel and source/drain junctions face the well. The 10 pF load and the follower's bandwidth let the source side follow the input, so the figure (a 1 Mohm source, a time constant of about 1.4 us) is the capacitance that a source sees in the signal band. A 100 kohm source, the value that the paper's 0.93 ns and 9.3 fF imply (section IV), sees the fast capacitance before the output follows: 2.9 pF at tt in one study run on the sizing with MN12 at one unit, not kept in the project. The well's own junction to the substrate adds 0.11 pF. The pair is that wide for its matching (``follower_error_mc``) and its headroom at 11 uA (the core sizing gate).
- **Slew rate.** The push ceiling m Ib is 18 uA, so 10 pF cannot rise faster than 1.8 V/us even with MP3 at its ceiling at once, and ``w`` reaches that ceiling only through the pole of MP7. Falling slopes are fast because MN4 sinks through the replica loop with no such limit.
- **Area.** The 10 pF load alone is 5,533 um2 (25 MiM units of 14 um by 14 um in the cell ``bdfvf_load``), and 13 further MiM units (CGI, CYI, CYO, CGG and CD, 2,499 um2 of MiM) fill the rest of the top row. The pair, the mirror, the two bias banks and the four resistor bodies take 6,374 um2 as cells, and the met4 channel, the spacing between modules and the guard ring take the rest of the 227.9 um by 174.9 um box. The MiM density of the kit (2 fF/um2) puts 10 pF at 5,000 um2 of capacitor before any device is drawn.

Noise is met, 670 nV/rtHz at tt and 728 nV/rtHz at worst (ss), against 880 nV/rtHz.

On the schematic (``signoff sim signoff/bdfvf.toml thd cin noise slew --schematic``) tt, ss and ff give 0.18 % to 0.57 % distortion, 912 fF to 1169 fF at the input, 556 nV/rtHz to 727 nV/rtHz of noise and a rising slope of 0.52 V/us to 0.81 V/us. The extraction adds about 0.3 pF at the input, the wiring of ``in`` and of the pair's fingers, and slows the rising slope by a fifth to a third.

The THD and the slope are computed by ``python -m blubuffersizer thd`` and ``slew`` from the waveform that the bench writes (see "Benches"). On the tt waveforms of the run on commit 7f433a8, ngspice's own ``fourier`` over the last period with ten harmonics gave 0.444584 % against 0.444583 %, and ``meas`` of the 10 % and 90 % crossings gave 0.46637 V/us rising and 4.7890 V/us falling against 0.46638 V/us and 4.7900 V/us. The ``cin`` bench was checked with a kit MiM capacitor of 25 um by 25 um in place of the block (``tests/test_waveforms.py``): the difference against a run without it is within 0.6 % of the 1,265 fF of the kit's parameters at tt, and the run without it reads the well junction within 0.1 % of the 112.6 fF that the pd2nw parameters give at 1.3 V.

Crossings
---------

Once, outside CI, every bench of the block ran at the crossings that the specification's ranges allow and sign-off does not run (``make crossings``, ``signoff sim study/crossings.toml``, on commit 7f433a8): fast transistors with high resistance and capacitance (``ff_high_rc``), slow transistors with low resistance and capacitance (``ss_low_rc``), and the skewed ``sf`` and ``fs`` corners with typical passives, each at -40 C and 125 C and at 1.62 V and 1.98 V, on the R/C-extracted block. The row ``input_current`` holds at 27 C only, so its figures come from a second run of the ``dc`` bench at 27 C. The ``load`` bench ran again on commit da4719e, at ``ss_low_rc``, ``sf`` and ``fs`` with ``signoff sim study/crossings.toml load`` and at ``ff_high_rc`` within ``signoff run``, and its row in the table below comes from those runs.

At ``ff_high_rc`` the resistor is high and the fast MNR1 takes a low VGS, so Ib and I1 are at their least, and the floor that MN12 sinks from ``g`` is the largest share of the replica current. MP2 carries the floor on top of the current of MP1, and the offset that this makes grows as I1 falls under load. MN12 at a quarter unit (2/16) in place of one whole unit halved the follower error. Load regulation is at its worst at this crossing, 7.75 mV at -40 C, 1.62 V, Vin = 1.5 V.

.. list-table:: Worst figure at each crossing, extracted block with MN12 at a quarter unit
   :header-rows: 1

   * - row
     - ff_high_rc
     - ss_low_rc
     - sf
     - fs
   * - ``quiescent_current`` (uA)
     - 6.91 (125 C, 1.98 V)
     - 10.19 (125 C, 1.98 V)
     - 7.60 (125 C, 1.98 V)
     - 8.94 (125 C, 1.98 V)
   * - ``follower_error`` (mV)
     - 6.25 (125 C, 1.62 V)
     - 4.42 (125 C, 1.62 V)
     - 5.08 (125 C, 1.98 V)
     - 5.09 (125 C, 1.62 V)
   * - ``startup`` (mV)
     - 6.28 (125 C, 1.62 V, 1.5 V)
     - 4.41 (125 C, 1.62 V, 1.5 V)
     - 4.86 (125 C, 1.62 V, 1.5 V)
     - 5.15 (125 C, 1.62 V, 1.5 V)
   * - ``startup_bias``
     - 0.9986 to 1.0076
     - 0.9947 to 1.0027
     - 0.9965 to 1.0234
     - 0.9898 to 1.0150
   * - ``psrr`` (dB)
     - 37.34 (125 C, 1.62 V, 1.5 V)
     - 42.54 (125 C, 1.62 V, 1.5 V)
     - 39.98 (125 C, 1.62 V, 1.5 V)
     - 40.17 (125 C, 1.62 V, 1.5 V)
   * - ``load_regulation`` (mV)
     - 7.75 (-40 C, 1.62 V, 1.5 V)
     - 2.76 (-40 C, 1.62 V, 1.5 V)
     - 5.01 (-40 C, 1.62 V, 1.1 V)
     - 3.77 (-40 C, 1.62 V, 1.5 V)
   * - ``bandwidth`` (MHz)
     - 1.540 (125 C, 1.62 V, 1.5 V)
     - 2.404 (125 C, 1.62 V, 1.5 V)
     - 1.790 (125 C, 1.62 V, 1.5 V)
     - 2.022 (125 C, 1.62 V, 1.5 V)
   * - ``stability`` (dB)
     - 1.284 (125 C, 1.62 V, 1.5 V, -10 uA)
     - 1.556 (125 C, 1.98 V, 1.1 V, 0)
     - 1.356 (125 C, 1.62 V, 1.5 V, -10 uA)
     - 1.284 (125 C, 1.62 V, 1.5 V, -10 uA)
   * - ``input_current`` (pA, 27 C)
     - 0.109 (1.98 V)
     - 0.092 (1.62 V)
     - 0.103 (1.98 V)
     - 0.095 (1.98 V)
   * - ``thd`` (%, stretch)
     - 0.850 (-40 C, 1.62 V)
     - 0.303 (-40 C, 1.62 V)
     - 0.633 (-40 C, 1.62 V)
     - 0.411 (-40 C, 1.62 V)
   * - ``input_capacitance`` (fF, stretch)
     - 1481 (-40 C, 1.62 V)
     - 1259 (125 C, 1.62 V)
     - 1405 (-40 C, 1.62 V)
     - 1320 (125 C, 1.62 V)
   * - ``noise`` (nV/rtHz, stretch)
     - 781 (-40 C, 1.62 V)
     - 661 (-40 C, 1.62 V)
     - 745 (-40 C, 1.62 V)
     - 701 (-40 C, 1.62 V)
   * - ``slew_rate`` (V/us, stretch)
     - 0.301 (-40 C, 1.62 V)
     - 0.611 (125 C, 1.62 V)
     - 0.391 (-40 C, 1.62 V)
     - 0.472 (-40 C, 1.62 V)

In these runs every binding row held at every crossing but the quiescent current. That row misses everywhere already, and the crossings take it from 9.42 uA (the worst of the signed-off corners) to 10.19 uA at ``ss_low_rc``, 125 C, 1.98 V, where the low resistance of res_xhigh_po raises Ib (7.42 uA at ss with high resistance and capacitance at the same temperature and supply). This figure stands in the reason of its pending row. At 125 C the ``dc`` bench reads 1.24 nA to 1.26 nA into the input at every crossing, nearly all of it the leakage of the MP1 well to the substrate. The row holds the input current at 27 C only, where it reads 0.11 pA at worst, under ngspice's current tolerance of 1 pA.

The crossing ``ff_high_rc`` is a corner of ``signoff/bdfvf.toml``, so CI runs every row there. It was out of CI from commit d124ea9, when ``bash .ci/run`` with it among the corners took 3,957 s under ``taskset -c 0,1`` (commit 0db2327), until the KLU solver (commit 9520d4d) had halved each run (see "Budget"). Its column above but for load regulation comes from the crossing runs on commit 7f433a8, on a wiring of the block that the hash seed of that build chose (see "Layout of the block"). On the one wiring drawn now, ``signoff run`` on commit da4719e reads ``startup_bias`` there from 0.995 to 1.029 and the input current at 0.126 pA, and every other binding row but load regulation within 1 % of the column above.

Faults
------

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project, rebuilds there and judges. The figures come from the fault runs of ``signoff run signoff/bdfvf.toml`` on commit da4719e, at the four corners of the configuration. Each fault runs alone in its own copy of the extracted block. Every ngspice log of those runs ends clean, with no error and no singular matrix. Two ``dc`` runs under ``mp2_half_width`` and 43 of the 72 ``load`` runs under ``mn4_diode_open_load`` needed gmin stepping, and in four of the latter (tt and ss, -40 C, 1.62 V and 1.8 V, Vin = 1.5 V) dynamic gmin stepping failed and true gmin stepping then completed.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - check it must fail
     - result with the fault (limit)
   * - ``mp2_half_width``
     - MP2 and MP2C, which share diffusion, at 20 um per finger in ``designs/bdfvf.toml``, which the netlist writer and the layout both read
     - ``spec:follower_error``
     - 132.8 mV to 146.9 mV over the 36 conditions, worst at ff, 27 C, 1.98 V (at most 40 mV)
   * - ``mn4_diode_open_lvs``
     - the strap from MN4C's drain to the mirror's gate line left out of ``blubuffersizer/layout/mirror.py``
     - ``lvs:bdfvf_mirror``
     - one net more in the layout (6 against 5), with one nfet source/drain
   * - ``mn4_diode_open_lvs_block``
     - the same patch, the block rebuilt
     - ``lvs:bdfvf``
     - 20 nets in the layout against 19; the MN4C drains form a net of their own, and ``y`` keeps every other device
   * - ``mn4_diode_open_load``
     - the same patch, the block rebuilt
     - ``spec:load_regulation``
     - 102.0 mV to 1408 mV over the 72 conditions, worst at tt, -40 C, 1.8 V, Vin = 1.5 V (at most 15 mV)
   * - ``startup_removed``
     - MPS left out of the reference in ``blubuffersizer/netlist.py``, which the netlist writer and the layout both read
     - ``spec:startup_bias``
     - 1.5e-5 to 4.1e-3 over the 32 conditions (at least 0.9); the reference stays dead after the ramp
   * - ``guard_ring_deleted``
     - the guard ring left out of ``blubuffersizer/layout/block.py``
     - ``python -m blubuffersizer ringcheck``
     - ``RING FAIL``
   * - ``vbs_sign_flip``
     - the sign of VBS flipped in the gmb model of the tables
     - ``python -m blubuffersizer --design designs/core.toml check``
     - ``AGREEMENT FAIL``

Budget
------

Every binding row runs on the R/C extraction of the block, which holds 151 MOS fingers, 46 dummies, 38 MiM units, 4 resistor bodies and 9,836 wiring resistors (``signoff extract signoff/bdfvf.toml bdfvf``). In study runs that are not kept in the project, the first placement of the block, with the pair in 10 um fingers (304 fingers, 14,600 wiring resistors), took more than 5 minutes for one ``load`` run, because every point of its DC sweeps needed dynamic gmin stepping, and with only the central cells extracted a ``load`` run took 164 s to 258 s and a ``startup`` run 46 s to 55 s. The 40 um pair fingers, the sparser ring cuts and the temperature-aware nodesets brought one run to the times below. Each is one ngspice run of the deck that signoff wrote for the extracted block, alone on one core (``taskset -c 0``), on the layout with the push rows at the top of the banks.

.. list-table:: One run on the extracted block (s)
   :header-rows: 1

   * - bench
     - ss, -40 C, 1.62 V
     - tt, 27 C, 1.8 V
     - ff, 125 C, 1.98 V
     - runs in ``signoff run``
   * - ``dc``
     - 4.61
     - 4.46
     - 4.57
     - 36, 360 mismatch samples and 36 under ``mp2_half_width``
   * - ``load``
     - 3.1
     - 2.7
     - 3.4
     - 72 and 72 under ``mn4_diode_open_load``
   * - ``startup``
     - 6.04
     - (not a condition of the row)
     - 6.66
     - 32 and 32 under ``startup_removed``
   * - ``ac``
     - 3.02
     - 3.08
     - 2.93
     - 288 (``bandwidth`` at no load, ``stability`` at three loads)
   * - ``psrr``
     - 2.16
     - 2.13
     - 2.13
     - 72
   * - ``thd``
     - 
     - 30.1
     - 
     - 4
   * - ``slew``
     - 
     - 20.2
     - 
     - 4
   * - ``cin``
     - 
     - 18.0
     - 
     - 4
   * - ``noise``
     - 
     - 3.1
     - 
     - 4

The ``load`` bench was timed on the present layout with the KLU solver, as the mean of two runs of each deck of the ``signoff run`` on commit da4719e at Vin = 1.1 V. The other four of the first five benches were timed on the layout before MN12 fell to a quarter unit, with the ``dc`` bench in steps of 50 mV, and the four stretch benches on the present one, at tt only, all of them with Sparse 1.3. In steps of 0.1 V a ``dc`` run takes about a third less, and the KLU solver that the benches now use about half again (see "Benches"). The mismatch row, 360 ``dc`` runs, is the largest single cost, followed by the ``ac`` runs of ``stability``. A ``load`` run under ``mn4_diode_open_load`` took 3.9 s in the one case timed (ff, 125 C, 1.62 V, Vin = 1.5 V), where the open diode needs gmin stepping. The crossings ``ss_low_rc``, ``sf`` and ``fs`` run outside CI, and ``ff_high_rc`` is a corner of the configuration (see "Crossings").

.. list-table:: Step times of ``bash .ci/run`` on a clean clone with an empty HOME (s)
   :header-rows: 1

   * - step
     - 8 cores, commit 2bbf580
     - 2 cores (``taskset -c 0,1``), commit a9cd3b0
     - 8 cores, commit cd53c35 (Sparse 1.3)
   * - install
     - 25
     - 25
     - 34
   * - build (tables, sizings, netlists, GDS, ring check)
     - 125
     - 311
     - 216
   * - tests
     - 139
     - 330
     - 202
   * - ``signoff run signoff/bdfvf.toml``
     - 501 (spec 290, faults 210)
     - 1383 (spec 1116, faults 266)
     - 1393 (spec 768, faults 623)
   * - ``signoff run signoff/retention.toml``
     - 6
     - 6
     - 6
   * - total
     - 796
     - 2055
     - 1851

Every column ended in ``SIGNOFF OPEN`` for both configurations. Commits 2bbf580 and a9cd3b0 run the four corners of ``signoff/bdfvf.toml`` (``ff_high_rc`` among them) with the KLU solver. They run the same work but for the wiring of the block, which the hash seed of the build chose at 2bbf580 (see "Layout of the block"), and at a9cd3b0 the fault ``mn4_diode_open_load`` still runs but stands open in ``signoff/pending``, while at 2bbf580 it was caught. Commit cd53c35 ran the three corners of the specification with Sparse 1.3, while the bitcell's margin study ran on two of the eight cores. The run of commit de73156 under ``taskset -c 0,1``, the last with Sparse 1.3, was stopped after its ``spec`` check had run for more than 32 minutes, behind 364 s of tables and 422 s of tests, so it would have passed the 60 minutes of CI. The table build is about half pfet tables, whose 29 steps of VBS reach the forward bias of the DTMOS neighbour. The retention configuration checks only the bitcell and the sleep switch so far. The plan's 5 minutes for the pattern bench at three corners and up to 9 minutes for ``pass_gate_open`` on 2 cores stand unmeasured.

Benches
-------

The benches are plain ngspice decks in ``benches/``. Each instantiates the block as ``xdut in out vdd vss bdfvf``, takes ``{vdd}``, ``{vin}``, ``{il}`` and the temperature from signoff, and prints the figures that the rows name. They probe only ports and nets labelled in the top cell, so they also run under a layout fault.

Every bench starts its solutions from ``.nodeset`` estimates of ``out``, ``g``, ``y``, ``w``, ``f``, ``nb``, ``r``, ``d`` and ``e``. The estimates are straight-line fits over temperature to the schematic's operating points at every corner, and a parameter ``tn`` takes the run's temperature through ``alterparam`` and ``reset`` before the first solution. They are needed for two reasons. The voltage coefficient of the kit's res_xhigh_po model admits a second operating point with kilovolts across the body, and the extracted block needs dynamic gmin stepping at every operating point without them (in study runs on the first layout, not kept in the project, an ``op`` of the extracted block at ss, -40 C, 1.62 V, Vin = 1.1 V took 14.2 s with estimates of ``r``, ``d`` and ``e`` only and 1.7 s with all of them).

Under signoff's compatibility mode every point of a DC sweep is a fresh solution, so the ``dc`` bench solves one operating point per input level and the ``load`` bench one per load level, each after ``reset`` from the estimates. On the extracted block of commit da4719e at ``ff_high_rc``, -40 C, 1.98 V, Vin = 1.5 V the ``load`` bench reads 4.8217 mV. A DC sweep of the load from -10 uA to +10 uA in 1 uA steps, run from the deck that signoff wrote for the bench, reads 4.8182 mV at +10 uA, and the output falls at every step of it, so there the levels of the bench find the worst point. ``tests/test_load_bench.py`` repeats that comparison.

Every bench runs with ngspice's KLU solver (``options = "klu"`` under ``[spice]`` in ``signoff/bdfvf.toml``), which takes about half the time of Sparse 1.3 on the extracted block. From the decks of the CI run of commit de73156 at tt, -40 C, 1.62 V, Vin = 1.1 V, one run on one core took 3.6 s against 6.4 s (``load``), 2.1 s against 4.5 s (``ac``), 4.1 s against 9.1 s (``startup``) and 2.2 s against 3.4 s (``psrr``), and the ``dc`` run at tt, 27 C, 1.8 V 2.4 s against 4.2 s. Every figure of those runs came out the same to at least seven digits but the current into the input at 27 C, 0.115 pA with KLU against 0.099 pA with Sparse 1.3 at tt, 27 C, 1.8 V. That current lies under ngspice's default current tolerance (``abstol``, 1 pA), which a solution meets whatever the solver, so below about 1 pA the figure says only that the current is that small. The row's limit is a hundred times the tolerance.

Each solution of the ``dc`` bench takes about 0.7 s on the extracted block, ``reset`` included, against about 2 s to read the models and the netlist, so the number of input levels sets most of its time. The supply current falls, the signed offset moves in one direction and the input current rises over the range at every condition and sample seen, so the worst figures fall at 1.1 V or 1.5 V. The 387 ``dc`` runs of ``signoff run`` on commit c540a71 (27 conditions and 360 mismatch samples) were run again from their own decks with steps of 0.1 V in place of 50 mV, and ``iq_ua``, ``error_mv`` and ``iin_pa`` came out the same to all ten printed digits in every run. One such run at tt, 27 C, 1.8 V took 5.4 s against 8.2 s with 50 mV steps.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - prints
   * - ``dc``
     - one operating point for each Vin from 1.1 V to 1.5 V in 0.1 V steps, at no load
     - ``iq_ua`` (largest supply current), ``error_mv`` (largest \|Vout - Vin\|), ``iin_pa`` (largest \|current into in\|), and the signed Vout - Vin at 1.1 V, 1.3 V and 1.5 V for the comparison with the neighbours (``offset_low_mv``, ``offset_middle_mv``, ``offset_high_mv``)
   * - ``psrr``
     - AC from ``vdd`` at ``{vin}``, 1 Hz to 100 kHz
     - ``psrr_db``, the least rejection over the band
   * - ``load``
     - one operating point at no load and one at each DC load of -10 uA, -5 uA, +5 uA and +10 uA drawn from ``out``
     - ``reg_mv``, the largest \|Vout(IL) - Vout(0)\|
   * - ``ac``
     - AC from ``in`` at ``{vin}`` with a DC load ``{il}`` drawn from ``out``, 10 Hz to 1 GHz
     - ``bw_mhz`` (first -3 dB point below the 10 Hz gain), ``peaking_db`` (largest gain above it)
   * - ``startup``
     - operating point, then a transient with ``uic`` in which VDD ramps from 0 V in 10 us, read at 200 us
     - ``error_mv`` (\|Vout - Vin\| at 200 us), ``bias_ratio`` (supply current at 200 us over the operating-point current)
   * - ``thd``
     - transient of 70 us with Vin = 1.3 V + 0.2 V sin(2 pi 100 kHz t) and steps of at most 40 ns, the output written by ``wrdata``
     - ``thd_pct``, from ``python -m blubuffersizer thd`` over the last five periods (the first two settle)
   * - ``cin``
     - a 10 mV step at 1 us through 1 Mohm into ``in`` at Vin = 1.3 V, transient to 9 us
     - ``cin_ff``, the time from the edge to 63.2 % of the step at ``in`` over the resistance
   * - ``noise``
     - noise analysis at 1 kHz from ``vin`` to ``out`` at Vin = 1.3 V
     - ``noise_nv``, the output noise density in nV/rtHz
   * - ``slew``
     - Vin steps from 1.1 V to 1.5 V at 2 us and back at 12 us in 1 ns, transient to 22 us, input and output written by ``wrdata``
     - ``slew_v_us``, the slower of the rising and falling slopes from ``python -m blubuffersizer slew``, with ``rise_v_us`` and ``fall_v_us``

The ``dc`` bench adds the n-well of MP1 to the substrate as the kit's ``sky130_fd_pr__model__parasitic__diode_pd2nw`` with the area and perimeter of the well that ``bdfvf_pair`` draws (1053.2 um2, 135.1 um), because neither the MOS models nor Magic's extraction hold it. It also sets ``gmin`` to 1e-15 S. The default of 1e-12 S sits across every junction of the fingers on that well and adds current at the input that no device passes.

The ``cin`` bench adds the same well junction. Its resistor makes the time constant (about 1.4 us) long against the follower's own response, so the output follows the input and the figure is the capacitance of the signal band, source junctions bootstrapped.

The ``thd`` and ``slew`` benches write their waveforms with ``wrdata`` (``wr_singlescale``, ``wr_vecnames``), and signoff runs the tool on each as the bench's ``post``. ``thd`` resamples the last five periods onto a uniform grid of a whole number of periods and takes the second to the tenth harmonic from one FFT. It refuses a record shorter than one period to settle and five to judge, and steps longer than a twentieth of a period of the tenth harmonic. ``slew`` finds each step of the input at its midpoint, judges each output step from where the input leaves its level to where it leaves it again (so the charge that the input edge couples onto ``out`` counts with the step), and takes the slope between 10 % and 90 % of the step. It refuses an output step smaller than half the input's, an output that moves more than 2 % of its step over the last tenth of the step, and an input that does not step both up and down. A missing, truncated or garbled waveform fails the post, and the run gives no figure.

Retention
---------

The bitcell of the array holds both states down to a rail of 541 mV at worst (fs, 125 C), 519 mV under the lowest buffered rail that the follower-error limit allows, 1.06 V ("8T bitcell and sleep switch", section "Data-retention voltage"). The retention bench is not built yet. Its ``aggressor_cycles`` figure must count a cycle only while the pass gate is closed and ``vdda`` lies within 100 mV of the buffer input, and it must print the smaller count of the two holds. A planted fault that keeps the pass gate open must break that row.
