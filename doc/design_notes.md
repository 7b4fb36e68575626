# Design notes

These notes keep what each block's benches showed while it was designed, and every design failure on the way, with its cause and fix. Unless a section says otherwise, every figure comes from `signoff sim` on the schematic netlists that `make netlists` writes from cells/, one bench at one corner a run, with estimated junction areas and no extracted wiring.

## Clock path, comparator and DAC

The phase map gives each memory phase half a sample: p1m and p1s are high from e0 to e4, p2m and p2s from e4 to e8, latch from e3 to e5 and shift from e6 to e7. The memory phases meet at e0 and e4, and clock_gen gives one edge there; clock_drivers orders it at the switch gates. At e4 p1m falls at once, p1s falls and p2s rises once p1m is down at the gates (each steering pair making before it breaks), and p2m rises once p1s is off and p2s on, read back at the gates through an inverter each; e0 is the mirror. A steering phase therefore stays on until its own memory phase is off, and a memory phase rises only once both steering pairs have changed, so the routed generator's spread between phases (up to 0.9 ns at slow) moves the edges but not their order. The comparator's take phase, on which y[n-1] takes the decision, is latch gated by p1m_b, the complement taken at the memory switches. In reset p1m_i and p2m_i are both high; the o211ai of each memory phase lets it rise without the steering change while the other memory input is high, so the drivers start with both memory phases on and both steering phases off.

The clock generator is checked in Icarus by tests/rtl/tb_clock_gen.sv through `scripts/clock_gen_check.sh`: two resets (one released between clk4x edges, one 0.2 ns before a rising edge) and 40 samples after each, against the slot table of the six outputs, give `errors = 0` and `unknowns = 0` (signoff sim, tb_clock_gen). The planted fault tests/faults/latch_two_slots.patch keeps latch high from e3 to e6 and gives 80 errors (applied by hand with git apply and reverted; the configuration's fault run was not made). p1m is rise_first alone, which is set in reset, so p1m does not move at the first e0 where the hold flag falls; p1s is rise_first gated by the hold flag, latch a single falling-edge flag and shift a rising-edge flag gated by a falling-edge one.

tb_clocks runs ten samples after reset through the co-simulated generator, the bridges and clock_drivers, with native switch devices of the summed switch width of both resonators and the DAC on each phase as gate loads, plus 80 fF of routing a phase (an estimate until layout). A memory switch counts as open below 0.75 V, a steering switch as closed above it, and take and shift count from 0.3 V. Figures from `signoff sim signoff/eurus_if.toml tb_clocks`, schematic:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| least gap of the order (ns, row clock_gap) | 0.357 | 0.528 | 0.285 |
| e4: p1m fall to p1s fall (ns) | 0.731 | 1.018 | 0.605 |
| e4: p1m fall to p2s rise (ns) | 0.601 | 0.875 | 0.492 |
| e4: p1s fall or p2s rise to p2m rise (ns) | 0.382 | 0.528 | 0.311 |
| e0: p2m fall to p2s fall (ns) | 0.692 | 0.978 | 0.568 |
| e0: p2m fall to p1s rise (ns) | 0.594 | 0.848 | 0.484 |
| e0: p2s fall or p1s rise to p1m rise (ns) | 0.385 | 0.533 | 0.310 |
| p1m fall to take rise (ns, row clock_take_gap) | 0.357 | 0.536 | 0.285 |
| shift inside p1s low (ns) | 19.44 | 19.72 | 19.32 |
| wrong edges | 0 | 0 | 0 |
| lowest crossing of the steering pairs p1s, p2s (V) | 1.757, 1.668 | 1.686, 1.620 | 1.835, 1.715 |
| slowest edge, 10 to 90% (ns) | 0.369 | 0.504 | 0.328 |
| clock-path current, aggressor excluded (uA) | 13.9 | 12.9 | 15.1 |

p1m is above 0.75 V for 73.9 ns at typical, 73.4 ns at slow_cold and 74.1 ns at fast_hot of the 75 ns sample (from the edge times of the same runs), against 56 ns with whole slots. The steering pairs never both go low, so the steering is make-before-break at every corner. tb_clocks took 223 s of CPU at typical. tb_clock_flow with the new output in the SDC's output-delay list gave `violations = 0`, `slack_slow_ns = 0.626` and `slack_fast_ns = 0.151`, the same as before (signoff sim, tb_clock_flow).

tb_dac sweeps both codes with the outputs held from 0.75 to 0.95 V, the range of resonator 1's input node, with I_REF from a bench-side copy of the bias (vdd/4 over a res_high_po copy of R_REF) because the bias block had not joined yet.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| out1 level error against I_REF (%) | 0.255 | 0.206 | 0.357 |
| out2 level error against I_REF/4 (%) | 0.277 | 0.211 | 0.459 |
| common-mode residue (uA) | 0.0096 | 0.0148 | 0.0231 |
| steepest output conductance (nS) | 135 | 108 | 229 |
| I_REF (uA) | 14.95 | 12.88 | 17.63 |

The comparator decides at e3 on resonator 2's B1 copy, which holds through p1m, and holds its decision regenerated until its precharge at e5. y[n-1] (y1) is a NOR latch whose set and reset pass through a series device on take, so it takes the decision only once p1m is off at the gates, about 1 ns after e4. y[n-2] (y2) is a master and a slave: the master is a clocked inverter from y1 that is open only while p1s is high and latch low (e0 to e3), and the slave takes the master on shift (e6 to e7), while both DAC outputs are dumped. The master shuts a slot before take can move y1, and the slave shuts at e7, a slot before the master can open again at e0, so neither register races. The input stage, the precharge, the cross-coupled pair and the strobe are unchanged, so the offset is too.

tb_comparator drives latch, take (0.8 ns after latch would rise at e4, as from the drivers), shift and p1s through kit inverters, and steps the input current 1 ns after e4, where B1 begins to sample and its copy moves while the comparator still holds, over a pattern from 5 nA to 12 uA. Figures from `signoff sim signoff/eurus_if.toml tb_comparator`, schematic:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| wrong decisions | 0 | 0 | 0 |
| wrong y2 against the y1 of the sample before | 0 | 0 | 0 |
| smallest input resolved (nA) | 5 | 5 | 5 |
| hysteresis bound (nA) | below 5 | below 5 | below 5 |
| latch to set or reset, inputs of 20 nA and more (ns) | 0.796 | 1.265 | 0.571 |
| take to y1 / shift to y2 (ns) | 0.534 / 0.750 | 0.735 / 2.617 | 0.420 / 0.464 |
| hold margin of the master at e3 / the slave at e7 (ns) | 19.71 / 19.40 | 19.76 / 19.37 | 19.69 / 19.42 |
| wrong decisions at the loop's time step, inputs of 1 uA and more | 0 | 0 | 4 |
| input node range (V) | 0.646 to 0.871 | 0.644 to 0.866 | 0.657 to 0.888 |

The decision is made well inside e3 to e4 at every corner, and the input step 1 ns after e4 does not move the held decision. The register hold margin, 0.21 ns at fast_hot in the first circuit, is now about a slot at every corner (row comparator_register_hold). Each run took 4 to 5 minutes of one core. The hysteresis was bounded, not searched for.

A 40-clock scratch pilot of the whole modulator at typical (tb_modulator cut to 40 clocks, scratch configuration, schematic, the y2 master at its first width of 1 um, see below) ran in 278 s of analysis time and 281 s of CPU, read 5.42 mW, and kept every memory pair's state ratio below 0.60 (resonator 1 at most 0.49, resonator 2 at most 0.60), so the loop stays bounded under the new phase map over those clocks. Its tone was not read: 40 clocks are too few for the tone reader, and no 400-clock run was made.

### DAC2 level 5 to 11% off
With every bias port fed I_REF, the 1:4 scaling of DAC2 came from a W=8 reference of two or four fingers against a W=2 single-finger output, which gave +5% on the PMOS side and -11% on the NMOS side. In these models a multi-finger device is not the same as that many repeated single devices, even at equal finger width. The reference is now four repeated instances of the output device, and the error is 0.28% at typical.

### DAC1 output conductance of 571 nS
The PMOS main device sat at the edge of triode (0.28 V across it), because the cascode's body effect used up the drop across the self-bias resistor. The cascode became W=16 L=1 (W=4 L=1 in DAC2) and R1P and R2P were lengthened to L=20; the conductance is now 108 to 229 nS over the corners. At fast_hot that is still about 0.04% of resonator 1's memory gm, a share of the 0.15% node-loss target.

### Benches that printed nothing
tb_clocks and tb_dac printed no figures, because a `let` vector belongs to the plot that is current when it is made, so `linearize` and each `dc` hid the constants. Both decks now carry them across (tb_dac runs two DAC instances in one sweep).

### The plan's shift phase would have fed y[n-1] to both DAC outputs
The phase map lets y[n-1] take the decision once p1m has fallen (e4) and y[n-2] take y[n-1] on shift (e6). Taken as written, y2 would copy y1 after y1 already holds the new decision, so from e6 to the next e4 both bits would be the same, and in the next p1s window DAC out1 would feed resonator 1 with y[n-1] instead of y[n-2] (the loop equations need d1·y[n-2] into resonator 1 and d2·y[n-1] into resonator 2, Whole modulator). y2 is therefore a master and a slave: the master copies y1 while p1s is high and latch low (e0 to e3), when y1 still holds the previous decision, and the slave takes the master on shift. Both registers still shut a slot before their input can move, which is what the plan asks of shift.

### The y2 master lost to its keeper at slow_cold
With three series pfet_01v8 of 1 um in the master's clocked inverter, the first tb_comparator runs gave no wrong y2 at typical and fast_hot but 7 at slow_cold (of 15 cycles compared): y2 stayed high, because the stack could not pull the master node up against the 0.42/1 keeper at ss, -20 C and 1.71 V. The three PMOS are now 2 um wide, and slow_cold gives 0 (the figures above are from the widened master at all three corners).

### More wrong decisions at the loop's time step at fast_hot
At the 1 ns time step of the loop benches the comparator made 4 wrong decisions at fast_hot on inputs of 1 uA and more (5 with the first master width), against 1 before the phase map changed; typical and slow_cold give 0, and with the bench's 20 ps step every corner decides right down to 5 nA. The decision itself did not change (same input stage and strobe); what changed is that the latch now rises at e3 and the bench's input steps 1 ns after e4, while the comparator holds. We did not find which of the two the coarse step gets wrong. The row comparator_loop_step stays on the pending list.

### tb_resonator read a dumped copy and kicked A2
tb_resonator kept its readings on the old map's slots after its phases came from the new clock path. It read both held copies 1 ns before e5, but on the new map p1s falls 1.2 to 1.6 ns after e4 and p2m rises 1.4 to 2.0 ns after e4 (this bench, fast_hot to slow_cold), so at that instant resonator 1's output copy was steered into the dump and B1, of which both outputs are copies, was sampling its next state. Its gap reading took the first latch rise after e4, which is now the next sample's e3, about 130 ns later, so it bounded nothing. The unchanged deck on the new map (typical, 603 s of CPU, run from a scratch checkout of the same commit) read res1_peak_error_pct 27.4% and res1_pole_radius 0.614, a miss of the locked resonator1_peak row, because it fitted the current of the open output switch (at most 0.23 uA against 1.8 uA of held signal). Resonator 2 alone, whose output copy is not steered, read -0.086% and 0.99632, within 0.001 points and 0.00001 of the corrected bench: late in B1's sampling window its copy already carries the next held state, and a reading one clock on does not move the poles. The copies are now read 1 ns before e4, where B1 holds and p1s steers, and the gap reading is the order that tb_clocks reads at e0 and e4, with take after p1m's fall in place of the latch. The kick, which ran to 5 ns after e4, also flowed into A for about 3 ns after p1s had fallen, first onto a node that no switch held and then into A2 once p2m had closed it. A2 settles that away long before it opens at e8, so the kick did not reach the figures, but the circuit's own inputs stop with p1s. The kick is now a window from 3 ns after e0 to 5 ns after e4 multiplied by a smooth step of p1s at 0.75 V, and the bench prints its share where p1m falls (1 at every corner) and where p2m rises (below 1e-13).

Figures of the corrected bench on the new map (`signoff sim signoff/eurus_if.toml tb_resonator`, schematic, today's MIM widths), against the same rows on the old map in Bench figures of the memory cells and resonators:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| res1_peak_error_pct (row resonator1_peak, within 1) | -0.077 (-0.058) | -0.077 (-0.067) | -0.072 (-0.046) |
| res2_peak_error_pct (row resonator2_peak, within 1) | -0.087 (-0.105) | -0.097 (-0.115) | -0.072 (-0.082) |
| res1_pole_radius (at least 0.997, at most 1) | 0.99658 (0.99623) | 0.99669 (0.99657) | 0.99629 (0.99634) |
| res2_pole_radius (at least 0.997, at most 1) | 0.99633 (0.99585) | 0.99621 (0.99590) | 0.99623 (0.99630) |
| gap_memory_ns, least gap of the order, three resonators' load | 0.266 | 0.353 | 0.219 |
| gap_take_ns, p1m fall to take rise, take unloaded | 0.100 | 0.150 | 0.080 |
| e4 to p1m fall, p1s fall, p2m rise (ns) | 0.74, 1.31, 1.58 | 0.81, 1.60, 1.96 | 0.69, 1.17, 1.39 |
| CPU (s) | 594 | 523 | 543 |

Every row that was met stays met, and the pole-radius rows stay missed. The new reading takes the same held sample as the old one did on the old map, and the kick lies before clock 10, where the fit starts, so neither change of the bench explains the pole radii moving by +0.0004 and +0.0005 at typical and -0.0001 at fast_hot, nor resonator 1's peak moving by -0.026 points at fast_hot. The move belongs to the new map (the memory window of about 73 ns, the drivers' edge order and rates); which part of it moves the loss a transfer the other way at fast_hot is not found. The gap of take is shorter here than tb_clocks' 0.29 to 0.54 ns because no comparator loads take in this bench; min_gap_ns, their least, gates no row.

### Benches whose phases assume the old map
tb_memcell drove its own phases with p1m from e1 to e4, p2m from e5 to e8 and each steering phase for five slots, and its settling steps followed the same slots; it now runs on the new map (Memory cells, Settling on the new phase map). tb_resonator now reads on the new map (above) and was run at all three corners, on the MIM widths from before noise attempt 2. tb_noise and tb_loops hold each phase at the DC level of one phase, which both maps share; their comparator instances carry the new ports only (take and shift tied to the grounded latch level, shift_b to latch_b, and p1s and p1s_b from their phase levels). tb_loops was run at typical with its five mismatch samples side by side (220 s of wall time, 700 s of CPU), before the MIMs grew: CMFB 83.14 degrees, least other margin 51.15 (the memory diode connection), integrator common-mode gain 0.0220, bias loop 81.34 and buffer loop 69.82 degrees, every row met (mismatch samples at least 81.74 and 51.00 degrees). The first four agree with Loop stability within 0.15 degrees; the buffer loop reads 0.9 degrees above that table's 68.9, and no run with the old comparator on this commit was made, so whether the comparator's change or an earlier one moved it is not known. tb_copies closes every memory switch and dumps every copy, tb_dac and tb_buffer hold p1s high, and tb_bias_start has no phases, so none of them depends on the map, and they were not rerun. The MIM capacitances have since grown for the longer window, and tb_noise and tb_loops were rerun on them (Noise attempt 2).

## Input buffer and bias block

### Bias block

The bias block makes one master current, I_REF = V_REF/R_REF, and hands out cascoded copies of it. V_REF is vdd/4 from four equal res_high_po units, filtered by the divider's own 150 kΩ, an 855 kΩ series resistor and a 10 pF MIM capacitor to vss. R_REF is the same W = 1 µm, 30 kΩ res_high_po unit as the buffer's input resistors, so the DAC level and the input signal current share the resistor corner and full scale only follows vdd/4 over the ratio of two matched resistors.

A PMOS-input error amplifier compares V_REF with the top of R_REF (node sense). Its pair is degenerated by 200 kΩ between two separate tail sources, which keeps the loop transconductance low enough for a 5 pF dominant-pole capacitor at its output. A second stage (MDRV) sinks the current of the master PMOS diode (MPA with its cascode), and a copy of that diode (MPX) feeds R_REF, which closes the loop. The PMOS diode and the NMOS diode (MNN) both use a 20 kΩ resistor between the mirror gate and the cascode gate, as the DAC does, so every unit sits at about 0.3 V of drain voltage. Every output is a unit with its cascode on these two gate pairs. MDRV is sized to the current density of the amplifier's mirror, so the amplifier needs no systematic input to hold it.

The amplifier tails are mirrored from a resistor-fed diode (MTBIAS), not from the master, so the amplifier is alive as soon as vdd exceeds one Vsg and pulls the master up whenever sense is below V_REF. The explicit start-up (MSU1 to MSU3) lifts the second-stage gate while the master PMOS diode carries nothing, and it lets go once the master carries a few µA, so it never fights the loop. From the zero state at full supply the reference reaches half its value in 0.5 to 1.0 µs at the three corners (scratch transient, not a bench row).

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| ib_r1_0..2, ib_r2_0..2 | sink | 15 µA out of a PMOS diode in each resonator |
| isnk_d1, isnk_d2, isnk_c | sink | 15 µA out of the DAC's and the comparator's PMOS diodes |
| isrc_d1, isrc_d2, isrc_c | source | 15 µA into the DAC's and the comparator's NMOS diodes |
| isnk_b | sink | 15 µA out of the buffer's PMOS diode (appended port) |

Outputs against the master current, from DC sweeps of the output node (scratch decks with the signoff corner models):

| Output | Node voltage | Error, over the three corners |
|---|---|---|
| sinks | 0.6 to 1.5 V (resonator diodes at vdd - 1.1 V and above) | -0.40 to -0.18% |
| sinks | 0.5 V | -0.32 to -0.50% |
| sinks | 0.4 V | -0.38 to -1.12% |
| sources | 0.2 to 1.1 V | +0.14 to -0.45% |
| sources | 1.2 V | -0.51 to -0.67% |

The master itself is +0.10% (typical), +0.03% (slow_cold) and +0.34% (fast_hot) off V_REF/R_REF. The fast_hot error is the amplifier's remaining input (1.6 mV) at a DC loop gain of 37 dB. The low-pass corner from vdd to V_REF is 16.1 kHz at typical, 13.3 kHz at slow_cold and 19.9 kHz at fast_hot, and at 1.6675 MHz V_REF is 38.7, 40.8 and 36.5 dB below its DC share of vdd (scratch AC runs). The block draws about 52 µA of its own at typical, besides the 13 output currents, which run through the consumers' diodes.

### Input buffer

Each side is a current conveyor. vin (or vin_ref) reaches node in_p (in_n) through R_in, a 30 kΩ res_high_po unit. MB sinks 30 µA from in_p, and the common-gate device MC passes the bias plus the signal current to node o_p. The regulation amplifier MA (an lvt common source with a quarter-unit PMOS load) holds in_p at its own Vgs, about 0.49 to 0.59 V, so the input node stays below 100 Ω at the tone. Because the input network is AC coupled, vin settles at that voltage and R_in carries signal only. A pair of PMOS units (MX) puts 30 µA back into o_p, so only the signal current leaves the cell. A positive vin - vin_ref pushes current into out_p and pulls it from out_n. A step of vss against the source's ground reaches both input resistors alike and leaves as common mode.

MB's reference is an NMOS diode fed by one PMOS unit from the buffer's own PMOS diode (MPD, on isnk_b), and MX hangs on that same PMOS diode, so the two 30 µA currents that must cancel come from one reference current and differ only by mirror matching. The PMOS diode uses 0.4 V across its resistor (26.7 kΩ) instead of 0.3 V, because at 0.3 V the PMOS units sat at 0.26 V of drain voltage and the output conductance was twice as high.

The output is steered like the DAC's out1: native switches pass o_p to out_p while p1s is high and to a shared dump while p1s_b is high, so the input and the feedback enter A1 in the same window. The dump is an nfet_01v8 10/4 diode fed with 30 µA, the current density of the 32/4 memory device at 96 µA, so it sits within 5 to 7 mV of the stand-in's voltage at every corner and can take a full-scale peak, because with vin_ref returned to ground the dump sees the whole signal of one side. We found no reason to keep the output continuous, which would also put the input into A2's window. In a scratch run at typical with p1s clocked, the current into out_p at each e4 matched the current with p1s held high within 0.1 nA.

| Port | Direction | Use |
|---|---|---|
| vin, vin_ref | input | through R_in each, AC coupled off chip |
| out_p, out_n | output | to resonator 1's A node (in_p, in_n) |
| p1s, p1s_b | input | steering phase and its complement |
| vdd, vss | supply | |
| isnk_b | bias | 15 µA sink from the bias block (appended port) |

The buffer draws 128 µA at typical (110 µA slow_cold, 151 µA fast_hot), the 15 µA of isnk_b included.

### Benches of the buffer and the bias block

tb_bias_start ramps vdd and vddd from 0 over 10 µs and runs 60 µs. The master current is the voltage across R_REF (taken against vss) times the current of a 1 V copy of R_REF at the same corner. It prints the time to half of the final value and the final value (mean over 55 to 60 µs, where V_REF is still about 0.5% low). A reference that ends below 7.5 µA prints no start-up figure.

tb_buffer runs the bias block with diode consumers on all its outputs, and each buffer output into a diode-connected nfet_01v8 32/4 fed with J1 = 6.4·(vdd/4)/R_REF, 96 µA at typical, standing in for resonator 1's A node. p1s is held high. The tone is read by a DFT over five periods of the -6 dBFS tone on the differential output current, and gm_error_pct compares it with 0.225 V over a copy of R_in at the same corner (the 50 Ω source alone accounts for -0.17%). The supply-bounce run steps the source's ground by -10 mV against chip vss.

The first bench of these two loops, tb_frontend_loops, has since been folded into tb_loops, which reads them the same way with the buffer on resonator 1's real input. It read each loop by Blackman's impedance formula. A test current goes into the loop's low-impedance node (sense in the bias block, in_p and in_n in the buffer), and the node impedance is taken with the amplifier output held by 1 F through 1 Ω and with it free. The return ratio is T = Z_held/Z_free - 1, and the DC operating point is the same in both runs. Holding the amplifier output also holds MC's gate against its source, which overstates the capacitance that the buffer loop sees near crossover, so the bench's buffer margin is a lower bound. As a cross-check in scratch decks, we cut an edited copy of each netlist at the second-stage gate (MDRV, MC) with 1 MH and drove it through 1 F. The bias loop reads the same (81.3 to 81.9°, DC gain 38.7 to 47.4 dB). The buffer loop reads 79.8 to 84.3° with its crossover at 98 to 120 MHz, an upper bound, because that cut removes MC's gate from the amplifier's load.

### Results of the buffer and the bias block

Runs: `signoff sim /work/runs/h2/dev.toml BENCH --corner CORNER`, schematic of bias and buffer.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| tb_bias_start startup_us | 11.62 | 13.23 | 8.64 |
| tb_bias_start iref_ua | 14.88 | 12.72 | 17.66 |
| tb_frontend_loops bias_pm_deg | 81.4 | 81.7 | 81.6 |
| bias crossover, MHz / DC loop gain, dB | 0.67 / 45.1 | 0.66 / 47.9 | 0.67 / 37.0 |
| tb_frontend_loops buffer_pm_deg | 68.9 | 70.8 | 66.2 |
| buffer crossover, MHz / DC gain / gain at the tone, dB | 62.7 / 34.3 / 29.4 | 55.2 / 32.2 / 28.0 | 69.8 / 35.1 / 30.3 |
| tb_buffer gm_error_pct | -0.34 | -0.35 | -0.40 |
| tb_buffer signal_ua | 7.45 | 6.76 | 8.36 |
| tb_buffer hd2_dbc / hd3_dbc | -73.5 / -90.5 | -71.5 / -93.3 | -78.0 / -79.7 |
| tb_buffer offset_ua | 0.00 | 0.00 | 0.00 |
| tb_buffer cm_residue_ua | 0.041 | 0.029 | 0.098 |
| tb_buffer gout_ns (out_p, 50 mV step) | 110 | 82 | 181 |
| tb_buffer dump_offset_mv | 5.5 | 6.9 | 5.9 |
| tb_buffer bounce_cm_na / bounce_diff_na | -331.8 / 0.00 | -300.4 / 0.00 | -371.9 / 0.00 |

The schematic is symmetric, so offset and the differential bounce response are zero without mismatch. Ten mismatch samples of tb_buffer at typical (`--samples 10`) give offset_ua -1.06 to +0.19 (σ 0.42), cm_residue_ua -0.95 to +0.78 (σ 0.58), bounce_diff_na σ 1.25 for 331 nA of common mode (bounce_diff_db -72 to -42), mostly from R_in matching. The output conductance is 0.02 to 0.03% of the 32/4 memory device's gm at J1. The odd harmonic matters most here, because 3·fs/4 aliases next to the band.

Noise (scratch .noise run, typical): the differential output current noise at 1.6675 MHz is 6.3 pA/√Hz (6.1 at slow_cold, 6.5 at fast_hot), 190 nV/√Hz referred to vin, 78 dB below the -6 dBFS tone in 10 kHz before sampling. It comes mostly from MB and MX, a γ·g of about 1.2 mS a side, about two memory-device units at J1 per side in the noise count. Longer MB and MX (PMOS 16/4, NMOS 8/4) cut it to 4.6 pA/√Hz, but MB then ran out of drain voltage, the isnk_b node fell to 0.36 V at slow_cold and the common-mode residue rose to 0.32 µA at fast_hot, so we kept the shorter units.

### Design failures of the buffer and the bias block

- The reference current relaxed between 3 and 19 µA for 15 µs after the ramp. The start-up device pulled the master up until it carried a large share of I_REF, while V_REF was still rising, so the loop pulled it back down and the detector let go and fired again. We made the detector release at a few µA and moved its pull onto the second-stage gate.
- With the amplifier tails mirrored from the master, the reference stayed below 1 µA until 22 µs. The tails carried a sixteenth of a nearly dead master, so the amplifier slewed its 5 pF at a few mV/µs. The tails now come from a resistor-fed diode.
- An nfet_01v8 of 0.42/20 stopped the slow_cold run (the model bin has a negative Pclm). The start-up pull-down is 0.42/15 with its gate on the amplifier bias.
- The first amplifier load (standard nfet_01v8) left the input pair 0.15 V of drain voltage at fast_hot, and the master was 2.2% low. The loads and MDRV are lvt now.
- The buffer's regulation loop had 38° of phase margin (crossover 200 MHz against the pole at the input node). A 6 by 6 µm MIM capacitor (about 70 fF) at each amplifier output brings it to 66° or more and keeps 28 to 30 dB of loop gain at the tone.
- The first buffer held in_p at 0.70 V, which left MC 0.15 V of drain voltage. The regulation amplifier is lvt now.
- With one 5 µm dump diode at 15 µA, the dump moved ±90 mV at -6 dBFS and would cut off at full scale, because a single-ended input sends one side's whole signal into it. The dump now has two units of bias and a 10/4 diode.

### Open items of the buffer and the bias block

- The bias block's DC loop gain is only 37 dB at fast_hot. A cascoded amplifier would make the master exact there.
- The buffer's noise is about two memory-device units a side, which the noise count should carry. Lower gm/J in MB and MX needs more drain voltage at in_p than the 0.49 V that MA leaves at fast_hot.
- The 15 to 20 kHz window for the V_REF corner is narrower than the RC spread over the corners (1.49 to 1). We centred it at 16 kHz, so fast_hot is 19.9 kHz with 36.5 dB at the tone and slow_cold is 13.3 kHz. slow_cold is therefore outside the plan's 15 to 20 kHz, and still starts in 13.2 us.
- tb_bias_start takes 2 to 2.5 minutes per corner, over the 1 minute budgeted. Most of it is the aggressor's edges over 60 µs.
- Mismatch leaves 0.4 µA σ of differential and 0.6 µA σ of common-mode DC at resonator 1's input, which the memory cell's CMFB and the resonator's finite DC gain must absorb.
- The bias block and the buffer together draw about 180 µA of their own, besides the 195 µA of outputs that run through the consumers, against 0.30 mA budgeted for the buffer, DAC, comparator and bias.

## Clock generator through OpenROAD

`bash scripts/clock_flow.sh` takes rtl/clock_gen.sv through the stock OpenROAD-flow-scripts flow on sky130hd (flow/clock_gen/config.mk and constraint.sdc) into build/clock_flow, or $SIGNOFF_DIR when signoff runs it, from scratch each time. The flow repairs at two corners (ss_n40C_1v60 and ff_n40C_1v95, the cold fast corner being the worst for hold) with a hold margin of 0.1 ns. The script then opens 6_final.odb once per corner, extracts it with the kit's OpenRCX rules (max at slow, min at fast), reads the committed SDC with a 5% derate (late 1.05, early 0.95) and takes the worst setup and hold slack. It fails if check_setup finds an unconstrained endpoint, and the violation count adds the router's report to check_antennas on the final database; because a clean run leaves the report empty, the script also fails if the report and the router's own count disagree.

One run (NUM_CORES=2) printed `violations = 0`, `slack_slow_ns = 0.626` and `slack_fast_ns = 0.151` in 76 s wall and 99 s CPU; `signoff sim signoff/eurus_if.toml tb_clock_flow` repeated the same figures in 70 s. Synthesis gives 33 cells, 11 of them registers. The worst hold path at both corners runs from release_sync[0] straight into release_sync[1]; the worst setup figure is the 10 ns bound on the reset tree (9.53 ns of slack at slow), and register and port paths keep more than 13 ns. rst_n is constrained as asynchronous (a max-delay bound, no removal check), because only release_sync[0] can catch its release and every other register holds its reset value until release_sync[1] rises. The core is 60 um square for 33 cells because the platform's met5 straps are 27.2 um apart. KLayout DRC with the platform's deck (`make drc`, run once outside the script) found no violation; no Magic DRC or LVS was run on this layout.

The flow's port buffering puts a clkdlybuf4s15_1 on every phase output, so in this layout each phase leaves 1.9 to 2.8 ns after its clk4x edge at slow and 0.6 to 0.8 ns at fast, derated, with up to 0.9 ns of spread between phases at slow. The co-simulated benches do not carry that delay, and the interlock of clock_drivers has to absorb it.

## Memory cells, copies and resonators

### Memory cell

Each side of `memcell_r1` is a second-generation cell: a PMOS source of J (MP1, with its cascode MP2) feeds the io node, and the memory device MM (nfet_01v8, 40/4) sinks J plus the signal through a regulated cascode MC (nfet_01v8_lvt, 60/0.5). While the cell samples, the native switch MW (nfet_03v3_nvt 2/0.5, dummy MD 1/0.5 on the complement) ties the gate to io, so the gate and io sit at MM's Vgs. The MIM capacitor on each gate (cap_mim_m3_1 to the cell's own vss) is set by position through the subcircuit parameter `cmim_w` (W = L = cmim_w).

