# gorq

gorq is a 4th-order band-pass continuous-time delta-sigma modulator IP in SKY130 for the
continuous-wave Doppler receiver of a 20 MHz ultrasound pencil probe. It samples at
fs = 80 MHz and digitizes a 200 kHz band centred on fs/4 = 20 MHz into a 1-bit stream,
which the receiver demodulates by the sequences 1,0,-1,0 and 0,1,0,-1. Full scale is
1 Vpp differential, the supply 1.62 to 1.98 V and the temperature 0 to 85 C.

The loop filter is two single-opamp resonators (R = 2 kOhm res_high_po, C = 3.98 pF
cap_mim_m3_1, the network at the R/2 level), each restored to a high Q by its own 6-bit
positive-feedback resistor bank and tuned by a shared 7-bit capacitor trim. A resistive
feedforward sum drives a StrongARM comparator with an SR latch, retimed by one clock in a
kit flop. A neutralizer beside the sum keeps B's outputs from driving A's through the
summing node, which otherwise puts a pair of the loop filter in the right half-plane. A complementary NRZ current DAC feeds resonator A, and a small direct DAC branch
into the summing node compensates the full-cycle loop delay. A low-frequency path drives
the bit and its three delayed copies into the summing node through resistors, which
cancels the resonators' gain at DC so that the loop does not latch at low input levels. A
constant-gm bias feeds every block.

```
 inp/inn --Rin--+-----------+               +-----------+
                | resonator |---Rin+R------>| resonator |---4R--+
     DAC1 ----->|     A     |               |     B     |       |
     kick A --->+-----------+               +-----------+       v
                      |                        ^ kick B       (sum) --> StrongARM + SR latch --> flop --> out
                      +-------------3R---------------------------^          ^                       |
                                                         DAC0 (loop delay) -+                       |
                                   low-frequency path (out and 3 delayed taps) +                       |
     DAC1 (NRZ, cascoded, complementary) <------------------------------------------------------------+
```

## Results

