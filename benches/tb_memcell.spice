eurus-if memory cell at the A2 and B1 positions: conductance ratio, node loss, settling and charge injection

.include $ROOT/benches/common/env.spice

* holds the aggressor's input low while the settling runs without it
Raggressor_hold aggressor_in vss 1meg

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
* Bench-side pulses with 0.3 ns edges behind 100 ohm, on the plan's phase map:
* p1m and p1s high from e0 to e4, p2m and p2s from e4 to e8. At each boundary
* the memory phase that was high falls first, the steering pair changes (the
* incoming phase rising before the outgoing one falls, make-before-break) and
* the other memory phase rises last. The gaps are the longest that tb_clocks
* measures through clock_gen and clock_drivers, those of slow_cold (at slow
* and hot they are 0.03 ns shorter), at every corner, so the window is never
* longer than the drivers give. Each boundary starts path after a clk4x edge,
* where the clock path puts the memory fall (0.87 ns from the edge to 0.75 V
* at the switch gate at slow and hot in tb_clocks), so the aggressor, which
* toggles on clk4x edges, kicks the cells where it will in the modulator.
* window is the memory phase's high time.
.param slot = {clk4x_period / 2}
.param period = {8 * slot}
.param path = 0.7n
.param start = {0.5n + 6 * slot + path}
.param edge = 0.3n
* memory fall to the incoming steering rise (make) and to the outgoing
* steering fall (break), and to the other memory rise (gap), slow_cold
.param make = 0.875n
.param break = 1.018n
.param gap = {break + 0.528n}
.param window = {4 * slot - gap}
.param steer_high = {4 * slot + break - make - edge}
Vp1m p1m_source vss DC 0 PULSE(0 {vddd} {start + gap} {edge} {edge} {window - edge} {period})
Vp1m_b p1m_b_source vss DC {vddd} PULSE({vddd} 0 {start + gap} {edge} {edge} {window - edge} {period})
Vp2m p2m_source vss DC 0 PULSE(0 {vddd} {start + 4 * slot + gap} {edge} {edge} {window - edge} {period})
Vp2m_b p2m_b_source vss DC {vddd} PULSE({vddd} 0 {start + 4 * slot + gap} {edge} {edge} {window - edge} {period})
Vp1s p1s_source vss DC 0 PULSE(0 {vddd} {start + make} {edge} {edge} {steer_high} {period})
Vp1s_b p1s_b_source vss DC {vddd} PULSE({vddd} 0 {start + make} {edge} {edge} {steer_high} {period})
Vp2s p2s_source vss DC 0 PULSE(0 {vddd} {start + 4 * slot + make} {edge} {edge} {steer_high} {period})
Vp2s_b p2s_b_source vss DC {vddd} PULSE({vddd} 0 {start + 4 * slot + make} {edge} {edge} {steer_high} {period})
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
* The input is steered in on p1s, as the buffer's and the DAC's will be: it
* rises with p1s and falls over one edge that ends as p1s falls, after A1's
* switch is off. After four clocks for the common mode, A1 takes -0.8 J in
* clock 4 and +1.52 J in clock 5, so A2 steps from +0.8 J to -0.72 J (its p
* side from 1.8 J down to 0.28 J) in clock 5. Clock 6 adds nothing, so A2
* samples the same state again from a settled start.
.param step = {start + 4 * period}
.param input_on = {make}
.param input_off = {4 * slot + break - edge}
.param input_end = {4 * slot + break}
Vshape shape vss DC 0 PWL(0 0
+ {step + input_on} 0 {step + input_on + edge} -0.8 {step + input_off} -0.8 {step + input_end} 0
+ {step + period + input_on} 0 {step + period + input_on + edge} 1.52 {step + period + input_off} 1.52
+ {step + period + input_end} 0)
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

.csparam window_now = {window}
.csparam settle_end_now = {start + 5 * period + 8 * slot}
.csparam period_now = {period}

