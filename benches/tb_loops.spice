eurus-if feedback loops with the clock phases held

.include $ROOT/benches/common/env.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice

* input network, as in the modulator bench
Vsignal signal 0 0
Rsignal signal signal_dc 50
Csignal signal_dc vin 100n
Rreturn 0 return_dc 50
Creturn return_dc vin_ref 100n

* phases and bits
* Bench-side levels behind 100 ohm, set by the control section: phase 1 has
* p1m and p1s high, phase 2 has p2m and p2s high. The comparator tracks, and
* the DAC bits are held, so its full-scale current is a steady differential
* input.
Vp1m p1m_source vss {vddd}
Vp1m_b p1m_b_source vss 0
Vp2m p2m_source vss 0
Vp2m_b p2m_b_source vss {vddd}
Vp1s p1s_source vss {vddd}
Vp1s_b p1s_b_source vss 0
Vp2s p2s_source vss 0
Vp2s_b p2s_b_source vss {vddd}
Rp1m p1m_source p1m 100
Rp1m_b p1m_b_source p1m_b 100
Rp2m p2m_source p2m 100
Rp2m_b p2m_b_source p2m_b 100
Rp1s p1s_source p1s 100
Rp1s_b p1s_b_source p1s_b 100
Rp2s p2s_source p2s 100
Rp2s_b p2s_b_source p2s_b 100
Rlatch latch vss 100
Rlatch_b vddd latch_b 100
Ry1 vddd y1 100
Ry1_b y1_b vss 100
Ry2 vddd y2 100
Ry2_b y2_b vss 100

* modulator without its clock generator
Xbias vdd vss ib_r1_0 ib_r1_1 ib_r1_2 ib_r2_0 ib_r2_1 ib_r2_2 isnk_d1 isrc_d1 isnk_d2 isrc_d2
+ isnk_c isrc_c isnk_b bias
Xbuffer vin vin_ref a_p a_n p1s p1s_b vdd vss isnk_b buffer
Xres1 a_p a_n c_p c_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b ib_r1_0 ib_r1_1 ib_r1_2 vdd vss
+ resonator1
Xres2 c_p c_n q_p q_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b ib_r2_0 ib_r2_1 ib_r2_2 vdd vss
+ resonator2
Xcomparator q_p q_n latch latch_b latch latch latch_b p1s p1s_b cy1 cy1_b cy2 cy2_b bs isnk_c isrc_c vdd vss comparator
* DAC outputs crossed, as in the top level
Xdac y1 y1_b y2 y2_b p1s p1s_b a_n a_p c_n c_p isnk_d1 isrc_d1 isnk_d2 isrc_d2 vdd vss dac
Cbs bs vss 10f

* held gates
* A holding cell's gates are tied to its held value through 1 ohm and 1 GH,
* which fixes the operating point and leaves the gate on its own capacitance
* from a few hertz up. A sampling cell's tie is opened (1e15 ohm). The held
* value is the common mode that the cell took when it last sampled, found by
* iterating the two phases below.
.subckt hold_tie gate_p gate_n held vss
Rp held tie_p 1e15
Lp tie_p gate_p 1G
Rn held tie_n 1e15
Ln tie_n gate_n 1G
Bcm cm 0 V = (v(gate_p) + v(gate_n)) / 2 - v(vss)
.ends
Vheld_r1_a1 held_r1_a1 vss 0.8
Vheld_r1_a2 held_r1_a2 vss 0.8
Vheld_r1_b1 held_r1_b1 vss 0.8
Vheld_r1_b2 held_r1_b2 vss 0.8
Vheld_r2_a1 held_r2_a1 vss 0.8
Vheld_r2_a2 held_r2_a2 vss 0.8
Vheld_r2_b1 held_r2_b1 vss 0.8
Vheld_r2_b2 held_r2_b2 vss 0.8
Xtie_r1_a1 xres1.ga1_p xres1.ga1_n held_r1_a1 vss hold_tie
Xtie_r1_a2 xres1.ga2_p xres1.ga2_n held_r1_a2 vss hold_tie
Xtie_r1_b1 xres1.gb1_p xres1.gb1_n held_r1_b1 vss hold_tie
Xtie_r1_b2 xres1.gb2_p xres1.gb2_n held_r1_b2 vss hold_tie
Xtie_r2_a1 xres2.ga1_p xres2.ga1_n held_r2_a1 vss hold_tie
Xtie_r2_a2 xres2.ga2_p xres2.ga2_n held_r2_a2 vss hold_tie
Xtie_r2_b1 xres2.gb1_p xres2.gb1_n held_r2_b1 vss hold_tie
Xtie_r2_b2 xres2.gb2_p xres2.gb2_n held_r2_b2 vss hold_tie

