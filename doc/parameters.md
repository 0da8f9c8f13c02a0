# Block runs for the model

The real-number model takes every figure from block simulations at the corner it models.
`scripts/params.tcl` runs them through the header and netlist that signoff hands a bench
(the resonators extracted, the other blocks as schematics) and writes one parameter file,
whose keys are listed in `doc/model.md`. The model bench (`benches/model.tcl`) runs them
with the chip's own searches and then the model's amplitude sweep and calibration. The
converts bench runs them again after its transistor run, at that run's trim, Q codes and
full-scale code, and compares the model with the transistors on the same stimulus.

## Runs

Each run is one ngspice session on one thread.

| Run | Deck | Figures |
|---|---|---|
| full-scale trim | the replica of `scripts/fullscale.tcl` | full_scale_code |
| resonators | `scripts/resonator.tcl` with `-core 1 -klu 1` | trim_code, thresholds and codes, res_cal_a, res_cal_b, res_conv_a, res_conv_b, res_a3_per_v2, swing_v |
| opamp | `scripts/loopgain.tcl`, loop broken at A's output devices, at A's code and the trim | opamp_gain_db, opamp_gbw_hz |
| blocks | comparator, flop and DAC1 as the core connects them; a static DAC; a lone unit and an input leg | r_unit_ohm, delays, currents, dac1_fs4_ratio, the DAC's noise |
| noise | the resonator deck without KLU, in conversion at the chosen codes | the other noise groups |

The resonator deck with `-core 1` loads A as `gorq_core` does: B's input leg one unit
longer than A's, B's extra C1, and the core's sum network `gorq_sum` with its
neutralizer. Its summing node lacks the comparator and the low-frequency path, which the
neutralizer is sized for, so the small coupling left in the core is not the deck's; no
figure below depends on it. The resonator bench runs the whole core, and the yield bench
the single-resonator deck of its row.

## How each figure is taken

- **Q per code.** Each Q and f0 is the single-pair fit of 1/H of `scripts/trim.tcl`. The
  trim search measures both pairs fitted together in conversion (`scripts/poles.tcl`) at
  each trim code it tries, after the chip's search at that code: A in calibration with B
  quenched at code 0, then B with A quenched at its result (`trim::calibrated_search`). Both tables are then swept over all 64 codes at the final trim, and each
  threshold is the lowest code with a right-half-plane pair in its table.
- **Q in conversion.** Each resonator's own pair, which the model's resonators stand for.
  A is read with B at code_b but quenched, so that one pair is fitted. B is read from A's
  outputs to its own, with A live: that ratio's pole is B's own pole whatever couples
  the two. With the neutralizer the two resonators together differ from their own pairs
  by a coupling of 0.0015 to 0.0024 in units of 1/Q (resonator bench), which the model
  leaves out.
- **a3 and swing.** A at code 0 (Q near 15, so its ring settles in about 0.2 us), with B
  quenched, is driven at its damped frequency in levels whose linear outputs would be
  0.05 to 1.5 V. Each level lasts 1.5 time constants, and its settled amplitude is the fit
  Z + B exp(-t/tau) over its whole periods. Against the 0.05 V level, the gain of the
  levels within 0.25 dB gives a3 by a least-squares fit of 3/4 a3 x^2, and swing_v is the
  output amplitude 1 dB down, interpolated on a log scale. At code 0 the input needed for
  an output amplitude is about 20 times that at the calibrated code, so the input switch's
  share of a3 is overstated, but it is small beside the opamp's.
- **Opamp.** The loaded gain is the loop gain over the network's own feedback factor, as
  in the loop-gain bench. opamp_gain_db is its value at 1 kHz and opamp_gbw_hz the 0 dB
  crossing of that gain. The product of DC gain and -3 dB frequency is far higher (608 MHz
  against 349 MHz at tt in the loop-gain bench) and is not used.
- **Timing.** Every time runs from the clk pin's rising edge at vdd/2, through the core's
  clock buffers, to vdd/2 on the SR latch and flop outputs and to the midpoint of DAC1's
  differential current. Each is the mean of rising and falling transitions. The summing
  node is driven through the core's sum resistors at 1 mV either side, and every decision
  is checked against the pattern.
- **DAC pulse.** The fs/4 content is taken over one fs/4 period of the pattern 1,1,0,0 and
  divided by 4 I / pi of the static current.
- **Currents.** A second DAC with static inputs gives DC currents into sense sources at
  vdd/2: DAC1 and DAC0 in conversion with out at 1 and 0, and the kicks and V_det against
  calibration with both kicks off and vdet low.
- **Noise.** `.noise` runs at the summing node at 20 MHz with A and B at their codes in
  conversion, and each density is referred to the input pins by the gain from the pins to
  the summing node. A's generators are grouped by the nets they touch: the opamp
  (`xopamp_` nets), the network (R1, R2, trim, Q bank and quench switches) and the input
  network (switches and Rin). The DAC's differential current noise comes from the static
  DAC and is referred through the input leg's resistance (DAC1) or through the summing
  node's impedance and gain (DAC0). It includes the bias that feeds the DAC.
