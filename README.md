# gorq

gorq is a 4th-order band-pass continuous-time delta-sigma modulator IP in SKY130 for the
continuous-wave Doppler receiver of a 20 MHz ultrasound pencil probe. It samples at
fs = 80 MHz and digitizes a 200 kHz band centred on fs/4 = 20 MHz into a 1-bit stream,
which the receiver demodulates by the sequences 1,0,-1,0 and 0,1,0,-1. Full scale is
1 Vpp differential, the supply 1.62 to 1.98 V and the temperature 0 to 85 C.

The loop filter is two single-opamp resonators (R = 2 kOhm res_high_po, C = 3.98 pF
cap_mim_m3_1, the network at the R/2 level), each restored to a high Q by its own 6-bit
positive-feedback resistor bank and tuned by a shared 7-bit capacitor trim. A resistive
feedforward sum drives a StrongARM comparator with an SR latch, retimed by one clock in a
kit flop. A complementary NRZ current DAC feeds resonator A, and a small direct DAC branch
into the summing node compensates the full-cycle loop delay. A constant-gm bias feeds
every block.

```
 inp/inn --Rin--+-----------+               +-----------+
                | resonator |---Rin+R------>| resonator |---4R--+
     DAC1 ----->|     A     |               |     B     |       |
     kick A --->+-----------+               +-----------+       v
                      |                        ^ kick B       (sum) --> StrongARM + SR latch --> flop --> out
                      +-------------3R---------------------------^          ^                       |
                                                         DAC0 (loop delay) -+                       |
     DAC1 (NRZ, cascoded, complementary) <------------------------------------------------------------+
```

## Results

RESULTS_TABLE

The converts bench calibrates the transistor circuit as the start-up calibration will:
it trims the capacitors, searches each resonator's Q code (A with B at code 0, then B),
sets each code two below its oscillation threshold, re-trims until the trim holds, sets
the full-scale trim from a DC run of DAC1 through a replica input path, and then
converts 400 cycles of a phase-locked -6 dBFS 20 MHz tone. The last 256 bits are
demodulated by `scripts/demod.tcl`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode vdd/2, 1 Vpp differential full scale |
| clk | input | 80 MHz sampling clock |
| out | output | bitstream, retimed by one clock, 1 for a positive input |
| cal | input | calibration: parks both resonators' inputs, splits DAC1 equally to both sides |
| quench | input | resets both resonators (switch across each C1) |
| kicka, kickb | input | one-cycle kick into resonator A or B during calibration |
| qa[5:0], qb[5:0] | input | Q codes of resonators A and B |
| t[6:0] | input | capacitor trim, shared by both resonators |
| f[3:0] | input | full-scale trim, 70% to 120% of the nominal DAC current |
| vcm | output | vdd/2 reference |

## Use

Two commands do everything on a fresh machine with the tools below:

```
make sim       # builds the netlists and runs the converts bench at the typical corner
bash .ci/run   # installs what it uses, builds everything and runs the tests and signoff
```

`make` alone builds the xschem netlists into `build/`. `make check` runs the measurement
scripts' tests (`tests/run.tcl`) and then `signoff run` on each configuration in
`signoff/`.

## Tools

- `signoff`, the project's sign-off command. It runs the benches at the typical, slow and
  fast corners and holds each figure to the specification's limits. Only a run whose last
  line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
  the pending list `signoff/pending`.
- ngspice (45), xschem, and the sky130A PDK under `$PDK_ROOT`.
- tclsh 8.6 and GNU make (Debian packages tcl and make, which `.ci/run` installs).

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: opamp, Q bank, capacitor trim, StrongARM, SR latch, DAC, bias |
| `spice/` | resonator, comparator and core, above the leaf cells |
| `benches/` | ngspice decks and Tcl command benches |
| `scripts/` | Tcl: ngspice session driver, trim search, fs/4 demodulation |
| `tests/` | tests of the Tcl measurements, inputs in `tests/cases/` |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review table and design notes |
