# Reference buffer: netlists, main bench, tests

PYTHON ?= python3
XSCHEM ?= xschem
MAGIC ?= magic
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
CONFIG := signoff/refbuf.toml
BLOCKS := bias stage1 stage2 stage3
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
JOBS ?= 3

.PHONY: all netlists kickback headroom layout layout-png test signoff pending clean

all: netlists kickback

netlists: $(NETLISTS)

# Write each leaf netlist as a subcircuit with the kit's set-up
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Run the main bench at typical
kickback: netlists
	signoff sim $(CONFIG) kickback --corner tt

# Record the saturation margin of every MOSFET at each corner of the configuration, reference at 0.2 and 0.7 V.
# signoff sim passes a run whose post printed no figure, so each record is checked for its figure here.
headroom: netlists
	signoff sim $(CONFIG) headroom --schematic -j $(JOBS) --at vref=0.2,0.7 --out build/headroom
	@for run in build/headroom/spec/headroom/*/; do \
	  grep -q '^sat_margin_mv = ' $$run/post.log || { echo "no sat_margin_mv in $$run"; exit 1; }; \
	  echo "== $$(basename $$run)"; sed -n '1,4p;/^sat_margin_mv = /p' $$run/post.log; \
	done > build/headroom/summary.txt
	@cat build/headroom/summary.txt

# Draw the core from an empty cell. Magic gets no console input, so a script error ends the run
# instead of waiting at its prompt, and the GDS must be new.
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc layout/core.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Draw the picture of the core for the documents
layout-png: build/layout/core.gds
	$(KLAYOUT) -zz -r layout/core_png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

# Run what CI runs
test: netlists layout
	bash tests/run.sh

signoff: netlists layout
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
