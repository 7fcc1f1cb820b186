# =============================================================================
# Makefile: basref benches, layout and sign-off
# =============================================================================
#   make bench CORNER=ss_1v62_m40 [LEVEL=extracted|schematic]   every bench at one corner
#   make mc SAMPLES=100 [LEVEL=...]                              fixed-seed mismatch set and its tables
#   make mismatch-set SAMPLES=100 [LEVEL=...]                    doc/mismatch-set.md's tables from build/mc
#   make trim DIE=17 [CORNER=tt_1v80_27] [LEVEL=...]             production trim of one die
#   make layout drc lvs pex                                      draw, check, extract the core
#   make picture                                                 doc/basref_core.png from the drawn core
#   make test                                                    pytest, layout, sign-off, pending
#   make model CORNER=ss_1v62_m40 [DIE=5]                        model fitted on one die, beside its transistors
#   make curves                                                  the datasheet's curves (doc/*.png)
#   make datasheet                                               doc/datasheet.rst, its tables and curves
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/basref.toml
CORE_CONFIG := signoff/basref_core.toml
GDS := build/gds/basref_core.gds
CORNERS := tt_1v80_27 ss_1v62_m40 ff_1v98_125
BENCHES := trim untrimmed loop step psrr power noise startup brownout powerdown dip headroom steps drift
MC_BENCHES := untrimmed trim
CORNER ?= tt_1v80_27
LEVEL ?= extracted
SAMPLES ?= 100
JOBS ?= $(shell nproc)

.PHONY: bench mc mismatch-set trim test pytest signoff pending layout picture drc lvs pex model curves datasheet

# -----------------------------------------------------------------------------
# Argument checks
# -----------------------------------------------------------------------------
define check_corner
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown CORNER '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac
endef

LEVEL_FLAG = $(if $(filter schematic,$(LEVEL)),--schematic,)
define check_level
	@case "$(LEVEL)" in schematic|extracted) ;; \
	  *) echo "error: LEVEL is extracted or schematic, not '$(LEVEL)'" >&2; exit 2;; esac
endef

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
bench: layout
	$(check_corner)
	$(check_level)
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) $(LEVEL_FLAG) --samples 0 -j $(JOBS)

mc: layout
	$(check_level)
	@[[ "$(SAMPLES)" =~ ^[1-9][0-9]*$$ ]] || { echo "error: SAMPLES is a whole number >= 1, not '$(SAMPLES)'" >&2; exit 2; }
	for c in $(CORNERS); do \
	  signoff sim $(CONFIG) $(MC_BENCHES) --corner $$c $(LEVEL_FLAG) --samples $(SAMPLES) -j $(JOBS) \
	    --out build/mc/$$c || exit 1; done
	$(MAKE) mismatch-set

mismatch-set:
	$(check_level)
	$(PYTHON) tools/mismatch_set.py --mc build/mc --samples $(SAMPLES) --level $(LEVEL)

trim: $(if $(filter extracted,$(LEVEL)),pex,)
	$(check_corner)
	$(check_level)
	@[[ "$(DIE)" =~ ^[1-9][0-9]*$$ ]] || { echo "error: DIE is a mismatch sample number 1, 2, ..., not '$(DIE)'" >&2; exit 2; }
	$(PYTHON) -m basref.bench_trim --corner $(CORNER) --die $(DIE) --no-sweep \
	  $(if $(filter extracted,$(LEVEL)),--core build/extracted/basref_core.spice,)

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# The picture is tracked, so only its own target renders it, and an unchanged
# picture is left untouched.
layout:
	$(PYTHON) layout/basref_core.py

picture: layout
	$(PYTHON) layout/basref_core.py --picture

drc: layout
	signoff run $(CORE_CONFIG) --only drc

lvs: layout
	signoff run $(CORE_CONFIG) --only lvs

pex: layout
	signoff extract $(CORE_CONFIG) basref_core

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

pending:
	@echo "--- signoff/pending: what is not met or not built yet ---"
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Model and datasheet
# -----------------------------------------------------------------------------
model: $(if $(filter extracted,$(LEVEL)),pex,)
	$(check_corner)
	$(check_level)
	@[[ -z "$(DIE)" || "$(DIE)" =~ ^[1-9][0-9]*$$ ]] || { echo "error: DIE is a mismatch sample number 1, 2, ..., not '$(DIE)'" >&2; exit 2; }
	$(PYTHON) -m basref.bench_trim --corner $(CORNER) $(if $(DIE),--die $(DIE),) --noise \
	  $(if $(filter extracted,$(LEVEL)),--core build/extracted/basref_core.spice,)

curves: pex
	$(PYTHON) tools/curves.py --jobs $(JOBS) --out build/curves

REPORT := build/signoff/basref/spec/values.csv
CORE_REPORT := build/signoff/basref_core/report.json
SOURCES := $(wildcard cells/*.spice benches/*.sp benches/*.inc basref/*.py signoff/*.toml layout/*.py)

# Sign-off reports: rerun only when a source is newer than the last run
$(CORE_REPORT): $(SOURCES)
	$(MAKE) layout
	signoff run $(CORE_CONFIG)

$(REPORT): $(SOURCES)
	$(MAKE) layout
	signoff run $(CONFIG)

datasheet: pex picture curves $(CORE_REPORT) $(REPORT)
	$(PYTHON) tools/datasheet.py --jobs $(JOBS) --samples $(SAMPLES) --report build/signoff/basref
