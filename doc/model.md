# Real-number model

The model in `model/` is a timed real-number SystemVerilog description of the modulator
core between its pins, built by Verilator (`--binary --timing`). It reads one parameter
file of block figures measured at a corner and runs the loop in continuous time: the two
resonators, the feedforward sum, the comparator and SR latch, the retiming flop, DAC1 and
DAC0. `gorq_model_tb` drives it with a tone, with the converts bench's stimulus, or with
the calibration logic `rtl/gorq_qcal.sv`.

## Resonators

Each resonator is a pair of states, the differential output and its quadrature, which a
step of length h advances by the exact transition matrix exp(M h) and the input held over
the step by M^-1 (exp(M h) - I) b. Every input (the tone, DAC1, the kicks, the quench and
the codes) is held between events, and an event inside a step splits it, so the step has
no error of its own. The model takes 16 steps a clock cycle because the tone and the noise
are updated on that grid, and each step holds the tone's value at its middle.

The poles are the measured Q and f0 of the code in use (`res_cal_*` in calibration,
`res_conv_*` in conversion). They already hold the opamp's gain and GBW and the Q bank, so
the opamp enters elsewhere only through the residue. The network per side gives
Vout/Iin = -(R/2)(1 + sRC)/(1 + s^2 R^2 C^2) with an ideal opamp. With the real opamp the
slope of the network's admittance at the pole differs from that of a pure pole pair by a
complex factor 1 + eta, which the model computes from opamp_gain_db and opamp_gbw_hz. The
input numerator is -R (1 + s RC) / (RC)^2 / (1 + eta), matched at fs/4. At tt eta is about
0.136 + 0.028j, which lowers the resonator's gain by 1.1 dB and adds 1.4 degrees of lag
against the pole-only form. A half-circuit solution of the whole network with a one-pole
opamp agrees with this form within 0.15% near the threshold codes, where the pole-only
form is 13% high. RC itself
comes from code 0 of the calibration table, corrected for the opamp's pull on f0.

A current into xp, the junction of C2 and R2, reaches vg through C2 alone: its numerator is
-R s tau / (tau^2 (1 + eta)), which has no gain at DC and is 1/sqrt(2) of vg's at the band
centre with 45 degrees of lead. The core puts all of DAC1 into vg; the share
dac1_xp_share is a what-if lever (design notes, model and dynamic range).

A's output, as the sum and B see it, carries the third-order term res_a3_per_v2 x^3 and
then stops at a hard limit whose describing function is 1 dB down at swing_v (0.79
swing_v). B gets the same limit. A ring past the limit slows and loses the Q bank's gain
as the describing function N of its amplitude: w = w0 sqrt(N) and
1/Q = 1/Q_open - N (1/Q_open - 1/Q). An oscillating code's ring therefore settles where
the bank's loss of gain meets the damping, near 16 MHz at code 63 at tt. The amplitude in
this law is the state's energy averaged over 8 cycles, because in conversion the shaped
noise reaches the limit on its peaks without being a ring.

B takes A's output, averaged over the same step, through its input leg, which is A's leg
with one more unit in series. The quench switch ties a resonator's outputs to its virtual
grounds and empties C2 through R2 in about RC.

## Loop

| Item | Model |
|---|---|
| sum | A through sum_a_units, B crossed through sum_b_units (3 and 4 in the core), DAC0 and the low-frequency path into the Thevenin resistance of the two, plus offset_v |
| comparator | samples the sum at the rising clock edge, `sump > sumn` gives 1, SR latch output cmp_delay_s later |
| flop | takes the latch at the next edge, `out` flop_clk_q_s later |
| DAC1 | NRZ, dac1_current_a times dac1_fs4_ratio, switching dac1_delay_s after the clock edge; `out` = 1 pulls current out of A's vgp side; the share dac1_xp_share of it enters at A's xp instead (0 in the core) |
| DAC0 | follows `out` with DAC1's delay, dac0_current_a into sump for `out` = 1 |
| low-frequency path | lfdac_current_a into sump times the mean of `out` and its copies delayed one to three cycles, (1 + z^-1)(1 + z^-2)/4, switching with DAC1, zero in calibration (gorq_lfdac, measured by the block runs) |
| input leg | 0.25 V / sinc(1/4) / dac1_current_a, the full-scale trim's own definition, times \|1 + j\| / \|1 - x + j\| for the share x of DAC1 at xp; B's leg is A's plus leg_b_units |
| noise | white, input-referred, noise_total_v_rthz at fs/4, seeded |

