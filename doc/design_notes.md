# Design notes

Each entry is a design failure met on the way, with its cause and the fix. Figures
name the bench and corner that showed them.

## Opamp

- **PMOS threshold at long L.** At L of 0.35 um and more, pfet_01v8 has a threshold
  near 1.0 V, so the first-stage loads pulled their drains to 0.33 V and put the input
  pair in triode. Every PMOS in the opamp is now pfet_01v8_lvt.
- **CMFB headroom.** A PMOS CMFB pair with its gates at vcm had no headroom at 1.62 V,
  its tail went into triode and the outputs sat 0.2 V high. The pair is now NMOS LVT
  with a PMOS current source.
- **Outputs latched low.** With that PMOS source equal to the CMFB tail, the
  ss_1v62_0c operating point settled with both outputs at 0.05 V. The source is now
  0.7 of the tail, so the output sinks turn fully off while the outputs sit low.
- **Sense resistor to vcm.** A resistor from the CM sense node to vcm, meant to lower
  the CM gain, loaded the vcm divider at power-up and latched the outputs near 0 V.
  It was replaced by an R-C lag network to vss.
- **CM phase margin.** 20 kOhm sense resistors put a pole near 160 MHz and gave only
  35 to 52 degrees of CM margin. They are now 5 kOhm. Raising the first-stage load
  resistors for gain then put a pole near 66 MHz against the load gates, which
  0.15 pF across each resistor removed.
- **Loop break.** A probe at the opamp pins does not break the internal CMFB loop, so
  the first CM loop gain read -22 dB, and capacitors across the sense resistors later
  escaped the break and showed a false 80 degrees. The loopgain bench now cancels the
  sense resistors with replicas and redraws them on the network side of the probe,
  and the capacitors were removed.
- **Opamp damping in the network.** The first opamp added 0.06 to 0.08 to 1/Q at
  Q code 0 and pulled f0 down 6 to 8%, so with the Q bank's range of about 0.12 no
  code reached the oscillation threshold at any corner (resonator bench, all three
  corners, threshold code 64). Its output devices ran at 0.39 V of overdrive (5.4 mS
  at 1.25 mA) and gave only 29 dB at -69 degrees at 20 MHz. Wide, long first-stage
  loads with 60 kOhm resistors, a wider output device (0.29 V of overdrive, 8.4 mS)
  and a longer input pair give 31 dB at -90 degrees, and the opamp's share of 1/Q is
  now 0.001 to 0.018. A smaller Miller capacitor raised GBW but also raised 1/Q,
  because it removed lag at 20 MHz, so it stays at 0.55 pF.
- **CM loop at ss.** The slower first-stage common-mode node (about 2.5 MHz) left
  17 dB of CM loop gain at -180 degrees at ss_1v62_0c. The capacitors across the
  first-stage resistors went from 0.15 to 0.5 pF.
- **Dead state with joined inputs.** With the parked inputs joined, the virtual
  grounds follow the outputs down, so both the input pair and the sinks driven by the
  common-mode loop are off. A 40 uA PMOS pull-up on each output fixes it, and the
  sinks absorb it in normal operation. The common-mode diode went from W = 2 to 2.6
  to bring the outputs back within 10 mV of vcm.
- **Gain figure.** The first DC gain was read from the voltage-injection run (51 dB),
  which is not the loaded gain. It is now the loop gain over the network's feedback
  factor, 39 to 42 dB.

## Resonator

- **Trim and park switches at slow corner.** Regular-threshold transmission gates at
  mid-supply measured 660 Ohm at tt but 5.1 kOhm at ss_1v62_0c (W = 10/20), and in
  series with the trim capacitors they pulled Q down to 5. Every mid-supply switch
  now uses nfet_01v8_lvt and pfet_01v8_lvt, which give about 670 Ohm at ss for the
  same widths.
- **Damping from the trim switches.** The series resistance of a trim switch damps the
  resonator by about 2 w0 tau times the switched share of C, 0.025 in 1/Q at ss at
  mid-trim with tau = 0.5 ns. Switch width now follows the bit (tau near 0.2 ns at
  ss), and the PMOS is 1/8 of the NMOS, which cut the load on vg from 1.9 to 1.1 pF.
- **Q-bank steps at 20 MHz.** The bank's steps were uniform at DC, but the MSB step at
  20 MHz was 4.2e-3 in 1/Q (1/240), because always-on transmission-gate dummies put
  about 70 fF on each ladder node and delayed the low bits by up to 0.07 rad. A step
  in that delay moves 1/Q as much as a step in conductance. The dummies are now NMOS
  only, and 200, 100 and 50 fF on the three upper legs equalise the delays.
- **Q-bank load on the opposite output.** Inside the resonator the bank's steps were
  up to 3.4e-3 to 3.7e-3 in 1/Q (1/400 is the limit), bit 0 did almost nothing and
  1/Q was not monotonic, although the bank alone was linear within 1%. Probes at the
  bank's pins showed why: the transfer into vg was linear (2.15 uS a code), but the
  R-2R ladder drew 0 to 350 uS from the opposite output depending on the code, and
  every 100 uS there adds about 1.35e-3 to 1/Q at 20 MHz. A 4k ladder halves the load
  swing, and dummy legs on bits 0 to 4, switched on while their bit is off, put back
  the load that the low bits drop at each carry. The largest step is now 2.16e-3 to
  2.19e-3 and 1/Q falls at every code (resonator bench, all three corners).
- **Ladder delay against its impedance.** An 8k ladder cut the load fourfold, but its
  RC spread the bit phases by 0.38 rad at 20 MHz and gave a 4.65e-3 step at code 15 to
  16. The 4k ladder spreads them by 0.14 rad and needs no lag capacitors.
- **Resonance on a sweep's tail.** When the resonance lay outside a narrow sweep, the
  Q measurement returned a point on the tail (Q of -0.17). The search now fits the
  pole of 1/H and widens the sweep when the fit falls outside it.
- **Parked inputs latched every output low.** In calibration the input resistors were
  first tied to vcm, a 15 kOhm divider shared by four resonator sides. The park paths
  pulled vcm down to the virtual grounds, and a state with vcm at 0.07 V and every
  opamp output near 0 V was stable: the startup bench at ss_1v62_0c (cal high from
  power-up) ended with the outputs 70 mV from a collapsed vcm. Parking now opens the
  inputs and joins the outer ends of each resonator's two input resistors, which
  leaves the differential network unchanged and draws nothing from vcm. The same
  bench then had every output within 20 mV of vcm 0.64 us after the ramp began.
