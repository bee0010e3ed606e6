# Numelt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

.PHONY: all rtl function test signoff pending runtime clean

# build and run the function bench at one corner
all: function

rtl: build/rtl/numelt_ctrl.sp

build/rtl/numelt_ctrl.v: rtl/numelt_ctrl.sv scripts/synth.tcl
	@mkdir -p build/rtl
	yosys -q -c scripts/synth.tcl

build/rtl/numelt_ctrl.sp: build/rtl/numelt_ctrl.v scripts/netlist.tcl
	tclsh scripts/netlist.tcl build/rtl/numelt_ctrl.v $@

function: rtl
	signoff sim signoff/numelt.toml function --corner $(CORNER) --samples 0 --at every_corner=1

# run every configuration whole, then list what is open
test: rtl
	tclsh tests/run.tcl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=$$?; \
	done; \
	$(MAKE) --no-print-directory pending runtime; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

runtime:
	@tclsh scripts/runtime.tcl build/signoff

clean:
	rm -rf build
