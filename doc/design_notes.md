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

tb_frontend_loops reads each loop by Blackman's impedance formula. A test current goes into the loop's low-impedance node (sense in the bias block, in_p and in_n in the buffer), and the node impedance is taken with the amplifier output held by 1 F through 1 Ω and with it free. The return ratio is T = Z_held/Z_free - 1, and the DC operating point is the same in both runs. Holding the amplifier output also holds MC's gate against its source, which overstates the capacitance that the buffer loop sees near crossover, so the bench's buffer margin is a lower bound. As a cross-check in scratch decks, we cut an edited copy of each netlist at the second-stage gate (MDRV, MC) with 1 MH and drove it through 1 F. The bias loop reads the same (81.3 to 81.9°, DC gain 38.7 to 47.4 dB). The buffer loop reads 79.8 to 84.3° with its crossover at 98 to 120 MHz, an upper bound, because that cut removes MC's gate from the amplifier's load.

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
