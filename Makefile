# scsparefab cell views and checks

CELLS = scsparefab__tap_1 scsparefab__fill_1 scsparefab__fill_2 scsparefab__inv_2 scsparefab__nand2_1 scsparefab__nor2_1 scsparefab__tiehilo_1 scsparefab__aoi21_1 scsparefab__decap_4 scsparefab__decap_8 scsparefab__diode_2

export TMPDIR := /tmp
export CELLS
PYTHON_EXE ?= python3
export PYTHON_EXE

SHELL := bash
.SHELLFLAGS := -o pipefail -c
.DELETE_ON_ERROR:

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CORNERS = tt_025C_1v80 ss_100C_1v60
TYPICAL = tt_025C_1v80

MAGS = $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag)
CDLS = $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
LIBERTY = $(CORNERS:%=build/lib/scsparefab__%.lib)
VERILOG = $(CELLS:%=build/verilog/%.v)
CHAR_COMMON = char/common.tcl char/grid.tcl char/cells.tcl signoff/scsparefab.limits.toml

# Parallel ngspice processes in characterisation, OpenROAD's threads and
# parallel unit test files
CHAR_JOBS ?= $(shell nproc)
ROUTE_THREADS ?= 3
UNIT_JOBS ?= $(shell nproc)

# A count of 0 or an empty one would reach make as -j0 or a bare -j, which
# prints the usage text or starts every job at once.
positive_count = $(if $(shell [[ '$($(1))' =~ ^[1-9][0-9]*$$ ]] && echo yes),,\
    $(error $(1)="$($(1))" is not a positive whole number))
$(foreach variable,CHAR_JOBS ROUTE_THREADS UNIT_JOBS,$(call positive_count,$(variable)))

# KLayout's Python module, checked before the first step that reads a GDS
# rather than minutes into the build
PYTHON_GOALS = all tile eco margin-check margin-check-pairs contact-check unit signoff test datasheets
ifneq ($(filter $(PYTHON_GOALS),$(or $(MAKECMDGOALS),all)),)
ifneq ($(shell '$(PYTHON_EXE)' -c 'import klayout.db' > /dev/null 2>&1 && echo yes),yes)
$(error PYTHON_EXE=$(PYTHON_EXE) cannot import the klayout module (klayout.db), which the tile, ECO, margin and unit steps need)
endif
endif

.PHONY: all layout margin-check margin-check-pairs margin-check-placement contact-check tile extract char lib verilog block array eco margin-check-blocks views unit signoff datasheets datasheet-check nwell-junction tie-drive tie-drive-check test clean

all: layout char tile block array eco

layout: $(GDS) $(LEF)

char: $(LIBERTY) $(VERILOG)

# Magic views
# The .mag files are prerequisites only when they exist, so that a missing
# one reaches the script and its own message instead of make's.
# Magic runs in build/magic because it leaves side files in its working folder.
define magic_view
	@mkdir -p build/magic build/$(1)
	@cd build/magic && $(MAGIC) $(CURDIR)/scripts/$(1).tcl $(CURDIR)/build/$(1) $(abspath $(MAGS)) \
	    < /dev/null > $(1).log 2>&1; \
	status=$$?; grep '^$(1):' $(1).log; \
	if [ $$status -ne 0 ]; then echo "$(1): Magic's log is build/magic/$(1).log"; fi; \
	exit $$status
endef

# The characterisation sub-make finds these views built and has no rule for
# them, so that no two recipes write one file.
ifeq ($(CHAR_SUBMAKE),)
$(GDS) &: $(wildcard $(MAGS)) scripts/gds.tcl scripts/magic_common.tcl
	$(call magic_view,gds)

$(LEF) &: $(wildcard $(MAGS)) scripts/lef.tcl scripts/magic_common.tcl
	$(call magic_view,lef)
endif

# Margin check
# The gate contact to PSDM gap and the NPC enclosure of gate contacts are
# measured on the GDS, because Magic has no PSDM or NPC rule to raise. Their
# limits are licon.9 (0.11 um) plus the 0.02 um spacing margin, and the
# 0.10 um by which Magic's tech grows NPC around a gate contact plus the
# 0.01 um enclosure margin. Magic's summary comes last.
TAP = scsparefab__tap_1
PSDM_LIMIT = 0.130
NPC_LIMIT = 0.110

