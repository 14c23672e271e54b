PYTHON ?= .venv/bin/python
BUILD := build
PLAN := cells/plan.toml
SLICES := isopitch_coldrv_2 isopitch_hitlatch_1
FLOPS := isopitch_tffr_1 isopitch_srmux_1
FILLS := isopitch_fill_1 isopitch_fill_2 isopitch_fill_4
CHARACTERISED := $(SLICES) $(FLOPS) $(FILLS)
CELLS := $(SLICES) $(FLOPS) $(FILLS)
CHARACTERISER := $(wildcard isopitch/characterise/*.py) isopitch/views/liberty.py isopitch/library.py isopitch/generate/netlist.py
SOURCES := $(wildcard isopitch/generate/*.py) isopitch/build.py isopitch/plan.py $(PLAN)

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LIMITS := signoff/isopitch.limits.toml
TYP_LIB := isopitch_typ_1p20V_25C.lib
SLOW_LIB := isopitch_slow_1p20V_125C.lib
LIBS := $(BUILD)/lib/$(TYP_LIB) $(BUILD)/lib/$(SLOW_LIB)
MODELS := $(CHARACTERISED:%=$(BUILD)/verilog/%.v)
JOBS ?= $(shell nproc)
SHELL := /bin/bash

# run a step and print its wall time
timed = @start=$$SECONDS; $(2); status=$$?; echo "=== $(1) took $$((SECONDS - start)) s"; exit $$status
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/isopitch_site.lef

.PHONY: all cells lef extracted lib deck-timing models views comparison check test layout-check repeat signoff pending bench fault-rules fault-writer fault-characteriser fault-flop-characteriser clean

all: cells lef lib models

# SLICES
cells: $(GDS)

$(BUILD)/gds/isopitch_fill_%.gds: cells/isopitch_fill_%.cdl $(SOURCES)
	$(PYTHON) -m isopitch.build isopitch_fill_$* --cdl $< --plan $(PLAN) --out $(BUILD)/gds --tracks $*

$(BUILD)/gds/%.gds: cells/%.cdl $(SOURCES)
	$(PYTHON) -m isopitch.build $* --cdl $< --plan $(PLAN) --out $(BUILD)/gds

# no counter row yet: at 30 tracks the toggle flip-flop does not route with the four
# column-net tracks kept free (signoff/pending), so it is built at the pitch without them
TFFR_TRACKS := 30
$(BUILD)/gds/isopitch_tffr_1.gds: cells/isopitch_tffr_1.cdl $(SOURCES)
	$(PYTHON) -m isopitch.build isopitch_tffr_1 --cdl $< --plan $(PLAN) --out $(BUILD)/gds --tracks $(TFFR_TRACKS)

# ABSTRACTS
lef: $(LEF)

$(BUILD)/lef/isopitch_site.lef: isopitch/views/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -c "from isopitch.views.lef import write_site_lef; write_site_lef('$@')"

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/%.cdl isopitch/views/lef.py isopitch/check/gdsread.py
	@mkdir -p $(@D)
	$(PYTHON) -m isopitch.views.lef $< $* cells/$*.cdl $@

# EXTRACTION AND CHARACTERISATION
EXTRACTED := $(SLICES:%=$(BUILD)/extracted/%.spice) $(FLOPS:%=$(BUILD)/extracted/%.spice)

extracted: $(EXTRACTED)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/%.cdl
	signoff extract signoff/isopitch.toml $*

lib: $(LIBS)

$(BUILD)/lib/$(TYP_LIB): $(EXTRACTED) $(LEF) cells/liberty.toml $(CHARACTERISER)
	$(call timed,characterisation tt,$(PYTHON) -m isopitch.library $(CHARACTERISED) --limits $(LIMITS) \
	  --corner tt --jobs $(JOBS) --runs $(BUILD)/char --out $@)

# the slow corner's constraint searches start from the typical tables
$(BUILD)/lib/$(SLOW_LIB): $(BUILD)/lib/$(TYP_LIB) $(EXTRACTED) $(LEF) cells/liberty.toml $(CHARACTERISER)
	$(call timed,characterisation ss,$(PYTHON) -m isopitch.library $(CHARACTERISED) --limits $(LIMITS) \
	  --corner ss --typical $< --jobs $(JOBS) --runs $(BUILD)/char --out $@)

# one five-load clock deck of the toggle flip-flop at the slow corner; pin it to one core
deck-timing: $(BUILD)/extracted/isopitch_tffr_1.spice $(BUILD)/lef/isopitch_tffr_1.lef
	$(PYTHON) -m isopitch.library isopitch_tffr_1 --limits $(LIMITS) --corner ss \
	  --deck-timing --runs $(BUILD)/deck-timing

# Verilog models take their delays from the committed typical Liberty
models: $(MODELS)

$(BUILD)/verilog/%.v: lib/$(TYP_LIB) isopitch/views/verilog.py
	$(PYTHON) -m isopitch.views.verilog lib/$(TYP_LIB) $(@D) $*

# copy the rebuilt views over the committed ones
views: lef lib
	cp $(LEF) lef/
	cp $(LIBS) lib/
	$(MAKE) models
	cp $(MODELS) cells/

# KIT COMPARISON
# kit cells through the same characteriser; not part of check
comparison:
	$(call timed,comparison,$(PYTHON) -m isopitch.comparison --out doc/comparison.md \
	  --runs $(BUILD)/comparison --jobs $(JOBS))

# CHECKS
check: all test layout-check repeat signoff

test:
	$(call timed,pytest,$(PYTHON) -m pytest -q tests)

layout-check: cells
	$(call timed,layout check,for cell in $(CELLS); do \
	  $(PYTHON) -m isopitch.check.checker $(BUILD)/gds/$$cell.gds $$cell $(BUILD)/gds/$$cell.constraints.json \
	    $(foreach other,$(CELLS),--abut $(BUILD)/gds/$(other).gds:$(other)) || exit 1; \
	done)

# a second generator run must give the same bytes
repeat: cells
	@rm -rf $(BUILD)/repeat
	$(call timed,repeat build,$(PYTHON) -m isopitch.build isopitch_coldrv_2 --cdl cells/isopitch_coldrv_2.cdl \
	  --plan $(PLAN) --out $(BUILD)/repeat && cmp $(BUILD)/gds/isopitch_coldrv_2.gds $(BUILD)/repeat/isopitch_coldrv_2.gds \
	  && echo "repeat build: same GDS bytes")

signoff: all pending
	$(call timed,signoff,signoff run signoff/isopitch.toml)

pending:
	@echo "open items (signoff/pending):"
	@grep -v -E '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

# BENCH
# Kit cells through the generator, the checker and the kit decks; not part of check.
bench:
	$(call timed,bench,$(PYTHON) -m isopitch.bench --out $(BUILD)/bench --jobs $(JOBS))

# Each slice at every width below the plan's, down to the lower bound; not part of check.
.PHONY: narrow
narrow:
	@status=0; for cell in $(SLICES) isopitch_srmux_1; do \
	  $(PYTHON) -m isopitch.build $$cell --cdl cells/$$cell.cdl --plan $(PLAN) --narrow || status=1; \
	done; \
	$(PYTHON) -m isopitch.build isopitch_tffr_1 --cdl cells/isopitch_tffr_1.cdl --plan $(PLAN) \
	  --tracks $(TFFR_TRACKS) --narrow || status=1; exit $$status

# FAULT BUILDS
fault-rules:
	$(PYTHON) -m isopitch.build isopitch_coldrv_2 --cdl cells/isopitch_coldrv_2.cdl --plan $(PLAN) --out $(BUILD)/gds

fault-writer:
	$(PYTHON) -m isopitch.build isopitch_fill_4 --cdl cells/isopitch_fill_4.cdl --plan $(PLAN) --out $(BUILD)/gds --tracks 4
	$(PYTHON) -m isopitch.check.checker $(BUILD)/gds/isopitch_fill_4.gds isopitch_fill_4 $(BUILD)/gds/isopitch_fill_4.constraints.json

clean:
	rm -rf $(BUILD)

fault-characteriser:
	$(PYTHON) -m pytest -q tests/test_characterise.py -k disable

fault-flop-characteriser:
	$(PYTHON) -m pytest -q tests/test_flop_benches.py -k search
