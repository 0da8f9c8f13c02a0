# gorq datasheet

gorq is a 4th-order band-pass continuous-time delta-sigma modulator for the
continuous-wave Doppler receiver of a 20 MHz ultrasound pencil probe, in SKY130. It samples
at fs = 80 MHz and converts a 200 kHz band centred on fs/4 = 20 MHz into a 1-bit stream,
which the receiver mixes to baseband by the sequences 1,0,-1,0 and 0,1,0,-1. Full scale is
1 Vpp differential.

The loop filter is two single-opamp active-RC resonators, each with its own 6-bit
positive-feedback Q bank, and a shared 7-bit capacitor trim. A resistive feedforward sum
drives a StrongARM comparator with an SR latch, retimed by a kit flop. Beside the sum, a
neutralizer of resistors and a small capacitor from each of B's outputs to A's carries
the opposite of the current that B drives into A's outputs through the summing node. An NRZ complementary
current DAC (DAC1) feeds resonator A, and a small branch (DAC0) into the summing node
compensates the loop delay of one clock. A low-frequency path drives the bit and its three
delayed copies into the summing node through resistors, (1 + z^-1)(1 + z^-2)/4, which
cancels the resonators' gain at DC and keeps the loop from latching at low input levels;
it is held at zero in calibration. A constant-gm bias feeds every block. At start-up
the calibration logic `gorq_qcal` searches each resonator's Q code by watching the
comparator for fs/4 toggling after a one-cycle kick, and sets each code two below its
oscillation threshold.

```
 inp/inn --Rin--+-----------+               +-----------+
                | resonator |---Rin+R------>| resonator |---4R--+
     DAC1 ----->|     A     |               |     B     |       |
     kick A --->+-----------+               +-----------+       v
                      |                        ^ kick B       (sum) --> StrongARM + SR latch --> flop --> out
                      +-------------3R---------------------------^          ^                       |
                                                   DAC0 (loop delay, V_det) +                       |
                                    low-frequency path (out and 3 delayed taps) +                       |
     DAC1 (NRZ, cascoded, complementary) <------------------------------------------------------------+

 out --> gorq_qcal --> cal, vdet, quencha, quenchb, kicka, kickb, qa[5:0], qb[5:0]
```

## Ports

The modulator core (`gorq_core`) and the calibration logic (`gorq_qcal`) are delivered as
separate blocks. The logic's outputs drive the core's pins of the same names, and its
`cmp` input takes the core's `out`.

| Port | Block | Direction | Function |
|---|---|---|---|
| vdd, vss | core | supply | 1.62 to 1.98 V |
| inp, inn | core | input | differential input, common mode vdd/2, 1 Vpp differential full scale |
| clk | both | input | 80 MHz sampling clock |
| out | core | output | bitstream, retimed by one clock, 1 for a positive input |
| vcm | core | output | vdd/2 reference |
| t[6:0] | core | input | capacitor trim, shared by both resonators, set per part |
| f[4:0] | core | input | full-scale trim, 47% to 144% of the nominal DAC current in steps of 3.1% |
| cal | core, logic out | input | calibration: parks A's input, splits DAC1 equally to both sides, holds DAC0 static |
| vdet | core, logic out | input | sign of DAC0's static level (V_det) in calibration |
| quencha, quenchb | core, logic out | input | reset switch across each C1 of resonator A or B |
| kicka, kickb | core, logic out | input | one-cycle kick into resonator A or B |
| qa[5:0], qb[5:0] | core, logic out | input | Q codes of resonators A and B |
| rst_n | logic | input | asynchronous reset, active low |
| start | logic | input | one-cycle pulse that starts a calibration |
| busy, done, fail | logic | output | calibration running, finished, and failed (code 0 rang or code 63 stayed quiet; both codes are then 0) |

## Operating conditions

| Parameter | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| clock | 80 MHz, edges of 100 ps or faster |
| input common mode | vdd/2, driven through 50 Ohm a side or less |
| full scale | 1 Vpp differential (0 dBFS is a 0.5 V peak sine) |
| signal band | 20 MHz +- 100 kHz |
| supply power while converting | 17.05 mW at 1.8 V, 27 C, typical |
| calibration time | 9,454 clock cycles (118 us) for both searches |

## Start-up

After the supply and the clock are up, the part is trimmed and calibrated in this order:

1. The capacitor trim `t` and the full-scale trim `f` are applied. Both are static per
   part. The benches choose them per corner from a sweep (`scripts/trim.tcl`,
   `scripts/fullscale.tcl`); a production part takes them from its own test.
