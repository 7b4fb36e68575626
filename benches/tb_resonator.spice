eurus-if resonator impulse responses over 64 clocks

.include $ROOT/benches/common/env.spice
.include $ROOT/benches/common/clocks.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice

* bias currents
* The bias block is not joined yet. I_REF is vdd/4 across a res_high_po copy
* of R_REF, sensed and mirrored into one sink on each bias input.
Vref_source ref_top vss {vdd / 4}
XRref ref_top ref_sense vss sky130_fd_pr__res_high_po W=1 L=91.5 mult=1
Vref_sense ref_sense vss 0
F1_ib0 r1_ib0 vss Vref_sense 1
F1_ib1 r1_ib1 vss Vref_sense 1
F1_ib2 r1_ib2 vss Vref_sense 1
F2_ib0 r2_ib0 vss Vref_sense 1
F2_ib1 r2_ib1 vss Vref_sense 1
F2_ib2 r2_ib2 vss Vref_sense 1
F3_ib0 r3_ib0 vss Vref_sense 1
F3_ib1 r3_ib1 vss Vref_sense 1
F3_ib2 r3_ib2 vss Vref_sense 1

* timing
* clk4x edge n is centred at 0.5 ns + n slots, and edge 10, the third rising
* edge after reset, starts the first sample (e0). The latch and the DAC put
* no load on the phases here, but three resonators load them more than the
* modulator's two do.
.param slot = {clk4x_period / 2}
.param period = {8 * slot}
.param start = {0.5n + 10 * slot}

* impulses
* Full scale enters A in clock 8, steered in on p1s as the buffer's current
* is: 15 uA into resonator 1, and the 0.125 share into the resonator 2 that
* runs alone. The window runs from 3 ns after e0 to 5 ns after e4, and the
* gate on p1s at the switch level of 0.75 V ends it where p1s falls (1.2 to
* 1.6 ns after e4), after p1m has opened A1 and before p2m closes A2, so A1
* takes the whole kick and A2 none of it at every corner. A fixed end cannot
* do that: the memory phases now meet at e4, and p2m rises 1.4 to 2.0 ns
* after e4.
.param kick = {start + 8 * period + 3n}
.param kick_end = {start + 8 * period + 4 * slot + 5n}
Vkick kick_shape vss DC 0 PWL(0 0 {kick} 0 {kick + 1n} 1 {kick_end - 1n} 1 {kick_end} 0)
Bkick kick vss V = v(kick_shape, vss) * 0.5 * (1 + tanh((v(p1s, vss) - 0.75) / 0.05))
Bkick1_p vss r1_a_p I = 7.5u * v(kick, vss)
Bkick1_n vss r1_a_n I = -7.5u * v(kick, vss)
Bkick3_p vss r3_a_p I = 0.9375u * v(kick, vss)
Bkick3_n vss r3_a_n I = -0.9375u * v(kick, vss)

* resonator 1 into its own resonator 2
* The 0 V sources only read the held copies' currents.
Xr1 r1_a_p r1_a_n r1_o_p r1_o_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b r1_ib0 r1_ib1 r1_ib2 vdd vss resonator1
Vr1_p r1_o_p r2_a_p 0
Vr1_n r1_o_n r2_a_n 0
Xr2 r2_a_p r2_a_n r2_o_p r2_o_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b r2_ib0 r2_ib1 r2_ib2 vdd vss resonator2

* resonator 2 alone
Xr3 r3_a_p r3_a_n r3_o_p r3_o_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b r3_ib0 r3_ib1 r3_ib2 vdd vss resonator2

* comparator inputs
* Stand-in until the comparator is joined: an NMOS diode a side near 0.5 V
* with 10 uA of its own bias.
Vr2_p r2_o_p r2_load_p 0
Vr2_n r2_o_n r2_load_n 0
Vr3_p r3_o_p r3_load_p 0
Vr3_n r3_o_n r3_load_n 0
XD2p r2_load_p r2_load_p vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2n r2_load_n r2_load_n vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3p r3_load_p r3_load_p vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3n r3_load_n r3_load_n vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ib2p vdd r2_load_p 10u
Ib2n vdd r2_load_n 10u
Ib3p vdd r3_load_p 10u
Ib3n vdd r3_load_n 10u

.control
set num_threads=1
save i(Vr1_p) i(Vr1_n) i(Vr3_p) i(Vr3_n) v(p1m) v(p2m) v(p1s) v(p2s) v(take) v(vss) v(vddd) v(kick)

* 64 clocks after the first e0 at 187.9 ns
tran 0.2n 9.8832u

* held copies
* Both output copies are B1's, and B1 holds from e0 to e4, while p2m is low.
* They are read 1 ns before e4, where p1s still steers resonator 1's copy
* into resonator 2 and p2m has not yet closed B1 (it rises 1.4 to 2.0 ns after
* e4). Past e4 the copy is dumped and B1 samples, so the old reading near e5
* saw a dumped copy and a moving gate.
let slot = 1 / (8 * 6.67e6)
let period = 8 * slot
let start = 0.5n + 10 * slot
let clocks = 64
let first = 10
let res1 = vector(clocks)
let res2 = vector(clocks)
let n = 0
while n < clocks
  let tn = start + n * period + 4 * slot - 1n
  meas tran out1_p find i(Vr1_p) at=$&tn
  meas tran out1_n find i(Vr1_n) at=$&tn
  meas tran out3_p find i(Vr3_p) at=$&tn
  meas tran out3_n find i(Vr3_n) at=$&tn
  let res1[n] = out1_p - out1_n
  let res2[n] = out3_p - out3_n
  let n = n + 1
end