- **Coupled search.** The sum network couples the two resonators. A first converts
  search ran A's threshold with B at an unstable code, and B's growing ring read as a
  right-half-plane pair in A, so both codes landed at 12 with Q of -3400. The search
  now runs A with B at code 0 and B with A at its result, as the calibration does.

- **Calibration threshold below the conversion threshold.** With both resonators parked in
  calibration, B's input no longer loaded A's outputs, and A's threshold in calibration sat
  3 to 5 codes below its threshold in conversion (29 against 34 at tt, 34 against 38 at ss,
  30 against 35 at ff). At the code two below it, A's Q in conversion was only 92 to 132.
  B is now never parked. It is quenched while A is searched, which holds its virtual grounds
  as its opamp would, and the gap fell to 1 to 3 codes, with Q of 166 to 228 at the chosen
  code (resonator bench, schematic, three corners). quench became quencha and quenchb.
- **Second pair in B's search.** With A live at its high-Q result while B was searched, A
  rang as a second pair near 20 MHz coupled through the sum network, and B's pole fit found
  no settled resonance at any corner. A is quenched while B is searched.
- **Coupled pairs in conversion.** With both resonators live at their calibrated codes the
  loop filter had one pair in the right half-plane at every corner (Q -60, -57 and -65 at
  tt, ss and ff) and the other at Q 43 to 45, although each resonator alone read Q 260 to
  410. Every bench had read one resonator with the other quenched or at code 0, and a
  single-pair fit of the two returns one stable pair. The resonator bench now fits both
  pairs together on the whole core, and the zero of A's transfer at B's own pole gives the
  coupling: 0.019 to 0.021 in units of 1/Q (2 sqrt|c| / f0), six times each resonator's own
  1/Q. The cause is the summing node's high impedance: B's outputs drive A's through its
  4 + 3 units, vB / 14k into A's output impedance. With ideal buffers in exploration decks
  at tt the coupling fell to 0.0049 with the sum fed from buffered outputs, which is B's
  input leg (B's virtual ground is about 1/35 of its output at 20 MHz, and by reciprocity
  no passive network in the leg removes it), and to 0.0012 with the leg buffered too. The mend is a neutralizer in gorq_sum from B's
  same-side output to A's output, which carries the opposite current.
  - First attempt, 7 units (the 4 + 3 in series): Q 212 and 615 at tt, both stable, but
    the pairs were 95 kHz apart and at ss -150 and -34 kHz from 20 MHz (coupling 0.0050,
    the low-frequency path's 66.5k on the summing node left 5% of the sum unneutralized).
  - Second, 7 + 1/3 units and a same-side 21 fF: coupling 0.0015 to 0.0024 and Q of 240
    to 1420 at every corner. Sweeps of ideal elements on the core (three corners, fixed
    codes) set both: the capacitor nulls the quadrature part between 20 and 24 fF, and
    the resistor is kept a little under the exact 7.36 units, because the leg's in-phase
    part changes sign from ss (+3.5e-6 in c) to ff (-4.4e-6), and a negative c splits the
    pairs in damping, which at ff's own 1/Q of 0.002 comes near the right half-plane. With
    the trim steering both pairs, no code held both within 100 kHz at ss: +48 and +103 kHz
    at trim 1, -56 and -110 at trim 2, because the trim's step there is 165 kHz, B's own
    f0 sat 28 kHz below A's and the coupling split them by another 24 kHz each way.
  - Third, B's extra C1 from one trim LSB (4.4 um) to about 0.7 (3.7 um), which lifts B
    by 20 to 45 kHz and drops B's code by one: pairs at -21 and +32 kHz (tt), -85 and -35
    (ss), -52 and -19 (ff), Q 320, 306 and 240 at the lowest, no right-half-plane pair, and
    each ring after its kick 0.72 to 0.76 of its size 1.75 us earlier (resonator bench,
    signoff sim, three corners, 2026-12-21; before the mend 3.2 to 4.0). 3.4 um gave -83 kHz
    at ss and 37 kHz at tt.
  - Every row met before stays met (CI of 2f4bfea): converts -0.29 to +0.05 dB, the
    agreement -0.20 to +0.36 dB, power 16.99 mW. The model's DR moved from 74.3, 71.5 and
    72.0 dB to 73.7, 70.7 and 67.7 dB at tt, ss and ff; over seeds 1 to 3 the means moved
    from 75.3, 69.2 and 73.1 to 75.1, 69.7 and 70.8 dB. At ff the model bench's own search
    sets A one code higher than before, which puts A near 80 kHz below 20 MHz in its file.
  - Over six mismatch samples at ss (`signoff sim signoff/gorq.toml resonator --samples 6`,
    2026-12-21) the lowest Q was 196, no pair was in the right half-plane, the coupling
    stayed within 0.0017 to 0.0027 and every ring decayed (0.65 to 0.91), but one sample's
    farther pair sat 101.7 kHz below 20 MHz. At ss the trim's step is 165 kHz, so with two
    pairs 40 to 60 kHz apart the f0 row keeps about 15 kHz of margin and no more; the
    per-resonator fine trim of the architecture's dynamic-range plan would widen it.
- **Unit widths and plates.** Every res_high_po unit is now 2.85 um wide and 16.3 um long
  (2.000 kOhm at tt in ngspice, as the old 3 um unit), and every capacitor is built from unit MIMs
  of at most 30 um: the capacitor array from 12.72 um units (15 and 30 fixed units for C1 and
  C2, 1 to 16 units for the upper trim bits), the opamp's CM lag from four 22.5 um plates and
  the vcm decoupling from eight 20 um plates. C2 and its trim bits have their bottom plates
  on the virtual ground or the switch side, and the Miller capacitors theirs on the outputs.
- **Loop gain taken on a copy.** The loopgain deck carried its own copy of the network and an
  ideal 20 uA bias. It now breaks the loop inside the resonator as simulated everywhere
  else: a script moves the opamp's output devices and Miller capacitors from outp and outn
  onto probe nets in the netlist (schematic or extracted) and leaves the CM sense resistors
  on the network side. The opamp is biased from gorq_bias.

## Layout

- **Row overflow in the Q bank.** The first Q bank script packed 40 units into a row of 36,
  so four units of the last leg sat on the dummy column and LVS showed sp5 and sn5 on vss.
  The legs were repacked into five full rows of 36.
- **Metal1 holes at the guard ties.** Ties from the rows' guard rings to the vss spine left
  holes under 0.14 um2 where they met the ring (m1.7). The ties now cover the dummy's end.
- **Floating dummies.** The opamp's two dummy resistors were shorted across their bodies but
  tied to nothing, so the extracted netlist had two nodes with no DC path. Every operating
  point then fell through gmin and source stepping to a transient one, 24 s each, and the
  resonator bench did not finish in 10 minutes. The dummies are tied to the guard ring, and
  an operating point takes 0.6 s.
- **Damping after extraction.** The drawn resonator's parasitics add about 0.04 to 1/Q at
  code 0, so with the fixed damping resistor Rd (36 R1, 0.028 in 1/Q) the extracted
  thresholds sat at codes 53, 63 and 51 at tt, ss and ff, the slow one at the top of the
  range (resonator bench on the extracted resonator, 2026-12-20). Rd is removed from the
  schematic and its 36 columns in the network row are dummies, which keeps the row's
  surroundings and room to add damping again. The thresholds are now 41, 51 and 37.
- **Q-bank steps after extraction.** On the extracted resonator the largest step of 1/Q was
  2.9e-3 to 3.1e-3 against the 1/400 limit, and 1/Q rose at one step, at every corner,
  where the schematic gave 2.2e-3 and a monotonic fall. The first Q-bank layout ran every
  ladder node through a shared bus band, met2 risers and met3 row channels, 75 to 120 fF a
  node, much of it to the neighbouring ladder nets. The nodes sit at about 4 kOhm, so that
  capacitance delays the lower bits at 20 MHz, which the schematic notes already showed to
  move 1/Q as much as a conductance step. A vss track beside every one of those tracks
  removed the coupling but left 110 to 175 fF on each node, and the MSB step grew to 5.5e-3.
  The Q bank is now drawn as bit slices along one ladder row. Each slice holds its p and n
  legs and its arm interleaved, with their switches and series nfets in the row directly
  below, and passes its ladder node to the next slice on a met3 strap of at most 53 um.
  The ladder nodes now carry 7 to 13 fF of wiring, 2 fF of it to the other side's node, and
  the dummy legs sit in two rows under the switch row. The largest step is 2.33e-3,
  2.21e-3 and 2.35e-3 at tt, ss and ff, at code 31, and 1/Q falls at every step, with
  thresholds at codes 43, 54 and 38 (resonator bench, extracted). Up to the schematic's own
  threshold (code 17) the extracted steps at odd codes are within 0.05e-3 of the
  schematic's, so the larger step at code 31 comes from the circuit and not the wiring.
- **Operating point of the parked resonator.** From a cold start the extracted netlist in
  calibration (A parked) needed true gmin stepping, 20 to 27 s an operating point, and every
  AC run repeats it, so the resonator bench did not finish in 10 minutes. Nodesets at vdd/2
  on the resonators' outputs and virtual grounds bring it to about 1 s.
- **Converts on the extracted resonators.** With both resonators extracted, the converts
  bench's searches took about 20 minutes a corner and its 400-cycle transient had not
  finished 45 minutes later (clean-clone CI run of commit 108c98c). Magic extracts every
  finger as its own transistor, 678 a resonator against 224 instances with nf in the
  schematic, and Sparse 1.3 factored the larger matrix. The simulated netlist is now Magic's
  extraction with each set of parallel fingers folded into one instance with m = k and
  mult = k (`scripts/merge.tcl`, 446 fingers folded), so the kit's models still divide the
  mismatch sigma by the square root of the whole area; the deck uses KLU, and the step is
  bounded at 250 ps instead of 100 ps. A 40-cycle transient of the pair at tt took 387 s
  with neither change, 271 s with KLU, 177 s with KLU and the 250 ps bound, and 124 s with
  the merged fingers as well (analysis time, one thread, 2026-12-20), and the 100 ps and
  250 ps bounds gave the same 38 bits. The merged netlist
  gave the same resonator figures as the unmerged one (Q 304.4, f0 +3.8 kHz, threshold 41 at
  tt) and the same loop-gain margins (59.0 and 68.3 deg). converts at tt on both extracted
  resonators then read +0.05 dB in 29 minutes, 24 of them in the transient.
- **Nulling resistor length.** At L = 0.5 um the body of XR3 and XR4 is 0.34 um, under
  Magic's poly resistor minimum. They are 0.51 um long.
- **Contact heads of the load resistors.** The 60 kOhm first-stage loads are drawn as twelve
  43.5 um units, which adds 22 contact heads and 3.6% to each. The schematic now has the same
  twelve units, so the schematic and the extraction agree.
- **Capacitor array.** Unused gate contacts of single-finger nfets were metal1 islands below
  minimum area and got pads. Bottom plates count as wide metal3, so unrelated metal3 keeps
  0.4 um from them. Magic does not let capm shield metal4 from metal3, so a full metal4 cover
  added about 4% of false capacitance to every unit; the contact cover is 20%, which leaves
  about 0.8%. Interleaved p and n channel tracks coupled xp to xn by 242 fF; packing each
  side's tracks from opposite ends of a channel cut it to 15 fF or less.
- **Trim carries and reach at 85 C.** At tt 1.62 V 85 C one trim step across the carry from
  31 to 32 moved both calibrated pairs by about 300 kHz, so no code held both within
  100 kHz, and at ss 85 C with high passives code 0 still left both pairs 480 to 750 kHz low
  (signoff sim resonator on `signoff/gorq_crossed.toml`, 2026-12-22). Cause of the step: each
  trim bit's switched plate reached its switch over a full-width bus and channel tracks,
  30 to 40 fF a bit wherever the bit sat and up to 51 fF between the plates of bits 5 and
  6, so C1, C2 and the ratio C1 R1 / C2 R2 jumped at every carry. At Q code 0 A's 1/Q rose by
  0.0088 and f0 fell 75 kHz more than a plain step at the carry into 32 (sweeps of A in
  calibration, extracted, tt 1.62 V 85 C). 100 fF added moved 1/Q by +0.0133 on C1, -0.0068
  on C2, +0.0064 from the R2-C2 midpoint to ground and by less than 0.0005 on out or vg; a
  reduction of the extracted capacitances to C1, C2 and the midpoint's load at each code gave
  the same jumps, and the C1 plates' wiring alone took the carry jump to 0.0026. The bench
  made it worse: its trim loop stopped one code from where it had searched the Q codes, whose
  thresholds were five codes higher, and read Q -218 with right-half-plane poles. Cause of
  the reach: at 85 C the Q search settles high (codes 53 and 54 on slow transistors) and the
  Q bank pulls f0 down about 23 kHz a code. Mend: each trim bit's units sit together in one
  to three columns over its switches (C1's bits on the left, C2's on the right), so a
  switched plate's wire is its own channel track and a short bus segment; each switched
  track runs between its capacitor's other plate net and vg, so that its wire adds the same
  to C1 or C2 with the bit on or off, and no two bits' plates and no p and n plates of C2 are
  neighbours. Wiring between plates of different bits fell to 48 fF in all, and the jump in
  1/Q at the carries into 16 and 32 to under 0.001 (0.0024 at 64). The fixed units are 12.11
  um (302 fF) instead of 12.72 um, which moves the range up by about 11 codes, and every
  trim code tried is calibrated before it is measured, as the chip searches at its static
  trim (`trim::calibrated_search`). Attempts, each read at the crossings: the clustered
  array with the old fixed part (tt 1.62 V 85 C at -69 and -26 kHz, ss 1.62 V 85 C with
  high passives still -622 and -571 at code 0); fixed units of 12.12 um (every crossing met
  but ss 1.62 V 0 C, +54 and +105 kHz at code 13 and -107 and -60 at code 14); 12.11 um
  (every crossing met, table under Crossed corners). Margin: on slow transistors a trim step
  after calibration is 110 to 160 kHz, since a Q code more or less at a threshold adds 23 kHz,
  and the two pairs are about 50 kHz apart, so a code lands within 100 kHz only where a step
  and the spread stay under 200 kHz; 12.11 um was chosen for where the slow crossings land.
  Over mismatch that margin is gone: six samples at ss 1.62 V 0 C spread the pairs 47 to
  113 kHz apart and three missed 100 kHz (doc/records.md).
  The per-resonator fine trim of the architecture's dynamic-range plan would widen this; it
  is not built. With the thresholds now at codes 31, 46 and 25, where a Q code moves 1/Q by
  up to 0.0023, the planted tenfold kick A moves the model's calibration code two codes low
  at every corner, inside the calibration row's limit, and is no longer caught (CI of
  970cb57); it is listed on `signoff/pending`.
