eurus-if memory cell at the A2 position, drawn: conductance ratio, node loss and settling read by nets

.include $ROOT/benches/common/env.spice

* bias currents
* The bias block is not joined yet. I_REF is vdd/4 across a res_high_po copy
* of R_REF, sensed and mirrored into one sink on each bias input.
Vref_source ref_top vss {vdd / 4}
XRref ref_top ref_sense vss sky130_fd_pr__res_high_po W=1 L=91.5 mult=1
Vref_sense ref_sense vss 0
Fib0 ib0 vss Vref_sense 1
Fib1 ib1 vss Vref_sense 1
Fib2 ib2 vss Vref_sense 1

* phases
* Bench-side pulses with 0.3 ns edges behind 100 ohm until the clock drivers
* are joined. The DC values only serve the operating points below.
.param slot = {clk4x_period / 2}
.param period = {8 * slot}
.param start = 100n
.param edge = 0.3n
.param gap = 1n
Vp1m p1m_source vss DC 0 PULSE(0 {vddd} {start + slot} {edge} {edge} {3 * slot - edge} {period})
Vp1m_b p1m_b_source vss DC {vddd} PULSE({vddd} 0 {start + slot} {edge} {edge} {3 * slot - edge} {period})
Vp2m p2m_source vss DC 0 PULSE(0 {vddd} {start + 5 * slot} {edge} {edge} {3 * slot - edge} {period})
Vp2m_b p2m_b_source vss DC {vddd} PULSE({vddd} 0 {start + 5 * slot} {edge} {edge} {3 * slot - edge} {period})
Vp1s p1s_source vss DC 0 PULSE(0 {vddd} {start + gap} {edge} {edge} {5 * slot - gap - edge} {period})
Vp1s_b p1s_b_source vss DC {vddd} PULSE({vddd} 0 {start + gap} {edge} {edge} {5 * slot - gap - edge} {period})
Vp2s p2s_source vss DC 0 PULSE(0 {vddd} {start + 4 * slot + gap} {edge} {edge} {5 * slot - gap - edge} {period})
Vp2s_b p2s_b_source vss DC {vddd} PULSE({vddd} 0 {start + 4 * slot + gap} {edge} {edge} {5 * slot - gap - edge} {period})
Rp1m p1m_source p1m 100
Rp1m_b p1m_b_source p1m_b 100
Rp2m p2m_source p2m 100
Rp2m_b p2m_b_source p2m_b 100
Rp1s p1s_source p1s 100
Rp1s_b p1s_b_source p1s_b 100
Rp2s p2s_source p2s 100
Rp2s_b p2s_b_source p2s_b 100

* input into A, in units of J
* Vjbias carries J in volts, set from an operating point before the runs.
* The input is steered in on p1s, as the buffer's and the DAC's will be.
* After four clocks for the common mode, A1 takes -0.8 J in clock 4 and
* +1.52 J in clock 5, so A2 steps from +0.8 J to -0.72 J (its p side from
* 1.8 J down to 0.28 J) in clock 5. Clock 6 adds nothing, so A2 samples the
* same state again from a settled start.
.param step = {start + 4 * period}
Vshape shape vss DC 0 PWL(0 0
+ {step + gap} 0 {step + gap + 1n} -0.8 {step + 5 * slot - 1n} -0.8 {step + 5 * slot} 0
+ {step + period + gap} 0 {step + period + gap + 1n} 1.52 {step + period + 5 * slot - 1n} 1.52 {step + period + 5 * slot} 0)
Vjbias jbias vss 96u
Bin_p vss a_p I = v(jbias, vss) * v(shape, vss)
Bin_n vss a_n I = -v(jbias, vss) * v(shape, vss)
Iac_p vss a_p DC 0 AC 1
Iac_n vss a_n DC 0 AC 1 180

* held gates for the operating points
* An operating point has no held charge, and the native switch's leakage would
* pull a floating gate away, so a holding cell's gate is tied to its held value
* through 1 kohm there and set free (1 Tohm) when its cell samples or in the
* transient. A1 holds the memory Vgs at J while A2 takes its state.
Ehold1_p hold1_p vss vref vss 1
Ehold1_n hold1_n vss vref vss 1
Rhold1_p hold1_p ga1_p 1T
Rhold1_n hold1_n ga1_n 1T
Vhold2_p hold2_p vss 0.85
Vhold2_n hold2_n vss 0.85
Rhold2_p hold2_p ga2_p 1T
Rhold2_n hold2_n ga2_n 1T

