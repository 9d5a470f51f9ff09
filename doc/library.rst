Library guide
=============

scsparefab cells are drawn on the sky130_fd_sc_hd row, so they abut its cells in every flip and can be placed by OpenROAD on ``unithd`` sites beside them. Each layout is a ``.mag`` file placed shape by shape in Magic, and each schematic is a CDL written apart from it. All cells use ``nfet_01v8`` and ``pfet_01v8_hvt`` at L = 0.15 um, and diode_2 holds an n+ diffusion diode (``diode_pw2nd_05v5``).

Cell template
-------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - row height
     - 2.72 um (8 tracks of 0.34 um)
   * - site
     - ``unithd``, 0.46 x 2.72 um
   * - rails
     - met1, 0.48 um, centred on the bottom (VGND) and top (VPWR) edges, with a 0.17 um li1 strip under each and one mcon per site
   * - signal pins
     - li1, labelled in the top cell
   * - n-well
     - y = 1.305 to 2.91 um, 0.19 um past each side edge
   * - NSDM, PSDM, HVTP, NPC bands
     - NSDM -0.19 to 1.015, PSDM 1.375 to 2.91, HVTP 1.25 to 2.72, NPC 0.965 to 1.355 (um), full width, by ``MASKHINTS_*`` properties
   * - 81/4 (areaid.standardc)
     - the whole cell, by ``MASKHINTS_STDCELL``
   * - ports
     - as the kit: signals, then VGND, VNB, VPB, VPWR; VNB is labelled on pwell and VPB on the n-well

The NSDM and HVTP band edges are the kit's own. Magic grows implants, HVTP and NPC only around the shapes that need them, and at other edges of those bands our cells fail nsdm.1, hvtp.2 or npc.2 beside kit cells. Two bands differ from the kit's by 0.01 or 0.02 um, each to meet a margin that Magic's rules cannot see. The PSDM band starts 0.02 um above the kit's (1.375 against 1.355 um), so that every gate contact keeps licon.9 plus margin (0.130 um) from PSDM. The NPC band is 0.01 um wider than the kit's on each side (0.965 to 1.355 against 0.975 to 1.345 um), so that it encloses every gate contact by 0.11 um, the 0.10 um by which Magic's tech grows NPC around a gate contact plus the enclosure margin. Both edges pass drc and abutment with the kit's cells (see the margin check). tap_1 takes the kit tap's bands instead (PSDM 0.19 to 0.975 and 2.53 to 2.91, NSDM -0.19 to 0.19 and 1.395 to 2.53), which keep 0.38 um to the neighbours' bands of the same implant. Fill cells carry NSDM, PSDM and HVTP but no NPC, as the kit's fill cells do.

Yield rules
-----------

We draw to the kit's rules plus a margin of 0.02 um on every spacing rule and 0.01 um on every enclosure rule of diff/tap, poly, licon, li1, mcon, met1 and n-well to diffusion. Extension rules (poly past diffusion, diffusion past gate) keep the kit's value. Some figures that follow from this:

.. list-table::
   :header-rows: 1

   * - rule
     - kit (um)
     - drawn to (um)
   * - diffusion contact to gate (licon.11, standard cell)
     - 0.05
     - 0.07
   * - gate contact to n-diffusion (licon.14)
     - 0.19
     - 0.21
   * - gate contact to p-diffusion (licon.9 + psdm.5a)
     - 0.235
     - 0.255
   * - poly enclosure of gate contact (licon.8, licon.8a)
     - 0.05, 0.08 in one direction
     - 0.06, 0.09 in y
   * - li1 enclosure of contact (li.5, in one direction)
     - 0.08
     - 0.09
   * - li1 spacing (li.3)
     - 0.17
     - 0.19
   * - poly spacing (poly.2)
     - 0.21
     - 0.23

Shapes that are not shared across the cell edge keep half of their spacing plus margin from it: diffusion 0.145 um, poly 0.115 um, li1 0.095 um.

Every contact is its own 0.17 um square, and every terminal with room for two contacts has two: each p source or drain strip, every gate pad of inv_2, nand2_1, nor2_1 and decap_8, each n-well tie and each rail connection of a cell two or more sites wide. An n strip of 0.62 um has room for one contact only, because two stacked along it need 0.63 um.

Margin check
~~~~~~~~~~~~

The margins live in ``rules/margins.tcl``. Each row names a kit rule as Magic's sky130A tech file names it in its DRC messages (for example ``li.3`` or ``licon.9 + psdm.5a``), with its kind (spacing or enclosure), the kit's value and our margin. The table holds every spacing and enclosure rule of the layers above that the tech file has, including the thick-oxide, resistor and varactor rules that no cell of ours needs. Rules named after other layers are not in it: n-well to n-well, the implants (including the butted junction spacings nsd.5a, nsd.5b, psd.5a and psd.5b), HVTP, the precision resistors (rpm) and via1. A second list in the same file, ``kit_sizes``, holds the kit sizes that the checkers read and never raise, which are the contact sizes licon.1 and mcon.1 (0.17 um).

``make margin-check`` runs ``scripts/margin_check.tcl`` in batch Magic. The script writes a copy of the kit's tech file to ``build/margin/sky130A.tech`` in which every DRC statement whose message names a table rule has its distance raised by the margin, and lists those lines in ``build/margin/raised.txt``. It loads the copy and runs Magic's full rule set on each cell placed between two tap_1 cells. The taps are needed because the full rules report nwell.4, LU.2 and LU.3 on any cell with no tap in reach, which is every cell but tap_1 on its own. Every error counts and fails the check, whether its rule is in the table or not. A count is one area of joined error tiles, so one spacing violation usually counts twice, once at each shape. The script also reports any licon or mcon area larger than one 0.17 um cut, because Magic fills such an area with cuts at exactly the kit's spacing, where no raised rule sees them. Two measures are taken on the written GDS with KLayout, because Magic's rules cannot see them. ``scripts/contact_psdm.py`` measures the gap from each gate contact to PSDM against licon.9 plus margin (0.130 um), and ``scripts/contact_npc.py`` measures the NPC enclosure of each gate contact against 0.110 um, the 0.10 um by which Magic's tech grows NPC around a gate contact plus the enclosure margin. Each reports the least figure of a cell with its place, and a figure below its limit fails the check like any other violation. The check stops with an error on a table rule or kit size that the tech file does not have, on a kit value that differs from the tech file's (for a size, from any of its width statements), and on an unmet margin whose row is missing from ``signoff/pending`` (the table lists none today). The script also holds its own list of the 36 rules that it raises, and stops on a table that lacks a row for one of them or holds a row for any other, so a deleted row can never quietly lower a margin to the kit's rule. Like every Magic script here, it stops when a cell name is read from two files, because Magic would keep the first file and check it in place of the second.

The spare tile is checked in the same way, between two taps. ``make margin-check-blocks`` checks each tile copy of the ECO between taps, and the 4 x 4 array and the ECO array each alone, as blocks that hold their own taps. Every cell passes. The figures below are from ``make margin-check`` at commit 3298a39, nor2_1's from the same command at commit 5725127, and decap_8's at commit b76125a.

.. list-table::
   :header-rows: 1

   * - cell
     - errors, table rules
     - errors, other rules
     - contact areas over one cut
     - gate contact to PSDM (um)
     - NPC enclosure of gate contact (um)
   * - tap_1
     - 0
     - 0
     - 0
     - no gate contact
     - no gate contact
   * - fill_1
     - 0
     - 0
     - 0
     - no gate contact
     - no gate contact
   * - fill_2
     - 0
     - 0
     - 0
     - no gate contact
     - no gate contact
   * - inv_2
     - 0
     - 0
     - 0
     - 0.130
     - 0.110
   * - nand2_1
     - 0
     - 0
     - 0
     - 0.130
     - 0.110
   * - nor2_1
     - 0
     - 0
     - 0
     - 0.130
     - 0.110
   * - tiehilo_1
     - 0
     - 0
     - 0
     - 0.130
     - 0.110
   * - aoi21_1
     - 0
     - 0
     - 0
     - 0.130
     - 0.110
   * - decap_4
     - 0
     - 0
     - 0
     - 0.130
     - 0.110
   * - decap_8
     - 0
     - 0
     - 0
     - 0.130
     - 0.110

A junction can break a margin that neither cell breaks alone, so two more runs cover the junctions. ``make margin-check-pairs`` runs ``scripts/margin_pairs.tcl``, which places every ordered pair of our row cells side by side between two taps (tap, A, B, tap), each cell as drawn or mirrored about its vertical axis, and checks each flattened row with the raised rules. Rows mirrored top to bottom hold the same pairs under the rules' symmetry and are not built. Places are given from the junction of the pair. ``make margin-check-placement`` checks the routed block's placed cells. ``scripts/block_placement.tcl`` makes a flat Magic cell from the block's DEF with its components alone, dropping the nets, the special nets, the pins, the vias and the rows and tracks, and checks that no two instances overlap. The margin check then takes that cell as a block. The router's wires and the power grid's vias follow the kit's technology LEF, whose li1-to-met1 vias enclose mcon in met1 by exactly 0.03 and 0.06 um at the kit's 0.14 um met1 spacing, so routed metal is held to the kit's rules, by sign-off's ``routed`` check, and never to ours. At commit 3298a39 the 256 pairs of the eight row cells had no violation (11 s), and neither had the 778 placed instances of the block that ``make block`` built from the cells of commit dc076d5 (9 s, with the build of the placement cell). At commit 5725127, with nor2_1 drawn, the 324 pairs of the nine row cells had no violation (10 s), and neither had the 709 placed instances of the block built from those cells (5 s, with the build of the placement cell). At commit b76125a, on the branch that added decap_8 without nor2_1, the 324 pairs of those nine row cells and the 641 placed instances of that block had none either. At commit e3a5e5f, with both cells, the 400 pairs of the ten row cells had no violation, and neither had the 584 placed instances of the block.

The margin fault (``tests/faults/margin.patch``) widens inv_2's A pad so that it ends 0.17 um from the Y strip, exactly li.3. Kit DRC in sign-off still passes on it, and the margin check fails on li.3. ``tests/margin.test`` applies the patch to a copy of the project and runs both, and sign-off's faults check runs the margin check on it again.

The NPC band of 0.965 to 1.355 um replaced the kit's edges (0.975 to 1.345 um) after a probe with sign-off's drc and abutment checks. Almost every kit cell carries NPC at its side edges (431 of the 446 cells of ``sky130_fd_sc_hd.gds``), in 18 different spans among the standard cells. ``library.abuts`` in ``signoff/scsparefab.toml`` names one standard cell for each span, besides the default nand2_1, dfxtp_1 and fill_1:

.. list-table::
   :header-rows: 1

   * - NPC at the side edge, y (um)
     - kit cell in ``library.abuts``
   * - 0.975 to 1.345
     - nand2_1, dfxtp_1, o32ai_2 (whose NPC runs 0.005 um past its right edge)
   * - 0.975 to 1.42
     - sdfbbn_1 (left)
   * - 0.975 to 1.41
     - buf_1
   * - 0.925 to 1.475
     - decap_12
   * - 0.975 to 1.475 and 0.925 to 1.345
     - decap_4 (left and right)
   * - 0.905 to 1.345
     - decap_3 (right), conb_1
   * - 0.975 to 1.35
     - a32oi_1
   * - 0.975 to 1.685
     - a21bo_1 (left)
   * - 0.745 to 1.455
     - a21boi_0 (right)
   * - 0.855 to 1.565 and 0.975 to 1.705
     - o21ai_0 (left and right)
   * - 0.975 to 1.645
     - o21ai_1 (right)
   * - 0.975 to 1.44
     - nand4bb_2 (left)
   * - 0.745 to 1.5 and 0.97 to 1.68
     - a2111oi_0 (left and right)
   * - 0.745 to 1.345
     - and3_1 (left)
   * - 0.975 to 1.715
     - and3b_1 (left)

conb_1 is in the probe but not in the committed list. Its NPC holds a block 0.255 um inside its right edge, below the band, and a kit cell whose NPC reaches down to 0.745 or 0.855 um at its left edge (a21boi_0 mirrored, o21ai_0, a2111oi_0 and and3_1) leaves less than 0.27 um to that block when it is placed on conb_1's right. A first abutment run with every cell of the table in one list, on the same cells before they were committed, failed on that npc.2 between conb_1 and a2111oi_0, two kit cells. A one-off KLayout space check of NPC alone (npc.2, 0.27 um) over every ordered pair of the listed kit cells in every flip found it only between conb_1 and those four, and found none between any of our cells and any listed kit cell. That script is not kept in the project. decap_3 therefore stands for conb_1's span in the committed list. The spans were read from the kit's GDS with KLayout in the same way. With 18 kit cells the abutment check lays 500 of its 712 junctions in an ordinary run, so the probe ran twice with eleven kit cells each (nand2_1, dfxtp_1 and fill_1 in both), which lays every junction. Each run was ``signoff run --only drc,abutment`` on a temporary copy of ``signoff/scsparefab.toml`` whose ``library.abuts`` held conb_1, sdfbbn_1, buf_1, decap_12, decap_4, a32oi_1, a21bo_1 and o21ai_1, then with decap_3, nand4bb_2, a21boi_0, o21ai_0, a2111oi_0, and3_1, and3b_1 and o32ai_2, both on the cells of commit dc076d5. Both passed drc and abutment, with no violation on 488 junctions each.

Contact check
~~~~~~~~~~~~~

``make contact-check`` runs ``scripts/contact_check.tcl`` in Magic on every cell, the spare tile and the 4 x 4 array, and finds the terminals that hold one contact where two would fit. It takes the cell as Magic holds it after loading, flattened into a copy when it has subcells, and each conductor region that holds a contact is a terminal. In the tile and the array a net is named by its labels nearest the top, so a tie net reads ``r0c0.nand_ab`` and a rail ``VGND``. For each terminal with one contact, it finds every place where a contact could sit in the region at rule plus margin, and reports the terminal when two of those places are far enough apart for two contacts (0.36 um between centres for licon, 0.38 um for mcon). Every other terminal with one contact is printed with the room it has. Distances are measured as Magic measures them, square past corners. Rule values and margins are read from ``rules/margins.tcl``.

