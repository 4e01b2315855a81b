# Noise-cancelling LNA on IHP SG13G2

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORE_LEAVES := lna_cg lna_cancel lna_combiner
LEAVES := $(CORE_LEAVES) lna_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists typical test crossings clean

all: netlists

netlists: $(NETLISTS) build/xschem/probes.spice

# xschem exits 1 with no netlist when $HOME/.xschem is missing, and parallel runs
# need the undo buffer in memory
build/xschem/%.spice: export PDK = ihp-sg13g2
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the sizes of lna_core for the layout and for the benches' finger copies, from the netlists
CORE_NETLISTS := $(CORE_LEAVES:%=build/xschem/%.spice) cells/lna_core.spice
build/xschem/probes.spice: layout/sizes.py $(CORE_NETLISTS)
	$(PYTHON) layout/sizes.py probes $@ $(CORE_NETLISTS)

build/layout/sizes.tcl: layout/sizes.py $(CORE_NETLISTS)
	$(PYTHON) layout/sizes.py tcl $@ $(CORE_NETLISTS)

# the main job: every typical bench but the mismatch run, with the row table
TYPICAL_BENCHES := tran ac noise sparam iip3
typical: netlists layout
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/lna.toml $$bench --corner typical --out build/typical/$$bench; \
		test -f build/typical/$$bench/spec/table.md || exit 1; \
	done
	@echo; head -2 build/typical/tran/spec/table.md
	@for bench in $(TYPICAL_BENCHES); do tail -n +3 build/typical/$$bench/spec/table.md | grep -v 'not measured'; done

# ac, noise, tran, sparam and pad at the crossings that CI's corners leave out, recorded in doc/crossings.md
crossings: netlists layout
	$(PYTHON) tools/crossings.py

# what CI runs: unit tests of our own measurement code, the drawn core and our own check of the
# kit's rules on it, then the whole sign-off of each configuration
test: netlists layout kit-rules
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/lna.toml signoff/lna_core.toml; do \
		signoff run $$config || status=$$?; done; \
		echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

# lna_core layout: Magic draws it, then EXTBlock goes over the rppd strips, which
# Magic leaves out of its GDS
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-png layout-caps
layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl layout/extblock.py build/layout/sizes.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl > build/layout/magic.log 2>&1
	@grep 'magic drc' build/layout/magic.log
	$(PYTHON_EXE) layout/extblock.py $@

# doc/lna_core_layout.png is generated from the built GDS
layout-png: build/layout/lna_core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/lna_core_layout.png

# extracted capacitance to ground of the RF nets
layout-caps:
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON_EXE) layout/caps.py build/extracted/lna_core.spice rfin y rfout vbp

clean:
	rm -rf build

# doc/datasheet.md and the README's results table. Each line of build/datasheet/commands.txt is
# one signoff sim of one bench at one corner: the benches of the rows on the drawn core and on the
# schematics, and the supply, model, pad and curve benches on the drawn core. signoff sim exits 1
# on a missed row, so the runs go on, and the generator fails on a run that left no figure.
# DATASHEET_DRAWN=--schematic stands the schematics in for the core where it is not drawn.
DATASHEET_CORNERS := typical slow slow_cold fast fast_hot
DATASHEET_DRAWN ?=
DATASHEET_JOBS ?= 3
.PHONY: datasheet
datasheet: netlists layout model-records
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	rm -rf build/datasheet && mkdir -p build/datasheet
	@{ for netlist in "$(DATASHEET_DRAWN)" --schematic; do \
		echo signoff sim signoff/lna.toml iip3 --corner typical $$netlist -j 1 --out build/datasheet/lna/iip3/typical$$netlist; \
		echo signoff sim signoff/lna.toml mc --corner slow $$netlist -j 1 --out build/datasheet/lna/mc/slow$$netlist; \
	done; \
	for corner in $(DATASHEET_CORNERS); do \
		for netlist in "$(DATASHEET_DRAWN)" --schematic; do \
			for bench in ac noise tran sparam loop; do \
				echo signoff sim signoff/lna.toml $$bench --corner $$corner $$netlist -j 1 --out build/datasheet/lna/$$bench/$$corner$$netlist; \
			done; \
			echo signoff sim signoff/lna_core.toml ac --corner $$corner $$netlist -j 1 --out build/datasheet/lna_core/ac/$$corner$$netlist; \
		done; \
		for bench in model supply; do \
			echo signoff sim signoff/lna.toml $$bench --corner $$corner $(DATASHEET_DRAWN) -j 1 --out build/datasheet/lna/$$bench/$$corner; \
		done; \
		echo signoff sim tools/datasheet.toml pad --corner $$corner --at cpad_ff=0,50,100 $(DATASHEET_DRAWN) -j 1 --out build/datasheet/pad/$$corner; \
		echo signoff sim tools/datasheet.toml curves --corner $$corner $(DATASHEET_DRAWN) -j 1 --out build/datasheet/curves/$$corner; \
	done; } | awk '!seen[$$0]++' > build/datasheet/commands.txt
	xargs -P $(DATASHEET_JOBS) -I{} sh -c '{} > /dev/null || true' < build/datasheet/commands.txt
	$(PYTHON) tools/datasheet.py

# our own measurement of the kit's rules LU.b and wide-metal spacing on the drawn core
.PHONY: kit-rules
kit-rules: build/layout/lna_core.gds
	$(PYTHON_EXE) layout/kit_rules.py $<

# the model's compression curve and two-tone IIP3 beside the extracted core at typical, with the
# iip3 bench (about 16 minutes), recorded in doc/model_records.md and build/model/records/compression.csv
.PHONY: model-records
model-records: netlists layout
	$(PYTHON) model/records.py
