Review table
============

The findings of "Design review of the plan" were raised against the plan of the class-AB BDFVF before any design work, and a second set of cases was read from the plan and the specification later. This table keeps the outcome of every finding as this project has it now. A finding whose part is not built yet names the row of ``signoff/pending`` that holds it open.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 30 22

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - O1
     - Node ``g`` has no headroom at ss, -40 C, Vin = 1.1 V, so MN5 leaves saturation and the output moves.
     - high
     - Short, wide MP1/MP2 and a wide MN5 keep ``g`` above the saturation voltages of MN5 and its cascode plus 50 mV over the whole sweep.
     - ``python -m blubuffersizer gate`` (headroom figure), ``tests/test_gate.py``
   * - B1b
     - MN5 sees a lower drain voltage than MN4 and carries less current, which appears as offset.
     - high
     - MN4 and MN5 are self-cascoded (MN4C, MN5C). MN4's gate is tied to the drain of its cascode, so the two bottom drains sit at the same voltage.
     - gate command (drain figure), ``tests/test_gate.py``
   * - B2
     - Mismatch of the first-cut sizes exceeds the 40 mV row, because bulk drive multiplies device mismatch by gm/gmb.
     - high
     - The gate limits the predicted sigma to 6 mV from the kit's matching constants, which sets the gate areas.
     - gate command (sigma figure); ``test_predicted_sigma_against_thirty_mismatch_samples``; the ``follower_error_mc`` row runs its 30 samples on the schematic of the block in ``signoff run``, compared with the predicted sigma under Mismatch of the block in the design document
   * - O2
     - The agreement test cannot see a flipped VBS sign at the sized point, where VBS of MP1 is near zero.
     - high
     - The agreement check also holds the drawn MP1 at its VGS and VDS in the core with VBS = +/-0.1 V and +/-0.2 V.
     - ``python -m blubuffersizer check``, ``tests/test_agreement.py``; fault ``vbs_sign_flip`` in ``signoff run``
   * - O4
     - A bias that feeds MP3 from a mirror can only source the mirrored current, far below the 10 uA load.
     - high
     - Attempt B drives MP3 with I3 = m (Ib - a I1), so the push current follows the loop. It is the chosen scheme.
     - attempts table of the bias study in the design document; ``load_regulation`` row in ``signoff run``
   * - O3
     - Rows held to the schematic and faults aimed at unmet rows had no pending keys, so CI would fail instead of open.
     - high
     - The locked pending list holds those keys. Rows under which nothing fails are dropped from the project's copy until their part exists.
     - ``signoff run`` verdict in ``.ci/run``
   * - L3
     - A constant-gm reference without start-up solves in .op but stays dead after a supply ramp.
     - high
     - A ``startup`` bench from a VDD ramp with every node at 0 V, and the ``startup_removed`` fault, which leaves the start-up device MPS of the reference out of the netlist writer.
     - ``startup`` bench in ``signoff run``; fault ``startup_removed``; both rows still open (``bdfvf:spec:startup``, ``bdfvf:spec:startup_bias``, ``bdfvf:faults:startup_removed``)
   * - L5
     - ngspice reports a singular matrix and failed stepping, exits 0 and prints a voltage. A guard-ring check that finds no devices passes.
     - medium
     - ``blubuffersizer.spice`` fails a run on those messages. The guard-ring check is not built yet.
     - ``tests/test_spice.py`` (``tests/cases/singular_core.sp``); ``unbuilt:check:guard_ring``
   * - O5
     - The DTMOS neighbour sits at VBS near -0.8 V, outside the tables, and its well junction feeds the input.
     - medium
     - The pfet tables extend to 1.1 V of forward bias, 0.12 V past the highest DTMOS point of any corner, temperature and length up to 1 um (0.976 V at ss, -40 C), and store the bulk terminal current on a scale that keeps its sign. A substrate table of the kit's vertical pnp sits beside them. The agreement check holds a DTMOS finger at tt, 27 C (ID, gm, gmb and bulk current within 3.4 %, the pnp current within 1 %). The DTMOS sizing predicts its input current from the tables (1.233 nA against 1.247 nA from ngspice at tt, 27 C, and 120.6 nA against 122.7 nA at ss, 125 C), and the comparison reports input current beside offset, PSRR and bandwidth.
     - ``tests/test_tables.py`` (table range at the DTMOS point), ``tests/test_substrate.py``, ``tests/test_agreement.py``; ``python -m blubuffersizer check``; the neighbours' stretch rows in ``signoff run signoff/bdfvf.toml``
   * - B4
     - The runs of every row do not fit 60 minutes on two cores.
     - medium
     - ``.ci/run`` prints the time of every step. The budget is measured once the benches exist.
     - ``.ci/run`` step times
   * - L-retention
     - ``vdda`` is still near 1.8 V when the pass gate closes, so the buffer sinks the rail's charge.
     - low
     - The pattern bench is to include that step in ``rail_error_mv``.
     - not built yet (``unbuilt:retention:array``)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - failing case
     - outcome
     - covered by
   * - 1
     - The ``ac`` bench runs only at IL = 0 and the ``load`` bench is a DC sweep, so a loop that oscillates while sinking part of the load passes every row.
     - Built. The ``ac`` bench draws ``{il}`` from the output, and ``stability`` holds at -10 uA, 0 and +10 uA on the extracted block. The ``load`` bench takes one DC operating point per load level, as the row defines it.
     - ``ac`` and ``load`` benches in ``signoff run``; ``tests/test_load_bench.py``
   * - 2
     - The binding retention rows pass with the pass gate never closed, because the rail holds its charge for 16 fast cycles.
     - Not built yet. The rule is written under Retention in the design document.
     - ``retention:spec:retention_cycles``, ``unbuilt:retention:aggressors``
   * - 3
     - With MN4 diode-connected by a gate-drain strap its drain sits at VGS4, about 0.3 V above the drain of MN5, so the drain-match gate cannot be met.
     - Held for the plan and fixed. MN4 and MN5 carry cascodes, MN4's gate is tied to the drain of its cascode, and that link is what the ``mn4_diode_open`` faults remove.
     - gate command (drain and headroom figures); ``mn4_diode_open_lvs`` fault