- **Unit.** r_unit_ohm is one unit at vdd/2 with 20 mV across it. Its `.noise` density
  is printed against sqrt(4kTR) as `unit_noise_ratio`, and a ratio more than 10% from 1
  stops the run, because the noise figures would then be wrong.

## Results

The model bench at each corner in `bash .ci/run` on a clean clone of commit 2f4bfea
(2026-12-21), the tree with the neutralizer beside the sum and B's extra C1 at 3.7 um. The
DR of the tree before the neutralizer is in the second row of DR figures for comparison
(CI of 52ba875).

| Figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c |
|---|---|---|---|
| trim_code | 40 | 2 | 92 |
| full_scale_code | 16 | 22 | 8 |
| threshold_a, threshold_b | 43, 43 | 54, 55 | 39, 38 |
| opamp_gain_db | 46.5 | 46.7 | 45.2 |
| opamp_gbw_hz | 346 MHz | 288 MHz | 403 MHz |
| res_a3_per_v2 | -0.040 | -0.011 | -0.061 |
| swing_v | 1.15 V | 1.14 V | 1.02 V |
| cmp_delay_s | 0.96 ns | 1.75 ns | 0.66 ns |
| flop_clk_q_s | 0.54 ns | 0.85 ns | 0.44 ns |
| dac1_delay_s | 0.76 ns | 1.24 ns | 0.59 ns |
| dac1_current_a | 67.2 uA | 57.8 uA | 77.3 uA |
| dac0_current_a | -1.66 uA | -1.21 uA | -2.55 uA |
| lfdac_current_a | -13.4 uA | -11.1 uA | -16.2 uA |
| vdet_current_a | -6.63 uA | -4.84 uA | -10.2 uA |
| kick_a_current_a, kick_b_current_a | 25.9, 34.6 uA | 18.8, 25.1 uA | 39.9, 53.3 uA |
| noise input, network, opamp, DAC (nV/rtHz) | 11.4, 32.6, 38.7, 22.7 | 11.9, 34.5, 41.2, 22.8 | 11.8, 34.1, 40.9, 21.7 |
| noise_total_v_rthz | 56.6 nV/rtHz | 59.6 nV/rtHz | 58.7 nV/rtHz |
| sndr_peak_db, at | 74.6 dB, -8 dBFS | 72.9 dB, -6 dBFS | 70.9 dB, -10 dBFS |
| peaks of A and B there | 0.89, 0.91 V | 0.88, 0.90 V | 0.81, 0.81 V |
| dr_db | 73.7 | 70.7 | 67.7 |
| dr_db before the neutralizer (CI of 52ba875) | 74.3 | 71.5 | 72.0 |
| dr_db, mean of seeds 1 to 3 (scripts/model.tcl sweep on the same files) | 75.1 | 69.7 | 70.8 |
| the same before the neutralizer | 75.3 | 69.2 | 73.1 |
| noise_rise_db, thermal noise on and off | 2.0, 11.6 | 5.3, 6.2 | 7.2, 7.6 |
| dr_db with the thermal noise off | 78.8 | 68.9 | 74.8 |
| low_level_ones at -60 dBFS from rest, thermal noise on and off | 0.578, 0.504 | 0.602, 0.523 | 0.523, 0.531 |
| low_level_longest_run, on and off | 5, 6 | 6, 6 | 6, 6 |
| cal_code_offset | -1 | 0 | -1 |

dac1_fs4_ratio lies within 0.03% of 1 at every corner. The seed means come from the
model's sweep run by hand with `+seed=1` to 3 on the bench's parameter files, because one
sweep moves by up to 7 dB with the seed at ss.

The converts bench at tt_1v80_27c (`signoff sim signoff/gorq.toml converts --corner
tt_1v80_27c` on commit 3a8519f, before B's extra C1 and the smaller kicks, 35.6 minutes)
recovered -6.050 dBFS from the transistors and -6.185 dBFS from the model on the same
stimulus, so model_error_db was -0.13 dB. Its block runs at the transistor run's codes
took 3.3 minutes of it. The recovered phase was 131.2 degrees against the model's 127.2.

- The DAC's gate lines are filtered (design notes, comparator, DAC and bias), and the DAC
  now gives 22 to 23 nV/rtHz. Of its 22.8 at ss, 20.7 comes from DAC1's own units and 6.7
  from their cascodes; gorq_bias gives 0.4. The opamp (39 to 41) and the network (33 to 34)
  are now the largest groups.
- B's threshold at ss_1v62_0c is code 55, eight codes from the top of the range, with
  about 0.7 trim LSB of extra C1 on B.
