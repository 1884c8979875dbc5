# BedsideStackDriver: build, simulate and sign off (targets: README.md, Commands)
SIGNOFF ?= signoff
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP     := build/rtl/bsd_cal.vvp

.PHONY: all rtl tb sim test pytest bench corners clean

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

test: rtl pytest tb
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || exit $$?; \
	done
	@echo "== signoff/pending"; cat signoff/pending

bench: rtl
	$(SIGNOFF) sim signoff/driver.toml $(B) --corner $(CORNER)

corners: rtl
	$(SIGNOFF) sim signoff/driver.toml $(B)

clean:
	rm -rf build