- **Opamp.** Tcl integer division put gate bars 0.5 um off and shorted outp to outn; via1
  needs a metal1 landing wider than the generator's 0.23 um stripes; metal2 wider than 3 um
  needs 0.28 um spacing; unrelated metal3 keeps 1.34 um from a MIM (Magic's capm.11).

## Comparator, DAC and bias

- **Full-scale range at the crossed corners.** Fast, 1.62 V, 0 C with high passives needed
  about 122% of the nominal DAC current and the top code was 0.13 dB short; slow, 1.98 V,
  85 C with low passives needed about 70.5% and sat on code 0. The trim has a fifth bit and
  spans 47% to 144% in steps of 3.1% (30 fixed units and 2 to 32 trim units of 64 a half),
  and the two crossings land on codes 24 and 8 of 31.
- **Trim weights.** The full-scale trim bits had half their weight, a range of 1.33
  instead of 1.67. The per-half bit units are now 2, 4, 8 and 16.
- **PMOS headroom.** pfet_01v8 needs about 1.27 V of Vsg at 20 uA, so plain PMOS
  mirrors and switches do not fit at 1.62 V. The bias mirror and the DAC cascodes and
  switches are pfet_01v8_lvt.
- **DAC common-mode current.** The PMOS and NMOS halves of DAC1 differed by 2.5%, which
  puts common-mode current into the virtual grounds, because the reference diodes saw
  another drain voltage than the branches. The reference diodes are now cascoded at
  the branch current density, and the halves agree within 0.3%.
- **DAC output capacitance.** With the PMOS half on, the output showed 60 to 115 fF
  because the PMOS cascode sat in triode. A wide, short LVT cascode (W = 16, L = 0.5)
  and a shorter cascode diode fixed it. The output impedance at 20 MHz is still
  150 to 640 kOhm, set by 12 to 53 fF of switch and cascode drain capacitance.
- **DAC units share a mismatch draw.** The DAC's unit current sources are instances
  with m, so each branch draws one mismatch sample and a mismatch run understates the
  unit-to-unit spread. It is left so for the first cut, because the full-scale trim
  takes up the branch error; the drawn DAC will need one instance per unit.
- **Start-up device in a bad model bin.** The bias start-up pull-up (W = 0.42, L = 20)
  falls in a bin whose pclm is near zero, and ngspice warned that Pclm is not
  positive. It is now L = 10.
- **Comparator offset.** The first StrongARM had 5.7 mV of offset sigma. The input pair
  is now W = 8, L = 0.5 and the latch pairs W = 2, L = 0.3, for 3.5 mV and 1.65 ns at
  ss_1v62_0c.
- **Bias mismatch.** The bias current had about 10% sigma. The core devices are now four
  times the area (L = 2), for about 6%.
- **DAC noise from the gate lines.** The DAC gave 65 nV/rtHz at the input at
  ss_1v62_0c and 55 at tt, and about 79% of it came from gorq_bias and the reference and
  cascode-bias mirrors. Each gate line was driven straight from its diode, so the noise
  of the diode, its reference and the bias reached the units up to the diode's own pole.
  A MOS capacitor on pg and ng only moved that pole, because the diodes' 1/gm is a few
  kOhm. The cascode lines weighed as much as pg and ng, because their diodes run at a few
  uA and at 20 MHz their noise reaches the output through the capacitance at the cascode
  sources. Every line into the units (ibias inside the DAC, pg, ng, pcas, ncas) is now
  split into a diode node and the line proper, joined by 30 kOhm of res_high_po, with 1.5
  to 2.3 pF of MOS capacitance in L = 2 fingers on the line. With the unit gates the
  corners are 0.7 to 1.4 MHz at ss and 1.1 to 1.8 MHz at ff.
- **Start-up of the filtered lines.** In a supply ramp of gorq_bias and gorq_dac alone at
  ss, a first filter with about 5 pF a line left ng 2.9 us from its final value (to
  2 mV), against 0.56 us without filters. Each line slews on its diode's current, and ng
  waited for pg and ncas. The copies that feed other diodes (MPNREF, MNCASI) and the
  reference cascodes now take their gates from the diode nodes, the capacitors are
  smaller, and the reference and cascode-bias branches run at twice their current (mult,
  about 47 uA or 85 uW more at tt). The lines then settle within 1.6 us at ss. The
  startup rows did not move (outputs 0.49 us at ss).
- **Trim pass gates after the filter.** The nmos gates that pass pg to the trim units add
  their channel noise after the filter, and with W = 0.42 bit 4's gate alone was 16% of
  what was left at ss. They are W = 4. The ng pass gates stay W = 0.42, because at ss
  they are nearly off and the unit gates filter their noise, and a wider gate only moves
  that pole up.

  The model bench (`signoff sim signoff/gorq.toml model --corner NAME`) gave these input
  noise figures in nV/rtHz on commit 36522aa before and 580896a after. DAC1, DAC0, V_det
  and kick currents moved by less than 0.02%, and the full-scale codes and Q thresholds
  did not move.

  | Corner | DAC before | DAC after | Total before | Total after |
  |---|---|---|---|---|
  | ss_1v62_0c | 65.3 | 22.8 | 85.1 | 59.1 |
  | tt_1v80_27c | 55.1 | 22.7 | 75.9 | 57.0 |
  | ff_1v98_85c | 48.1 | 21.7 | 72.6 | 58.5 |

  What is left is mostly the units' own channel noise. A `.noise` of the block run's
  static DAC, referred through the input leg, splits it at ss into the DAC1 units 20.7,
  their cascodes 6.7, the filter resistors 3.5, the trim pass gates 3.1, the reference
  mirrors 3.1, the cascode-bias mirrors 1.6 and gorq_bias 0.4 nV/rtHz.

## Modulator

- **Full scale read low by the input switch.** The first converts runs at all three
  corners read -0.46 to -0.77 dB, because the input current is vin / (Rin + Rsw) while
  the full-scale trim matched I_DAC Rin alone, and the park switch adds 4 to 8% to
  Rin. The trim now measures DAC1 through a replica of the whole input leg, which is
  its own subcircuit (gorq_input) for that reason. That lowers the needed DAC current
  by the same 4 to 8%, and at ff_1v98_85c the 75% end of the plan's trim range was
  already reached, so the trim now spans 70% to 120% of the nominal current (fixed part
  42 of 60 units a half).

- **Loop-delay branch.** DAC0 was first 20 uA a side. The loop design (feedforward
  weights 1 and -0.75 on A and B, loop delay 1.05 Ts) needs a direct weight of only
  0.05, about 1.5 uA a side into the 6 kOhm and 8 kOhm sum. DAC0 is now 3 units
  (1.7 uA).
- **Search method in converts.** The converts bench runs its search in calibration
  mode, with a bench current injected into each resonator's virtual grounds, so each
  resonator is measured alone and the DAC is balanced, as the calibration will see
  it. The threshold is found by a predictive search on the signed Q (about ten AC
  runs for both resonators) rather than a sweep of all 64 codes; the resonator bench
  sweeps every code up to the threshold for the step rows.
- **Bench speed.** The first converts run used reltol = 1e-4, a 20 ps step limit and a
  full-scale replica DAC in the same deck, and took 186 s for 40 cycles. With the
  default reltol, a 100 ps step limit and the replica in its own short session,
  40 cycles take about 30 s.

## Calibration

- **DAC0 in calibration.** DAC0 followed the flop in calibration too, so the comparator
  met its own decision two cycles later and settled into 1,1,0,0 at every code. DAC0 is
  now held in calibration at the level of a new pin, vdet, through transmission gates in
  front of its switch drivers, and nine more units (off in conversion) join it, so V_det
  is 12 units (about 48 mV differential at the sum) against a three-sigma comparator
  offset of 9.5 mV. The calidle bench holds the bit still at code 0 with no kick, and
  after a kick at code 0, at every corner (rows calibration_idle and calibration_kicked).
- **Kick sized twice.** The kicks were first scaled with V_det to 68 and 91 units, from a
  hand estimate of the ring a one-cycle kick leaves. On the model that gave a
  kick-to-threshold ratio near 3, and the search landed two codes low at tt (model code 38
  against 40). At 48 and 64 units the model lands on the sweep's code at tt and within
  one code over offsets of plus and minus 10.5 mV (scripts/model.tcl cal, 2026-12-20).
- **Detector length.** With the first model figures the kick was 1.84 times V_det, and at
  256 cycles a trial the search landed two codes low in most cases, so the watch is 512
  cycles and the trial at code 0 1536 (doc/calibration.md). A search is then 4,727 cycles,
  which no transistor run covers in three hours, so the d_cosim bench runs a few trials a
  job and answers the others from the Q sweep (doc/records.md).
- **A planted fault that the design shrugs off.** The first model fault tied the V_det
  branch's enable to calb, which leaves only DAC0's three units in calibration. The block
  runs read V_det 37% lower, not 75%, and the model's code moved by less than one code at
  ss (cal_code_offset -1, signoff sim model, 2026-12-20), so the calibration row still
  held. That robustness is what the larger V_det was for. The fault now planted is a
  tenfold kick A.

## Model and dynamic range

- **B above A.** On the shared trim B rang 90 to 170 kHz above A. On the model this alone
  cost about 9 dB of quantization-limited DR at tt (77.7 dB against 86.8 dB with B moved
  onto A, thermal noise off). Two trim LSBs more of C1 on B overshot to 140 kHz below A,
  because the first-order term they add raises B's threshold by seven codes and the Q
  bank pulls f0 down about 23 kHz a code; one LSB lands B within 35 kHz of A at every
  corner, and the model's DR at tt rose from 72.4 to 78.2 dB (signoff sim model,
  commits e7f8afe and f11bcb0).