.. list-table::
   :header-rows: 1

   * - terminal
     - region
     - rules
   * - n or p strip
     - diffusion between gates and its own edges
     - licon.5a, licon.5c (the gate counts as diffusion), licon.11 to every gate, licon.2 to other contacts
   * - gate pad
     - poly joined to the gate contact, without the gates
     - licon.8, licon.8a, licon.14 to any diffusion, licon.9 + psdm.5a to p-diffusion, licon.2
   * - n-well or substrate tie
     - tap diffusion
     - licon.7, licon.5b to diffusion of the other type, licon.2
   * - diode
     - n+ diode diffusion
     - licon.5a, licon.5c, licon.2
   * - li1-met1 connection
     - overlap of li1 and met1
     - met1.4, met1.5, mcon.2 to other mcons

Contacts also keep half of their spacing plus margin from the left and right cell sides (0.095 um for licon, 0.105 um for mcon), so that a neighbour's contacts keep the full spacing. The contact size is the kit's width rule (licon.1, mcon.1) and is not raised.

The check covers the regions as drawn. It does not look at li1 or met1 of other nets, so a terminal may be reported whose second contact has no room for its wiring. Nor does it enlarge a region, so a pad or tap that could be drawn larger is not reported. A reported terminal fails the check unless ``signoff/pending`` has its row, keyed ``plan:contact:CELL:KIND:NET@X,Y`` with the centre of the existing contact in um. A ``plan:contact:`` row of a cell checked in the run that matches no reported terminal fails as stale, and so does a row that names a cell the library does not hold. Rows of the library's other cells are listed as not judged, so that a run on one cell (for example inv_2 alone) passes.

The table gives the result of ``make contact-check`` at commit e322431, which took 11 s, nor2_1's from the same command at commit 5725127, and decap_8's row that of the same command at commit b76125a. At commit 5725127 the tile and the array gave the same figures as before.

.. list-table::
   :header-rows: 1

   * - cell
     - terminals
     - contacts
     - terminals with one contact
     - reported
   * - scsparefab__tap_1
     - 4
     - 5
     - 3
     - 0
   * - scsparefab__fill_1
     - 2
     - 2
     - 2
     - 0
   * - scsparefab__fill_2
     - 2
     - 4
     - 0
     - 0
   * - scsparefab__inv_2
     - 9
     - 19
     - 3
     - 0
   * - scsparefab__nand2_1
     - 11
     - 29
     - 3
     - 0
   * - scsparefab__nor2_1
     - 11
     - 29
     - 3
     - 0
   * - scsparefab__tiehilo_1
     - 10
     - 21
     - 3
     - 0
   * - scsparefab__aoi21_1
     - 21
     - 44
     - 10
     - 0
   * - scsparefab__decap_4
     - 6
     - 14
     - 2
     - 0
   * - scsparefab__decap_8
     - 6
     - 26
     - 0
     - 0
   * - scsparefab__tile
     - 75
     - 197
     - 31
     - 0
   * - scsparefab__array_4x4
     - 1173
     - 2660
     - 496
     - 0

No terminal is reported, and ``signoff/pending`` holds no ``plan:contact:`` row. Every single contact has no room for a second as drawn. The check prints a count of them per cell and lists them in ``single_contacts.txt`` in its working folder (``build/contact/`` under make), because the array alone holds about 500. For each of them the list gives how far apart the centres of two contacts could lie, against the 0.36 um they need (0.38 um for mcon): at most 0.35 um in the 0.62 um n strips, 0.15 um and 0 in aoi21_1's A2 pads, 0.085 um in tap_1's substrate tie, 0.09 and 0.18 um at aoi21_1's sp mcons, 0.01 um and 0 in decap_4's gate pads, and 0.115 and 0.08 um at the rails of tap_1 and fill_1. The checker of commit 4720382, run on the cells and tile of commit 6b1c3bf, before nand2_1 was redrawn, reported nand2_1's A pad 18 times: in the cell, in the tile and in each tile of the array.

Row stack as drawn
------------------

Every logic cell keeps to this vertical stack, which has no slack. The unit inverter is n = 0.62 um and p = 0.965 um, the widest pair that fits, against the kit's 0.65 and 1.0 um. The p-diffusion starts at 1.51 um, so that PSDM (from 1.375 um) encloses it by psdm.5a plus margin (0.135 um).

.. list-table::
   :header-rows: 1

   * - shape
     - y from (um)
     - y to (um)
   * - poly, bottom end
     - 0.115
     -
   * - n-diffusion
     - 0.245
     - 0.865
   * - gate contact pad (poly)
     - 0.985
     - 1.335
   * - gate contact
     - 1.075
     - 1.245
   * - p-diffusion
     - 1.51
     - 2.475
   * - poly, top end
     -
     - 2.605

n strip contacts sit at y = 0.47 to 0.64 um, except the nand2_1 output contact at 0.635 to 0.815 um (see below). p strip contacts sit at 1.615 to 1.785 and 2.125 to 2.295 um, so that the li1 of a p strip keeps 0.19 um from a gate pad below it. nor2_1's Y strip holds its two contacts side by side in the lower row, so that A's li1 can pass above it (see below).

Cells
-----

Widths are the LEF sizes that ``signoff run signoff/scsparefab.toml`` reported (check ``lef``, items ``CELL/size``) at commit dc076d5, nor2_1's at commit 37d3e9d, decap_8's in the run at commit a5b66f6, and diode_2's at commit aa60285. The kit's widths are from ``sky130_fd_sc_hd.lef``.

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - sites
     - kit cell
     - kit width (um)
   * - scsparefab__inv_2
     - 1.84
     - 4
     - sky130_fd_sc_hd__inv_2
     - 1.38
   * - scsparefab__nand2_1
     - 3.22
     - 7
     - sky130_fd_sc_hd__nand2_1
     - 1.38
   * - scsparefab__nor2_1
     - 3.22
     - 7
     - sky130_fd_sc_hd__nor2_1
     - 1.38
   * - scsparefab__diode_2
     - 0.92
     - 2
     - sky130_fd_sc_hd__diode_2
     - 0.92
   * - scsparefab__aoi21_1
     - 3.68
     - 8
     - sky130_fd_sc_hd__a21oi_1
     - 1.84
   * - scsparefab__tiehilo_1
     - 1.84
     - 4
     - sky130_fd_sc_hd__conb_1
     - 1.38
   * - scsparefab__decap_4
     - 1.84
     - 4
     - sky130_fd_sc_hd__decap_4
     - 1.84
   * - scsparefab__decap_8
     - 3.68
     - 8
     - sky130_fd_sc_hd__decap_8
     - 3.68
   * - scsparefab__tap_1
     - 0.46
     - 1
     - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 0.46
   * - scsparefab__fill_1
     - 0.46
     - 1
     - sky130_fd_sc_hd__fill_1
     - 0.46
   * - scsparefab__fill_2
     - 0.92
     - 2
     - sky130_fd_sc_hd__fill_2
     - 0.92

Our logic cells are wider than the kit's because the margins set the contacted poly pitch to 0.46 um, and because nand2_1, nor2_1 and aoi21_1 draw their double-width series devices as stacks of unit devices. aoi21_1 cannot be narrower than 8 sites, because its p row alone holds six contacted gates (3.32 um).

Timing and power
----------------

Liberty is written for both locked corners, ``lib/scsparefab__tt_025C_1v80.lib`` and ``lib/scsparefab__ss_100C_1v60.lib``, by our own characteriser (``char/``). It simulates the netlist that ``signoff extract`` writes, the same one that sign-off simulates, with the kit's combined models and gmin of 1e-15 S. Each cell and corner is one ngspice process with one thread that runs every table point in one ``.control`` loop, and make runs ``CHAR_JOBS`` of them at a time (by default as many as there are cores). Each transient takes ngspice's own step control, with reltol 1e-5, trtol 0.25 and a longest step of a fiftieth of the run (see run time below).

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - input slews (20 to 80 %)
     - 0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5 ns
   * - loads
     - 0.0005, 0.0015, 0.005, 0.012, 0.03, 0.07, 0.16 pF
   * - thresholds
     - delay 50 %, slew 20 to 80 %
   * - input waveform
     - straight ramp, full swing in slew / 0.6
   * - side inputs
     - every state that sensitises the arc is simulated, and each table point takes the state with the longest delay, with that state's transition and energy
   * - internal energy
     - supply energy of the edge (VPWR and VPB), less leakage, less C V\ :sup:`2` of the load when the output rises
   * - pin capacitance
     - charge drawn from the input source over the swing, at 0.05 ns and 0.005 pF, largest over the side states
   * - leakage
     - one ``leakage_power`` group per input state, and their mean as ``cell_leakage_power``

A measurement that fails stops the cell's run with the name of its deck, and nothing is written in its place. So does a negative leakage, with the cell and its input state named, because a negative supply current at this level is ngspice's residue and not a figure (``tests/char.test`` runs a netlist whose supply current is negative). The Verilog models (``verilog/``) are generated from the tt Liberty. Each specify delay is the table entry at 0.05 ns and 0.005 pF, rounded to 1 ps, and each file says so. Input pins have no ``internal_power`` group, so the energy of an input edge that leaves the output still is not characterised (``plan:char:input_power``).

The table compares our logic cells with the kit's at tt, at an input slew of 0.05 ns and a load of 0.005 pF, which is a point of our grid. The figures come from ``tclsh char/point.tcl LIBERTY 0.05 0.005 CELL ...`` at commit 3298a39, on our tt Liberty and on the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib``, whose tables are interpolated there. Kit leakage is the kit's Liberty figure, and ours is our own ngspice.

.. list-table::
   :header-rows: 1

   * - cell
     - input
     - rise (ps)
     - fall (ps)
     - rise transition (ps)
     - fall transition (ps)
     - input cap (fF)
     - leakage (pW)
     - area (um2)
   * - scsparefab__inv_2
     - A
     - 54.9
     - 33.1
     - 37.8
     - 20.7
     - 4.59
     - 2.88
     - 5.00
   * - sky130_fd_sc_hd__inv_2
     - A
     - 49.9
     - 32.7
     - 32.3
     - 20.2
     - 4.46
     - 4.25
     - 3.75
   * - scsparefab__nand2_1
     - A
     - 84.5
     - 41.5
     - 74.3
     - 30.3
     - 3.49
     - 1.53
     - 8.76
   * -
     - B
     - 109.0
     - 46.9
     - 92.9
     - 28.5
     - 4.14
     -
     -
   * - sky130_fd_sc_hd__nand2_1
     - A
     - 69.6
     - 57.4
     - 57.6
     - 45.7
     - 2.31
     - 2.12
     - 3.75
   * -
     - B
     - 77.1
     - 60.9
     - 63.4
     - 45.4
     - 2.32
     -
     -
   * - scsparefab__aoi21_1
     - A1
     - 118.3
     - 54.8
     - 87.5
     - 40.0
     - 4.50
     - 2.91
     - 10.01
   * -
     - A2
     - 139.4
     - 58.6
     - 103.6
     - 40.0
     - 4.82
     -
     -
   * -
     - B1
     - 107.5
     - 51.3
     - 103.4
     - 44.9
     - 3.65
     -
     -
   * - sky130_fd_sc_hd__a21oi_1
     - A1
     - 150.7
     - 67.4
     - 131.7
     - 55.0
     - 2.35
     - 1.65
     - 5.00
   * -
     - A2
     - 168.7
     - 71.8
     - 149.2
     - 55.0
     - 2.32
     -
     -
   * -
     - B1
     - 142.8
     - 46.2
     - 149.2
     - 35.8
     - 2.32
     -
     -

Run time
~~~~~~~~

The plan allows 40 s for a logic cell at one corner. Every run prints where its time went, from ngspice's own summary (``rusage``) and a count of the time points after the output's far threshold (80 % for a rising output, 20 % for a falling one). The table gives aoi21_1 at tt before and after the step control changed.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - run
     - ``make char CHAR_JOBS=6`` at commit 8768ec1
     - ``make char`` at commit 505c5d2
   * - the cell's run
     - 150.9 s
     - 30.4 s
   * - model load
     - 8.0 s
     - 11.6 s
   * - transient analysis
     - 140.9 s
     - 16.6 s
   * - transients
     - 490
     - 490
   * - time points (rejected)
     - 1349840 (0)
     - 98436 (13821)
   * - share after the far threshold
     - 91 %
     - 49 %

