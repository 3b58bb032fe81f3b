8T bitcell and sleep switch
===========================

The bitcell ``sram8t_cell`` is a 6T core with a two-transistor read port. Its pull-ups sit on the array rail ``vdda``, the pass gates open on the write word line ``wwl`` to ``bl`` and ``blb``, and the read port pulls the read bit line ``rbl`` to ``vss`` through the read access device (gate ``rwl``) and the read driver (gate ``qb``). A precharged ``rbl`` stays high when the cell holds ``q`` = 1 and falls when it holds ``q`` = 0. Every device is sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 at L = 0.15 um, drawn by the project's own gdstk code under the kit's logic rules. The sleep switch ``sleep_switch`` connects ``vdda`` either to ``vdd`` through a pfet header or to the buffer output ``vbuf`` through a pfet pass gate.

.. list-table:: Ports of ``sram8t_cell``
   :header-rows: 1

   * - port
     - layer
     - runs
     - function
   * - ``wwl``
     - met2
     - across the row
     - write word line, gates of both pass gates
   * - ``rwl``
     - met2
     - across the row
     - read word line, gate of the read access device
   * - ``bl``, ``blb``
     - met1
     - down the column
     - write bit lines
   * - ``rbl``
     - met1
     - down the column
     - read bit line
   * - ``vdda``
     - met1
     - down the column
     - array rail, sources and n-well of the pull-ups
   * - ``vss``
     - met2 rail on the top edge and met1 down the column
     - across the row
     - sources of the pull-downs and the read driver, p-substrate

.. list-table:: Ports of ``sleep_switch``
   :header-rows: 1

   * - port
     - function
   * - ``vdd``
     - supply, source of the header and n-well of both pfets
   * - ``vdda``
     - array rail, drain of the header and of the pass gate
   * - ``vbuf``
     - buffer output, source of the pass gate
   * - ``sleep``
     - gate of the header; high opens the header
   * - ``hold_n``
     - gate of the pass gate; low connects ``vdda`` to ``vbuf``
   * - ``vss``
     - p-tap ring around the cell

The n-well of the pull-ups is tied to ``vdda``. The well then follows the rail down to the retention level, so the pull-ups see no body bias and keep their drive when the rail drops, and no junction of the cell sits between two rails. A well on ``vdd`` would instead raise the threshold of the pull-ups by 0.6 V of reverse bias during retention, where the hold margin is smallest. The wells of both pfets of the switch sit on ``vdd``, the highest voltage of the cell, so that neither ``vdda`` nor ``vbuf`` can forward-bias a junction in either mode.

.. list-table:: Devices of ``sram8t_cell`` as simulated
   :header-rows: 1

   * - device
     - role
     - drain
     - gate
     - source
     - bulk
     - W/L (um)
   * - XPUL, XPUR
     - pull-up, ``sky130_fd_pr__pfet_01v8``
     - ``q``, ``qb``
     - ``qb``, ``q``
     - ``vdda``
     - ``vdda``
     - 0.42/0.15
   * - XPDL, XPDR
     - pull-down, ``sky130_fd_pr__nfet_01v8``
     - ``q``, ``qb``
     - ``qb``, ``q``
     - ``vss``
     - ``vss``
     - 0.64/0.15
   * - XPGL, XPGR
     - pass gate, ``sky130_fd_pr__nfet_01v8``
     - ``bl``, ``blb``
     - ``wwl``
     - ``q``, ``qb``
     - ``vss``
     - 0.42/0.15
   * - XRA
     - read access, ``sky130_fd_pr__nfet_01v8``
     - ``rbl``
     - ``rwl``
     - ``rs``
     - ``vss``
     - 0.42/0.15
   * - XRD
     - read driver, ``sky130_fd_pr__nfet_01v8``
     - ``rs``
     - ``qb``
     - ``vss``
     - ``vss``
     - 0.42/0.15

Sizing
------

``python -m blubuffersizer size --scheme sram8t`` sizes both cells from the tables and the named targets of ``designs/targets/sram8t.toml`` and writes ``designs/sram8t.toml``. Below about 1 um every finger width of the kit falls into a model bin of its own, so the bitcell is sized from bitcell tables of their own (``nfet_cell`` and ``pfet_cell``, built by ``tables``). They hold one entry per drawn width at L = 0.15 um (nfet 0.42, 0.52, 0.64 and 0.84 um, pfet 0.42, 0.55 and 0.64 um), over the usual VGS and VDS grid, with VBS down to -0.6 V for the nfet because the pass gate's source sits on a storage node. Each figure is found by balancing the currents of two devices from the tables, at every corner and temperature of the tables, and the worst of the nine sets the width.

