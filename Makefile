# gorq build and checks

XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists layout plot figures sim check test clean comparator crossed mismatch offset cosim lowlevel \
  model_sweep model_spectrum model_calibration qcal_sweep

all: netlists layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc | build/xschem
	@mkdir -p $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

build/xschem:
	mkdir -p $@

layout: build/layout/gorq_resonator.gds build/lvs/gorq_resonator.spice build/merged/gorq_resonator.spice

# The datasheet's plots, from the recorded tables in doc/data (doc/figures.tcl collect
# fills them from a signoff run and a model sweep).
figures:
	tclsh doc/figures.tcl plot

# The committed layout plot, made from the GDS with the kit's layer colours.
plot: build/layout/gorq_resonator.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/layout.png \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# LVS NETLISTS
# A drawn cell is compared without its estimated wire loads, which are the only
# ideal capacitors (C lines) in the xschem netlists.
build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p build/lvs
	sed '/^C[^ ]* /d' $< > $@

# The resonator is SPICE above three drawn leaf cells.
RESONATOR_CHILDREN := gorq_opamp gorq_ctrim gorq_qbank

build/lvs/gorq_resonator.spice: spice/gorq_resonator.sp spice/gorq_input.sp $(RESONATOR_CHILDREN:%=build/lvs/%.spice)
	sed '/^[cC][^ ]* /d' spice/gorq_resonator.sp spice/gorq_input.sp > $@
	cat $(RESONATOR_CHILDREN:%=build/lvs/%.spice) >> $@

build/layout/gorq_resonator.gds: $(RESONATOR_CHILDREN:%=build/layout/%.gds)

# The resonator's schematic with its estimated wire loads, for the transistor calibration
build/sim/gorq_resonator.spice: spice/gorq_resonator.sp spice/gorq_input.sp $(RESONATOR_CHILDREN:%=build/xschem/%.spice)
	@mkdir -p build/sim
	cat $^ > $@

# SIMULATED NETLIST OF THE DRAWN RESONATOR
# Magic's extraction, as signoff writes it, with each transistor's parallel fingers as one
# instance (scripts/merge.tcl): the modulator's benches simulate this netlist.
build/merged/gorq_resonator.spice: build/layout/gorq_resonator.gds build/lvs/gorq_resonator.spice \
  scripts/merge.tcl signoff/gorq_resonator.toml
	signoff extract signoff/gorq_resonator.toml gorq_resonator
	@mkdir -p build/merged
	tclsh scripts/merge.tcl build/extracted/gorq_resonator.spice $@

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
sim: netlists layout
	signoff sim signoff/gorq.toml converts --corner tt_1v80_27c