Before, the longest step of every transient was its print step, 1/200 of the ramp plus 20 kohm times the load. That suits the edge. Each run then waits 2 ns plus 200 kohm times the load so that the energy integral is complete, and 91 % of the time points fell in that wait, after the output had passed its far threshold. The stop time and the settle wait stay as they were, because the energy needs them. The side states are not the cause (aoi21_1 runs ten cases where one side state per edge would give six, and sign-off asks for the slowest state), and neither are writes to disk (ngspice keeps its vectors in memory, and aoi21_1's log is 0.76 MB).

Now the truncation error control sets the step, tightened from ngspice's reltol 1e-3 and trtol 7 to 1e-5 and 0.25, with a longest step of 1/50 of the run. The model load of about 9 s per process is now a third of the run. Comparing the result files of the two runs entry by entry, delays moved by at most 1.8 % (0.9 ps), transitions by at most 1.0 % (2.7 ps), internal energy by at most 0.46 fJ and pin capacitance by at most 1.0 %.

.. list-table::
   :header-rows: 1

   * - cell
     - tt before (s)
     - ss before (s)
     - tt after (s)
     - ss after (s)
   * - scsparefab__inv_2
     - 25.7
     - 27.7
     - 11.2
     - 10.9
   * - scsparefab__nand2_1
     - 43.5
     - 45.9
     - 15.1
     - 13.0
   * - scsparefab__aoi21_1
     - 150.9
     - 159.4
     - 30.4
     - 27.1

Other simulations ran on the machine during the run before. The run after had it to itself. With other runs beside it the model load alone can reach 16 s, and aoi21_1 took 37.2 s at tt in one such run at commit 505c5d2.

Leakage and the n-well junction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

decap_4's netlist has no leakage path at all, so its Liberty leakage is the supply current of its decap4 bench at the corner times vdd, n-well junction included. ``make char`` at commit 8768ec1 wrote 7.0e-8 nW at tt (0.039 fA) and 9.5e-4 nW at ss (594 fA), with gmin's current still in the bench's figure. Without it the bench reads 0.03713 fA at tt and 594.14 fA at ss, and ``make char`` at commit 6ed88b8 wrote 6.68e-8 nW and 9.51e-4 nW. At tt the bench's figure holds ngspice's residue beside the junction (see decap_4 below). decap_8's netlist has no leakage path either, and its Liberty leakage is the supply current of its decap8 bench in the same way. ``make char`` on the sources of commit e549ffd wrote 1.16e-7 nW at tt (0.0646 fA, again with a residue, see decap_8 below) and 1.46e-3 nW at ss (914 fA). ``tests/char.test`` compares each decap's figure with sign-off's own run of its bench, as the datasheets' bench figures record it.

Every other cell's Liberty leakage but diode_2's, which comes from its own bench (see diode_2 below), is that of its extracted netlist, which has no n-well junction. Sign-off re-simulates the leakage states on that netlist within a factor of 1.35, and at ss the junction would push aoi21_1 and nand2_1 past it (aoi21_1's least state would go from 3.14 to 4.60 pW, design review case R19). Each datasheet therefore states the junction's reverse current for the cell's drawn n-well at tt and ss beside the Liberty figure. ``scripts/nwell_junction.tcl`` takes the union of the cell's n-well rectangles from its ``.mag`` and runs the kit's ps2nw diode card reverse-biased at the corner's vdd and temperature with gmin 1e-18 S, as the decap4 bench does.

ngspice places gmin in parallel with every junction, so a source current carries gmin times the applied voltage on top of the diode's own. At tt that is 1.8 aA, about 8 % of inv_2's figure and 14 % of tap_1's. The generator and the decap4 bench therefore take ``$gmin`` times the well's voltage off the source current in the deck. Both set gmin with ``option`` inside ``.control`` rather than with ``.option``, because ``$gmin`` returns the first ``.option gmin`` of a deck, and sign-off and the characteriser put their own 1e-15 S ahead of the bench's lines. With gmin at 1e-15 S instead, the generator's figures at tt were the same to seven digits.

``tests/nwell.test`` scales the decap4 bench's junction current (``junction_fa``) to each cell by area and perimeter, with the split between the two terms from the card's js and jsw, and requires every figure to lie within 0.75 to 1.33 of it. Apart from the bench, it checks inv_2's figure at tt and ss against js A + jsw P from the card at the corner's temperature on the cell's drawn n-well, within 1 %, on a fresh run of the generator and on the committed figures. gmin's 1.8 aA would put inv_2 7.8 % over at tt. On the figures below every ratio to the scaled bench current is 0.9998 to 1.0003, and inv_2's ratio to the hand value is 1.0001 at tt and 0.9999 at ss.

The figures below come from ``make datasheets`` at commit e3a5e5f, which wrote ``doc/datasheets/nwell_junction.txt``. The cells drawn before nor2_1 and decap_8 have the figures that ``make nwell-junction`` wrote at commit b745fde.

.. list-table::
   :header-rows: 1

   * - cell
     - n-well area (um2)
     - perimeter (um)
     - tt (fA)
     - ss (fA)
   * - scsparefab__tap_1
     - 1.3482
     - 4.890
     - 0.01307
     - 354.2
   * - scsparefab__fill_1
     - 1.3482
     - 4.890
     - 0.01307
     - 354.2
   * - scsparefab__fill_2
     - 2.0865
     - 5.810
     - 0.01646
     - 434.1
   * - scsparefab__inv_2
     - 3.5631
     - 7.650
     - 0.02326
     - 594.1
   * - scsparefab__nand2_1
     - 5.7780
     - 10.410
     - 0.03345
     - 834.1
   * - scsparefab__nor2_1
     - 5.7780
     - 10.410
     - 0.03345
     - 834.1
   * - scsparefab__tiehilo_1
     - 3.5631
     - 7.650
     - 0.02326
     - 594.1
   * - scsparefab__aoi21_1
     - 6.5163
     - 11.330
     - 0.03685
     - 914.1
   * - scsparefab__decap_4
     - 3.5631
     - 7.650
     - 0.02326
     - 594.1
   * - scsparefab__decap_8
     - 6.5163
     - 11.330
     - 0.03685
     - 914.1

In a row the wells of neighbouring cells merge, so the drawn perimeter of each cell overstates what a placed cell adds. At ss the sidewall term is most of the figure.

Our nand2_1 and aoi21_1 fall faster than the kit's because their series nfets are twice the unit width, and their inputs load the driver more for the same reason. Their rising edges are slower than the kit's nand2_1 because our outputs carry more drain and wiring capacitance. In nand2_1, B is slower than A because B's devices sit next to VGND, so a rising output also charges the middle nodes of the n stacks.

inv_2
~~~~~

Two unit fingers share the output strip in the middle. The gate pad lies left of the output strip and holds two contacts, so the input pin is a 0.53 x 0.35 um li1 pad.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
   * - A
     - input
     - li1
   * - Y
     - output
     - li1
   * - VPWR, VGND
     - supply
     - met1
   * - VPB, VNB
     - well, substrate
     - n-well, pwell label

nand2_1
~~~~~~~

The pull-down is two A-B stacks of unit nfets, drawn as GND, B, n0, A, Y, A, n1, B, GND along one diffusion, with the series nodes n0 and n1 left uncontacted. The cell is seven sites wide (3.22 um), so that each of its three gate pads holds two contacts. The pads sit side by side in the gate contact row: B's left pad (poly x 0.115 to 0.765 um), A's pad, which joins both A gates over the output strip (0.995 to 2.15 um), and B's right pad (2.38 to 3.03 um). The pull-up is one unit pfet per input on a short p diffusion at the left (x 0.325 to 1.515 um), drawn as VPWR, B, Y, A, VPWR. Its gates do not continue the n gates. B's pfet gate rises from the right end of B's left pad (x 0.615), and A's from the left end of A's pad (x 1.075). The CDL lists the six devices exactly as drawn.

The two B pads are joined on li1 by a U under the output contact, 0.19 um above the VGND rail strip, with risers at x 0.555 and 2.28 um. The output contact sits at y 0.635 to 0.815 um, 0.19 um above the U. Its li1 runs left to a riser at x 0.915 to 1.085 um, which passes between B's left pad and A's pad to the p drain. A's two contacts lie right of the riser, over n1, where the upper right of the cell holds no p diffusion, so A's pad opens to the right over B's right pad through a channel of 0.815 um. B opens to both sides (0.86 um to the left, 1.42 um to the right). In the spare tile the cell is mirrored, so that A and B face the tie on its left.

We tried to keep six sites, working each placement out as a sum of rules plus margin across the cell:

.. list-table::
   :header-rows: 1

   * - placement in six sites
     - where it falls short
   * - A's second contact right of the first, as the cell was drawn before (A left of the output's riser)
     - its li1 pushes the riser, B's right pad and the right VGND strip 0.36 um to the right
   * - A's contacts left of the output contact, the output's li1 running right to a riser beyond them
     - the output contact's li1 lies under A's pad li1 at 0.18 um, because rail strip, U, output contact and pad li1 stack up to 0.995 um against the pad li1's 0.985 um; clearing it diagonally moves the right A and B gates 0.045 um past the last place for the right VGND strip
   * - as above, with A's pad li1 enclosing its contacts along x (0.09 um) so that it may pass over the output contact
     - the pad li1 is 0.71 um long, and the row of U riser, pad, output riser, U riser and VGND strip needs 0.05 um more than six sites
   * - A's contacts right of the output's riser (as now drawn), in six sites
     - A's pad poly ends 0.23 um before B's right gate, and the U riser and VGND strip beyond it need 0.045 um more than six sites, even with one contact on B's left pad
   * - VGND in the middle, the B gates joined in poly around it and A at the ends
     - A's gates and the two Y drains at the cell ends must be joined across the cell on li1, which would cross the VGND or VPWR strips
   * - the B pads joined over the p side instead of by the U
     - the strap would cross the VPWR strips

We did not try a met1 strap, because met1 inside the cell would take routing tracks and the ECO's pin sites, nor gate contacts outside the row at y 1.075 to 1.245 um, because the PSDM band starts at 1.375 um across the whole width.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
   * - A, B
     - input
     - li1
   * - Y
     - output
     - li1
   * - VPWR, VGND
     - supply
     - met1
   * - VPB, VNB
     - well, substrate
     - n-well, pwell label

nor2_1
~~~~~~

Y = !(A | B). The pull-down is one unit nfet per input. The pull-up needs twice the unit width in a series stack of two, which we draw as two A-B stacks of unit pfets in parallel, each running VPWR, A, an internal node, B and Y. Netgen merges parallel devices but never series ones, so the CDL lists all six devices as drawn. From the drawn widths, the hand logical effort of either input is g = (1 + 2 gamma)/(1 + gamma) = (0.62 + 2 x 0.965)/(0.62 + 0.965) = 1.61, with gamma = 0.965/0.62.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W / L (um)
     - drain, gate, source
   * - XMN0
     - nfet_01v8
     - 0.62 / 0.15
     - Y, B, VGND
   * - XMN1
     - nfet_01v8
     - 0.62 / 0.15
     - Y, A, VGND
   * - XMP0
     - pfet_01v8_hvt
     - 0.965 / 0.15
     - sp0, A, VPWR
   * - XMP1
     - pfet_01v8_hvt
     - 0.965 / 0.15
     - Y, B, sp0
   * - XMP2
     - pfet_01v8_hvt
     - 0.965 / 0.15
     - Y, B, sp1
   * - XMP3
     - pfet_01v8_hvt
     - 0.965 / 0.15
     - sp1, A, VPWR

The p diffusion runs VPWR, A, sp0, B, Y, B, sp1, A, VPWR from x 0.145 to 2.715 um, so that both devices next to Y are B and both next to VPWR are A. sp0 and sp1 carry no contact. The Y strip is 0.67 um wide and holds its two contacts side by side in the lower p contact row (y 1.615 to 1.785 um), which keeps its li1 low in the p row. The n diffusion sits in the right part of the cell and runs VGND, B, Y, A, VGND from x 1.265 to 2.635 um. Its Y strip is 0.49 um wide, too narrow for a second contact.

Three gate pads sit in the contact row, each with two contacts. A's left pad (poly x 0.115 to 0.765 um) carries A's left pfet gate. B's pad (0.995 to 1.965 um) joins both B pfet gates under the Y strip and drops to B's nfet. A's right pad (2.195 to 2.845 um) carries A's right pfet gate and drops to A's nfet. B's poly lies between A's two pads from the p diffusion down to B's nfet, so A's pads cannot be joined in poly. They are joined on li1 by an arch over the p row: a riser up from each pad (x 0.555 to 0.725 and 2.135 to 2.305 um) and a bar at y 2.125 to 2.295 um between them, above the Y strip's li1 and inside the two VPWR strips. Y runs on li1 from its p strip down a riser at x 1.775 to 1.945 um, across B's pad poly, to the n output contact.

.. list-table::
   :header-rows: 1

   * - pin
     - pad x (um)
     - contacts
     - opens to
   * - A
     - 0.175 to 0.725 and 2.135 to 2.785
     - 2 per pad
     - left (1.25 um) and right (0.875 um)
   * - B
     - 1.055 to 1.585
     - 2
     - left (0.60 um)
   * - Y
     - li1 riser at 1.775 to 1.945
     -
     - output

The channels are those of ``tests/pad_access.test``. A leaves its left pad under the pad, where only the rail strip lies below, and its right pad past its end, between the right VGND and VPWR strips. B reaches the left side under A's left pad, where the lower left of the cell holds no n diffusion. The narrowest place is between A's pad and the left VGND strip. The Y riser closes B's right side.

The cell is seven sites wide (3.22 um). Every li1 path from the p drain to the n drain crosses the contact row (y 1.075 to 1.245 um), so that row holds four li1 shapes side by side: three pads of 0.53 um and Y. Contacts of pads on two nets need 0.35 um between them (poly spacing plus the poly enclosure on each side), and Y beside a pad needs 0.19 um on each side of its own 0.17 um. With 0.175 um from each side edge to the outer contacts, the row needs at least 0.175 + 3 x 0.53 + 0.19 + 0.17 + 0.19 + 0.35 + 0.175 = 2.84 um, past the 2.76 um of six sites. As drawn, B's pad must span the 0.67 um Y strip, so the row needs 2.96 um (pads from 0.115 to 2.845 um and 0.115 um to each side edge), and the cell has 0.26 um to spare at its right edge. We worked each placement out as a sum of rules plus margin across the cell:

.. list-table::
   :header-rows: 1

   * - placement
     - where it falls short
   * - A's pads joined by a li1 U under the n output contact, as nand2_1 joins its B pads
     - B's pad lies between A's pads inside the U, and the p row above it is closed by the VPWR strips, so B cannot reach a side
   * - A's pads joined in poly through the n row, under B's pad
     - B's nfet gate could then be reached only through a fourth pad, and four pads of two contacts alone need 3.52 um, past seven sites
   * - VPWR in the middle of the p row (Y, B, sp0, A, VPWR, A, sp1, B, Y), A on one pad
     - the two Y strips at the cell ends and B's two pads each need a join across the cell, and either join on li1 closes A or the other net in
   * - the arch over a Y strip of 0.31 um with its contacts one above the other
     - the arch's bar would sit 0.185 um below VPWR's rail strip, 0.005 um short of li.3 plus margin, because the lower contact cannot start below y 1.56 um (diffusion enclosure)
   * - A's pads joined on met1, in six sites
     - the contact row still holds three pads and Y, 2.84 um

Joining A's pads on met1 would fit in seven sites, but met1 inside the cell would take routing tracks, and each pad would hang on one mcon, so we did not draw it.

``signoff run signoff/scsparefab.toml -j 4`` at commit 37d3e9d passed drc, lvs (6 devices and 7 ports), abutment, lef, original, arcs, liberty, logic and rebuilt on the cell, and ``make margin-check``, ``make margin-check-pairs`` and ``make contact-check`` at commit 5725127 found no violation and no terminal with one contact where two fit. The table compares the cell with the kit's nor2_1 at tt, at an input slew of 0.05 ns and a load of 0.005 pF, from ``tclsh char/point.tcl`` at commit 37d3e9d on our tt Liberty and the kit's, as in the table under Timing and power.

.. list-table::
   :header-rows: 1

   * - cell
     - input
     - rise (ps)
     - fall (ps)
     - rise transition (ps)
     - fall transition (ps)
     - input cap (fF)
     - leakage (pW)
     - area (um2)
   * - scsparefab__nor2_1
     - A
     - 104.2
     - 60.0
     - 83.8
     - 40.4
     - 4.30
     - 2.85
     - 8.76
   * -
     - B
     - 85.5
     - 50.3
     - 83.6
     - 33.1
     - 3.65
     -
     -
   * - sky130_fd_sc_hd__nor2_1
     - A
     - 125.4
     - 49.6
     - 115.0
     - 34.0
     - 2.37
     - 1.97
     - 3.75
   * -
     - B
     - 110.4
     - 45.3
     - 115.0
     - 30.5
     - 2.35
     -
     -

Our output rises faster than the kit's because the two pfet stacks give twice the width of the kit's single stack of 1.0 um pfets. It falls slower, because our nfets are 0.62 um against the kit's 0.65 um and our output carries the drains of both pfet stacks on a wider Y strip. B is faster than A, because B's pfets sit next to Y and a rising output through A also charges sp0 and sp1. A's input capacitance is higher than B's, mostly from the wiring of its two pads and the arch (1.15 fF of extracted wiring capacitance against B's 0.54 fF).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
   * - A, B
     - input
     - li1
   * - Y
     - output
     - li1
   * - VPWR, VGND
     - supply
     - met1
   * - VPB, VNB
     - well, substrate
     - n-well, pwell label

aoi21_1
~~~~~~~

Y = !((A1 & A2) | B1). The pull-down is two A1-A2 stacks of unit nfets and one unit nfet for B1, drawn as GND, A2, n0, A1, Y, A1, n1, A2, GND, B1, Y along one diffusion. The pull-up is two unit pfets for each input: the A1 and A2 fingers in parallel from VPWR to the internal node sp, and the two B1 fingers from sp to Y. Netgen merges the parallel fingers but never the series stacks, so the CDL lists all 11 devices as drawn. From the drawn widths, the hand logical effort is 2.00 for A1 and A2 and 1.61 for B1.

The sp strips lie on both sides of the output strip, and li1 cannot join them across it, so sp is joined on an internal met1 wire (LEF OBS on met1 at y 2.035 to 2.285 um). The sp and VPWR p contacts sit at 1.895 to 2.065 and 2.255 to 2.425 um, so that the A2 strap fits under them, and the VGND n contacts sit at 0.295 to 0.465 um, so that A1's channel fits below the pads.

A1 and A2 open to the left and B1 to the right. A2 has two gate pads, joined by a li1 strap, with one contact each, because neither poly pad has room for a second. The sp strips have one mcon each.

.. list-table::
   :header-rows: 1

   * - pin
     - pad x (um)
     - contacts
     - opens to
   * - A1
     - 0.845 to 1.555
     - 2
     - left
   * - A2
     - 0.135 to 0.485 and 1.745 to 2.095
     - 1 per pad
     - left
   * - B1
     - 2.875 to 3.585
     - 2
     - right
   * - Y
     - li1 spine at 2.515 to 2.685
     -
     - output

tiehilo_1
~~~~~~~~~

HI comes from a pfet whose gate (hi_gate) is held low by a diode-connected nfet, and LO from an nfet whose gate (lo_gate) is held high by a diode-connected pfet. No gate is wired to a rail, HI or LO. A cross-coupled pair, in which each output gates the other half's device, was rejected because it can power up with HI = 0 and LO = 1 under a DC load and stay there (design review case S1).

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W / L (um)
     - drain, gate, source
   * - XMN0
     - nfet_01v8, diode
     - 0.62 / 0.15
     - hi_gate, hi_gate, VGND
   * - XMP0
     - pfet_01v8_hvt, HI output
     - 0.965 / 0.15
     - HI, hi_gate, VPWR
   * - XMP1
     - pfet_01v8_hvt, diode
     - 0.965 / 0.15
     - lo_gate, lo_gate, VPWR
   * - XMN1
     - nfet_01v8, LO output
     - 0.62 / 0.15
     - LO, lo_gate, VGND

The devices are unit size because the width is set by the two contacted gates at 0.46 um pitch, so smaller devices save no area, and smaller diode devices leave their node further from its rail. HI opens to the left on li1 and LO to the right, because the rail contact columns block the other sides. A spare to the left of a tie can therefore only be tied to HI unless the tie is mirrored.

The tie bench (``benches/tie.sp``) ramps VPWR from 0 V to vdd in 1 us with both loads already connected. Each load is a resistor that draws 1 uA with its output 50 mV from the rail, because a current source would drive the outputs beyond the rails while VPWR is still low. The levels are read 2 us after the ramp. The diode-held gates keep discharging slowly after that, so this reading is the worse one. The same bench on sky130_fd_sc_hd__conb_1 (``benches/tie_conb.sp``) is run only by ``signoff sim``, as a comparison.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - sky130_fd_sc_hd__conb_1, tt
     - sky130_fd_sc_hd__conb_1, ss
   * - HI drop (mV), limit 50
     - 5.85
     - 7.87
     - 0.0053
     - 0.0069
   * - LO (mV), limit 50
     - 2.00
     - 3.17
     - 0.0053
     - 0.0069

Our figures come from ``signoff run signoff/scsparefab.toml`` (rows tie_hi_drop and tie_lo_level) and the kit's from ``signoff sim signoff/scsparefab.toml tie_conb``, both at commit 008e5e6. conb_1 ties its outputs through short poly resistors of about 5 ohm, so its drop is far smaller. ``tclsh benches/tie_ron.tcl build/extracted/scsparefab__tiehilo_1.spice``, which ``tests/tie.test`` runs, gives the HI pfet's on-resistance from a DC sweep as 5.74 kohm and the LO nfet's as 1.95 kohm at commit 6738fbf. 1 uA times each matches the bench's HI drop at tt within 2 % and its LO level within 3 %. Those are lower than the 7.5 and 2.4 mV that the design review expected, and its setup is not recorded well enough to say why.

The drive bench (``benches/tie_drive.sp``, and ``benches/tie_drive_conb.sp`` for conb_1) and the settle bench (``benches/tie_drive_settle.sp`` and ``benches/tie_drive_settle_conb.sp``) have no limit rows. ``make tie-drive`` runs all four through ``signoff sim`` at tt and ss and writes ``doc/datasheets/tie_drive.txt``, from which the datasheet's Drive section is made.

In the drive bench VPWR ramps from 0 V to vdd in 1 us with every load connected from the start of the ramp, and each level is read 2 us after the ramp, as in the tie bench. Each load is a current sink that fades out over the last 50 mV before the far rail, because an ideal source would drag an output beyond the rail. The 10 % load comes from a load that grows tenfold every 50 ns after the reading time, and the power-up figure is the VPWR at which the output enters its band of 10 % of VPWR for the last time during the ramp, with the 1 uA resistor loads of the tie bench.

Each drive figure also has a DC figure, from an operating point with VPWR held at vdd. The supply source carries a dc value beside its ramp, which ``op`` takes, while ``tran`` starts from the ramp's 0 V (ngspice notes "dc value used for op instead of transient time=0 value"). At DC the diode-held gates sit at their rails, hi_gate at 0 V and lo_gate at VPWR. The DC 10 % load comes from a bisection over 1 uA to 100 mA, one operating point for each of 24 halvings. A DC sweep of the load would need gmin stepping at every point past the load that an output can carry in sign-off's ngspice, and 5000 points took 5 minutes.

After power-up the gates approach their rails only slowly, so where a 2 us reading differs from its DC figure by more than 1 %, the settle bench gives the time at which the output last comes within 1 % of its DC level. It repeats the power-up with the same loads connected from the start (for a load figure, the DC load as a fixed load), counts from the start of the ramp and runs for 10 ms. Steps are held to 0.2 ns up to 3.3 us, as in the drive bench. The bench then stops, sets ngspice's nostepsizelimit and resumes, which lifts the limit to 1/50 of the run, and a source with breakpoints at 12 points a decade ends a step at least every 22 % of the time elapsed. ngspice's truncation error estimate does not follow the slow discharge of the gates. Without the breakpoints the steps doubled to 200 us by 0.7 ms, and the settle times at ss moved by up to 9 % from those of a run held to 20 ns steps. With them no settle time moved by more than 0.3 %. An output still outside its band at the end of the run is written as "not settled in 10 ms".

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - sky130_fd_sc_hd__conb_1, tt
     - sky130_fd_sc_hd__conb_1, ss
   * - HI at 1 / 10 / 100 uA, 2 us after the ramp (V)
     - 1.794 / 1.740 / 0.051
     - 1.592 / 1.518 / 0.028
     - 1.800 / 1.800 / 1.800
     - 1.600 / 1.600 / 1.599
   * - HI at 1 / 10 / 100 uA, DC (V)
     - 1.796 / 1.756 / 1.031
     - 1.594 / 1.539 / 0.057
     - 1.800 / 1.800 / 1.800
     - 1.600 / 1.600 / 1.599
   * - LO at 1 / 10 / 100 uA, 2 us after the ramp (mV)
     - 1.94 / 19.8 / 262
     - 3.07 / 31.7 / 1204
     - 0.005 / 0.051 / 0.51
     - 0.007 / 0.067 / 0.67
   * - LO at 1 / 10 / 100 uA, DC (mV)
     - 1.50 / 15.1 / 169
     - 2.45 / 25.0 / 322
     - 0.005 / 0.051 / 0.51
     - 0.007 / 0.067 / 0.67
   * - load that moves HI 10 % from VPWR, 2 us after the ramp / DC (uA)
     - 28.5 / 37.2
     - 19.2 / 24.4
     - 35250 / 35250
     - 24040 / 24040
   * - load that moves LO 10 % from VGND, 2 us after the ramp / DC (uA)
     - 79.4 / 105.8
     - 45.6 / 57.4
     - 35250 / 35250
     - 24040 / 24040
   * - VPWR at which HI is within 10 % (V)
     - 1.308
     - 1.161
     - 0
     - 0
   * - VPWR at which LO is within 10 % (V)
     - 1.149
     - 1.061
     - 0
     - 0

Every reading of conb_1 is within 1 % of its DC figure, and so are our HI at 1 uA at both corners and HI at 10 uA at tt (0.9 %). The settle times of the others are:

.. list-table::
   :header-rows: 1

   * - output, load
     - tt
     - ss
   * - HI, 10 uA
     - within 1 % at 2 us
     - 6.52 us
   * - HI, 100 uA
     - not settled in 10 ms
     - 258 us
   * - LO, 1 / 10 / 100 uA
     - not settled in 10 ms
     - 199 / 203 / 261 us
   * - HI, its DC 10 % load
     - 971 us
     - 60.1 us
   * - LO, its DC 10 % load
     - not settled in 10 ms
     - 225 us

The figures come from ``make tie-drive`` at commit 3086df7, which runs ``signoff sim signoff/scsparefab.toml tie_drive tie_drive_conb tie_drive_settle tie_drive_settle_conb --corner C -j 2`` at tt and ss and wrote ``doc/datasheets/tie_drive.txt``. ``make tie-drive-check`` reruns the benches in CI and rounds each figure as the file gives it. It allows one unit in the fourth significant digit of the committed figure, so conb_1's 24040 uA, written from 24035, comes back as itself. A committed 0 must come back as exactly 0 and "not settled" as "not settled". At tt, 25 C, the outputs take far longer than at ss, 100 C. A probe of the settle bench run on to 1 s at tt, which ``make tie-drive`` does not run, put HI at 100 uA within 1 % of its DC level at 25 ms, LO at 82, 84 and 105 ms for 1, 10 and 100 uA, and LO under its DC 10 % load at 106 ms.

HI at 100 uA is no level at all after power-up. The load is more than HI can source after power-up, so HI collapses onto the sink's fade-out near 0 V. At DC HI carries it at tt (1.031 V) but not at ss, where an operating point gave the pfet 81 uA with its gate at 0 V and HI at 57 mV. The DC figures overstate what a tie can drive after power-up, the 10 % loads by about 30 % at tt, and at tt the outputs take tens of milliseconds to reach them. Our tie outputs are therefore meant for gate inputs, which draw no DC current, and not for loads of tens of microamperes.

``tclsh benches/tie_ron.tcl build/extracted/scsparefab__tiehilo_1.spice``, which ``tests/tie.test`` runs (tie-5.1), reads the drive bench's 2 us figure. On the tree above it gives the HI pfet 6.36 kohm around 10 uA with its gate at 0.296 V, as the drive bench leaves it at the reading. 10 uA times that is 63.6 mV, against a drop of 60.0 mV in the bench (ratio 0.943). tie-5.2 does the same at DC. With its gate at 0 V, where the bench's operating point puts it, the pfet is 4.57 kohm, and 10 uA times that is 45.7 mV against a DC drop of 44.4 mV (ratio 0.972).

The Liberty gives HI a max_capacitance of 0.8 pF and LO 3.5 pF, in both files. A tie output has no timing, so the limit comes from power-up. With a load capacitor to the rail it must leave, and the 1 uA load, the output must come within 10 % of its level before a 1 us VPWR ramp passes 1.6 V, the lowest vdd of our corners. The table gives that VPWR from ``signoff sim signoff/scsparefab.toml tie_drive --at cload=...`` at commit e065c41. "none" means the output was still outside its band at the end of the ramp.

.. list-table::
   :header-rows: 1

   * - load (pF)
     - HI, tt (V)
     - LO, tt (V)
     - HI, ss (V)
     - LO, ss (V)
   * - 0.1
     - 1.399
     - 1.219
     - 1.255
     - 1.133
   * - 0.8
     - 1.594
     - 1.387
     - 1.468
     - 1.299
   * - 1.7
     - 1.713
     - 1.478
     - 1.594
     - 1.392
   * - 1.8
     - 1.723
     - 1.486
     - none
     - 1.400
   * - 1.9038
     - 1.734
     - 1.494
     - none
     - 1.408
   * - 3.5
     - none
     - 1.591
     - none
     - 1.511
   * - 5.0
     - none
     - 1.661
     - none
     - 1.585
   * - 5.5
     - none
     - 1.681
     - none
     - none

tt sets the limit, and its figures go into the ss file too, so that a check at ss alone cannot pass a load that fails at tt. ``tests/tie.test`` runs HI at 0.8 and 0.85 pF and LO at 3.5 and 3.7 pF at tt, on either side of the limit. The on-resistance at full supply would allow far more (about 17 pF for a time constant of 0.1 us), but the pfet is barely on during the ramp, and 0.1 pF alone moves HI's entry from 1.31 to 1.40 V. The kit's conb_1 gives 1.9038 pF. With that load our HI enters its band only at 1.734 V at tt, and not at all during the ss ramp.

decap_4
~~~~~~~

One nfet_01v8 with its gate on VPWR and one pfet_01v8_hvt with its gate on VGND, each with L = 0.96 um. Each device has source and drain diffusion on one side of its gate only, because a gate contact pad must keep 0.23 um of poly spacing from the other device's gate, and two-sided devices at full width would limit both gates to L = 0.77 um (about 11.2 fF, below the specification's 11.8 fF). Each gate has one contact, because a second would cost 0.36 um of L on the other device and take the cell below 11.8 fF. As drawn, neither gate pad has room for a second, so the contact check does not report them. The transistor model still counts gate overlap on the missing side, so the capacitance below is about 0.2 fF (1.5 %) high. The LEF class is ``CORE SPACER``, as the kit's decaps.

.. list-table::
   :header-rows: 1

   * - figure
     - scsparefab__decap_4
     - sky130_fd_sc_hd__decap_4
   * - nfet W / L (um)
     - 0.62 / 0.96
     - 0.55 / 1.05
   * - pfet W / L (um)
     - 0.965 / 0.96
     - 0.87 / 1.05
   * - gate area (um2)
     - 1.522
     - 1.491
   * - capacitance tt / ss (fF), limit 11.8
     - 13.44 / 13.22
     - 13.36 / 13.15
   * - leakage tt / ss (fA), limit 2000
     - 0.037 / 594
     - 0.023 / 594

The figures come from the decap4 bench (``benches/decap4.sp``) in ``signoff run signoff/scsparefab.toml`` and, for the kit cell, ``signoff sim signoff/scsparefab.toml kit_decap4``, both at commit 008e5e6. The leakage of both is from ``signoff sim signoff/scsparefab.toml decap4 kit_decap4`` at commit 6ed88b8, which left the capacitances as they were. The bench measures the small-signal capacitance between the supplies at vdd with an AC source, and the DC supply current at vdd. The extracted netlist holds no well junction, so the bench adds the n-well diode from the drawn n-well area (3.563 um2) and perimeter (7.65 um), with the kit's model card brought in through ``[spice] include``. Gate tunnelling is not in the models, so the leakage is the junction's and nothing else. The bench takes gmin's current (``$gmin`` times the well's voltage) off both ``leak_fa`` and ``junction_fa``, as described under Leakage and the n-well junction. The kit's bench (``benches/kit_decap4.sp``) takes gmin's current off in the same way. The kit cell's own supply current is zero, so its figure is the junction's 0.023 fA at tt.