.. list-table:: Sizing of the bitcell (``designs/sram8t.toml``, worst over tt, ss and ff at -40 C, 27 C and 125 C)
   :header-rows: 1

   * - device
     - rule
     - target
     - W (um)
     - figure
   * - pull-ups
     - the narrowest pfet of the tables
     -
     - 0.42
     -
   * - pass gates
     - the narrowest that pulls the node at 1 to a bit line at 0 against its pull-up, below the target level
     - 0.4 V
     - 0.42
     - 0.293 V at ff, 125 C
   * - pull-downs
     - the narrowest, not under the pass gate, that holds the node at 0 of a half-selected cell (word line high, bit line at VDD) below the target bump
     - 0.3 V
     - 0.64
     - 0.269 V at ff, 125 C
   * - read access and read driver
     - the narrowest stack of two equal devices that sinks the target from ``rbl`` at VDD
     - 15 uA
     - 0.42
     - 70.5 uA at ss, 125 C

The header carries the write of one row, eight pull-ups each drawing their current at 1.4 V across them, 0.79 mA at worst (ff, 125 C), and takes the least number of 7/0.15 fingers that carries it with 50 mV across the devices at every condition of the tables, before the wiring of the cell, seven. The pass gate carries the leakage of the 64 cells into ``vdda`` at 1.2 V (the off pull-up, the off pull-down and the pass gate of the node at 1 to a bit line at 0 in each cell, 0.54 uA at ff, 125 C) with 5 mV across. Its well sits 0.6 V above its source in retention, past the 0.3 V of reverse bias of the 10 um tables, so its finger is read at 0.3 V and taken at half, and one finger of 7/0.15 carries the leakage 6.4 times over at the worst condition.

The balances were compared once with ngspice on the same devices (``tests/test_sram.py``): at tt, 27 C, 1.8 V the tables give a read bump of 222.3 mV against 221.2 mV from an operating point, a write level of 195.7 mV against 195.1 mV, and a read current of 108.3 uA against 108.4 uA.

Layout
------

The bitcell's pitch is 5.755 um by 1.480 um (8.52 um2, the area each cell takes in an array) with the widths of ``designs/sram8t.toml``, and a prBoundary shape marks it. Its columns run, from left to right, p-tap, read port (the read driver on ``qb`` with the read access above it and ``rbl`` at the top), the left pull-down and pass gate (``bl`` at the top), the two pull-ups, and the right pass gate and pull-down (``blb`` at the bottom), crossed by horizontal gates at two levels. An array mirrors the cell about its right and its top edge, so a 2x2 block repeats by translation. Cells of a column share the n-diffusion of ``bl``, ``rbl`` and the ``vss`` sources at their common edge and share the ``vss`` rail on the top edge, cells of a row share the poly, li1 and metal of the word-line contacts (``rwl`` on the left edge, ``wwl`` on the right), and four cells share the p-tap at a corner. No cut straddles an edge. Where n-diffusion meets the bottom or top edge, and where the p-tap meets the left and bottom edges, the implant hangs 0.125 um over the edge, and the npc of the ``rwl`` and ``wwl`` contacts hangs 0.005 um over the left and right edges, so that a cell drawn alone keeps the enclosures of the kit's rules nsd.5a and psd.5a (0.125 um) and licon.15 (0.1 um). In an array the overhang falls on the same layer of the mirrored neighbour: 4x4 arrays of both width sets of the tests, drawn with it (commit a4c459d) and without it (commit 84b4758), hold the same shapes on every layer inside their outline (compared once, outside the tests). With the overhang the cell's bounding box is 5.885 um by 1.730 um, 10.18 um2, and that is the figure of the ``bitcell_area`` stretch row, which it misses (at most 10 um2; ``signoff run signoff/retention.toml`` on commit a4c459d). The n-tap of the pull-ups lies wholly inside each cell, because a cell alone needs 0.18 um of n-well around it, which sets the height. ``vdda`` runs down the column only, so the array joins its columns at the edge.

The sleep switch is 10.34 um by 20.35 um (210.42 um2). The header row of seven fingers lies above the pass-gate row with dummies on ``vdd`` at each end, both rows in one n-well inside an n-tap ring on ``vdd``, and a p-tap ring on ``vss`` around both. One met3 plate joins the ``vdda`` buses of the two rows, and another carries ``vdd`` from the header to the n-tap ring.

