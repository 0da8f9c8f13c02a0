# Recorded runs outside CI

These runs take too long for CI. Each is a make target, and each result below names the
run that made it.

## Comparator offset

`make offset` runs the comparator bench over 40 fixed-seed mismatch samples at the typical
and the slow corner (`records/gorq_offset.toml`). The offset is read from a slow input ramp
as the input at which the decision first flips, so it includes the SR latch. The run below
was `signoff run records/gorq_offset.toml` on the schematic, 2026-12-20, on the tree of
the commit that adds this file.

| Corner | Mean (mV) | Sigma (mV) | Lowest (mV) | Highest (mV) | Mean less and plus three sigma (mV) |
|---|---|---|---|---|---|
| tt_1v80_27c | -0.14 | 3.08 | -6.45 | 6.55 | -9.50, 9.23 |
| ss_1v62_0c | -0.09 | 3.10 | -6.43 | 6.58 | -9.50, 9.32 |

This is the input to the calibration's detection threshold (review case S3): the static
V_det, or the margin between the two signs of V_det, must stand several times 9.5 mV
plus the opamps' offsets at the summing node, which are not in this figure.

## Both resonators over mismatch

`make mismatch` runs the converts bench up to the end of its searches (full-scale trim,
capacitor trim, both Q searches as the calibration runs them, no conversion) over 10
fixed-seed samples at ss_1v62_0c with both resonators extracted
(`records/gorq_mismatch.toml`), and holds the lower of the two Qs at their calibration
codes to at least 100 in every sample. The run below was `signoff run
records/gorq_mismatch.toml -j 5` on the tree of commit c026730 (the compact Q bank),
2026-12-20: SIGNOFF PASS, 11 minutes on 5 workers, 37 CPU-minutes. Q and f0 are read in
calibration at each resonator's code (A with B quenched, B with A quenched at its code).
The capacitor trim is shared by both resonators and centres A.

| Sample | A threshold | A code | A Q | A f0 offset (kHz) | B threshold | B code | B Q | B f0 offset (kHz) | Trim | Full-scale code |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 51 | 49 | 305 | +16.1 | 49 | 47 | 327 | +140.4 | 2 | 20 |
| 2 | 53 | 51 | 643 | +45.6 | 48 | 46 | 500 | +191.9 | 1 | 27 |
| 3 | 54 | 52 | 359 | -31.8 | 47 | 45 | 318 | +140.4 | 2 | 22 |
| 4 | 53 | 51 | 575 | -74.9 | 51 | 49 | 520 | +43.0 | 2 | 24 |
| 5 | 55 | 53 | 480 | -83.7 | 50 | 48 | 478 | +73.0 | 3 | 20 |
| 6 | 57 | 55 | 719 | -39.3 | 52 | 50 | 357 | +68.1 | 2 | 20 |
| 7 | 52 | 50 | 448 | -60.1 | 49 | 47 | 623 | +77.0 | 2 | 24 |
| 8 | 52 | 50 | 324 | +15.5 | 49 | 47 | 392 | +103.7 | 2 | 22 |
| 9 | 51 | 49 | 357 | -55.2 | 50 | 48 | 753 | +105.6 | 2 | 24 |
| 10 | 52 | 50 | 254 | -9.2 | 47 | 45 | 245 | +135.2 | 2 | 22 |

Every sample found both codes, and the lower Q was 245 to 520. The same run on the first
Q-bank layout (commit 961c334) also passed, with codes 45 to 49 for A and 40 to 47 for B.
Two things stand out for the model and the datasheet:

- B sits 43 to 192 kHz above 20 MHz, 88 to 172 kHz above A, and the one trim centres A. At
  tt the converts run of the same day read B at 20.086 MHz against A's 19.983 MHz (first
  Q-bank layout). The cause is not isolated yet: both are the same extracted cell, and they
  differ in what drives their inputs and in which one is quenched while the other is read.
  The specification's centre-frequency row is stated for one resonator, and A meets it, but
  B's offset moves one noise-transfer zero toward the band edge, which the model's DR must
  include.
