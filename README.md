# eurus-if

eurus-if is a switched-current bandpass sigma-delta modulator on SKY130 at 1.8 V, built from transistors only. It digitises a 1.667 MHz AM IF at a quarter of its 6.67 MHz clock and aims at 60 dB peak SNDR in a 10 kHz channel. The loop is a fourth-order, 1-bit, single-loop modulator made from the second-order lowpass loop by the transform z^-1 to -z^-2, so its two resonators are feedback pairs of lossless discrete integrators. Every memory cell is a fully differential, second-generation, regulated-folded-cascode cell with its own common-mode feedback, and its gate capacitors are MIM capacitors returned to the cell's own vss.

```
 vin, vin_ref ─► buffer ─0.5·x─►(+)─► resonator 1 ─0.125─►(+)─► resonator 2 ─► comparator ─┬─► bs
                                 ▲ ±0.5·FS, y[n-2]        ▲ ±0.125·FS, y[n-1]   (two latches) │
                                 └──── dac out1 ◄─────────┴──── dac out2 ◄────────────────────┘
```

FS is 30 uA. A -6 dBFS input is 0.225 V between vin and vin_ref, which the buffer turns into 7.5 uA of signal current through two 30 kohm res_high_po resistors. The clock generator is synthesisable SystemVerilog (rtl/clock_gen.sv); in every clocked bench it runs in Icarus through ngspice's d_cosim and drives the switch gates through clock_drivers, a cell of sky130_fd_sc_hd gates.

## Blocks

| Cell | View | Function |
|---|---|---|
| buffer | xschem | pseudo-differential V-to-I input, output steered on p1s |
| memcell_r1, memcell_r2 | xschem | memory cells of resonator 1 (J1 = 96 uA a side) and resonator 2 (J2 = 24 uA) |
| mirror_r1, mirror_r2 | xschem | k1, k2 and output copies with their steering switches, local bias |
| comparator | xschem | regenerative current comparator with the y[n-1] and y[n-2] latches |
| dac | xschem | stacked-cascode 1-bit DAC, out1 +-15 uA, out2 +-3.75 uA |
| bias | xschem | I_REF = (vdd/4)/R_REF and every bias current |
| clock_drivers | xschem | sky130_fd_sc_hd drivers with the break-before-make interlock |
| resonator1, resonator2 | SPICE | four memory cells and one mirror cell each |
| clocking | SPICE | co-simulated clock generator with its bridges and drivers |
| eurus_if | SPICE | top level: vin, vin_ref, clk4x, rst_n, bs, vdd, vddd, vss |
| clock_gen | SystemVerilog | four-phase generator from clk4x |

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), from `signoff sim signoff/eurus_if.toml BENCH --corner CORNER` runs of this design, one bench at one corner; CI repeats them all in `signoff run`. Rows on the pending list are marked open.

| Row | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| memcell_ratio_error, tb_memcell (%) | at most 0.5 | 0.085 | 0.096 | 0.059 | met |
| resonator1_peak, tb_resonator (%) | within 1 | -0.078 | -0.067 | -0.046 | met |
| resonator2_peak, tb_resonator (%) | within 1 | -0.107 | -0.115 | -0.082 | met |
| modulator_tone_typical, tb_modulator (dB) | within 1 | -3.86 | | | open |
| modulator_state_typical, tb_modulator | at most 0.8 | 2.80 | | | open |
| modulator_tone, tb_modulator (dB) | within 1 | -3.86 | -0.86 | +5.29 | open |
| modulator_state, tb_modulator | at most 0.8 | 2.80 | 10.3 | 1.04 | open |
| power, tb_modulator (mW) | at most 5 | 5.11 | | | open |
| supply_tone, tb_supply, 2 mismatch samples (dBFS) | at most -40 | -21.3, -6.1 | | | open |
| cmfb_phase_margin, tb_loops (deg) | at least 50 | 83.1 | 86.8 | 79.2 | met |
| loop_phase_margin, tb_loops (deg) | at least 45 | 51.1 | 50.7 | 51.5 | met |
| bias_startup, tb_bias_start (us) | at most 20 | 11.6 | 13.2 | 8.6 | met |
| peak_sndr, model_agreement, tb_model | | | | | open, the model is not built |
| clock_bench, clock_reset, tb_clock_gen (Icarus) | 0 | 0, 0 | | | met |
| clock_flow_violations, slack, tb_clock_flow (OpenROAD) | 0, at least 0 ns | 0; 0.626 ns slow, 0.151 ns fast | | | met |

The loop regulates only in part. With the comparator's strobe in place the bitstream carries the bandpass pattern at fs/4, but the A integrators of both resonators pass 0.8 J in about half of the 400 clocks, so the tone and state rows are open; doc/design_notes.md keeps what is known. Power is 5.11 mW at typical against 5 mW. The project's own rows (settling at the slow and hot crossing, node loss, pole radius, k1 k2 over 30 mismatch samples, clock gap, DAC levels, buffer gain and more) are in `signoff/eurus_if.toml` and `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | writes the netlists from xschem and runs tb_modulator at the typical corner, printing the tone level (`make sim BENCH=tb_memcell CORNER=slow_cold` runs another bench or corner) |
| `make test` | the test command: builds everything from source, runs the Tcl tests, runs `signoff run` on every configuration in signoff/ and prints the pending list |

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice, xschem, Icarus Verilog, Tcl, OpenROAD-flow-scripts and the SKY130 kit under `$PDK_ROOT`. `signoff run` ends in one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints. `.ci/run` installs what it needs and calls `make test`.

Design notes, with every failure met on the way, are in doc/design_notes.md, and the review of the plan with the test that covers each finding in doc/design_review.rst.