The hand value of the capacitance at tt is 14.33 fF: gate area times Cox from the model cards' oxide thickness, plus the overlap capacitances, plus 1.39 fF of extracted wiring. The bench gives 0.94 of that. At ss the leakage equals the junction's js A + jsw P at 100 C (ratio 1.000). Both hand values come from ``tclsh tests/decap_hand.tcl``, which ``tests/decap.test`` runs, on the bench figures of ``make test`` at commit 6738fbf and again on commit 6ed88b8.

At tt the junction carries only 0.02326 fA, and the cell's own supply current (``i(vsupply)``) reads exactly 2^-56 A (1.3878e-17 A), a floating-point residue rather than a current. It read the same with abstol at its default and at 1e-21, in copies of the tt deck of that ``signoff sim`` run, printing ``i(vsupply)`` and run with ``ngspice -b``. ``leak_fa`` at tt is therefore 0.03713 fA, 1.60 times the junction, and not a junction figure (known miss decap-1.4, ``plan:bench:decap_tt_leak``). At ss the cell's own supply current, read as ``leak_fa`` less ``junction_fa``, is 6.94e-18 A (2^-57 A) beside 594 fA of junction. The n-well's own capacitance is not in the figure, as it is not in the kit's.


decap_8
~~~~~~~

decap_8 is decap_4 drawn over eight sites. One nfet_01v8 has its gate on VPWR and one pfet_01v8_hvt its gate on VGND, each with L = 2.44 um at the template's widths (0.62 and 0.965 um). As in decap_4, each device has its diffusion on one side of its gate only, the n diffusion at the left end and the p diffusion at the right, and each gate's contact pad sits in the gate contact band beyond the end of the other device's gate. One long device of each type gives more capacitance than two decap_4-sized devices side by side, because the diffusion, the pads and the poly ends are paid for once.

