CELLS := bootstrap_switch cdac dac_driver cm_switch comparator decap
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/rhinocal.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all netlists typ corners crossings model datasheet test signoff pending clean

all: netlists rtl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

xschem/cdac.sch: xschem/cdac_gen.py
	$(PYTHON) $< > $@

include rtl/logic.mk
include layout/array.mk

typ: netlists rtl array
	signoff sim $(CONFIG) ramp --corner tt

# each corner and mismatch sample on its own core, outside CI
corners: netlists rtl array
	signoff sim sweeps/corners.toml ramp sleep wake --corner tt,ss,ff --samples 4 -j $(JOBS) --out build/corners

# each block's shortest bench at the crossings of process, temperature, passives and supplies, outside CI
CROSSINGS := ss_cold_low,ff_hot_low,ss_passives_low,ff_passives_high,vccd_low_vdda_high,vccd_high_vdda_low
crossings: netlists rtl array
	signoff sim sweeps/crossings.toml comparator_noise sampling settle sleep wake --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

test: netlists rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-bench reset-test

signoff: netlists rtl array
	signoff run signoff/cdac.toml
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
