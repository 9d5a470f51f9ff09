# scsparefab

scsparefab is a SKY130 standard-cell library and the spare-logic and decap tile built from it. The cells sit on the 2.72 um rows of sky130_fd_sc_hd and abut its cells, so a designer can drop the tile array into spare area of a sky130A shuttle chip and later rewire its spare gates with a metal-only change. Every layout is a hand-placed Magic `.mag` file, and every schematic is a CDL written apart from the layout.

The library guide is `doc/library.rst`, each cell has a datasheet in `doc/datasheets/`, and the design review of the plan is kept in `doc/design_review.rst`.

## Cells

| cell | function | width (sites) |
|---|---|---|
| scsparefab__tap_1 | n-well tie to VPWR, substrate tie to VGND | 1 |
| scsparefab__fill_1 | rails and wells | 1 |
| scsparefab__fill_2 | rails and wells | 2 |
| scsparefab__inv_2 | Y = !A | 4 |
| scsparefab__nand2_1 | Y = !(A & B) | 7 |
| scsparefab__nor2_1 | Y = !(A \| B) | 7 |
| scsparefab__aoi21_1 | Y = !((A1 & A2) \| B1) | 8 |
| scsparefab__tiehilo_1 | HI = 1, LO = 0 | 4 |
| scsparefab__decap_4 | supply decoupling | 4 |
| scsparefab__decap_8 | supply decoupling | 8 |
| scsparefab__diode_2 | antenna diode on DIODE | 2 |

| block | contents | size |
|---|---|---|
| scsparefab__tile | one spare each of inv_2, nand2_1 and aoi21_1 with every input tied high, four tiehilo_1, tap_1, fill_1 and decap_4 | 18.86 x 2.72 um |
| scsparefab__array_4x4 | 16 tiles in 4 rows, rows 1 and 3 flipped, met2 straps on VPWR and VGND | 75.44 x 10.88 um |

The block sizes are between rail centres, from the tile's FIXED_BBOX and the array's placement, as `make array` at commit 09c96b7 wrote them (the array's LEF adds the outer half rails, 75.44 x 11.36 um).

The cells still to come are listed in `signoff/pending`.

## Building and testing

    make                # GDS, LEF, extracted netlists, Liberty, Verilog, the tile check, the routed block, the array and one ECO into build/
    make char           # characterisation alone, one ngspice process per cell and corner, CHAR_JOBS at a time
    make block          # the routed block: Yosys, OpenROAD and Magic into build/block/
    make tile           # tie level of each spare input from the ss Liberty, checked on the tile's li1
    make array          # the 4 x 4 spare array's .mag, GDS and LEF into build/array/
    make eco            # frees the signed-off list of spares into build/eco/, then the metal-only comparison
    make eco ECO="1 2 nand2_1 3 0 aoi21_1"   # any list of row, column and gate triples
    make margin-check-blocks  # the array and the ECO against the raised rules, each alone
    make margin-check   # every cell against the kit's rules raised by the margin table
    make margin-check-pairs      # every ordered pair of row cells side by side, in every flip
    make margin-check-placement  # the routed block's placed cells, without its routing
    make contact-check  # terminals with one contact where two would fit, in every cell, the tile and the array
    make unit           # the unit tests in tests/, UNIT_JOBS files at a time, then a check that make all is still up to date
    make test           # build, both yield checks, characterisation, the tile, the block, the array, the ECO, unit tests, sign-off, the datasheets, the tie drive, the effort fits and the pending list
    make datasheets     # sign-off, then the n-well junction and diode bench figures and one page per cell into doc/datasheets/
    make datasheet-check  # after sign-off: committed pages, bench, junction and diode figures against rebuilt ones
    make tie-drive      # tiehilo_1 and conb_1 on the drive bench at tt and ss into doc/datasheets/tie_drive.txt
    make tie-drive-check  # the drive bench again, against the committed figures within 1 %
    make nwell-junction # the n-well junction figures alone into doc/datasheets/nwell_junction.txt
    make effort-table   # logical effort fits of every spare input, ours and the kit's, into effort/fits.txt
    make effort-check   # the fits again, against the committed table within 3 %
    tclsh effort/effort.tcl --cin 4 --cload 192 nand2 nor2 inv   # the logical effort calculator (--help for its forms)

`make views` copies the rebuilt LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`, where they are committed, and sign-off compares each committed view with the rebuilt one. CI runs `.ci/run`, which installs what is missing and calls `make test`, which prints the time of each stage.

## Tools

The project needs Magic, Netgen, ngspice 45, KLayout with its Python module, Tcl with tcllib, Yosys and OpenROAD (for the routed block), and the sky130A PDK under `$PDK_ROOT`. `PYTHON_EXE` names the Python interpreter that has KLayout's module (`klayout.db`), which the tile, ECO and margin steps and the unit tests use to read GDS. It defaults to `python3`, and make stops at once when it cannot import the module.

`make` and `make test` run characterisation as `nproc` ngspice processes at a time, each on one thread, OpenROAD on 3 threads, and the unit test files `nproc` at a time. The effort fits run `EFFORT_JOBS` ngspice processes at a time, also `nproc` by default. `make CHAR_JOBS=2 ROUTE_THREADS=1 UNIT_JOBS=2 EFFORT_JOBS=2` limits all four, and each must be a positive whole number. `make -jN` gives the same views as `make`. Sign-off is the command `signoff`, which must be installed on the machine. It is configured in `signoff/scsparefab.toml`, which includes the locked specification `signoff/scsparefab.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that are all on the pending list, and is not signed off.

## Open items

`signoff/pending` is the one list of what is not met. It holds the sign-off items that fail now, each with its reason, and every cell, bench, fault and study of the specification that is not built yet. No release is made while it holds a row.