margin-check: $(GDS)
	@mkdir -p build/magic build/margin
	@status=0; \
	$(PYTHON_EXE) scripts/contact_psdm.py $(PSDM_LIMIT) $(GDS) || status=1; \
	$(PYTHON_EXE) scripts/contact_npc.py $(NPC_LIMIT) $(GDS) || status=1; \
	cd build/magic && $(MAGIC) $(CURDIR)/scripts/margin_check.tcl \
	    $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech $(CURDIR)/rules/margins.tcl \
	    $(CURDIR)/signoff/pending $(CURDIR)/build/margin $(CURDIR)/cells/$(TAP)/$(TAP).mag \
	    $(abspath $(MAGS)) $(CURDIR)/tiles/$(TILE).mag < /dev/null > margin_check.log 2>&1 \
	    || { status=1; echo "margin: Magic's log is build/magic/margin_check.log"; }; \
	grep '^margin:' margin_check.log; \
	exit $$status

# One run of a margin checker: script, folder under build/margin, layouts, log
define margin_run
	@mkdir -p build/magic build/margin/$(2)
	@cd build/magic && $(MAGIC) $(CURDIR)/scripts/$(1).tcl \
	    $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech $(CURDIR)/rules/margins.tcl \
	    $(CURDIR)/signoff/pending $(CURDIR)/build/margin/$(2) $(CURDIR)/cells/$(TAP)/$(TAP).mag \
	    $(3) < /dev/null > $(4).log 2>&1; \
	status=$$?; grep '^margin:' $(4).log; \
	if [ $$status -ne 0 ]; then echo "margin: Magic's log is build/magic/$(4).log"; fi; \
	exit $$status
endef

# Every ordered pair of row cells in every flip, between two taps
margin-check-pairs:
	$(call margin_run,margin_pairs,pairs,$(abspath $(MAGS)),margin_pairs)

# Spare tile
# Each spare input must reach the tie level that our ss Liberty gives the
# least leakage, through li1 alone.
TILE = scsparefab__tile
SPARES = scsparefab__inv_2 scsparefab__nand2_1 scsparefab__aoi21_1
SLOW_LIB = build/lib/scsparefab__ss_100C_1v60.lib

build/tile/$(TILE).gds: tiles/$(TILE).mag $(wildcard $(MAGS)) scripts/gds.tcl scripts/magic_common.tcl
	@mkdir -p build/magic build/tile
	@cd build/magic && $(MAGIC) $(CURDIR)/scripts/gds.tcl $(CURDIR)/build/tile $(abspath $(MAGS)) \
	    $(CURDIR)/tiles/$(TILE).mag < /dev/null > tile_gds.log 2>&1; \
	status=$$?; grep '^gds: $(TILE)' tile_gds.log; \
	if [ $$status -ne 0 ]; then echo "gds: Magic's log is build/magic/tile_gds.log"; fi; \
	exit $$status

build/tile/levels.txt: $(SLOW_LIB) scripts/tie_level.tcl
	@mkdir -p build/tile
	tclsh scripts/tie_level.tcl $< $(SPARES) > $@ || { cat $@; exit 1; }
	@cat $@

tile: build/tile/ties.txt

build/tile/ties.txt: build/tile/$(TILE).gds build/tile/levels.txt scripts/tile_ties.py
	$(PYTHON_EXE) scripts/tile_ties.py build/tile/$(TILE).gds $(TILE) build/tile/levels.txt | tee $@

# Netlists to characterise, the same that sign-off simulates
extract: $(EXTRACTED)

ifeq ($(CHAR_SUBMAKE),)
$(EXTRACTED) &: $(wildcard $(MAGS)) $(wildcard $(CDLS)) signoff/scsparefab.toml
	signoff extract signoff/scsparefab.toml $(CELLS)

