# Comdaf build and checks

CORNER ?= tt
CONFIG := signoff/comdaf.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# leaves drawn in xschem
LEAVES := ota bias cmfb tgate topswitch sampcaps clkbuf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3

# map the short corner names onto the locked ones
ifeq ($(CORNER),ss)
  CORNERS := ss_hot ss_cold
else ifeq ($(CORNER),ff)
  CORNERS := ff_cold
else
  CORNERS := $(CORNER)
endif

.PHONY: all netlist schematic-png sim corners mismatch trim trimcodes test noise layout extract postsim model datasheet clean

all: netlist

# netlist every leaf from its schematic
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; exit 1; }

# render the OTA schematic for doc/
# Set PDK to this kit, because the kit's xschemrc hangs under Xvfb when PDK names another one.
schematic-png:
	@mkdir -p $(HOME)/.xschem
	rm -f doc/ota_schematic.png
	PDK=ihp-sg13g2 xvfb-run -a xschem --rcfile $(XSCHEMRC) -q --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command "xschem zoom_full; xschem print png doc/ota_schematic.png 3200 720; xschem exit closewindow force" \
	  cells/ota.sch
	@test -s doc/ota_schematic.png || { echo "xschem wrote no doc/ota_schematic.png"; exit 1; }

sim: netlist
	@for corner in $(CORNERS); do signoff sim $(CONFIG) settle --corner $$corner --samples 0 || exit 1; done

corners: netlist
	@status=0; for bench in settle loop gain noise tgate startup trim; do \
	  for corner in tt ss_hot ss_cold ff_cold; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	done; exit $$status

mismatch: netlist
	signoff sim $(CONFIG) settle --corner tt

trimcodes: netlist
	$(PYTHON) tools/trimcodes.py

trim: netlist
	@for corner in $(CORNERS); do signoff sim $(CONFIG) trim --corner $$corner || exit 1; done

test: netlist
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

noise layout extract postsim model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
