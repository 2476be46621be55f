# sieboost build, simulation and tests

LEAVES   := bias osc nov boost pump ldo divider pgood lsh por outbuf
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG   := signoff/sieboost.toml
PYTHON   ?= python3

.PHONY: all netlists symbols sim test pytest signoff devices check-tools clean
.DELETE_ON_ERROR:

all: netlists

# refuse to start without the kit and the tools
check-tools:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the sky130A kit is needed)"; exit 1; }
	@test -f "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "make: no sky130A kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "make: the kit's xschemrc is missing: $(XSCHEMRC)"; exit 1; }
	@for tool in xschem ngspice signoff; do command -v $$tool >/dev/null || { echo "make: the tool $$tool is not installed"; exit 1; }; done

netlists: $(NETLISTS)

# netlist one leaf; xschem needs a HOME with .xschem, and memory undo when runs start together
build/xschem/%.spice: xschem/%.sch | check-tools
	@mkdir -p build/xschem build/home/.xschem
	@echo "netlist $*"
	@HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "make: xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# symbols are made by xschem's own symbol maker from each schematic's pins
symbols:
	@for cell in $(LEAVES); do awk -f $$(dirname $$(command -v xschem))/../share/xschem/make_sym.awk 150 xschem/$$cell.sch >/dev/null; done

# whole circuit at the typical corner: figures on the terminal, start-up plot in build/plots
sim: netlists
	signoff sim $(CONFIG) wake --corner tt --out build/signoff/sim
	$(PYTHON) scripts/plot_wake.py build/signoff/sim build/plots/wake_tt.png

test: netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

# single-device on and off currents at the two ends of the corners
devices: | check-tools
	@mkdir -p build/devices
	@for point in "ss 0 0.50" "tt 27 0.575" "ff 70 0.60"; do set -- $$point; \
	    { echo "* devices at $$1 $$2 C"; echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$1"; \
	      echo ".temp $$2"; tail -n +2 benches/devices.sp | grep -v "^\.end$$"; echo ".param vdd=$$3"; echo ".end"; } > build/devices/$$1.sp; \
	    echo "corner $$1, $$2 C, $$3 V:"; (cd build/devices && ngspice -b $$1.sp 2>&1 | grep -E '^io(n|ff)_'); done

clean:
	rm -rf build
