Design review
=============

The plan went through a design review before any cell was drawn, by reviewers who had no part in it and were given only the requirements and the plan. Each finding below came with a failing case, and the plan was changed as stated. A second round (S1 to S3, then R13 to R17) came from a second reading of the plan and from short probes on the first drawn cells, and changed the tie cell, the ECO step, the PSDM band and the supply limits. A third round (T1 to T5, then R18 to R22) came from measuring the tile, the array, the ECO and the routed block from outside the project. The rows of the third round that are repaired so far are T1 to T5, R18, R19, R21 and R22. A fourth round (U1 to U5) came from measuring those repairs on clean clones, and found faults in parallel builds, in the unit tests' run time and writes, and in the tie and junction figures. U1 to U5 are repaired. Where the part that covers a row is not built yet, the row names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - R1
     - high
     - A 1.0 um p finger and a 0.65 um n finger do not fit the 2.72 um row with the gate contact between them at rule plus margin (2.775 um needed).
     - The vertical stack is budgeted once in the template. The unit widths are n = 0.62 um and p = 0.965 um (0.975 um before R15), as drawn in inv_2.
     - ``signoff run`` drc and lvs on every logic cell (widths matched to the CDL). ``make margin-check`` counts zero errors on every cell at rule plus margin.
   * - R2
     - high
     - One tie cell per tile cannot reach every spare input on li1, because each gate's output strip blocks li1.
     - A tiehilo_1 between the gates it ties, with each input pad on the side facing its tie.
     - ``signoff run`` lvs on scsparefab__array_4x4 (every spare input on a HI in its tile) and its row array_tied_levels (no spare output off its level). The tile itself stands as ``plan:tile:tile``.
   * - R3
     - medium
     - Netgen merges parallel devices but not series ones, so a nand2 drawn as two unit A-B stacks does not match a CDL with one double-width stack.
     - The CDL describes the two stacks as drawn.
     - ``signoff run`` lvs on nand2_1 (6 devices match) and aoi21_1 (11 devices match).
   * - R4
     - medium
     - Magic's tech has no npc rule, and the NPC band encloses the gate contacts by exactly the kit's 0.10 um, so an npc margin can be neither checked nor met.
     - npc carried no margin at first, and the shortfall was recorded as unmet (``plan:margin:npc``). T1 measured it and widened the NPC band.
     - See T1.
   * - R5
     - high
     - Two contacts drawn as one 0.17 x 0.51 um area are cut at exactly the kit spacing, which a raised licon.2 in Magic does not see.
     - Each contact is drawn as its own 0.17 um square, and the margin checker flags any larger contact area.
     - ``make margin-check`` flags a contact area over one cut. ``tests/margin.test`` has 0.17 x 0.51 um and 0.17 x 0.34 um merged areas, which fail.
   * - R6
     - medium
     - The effort-width fault patched in the .mag alone makes ``signoff extract`` refuse the layout, so the fit crashes instead of catching the fault.
     - The patch changes .mag and .cdl together, and a missing netlist stops the fit with its own error.
     - ``[[fault]]`` effort_width in every ``signoff run``: its patch removes one A finger from both files, and its build extracts the copy's nand2_1 again before ``make effort-check``. ``tests/fit.test`` (a missing netlist of ours or the kit's stops the fit with the file's name before any deck is written).
   * - R7
     - medium
     - With decap cells as the only filler, gaps of one to three sites leave n-wells closer than 1.27 um.
     - fill_1 and fill_2 are built with tap_1, in the first set of cells.
     - fill_1 and fill_2 pass drc and abutment in ``signoff run``. The routed block fills its gaps with decap_4, fill_2 and fill_1 and passes ``routed`` (drc and lvs).
   * - R8
     - medium
     - Magic in batch mode exits 0 after a Tcl error and creates an empty cell for a missing .mag, so a script can pass having checked nothing.
     - Every Magic script catches errors and exits 1, checks each file before loading it, and ends with a cell count that must equal the cells asked for.
     - ``make unit``: the GDS script fails on a missing and on a garbled .mag (``tests/gds.test``).
   * - R9
     - medium
     - ngspice's default gmin of 1e-12 S overstates leakage many times over at tt, and a decap's DC current is numerical noise.
     - gmin is 1e-15 S in every deck and in sign-off's ``[spice] options``. The diode bench uses 1e-18 S and the decap bench adds the n-well junction.
     - ``[spice] options`` in ``signoff/scsparefab.toml`` and every characterisation deck. The leakage states of every logic cell pass ``arcs`` in ``signoff run``. The decap4 bench adds the n-well junction and states that tunnelling is not modelled. The diode bench comes with ``plan:bench:diode``.
   * - R10
     - medium
     - Tying every spare input low is not the low-leakage state of inv_2 at ss, because its nfet is standard threshold and its pfet is hvt.
     - Each input is tied by the gate's measured leakage at the slow corner.
     - ``make tile`` takes each spare's least leakage state from our ss Liberty (``scripts/tie_level.tcl``), which is every input high, and checks on the tile's GDS that each input reaches a tie at that level (``scripts/tile_ties.py``). ``tests/tile.test`` gives the chooser states in both orders. The array bench's row array_leakage holds at both corners, and ``tests/array.test`` matches its ss figure with 16 times the least leakage state of each spare gate in our ss Liberty plus the n-well junction.
   * - R11
     - medium
     - Flip-flop constraints on 7 x 7 tables take past the CI budget.
     - 3 x 3 constraint tables, one process per table.
     - Not built. ``plan:cell:dfxtp_1``.
   * - R12
     - high
     - Magic grows implants, HVTP and NPC only around the shapes that need them, so its GDS fails hvtp.2, nsdm.1, psdm.1 and npc.2 beside kit cells.
     - NSDM, PSDM, HVTP, NPC and 81/4 are full-width mask-hint bands at exactly the kit's edges (the tap takes the kit tap's bands).
     - ``signoff run`` drc and abutment on every cell; ``make unit`` checks that 81/4 covers every written cell.
   * - S1
     - high
     - A cross-coupled tie pair with a DC load on both outputs can power up with HI = 0 and LO = 1 and stay there, since both devices then have zero gate drive. A DC bench that converges on the good state passes it.
     - Each output device of tiehilo_1 is gated from an internal node held by a diode-connected device, apart from HI and LO, and the tie bench ramps VPWR from zero with both loads connected.
     - Spec rows tie_hi_drop and tie_lo_level in ``signoff run`` at tt and ss. ``tests/tie.test`` keeps the rejected pair (``tests/cases/tie_powerup/cross_coupled.sp``), which still ends with HI at 2.4 uV and LO at 1.80 V.
   * - S2
     - high
     - A li1 cut inside the tile cell frees that gate in all 16 placed copies, and the array has no signal port, so no metal-only change can free one spare gate.
     - An ECO step copies the chosen tile under a new name, cuts its ties and exposes the freed pins in layout, LEF and CDL, and one such ECO is run through DRC and LVS.
     - ``make eco`` frees nand2_1 of the tile at row 1 column 2 and aoi21_1 and inv_2 of the tile at row 3 column 0, and sign-off runs drc, lvs, lef and logic on ``scsparefab__array_4x4_eco_r1c2_nand2_1_r3c0_aoi21_1_inv_2``. ``tests/eco.test`` checks the written CDL, Verilog and LEF and the metal-only comparison, which fails on a moved poly rectangle.
   * - S3
     - medium
     - Gate contacts end at y = 1.245 um and the PSDM band starts at 1.355 um, 0.110 um apart. That is licon.9 exactly, against 0.130 um at rule plus margin, while Magic checks only the contact to p-diffusion (0.235 um) and passes it.
     - See R15.
     - See R15.
   * - R13
     - high
     - nand2_1's A pad was boxed in on li1 by B's U strap, the VPWR strip and Y, so A could never be tied in the tile or freed by an ECO.
     - Every input pad opens onto a side of its cell through a li1 channel of at least 0.55 um. nand2_1 was redrawn with its p devices on the right-hand gates, so A rises into the free upper left, and pin B is the right gate pad.
     - ``tests/pad_access.test`` on every logic cell, with a boxed-in case and a channel one grid step short of 0.55 um, both of which fail. In the tile, ``make tile`` follows each spare input pad through merged li1 to its tie, and ``tests/tile.test`` fails a tile with nand2_1's A cut from its tie.
   * - R14
     - medium
     - The ECO array has signal ports, so sign-off's logic check needs its Verilog model.
     - The ECO script also writes the changed array's Verilog.
     - Sign-off's logic check simulates each of the three freed gates of the signed-off ECO through the extracted array at tt and ss.
   * - R15
     - medium
     - With the PSDM band at the kit's 1.355 um, every gate contact was 0.110 um from PSDM (case S3), and the stack line "0.235 + 0.02" had put one margin on two rules.
     - PSDM band from 1.375 um, p-diffusion from 1.51 um, unit p 0.965 um.
     - ``make margin-check`` measures 0.130 um on the written GDS of every cell with a gate contact, and ``tests/contact_psdm.test`` has cases at 0.125 and 0.130 um. drc and abutment pass on every cell in ``signoff run``.
   * - R16
     - medium
     - Leakage limits taken from the kit's Liberty at ss are about 1000 times what the kit's combined models give, so decap and array limits of 100 pA and 400 nA could never fail.
     - Limits restated against our own ngspice figures in the locked specification (decap_4 2 pA, decap_8 4 pA, diode 10 pA, array 200 pA).
     - Spec rows decap4_leakage, decap8_leakage and array_leakage at tt and ss. The diode row is pending with its cell (``scsparefab:spec:diode_leakage``).
   * - R17
     - low
     - Sign-off drops a deck's own ``.include`` of kit model files, and its combined library has no n-well diode, so a decap bench that includes that model card from the kit fails.
     - The n-well diode model comes in through ``[spice] include``, or a copy in ``tests/fixtures/`` with a 'tool:' row.
     - The decap4 and decap8 benches in every ``signoff run``, with the kit's ps2nw model card in ``[spice] include``. Sign-off loads it from the kit, so no copy and no 'tool:' row are needed.
   * - T1
     - medium
     - NPC encloses every gate contact by exactly 0.10 um, Magic has no npc rule, and the margin check does not measure it, so the unmet margin is stated but never measured.
     - The margin check measures the NPC enclosure of every gate contact on the written GDS against 0.11 um (``scripts/contact_npc.py``). A band of 0.965 to 1.355 um passed drc and abutment beside one kit cell for each span of NPC that the kit's cells carry at their side edges, so every row cell now draws it, and ``plan:margin:npc`` is gone.
     - ``make margin-check`` measures 0.110 um in every cell with a gate contact. ``tests/contact_npc.test`` (0.105 um in y and in x fails, 0.110 um passes, a contact partly outside NPC or on its edge fails, the least of two unequal enclosures in both orders, a hand-worked notch corner, a garbled or missing GDS and a bad limit, which fail). ``signoff run`` drc and abutment with the kit cells of ``library.abuts``, and two probe runs that lay every junction (library guide, margin check).
   * - T2
     - high
     - The margin checker given a moved copy of tap_1 beside the committed one reported no error, because Magic keeps the first file of a cell name. A margin table without its li.3 row passed, even with the margin fault applied. The contact checker run on one cell other than nand2_1 failed on nand2_1's row, which it had not checked.
     - ``load_cell`` in ``scripts/magic_common.tcl`` fails on a second file of a cell name already held, naming both files, so every Magic script does. The margin checker holds its own list of the rules it raises and refuses a table that lacks one of them or adds another. The contact checker judges stale rows only for the cells of its run, and for cells that the library does not hold.
     - ``tests/gds.test`` (a moved tap_1 in both orders, a subcell read from a second file, and a parent whose folder holds no such file, which passes). ``tests/margin.test`` (the moved tap_1 as the cell and as the tap, the li.3 row deleted, an extra row, and the fault copy with li.3 deleted, each of which fails). ``tests/contact.test`` (inv_2 alone passes, a stale inv_2 row fails, a row of a cell outside the library fails).
   * - T3
     - medium
     - nand2_1's A pad holds one contact where the poly has room for two. The contact check reports it, and it stands as a pending row against the first use case's acceptance.
     - nand2_1 is redrawn in seven sites with two contacts on each of its three gate pads. Six placements in six sites fall short, each worked out in the library guide. The contact check now also covers the tile and the array.
     - ``make contact-check`` reports no terminal on every cell, the tile and the array. ``tests/contact.test`` (a parent holds its children's findings at their places, a missing or garbled subcell fails, and the tile and the array give none). ``tests/pad_access.test`` (nand2_1 opens A to the right at 0.815 um and B to both sides). ``make tile`` follows every spare input to its tie in the tile, where nand2_1 is mirrored.
   * - T4
     - low
     - decap_4's tt Liberty leakage was -3.7e-8 nW, a negative figure from numerical residue, and no cell's leakage figure said anything of its n-well junction, which the benches add (0.6 pA for a decap_4 n-well at ss).
     - A negative leakage stops the cell's run with its name and input state. decap_4's Liberty leakage is its decap4 bench's supply current times vdd, because its netlist has no leakage path. Every other cell keeps the extracted netlist's leakage, and each datasheet states the junction current of the cell's drawn n-well at tt and ss beside it (``scripts/nwell_junction.tcl``).
     - ``tests/char.test`` (a negative state in a log, a state of exactly zero, a run on a netlist whose supply current is negative, which writes no result, bench figures that are negative, missing or doubled, and decap_4's Liberty against sign-off's decap4 figures at both corners). ``tests/nwell.test`` (every cell's junction figure against the decap4 bench's junction current scaled by area and perimeter, within 0.75 to 1.33, a doubled figure and a doubled area that fail, and missing or garbled inputs).
   * - T5
     - high
     - ``make eco ECO_GATE=inv_2`` after a nand2_1 ECO at the same position exited 0 and kept the nand2_1 ECO, and two ECOs at one position would share a tile copy's cell name. One ECO could free one gate only.
     - ``make eco ECO="ROW COLUMN GATE ..."`` frees a list of spares. Every generated name (tile copies, array copy, pins, files) carries the positions and gates, from ``scripts/eco_list.tcl``, so a changed list builds new files and a position and gate given twice is refused.
     - ``tests/eco.test``: inv_2 after nand2_1 at row 1 column 2 builds both and leaves the first unchanged, make rebuilds on a changed list and finds the signed-off list up to date, and an unknown gate, an odd-length list, a gate given twice, a missing or garbled spares file and a missing, garbled or short array CDL each fail and write nothing. Sign-off's drc, lvs, lef and logic on the ECO of three gates in two tiles.
   * - R18
     - high
     - The router follows the kit's tech LEF, whose li1-to-met1 vias enclose mcon in met1 by 0.03 and 0.06 um at 0.14 um met1 spacing: on the routed block at 28ec531, 454 mcons are under met1.4 plus margin and 705 met1 gaps under met1.2 plus margin, none under the kit's rules. A margin check over the whole block can never be zero.
     - The block is margin-checked on its placed cells without the router's wires, and routed metal is held to the kit's rules by sign-off's routed check. Every ordered pair of our row cells is margin-checked side by side in every flip, so no junction is left to the kit's rules alone (``plan:margin:abutment`` is gone).
     - ``make margin-check-placement`` and ``make margin-check-pairs`` in ``make test``. ``tests/margin.test`` (li1 at 0.17 um across a junction fails li.3 in each flip that brings it together while each cell passes alone, 0.19 um passes and 0.185 um fails, unequal cells in both orders, a junction in an N and an FS row of a placement, overlapping or off-grid instances, and missing or garbled cells and DEFs, which fail).
   * - R19
     - high
     - Adding the n-well junction to Liberty leakage fails sign-off's arcs check at ss, which re-simulates the least leakage state on a netlist without the junction within a factor of 1.35: aoi21_1 4.60 against 3.137 pW (1.47), nand2_1 1.36.
     - The Liberty keeps the netlist's leakage. The junction is stated in the datasheets and added in the benches (T4).
     - Sign-off's arcs check on every cell in ``signoff run``. The datasheets' junction figures, checked by ``tests/nwell.test`` and by ``make datasheet-check`` against a fresh run of ``scripts/nwell_junction.tcl``.
   * - R22
     - medium
     - An ECO of nand2_1 and aoi21_1 in one tile, made as two per-gate copies at one position, overlays two layouts that each keep the other gate's ties, so neither spare is freed and every device is doubled.
     - One tile copy per position, which cuts the ties of every gate listed there and is named by the position and its gates (``scsparefab__tile_eco_r3c0_aoi21_1_inv_2``).
     - ``tests/eco.test`` builds nand2_1 and aoi21_1 of the tile at row 0 column 1 as one copy, checks both gates' inputs are ports on no tie, and runs the metal-only comparison. The signed-off ECO frees aoi21_1 and inv_2 of one tile, and sign-off's lvs and logic pass on it.
   * - U1
     - high
     - array.test and decap.test ran ``signoff extract`` without ``--to``, so they rewrote ``build/extracted/scsparefab__decap_4.spice``. In parallel, decap-1.2 found no netlist while the extract ran, and in series the signoff stage then characterised decap_4 again and rebuilt the Liberty, the Verilog and the block, so sign-off judged views that the unit tests never saw (the CI log at 57921e4 shows both).
     - Tests write only under ``build/tests``, each test file in its own folder there. Every ``signoff extract`` and ``signoff sim`` in ``tests/`` has ``--to`` and ``--out`` in that folder. The tile check and the ECO's metal-only comparison write a report, so ``make all`` names files only and ``make -q all`` can tell whether anything changed.
     - The unit runner runs ``make -q all`` after the last test file and counts it as one test (``tests/runner.test`` shows a stale target failing the run).
   * - U2
     - high
     - Comparing the tie drive figures at their written digits failed the untouched file (conb_1's 24040 uA is written from 24035), and the 1 % tolerance let a hand edit of 0.5 % (1.794 to 1.803 V) pass and a figure written as 0 come back as anything under 1 V.
     - ``make tie-drive-check`` rounds each fresh figure as the writer does and allows one unit in the fourth significant digit of the committed figure. A committed 0 must come back as exactly 0, and "not settled" as "not settled".
     - ``tests/tie.test`` (tie-7.x): the untouched file passes, the 0.5 % edit and a 1.1 % change fail, one unit passes and two fail in each column, the 24040 row passes against 24035, a 0 row fails against 1e-6 and passes against 0, and "not settled" against a number fails both ways.
   * - U3
     - medium
     - A thread-count test at the default (3) cannot fail while the flow hard-codes ``set_thread_count 3``. A lock test that starts its writer at once may find no lock yet and pass without ``locking disable``.
     - ``flow/block/place_route.tcl`` sets no thread count, so OpenROAD keeps its ``-threads ROUTE_THREADS``. Every Magic script reads the library's cells with ``locking disable``, and the LEF and GDS writers check what they wrote. CHAR_JOBS, ROUTE_THREADS and UNIT_JOBS must each be a positive whole number. The characterisation sub-make is the only recipe that writes the Liberty and the Verilog, and it finds the netlists and LEF built.
     - ``tests/block.test`` builds the block with ROUTE_THREADS=2 and reads every thread count in its log, refuses ``set_thread_count`` in a flow script, and refuses counts of 0, empty and 1.5. ``tests/lef.test`` and ``tests/gds.test`` hold a cell's lock in one Magic process, wait until it reports the cell loaded, show that a writer without ``locking disable`` says "already locked", and then write a whole LEF and GDS, and check the header of every cell's LEF. ``make -j8`` from clean and ``make -j8 layout`` gave the committed views each time (runs in the library guide).
   * - U4
     - medium
     - The unit stage took 511 s in CI, one test file after another. margin.test alone took 123 s, and the tests called ``signoff``, which takes every core, so eight files in parallel could not finish in 150 s.
     - ``make unit`` runs the test files UNIT_JOBS at a time (by default ``nproc``), longest first by ``tests/durations``. margin.test's section that builds a project copy is its own file (``tests/margin_fault.test``), and every ``signoff`` call in ``tests/`` passes ``-j 1`` or ``-j 2``.
     - CI's unit stage time. ``tests/runner.test``: two files that pass only when run side by side, a file that stops without its totals line, a known miss that passes, a garbled or doubled line of either list, a missing durations file and a bad job count each fail the run.
   * - U5
     - medium
     - A plain ``op`` in the tie drive bench takes the ramp's PWL value at t = 0 (0 V). With VPWR held, LO under 100 uA at ss needs 0.1 to 1 ms to settle (1.057 V at 3 us, 0.322 V at 10 ms), far past the bench's 3.3 us run, and a failed ``meas`` aborts the cell. The n-well junction figures also carried gmin's 1.8 aA at tt (inv_2 0.02506 against 0.02326 fA by hand).
     - The drive benches give VPWR a ``dc`` value, so ``op`` takes each DC point at vdd while ``tran`` still ramps from 0 V. Where a 2 us reading and its DC point differ by more than 1 %, the settle benches give the time to come within 1 % of the DC level, from a 10 ms run whose step limit is lifted after 3.3 us, with breakpoints at 12 a decade. An output that does not come within 1 % by 10 ms is written as "not settled in 10 ms", and no settle figure comes from a ``meas`` that can fail. The junction generator and the decap benches take ``$gmin`` times the well's voltage off the source current.
     - ``tests/tie.test`` (tie-8.x and tie-9.x: printouts with a missing settle bench, a bad settled flag, DC levels that disagree, missing and garbled columns; tie-5.2: the HI pfet's DC on-resistance against the DC drop). ``tests/nwell.test`` (nwell-5.x: inv_2's figure against js A + jsw P from the card within 1 % at tt and ss, which gmin's 1.8 aA breaks). ``make tie-drive-check`` and ``make datasheet-check`` in CI.
   * - R21
     - medium
     - Halving a unit series finger gives 0.31 um, below the smallest nfet_01v8 model bin (0.42 um), so ngspice stops with "could not find a valid modelname" and ``make effort-check`` crashes, which is no catch.
     - The fault ``effort_width`` removes one of nand2_1's two unit A fingers (XMN2 and its gate) in the .mag and the .cdl, which halves A's series width with every device still a unit finger. The check compares the size of a change of each g and p, not its sign.
     - ``[[fault]]`` effort_width in every ``signoff run``, caught by ``make effort-check``. Against the table of a run on commit 6779c2d, nand2_1's B g moved by +31.1 %, its B p by -14.7 % and its A p by +7.9 %, while A's g moved by -0.2 % (library guide, logical effort fits).
