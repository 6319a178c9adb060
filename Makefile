CELLS := bootstrap_switch cdac dac_driver cm_switch comparator decap
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/rhinocal.toml
PYTHON ?= python3

.PHONY: all netlists typ corners array model datasheet test signoff pending clean

all: netlists rtl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

xschem/cdac.sch: xschem/cdac_gen.py
	$(PYTHON) $< > $@

include rtl/logic.mk

typ: netlists rtl
	signoff sim $(CONFIG) ramp --corner tt

corners: netlists rtl
	for corner in tt ss ff; do \
	  for bench in ramp sleep wake; do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

array model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

test: netlists rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-bench reset-test

signoff: netlists rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