* loop probes
* Every loop is read by Blackman's impedance formula, because the leaf cells
* cannot be cut from a bench. A test current goes into a node of the loop, and
* the impedance there is taken with a second node of the loop held by 1 F
* (loop dead) and free (loop alive). The return ratio is then
* T = Z_dead / Z_alive - 1 at an unchanged operating point.
*   reg    memory drain x, held at the regulation stage's output f (p side,
*          the n side is its mirror)
*   diode  memory gates, driven differentially, held at the memory drains x
*   cmfb   vcm, held at the CMFB mirror gate (sense)
*   buffer conveyor input in_p, held at the regulation amplifier's output
*   bias   top of R_REF, held at the error amplifier's output
*   copy_source
*          output of each buffer that drives the copies' PMOS source gates
*          in resonator 1's mirror, held at the buffer's inverting gate; the
*          feedback wire between them (a metal resistor) is opened for AC
*          while the loop is dead, so the hold nulls the gate exactly
.subckt probe port hold vss
Itest vss port dc 0 ac 0
Rhold hold short 1e12
Chold short vss 1
Esense sense 0 port vss 1
.ends
.subckt cell_probes x_p x_n f_p gate_p gate_n vcm sense vss
Xreg_p x_p f_p vss probe
Xdiode_p gate_p x_p vss probe
Xdiode_n gate_n x_n vss probe
Xcmfb vcm sense vss probe
.ends
Xpr_r1_a1 xres1.xa1.xp xres1.xa1.xn xres1.xa1.fp xres1.ga1_p xres1.ga1_n xres1.vcm_a1
+ xres1.xa1.sense vss cell_probes
Xpr_r1_a2 xres1.xa2.xp xres1.xa2.xn xres1.xa2.fp xres1.ga2_p xres1.ga2_n xres1.vcm_a2
+ xres1.xa2.sense vss cell_probes
Xpr_r1_b1 xres1.xb1.xp xres1.xb1.xn xres1.xb1.fp xres1.gb1_p xres1.gb1_n xres1.vcm_b1
+ xres1.xb1.sense vss cell_probes
Xpr_r1_b2 xres1.xb2.xp xres1.xb2.xn xres1.xb2.fp xres1.gb2_p xres1.gb2_n xres1.vcm_b2
+ xres1.xb2.sense vss cell_probes
Xpr_r2_a1 xres2.xa1.xp xres2.xa1.xn xres2.xa1.fp xres2.ga1_p xres2.ga1_n xres2.vcm_a1
+ xres2.xa1.sense vss cell_probes
Xpr_r2_a2 xres2.xa2.xp xres2.xa2.xn xres2.xa2.fp xres2.ga2_p xres2.ga2_n xres2.vcm_a2
+ xres2.xa2.sense vss cell_probes
Xpr_r2_b1 xres2.xb1.xp xres2.xb1.xn xres2.xb1.fp xres2.gb1_p xres2.gb1_n xres2.vcm_b1
+ xres2.xb1.sense vss cell_probes
Xpr_r2_b2 xres2.xb2.xp xres2.xb2.xn xres2.xb2.fp xres2.gb2_p xres2.gb2_n xres2.vcm_b2
+ xres2.xb2.sense vss cell_probes
Xpr_buffer_p xbuffer.in_p xbuffer.reg_p vss probe
Xpr_bias xbias.sense xbias.amp_out vss probe
Xpr_copy_source_a xres1.xm.vcms_a xres1.xm.fb_a vss probe
Xpr_copy_source_b xres1.xm.vcms_b xres1.xm.fb_b vss probe

