# pawl-ladder: netlists from the xschem leaf cells, the typical run, the tests.
SHELL := /bin/bash
CELLS    := cdu quad xmirror qref pbias
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG   := signoff/pawl_ladder.toml
XSCHEM   := xschem --rcfile xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON   ?= python3

.PHONY: all netlists sim test pytest signoff clean
all: netlists

netlists: $(NETLISTS)

# xschem writes one subcircuit per leaf cell; a run that leaves no subcircuit fails
build/netlists/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlists "$(HOME)/.xschem"
	cd xschem && $(XSCHEM) -o ../build/netlists $*.sch > ../build/netlists/$*.log 2>&1 || { cat ../build/netlists/$*.log; exit 1; }
	@grep -qi '^.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/netlists/$*.log; exit 1; }

# the main job: the whole filter at typical, its table
sim: netlists
	for b in ac thd power func; do signoff sim $(CONFIG) $$b --corner tt --samples 0 || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

test: netlists pytest signoff

clean:
	rm -rf build
