# Numelt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

OPENING_TIMES := 20n 50n 100n 200n 500n 1u
OPENING_RUNS := $(OPENING_TIMES:%=build/opening_sweep/topen_%)
OPENING_JOBS ?= 2

.PHONY: all rtl function test signoff pending runtime opening-sweep clean

# build and run the function bench at one corner
all: function

rtl: build/rtl/numelt_ctrl.sp

build/rtl/numelt_ctrl.v: rtl/numelt_ctrl.sv scripts/synth.tcl
	@mkdir -p build/rtl
	yosys -q -c scripts/synth.tcl

build/rtl/numelt_ctrl.sp: build/rtl/numelt_ctrl.v scripts/netlist.tcl
	tclsh scripts/netlist.tcl build/rtl/numelt_ctrl.v $@

function: rtl
	signoff sim tb/macro.toml function --corner $(CORNER) --samples 0 --at every_corner=1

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

# sweep the link opening time in the program testbench at tt
opening-sweep:
	rm -rf build/opening_sweep build/opening_sweep.txt
	@mkdir -p build/opening_sweep
	@$(MAKE) --no-print-directory -j $(OPENING_JOBS) $(OPENING_RUNS)
	tclsh scripts/opening_sweep.tcl build/opening_sweep.txt $(OPENING_RUNS)
	@cat build/opening_sweep.txt

# A missed row still leaves figures, so the table script judges each run.
build/opening_sweep/topen_%:
	-signoff sim signoff/numelt.toml program --corner tt --at topen=$* --out $@ > $@.log 2>&1

clean:
	rm -rf build