* Direct Newton does not converge on this circuit, and source stepping
* reaches the operating point in about half the iterations of gmin stepping.
.options gminsteps=0

.control
set num_threads=1

* figures kept across analyses
* Every analysis opens a new plot, so whatever must outlive one lives in the
* constants plot. least holds the least margin of each group: 0 regulation
* while sampling, 1 regulation while holding, 2 CMFB while sampling, 3 CMFB
* while holding, 4 memory diode connection, 5 buffer, 6 bias, 7 to 10
* regulation of A1, A2, B1, B2 over both phases, 11 and 12 CMFB while
* sampling and holding with the other cell's CMFB on the node held, 13 the
* buffers of the copies' source gates.
* A loop whose return ratio stays below unity has no crossover and keeps
* 1000 here, and its margin prints as 180.
setplot const
let least = vector(14) * 0 + 1000
let base = vector(4)
let gain = vector(16)
let level = @vp1m[dc]
set vd = "$&level"
set delta = 2e-3

* first operating point, every holding gate at its resonator's J reference
foreach c r1_a2 r1_b1 r2_a2 r2_b1
  alter r.xtie_{$c}.rp = 1
  alter r.xtie_{$c}.rn = 1
end
op
let vr1 = v(xres1.vref) - v(vss)
let vr2 = v(xres2.vref) - v(vss)
foreach c a1 a2 b1 b2
  alter vheld_r1_{$c} = $&vr1
  alter vheld_r2_{$c} = $&vr2
end

