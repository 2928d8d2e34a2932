# ==========================================================================================
# Makefile  DAUB benches, layouts and CI
# ==========================================================================================
CONFIG  ?= signoff/daub.toml
CORNER  ?= typ
AT      ?=
BENCHES := channel trip trip250 step enable idle power por search supplies \
           blk_cmp blk_ladder blk_ls blk_lsup blk_tsw blk_dg blk_sink blk_rect
DRAWN   := daub_tsw

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(CURDIR)/build/tmp \
           PYTHONPYCACHEPREFIX=$(CURDIR)/build/tmp klayout -zz

.PHONY: all sim test unit signoff layout plots $(BENCHES)
all: sim

# ---- the whole channel at typical ----
sim:
	signoff sim $(CONFIG) channel --corner typ

# ---- one bench at one corner ----
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(AT),--at $(AT))

# ---- drawn cells ----
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/sg13.py
	@mkdir -p build/gds build/tmp
	$(KLAYOUT) -rd out=$@ -r $<

plots: $(DRAWN:%=doc/plots/%.png)

doc/plots/%.png: build/gds/%.gds layout/png.py
	@mkdir -p build/tmp
	$(KLAYOUT) -rd gds=$< -rd png=$@ -rd width=600 -r layout/png.py

# ---- tests and CI ----
unit:
	python3 -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

test:
	bash .ci/run
