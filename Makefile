# pawl-ladder: netlists from the xschem leaf cells, the typical run, the tests.
SHELL := /bin/bash
CELLS    := cdu quad xmirror qref pbias tclk
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG   := signoff/pawl_ladder.toml
XSCHEM   := xschem --rcfile xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON   ?= python3

.PHONY: all netlists layout extract model sim test pytest signoff crossings gradient thd-freq zcap records plots clean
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

# pbias as drawn: its schematic without the estimated wire loads (Cw*, 50 fF on each bias line),
# which the drawn cell's extraction replaces; LVS and the extracted pbias are judged against it
build/netlists/pbias_drawn.spice: build/netlists/pbias.spice
	grep -v '^Cw' $< > $@

netlists: build/netlists/pbias_drawn.spice

# the drawn cells: build/layout/CELL.gds from layout/CELL.tcl (sizes in its table; what the
# scripts share is in layout/common.tcl), their Magic cells in build/layout/CELL/
MAGIC := magic -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc -dnull -noconsole
DRAWN := cdta qref pbias
layout: $(DRAWN:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/$*.tcl > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@grep '^$*:' build/layout/$*.log
	@test -s $@ || { echo "no $@"; exit 1; }

# the extracted cells that the rows simulate: Magic's extraction (signoff extract, with its LVS
# match), each device's parallel fingers joined into one multi-finger device with the junctions
# of its drawn fingers (build/layout/CELL.fingers, written by the layout script; fails, naming
# the device, where the two disagree), and the wells' junctions as capacitors
extract: $(DRAWN:%=build/pex/%.spice)
build/pex/pbias.spice: build/netlists/pbias_drawn.spice
$(DRAWN:%=build/pex/%.spice): build/pex/%.spice: build/layout/%.gds build/netlists/%.spice tools/merge_fingers.py
	@mkdir -p build/pex
	signoff extract -D pex= signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice build/layout/$*.fingers $@ || { rm -f $@; exit 1; }

# the Verilog-A CDTA model compiled by OpenVAF (the .osdi stays in build/)
model: build/model/cdta.osdi
build/model/cdta.osdi: model/cdta.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "no $@"; exit 1; }

# the main job: the whole filter at typical, its table
sim: netlists layout extract
	for b in ac thd power func; do signoff sim $(CONFIG) $$b --corner tt --samples 0 || exit 1; done
	@for b in ac thd power func; do cat build/signoff/pawl_ladder.sim.$$b/spec/table.md; done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout extract model
	signoff run signoff/cdta.toml
	signoff run signoff/qref.toml
	signoff run signoff/pbias.toml
	signoff run $(CONFIG)

test: netlists layout extract model pytest signoff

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

# records too long for CI, from the Verilog-A model fitted at each corner, outside CI
# (docs/records.md): THD against amplitude (with the transistors' at four amplitudes) and a
# long two-tone run; every run is made, failures are written into the records
records: netlists layout extract model
	$(PYTHON) tools/records.py

# the datasheet's curves (docs/datasheet.md) from a run's spec folder and the model's THD records;
# RUN_NAME names that run in every title (make plots RUN_NAME="signoff run of ..."); the THD
# curve names the records' own run, from their first line
RUN      ?= build/signoff/pawl_ladder/spec
RUN_NAME ?=
RECORDS  ?= docs/records/thd_amplitude.txt docs/records/thd_transistors.txt
plots:
	@test -n "$(RUN_NAME)" || { echo 'plots: set RUN_NAME to the run that made $(RUN), e.g. make plots RUN_NAME="signoff run of 2026-12-23, 17:21 UTC"'; exit 1; }
	$(PYTHON) tools/plot_ac.py $(RUN)/ac "$(RUN_NAME)"
	$(PYTHON) tools/plot_noise.py $(RUN) "$(RUN_NAME)"
	$(PYTHON) tools/plot_trim.py $(RUN) "$(RUN_NAME)"
	$(PYTHON) tools/plot_psr.py $(RUN)/psr "$(RUN_NAME)"
	$(PYTHON) tools/plot_thd_amp.py $(RECORDS)

clean:
	rm -rf build