- The trim landed on code 1 to 3 of 127 in every sample: at the slow corner with high
  passives the extracted resonator needs nearly the least trim capacitance, so only one to
  three codes (about 0.15 MHz each) stand between this corner and the end of the range.

These samples predate B's extra C1 (one trim LSB, commit f11bcb0), which the model bench
shows landing B within 35 kHz of A at the three locked corners; the mismatch run has not
been repeated on it.

## Loop filter over mismatch after the redrawn array

`signoff sim signoff/gorq.toml resonator --corner ss_1v62_0c --samples 6 -j 6` on the tree
of commit 1f07350 (2026-12-22, redrawn capacitor array, calibrated trim search): each sample
is calibrated and trimmed as the chip would be, then both pole pairs are fitted together in
conversion.

| Sample | trim code | pairs (kHz) | lowest Q | right-half-plane poles | kick_decay |
|---|---|---|---|---|---|
| nominal | 14 | -82.8, -35.5 | 355 | 0 | 0.811 |
| 1 | 14 | -35.5, +12.1 | 336 | 0 | 0.818 |
| 2 | 13 | +4.3, +79.3 | 368 | 0 | 0.934 |
| 3 | 14 | -105.1, -52.2 | 312 | 0 | 0.718 |
| 4 | 13 | +28.8, +120.6 | 347 | 0 | 0.743 |
| 5 | 14 | -17.0, +36.3 | 377 | 0 | 0.785 |
| 6 | 14 | -119.0, -5.7 | 377 | 0 | 0.823 |

Q and stability hold in every sample, but f0 after trim misses 100 kHz in three of six:
mismatch spreads the two pairs 47 to 113 kHz apart, and a trim step at this corner is
about 110 to 160 kHz after calibration, so where the spread and a step exceed 200 kHz no
code holds both pairs. The shared 7-bit trim alone cannot centre both resonators over
mismatch at the slow corner; the per-resonator fine trim of the architecture's
dynamic-range plan is the remedy, and it is not built.

## Modulator at a low level

`make lowlevel` runs the whole modulator on transistors (both resonators extracted) at the
three corners: the start-up calibration of the converts bench, then 320 cycles of a
phase-locked -60 dBFS tone at 20 MHz (`benches/lowlevel.tcl`, `records/gorq_lowlevel.toml`).
Its row asks for a share of ones between 0.4 and 0.6 in the last 256 decisions. The bench
takes about 23 CPU-minutes a corner, most of it the transient, so it stays outside CI,
where the model bench's row model_low_level stands in for it with its planted fault.