``signoff run signoff/retention.toml`` passes drc (the kit's KLayout deck and Magic's full rules), lvs and pex of both cells, in CI from commit cd53c35 on. Arrays of 2x1, 1x2, 2x2 and 4x4 cells, drawn by ``blubuffersizer.layout.sram8t.array`` with the sizing's widths and with a set of 0.84 um pull-downs and read devices, passed drc and lvs in study runs with their own configurations, which are not kept in the project, with the cell as drawn before commit a4c459d added the overhang; they were not run since. ``tests/test_layout_sram8t.py`` runs the KLayout deck on 2x1, 1x2 and 2x2 arrays of two width sets. It also measures nsd.5a, psd.5a and licon.15 on the cell alone and on 2x2 arrays of both width sets, because the drc of ``signoff run`` does not report them at the cell's edges: ``signoff run signoff/retention.toml --only drc`` passed on the cell of commit 84b4758, which broke all three at its edges, and so did the kit's decks ``sky130A_mr.drc`` and ``sky130A.lydrc`` run on it with KLayout.

Bitcell margins
---------------

Every figure below was made by ``python -m blubuffersizer margins --plot doc/sram8t_butterfly.png`` (``make margins``), outside CI, with the margins code and the sizing of ``designs/sram8t.toml`` of commit b99df54 and the schematic above. The command runs the testbenches of ``study/sram8t`` at the kit's corners tt, ss, ff, sf and fs and at -40 C, 27 C and 125 C, two ngspice runs at a time, and writes its figures to ``build/margins/margins.csv``. The corner names are the kit's own. In these models the sf section pairs a fast nfet with a slow pfet and fs pairs a slow nfet with a fast pfet, so fs gives the weakest pass gate against the strongest pull-up.

Each butterfly testbench places the cell twice and breaks the loop of the core from outside the subcircuit. One copy has ``q`` forced by a source and gives ``qb`` against ``q``, and the other has ``qb`` forced and gives ``q`` against ``qb``. The forced node's own inverter only loads the source, and each output keeps the load of its own pass gate. The static noise margin (SNM) of a state is the side of the largest square that fits in its lobe of the butterfly. The curves are turned by 45 degrees, where that side is the distance between them along the diagonal divided by the square root of 2, and the SNM of the cell is the smaller of the two lobes. A lobe counts only when the curves cross at both of its ends, so a butterfly that crosses once gives an SNM of 0.

.. list-table:: Conditions of the testbenches
   :header-rows: 1

   * - figure
     - ``wwl``
     - ``bl``
     - ``blb``
     - ``vdda``
   * - hold SNM
     - 0
     - ``vdda``
     - ``vdda``
     - 1.8 V, 1.5 V to 1.1 V
   * - half-select SNM
     - VDD
     - ``vdda``
     - ``vdda``
     - 1.8 V
   * - write-trip bit-line voltage
     - VDD
     - falling from ``vdda`` to 0
     - ``vdda``
     - 1.8 V

The half-select SNM is the hold SNM of a cell on a written row whose bit lines stay precharged, with both pass gates open. No read SNM of the 6T core is needed, because the read port does not touch ``q`` or ``qb``.

The write margin is the write-trip bit-line voltage, the level of the falling bit line at which a stored one flips while the other bit line stays at ``vdda``. A larger value is an easier write, and a cell that is not written with the bit line at 0 has a margin of 0. The bit line falls from 1.8 V to 0 in 20 us of a transient, because a dc sweep of the bistable cell in ngspice jumps between branches on its own. Both sides are written (a zero into ``q`` through ``bl`` and into ``qb`` through ``blb``) and the lower trip is given, although the two agree within 1 mV. The same testbench draws the write butterfly with the bit line at 0, and the command fails if a write that tripped leaves a lobe of the old state there or one that did not trip leaves none.

.. list-table:: Hold SNM (mV), word line low, both bit lines at vdda
   :header-rows: 1

   * - corner
     - temperature (C)
     - 1.8 V
     - 1.5 V
     - 1.4 V
     - 1.3 V
     - 1.2 V
     - 1.1 V
   * - tt
     - -40
     - 741
     - 644
     - 606
     - 568
     - 530
     - 490
   * - tt
     - 27
     - 717
     - 638
     - 604
     - 567
     - 526
     - 480
   * - tt
     - 125
     - 677
     - 601
     - 569
     - 533
     - 493
     - 448
   * - ss
     - -40
     - 762
     - 640
     - 602
     - 564
     - 525
     - 484
   * - ss
     - 27
     - 752
     - 655
     - 616
     - 575
     - 533
     - 490
   * - ss
     - 125
     - 716
     - 631
     - 596
     - 558
     - 517
     - 472
   * - ff
     - -40
     - 699
     - 628
     - 597
     - 562
     - 524
     - 481
   * - ff
     - 27
     - 672
     - 606
     - 578
     - 546
     - 508
     - 464
   * - ff
     - 125
     - 632
     - 565
     - 537
     - 505
     - 468
     - 426
   * - sf
     - -40
     - 633
     - 529
     - 487
     - 446
     - 404
     - 359
   * - sf
     - 27
     - 624
     - 544
     - 508
     - 468
     - 426
     - 383
   * - sf
     - 125
     - 601
     - 540
     - 514
     - 486
     - 453
     - 415
   * - fs
     - -40
     - 775
     - 634
     - 579
     - 523
     - 464
     - 402
   * - fs
     - 27
     - 736
     - 607
     - 553
     - 497
     - 440
     - 380
   * - fs
     - 125
     - 677
     - 562
     - 512
     - 458
     - 401
     - 343