The table is the specification table of `signoff run signoff/gorq.toml`, made by
`bash .ci/run` in a clean clone of commit 970cb57 on 2026-12-22 with an empty HOME (under
29 minutes on 8 cores). Its specification check was OPEN: 27 of 28 rows met, and the one
that failed, DR, is on `signoff/pending`. signoff
prints every row's status as met "on the schematic", because the other cells of each bench
are schematics; the last column says what the resonators were in that run. Every bench
that holds a resonator simulated both resonators from the drawn one's extraction. The last
nine rows are the project's own. doc/datasheet.md has the same rows with their margins.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Resonators simulated as |
|---|---|---|---|---|---|---|---|---|
| Recovered -6 dBFS tone magnitude, transistors, typical corner | at least -1, at most 1 | 0.054 | dB | tt_1v80_27c | 0.054 | 0.054 | met | extracted |
| Recovered -6 dBFS tone magnitude, transistors, every corner | at least -1, at most 1 | -0.110 | dB | ff_1v98_85c | -0.110 | 0.054 | met | extracted |
| Supply power while converting, schematic | at most 20 | 17.01 | mW | tt_1v80_27c | 17.01 | 17.01 | met | extracted |
| Model minus transistors, recovered tone magnitude, same stimulus | at least -0.5, at most 0.5 | 0.197 | dB | ss_1v62_0c | -0.017 | 0.197 | met | extracted (model from block runs) |
| Resonator Q after calibration, extracted: lowest Q of the loop filter's pole pairs near 20 MHz in conversion, both resonators live at their calibrated codes | at least 100 | 283.8 | | tt_1v80_27c | 283.8 | 354.6 | met | extracted |
| Right-half-plane poles after calibration, extracted: pole pairs of the loop filter in conversion, both resonators live at their calibrated codes | at most 0 | 0 | | tt_1v80_27c | 0 | 0 | met | extracted |
| Centre frequency minus 20 MHz after trim, extracted: each pole pair of the loop filter in conversion, both resonators live at their calibrated codes | at least -100, at most 100 | -82.80 | kHz | ss_1v62_0c | -82.80 | 26.50 | met | extracted |
| Share of mismatch samples in which a code gives Q of 100 or more with no right-half-plane pole | at least 0.95 | 1 | | ss_1v62_0c, mean of 40 samples | 1 | 1 | met | extracted |
| Opamp differential phase margin in its resonator network, Q bank off, extracted | at least 55 | 59.63 | deg | ff_1v98_85c | 59.63 | 62.95 | met | extracted |
| Common-mode feedback loop phase margin in the resonator network, Q bank off, extracted | at least 55 | 66.36 | deg | ff_1v98_85c | 66.36 | 75.61 | met | extracted |
| Bias start-up from a supply ramp, schematic | at most 2 | 0.606 | us | ss_1v62_0c | 0.430 | 0.606 | met | extracted resonators, schematic bias |
| Peak SNDR in 200 kHz, model | at least 60 | 71.51 | dB | ss_1v62_0c | 71.51 | 74.47 | met | extracted (model from block runs) |
| Dynamic range in 200 kHz, model, thermal noise estimated from .noise | at least 80 | 69.61 | dB | ss_1v62_0c | 69.61 | 73.58 | missed, pending | extracted (model from block runs) |
| Dynamic range in 200 kHz, model (stretch) | at least 85 | 69.61 | dB | ss_1v62_0c | 69.61 | 73.58 | missed (stretch) | extracted (model from block runs) |
| Model calibration code minus the schematic Q-per-code sweep's threshold less two | at least -2, at most 2 | -1 | codes | ss_1v62_0c | -1 | 0 | met | extracted (model from block runs) |
| Self-checking calibration bench around the model, failures | at most 0 | 0 | | one run | 0 | 0 | met | (RTL and model) |
| Outputs unknown after reset in Icarus | at most 0 | 0 | | one run | 0 | 0 | met | (RTL) |
| Routing and DRC violations of the calibration logic in the stock flow | at most 0 | 0 | | one run | 0 | 0 | met | (routed logic) |
| Worst setup or hold slack at the slow library corner, 5% derate | at least 0 | 0.635 | ns | one run | 0.635 | 0.635 | met | (routed logic) |
| Worst setup or hold slack at the fast library corner, 5% derate | at least 0 | 0.128 | ns | one run | 0.128 | 0.128 | met | (routed logic) |
| Resonator outputs within 20 mV of the common mode after a supply ramp in calibration, extracted resonators | at most 2 | 0.493 | us | ss_1v62_0c | 0.415 | 0.493 | met | extracted resonators, schematic bias |
| Codes between the chosen full-scale trim code and the nearer end of its range, schematic | at least 2 | 8 | codes | ff_1v98_85c | 8 | 15 | met | (none in the bench) |
| Comparator and SR latch decision for a 1 mV input, from the clock edge, schematic | at most 3 | 1.652 | ns | ss_1v62_0c | 0.900 | 1.652 | met | (none in the bench) |
| Largest change of 1/Q between adjacent Q codes up to the threshold, extracted | at most 0.0025 | 0.00233 | | tt_1v80_27c | 0.00194 | 0.00233 | met | extracted |
| 1/Q falls at every Q-code step up to the threshold (1) or not (0), extracted | at least 1 | 1 | | tt_1v80_27c | 1 | 1 | met | extracted |
| Ring of each resonator at the end of a 2 us record after a one-cycle kick into it, over its ring at 0.25 us, both at their calibrated codes, clock held, larger of A and B, extracted | at most 1 | 0.811 | | ss_1v62_0c | 0.731 | 0.811 | met | extracted |
| Bit transitions of the whole modulator in calibration at Q code 0 with no kick, 24 cycles, extracted resonators | at most 0 | 0 | | tt_1v80_27c | 0 | 0 | met | extracted |
| Bit transitions 32 to 60 cycles after a kick at Q code 0 in calibration, 28 cycles, extracted resonators | at most 0 | 0 | | tt_1v80_27c | 0 | 0 | met | extracted |
| Share of ones in the last 256 decisions of a -60 dBFS record from rest, model with its thermal noise off | at least 0.4, at most 0.6 | 0.480 | | tt_1v80_27c | 0.480 | 0.512 | met | extracted (model from block runs) |