* clocks
* Each cell holds the common mode that it sampled in the phase before. Three
* clocks settle the held values, and the fourth is measured: the change of
* the held values in it, the common-mode gain from a 2 mV step of each held
* value to each sampling cell, and every loop.
set count = 0
foreach ph 1 2 1 2 1 2 1 2
  if $ph = 1
    set sampling = ( a1 b2 )
    set holding = ( a2 b1 )
    set high = ( vp1m vp1s vp2m_b vp2s_b )
    set low = ( vp1m_b vp1s_b vp2m vp2s )
  else
    set sampling = ( a2 b1 )
    set holding = ( a1 b2 )
    set high = ( vp2m vp2s vp1m_b vp1s_b )
    set low = ( vp2m_b vp2s_b vp1m vp1s )
  end
  foreach source $high
    alter $source = $vd
  end
  foreach source $low
    alter $source = 0
  end
  foreach r r1 r2
    foreach c $sampling
      alter r.xtie_{$r}_{$c}.rp = 1e15
      alter r.xtie_{$r}_{$c}.rn = 1e15
    end
    foreach c $holding
      alter r.xtie_{$r}_{$c}.rp = 1
      alter r.xtie_{$r}_{$c}.rn = 1
    end
  end
  op
  let next = $count + 1
  set count = "$&next"
  set step = 0
  let k = 0
  foreach r r1 r2
    foreach c $sampling
      let held = @vheld_{$r}_{$c}[dc]
      let now = v(xtie_{$r}_{$c}.cm)
      let change = abs(now - held)
      if change gt $step
        set step = "$&change"
      end
      let base[k] = now
      let k = k + 1
      alter vheld_{$r}_{$c} = $&now
    end
  end

  if $count gt 6
    let step_uv = $step * 1e6
    echo "held common-mode change in the last clock, phase $ph: $&step_uv uV"

    * common-mode gain from each held cell to each sampling cell
    * gain[8 r + 4 (phase - 1) + 2 sampling + holding], in the order of the
    * cell lists above. Both resonators take their step together, except B1
    * in phase 1, whose k3 copy reaches resonator 2.
    set h_index = 0
    foreach h $holding
      set steps = ( both )
      strcmp differ $h b1
      if $differ = 0
        if $ph = 1
          set steps = ( r1 r2 )
        end
      end
      foreach step_set $steps
        set resonators = ( $step_set )
        strcmp differ $step_set both
        if $differ = 0
          set resonators = ( r1 r2 )
        end
        foreach r $resonators
          let moved = @vheld_{$r}_{$h}[dc] + $delta
          alter vheld_{$r}_{$h} = $&moved
        end
        op
        foreach r $resonators
          set r_index = 0
          strcmp differ $r r2
          if $differ = 0
            set r_index = 1
          end
          set c_index = 0
          foreach c $sampling
            let k = 8 * $r_index + 4 * ($ph - 1) + 2 * $c_index + $h_index
            let gain[k] = (v(xtie_{$r}_{$c}.cm) - base[2 * $r_index + $c_index]) / $delta
            let next = $c_index + 1
            set c_index = "$&next"
          end
          let restored = @vheld_{$r}_{$h}[dc] - $delta
          alter vheld_{$r}_{$h} = $&restored
        end
      end
      let next = $h_index + 1
      set h_index = "$&next"
    end

    * loops
    * Loops that cannot reach each other in this phase share a pair of runs.
    * The regulation and diode loops of the four integrators meet only
    * through the copies' cascode gates. A CMFB reaches the other integrator
    * through the PMOS sources of its cell's copies, and resonator 1's B
    * reaches resonator 2's A through k3 in phase 1, so the CMFB loops run as
    * the A pair and the B pair of both resonators. The buffer feeds A of
    * resonator 1 and the bias feeds everything, so they run alone.
    foreach slot reg_sample reg_hold cmfb_sample_a cmfb_sample_b cmfb_hold_a cmfb_hold_b cmfb_alone_sample_a cmfb_alone_sample_b cmfb_alone_hold_a cmfb_alone_hold_b diode buffer bias copy_source
      set probes = ( )
      set cells = ( $sampling )
      set kind = reg_p
      set group = 0
      strcmp differ $slot reg_hold
      if $differ = 0
        set cells = ( $holding )
        set group = 1
      end
      strcmp differ $slot cmfb_sample_a
      if $differ = 0
        set cells = $sampling[1]
        set kind = cmfb
        set group = 2
      end
      strcmp differ $slot cmfb_sample_b
      if $differ = 0
        set cells = $sampling[2]
        set kind = cmfb
        set group = 2
      end
      strcmp differ $slot cmfb_hold_a
      if $differ = 0
        set cells = $holding[1]
        set kind = cmfb
        set group = 3
      end
      strcmp differ $slot cmfb_hold_b
      if $differ = 0
        set cells = $holding[2]
        set kind = cmfb
        set group = 3
      end
      set partner = none
      strcmp differ $slot cmfb_alone_sample_a
      if $differ = 0
        set cells = $sampling[1]
        set partner = $holding[1]
        set kind = cmfb
        set group = 11
      end
      strcmp differ $slot cmfb_alone_sample_b
      if $differ = 0
        set cells = $sampling[2]
        set partner = $holding[2]
        set kind = cmfb
        set group = 11
      end
      strcmp differ $slot cmfb_alone_hold_a
      if $differ = 0
        set cells = $holding[1]
        set partner = $sampling[1]
        set kind = cmfb
        set group = 12
      end
      strcmp differ $slot cmfb_alone_hold_b
      if $differ = 0
        set cells = $holding[2]
        set partner = $sampling[2]
        set kind = cmfb
        set group = 12
      end
      strcmp differ $slot diode
      if $differ = 0
        set kind = diode_p
        set group = 4
      end
      set extras = ( )
      foreach r r1 r2
        foreach c $cells
          set probes = ( $probes xpr_{$r}_{$c}.x{$kind} )
          set extra = 10
          strcmp differ $c a1
          if $differ = 0
            set extra = 7
          end
          strcmp differ $c a2
          if $differ = 0
            set extra = 8
          end
          strcmp differ $c b1
          if $differ = 0
            set extra = 9
          end
          set extras = ( $extras $extra )
        end
      end
      set differential = 0
      if $group = 4
        set differential = 1
        set probes = ( )
        foreach r r1 r2
          foreach c $cells
            set probes = ( $probes xpr_{$r}_{$c} )
          end
        end
      end
      strcmp differ $slot buffer
      if $differ = 0
        set probes = ( xpr_buffer_p )
        set group = 5
      end
      strcmp differ $slot bias
      if $differ = 0
        set probes = ( xpr_bias )
        set group = 6
        if $ph = 2
          set probes = ( )
        end
      end
      set wires = ( )
      strcmp differ $slot copy_source
      if $differ = 0
        set probes = ( xpr_copy_source_a xpr_copy_source_b )
        set wires = ( r.xres1.xm.rfba r.xres1.xm.rfbb )
        set group = 13
      end

      * loops dead, then alive
      * A memory diode connection is driven differentially, because a test
      * current on one side alone would also drive the CMFB loops. Two CMFB
      * loops share each node, and each is also read with the other one held,
      * which is where its return ratio is largest.
      strcmp differ $partner none
      if $differ ne 0
        alter r.xpr_r1_{$partner}.xcmfb.rhold = 1
        alter r.xpr_r2_{$partner}.xcmfb.rhold = 1
      end
      foreach probe $probes
        if $differential = 1
          alter @i.{$probe}.xdiode_p.itest[acmag] = 1
          alter @i.{$probe}.xdiode_n.itest[acmag] = 1
          alter @i.{$probe}.xdiode_n.itest[acphase] = 180
          alter r.{$probe}.xdiode_p.rhold = 1
          alter r.{$probe}.xdiode_n.rhold = 1
        else
          alter @i.{$probe}.itest[acmag] = 1
          alter r.{$probe}.rhold = 1
        end
      end
      foreach wire $wires
        alter $wire ac = 1e12
      end
      ac dec 12 10k 1g
      set dead = $curplot
      foreach wire $wires
        let wire_r = @{$wire}[resistance]
        alter $wire ac = $&wire_r
      end
      foreach probe $probes
        if $differential = 1
          alter r.{$probe}.xdiode_p.rhold = 1e12
          alter r.{$probe}.xdiode_n.rhold = 1e12
        else
          alter r.{$probe}.rhold = 1e12
        end
      end
      ac dec 12 10k 1g
      set alive = $curplot
      strcmp differ $partner none
      if $differ ne 0
        alter r.xpr_r1_{$partner}.xcmfb.rhold = 1e12
        alter r.xpr_r2_{$partner}.xcmfb.rhold = 1e12
      end
      foreach probe $probes
        if $differential = 1
          alter @i.{$probe}.xdiode_p.itest[acmag] = 0
          alter @i.{$probe}.xdiode_n.itest[acmag] = 0
        else
          alter @i.{$probe}.itest[acmag] = 0
        end
      end

      * margin at every 0 dB crossing, the least one kept
      * The margin is the angle between T and -1 where |T| crosses unity.
      let position = 1
      foreach probe $probes
        if $differential = 1
          let dead_v = {$dead}.v({$probe}.xdiode_p.sense) - {$dead}.v({$probe}.xdiode_n.sense)
          let alive_v = v({$probe}.xdiode_p.sense) - v({$probe}.xdiode_n.sense)
        else
          let dead_v = {$dead}.v({$probe}.sense)
          let alive_v = v({$probe}.sense)
        end
        let t = dead_v / alive_v - 1
        let g = db(t)
        let phase = 180 / pi * cph(t)
        let f = real(frequency)
        let n = length(g)
        let up = g gt 0
        let cross = abs(up[1,n-1] - up[0,n-2])
        let g0 = g[0,n-2]
        let g1 = g[1,n-1]
        let w = cross * g0 / (g0 - g1 + 1e-30)
        let pm_at = 180 + phase[0,n-2] + w * (phase[1,n-1] - phase[0,n-2])
        let pm_at = 180 - abs(pm_at - 180 - 360 * floor(pm_at / 360))
        let crossings = mean(cross) * (n - 1)
        let pm = vecmin(cross * pm_at + (1 - cross) * 1000)
        let fc = vecmax(cross * f[0,n-2] * (f[1,n-1] / f[0,n-2]) ^ w) / 1e6
        let dc_gain = g[0]
        if crossings = 0
          if g[n-1] gt 0
            let pm = -1000
          end
        end
        echo "phase $ph, $slot, $probe: $&pm deg at $&fc MHz, dc gain $&dc_gain dB"
        if pm lt least[$group]
          let least[$group] = pm
        end
        if $group lt 2
          let extra = $extras[$&position]
          if pm lt least[extra]
            let least[extra] = pm
          end
        end
        let position = position + 1
      end
      destroy $dead $alive
    end
  end