2. `start` is pulsed, at least 2 us after the supply is within its range, because the
   DAC's filtered gate lines settle to 2 mV within 1.6 us at ss (a supply ramp of the bias
   and the DAC alone). `gorq_qcal` raises `cal` and searches A (B quenched), then B (A
   quenched at its result). Each search tries code 0 and then six codes by successive
   approximation. A trial quenches the resonator for 16 cycles, kicks it for one cycle
   and counts bit transitions in the last 64 of 512 cycles (1536 at code 0). A ring of 6
   to 40 transitions counts as oscillating. The result is the lowest oscillating code
   less two.
3. `done` rises with `cal` low and both codes applied. `fail` with `done` means that
   code 0 rang or code 63 stayed quiet; both codes are then 0 and the part must not be
   used.

The trim is set before the search because the threshold moves with f0. With the codes
two below the threshold and both resonators converting, the loop filter's two pole pairs
have Q of 284 to 355 at the three corners and lie within 83 kHz of 20 MHz (resonator
bench), and within 100 kHz at every crossing of the crossed corners below.

## Performance

Every row below is a row of `signoff/gorq.toml` (the specification's rows and the
project's own), from `bash .ci/run` in a clean clone of commit 970cb57 on 2026-12-22 with
an empty HOME, unless the row says otherwise. Corners are tt_1v80_27c (typical, 1.8 V,
27 C), ss_1v62_0c (slow, 1.62 V, 0 C, passives high) and ff_1v98_85c (fast, 1.98 V, 85 C,
passives low). Margin is the distance from the worst value to the limit. "Extracted"
means that both resonators were simulated from the drawn resonator's extraction; every
other block is its schematic with estimated wire loads. The model takes every parameter
from block runs at the same corner (doc/parameters.md).

| Row | Condition | Limit | Worst | Corner | Margin | Source |
|---|---|---|---|---|---|---|
| Recovered -6 dBFS tone magnitude, typical | 400 cycles, last 256 demodulated | within 1 dB | +0.05 dB | tt | 0.95 dB | transistors, extracted |
| Recovered -6 dBFS tone magnitude | as above, every corner | within 1 dB | -0.11 dB | ff | 0.89 dB | transistors, extracted |
| Supply power while converting | 1.8 V, 27 C, typical | at most 20 mW | 17.01 mW | tt | 2.99 mW | transistors, extracted |
| Model minus transistors, recovered magnitude | same stimulus, codes and trims | within 0.5 dB | +0.20 dB | ss | 0.30 dB | model against transistors |
| Resonator Q after calibration | lowest of the loop filter's two pairs, fitted together in conversion, both resonators at their codes | at least 100 | 284 | tt | 184 | extracted |
| Right-half-plane poles after calibration | as above, both pairs | 0 | 0 | all | | extracted |
| Centre frequency after trim | each pair minus 20 MHz, as above | within 100 kHz | -82.8 kHz | ss | 17.2 kHz | extracted |
| Samples with a stable code of Q 100 or more | 40 mismatch samples, ss | at least 0.95 | 1 (40 of 40) | ss | | extracted |
| Opamp phase margin in its network | Q bank off | at least 55 deg | 59.6 deg | ff | 4.6 deg | extracted |
| CM feedback phase margin in the network | Q bank off | at least 55 deg | 66.4 deg | ff | 11.4 deg | extracted |
| Bias start-up | supply ramp of 200 ns | at most 2 us | 0.61 us | ss | 1.39 us | schematic bias, extracted resonators |
| Peak SNDR in 200 kHz | amplitude sweep, 16384 cycles a level, each record from rest | at least 60 dB | 71.5 dB | ss | 11.5 dB | model |
| DR in 200 kHz | thermal noise estimated from .noise | at least 80 dB | 69.6 dB | ss | missed by 10.4 dB (pending) | model |
| DR in 200 kHz, stretch | as above | at least 85 dB | 69.6 dB | ss | stretch, not met | model |
| Model calibration code minus the sweep's threshold less two | worst of A and B | within 2 codes | -1 | ss | 1 code | model against a schematic-level sweep of the extracted resonators |
| Calibration logic bench failures | 28 cases on the model | 0 | 0 | one run | | RTL and model |
| Outputs unknown after reset | Icarus | 0 | 0 | one run | | RTL |
| Routing and DRC violations of the logic | stock flow, sky130hd | 0 | 0 | one run | | layout |
| Worst slack, slow library, 5% derate | routed, extracted RC | at least 0 | 0.635 ns (hold) | ss_100C_1v60 | 0.635 ns | layout |
| Worst slack, fast library, 5% derate | as above | at least 0 | 0.128 ns (hold) | ff_n40C_1v95 | 0.128 ns | layout |
| Resonator outputs settled after a supply ramp in calibration | within 20 mV of the common mode | at most 2 us | 0.49 us | ss | 1.51 us | schematic bias, extracted resonators |
| Full-scale trim codes to the nearer end | chosen code | at least 2 | 8 | ff | 6 codes | schematic |
| Comparator and SR latch decision | 1 mV, from the clock edge | at most 3 ns | 1.65 ns | ss | 1.35 ns | schematic |
| Largest 1/Q step up to the threshold | adjacent Q codes | at most 0.0025 | 0.00233 | tt | 0.00017 | extracted |
| 1/Q falls at every step up to the threshold | | 1 | 1 | all | | extracted |
| Ring after a one-cycle kick, end of a 2 us record over its start | each resonator kicked in turn, clock held, both at their codes | at most 1 | 0.811 | ss | 0.189 | extracted |
| Bit transitions in calibration at code 0, no kick | 24 cycles | 0 | 0 | all | | transistors, extracted |
| Bit transitions 32 to 60 cycles after a kick at code 0 | 28 cycles | 0 | 0 | all | | transistors, extracted |
| Share of ones at -60 dBFS, model | last 256 of 1024 decisions from rest, thermal noise off | 0.4 to 0.6 | 0.480 | tt | 0.080 | model |
| Share of ones at -60 dBFS, transistors | last 256 of 320 decisions after the calibration (make lowlevel on commit 2f4bfea, doc/records.md) | 0.4 to 0.6 | 0.531 | tt, ff | 0.069 | transistors, extracted; outside CI |

The DR row is not met: 73.6, 69.6 and 70.3 dB at tt, ss and ff, with peak SNDR of 74.5,
71.5 and 72.9 dB at -6, -8 and -10 dBFS (73.7, 70.7 and 67.7 dB before the capacitor array
was redrawn, CI of 2f4bfea). One sweep per corner moves by several dB with the noise seed:
on the tree before the redrawn array the means over seeds 1 to 3 were 75.1, 69.7 and
70.8 dB, against 75.3, 69.2 and 73.1 dB before the neutralizer (design notes, resonator);
they were not run again on the redrawn array. The model
starts every record from rest, as the chip starts after its calibration. The
low-frequency path ends the loop's latch at DC (the share of ones at -60 dBFS is near one
half on transistors and in the model) and costs the peak's level: its limit cycle near
7 MHz takes A and B to 0.74 V at low levels (design notes, model and dynamic range). The
block runs read 58 to 61 nV/rtHz of thermal noise at the input against the
architecture's budget of 44: opamp A 40 to 42, the network 33 to 35, the DAC 22 to 23 and
the input 11.4 to 11.9. The thermal noise is an estimate from `.noise` of each block at the
corner (ngspice has no periodic noise analysis and its devices are silent in transient),
injected into the model as white noise at the input. With the thermal noise off the
model's DR is 76.7, 73.6 and 74.0 dB.

