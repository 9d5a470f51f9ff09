Library guide
=============

scsparefab cells are drawn on the sky130_fd_sc_hd row, so they abut its cells in every flip and can be placed by OpenROAD on ``unithd`` sites beside them. Each layout is a ``.mag`` file placed shape by shape in Magic, and each schematic is a CDL written apart from it. All cells use ``nfet_01v8`` and ``pfet_01v8_hvt`` at L = 0.15 um.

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
     - NSDM -0.19 to 1.015, PSDM 1.375 to 2.91, HVTP 1.25 to 2.72, NPC 0.975 to 1.345 (um), full width, by ``MASKHINTS_*`` properties
   * - 81/4 (areaid.standardc)
     - the whole cell, by ``MASKHINTS_STDCELL``
   * - ports
     - as the kit: signals, then VGND, VNB, VPB, VPWR; VNB is labelled on pwell and VPB on the n-well

The NSDM, HVTP and NPC band edges are the kit's own. Magic grows implants, HVTP and NPC only around the shapes that need them, and at other edges of those bands our cells fail nsdm.1, hvtp.2 or npc.2 beside kit cells. The PSDM band starts 0.02 um above the kit's (1.375 against 1.355 um), so that every gate contact keeps licon.9 plus margin (0.130 um) from PSDM. That edge passes drc and abutment with the kit's cells. tap_1 takes the kit tap's bands instead (PSDM 0.19 to 0.975 and 2.53 to 2.91, NSDM -0.19 to 0.19 and 1.395 to 2.53), which keep 0.38 um to the neighbours' bands of the same implant. Fill cells carry NSDM, PSDM and HVTP but no NPC, as the kit's fill cells do.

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

Every contact is its own 0.17 um square, and every terminal with room for two contacts has two: each p source or drain strip, the inverter's gate pad, each n-well tie and each rail connection of a cell two or more sites wide. An n strip of 0.62 um has room for one contact only, because two stacked along it need 0.63 um.

One margin cannot be met in this template, and it is on the pending list. The NPC band encloses every gate contact by exactly the kit's 0.10 um (``plan:margin:npc``), which follows from the kit's NPC band edges. The gate contact ends at y = 1.245 um and the PSDM band starts at 1.375 um, so the contact keeps 0.130 um from PSDM (``tests/contact_psdm.test`` measures it on the written GDS).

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

n strip contacts sit at y = 0.47 to 0.64 um, except the nand2_1 output contact at 0.645 to 0.815 um (see below). p strip contacts sit at 1.615 to 1.785 and 2.125 to 2.295 um, so that the li1 of a p strip keeps 0.19 um from a gate pad below it.

Cells
-----

Widths are the LEF sizes that ``signoff run signoff/scsparefab.toml`` reported (check ``lef``, items ``CELL/size``) at commit 4d09efd. The kit's widths are from ``sky130_fd_sc_hd.lef``.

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
     - 2.76
     - 6
     - sky130_fd_sc_hd__nand2_1
     - 1.38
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

Our logic cells are wider than the kit's because the margins set the contacted poly pitch to 0.46 um and because nand2_1 draws its double-width series devices as two stacks of unit devices.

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

The pull-down is two A-B stacks of unit nfets, drawn as GND, B, n0, A, Y, A, n1, B, GND along one diffusion, with the series nodes n0 and n1 left uncontacted. The pull-up is one unit pfet per input, on the columns of the left A gate and the right B gate, with the output strip between them. The CDL lists the six devices exactly as drawn.

The two B gates sit at the ends of the diffusion, so they are joined on li1 by a U that runs under the output contact, 0.19 um above the VGND rail strip. The output contact is therefore placed at the top of its n strip, and its li1 is widened in x so that the U clears it. Pin B is the left gate pad, and the right pad is on the same li1. Pin A is a single contact left of the output strip. A second A contact does not fit inside the U at rule plus margin in six sites, so A has one contact.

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

tap_1
~~~~~

One site with an n-well tie (two contacts) to VPWR and a substrate tie (one contact) to VGND. The substrate tie has room for one contact only, because the kit tap's PSDM band leaves 0.515 um of tap height inside its enclosure. The cell has only VPWR and VGND ports, and its LEF class is ``CORE WELLTAP``.

fill_1, fill_2
~~~~~~~~~~~~~~

Rails, n-well and bands only, with LEF class ``CORE SPACER``. They fill gaps of one to three sites, where a decap cell alone would leave n-wells closer than the 1.27 um nwell spacing.