- **Thermal noise over budget.** The block runs read 73 to 85 nV/rtHz at the input against
  the budget's 41. DAC1 gives 48 to 65 (budget 9), most of it from gorq_bias and DAC1's
  reference and cascode-bias mirrors, and the opamp 39 to 41 (budget 20). MOS capacitors
  of about 0.8 pF on the DAC's mirror gates took the DAC's share at tt from 57.5 to 52.4
  nV/rtHz only. The DR row stays pending; doc/parameters.md has the breakdown.

- **DAC1 switched early in the model.** The solver read `out` live when DAC1 switched,
  so the interval since the last step was integrated with the new bit, and the DAC acted
  from the step before its own delay: 0.74 ns early at tt, 0.45 ns at ss and 0.58 ns at ff
  (steps of 0.78 ns on edges at k Ts). The bit is now held like every other input. On the
  same parameter file at tt the converts stimulus came back at 131.2 degrees against 126.2
  before, the phase the transistors gave in the last recorded converts run (131.2). The
  lost loop-delay margin costs DR: at ss 72.3 dB before and 70.8 dB after on the file of
  commit 36522aa (`tclsh scripts/model.tcl sweep`, 16384 cycles a level).
- **DAC noise filtered (third DR attempt).** With the gate-line filters of the DAC notes the
  model bench read DR of 76.4, 75.2 and 78.7 dB at tt, ss and ff against 75.1, 70.8 and
  76.6 dB on the files before the filters, both with the corrected model (`signoff sim
  signoff/gorq.toml model` on the filtered tree, sweeps of 16384 cycles on the earlier
  files). Input noise is now 57.0, 59.1 and 58.5 nV/rtHz (DAC 22.7, 22.8 and 21.7). DR is
  still pending, at 75.2 dB at ss.