The regulation stage is a folded one. MA (nfet_01v8_lvt 12/1) senses the memory drain xp, and its drain current is folded into the source of the PMOS common-gate device MF (9.6/0.5, gate on `vbf`). MB (PMOS, 0.2 J) feeds the fold node and MS (NMOS, 0.1 J) loads the cascode gate, so the cascode gate is pulled up and down with 0.1 J each way (9.6 µA in resonator 1). The memory drain voltage is MA's Vgs at 0.1 J (0.52 V typical, 0.55 V slow_cold, 0.48 V fast_hot).

We did not take the fold as first sketched, with the memory drain into the source of a PMOS common-gate device whose drain drives the NMOS cascode gate. A rise of xp then raises the PMOS current, which raises the cascode gate, which lifts xp further: the loop is positive. Putting the PMOS common gate after an NMOS input restores the sign. The price is that an NMOS Vgs still sets xp, so the drain window at fast_hot is the tightest figure in the margin table below.

The common-mode feedback senses current, not voltage. Two eighth-size replicas of MM (MCMP, MCMN, 5/4) have their gates on io_p and io_n and so carry an eighth of the cell's common-mode memory current. A PMOS mirror (MCMS, MCMM) returns it against a sink of 30 µA (MCMT) into the diode MCMD, a sixteenth of MP1, whose gate drives both MP1. The loop gain is about 4. A voltage-sensing pair, as in the first cut, sees the larger of the two io voltages at full scale and cut J by 30%, which turned the low side of a ±0.8 J state off (see the design failures).

Every copy is a unit MM device on the holding cell's gate with its own unit cascode on the holding cell's cascode gate (`cascode_p`, `cascode_n` ports), its own PMOS source on the cell's CMFB node (`vcm`) and its own PMOS cascode. The copy therefore carries the memory current, its cascode sits at the memory cascode's Vgs, and its drain follows xp without a regulation loop of its own. Its PMOS source cancels the copy's bias at its output, so every summing node sees signal current only. No copy has a loop, so the 300 MHz oscillation of the first cut's output copy cannot recur.

| Port | Use |
|---|---|
| io_p, io_n | summing node of the integrator |
| gate_p, gate_n | memory gates, for the copies |
| cascode_p, cascode_n | regulated cascode gates, for the copies |
| vcm | CMFB output, gate of the sources, for the copies' sources |
| phi, phi_b | memory phase and complement, 0 to vddd |
| vref, vbn, vbp, vbpc, vbf | local biases from the mirror cell |
| vdd, vss | supply and the cell's own ground |

`memcell_r2` is the same schematic at a quarter of every width and current (memory 10/4, J2 = 24 µA, regulation 2.4 µA), with the switch at 1/0.5 and its dummy at 0.5/0.5.

xschem writes a subcircuit parameter with a default on the `.subckt` line of a top_is_subckt netlist only from a symbol beside the schematic: it takes the pin order from `cells/memcell_r1.sym`, and each `@name=value` token placed before `@symname` in that symbol's `format` is printed on the `.subckt` line. The written netlist reads `.subckt memcell_r1 io_p ... vdd vss cmim_w=30.2`, and a resonator instance overrides it (`XA1 ... memcell_r1 cmim_w=22.6`). A `template` attribute on the schematic or symbol alone is not written.

### Mirror cells and biasing

`mirror_r1` holds the copies of A1 (k2, one unit) and B1 (k1, two units, and the 1/8 output copy, 5/4), the steering switches (native, on p1s/p1s_b and p2s/p2s_b) into the summing nodes or a dump diode, the two series switches that short A and B while both steering phases overlap, and every local bias. Each of ib0, ib1 and ib2 is one PMOS diode for the bias block's 15 µA sink:

