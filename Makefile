# ==========================================================================================
# Makefile  benches, layouts, model, plots, CI and crossings
# ==========================================================================================
CONFIG  ?= signoff/daub.toml
CORNER  ?= typ
AT      ?=
JOBS    ?= 2
BENCHES := channel trip trip250 step enable enable_short idle power cross por search supplies \
           decision railshift \
           blk_cmp blk_rg blk_ladder blk_ls blk_lsup blk_tsw blk_dg blk_dg_times blk_sink blk_rect
DRAWN   := daub_tsw daub_cmp

# datasheet plots: a signoff run folder, its corners, and the step delay table when there is one
RUNS    ?= build/signoff/daub
CORNERS ?= typ slow fast
STEP    ?=

MODEL_OSDI := build/model/daub.osdi
MODEL_RUNS := build/signoff/daub.sim.model/spec/model

CROSSINGS        := crossings/daub_crossings.toml
CROSSING_BENCHES := blk_cmp blk_ladder blk_ls blk_lsup blk_tsw blk_dg blk_sink step por
CROSSING_CORNERS := ss_cold ff_hot_low ss_bcs ff_wcs ss_hot tt_cold tt_hot

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(CURDIR)/build/tmp \
           PYTHONPYCACHEPREFIX=$(CURDIR)/build/tmp klayout -zz

.PHONY: all sim test unit signoff layout plots crossings crossings-rg rtl flow model model-sweeps $(BENCHES)
all: sim

# ---- the whole channel at typical ----
sim: layout
	signoff sim $(CONFIG) channel --corner typ -j $(JOBS)

# ---- one bench at one corner ----
$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j $(JOBS) $(if $(AT),--at $(AT))

# ---- drawn cells ----
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/sg13.py cells/%.spice
	@mkdir -p build/gds build/tmp
	$(KLAYOUT) -rd out=$@ -r $<

plots: $(DRAWN:%=doc/plots/%.png)
	tclsh doc/plots.tcl -runs $(RUNS) -corners "$(CORNERS)" -out doc/plots -work build/plots \
	  $(if $(STEP),-step $(STEP))

doc/plots/%.png: build/gds/%.gds layout/png.py
	@mkdir -p build/tmp
	$(KLAYOUT) -rd gds=$< -rd png=$@ -rd width=600 -r layout/png.py

# ---- Verilog-A model ----
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/daub.va
	@mkdir -p build/model
	openvaf $< -o $@

# The model is fitted afresh at each corner by its bench, then swept: a 1 ms train of 20 us pulses on
# the whole channel and the trip of all 16 codes. Outside CI.
model-sweeps: model layout
	signoff sim $(CONFIG) model --corner typ,slow,fast -j 1
	tclsh benches/model_sweeps.tcl $(MODEL_RUNS) $(MODEL_OSDI) build/model/sweeps.txt

# ---- crossings of the ranges, outside CI ----
# signoff refuses blk_rg given corners of different vdd in one list, since its deck never reads
# {vdd}, so rail-good runs at one corner at a time. It runs last because the first run empties
# build/crossings, and each part runs even when an earlier one missed a row.
comma := ,
empty :=
space := $(empty) $(empty)
CROSSINGS_RG = for corner in $(CROSSING_CORNERS); do \
                 signoff sim $(CROSSINGS) blk_rg --corner $$corner --samples 0 -j $(JOBS) \
                   --out build/crossings/blk_rg/$$corner || status=1; \
               done

crossings: layout
	status=0; \
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) \
	  --samples 0 -j $(JOBS) --out build/crossings || status=1; \
	$(CROSSINGS_RG); \
	exit $$status

crossings-rg: layout
	status=0; $(CROSSINGS_RG); exit $$status

# ---- sequencer: RTL bench and reset test, stock OpenROAD flow ----
rtl:
	tclsh benches/rtl.tcl

flow:
	tclsh flow/flow.tcl

# ---- tests and CI ----
unit:
	python3 -m pytest -q tests
	tclsh tests/all.tcl

signoff: layout
	signoff run $(CONFIG)

test:
	bash .ci/run
