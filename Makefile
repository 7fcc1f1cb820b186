# basref: the make targets are the interface (the specification, section 1).
#   make bench CORNER=ss_1v62_m40 [LEVEL=schematic|extracted]   every bench at one corner
#   make mc SAMPLES=100                                          fixed-seed mismatch set
#   make trim DIE=17 [CORNER=tt_1v80_27]                         production trim of one die
#   make test                                                    pytest, signoff run, pending list
#   make layout drc lvs pex model datasheet                      not built yet (signoff/pending)
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/basref.toml
CORNERS := tt_1v80_27 ss_1v62_m40 ff_1v98_125
BENCHES := trim untrimmed loop step psrr power noise startup headroom steps drift
MC_BENCHES := untrimmed trim
CORNER ?= tt_1v80_27
LEVEL ?= schematic
SAMPLES ?= 100
JOBS ?= $(shell nproc)

.PHONY: bench mc trim test pytest signoff pending layout drc lvs pex model datasheet

define check_corner
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown CORNER '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac
endef

bench:
	$(check_corner)
	@case "$(LEVEL)" in \
	  schematic) ;; \
	  extracted) echo "error: LEVEL=extracted needs the drawn core, not built yet (signoff/pending: layout)" >&2; exit 2;; \
	  *) echo "error: LEVEL is schematic or extracted, not '$(LEVEL)'" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --schematic --samples 0 -j $(JOBS)

mc:
	@[[ "$(SAMPLES)" =~ ^[1-9][0-9]*$$ ]] || { echo "error: SAMPLES is a whole number >= 1, not '$(SAMPLES)'" >&2; exit 2; }
	for c in $(CORNERS); do \
	  signoff sim $(CONFIG) $(MC_BENCHES) --corner $$c --schematic --samples $(SAMPLES) -j $(JOBS) \
	    --out build/mc/$$c || exit 1; done

trim:
	$(check_corner)
	@[[ "$(DIE)" =~ ^[1-9][0-9]*$$ ]] || { echo "error: DIE is a mismatch sample number 1, 2, ..., not '$(DIE)'" >&2; exit 2; }
	$(PYTHON) -m basref.bench_trim --corner $(CORNER) --die $(DIE) --no-sweep

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "--- signoff/pending: what is not met or not built yet ---"
	@cat signoff/pending

layout drc lvs pex model datasheet:
	@echo "error: 'make $@' is not built yet: see signoff/pending" >&2; exit 2