- **The loop latches at low levels (first look).** On transistors at tt at -60 dBFS, with the
  codes of the calibration (trim 40, Q codes 41 and 41, full-scale code 16), only 0.15 of
  the last 256 decisions were ones, in runs of up to 70 zeros broken by 1,0,1,1,0,1. A DC
  operating point of the core with `out` forced gives 82.0 mV on the sum either way, and the
  model 84 mV, so both agree at DC. The model does not latch: its share of ones at
  -60 dBFS is 0.43 to 0.49 at the three corners, with or without thermal noise.
  A path from the bit and its three delayed copies through kit flops, (1 + z^-1)(1 + z^-2)/4,
  was tried on transistors with behavioural currents in an exploration deck (300 cycles at
  tt, not committed), and in the model through the key lfdac_current_a:

  | Path | ones, last 256 | largest output of A and B at -60 dBFS (V) | at -6 dBFS (V) |
  |---|---|---|---|
  | none | 0.148 | 0.52, 0.32 | 0.54, 0.44 |
  | into the sum, 8 uA a side | 0.367 | 0.45, 0.22 | 0.61, 0.58 |
  | into the sum, 12 uA a side (DC loop gain near zero) | 0.504 | 0.74, 0.72 | 0.73, 0.69 |
  | into the sum, 24 uA a side | 0.543 | | |
  | into A's virtual grounds, 0.4 of DAC1 | 0.266 | | |
  | into A's virtual grounds, 0.9 of DAC1 | 0.543 | | |

  The outputs are differential; with no path at -60 dBFS they are twice the largest
  excursion of each side from its mean. With the DC loop gain cancelled,
  the latch gives way to a limit cycle of 10 to 12 cycles (6.7 to 8 MHz) whose swing
  reaches the opamps' limit. The model shows the same cost: DR fell from 75.1, 70.8 and
  76.6 dB to 72.5, 64.8 and 71.6 dB at tt, ss and ff with 12 uA into the sum (16384-cycle
  sweeps on the files of 36522aa), and further with more current; taps (1 + z^-2)/2 and
  z^-1 (1 + z^-2)/2 gave 73.1 and 70.5 dB at tt. Into A's virtual grounds at 0.4 of DAC1
  the model's DR at ss rose by 1.4 dB, but the transistors still latched. The path was
  therefore not built then; the model of that time started empty and did not latch
  (both mended below). A cure must lower the loop's gain from DC to a few MHz without
  adding lag there, or lower the resonators' own gain at low frequencies. Two leads for
  it: with `out` forced to 0,1,0,1 the DAC's transitions leave only 1.8 mV at A's output
  against 144 mV for a held bit, so DAC1's intersymbol error is not the cause; and the
  model's idle patterns hold runs of 0,1,0,1 that the transistors never show, so the
  loop's response near fs/2, where the model's resonator form is only fitted at fs/4, is
  the next place to compare. A third: with `out` forced through one pulse at Q codes 20
  and 20 (tt), A's ring on transistors falls by e in about 40 cycles (Q near 31, 28 in the
  table), but B's builds to 0.60 V by cycle 32 and then falls by e in about 100 cycles, and
  the sum still rings at 0.1 V 48 cycles after the pulse, where the model's has died away.
  B reaches A's outputs back through the sum resistors, which the model leaves out (A drives
  B, B never drives A), so that coupling is the first thing to add to the model.
