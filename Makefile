# Reference buffer: netlists, main bench, tests

PYTHON ?= python3
XSCHEM ?= xschem
CONFIG := signoff/refbuf.toml
BLOCKS := bias stage1 stage2 stage3
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

.PHONY: all netlists kickback test signoff pending clean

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

# Run what CI runs
test: netlists
	bash tests/run.sh

signoff: netlists
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
