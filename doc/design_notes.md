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
- **Gain figure.** The first DC gain was read from the voltage-injection run (51 dB),
  which is not the loaded gain. It is now the loop gain over the network's feedback
  factor, 39 to 42 dB.

## Comparator, DAC and bias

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
- **Start-up device in a bad model bin.** The bias start-up pull-up (W = 0.42, L = 20)
  falls in a bin whose pclm is near zero, and ngspice warned that Pclm is not
  positive. It is now L = 10.
- **Comparator offset.** The first StrongARM had 5.7 mV of offset sigma. The input pair
  is now W = 8, L = 0.5 and the latch pairs W = 2, L = 0.3, for 3.5 mV and 1.65 ns at
  ss_1v62_0c.
- **Bias mismatch.** The bias current had about 10% sigma. The core devices are now four
  times the area (L = 2), for about 6%.

## Modulator

- **Loop-delay branch.** DAC0 was first 20 uA a side. The loop design (feedforward
  weights 1 and -0.75 on A and B, loop delay 1.05 Ts) needs a direct weight of only
  0.05, about 1.5 uA a side into the 6 kOhm and 8 kOhm sum. DAC0 is now 3 units
  (1.7 uA).
- **Bench speed.** The first converts run used reltol = 1e-4, a 20 ps step limit and a
  full-scale replica DAC in the same deck, and took 186 s for 40 cycles. With the
  default reltol, a 100 ps step limit and the replica in its own short session,
  40 cycles take about 30 s.
