# ==========================================================================================
# Makefile  benches, the whole channel, CI and the crossings
# ==========================================================================================
CONFIG  ?= signoff/daub.toml
CORNER  ?= typ
AT      ?=
BENCHES := channel trip trip250 step enable idle power por search supplies \
           blk_cmp blk_ladder blk_ls blk_lsup blk_tsw blk_dg blk_dg_times blk_sink blk_rect

CROSSINGS        := crossings/daub_crossings.toml
CROSSING_BENCHES := blk_cmp blk_ladder blk_ls blk_lsup blk_tsw blk_dg blk_sink step por
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_bcs,ff_wcs,tt_cold,tt_hot

.PHONY: all sim test unit signoff crossings $(BENCHES)
all: sim

sim:
	signoff sim $(CONFIG) channel --corner typ

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(AT),--at $(AT))

crossings:
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	  --out build/crossings

unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test:
	bash .ci/run