- **B's leg (what-if).** With B's leg one unit longer and its sum resistor one unit
  shorter, so that B's weight holds, B's peak at -4 dBFS fell from 0.91 to 0.68 V at ss,
  but the loop still overloaded at -3 dBFS and the DR moved by -2.0, +1.0 and 0 dB at ss,
  tt and ff (16384-cycle sweeps of a model copy on the filtered files). The level of peak
  SNDR is set by the loop's stable input range as much as by B, so the leg was left.

- **State scaling and f0 (what-if, not built).** On the filtered files, DAC1 up by 1.2 (so
  Rin down by 1.2), the network and opamp noise down by 1.2 and the input and DAC noise by
  its square root moved the DR by +2.0, +0.4 and -1.9 dB at tt, ss and ff with B's leg as
  it is, and by +2.7, -1.4 and 0 dB with B's leg and both sum weights scaled so that B's
  state and the sum stay as they were; A then peaks at 0.79 to 0.84 V. Both resonators
  moved onto 20 MHz in the files (A at +23, -51 and -39 kHz, B at -6, -83 and -34 kHz)
  gave -0.3, +1.3 and +0.5 dB. With 57 to 59 nV/rtHz the thermal floor alone is -82.5 dBFS
  in the band, so with the peak at -3 to -5 dBFS the DR cannot pass about 78 dB until the
  noise is near the 44 nV/rtHz of the plan, and scaling pays only when it comes with
  opamp A's share. With the thermal noise off the DR at ss is 75.8 dB against 85 dB at tt
  and ff, so ss also needs its resonators centred (16384-cycle sweeps of a model copy
  with leg and sum weights as options, 2026-12-21). With the low-frequency path built and every record
  from rest, the same scaling of DAC1, the path and the noise by 1.2 (B's leg and the sum
  as built) took the peak to -8 to -14 dBFS and the DR from 75.3, 69.2 and 73.1 dB to 74.2,
  64.8 and 64.6 dB (means of seeds 1 to 3 on the model bench's files): the path's limit
  cycle already takes A and B to the limit, so the states have no room to grow until that
  limit cycle is smaller.

- **The model started empty (mended).** The tone and converts records began with both
  resonators at zero, so DAC1's first step rang them up and the loop never met the state
  that the transistor decks start from: `out` low and both resonators settled under DAC1's
  held current. Started there, the model latches at -60 dBFS as the transistors do (no
  ones in 1024 decisions at tt on the converts file of commit 2de2f8b, against 0.45 from
  empty). Bit by bit neither start follows the transistors' converts record for long (the
  bits agree in 44 to 62% of each window of 50 from empty, 50 to 68% from rest), and the
  recovered tone moved from +0.054, +0.022 and +0.103 dB (empty) to -0.125, +0.022 and
  +0.274 dB (rest) against the transistors' +0.054, +0.022 and +0.103 dB on the same files:
  the agreement row reads -0.18, 0.00 and +0.17 dB from rest. Every tone and converts run
  now starts from rest. From rest the DR of the files of the model
  bench as built, without the path below, is 77.5, 69.7 and 76.9 dB at tt, ss and ff
  (means of seeds 1 to 3; from empty 76.4, 75.2 and 78.3 dB in the CI of 2de2f8b): the
  latch costs ss most.
