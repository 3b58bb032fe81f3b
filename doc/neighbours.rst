The block beside its neighbours
===============================

The class-AB bulk-driven flipped voltage follower is compared with three neighbours, each sized by the tool to draw the same supply current and each driving the same 10 pF MiM load (the cell ``bdfvf_load``). The neighbours exist as schematics only.

.. list-table::
   :header-rows: 1

   * - cell
     - sizing
     - circuit
   * - ``bdfvf_class_a``
     - ``designs/neighbours/class_a.toml``
     - the class-A BDFVF of Fig. 3 of "Bulk-Driven Flipped Voltage Follower" (section III): the core of ``designs/core.toml`` with MN4 and MN5 as current sources from the reference and MP3 driven from ``y``
   * - ``sf_plain``
     - ``designs/neighbours/sf.toml``
     - the pfet source follower of Fig. 1 of "High Speed Voltage Follower using DTMOS Transistor" (section III), its bulk on its source, fed by a pfet current source
   * - ``sf_dtmos``
     - ``designs/neighbours/dtmos.toml``
     - the same follower with its bulk on its gate, Fig. 8 of the same paper (section IV)

Each neighbour is biased by transistor mirrors from one reference current, ``iref``, which is an ideal current source drawn from ``vdd`` and the only ideal element of the cell. The class-AB block takes its bias from its own res_xhigh_po reference instead. The comparison runs at 1.8 V, at tt, ss and ff and at -40 C, 27 C and 125 C.

Sizing
------

``python -m blubuffersizer size --scheme class_a`` (``sf``, ``dtmos``) sizes a neighbour from the device tables and the named targets of ``designs/targets/neighbours.toml``, and writes it under ``designs/neighbours/``. The target is the supply current of the class-AB block at tt, 27 C, 1.8 V, Vin = 1.3 V, 7.48 uA (an ngspice operating point of ``cells/bdfvf.spice`` with the well junction of the ``dc`` bench gave 7.477 uA on the schematic and 7.475 uA on the R/C extraction). Before it writes the file, the command runs one ngspice operating point of the new cell at tt, 27 C, 1.8 V and the neighbour's middle input, and it fails if the supply current lies more than 5 % from the target. The three sizings came out within 0.1 %.

- **Class A.** MN4, MN5 and the reference diode MNB each carry a third of the target (2.493 uA), and MNB copies the self-cascode of MN4 (12/3 under eight fingers of 12/1) so that the three mirror alike. MP3 carries both branches at rest, so its VSG sets ``y``. The tool picks the length of a 7 um MP3 finger whose VSG at 4.99 uA lies nearest to 1.0 V, which puts ``y`` near 0.8 V and leaves MP1C room at Vin = 1.1 V (0.35 um, VSG 0.999 V). A Miller capacitor of 1 pF (two MiM units of 15.81 um by 15.81 um) runs from ``y`` to ``out``, as in attempt a of the bias study.
- **Pfet followers.** The follower is ten fingers of 10/0.15, the current source three fingers of 10/1 and its diode one finger of 10/1, so the follower carries three quarters of the current. The tool takes the follower's VSG from the tables at every corner and temperature, with VBS = 0 for the plain follower and VBS = -VSG for the DTMOS one (found by a root search on the table, because the bulk moves with the gate). The highest input is the one that keeps the output 0.15 V below VDD where VSG is largest (0.718 V and 0.530 V, both at ss, -40 C, taken at the highest input itself), and the three inputs of the comparison span 0.4 V below it. The reference current is then set so that diode and source together draw the target at the middle input, the source's current taken from the table at its own VSD.

