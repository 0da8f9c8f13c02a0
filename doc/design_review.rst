Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each row is a fault they could show, with its failing case, the fix taken into
the plan and the test or run that covers it. A second reading of the plan
added rows S1 to S3, the review of the first landing rows V1 to V10, and the
review of the third landing and a reading of its dynamic-range plan rows W1 to W7
and X1 to X5, a reading of both resonators together in conversion row Y1, and a reading of the trim at 85 C row Y2. The
status column says what has been run so far; a run named there is the one that
made the figure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With Rin = R1, resonator A passes the 1-bit DAC's shaped noise at unity gain near DC and fs/2; at -6 dBFS A peaks near 0.9 V per side against a 0.25 V swing, and B at several times that.
     - blocks
     - State scaling Rin : R1 = 4 : 1 with the network at the R/2 level. B's input gets one more unit (3R) to bring its peak near A's.
     - converts prints each resonator's peak output per side at every corner.
     - partly: at -6 dBFS A peaks at 0.24 to 0.27 V per side, up to 20 mV over the 0.25 V budget, and B at 0.19 to 0.24 V; the amplitude rows still hold at every corner (signoff sim, commit edf1bb3, 2026-12-19)
   * - R2
     - The Q code was searched before the trim, so the threshold moved by up to 10 codes once the trim pulled f0 to 20 MHz, and an untrimmed ring fell outside a 5% detector window.
     - blocks
     - Trim pins are applied before the search, and every bench iterates trim and Q search until the trim moves by at most one LSB.
     - resonator bench (threshold before and after the last trim, iteration count) and the trim search in converts.
     - met: one iteration at every corner, threshold before and after the last trim equal; resonator_f0 -34 to +24 kHz (signoff sim, commit edf1bb3, 2026-12-19)
   * - R3
     - With both resonators in the sum during calibration, a kick on A drives B at its resonance and every code with Q above about 30 reads as oscillating.
     - blocks
     - cal parks both resonators' inputs at vcm; each resonator has its own code and is searched alone.
     - The logic bench around the model (thresholds 0, 1, 2, 31, 62, 63 and none on each resonator); the calibration row; the d_cosim runs (doc/records.md).
     - met on the model: each resonator is searched alone; logic bench 0 failures of 28 cases, calibration row 0, -1 and 0 codes at tt, ss and ff (clean-clone CI of commit 1bdaed7, 2026-12-20); the transistor runs are in doc/records.md
   * - R4
     - The envelope exponent was twice too large, a full DAC1 kick saturated A, and a long quench left the last trial's ring in place.
     - blocks
     - A small one-cycle kick branch with K near 1.3 set by unit ratios, a reset switch across each C1, N and the window chosen on the model.
     - The model's detector sweep (make qcal_sweep, doc/calibration.md) and its calibration runs over offsets; the calibration row.
     - met on the model: kicks of 48 and 64 units give a kick-to-threshold ratio near 1.3, and with a 512-cycle watch the search lands within one code of the sweep's threshold less two over plus and minus 10.5 mV of offset at tt (scripts/model.tcl cal, 2026-12-20); the quench is 16 cycles
   * - R5
     - The search never tried code 0, so "two below" wrapped to 63 or gave 62, both right-half-plane codes, and done rose anyway.
     - blocks
     - Saturate at 0, trial at code 0, fail when code 0 oscillates or code 63 does not, release with codes at 0.
     - Logic bench cases with thresholds at 0, 1, 2, 62, 63 and never; the planted fault result_no_saturation.
     - met: all cases pass, and the planted wrap of the result to 63 is caught by the logic bench (signoff sim logic on a patched copy, 6 failures, 2026-12-20)
   * - R6
     - The recovered magnitude reads +0.91 dB high from the NRZ pulse's fs/4 content, and full scale follows the constant-gm bias by -1.9 to +2.7 dB over corners.
     - blocks
     - DAC1 of 69.4 uA per side and a 4-bit full-scale trim set per corner from a DC run of DAC1 against Rin.
     - converts and converts_typical at every corner.
     - met: amplitude error -0.17 to -0.11 dB at the three corners, full-scale codes 8, 14 and 1 (signoff sim, commit edf1bb3, 2026-12-19)
   * - R7
     - A one-polarity DAC1 moves the virtual-ground common mode by about 120 mV, and a dumped DAC in calibration moves GBW and the threshold.
     - blocks
     - DAC1 is complementary, and in calibration its current is split equally to both sides.
     - converts prints the virtual-ground common mode in conversion and in calibration at every corner.
     - met: virtual-ground common mode within 15 mV of vdd/2 in conversion and in calibration at every corner (signoff sim, commit edf1bb3, 2026-12-19)
   * - R8
     - One shared Q code leaves the resonator that did not oscillate first below Q = 100 in a third to a half of dies.
     - blocks
     - One 6-bit code per resonator (qa, qb), searched in turn; unit R about 3 um wide.
     - converts searches and sets qa and qb separately; make mismatch calibrates both over mismatch.
     - met over mismatch on the extracted resonators: in 10 of 10 samples at ss_1v62_0c both codes were found (qa 49 to 55, qb 45 to 50) and the lower Q was 245 to 520 (make mismatch, commit c026730, 2026-12-20, doc/records.md). B sat 88 to 172 kHz above A, which the shared trim does not correct
   * - R9
     - The trim range was off-centre and stopped at its end at the fast corner, 430 kHz high.
     - blocks
     - Fixed part 0.62 C, LSB 0.52% of C, range 0.62 C to 1.28 C.
     - resonator_f0 at every corner.
     - met: trim codes 17 to 110 of 127 over the corners, resonator_f0 within 35 kHz (signoff sim, commit edf1bb3, 2026-12-19)
   * - R10
     - The noise budget left out R2 and the opamp's noise gain, so the thermal DR is 85.7 dB, not 94 dB.
     - loses margin
     - Budget rewritten with a 1.7 nV/rtHz opamp.
     - Model DR row with .noise at every corner.
     - measured, missed: the block runs read 73 to 85 nV/rtHz against the rewritten budget's 41 (DAC 48 to 65, opamp 39 to 41), and the model's DR is 72.3 to 78.2 dB against 80 (clean-clone CI of commit 1bdaed7, 2026-12-20); pending
   * - R11
     - With the scaled network 1/Q at code 0 is only 0.018 to 0.025, so three sigma of mismatch pushes the threshold to code 0.
     - loses margin
     - A fixed damping resistor Rd of about 25 R1 centres the threshold at codes 15 to 45.
     - resonator bench prints the threshold code at every corner; yield row at the slow corner.
     - met on the schematic with Rd: threshold codes 33, 39 and 35 at tt, ss and ff; 36 to 42 over 40 mismatch samples at ss with found = 1 in all (signoff sim, commit edf1bb3, 2026-12-19). On the extracted resonator the parasitics take Rd's place and Rd is removed; see V9 and the yield row.
   * - S1
     - At 1.62 V, slow, 0 C the opamp outputs can sit at 0 V after the supply rises, with both input pairs off, and a CMFB on the first-stage loads cannot recover; benches that start from a solved operating point would not see it.
     - blocks
     - Parking opens the inputs and joins each pair of input resistors, so vcm carries no park current; a 40 uA pull-up on each opamp output lifts the outputs when the input pair is off.
     - startup bench: supply ramp from 0 V with the whole modulator in calibration; row startup_outputs (project row, at most 2 us).
     - held, fixed: before the fix the outputs ended 70 mV from a collapsed vcm of 0.07 V at ss_1v62_0c; after it they settle in 0.43 to 0.55 us (signoff sim, commit edf1bb3, 2026-12-19)
   * - S2
     - A strongly oscillating trial saturates, its ring slows to about 17 MHz and gives fewer transitions than a 10% window around fs/4 accepts, so the search reads it as stable and fails.
     - blocks
     - The detector accepts sustained toggling down to about half the nominal rate, and the model's calibration bench includes the frequency drop at saturation.
     - The model limits a clipped ring and slows it with its amplitude; the logic bench's thresholds at 1 and 2 make every code above them saturate.
     - closed: the detector counts 6 to 40 transitions in the last 64 cycles (down to about a fifth of the fs/4 rate, because the model's saturated rings slow to 16 MHz and below), and the logic bench passes its 28 cases (signoff sim logic, 2026-12-20)
   * - S3
     - Comparator and opamp offsets add to V_det, so the detection ratio K is not set by units and the result can land several codes low.
     - blocks
     - V_det of several times the three-sigma total offset with the kick scaled to match, or each trial run with both signs of V_det; the model's calibration bench includes the offset.
     - The logic bench's cases at plus and minus 10.5 mV; the model's calibration over offsets.
     - closed: V_det is 12 units (48 mV differential at tt) against 9.5 mV of three-sigma comparator offset, and the model's code moves by at most one code between -10.5 and +10.5 mV at tt (scripts/model.tcl cal, 2026-12-20); the logic bench passes its offset cases
   * - V1
     - 246 res_high_po units were 3 um wide, a width the kit cannot draw, so LVS would miss every one by 5%.
     - blocks
     - Every unit is 2.85 um wide and 16.3 um long (2.000 kOhm at tt, as before).
     - Every row at the three corners; LVS of the drawn resonator.
     - met: LVS of the drawn resonator matches (signoff run signoff/gorq_resonator.toml, 2026-12-20); resonator rows on the schematic met at the three corners (signoff sim resonator, 2026-12-20)
   * - V2
     - The upper trim bits, the opamp's CM lag and the vcm decoupling were single MIMs of 36 to 51 um, beyond the kit's 30 um generator.
     - blocks
     - Unit MIMs of at most 30 um, each its own instance: 12.72 um units in the capacitor array, 22.5 um plates for the CM lag, 20 um plates for the decoupling.
     - DRC of the drawn resonator.
     - met: zero DRC errors in KLayout and Magic (signoff run signoff/gorq_resonator.toml, 2026-12-20)
   * - V3
     - The loopgain bench biased the opamp from an ideal 20 uA, against 15.8 and 32.3 uA from gorq_bias at ss and ff.
     - loses margin
     - The opamp is biased from gorq_bias in the bench.
     - opamp_pm and cmfb_pm at every corner.
     - met: see V4
   * - V4
     - The loopgain bench kept its own copy of the network, so it could never measure the drawn resonator.
     - blocks
     - The bench moves the opamp's output devices and Miller capacitors onto probe nets in the resonator's own netlist, schematic or extracted, and keeps the CM sense resistors on the network side.
     - opamp_pm and cmfb_pm on the extracted resonator.
     - met on the extracted resonator: PM 58.1 to 61.9 deg, CM PM 66.4 to 75.6 deg at the three corners, 8 merged devices moved (clean-clone CI of commit eb6ba5f, 2026-12-20); on the first Q-bank layout at tt the unmerged netlist (114 devices moved) and the merged one both gave 59.0 deg
   * - V5
     - The full-scale trim had no code to spare at two crossings: 122% needed at ff 1.62 V 0 C with high passives, 70.5% at ss 1.98 V 85 C with low passives.
     - loses margin
     - A fifth trim bit: 47% to 144% in steps of 3.1%.
     - Rows full_scale_margin_fast_cold and full_scale_margin_slow_hot of signoff/gorq_crossed.toml; project row full_scale_margin at the locked corners.
     - met: codes 24 and 8 of 31 at the two crossings, 8 to 16 at the locked corners (make crossed and signoff sim fullscale, 2026-12-20)
   * - V6
     - At ss one trim step is about 145 kHz, so the best code could sit 72 kHz off before layout parasitics.
     - loses margin
     - Report the worst extracted f0 offset; a finer low-end step if its margin falls under 20 kHz.
     - resonator_f0 on the extracted resonator.
     - met on the extracted resonator: f0 offsets -26.7 to +59.6 kHz at the three corners, so 40 kHz of margin at worst and no finer step needed (clean-clone CI of commit eb6ba5f, 2026-12-20). The trim lands on code 1 of 127 at ss_1v62_0c and runs out at the crossing ff 1.98 V 85 C with high passives (-687 kHz at code 0, make crossed), which is pending
   * - V7
     - DAC0 follows the flop in calibration too, so the comparator settles into 1,1,0,0, which reads as fs/4 toggling at every code.
     - blocks
     - DAC0 held static in calibration at a level the logic sets.
     - The calidle bench at every corner (rows calibration_idle and calibration_kicked); the logic bench and the d_cosim runs.
     - met: in calibration at code 0 the bit holds still with no kick and 32 to 60 cycles after a kick, at the three corners (rows calibration_idle and calibration_kicked, clean-clone CI of commit 1bdaed7, 2026-12-20)
   * - V8
     - The chip searches in calibration but converts in conversion, and the rows read Q in conversion at a code found in conversion.
     - loses margin
     - Rows read as the chip works: code from calibration, Q and f0 in conversion. The measured gap had the other sign: parked, B unloaded A and A's calibration threshold sat 3 to 5 codes below its conversion threshold, with Q of 92 to 132 at the chosen code. B is now quenched, not parked, while A is searched, and A is quenched while B is searched (pins quencha and quenchb).
     - resonator rows; the resonator bench prints both thresholds and Q in both modes.
     - met on the extracted resonator: calibration thresholds 43, 54 and 38 against conversion thresholds 44, 55 and 39 at tt, ss and ff; Q in conversion at the calibration code 157, 219 and 182 (clean-clone CI of commit eb6ba5f, 2026-12-20)
   * - V9
     - C2's bottom plates sat on the R2-C2 midpoint, where about 200 fF of extracted plate capacitance would add about 0.01 to 1/Q.
     - loses margin
     - C2 and its trim bits have their bottom plates on the virtual ground or the switch side, in the schematic and the layout.
     - Threshold codes of the extracted resonator at each corner.
     - done; the extracted thresholds were 53, 63 and 51 at tt, ss and ff with the damping resistor Rd, because the drawn resonator added about 0.04 to 1/Q in all, more than C2's plates alone. With Rd removed and the compact Q bank they are 43, 54 and 38 (clean-clone CI of commit eb6ba5f, 2026-12-20)
   * - V10
     - The d_cosim calibration would run 2.5 to 2.7 hours on the schematic, twice that with both signs of V_det.
     - loses margin
     - Choose the detection scheme first, then one job per resonator and corner.
     - The recorded d_cosim runs.
     - partly: the detection scheme is fixed first (static V_det of 12 units), but the watch grew to 512 cycles (1536 at code 0), so a search is 4,727 cycles. The d_cosim bench runs chosen trials on transistors and answers the others from the sweep, in jobs of three trials (about 1,600 cycles, 2.4 CPU-hours) each within three hours. All six of A's successive-approximation trials ran on transistors at tt and ss and agreed with the sweep; ff, B and the trials at code 0 did not complete (make cosim, 2026-12-20, doc/records.md)

   * - W1
     - The resonators' f0 is read three ways with three answers: converts at A's and B's codes in conversion, the resonator bench on a deck that loads A unlike the core, and the model's file. At ss the file has A at -51 and B at -83 kHz, which costs the model's DR several dB.
     - blocks (DR)
     - One definition of each resonator's f0 (in the core, in conversion, at the calibrated codes) for the trim search, the f0 row, converts and the model, with both within 30 kHz of 20 MHz.
     - f0 of A and B printed by converts and the model bench at every corner; resonator_f0.
     - open
   * - W2
     - The trim sits at code 1 or 2 of 127 at ss, where its step is coarsest, and runs out at ff 1.98 V 85 C with high passives (-687 kHz at code 0).
     - blocks
     - Re-centre the trim on the extracted resonator at its calibrated code.
     - Trim code at every corner and crossing; resonator_f0_fast_hot_high.
     - open
   * - W3
     - Input noise 85 nV/rtHz at ss against a budget of 41: DAC 65 (79% from the bias and the DAC's reference and cascode-bias mirrors), opamp A 41, network 34, input 11.8.
     - blocks (DR)
     - Low-pass every DAC gate line and raise the reference current; scale the states to the opamps' swing; more gm in A's input pair.
     - Each noise group printed by the model bench at every corner; dr.
     - partly: every DAC gate line has a 30 kOhm and 1.5 to 2.3 pF filter, and the DAC gives 22.7, 22.8 and 21.7 nV/rtHz at tt, ss and ff, 57.0, 59.1 and 58.5 in all (signoff sim model on the filtered tree, 2026-12-21). Scaling and opamp A are open
   * - W4
     - At ss the SNDR peaks at -4 dBFS and collapses at -2 dBFS, where B reaches the model's limit.
     - loses margin
     - Scale B's input (and A's) so that neither limits before -2 dBFS.
     - The model bench prints the level of peak SNDR and both resonators' peaks there.
     - open: the peak is at -5, -4 and -3 dBFS at tt, ss and ff. A longer B leg with a matching sum weight took B off the limit in the model but the loop still overloaded at -3 dBFS at ss (design notes)
   * - W5
     - At low input the loop latches at DC: 19% ones at -60 dBFS on transistors at tt, in runs of 20 to 40 zeros.
     - blocks (DR, low-level signals)
     - Make the loop stable at low frequencies without moving the fs/4 coefficients.
     - A transistor bench at a low level (share of ones); the model's sweep with the thermal noise off.
     - closed: the model now starts its records from rest, where it latches as the transistors do, and the low-frequency path gorq_lfdac ends the latch. Share of ones in the last 256 decisions at -60 dBFS: transistors 0.504, 0.520 and 0.477 at tt, ss and ff, longest run 6 (make lowlevel after the calibration, 2026-12-21; 0.199, 0.086 and 0.172 before); model (thermal noise off) 0.512, 0.543 and 0.496, project row model_low_level at every corner with the planted fault lfdac_sides_swapped caught (0 at tt). The path moves the model's DR from rest by -2.2, -0.5 and -3.8 dB at tt, ss and ff (design notes)
   * - W6
     - The calibration on transistors by d_cosim is incomplete: B's trials were answered by the bench and ended 1 and 2 codes off the sweep, and nothing ran at ff or at code 0.
     - blocks (specification)
     - Every trial of both searches on transistors at least once at one corner; find the fault in the answered trials.
     - Recorded make cosim.
     - open
   * - W7
     - The mismatch record predates B's extra C1.
     - loses margin
     - Re-run make mismatch on the final circuit with B's margin to code 63.
     - Recorded make mismatch.
     - open
   * - X1
     - The 7-bit trim cannot place f0 within 30 kHz: its step is 170 kHz at code 0 and 80 kHz at code 127, and the design notes' 30 kHz a code was wrong.
     - blocks (DR)
     - A fine trim for each resonator beside the shared trim, whose range is re-centred.
     - f0 of A and B at every corner; trim and fine-trim codes.
     - open
   * - X2
     - Scaling Rin down by 1.4 takes A past the model's limit, and at ss the clock-to-DAC delay already takes 1.23 ns of the 1.25 ns that the loop-delay budget leaves.
     - loses margin
     - A scale factor of 1.2 to 1.3 chosen at ff; DAC1's switch drivers scaled with its switches.
     - Level of peak SNDR, peaks of A and B, dac1_delay_s.
     - open: dac1_delay_s is printed by the model bench (0.74, 1.23 and 0.58 ns at tt, ss and ff, unchanged by the DAC filters)
   * - X3
     - After scaling, opamp A still gives about 29 nV/rtHz; 22 needs 1.75 times the pair's gm, which from current alone costs power and phase margin.
     - blocks (PM)
     - Width and current up together and the Miller capacitor to about 0.95 pF.
     - opamp_pm, cmfb_pm, threshold codes, power.
     - open
   * - X4
     - A first-order DC path, or sum paths high-passed far below 20 MHz, leave the loop gain positive over several MHz, and a path larger than V_det would make code 0 ring in calibration.
     - blocks (low levels, calibration)
     - A path from an FIR of the bit with nulls at fs/4 and fs/2, held at zero in calibration.
     - The low-level bench; the model's noise rise with the thermal noise off; calibration rows.
     - closed: built as resistors from NOR drivers, all low in calibration (gorq_lfdac, -13.4, -11.1 and -16.2 uA a side); a discrete-time equivalent keeps every real pole inside the unit circle up to a quantizer gain of 30, and a complex pair at 4 to 8 MHz, 12 MHz from the band, sets the limit cycle the transistors show; calidle rows met at the three corners, 0 idle and 0 kicked transitions (signoff sim calidle on the tree with the path)
   * - X5
     - Even a perfect filter leaves the DAC's output devices at about 30 nV/rtHz at ss.
     - loses margin
     - DAC budgeted at 25 nV/rtHz, total at 44.
     - DAC noise group at every corner; dr.
     - met for the DAC: 22.8 nV/rtHz at ss, with 20.7 from the DAC1 units themselves (signoff sim model on the filtered tree, 2026-12-21)
   * - Y1
     - After calibration the two resonators together had a right-half-plane pair at every corner.
     - blocks
     - Neutralizer in gorq_sum against B driving A's outputs; B's extra C1 at 3.7 um.
     - resonator_q, resonator_rhp, resonator_f0 (both pairs fitted), kick_decay
     - met (CI of 2f4bfea)
   * - Y2
     - At 85 C the trim ran out on slow transistors; one step across a carry moved both pairs 300 kHz.
     - blocks
     - Trim bits grouped over their switches; smaller fixed units; each trim code calibrated first.
     - Crossed resonator rows, three crossings.
     - met (CI of 970cb57)