- **Why the loop latches.** A discrete-time equivalent of the loop (ideal networks, the
  measured Qs and f0s at tt, DAC1 switching 0.74 ns after the edge; an exploration script,
  not committed) gives the sum's response to a held bit of +75.7 mV, as the DC operating
  points gave (82 mV). With a quantizer gain k the closed loop gets a real pole at DC
  outside the unit circle from k near 20 on, which is where a small sum puts a 1-bit
  quantizer at low levels. It is not a fault of the coefficients: for any noise transfer
  function with its zeros at fs/4 and real coefficients, k H(1) = 1 - 1/NTF(1), and the
  band-pass function made from a low-pass one has NTF(1) = NTF(-1) > 1, so the loop's DC
  gain is positive by construction and the latch at DC is the band-pass image of the
  low-pass loop's fs/2 idle pattern. Only a path that acts at DC and not at fs/4 removes it.
- **Cures tried.** At tt, -60 dBFS, 300 cycles from the operating point, exploration decks
  with the extracted resonators (not committed), share of ones in the last 256 decisions:

  | Deck | Share of ones | Pattern |
  |---|---|---|
  | as built | 0.172 | runs of zeros broken by 1,0,1,1,0,1 |
  | ideal comparator (XSPICE) in place of the StrongARM | 0.191 | the same: the comparator is not the cause |
  | StrongARM behind ideal buffers | 0.164 | the same: kickback is not the cause |
  | DAC1 into A's xp (C2-R2 junction), retimed half a cycle | 0.445 | a limit cycle of 7.25 cycles |
  | DAC0 at 12 units (V_det branch following the bit) | 0.570, 0.484, 0.637 at tt, ss, ff | 0,1,1 (fs/3) |

  On the model (converts files of 2de2f8b, from rest, seeds 1 to 3): DC-blocking DAC1 at
  xp has no gain at DC but needs a quarter-cycle of extra delay to keep the band's
  coefficients (DR 73.5 and 74.5 dB at tt and ss, from empty); DAC0 at 12 units leaves
  the DC gain positive (+41 mV) and the latch in place from an exact rest; a dither of
  +-15 uA into the sum broke the latch but moved the peak to -10 to -14 dBFS. The FIR path
  (1 + z^-1)(1 + z^-2)/4 of the review brings the DC gain below zero from about 11 uA a
  side, and its share of ones is 0.48 to 0.55 at the three corners from 12 uA on; taps at
  z^-1 and z^-3 alone gave the same share and 0.5 to 1 dB less DR.
- **The low-frequency path (built, fourth DR attempt).** gorq_lfdac takes `out` and its
  copies delayed one to three cycles by kit flops on a clock buffer of their own, and each
  tap drives a 266 kOhm res_high_po into each side of the sum from a NOR with `cal`, in
  opposite senses: (1 + z^-1)(1 + z^-2)/4 of the bit, nulls at fs/4 and fs/2, -13.4, -11.1
  and -16.2 uA a side at tt, ss and ff (block runs). The currents are set by poly
  resistors, as the sum's own resistance is, so their effect at the sum moves only with
  vdd; a first cut with NMOS sinks mirrored from ibias gave 5.5, 3.6 and 9.1 uA a sink,
  a spread of 2.5 over the corners that the constant-gm bias brings. In calibration every
  driver is low and the path puts no differential current into the sum. The discrete-time
  equivalent above keeps every real pole inside the unit circle up to k = 30 with the
  path (as built, a real pole at 1.97 at k = 30), and a complex pair at 4 to 8 MHz leaves
  the circle from k near 10: the limit cycle of 10 to 12 cycles that the transistors show
  at low levels, 12 MHz from the band. At very large k (100) a real pole returns outside,
  set by the loop's first sample rather than its DC gain.

  | Corner | share of ones, transistors, make lowlevel, before and with the path | exploration deck with the path | model, from rest, quiet | model DR from rest, without and with the path |
  |---|---|---|---|---|
  | tt | 0.199, 0.504 | 0.520 | 0.512 | 77.5, 75.3 dB |
  | ss | 0.086, 0.520 | 0.566 | 0.543 | 69.7, 69.2 dB |
  | ff | 0.172, 0.477 | 0.535 | 0.496 | 76.9, 73.1 dB |

  make lowlevel (calibration, then 320 cycles at -60 dBFS, longest run 6 at every corner)
  and the exploration decks (300 cycles from the operating point) ran on the tree with the
  path, 2026-12-21. The converts bench on the same tree recovered +0.037, -0.373 and
  +0.249 dB at tt, ss and ff with model_error_db +0.017, +0.395 and +0.025, and power at
  tt rose from 16.80 to 17.05 mW (signoff sim converts at each corner); ss is now 0.1 dB
  inside the agreement row's limit.

  The model's DR figures are means of seeds 1 to 3 on the files of the model bench (signoff
  sim model on the tree with the path, 2026-12-21). The path costs the peak's level: peak
  SNDR at -5 to -8 dBFS against -3 to -4 without it, and A and B reach 0.74 V at -60 dBFS
  in the limit cycle. The worst corner's DR (ss) moves by -0.5 dB, tt by -2.2 and ff by
  -3.8 dB. The low-level row is met at every corner on transistors and in the model; DR
  stays pending.
- **Tap nodes named like trim pins.** The first deck of the path named the tap flops'
  outputs t1 to t3, which are the core's trim pins: the flops drove the capacitor trim
  and the four taps carried the trim code. The transistors then locked into 0,1,1 at tt and
  ss and latched at ff. The taps are now tap1 to tap3 inside the core and d0 to d3 in
  gorq_lfdac.

## Crossed corners

Each short bench ran once at six crossings of process, supply, temperature and passives
(`make crossed`, which is `signoff sim signoff/gorq_crossed.toml` over the six corners). The
first table is from the resonator's schematic, before the layout (2026-12-20, with the
opamp's load resistors still single 522 um devices); the second from the extracted
resonator with the compact Q bank (tree of commit eb6ba5f, 2026-12-20, 7 minutes on 8
workers). The figures are the worst of each bench.