Unlike decap_4, each gate pad holds two contacts. A pad with two contacts is 0.65 um long against 0.29 um for one, and the other device's gate must keep 0.23 um of poly spacing from it, so the second contact costs each device 0.36 um of L. decap_4 cannot afford that and keep its 11.8 fF, but decap_8 can. With one contact per pad and decap_4's 0.88 um of overhead (L = 2.80 um) the same layout gave 36.89 fF at tt and 36.26 fF at ss, against 32.41 and 31.85 fF as drawn, and the specification asks for 30.8 fF. That one-contact layout was a probe, extracted with ``signoff extract`` and run on the decap8 bench with ``signoff sim`` before commit e549ffd, and it is not kept. The n diffusion under the longer p pad is 0.85 um long and holds four contacts, and the p strip holds two, so the contact check finds no terminal of decap_8 with a single contact. The LEF class is ``CORE SPACER``.

.. list-table::
   :header-rows: 1

   * - figure
     - scsparefab__decap_8
     - sky130_fd_sc_hd__decap_8
   * - nfet W / L (um)
     - 0.62 / 2.44
     - 0.55 / 2.89
   * - pfet W / L (um)
     - 0.965 / 2.44
     - 0.87 / 2.89
   * - gate area (um2)
     - 3.867
     - 4.104
   * - capacitance tt / ss (fF), limit 30.8
     - 32.41 / 31.85
     - 34.82 / 34.24
   * - leakage tt / ss (fA), limit 4000
     - 0.0646 / 914.1
     - 0.0368 / 914.1

Our figures come from the decap8 bench (``benches/decap8.sp``) in ``signoff run signoff/scsparefab.toml`` at commit a5b66f6, the run of ``make datasheets``, and the kit's from ``signoff sim signoff/scsparefab.toml kit_decap4 kit_decap8`` at the same commit. The decap8 bench is the decap4 bench with decap_8 and its drawn n-well (4.06 x 1.605 um, so 6.5163 um2 and 11.33 um of perimeter). It sets gmin inside ``.control`` and takes gmin's current off as the decap4 bench does. The kit's bench (``benches/kit_decap8.sp``) holds the kit cell and the same n-well, which is the kit cell's own rectangle as well.

The hand value of the capacitance at tt is 34.69 fF, of which 32.23 fF is gate area times Cox plus overlap and 2.46 fF is extracted wiring. The bench gives 0.934 of it, and 0.918 at ss against 34.68 fF. At ss the leakage equals the junction's js A + jsw P at 100 C on the drawn n-well (ratio 1.000). At tt the cell's own supply current reads exactly 2^-55 A (2.7756e-17 A) beside the junction's 0.03685 fA, so ``leak_fa`` is 0.0646 fA, 1.75 times the junction (known miss decap8-1.4, ``plan:bench:decap8_tt_leak``). This is the residue that decap_4 shows, and the kit's decap_8 on the same bench reads the junction alone. The hand values hold for the kit's cells too, on their own extracted netlists and drawn n-wells: at tt the kit's decap_8 gives 34.82 fF against 37.22 fF (0.935) and its decap_4 13.36 fF against 14.23 fF (0.939), and at ss both leak exactly their junction's current. ``tests/decap8.test`` runs all of these on a fresh extraction and bench run. It also requires that twice and half of decap_8's capacitance and leakage fail, and that a netlist with twice or half the gate length and a layout whose n-well has twice or half the width fail against the bench's figures. The hand values above are from ``tclsh tests/decap_hand.tcl`` on the netlists and figures of that test's run at commit b76125a.

``signoff sim`` extracts a kit cell itself when ``build/extracted`` holds no netlist of it, so the kit benches need no ``signoff extract`` of their own. A kit bench can meet a missing netlist only when its cell is not in the kit, as after a typing error. Sign-off then refuses it and names the cell. Over all corners it stops with ``SIGNOFF ERROR: the schematic of CELL has no .subckt CELL`` (exit 2), at one corner the run fails with the same words (exit 1), and a name from neither library is refused as a bench that instantiates none of our cells. No figure is printed in any of these cases, and ``tests/decap8.test`` holds all three on copies of both kit benches.

Decaps beside the kit's
~~~~~~~~~~~~~~~~~~~~~~~

Both our decaps and the kit's decap_4 and decap_8 were run on the same benches at commit a5b66f6. Our figures are from ``signoff run signoff/scsparefab.toml`` (rows decap4_capacitance, decap4_leakage, decap8_capacitance and decap8_leakage, in the run of ``make datasheets``), and the kit's from ``signoff sim signoff/scsparefab.toml kit_decap4 kit_decap8``. The area is the cell's LEF size (width times 2.72 um), ours from sign-off's ``lef`` check in the same run and the kit's from ``sky130_fd_sc_hd.lef``. Capacitance per area is per um\ :sup:`2` of cell.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um\ :sup:`2`)
     - capacitance tt / ss (fF)
     - per area tt / ss (fF/um\ :sup:`2`)
     - leakage tt / ss (fA)
   * - scsparefab__decap_4
     - 5.0048
     - 13.44 / 13.22
     - 2.685 / 2.641
     - 0.0371 / 594.1
   * - sky130_fd_sc_hd__decap_4
     - 5.0048
     - 13.36 / 13.15
     - 2.670 / 2.627
     - 0.0233 / 594.2
   * - scsparefab__decap_8
     - 10.0096
     - 32.41 / 31.85
     - 3.238 / 3.182
     - 0.0646 / 914.1
   * - sky130_fd_sc_hd__decap_8
     - 10.0096
     - 34.82 / 34.24
     - 3.479 / 3.420
     - 0.0368 / 914.1

Our decap_4 matches the kit's, and our decap_8 gives 7 % less than the kit's because each of its gates carries a second contact (see decap_8 above). Per um\ :sup:`2` of cell, our decap_8 holds 21 % more than our decap_4, and the kit's decap_8 30 % more than the kit's decap_4. The leakage at ss is the n-well junction alone, and the n-wells are the same rectangles, so each pair agrees. At tt our cells read ngspice's residue beside the junction, and the kit's do not.

The tie cell is set against the kit's conb_1 on the tie bench (``benches/tie.sp`` and ``benches/tie_conb.sp``), where each output carries a resistor that draws 1 uA 50 mV from its rail and VPWR ramps up over 1 us with the loads connected. The levels are read 2 us after the ramp, from ``signoff sim signoff/scsparefab.toml tie tie_conb -j 2`` at commit b5d934e. Our figures there are those of the spec rows tie_hi_drop and tie_lo_level (at most 50 mV each), and the area is the LEF size.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um\ :sup:`2`)
     - HI below VPWR tt / ss (mV)
     - LO tt / ss (mV)
   * - scsparefab__tiehilo_1
     - 5.0048
     - 5.852 / 7.873
     - 1.995 / 3.166
   * - sky130_fd_sc_hd__conb_1
     - 3.7536
     - 0.00525 / 0.00687
     - 0.00525 / 0.00687

conb_1 ties its outputs through resistors of poly to the rails, so a 1 uA load moves it by a few uV, where our diode-held gates leave a few mV. Both sit far inside the 50 mV of the rows. The tiehilo_1 section above gives the drive of both cells up to 100 uA.

diode_2
~~~~~~~

An n+ diffusion in the substrate, 0.63 x 0.735 um, is the cathode on DIODE, and the substrate (VNB) is the anode. It is drawn as Magic's ``ndiode``, which Magic extracts as ``sky130_fd_pr__diode_pw2nd_05v5``, the device of the kit's diode_2 in its SPICE netlist. The kit's CDL leaves that diode out, and ours holds it with the drawn area and perimeter (0.46305 um\ :sup:`2`, 2.73 um), which LVS matches. The LEF class is ``CORE ANTENNACELL``, as the kit's.

The diffusion takes all that the template leaves in the lower half of two sites. It keeps 0.145 um from each side edge and from the bottom edge, half of diff/tap.3 plus margin, so that it clears a neighbour's diffusion and that of the flipped row below. Its top edge is at y = 0.88 um, where the NSDM band (to 1.015 um) still encloses it by 0.135 um (nsdm enclosure 0.125 plus margin), and the n-well above starts 0.425 um away, where diff/tap.9 with margin asks 0.36. Four contacts sit in a 2 x 2 grid at 0.19 um spacing, with 0.05 um of diffusion beside them in x and 0.075 um above the upper pair. The DIODE pin is one li1 rectangle from x = 0.095 to 0.825 um and y = 0.275 to 2.445 um, which keeps 0.095 um from the side edges and 0.19 um from the rails' li1, so a router reaches it from any track that crosses the cell. The cell has the template's rails, n-well and NSDM, PSDM and HVTP bands and no NPC band, as it has no poly. The kit's diffusion is 0.63 x 0.69 um (0.4347 um\ :sup:`2`, 2.64 um), and ``original`` finds ours different from all 1170 kit cells.

Magic writes the pin's antenna figures from the diffusion that it drives, in the same form as the kit's LEF:

.. code-block:: text

   PIN DIODE
     DIRECTION INPUT ;
     USE SIGNAL ;
     ANTENNAGATEAREA 0.463050 ;
     ANTENNADIFFAREA 0.463050 ;

OpenROAD's antenna checker counts ANTENNADIFFAREA as diffusion on the net. With one diode on a net, the kit's technology LEF then allows a side-area ratio of about 2800 on met1 to met5, against 400 without diffusion, and about 280 on li1, against 75.

