# Calibration logic

gorq_qcal (`rtl/gorq_qcal.sv`) finds each resonator's Q code at start-up. A pulse on
`start` raises `cal`, `vdet` and `busy`, and the logic searches resonator A with `qb` at 0
and B quenched, then B with `qa` at A's result and A quenched. Each search tries code 0
first and then sets the six bits of the code from the top by successive approximation.
The result is the lowest ringing code less two, saturating at 0. At the end `cal`, `vdet`,
the quenches and the kicks fall, the codes stay applied, `done` rises and `busy` falls.

A trial applies the code, quenches the resonator under test for QUENCH cycles, kicks it
for one cycle and watches the comparator for OBSERVE cycles (OBSERVE_0 at code 0). In
calibration DAC0 is static, so a resonator that has stopped ringing leaves the comparator
at a constant level. The trial counts as ringing when the number of transitions of `cmp`
in its last WINDOW cycles lies between TOGGLES_MIN and TOGGLES_MAX. `cmp` passes one more
flop inside the logic before it is counted.

If code 0 rings, or code 63 stays quiet, the logic raises `fail` and `done` together and
releases with both codes at 0. B is then not searched. A `start` pulse during a search is
ignored, and one after `done` starts a new calibration. Every output comes from a flop
with an asynchronous reset, so each has a defined value from reset on.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 80 MHz sampling clock |
| rst_n | input | asynchronous reset, active low |
| start | input | one-cycle pulse that starts a calibration |
| cmp | input | the modulator's retimed bit |
| cal | output | calibration mode of the core |
| vdet | output | sign of DAC0's static level in calibration, 1 while `cal` is high |
| quencha, quenchb | output | reset switch across each C1 of resonator A or B |
| kicka, kickb | output | one-cycle kick into resonator A or B |
| qa[5:0], qb[5:0] | output | Q codes, held after `done` |
| busy | output | calibration running |
| done | output | calibration finished, until the next `start` |
| fail | output | code 0 rang or code 63 stayed quiet; both codes are 0 |

## Parameters

| Parameter | Value | Meaning |
|---|---|---|
| QUENCH | 16 | cycles of quench before each kick |
| OBSERVE | 512 | cycles from the kick to the decision |
| OBSERVE_0 | 1536 | the same for the trial at code 0 |
| WINDOW | 64 | last cycles of a trial in which transitions are counted |
| TOGGLES_MIN | 6 | fewest transitions in the window for a ring |
| TOGGLES_MAX | 40 | most transitions in the window for a ring (fs/4 gives 32) |

A trial at code 0 takes 1,553 cycles and every other trial 529, so one search takes
4,727 cycles and both take 9,454 (118 us at 80 MHz).

## Choice of the detector

The parameters were chosen on the real-number model. A case gives one resonator a
synthetic calibration-mode Q table (`scripts/calcases.tcl`) in which 1/Q falls by 1/440 a
code and crosses zero half a code below the threshold, with f0 recentred at the threshold
as the capacitor trim would leave it. The other resonator keeps its typical threshold
(43 for A, 41 for B). The rule is that a threshold at 0, or none in range, fails with
both codes at 0, that thresholds 1 and 2 give code 0, and that any other threshold gives
a code within one of the threshold less two.

The kicks of `tests/cases/params_tt.txt` (68 and 91 units) are large against V_det. In
the model's ring mode (24 cycles, A at code 30 and B at code 40 of a case with thresholds
31 and 41, built by the same sweep), one cycle of kick leaves 153 mV at A's output and
206 mV at B's, which reach the summing node as 87 and 88 mV against a V_det of 47.7 mV.
That is a ratio K of 1.84 where the plan assumed 1.3, and the DAC has since been redrawn
with kicks of 48 and 64 units for a ratio near 1.3. With three sigma of comparator offset (10.5 mV) K lies between 1.5 and 2.3. A stable
code still reads as ringing while its envelope, which falls by exp(-pi N / (4 Q)), stays
above 1/K, so the detection point sits about 4 ln(K) / (pi N) in 1/Q on the stable side.
At N = 256 that is 0.9 to 1.8 codes (1.3 with no offset), and more because the ring must
already fall below V_det before the last window. The result then lands two codes low.

`make qcal_sweep` runs every threshold from 0 to 63 and none, on both resonators, at
offsets of +10.5, 0 and -10.5 mV (390 cases) for each setting below, then the chosen
setting with both kicks 20% larger and with 1/Q steps of 1/400 and 1/480. The run was
made on the tree of commit 0c74416 and took 18.5 minutes. The row with smaller kicks,
which the DAC now draws for a ratio near 1.3, was added and run alone on the tree of
commit 9d2ceaa.

