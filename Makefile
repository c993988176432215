# ----------------------------------------------------------------------------
# Makefile  ALRON netlists, simulations and tests
# ----------------------------------------------------------------------------

XSCHEMRC    = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON     ?= python3
CONFIG     := signoff/alron.toml
PAIR_CONFIG := signoff/alron_tia_pair.toml
BUILD      := build

LEAVES     := alron_tia_pair alron_reflpf alron_postamp alron_outbuf alron_bias alron_rngdrv alron_dcint alron_dcact
NETLISTS   := $(LEAVES:%=$(BUILD)/netlist/%.spice)
STIMULI    := $(BUILD)/stim/prbs7.inc

.PHONY: all netlist stim sim plots test clean

all: netlist stim layout model

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif

# ----------------------------------------------------------------------------
# Netlists from the xschem leaves
# ----------------------------------------------------------------------------
netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< >$(@:.spice=.log) 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; exit 1; }

$(BUILD)/netlist/alron_tia_pair.spice: xschem/alron_tia.sch

# ----------------------------------------------------------------------------
# PRBS7 stimulus
# ----------------------------------------------------------------------------
stim: $(STIMULI)

$(BUILD)/stim/prbs7.inc: scripts/prbs.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/prbs.py stim --bit-ns 2 --edge-ps 100 --lead-ns 20 > $@

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------
OSDI := $(BUILD)/model/alron_fe.osdi

.PHONY: model model-prbs

model: $(OSDI)

$(OSDI): model/alron_fe.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >$(@:.osdi=.log) 2>&1 || { cat $(@:.osdi=.log); exit 1; }

# PRBS15 through the model at the five corners, outside CI
model-prbs: all
	MODEL_PRBS15=1 signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 \
	  --out $(BUILD)/model-prbs | head -n 5

# ----------------------------------------------------------------------------
# Main job at typical and the tests
# ----------------------------------------------------------------------------
sim: all
	@for bench in ac step prbs; do \
	  signoff sim $(CONFIG) $$bench --corner tt --out $(BUILD)/sim/$$bench | head -n 1 || exit 1; \
	done | awk -F': ' '{ split($$2, pairs, ", "); for (i in pairs) { split(pairs[i], kv, "="); \
	  printf "%-8s %-22s %s\n", $$1, kv[1], kv[2] } }' | sort -k1,1 -s

# datasheet plots, outside CI
PLOT_BENCHES := ac peaking step prbs noise model