The parameter file carries no input switch resistance, so the input leg is taken from the
full-scale trim, which sets DAC1 times the whole leg to 0.25 V / sinc(1/4). It therefore
holds to half a trim step (1.6%).

DAC1's bit is held like every other input: the solver reads the value that held since
the last event, so the DAC switches exactly dac1_delay_s after the clock edge. An earlier
version read the bit live, which moved each switch back to the step before it, 0.45 to
0.74 ns early at the three corners (design notes, model and dynamic range).

Thermal noise is an estimate from .noise, because ngspice has no periodic noise analysis:
each step draws a Gaussian sample whose variance e^2 / (2 h), over the hold's sinc at fs/4,
gives the density e at the band. The generator is xorshift64* with Box-Muller, seed 1
unless `+seed=N`.

In calibration (`cal` high) A's input is parked, DAC1 puts no differential current into
the virtual grounds, and DAC0 is static, vdet_current_a into sump for `vdet` = 1. The kicks inject kick_a_current_a or kick_b_current_a into the virtual grounds while
`kicka` or `kickb` is high. The offset `+offset_v` stands for the comparator's offset and
the opamps' offsets together, referred to the summing node.

## Parameter file

One item a line, `key value ...`, with blank lines and `#` comments. Units are SI, and
every figure is measured at the corner of the file. A missing key, an unknown key, a
second line for a key or code, a value that is not a plain decimal number and a value
outside its range all stop the model with the file and line.

| Key | Values | Meaning |
|---|---|---|
| fs_hz | 1 | clock rate |
| vdd_v | 1 | supply |
| r_unit_ohm | 1 | one res_high_po unit (w = 2.85, l = 16.3) |
| trim_code | 1 | capacitor trim after the trim search |
| full_scale_code | 1 | full-scale trim code (5 bits) |
| threshold_a, threshold_b | 1 each | lowest oscillating Q code in the calibration-mode sweep |
| code_a, code_b | 1 each | threshold less two, saturating at 0 |
| res_cal_a | code q f0_hz | 64 lines, A in calibration (input parked, B quenched) at trim_code; q < 0 for a right-half-plane pair |
| res_cal_b | code q f0_hz | 64 lines, B in calibration (A quenched at code_a) |
| res_conv_a | code q f0_hz | A in conversion, loaded by B at code_b, code_a at least |
| res_conv_b | code q f0_hz | B in conversion, code_b at least |
| opamp_gain_db | 1 | loaded DC differential gain in the network |
| opamp_gbw_hz | 1 | loaded unity-gain frequency |
| res_a3_per_v2 | 1 | third-order coefficient of A's whole in-band path (HD3 = a3 x^2 / 4 at output amplitude x) |
| swing_v | 1 | differential amplitude at A's output at 1 dB compression |
| cmp_delay_s | 1 | clock edge to the SR latch output for 1 mV |
| flop_clk_q_s | 1 | clock edge to the flop's output, loaded as in the core |
| dac1_current_a | 1 | DAC1 current per side at full_scale_code, leaving vgap when `out` = 1 |
| dac1_fs4_ratio | 1 | fs/4 content of the measured DAC1 pulse over an ideal NRZ pulse's |
| dac1_delay_s | 1 | clock edge to DAC1's mid-transition, at least flop_clk_q_s |
| dac1_xp_share | 1 | share of DAC1 that enters A at xp, the junction of C2 and R2, where it has no gain at DC; 0 in the core, a what-if lever |
| sum_a_units, sum_b_units | 1 each | units from A's and B's outputs to the summing node (3 and 4 in the core) |
| leg_b_units | 1 | units in B's input leg beyond A's (1 in the core) |
| dac0_current_a | 1 | DAC0 current per side in conversion, signed, entering sump when `out` = 1 |
| lfdac_current_a | 1 | low-frequency path's current per side with all four taps at 1 against all at 0, a quarter of the differential change into sources at vdd/2, signed, entering sump |
| vdet_current_a | 1 | DAC0's static current per side in calibration, signed, entering sump when `vdet` = 1 |
| kick_a_current_a, kick_b_current_a | 1 each | kick currents per side, one cycle long, signed, entering vgap and vgbp |
| noise_input_v_rthz, noise_network_v_rthz, noise_opamp_v_rthz, noise_dac_v_rthz | 1 each | .noise, input-referred differential density at 20 MHz by source |
| noise_total_v_rthz | 1 | root sum of squares of the four, within 1% |