end
* common-mode gain per clock
* The pair gain is the product of the two phases' gains around A1-A2 (or
* B1-B2). The radius is the largest eigenvalue of the map of one whole clock
* on the held pair (A2, B1), which adds the copies between A and B.
setplot const
let cm_loop_gain = 0
let cm_loop_radius = 0
foreach r 0 1
  foreach k 0 1 2 3 4 5 6 7
    let g{$k} = gain[8 * $r + $k]
  end
  echo "resonator index $r, phase 1 gains: A1 from A2 $&g0, A1 from B1 $&g1, B2 from A2 $&g2, B2 from B1 $&g3"
  echo "resonator index $r, phase 2 gains: A2 from A1 $&g4, A2 from B2 $&g5, B1 from A1 $&g6, B1 from B2 $&g7"
  let pair_a = abs(g0 * g4)
  let pair_b = abs(g3 * g7)
  let m11 = g4 * g0 + g5 * g2
  let m12 = g4 * g1 + g5 * g3
  let m21 = g6 * g0 + g7 * g2
  let m22 = g6 * g1 + g7 * g3
  let trace = m11 + m22
  let det = m11 * m22 - m12 * m21
  let disc = trace * trace - 4 * det
  if disc lt 0
    let radius = sqrt(det)
  else
    let radius = (abs(trace) + sqrt(disc)) / 2
  end
  echo "resonator index $r: pair gain A $&pair_a, pair gain B $&pair_b, radius $&radius"
  if pair_a gt cm_loop_gain
    let cm_loop_gain = pair_a
  end
  if pair_b gt cm_loop_gain
    let cm_loop_gain = pair_b
  end
  if radius gt cm_loop_radius
    let cm_loop_radius = radius
  end
