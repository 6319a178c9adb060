CELLS := bootstrap_switch cdac dac_driver cm_switch comparator decap
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/rhinocal.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)
# one tool a core: whole CI runs held to four tools at once saved no CPU time beyond the
# machine's spread, took 6 to 10 minutes longer, and started the agreement bench's ramp
# only once the three ramp benches had ended (doc/notes/adc_core-ramp-run-time.rst)
SIGNOFF_JOBS ?= $(shell nproc)

# ngspice walks some 350 MB of device and model structures in every iteration of a
# converter deck; transparent huge pages for its heap cut that deck's time by about 9%
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1

.PHONY: all netlists typ corners crossings model agreement calibration datasheet test signoff pending clean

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
include layout/comparator.mk

typ: netlists rtl array comparator
	signoff sim $(CONFIG) ramp --corner tt

# each corner and mismatch sample on its own core, outside CI
corners: netlists rtl array comparator
	signoff sim sweeps/corners.toml ramp sleep wake --corner tt,ss,ff --samples 4 -j $(JOBS) --out build/corners

# each block's shortest bench at the crossings of process, temperature, passives and supplies, outside CI
CROSSINGS := ss_cold_low,ff_hot_low,ss_passives_low,ff_passives_high,vccd_low_vdda_high,vccd_high_vdda_low
crossings: netlists rtl array comparator
	signoff sim sweeps/crossings.toml comparator_noise sampling settle sleep wake --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

# block runs and the Python model at each corner and mismatch sample; each run prints DNL, INL
# and SNDR before and after calibration and leaves its curves in its folder
model: netlists rtl array comparator
	signoff sim $(CONFIG) model --corner tt,ss,ff -j $(JOBS) --out build/model

# the ramp deck at tt and the model with noise off on its sampled inputs, alone
agreement: netlists rtl array comparator
	signoff sim $(CONFIG) agreement --corner tt --out build/agreement

# the same on a copy of the core whose bench adds capacitance to three element lines, outside CI
calibration: netlists rtl array comparator
	signoff sim sweeps/calibration.toml calibration --corner tt --out build/calibration

# doc/datasheet.rst and its plots, from the last sign-off run
datasheet: build/signoff/rhinocal/report.json
	$(PYTHON) scripts/datasheet.py --signoff build/signoff/rhinocal --cdac build/signoff/cdac

build/signoff/rhinocal/report.json:
	$(MAKE) signoff

test: netlists rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-bench reset-test

signoff: netlists rtl array comparator
	signoff run -j $(SIGNOFF_JOBS) signoff/cdac.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/comparator.toml
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
