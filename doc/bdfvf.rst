Class-AB bulk-driven flipped voltage follower
=============================================

The block is the class-AB bulk-driven flipped voltage follower (BDFVF) of "Bulk-Driven Flipped Voltage Follower" (Haga and Kale), section III and Fig. 4. MP1 takes the input on its bulk, MP2 is its replica diode, MN4 takes the sink current and MN5 mirrors it into the replica branch. MP1 and MP2 share gate and source, so the output follows the input when the two branches carry equal currents. This document covers the central cells, which are the same whatever bias scheme is chosen later.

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
     - one res_xhigh_po body 0.35 um wide and 13.6 um long (100.1 kOhm by the kit's model at 27 C), in a p-tap ring on ``vss``
     - 92.1
     - 1.19

The link from the drain of MN4C to the gate line of the mirror is one met3 bar drawn by ``diode_strap`` in ``blubuffersizer/layout/mirror.py``. The fault ``mn4_diode_open_lvs`` (``tests/faults/mn4_diode_open.patch``) leaves it out, and LVS of ``bdfvf_mirror`` fails on it in ``signoff run``.

Magic counts the met4 top plates of the load as coupled to the met3 bottom plate, so the extracted load carries about 0.47 pF more than the 10.0 pF of the devices. The gate sweep has not yet been run on the extracted netlists of the pair and the mirror.

Benches
-------

The benches are plain ngspice decks in ``benches/``. Each instantiates the block as ``xdut in out vdd vss bdfvf``, takes ``{vdd}``, ``{vin}``, ``{il}`` and the temperature from signoff, and prints the figures that the rows name. Every bench sets ``.nodeset v(xdut.r)=0.6`` on the top of the reference resistor, because the voltage coefficient of the kit's res_xhigh_po model admits a second operating point with kilovolts across the body.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - prints
   * - ``dc``
     - DC sweep of Vin from 1.1 V to 1.5 V in 50 mV steps at no load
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