* B1 under test
* A second circuit like the first, where the cell that samples on p2m is the
* B1 position with mirror_r1 on its gates as in the resonator: the two k1
* copies and the output copy on its gate, their cascodes on its cascode gate.
* Its held partner is the B2 position, and both gates are held at vref in the
* operating points. The input starts as the partner's memory phase rises: with
* no copy on this node, an input steered in earlier would push the node into
* the holding cell's triode before any cell samples. The phases have their own 100 ohm. The copies' outputs go into sources at
* vref, where a summing node would sit. The circuit has its own bias sinks,
* because a mirror's diodes would share a sink, and its own ground bond, so
* that the first circuit's figures do not move with it.
Lbond_d vss_d bond_d 2n
Rbond_d bond_d 0 0.5
Fib0_d ib0_d vss_d Vref_sense 1
Fib1_d ib1_d vss_d Vref_sense 1
Fib2_d ib2_d vss_d Vref_sense 1
Vshape_d shape_d vss DC 0 PWL(0 0
+ {step + gap} 0 {step + gap + edge} -0.8 {step + input_off} -0.8 {step + input_end} 0
+ {step + period + gap} 0 {step + period + gap + edge} 1.52 {step + period + input_off} 1.52
+ {step + period + input_end} 0)
Bin_d_p vss_d d_p I = v(jbias, vss) * v(shape_d, vss)
Bin_d_n vss_d d_n I = -v(jbias, vss) * v(shape_d, vss)
Ehold_d1_p hold_d1_p vss_d vref_d vss_d 1
Ehold_d1_n hold_d1_n vss_d vref_d vss_d 1
Rhold_d1_p hold_d1_p gd1_p 1T
Rhold_d1_n hold_d1_n gd1_n 1T
Ehold_d2_p hold_d2_p vss_d vref_d vss_d 1
Ehold_d2_n hold_d2_n vss_d vref_d vss_d 1
Rhold_d2_p hold_d2_p gd2_p 1T
Rhold_d2_n hold_d2_n gd2_n 1T
Rp1m_d p1m_source p1m_d 100
Rp1m_b_d p1m_b_source p1m_b_d 100
Rp2m_d p2m_source p2m_d 100
Rp2m_b_d p2m_b_source p2m_b_d 100
Rp1s_d p1s_source p1s_d 100
Rp1s_b_d p1s_b_source p1s_b_d 100
Rp2s_d p2s_source p2s_d 100
Rp2s_b_d p2s_b_source p2s_b_d 100
XD1 d_p d_n gd1_p gd1_n cd1_p cd1_n vcm_d1 p1m_d p1m_b_d vref_d vbn_d ib0_d ib1_d vbf_d vdd vss_d memcell_r1_a2
XD2 d_p d_n gd2_p gd2_n cd2_p cd2_n vcm_d2 p2m_d p2m_b_d vref_d vbn_d ib0_d ib1_d vbf_d vdd vss_d memcell_r1_b1
XMD gd1_p gd1_n cd1_p cd1_n vcm_d1 gd2_p gd2_n cd2_p cd2_n vcm_d2 e_p e_n e_n e_p e_n e_p
+ p1s_d p1s_b_d p2s_d p2s_b_d ib0_d ib1_d ib2_d vbn_d vref_d vbf_d vdd vss_d mirror_r1
Esink_p e_p vss_d vref_d vss_d 1
Esink_n e_n vss_d vref_d vss_d 1