.. list-table::
   :header-rows: 1

   * - figure
     - scsparefab__diode_2
     - sky130_fd_sc_hd__diode_2
   * - diode area (um2) and perimeter (um)
     - 0.46305, 2.730
     - 0.4347, 2.640
   * - reverse current tt / ss (fA), limit 10000
     - 1.544 / 5269
     - 1.472 / 5079
   * - js A + jsw P tt / ss (fA)
     - 1.544 / 5270
     - 1.473 / 5079
   * - DIODE capacitance tt / ss (fF)
     - 0.978 / 1.089
     - 0.878 / 0.981 (kit Liberty)
   * - Liberty leakage tt / ss (pW)
     - 0.00278 / 8.43
     - 0.00634 / 1.44 (kit Liberty)

Our reverse current is row diode_leakage of ``signoff run signoff/scsparefab.toml`` at commit aa60285, and the kit's comes from ``signoff sim signoff/scsparefab.toml diode kit_diode``, which ``make datasheets`` ran at the same commit and wrote to ``doc/datasheets/diode_figures.txt``. The diode bench (``benches/diode.sp``, and ``benches/kit_diode.sp`` for the kit's cell) holds DIODE, VPWR and VPB at vdd and VGND and VNB at 0 V, and takes the current into DIODE. Like the decap4 bench, it sets gmin to 1e-18 S with ``option`` inside ``.control`` and takes gmin's current (``$gmin`` times DIODE's voltage, 1.8 aA at tt) off, so the figure is the junction's alone. A netlist without the diode leaves only gmin's current, which is negative once it is taken off, so the bench stops there and prints no figure.

The hand values are js A + jsw P from the kit's ``sky130_fd_pr__diode_pw2nd_05v5`` card, with its temperature equations from tref = 30 C (xti 2, eg 1.05 eV, emission coefficient 1.29 for the bottom and 1 for the sidewall). ``tests/diode_hand.tcl`` reads the area and perimeter from the ``.mag`` as the union of the ``ndiode`` and ``ndiodec`` rectangles, for our cell and for the kit's. The hand values above are those that ``tclsh tests/diode_hand.tcl leakage`` printed for these bench figures, and ``tests/diode.test``, which makes the same check on a bench run of its own, passed in ``make unit`` at commit 36265fc. The bench agrees within 0.1 % at both corners. The bounds are 2 %, because at ss the sidewall carries 89 % of our current, so a diode of twice the area moves the figure by only 11 % there (48 % at tt). ``tests/diode.test`` runs the bench on our netlist with the diode's area doubled and halved and requires the hand check to refuse both at both corners. It also runs the bench on a missing netlist, on one cut off before its ``.ends`` and on one without the diode, each of which must fail.

The characteriser treats diode_2 as a cell of kind ``input``, with one input and no output or function. Its Liberty leakage is the diode bench's current times vdd, which holds for DIODE high, as with DIODE low the junction has no bias. The DIODE capacitance is the charge that the source delivers over one 0.05 ns ramp per edge and 2 ns after it, divided by vdd. It is the junction's charge from 0 V to vdd of reverse bias plus DIODE's extracted wiring (0.425 fF). By hand, from the card's cj, mj, pb, cjsw, mjsw and php at the corner's temperature, the junction gives 0.552 fF at tt and 0.664 fF at ss, so the totals are 0.977 and 1.088 fF, against 0.978 and 1.089 fF in our Liberty (``tests/diode.test``). Sign-off's ``logic`` and ``arcs`` checks say that a cell without outputs has no logic and no arc to simulate, so neither of these Liberty figures is simulated again by sign-off, and the hand checks are what hold them. The Verilog model has the DIODE input and no logic. The n-well is fill_2's (2.0865 um\ :sup:`2`, 5.810 um), whose junction the datasheet gives beside the Liberty figure (0.01646 fA at tt, 434.1 fA at ss).

``signoff run signoff/scsparefab.toml -j 3`` at commit aa60285 passed drc, abutment, lvs (1 device and 5 ports), pex, lef, original, liberty and the diode_leakage row on the cell. At commit df23a6f, ``make margin-check`` found no violation in diode_2, ``make margin-check-pairs`` none in 324 pairs, and ``make contact-check`` no terminal with one contact where two fit (the diode holds four contacts and each rail connection two).

tap_1
~~~~~

One site with an n-well tie (two contacts) to VPWR and a substrate tie (one contact) to VGND. The substrate tie has room for one contact only, because the kit tap's PSDM band leaves 0.515 um of tap height inside its enclosure. The cell has only VPWR and VGND ports, and its LEF class is ``CORE WELLTAP``.

fill_1, fill_2
~~~~~~~~~~~~~~

Rails, n-well and bands only, with LEF class ``CORE SPACER``. They fill gaps of one to three sites, where a decap cell alone would leave n-wells closer than the 1.27 um nwell spacing.

Spare tile and array
--------------------

The spare tile (``tiles/scsparefab__tile.mag``) is one row of our cells holding one spare each of inv_2, nand2_1 and aoi21_1, with every spare input tied high on li1. ``make array`` runs ``scripts/array.tcl`` in Magic, which places 16 tiles in 4 rows of 4 and writes ``build/array/scsparefab__array_4x4`` as ``.mag``, GDS and LEF. Rows 1 and 3 are flipped about x, so that each pair of rows shares a rail. Every tile column has one VPWR and one VGND strap on met2, 0.70 um wide, over the tile's decap_4, with two via1 on every rail of its net. The spare gates' part of each tile stays free of met2 for the pins of an ECO. The array is a block (LEF class ``BLOCK``) whose only ports are VPWR and VGND, labelled on the straps. Its schematic, ``tiles/scsparefab__array_4x4.cdl``, is a CDL written apart from the layout that instantiates the tile as ``Xr0c0`` to ``Xr3c3``.

Because the 16 tiles are alike, LVS cannot tell their inner nets apart, and sign-off names such nets only from labels in the top cell. The script therefore puts a label with the schematic name (for example ``Xr0c0_inv_y``) on li1 over each spare output. The array bench (``benches/array.sp``) probes the 48 outputs through these labels and counts those more than 10 % of vdd away from VGND, which is where an output whose inputs are all high must sit. It also measures the small-signal capacitance between the supplies at vdd and the DC supply current at vdd. The current includes the n-well to substrate diode of the two n-wells (429.14 um\ :sup:`2` and 314.60 um of perimeter in all, each shared by a pair of rows), added as in the decap4 bench. The n-well's own capacitance is not in the capacitance figure.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - tile size
     - 18.86 x 2.72 um (41 sites)
   * - array size
     - 75.44 x 10.88 um between the outer rail centres, 75.44 x 11.36 um in the LEF with the outer half rails
   * - spare gates
     - 48, which are 16 each of inv_2, nand2_1 and aoi21_1
   * - spare outputs off their tied level, tt / ss
     - 0 / 0
   * - decoupling capacitance tt / ss (fF), limit 189
     - 581.2 / 578.2
   * - leakage tt / ss (pA), limit 200
     - 144.2 / 131.4

The figures come from ``signoff run signoff/scsparefab.toml`` at commit dc076d5 (rows array_tied_levels, array_capacitance and array_leakage, in the run of ``make datasheets``), which also passed drc, lvs (624 devices) and lef on the array. ``tests/array.test`` compares them with hand values from ``tclsh tests/array_hand.tcl``, whose figures below are from the bench run of ``tests/array.test`` at commit 3298a39 (the same bench figures as above). The capacitance at tt is 0.94 of 16 times the decap4 bench's 13.44 fF plus the Liberty capacitance of the six tied inputs of each tile (25.18 fF). By that estimate the tied gates give most of what the decaps do not. The leakage at ss is 1.00 of 16 times the least leakage state of each spare gate in our ss Liberty over vdd (98.7 pA) plus the n-well junction at 100 C (32.2 pA). At tt the inputs tied high are not the least leakage state, because every spare gate leaks least there with its inputs low (5.7 pA for the array in our tt Liberty), so the array leaks more at tt than at ss.

From left to right the tile holds tiehilo_1 (mirrored), inv_2, tiehilo_1 (mirrored), nand2_1 (mirrored), tap_1, tiehilo_1 (mirrored), fill_1, aoi21_1, tiehilo_1 and decap_4. A tie opens HI to one side only, to its left as drawn and to its right when mirrored, and li1 cannot cross a gate's output strip, so each tie sits right beside the inputs it feeds. aoi21_1 opens A1 and A2 to its left and B1 to its right, so it takes a tie on each side, and the tile has four ties. The tap sits near the middle, so every cell of the tile is well within reach of it.

Each spare input is tied to the level at which its gate leaks least at ss, taken from the leakage states of our ss Liberty. ``make tile`` makes the choice with ``scripts/tie_level.tcl`` and then follows each spare input pad through merged li1 on the tile's GDS to the tie it reaches (``scripts/tile_ties.py``). It fails when a pad reaches no tie, both ties or the other level. Every input comes out high.

.. list-table::
   :header-rows: 1

   * - gate
     - inputs tied
     - ss, tied state (pW)
     - ss, greatest state (pW)
     - tt, tied state (pW)
     - tt, least state (pW)
   * - inv_2
     - A high
     - 3.37
     - 10.70
     - 5.39
     - 0.375
   * - nand2_1
     - A, B high
     - 3.37
     - 14.53
     - 5.39
     - 0.039
   * - aoi21_1
     - A1, A2, B1 high
     - 3.14
     - 18.20
     - 5.38
     - 0.226

The figures are the leakage states of ``lib/scsparefab__ss_100C_1v60.lib`` and ``lib/scsparefab__tt_025C_1v80.lib`` at commit 3298a39, as ``tclsh scripts/tie_level.tcl`` reads them. At tt the order turns, and the state we tie is the greatest of each gate. We tie for ss because the review asked for the slow corner (R10 in the design review), and the array meets its leakage row at tt all the same.

Datasheets
----------

Each cell has a one-page datasheet in ``doc/datasheets/`` with its pins, size, timing, leakage, bench figures and devices beside the matching sky130_fd_sc_hd cell. ``scripts/datasheet.tcl`` writes the pages from the committed Liberty, LEF and CDL, the kit's Liberty and LEF, and ``doc/datasheets/bench_figures.txt``, which holds the spec figures of a ``signoff run`` taken from its ``spec/values.csv``. Timing is read at an input transition of 0.1 ns and a load of 5 fF, which is an entry of our tables, and the kit's tables are interpolated there. ``make datasheets`` runs sign-off and then rewrites the pages and the bench figures, and ``doc/datasheets/diode_figures.txt`` with the diode bench's figures of diode_2 and the kit's diode_2 from ``signoff sim``, of which diode_2's page shows the kit's below its own. It refuses to run while ``benches/``, ``cells/`` or ``signoff/`` hold uncommitted changes, because the bench figures name the commit of the run. ``make datasheet-check`` rebuilds the pages and compares them with the committed ones, and compares the committed bench figures with those of the last run, so it must run after sign-off. It also runs the diode benches again and compares their figures, rounded as written, with the committed ones to one unit in the last digit.

Routed block
------------

The routed block shows that OpenROAD can place and route an ordinary design with our cells alone, and sign-off's ``routed`` check runs DRC and LVS on it. The design is ``parity_compare`` (``flow/block/parity_compare.v``), which is combinational because the library has no flip-flop yet.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - a[15:0], b[15:0]
     - input
     - the two words
   * - parity
     - output
     - XOR of every bit of a
   * - equal
     - output
     - a = b
   * - greater
     - output
     - a > b, unsigned
   * - key_match
     - output
     - a = 0xC35A
   * - revision[3:0]
     - output
     - the constant 4'b1001

Yosys (``flow/block/synth.ys``) maps the design onto the tt Liberty, where abc may use inv_2, nand2_1, nor2_1 and aoi21_1 but not tiehilo_1. abc's default script crashes on this library in its ``&nf`` mapper, so ``flow/block/abc.script`` ends with the classic ``map`` instead. The revision port stays a constant in the netlist, and OpenROAD ties it off.

The OpenROAD script (``flow/block/place_route.tcl``) reads the kit's technology LEF and our built LEF. It floorplans at 40 % utilisation on ``unithd`` rows with a 5.44 um margin, places the pins on met2 and met3, and puts a tap_1 every 14 um as the kit's platform does. One tiehilo_1 drives bits 3 and 0 of ``revision`` from HI, and another drives bits 2 and 1 from LO. Each leaves its other output open. The power grid is the met1 rails with 1.6 um met4 straps at a 27.14 um pitch, which carry the VPWR and VGND pins. Every input port gets a diode_2 on its net before global placement, as a shuttle block's ports usually do, because the top-level wiring that reaches them is long. Global placement puts each diode between its port and the gates that it feeds. After global routing, ``repair_antennas`` with ``-diode_only`` inserts a diode_2 beside the gate of any net that breaks the technology LEF's antenna ratios on the global routes. Only then are the gaps filled with decap_8, decap_4, fill_2 and fill_1, largest first, because the repair needs free sites for its diodes. The fillers and diodes must be joined to the supplies after they are placed, because ``global_connect`` only reaches instances that exist when it runs. Detailed routing uses met1 to met4 and seed 7. OpenROAD runs on the ``ROUTE_THREADS`` threads that make gives it (3 by default), and no flow script sets its own count. Two runs give the same DEF. The DEF that the block's thread test (``tests/block.test``) routed on 2 threads was compared once with ``diff`` against the one routed on 3, when the test was added, and was the same.

Magic writes the GDS from the DEF (``scripts/block_gds.tcl``) with our ``.mag`` cells, never with LEF abstracts. It refuses a DEF instance whose cell was not loaded from the given ``.mag`` files, because Magic quietly drops an unknown cell or takes a kit cell from the PDK's own path. Magic's hierarchical processing is turned off for this write. With it on, Magic added NSDM slivers 0.01 um high to the top cell, over the PSDM of some tap_1 instances at a row boundary, and KLayout's deck reported nine nsdm.1 and psdm.1 errors there. Our cells' implant bands abut without help, and the written GDS passes both decks.

The counts below are those of ``make block`` (``build/block/cells.txt``, from ``flow/block/cell_count.tcl``) on the sources of commit 286a2ad, the first with nor2_1, decap_8 and diode_2 (620 instances). ``make block`` fails when a row cell has no instance. abc takes nor2_1 without any change to the design or the mapping, and the block holds fewer logic cells than without it (183 against 206 at commit dc076d5).