.. list-table:: Write-trip bit-line voltage and half-select SNM (mV), vdda = VDD = 1.8 V
   :header-rows: 1

   * - corner
     - temperature (C)
     - write trip
     - half-select SNM
   * - tt
     - -40
     - 664
     - 399
   * - tt
     - 27
     - 654
     - 379
   * - tt
     - 125
     - 637
     - 352
   * - ss
     - -40
     - 602
     - 431
   * - ss
     - 27
     - 597
     - 418
   * - ss
     - 125
     - 585
     - 396
   * - ff
     - -40
     - 734
     - 350
   * - ff
     - 27
     - 711
     - 330
   * - ff
     - 125
     - 676
     - 305
   * - sf
     - -40
     - 885
     - 305
   * - sf
     - 27
     - 893
     - 276
   * - sf
     - 125
     - 897
     - 238
   * - fs
     - -40
     - 427
     - 489
   * - fs
     - 27
     - 389
     - 474
   * - fs
     - 125
     - 338
     - 448

.. list-table:: Worst figures over the 15 conditions
   :header-rows: 1

   * - figure
     - worst (mV)
     - corner
     - tt, 27 C (mV)
   * - hold SNM, vdda 1.8 V
     - 601 (least)
     - sf, 125 C
     - 717
   * - hold SNM, vdda 1.1 V
     - 343 (least)
     - fs, 125 C
     - 480
   * - write-trip bit-line voltage
     - 338 (least)
     - fs, 125 C
     - 654
   * - half-select SNM
     - 238 (least)
     - sf, 125 C
     - 379
   * - data-retention voltage
     - 541 (greatest)
     - fs, 125 C
     - 216

The margins are positive at all 15 conditions. The least half-select SNM is 238 mV (sf, 125 C), and the least write trip is 338 mV (fs, 125 C). The figures hold no mismatch.

.. figure:: sram8t_butterfly.png

   Hold butterfly at tt, 27 C, vdda 1.8 V with the squares of both lobes, and hold butterflies at fs, 125 C around its data-retention voltage.

Second reading of the hold SNM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench ``noise.sp`` closes the loop of the two halves through a series noise source that adds to the input of one inverter and subtracts from the input of the other, and ramps it slowly from -1.08 V to 1.08 V and back. The cell flips where the noise equals the SNM of the state it holds. At tt, 27 C, vdda 1.8 V the flips came at 717.4 mV (state ``q`` low) and 717.5 mV (state ``q`` high), against 717.2 mV for both lobes from the butterfly. The command fails when the two readings of a lobe lie more than 5 mV apart.

Data-retention voltage
----------------------

The data-retention voltage (DRV) is the lowest ``vdda`` from which both states hold, taken as a hold SNM of at least 5 mV at every higher level. The hold testbench sweeps ``vdda`` from 0.05 V to 0.8 V in steps of 5 mV, with the word line low and both bit lines at ``vdda``, and the DRV is interpolated between the last level that fails and the next. Near the DRV the devices carry femtoamperes, so the testbench sets gmin to 1e-18 S. At the default of 1e-12 S the conductance across each junction is comparable with the leakage at the cold corners and shifts the curves.

.. list-table:: Data-retention voltage (mV)
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 111
     - 216
     - 287
   * - ss
     - 374
     - 147
     - 116
   * - ff
     - 278
     - 305
     - 339
   * - sf
     - 494
     - 346
     - 234
   * - fs
     - 499
     - 514
     - 541

The worst DRV is 541 mV (fs, 125 C). The buffered rail is lowest at the bottom of the buffer's input range less its follower error, 1.1 V - 40 mV = 1.06 V (the ``follower_error`` row of "Class-AB bulk-driven flipped voltage follower", section "Specification"), which leaves 519 mV above the worst DRV. At 1.1 V the least hold SNM is 343 mV (fs, 125 C).