* replicas of the memory devices
* On the schematic the deck reads each memory device itself, which carries
* its own mismatch in the samples. A drawn cell's extraction renumbers
* devices, so a configuration whose positions are drawn sets the variable
* memcell_replicas (signoff/memcell_r1.toml) and the deck reads each memory
* device through a replica of the kit's device on its gate and drain voltages
* (nets probed by name, relative to the cell's own vss), which carries the
* same current and gm; a 0 V source in its drain reads the current. The
* replica is the device as Magic extracts it: four 10 um fingers, each its
* own instance, with no nrd or nrs. The schematic's diffusion squares
* (0.29 um / W) cost 0.09% of gm at typical, and the kit's model gives one
* nf=4 instance 0.04 to 0.23% less gm than four single fingers at fast_hot;
* a replica with either would read ratio error that the drawn cell does not
* have. A replica draws no mismatch of its own cell's device, so the
* mismatch rows come from the schematic only. The replicas load nothing.
.subckt memory_replica d g s
Xf1 d g s s sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 sa=0 sb=0 sd=0 mult=1 m=1
Xf2 d g s s sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 sa=0 sb=0 sd=0 mult=1 m=1
Xf3 d g s s sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 sa=0 sb=0 sd=0 mult=1 m=1
Xf4 d g s s sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends
Erep_xa1p_g rg_xa1p vss ga1_p vss 1
Erep_xa1p_d rd_xa1p vss xa1.xp vss 1
Vrep_xa1p rd_xa1p rs_xa1p 0
XRxa1p rs_xa1p rg_xa1p vss memory_replica
Erep_xa1n_g rg_xa1n vss ga1_n vss 1
Erep_xa1n_d rd_xa1n vss xa1.xn vss 1
Vrep_xa1n rd_xa1n rs_xa1n 0
XRxa1n rs_xa1n rg_xa1n vss memory_replica
Erep_xa2p_g rg_xa2p vss ga2_p vss 1
Erep_xa2p_d rd_xa2p vss xa2.xp vss 1
Vrep_xa2p rd_xa2p rs_xa2p 0
XRxa2p rs_xa2p rg_xa2p vss memory_replica
Erep_xa2n_g rg_xa2n vss ga2_n vss 1
Erep_xa2n_d rd_xa2n vss xa2.xn vss 1
Vrep_xa2n rd_xa2n rs_xa2n 0
XRxa2n rs_xa2n rg_xa2n vss memory_replica
Erep_xd1p_g rg_xd1p vss gd1_p vss_d 1
Erep_xd1p_d rd_xd1p vss xd1.xp vss_d 1
Vrep_xd1p rd_xd1p rs_xd1p 0
XRxd1p rs_xd1p rg_xd1p vss memory_replica
Erep_xd1n_g rg_xd1n vss gd1_n vss_d 1
Erep_xd1n_d rd_xd1n vss xd1.xn vss_d 1
Vrep_xd1n rd_xd1n rs_xd1n 0
XRxd1n rs_xd1n rg_xd1n vss memory_replica
Erep_xd2p_g rg_xd2p vss gd2_p vss_d 1
Erep_xd2p_d rd_xd2p vss xd2.xp vss_d 1
Vrep_xd2p rd_xd2p rs_xd2p 0
XRxd2p rs_xd2p rg_xd2p vss memory_replica
Erep_xd2n_g rg_xd2n vss gd2_n vss_d 1
Erep_xd2n_d rd_xd2n vss xd2.xn vss_d 1
Vrep_xd2n rd_xd2n rs_xd2n 0
XRxd2n rs_xd2n rg_xd2n vss memory_replica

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
foreach probe xa1.xp xa1.xn xa2.xp xa2.xn xd1.xp xd1.xn xd2.xp xd2.xn
  let probe_v = v($probe)
  if probe_v < 0.05
    echo "error: probed net $probe is missing or at $&probe_v V"
    quit
  end
end
if $?memcell_replicas
  echo "memory devices read through replicas on their nets"
else
  echo "memory devices read by name (schematic)"
end

* J of the cell under test, sampling with no signal while A1 holds
alter Vp2m dc = $vdig
alter Vp2m_b dc = 0
alter Rhold1_p resistance = 1e3
alter Rhold1_n resistance = 1e3
op
if $?memcell_replicas
  let bias = (i(vrep_xa2p) + i(vrep_xa2n)) / 2
else
  let bias = (@m.xa2.xmmp.msky130_fd_pr__nfet_01v8[id] + @m.xa2.xmmn.msky130_fd_pr__nfet_01v8[id]) / 2
end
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
    if $?memcell_replicas
      let gm_p = 0
      let gm_n = 0
      foreach f 1 2 3 4
        let gm_p = gm_p + @m.xrxa1p.xf{$f}.msky130_fd_pr__nfet_01v8[gm]
        let gm_n = gm_n + @m.xrxa1n.xf{$f}.msky130_fd_pr__nfet_01v8[gm]
      end
      let id_p = i(vrep_xa1p)
      let id_n = i(vrep_xa1n)
    else
      let gm_p = @m.xa1.xmmp.msky130_fd_pr__nfet_01v8[gm]
      let gm_n = @m.xa1.xmmn.msky130_fd_pr__nfet_01v8[gm]
      let id_p = @m.xa1.xmmp.msky130_fd_pr__nfet_01v8[id]
      let id_n = @m.xa1.xmmn.msky130_fd_pr__nfet_01v8[id]
    end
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
* The state of the cell under test over its window in clock 5 is compared with
* the state it settles to, its held partner's state at the end of the window
* times the static transfer that the settled window of clock 6 shows. States
* are half the p-n difference of the memory currents; errors are in % of
* 0.8 J. The transient runs twice. With the aggressor toggling, the error at
* the window's end is printed as settle_POSITION_end_pct, and its difference
* from the second run's, with the aggressor held low, is the aggressor's kick
* at that instant. The figure is the envelope at the end that
* scripts/settle.tcl fits to the last part of the held run's window (from
* settle.txt), because a response that rings or crosses zero near the end
* reads small at one instant, plus that kick: the kicks land on every clk4x
* edge that the pattern toggles and would spoil the fit. The phase sources go
* back to their pulses' starting values first.
alter Vshape dc = 0
alter Vshape_d dc = 0
alter Vp1m dc = 0
alter Vp1m_b dc = $vdig
alter Vp2m dc = 0
alter Vp2m_b dc = $vdig
alter Vp1s dc = 0
alter Vp1s_b dc = $vdig
alter Rhold2_p resistance = 1e12
alter Rhold2_n resistance = 1e12
* A replica is read by its fingers' channel currents, not through its 0 V
* source, which would also carry the currents that its gate and drain
* capacitances draw from the moving nets (0.15% of 0.8 J for 10 mV/ns on
* 12 fF); the device read by name gives its channel current too.
if $?memcell_replicas
  foreach replica xa1p xa1n xa2p xa2n xd1p xd1n xd2p xd2n
    foreach finger 1 2 3 4
      save @m.xr{$replica}.xf{$finger}.msky130_fd_pr__nfet_01v8[id]
    end
  end
  save ca2_p cd2_p
