# Comdaf build and checks

CORNER ?= tt
CONFIG := signoff/comdaf.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# leaves drawn in xschem
LEAVES := ota bias cmfb tgate topswitch sampcaps clkbuf
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/core.spice
# the drawn cells again without their wire loads, for LVS
LVS_NETLISTS := $(patsubst %,build/netlist_lvs/%.spice,ota cmfb core)
CORE_CONFIG := signoff/core.toml
PYTHON ?= python3

# map the short corner names onto the locked ones
ifeq ($(CORNER),ss)
  CORNERS := ss_hot ss_cold
else ifeq ($(CORNER),ff)
  CORNERS := ff_cold
else
  CORNERS := $(CORNER)
endif

.PHONY: all netlist schematic-png sim corners crossings mismatch trim trimcodes test noise layout kitrules picture coupling extract postsim logic flow model datasheet clean

all: netlist

# netlist every leaf from its schematic
netlist: $(NETLISTS) $(LVS_NETLISTS)

# XSCHEM_USER_LIBRARY_PATH lets a schematic such as core.sch find the leaf symbols in cells/
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; exit 1; }

# xschem leaves out every instance marked lvs_ignore=open once lvs_ignore is set
build/netlist_lvs/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist_lvs $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' -n -s -q -x -o build/netlist_lvs $< >build/netlist_lvs/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no LVS netlist for $*"; cat build/netlist_lvs/$*.log; exit 1; }

# core.sch is drawn by hand and holds the OTA and CMFB leaves
build/netlist/core.spice build/netlist_lvs/core.spice: cells/ota.sch cells/ota.sym cells/cmfb.sch cells/cmfb.sym

# render the OTA schematic for doc/
# Set PDK to this kit, because the kit's xschemrc hangs under Xvfb when PDK names another one.
schematic-png:
	@mkdir -p $(HOME)/.xschem
	rm -f doc/ota_schematic.png
	PDK=ihp-sg13g2 xvfb-run -a xschem --rcfile $(XSCHEMRC) -q --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command "xschem zoom_full; xschem print png doc/ota_schematic.png 3200 720; xschem exit closewindow force" \
	  cells/ota.sch
	@test -s doc/ota_schematic.png || { echo "xschem wrote no doc/ota_schematic.png"; exit 1; }

sim: netlist layout
	@for corner in $(CORNERS); do signoff sim $(CONFIG) settle --corner $$corner --samples 0 || exit 1; done

corners: netlist layout
	@status=0; for bench in settle loop gain noise tgate startup trim; do \
	  for corner in tt ss_hot ss_cold ff_cold; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	done; exit $$status

mismatch: netlist layout
	signoff sim $(CONFIG) settle --corner tt

trimcodes: netlist
	$(PYTHON) tools/trimcodes.py

trim: netlist layout
	@for corner in $(CORNERS); do signoff sim $(CONFIG) trim --corner $$corner || exit 1; done

# Run every check even after one fails, and fail at the end if any did. Each check has a line
# of its own, because make -n runs every line that calls $(MAKE).
test: netlist
	@rm -f build/test.failed
	$(PYTHON) -m pytest -q tests || touch build/test.failed
	$(MAKE) --no-print-directory layout || touch build/test.failed
	$(MAKE) --no-print-directory kitrules || touch build/test.failed
	signoff run $(CONFIG) || touch build/test.failed
	signoff run $(CORE_CONFIG) || touch build/test.failed
	@if test -e build/test.failed; then echo "make test: a check failed"; exit 1; fi

# Magic stays at its prompt after a script error, so it reads /dev/null and every GDS is checked
layout:
	@mkdir -p build/layout
	rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/magic.log 2>&1
	@grep -E '^(cmfb|ota|core):' build/layout/magic.log || true
	@for cell in cmfb ota core; do \
	  test -s build/layout/$$cell.gds || { echo "magic wrote no $$cell.gds"; tail -20 build/layout/magic.log; exit 1; }; \
	done
	$(PYTHON) layout/extblock.py build/layout/ota.gds build/layout/core.gds

kitrules:
	$(PYTHON) tools/kitrules.py build/layout/core.gds --top core

# doc/core_layout.png is written by this target from the GDS of make layout
picture:
	klayout -zz -r layout/render.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -rd width=900

# the core's layout extracted by signoff, capacitance only, into build/extracted/core.spice
extract: netlist layout
	signoff extract $(CORE_CONFIG) core

# coupling among the inputs, outputs, first-stage outputs and bias lines of the extracted core
coupling:
	$(PYTHON) layout/coupling.py build/extracted/core.spice

# the settle and loop benches on the extracted core at every corner
postsim: netlist layout
	@status=0; for corner in tt ss_hot ss_cold ff_cold; do \
	  for bench in settle loop; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	done; exit $$status

# the block benches and the settle bench once at the crossings of crossings/crossings.toml, the core
# extracted; the figures go to build/crossings and the README's Crossings section
CROSSINGS := x_ss_hi_cold,x_ff_lo_hot,x_tt_lo_cold,x_tt_lo_hot,x_ss_fastpass,x_ff_slowpass
crossings: netlist layout
	signoff sim crossings/crossings.toml gain loop tgate startup settle --corner $(CROSSINGS) --samples 0 --out build/crossings

# doc/datasheet.md and its plots; the two tables of figures are kept from named sign-off runs with
# tools/datasheet.py keep (README, Datasheet)
datasheet: netlist layout picture
	$(PYTHON) tools/datasheet.py plots
	$(PYTHON) tools/datasheet.py write

# the trim register's Icarus bench and reset test
logic:
	bash tb/run.sh

# the trim register through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

# The noise bench runs on the core's schematic, whose devices keep their names for its stage
# groups. Both runs go on when one fails, and a failed run fails the target.
NOISE_RUNS := build/signoff/comdaf.sim.noise build/signoff/comdaf.sim.smallsignal
noise: netlist
	rm -rf $(NOISE_RUNS)
	@status=0; \
	signoff sim $(CONFIG) smallsignal --corner tt --samples 0 || status=1; \
	signoff sim $(CONFIG) noise --corner tt --samples 0 --schematic || status=1; \
	$(PYTHON) tools/noisestages.py build/signoff/comdaf.sim.smallsignal/spec/smallsignal/tt \
	  build/signoff/comdaf.sim.noise/spec/noise/tt || status=1; \
	if test $$status -ne 0; then echo "make noise: a run or a figure failed"; fi; exit $$status

# the real-number model against the transistors at tt, and its spectrum
model: netlist layout
	signoff sim $(CONFIG) model --corner tt --samples 0

clean:
	rm -rf build