A conversion code that is missing from its table takes the nearest given code, moved by
the calibration table's difference between the two codes.

## Testbench

| Plusarg | Meaning |
|---|---|
| `+params=FILE` | parameter file, required |
| `+mode=tone` | a record of `+cycles` (65536) decisions after 512 cycles of warm-up, the tone `+tone_bin` (5) bins above fs/4 at `+level_dbfs` (-6) |
| `+mode=converts` | the converts bench's stimulus: 400 cycles of a phase-locked fs/4 tone at 35 degrees, `+level_dbfs` (-6) through 50 Ohm a side, clock rising at Ts/2 + k Ts |
| `+mode=cal` | reset, a start pulse and the whole search by gorq_qcal with the input shorted, bounded by `+cycles` (20000) |
| `+mode=ring` | `+resonator=a` or `b` at `+code=N` in calibration, quenched 16 cycles and kicked once |
| `+offset_v=V` | offset at the summing node |
| `+seed=N` | noise seed |
| `+bits=FILE` | writes the decisions in the `# bits N` format of `scripts/demod.tcl` |

Tone and converts runs start from rest, as a transistor deck starts from its operating
point and the chip from the state its calibration leaves: `out` low and both resonators
settled under DAC1's held current (`start_at_rest` in the model). Started empty instead,
the loop rang from DAC1's first step and never found the latch at DC that the
transistors fall into at low levels (design notes, model and dynamic range).

Decision k is taken at clock edge k and read half a period after edge k + 1, as the
converts bench reads it. The tone and converts modes print `peak_a_v` and `peak_b_v`, the
largest output of each resonator at the decision instants. Converts prints `input_dbfs`,
the pins' tone demodulated over the last 256 edges, and cal prints `code_a`, `code_b`,
`fail` and `cycles` (start to done). Ring prints `ring_q` from the decay of the ring's
peaks, `ring_f0_hz` from its zero crossings in the second half, and `ring_amplitude_v`.

## Measurement

`scripts/sndr.tcl` weights a record of 2^n decisions by a 4-term Blackman-Harris window
and takes the power of every bin within 100 kHz of fs/4. The tone is its bin and four on
either side. The rest is noise and distortion, scaled by the band's bins over those left,
which is exact for white noise. SNDR and levels are referred to a full-scale sine of the
bits (amplitude 1). The window keeps the shaped noise outside the band, some 60 dB above
the band's own, out of the sum.

Peak SNDR is the highest of the sweep. noise_rise_db is the largest rise of the in-band
noise over its lowest value among the levels from -80 to -20 dBFS; with the thermal noise
off it shows a loop that holds a DC imbalance or an idle pattern at low levels. DR is the distance from the 0 dB crossing of a
line of slope 1, fitted to the points at least 30 dB below the peak's level with SNDR of
10 dB or more, to the level of the peak.