.. list-table:: Devices of the neighbours (W/L per finger in um)
   :header-rows: 1

   * - cell
     - device
     - drain, gate, source, bulk
     - W/L
     - fingers
   * - ``bdfvf_class_a``
     - MP1, MP1C, MP2, MP2C
     - as in ``bdfvf_pair``
     - 10/0.25, 10/0.2, 10/0.25, 10/0.2
     - 24, 128, 24, 128
   * -
     - MN4, MN4C, MN5, MN5C
     - gates on ``nb``
     - 12/3, 12/1, 12/3, 12/1
     - 1, 8, 1, 8
   * -
     - MNB, MNBC
     - diode at ``nb``
     - 12/3, 12/1
     - 1, 8
   * -
     - MP3
     - ``out``, ``y``, ``vdd``, ``vdd``
     - 7/0.35
     - 1
   * -
     - ``iref``
     - ``vdd`` into ``nb``
     - 2.493 uA (ideal)
     -
   * - ``sf_plain``
     - MPF
     - ``vss``, ``in``, ``out``, ``out``
     - 10/0.15
     - 10
   * -
     - MPC, MPD
     - ``out``, ``pb``, ``vdd``, ``vdd``; diode at ``pb``
     - 10/1
     - 3, 1
   * -
     - ``iref``
     - ``pb`` to ``vss``
     - 1.893 uA (ideal)
     -
   * - ``sf_dtmos``
     - MPF
     - ``vss``, ``in``, ``out``, ``in``
     - 10/0.15
     - 10
   * -
     - MPC, MPD, ``iref``
     - as in ``sf_plain``
     - 10/1, 1.897 uA (ideal)
     - 3, 1

Figures
-------

``python -m blubuffersizer benches`` writes one ``dc``, ``psrr`` and ``ac`` deck for each design into ``benches/neighbours/``. The ``dc`` deck prints Vout - Vin, the supply current and \|current into the input\| from one operating point at each of the design's three inputs, ``psrr`` the least rejection of VDD from 1 Hz to 100 kHz and ``ac`` the first -3 dB point, both at the middle input. The decks of the neighbours set ``gmin`` to 1e-15 S. The block is compared on its own ``dc``, ``psrr`` and ``ac`` benches at 1.8 V, whose ``dc`` bench prints Vout - Vin at 1.1 V, 1.3 V and 1.5 V, and its PSRR and bandwidth are taken at both ends of its range, 1.1 V and 1.5 V. ``signoff/bdfvf.toml`` holds all of them as stretch rows without limits, so ``signoff run`` prints them on every run and nothing gates on them. The figures below come from ``signoff run signoff/bdfvf.toml`` in CI on commit 9520d4d (2 cores), at tt, ss and ff, with the block R/C-extracted and the neighbours as schematics. Each entry is the worst over the three corners and three temperatures, with where it falls.

.. list-table:: The block and its neighbours at 1.8 V
   :header-rows: 1

   * - figure
     - ``bdfvf`` (class AB, extracted)
     - ``bdfvf_class_a``
     - ``sf_plain``
     - ``sf_dtmos``
   * - inputs (V)
     - 1.1, 1.3, 1.5
     - 1.1, 1.3, 1.5
     - 0.53, 0.73, 0.93
     - 0.71, 0.91, 1.11
   * - follows 1.1 V to 1.5 V
     - yes
     - yes
     - no: the output would pass VDD - 0.15 V
     - no: the output would pass VDD - 0.15 V
   * - Vout - Vin at the lowest input (mV)
     - -3.4 (ff, 125 C)
     - 15.3 (ff, 125 C)
     - 752.4 (ss, -40 C)
     - 550.5 (ss, -40 C)
   * - Vout - Vin at the middle input (mV)
     - -4.8 (ff, 125 C)
     - 2.6 (ff, -40 C)
     - 735.8 (ss, -40 C)
     - 540.6 (ss, -40 C)
   * - Vout - Vin at the highest input (mV)
     - -6.1 (ff, 125 C)
     - -0.6 (ff, 125 C)
     - 718.6 (ss, -40 C)
     - 530.2 (ss, -40 C)
   * - least PSRR, DC to 100 kHz (dB)
     - 41.8 (ff, 125 C, 1.5 V)
     - 20.0 (ss, 125 C)
     - 48.8 (ss, -40 C)
     - 51.7 (ss, -40 C)
   * - least bandwidth (MHz)
     - 1.83 (ss, 125 C, 1.5 V)
     - 1.23 (ss, 125 C)
     - 1.03 (ss, 125 C)
     - 1.37 (ss, 125 C)
   * - supply current (uA), least to greatest
     - 6.82 to 8.62
     - 7.46 to 7.49
     - 7.24 to 7.62
     - 7.27 to 7.61
   * - supply current at tt, 27 C, middle input (uA)
     - 7.47
     - 7.49
     - 7.48
     - 7.48
   * - greatest \|input current\| (pA)
     - 1,256 (ff, 125 C); 0.13 at 27 C
     - 21,220 (ff, 125 C); 1.8 at 27 C
     - below 0.001
     - 122,700 (ss, 125 C); 10,030 at 27 C

