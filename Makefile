export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl driver test clean

all: netlists rtl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $*.sch >/dev/null
	@test -s $@

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/.deps:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy scikit-rf pytest matplotlib
	@touch $@

driver: build/.deps all
	signoff sim signoff/motlane.toml driver --corner tt

test: build/.deps all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