# TESTS
# The measurement scripts' own tests, then signoff on every configuration. The configurations
# run side by side, because the modulator's converts bench holds three cores for most of
# its run and leaves the rest idle; each log is printed when its run ends.
check: netlists layout
	tclsh tests/run.tcl
	cat signoff/pending
	@mkdir -p build/check; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $$(nproc) > build/check/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; name=$${entry#*:}; \
	  wait $$pid || status=1; \
	  echo "signoff run signoff/$$name.toml"; cat build/check/$$name.log; \
	done; \
	exit $$status

test: check

# BLOCK BENCHES
comparator: netlists
	signoff sim signoff/gorq.toml comparator --corner tt_1v80_27c,ss_1v62_0c,ff_1v98_85c

# CROSSED CORNERS
# Every short bench once at each crossing of process, supply, temperature and passives.
# The results are recorded in doc/design_notes.md.
CROSSINGS := ss_1v98_0c_high,ff_1v62_85c_low,ss_1v62_0c_low,ff_1v98_85c_high,ff_1v62_0c_high,ss_1v98_85c_low,ss_1v62_85c_high,ss_1v98_85c_high,tt_1v62_85c

crossed: netlists layout
	signoff sim signoff/gorq_crossed.toml loopgain startup comparator resonator fullscale \
	  --corner $(CROSSINGS) -j $$(nproc) --out build/crossed

# RECORDED RUNS
# Both searches of the whole modulator over mismatch, the comparator's offset over
# mismatch and the modulator at a low level; their results are recorded in doc/records.md.
mismatch: netlists layout
	signoff run records/gorq_mismatch.toml -j $$(nproc) --out build/records/mismatch

offset: netlists
	signoff run records/gorq_offset.toml -j $$(nproc) --out build/records/offset

# The whole modulator at -60 dBFS at the three corners (share of ones at a low level).
lowlevel: netlists layout
	signoff run records/gorq_lowlevel.toml -j $$(nproc) --out build/records/lowlevel

# TRANSISTOR CALIBRATION
# gorq_qcal by d_cosim against the whole modulator at one corner, a few trials a job, each
# within three hours: make cosim CORNER=ss_1v62_0c COSIM_JOBS="cosim_a_early cosim_a_late".
# Recorded in doc/records.md. The
# resonators are simulated from their schematic with wire loads, at about 3.5 s a cycle
# in calibration against 4.8 s for the extraction, which would take 2.9 hours a job.
CORNER ?= tt_1v80_27c
COSIM_JOBS ?= cosim_a_zero cosim_a_early cosim_a_late cosim_b_zero cosim_b_early cosim_b_late

cosim: netlists build/sim/gorq_resonator.spice
	signoff sim records/gorq_cosim.toml $(COSIM_JOBS) --corner $(CORNER) -j $(words $(COSIM_JOBS)) \
	  --out build/records/cosim_$(CORNER)_$(firstword $(COSIM_JOBS))

# MODEL
# Sweeps of the real-number model on one parameter file: SNDR against input level and
# the spectrum at the peak, one spectrum at a chosen level, and the calibration search
# over comparator offsets. Each builds the model in its own folder under build/model.
PARAMS ?= tests/cases/params_tt.txt
MODEL_LEVELS := -110 -100 -95 -90 -85 -80 -75 -70 -65 -60 -55 -50 -45 -40 -35 -30 -25 -20 \
  -16 -12 -10 -8 -7 -6 -5 -4.5 -4 -3.5 -3 -2.5 -2 -1.5 -1 -0.5 0
LEVEL ?= -6

model_sweep:
	tclsh scripts/model.tcl sweep $(PARAMS) build/model/sweep -cycles 65536 -levels "$(MODEL_LEVELS)"

model_spectrum:
	tclsh scripts/model.tcl spectrum $(PARAMS) build/model/spectrum -cycles 65536 -level $(LEVEL)

model_calibration:
	tclsh scripts/model.tcl calsweep $(PARAMS) build/model/calibration

# CALIBRATION DETECTOR
# The logic bench's cases at every threshold, on the model, for each detector setting
# that doc/calibration.md compares: QUENCH OBSERVE OBSERVE_0 WINDOW TOGGLES_MIN TOGGLES_MAX,
# then the chosen one with larger and smaller kicks and finer and coarser 1/Q steps.
QCAL_SETTINGS := 16,256,256,64,16,36 16,256,256,64,6,40 16,512,512,64,16,40 16,512,512,64,6,40 \
  16,384,1536,64,6,40 16,320,1536,64,6,40 16,512,1536,64,16,40 16,512,1536,64,6,40
QCAL_CHOSEN := 16 512 1536 64 6 40

qcal_sweep:
	@for setting in $(QCAL_SETTINGS); do \
	  tclsh scripts/qcal_sweep.tcl build/qcal/$$setting $$(echo $$setting | tr , ' ') || exit 1; \
	done
	tclsh scripts/qcal_sweep.tcl build/qcal/kick $(QCAL_CHOSEN) -kick 1.2
	tclsh scripts/qcal_sweep.tcl build/qcal/kick48 $(QCAL_CHOSEN) -kick 0.706
	tclsh scripts/qcal_sweep.tcl build/qcal/step400 $(QCAL_CHOSEN) -step 400
	tclsh scripts/qcal_sweep.tcl build/qcal/step480 $(QCAL_CHOSEN) -step 480
