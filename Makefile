# gorq build and checks

XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists sim check test clean comparator

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc | build/xschem
	@mkdir -p $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

build/xschem:
	mkdir -p $@

clean:
	rm -rf build

# MAIN JOB
# The converts bench at the typical corner prints the recovered magnitude.
sim: netlists
	signoff sim signoff/gorq.toml converts --corner tt_1v80_27c

# TESTS
# The measurement scripts' own tests, then signoff on every configuration.
check: netlists
	tclsh tests/run.tcl
	cat signoff/pending
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $$(nproc); \
	done

test: check

# BLOCK BENCHES
comparator: netlists
	signoff sim signoff/gorq.toml comparator --corner tt_1v80_27c,ss_1v62_0c,ff_1v98_85c