# Characterisation
# One sub-make runs CHAR_JOBS ngspice processes at a time, whether or not
# make itself was given -j. It is the only recipe that writes the results,
# the Liberty and the Verilog.
$(LIBERTY) $(VERILOG) &: $(EXTRACTED) $(LEF) $(wildcard char/*.tcl) benches/decap4.sp benches/decap8.sp benches/diode.sp \
	    signoff/scsparefab.toml signoff/scsparefab.limits.toml
	@$(MAKE) --no-print-directory -j$(CHAR_JOBS) CHAR_SUBMAKE=1 $(LIBERTY) $(VERILOG)
else

# One ngspice process per cell and corner
# and one Liberty per corner. The decaps' and diode_2's leakage come from
# their benches.
define char_corner
build/char/$(1)/%.result: build/extracted/%.spice char/char.tcl $(CHAR_COMMON)
	tclsh char/char.tcl $$* $(1)

build/char/$(1)/scsparefab__decap_4.result: benches/decap4.sp signoff/scsparefab.toml
build/char/$(1)/scsparefab__decap_8.result: benches/decap8.sp signoff/scsparefab.toml

build/char/$(1)/scsparefab__diode_2.result: benches/diode.sp signoff/scsparefab.toml

build/lib/scsparefab__$(1).lib: $(CELLS:%=build/char/$(1)/%.result) $(LEF) char/liberty.tcl $(CHAR_COMMON)
	tclsh char/liberty.tcl $(1) $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call char_corner,$(corner))))

lib: $(LIBERTY)

verilog: $(VERILOG)

$(VERILOG) &: build/lib/scsparefab__$(TYPICAL).lib char/verilog.tcl $(CHAR_COMMON)
	tclsh char/verilog.tcl $< build/verilog
endif

# Routed block
# Yosys maps onto the tt Liberty, OpenROAD places and routes on the built
# LEF, and Magic writes the GDS with the .mag cells themselves. OpenROAD's
# own line GRT-0012 gives the antenna violations on the global routes,
# before the repair.
BLOCK_DIR = build/block
BLOCK = $(BLOCK_DIR)/parity_compare
TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_LIB = build/lib/scsparefab__$(TYPICAL).lib

block: $(BLOCK).gds $(BLOCK_DIR)/cells.txt

$(BLOCK).v: flow/block/parity_compare.v flow/block/synth.ys flow/block/abc.script $(BLOCK_LIB)
	@mkdir -p $(BLOCK_DIR)
	yosys -q -l $(BLOCK_DIR)/synth.log -p 'script flow/block/synth.ys; write_verilog -noattr -noexpr -nohex -nodec $@' 

$(BLOCK).odb $(BLOCK).def &: $(BLOCK).v flow/block/place_route.tcl $(LEF) $(BLOCK_LIB)
	@echo "openroad flow/block/place_route.tcl"
	@BLOCK_DIR=$(BLOCK_DIR) openroad -exit -no_init -threads $(ROUTE_THREADS) flow/block/place_route.tcl < /dev/null \
	    > $(BLOCK_DIR)/place_route.log 2>&1 \
	    || { echo "block: OpenROAD failed; its log is $(BLOCK_DIR)/place_route.log"; exit 1; }
	@grep -E '^block:|utilization|GRT-0012' $(BLOCK_DIR)/place_route.log

$(BLOCK_DIR)/cells.txt: $(BLOCK).def flow/block/cell_count.tcl
	tclsh flow/block/cell_count.tcl $< $(CELLS) | tee $@

$(BLOCK).gds: $(BLOCK).def scripts/block_gds.tcl scripts/magic_common.tcl $(wildcard $(MAGS))
	@mkdir -p build/magic
	@cd build/magic && $(MAGIC) $(CURDIR)/scripts/block_gds.tcl $(CURDIR)/$@ $(TECH_LEF) \
	    $(CURDIR)/$< $(abspath $(MAGS)) < /dev/null > block_gds.log 2>&1; \
	status=$$?; grep '^block_gds:' block_gds.log; \
	if [ $$status -ne 0 ]; then echo "block_gds: Magic's log is build/magic/block_gds.log"; fi; \
	exit $$status

# The routed block's placed cells, flat and without its routing
# The router's wires follow the kit's tech LEF, whose vias sit at the kit's
# met1 rules, so routed metal is held to the kit's rules in sign-off.
$(BLOCK)_placement.mag: $(BLOCK).def scripts/block_placement.tcl scripts/magic_common.tcl $(wildcard $(MAGS))
	@mkdir -p build/magic
	@cd build/magic && $(MAGIC) $(CURDIR)/scripts/block_placement.tcl $(CURDIR)/$@ $(CURDIR)/$< \
	    $(abspath $(MAGS)) < /dev/null > block_placement.log 2>&1; \
	status=$$?; grep '^block_placement:' block_placement.log; \
	if [ $$status -ne 0 ]; then echo "block_placement: Magic's log is build/magic/block_placement.log"; fi; \
	exit $$status

margin-check-placement: $(BLOCK)_placement.mag
	$(call margin_run,margin_check,placement,$(CURDIR)/$(BLOCK)_placement.mag,margin_check_placement)

# Spare array
# Magic places 16 tiles and the met2 straps and writes the .mag, GDS and LEF.
ARRAY = build/array/scsparefab__array_4x4
ARRAY_VIEWS = $(ARRAY).mag $(ARRAY).gds $(ARRAY).lef

array: $(ARRAY_VIEWS)

$(ARRAY_VIEWS) &: $(wildcard tiles/$(TILE).mag tiles/$(TILE).spares) $(wildcard $(MAGS)) scripts/array.tcl scripts/magic_common.tcl
	@mkdir -p build/magic build/array
	@cd build/magic && $(MAGIC) $(CURDIR)/scripts/array.tcl $(CURDIR)/build/array $(CURDIR)/tiles/$(TILE).mag \
	    $(abspath $(MAGS)) < /dev/null > array.log 2>&1; \
	status=$$?; grep '^array:' array.log; \
	if [ $$status -ne 0 ]; then echo "array: Magic's log is build/magic/array.log"; fi; \
	exit $$status

# Metal-only ECO
# The spare gates listed in ECO, as row, column and gate triples, are freed
# in a copy of the array, and every layer below li1 of the copy is compared
# with the array's. Every name carries the list, so a new list builds new
# files and leaves the old ones alone. The default list is the one signed off.
ARRAY_MAG = $(ARRAY).mag
ARRAY_GDS = $(ARRAY).gds
ARRAY_CDL = tiles/scsparefab__array_4x4.cdl
TILE_VIEWS = $(addprefix tiles/scsparefab__tile.,mag cdl spares)
ECO = 1 2 nand2_1 3 0 aoi21_1 3 0 inv_2
ECO_NAMES := $(shell tclsh scripts/eco_list.tcl $(ECO))
ifeq ($(ECO_NAMES),)
$(error eco: ECO="$(ECO)" is refused)
endif
ECO_ARRAY = build/eco/$(firstword $(ECO_NAMES))
ECO_TILES = $(patsubst %,build/eco/%.mag,$(wordlist 2,$(words $(ECO_NAMES)),$(ECO_NAMES)))
ECO_VIEWS = $(addprefix $(ECO_ARRAY).,mag gds lef cdl v) $(ECO_TILES)

eco: $(ECO_ARRAY).metal_only.txt

$(ECO_ARRAY).metal_only.txt: $(ARRAY_GDS) $(ECO_VIEWS) scripts/metal_only.py
	$(PYTHON_EXE) scripts/metal_only.py $(ARRAY_GDS) $(ECO_ARRAY).gds | tee $@

$(ECO_VIEWS) &: $(ARRAY_VIEWS) $(ARRAY_CDL) $(TILE_VIEWS) scripts/eco.tcl scripts/eco_list.tcl \
	    scripts/magic_common.tcl $(wildcard $(MAGS)) $(wildcard $(CDLS)) $(wildcard verilog/*.v)
	@mkdir -p build/magic build/eco
	@cd build/magic && $(MAGIC) $(CURDIR)/scripts/eco.tcl $(CURDIR)/build/eco $(CURDIR)/$(ARRAY_MAG) \
	    $(CURDIR)/$(ARRAY_CDL) $(CURDIR)/tiles/$(TILE).spares $(ECO) < /dev/null > eco.log 2>&1; \
	status=$$?; grep '^eco:' eco.log; \
	if [ $$status -ne 0 ]; then echo "eco: Magic's log is build/magic/eco.log"; fi; \
	exit $$status

# The array and the ECO at rule plus margin, each alone, as blocks hold
# their own taps. The cells and the tiles come first so that Magic has them.
margin-check-blocks: $(ARRAY_VIEWS) $(ECO_VIEWS)
	$(call margin_run,margin_check,blocks,$(abspath $(MAGS)) $(CURDIR)/tiles/$(TILE).mag $(CURDIR)/$(ARRAY_MAG) \
	    $(abspath $(ECO_TILES)) $(CURDIR)/$(ECO_ARRAY).mag,margin_check_blocks)

# Committed copies
views: $(LEF) $(LIBERTY) $(VERILOG)
	cp $(LEF) lef/
	mkdir -p lib
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/

# Test files run UNIT_JOBS at a time, and make must find all up to date after them
unit: all
	tclsh tests/all.tcl --jobs $(UNIT_JOBS) --make-q all

# Terminals with one contact where two fit, against the pending list, in
# every cell, the tile and the array. The cells come first, because the
# array's uses name no folder and Magic must already hold each subcell.
contact-check: $(ARRAY_MAG)
	@mkdir -p build/contact
	@cd build/contact && $(MAGIC) $(CURDIR)/scripts/contact_check.tcl $(CURDIR)/rules/margins.tcl \
	    $(CURDIR)/signoff/pending $(abspath $(MAGS)) $(CURDIR)/tiles/$(TILE).mag $(CURDIR)/$(ARRAY_MAG) \
	    < /dev/null > contact_check.log 2>&1; \
	status=$$?; grep '^contact_check:' contact_check.log; \
	if [ $$status -ne 0 ]; then echo "contact_check: Magic's log is build/contact/contact_check.log"; fi; \
	exit $$status

signoff: all
	signoff run signoff/scsparefab.toml

# Datasheets
# The pages are written from the committed Liberty, LEF and CDL, the kit's
# views, doc/datasheets/bench_figures.txt, which holds the spec figures of
# a sign-off run, and doc/datasheets/diode_figures.txt, which holds the
# diode bench's figures of our diode_2 and the kit's from signoff sim. The
# bench figures name the commit of that run, so the run's inputs must be
# committed first. The check reads the last run's values and belongs after
# make signoff. It rebuilds the pages, compares them with the committed
# ones, compares the committed bench figures with the run's and runs the
# diode benches again.
SPEC_VALUES = build/signoff/scsparefab/spec/values.csv
LIMITS = signoff/scsparefab.limits.toml

datasheets: signoff
	@git diff --quiet HEAD -- benches cells signoff scripts/nwell_junction.tcl || { \
	    echo "datasheets: benches/, cells/, signoff/ or scripts/nwell_junction.tcl differ from the last commit; commit them first"; \
	    exit 1; }
	@mkdir -p build/datasheets
	tclsh scripts/datasheet.tcl bench $(SPEC_VALUES) $(LIMITS) $$(git rev-parse --short HEAD) \
	    build/datasheets/bench_figures.txt
	tclsh scripts/nwell_junction.tcl write build/datasheets/nwell_junction.txt $$(git rev-parse --short HEAD) \
	    --work build/datasheets/nwell_junction $(CELLS)
	tclsh benches/diode_figures.tcl write build/datasheets/diode_figures.txt
	tclsh scripts/datasheet.tcl pages build/datasheets --bench build/datasheets/bench_figures.txt \
	    --junction build/datasheets/nwell_junction.txt --diode build/datasheets/diode_figures.txt $(CELLS)
	mkdir -p doc/datasheets
	rm -f doc/datasheets/*.rst
	cp build/datasheets/*.rst build/datasheets/bench_figures.txt build/datasheets/nwell_junction.txt \
	    build/datasheets/diode_figures.txt doc/datasheets/

# n-well junction current of each cell's drawn n-well, for the datasheets
nwell-junction:
	@git diff --quiet HEAD -- cells signoff scripts/nwell_junction.tcl || { \
	    echo "nwell-junction: cells/, signoff/ or scripts/nwell_junction.tcl differ from the last commit; commit them first"; \
	    exit 1; }
	tclsh scripts/nwell_junction.tcl write doc/datasheets/nwell_junction.txt $$(git rev-parse --short HEAD) \
	    --work build/nwell_junction $(CELLS)

# Tie cell drive beside conb_1, from signoff sim of the tie_drive benches
tie-drive:
	tclsh benches/tie_drive.tcl write doc/datasheets/tie_drive.txt

tie-drive-check:
	tclsh benches/tie_drive.tcl check doc/datasheets/tie_drive.txt

# Logical effort fits
# One ngspice process per cell, EFFORT_JOBS at a time, on the netlists of
# make extract and on the kit's cells, which are extracted here. The table
# names the commit of its run, so the run's inputs must be committed first.
EFFORT_JOBS ?= $(shell nproc)
$(call positive_count,EFFORT_JOBS)
EFFORT_TABLE = effort/fits.txt

.PHONY: effort-table effort-check

effort-table: $(EXTRACTED)
	@[ -z "$$(git status --porcelain -- cells effort/fit.tcl effort/effort.tcl char/common.tcl signoff/scsparefab.toml)" ] || { \
	    echo "effort-table: cells/, effort/, char/common.tcl or signoff/scsparefab.toml differ from the last commit; commit them first"; \
	    exit 1; }
	tclsh effort/fit.tcl kit build/effort/kit
	tclsh effort/fit.tcl table $(EFFORT_TABLE) --commit $$(git rev-parse --short HEAD) --jobs $(EFFORT_JOBS) \
	    --out build/effort/table

effort-check:
	tclsh effort/fit.tcl kit build/effort/kit
	tclsh effort/fit.tcl check $(EFFORT_TABLE) --jobs $(EFFORT_JOBS) --out build/effort/check

datasheet-check:
	@rm -rf build/datasheets/check
	@status=0; \
	tclsh scripts/nwell_junction.tcl write build/datasheets/check/nwell_junction.txt $$(git rev-parse --short HEAD) \
	    --work build/datasheets/check/nwell_junction $(CELLS) || status=1; \
	tclsh scripts/nwell_junction.tcl compare doc/datasheets/nwell_junction.txt \
	    build/datasheets/check/nwell_junction.txt || status=1; \
	tclsh scripts/datasheet.tcl pages build/datasheets/check $(CELLS) | tail -1 || status=1; \
	tclsh scripts/datasheet.tcl compare doc/datasheets build/datasheets/check || status=1; \
	tclsh scripts/datasheet.tcl check-bench doc/datasheets/bench_figures.txt $(SPEC_VALUES) $(LIMITS) || status=1; \
	tclsh benches/diode_figures.tcl check doc/datasheets/diode_figures.txt || status=1; \
	exit $$status

# Every stage runs even after one fails, so the pending list and the
# times are always printed. The unit summary is repeated last for CI.
test:
	@mkdir -p build
	@failed=""; times=""; \
	for stage in build margin-check contact-check char tile block array eco unit signoff datasheets tie-drive effort; do \
	    start=$$(date +%s); \
	    if [ $$stage = build ]; then \
	        $(MAKE) --no-print-directory layout || failed="$$failed $$stage"; \
	    elif [ $$stage = margin-check ]; then \
	        $(MAKE) --no-print-directory margin-check margin-check-pairs || failed="$$failed $$stage"; \
	    elif [ $$stage = char ]; then \
	        $(MAKE) --no-print-directory char || failed="$$failed $$stage"; \
	    elif [ $$stage = contact-check ]; then \
	        $(MAKE) --no-print-directory contact-check || failed="$$failed $$stage"; \
	    elif [ $$stage = tile ]; then \
	        $(MAKE) --no-print-directory tile || failed="$$failed $$stage"; \
	    elif [ $$stage = block ]; then \
	        $(MAKE) --no-print-directory block margin-check-placement || failed="$$failed $$stage"; \
	    elif [ $$stage = array ]; then \
	        $(MAKE) --no-print-directory array || failed="$$failed $$stage"; \
	    elif [ $$stage = eco ]; then \
	        $(MAKE) --no-print-directory eco margin-check-blocks || failed="$$failed $$stage"; \
	    elif [ $$stage = unit ]; then \
	        $(MAKE) --no-print-directory unit 2>&1 | tee build/unit.log || failed="$$failed $$stage"; \
	    elif [ $$stage = datasheets ]; then \
	        $(MAKE) --no-print-directory datasheet-check || failed="$$failed $$stage"; \
	    elif [ $$stage = tie-drive ]; then \
	        $(MAKE) --no-print-directory tie-drive-check || failed="$$failed $$stage"; \
	    elif [ $$stage = effort ]; then \
	        $(MAKE) --no-print-directory effort-check || failed="$$failed $$stage"; \
	    else \
	        $(MAKE) --no-print-directory signoff || failed="$$failed $$stage"; \
	    fi; \
	    times="$$times"$$'\n'"stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo; \
	if [ -f signoff/pending ]; then echo "signoff/pending:"; cat signoff/pending; \
	else echo "signoff/pending: none"; fi; \
	echo "$${times#?}"; \
	if [ -n "$$failed" ]; then echo "test: failed stages:$$failed"; fi; \
	summary=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/unit.log | tail -1); \
	echo "unit: $${summary:-0 passed, 1 failed}"; \
	[ -z "$$failed" ]

clean:
	rm -rf build