Reading
-------

The BDFVF has no level shift because its input is the bulk of MP1, not its gate. MP2, a replica of MP1 with its bulk on the output, sets the gate of both at the VSG that the branch current needs, and with equal currents in the two branches MP1 has VBS = 0, so its source, the output, sits at its bulk, the input. What remains is the mismatch of the branches, a few millivolts in both BDFVFs. A gate-driven pfet follower puts its whole VSG between input and output: 78 mV to 752 mV for the plain follower and 40 mV to 551 mV for the DTMOS one, with the spread of VSG over corners and temperatures. Neither can take an input of 1.1 V to 1.5 V at 1.8 V with its output at least 0.15 V below VDD, so each is judged over its own range, which lies about 0.57 V and 0.39 V lower than the block's.

The DTMOS follower lowers its threshold by biasing its bulk forward, so its VSG, and its offset, is about 0.2 V smaller than the plain follower's. The price is its input current. The bulk is the input, and the source-to-well junction of the follower is forward biased by VSG, so the input supplies the junction's current: 36 pA to 10 nA over the corners and inputs at 27 C, and 123 nA at ss, 125 C, Vin = 0.71 V, where the saturation current of the junction outweighs the smaller VSG of the hot corner. The tables predict it. At the middle input, tt, 27 C, the pfet table's bulk current gives 1.233 nA against 1.247 nA from ngspice, and its worst over the corners, temperatures and inputs, 120.6 nA at ss, 125 C, Vin = 0.71 V, lies 1.7 % under ngspice's 122.7 nA at the same point (notes ``junction_*`` of ``designs/neighbours/dtmos.toml``). The same forward junction is the emitter of a vertical pnp into the substrate, which the MOS model does not hold. The substrate table, solved from the kit's two pnp cells and scaled to the ten drawn sources, puts its collector current at 0.032 nA at the middle input, tt, 27 C and 5.7 nA at the worst point above (notes ``substrate_*``). That current leaves the output for the substrate, and the base current of the pnp is part of the junction current already counted, so the two are given side by side and not added. The schematics hold no pnp.

The neighbours' netlists give every finger the source and drain diffusion that the tables draw (0.29 um by the finger width). Without it the kit's pfet model passes an unphysical forward junction current that grows toward cold: 4.7 uA into the DTMOS input at ss, -40 C in a first run of these benches, and 0.28 uA in one 10/0.15 finger at tt, -40 C with 0.47 V forward against 4.4 pA with the diffusion drawn (ngspice operating points). The class-AB block is judged on its extraction, which holds the drawn diffusion. The BDFVF also drives a bulk, but MP1's source-to-well junction sits at zero bias, so its input current is the leakage of the well, 0.11 pA to 0.13 pA at 27 C, under ngspice's current tolerance of 1 pA, and 1.26 nA at 125 C. The class-A BDFVF, a schematic of the core's 10 um fingers with their diffusion, leaks 21 nA at 125 C from the same well. Neither class-A figure holds a well junction to the substrate, because the neighbour has no drawn well.

The class-A BDFVF follows as well as the class-AB block, and its current stays within 0.3 % of the target because its bias mirrors an ideal reference, where the block's own reference moves with the resistor and the temperature. Its rejection of the supply is about 22 dB worse than the class-AB block's (20.0 dB against 41.8 dB at worst, the block's at the top of its range). These runs do not show by which path the ripple reaches its output. The pfet followers reject the supply best (48.8 dB and 51.7 dB), because the output is held one VSG above the input and the current source's output resistance stands between it and ``vdd``.

The bandwidths lie within a factor of two of each other (1.03 MHz to 1.83 MHz at worst, all at ss, 125 C), because each design drives the same 10 pF with the same few microamperes.