Review of steps 3 and 4
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - failing case
     - outcome
     - covered by
   * - S1
     - Iq and the bandwidth both scale with the reference, and the load is larger at cap high with Magic's plates, so a reference that moves 2.25 times cannot give 6 uA at the fast hot end and 1 MHz at the slow cold end.
     - The bandwidth holds on the extracted block with 1.54 MHz at worst (ff_high_rc, 125 C, 1.62 V, Vin = 1.5 V). The quiescent current does not hold (9.42 uA at ff, 125 C, 1.98 V on the extracted block), because the Ib that the push ceiling needs sets it.
     - bias study in the design document; ``bandwidth`` row on the extracted block in ``signoff run``; ``bdfvf:spec:quiescent_current``
   * - S2
     - MP3 has 0.12 V across it at VDD = 1.62 V and Vin = 1.5 V, so a push sized at saturation cannot source 10 uA there.
     - The sizing estimates MP3's current at that point from the pfet table (ratios 0.81 to 0.82 of saturation) and sets the ceiling at 18 uA. Load regulation holds on the extracted block with 7.75 mV at worst (ff_high_rc, -40 C, 1.62 V, Vin = 1.5 V).
     - ``load_regulation`` row on the extracted block in ``signoff run``; notes ``push_*`` in ``designs/bdfvf.toml``
   * - S3
     - If a connection of ``y`` lands on the drain side of MN4C's tie, the MN4 fault leaves the gate line floating and ngspice voids the run, or the cut is rejoined.
     - The ``y`` wire from the mirror leaves its gate spine, so the patch isolates only the MN4C drains. LVS of the block then reports one unmatched net with one nfet source/drain, and the ``load`` runs under the fault end clean in ngspice and miss the row.
     - ``test_y_leaves_the_mirror_on_the_gate_line_side``; faults ``mn4_diode_open_lvs_block`` and ``mn4_diode_open_load`` in ``signoff run``
   * - S4
     - The ``startup`` row reads only the error after 200 us, which a reference that starts at a few percent of its current still passes.
     - The ``startup`` bench prints ``bias_ratio``, and the ``startup_bias`` row holds on the extracted block (0.971 to 1.029). The ``startup_removed`` fault, which leaves MPS out of the netlist and the layout, breaks ``startup_bias``.
     - ``startup`` bench and fault ``startup_removed`` in ``signoff run``
   * - S5
     - The run prices come from small schematics, and the extracted block with its faults may not fit 60 minutes on 2 cores.
     - Runs on the extracted block were timed on 2 cores and the budget rebuilt from them (design document, "Budget"). The pair was refolded into 40 um fingers, tap rings carry a quarter of their cuts, and every bench starts from temperature-aware nodesets, which took the extracted runs from minutes to seconds.
     - budget table in the design document; ``.ci/run`` step times on 8 and 2 cores