Three of the four planted faults were caught in that run: the start-up pull-up tied off by
the bias start-up row, the calibration result without saturation by the logic bench, and the
low-frequency path's resistors wired to the wrong sides of the sum by the model's low-level
row. The fourth, a tenfold kick A, moved the model's calibration code two codes low at each
corner, inside the calibration row's limit of two (three codes at two corners before the
capacitor array was redrawn); so that run's verdict for `signoff/gorq.toml` was SIGNOFF
FAIL on its faults check; the case is unchanged and has since been listed on
`signoff/pending` as a miss. The same run gave SIGNOFF PASS for the drawn resonator alone
(`signoff/gorq_resonator.toml`: zero DRC errors in KLayout and Magic, an LVS match, the
trim-reach rows, and the planted layout fault caught by LVS) and for the crossed corners
(`signoff/gorq_crossed.toml`: 12 of 12 rows, among them f0, Q and right-half-plane poles after
trim at ss 1.62 and 1.98 V 85 C with high passives and at tt 1.62 V 85 C, f0 at ff 1.98 V 85 C
with high passives, and 1/Q falling at every Q-code step up to the threshold at ff 1.62 V
85 C with low passives, where the threshold is now code 30).

The converts bench calibrates the transistor circuit as the start-up calibration will:
it sets the full-scale trim from a DC run of DAC1 through a replica input path, then
searches the capacitor trim on both pole pairs of the loop filter in conversion, and at each
trim code it tries first searches each resonator's Q code in calibration (A with B quenched
at code 0, then B with A quenched at its result) and sets each code two below its
oscillation threshold, as the chip calibrates at its static trim; it then converts 400 cycles of a phase-locked
-6 dBFS 20 MHz tone. The last 256 bits are demodulated by `scripts/demod.tcl`. The
resonator bench calibrates the same way and then fits both pole pairs of the loop filter
together in conversion, both resonators live at their codes (`scripts/poles.tcl`), and
kicks each resonator for one cycle with the clock held to see its ring decay.

## Layout