`scripts/model.tcl` builds the model in a run folder (about 25 s on two jobs) and runs it:

| Command | Result |
|---|---|
| `sweep PARAMS DIR` | 19 levels of 16384 cycles, `sweep.txt` and `spectrum.txt` (at the peak), sndr_peak_db, its level and both resonators' peaks there, dr_db and noise_rise_db; 44 s and 54 CPU-seconds at tt with the build |
| `quiet PARAMS DIR` | the same sweep on a copy with every noise group at zero, figures prefixed `quiet_` |
| `spectrum PARAMS DIR -level L` | one record and its spectrum |
| `converts PARAMS DIR` | input_dbfs, recovered_dbfs, phase_deg, amplitude_error_db as the converts bench computes them |
| `lowlevel PARAMS DIR` | a -60 dBFS record of 1024 decisions from rest: low_level_ones, the share of ones in its last 256, and low_level_longest_run |
| `cal PARAMS DIR -offset-v V` | code_a, code_b, fail, cycles and each code's distance from the file's |
| `calsweep PARAMS DIR` | both codes over offsets from -30 to +30 mV, `calibration.txt` |

`make model_sweep`, `make model_spectrum` and `make model_calibration` run the long
versions (35 levels and 65536 cycles) on `PARAMS` (the hand-typed tt file unless given)
and write under `build/model/`.

## Results on the hand-typed tt file

`tests/cases/params_tt.txt` is typed from the README run, the design notes, the records
and the architecture's budgets, and is not a corner result. B sits 90 kHz above A there,
as the records show, and A's Q in conversion is 156.6. The figures below are from
`make model_sweep` and `make model_calibration` and from `scripts/model.tcl converts`, on
the tree of commit 2224c2e.

| Figure | Value |
|---|---|
| peak SNDR | 80.0 dB at -4.5 dBFS |
| DR | 75.1 dB (0 dB crossing at -79.6 dBFS) |
| converts, recovered minus pins | +0.14 dB |
| calibration codes at zero offset | 40 and 38 against 41 and 39, 3823 cycles |
| calibration codes from -30 to +30 mV | 38 to 41 and 36 to 39 |

- The DR is under the specification's 80 dB. With B moved onto A the sweep of 16384
  cycles gave 78.5 dB. With both Qs at 5000 and no thermal noise it gave 88.3 dB, the
  architecture's quantization figure, so the loop's coefficients are not the cause: the
  Q of 156.6, B's offset and the thermal noise (-85.6 dBFS in the band) share it.
- The loop feeds DC back positively through both resonators: `out` = 1 pulls current out
  of A's vgp side, which raises A's output, lowers B's and so raises the sum through both
  weights, and only DAC0 opposes it. For a bit average of -0.5 the two give about -41 mV
  at the sum against DAC0's +12 mV (dac0_current_a is -1.74 uA, as the core ties DAC0's
  eldp, which sources for `out` = 1, to sumn; V_det drives the sum down the same way). At low levels the bits therefore hold a DC imbalance
  (20% ones at -90 dBFS and 60% at -60 dBFS with seeds 1 and 2 in 16384 cycles, 49 to 52%
  from -40 dBFS up), and the in-band noise rises to -77.5 dBFS at -60 dBFS against
  -84 dBFS at -20 dBFS. In the 65536-cycle sweep the loop held the idle pattern
  1,0,1,0,0,0,0,0 from -110 to -85 dBFS and passed neither the tone nor the thermal noise
  (in-band noise near -100 dBFS). Those levels stay out of the DR fit by its 10 dB rule.
- A's output reaches the limit (0.40 V differential) at every level from -80 dBFS up, as
  the shaped noise alone peaks near 0.42 V, the 0.22 V a side of the architecture.
