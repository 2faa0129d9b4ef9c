# pawl-ladder: netlists from the xschem leaf cells, the typical run, the tests.
SHELL := /bin/bash
CELLS    := cdu quad xmirror qref pbias
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG   := signoff/pawl_ladder.toml
XSCHEM   := xschem --rcfile xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON   ?= python3

.PHONY: all netlists layout extract sim test pytest signoff crossings gradient thd-freq zcap clean
all: netlists

netlists: $(NETLISTS)

# xschem writes one subcircuit per leaf cell; a run that leaves no subcircuit fails
build/netlists/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlists "$(HOME)/.xschem"
	cd xschem && $(XSCHEM) -o ../build/netlists $*.sch > ../build/netlists/$*.log 2>&1 || { cat ../build/netlists/$*.log; exit 1; }
	@grep -qi '^.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/netlists/$*.log; exit 1; }

# the CDTA with its children in one netlist, as LVS and the drawn cell's configuration read it
build/netlists/cdta.spice: build/netlists/cdu.spice build/netlists/quad.spice build/netlists/xmirror.spice spice/cdta.spice
	cat $^ > $@

netlists: build/netlists/cdta.spice

# the drawn CDTA: build/layout/cdta.gds and .mag from the Magic script (sizes in its table)
MAGIC := magic -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc -dnull -noconsole
layout: build/layout/cdta.gds
build/layout/cdta.gds: layout/cdta.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/cdta.tcl > build/layout/cdta.log 2>&1 || { tail -20 build/layout/cdta.log; exit 1; }
	@grep '^cdta:' build/layout/cdta.log
	@test -s $@ || { echo "no $@"; exit 1; }

# the extracted CDTA that the rows simulate: Magic's extraction (signoff extract, with its LVS
# match), each device's parallel fingers joined into one multi-finger device
extract: build/pex/cdta.spice
build/pex/cdta.spice: build/layout/cdta.gds build/netlists/cdta.spice tools/merge_fingers.py
	@mkdir -p build/pex
	signoff extract -D pex= signoff/cdta.toml cdta
	$(PYTHON) tools/merge_fingers.py build/extracted/cdta.spice $@

# the main job: the whole filter at typical, its table
sim: netlists layout extract
	for b in ac thd power func; do signoff sim $(CONFIG) $$b --corner tt --samples 0 || exit 1; done
	@for b in ac thd power func; do cat build/signoff/pawl_ladder.sim.$$b/spec/table.md; done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout extract
	signoff run signoff/cdta.toml
	signoff run $(CONFIG)

test: netlists layout extract pytest signoff

# the specification's crossings, run once outside CI (docs/crossings.md): fast and hot at the
# low supply for the short benches, and the passives against the transistors for ac
# (every run is made; a missed row or a failed run fails the target at the end)
crossings: netlists layout extract
	status=0; \
	for b in ac thd stab func quad; do signoff sim $(CONFIG) $$b --corner ff_cold --at temp=85 --at vdd=1.62 --at vcm=0.81 --samples 0 --out build/cross_$$b || status=1; done; \
	tools/cross_passives.sh || status=1; \
	exit $$status

# the threshold gradient across the four CDTA instances, run once outside CI (docs/layout.md);
# PITCH is the drawn cdta's width in um
PITCH ?= 200
gradient: netlists
	$(PYTHON) tools/gradient_run.py $(PITCH)

CORNER ?= ss_cold
# THD with HD2 and HD3 apart at 250 kHz, 500 kHz and 1 MHz, outside CI (docs/dr-budget.md)
thd-freq: netlists
	$(PYTHON) tools/thd_freq.py $(CORNER)

# the effective capacitance at each z node and the ratios against the prototype, outside CI
zcap: netlists
	$(PYTHON) tools/zcap.py $(CORNER)

clean:
	rm -rf build