One resonator is drawn: `layout/gorq_resonator.tcl` places the drawn opamp
(`layout/gorq_opamp.tcl`), the capacitor array (`layout/gorq_ctrim.tcl`: fixed units
interleaved by side and by C1 and C2, each trim bit's units together over its own switches) and the Q bank (`layout/gorq_qbank.tcl`), and draws the
network resistors, the input, park and quench switches and their drivers itself. Each
script places devices from Magic's generators and wires them on fixed tracks. The
resonator measures 457 x 683 um. Every bench that uses a resonator (converts, resonator,
yield, loopgain, start-up) simulates both resonators of the modulator from the drawn one's
extraction (capacitance only), in which `scripts/merge.tcl` folds each transistor's parallel
fingers into one instance with m and mult; make writes it to
`build/merged/gorq_resonator.spice`. `signoff/gorq_resonator.toml` checks the drawn block
alone: DRC in KLayout and Magic, LVS, and the reach of its capacitor trim.

![Drawn resonator](doc/layout.png)

## Use

Two commands do everything on a fresh machine with the tools below:

```
make sim       # builds the netlists and runs the converts bench at the typical corner
bash .ci/run   # installs what it uses, builds everything and runs the tests and signoff
```

The timed real-number model (`model/`, doc/model.md) runs from one parameter file of
corner block figures: `tclsh scripts/model.tcl sweep PARAMS DIR` builds it with Verilator
and prints its peak SNDR, its level, DR and the rise of the in-band noise at low levels,
`tclsh scripts/model.tcl quiet PARAMS DIR` does the same with the thermal noise off, and
`make model_sweep`, `make model_spectrum` and
`make model_calibration` run the long sweeps on `PARAMS` into `build/model/`.

The start-up calibration logic (`rtl/gorq_qcal.sv`, doc/calibration.md) has two
command benches: `logic` runs its reset test in Icarus and its cases against the model,
and `flow` takes it through the stock OpenROAD flow (`flow/run.sh`) and times the routed
design at the slow and fast libraries. `make qcal_sweep` compares detector settings on
the model.

`make` alone builds the xschem netlists, the layouts, the resonator's LVS netlist and its
simulated extraction into `build/`. `make check` runs the measurement scripts' tests
(`tests/run.tcl`) and then `signoff run` on every configuration in `signoff/` at once,
printing each log as its run ends. `make crossed` runs every short bench at
nine crossings of process, supply, temperature and passives; `make mismatch` and
`make offset` record both resonators' calibration and the comparator's offset over
mismatch; `make lowlevel` runs the whole modulator at -60 dBFS at the three corners and
prints the share of ones in its last 256 decisions; `make cosim CORNER=... COSIM_JOBS=...` runs the calibration logic against the
transistor circuit by ngspice's d_cosim (`benches/cosim.tcl`), a few trials a job. These
are outside CI, and their results are in `doc/records.md`. `make figures` redraws the
datasheet's plots (doc/datasheet.md) from the tables in `doc/data/`.

## Tools

- `signoff`, the project's sign-off command. It runs the benches at the typical, slow and
  fast corners and holds each figure to the specification's limits. Only a run whose last
  line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
  the pending list `signoff/pending`.
- ngspice (45), xschem, Magic (8.3) for the layout scripts, and the sky130A PDK under
  `$PDK_ROOT`.
- tclsh 8.6 and GNU make (Debian packages tcl and make, which `.ci/run` installs).
- Verilator 5 for the real-number model and its tests.
- Icarus Verilog 13 for the logic's reset test, and Yosys with the OpenROAD flow scripts
  under `$FLOW_HOME` (platform sky130hd) for its flow.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode vdd/2, 1 Vpp differential full scale |
| clk | input | 80 MHz sampling clock |
| out | output | bitstream, retimed by one clock, 1 for a positive input |
| cal | input | calibration: parks resonator A's input, splits DAC1 equally to both sides, holds DAC0 static |
| vdet | input | sign of DAC0's static level (V_det, 12 units) in calibration |
| quencha, quenchb | input | resets resonator A or B (switch across each C1); each is held quenched while the other is searched |
| kicka, kickb | input | one-cycle kick into resonator A or B during calibration |
| qa[5:0], qb[5:0] | input | Q codes of resonators A and B |
| t[6:0] | input | capacitor trim, shared by both resonators |
| f[4:0] | input | full-scale trim, 47% to 144% of the nominal DAC current in steps of 3.1% |
| vcm | output | vdd/2 reference |

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: opamp, Q bank, capacitor trim, StrongARM, SR latch, DAC, bias |
| `spice/` | resonator, resonator B as the core loads it, input leg, comparator, feedforward sum, low-frequency path and core, above the leaf cells |
| `layout/` | Magic Tcl scripts of the drawn resonator and its three leaf cells |
| `model/` | timed real-number model of the core and its testbench (SystemVerilog) |
| `rtl/` | calibration logic |
| `flow/` | stock OpenROAD flow script, its configuration and SDC, and the timing script of the routed logic |
| `benches/` | ngspice decks and Tcl command benches |
| `scripts/` | Tcl: ngspice session driver, modulator deck and calibration, trim search, pole pairs fitted together, full-scale sweep, loop break, fs/4 demodulation, SNDR and the model's sweeps |
| `tests/` | tests of the Tcl measurements, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configurations (modulator, drawn resonator, crossed corners), locked limits, pending list |
| `records/` | configurations of the recorded runs outside CI (mismatch, offset, low level, d_cosim) |
| `doc/` | datasheet, design review table, design notes, notes on the model, its block runs and the calibration, records, plots and their tables |
