PYTHON ?= .venv/bin/python
BUILD := build
PLAN := cells/plan.toml
SLICES := isopitch_coldrv_2
FILLS := isopitch_fill_1 isopitch_fill_2 isopitch_fill_4
CELLS := $(SLICES) $(FILLS)
SOURCES := $(wildcard isopitch/*.py) $(PLAN)

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
SHELL := /bin/bash

# run a step and print its wall time
timed = @start=$$SECONDS; $(2); status=$$?; echo "=== $(1) took $$((SECONDS - start)) s"; exit $$status
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/isopitch_site.lef

.PHONY: all cells lef views check test layout-check repeat signoff pending bench fault-rules fault-writer clean

all: cells lef

# SLICES
cells: $(GDS)

$(BUILD)/gds/isopitch_fill_%.gds: cells/isopitch_fill_%.cdl $(SOURCES)
	$(PYTHON) -m isopitch.build isopitch_fill_$* --cdl $< --plan $(PLAN) --out $(BUILD)/gds --tracks $*

$(BUILD)/gds/%.gds: cells/%.cdl $(SOURCES)
	$(PYTHON) -m isopitch.build $* --cdl $< --plan $(PLAN) --out $(BUILD)/gds

# ABSTRACTS
lef: $(LEF)

$(BUILD)/lef/isopitch_site.lef: isopitch/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -c "from isopitch.lef import write_site_lef; write_site_lef('$@')"

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/%.cdl isopitch/lef.py isopitch/gdsread.py
	@mkdir -p $(@D)
	$(PYTHON) -m isopitch.lef $< $* cells/$*.cdl $@

# copy the rebuilt abstracts over the committed ones
views: lef
	cp $(LEF) lef/

# CHECKS
check: all test layout-check repeat signoff

test:
	$(call timed,pytest,$(PYTHON) -m pytest -q tests)

layout-check: cells
	$(call timed,layout check,for cell in $(CELLS); do \
	  $(PYTHON) -m isopitch.checker $(BUILD)/gds/$$cell.gds $$cell $(BUILD)/gds/$$cell.constraints.json \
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
	$(call timed,bench,$(PYTHON) -m isopitch.bench --out $(BUILD)/bench)

# FAULT BUILDS
fault-rules:
	$(PYTHON) -m isopitch.build isopitch_coldrv_2 --cdl cells/isopitch_coldrv_2.cdl --plan $(PLAN) --out $(BUILD)/gds

fault-writer:
	$(PYTHON) -m isopitch.build isopitch_fill_4 --cdl cells/isopitch_fill_4.cdl --plan $(PLAN) --out $(BUILD)/gds --tracks 4
	$(PYTHON) -m isopitch.checker $(BUILD)/gds/isopitch_fill_4.gds isopitch_fill_4 $(BUILD)/gds/isopitch_fill_4.constraints.json

clean:
	rm -rf $(BUILD)
