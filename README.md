# eurus-if

eurus-if is a switched-current bandpass sigma-delta modulator on SKY130 at 1.8 V, built from transistors only. It digitises a 1.667 MHz AM IF at a quarter of its 6.67 MHz clock and aims at 60 dB peak SNDR in a 10 kHz channel. The loop is a fourth-order, 1-bit, single-loop modulator made from the second-order lowpass loop by the transform z^-1 to -z^-2, so its two resonators are feedback pairs of lossless discrete integrators. Every memory cell is a fully differential, second-generation, regulated-folded-cascode cell with its own common-mode feedback, and its gate capacitors are MIM capacitors returned to the cell's own vss.

```
 vin, vin_ref ─► buffer ─0.5·x─►(+)─► resonator 1 ─0.125─►(+)─► resonator 2 ─► comparator ─┬─► bs
                                 ▲ ±0.5·FS, y[n-2]        ▲ ±0.125·FS, y[n-1]   (two latches) │
                                 └──── dac out1 ◄─────────┴──── dac out2 ◄────────────────────┘
```

Signal currents are counted a side, (i_p - i_n)/2, and FS is 30 uA. A 0 dBFS input is 0.45 V between vin and vin_ref, which the buffer turns into 15 uA a side through an input resistor of 15 kohm on each pin (two res_high_po units of R_REF's 30 kohm); -6 dBFS is 0.225 V and 7.5 uA. The clock generator is synthesisable SystemVerilog (rtl/clock_gen.sv); in every clocked bench it runs in Icarus through ngspice's d_cosim and drives the switch gates through clock_drivers, a cell of sky130_fd_sc_hd gates.

## Blocks

| Cell | View | Function |
|---|---|---|
| buffer | xschem | pseudo-differential V-to-I input, output steered on p1s |
| memcell_r1, memcell_r2 | xschem | memory cells of resonator 1 (J1 = 96 uA a side) and resonator 2 (J2 = 24 uA) |
| memcell_r1_a1, memcell_r1_a2, memcell_r1_b1 | SPICE, written by make | memcell_r1 at each position's MIM widths (memcell_r1_a2 also serves B2), the cells that will be drawn |
| mirror_r1, mirror_r2 | xschem | k1, k2 and output copies with their steering switches, local bias |
| comparator | xschem | regenerative current comparator with the y[n-1] and y[n-2] latches |
| dac | xschem | stacked-cascode 1-bit DAC, out1 +-15 uA, out2 +-3.75 uA |
| bias | xschem | I_REF = (vdd/4)/R_REF and every bias current |
| clock_drivers | xschem | sky130_fd_sc_hd drivers with the break-before-make interlock |
| resonator1, resonator2 | SPICE | four memory cells and one mirror cell each; resonator 1 is drawn by scripts/layout/resonator1.tcl from its cells' layouts (doc/resonator1_layout.png) |
| clocking | SPICE | co-simulated clock generator with its bridges and drivers |
| eurus_if | SPICE | top level: vin, vin_ref, clk4x, rst_n, bs, vdd, vddd, vss |
| clock_gen | SystemVerilog | four-phase generator from clk4x |

## Results

Unless a row says extracted, every figure comes from the schematic netlists, from `signoff sim signoff/eurus_if.toml BENCH --corner CORNER` runs of this design on the new phase map with noise attempt 3's cells (copy-source buffers in mirror_r1, every resonator 1 MIM at 1.5 times; doc/design_notes.md names each run and its CPU time); CI repeats them all in `signoff run`. Rows on the pending list are marked open. Three configurations are run: `signoff/eurus_if.toml` (kind models) holds every row of the whole design on the schematic; `signoff/memcell_r1.toml` (kind analog) checks the memory cell's three positions (scripts/layout/memcell_r1.tcl) and mirror_r1 (scripts/layout/mirror_r1.tcl) in DRC, LVS and extraction, and holds its ratio, settling and charge-injection rows on them through tb_memcell, whose planted layout fault (a gate line beside a phase line) it must catch; `signoff/resonator1.toml` checks resonator 1 drawn whole (scripts/layout/resonator1.tcl places the four positions and mirror_r1 and wires them) in DRC, LVS and extraction, and holds resonator 1's peak on its extraction.

| Row | Limit | typical | slow_cold | fast_hot | Source | State |
|---|---|---|---|---|---|---|
| memcell_ratio_error, tb_memcell (%) | at most 0.5 | 0.083 | 0.093 | 0.057 | schematic, tb_memcell | met |
| memcell_ratio_error, tb_memcell (%) | at most 0.5 | 0.044 | 0.039 | 0.066 | extracted positions and mirror_r1, `signoff run signoff/memcell_r1.toml` | met |
| memcell_settle_hot, memcell_settle_b1_hot, tb_memcell, slow and hot (%) | at most 0.35 | | 0.107, 0.132 (schematic); 0.089, 0.082 (extracted) | | schematic tb_memcell; extracted, `signoff run signoff/memcell_r1.toml` | met |
| memcell_injection, tb_memcell (%), project row | at most 0.1 | 0.034 | 0.036 | 0.031 | extracted, `signoff run signoff/memcell_r1.toml` (schematic 0.008 at typical and slow_cold) | met |
| resonator1_peak, tb_resonator (%) | within 1 | -0.079 | -0.078 | -0.077 | schematic, tb_resonator | met |
| resonator1_peak, tb_resonator (%) | within 1 | -0.093 | -0.094 | -0.092 | extracted resonator 1 (resonator 2 and the clock drivers on their schematics), `signoff run signoff/resonator1.toml` in the clean-clone CI run of d2d7494 | met; open in signoff until resonator 2 and the clock drivers are drawn |
| resonator2_peak, tb_resonator (%) | within 1 | -0.092 | -0.101 | -0.080 | schematic, tb_resonator | met |
| modulator_tone, tb_modulator (dB) | within 1 | -0.17 | +0.28 | -0.64 | schematic, tb_modulator | met |
| modulator_state, tb_modulator | at most 0.8 | 0.593 | 0.531 | 0.615 | schematic, tb_modulator | met |
| power, tb_modulator (mW), judged at typical | at most 5 | 5.59 | 4.57 | 6.93 | schematic, tb_modulator | open |
| supply_tone, tb_supply, 2 mismatch samples (dBFS) | at most -40 | -78.8, -75.0 | | | schematic, tb_supply | met |
| loop_phase_margin, tb_loops (deg), with the copy-source buffers | at least 45 | 54.96 | 54.86 | 54.82 | schematic, tb_loops | met |
| bias_startup, tb_bias_start (us) | at most 20 | 11.6 | 13.2 | 8.6 | schematic, tb_bias_start (first circuit's run; the bias block has not changed) | met |
| noise_snr, tb_noise, SNR at -6 dBFS from .noise (dB), project row | at least 58 | 58.69 | 58.04 (58.21 at 85 C) | 59.51 | schematic, tb_noise, an estimate from .noise | met |
| peak_sndr, model_agreement, tb_model | | | | | | open, the model is not built |
| clock_bench, clock_reset, tb_clock_gen (Icarus) | 0 | 0, 0 | | | RTL, tb_clock_gen | met |
| clock_flow_violations, slack, tb_clock_flow (OpenROAD) | 0, at least 0 ns | 0; 0.626 ns slow, 0.151 ns fast | | | routed gate level, tb_clock_flow | met |

The memory phases meet at e0 and e4 (a 73.4 ns window of 75 ns). With the copies' PMOS source gates driven by a buffer of each holding cell's CMFB voltage, B1 settles like A2, every MIM of resonator 1 grew to 1.5 times, and the SNR at -6 dBFS reaches 58.04 dB at slow_cold, the worst corner, 0.04 dB over the row (noise attempt 3). The whole modulator regulates at every corner: the -6 dBFS tone reads within 0.64 dB of its level and no memory pair passes 0.62 of its bias over the 400 clocks. The long benches integrate with gear at trtol 7 and force steps of 24.3 ps or less across the comparator's decision at e3 (doc/design_notes.md, The decision at e3 fell back into the coarse time step); a 400-clock run takes about 62 minutes of one core. Power is 5.59 mW at typical against 5 mW (the copy-source buffers added 0.17 mW) and is on the pending list. The project's own rows (settling at the slow and hot crossing at A2 and B1, node loss, pole radius, k1 k2 over 30 mismatch samples, clock gap, DAC levels, buffer gain and more) are in `signoff/eurus_if.toml` and `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | writes the netlists from xschem and runs tb_modulator at the typical corner, printing the tone level (`make sim BENCH=tb_memcell CORNER=slow_cold` runs another bench or corner) |
| `make test` | the test command: builds everything from source, runs the Tcl tests, runs `signoff run` on every configuration in signoff/ and prints the pending list |

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice, xschem, Icarus Verilog, Tcl, OpenROAD-flow-scripts and the SKY130 kit under `$PDK_ROOT`. `signoff run` ends in one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints. `.ci/run` installs what it needs and calls `make test`.

Design notes, with every failure met on the way, are in doc/design_notes.md, and the review of the plan with the test that covers each finding in doc/design_review.rst.