else
  save @m.xa2.xmmp.msky130_fd_pr__nfet_01v8[id] @m.xa2.xmmn.msky130_fd_pr__nfet_01v8[id]
  + @m.xa1.xmmp.msky130_fd_pr__nfet_01v8[id] @m.xa1.xmmn.msky130_fd_pr__nfet_01v8[id]
  + @m.xd2.xmmp.msky130_fd_pr__nfet_01v8[id] @m.xd2.xmmn.msky130_fd_pr__nfet_01v8[id]
  + @m.xd1.xmmp.msky130_fd_pr__nfet_01v8[id] @m.xd1.xmmn.msky130_fd_pr__nfet_01v8[id] ca2_p cd2_p
end
* t1 is e8 of clock 5, where A2's and B1's memory phase starts to fall and
* the switch is still fully on; t2 the same instant a clock later; t0 the
* rise of the memory phase.
foreach aggressor toggling held
  strcmp toggling $aggressor toggling
  if $toggling ne 0
    alter Raggressor_drive resistance = 1e12
  end
  tran 0.1n 1.2u
  let window = const.window_now
  let t1 = const.settle_end_now
  let t2 = t1 + const.period_now
  let t0 = t1 - window
  foreach position a2 b1
    strcmp other $position a2
    if $other = 0
      set cell = xa2
      set partner = xa1
      set cascode = ca2_p
    else
      set cell = xd2
      set partner = xd1
      set cascode = cd2_p
    end
    if $?memcell_replicas
      foreach side p n
        let cell_{$side} = 0
        let partner_{$side} = 0
        foreach finger 1 2 3 4
          let cell_{$side} = cell_{$side} + @m.xr{$cell}{$side}.xf{$finger}.msky130_fd_pr__nfet_01v8[id]
          let partner_{$side} = partner_{$side} + @m.xr{$partner}{$side}.xf{$finger}.msky130_fd_pr__nfet_01v8[id]
        end
      end
    else
      let cell_p = @m.{$cell}.xmmp.msky130_fd_pr__nfet_01v8[id]
      let cell_n = @m.{$cell}.xmmn.msky130_fd_pr__nfet_01v8[id]
      let partner_p = @m.{$partner}.xmmp.msky130_fd_pr__nfet_01v8[id]
      let partner_n = @m.{$partner}.xmmn.msky130_fd_pr__nfet_01v8[id]
    end
    let state = (cell_p - cell_n) / 2
    foreach device cell_p cell_n partner_p partner_n
      meas tran current_1 find $device at=$&t1
      meas tran current_2 find $device at=$&t2
      let {$device}_1 = current_1
      let {$device}_2 = current_2
    end
    let state_1 = (cell_p_1 - cell_n_1) / 2
    let state_2 = (cell_p_2 - cell_n_2) / 2
    let held_1 = (partner_p_1 - partner_n_1) / 2
    let held_2 = (partner_p_2 - partner_n_2) / 2
    let bias = (cell_p_2 + cell_n_2) / 2
    let transfer = -state_2 / held_2
    let err_{$position} = 100 * (state + transfer * held_1) / (0.8 * bias)
    let end = 100 * (state_1 + transfer * held_1) / (0.8 * bias)
    if $toggling = 0
      if $other = 0
        set end_a2 = "$&end"
      else
        set end_b1 = "$&end"
      end
      let settle_end = abs(end)
      let low_side = cell_p_1 / bias
      meas tran cascode_before find v($cascode) at=$&t0
      meas tran cascode_after find v($cascode) at=$&t1
      let cascode_step = cascode_after - cascode_before
      echo "$position low side at $&low_side J of $&bias A, static transfer $&transfer"
      echo "$position cascode gate step over the window: $&cascode_step V"
      echo "settle_{$position}_end_pct = $&settle_end"
    else
      if $other = 0
        let kick = abs($end_a2 - end)
      else
        let kick = abs($end_b1 - end)
      end
      let kick_{$position} = err_a2 * 0 + kick
      echo "$position aggressor kick at the window's end: $&kick %"
      * Charge injection and phase feedthrough: the step of the state as the
      * memory switch opens, from the start of the memory phase's fall to
      * 0.8 ns later, when the switch is off and before the incoming steering
      * phase rises (0.875 ns), read without the aggressor.
      let t_off = t1 + 0.8n
      meas tran off_p find cell_p at=$&t_off
      meas tran off_n find cell_n at=$&t_off
      let injection = 100 * ((off_p - off_n) / 2 - state_1) / (0.8 * bias)
      let injection_{$position} = abs(injection)
      echo "$position signed injection step: $&injection %"
    end
  end
end
let injection_worst = injection_a2
if injection_b1 > injection_a2
  let injection_worst = injection_b1
end
echo "injection_a2_pct = $&injection_a2"
echo "injection_b1_pct = $&injection_b1"
echo "injection_pct = $&injection_worst"
let t_end = err_a2 * 0 + t1
let window = err_a2 * 0 + window
set wr_singlescale
set wr_vecnames
wrdata settle.txt err_a2 err_b1 kick_a2 kick_b1 t_end window
.endc

.end