The crossed corners of `signoff/gorq_crossed.toml` (short benches at nine crossings of
process, supply, temperature and passives) hold. After calibration both pole pairs lie
within 100 kHz of 20 MHz at every crossing of 1.62 and 1.98 V with 0 and 85 C on typical,
slow and fast transistors with their own passives and at four crossings with the other
passives, with Q of 211 to 615 and no right-half-plane pole; the trim uses codes 7 to 120
(resonator bench at each crossing, 2026-12-22, table in `doc/design_notes.md`). At ss 1.62 V 0 C
with high passives a trim step is 110 to 160 kHz after calibration and the two pairs are
about 50 kHz apart; the f0 row keeps 17 to 58 kHz of margin at the slow crossings with high passives. Over
mismatch the pairs spread further: in six samples at ss 1.62 V 0 C three missed the f0 row
(worst -119.0 kHz) while Q and stability held (doc/records.md); the shared trim does not
centre both resonators over mismatch at the slow corner. The drawn
resonator alone (`signoff/gorq_resonator.toml`) passes DRC, LVS and its trim-reach rows.

## Curves

1/Q against the Q code in calibration mode at the final trim, both resonators at the three
corners (model bench block runs of the CI run above). The oscillation threshold is the
first code below zero.

![Q against code](q_code.png)

Output spectrum of the model at tt for a -7 dBFS tone (the sweep's peak) a few bins off fs/4, 65536 cycles,
4-term Blackman-Harris window, and SNDR in 200 kHz against the input level (`make
model_sweep` on the tt parameter file of the CI run above: peak 74.2 dB at -7 dBFS, DR
73.7 dB in that longer sweep). The tables are in `doc/data/` and `doc/figures.tcl` draws
the plots (`make figures`).

![Spectrum](spectrum.png)

![SNDR against level](sndr.png)

The drawn resonator, 457 x 683 um: opamp, capacitor array with its trim, Q bank, network
resistors and switches. Both resonators of the modulator are instances of it.

![Drawn resonator](layout.png)