* integrator A of resonator 1 with its copies
XA1 a_p a_n ga1_p ga1_n ca1_p ca1_n vcm_a1 p1m p1m_b vref vbn ib0 ib1 vbf vdd vss memcell_r1_a1
XA2 a_p a_n ga2_p ga2_n ca2_p ca2_n vcm_a2 p2m p2m_b vref vbn ib0 ib1 vbf vdd vss memcell_r1_a2
XM ga1_p ga1_n ca1_p ca1_n vcm_a1 gb1_p gb1_n cb1_p cb1_n vcm_b1 a_p a_n b_n b_p b_n b_p
+ p1s p1s_b p2s p2s_b ib0 ib1 ib2 vbn vref vbf vdd vss mirror_r1

* B stand-ins
* B1 samples its own bias for good, so the k1 copies load A with zero signal.
* A second cell sampling for good takes the k2 and output copies.
XB1 hb_p hb_n gb1_p gb1_n cb1_p cb1_n vcm_b1 vddd vss vref vbn ib0 ib1 vbf vdd vss memcell_r1_b1
XB b_p b_n gb_p gb_n cb_p cb_n vcm_b vddd vss vref vbn ib0 ib1 vbf vdd vss memcell_r1_a2

* replicas of the memory devices
* The extraction renumbers devices, so each memory device is read through a
* replica of the kit's device on its gate and drain voltages (nets probed by
* name), which carries the same current and gm; a 0 V source in its drain
* reads the current. The replica is the device as Magic extracts it: four
* 10 um fingers, each its own instance, with no nrd or nrs. The schematic's
* diffusion squares (0.29 um / W) cost 0.09% of gm at typical, and the kit's
* model gives one nf=4 instance 0.04 to 0.23% less gm than four single
* fingers at fast_hot; a replica with either would read ratio error that the
* drawn cell does not have. A replica draws no mismatch of its own cell's
* device, so this deck runs without samples; tb_memcell reads the devices
* themselves on the schematic for the mismatch rows.
.subckt memory_replica d g s
Xf1 d g s s sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 sa=0 sb=0 sd=0 mult=1 m=1
Xf2 d g s s sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 sa=0 sb=0 sd=0 mult=1 m=1
Xf3 d g s s sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 sa=0 sb=0 sd=0 mult=1 m=1
Xf4 d g s s sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends
Erep_a1p_g rg_a1p vss ga1_p vss 1
Erep_a1p_d rd_a1p vss xa1.xp vss 1
Vrep_a1p rd_a1p rs_a1p 0
XRa1p rs_a1p rg_a1p vss memory_replica
Erep_a1n_g rg_a1n vss ga1_n vss 1
Erep_a1n_d rd_a1n vss xa1.xn vss 1
Vrep_a1n rd_a1n rs_a1n 0
XRa1n rs_a1n rg_a1n vss memory_replica
Erep_a2p_g rg_a2p vss ga2_p vss 1
Erep_a2p_d rd_a2p vss xa2.xp vss 1
Vrep_a2p rd_a2p rs_a2p 0
XRa2p rs_a2p rg_a2p vss memory_replica
Erep_a2n_g rg_a2n vss ga2_n vss 1
Erep_a2n_d rd_a2n vss xa2.xn vss 1
Vrep_a2n rd_a2n rs_a2n 0
XRa2n rs_a2n rg_a2n vss memory_replica

.control
set num_threads=1
op
let vdig = v(vddd)
set vdig = "$&vdig"

* probed nets
* ngspice makes a net that it has never seen without a word, and a replica
* on such a net reads nothing. Every memory drain sits near 0.3 V, so one at
* 0 V means the extraction lost its label: the deck stops before it prints a
* figure, and the rows fail for want of one.
foreach probe xa1.xp xa1.xn xa2.xp xa2.xn
  let probe_v = v($probe)
  if probe_v < 0.05
    echo "error: probed net $probe is missing or at $&probe_v V"
    quit
  end
end

* J of the cell under test, sampling with no signal while A1 holds
alter Vp2m dc = $vdig
alter Vp2m_b dc = 0
alter Rhold1_p resistance = 1e3
alter Rhold1_n resistance = 1e3
op
let bias = (i(vrep_a2p) + i(vrep_a2n)) / 2
set bias = "$&bias"
alter Vjbias dc = $bias
echo "J of A2 is $bias A"

