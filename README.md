# eurus-if

eurus-if is a switched-current bandpass sigma-delta modulator on SKY130 at 1.8 V, built from transistors only. It digitises a 1.667 MHz AM IF at a quarter of its 6.67 MHz clock and aims at 60 dB peak SNDR in a 10 kHz channel. The loop is a fourth-order, 1-bit, single-loop modulator made from the second-order lowpass loop by the transform z^-1 to -z^-2, so its two resonators are feedback pairs of lossless discrete integrators built from fully differential regulated-folded-cascode memory cells.

```
 vin, vin_ref ─► buffer ─0.5·x─►(+)─► resonator 1 ─0.125─►(+)─► resonator 2 ─► comparator ─┬─► bs
                                 ▲ ±0.5·FS, y[n-2]        ▲ ±0.125·FS, y[n-1]   (two latches) │
                                 └──── dac out1 ◄─────────┴──── dac out2 ◄────────────────────┘
```

## Results

The first cut is being built; every row of the specification that is not met yet is listed, with its reason, in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | writes the netlists from xschem and runs tb_modulator at the typical corner (`make sim BENCH=tb_memcell CORNER=slow_cold` runs another bench or corner) |
| `make test` | the test command: builds everything from source, runs the Tcl tests, runs `signoff run` on every configuration in signoff/ and prints the pending list |

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice, xschem, Icarus Verilog, Tcl and the SKY130 kit under `$PDK_ROOT`. `signoff run` ends in one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
