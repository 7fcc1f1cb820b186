# =============================================================================
# Makefile: basref benches, layout and sign-off
# =============================================================================
#   make bench CORNER=ss_1v62_m40 [LEVEL=extracted|schematic]   every bench at one corner
#   make mc SAMPLES=100 [LEVEL=...]                              fixed-seed mismatch set and its tables
#   make mismatch-set SAMPLES=100 [LEVEL=...]                    doc/mismatch-set.md's tables from build/mc
#   make trim DIE=17 [CORNER=tt_1v80_27] [LEVEL=...]             production trim of one die
#   make layout drc lvs pex                                      draw, check, extract the bias, core and divider
#   make picture                                                 doc/basref_{bias,core,fb}.png from the drawn blocks
#   make test                                                    pytest, layout, sign-off, pending
#   make model CORNER=ss_1v62_m40 [DIE=5]                        model fitted on one die, beside its transistors
#   make curves                                                  the datasheet's curves (doc/*.png)
#   make datasheet                                               doc/datasheet.rst, its tables and curves
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/basref.toml
LEAVES := basref_bias basref_core basref_fb
LEAF_CONFIGS := $(foreach leaf,$(LEAVES),signoff/$(leaf).toml)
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
	  $(if $(filter extracted,$(LEVEL)),--extracted build/extracted,)

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# The divider's netlist and drawing come from one sizing, so its generator runs
# first. The pictures are tracked, so only their own target renders them, and an
# unchanged picture is left untouched.
layout:
	$(PYTHON) tools/gen_fb.py
	for leaf in $(LEAVES); do $(PYTHON) layout/$$leaf.py || exit 1; done

picture: layout
	for leaf in $(LEAVES); do $(PYTHON) layout/$$leaf.py --picture || exit 1; done

drc: layout
	for config in $(LEAF_CONFIGS); do signoff run $$config --only drc || exit 1; done

lvs: layout
	for config in $(LEAF_CONFIGS); do signoff run $$config --only lvs || exit 1; done

pex: layout
	for leaf in $(LEAVES); do signoff extract signoff/$$leaf.toml $$leaf || exit 1; done

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout
	for config in $(LEAF_CONFIGS); do signoff run $$config || exit 1; done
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
	  $(if $(filter extracted,$(LEVEL)),--extracted build/extracted,)

curves: pex
	$(PYTHON) tools/curves.py --jobs $(JOBS) --out build/curves

REPORT := build/signoff/basref/spec/values.csv
LEAF_REPORTS := $(foreach leaf,$(LEAVES),build/signoff/$(leaf)/report.json)
SOURCES := $(wildcard cells/*.spice benches/*.sp benches/*.inc basref/*.py signoff/*.toml layout/*.py tools/gen_fb.py)

# Sign-off reports: rerun only when a source is newer than the last run
build/signoff/%/report.json: $(SOURCES)
	$(MAKE) layout
	signoff run signoff/$*.toml

$(REPORT): $(SOURCES)
	$(MAKE) layout
	signoff run $(CONFIG)

datasheet: pex picture curves $(LEAF_REPORTS) $(REPORT)
	$(PYTHON) tools/datasheet.py --jobs $(JOBS) --samples $(SAMPLES) --report build/signoff/basref
