export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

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

clean:
	rm -rf build