* gaps at the switch gates
* The order of tb_clocks, under the load of three resonators. A memory switch
* counts as open below 0.75 V, the lowest resonator node, and a steering
* switch as conducting from the same level; take is read at 0.3 V, below any
* threshold of the comparator's devices. At e4 p1m falls, then p1s falls and
* p2s rises, then p2m rises; e0 is the mirror. The comparator's y[n-1] takes
* its decision on take, which must rise after p1m has fallen; latch itself
* now rises at e3, while p1m is high, so its edge bounds nothing here. No
* comparator loads take in this bench, so its gap is shorter than in the
* modulator; tb_clocks reads it with the comparator's gates on.
let g_p1m = v(p1m) - v(vss)
let g_p2m = v(p2m) - v(vss)
let g_p1s = v(p1s) - v(vss)
let g_p2s = v(p2s) - v(vss)
let g_take = v(take) - v(vss)
let gap_memory = 1
let gap_take = 1
let n = 1
while n < 11
  let e0 = start + n * period - 3n
  let e4 = e0 + 4 * slot
  meas tran t_p2m_fall when g_p2m=0.75 fall=1 td=$&e0
  meas tran t_p2s_fall when g_p2s=0.75 fall=1 td=$&e0
  meas tran t_p1s_rise when g_p1s=0.75 rise=1 td=$&e0
  meas tran t_p1m_rise when g_p1m=0.75 rise=1 td=$&e0
  meas tran t_p1m_fall when g_p1m=0.75 fall=1 td=$&e4
  meas tran t_p1s_fall when g_p1s=0.75 fall=1 td=$&e4
  meas tran t_p2s_rise when g_p2s=0.75 rise=1 td=$&e4
  meas tran t_p2m_rise when g_p2m=0.75 rise=1 td=$&e4
  meas tran t_take_rise when g_take=0.3 rise=1 td=$&e4
  let gap = min(t_p2s_fall - t_p2m_fall, t_p1s_rise - t_p2m_fall)
  let gap = min(gap, min(t_p1m_rise - t_p2s_fall, t_p1m_rise - t_p1s_rise))
  let gap = min(gap, min(t_p1s_fall - t_p1m_fall, t_p2s_rise - t_p1m_fall))
  let gap = min(gap, min(t_p2m_rise - t_p1s_fall, t_p2m_rise - t_p2s_rise))
  let gap_memory = min(gap_memory, gap)
  let gap_take = min(gap_take, t_take_rise - t_p1m_fall)
  let n = n + 1
end
let gap_least = min(gap_memory, gap_take)
let gap_ns = gap_least * 1e9
let gap_memory_ns = gap_memory * 1e9
let gap_take_ns = gap_take * 1e9
echo "min_gap_ns = $&gap_ns"
echo "gap_memory_ns = $&gap_memory_ns"
echo "gap_take_ns = $&gap_take_ns"

* the kick against A's memory edges in clock 8
* Its share left where p1m opens A1 (1 for all of it) and where p2m closes A2
* (0 for none), and the edges' delays after e4.
let e4 = start + 8 * period + 4 * slot
let e4_early = e4 - 3n
let g_kick = v(kick) - v(vss)
meas tran t_p1m_fall when g_p1m=0.75 fall=1 td=$&e4_early
meas tran t_p1s_fall when g_p1s=0.75 fall=1 td=$&e4_early
meas tran t_p2m_rise when g_p2m=0.75 rise=1 td=$&e4_early
meas tran kick_at_p1m_fall find g_kick at=$&t_p1m_fall
meas tran kick_at_p2m_rise find g_kick at=$&t_p2m_rise
let p1m_fall_ns = (t_p1m_fall - e4) * 1e9
let p1s_fall_ns = (t_p1s_fall - e4) * 1e9
let p2m_rise_ns = (t_p2m_rise - e4) * 1e9
echo "kick_at_p1m_fall = $&kick_at_p1m_fall"
echo "kick_at_p2m_rise = $&kick_at_p2m_rise"
echo "e4 to p1m fall, p1s fall, p2m rise (ns): $&p1m_fall_ns $&p1s_fall_ns $&p2m_rise_ns"

* two-pole fit
* Clock-to-clock differences remove any held offset, and a least-squares fit
* of x[n] = a1 x[n-1] + a2 x[n-2] gives the pole pair r exp(+-j w).
let which = 1
while which < 3
  if which eq 1
    let x = res1
  else
    let x = res2
  end
  let d = x[first+1,clocks-1] - x[first,clocks-2]
  let count = length(d)
  let y0 = d[2,count-1]
  let y1 = d[1,count-2]
  let y2 = d[0,count-3]
  let s11 = mean(y1 * y1)
  let s22 = mean(y2 * y2)
  let s12 = mean(y1 * y2)
  let b1 = mean(y0 * y1)
  let b2 = mean(y0 * y2)
  let det = s11 * s22 - s12 * s12
  let a1 = (b1 * s22 - b2 * s12) / det
  let a2 = (s11 * b2 - s12 * b1) / det
  let radius = sqrt(-a2)
  let cosine = a1 / (2 * radius)
  let omega = pi / 2 - atan(cosine / sqrt(1 - cosine * cosine))
  let error = 100 * (omega / (pi / 2) - 1)
  if which eq 1
    echo "res1_peak_error_pct = $&error"
    echo "res1_pole_radius = $&radius"
  else
    echo "res2_peak_error_pct = $&error"
    echo "res2_pole_radius = $&radius"
  end
  let which = which + 1
end
let peak1 = vecmax(abs(res1))
let peak2 = vecmax(abs(res2))
echo "held copy peaks (A): resonator 1 $&peak1, resonator 2 $&peak2"
.endc

.end