plots: all
	@for bench in $(PLOT_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --out $(BUILD)/plots/$$bench | head -n 1 & \
	done; wait
	$(PYTHON) scripts/plot_response.py \
	  $(foreach bench,$(PLOT_BENCHES),--$(bench) $(BUILD)/plots/$(bench)/spec/$(bench)/tt) --out doc \
	  --caption "signoff sim $(CONFIG) {bench} --corner tt, pair extracted, $$(date +%Y-%m-%d)"

# signoff runs two simulations at a time unless told otherwise
JOBS ?= $(shell nproc)

test: all
	$(PYTHON) -m pytest -q tests
	signoff run -j $(JOBS) $(CONFIG)
	signoff run -j $(JOBS) $(PAIR_CONFIG)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Layout of the TIA pair
# ----------------------------------------------------------------------------
MAGICRC     = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := $(BUILD)/layout/alron_tia_pair.gds

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/alron_tia_pair.tcl
	rm -rf $(@D)
	@mkdir -p $(@D)
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< >$(@D)/magic.log 2>&1 </dev/null
	@test -s $@ || { echo "no GDS in $(@D), see $(@D)/magic.log"; exit 1; }

# picture for the datasheet, outside CI
layout-png: $(LAYOUT_GDS)
	$${PYTHON_EXE:-$(PYTHON)} scripts/layout_png.py $< doc/layout.png --width 480

clean:
	rm -rf $(BUILD) spec

# ----------------------------------------------------------------------------
# Block testbenches at the crossings, offset at the extremes (outside CI)
# ----------------------------------------------------------------------------
CROSSINGS    := benches/crossings.toml
CROSS_DIR    := $(BUILD)/crossings
CROSS_CASES  := tt ss_cold ff_hot_1v62 ss_rclow_cold ss_rclow_hot ff_rchigh_cold ff_rchigh_hot
OFFSET_DIR   := $(BUILD)/offset-corners

.PHONY: crossings offset-corners

# signoff sim exits 1 on a missed row, which is a result here, so its status is
# ignored. A row that gives no figure makes the tables step fail.
crossings: netlist
	@rm -rf $(CROSS_DIR)
	@mkdir -p $(CROSS_DIR)/logs
	@for case in $(CROSS_CASES); do \
	  corner=$${case%_1v62}; supply=""; \
	  [ "$$corner" = "$$case" ] || supply="--at vdd=1.62"; \
	  echo "crossings: $$case"; \
	  signoff sim $(CROSSINGS) bias rngdrv tia_pair dcint dcact --corner $$corner $$supply -j 3 \
	    --out $(CROSS_DIR)/$$case/blocks >$(CROSS_DIR)/logs/$$case.blocks.log 2>&1 || true; \
	  level=$$($(PYTHON) scripts/crossings.py level $(CROSS_DIR)/$$case/blocks) || exit 1; \
	  signoff sim $(CROSSINGS) postamp reflpf --corner $$corner $$supply --at vin_dc=$$level -j 3 \
	    --out $(CROSS_DIR)/$$case/postamp >$(CROSS_DIR)/logs/$$case.postamp.log 2>&1 || true; \
	done
	@$(PYTHON) scripts/crossings.py tables --config $(CROSSINGS) --chain signoff/alron.limits.toml \
	  --date $$(date +%F) \
	  $(addprefix $(CROSS_DIR)/,$(CROSS_CASES)) >$(CROSS_DIR)/tables.md; \
	  status=$$?; cat $(CROSS_DIR)/tables.md; exit $$status

offset-corners: netlist
	@rm -rf $(OFFSET_DIR)
	@mkdir -p $(OFFSET_DIR)/logs
	@for corner in tt ss_cold ff_hot; do \
	  echo "offset-corners: $$corner"; \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 40 -j 3 \
	    --out $(OFFSET_DIR)/$$corner >$(OFFSET_DIR)/logs/$$corner.log 2>&1 || true; \
	done
	@$(PYTHON) scripts/crossings.py offset --config $(CONFIG) --date $$(date +%F) \
	  $(OFFSET_DIR)/tt $(OFFSET_DIR)/ss_cold $(OFFSET_DIR)/ff_hot >$(OFFSET_DIR)/tables.md; \
	  status=$$?; cat $(OFFSET_DIR)/tables.md; exit $$status

# ----------------------------------------------------------------------------
# Range change and overload records of the chain (outside CI)
# ----------------------------------------------------------------------------
RECORDS      := benches/records.toml
RECORDS_DIR  := $(BUILD)/records
RECORDS_STIM := $(BUILD)/stim/prbs7_635.inc
RECORDS_JOBS ?= 3
RECORDS_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: rangeswitch overload powerup

$(RECORDS_STIM): scripts/prbs.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/prbs.py stim --bit-ns 2 --edge-ps 100 --lead-ns 20 --bits 635 > $@

# signoff sim has no rows to judge here. A run that gives no figure makes the
# table step fail, so its status is ignored. Each target keeps its own folder,
# so they can run together under make -j.
rangeswitch: all $(RECORDS_STIM)
	@rm -rf $(RECORDS_DIR)/rangeswitch
	@mkdir -p $(RECORDS_DIR)
	signoff sim $(RECORDS) rangeswitch --corner ss_cold --at rh=0,1 -j 2 \
	  --out $(RECORDS_DIR)/rangeswitch >$(RECORDS_DIR)/rangeswitch.log 2>&1 || true
	@$(PYTHON) scripts/records.py rangeswitch-table --date $$(date +%F) \
	  $(RECORDS_DIR)/rangeswitch >$(RECORDS_DIR)/rangeswitch.md; \
	  status=$$?; cat $(RECORDS_DIR)/rangeswitch.md; exit $$status

overload: all
	@rm -rf $(RECORDS_DIR)/overload
	@mkdir -p $(RECORDS_DIR)
	signoff sim $(RECORDS) overload_high_closed overload_low_closed overload_high_open overload_low_open \
	  --corner $(RECORDS_CORNERS) -j $(RECORDS_JOBS) \
	  --out $(RECORDS_DIR)/overload >$(RECORDS_DIR)/overload.log 2>&1 || true
	@$(PYTHON) scripts/records.py overload-table --date $$(date +%F) --corners $(RECORDS_CORNERS) \
	  $(RECORDS_DIR)/overload >$(RECORDS_DIR)/overload.md; \
	  status=$$?; cat $(RECORDS_DIR)/overload.md; exit $$status

powerup: all
	@rm -rf $(RECORDS_DIR)/powerup
	@mkdir -p $(RECORDS_DIR)
	signoff sim $(RECORDS) powerup --corner $(RECORDS_CORNERS) --at rh=0,1 -j $(RECORDS_JOBS) \
	  --out $(RECORDS_DIR)/powerup >$(RECORDS_DIR)/powerup.log 2>&1 || true
	@$(PYTHON) scripts/records.py powerup-table --date $$(date +%F) --corners $(RECORDS_CORNERS) \
	  $(RECORDS_DIR)/powerup >$(RECORDS_DIR)/powerup.md; \
	  status=$$?; cat $(RECORDS_DIR)/powerup.md; exit $$status