The last run was `make lowlevel` on the tree of commit 2f4bfea (the sum's neutralizer and
B's extra C1 at 3.7 um), 2026-12-21: SIGNOFF PASS, the row met at every corner, each
transient about 20 minutes. The run before it, on the tree with the low-frequency path
(gorq_lfdac) and no neutralizer, also met the row, and the one before that, with the DAC's
gate-line filters and no path, failed at every corner, because the loop latched at DC
(design notes, model and dynamic range).

| Corner | Trim, Q codes, full-scale code | Ones in the last 256 | Longest run | Ones and longest run before the neutralizer | Before the path |
|---|---|---|---|---|---|
| tt_1v80_27c | 40, 41 and 40, 16 | 0.531 | 7 | 0.504, 6 | 0.199, 42 |
| ss_1v62_0c | 2, 52 and 52, 22 | 0.523 | 6 | 0.520, 6 | 0.086, 94 |
| ff_1v98_85c | 92, 36 and 35, 8 | 0.531 | 6 | 0.477, 6 | 0.172, 51 |

## Model sweeps

`make model_sweep PARAMS=...` on the tt parameter file that the model bench wrote in the
clean-clone CI run of commit 2f4bfea (2026-12-21, the sum's neutralizer and B's extra C1 at
3.7 um built) ran 35 levels of 65536 cycles each, in about 4 minutes: peak SNDR 74.2 dB at
-7 dBFS, the SNDR line crossing 0 dB at -80.7 dBFS, so DR 73.7 dB, and overload from
-5 dBFS, where B reaches the model's limit. The CI bench's shorter sweep (16384 cycles a
level) gave 73.7 dB on the same file. The tables are `doc/data/model_sweep.txt` and
`doc/data/model_spectrum.txt`. On the file of commit 52ba875, before the neutralizer, the
same sweep had given 75.5 dB at -6 dBFS and DR 74.4 dB, and on the file of commit d47cc2a,
started empty and without the low-frequency path, 79.6 dB at -3 dBFS and DR 78.4 dB.
`make qcal_sweep`, the detector sweep that chose the
logic's watch length and toggle bounds, is recorded in doc/calibration.md.

## Calibration logic on transistors

`make cosim` runs gorq_qcal (`rtl/gorq_qcal.sv`) by ngspice's d_cosim against the whole
modulator (`benches/cosim.tcl`, `benches/cosim/gorq_qcal_cosim.v`, `records/gorq_cosim.toml`).
Each job first runs the converts bench's searches at its corner for the trims and the
Q-per-code thresholds, then runs the named trials of the logic on transistors; the shell
answers the other trials at a fast clock from those thresholds. The resonators are their
schematic with wire loads (3.5 s a cycle against 4.8 s for the extraction), so the
thresholds are the schematic's, well below the extracted ones (16 against 42 for A at tt).
A trial on transistors is 16 cycles of quench, one of kick and 512 of watch.

The runs below were started on 2026-12-20 on the tree of commit e7f8afe with the logic of
the calibration branch (512-cycle watch), with eight jobs side by side on 8 cores.

| Corner | Job | Trials on transistors (code, transitions in the last 64 cycles, logic's decision, sweep's) | Final A code, sweep's | CPU |
|---|---|---|---|---|
| tt_1v80_27c | cosim_a_early (A's trials 1 to 3) | 32: 31, ring, ring; 16: 30, ring, ring; 8: 0, quiet, quiet | 14, 14 (threshold 16) | 8,844 s |
| tt_1v80_27c | cosim_a_late (A's trials 4 to 6) | 12: 0, quiet, quiet; 14: 0, quiet, quiet; 15: 0, quiet, quiet | 14, 14 (threshold 16) | 8,618 s |
| ss_1v62_0c | cosim_a_early (A's trials 1 to 3) | 32: 31, ring, ring; 16: 0, quiet, quiet; 24: 32, ring, ring | 19, 19 (threshold 21) | 8,785 s |
| ss_1v62_0c | cosim_a_late (A's trials 4 to 6) | 20: 0, quiet, quiet; 22: 32, ring, ring; 21: 32, ring, ring | 19, 19 (threshold 21) | 8,585 s |

So every successive-approximation trial of A ran on transistors at tt and at ss, split over
two jobs, and each of the twelve agreed with the sweep; A's code equals the sweep's
threshold less two at both corners. Two faults of the record itself:

- Both jobs ended with an error after their figures, because the bench read `done` on the
  sample at which the run stopped, which linearize leaves below mid-supply. The bench now
  takes the stop before the bound as the logic's done, and the table above was read from
  each job's own output (`cosim_trials.txt` and the last sample before the stop).
- In both jobs B's search was answered by the shell, not by transistors, and it ended one
  code (tt, 19 against 18) and two codes (ss, 27 against 25) above the sweep's code. The
  logic bench lands B within one code on the model, so the fault is in the shell's answered
  trials for B; it is not found yet.

What did not complete: A's jobs at ff were stopped after 70 CPU-minutes to give the other
jobs the cores, B's trials 8 to 13 at tt were stopped after 78 CPU-minutes, and the trials
at code 0 (1,553 cycles each) and B at ss and ff were not started. A job of three trials
took 2.4 CPU-hours, not the 1.6 estimated from a quiet calibration run, so at most two
jobs a corner fit in the three hours of a session's background work.