end

* figures
* Copies k1 and k3 hang on B1's cascode gate and k2 on A1's, so each copy
* is regulated by its cell's loop and takes that loop's margin.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  if least[$k] gt 999
    let least[$k] = 180
  end
end
let cmfb_sample = least[2]
if least[11] lt cmfb_sample
  let cmfb_sample = least[11]
end
let cmfb_hold = least[3]
if least[12] lt cmfb_hold
  let cmfb_hold = least[12]
end
let cmfb_pm = cmfb_sample
if cmfb_hold lt cmfb_pm
  let cmfb_pm = cmfb_hold
end
let reg_pm = least[0]
if least[1] lt reg_pm
  let reg_pm = least[1]
end
let loop_pm = reg_pm
foreach k 4 5 6 13
  if least[$k] lt loop_pm
    let loop_pm = least[$k]
  end
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let least{$k} = least[$k]
end
echo "cmfb_pm_deg = $&cmfb_pm"
echo "loop_pm_deg = $&loop_pm"
echo "cm_loop_gain = $&cm_loop_gain"
echo "cm_loop_radius = $&cm_loop_radius"
echo "pm_memcell_reg_deg = $&reg_pm"
echo "pm_memcell_reg_sample_deg = $&least0"
echo "pm_memcell_reg_hold_deg = $&least1"
echo "pm_memcell_reg_a1_deg = $&least7"
echo "pm_memcell_reg_a2_deg = $&least8"
echo "pm_memcell_reg_b1_deg = $&least9"
echo "pm_memcell_reg_b2_deg = $&least10"
echo "pm_memcell_diode_deg = $&least4"
echo "pm_copy_k1_deg = $&least9"
echo "pm_copy_k2_deg = $&least7"
echo "pm_copy_k3_deg = $&least9"
echo "pm_cmfb_sample_deg = $&cmfb_sample"
echo "pm_cmfb_hold_deg = $&cmfb_hold"
echo "pm_cmfb_shared_sample_deg = $&least2"
echo "pm_cmfb_shared_hold_deg = $&least3"
echo "pm_buffer_deg = $&least5"
echo "pm_bias_deg = $&least6"
echo "pm_copy_source_deg = $&least13"
.endc

.end
