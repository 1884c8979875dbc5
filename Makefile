# BedsideStackDriver: build, simulate and sign off (targets: README.md, Commands)
SIGNOFF ?= signoff
PYTHON  ?= python3
CORNER  ?= tt
# crossings.toml is run outside CI (make crossing B=... X=...; doc/corners.md)
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))
VVP     := build/rtl/bsd_cal.vvp

.PHONY: all rtl tb sim test pytest bench corners powerup package crossing layout layout-png merged clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/bsd_cal.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

build/rtl/bsd_cal_tb.vvp: tb/bsd_cal_tb.sv rtl/bsd_cal.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

tb: build/rtl/bsd_cal_tb.vvp
	vvp -n $<

sim: rtl
	$(SIGNOFF) sim signoff/driver.toml cal --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

test: rtl pytest tb layout merged
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || exit $$?; \
	done
	@echo "== signoff/pending"; cat signoff/pending

bench: rtl
	$(SIGNOFF) sim signoff/driver.toml $(B) --corner $(CORNER)

corners: rtl
	$(SIGNOFF) sim signoff/driver.toml $(B)

# power-up to DONE in one run, outside CI (about as long as the cal bench)
powerup: rtl
	$(SIGNOFF) sim signoff/driver.toml powerup --corner $(CORNER) --out build/powerup.$(CORNER)

# the stage behind its package at the five corners, each its own folder, outside CI (make -j2 package)
PACKAGE_CORNERS := tt ss_hot sf_cold ff_cold fs_hot
package: $(addprefix package-,$(PACKAGE_CORNERS))

package-%:
	$(SIGNOFF) sim signoff/driver.toml stage_package --corner $* --out build/package.$*

# one bench at one crossing, outside CI
crossing: rtl
	$(SIGNOFF) sim signoff/crossings.toml $(B) --corner $(X) --out build/crossing/$(B).$(X)

# drawn blocks: GDS from the layout scripts (kit PCells through klayout), picture for doc/
layout: build/gds/bsd_nswitch.gds

build/gds/bsd_nswitch.gds: layout/bsd_nswitch.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/bsd_nswitch.py $@

# Magic's netlist (one transistor a finger) with the fingers merged, for the whole-circuit benches
merged: build/extracted/bsd_nswitch_merged.spice

build/extracted/bsd_nswitch_merged.spice: build/gds/bsd_nswitch.gds cells/bsd_nswitch.spice tools/merge_fingers.py
	$(SIGNOFF) extract signoff/nswitch.toml bsd_nswitch
	$(PYTHON) tools/merge_fingers.py build/extracted/bsd_nswitch.spice $@

layout-png: build/gds/bsd_nswitch.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/bsd_nswitch_layout.png -rd w=1800 -rd h=420

clean:
	rm -rf build