Review of attempt d
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - failing case
     - outcome
     - covered by
   * - R2
     - Shorter MP3 and MP7 fingers lose r at 0.12 V and carry more than their share at rest with 0.8 V across them, so Ib and the resting current rise.
     - Scheme d draws MP3 and MP7 at 1/0.6. The sizing probes the drawn finger at every push condition and holds r at 0.80 or more (0.82 to 0.88 at about 0.9 uA per finger, notes ``push_*`` in ``designs/attempts/*.toml``), and checks the rest ratio at every quiescent condition against 1.3 (0.99 at worst, note ``rest_ratio_worst``).
     - ``test_a_bound_just_past_the_probes`` in ``tests/test_scheme_d.py``; attempts table of the bias study in the design document
   * - R3
     - k at fixed supply is 1.32, an Ib that moves 5 % with the supply gives 1.38, and a start-up that switches off made the cell cycle after a supply ramp.
     - Scheme d starts the reference with a sink at ``e`` fed by a leak that never switches off, and cascodes MN10. Ib moves 0.12 % at most from 1.62 V to 1.98 V over the grid, and k fell from 1.545 to 1.281 at ff, 125 C (1.382 for the greatest Ib at 1.98 V over the least at 1.62 V). Attempts d and f met the quiescent current on their extraction (5.24 uA and 5.44 uA), and d, e and f each missed another row, so the block stays scheme b with ``bdfvf:spec:quiescent_current`` open. With a 1 ms ramp the extracted attempt f started at all 24 conditions.
     - ``test_reference_moves_little_with_the_supply``, ``test_predicted_quiescent_current_against_the_dc_bench``; bias study and "Start-up with a slow ramp" in the design document; ``bdfvf:spec:quiescent_current``
   * - R4
     - A pfet follower's output is Vin + VSG, 1.72 V to 2.27 V at Vin = 1.3 V, so two of the three neighbours cannot be sized at the block's matching point, and at ss, -40 C the plain one follows no input from 1.1 V to 1.5 V.
     - The pfet followers are sized and judged over their own range: the highest input keeps the output 0.15 V below VDD where VSG is largest (ss, -40 C), and the three inputs span 0.4 V below it (0.49 V to 0.89 V for the plain follower, 0.69 V to 1.09 V for the DTMOS one). Their current is matched at the middle input within 0.1 % on an ngspice operating point, and the comparison table says that neither follows 1.1 V to 1.5 V.
     - ``test_the_follower_range_keeps_its_headroom`` and ``test_each_sizing_draws_its_target_on_an_ngspice_operating_point`` in ``tests/test_neighbours.py``; the neighbours' stretch rows in ``signoff run signoff/bdfvf.toml``; the comparison in the neighbours document