| QUENCH, OBSERVE, OBSERVE_0, WINDOW, TOGGLES_MIN, TOGGLES_MAX | Failed cases of 390 | Where |
|---|---|---|
| 16, 256, 256, 64, 16, 36 | 265 | two codes low at most thresholds, false fail at the lowest |
| 16, 256, 256, 64, 6, 40 | 254 | two codes low at most thresholds |
| 16, 512, 512, 64, 16, 40 | 48 | thresholds 1 to 8, where deep codes ring slowly |
| 16, 512, 512, 64, 6, 40 | 5 | false fail at threshold 1 |
| 16, 384, 1536, 64, 6, 40 | 0 | |
| 16, 320, 1536, 64, 6, 40 | 126 | two codes low at +10.5 mV |
| 16, 512, 1536, 64, 16, 40 | 48 | thresholds 1 to 8 |
| 16, 512, 1536, 64, 6, 40 | 0 | |
| the same, kicks 20% larger | 0 | |
| the same, kicks of 48 and 64 units (0.706 times) | 0 | |
| the same, 1/Q step 1/400 | 0 | |
| the same, 1/Q step 1/480 | 0 | |

From these runs:

- OBSERVE is 512. At 384 every case passes at the typical kick, but 320 lands two codes
  low at +10.5 mV, so 384 leaves little margin. At 512 the cases also pass with kicks
  from 0.7 to 1.2 times those of the parameter file (K from 1.3 to 2.2) and with other
  1/Q steps.
- The trial at code 0 watches for 1536 cycles. A die whose threshold is code 1 has a Q near
  880 at code 0, which is still above V_det after 512 cycles, and a ring read there fails
  the whole calibration. The longer trial costs 1,024 cycles a search.
- TOGGLES_MIN is 6, well under half the fs/4 rate. Codes far above the threshold saturate
  the opamp and the model's ring slows far below fs/4, so with a bound of 16 the search
  reads those codes as quiet and goes wrong at thresholds 1 to 8.
- TOGGLES_MAX is 40, which rejects fs/2 toggling (64 transitions).

The transistor run by d_cosim (`benches/cosim.tcl`) reads these parameters from the RTL and
runs chosen trials on transistors. It has not been run with these settings here. It
follows the logic through `phase`, `phase_d`, `ringing` and `on_b`, so those names and the
phase encoding must stay.

## Benches

The `logic` bench (`benches/logic.tcl`) prints two figures:

- `unknown_outputs` from the Icarus testbench `benches/logic_reset.sv`. It resets with
  every input unknown (clock included), idles with `cmp` unknown, runs a whole
  calibration against resonators that ring from codes 30 and 41 up, and resets again in
  the middle of a search. Every output bit is sampled four times a cycle, and each X or Z
  counts one. The bench also requires codes 28 and 39 from that calibration.
- `failures`, the number of the model's cases that break the rule above: thresholds 0, 1,
  2, 31, 62, 63 and none on each resonator, at +10.5 and -10.5 mV (28 cases).

`signoff sim signoff/gorq.toml logic --corner tt_1v80_27c` on the tree of commit 0c74416
gave `unknown_outputs = 0` and `failures = 0` in about 35 s.

## Flow

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow ($FLOW_HOME, platform
sky130hd) with `flow/config.mk` and `flow/gorq_qcal.sdc`, on two cores. The SDC sets an
80 MHz clock, 20% of the period at every port, and 5% early and late derates. The flow
repairs at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) libraries. The `flow` bench
then times the routed design in `flow/timing.tcl`, one library a session, with parasitics
extracted by the kit's OpenRCX rules (maximum with slow, minimum with fast), and counts
routing DRC and antenna violations from the router's report and log
(`scripts/flowreport.tcl`).

`signoff sim signoff/gorq.toml flow --corner tt_1v80_27c` on the tree of commit 3aa5498
gave, in 5 min 20 s:

| Figure | Value |
|---|---|
| cells after synthesis | 359 (3,538 um2) |
| placed area | 4,217 um2, 37% utilization |
| routing DRC and antenna violations | 0 |
| worst setup slack, slow library | 2.094 ns |
| worst hold slack, slow library | 0.635 ns |
| worst setup slack, fast library | 9.051 ns |
| worst hold slack, fast library | 0.128 ns |

The flow's `make lvs` is left out, because it fails as installed.
