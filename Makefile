# DAUB: benches at one corner while working, the whole channel, and what CI runs.
# `make sim` runs the whole channel at typical and prints its figures; `make test` is CI's run.
# `make BENCH [CORNER=typ] [AT=vrail=1.8]` runs one bench through signoff at one corner.
CONFIG  ?= signoff/daub.toml
CORNER  ?= typ
AT      ?=
BENCHES := channel trip trip250 step enable idle power por search supplies \
           blk_cmp blk_ladder blk_ls blk_lsup blk_tsw blk_dg blk_sink blk_rect

.PHONY: all sim test unit signoff $(BENCHES)
all: sim

sim:
	signoff sim $(CONFIG) channel --corner typ

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(AT),--at $(AT))

unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test:
	bash .ci/run
