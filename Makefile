# usher-tables build

export PDK := ihp-sg13g2
PYTHON ?= .venv/bin/python
# The checkout itself comes first on the path, so a patched copy runs its own code
export PYTHONPATH := $(CURDIR)
USHER = $(PYTHON) -m usher_tables.cli
# Every step takes the build folder from here; the signoff configurations read build/ alone
BUILD = build
IN_BUILD = --build $(BUILD)

# Cells of the plan, and the ones built here
KIT_CELLS = sg13g2_dfrbp_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1 sg13g2_dllr_1 sg13g2_slgcp_1 sg13g2_inv_1
CELLS ?= sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_dllr_1 sg13g2_slgcp_1
FULL_CELLS = sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_dllr_1 sg13g2_slgcp_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1
CORNER ?= typ

MEASURE_SOURCES = usher_tables/measure.py usher_tables/stimulus.py usher_tables/logic.py usher_tables/kit.py \
	usher_tables/corners.toml usher_tables/grids.py usher_tables/arcs.toml \
	$(wildcard usher_tables/decks/*.py usher_tables/decks/templates/*.sp)
WRITE_SOURCES = usher_tables/write.py $(wildcard usher_tables/liberty/*.py usher_tables/liberty/*.lark)

LIBRARY = $(BUILD)/lib/$(CORNER)/usher_$(CORNER).lib
CELL_FILES = $(CELLS:%=$(BUILD)/lib/$(CORNER)/cells/%.lib)

.PHONY: sample all check venv rewrite remeasure rescale signoff signoff-build worst full report clean FORCE
.DELETE_ON_ERROR:
.SECONDARY:

# The CI sample: typ and cal_ss, the rings, and the corners scaled to them
.DEFAULT_GOAL := sample
RING = $(BUILD)/ring
RING_SOURCES = usher_tables/ring.py usher_tables/kit.py usher_tables/decks/templates/ring.sp
SCALE_SOURCES = usher_tables/scale.py usher_tables/ring.py usher_tables/cli.py $(WRITE_SOURCES)
SCALED = ro_ss ro_mid_ss
SCALED_LIBRARIES = $(foreach corner,$(SCALED),$(BUILD)/lib/$(corner)/usher_$(corner).lib)

sample: $(SCALED_LIBRARIES)
sample: RUN_CORNERS = 2

# One corner's library
all: $(LIBRARY)

venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e .
	touch $@

# Progress of a cell corner: the cell's place in CELLS and the corner's place in this run
RUN_CORNERS ?= 1
CORNER_PLACE ?= 1
before = $(if $2,$(if $(filter $1,$(firstword $2)),,$(firstword $2) $(call before,$1,$(wordlist 2,$(words $2),$2))))
place = $(if $(filter $1,$(CELLS)),cell $(words $(call before,$1,$(CELLS)) $1) of $(words $(CELLS)),a cell outside CELLS)
progress = @echo "== $1 $2 at $(CORNER): $(call place,$2), corner $(CORNER_PLACE) of $(RUN_CORNERS)"

$(BUILD)/kit/$(CORNER).json: .venv/installed usher_tables/kit.py usher_tables/corners.toml
	$(USHER) kit $(IN_BUILD) --corner $(CORNER) --cells $(KIT_CELLS) $(filter-out $(KIT_CELLS),$(CELLS))
	@touch $@

# Each cell's own grid, rewritten only when it changes, so that a grid added for another cell
# measures nothing again
$(BUILD)/grids/%.toml: usher_tables/grids.toml usher_tables/grids.py | .venv/installed
	$(PYTHON) -m usher_tables.grids $* $(CORNER) $@ $(BUILD)

# The facts file is only needed to exist: a cell added to it leaves the others measured
$(BUILD)/tables/$(CORNER)/%/sides.json: $(MEASURE_SOURCES) $(BUILD)/grids/%.toml | $(BUILD)/kit/$(CORNER).json
	$(call progress,measure,$*)
	$(USHER) kit $(IN_BUILD) --corner $(CORNER) --cells $*
	$(USHER) measure $(IN_BUILD) --corner $(CORNER) --cell $*

$(BUILD)/lib/$(CORNER)/cells/%.lib: $(BUILD)/tables/$(CORNER)/%/sides.json $(WRITE_SOURCES)
	$(USHER) write $(IN_BUILD) --corner $(CORNER) --cell $*

$(LIBRARY): $(CELL_FILES)
	$(USHER) merge $(IN_BUILD) --corner $(CORNER) --output $@ $^

# Calibration corner, built by its own make once the Python environment is in place, so that two
# makes never install it at once (every rule that starts a make waits for it)
ifneq ($(CORNER),cal_ss)
$(BUILD)/lib/cal_ss/usher_cal_ss.lib: FORCE .venv/installed
	$(MAKE) CORNER=cal_ss CORNER_PLACE=2 RUN_CORNERS=$(RUN_CORNERS) all
endif

# Rings; the one at mos_tt is held against the inverter's typ table
$(RING)/mos_tt.txt: $(BUILD)/lib/typ/usher_typ.lib $(RING_SOURCES)
	$(USHER) ring $(IN_BUILD) --die mos_tt --output $@ --check $(BUILD)/lib/typ/cells/sg13g2_inv_1.lib

$(RING)/%.txt: $(RING_SOURCES) usher_tables/corners.toml | $(BUILD)/kit/typ.json
	$(USHER) ring $(IN_BUILD) --die $* --output $@

# ro_ss takes the period of the ring at mos_ss, ro_mid_ss that of the die halfway to it
SCALE_INPUTS = $(RING)/mos_tt.txt $(RING)/mos_ss.txt $(BUILD)/lib/typ/usher_typ.lib $(BUILD)/lib/cal_ss/usher_cal_ss.lib $(SCALE_SOURCES)
period = $$(sed -n 's/^period = //p' $(1))

$(BUILD)/lib/ro_ss/usher_ro_ss.lib: $(RING)/mos_ss.txt $(SCALE_INPUTS)
	$(USHER) scale $(IN_BUILD) --corner ro_ss --period $(call period,$<)

$(BUILD)/lib/ro_mid_ss/usher_ro_mid_ss.lib: $(RING)/mid_ss.txt $(SCALE_INPUTS)
	$(USHER) scale $(IN_BUILD) --corner ro_mid_ss --period $(call period,$<)

# Direct runs at the unseen points of each cell, typ on mos_tt and ro_mid_ss on its own die, then
# the gate over each corner's written tables
CORRELATED = typ ro_mid_ss
CORRELATE_SOURCES = usher_tables/correlate.py usher_tables/cli.py $(MEASURE_SOURCES)
GATES = $(CORRELATED:%=$(BUILD)/correlate/%/errors.csv)
sample: $(GATES)

$(BUILD)/correlate/typ/runs/%.csv: $(BUILD)/lib/typ/cells/%.lib $(CORRELATE_SOURCES)
	$(USHER) correlate $(IN_BUILD) --corner typ --cell $*

$(BUILD)/correlate/ro_mid_ss/runs/%.csv: $(BUILD)/lib/ro_mid_ss/usher_ro_mid_ss.lib $(CORRELATE_SOURCES)
	$(USHER) correlate $(IN_BUILD) --corner ro_mid_ss --cell $*

$(BUILD)/correlate/typ/errors.csv: $(CELLS:%=$(BUILD)/correlate/typ/runs/%.csv) $(BUILD)/lib/typ/usher_typ.lib
$(BUILD)/correlate/ro_mid_ss/errors.csv: $(CELLS:%=$(BUILD)/correlate/ro_mid_ss/runs/%.csv) \
		$(BUILD)/lib/ro_mid_ss/usher_ro_mid_ss.lib

$(GATES): $(BUILD)/correlate/%/errors.csv: $(CORRELATE_SOURCES) signoff/usher.limits.toml
	$(USHER) correlate $(IN_BUILD) --corner $*

# Report of the gates and of signoff's run, after signoff run signoff/usher.toml
report: .venv/installed
	$(USHER) correlate $(IN_BUILD) --report

# Scale again from the rings and libraries as they are
rescale:
	$(USHER) scale $(IN_BUILD) --corner ro_ss --period $(call period,$(RING)/mos_ss.txt)
	$(USHER) scale $(IN_BUILD) --corner ro_mid_ss --period $(call period,$(RING)/mid_ss.txt)

# Rewrite every cell file from the stored tables
rewrite: $(BUILD)/kit/$(CORNER).json
	for cell in $(CELLS); do $(USHER) write $(IN_BUILD) --corner $(CORNER) --cell $$cell || exit 1; done
	$(USHER) merge $(IN_BUILD) --corner $(CORNER) --output $(LIBRARY) $(CELL_FILES)

# Measure the cells again (all, or those in REMEASURE), then rewrite
REMEASURE ?= $(CELLS)
remeasure: $(BUILD)/kit/$(CORNER).json .venv/installed
	for cell in $(REMEASURE); do $(USHER) measure $(IN_BUILD) --corner $(CORNER) --cell $$cell || exit 1; done
	$(MAKE) rewrite

# Worst case of the direct corners for setup and for hold, each read by OpenSTA with no warning
WORST_CORNERS = typ slow fast
WORST = $(BUILD)/lib/worst/usher_worst.lib
EARLY = $(BUILD)/lib/worst/usher_worst_early.lib

WORST_INPUTS = $(foreach corner,$(WORST_CORNERS),$(BUILD)/lib/$(corner)/usher_$(corner).lib)

worst: .venv/installed
	place=0; for corner in $(WORST_CORNERS); do place=$$((place + 1)); \
		$(MAKE) CORNER=$$corner CORNER_PLACE=$$place RUN_CORNERS=$(words $(WORST_CORNERS)) all || exit 1; done
	$(USHER) worst --name worst --corners $(WORST_CORNERS) --output $(WORST) $(WORST_INPUTS)
	$(USHER) worst --early --name worst_early --corners $(WORST_CORNERS) --output $(EARLY) $(WORST_INPUTS)
	USHER_LIBERTY=$(WORST) sta -no_init -no_splash -exit tests/sta/read_library.tcl
	USHER_LIBERTY=$(EARLY) sta -no_init -no_splash -exit tests/sta/read_library.tcl

# Full build, judged by signoff/full.toml
full: signoff-build .venv/installed
	$(MAKE) CELLS="$(FULL_CELLS)" worst sample
	signoff run signoff/full.toml
	signoff run signoff/sdfbbp_both_asserted.toml

check: .venv/installed
	$(PYTHON) -m pytest -q tests

signoff: signoff-build $(LIBRARY)
	signoff run signoff/usher.toml

# The signoff configurations name build/, so they judge no other build folder
signoff-build:
	@test "$(BUILD)" = build || { echo "make signoff and make full judge build/ alone, not BUILD=$(BUILD)"; exit 1; }

# Remove the folders that the steps write, and the build folder once it is empty
clean:
	rm -rf $(addprefix $(BUILD)/,kit grids tables runs lib ring grid signoff correlate report)
	if [ -d $(BUILD) ]; then rmdir $(BUILD) 2>/dev/null || echo "$(BUILD) holds other files and is kept"; fi
