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
codes to at least 100 in every sample. It has not been run yet: in the converts runs of
2026-12-20 the searches alone took 20 to 25 minutes a corner on the extracted resonators,
most of it in operating points of the whole modulator in conversion. The single-resonator yield row covers one resonator over
40 samples (see the README).
