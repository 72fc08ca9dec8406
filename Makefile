# ---------------------------------------------------------------------------
# Makefile  tupchop netlists, runs and checks
# ---------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES   := ota1 ota2 comp dac bias clkgen
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist rtl layout modulator check test signoff clean

all: netlist rtl modulator

# ---------------------------------------------------------------------------
# chopper logic for d_cosim
# ---------------------------------------------------------------------------
rtl: build/chopgen.vvp

build/chopgen.vvp: rtl/chopgen.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------------------
# integ1 drawn by its Magic script into build/layout
# ---------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/integ1.mag build/extracted/integ1_merged.spice

build/layout/integ1.mag: layout/integ1.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/integ1_magic.log 2>&1 < /dev/null
	@grep -q '^DRCCOUNT 0$$' build/integ1_magic.log || { grep 'DRCCOUNT\|rror' build/integ1_magic.log; exit 1; }
	@! grep CLASH build/integ1_magic.log

# signoff's own extraction, with the parallel fingers written once each. The
# copy of integ1.toml without its extracted key lets Magic's netlist be made.
build/extracted/integ1_merged.spice: build/layout/integ1.mag layout/merge_fingers.py signoff/integ1.toml | netlist
	grep -v '^extracted *=' signoff/integ1.toml > build/integ1_extract.toml
	signoff extract build/integ1_extract.toml integ1
	python3 layout/merge_fingers.py build/extracted/integ1.spice $@

doc/integ1_layout.png: build/layout/integ1.mag doc/integ1_plot.py
	$(PYTHON_EXE) doc/integ1_plot.py build/layout/integ1.gds $@ 1600

# ---------------------------------------------------------------------------
# modulator at the typical corner, both speeds
# ---------------------------------------------------------------------------
modulator: netlist rtl layout
	signoff sim signoff/tupchop.toml modulator --corner tt --at speed=1,0

# ---------------------------------------------------------------------------
# long model records at tt and ss, and the datasheet's plots, outside CI
# ---------------------------------------------------------------------------
RECORDS_CORNERS ?= tt ss
RECORDS_DIR     ?= build/records
SIGNOFF_RUN     ?= build/signoff/tupchop
INTEG1_RUN      ?= build/signoff/integ1
CROSSING_RUN    ?= build/signoff/crossing
RUN_NAME        ?= sign-off run
RECORDS_NAME    ?= records run

.PHONY: records plots datasheet

# Each corner runs in a folder of its own. A corner that fails does not stop
# the next one, and fails the target at the end.
records: netlist rtl layout
	@mkdir -p $(RECORDS_DIR)
	cp bench/records.toml build/records.toml
	status=0; for corner in $(RECORDS_CORNERS); do \
	  signoff sim build/records.toml records --corner $$corner --out $(RECORDS_DIR)/$$corner \
	    > $(RECORDS_DIR)/$$corner.log 2>&1 || status=1; \
	  cat $(RECORDS_DIR)/$$corner.log; \
	done; exit $$status

plots:
	python3 doc/plots.py --records $(RECORDS_DIR) --signoff $(SIGNOFF_RUN) --out doc

datasheet: plots
	python3 doc/characteristics.py --tupchop $(SIGNOFF_RUN) --integ1 $(INTEG1_RUN) \
	  --crossing $(CROSSING_RUN) \
	  --records $(RECORDS_DIR) --run "$(RUN_NAME)" --records-run "$(RECORDS_NAME)"

# ---------------------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------------------
check: test signoff

test: netlist rtl
	python3 -m pytest -q tests

# The three configurations run side by side, and any one failing fails the
# target.
signoff: netlist rtl layout
	@mkdir -p build
	signoff run signoff/integ1.toml > build/integ1_signoff.log 2>&1 & integ1=$$!; \
	signoff run signoff/crossing.toml > build/crossing_signoff.log 2>&1 & crossing=$$!; \
	status=0; signoff run signoff/tupchop.toml || status=1; \
	wait $$integ1 || status=1; \
	wait $$crossing || status=1; \
	echo; echo "signoff/integ1.toml:"; cat build/integ1_signoff.log; \
	echo; echo "signoff/crossing.toml:"; cat build/crossing_signoff.log; exit $$status

# ---------------------------------------------------------------------------
# leaf netlists
# ---------------------------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# crossings of the specification's ranges, outside CI (make -j2 crossings)
# ---------------------------------------------------------------------------
CROSS_BENCHES := bins startup clkgen powerdown wakeup transition loop
CROSS_CORNERS := ss_hot_low ff_hot_low ff_cold_high tt_rc_low ss_rc_low ff_rc_high
CROSS_LOGS    := $(foreach c,$(CROSS_CORNERS),$(CROSS_BENCHES:%=build/crossings/%.$(c).log))

.PHONY: crossings
crossings: $(CROSS_LOGS)
	grep -h "^row" $(CROSS_LOGS)

# one configuration per corner, so that parallel runs get folders of their own
build/crossings/%.log: bench/crossings.toml signoff/tupchop.toml | netlist rtl
	@mkdir -p $(@D)
	cp $< build/cross_$(lastword $(subst ., ,$*)).toml
	signoff sim build/cross_$(lastword $(subst ., ,$*)).toml $(firstword $(subst ., ,$*)) \
	  --corner $(lastword $(subst ., ,$*)) > $@ 2>&1 || true
