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
records/gorq_mismatch.toml -j 5` on the tree of commit 961c334, 2026-12-20: SIGNOFF PASS,
13 minutes on 5 workers, 58 CPU-minutes. Q and f0 are read in calibration at each
resonator's code (A with B quenched, B with A quenched at its code). The capacitor trim is
shared by both resonators and centres A.

| Sample | A threshold | A code | A Q | A f0 offset (kHz) | B threshold | B code | B Q | B f0 offset (kHz) | Trim | Full-scale code |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 49 | 47 | 701 | -11.2 | 47 | 45 | 340 | +109.8 | 3 | 20 |
| 2 | 47 | 45 | 249 | -82.6 | 46 | 44 | 275 | +15.9 | 3 | 27 |
| 3 | 49 | 47 | 665 | -69.6 | 45 | 43 | 395 | +58.2 | 3 | 22 |
| 4 | 49 | 47 | 5104 | -61.3 | 49 | 47 | 2182 | +30.5 | 3 | 24 |
| 5 | 49 | 47 | 644 | +2.9 | 46 | 44 | 317 | +98.1 | 3 | 20 |
| 6 | 51 | 49 | 590 | -34.5 | 45 | 43 | 387 | +117.2 | 3 | 20 |
| 7 | 47 | 45 | 753 | -59.5 | 45 | 43 | 604 | +89.5 | 3 | 24 |
| 8 | 49 | 47 | 655 | -22.6 | 45 | 43 | 399 | +133.8 | 3 | 22 |
| 9 | 51 | 49 | 593 | -37.9 | 42 | 40 | 382 | +161.5 | 2 | 24 |
| 10 | 49 | 47 | 1710 | -50.8 | 43 | 41 | 265 | +96.9 | 3 | 22 |

Every sample found both codes, and the lower Q was 249 to 2182. Two things stand out for
the model and the datasheet:

- B sits 16 to 162 kHz above 20 MHz in every sample, 92 to 199 kHz above A, and the one
  trim centres A. At tt the converts run of the same day read B at 20.086 MHz against A's
  19.983 MHz. The cause is not isolated yet: both are the same extracted cell, and they
  differ in what drives their inputs and in which one is quenched while the other is read.
  The specification's centre-frequency row is stated for one resonator, and A meets it, but
  B's offset moves one noise-transfer zero toward the band edge, which the model's DR must
  include.
- The trim landed on code 2 or 3 of 127 in every sample: at the slow corner with high
  passives the extracted resonator needs nearly the least trim capacitance, so only two or
  three codes (about 0.4 MHz) stand between this corner and the end of the range.
