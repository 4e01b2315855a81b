# Noise-cancelling LNA on IHP SG13G2

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lna_cg lna_cancel lna_combiner lna_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists typical test sweep clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when $HOME/.xschem is missing, and parallel runs
# need the undo buffer in memory
build/xschem/%.spice: export PDK = ihp-sg13g2
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the main job: every typical bench but the mismatch run, with the row table
TYPICAL_BENCHES := tran ac noise sparam iip3
typical: netlists
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/lna.toml $$bench --corner typical --out build/typical/$$bench; \
		test -f build/typical/$$bench/spec/table.md || exit 1; \
	done
	@echo; head -2 build/typical/tran/spec/table.md
	@for bench in $(TYPICAL_BENCHES); do tail -n +3 build/typical/$$bench/spec/table.md | grep -v 'not measured'; done

# design sweep of M2's gm/ID and R_L, recorded in doc/sweep_r12.md
sweep: netlists
	$(PYTHON) tools/sweep_r12.py

# what CI runs: unit tests of our own measurement code, then the whole sign-off
test: netlists
	$(PYTHON) -m pytest -q tests
	@status=0; signoff run signoff/lna.toml || status=$$?; \
		echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
