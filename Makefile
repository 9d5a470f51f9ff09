# scsparefab cell views and checks

CELLS = scsparefab__tap_1 scsparefab__fill_1 scsparefab__fill_2 scsparefab__inv_2 scsparefab__nand2_1 scsparefab__tiehilo_1 scsparefab__aoi21_1 scsparefab__decap_4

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

MAGS = $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag)
GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)

.PHONY: all views unit signoff test clean

all: $(GDS) $(LEF)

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

$(GDS) &: $(wildcard $(MAGS)) scripts/gds.tcl scripts/magic_common.tcl
	$(call magic_view,gds)

$(LEF) &: $(wildcard $(MAGS)) scripts/lef.tcl scripts/magic_common.tcl
	$(call magic_view,lef)

# Committed copies
views: $(LEF)
	cp $(LEF) lef/

# Extracted netlists that the unit tests simulate
EXTRACTED = build/extracted/scsparefab__tiehilo_1.spice

.SECONDEXPANSION:
build/extracted/%.spice: cells/$$*/$$*.mag cells/$$*/$$*.cdl signoff/scsparefab.toml
	signoff extract signoff/scsparefab.toml $*

unit: all $(EXTRACTED)
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/scsparefab.toml

# Every stage runs even after one fails, so the pending list and the
# times are always printed. The unit summary is repeated last for CI.
test:
	@mkdir -p build
	@failed=""; times=""; \
	for stage in build unit signoff; do \
	    start=$$(date +%s); \
	    if [ $$stage = build ]; then \
	        $(MAKE) --no-print-directory all || failed="$$failed $$stage"; \
	    elif [ $$stage = unit ]; then \
	        $(MAKE) --no-print-directory unit 2>&1 | tee build/unit.log || failed="$$failed $$stage"; \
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
