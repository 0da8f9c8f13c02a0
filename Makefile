# gorq build and checks

XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists layout sim check test clean comparator crossed

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc | build/xschem
	@mkdir -p $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

build/xschem:
	mkdir -p $@

# LVS NETLISTS
# A drawn cell is compared without its estimated wire loads, which are the only
# ideal capacitors (C lines) in the xschem netlists.
build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p build/lvs
	sed '/^C[^ ]* /d' $< > $@

# LAYOUT
# Each drawn cell is one Magic Tcl script that writes its .mag and .gds into build/layout.
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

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

# CROSSED CORNERS
# Every short bench once at each crossing of process, supply, temperature and passives.
# The results are recorded in doc/design_notes.md.
CROSSINGS := ss_1v98_0c_high,ff_1v62_85c_low,ss_1v62_0c_low,ff_1v98_85c_high,ff_1v62_0c_high,ss_1v98_85c_low

crossed: netlists
	signoff sim signoff/gorq_crossed.toml loopgain startup comparator resonator fullscale \
	  --corner $(CROSSINGS) -j $$(nproc) --out build/crossed