* conductance ratio and node loss
* A2 samples 0.8 J of either sign, then holds it (its gate through 1 Tohm)
* while A1 samples. The share of an AC test current that A1's memory devices
* do not take is the loss at the node: A2's output conductance alone with the
* copies dumped, and with the k1 copies steered in as well. Each analysis
* opens a new plot, so results are carried in shell variables.
foreach case 1 2
  if $case eq 1
    alter Vshape dc = -0.8
  else
    alter Vshape dc = 0.8
  end
  alter Vp1m dc = 0
  alter Vp1m_b dc = $vdig
  alter Vp2m dc = $vdig
  alter Vp2m_b dc = 0
  alter Vp1s dc = 0
  alter Vp1s_b dc = $vdig
  alter Rhold1_p resistance = 1e3
  alter Rhold1_n resistance = 1e3
  alter Rhold2_p resistance = 1e12
  alter Rhold2_n resistance = 1e12
  op
  let held_p = v(ga2_p)
  let held_n = v(ga2_n)
  set held_p = "$&held_p"
  set held_n = "$&held_n"
  alter Vhold2_p dc = $held_p
  alter Vhold2_n dc = $held_n
  alter Rhold1_p resistance = 1e12
  alter Rhold1_n resistance = 1e12
  alter Rhold2_p resistance = 1e3
  alter Rhold2_n resistance = 1e3
  alter Vshape dc = 0
  alter Vp2m dc = 0
  alter Vp2m_b dc = $vdig
  alter Vp1m dc = $vdig
  alter Vp1m_b dc = 0
  foreach steered 0 1
    if $steered eq 1
      alter Vp1s dc = $vdig
      alter Vp1s_b dc = 0
    end
    op
    let gm_p = 0
    let gm_n = 0
    foreach f 1 2 3 4
      let gm_p = gm_p + @m.xra1p.xf{$f}.msky130_fd_pr__nfet_01v8[gm]
      let gm_n = gm_n + @m.xra1n.xf{$f}.msky130_fd_pr__nfet_01v8[gm]
    end
    let id_p = i(vrep_a1p)
    let id_n = i(vrep_a1n)
    set gm_p = "$&gm_p"
    set gm_n = "$&gm_n"
    echo "case $case, k1 copies steered $steered: A1 memory currents $&id_p, $&id_n A"
    ac lin 1 100k 100k
    let taken = $gm_p * v(ga1_p) - $gm_n * v(ga1_n)
    let loss = 100 * (1 - real(taken) / 2)
    set loss_$steered$case = "$&loss"
  end
end
let ratio_one = abs($loss_01)
let ratio_two = abs($loss_02)
let node_one = abs($loss_11)
let node_two = abs($loss_12)
echo "signed conductance ratio error: $loss_01, $loss_02 %; signed node loss: $loss_11, $loss_12 %"
echo "conductance ratio error by sign: $&ratio_one, $&ratio_two %"
echo "node loss by sign: $&node_one, $&node_two %"
let ratio_worst = ratio_one
if ratio_two > ratio_one
  let ratio_worst = ratio_two
end
let loss_worst = node_one
if node_two > node_one
  let loss_worst = node_two
end
echo "ratio_error_pct = $&ratio_worst"
echo "node_loss_pct = $&loss_worst"

* settling
* A2's state at the end of its window is compared with the state it settles
* to, which is A1's held state times the static transfer that the settled
* second window shows. States are half the p-n difference of the memory
* currents. The phase sources go back to their pulses' starting values first.
alter Vshape dc = 0
alter Vp1m dc = 0
alter Vp1m_b dc = $vdig
alter Vp2m dc = 0
alter Vp2m_b dc = $vdig
alter Vp1s dc = 0
alter Vp1s_b dc = $vdig
alter Rhold2_p resistance = 1e12
alter Rhold2_n resistance = 1e12
save vrep_a2p#branch vrep_a2n#branch vrep_a1p#branch vrep_a1n#branch cb1_p ca2_p ca2_n
tran 0.1n 1.2u
let slot = 18.7406n
let period = 8 * slot
let t1 = 100n + 5 * period + 8 * slot - 0.5n
let t2 = 100n + 6 * period + 8 * slot - 0.5n
meas tran a2p_1 find i(vrep_a2p) at=$&t1
meas tran a2n_1 find i(vrep_a2n) at=$&t1
meas tran a1p_1 find i(vrep_a1p) at=$&t1
meas tran a1n_1 find i(vrep_a1n) at=$&t1
meas tran a2p_2 find i(vrep_a2p) at=$&t2
meas tran a2n_2 find i(vrep_a2n) at=$&t2
meas tran a1p_2 find i(vrep_a1p) at=$&t2
meas tran a1n_2 find i(vrep_a1n) at=$&t2
let t0 = t1 - 3 * slot
meas tran cascode_before find v(ca2_p) at=$&t0
meas tran cascode_after find v(ca2_p) at=$&t1
let bias = (a2p_2 + a2n_2) / 2
let low_side = a2p_1 / bias
let held_1 = (a1p_1 - a1n_1) / 2
let held_2 = (a1p_2 - a1n_2) / 2
let state_1 = (a2p_1 - a2n_1) / 2
let state_2 = (a2p_2 - a2n_2) / 2
let transfer = -state_2 / held_2
let settle = 100 * abs(state_1 + transfer * held_1) / (0.8 * bias)
let cascode_step = cascode_after - cascode_before
echo "A2 low side at $&low_side J of $&bias A, static transfer $&transfer"
echo "A2 cascode gate step over the window: $&cascode_step V"
echo "settle_error_pct = $&settle"
.endc

.end