Schematic:

| Crossing | loopgain PM, CM PM (deg) | startup bias, outputs (us) | comparator (ns) | resonator Q, f0 (kHz), monotonic | full-scale code of 31 |
|---|---|---|---|---|---|
| ss 1.98 V 0 C, passives high | 65.7, 70.9 | 0.55, 0.63 | 1.38 | 182, +12.9, yes | 20 |
| ff 1.62 V 85 C, passives low | 70.1, 107.6 | 0.47, 0.47 | 1.04 | 149, -0.2, no | 10 |
| ss 1.62 V 0 C, passives low | 71.1, 91.7 | 0.51, 0.48 | 1.65 | 209, +7.3, no | 16 |
| ff 1.98 V 85 C, passives high | 66.2, 73.5 | 0.51, 0.72 | 0.90 | 197, -63.9, yes | 12 |
| ff 1.62 V 0 C, passives high | 69.3, 79.4 | 0.59, 0.55 | 1.14 | 151, -54.8, yes | 24 |
| ss 1.98 V 85 C, passives low | 64.7, 70.3 | 0.44, 0.42 | 1.24 | 247, -25.0, yes | 8 |

Extracted resonator (the comparator, bias and DAC are schematics in both):

| Crossing | loopgain PM, CM PM (deg) | startup bias, outputs (us) | comparator (ns) | resonator Q, f0 (kHz), trim code, monotonic, largest step | full-scale code of 31 |
|---|---|---|---|---|---|
| ss 1.98 V 0 C, passives high | 57.8, 66.3 | 0.55, 0.62 | 1.38 | 160, +71.9, 3, yes, 2.32e-3 | 20 |
| ff 1.62 V 85 C, passives low | 63.3, 98.8 | 0.47, 0.46 | 1.04 | 190, +47.7, 87, no, 2.42e-3 | 10 |
| ss 1.62 V 0 C, passives low | 64.1, 100.7 | 0.51, 0.48 | 1.65 | 166, -9.6, 101, yes, 2.21e-3 | 16 |
| ff 1.98 V 85 C, passives high | 58.3, 69.6 | 0.51, 0.71 | 0.90 | 231, **-686.7**, 0, yes, 2.41e-3 | 12 |
| ff 1.62 V 0 C, passives high | 61.3, 75.5 | 0.59, 0.53 | 1.14 | 253, -19.4, 1, yes, 2.41e-3 | 24 |
| ss 1.98 V 85 C, passives low | 58.1, 66.4 | 0.44, 0.42 | 1.24 | 202, -11.3, 93, yes, 2.31e-3 | 8 |

- The full-scale trim was mended at the two crossings that had run it out of range (see the
  DAC notes); both stand as rows of `signoff/gorq_crossed.toml`.
- In that run the capacitor trim ran out at ff 1.98 V 85 C with high passives (687 kHz low
  at code 0), and 1/Q rose at the carry into Q code 32 at ff 1.62 V 85 C with low passives
  (largest step 2.42e-3). The redrawn array of the layout notes (trim carries and reach at
  85 C) holds f0 there: -42.2 and +3.0 kHz at code 8 (table below). At ff 1.62 V 85 C with low
  passives the threshold is now code 30, so the Q sweep up to it no longer reaches the carry
  into 32 and that row reads monotonic; the rise at 32 itself was not read again.
- Every other figure met its row's limit at every crossing.

The resonator bench (calibrated trim search, both pairs fitted together, extracted) at every
crossing of 1.62 and 1.98 V with 0 and 85 C on each process with its own passives, then at
the four crossings with the other passives, after the redrawn array with 12.11 um fixed
units (`signoff sim` of `benches/resonator.tcl without-kick` on the tree of the commit that
drew it, 2026-12-22, a scratch configuration with these corners; the nominal corner from
`signoff sim signoff/gorq.toml resonator`):

| Crossing | trim code | thresholds A/B | pairs (kHz) | lowest Q | right-half-plane poles |
|---|---|---|---|---|---|
| tt 1.8 V 27 C | 54 | 31/31 | -54.1, -18.1 | 284 | 0 |
| tt 1.62 V 0 C | 54 | 36/35 | +12.6, +58.5 | 272 | 0 |
| tt 1.62 V 85 C | 45 | 38/37 | +12.1, +65.3 | 246 | 0 |
| tt 1.98 V 0 C | 58 | 28/28 | -68.7, -33.5 | 286 | 0 |
| tt 1.98 V 85 C | 48 | 33/33 | -5.6, +32.4 | 615 | 0 |
| ss 1.62 V 0 C, passives high | 14 | 46/47 | -82.8, -35.5 | 355 | 0 |
| ss 1.62 V 85 C, passives high | 7 | 45/46 | -55.9, -7.8 | 313 | 0 |
| ss 1.98 V 0 C, passives high | 16 | 38/39 | -9.7, +42.5 | 231 | 0 |
| ss 1.98 V 85 C, passives high | 9 | 42/42 | -7.4, +42.2 | 271 | 0 |
| ff 1.62 V 0 C, passives low | 116 | 25/24 | +8.4, +50.3 | 322 | 0 |
| ff 1.62 V 85 C, passives low | 103 | 30/29 | -5.7, +44.0 | 231 | 0 |
| ff 1.98 V 0 C, passives low | 120 | 20/19 | -33.7, +4.6 | 454 | 0 |
| ff 1.98 V 85 C, passives low | 107 | 25/24 | -10.6, +26.5 | 324 | 0 |
| ss 1.62 V 0 C, passives low | 115 | 35/34 | -15.9, +39.8 | 211 | 0 |
| ss 1.98 V 85 C, passives low | 109 | 25/24 | -22.5, +19.4 | 322 | 0 |
| ff 1.62 V 0 C, passives high | 14 | 39/39 | -81.1, -36.7 | 241 | 0 |
| ff 1.98 V 85 C, passives high | 8 | 43/43 | -42.2, +3.0 | 301 | 0 |

The trim uses codes 7 to 120 of 127 over these crossings. Before the redraw the same bench
read -746.5 and -698.1 kHz at code 0 at ss 1.62 V 85 C and -528.6 and -481.4 kHz at ss 1.98 V
85 C, both with high passives (codes searched at code 0), and at tt 1.62 V 85 C the calibrated
search on the old array gave -115.3 and -73.3 kHz at code 32.