.. list-table::
   :header-rows: 1

   * - cell
     - instances
     - from
   * - scsparefab__nand2_1
     - 75
     - synthesis
   * - scsparefab__inv_2
     - 55
     - synthesis
   * - scsparefab__nor2_1
     - 39
     - synthesis
   * - scsparefab__aoi21_1
     - 14
     - synthesis
   * - scsparefab__tiehilo_1
     - 2
     - tie insertion
   * - scsparefab__tap_1
     - 46
     - tapcell
   * - scsparefab__diode_2
     - 32
     - one on each input port; antenna repair added none
   * - scsparefab__decap_8
     - 112
     - filler placement
   * - scsparefab__decap_4
     - 85
     - filler placement
   * - scsparefab__fill_2
     - 65
     - filler placement
   * - scsparefab__fill_1
     - 95
     - filler placement

The areas come from the same run (``build/block/place_route.log``). Utilisation is OpenROAD's ``report_design_area``, which counts the logic, tie, tap and diode cells but not the fillers.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 70.3 x 70.3 um
   * - core
     - 59.34 x 57.12 um (3390 um\ :sup:`2`, 21 rows)
   * - cell area without fillers
     - 1561 um\ :sup:`2`
   * - utilisation
     - 46 %

``signoff run signoff/scsparefab.toml`` at commit c232035, in ``make datasheets``, passed ``routed`` with all 14 items: every row cell used as now drawn, diode_2 included, no violation in Magic's or KLayout's DRC, and 1492 devices matched in LVS. The block held 1875 devices at commit dc076d5, before nor2_1, decap_8 and diode_2.

Sign-off does not check antennas, so ``make block`` prints OpenROAD's counts. The repair's own count on the global routes (GRT-0012) is the count before repair, and ``check_antennas`` on the detailed routes is the count after it.

.. list-table::
   :header-rows: 1

   * - antenna count
     - nets
   * - before repair, on the global routes, with the 32 port diodes
     - 0
   * - after repair, on the detailed routes
     - 0 (and 0 pins)

The counts are those of ``make block`` on the sources of commit 286a2ad, as they were at commit aa60285 before nor2_1 and decap_8 were merged. Without any diode, ``check_antennas`` also found no violation on the routed wires (``make block`` at commit dc076d5), so the block's own wires need no diode and the repair has nothing to do. To show that the repair works with our cell, ``tests/diode.test`` runs it on the block's placement with the technology LEF's side-area ratios cut a hundredfold (``tests/antenna_repair.tcl``). At commit df23a6f, before the merges, the first of its three passes found 114 nets in violation on the global routes, and the diode_2 count rose from 32 to 566 with no other cell added. With the kit's own ratios the same script adds nothing. The block's timing and density are not checked, by sign-off or by us.

Metal-only ECO
--------------

Every spare input in the tile is tied to a tiehilo_1 HI on the tile's own li1, so cutting a tie inside the tile cell would free that gate in all 16 tiles of the array. An ECO therefore never edits the tile. A metal change usually rewires several spares at once, so ``scripts/eco.tcl`` takes a list of row, column and gate triples. For each position in the list it copies the tile once, erases in that copy the li1 tie boxes that ``tiles/scsparefab__tile.spares`` lists for every gate freed there (and the tie nets' labels on them), and puts the copy in place of that one tile in a copy of the array, with the same placement and flip. It then brings each freed input and each freed output up to a met2 pin. Two copies of one tile overlaid at one position would tie each other's gates again, which is why a position gets one copy whatever the number of its gates. A designer frees spares with, for example::

    make eco ECO="1 2 nand2_1 3 0 aoi21_1 3 0 inv_2"

Rows are counted from the bottom and columns from the left, both from 0. The gate is one of ``inv_2``, ``nand2_1`` and ``aoi21_1``. The script refuses any other name, a position outside the 4 x 4 array, a list that is not a whole number of triples, and a gate given twice at one position. It also refuses a spares file or an array CDL that it cannot read in full, before it writes any file. Each pin is a stack on the gate's own pad or strip: an mcon, a 0.34 x 0.28 um met1 pad, a via1 and a met2 pad of the same size, labelled as a port in the copy and again in the top cell. The pad is sized for met1.4, met1.5, via.4a, via.5a, met2.4 and met2.5 plus 0.01 um, and each mcon keeps at least 0.19 um from li1 of other nets. Where a pad has room, the mcon sits clear of its licons. inv_2's A pad, nand2_1's A and B pads and aoi21_1's A1 and B1 pads are filled by their two licons, so there the mcon sits between them.

Every name carries the positions and gates, sorted by row, then column, then gate name, so one set of spares always gets one name and two different sets never share one. ``scripts/eco_list.tcl`` makes the names for both the script and the Makefile. A pin is named ``rRcC_GATE_PIN`` (for example ``r3c0_aoi21_1_B1``), a tile copy ``scsparefab__tile_eco_`` followed by its position and gates, and the array copy ``scsparefab__array_4x4_eco_`` followed by every position and its gates. A new list therefore builds new files beside the old ones, and make finds an ECO already built up to date. The script writes the following files into the output folder (``build/eco/`` for ``make eco``).

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``scsparefab__tile_eco_r3c0_aoi21_1_inv_2.mag``
     - one tile copy per position, with the ties of its freed gates cut and their pin stacks
   * - ``scsparefab__array_4x4_eco_r1c2_nand2_1_r3c0_aoi21_1_inv_2.mag``, ``.gds``
     - the array copy
   * - ``.lef``
     - CLASS BLOCK, with the freed pins and VPWR and VGND on met2
   * - ``.cdl``
     - the tile, each tile copy with its freed gates' pins as ports, and the array copy, written from ``tiles/scsparefab__tile.cdl`` and the array's CDL by text, never from the layout
   * - ``.v``
     - a module with the array copy's ports and one ``assign`` per freed gate, taken from the gate's own Verilog model with its pins renamed, with no delays

Only li1, mcon, met1, via1 and met2 change. ``scripts/metal_only.py`` flattens the original array's GDS and the ECO's, and compares every layer that is not li1, a metal or a via between them (diffusion, tap, poly, licon, the wells, the implants, HVTP, NPC, areaid, the pin and label layers of the wells and the boundary), each as a merged region with its texts. Layer names come from the kit's KLayout layer properties. Any difference fails with the layer and the place in um. A missing or unreadable GDS is an error, and so is a file that lacks any of the layers that every array of our cells holds (diffusion, tap, poly, licon, n-well, NSDM, PSDM, HVTP, NPC and areaid.standardc). ``make eco`` runs it after the build.

CI builds the list above, which frees nand2_1 of the tile at row 1 column 2 and two gates of the tile at row 3 column 0, both in flipped rows. ``make test`` runs it as stage ``eco``, and sign-off runs drc, lvs, lef and logic on it as one more cell. Its logic check simulates each freed gate through the extracted array at both corners. ``make margin-check-blocks`` runs the margin check on the array, on each tile copy and on the ECO array, and finds no violation, although via1 and met2 of the pin stacks have no margin row in the table. The tiehilo_1 that tied a freed gate stays in place with its HI output open.

``signoff run signoff/scsparefab.toml`` at commit dc076d5 passed drc, lvs, lef and logic on this ECO: no DRC violation, its 11 ports matched in LVS, its LEF true to the layout, and each of the three outputs agreeing with the Verilog in all 225 steps at tt and at ss. ``tests/eco.test`` also builds nand2_1 and aoi21_1 of the tile at row 0 column 1 (an unflipped row) as one copy, aoi21_1 at row 3 column 3, and inv_2 after nand2_1 at row 1 column 2, and runs the metal-only comparison on the first two. Sign-off sees only the signed-off list.

Logical effort
--------------

The logic spares are sized by logical effort (*CMOS logic gates and transistor sizing*, section "Sizing gates for equal drive"). Every device is made of the unit inverter's fingers, n = 0.62 um and p = 0.965 um. A device in a series stack of two is twice the unit width and a device in parallel equals it. A double-width series device does not fit one finger, so it is drawn as two parallel stacks of unit devices (nand2_1 has two A-B stacks of unit n). The table gives the widths that each input drives, in unit devices, and the hand logical effort that follows from them, g = (n + p gamma)/(1 + gamma) with gamma = p/n.

.. list-table::
   :header-rows: 1

   * - cell
     - input
     - n (units)
     - p (units)
     - g
     - g at gamma 1.5565
     - g at gamma 2
     - p
   * - inv_2
     - A
     - 1
     - 1
     - 1
     - 1.0000
     - 1.0000
     - 1
   * - nand2_1
     - A, B
     - 2
     - 1
     - (2 + gamma)/(1 + gamma)
     - 1.3912
     - 1.3333
     - 2
   * - nor2_1
     - A, B
     - 1
     - 2
     - (1 + 2 gamma)/(1 + gamma)
     - 1.6088
     - 1.6667
     - 2
   * - aoi21_1
     - A1, A2
     - 2
     - 2
     - (2 + 2 gamma)/(1 + gamma)
     - 2.0000
     - 2.0000
     - 3
   * - aoi21_1
     - B1
     - 1
     - 2
     - (1 + 2 gamma)/(1 + gamma)
     - 1.6088
     - 1.6667
     - 3

``tclsh effort/effort.tcl --cells`` prints these figures. It reads gamma from the devices of scsparefab__inv_2 in its CDL (two fingers of 0.62 um and two of 0.965 um, so gamma = 1.930/1.240 = 1.5565) and stops if it cannot read the file or finds no nfet or pfet there. Each gate's g comes from that gamma and the gate's topology, not from the gate's own CDL, and nor2_1's row is worked out the same way. A width drawn wrong in nand2_1 or nor2_1 therefore leaves the table unchanged, and only the fits of g and p against simulation can show it. The column at gamma 2 is the textbook inverter of n 1 and p 2, which gives the textbook 4/3 and 5/3. Parasitic delay follows the convention of *CMOS logic gates and transistor sizing*, section "Logical effort", in which p is the number of inputs in units of the inverter's p of 1.

Effort calculator
~~~~~~~~~~~~~~~~~