| Input | Diode | Derived |
|---|---|---|
| ib0 | MR0, pfet_01v8_lvt 15/2 | vbp: every PMOS source (1 µA/µm at L = 2), the regulation fold sources, the dump bias |
| ib1 | MR1, pfet_01v8_lvt 1.5/1 | vbpc: gate of every PMOS cascode |
| ib2 | MR2, pfet_01v8_lvt 15/2 | vbn (NMOS diode 15/2), vref (MM replica diode at J density, so vref is MM's Vgs at J), vbf (PMOS diode 2.2/1 fed from vbn) |

The copies' PMOS sources take their gates from two buffers of the holding cells' CMFB nodes, one of vcm_a (for k2) and one of vcm_b (for k1 and the output copy), each a five-transistor OTA in unity feedback at 48 µA, so that A1's and B1's CMFB nodes carry only their own sources (Noise attempt 3).

The dump diode (40/4 at J) sits at the memory density, so a dumped copy sees about the same drain voltage as a steered one. The dumped p and n copies carry opposite signal, so the dump carries their common-mode offsets only, but those add up over six copies (see the design failures).

`mirror_r2` has the same copies at a quarter size. Its output copy is a unit of resonator 2's B1 (10/4, gain 1 at J2 scale) connected for good to out_p and out_n, with a PMOS source and cascode that cancel its bias. It sinks the signal from the comparator's NMOS diode loads near 0.5 V. Under a 0.5 V node there is no room for an NMOS cascode, so this copy drives the node directly, with its drain about 20 mV from the memory drain. At -6 dBFS the comparator sees resonator 2's B1 state, at most about 0.26 FS (8 µA) by the architecture's half-sample model, as a differential current of the same size. Only its sign matters.

### Resonators

`resonator1` and `resonator2` are four memory cells and one mirror cell each, with no device at their own level. The MIM widths by position are:

| Position | Units of MM gate on the node | resonator1 cmim_w (µm) | resonator2 cmim_w (µm) |
|---|---|---|---|
| A1 | 2 (own, k2) | 22.6 | 14.3 |
| A2 | 1 | 30.2 | 17.5 |
| B1 | 3.125 (own, two k1, 1/8 output); 4 in resonator 2 (unit output copy) | 7.1 | 3.6 |
| B2 | 1 | 30.2 | 17.5 |

Gate capacitance and τ of resonator 1 at J, from an operating point of one sampling cell (gm and MM's Cgs + Cgd + Cgb) and the kit's MIM formula (2.0 fF/µm² with 0.15 µm edge growth nominal, 2.23 fF/µm² and 0.245 µm at capacitors high). A scratch script, not committed, did the arithmetic with the models as signoff loads them.

| Position | MIM typical (pF) | Total typical (pF) | MIM share | τ typical (ns) | τ slow_cold at 85 C (ns) |
|---|---|---|---|---|---|
| A1 | 1.04 | 2.85 | 36% | 4.17 | 5.40 |
| A2 | 1.84 | 2.75 | 67% | 4.02 | 5.42 |
| B1 | 0.11 | 2.94 | 4% | 4.30 | 5.33 |
| B2 | 1.84 | 2.75 | 67% | 4.02 | 5.42 |

gm is 0.683 mS at typical and 0.546 mS at the slow and hot crossing, and one unit's gate is 0.907 and 0.893 pF. The four positions agree within 2% at the crossing, as P4 asks, and within 7% at typical. The io node and switch capacitances are not in these totals.

Resonator 2's output copy is a whole unit, so its B1 carries four units of gate and sets a longer τ. Scaling the figures above by a quarter (not an operating point of memcell_r2) gives 5.1, 5.0, 5.5 and 5.0 ns at typical for A1, A2, B1 and B2 (MIM shares 48%, 73%, 3% and 73%), and 6.7 to 6.8 ns at the crossing.

### Margin table (L1)

Saturation margin |Vds| - |Vdsat| in mV of every branch of one sampling memcell_r1 with mirror_r1 attached, and gate overdrive Vgs - Vth (body effect included) of the on switches, from operating points with the signal current forced into io_p and io_n (+0.8 J puts the p side at 1.8 J). The bias sinks are ideal at the currents that J follows at each corner (15, 12.5, 18, 12.2 and 16.1 µA). The copies' outputs sit at 0.85 V in this run. Scratch operating-point decks, not committed, with the kit's combined models on the schematic netlists of this cut.

| Device | Corner | +0.8 J | -0.8 J | +0.67 J | -0.67 J |
|---|---|---|---|---|---|
| source J (MP1) | typical | 91 | 94 | 91 | 94 |
| source J (MP1) | slow_cold | 87 | 89 | 87 | 89 |
| source J (MP1) | fast_hot | 99 | 103 | 99 | 102 |
| source J (MP1) | slow_cold at 85 C | 95 | 99 | 95 | 98 |
| source J (MP1) | fast_hot at 1.71 V | 93 | 97 | 93 | 97 |
| source cascode (MP2) | typical | 379 | 627 | 393 | 593 |
| source cascode (MP2) | slow_cold | 404 | 605 | 416 | 577 |
| source cascode (MP2) | fast_hot | 313 | 627 | 332 | 585 |
| source cascode (MP2) | slow_cold at 85 C | 304 | 558 | 319 | 523 |
| source cascode (MP2) | fast_hot at 1.71 V | 191 | 488 | 209 | 448 |
| regulated cascode (MC) | typical | 303 | 100 | 291 | 128 |
| regulated cascode (MC) | slow_cold | 263 | 97 | 253 | 121 |
| regulated cascode (MC) | fast_hot | 356 | 100 | 341 | 134 |
| regulated cascode (MC) | slow_cold at 85 C | 291 | 85 | 279 | 113 |
| regulated cascode (MC) | fast_hot at 1.71 V | 337 | 95 | 323 | 128 |
| memory (MM) | typical | 182 | 378 | 193 | 352 |
| memory (MM) | slow_cold | 291 | 445 | 300 | 424 |
| memory (MM) | fast_hot | 52 | 305 | 66 | 271 |
| memory (MM) | slow_cold at 85 C | 140 | 348 | 152 | 320 |
| memory (MM) | fast_hot at 1.71 V | 69 | 309 | 83 | 277 |
| regulation input (MA) | typical | 1398 | 1392 | 1397 | 1393 |
| regulation input (MA) | slow_cold | 1396 | 1389 | 1396 | 1390 |
| regulation input (MA) | fast_hot | 1383 | 1377 | 1383 | 1378 |
| regulation input (MA) | slow_cold at 85 C | 1305 | 1297 | 1304 | 1299 |
| regulation input (MA) | fast_hot at 1.71 V | 1236 | 1226 | 1235 | 1228 |
| fold source (MB) | typical | 68 | 74 | 69 | 73 |
| fold source (MB) | slow_cold | 53 | 60 | 54 | 59 |
| fold source (MB) | fast_hot | 82 | 88 | 83 | 87 |
| fold source (MB) | slow_cold at 85 C | 66 | 73 | 66 | 71 |
| fold source (MB) | fast_hot at 1.71 V | 68 | 77 | 68 | 75 |
| fold common gate (MF) | typical | 139 | 234 | 143 | 217 |
| fold common gate (MF) | slow_cold | 70 | 154 | 74 | 138 |
| fold common gate (MF) | fast_hot | 187 | 297 | 192 | 277 |
| fold common gate (MF) | slow_cold at 85 C | 82 | 185 | 86 | 165 |
| fold common gate (MF) | fast_hot at 1.71 V | 50 | 160 | 55 | 139 |
| cascode gate sink (MS) | typical | 1065 | 970 | 1061 | 987 |
| cascode gate sink (MS) | slow_cold | 1172 | 1087 | 1168 | 1103 |
| cascode gate sink (MS) | fast_hot | 949 | 838 | 944 | 859 |
| cascode gate sink (MS) | slow_cold at 85 C | 1019 | 916 | 1015 | 935 |
| cascode gate sink (MS) | fast_hot at 1.71 V | 942 | 831 | 937 | 852 |
| CMFB sense (MCMP) | typical | 721 | 914 | 733 | 888 |
| CMFB sense (MCMP) | slow_cold | 590 | 740 | 599 | 720 |
| CMFB sense (MCMP) | fast_hot | 837 | 1086 | 852 | 1053 |
| CMFB sense (MCMP) | slow_cold at 85 C | 644 | 847 | 656 | 820 |
| CMFB sense (MCMP) | fast_hot at 1.71 V | 702 | 938 | 715 | 906 |
| CMFB mirror diode (MCMS) | typical | 491 | 491 | 491 | 491 |
| CMFB mirror diode (MCMS) | slow_cold | 664 | 664 | 664 | 664 |
| CMFB mirror diode (MCMS) | fast_hot | 298 | 298 | 298 | 298 |
| CMFB mirror diode (MCMS) | slow_cold at 85 C | 459 | 459 | 459 | 459 |
| CMFB mirror diode (MCMS) | fast_hot at 1.71 V | 293 | 293 | 293 | 293 |
| CMFB mirror (MCMM) | typical | 499 | 499 | 499 | 499 |
| CMFB mirror (MCMM) | slow_cold | 677 | 677 | 677 | 677 |
| CMFB mirror (MCMM) | fast_hot | 299 | 299 | 299 | 299 |
| CMFB mirror (MCMM) | slow_cold at 85 C | 467 | 467 | 467 | 467 |
| CMFB mirror (MCMM) | fast_hot at 1.71 V | 296 | 296 | 296 | 296 |
| CMFB sink (MCMT) | typical | 913 | 913 | 913 | 913 |
| CMFB sink (MCMT) | slow_cold | 732 | 732 | 732 | 732 |
| CMFB sink (MCMT) | fast_hot | 1095 | 1095 | 1095 | 1095 |
| CMFB sink (MCMT) | slow_cold at 85 C | 848 | 848 | 848 | 848 |
| CMFB sink (MCMT) | fast_hot at 1.71 V | 943 | 943 | 942 | 942 |
| k1 copy device | typical | 179 | 382 | 191 | 355 |
| k1 copy device | slow_cold | 289 | 448 | 298 | 426 |
| k1 copy device | fast_hot | 48 | 310 | 63 | 274 |
| k1 copy device | slow_cold at 85 C | 137 | 352 | 150 | 323 |
| k1 copy device | fast_hot at 1.71 V | 66 | 314 | 80 | 280 |
| k1 copy cascode | typical | 153 | 286 | 163 | 273 |
| k1 copy cascode | slow_cold | 145 | 249 | 153 | 239 |
| k1 copy cascode | fast_hot | 162 | 336 | 175 | 319 |
| k1 copy cascode | slow_cold at 85 C | 133 | 279 | 144 | 265 |
| k1 copy cascode | fast_hot at 1.71 V | 156 | 321 | 168 | 305 |
| k1 copy source | typical | 93 | 92 | 93 | 92 |
| k1 copy source | slow_cold | 88 | 87 | 88 | 87 |
| k1 copy source | fast_hot | 102 | 100 | 101 | 100 |
| k1 copy source | slow_cold at 85 C | 97 | 96 | 97 | 96 |
| k1 copy source | fast_hot at 1.71 V | 96 | 94 | 95 | 94 |
| k1 copy source cascode | typical | 529 | 439 | 521 | 446 |
| k1 copy source cascode | slow_cold | 522 | 452 | 516 | 458 |
| k1 copy source cascode | fast_hot | 507 | 388 | 498 | 398 |
| k1 copy source cascode | slow_cold at 85 C | 462 | 361 | 454 | 370 |
| k1 copy source cascode | fast_hot at 1.71 V | 374 | 259 | 365 | 269 |
| k2 copy device | typical | 179 | 382 | 191 | 355 |
| k2 copy device | slow_cold | 288 | 448 | 298 | 426 |
| k2 copy device | fast_hot | 48 | 310 | 63 | 274 |
| k2 copy device | slow_cold at 85 C | 137 | 352 | 150 | 323 |
| k2 copy device | fast_hot at 1.71 V | 66 | 314 | 80 | 280 |
| output copy device | typical | 188 | 386 | 200 | 360 |
| output copy device | slow_cold | 297 | 453 | 306 | 432 |
| output copy device | fast_hot | 57 | 313 | 72 | 279 |
| output copy device | slow_cold at 85 C | 146 | 356 | 158 | 328 |
| output copy device | fast_hot at 1.71 V | 74 | 317 | 88 | 284 |
| output copy cascode | typical | 174 | 265 | 181 | 256 |
| output copy cascode | slow_cold | 162 | 233 | 167 | 226 |
| output copy cascode | fast_hot | 190 | 308 | 198 | 295 |
| output copy cascode | slow_cold at 85 C | 156 | 257 | 164 | 247 |
| output copy cascode | fast_hot at 1.71 V | 182 | 294 | 190 | 282 |
| memory switch (MW), sampling | typical | 989 | 1255 | 1004 | 1219 |
| memory switch (MW), sampling | slow_cold | 812 | 1029 | 824 | 998 |
| memory switch (MW), sampling | fast_hot | 1166 | 1502 | 1186 | 1458 |
| memory switch (MW), sampling | slow_cold at 85 C | 937 | 1213 | 953 | 1175 |
| memory switch (MW), sampling | fast_hot at 1.71 V | 1018 | 1336 | 1037 | 1293 |
| k1 steering switch, on | typical | 1111 | 1103 | 1110 | 1104 |
| k1 steering switch, on | slow_cold | 908 | 901 | 907 | 901 |
| k1 steering switch, on | fast_hot | 1325 | 1316 | 1324 | 1316 |
| k1 steering switch, on | slow_cold at 85 C | 1072 | 1064 | 1071 | 1064 |
| k1 steering switch, on | fast_hot at 1.71 V | 1166 | 1158 | 1166 | 1158 |
| k2 steering switch, on | typical | 1115 | 1107 | 1114 | 1107 |
| k2 steering switch, on | slow_cold | 915 | 908 | 914 | 908 |
| k2 steering switch, on | fast_hot | 1324 | 1314 | 1323 | 1314 |
| k2 steering switch, on | slow_cold at 85 C | 1069 | 1061 | 1068 | 1061 |
| k2 steering switch, on | fast_hot at 1.71 V | 1165 | 1156 | 1164 | 1157 |

The 50 mV floor at ±0.8 J holds everywhere but the k1 and k2 copy devices at fast_hot on the high side (48 mV, their drains 6 mV under xp because the copy cascodes see 0.85 V, not the cell's io). The 80 mV floor at the -6 dBFS peaks (±0.67 J) is missed by the memory device and the copies at fast_hot (66 and 63 mV) and by the fold source MB at slow_cold (54 mV). The memory switch keeps at least 0.81 V of overdrive.

### Bench figures of the memory cells and resonators

All from `signoff sim` of each bench at one corner with a development configuration (with `--at temp=85` or `--at vdd=1.71 --at vddd=1.71` for the crossings), schematic netlists of this cut. The bias block, buffer and DAC are not joined, so bench-side sinks (vdd/4 over a res_high_po copy of R_REF, mirrored by F sources) and currents stand in for them.

| Bench | Figure | typical | slow_cold | fast_hot | slow_cold at 85 C | fast_hot at 1.71 V | Target |
|---|---|---|---|---|---|---|---|
| tb_memcell | ratio_error_pct | 0.079 | 0.088 | 0.053 | 0.014 | 0.002 | 0.5 (row) |
| tb_memcell | node_loss_pct | 0.175 | 0.138 | 0.359 | 0.306 | 0.410 | 0.15 |
| tb_memcell | settle_error_pct | 0.009 | 0.038 | 0.013 | 0.244 | 0.017 | 0.35 at the crossing |
| tb_resonator, clock path, old map | res1_peak_error_pct | -0.058 | -0.067 | -0.046 | | | ±0.25 (row ±1) |
| tb_resonator, clock path, old map | res1_pole_radius | 0.99623 | 0.99657 | 0.99634 | | | 0.997 |
| tb_resonator, clock path, old map | res2_peak_error_pct | -0.105 | -0.115 | -0.082 | | | ±0.25 (row ±1) |
| tb_resonator, clock path, old map | res2_pole_radius | 0.99585 | 0.99590 | 0.99630 | | | 0.997 |
| tb_resonator, clock path, old map | min_gap_ns | 0.127 | 0.181 | 0.103 | | | |
| tb_resonator, bench pulses | res1_peak_error_pct | -0.084 | -0.075 | -0.072 | | | |
| tb_resonator, bench pulses | res1_pole_radius | 0.99665 | 0.99680 | 0.99651 | | | |
| tb_resonator, bench pulses | res2_peak_error_pct | -0.060 | -0.081 | -0.034 | | | |
| tb_resonator, bench pulses | res2_pole_radius | 0.99745 | 0.99710 | 0.99754 | | | |

tb_resonator runs resonator 1 into a resonator 2, and a second resonator 2 alone, for 64 clocks, kicks A with a full-scale sample on p1s of clock 8 and reads the held copies of every clock while B1 holds. It fits a pole pair to the clock-to-clock differences from clock 10 on. The rows marked old map were read on the first phase map, 1 ns before e5; the bench on the new map reads 1 ns before e4, and its figures are in tb_resonator read a dumped copy and kicked A2 (Clock path, comparator and DAC). The landed bench takes its phases from benches/common/clocks.spice (the co-simulated generator and clock_drivers), which arrived during this work; the rows marked bench pulses come from the same resonator 1 driven by bench-side pulses with 0.3 ns edges behind 100 Ω and a 1 ns gap before each steering edge, and from resonator 2 with its earlier MIM widths (A1 11.3, A2 and B2 15.1 µm). The real clock path costs about 0.0004 of pole radius. Giving resonator 2's A1, A2 and B2 more MIM, for a τ equal to its four-unit B1, cost it another 0.0003 at typical (0.99617 to 0.99585). On the old map min_gap_ns was the least time from a memory gate falling through 0.75 V to the next steering gate rising through 0.75 V, or the latch through 0.3 V, over ten samples; three resonators load the phases here, more than the modulator will.

tb_memcell holds A2 at ±0.8 J through its gate (1 kΩ to the held voltage in the operating point only) while A1 samples, and reads the share of a 100 kHz test current that A1's memory devices do not take. ratio_error_pct has the k1 copies dumped, node_loss_pct has them steered into A. The settling run steps A2 from +0.8 J to -0.72 J (its low side at 0.28 J of the J that an operating point finds first) and compares the end of the window with the state that a settled second window reaches. The cascode gate of A2 moves 85 mV (typical) to 98 mV (fast_hot at 1.71 V) in that step, and the settling figure includes its slew.

tb_copies, 30 fixed-seed mismatch samples at typical, k1·k2 read as the change of copy current over the change of memory current between +0.5 J and -0.5 J (all four cells sampling, every copy dumped): resonator 1 mean -0.067%, σ 0.121%, range -0.43 to +0.30%; resonator 2 mean -0.019%, σ 0.303%, range -0.93 to +0.89%. Without mismatch both read -0.04%. These σ are below the device table's copy-ratio σ because the difference method sees the slope of each copy, not its offset, and only the slope moves the resonance. The project rows res1_k1k2_mean, res1_k1k2_3sigma, res2_k1k2_mean and res2_k1k2_3sigma (±1.2% and ±2.5%) hold these figures.

Loop stability, from AC runs with the loop broken through 1 GH and driven through 1 F, one sampling memcell_r1 with mirror_r1 attached (scratch decks, not committed and not a signoff bench):

| Loop | Corner | DC gain (dB) | Unity gain (MHz) | Phase margin |
|---|---|---|---|---|
| regulation (p side) | typical | 41.2 | 87 | 77° |
| regulation | slow_cold | 37.0 | 93 | 77° |
| regulation | fast_hot | 42.4 | 78 | 76° |
| regulation | slow_cold at 85 C | 38.3 | 78 | 76° |
| regulation | fast_hot at 1.71 V | 40.4 | 77 | 76° |
| CMFB | typical | 10.6 | 3.0 | 102° |
| CMFB | slow_cold | 10.3 | 3.5 | 104° |
| CMFB | fast_hot | 10.9 | 2.7 | 101° |
| CMFB | slow_cold at 85 C | 10.8 | 2.9 | 104° |
| CMFB | fast_hot at 1.71 V | 10.8 | 2.6 | 102° |

Both were taken in the sampling state only. The holding state and B1 with its three copies on the cascode gate are not covered yet.

Supply current at an operating point (typical, ideal 15 µA sinks): resonator 1 draws 1.19 mA with the dump at J/4 and about 1.26 mA with the dump at J as landed, resonator 2 about 0.42 mA, 1.68 mA (3.0 mW) together, inside the plan's 2.06 mA for both resonators with their regulation, CMFB and local bias.

### Position cells

The memory cell's positions are cells of their own: memcell_r1_a1 (cmim_w 34.3, ccas_w 2), memcell_r1_a2 (39.7 and 8.5, also used for B2) and memcell_r1_b1 (26.5 and 2), grown from 22.6, 30.2 and 7.1 for the 73 ns window (29.5, 35.7 and 20.6 in Noise attempt 2, the present widths in Noise attempt 3). Each is memcell_r1's netlist renamed with its widths written in by the Makefile, so a drawn cell with no parameters can take its place and the inner net and device names that tb_loops, tb_copies, tb_memcell and the state monitor probe stay as they were. A wrapper would have added a level (x1) under each position and moved every probe. tb_memcell's A1 and B1 now carry ccas_w 2, as in the resonator; before, they took the default of 8.5. resonator1.spice and tb_memcell instantiate the positions with no parameters, and both configurations list them.

tb_memcell was also tried with bench pulses for the new memory window (memory phases meeting at e0 and e4, 1 ns apart): at slow_cold with 85 C it read 0.011% settling at A2, against 0.107 to 0.194% in the plan's scratch runs for the same window, so that reading is not trusted (the settling sample time probably no longer lines up with the new pulses). The bench keeps the pulses of the clock path that the benches run today until the new clock drivers land. It has since moved to the new map, and the settling figure is now an envelope (Settling on the new phase map).

### Noise row and its first attempt

tb_noise now holds a project row of at least 58 dB SNR at -6 dBFS at every corner and at slow_cold with 85 C. With the cell as it stands it reads 57.15 dB at typical, 56.43 dB at slow_cold, 56.56 dB at slow_cold with 85 C and 58.04 dB at fast_hot (signoff sim, tb_noise, schematic, after the position cells landed; the same figures as before them within 0.05 dB). The rows are on the pending list.

Attempt 1 spent the settling margin at the slow and hot crossing on τ, the second line of the plan's lever table. Every position's MIM was grown so that its total gate capacitance rose about 7% (cmim_w 24.7, 31.7 and 12.1 µm at A1, A2 and B1, from 22.6, 30.2 and 7.1), which is what the crossing's 0.224% of settling allowed against 0.35% if the error fell as a single exponential. tb_noise read 57.41, 56.71 and 56.84 dB at typical, slow_cold and slow_cold with 85 C (scratch copy, schematic), 0.26 to 0.28 dB better, as the lever table expects, and 1.3 dB short at slow_cold. The change was not kept: it does not reach the row, and every long bench would have had to run again on it. The lever that the plan counts on, the memory window lengthened from 56 to about 73 ns, needs the clock drivers' edge ordering, which is not built yet.

The same attempt showed that tb_memcell's settling figure is not monotonic in the MIM. At A2 at the slow and hot crossing it read 0.224% with cmim_w 30.2 µm and 0.005% with 31.7 µm. The figure is the error at one instant, at the end of the window. A single exponential cannot fall 45 times for 5% more capacitance, so the response must cross zero near that instant, most likely by ringing through the regulation loop (no waveform was inspected), and a reading near zero says little about the envelope. The settling rows are met on that reading, but the MIM must not be sized on it until the bench bounds the envelope, for example by reading the error at several instants near the end of the window.

### Settling on the new phase map

tb_memcell drives its phases from bench pulses (0.3 ns edges behind 100 Ω) on the plan's map: p1m and p1s high from e0 to e4, p2m and p2s from e4 to e8. At each boundary the memory phase that was high starts to fall, the incoming steering phase rises 0.875 ns later and the outgoing one falls 1.018 ns later (make-before-break), and the other memory phase rises 0.528 ns after that, 1.546 ns after the boundary. These are the gaps that tb_clocks measures at slow_cold, the longest of its runs (at slow_cold with 85 C they are 0.817, 0.975 and 0.539 ns: signoff sim tb_clocks, schematic, 125 s of CPU). Every corner uses them, so the memory window is 73.42 ns, never longer than the drivers give. The boundaries sit 0.7 ns after a clk4x edge, so that the memory fall crosses 0.75 V about 0.87 ns after the edge, as through the clock path at slow and hot, and the aggressor, which toggles on clk4x edges, kicks the cells where it will in the modulator. A's input rises with p1s and falls over one edge that ends as p1s falls, after A1's switch is off. The error is read at e8 of clock 5, where the memory phase starts to fall.

A second circuit measures the B1 position with mirror_r1 on its gates, as in the resonator (the two k1 copies and the output copy on its gate, their cascodes on its cascode gate), with the B2 position as its held partner. Its input starts as the partner's memory phase rises, because with no copy on that node an input steered in earlier would push it into the holding cell's triode.

The settling figure is the envelope of the error at the end of the window plus the aggressor's kick there. The transient runs twice: with the aggressor toggling, which gives the error at the end (settle_a2_end_pct, settle_b1_end_pct), and with its input held low. scripts/settle.tcl fits two modes by linear prediction (or one, if it fits as well) to the last 40% of the held run's window and takes their magnitudes at the end, and the kick is the difference of the two runs' errors at the end. tests/settle_test.tcl checks the fit against known answers: a ringing and two real decays that cross zero at the end, a single decay, and a kick.

Figures from `signoff sim signoff/eurus_if.toml tb_memcell` (schematic, the MIM widths of noise attempt 2; envelope, with the error at the end in brackets), in %:

| Figure | typical | slow_cold | fast_hot | slow_cold at 85 C | fast_hot at 1.71 V | 10 mismatch samples, typical |
|---|---|---|---|---|---|---|
| ratio_error_pct | 0.084 | 0.095 | 0.058 | 0.017 | 0.008 | 0.065 to 0.099 |
| node_loss_pct | 0.163 | 0.124 | 0.341 | 0.290 | 0.393 | 0.139 to 0.202 |
| A2 settling | 0.022 (0.006) | 0.021 (0.001) | 0.027 (0.003) | 0.101 (0.086) | 0.040 (0.008) | 0.017 to 0.041 (0.001 to 0.011) |
| B1 settling | 0.094 (0.078) | 0.086 (0.061) | 0.102 (0.089) | 0.292 (0.283) | 0.141 (0.134) | 0.077 to 0.144 (0.062 to 0.134) |

The rows read memcell_settle_hot 0.101% and memcell_settle_b1_hot 0.292% against 0.35%, and memcell_settle_mismatch at most 0.041% against 0.1%. The 15 runs took 688 s of CPU together, about 46 s each. `signoff sim signoff/memcell_r1.toml tb_memcell` reads the same ratio error at the three corners on the schematic. With the first MIM widths the bench read 0.055% at A2 and 0.137% at B1 at slow_cold with 85 C (0.008 and 0.116% at the end), and 0.016 and 0.047% at typical.

Without the aggressor, the error at slow and hot falls fast at first, crosses zero about 35 ns into the window and comes back as a slow, damped swing. The fit finds a pole pair that decays in 9.7 ns at A2 and 14.0 ns at B1 (about 14 and 10 MHz of ringing), far slower than the first fall. A scratch run with the window stretched to 111 ns (slots 1.5 times as long, aggressor held, first MIM widths) showed the rest of the swing: A2 +0.010% at 73.4 ns, peaking at +0.015% at 78 ns; B1 -0.145% at 73.4 ns, crossing zero at 99 ns. The fit read 0.045 and 0.153% at 73.4 ns on that trace, so it bounds the swing that follows. The swing, not the first fall, sets the error at the end, and it slows as the gate capacitance grows: B1 read 0.137, 0.250, 0.292, 0.394 and 0.510% at 1.0, 1.22, 1.28, 1.4 and 1.5 times the first total gate capacitance. B1 swings slower than A2, because its CMFB node also carries the gates of the three copies' PMOS sources (see "A cheaper CMFB broke the settling row"). Two scratch runs at slow_cold with 85 C gave mirror_r1 a copy of B1's CMFB voltage through an ideal unity buffer, so that the copies' sources no longer load the node. At 1.28 times, B1 then read 0.094% (0.078% at the end) instead of 0.292%, and its swing decayed in 10.3 ns, as A2's does. At 1.5 times, A2 read 0.176% and B1 0.172%, both inside the 0.35% row. These were copies of the signoff deck run with ngspice directly, schematic, 40 s of CPU each.

### Noise attempt 2

Two things changed: the memory window is 73.4 ns instead of 56 ns, and every MIM grew. Each position's total gate capacitance at the slow and hot crossing is now 1.28 times the first circuit's, the same at the four positions of a resonator, so they settle with the same time constant there. The totals are estimates from the kit's tables: cap_mim_m3_1 with capacitors high at 2.231 fF/µm² and 0.35 fF/µm of edge, and 0.91 pF of gate a resonator 1 unit (40/4) and 0.23 pF a resonator 2 unit (10/4). The cascode-gate MIMs (ccas_w) did not change.

| Position | cmim_w before (µm) | after (µm) | total gate at the crossing (pF) |
|---|---|---|---|
| resonator 1, A1 (two units) | 22.6 | 29.5 | 2.99 to 3.80 |
| resonator 1, A2 and B2 (one unit) | 30.2 | 35.7 | 2.99 to 3.80 |
| resonator 1, B1 (3.1 units) | 7.1 | 20.6 | 2.95 to 3.80 |
| resonator 2, A1 (two units) | 14.3 | 17.9 | 0.93 to 1.20 |
| resonator 2, A2 and B2 (one unit) | 17.5 | 20.5 | 0.94 to 1.20 |
| resonator 2, B1 (four units) | 3.6 | 11.1 | 0.94 to 1.20 |

The growth stops at 1.28 times, not the 1.3 to 1.5 times that the plan's lever table counted on. At 1.28 times B1's settling at slow and hot reads 0.292% against the row's 0.35%, and at 1.4 times it reads 0.394% (Settling on the new phase map). A2's settling there reads 0.101%, against the 0.224 to 0.244% that the old window gave at one instant with the first widths. Resonator 2's settling is still not measured. Its MIMs grew in the same ratio, so its time constants keep their ratio to resonator 1's.

tb_noise, `signoff sim`, schematic (first circuit in brackets):

| | typical | slow_cold | fast_hot | slow_cold at 85 C |
|---|---|---|---|---|
| in-band noise (nA rms) | 6.59 (7.34) | 6.14 (6.86) | 7.07 (7.83) | 5.72 (6.42) |
| -6 dBFS tone a side (µA) | 7.47 | 6.44 | 8.84 | 6.11 |
| SNR at -6 dBFS (dB) | 58.08 (57.15) | 57.41 (56.43) | 58.92 (58.04) | 57.56 (56.56) |
| analysis time (s) | 21 | 22 | 16 | 13 |

The SNR gained 0.88 to 1.00 dB. The 1/C count alone gives 1.07 dB. The rest is probably capacitance on each node that did not grow (io node, switch), which was not checked. noise_snr is met at typical and fast_hot and missed at slow_cold by 0.59 dB; noise_snr_hot is missed by 0.44 dB. The change adds no current. Power was not measured in these runs: the last figure, 5.43 mW at typical, is tb_modulator's from before the change. tb_loops on the grown MIMs (signoff sim, schematic) meets every row. cmfb_phase_margin reads 82.0, 86.4 and 78.1° at typical, slow_cold and fast_hot (83.1, 86.8 and 79.2° before). loop_phase_margin reads 53.5, 53.3 and 53.6° (51.1, 50.7 and 51.5° before), set by the memory cell's diode loop, which the larger gate slows. The runs took 66, 90 and 62 s of CPU. tb_resonator, tb_copies, tb_modulator and tb_supply have not been run on the grown MIMs. The larger gates move the loss a transfer and the resonators' pole radii.

### A third noise attempt: what is left

This is analysis only; nothing below was simulated. At slow_cold, 57.41 dB leaves 0.59 dB to the row. The in-band power must fall 13% (6.14 to 5.72 nA), and at the slow and hot crossing it must fall 0.44 dB. Resonator 1 carries all but 0.04% of it. At slow_cold the tb_noise groups of resonator 1, weighted as in the in-band sum, are: held partners 35.8%, memory pairs 25.3%, copies 22.3%, PMOS sources 9.6%, buffer 3.6%, DAC 1.0%, and regulation, CMFB, switches and bias lines 2.3%. By node they are A1 28.6%, A2 12.3%, B1 34.7% and B2 24.4% (the B nodes counted twice).

The plan's levers, with what this circuit leaves of each:

| Lever | What is left at slow_cold | Cost |
|---|---|---|
| τ to the crossing settling row's edge | about 0.2 dB: B1's settling grows from 0.292 to 0.394% between 1.28 and 1.4 times, which puts the row's edge near 1.35 times | all of that row's margin |
| the copies' sources taken off B1's CMFB node, so that all four positions reach 1.5 times | about 0.6 dB by the 1/C count from 1.28 to 1.5 times (about 58.0 dB at slow_cold; the plan's scratch runs gave 58.1 dB for 1.5 times); with an ideal buffer on the copies' source gates, B1 settles to 0.172% and A2 to 0.176% at slow and hot at 1.5 times | a real drive for the copies' source gates in mirror_r1 (a follower or a replica of the CMFB output), whose own noise reaches the summing nodes through the copies' sources; B1 cannot simply grow less, since it carries 35% of the in-band power |
| lower gm/J in memory devices and copies | up to about 0.43 dB | the drain window at fast_hot (window sum 148 mV, 161 mV on 1.71 V), to its floors |
| lower gm/J in the PMOS sources | up to about 0.26 dB | the source stack at fast_hot on 1.71 V |

The first and the last two together reach the row on paper, with every margin spent. The second reaches it about as well with the settling margin kept, if the copies' source drive adds little noise. None of them adds current, so none of them closes the 4.8 mW target: that needs about 0.6 mW cut from the 5.43 mW of typical by its own levers (resonator 2 and the overhead blocks, whose attempts are recorded under Whole modulator).

A cell with PMOS memory devices, from the kit's tables. The memory devices, held partners and copies are one device type and carry 83.4% of the in-band power. nfet_01v8 40/4 has γ = 2.11 at ss and -20 C (2.18 at typical), and pfet_01v8_lvt 96/2 has 0.95 at about the same gm at 96 µA (0.682 against 0.670 mS at typical). At the same gm and capacitance, and so the same τ, that share falls to 0.45 of itself, 37.5%. The J sources become NMOS. A long nfet_01v8 20/4 at 96 µA has gm 0.452 mS and γ 2.10, so 0.95 mS of γ·gm, against 0.65 mS for today's pfet_01v8_lvt 96/2 (γ 0.95, gm 0.682 mS), and the sources' 9.6% becomes about 14%. With the other 7% unchanged, the in-band power falls to about 58.5% of today's: +2.3 dB, or about 59.7 dB at slow_cold and 59.9 dB at slow and hot, at the same J and power. The costs are new memory cells, copies and DAC, with the signal's polarity reversed. A PMOS copy matches worse than an NMOS one: pfet_01v8_lvt 48/4 (192 µm²) gives σ 0.32% against 0.26% for nfet_01v8 32/4 (128 µm²), so the unit needs more length for the 0.25% copy budget. The tables give γ for PMOS at typical only, no Cgg for PMOS, and no window sum for a PMOS memory device under a 1.71 V supply.

### Noise attempt 3

Two things changed: the copies' PMOS sources in mirror_r1 take their gates from a buffer of each holding cell's vcm instead of the vcm node itself, and every MIM of resonator 1 grew to 1.5 times the first circuit's total gate capacitance at the slow and hot crossing. Resonator 2 and mirror_r2 are as they were (resonator 2 carries 0.04% of the in-band noise).

**The buffers.** Each is a five-transistor OTA in unity feedback: an nfet_01v8_lvt input pair, a pfet_01v8_lvt mirror load and a tail from vbn. The vcm_b buffer drives the gates of XMK1PP/NP and XMK3PP/NP (about 4.5 pF), the vcm_a buffer those of XMK2PP/NP (about 2.2 pF); B1's and A1's CMFB nodes now carry their own sources and the buffer's input gate only. The two are the same:

| Device | Size (W/L, µm) | Reason |
|---|---|---|
| MBBT, MBAT | nfet_01v8 48/2 | tail of 48 µA from vbn, at vbn's 1 µA/µm |
| MBBI, MBAI | nfet_01v8_lvt 48/1 | input on the cell's vcm; lvt keeps the tail 0.22 V above ground at slow_cold, 48 µm² for offset |
| MBBF, MBAF | nfet_01v8_lvt 48/1 | feedback input |
| MBBD, MBAD | pfet_01v8_lvt 24/2 | diode load at 1 µA/µm and L = 2, the density of the cell's CMFB diode, so it sits where vcm does and the output has no systematic offset |
| MBBM, MBAM | pfet_01v8_lvt 24/2 | mirror load, the output |
| RFBB, RFBA | res_generic_m1 0.5/1 (0.27 Ω) | the feedback wire, a metal resistor, so that tb_loops can open it for AC |

vcm does not sit near 1.2 V: a scratch operating point of the CMFB diode (pfet_01v8_lvt 6/2 at 6 µA) put it at 1.05 V at typical, 0.82 V at slow_cold, 0.96 V at slow_cold with 85 C and 1.29 V at fast_hot, and a scratch copy of tb_loops' operating points read 1.035 to 1.037 V at typical. An nfet_01v8 pair (48/1) left the tail at 0.14 V at slow_cold with a saturation voltage of 0.11 V; the lvt pair leaves 0.22 V. In the same scratch deck, with the copies' source gates as the load, the vcm_b buffer's loop crossed over at 15 to 18 MHz with 69 to 70° at the four corners, and the output sat within 0.02 mV of vcm. In a scratch copy of tb_loops' operating points at typical the outputs sit 0.17 to 0.23 mV above vcm in both phases.

Offset: from the kit's copy-ratio table, nfet_01v8_lvt 16/2 gives σ 0.81% at gm/I 6.3, about 7.3 mV·µm of Vt mismatch, so the 48/1 pair has σ ≈ 1.05 mV; the 24/2 loads add about 0.8 mV referred to the input (pfet_01v8_lvt 48/2 gives σ 0.73%, and gm of the load is about 0.4 of the pair's). About 1.3 mV σ at the copies' source gates is 1.8 µA (0.9%) of k1's 192 µA a side and 0.9 µA of k2's 96 µA, the same sign on both sides: common mode into the receiving cell. Its CMFB (about 10 dB of loop gain) leaves about a quarter, 1.2 µA a side at 3σ, 1.8 mV of memory Vgs against the 52 to 66 mV of drain margin at fast_hot, so the offset does not eat the window. tb_copies reads slopes, which an offset does not move: resonator 1's k1·k2 over 30 samples reads mean -0.046%, σ 0.108%, range -0.37 to +0.28% (-0.067%, 0.121%, -0.43 to +0.30% on the first circuit); resonator 2's mean 0.019%, σ 0.242% (signoff sim, tb_copies, typical, schematic, 80 s of CPU for the 30 samples).

Noise: the buffers' noise reaches the copies' p and n sides as common mode. tb_noise counts each buffer with the copies it drives and prints its share on its own (noise_*_copy_drive_na): 2.11 nA at resonator 1's A1 against 55.9 nA for the node at slow_cold (0.14% of that node's power), 0.15 nA at resonator 2's A1 and 0.04 nA at resonator 1's B1. It enters at all only because the held DAC current makes the p and n sides unequal.

Current and power: 48 µA each, 96 µA from vdd in resonator 1, 0.173 mW at typical (1.8 V). On the last tb_modulator figure, 5.421 mW, that is about 5.59 mW; tb_modulator was not run on this circuit. The whole modulator was then run on this circuit (`signoff sim signoff/eurus_if.toml tb_modulator -j 3` and `tb_supply --corner typical -j 2`, schematic, 400 clocks, on a machine carrying 10 to 13 runs on 8 cores): power 5.593, 4.568 and 6.926 mW at typical, slow_cold and fast_hot (5.421, 4.433 and 6.707 before), tone error -0.168, +0.284 and -0.644 dB, state ratio 0.593, 0.531 and 0.615, and the supply tone -78.8 and -75.0 dBFS in the two mismatch samples (-86.9 and -71.3 before). Every row met before is still met; power stays on the pending list. The three tb_modulator runs took 186 min 22 s of CPU together (about 62 minutes each, against 54 before) and 89 minutes of wall time.

tb_loops reads each buffer's loop by Blackman's formula at its output, with the feedback wire opened for AC (the resistor's `ac` value set to 1 TΩ, its DC value kept) and the inverting gate held, so the hold nulls the controlling voltage exactly and the operating point stays. The figure is pm_copy_source_deg, part of loop_pm_deg. It reads 67.1, 68.9 and 65.9° at typical, slow_cold and fast_hot, at crossovers of 17 to 36 MHz: the vcm_a buffer crosses at 32 to 36 MHz, the vcm_b buffer at 17 to 18 MHz while B1 holds and 28 MHz while it samples. The low-frequency return ratio reads 24 to 79 dB depending on the phase: with the inverting gate held, a small positive path from the output back to the buffer's own input through the cell (1.5% of the output's swing at 10 kHz in a scratch run at slow_cold) nearly cancels the output conductance, so the dead-loop impedance there is large. With the buffer's loop closed that path is 1.5% against unity. B1's CMFB loop now crosses at 10.8 to 11.6 MHz (4.4 MHz at slow_cold before) with 84 to 89° of margin.

**The MIMs.** With the copies' sources off the CMFB nodes, every position of resonator 1 grew to 1.5 times the first circuit's total gate capacitance at the slow and hot crossing, by the same estimate as in noise attempt 2 (the kit's MIM with capacitors high and 0.91 pF of gate a unit). The settling rows are far from their edge at 1.5 times (below), so the plan's target of 1.5 times, not the settling, stops the growth here.

| Position | cmim_w attempt 2 (µm) | attempt 3 (µm) | total gate at the crossing (pF) |
|---|---|---|---|
| resonator 1, A1 (two units) | 29.5 | 34.3 | 3.80 to 4.49 |
| resonator 1, A2 and B2 (one unit) | 35.7 | 39.7 | 3.80 to 4.48 |
| resonator 1, B1 (3.1 units) | 20.6 | 26.5 | 3.80 to 4.45 |

**Results**, `signoff sim signoff/eurus_if.toml`, schematic, with the figures of noise attempt 2 in brackets.

tb_noise:

| | typical | slow_cold | fast_hot | slow_cold at 85 C |
|---|---|---|---|---|
| in-band noise (nA rms) | 6.145 (6.59) | 5.702 (6.14) | 6.608 (7.07) | 5.304 (5.72) |
| SNR at -6 dBFS (dB) | 58.69 (58.08) | 58.04 (57.41) | 59.51 (58.92) | 58.21 (57.56) |
| CPU (s) | 41 | 48 | 34 | 35 |

noise_snr and noise_snr_hot are met, slow_cold by 0.04 dB. The gain is 0.59 to 0.65 dB, the 1/C count of 1.28 to 1.5 times (0.69 dB) less the capacitance that did not grow.

tb_memcell (envelope, error at the end in brackets), in %:

| Figure | typical | slow_cold | fast_hot | slow_cold at 85 C | fast_hot at 1.71 V | 10 mismatch samples, typical |
|---|---|---|---|---|---|---|
| ratio_error_pct | 0.083 | 0.093 | 0.057 | 0.016 | 0.006 | 0.061 to 0.107 |
| node_loss_pct | 0.165 | 0.126 | 0.343 | 0.293 | 0.395 | 0.128 to 0.250 |
| A2 settling | 0.011 (0.007) | 0.011 (0.010) | 0.020 (0.014) | 0.107 (0.086) | 0.019 (0.004) | 0.009 to 0.024 (0.000 to 0.014) |
| B1 settling | 0.011 (0.001) | 0.010 (0.008) | 0.012 (0.000) | 0.132 (0.082) | 0.020 (0.003) | 0.008 to 0.016 (0.000 to 0.002) |

memcell_settle_hot reads 0.107% (0.101%) and memcell_settle_b1_hot 0.132% (0.292%) against 0.35%; memcell_settle_mismatch at most 0.024% against 0.1%. B1 now settles like A2: its slow swing went with the copies' source gates. node_loss stays on the pending list, as before (0.163% at typical and 0.341% at fast_hot before). CPU: 54 to 55 s a run (731 s for the 13 typical runs, 337 s for the 6 of slow_cold and fast_hot).

tb_loops, every row met:

| Figure (deg) | typical | slow_cold | fast_hot |
|---|---|---|---|
| loop_pm_deg (least, the memory diode loop) | 54.96 (53.5) | 54.86 (53.3) | 54.82 (53.6) |
| pm_copy_source_deg | 67.1 | 68.9 | 65.9 |
| pm_memcell_reg_deg | 62.0 | 66.3 | 58.7 |
| cmfb_pm_deg | 82.0 (82.0) | 86.0 (86.4) | 78.1 (78.1) |
| integrator common-mode gain over a clock | 0.021 | 0.026 | 0.018 |
| CPU (s) | 83 | 119 | 71 |

Over 5 fixed-seed mismatch samples at typical every row is met: loop_pm_deg 54.89 to 55.07°, pm_copy_source_deg 66.98 to 67.47°, cmfb_pm_deg 81.57 to 83.20° and the integrator common-mode gain at most 0.025 (538 s of CPU for the nominal run and the five samples).

tb_copies at typical is above. tb_resonator (with the co-simulated clocks) keeps its rows and moves the pole radii up a little: resonator 1 reads 0.99669, 0.99676 and 0.99641 at typical, slow_cold and fast_hot (0.99662, 0.99671 and 0.99631), resonator 2 0.99644, 0.99625 and 0.99640 (0.99633, 0.99620 and 0.99624), all still under the 0.997 target, and the peak errors -0.08 to -0.10% (771 to 781 s of CPU a corner). tb_modulator and tb_supply were not run on this circuit, so the power and the supply tone are the figures of the circuit before it.

A scratch pair of runs at 1.7 times (cmim_w 37.9, 42.9 and 31.1 µm, copies of the signoff decks run with ngspice directly, schematic) read 58.52 dB at slow_cold in tb_noise and 0.173% at A2 and 0.297% at B1 at slow and hot in tb_memcell, so the settling row's edge lies a little past 1.7 times; that change was not kept, since nothing else was run on it, and A2's 42.9 µm MIM is over the layout script's 40 µm limit.

What is left: power, now about 5.59 mW at typical by the buffers' current alone against 5 mW; slow_cold's noise margin of 0.04 dB, which the settling rows' margin at the crossing (0.13% of 0.35%) could buy more of by growing the MIMs past 1.5 times, at a cost to the loop margins, the node loss and the pole radii that is not measured; the modulator's figures on this circuit; mirror_r1's layout, which now has ten more devices and two metal resistors; and the drawn positions' extraction at the new widths (they are DRC and LVS clean, Schematic against extracted).

### Design failures of the memory cells and resonators

**Voltage-sensing CMFB pulled J at full scale.** With ±0.8 J forced into one sampling cell, J fell from 96 to 72 µA and the low side cut off. The first cut's pair (both io gates on one tail against vref) follows the higher io voltage, and io is not linear in current anyway. The CMFB now senses the common-mode current with memory replicas on io (loop gain about 4), and J stays within 1% from -0.8 J to +0.8 J.

**The sketched fold had the wrong sign.** A PMOS common-gate device with its source on the memory drain and its drain on the NMOS cascode gate raises the gate when the drain rises, which is positive feedback. The fold now follows an NMOS input device (MA), so the memory drain is set by MA's Vgs.

**The PMOS cascode bias could not carry 15 µA.** The first vbpc diode (1/4) sat at -0.08 V under the bench sink and left MP2 in triode. It is 1.5/1 now, 0.4 V of Vsg above the sources' cascode.

**The drain window closed at fast_hot.** A 32/4 memory device at 1.8 J has a Vdsat of 0.47 V there, the same as the memory drain (2 mV of margin). The unit is 40/4 now (52 mV), at gm/J near 6.6 and 0.91 pF of gate.

**The fold ran out of headroom at slow_cold.** With MF's gate on vbpc, MF kept 3 mV at +0.8 J. MF now has its own gate bias vbf (a 2.2/1 diode from vbn), which splits the room between MB and MF (53 mV and 70 mV at slow_cold).

**A native cascode cost node loss.** The nfet_03v3_nvt cascode (0.9 µm) removed the fold's headroom problem, but its DIBL moved the copies' drains 13 to 25 mV from the memory drain and doubled the node loss (0.11 to 0.23%). The cascodes are nfet_01v8_lvt 60/0.5 again.

**Copies loaded A through their PMOS sources.** With a 0.5 µm PMOS cascode the k1 copies alone cost 0.37% of node loss at typical. MP2 and every copy's PMOS cascode are 192/1 now (0.16% at typical).

**The dump node collapsed under mismatch.** With a J/4 dump bias, 5 of 30 mismatch samples read k1·k2 between -5% and -43%. The copies' summed offsets exceeded the dump bias, the dump node fell to 0.31 V and put the copies in triode. The dump is biased at J again, and the same samples read within ±0.93%.

**Bench: the settling envelope fitted the aggressor's kicks.** The first envelope was a fit to the run with the aggressor toggling. On the new map it read 0.140% at A2 and 0.318% at B1 at slow and hot, where the error at the end was 0.008 and 0.116%. The aggressor's kicks on clk4x edges inside the fitted part (about 0.09% each at A2) left a fit misfit of 0.05 to 0.07%, which the envelope adds, and pushed the fit from two modes to one. With the aggressor held, the same cells fit cleanly (misfit 0.0003%) and read 0.046 and 0.135%. The bench now fits the held run and adds the kick at the end.

**The window's τ did not fit B1's settling row.** The plan let τ grow 30 to 50% with the 73 ns window. With every position grown 1.4 and 1.5 times, B1 read 0.394 and 0.510% at slow and hot against 0.35%. Its error at the end comes from a slow damped swing that slows as the gate grows, not from the first fall. The MIMs stop at 1.28 times (0.292%).

**The copies' source buffer's input pair had no room at slow_cold.** The plan put vcm near 1.2 V, but the CMFB diode holds it at 1.05 V at typical and 0.82 V at slow_cold. An nfet_01v8 input pair (48/1) left the tail 0.14 V above ground there, against a saturation voltage of 0.11 V. The pair is nfet_01v8_lvt now (0.22 V).

**A slow vcm_a buffer notched A1's regulation loop.** With a 24 µA tail (half the load of the vcm_b buffer, the same bandwidth), tb_loops read 16.5° for A1's regulation loop while sampling at slow_cold, where the previous circuit read 66.2° at the same 136 MHz crossover; typical and fast_hot did not move. A scratch sweep at 200 points a decade showed a notch in that loop's return ratio at 21 to 22 MHz, near the buffer's own crossover (19 to 25 MHz), which dipped 11 dB below unity with the phase near -180°. With the k2 sources back on vcm_a the notch vanished; with a 12 µA tail it reached -14 dB (8.4° of margin); with 48 µA only -1.8 dB with its phase far from -180°, and the margin read 66.3°. The tail is 48 µA now, as in the vcm_b buffer, and tb_loops reads 66.3° at slow_cold. Which loop resonates there was not found.

**Bench: the input stopped before the memory switch opened.** tb_memcell first showed a 4 to 8% loss per transfer because the input ramped down 1 ns before A1's switch opened. The input now follows p1s, as the buffer's and the DAC's currents will.

**Bench: the k1 copies cancelled the input of tb_copies.** With the k1 copies steered into A, the B input returned to A and A1 saw almost no signal, so k2 was a ratio of two small differences. Every copy is dumped in that bench now.

### Open items of the memory cells and resonators

- Node loss with the k1 copies steered in: 0.175% typical, 0.36% fast_hot, 0.31% slow and hot, 0.41% fast and hot on 1.71 V, against 0.15%. The copies' NMOS cascode (gain about 18 at 0.5 µm) and PMOS source dominate on the low-current side. A longer copy cascode would slow the regulation of B1, whose cascode gate carries three copies.
- Pole radius with the real clock path on the new phase map: 0.9963 to 0.9967 (resonator 1) and 0.9962 to 0.9963 (resonator 2), against 0.997 (0.9962 to 0.9966 and 0.9959 to 0.9963 on the old map); with bench pulses 0.9965 to 0.9975. The loss a clock is the node loss above plus about 0.26% a transfer that tb_memcell's settled window shows (ratio error, charge injection). A 1 µm switch cut that transfer loss to 0.06% but left A1 unsettled at the slow and hot crossing (6.5%), so the 2 µm switch stays.
- Margins at the -6 dBFS peaks: the memory device and its copies keep 63 to 66 mV at fast_hot and MB 54 mV at slow_cold, against 80 mV.
- Settling to 0.1% at J at every corner is not yet a figure of its own; the lowest-current step above is.
- Loop margins of the holding state, and of B1 with three copies on its cascode gate, are not covered by these runs; the table above is the sampling state of one cell.
- tb_resonator's least gap of the phase order is 0.219 to 0.353 ns at the 0.75 V threshold with three resonators on the phases (new map). That margin belongs to the clock drivers' interlock.
- tb_resonator takes about 5 minutes with bench pulses and longer with the co-simulated clocks, over the plan's 3 minutes. Its third resonator (resonator 2 alone) could be dropped if resonator 2's figure were read from the first pair.
- Settling of resonator 2's cells at their lowest current is not measured; their τ (5.0 to 5.5 ns typical) is longer than resonator 1's.
- B1's slow swing at slow and hot (a pole pair that decays in 14 ns) set its settling and limited the MIM. It came from the copies' PMOS source gates on B1's CMFB node; with the buffers of noise attempt 3 B1 settles like A2 (0.132% at slow and hot at 1.5 times the first gate capacitance).
- B1's settling at typical reads 0.094% without mismatch and 0.077 to 0.144% over the 10 mismatch samples. That is above the 0.1% that memcell_settle_mismatch holds at A2, and no row holds it at B1.

## Loop stability

tb_loops assembles the modulator without its clock generator (bias block, buffer on resonator 1's input, both resonators, comparator and DAC), holds every switch at the DC state of one phase through bench-side levels behind 100 ohm, and reads every feedback loop by Blackman's impedance formula: a test current into one node of the loop, the impedance there with a second node of the loop held by 1 F and free, T = Z_dead/Z_alive - 1 at an unchanged operating point. A holding cell's gates are tied through 1 ohm and 1 GH to the common mode it sampled in the phase before, found from three clocks of operating points. Scratch cross-checks at typical against an exact break (Tian's two injections) agreed within 1.5 degrees for the regulation loops and for the bias loop; the buffer figure is a lower bound (82.9 degrees from the exact break against 68.9 from the bench). Margins are taken on the p side only; the n side mirrors it apart from the held DAC current.

### Regulation loops of A2 and B2 at 32 degrees
The first run of tb_loops gave the regulation loops of A2 and B2, in both resonators and both phases, 32 to 47 degrees of margin (crossover 250 to 307 MHz), against the 45 degrees of the loop row; resonator 2 was worst (32.4 degrees at fast_hot). A1 and B1 reached 56 to 77 degrees only because their copies' cascode gates hang on the same cascode-gate node and pull the crossover down to 99 to 185 MHz. A2 and B2 carry no copies, so their crossover ran into the pole at the memory drain. Each memory cell now has a MIM capacitor from each cascode gate to its own vss, sized by position through the parameter ccas_w: 8.5 um square (about 150 fF) in resonator 1's A2 and B2, 4.2 um (about 40 fF) in resonator 2's, and the 2 um minimum in A1 and B1, which have the copies' gates there.

| Figure (tb_loops, schematic) | typical | slow_cold | fast_hot |
|---|---|---|---|
| least CMFB margin, both phases (deg) | 83.0 | 86.4 | 79.1 |
| least other margin (deg) | 51.2 | 50.7 | 51.5 |
| integrator common-mode gain over a clock | 0.021 | 0.026 | 0.018 |
| bias loop (deg) | 81.3 | 81.7 | 81.5 |
| buffer loop, lower bound (deg) | 68.9 | 70.6 | 66.3 |

The CMFB figures read each cell's loop with the partner cell's CMFB on the same node held (9.4 to 10.9 dB of DC gain); with the partner alive the two share the node and each return ratio is about -2.3 dB at DC. Each phase passes back -0.12 to -0.16 of a held cell's common mode, so the common mode of an integrator cannot grow clock by clock (O5). With the cascode MIM, tb_memcell at slow_cold still gives 0.255% of settling error at 85 C (row 0.35%) and 0.138% of node loss. tb_loops takes 94 s at typical, 124 s at slow_cold and 65 s at fast_hot on one core; the phases are held at DC, so switching itself is left to the transient benches.

## Noise per sampling node

tb_noise sets up the modulator as tb_loops does (bench-side phase levels behind 100 Ω, holding cells' gates tied to the common mode they held), settles the held common modes over three clocks and, in each phase, runs .noise on the gate pair of every sampling cell from 1 kHz to 20 GHz at 20 points a decade. The gate-voltage noise becomes a sampled current through the memory pair's gm at that operating point, in loop units ((i_p - i_n)/2, so gm·v/2). Per-device contributions are grouped by instance. Doubling the points changes the total at resonator 1's A1 by 0.07%, and the top decade holds at most 0.4% of the power. Flicker noise below 1 MHz (at most 5.5%) is counted as white, which makes the in-band figure up to 0.2 dB pessimistic.

| Node (typical, nA rms sampled) | memory pair | its sources | regulation | CMFB | switch | held partner | copies | buffer | DAC | rest | total |
|---|---|---|---|---|---|---|---|---|---|---|---|
| resonator 1, A1 | 26.3 | 16.6 | 4.3 | 2.6 | 3.8 | 31.8 | 43.8 (k1) | 25.8 | 13.2 | 15.6 | 70.8 |
| resonator 1, A2 | 28.1 | 17.9 | 4.5 | 0.1 | 3.3 | 34.1 | | | | 1.3 | 48.0 |
| resonator 1, B2 | 28.1 | 17.9 | 4.5 | 0.1 | 3.3 | 33.9 | | | | 1.3 | 47.9 |
| resonator 1, B1 | 26.5 | 16.8 | 3.8 | 0.0 | 3.3 | 31.8 | 31.3 (k2) | | | 3.6 | 54.9 |
| resonator 2, A1 | 12.4 | 7.8 | 2.0 | 1.3 | 2.2 | 15.0 | 22.9 (k1, resonator 1's output copy) | | 5.0 | 5.1 | 32.0 |
| resonator 2, A2 | 13.1 | 8.4 | 2.3 | 0.0 | 1.8 | 15.9 | | | | 0.6 | 22.4 |
| resonator 2, B2 | 13.1 | 8.4 | 2.3 | 0.0 | 1.8 | 15.8 | | | | 0.6 | 22.4 |
| resonator 2, B1 | 12.2 | 7.8 | 1.7 | 0.0 | 1.8 | 14.7 | 14.4 (k2) | | | 1.4 | 25.3 |

"rest" is the total less the named groups, mostly shared bias lines (the mirror's vbn diode and the bias block's sinks feeding DAC out1 and the buffer). The held partner and the copies dominate every node; the k1 pair is the largest single group at A1, and the buffer's conveyor bias (MB) is next.

The in-band estimate takes 2·10 kHz/fs = 0.30% of each node's sampled power, counts resonator 1's A nodes once and its B nodes twice (|1 - z^-1|/k2 at fs/4), and refers resonator 2's nodes through 0.125 times resonator 1's gain averaged in power over the band (23.0; the band-edge gain of 13.3 changes the result by 0.004 dB). The tone is I_REF/2 a side at -6 dBFS.

| tb_noise, schematic | typical | slow_cold | fast_hot | slow_cold at 85 °C |
|---|---|---|---|---|
| in-band noise (nA rms) | 7.34 | 6.86 | 7.83 | 6.42 |
| -6 dBFS tone a side (µA) | 7.47 | 6.44 | 8.84 | 6.11 |
| SNR at -6 dBFS (dB) | 57.1 | 56.4 | 58.0 | 56.6 |
| CPU (s) | 28 | 42 | 30 | 27 |

This is 2.5 dB below the plan's 59 to 60 dB at -6 dBFS. The node count matches the plan (about 24.6 memory-pair units in resonator 1, against 20 to 24), but each pair samples 26 to 28 nA in loop units, about 37 to 40 nA a side, where the plan took 20 to 25 nA from γ·kT·gm/τ at 0.15 mS/ns. With 2.5 dB more for a peak near -3.5 dBFS, thermal noise alone gives about 59.6 dB at typical, 58.9 dB at slow_cold and 60.5 dB at fast_hot, so slow_cold, not fast_hot, is the corner at risk for the 60 dB row. The figures are from .noise at a zero held state with the DAC bits held; sampled noise rises with the state current, which this bench does not cover. tb_model is to take these figures per node.

The kit's nfet_03v3_nvt reads NaN channel noise in some of resonator 1's steering switches (the k1 pair), a known trap of the kit's thick-oxide models. The total is unaffected (it equals the sum of the other devices within 1e-5), so those switches are left in "rest". The bench names every grouped device, so a renamed or removed device stops the run, while an added device lands in "rest"; on an extracted layout the names change and the bench needs the schematic.

### Steering-switch noise (R8)

The kit's nfet_03v3_nvt gives NaN channel noise in the steering switches that carry copy current, so tb_noise leaves them out. To bound them, a scratch copy swapped every steering switch of mirror_r1 (MSK1, MSK2 and MSK3, on and dump sides) for an nfet_01v8_lvt of the same size, whose model gives a number, and ran tb_noise at typical and slow_cold. The in-band noise moved from 7.339 to 7.317 nA at typical and from 6.863 to 6.834 nA at slow_cold (SNR at -6 dBFS 57.15 to 57.18 dB and 56.43 to 56.47 dB, schematic). The swap lowers the copies' share slightly, through the lvt switch's lower resistance, more than its own noise adds to the rest (0.08 to 0.12 nA at A1), so the switches in series with the cascoded copies are worth less than 0.05 dB either way.

## Whole modulator

tb_modulator runs the top level eurus_if for 400 clocks with the co-simulated clock generator, the aggressor on, a -6 dBFS tone 5 kHz above fs/4 through the source network, and the state monitor of benches/common/states.spice. The bench's ngspice linearizes the bitstream and the held state ratios to one row a clock, a quarter clk4x period after each e0, and scripts/tone.tcl reads the tone over clocks 80 to 399 (Blackman-Harris window, DFT at the known frequency) and the largest state ratio over the same clocks. The state monitor is outside the IP: each replica of a memory device sees its cell's gate and memory drain against the chip's vss through VCVS, the ratio |i_p - i_n|/(i_p + i_n) is tracked while the pair holds and its partner samples, and held for the reading.

### Run time
A 40-clock pilot of the whole modulator at slow_cold took 425 s of one core, which puts a 400-clock run near 70 minutes. ngspice cuts trtol from 7 to 1 as soon as a circuit holds XSPICE devices; with `.option xtrtol=7` the same pilot took 166 s (13,935 accepted time points against 30,657) and printed the same power within 3%, and a debug run of the loop gave the same comparator decisions at both settings (a later study, below, showed that the trapezoidal rule at trtol 7 does make wrong decisions). Gear integration took 207 s, and KLU stopped with a time step too small at the first point. The long benches therefore restore the analog default in benches/common/modulator.spice. The 400-clock tb_modulator at typical took 1,565 s of CPU, about 26 minutes, against the 12 minutes that the plan budgets for a long run (B4); `minutes = 50` is set on tb_modulator and tb_supply so that signoff does not stop them, and the 12-minute budget is not met.

### Run time on a slower machine

On the machine of the latest runs every bench took about 1.7 times the CPU recorded above. tb_resonator's three corners, side by side, took 1,126 s of wall time (652 s when the configuration was first tried), tb_resonator at typical 1,313 s of CPU on a loaded machine and 889 to 1,185 s on a lighter load, and a 400-clock tb_modulator at typical and both tb_supply samples, on the netlists that had run in 1,380 to 1,810 s before, were stopped by signoff's 50-minute time-out after 44 minutes of CPU each without a figure. For part of that run the machine carried 14 simulations on 8 cores, which adds to the CPU of each, but tb_resonator was slow on a light load too. The configurations now set `patience = 2`, which doubles every time-out, so that a long run on such a machine still ends with its figures; no row or record length changed.

### Trapezoidal integration made wrong decisions
A study of the 40-clock pilot at typical (scratch decks, `signoff sim`, 25 settings) found that the first setting of the long benches, trapezoidal integration with trtol restored to 7, does not converge on the comparator's decision. Against a tight reference (gear, reltol 2e-4, trtol 1) it departs from clock 3, and 9 of 40 decisions go against the sign of the settled comparator input 1 ns before e4 (inputs of up to 40 mV); at slow_cold 3 and at fast_hot 6. The latch regeneration at 0.13 ns steps rings under the trapezoidal rule: the latch overshoots to 1.98 V, the strobe dips to -0.21 V and p1m rings by ±40 mV. Seven tighter settings (trtol 1, 3 or 4, gear at trtol 7, gear with maxord 3, chgtol 1e-15, xmu 0.3) all give the reference bitstream with state ratios within 0.003 and no wrong decisions.

Gear at trtol 7 is the cheapest of them, so benches/common/modulator.spice now sets `.option method=gear xtrtol=7`. Gear first stopped at slow_cold after 3 ns with a time step too small in the state monitor, whose abs() over a 1 pA guard and ideal track switch (on/off ratio 1e11) gave the integrator a corner it could not step over. The monitor now keeps the ratio signed over a smooth denominator, tracks through a tanh conductance and has 1 TΩ across its hold capacitor, and tb_modulator writes the magnitude. In the 40-clock pilot it gave the same bits as the old monitor with |ratio| within 0.0014. Every 400-clock figure before this change came from trapezoidal runs, and the design decisions taken on them were checked again (below); the earlier design with the input at half scale read -6.17 dB with both converged settings, as it should.

Converged runs take 1,380 to 1,810 s of CPU for 400 clocks (every gear run recorded in this document, both designs of resonator 2), so the 12-minute budget of B4 is not met by any setting. Time points cluster after the memory-phase rises (54 to 60 points at e1 and e5), the aggressor's edges take 27% of all points, 62% of the steps are under 100 ps, and the co-simulated clock generator costs nothing beyond its breakpoints. The comparator decides 1.2 to 1.5 ns after e4, on the clock drivers' edges (p1m falls at +0.72 ns, p2s rises at +0.95 ns), which is why the decision needs fine steps.

### The comparator decided inside one time step
The first 400-clock run at typical read the tone at -13.13 dBFS (tone_error_db -7.11), a largest state ratio of 1.52 and 5.24 mW: the loop did not regulate. Short runs with each of the four sign combinations of DAC out1 and out2 clipped resonator 2 in every one, so the loop's signs were not the cause. A 16-clock run that saved the comparator's inner nodes showed the latch deciding against the sign of its input in about half of the clocks (cmp_p 180 mV above cmp_n, and x_n falling), while tb_comparator, with its latch from a bench source and a 20 ps step, resolved 5 nA. The same loop run with a 20 ps maximum step decided right in all 13 clocks checked. The latch regenerates with a time constant near 5 ps, and it started on the latch edge itself: with the loop's step control the latch rose from 0 to about 1.2 V inside one step of 0.12 to 0.26 ns, and the implicit integrator could land the regeneration on either side, whatever the precharge imbalance.

The comparator's tail now switches on from an internal strobe, a slow inverter of latch_b (pfet_01v8 0.42/0.7 against nfet_01v8 0.42/0.15), while the precharge still releases on latch. For about 0.3 ns the input currents pull x_p and x_n apart before regeneration starts, which a real latch also prefers, and which the simulator can follow. The latch edge itself is unchanged, so both latches still update after p1m has fallen (y1 now 1.3 ns after the latch edge instead of 1.0 ns). A delay of one small inverter (L = 0.15 or 0.35) was not enough. tb_comparator now drives latch and latch_b through kit inverters and has a second pass at the loop's step setting, loop_step_errors, which the old comparator fails (1 error) while passing every other figure; the new one gives 0 at typical and slow_cold and still 1 at fast_hot, where the strobe delay is shortest (L = 1 did not change that), so the comparator_loop_step row is on the pending list. A 30-clock run of the whole modulator at typical with the new comparator matched every decision to the sign of its input 0.2 ns before the latch, and its gate differences stayed within about 0.8 V from clock 10 to 28.


### The decision at e3 fell back into the coarse time step
On the new phase map the latch rises at e3, where nothing else switches, instead of just after p1m's fall at e4, where the phase edges held the step small. The first 400-clock tb_modulator runs on the new map (schematic, the MIM widths from before noise attempt 2, `signoff sim`) read tone errors of -0.165, +0.290 and -0.650 dB and 5.420, 4.433 and 6.706 mW, but largest state ratios of 0.700 at typical and 0.972 at fast_hot against 0.472 and 0.547 on the old map (0.566 at slow_cold); at fast_hot both resonators' A reached 0.95 to 0.97 of their bias around clock 180, against the plan's 0.67·J1 and 0.48·J2 over 65,536 clocks, so the locked state row would have been lost at fast_hot (CPU 1,995, 1,825 and 1,911 s). tb_supply on the same netlists read -66.7 and -66.2 dBFS in its two mismatch samples (3,531 s of CPU for both).

Scratch runs of the same deck that saved the comparator showed why. Over 60 clocks at fast_hot, q_p - q_n at the comparator's input followed resonator 2's held B1 state from the state monitor to within 0.25 mV rms (-0.51 V per unit of state ratio, no offset), but the latch decided against that input in 5 of 59 clocks, with inputs of up to 49 mV, and left 2 more unresolved 3 ns after the latch rose; the steps across the regeneration were up to 0.81 ns long (23 to 37 time points from 0.5 ns before to 3 ns after the latch). The same run with a bench source whose corners every 20 ps over 4 ns around each e3 force breakpoints decided all 59 right, with steps of 10.6 ps at most, in 494 s of analysis against 205 s. A pulse source with 0.1 ns edges from about 1.2 ns before each latch rise and 3 ns wide, four breakpoints a clock, did not help in a 100-clock run (19 disagreements with the monitor's sign, 12 without it). In the fine run the strobe rose 0.21 ns and the latch had regenerated 0.26 to 0.33 ns after the latch crossed mid-supply. This is the failure of the first whole-modulator runs (The comparator decided inside one time step) come back at a quiet edge: the strobe delay lets a fine step resolve the decision, but nothing makes the step control take one at e3.

benches/common/modulator.spice, which tb_modulator and tb_supply include, now carries a time-step hint: a PWL source on its own resistor, with a corner every 24.3 ps for 2 ns from 0.21 ns after each e3, repeated every clock. Its first version, with corners on a 25 ps grid from exactly 0.2 ns after e3, stopped every run at 244.6 ns on a time step of 2e-19 s, because one corner fell on a breakpoint of the clock bridges; the odd offset and pitch keep them apart. The long benches' time-out went from 50 to 75 minutes for the added steps. tb_comparator is unchanged, so its loop_step figure (a bench with its own 1 ns step) and the comparator_loop_step row still stand as before.

With the hint, the 400-clock runs on the new phase map and the MIMs of noise attempt 2 (schematic, `signoff sim signoff/eurus_if.toml BENCH --corner CORNER`, eight runs side by side on the machine's eight cores) read:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| tb_modulator tone_error_db | -0.165 | +0.286 | -0.633 |
| tb_modulator state_ratio | 0.548 | 0.519 | 0.566 |
| tb_modulator power_mw | 5.421 | 4.433 | 6.707 |
| tb_modulator CPU (s), wall | 3,280, 56 min | 3,247, 56 min | 3,226, 56 min |
| tb_resonator resonator1_peak, resonator2_peak (%) | -0.079, -0.092 | -0.078, -0.101 | -0.077, -0.080 |
| tb_resonator pole radius, resonator 1 and 2 | 0.99662, 0.99633 | 0.99671, 0.99620 | 0.99631, 0.99624 |

tb_supply at typical read -86.9 and -71.3 dBFS in its two mismatch samples (5,536 s of CPU for both, 48 min of wall). The hint costs about 1.6 times the CPU of a long run (3,280 s against 1,995 s at typical). tb_copies was not rerun on the grown MIMs; its figures are DC copies with every memory switch closed.

### The loop fed back with the wrong sign
With the strobed comparator, tb_modulator over 400 clocks gave a bitstream with the bandpass pattern (runs of ++-- at fs/4), but tone_error_db of -3.86 dB at typical, -0.86 dB at slow_cold and +5.29 dB at fast_hot, and largest state ratios of 2.80, 10.3 and 1.04. A 120-clock run at typical that saved the replica currents of every memory pair (end of each hold) and the bits showed resonator 1's A at ±95 µA within five clocks. We fitted the loop equations clock by clock to that record: A[n] = A[n-1] - 2·B[n-1] + u[n] + d1·y[n-2] and the same for resonator 2 with its 0.125 input copy and d2·y[n-1], with states in µA a side. Both fitted to within the clipping, and showed that the comparator's bit is the negative of the sign of resonator 2's B1, while both DAC outputs added +15 µA and +3.75 µA times that bit. A scratch clock-level model of the same loop equations with those three signs is unstable (its states grow without bound, held back here only by the 1-bit quantiser and the cells' bias); the two stable sign sets need the DAC's sign flipped with respect to the comparator. The DAC's outputs now enter the resonator nodes crossed in eurus_if (and in tb_loops, which wires the same blocks). The same 120-clock run then peaked at 0.50·J1 in resonator 1's A and 0.51·J2 in resonator 2's A, and its residuals from the loop equations were 0.06 µA rms.

The signs had been ruled out too early. The first whole-modulator runs, with the comparator still deciding inside one time step, clipped resonator 2 with every sign combination of the two DAC outputs, so the signs looked innocent, and they were not checked again once the comparator was strobed.

### The input entered at half its scale
The same fit gave the input at 3.70 µA a side for the 0.225 V tone, against 14.92 µA a side for DAC out1, and the 400-clock run with the corrected sign read the tone 6.13 dB low (state ratio 0.60). The pseudo-differential buffer turned vin - vin_ref into i_p - i_n through 30 kΩ, so a side carried half of 0.225 V/30 kΩ, while the DAC and the plan's state table count full scale as 30 µA a side (resonator 1's A peak of 0.67·J1 is 65 µA a side). Each side's input resistor is now two 30 kΩ units in parallel, so 0.45 V between vin and vin_ref gives 15 µA a side; the units are the same as R_REF's, so full scale still tracks I_REF. The conveyor's bias, its cancelling PMOS units and the dump feed went from two to three 15 µA units, because with vin_ref returned to ground one side carries the whole signal, 30 µA at a 0 dBFS peak. tb_buffer reads the gain a side now: -0.65% at typical, -0.65% at slow_cold and -0.73% at fast_hot against 0.225 V over one unit, with HD3 below -76 dBc.

### Whole-modulator results
400-clock tb_modulator runs with gear at trtol 7 (schematic, `signoff sim`, one core each):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| tone_error_db | -0.17 | +0.28 | -0.64 |
| state_ratio | 0.472 | 0.606 | 0.547 |
| power_mw | 5.43 | 4.44 | 6.72 |
| CPU (s) | 1,518 | 1,510 | 1,526 |

The trapezoidal runs of the same design had read 0.736, 0.620 and 0.677 for the largest state ratio, the tone within 0.03 dB of these and the same power. The high state ratio at typical, 0.736 against the plan's 0.67·J1, came from the wrong decisions, not from the cells.

### Aggressor on and off (O4, L5)
Two scratch decks ran the whole modulator at typical for 1200 clocks with no input, identical but for the aggressor's drive, which a development copy of the bench environment scaled by a parameter (0 in the second deck, so the buffer and its load stayed in place). The bitstream was read over clocks 80 to 1199 with a Blackman-Harris window, and the one-sided power of the DFT bins within 5 kHz of fs/4 (a single bin of 5.96 kHz at this length) and within 50 kHz was summed, in dB of a full-scale sine. The decks are not in the project: the extra controlled source in the shared environment changed the numerics of every clocked bench, and tb_modulator then stopped at slow_cold with a time step too small at 20 ns in CI, so the environment was put back as it was for the 400-clock tb_modulator runs above, and the study stays a recorded run outside CI.

| Figure (schematic, typical, no input) | aggressor on | aggressor off |
|---|---|---|
| in_band_dbfs, within 5 kHz | -93.4 | -86.3 |
| near_band_dbfs, within 50 kHz | -53.4 | -53.1 |
| CPU (s) | 3,491 | 3,062 |

A transient carries no device noise, so these figures are the quantisation noise plus whatever the bounce couples in. The aggressor adds nothing that the 50 kHz band can see (0.3 dB, the other way), and the single in-band bin differs by 7 dB in the aggressor's favour, which is the scatter of one bin of shaped quantisation noise rather than an effect. The replicas of the state monitor sense against each cell's own vss (O4); every -6 dBFS run above has the aggressor on.

### Supply tone under mismatch
tb_supply (400 clocks, 10 mV on vdd 5 kHz above fs/4, no input, two fixed-seed mismatch samples at typical) reads -60.1 dBFS in sample 1 and -68.7 dBFS in sample 2 with gear (CPU 1,579 and 1,379 s), inside the -40 dBFS row and its -50 dBFS stretch goal. With the trapezoidal setting the same samples had read -30.5 and -72.5 dBFS. A scratch rerun of that setting with the state monitor had shown resonator 2's A clipping from about clock 40 in sample 1 and the bitstream carrying components near -6 dBFS 200 to 300 kHz below fs/4; that overload did not recur in the converged runs of the same sample, which read 20 dB inside the row. Resonator 1 is not drawn, so these figures are from the schematic.

With no input the loop does not settle into noise-like bits. Sample 2 of both designs runs for tens of clocks at a time in period-8 idle patterns (++++---- and -++-+--+, which put about 1 dBFS at fs/8 and 3fs/8) and hops from one to another; sample 1 shows only short stretches of them. The z^-1 to -z^-2 transform maps the fs/4 idle tone of the second-order lowpass prototype to fs/8 and 3fs/8, so these are that prototype's idle tones. A hop changes the phase of the pattern and spreads some of its power over fs/4, which is why the reading at fs/4 + 5 kHz differs so much between runs whose bits differ only from some clock on: the half-scale design's sample 2 read -29.4 dBFS without the state monitor and -65.9 dBFS with it. The supply tone row is judged on exactly these runs, so its margin is smaller than the quarter-scale figures suggest.

### Power
The modulator draws 5.43 mW at typical, 4.44 mW at slow_cold and 6.72 mW at fast_hot in the 400-clock runs above, against 5 mW at every corner. Every J, DAC level and bias follows I_REF = V_REF/R_REF, so the current rises with the supply and falls with the resistor, about 24% from typical to fast_hot. A count from the netlists gives about 1.86 mA for resonator 1 (1.37 mA of memory and copy current as planned, 0.34 mA of fold and CMFB current in its four cells, its dump and local bias), about 0.5 mA for resonator 2, and about 0.6 mA for the bias block, buffer, DAC and comparator together, against 0.35 mA planned for all regulation, CMFB and local bias and 0.30 mA for the other blocks.

### Resonator 2 at half scale, tried twice and undone
Resonator 2 only hands a sign to the comparator, and its sampled noise referred to the input is 0.15 nA of the 7.34 nA in band (tb_noise), so its current bought nothing. We tried halving its whole scale: J2 from 24 to 12 µA a side, memcell_r2 and mirror_r2 at half their widths with every length kept, resonator 2's MIM halved by position (A1 10.0, A2 and B2 12.3 with ccas_w 2.9, B1 2.45), its inputs halved (resonator 1's output copy from 0.125 to 0.0625 of B1, 2.7/4 because a 2.5/4 device reached only 0.0573 in gm through narrow-width effects; DAC out2 from ±3.75 to ±1.875 µA, eight repeated units from I_REF), so that its states stayed at the same fraction of J2. Resonator 1's B1 MIM went from 7.1 to 8.8 to keep its τ with the smaller output copy. The 0.625-wide CMFB sense replicas raised J2 by 7%, so their sink was trimmed to 3.55. The comparator's input ran at 10 µA a side with a 1:2 mirror to the latch, so the latch saw the same current as before.

The first pilot with the comparator unchanged clipped resonator 2 (state ratio 1.00, resonator 1 at 0.78) and matched only 44 of 59 decisions to the sign of the input 0.2 ns before the latch: the comparator's input current had halved with the scale. The 1:2 mirror restored it.

| DC operating point, typical, every cell sampling (µA from vdd) | before | after |
|---|---|---|
| resonator 1 | 1,991 | 1,978 |
| resonator 2 | 624 | 337 |
| DAC | 52.7 | 48.9 |
| comparator | 95.1 | 77.4 |

A 60-clock pilot at typical read 5.43 mW before and 4.85 mW after, with the largest state ratios of resonator 1's A at 0.64 and 0.53 and of resonator 2's A at 0.38 and 0.42. Rerun after the change (schematic): tb_dac out2 level error 0.335, 0.269 and 0.554% against I_REF/8 (typical, slow_cold, fast_hot); tb_copies over 30 samples, resonator 2's k1·k2 mean -0.043% and σ 0.31% (√2 times its quarter-scale σ, as expected), resonator 1's unchanged; tb_loops, every row met (least regulation margin 51.2 to 51.9 degrees, CMFB 75.3 to 86.3); tb_comparator, 0 decision errors and 0 loop-step errors at all three corners, where fast_hot had one loop-step error before; tb_noise, 57.15 dB at -6 dBFS at typical, resonator 2's share 0.20 nA. tb_comparator's ±12 µA input steps exceeded the 10 µA input bias, so that bench drove the input node below 0 V; in the loop the input stayed near 0.4·J2.

The change cost pole radius. tb_resonator read resonator 2 at 0.99562 at typical (with the 2.5/4 copy), 0.99211 at slow_cold and 1.0012 at fast_hot, where it was 0.9958 to 0.9962, and resonator 1 at 0.99601 at slow_cold and 0.99565 at fast_hot, where it was 0.99691 and 0.99632. A radius above 1 means resonator 2 grows on its own at fast_hot, which the loop holds but which is not a healthy pass of the 0.997 row. The memory switch of memcell_r2 kept its 1/0.5 size while its MIM halved, so its charge is twice the share of the held charge; a 0.84/0.42 switch (scratch run) made fast_hot worse (1.0029), so the switch alone is not the fix. Resonator 1's loss is not traced; its B1 MIM and its smaller output copy, through which tb_resonator reads it, are the candidates.

The 400-clock tb_modulator runs of that design with the trapezoidal setting read 4.85 mW at typical, 4.00 mW at slow_cold and 5.97 mW at fast_hot, tone errors of -0.17, +0.29 and -0.62 dB, and largest state ratios of 0.826, 0.508 and 0.667. Resonator 1's A passed 0.8 in one clock at typical, where the quarter-scale design had read 0.736, and a met row may not be lost, so the change was undone (the merge and the revert are in the project's history). That was the first attempt at the power row.

The second attempt made the same change again once the long benches ran with gear, which showed the 0.826 to come from wrong decisions. tb_modulator then read tone errors of -0.17, +0.28 and -0.64 dB, largest state ratios of 0.537, 0.558 and 0.524, and 4.85, 4.00 and 5.97 mW (CPU 1,674, 1,530 and 1,565 s). tb_comparator, with its largest input steps cut from ±10 and ±12 µA to ±7 µA a side so that they stay under the new 10 µA input bias (the old steps drove its input to -0.40 V at slow_cold), read 0 decision and 0 loop-step errors at all three corners. tb_dac read out2 within 0.34, 0.27 and 0.55%, and tb_resonator as above. tb_supply then read -64.7 dBFS in mismatch sample 1 and -29.4 dBFS in sample 2 (CPU 1,811 and 1,646 s), where the quarter-scale design reads -60.1 and -68.7 dBFS. The supply tone row, met at a quarter scale, would be lost, so the change was not made. A scratch rerun of both samples with the state monitor attached read -59.1 and -65.9 dBFS instead, with no pair above 0.61 of its bias, so sample 2 does not overload. Its bitstream holds period-8 idle patterns (see Supply tone under mismatch), and the hops between them, which differ between the two runs of the same sample, set the reading.

### Supply current by block
A DC operating point of each block on its own supply at typical (every memory cell sampling, bench-side 15 uA biases, outputs held at 0.85 V, a scratch deck) gave 296 uA for each memcell_r1, 802 uA for mirror_r1, 78 uA for each memcell_r2, 312 uA for mirror_r2, 52 uA for the bias block's own branches, 128 uA for the buffer, 53 uA for the DAC and 95 uA for the comparator, 2.99 mA from vdd in all without the clock path. The local bias branches of both mirror cells (vbn, vref and vbf) now run at 7.5 uA instead of 15 uA at the same current density, which saved 37 uA; tb_memcell, tb_loops and tb_resonator were run again after it at the corners listed in the tables above and moved by less than their last digit but for the pole radii, which fell by 0.00003 to 0.00007.

### Resonator 2's bias lines and dump at half, tried and undone
The third attempt at the power row left the loop's decisions alone and took current from resonator 2's bias lines only. Its three 15 uA lines from the bias block (ib_r2_0 to ib_r2_2) went to 7.5 uA, with the bias block's output units MNS3 to MNS5 and their cascodes at W = 4, nf = 1 instead of 8, nf = 2 and mirror_r2's diodes MR0, MR1 and MR2 at half width (7.5/2, 0.75/1, 7.5/2), so every derived branch (vbn, vref, vbf, the fold and PMOS sources) kept its current. mirror_r2's dump went from J2 to J2/2 at the memory density (MDP 12/2, MDN 5/4), because it carries only the copies' common-mode offsets. A count from the netlists gave 34.5 uA less, 277.5 uA instead of 312 uA for mirror_r2, about 62 uW.

| Run (schematic) | Figure | before | after |
|---|---|---|---|
| tb_resonator, typical (889 s CPU) | res1_peak_error_pct / res1_pole_radius | -0.058 / 0.99623 | -0.063 / 0.99618 |
| tb_resonator, typical | res2_peak_error_pct / res2_pole_radius | -0.105 / 0.99585 | -0.190 / 0.99355 |
| tb_resonator, typical | min_gap_ns | 0.127 | 0.126 |
| tb_resonator, fast_hot (1,030 s CPU) | res2_peak_error_pct / res2_pole_radius | -0.082 / 0.99630 | -0.384 / 0.98625 |
| tb_resonator, fast_hot | res1_peak_error_pct / res1_pole_radius | -0.046 / 0.99634 | -0.073 / 0.99634 |
| tb_bias_start, typical / slow_cold / fast_hot (194, 185, 173 s CPU) | startup_us | 11.62 / 13.23 / 8.64 | 11.41 / 13.23 / 8.72 |
| tb_bias_start, typical / slow_cold / fast_hot | iref_ua | 14.88 / 12.72 / 17.66 | 14.88 / 12.72 / 17.66 |
| tb_modulator, typical (735 s CPU, stopped) | power_mw, clocks 80 to 107 | 5.43 (clocks 80 to 399) | 5.374 |

tb_modulator at typical stopped at 16.16 us (clock 107) with a time step too small at the state monitor's ratio source of resonator 2's B1 (b.xstate_r2b1.bratio), after 735 s of one core. Up to that clock the loop was sound, with no state above 0.41 of its bias and the bitstream switching, so the stop is numerical, but the design that stops it is this one, and a long bench that cannot finish loses its rows. Resonator 2's pole radius fell by 0.0023 at typical and by 0.010 at fast_hot (0.98625), and its peak moved to -0.190% and -0.384%, inside the 1% row but far from the 0.997 target; resonator 1 did not move. The bias lines only set voltages, so the likely causes are the narrow cascode-gate diode MR1 (0.75 um, where narrow-width effects move vbpc and with it the copies' PMOS cascodes) and the dump at half size (5 um, whose voltage then differs from the summing nodes, so a copy sees another drain voltage when dumped than when steered). A run of tb_resonator at typical with only the bias lines halved and the dump at full size (1,185 s CPU) read resonator 2 at -0.191% and 0.99352, the same as both changes together, so the bias lines, not the dump, cost the radius; MR1's narrow diode is the suspect, and halving the lines again would need vbpc checked against its full-current value at every corner. Both changes were undone. The saving was 1% of the supply current, and the power row needs 8.

The attempt shows how little the overhead blocks hold that does not touch the loop. A count from the current netlists gives the buffer 172.5 uA, not the 128 uA of the table below, because the input scale moved its conveyor bias, cancelling units and dump feed to three 15 uA units: MPD and MPY 15 uA each, the dump feed 45 uA, the cancelling units 2 x 45 uA, the regulation loads 2 x 3.75 uA. The conveyor bias and the dump must each exceed the 30 uA that one side carries at a 0 dBFS peak with vin_ref returned to ground, so only MPD and MPY (30 uA) are bias overhead. In the DAC, 30 of its 53 uA are reference branches at the unit current, and in the bias block 45 of its 52 uA are the master, its copy into R_REF and the NMOS diode. Halving every reference branch would save about 100 uA (0.18 mW), and each halved branch needs its mirror rebuilt from repeated units, because in these models a device with fewer fingers does not carry a proportional current (DAC2 level 5 to 11% off, above). The 0.63 mW from 5.43 to 4.8 mW therefore needs resonator 2's scale, with its switch and dummy charge scaled with its MIM, as the pole-radius rows now require.

| Supply current by block, typical (uA from vdd) | before | third attempt, undone |
|---|---|---|
| memcell_r1, four | 1,184 | 1,184 |
| mirror_r1 | 802 | 802 |
| memcell_r2, four | 312 | 312 |
| mirror_r2 (with its three bias lines) | 312 | 277.5 (count) |
| bias block, own branches | 52 | 52 |
| buffer | 128 (operating point), 172.5 (count of the current netlist) | 172.5 (count) |
| DAC | 53 | 53 |
| comparator | 95 | 95 |
| clock path | 13 | 13 |

### A cheaper CMFB broke the settling row
Sense replicas at a sixteenth of the memory device instead of an eighth, with the sink halved, would have saved about 100 uA over both resonators. The settling error of the A2 position went from 0.011% to 0.155% at typical and to 0.523% at slow_cold and 85 C, against 0.35%. The CMFB's crossover scales with the sensed current over J, while the capacitance on the CMFB node (the gates of the J sources and of every copy's source) stays the same; a sense mirror with a gain of two still gave 0.41 to 0.49%. The change was undone. The narrow replicas had also moved J by +3.9% in resonator 1 and -7.1% in resonator 2 through narrow-width effects, so any later change of their size needs the sink trimmed with it.

## Layout

### Memory cell of resonator 1, drawn

scripts/layout/memcell_r1.tcl draws each position of resonator 1's memory cell from the kit's device generators, with the position's MIM widths (cmim_w, ccas_w) passed as arguments from the Makefile's widths_memcell_r1_* lines, so the drawn cells follow the same widths as the position netlists. The n row (memory devices, cascodes, switches, fold and CMFB devices) sits below a channel of metal-2 tracks and the p row (PMOS sources, fold sources, CMFB loads) above it. In each row the p half is mirrored about the cell's axis onto the n half. The n row's centre follows the plan's matching table: the p and n memory devices, each split into two two-finger halves, in a common centroid (P N, sense pair, N P) about the two CMFB sense replicas, which sit either side of the axis 9.3 µm apart, with a shorted dummy of the memory device's length at each end. The CMFB tail is drawn as two halves, one in each half of the row. The gate and cascode-gate MIMs sit to the right, top plate on its own node. Every terminal reaches its track through one vertical metal-3 stub, and the script writes no cell where two stubs of different nets would meet. The row-and-channel procedures (device placement, stubs and their clash check, tracks, rails, labels) are in scripts/layout/rows.tcl, which the cell scripts source. `make layout` writes build/layout/CELL.gds and build/layout/CELL.pins (the cell's bounding box and, for each port and probed inner net, its label point on a metal-2 track whose strip to the cell's left edge holds no other metal 2, which the script checks), `signoff run signoff/memcell_r1.toml -j 2` judges the three cells, and `make plots` draws doc/memcell_r1_a2_layout.png from the A2 GDS with scripts/layout/snapshot.py.

| Position | cmim_w, ccas_w (µm) | Area (µm²) | Wiring, all nets (fF) | DRC (Magic full, KLayout) | LVS (netgen) |
|---|---|---|---|---|---|
| memcell_r1_a1 | 22.6, 2 | 14,366 | 920 | clean | unique match |
| memcell_r1_a2 | 30.2, 8.5 | 17,185 | 1,008 | clean | unique match |
| memcell_r1_b1 | 7.1, 2 | 12,429 | 832 | clean | unique match |

The table above is at the first MIM widths. With the widths of noise attempt 2 (29.5, 35.7 and 20.6 µm), `signoff run signoff/memcell_r1.toml -j 2` (126 s of spec, drc, lvs and pex 3 of 3) gives areas of 16,916, 19,369 and 14,101 µm² and wiring of 985, 1,073 and 904 fF for A1, A2 and B1, and tb_memcell_drawn on the extraction reads a ratio error of 0.039, 0.034 and 0.060% at typical, slow_cold and fast_hot (node loss 0.283, 0.247 and 0.458%). The node table below was not redone at the new widths. With the widths of noise attempt 3 (34.3, 39.7 and 26.5 µm), `signoff run signoff/memcell_r1.toml --only drc,lvs` passes 3 of 3 (19 s) with areas of 18,802, 21,034 and 15,784 µm²; extraction and tb_memcell_drawn were not rerun. A2's 39.7 µm is just under the 40 µm limit that the layout script gives the MIM generator, so any wider MIM needs that limit raised first.

Wiring capacitance of the gate, io and cascode-gate nodes, from `signoff extract signoff/memcell_r1.toml` (sum of every extracted capacitor on the node, to vss in brackets, fF):

| Node | A1 | A2 | B1 |
|---|---|---|---|
| gate_p | 102.1 (84.7) | 138.3 (120.3) | 58.9 (41.7) |
| gate_n | 97.3 (80.4) | 134.2 (117.1) | 51.9 (35.5) |
| io_p | 62.0 (10.3) | 62.0 (10.3) | 62.0 (10.3) |
| io_n | 63.2 (10.0) | 63.2 (10.0) | 63.2 (10.0) |
| cascode_p | 39.8 (11.1) | 47.4 (18.7) | 39.9 (11.1) |
| cascode_n | 27.0 (9.1) | 35.4 (17.1) | 27.2 (9.3) |
| memory drains xp, xn | 41.0, 40.0 | 41.0, 40.0 | 41.0, 40.0 |
| phi onto gate_p, gate_n | 0.41, 0.49 | 0.41, 0.49 | 0.41, 0.49 |

A gate's capacitance to vss grows with its MIM: about 40 fF of tracks and devices plus 0.089 fF/µm² of MIM area. That is the extraction rules' metal 4 over metal 3 (84 aF/µm² plus fringe), counted between the top plate's metal-4 connection and its own metal-3 bottom plate, in parallel with the MIM's own model. A lone 20 µm MIM extracted in a scratch run gave 35.8 fF this way, on top of its roughly 800 fF. The MIM plate lies between the two metals, so this is probably counted twice: the extracted gate is about 4.5% heavier than the drawn one, which is pessimistic for settling and optimistic for kT/C noise.

### Schematic against extracted

Schematic: `signoff sim signoff/eurus_if.toml tb_memcell --corner C` (tb_memcell, which reads the memory devices by name; about 2 minutes a corner with its mismatch samples). Extracted: `signoff run signoff/memcell_r1.toml -j 2` (tb_memcell_drawn on the three extracted positions with mirror_r1's schematic; 1 min 41 s of wall time and 159 s of user CPU for the whole run, 100 s of it the spec stage). The figures are at A2 (ratio, settling) and at A1's sampling node (node loss), worst of both signs:

| Figure (%) | typical, sch | typical, ext | slow_cold, sch | slow_cold, ext | fast_hot, sch | fast_hot, ext |
|---|---|---|---|---|---|---|
| conductance-ratio error (row: at most 0.5) | 0.0849 | 0.0380 | 0.0956 | 0.0326 | 0.0587 | 0.0595 |
| node loss, k1 copies steered in | 0.162 | 0.282 | 0.122 | 0.246 | 0.340 | 0.457 |
| settling at A2, one instant | 0.0034 | 0.052 | 0.025 | 0.067 | 0.012 | 0.030 |

The locked row holds on the extracted positions at every corner, at 0.059% worst against 0.5%. Before the common-centroid centre (with the shield and the replicas as below) the extracted run read 0.040, 0.035 and 0.060%, so the new centre moved the ratio by 0.003% at most. The extracted ratio and node-loss readings are positive at both signs (the bench prints them signed).

Wiring did not move the ratio and the node loss. With every wiring capacitor removed from the extracted positions of the first cut (scratch copy, fast_hot) the ratio moved by 0.0002%, since both are read at the operating point and at 100 kHz. What moved them is how Magic writes the devices. First, it writes no nrd or nrs, so the schematic's diffusion squares (0.29 µm / W), which cost the memory device about 0.09% of gm, are gone. The schematic's position cells with nrd and nrs removed read what the extraction reads (typical 0.1017% against 0.1018% in the first replica bench, fast_hot 0.0604% against 0.0599%). Second, each finger is an instance of its own, which the kit's model treats differently from one nf=4 instance at fast_hot (below). Both figures are small remainders of a balance between a cell's high-current and low-current halves: at typical the p side's memory device takes 0.7% less than its test current and the n side 0.6% more. A 0.1% change in one device's gm therefore moves them by a similar amount. The schematic's diffusion squares are an estimate, and the drawn device has contact and diffusion resistance of its own, so the truth probably lies between the two columns. The node loss is a row of the models configuration, already on the pending list on the schematic figure.

The settling moved most, and there wiring does count. The models configuration's two conditions were also run on the drawn positions (`signoff sim signoff/memcell_r1.toml tb_memcell`, about 45 s each):

| Condition | Figure (%) | Row | Schematic | Extracted |
|---|---|---|---|---|
| slow_cold with 85 C | settling at A2 | memcell_settle_hot, at most 0.35 | 0.224 | 0.414 |
| slow_cold with 85 C | ratio error, node loss | | | 0.076, 0.377 |
| fast_hot on 1.71 V | ratio error | memcell_ratio_low_supply, at most 0.5 | 0.0087 | 0.103 |
| fast_hot on 1.71 V | node loss | | | 0.502 |

So the drawn cells miss the settling row at the slow and hot crossing. Scratch copies of that run with parts of the wiring taken out of the extracted positions read 0.271% with no wiring capacitors at all, 0.334% without those on io, xp and xn, 0.378% without the gates' capacitance to vss, and 0.414% without those on the cascode gates. The rest of the move from 0.224% is the devices as Magic writes them, as above. The io and memory-drain wiring (62 and 41 fF a node) costs most, and the gates' capacitance to vss (mostly the MIM's metal-4 count) about half as much. The reading is the single instant that memcell_settle_reading on the pending list already distrusts (it fell from 0.224% to 0.005% for 5% more MIM), so this is a miss on the row's own reading, not a measured envelope.

### tb_memcell on the drawn cells

The drawn cells and the schematic now run one deck, benches/tb_memcell.spice, on the new phase map, with the settling envelope of scripts/settle.tcl at A2 and at B1 (with mirror_r1 on its gates) and a charge-injection figure; tb_memcell_drawn, which drove the first map and read settling at one instant, is gone. On the schematic the deck reads each memory device by name, which carries its own mismatch in the samples. signoff/memcell_r1.toml sets the ngspice variable memcell_replicas (its `[spice] init`), and the deck then reads each memory device through a bench-side replica on its gate and drain nets, relative to the cell's own vss: four single 10/4 fingers with no nrd or nrs, as Magic writes the device (Replicas with the schematic's diffusion squares, below). Each of the eight drains it probes (xp and xn of the four cells) must sit above 0.05 V at the first operating point, or the deck stops before it prints a figure. A replica has no mismatch of its cell's device, so the mismatch rows stay with the models configuration's schematic runs.

The injection figure is the step of the held state as the memory switch opens: the state at the start of the memory phase's fall against the state 0.8 ns later, when the switch is off and before the incoming steering phase rises (0.875 ns), without the aggressor, at the -6 dBFS record's lowest current (the p side at 0.28 J), worst of A2 and B1, in % of 0.8 J. Its row, memcell_injection, holds the plan's 0.1% budget for charge injection after dummies and differential cancellation, in both configurations. The schematic reads 0.0076% at typical and slow_cold and 0.009% at slow_cold with 85 C (A2 and B1 within 0.002% of each other, 0.006 to 0.013% over the five mismatch samples at slow_cold): the dummy and the differential pair cancel almost all of it.

Before noise attempt 3 (MIM widths 29.5, 35.7 and 20.6 µm, mirror_r1 drawn without the buffers), `signoff sim signoff/memcell_r1.toml tb_memcell --corner slow_cold` on the extracted positions and mirror read, in %:

| Figure | slow_cold, schematic | slow_cold, extracted | slow_cold at 85 C, schematic | slow_cold at 85 C, extracted |
|---|---|---|---|---|
| settling envelope at A2 | 0.021 | 0.035 | 0.101 | 0.148 |
| settling envelope at B1 | 0.086 | 0.112 | 0.292 | 0.334 |
| injection step | 0.0076 | 0.044 | 0.009 | 0.048 |

So on the envelope the drawn cells keep the settling rows, where the single-instant reading had put A2 at 0.414%: that reading was the replicas' capacitive current, not the cell (Bench: replicas read through their 0 V source, below). The drawn cells' injection is six times the schematic's and still under half the budget; the 0.4 fF of phase coupling onto each gate (Memory cell of resonator 1, drawn) and the two sides' wiring differ by that much, which was not traced further. The two extracted runs took 18 min 22 s of CPU together (17 min 54 s of wall time on a machine with 12 to 13 runs on 8 cores); each runs the transient twice over 1.2 µs with two extracted mirrors, about 9 minutes of one core, against 46 s on the schematic, so the bench's time-out in that configuration is 25 minutes.

With noise attempt 3's cells (MIMs at 1.5 times, mirror_r1 drawn with its copy-source buffers), `signoff run signoff/memcell_r1.toml -j 2` reads on every cell extracted, in %:

| Figure | typical | slow_cold | fast_hot | slow_cold at 85 C | Row |
|---|---|---|---|---|---|
| conductance-ratio error | 0.044 | 0.039 | 0.066 | 0.083 | memcell_ratio_error (locked), at most 0.5 |
| node loss | 0.293 | 0.257 | 0.468 | 0.388 | none in this configuration |
| settling envelope at A2 | 0.016 | 0.011 | 0.041 | 0.089 | memcell_settle_hot, at most 0.35 at slow and hot |
| settling envelope at B1 | 0.007 | 0.013 | 0.010 | 0.082 | memcell_settle_b1_hot, at most 0.35 at slow and hot |
| injection step | 0.034 | 0.036 | 0.031 | 0.040 | memcell_injection, at most 0.1 |

DRC, LVS and pex passed on the four cells (about 35 s each) and the spec stage on its four runs took 2,000 s of wall time on two cores, on a machine that carried 10 to 13 runs on 8 cores.

### Layout fault: a gate line beside a phase line

tests/faults/gate_beside_phase.patch is a deliberate slip in scripts/layout/memcell_r1.tcl: the p side's held gate line is drawn on the channel track next to the memory phase line, above the shield instead of below it. The wiring is unchanged, so DRC and LVS pass; the phase line couples onto one gate only. signoff/memcell_r1.toml plants it (`build = "make layout"`) and expects memcell_injection to fail. A scratch run of the patched copy at typical (ngspice on the signoff deck, extracted positions and the mirror before its buffers) read an injection step of -1.30% at A2 and -1.19% at B1, against 0.1%: the phase's fall pulls the p side's gate down alone, which no dummy or pair cancels.

### Mirror cell of resonator 1, drawn

scripts/layout/mirror_r1.tcl draws mirror_r1 (the k2 copy of A1, the k1 and k3 copies of B1, their steering switches, the two shorting pairs, the dump and the local bias: 55 devices before noise attempt 3, 65 and two metal resistors with the copy-source buffers, below) on the procedures of scripts/layout/rows.tcl, in the memory cell's style, as two halves of one row pair each. Resonator 1 stacks A2, A1, mirror_r1, B1 and B2 from the top, left edges aligned, with B1 and B2 upside down, so the k2 half is drawn upside down on top, its n row (the copies of A1) facing A1's n row, and the k1 and k3 half at the bottom, its n row facing B1's; the two p rows meet in the middle, 2 µm apart. A half was 249 µm wide before the buffers, about a memory cell's width (228 to 258 µm); the buffers sit right of the copies and leave the copies where they were, so every copy lies within one cell's width of the memory device whose gate it shares, as the plan's placement asks: with the left edges aligned, the k2 sinks' centre is 15 µm and the k1 sinks' centre 95 µm to the side of the memory devices' axis.

In each half, from the left edge where resonator 1's buses run: the steering switches (so the a, b and o lines they drive stay short, and each copy's drain line stays inside its half), the copies' cascodes, then the copies. The sinks are in a common centroid with a shorted dummy of their length (10/4) at each end: k2 as four two-finger halves, P N N P, and the two k1 units as P N . . N P about the k3 pair, which is mirrored about the axis. The PMOS sources are drawn the same way above them with 12/2 dummies (k2 as four-finger halves, k1 as eight-finger halves about the k3 pair), and the PMOS cascodes beside them. The bias diodes (MR0, MR1, MR2, MR2N, MR2R and MR3 in the p row, MND, MR3N and MRD in the n row) and the dump (MDP, MDN) are a group of their own at the right end of the k2 half. A single finger narrower than 2 µm (the 1 µm k3 switches, MR3 and MR1) takes its source and drain buses on its centre line, each reaching out to its own side, since two buses across it would overlap.

The copies' gate and cascode-gate lines lie next to the vss rail under a vss shield, off the phase lines. Every port track runs to the cell's left edge, where resonator 1's bus takes it, so the cell's own extraction holds its port wiring; vss shield tracks part the p and n gate lines of each memory cell, B1's gate lines from its cascode-gate lines, the A, B and output lines from each other, and the bias lines from the signal lines. The nets both halves carry (vdd, vss, p1s, p2s, ib1, dump) meet on vertical metal-3 straps at the left edge. Every port and every inner net a bench may probe (each copy's sink drain xk, drain k and PMOS source sk, dump, ha, hb) is labelled in the top cell and listed in build/layout/mirror_r1.pins for resonator 1's script. The devices are a table, one line a device in groups a row, so a device is added by a line in its group and its nets in its half's track list. `make layout` writes the cell, `make plots` draws doc/mirror_r1_layout.png.

`signoff run signoff/memcell_r1.toml -j 2` (mirror_r1 listed with its layout beside the three positions): DRC clean in Magic's full rules and the kit's KLayout deck, LVS a unique match in netgen, pex clean, and SIGNOFF PASS, since tb_memcell_drawn now meets the ratio row with every cell it instantiates extracted. Before the buffers, mirror_r1 was 249.2 µm by 110.9 µm, 27,618 µm², with 2,336 fF of wiring in all. The gate and io nodes, from that run's extraction (sum of every extracted capacitor on the node, to vss in brackets, and the part from the four phase lines, fF):

| Node | Wiring (to vss) | From the phases |
|---|---|---|
| ga_p, ga_n (A1's gates) | 42.5 (35.6), 40.8 (33.7) | 0.30, 0.30 |
| gb_p, gb_n (B1's gates) | 83.2 (69.3), 80.9 (66.5) | 0.51, 0.49 |
| ca_p, ca_n (A1's cascode gates) | 18.4 (7.1), 19.9 (8.4) | 0.30, 0.30 |
| cb_p, cb_n (B1's cascode gates) | 41.6 (24.3), 41.0 (22.7) | 0.49, 0.49 |
| a_p, a_n | 14.9 (6.5), 19.5 (10.1) | 2.71, 2.84 |
| b_p, b_n | 10.9 (4.4), 14.5 (6.8) | 2.48, 2.43 |
| o_p, o_n | 9.0 (3.9), 11.3 (6.4) | 1.22, 1.16 |
| copies' drains k2p, k2n | 60.8, 58.7 | 2.42, 2.28 |
| copies' drains k1p, k1n | 111.7, 106.3 | 2.76, 2.58 |
| copies' drains k3p, k3n | 31.8, 30.2 | 2.24, 2.06 |
| dump | 110.2 (59.6) | 8.13 |

A gate line's capacitance to vss is mostly its shields. Between the p and n gate lines of a cell there is 0.16 fF (A1) and 0.26 fF (B1), between A1's and B1's lines none, and the phases reach the p and n line of each pair within 0.02 fF of each other. The k1 drains carry most of their wiring on the 384 µm PMOS cascode's drain bus.

tb_memcell_drawn with the positions extracted, mirror_r1 on its schematic (`signoff sim signoff/memcell_r1.toml tb_memcell -j 2` on the configuration before mirror_r1 was listed, 2 min 6 s wall, 180 s CPU for the three corners) and extracted (`signoff run signoff/memcell_r1.toml -j 2`, 3 min 44 s wall, 356 s CPU; spec stage 223 s: typical 108 s, slow_cold 121 s, fast_hot 97 s), at the MIM widths of noise attempt 2, worst of both signs:

| Figure (%) | typical, mirror sch | typical, mirror ext | slow_cold, sch | slow_cold, ext | fast_hot, sch | fast_hot, ext |
|---|---|---|---|---|---|---|
| conductance-ratio error (row: at most 0.5) | 0.0391 | 0.0430 | 0.0338 | 0.0376 | 0.0605 | 0.0643 |
| node loss, k1 copies steered in | 0.283 | 0.291 | 0.247 | 0.255 | 0.458 | 0.466 |
| settling at A2, one instant | 0.191 | 0.184 | 0.186 | 0.174 | 0.166 | 0.174 |

The locked row holds at every corner with every cell of the bench drawn, 0.064% worst against 0.5%, and memcell_r1's pending row is gone. Drawing the mirror moved the ratio by +0.004% and the node loss by +0.008% at each corner; that was not traced further (the copies as Magic writes them, without diffusion squares, moved the positions' figures by similar amounts). The settling column is the single instant that memcell_settle_reading distrusts; at these MIM widths it reads 0.17 to 0.19% with the mirror drawn or not, where the table under Schematic against extracted (an earlier run, whose ratio figures also differ from today's) read 0.03 to 0.07%. The first cut, one row pair (below), read the same to 0.001% in ratio and node loss, and 0.181, 0.170 and 0.170% of settling.

### Resonator 1, drawn

scripts/layout/resonator1.tcl reads the instances and nets of spice/resonator1.spice, each cell's GDS and its pins file (build/layout/CELL.pins), and takes every size and position from them; it holds only the order of the stack and of the bus. The cells stand in one column with their left edges aligned and 3 µm between bounding boxes, from the top: A2, A1, mirror_r1, B1 upside down and B2 upside down, so integrator B mirrors A about the mirror cell and each copy sits next to the cell whose gate it shares. Left of the cells runs a bus of vertical metal-3 columns, one per net that joins two cells or leaves resonator 1 (32 nets), 0.4 µm wide on a 1 µm pitch, nearest the cells the gates, cascode gates and common-mode nodes that join A1 and B1 to their copies, then the signal nodes, the bias lines, vss, vdd and, farthest out, the phases. Each port track of a cell is drawn straight left on metal 2 to its net's column and joined there by a via, so every cell's vss and vdd reach their column on a track of their own and meet only on it. Two nets share a column's x where their spans lie 1.5 µm apart or more (A1's and B1's gate, cascode-gate and common-mode nets do, and the short columns of the ports that reach the mirror cell only), which gives 20 columns. The nets that reach one cell only (A2's and B2's gates, cascode gates and common-mode nodes) are not wired but labelled in the top cell, as is every inner net that a cell's pins file lists as probed, under the name the flat extraction gives it (xa1/xp becomes xa1_xp), since tb_loops, tb_noise and the state monitor probe them. The ports are labelled in resonator1's port order on metal-2 pins at the left edge, which build/layout/resonator1.pins lists in the same format. The schematic for LVS, build/netlist/resonator1.spice, is spice/resonator1.spice with the position and mirror_r1 netlists appended, written by make. `make layout` writes the cell, `make plots` draws doc/resonator1_layout.png (scripts/layout/snapshot.py now takes an image size).

signoff/resonator1.toml lists resonator1 whole with its layout (its extraction is flat and holds its cells) beside memcell_r2, mirror_r2 and clock_drivers on their schematics, which tb_resonator also runs. tb_resonator probes no net inside resonator 1: it reads resonator 1's output copy through 0 V sources outside it, and the phases and vss at the bench's level.

`signoff run signoff/resonator1.toml -j 2`: DRC clean in Magic's full rules and the kit's KLayout deck, LVS a unique match in netgen, pex clean, on the first run with the committed mirror_r1. Resonator 1 is 281.2 µm by 404.1 µm, 113,621 µm² (0.114 mm²), of which the five cells are 97,373 µm² and the gaps and the bus the rest.

Wiring capacitance of the gate and io nodes, from that run's extraction (scripts/layout/node_caps.py: sum of every extracted capacitor on the node, to vss in brackets, and the part from the eight phase lines), against the sum of the same ports in each cell's own extraction (`signoff extract signoff/memcell_r1.toml`), which gives what resonator 1's wiring adds, fF:

| Node | Resonator 1 (to vss) | From the phases | Cells' own ports | Added by resonator 1 |
|---|---|---|---|---|
| ga1_p | 186.5 (151.1) | 1.30 | 176.8 | +9.7 |
| ga1_n | 189.1 (155.2) | 1.70 | 171.3 | +17.9 |
| ga2_p | 170.5 (152.2) | 0.95 | 170.5 | +0.0 |
| ga2_n | 167.0 (149.7) | 1.03 | 167.0 | +0.0 |
| gb1_p | 187.4 (145.1) | 1.51 | 177.5 | +9.9 |
| gb1_n | 187.9 (147.1) | 1.89 | 170.0 | +17.9 |
| gb2_p | 170.5 (152.2) | 0.95 | 170.5 | +0.0 |
| gb2_n | 167.0 (149.7) | 1.03 | 167.0 | +0.0 |
| ca1_p | 77.2 (17.8) | 0.76 | 58.2 | +18.9 |
| ca1_n | 78.4 (20.6) | 0.86 | 46.9 | +31.5 |
| cb1_p | 100.3 (35.1) | 0.95 | 81.4 | +18.9 |
| cb1_n | 99.5 (34.9) | 1.16 | 68.0 | +31.5 |
| vcm_a1 | 190.5 (22.4) | 0.68 | 172.1 | +18.4 |
| vcm_b1 | 261.8 (31.6) | 0.95 | 244.8 | +17.0 |
| in_p | 180.0 (29.5) | 5.54 | 138.8 | +41.2 |
| in_n | 208.5 (40.6) | 5.54 | 146.0 | +62.5 |
| nb_p | 182.1 (27.9) | 4.85 | 138.4 | +43.8 |
| nb_n | 197.3 (33.7) | 5.22 | 137.4 | +59.9 |
| out_p | 13.3 (4.5) | 1.49 | 9.0 | +4.3 |
| out_n | 15.5 (7.5) | 1.45 | 11.3 | +4.2 |

A node's capacitance grows where its port track starts far from the cell's left edge, since the script draws the track from there through the cell: a memory cell's io_n track starts 93 µm in, at its n half, and its cascode_n track 139 µm in, so in_n and nb_n gain 60 to 63 fF (in_p and nb_p 41 to 44 fF) and the cascode-gate nets 31.5 fF on their n side against 18.9 fF on their p side. The gates of A1 and B1 gain 9.7 to 17.9 fF, about 5 to 10% of their wiring and under 1% of the gate with its devices and MIM, and the phases still reach each gate with under 2 fF. The phase lines themselves carry 108 fF (p1m), 99 fF (p1m_b), 107 fF (p2m) and 94 fF (p2m_b) of wiring in resonator 1, 39 to 45 fF more than the two memory cells they drive, and p1s to p2s_b 16 to 49 fF.

Schematic against extracted, tb_resonator (resonator 1 into its resonator 2, and resonator 2 alone), at the MIM widths of noise attempt 2. Schematic: the three corners from The decision at e3 fell back into the coarse time step (tb_resonator in the models configuration, the 400-clock runs with the hint), and a run of signoff/resonator1.toml with `--schematic` at typical (722 s of CPU, 13.6 min of wall on a loaded machine), which read the same -0.0795% and 0.99662. Extracted: `signoff run signoff/resonator1.toml -j 2` (spec stage 3,728 s of wall with the three corners two at a time on a loaded machine, about 30 minutes of CPU a corner, 5,270 s of user CPU and 62 minutes of wall for the whole run):

| Figure | typical, sch | typical, ext | slow_cold, sch | slow_cold, ext | fast_hot, sch | fast_hot, ext |
|---|---|---|---|---|---|---|
| res1_peak_error_pct (locked row resonator1_peak, within 1) | -0.079 | -0.096 | -0.078 | -0.092 | -0.077 | -0.095 |
| res1_pole_radius (project row, at least 0.997) | 0.99662 | 0.99613 | 0.99671 | 0.99615 | 0.99631 | 0.99587 |
| res2_peak_error_pct, resonator 2 alone | -0.092 | -0.090 | -0.101 | -0.100 | -0.080 | -0.077 |
| res2_pole_radius, resonator 2 alone | 0.99633 | 0.99614 | 0.99620 | 0.99590 | 0.99624 | 0.99627 |
| gap_memory_ns, least gap of the memory and steering order | 0.266 | 0.380 | 0.353 | 0.520 | 0.219 | 0.316 |

The locked row holds on the extracted resonator 1 at every corner, -0.096% worst against ±1%. signoff still reports it as "met on the schematic" and fails the spec check, because tb_resonator also runs resonator 2 and the clock drivers, whose cells (memcell_r2, mirror_r2, clock_drivers) have no layout; so resonator1_peak stays on the pending list with these figures until they are drawn. The peak moved by -0.014 to -0.018 points and the pole radius of resonator 1 by -0.0004 to -0.0006, which takes the res1_pole_radius row (on the pending list on the schematic) further from 0.997. Resonator 2, which is not drawn, moved too at typical and slow_cold (-0.0002 and -0.0003 of pole radius, +0.00003 at fast_hot): it shares the phases, whose edges the extracted resonator 1 loads with its wiring, and the least gap of the memory and steering order grew from 0.27 to 0.38 ns at typical. A scratch copy of the typical run with every wiring capacitor of resonator 1 taken out of its extracted netlist (plain ngspice on the run's deck, 1,115 s of CPU) read -0.081% and 0.99661 for resonator 1, 0.99638 for resonator 2 and a gap of 0.266 ns, the schematic's figures within 0.002 points and 0.00005: the devices as Magic writes them (no diffusion squares) do not move the resonance, and the wiring does all of it. A second scratch copy with only the capacitors on the eight phase lines taken out (1,318 s of CPU) read -0.088% and 0.99602 for resonator 1, 0.99623 for resonator 2 and a gap of 0.263 ns. So the wiring of resonator 1's own nodes (the io, gate and cascode-gate nets of the table above) costs its pole radius about 0.0006 at typical, and the phase lines' wiring gives back 0.0001 while it slows the phase edges, widens the gaps and costs resonator 2 about 0.0001; a further 0.0001 of resonator 2's move is not accounted for. A first cut of the resonator, built on the first cut of mirror_r1 (one row pair, 432 µm wide, not committed), read -0.073% and 0.99645 at typical in a scratch run (`signoff sim` on a scratch configuration, 1,804 s of CPU).

The figures above are on the cells at the MIM widths of noise attempt 2 and mirror_r1 before its copy-source buffers. With noise attempt 3's cells (every resonator 1 MIM at 1.5 times, the buffers drawn in mirror_r1) the same script places and wires them unchanged: `signoff run signoff/resonator1.toml --only drc,lvs,pex -j 2` is DRC, LVS and pex clean, and resonator 1 is 343.2 µm by 430.5 µm, 147,751 µm². tb_resonator was not rerun on them, nor the wiring table.

### Copy-source buffers in mirror_r1, drawn

Noise attempt 3's two buffers (ten transistors and the two res_generic_m1 feedback resistors) are drawn in the halves whose copies they drive: vcm_a's in the k2 half, vcm_b's in the k1 and k3 half, each right of its copies and, in the k2 half, left of the bias group. In the n row each buffer has its tail (48/2 as six 8 µm fingers) and then its input pair, each side split into two three-finger halves of 8/1, interdigitated I F F I about a common axis between two shorted nfet_01v8_lvt dummies of 8/1. In the p row, right beside the copies' PMOS sources, the mirror load is drawn as D M M D, each side as two single 12/2 fingers, between 12/2 shorted dummies, the same as the sources. The resistor is the kit's own Magic device: sky130A's tech extracts the rm1 layer between metal-1 ends as sky130_fd_pr__res_generic_m1, and the kit's generator (sky130::sky130_fd_pr__res_generic_m1, w 0.5, l 1) draws it. rows.tcl turns it a quarter, so that it lies along the p row's end, and carries each end out on metal 1 to a via stack and a stub. Netgen matches it with the schematic's RFBA and RFBB: 91 devices on each side, a unique match.

Wiring. Each buffer's output (vcms_a, vcms_b) has a track of its own in the top group of its channel, with a vss shield track (s_vs) under it, and above it the buffer's input vcm_a or vcm_b, then the p row's bias lines. The phase lines lie in the lower group, with the copies' drains, the shorting nodes and the bias lines between them. The output's stubs come down from the p row (the copies' source gates and the mirror's output) and up from the n row's feedback device at the right end, where no phase track runs, so no phase stub crosses the output line and no output stub crosses a phase line. The feedback node fb has its own track beside the shield. The copies' gate and cascode-gate lines are where they were, under their shields next to the vss rail. vbn now reaches both halves, since vcm_b's tail is in the k1 and k3 half: in that half it runs under a shield of its own (s_b) away from the k3 drains, and the two halves' vbn tracks meet on a seventh metal-3 strap at the left edge. The rows therefore start 9 µm from the left edge instead of 8. The two buffers' outputs are labelled and listed as probes in build/layout/mirror_r1.pins, after the earlier probes, in the same record format.

`signoff run signoff/memcell_r1.toml -j 2` (A1, A2 and B1 at the MIM widths of noise attempt 3, mirror_r1 with the buffers): DRC clean in Magic's full rules and the kit's KLayout deck for all four cells, LVS a unique match for all four, pex clean, and tb_memcell (benches/tb_memcell_drawn.spice) on every cell extracted meets the locked ratio row: 0.0442% at typical, 0.0391% at slow_cold and 0.0656% at fast_hot against 0.5% (0.043, 0.038 and 0.064% on the layout before the buffers at the widths of noise attempt 2). The same run reads node loss of 0.293, 0.257 and 0.468% and one-instant settling at A2 of 0.146, 0.093 and 0.147%. The run took 4 min 27 s of wall time and 386 s of user CPU (spec stage 265 s for the three corners, DRC, LVS and pex about 30 s each). With both memcell_r1 rows then taken off the pending list, the same command gave SIGNOFF PASS with the same figures (4 min 13 s of wall time, 377 s of user CPU, spec stage 252 s). A2's 39.7 µm MIM stays under the 40 µm wmax and lmax that memcell_r1.tcl gives the generator, and LVS at A2 confirms that it was not clamped. mirror_r1 is now 320.0 µm by 120.5 µm (signoff's area figure 38,536 µm², against 27,618 µm²), and carries 2,867 fF of wiring in all (2,336 before). The k13 half sets the width (its n row ends at 319 µm), so the buffer of vcm_b reaches about 60 µm past B1's right edge once resonator 1 aligns the left edges; the copies themselves did not move.

| Node | Wiring (to vss) | From the phases |
|---|---|---|
| vcms_a (k2's source gates) | 107.5 (18.5) | 0 |
| vcms_b (k1's and k3's source gates) | 178.5 (25.8) | 0 |
| fb_a, fb_b | 24.2 (6.5), 25.3 (6.5) | 0, 0 |
| vcm_a, vcm_b (A1's and B1's CMFB nodes) | 51.5 (11.5), 60.8 (17.8) | 0.13, 0.13 |
| ga_p, ga_n | 42.8 (35.9), 41.1 (34.0) | 0.30, 0.30 |
| gb_p, gb_n | 83.5 (69.6), 81.2 (66.8) | 0.51, 0.49 |

Most of vcms's wiring is to vdd, through the copies' PMOS sources' own gate buses, and 9.0 fF (vcms_a) and 12.5 fF (vcms_b) go to the buffer's own input, against the 2.2 and 4.5 pF of gates the buffers drive. The other nodes of the table above moved by at most 0.5 fF, except vbn, which now runs through both halves (132.5 fF, 4.6 fF of it from the phases) and dump (121.0 fF, 110.2 before). The extraction for pex writes each resistor's metal body as a floating node of 0.11 fF, tied to ground through 1e15 Ω, so about 0.02 fF of fb and vcms wiring sits on it instead of on the nets; that was left as it is.

### Design failures of the layout

**Held gates beside the phase lines.** In the first cut the gate tracks ran next to the phi and phi_b tracks at the 0.8 µm pitch, and the extraction read 3.4 fF from phi onto gate_p and 3.7 fF onto gate_n. That is more than the sampling switch's own overlap, and the dummy does not cancel it: about 3 mV of common-mode step on A2's 1.9 pF gate at each phase edge, and 0.2 mV differential from the 7% imbalance. A vss shield track now runs between the gate tracks and the phase tracks, tied down to the vss rail on metal 3 near both ends (the script looks for a place that no stub uses). The coupling is 0.41 and 0.49 fF, and the cells grew 0.8 µm in height.

**Replicas with the schematic's diffusion squares.** The drawn bench reads each memory device through a replica on its gate and drain nets, because the extraction renumbers devices. With the schematic's nrd and nrs the replicas read 0.102% of ratio error at typical, where the drawn devices themselves (read by their extracted names in a scratch copy) read 0.039%. The replicas' gm was 0.09% low. The replicas now have no nrd or nrs, as Magic writes the device.

**Replicas as one nf=4 instance.** With that fixed, the extracted run still read 0.196% at fast_hot, against 0.060% for the drawn devices. At fast_hot the kit's model gives one W=40 nf=4 instance 0.04% (high-current side) to 0.23% (low-current side) less gm than four W=10 single fingers, though not at typical. Splitting only the schematic's memory device into single fingers reproduced the 0.197%. Each replica is now four single-finger instances, read through a 0 V source for its current, so it is the device as Magic extracts it at every corner.

**The first cut did not follow the matching table.** The memory devices were the innermost devices of each half, 48 µm apart about the axis, with the CMFB sense replicas 14.6 µm apart between them and the tail, and no dummies. A gradient along the row reached the p and n memory devices and the sense pair in full. The centre of the n row is now the common centroid above, with its dummies; the cells also became 700 to 1,200 µm² smaller, since the 30 µm tail no longer hangs below the row.

**The configuration listed a cell that no bench uses.** memcell_r1.toml listed the base memcell_r1 besides its positions. No bench instantiates it (the positions are full netlists of their own), so it is off the list.

In the memory-cell positions no DRC or LVS failure came up. The committed script's three cells were clean in Magic's full rules and the kit's KLayout deck, and matched uniquely in netgen (30 devices and 16 pins each, after the split halves were merged and the shorted dummies dropped), on the first run, after the shield and after the common centroid.

**The MIM generator clamped A2's MIM.** Once the MIMs grew for the longer window (Noise attempt 2), LVS failed at A2: XCGP and XCGN were 1,274.5 µm² in the schematic and 961 µm² in the layout. The script called the kit's cap_mim_m3_1 generator with wmax and lmax of 31 µm, and the generator clamps a side to them without a message, so the 35.7 µm side came out 31 µm. They are now 40 µm; the 35.7 µm MIM is clean in Magic's full rules and the KLayout deck, and all three positions match (`signoff run signoff/memcell_r1.toml --only drc,lvs`).

**One row pair was twice a memory cell's width.** The first cut of mirror_r1 put all 55 devices in one n row and one p row about one channel of 48 tracks: 432 by 75 µm (32,770 µm²), with the k1 copies up to 300 µm from B1's memory devices once resonator 1 stacks the cells with their left edges aligned, beyond the one cell's width the plan's placement keeps. With the port tracks run to the left edge, long neighbours coupled: 27.7 fF between gb_p and gb_n, 21 fF between gb_n and cb_p, 8.3 fF between a_n and b_p, and 11 fF between o_n and vbn. vss shield tracks took each of those below 0.3 fF, and the two halves took B1's gate lines from 104 and 113 fF to 83 and 81 fF, the a, b and o lines from 30 to 51 fF to 9 to 20 fF, all the cell's wiring from 2,627 to 2,336 fF and the area to 27,618 µm².

**Facing stub ends 0.1 µm apart.** In the first two-half cut, DRC (Magic's met3.2 and KLayout's m3.2) found metal 3 closer than 0.3 µm at one point of the k2 half's bias group: a shield's tie stub ending on its track, and the dump's stub from the other row ending on the next track up. The stub rule took two stubs as apart once their ends were 0.5 µm apart, but each is drawn 0.35 µm past its ends. The rule (stubs_meet in rows.tcl) now asks for 1.0 µm between ends; the three positions draw the same geometry under it.

**A resistor's end beside a gate stub.** The first cut with the buffers failed DRC once in each tool (Magic's via2.2 - 2 * via2.4, KLayout's via2.2) on the fb_b track: the feedback resistor's stub to fb_b landed 0.06 µm from the feedback device's gate stub, also on fb_b, and each put its own via 2 on the track. The stub check lets two stubs of one net touch, but their vias must still be 0.2 µm apart. draw_stubs in rows.tcl now gives a stub no via of its own when one of its net lies within 0.5 µm on the same track and joins the two on metal 3; the three positions draw the same geometry under it.

**The buffers widened the k1 and k3 half.** The first cut of the buffers drew the input pair as 6 µm fingers (four a half) and put the resistor at the end of the n row; the k1 and k3 half came out 331 µm wide. 8 µm fingers (three a half) and the resistor at the end of the p row, which is the shorter row there, took it to 320 µm. Placing the buffer elsewhere in that half would move the copies away from B1's memory devices.

**Labels of the top cell on no metal.** Magic moved every label of mirror_r1's top cell from metal 2 to space, since the tracks under them lie in the halves' subcells; the ports would have had no connection. The script now paints a small metal-2 patch of the top cell under each label.

**The pins check saw no metal in subcells.** Magic's `select area` sees a subcell's paint only where the subcell is expanded, so the strip check of write_pins would have passed any strip over the halves. It now expands the cell first; every strip was free in both cuts and in the positions.

**Inner nets of B1 and B2 lost their names in the flat extraction.** A trial of resonator1.tcl on the four memory-cell positions alone (mirror_r1 not drawn yet, a scratch configuration) was DRC, LVS and pex clean, but its extracted netlist named A1's and A2's memory drains, fold nodes, gates and cascode gates (xa1_xp, ga2_p and so on) and none of B1's and B2's nets, nor any cell's sense, PMOS-source and common-mode nodes: they were numbered net_... nodes. signoff names a net of the flat extraction from netgen's match or from a label of the top cell, not from the cells' own labels, so a bench that probes xres1.xb1.xp or xres1.gb2_p (tb_loops, tb_noise) would have read a node that ngspice makes silently. The script now labels in the top cell every inner net that a cell's pins file lists as probed, under the flat name (xb1_xp), and every net that reaches one cell only, each over a small metal-2 patch of the top cell on the cell's track; the next trial named all of them, and in the committed resonator 1 all 59 such labels (49 probed nets, 10 nets of one cell) name their nets in the extraction.

**Bench: replicas read through their 0 V source.** The first deck on the drawn cells read each replica's current through the 0 V source in its drain. On the extracted cells it read 0.66% of injection at slow_cold and 0.525% of settling at A2 at slow_cold with 85 C, and on the schematic cells with the same replicas 0.166% of settling where the devices read by name gave 0.021%. The source also carries the currents that the replica's gate and drain capacitances draw from nets that move by millivolts in a nanosecond (10 mV/ns on its 12 fF of gate-drain overlap is 0.12 µA, 0.15% of 0.8 J), which a device's own channel current does not. The deck now sums the four fingers' channel currents (@m...[id]); on the schematic cells the replicas then read 0.0205% and 0.0854% of settling at A2 and B1 against 0.0210% and 0.0860% by name, and 0.0077% of injection against 0.0076%. The single-instant settling figures of the earlier drawn bench (0.414% at A2, the tables above) came through the same source and are not a reading of the cell.

### Open items of the layout

- The sense replicas are mirrored about the axis (9.3 µm apart), not in a common centroid of their own, which would need each split into two 2.5 µm fingers. The p row's CMFB loads have no dummies.
- mirror_r1's halves face A1 above and B1 below, as resonator1.tcl stacks them; another stacking would turn them the wrong way.
- mirror_r1 is 320 µm wide with the buffers, 62 to 92 µm wider than the memory cells it sits between; resonator 1's top script has to leave room for it on the right.
- The buffers' tails have no dummies and are not split about the pair's axis; the tail is common to both sides of the pair, so its placement does not enter the pair's offset, and it was left.
- In mirror_r1 the k3 pair is mirrored about the axis inside the k1 centroid, not in a centroid of its own, and the copies' cascodes and PMOS cascodes have no dummies. The ratio's +0.004% from drawing the mirror was not traced to a device.
- The positions' layout keys are not in the models configuration. tb_memcell reads the memory devices by name there for its mismatch rows, which only the schematic can give (a replica has no mismatch of its cell); its corner figures on the drawn cells come from signoff/memcell_r1.toml, which runs the same deck through replicas.
- The MIM's metal-4 over metal-3 count (about 4.5% of a gate) was not compared with the kit's MIM model, which may already hold it.
- resonator1's layout key is not in the models configuration, so tb_modulator, tb_supply, tb_loops and tb_noise still run resonator 1's schematic. An extracted tb_resonator took about 30 minutes of CPU against 12 on the schematic, and the 400-clock benches already take about 55 minutes of one core, so they would need longer time-outs first; and tb_noise reads devices by name, which the extraction renumbers.
- A memory cell's io_n and cascode_n port tracks start 93 and 139 µm from its left edge, so resonator 1's wires to the bus add 60 to 63 fF to in_n and nb_n and 31.5 fF to each n-side cascode gate, against 41 to 44 and 18.9 fF on the p side. Port tracks that leave the n half at the cell's right edge, with a second bus there, would shorten them; not tried. Resonator 1's wiring on its own io and gate nets, not its devices, moved its pole radius by -0.0004 to -0.0006 (Resonator 1, drawn).
- The cells' vss (and vdd) meet on one metal-3 column, at five joins spread over 288 µm (325 µm for vdd). The extraction is capacitance only, so the column's resistance between the joins is not simulated.

## CI

`bash .ci/run` on a clean clone with an empty HOME took 35 min 39 s of wall time on the 8-core machine (peak memory 0.6 GB), against the specification's aim of 30 minutes. The five 400-clock runs (tb_modulator at three corners, tb_supply's two mismatch samples) run side by side and set that time; the planted k1 fault then reruns tb_resonator at the three corners. That first run ended in SIGNOFF FAIL because the k1 fault's patch changes a schematic and the copy was never netlisted again, so no row moved; the fault now rebuilds the netlists (`build = "make netlists"`), as a manual run of the patched copy had shown resonator 1's peak at -10.1% at typical.

| Clean-clone run | Commit | Integration | Verdict | Wall | User CPU |
|---|---|---|---|---|---|
| first | before the loop's sign fix | trapezoidal | SIGNOFF FAIL (fault not netlisted) | 35 min 39 s | not recorded |
| later | with the trapezoidal setting | trapezoidal | SIGNOFF OPEN, spec 30 of 38 | 32 min 34 s | 11,291 s |
| with gear | "Design notes: resonator 2 at half scale tried again with gear" | gear | SIGNOFF OPEN, spec 31 of 38, faults 2 of 2 | 43 min 26 s | 13,299 s |
| alone | "Supply tone study: idle patterns with no input set the reading" | gear | SIGNOFF OPEN, spec 31 of 38, faults 2 of 2, 20 Tcl tests passed | 47 min 5 s | 15,680 s |
| latest, beside the lock | "Run-time ranges agree across README, notes, review and pending" | gear | SIGNOFF OPEN, lock 2 of 2, spec 31 of 38, faults 2 of 2, 20 Tcl tests passed | 41 min 29 s | 13,122 s |

The run "with gear" shared the machine with two scratch 400-clock runs of the supply-tone study; the last two ran alone. The "alone" run's clone had no lock beside it, so signoff compared none; the latest was cloned beside the lock, which it compared (2 of 2 files), and its spec stage took 1,769 s and its fault stage 718 s of wall time. Their figures are the same as the single-bench runs in the Results table of the README. All stay well inside the 120 minutes that a submission may take, but over the specification's aim of 30 minutes, because the five 400-clock runs each take 23 to 31 minutes of one core (the modulator_run_time row of the pending list).

On the slower machine two more clean-clone runs were made. With the three configurations one after another (commit "patience = 2", 8b08316), the models configuration passed its spec stage in 4,262 s and its faults in 1,133 s, and the whole run took about 95 minutes of wall time and 32,614 s of user CPU; resonator1 then failed at once on an unknown subcircuit, which its configuration's cell list caused. With the three configurations side by side (8a85464), every configuration took all 8 cores, so up to 24 simulations shared them. tb_resonator then did not finish within its 40-minute time-out in either the models or the resonator1 configuration, so resonator1_peak had no value, and the k1 fault, whose catch was that row, could catch nothing. That run failed after 6,486 s.

Two changes followed. `make test` now gives the models configuration all cores but two (`-j`) and runs the two drawn cells' configurations one after the other on the other two, so no simulation waits for a core. The planted k1 fault was a missing unit device, caught by tb_resonator at three corners, which cost the fault stage 10 to 20 minutes. A missing device also voids tb_copies, which probes each unit's drain current by name. The fault is now the same unit drawn at half width (W=20 for W=40), a slip that leaves every probe in place, and tb_copies' k1 k2 mean catches it in 12 s of wall time: a scratch run of the patched copy read -12.9% at typical against the ±1.2% row. tb_resonator alone at typical took 531 s of wall time and 528 s of CPU on an idle machine on the day of this change. A clean-clone run of that commit ("make test splits the cores", empty HOME, beside the lock) ended SIGNOFF OPEN for all three configurations in 52 min 38 s of wall time and 18,444 s of user CPU: 21 Tcl tests passed, the models configuration's spec stage took 3,115 s (37 of 47 items, every failure on the pending list; power 5.428 mW) and its faults 40 s (2 of 2), memcell_r1's spec 49 s and resonator1's spec 1,400 s on its two cores. The run shared the machine with up to three scratch benches of other work.

The clean-clone run of commit 8b21fe0 ("Merge branch 'integ'": the new phase map, the grown MIMs, the drawn memory-cell positions and the loop benches' time-step hint), cloned beside the lock with an empty HOME, ended with exit status 0 in 63 min 4 s of wall time and 22,581 s of user CPU: 21 and 9 Tcl tests passed; eurus_if SIGNOFF OPEN with lock 2 of 2, spec 41 of 50 (every failure on the pending list) in 3,756 s and faults 2 of 2 in 23 s; memcell_r1 SIGNOFF OPEN with drc, lvs and pex 3 of 3 and spec 2 of 3 in 114 s; resonator1 SIGNOFF OPEN with spec 2 of 3 in 1,248 s. The five 400-clock runs, about 56 minutes each with the hint, set the time.

The clean-clone run of commit d2d7494 ("Noise attempt 3 on the whole modulator": noise attempt 3's cells, mirror_r1 and resonator1 drawn, tb_memcell on the drawn cells with its layout fault, three cores for the drawn configurations), cloned beside the lock with an empty HOME, ended with exit status 0 in 76 min 1 s of wall time and 32,365 s of user CPU. The models configuration: lock 2 of 2, spec 44 of 51 (every failure on the pending list) in 4,515 s, faults 2 of 2 in 35 s, SIGNOFF OPEN. memcell_r1: drc, lvs and pex 4 of 4, spec 5 of 5 in 1,173 s, faults 1 of 1 (gate_beside_phase caught) in 652 s, SIGNOFF PASS. resonator1: drc, lvs and pex 1 of 1 (147,751 µm²), spec 2 of 3 in 2,151 s, SIGNOFF OPEN, resonator1_peak held on the schematic while resonator 2 and the clock path in its bench are undrawn; its extracted tb_resonator read resonator 1's peak at -0.093, -0.094 and -0.092% and its pole radius at 0.99628, 0.99632 and 0.99600 at typical, slow_cold and fast_hot (noise attempt 3's cells; 0.99669, 0.99676 and 0.99641 on the schematic). The 400-clock runs started about 11 minutes into the models configuration's spec stage and took 60 to 62 minutes each, and set the run's length.
