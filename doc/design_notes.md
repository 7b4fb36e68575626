# Design notes

These notes keep what each block's benches showed while it was designed, and every design failure on the way, with its cause and fix. Unless a section says otherwise, every figure comes from `signoff sim` on the schematic netlists that `make netlists` writes from cells/, one bench at one corner a run, with estimated junction areas and no extracted wiring.

## Clock path, comparator and DAC

The clock generator is checked in Icarus by tests/rtl/tb_clock_gen.sv through `scripts/clock_gen_check.sh`: two resets (one released between clk4x edges, one 0.2 ns before a rising edge) and 40 samples after each give `errors = 0` and `unknowns = 0`. In a scratch copy the bench failed on two planted changes (the latch phase without its falling-edge term gave 80 errors, an unknown reset value of the slot counter 640 errors and 640 unknowns). Yosys maps the module to 13 flip-flops, three of them on the falling edge, and 13 gates.

tb_clocks runs ten samples after reset through the co-simulated generator, the bridges and clock_drivers, with native switch devices of the summed switch width of both resonators and the DAC on each phase as gate loads, plus 80 fF of routing a phase (an estimate until layout). A memory switch counts as open below 0.75 V, a steering switch as closed above it, and the latch counts from 0.3 V.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| least gap, memory fall to steering or latch rise (ns) | 0.382 | 0.568 | 0.307 |
| memory fall to opposite steering rise (ns) | 0.539 | 0.782 | 0.444 |
| p1m fall to latch rise (ns) | 0.382 | 0.568 | 0.307 |
| wrong edges | 0 | 0 | 0 |
| lowest crossing of the steering pairs p1s, p2s (V) | 1.757, 1.654 | 1.686, 1.606 | 1.835, 1.695 |
| slowest edge, 10 to 90% (ns) | 0.374 | 0.508 | 0.333 |
| clock-path current, aggressor excluded (uA) | 12.6 | 11.8 | 13.7 |

The steering pairs never both go low, so the steering is make-before-break at every corner.

tb_dac sweeps both codes with the outputs held from 0.75 to 0.95 V, the range of resonator 1's input node, with I_REF from a bench-side copy of the bias (vdd/4 over a res_high_po copy of R_REF) because the bias block had not joined yet.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| out1 level error against I_REF (%) | 0.255 | 0.206 | 0.357 |
| out2 level error against I_REF/4 (%) | 0.277 | 0.211 | 0.459 |
| common-mode residue (uA) | 0.0096 | 0.0148 | 0.0231 |
| steepest output conductance (nS) | 135 | 108 | 229 |
| I_REF (uA) | 14.95 | 12.88 | 17.63 |

tb_comparator drives the latch phase from a bench source through 100 ohm and steps the input current every sample over a pattern from 5 nA to 12 uA.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| wrong decisions | 0 | 0 | 0 |
| smallest input resolved (nA) | 5 | 5 | 5 |
| hysteresis bound (nA) | below 5 | below 5 | below 5 |
| latch to y1 / y2 (ns) | 1.006 / 0.866 | 1.451 / 2.347 | 0.784 / 0.587 |
| hold margin of the y2 register (ns) | 0.336 | 0.515 | 0.213 |
| input node range (V) | 0.645 to 0.926 | 0.644 to 0.913 | 0.656 to 0.952 |

The y2 register takes y1 through a hold race (weak pull-ups slow y1), and its margin is only 0.21 ns at fast_hot. The hysteresis was bounded, not searched for.

### DAC2 level 5 to 11% off
With every bias port fed I_REF, the 1:4 scaling of DAC2 came from a W=8 reference of two or four fingers against a W=2 single-finger output, which gave +5% on the PMOS side and -11% on the NMOS side. In these models a multi-finger device is not the same as that many repeated single devices, even at equal finger width. The reference is now four repeated instances of the output device, and the error is 0.28% at typical.

### DAC1 output conductance of 571 nS
The PMOS main device sat at the edge of triode (0.28 V across it), because the cascode's body effect used up the drop across the self-bias resistor. The cascode became W=16 L=1 (W=4 L=1 in DAC2) and R1P and R2P were lengthened to L=20; the conductance is now 108 to 229 nS over the corners. At fast_hot that is still about 0.04% of resonator 1's memory gm, a share of the 0.15% node-loss target.

### Benches that printed nothing
tb_clocks and tb_dac printed no figures, because a `let` vector belongs to the plot that is current when it is made, so `linearize` and each `dc` hid the constants. Both decks now carry them across (tb_dac runs two DAC instances in one sweep).