``effort/effort.tcl`` sizes a path as in *CMOS logic gates and transistor sizing*, section "Optimizing a path". The path is given as its gates from input to load, with the input capacitance of the first gate and the load, both in one unit (for example a unit inverter's input)::

    tclsh effort/effort.tcl --cin 4 --cload 192 nand2 nor2 inv

A gate is a textbook gate (``inv``, ``nand2``, ``nand3``, ``nor2``, ``nor3``, on the textbook inverter), one of our cells with the hand values above (``inv_2``, ``nand2_1``, ``nor2_1``, ``aoi21_1:A1``, ``aoi21_1:A2``, ``aoi21_1:B1``), or any other gate written as ``g=G,p=P``. ``*B`` after a gate gives the branching effort at its output, the total load there over the load on the path, so ``nand2*2`` is a NAND2 that drives two equal gates. ``--paths FILE`` reads one path per line in the same words, and lines that are blank or start with ``#`` are skipped. ``tests/cases/effort/reference.paths`` holds both examples below.

The calculator prints G, B, H, F, the best stage effort f = F^(1/N) for the path's own N gates and the path delay D = N f + P in units of tau. It then works each stage's input capacitance back from the load, C_in,i = g_i b_i C_out,i / f, where C_out,i is the next stage's input capacitance (C_load after the last gate). The load column of its table is b_i C_out,i. Last, it prints D with inverters added to the path, D(N) = N F^(1/N) + P + (N - N_path) with p = 1 for each added inverter, as the code in section "Optimizing with code" does, and the best stage count, which is the N of least D (the smaller N on a tie). An odd number of added inverters inverts the path's output, and the calculator does not track that.

A path that breaks one of these limits stops the calculator with a message, as does an unknown gate, a path with no gates, a missing ``--cin`` or ``--cload``, and a line of a path file that does not parse, named with its line number. The whole file is checked before anything is printed.

.. list-table::
   :header-rows: 1

   * - item
     - allowed
   * - gates in a path
     - 1 to 16
   * - stage counts scanned
     - the path's own count to 16, and a least delay past 16 stages fails
   * - branching effort B
     - 1 or more
   * - g of a ``g=G,p=P`` gate
     - above 0
   * - p of a ``g=G,p=P`` gate
     - 0 or more
   * - C_in, C_load
     - above 0

The gate-sizing example of *CMOS logic gates and transistor sizing*, section "Optimizing with code", is a NAND2, a NOR2 and an inverter from C_in = 4 to C_load = 192. ``tclsh effort/effort.tcl --cin 4 --cload 192 nand2 nor2 inv`` at commit a07ac97 printed::

    path nand2 nor2 inv, C_in 4, C_load 192
    path logical effort G = 2.2222
    branching effort B = 1
    electrical effort H = 48
    path effort F = 106.667
    best stage effort f = 4.743 over 3 stages
    path delay D = 19.228 tau (P = 5)
    stage  gate        g     p     b        C_in        load
    1      nand2  1.3333     2     1       4.000      14.228
    2      nor2   1.6667     2     1      14.228      40.485
    3      inv    1.0000     1     1      40.485     192.000
    stage counts, with inverters (p = 1) added
      N = 3  D = 19.228
      N = 4  D = 18.855
      N = 5  D = 19.723
      N = 6  D = 21.066
    best stage count N = 4, D = 18.855, f = 3.214

To the document's digits these are its G 2.222, H 48, F 106.7, f 4.74 and D 19.2, its input capacitances 4.0, 14.2 and 40.5, and its 18.9 at N = 4, where one added inverter makes the path faster.

The EXOR-2 of *Digital Design practice - 4* is three stages of NAND2, and the first drives two gates of the second stage, so the branching effort of 2 is written on the first gate. With C_in = 1 and C_load = 108, F is 512 and the stage gain 8. ``tclsh effort/effort.tcl --cin 1 --cload 108 nand2*2 nand2 nand2`` at commit a07ac97 printed::

    path nand2 nand2 nand2, C_in 1, C_load 108
    path logical effort G = 2.3704
    branching effort B = 2
    electrical effort H = 108
    path effort F = 512.000
    best stage effort f = 8.000 over 3 stages
    path delay D = 30.000 tau (P = 6)
    stage  gate        g     p     b        C_in        load
    1      nand2  1.3333     2     2       1.000       6.000
    2      nand2  1.3333     2     1       3.000      18.000
    3      nand2  1.3333     2     1      18.000     108.000
    stage counts, with inverters (p = 1) added
      N = 3  D = 30.000
      N = 4  D = 26.027
      N = 5  D = 25.411
      N = 6  D = 25.971
    best stage count N = 5, D = 25.411, f = 3.482

The input capacitances are the document's 18 and 3, and the first gate's load of 6 and input of 1 are its own check of the working. The document gives the delay as 94.5 from its own RC model of the NAND2 (4f + 7.5 per stage), which is not comparable with D = 30 here. It also asks whether a fourth stage would help, and with inverters of p = 1 the least delay is at five stages.

``tests/effort.test`` checks both examples to the documents' digits, and D at N = 4 and the XOR's first input capacitance against hand calculations within 0.001, close enough that a factor of 2 in B or H, or a missing inverter's p, fails. It checks the best stage count where an added stage wins, where it loses and where the least lies between two higher delays, and a case on each side of every limit above. Each failing input named above is tried, a missing inv_2 CDL stops every use of our cells but not a path of textbook gates, and a CDL with p twice n gives the textbook g of 4/3 and 5/3.

Logical effort fits
-------------------

``effort/fit.tcl`` measures g and p of every input of our spares in ngspice, on the netlists that ``signoff extract`` writes, and does the same for the kit's inv_2, nand2_1, nor2_1 and a21oi_1. The delay d of an input against its fanout h is fitted as d = tau (g h + p), the model of *CMOS logic gates and transistor sizing*, section "Logical effort". tau and the inverter's p come from inv_2, whose g is 1 by definition, so our figures are in units of our inv_2 and the kit's in units of the kit's inv_2. All runs are at tt_025C_1v80.

Bench
~~~~~

Each input is measured at the middle of a chain at fanout h, for h = 1 to 6. An ideal ramp from 0 to 1.8 V in 100 ps drives a shaping stage, which is a copy of the same cell at the same input. The shaping stage drives the cell under test and h - 1 other copies, so the cell under test sees the edge of a gate at fanout h rather than the ramp. The cell under test drives h copies of its own input. Each of those h copies, and each of the shaping stage's h - 1 other copies, is loaded in turn by a capacitor of h times the input's capacitance, in place of the h gates that it would drive in a chain. That capacitance is the charge that one more copy of the input draws over a rising and a falling edge, divided by twice the 1.8 V swing, and a first transient of the same deck measures it while the ramp stays low.

The other inputs are held where the input under test switches the output and, for B1 of aoi21_1, where one p device of A1 and A2 conducts in series with B1's, the case that the hand value assumes. The kit's cells take the same levels on the pins of the same names.

.. list-table::
   :header-rows: 1

   * - input
     - other inputs
   * - inv_2 A
     - none
   * - nand2_1 A, B
     - the other at 1
   * - nor2_1 A, B
     - the other at 0
   * - aoi21_1 A1, A2
     - the other of A1 and A2 at 1, B1 at 0
   * - aoi21_1 B1
     - A1 at 1, A2 at 0

The ramp rises at 0.1 ns and falls at 1.6 ns, so each bench gives one rising and one falling output edge. Delays are taken at 50 % of VPWR from the input of the cell under test to its output, and its input edge at 20 and 80 %, the thresholds of the characteriser. That edge ran from 23 ps (inv_2 at h = 1, falling) to 397 ps (B1 of the kit's a21oi_1 at h = 6, rising). Each output must be within 1 % of its rail 50 ps before the second edge and at the end of the run (3.1 ns), or the run fails. At h = 6 nand2_1's B output was still 1.9 % short of VPWR 0.85 ns after its edge, which set the spacing of the edges. The decks take the characteriser's gmin of 1e-15 S, with reltol 1e-4 and a longest step of 10 ps.

One ngspice process runs each cell, with every input and fanout of that cell in one deck, and ``EFFORT_JOBS`` processes run at a time (by default ``nproc``), the cells with most inputs first. Every deck sets ``num_threads=1``. The run folder holds the kit's ngspice settings (``libs.tech/combined/spinit``, copied as ``.spiceinit``, as the kit asks), because ngspice otherwise spends most of its time reading decks of this size: every device of a cell copies the kit's binned models. With them a deck of 144 aoi21_1 instances was read in 11 s instead of 66 s, and a deck of nand2_1's A at fanouts 1, 3 and 6 gave the same delays to every printed digit.

The capacitors stand in for 161 gates per input over the six fanouts, because a deck of aoi21_1 with every gate drawn out (627 instances) took 295 s against 52 s for the 147 instances of the bench, each run beside the seven other cells' on a loaded machine. The shaping stage's other copies stay gates: with capacitors there too, the delays moved by up to 2.3 % from a chain with every gate drawn out, against 0.9 % with the gates, over inv_2 A, nand2_1 A and B and aoi21_1 A2 and B1 at h = 3 and 6 (probe runs on the netlists of commit 6779c2d).

Fit
~~~

The mean of the rise and fall delays is fitted against h by least squares over the six fanouts. For each fit the worst point is the one farthest from the line, as a fraction of the line's delay at that fanout, and a fit whose worst point lies more than 3 % off stops the run with the cell and input named. The worst points of the table below are 1.48 % (our inv_2, at h = 1) and 1.52 % (the kit's inv_2), and every other input stays under 0.6 %. g is the slope over inv_2's slope tau, and p the line's delay at h = 0 over tau.

Table
~~~~~

``make effort-table`` writes ``effort/fits.txt``, which names its generator and the commit of its run, so it refuses to run while ``cells/``, the fitter, the calculator, ``char/common.tcl`` or ``signoff/scsparefab.toml`` differ from the last commit. The table gives each input's fitted g and p, the hand g from the drawn widths (as ``tclsh effort/effort.tcl --cells`` prints it), the textbook g on an inverter of n 1 and p 2 (*CMOS logic gates and transistor sizing*, section "Logical effort", which gives none for an AOI21), and the kit's fitted g and p. The figures below are those of ``effort/fits.txt``, which ``make effort-table`` wrote at commit 9ec88eb. A run of ``tclsh effort/fit.tcl table`` on the work tree at commit 6779c2d, before the fitter was committed, gave the same figures. tau was 18.542 ps for our inv_2 and 18.092 ps for the kit's.

.. list-table::
   :header-rows: 1

   * - cell
     - input
     - g
     - p
     - hand g
     - textbook g
     - kit cell
     - kit g
     - kit p
   * - inv_2
     - A
     - 1.0000
     - 0.7876
     - 1.0000
     - 1
     - inv_2
     - 1.0000
     - 0.8266
   * - nand2_1
     - A
     - 1.3670
     - 1.2822
     - 1.3912
     - 4/3
     - nand2_1
     - 1.2845
     - 1.4792
   * - nand2_1
     - B
     - 1.6683
     - 2.1078
     - 1.3912
     - 4/3
     - nand2_1
     - 1.2795
     - 1.8232
   * - nor2_1
     - A
     - 1.9113
     - 2.4681
     - 1.6088
     - 5/3
     - nor2_1
     - 1.7039
     - 2.4361
   * - nor2_1
     - B
     - 1.5860
     - 1.5476
     - 1.6088
     - 5/3
     - nor2_1
     - 1.6852
     - 1.8246
   * - aoi21_1
     - A1
     - 1.8126
     - 2.9061
     - 2.0000
     - none
     - a21oi_1
     - 2.0304
     - 3.2973
   * - aoi21_1
     - A2
     - 1.9705
     - 3.5337
     - 2.0000
     - none
     - a21oi_1
     - 1.9262
     - 3.8332
   * - aoi21_1
     - B1
     - 1.6007
     - 2.5137
     - 1.6088
     - none
     - a21oi_1
     - 1.7261
     - 2.5702

These are comparisons, not pass marks. For a designer who sizes a path with our cells they mean the following.

* The hand value holds for the input whose device sits next to the output in its series stack: nand2_1 A (1.367 against 1.391), nor2_1 B (1.586 against 1.609), aoi21_1 A1 (1.813 against 2.0, better than the hand value) and aoi21_1 B1 (1.601 against 1.609).
* The other input of nand2_1 and of nor2_1 is about 20 % worse than the hand value (nand2_1 B 1.668, nor2_1 A 1.911). Its device sits at the rail end of the stack, so its edge must also charge or discharge the node inside the stack, and nand2_1's B draws 18 % more charge over an edge than A (an input capacitance of 4.12 against 3.49 fF in the bench). Put the latest signal of a path on nand2_1 A, nor2_1 B or aoi21_1 A1 and B1, and size with the fitted g of the input that the path uses, for example ``g=1.6683,p=2.1078`` for nand2_1 B in the effort calculator.
* p is in units of tau, in which our inverter's own p is 0.79 rather than the textbook's 1, while the calculator's added inverters take p = 1. The inputs at the rail end of a stack carry the most (nand2_1 B 2.11, nor2_1 A 2.47, aoi21_1 A2 3.53).
* The kit's nand2_1 keeps unit-width series devices, and its g is still lower than ours (1.28 on both inputs). Fitted apart, its falling output gives g 1.31 and ours 1.33 on A, so two stacked devices cost the kit's cell far less than the factor of 2 of the hand model, and doubling our series width buys a nand2_1 with 1.4 times the kit's input capacitance (3.49 against 2.48 fF on A), and so about 1.3 times its drive at a g 6 % higher, but not a lower g. The kit's nor2_1 and a21oi_1 lie within 12 % of ours on every input, on either side.

Check
~~~~~

``make effort-check`` extracts the kit's four cells into ``build/effort/kit``, fits every row again into ``build/effort/check`` and compares g, p and the hand g of every row, and the kit's g and p, with ``effort/fits.txt``. Any figure more than 3 % off in either direction fails, with its cell, input and figure named, and so does a row missing on either side. A missing netlist, ours or the kit's, stops the run with the file's name before any ngspice process starts, and a missing table stops it before the fit. ``make test`` runs it as stage ``effort``, after ``tie-drive``. On the 8-core machine with little other work, the kit's extraction and the fit of every row took 45 s, and our aoi21_1's process alone 42 s. The other seven took 9 to 24 s each, and the eight 143 s together. Under sign-off ``nproc`` gives 1 (sign-off sets ``OMP_NUM_THREADS=1``), so a fault run fits one cell at a time, and ``signoff run --only faults -j 2`` of the probe configuration below, with five fault entries, took 337 s on a loaded machine.

The fault ``effort_width`` (``tests/faults/effort_width.patch``) removes one of nand2_1's two unit A fingers, XMN2 and its gate, from the layout and the schematic, and keeps the drawn rules and the margins (kit DRC, abutment and ``make margin-check`` passed on a patched copy). Its build extracts the copy's nand2_1 again and its command is ``make effort-check``. In ``signoff run --only faults`` of a probe configuration that adds a copy of this entry whose check reads the table above, the check failed on three figures of nand2_1: B's g moved by +31.1 % (2.1868 against 1.6683), B's p by -14.7 % and A's p by +7.9 %. A's own g moved by only -0.2 % (1.3649), because its input capacitance fell by 28 % (2.53 against 3.49 fF) while its pull-down strength halved: fitted apart, its rising edge gave g 1.34 instead of 1.40 and its falling edge 1.41 instead of 1.33, and the mean hardly moved. The check compares the size of a change and not its sign, so the fault is caught on B's g, which sign-off looks for in the output (``says = "nand2_1 B: g"``).

``tests/fit.test`` recovers g 1.6, p 2.1 and an inverter's p of 0.8 exactly from made-up delays, finds the worst point of a fit where it lies in both orders, passes a worst point 2.95 % off its line and fails one 3.05 % off, and fails a delay that does not grow with fanout. It fails a log with a garbled number, an extra word, a missing fanout or capacitance, a doubled line, an output 2 % short of its rail, a negative capacitance or an unknown input, and an empty log. Against a committed table it passes figures 2.9 % off in either direction and fails them 3.1 % off in either direction, and fails a missing or added row, a figure that is no number and a changed column list. A missing netlist of ours or the kit's and a missing table each stop the run with their own message, and a missing netlist of ours (nor2_1's, with every row asked for) stops it before any deck is written. It fits our inv_2 and nand2_1, counts h loads and h - 1 other copies in the deck at h = 1 and 6, and compares the fitted delay of nand2_1 A at h = 3 with a deck of that chain with every gate drawn out (``tests/cases/fit/direct.sp``) within 3 %. Last, it applies the fault's patch to a copy of nand2_1.

Builds and tests
----------------

``make`` builds every view from source, and ``make -jN`` gives the same views. No two recipes write one file: the netlists come from one ``signoff extract`` of every cell, the GDS and the LEF each from one Magic run, and the Liberty and the Verilog from one characterisation sub-make, which runs ``CHAR_JOBS`` ngspice processes whatever ``-j`` make was given and finds the netlists and the LEF already built. Every Magic script reads the cells with Magic's file locking disabled. Magic opens a cell read-only while another Magic process holds its lock, and ``lef write`` then leaves out the LEF header and still exits 0, so the LEF writer also checks every LEF it writes for its header, its one macro and ``END LIBRARY``, and the GDS writer checks that the stream holds the cell and ends in ENDLIB.

On a copy of the work tree at commit 0c7f077, ``make -j8`` from an empty ``build/`` passed 3 of 3 times (40 to 47 s), with one ``signoff extract`` each, and ``make -j8 layout`` from an empty ``build/`` passed 10 of 10 times. Every LEF, Liberty and Verilog file each run built equalled the committed one.

``make unit`` runs the test files in ``tests/``, ``UNIT_JOBS`` at a time (by default ``nproc``), each in its own ``tclsh``, longest first by ``tests/durations``. Each test file writes only under its own folder, ``build/tests/FILE/``, and every ``signoff`` call in a test passes ``-j 1`` or ``-j 2`` and ``--out`` (with ``--to`` for ``signoff extract``) in that folder. After the last file the runner checks that ``make -q all`` still holds, so no test has changed what sign-off judges. A file that stops without its totals line, a listed known miss that passes or does not run, and an unreadable line of ``tests/known_misses`` or ``tests/durations`` each fail the run.
