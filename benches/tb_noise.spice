eurus-if sampled noise at every sampling node, estimated from .noise

.include $ROOT/benches/common/env.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice

* input network, as in the modulator bench
* Vsignal carries the unit AC that .noise asks for, and nothing else.
Vsignal signal 0 dc 0 ac 1
Rsignal signal signal_dc 50
Csignal signal_dc vin 100n
Rreturn 0 return_dc 50
Creturn return_dc vin_ref 100n

* phases and bits
* Bench-side levels behind 100 ohm, as in tb_loops: phase 1 has p1m and p1s
* high, phase 2 has p2m and p2s high. The comparator tracks, and the DAC bits
* are held, so its full-scale current is a steady differential input.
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
* DAC outputs crossed, as in the top level
Xcomparator q_p q_n latch latch_b latch latch latch_b p1s p1s_b cy1 cy1_b cy2 cy2_b bs isnk_c isrc_c vdd vss comparator
Xdac y1 y1_b y2 y2_b p1s p1s_b a_n a_p c_n c_p isnk_d1 isrc_d1 isnk_d2 isrc_d2 vdd vss dac
Cbs bs vss 10f

* held gates
* As in tb_loops: a holding cell's gates are tied to the common mode it held
* through 1 ohm and 1 GH, which fixes the operating point and leaves the gate
* on its own capacitance above a few hertz. A sampling cell's tie is opened.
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

* Direct Newton does not converge on this circuit, and source stepping
* reaches the operating point in about half the iterations of gmin stepping.
.options gminsteps=0

.control
set num_threads=1

* sweep
set points = 20
set fstart = 1k
set fstop = 20g

* devices by group
* The noise vectors are named by instance and kit model, so every group is a
* list of instance.model.
set n18 = msky130_fd_pr__nfet_01v8
set n18l = msky130_fd_pr__nfet_01v8_lvt
set p18l = msky130_fd_pr__pfet_01v8_lvt
set n33 = msky130_fd_pr__nfet_03v3_nvt
set memory = ( xmmp.$n18 xmmn.$n18 )
set bias_source = ( xmp1p.$p18l xmp1n.$p18l xmp2p.$p18l xmp2n.$p18l )
set regulation = ( xmcp.$n18l xmcn.$n18l xmap.$n18l xman.$n18l xmbp.$p18l xmbn.$p18l )
set regulation = ( $regulation xmfp.$p18l xmfn.$p18l xmsp.$n18 xmsn.$n18 )
set cmfb = ( xmcmp.$n18 xmcmn.$n18 xmcmt.$n18 xmcms.$p18l xmcmm.$p18l xmcmd.$p18l )
set switch = ( xmwp.$n33 xmwn.$n33 xmdp.$n33 xmdn.$n33 )
set cell = ( $memory $bias_source $regulation $cmfb $switch )
* A steering switch that carries a copy's current reads NaN channel noise in
* the kit's nfet_03v3_nvt model, while the total stays the sum of the other
* devices, so the copies' switches are left to the rest.
set k1 = ( xmk1pa.$n18 xmk1pb.$n18 xmk1na.$n18 xmk1nb.$n18 xmk1pca.$n18l xmk1pcb.$n18l )
set k1 = ( $k1 xmk1nca.$n18l xmk1ncb.$n18l xmk1pp.$p18l xmk1np.$p18l xmk1pq.$p18l xmk1nq.$p18l )
set k2 = ( xmk2pa.$n18 xmk2na.$n18 xmk2pc.$n18l xmk2nc.$n18l xmk2pp.$p18l xmk2np.$p18l )
set k2 = ( $k2 xmk2pq.$p18l xmk2nq.$p18l )
set k3 = ( xmk3p.$n18 xmk3n.$n18 xmk3pc.$n18l xmk3nc.$n18l xmk3pp.$p18l xmk3np.$p18l )
set k3 = ( $k3 xmk3pq.$p18l xmk3nq.$p18l )
* The buffers of the copies' source gates in resonator 1's mirror count with
* the copies they drive (vcm_a's with k2, vcm_b's with k1 and k3), and each
* node also prints their share on its own.
set drive_a = ( xmbat.$n18 xmbai.$n18l xmbaf.$n18l xmbad.$p18l xmbam.$p18l )
set drive_b = ( xmbbt.$n18 xmbbi.$n18l xmbbf.$n18l xmbbd.$p18l xmbbm.$p18l )
set buffer = ( xmpd.$p18l xmpdc.$p18l xmpy.$p18l xmpyc.$p18l xmpu1.$p18l xmpu2.$p18l xmpu3.$p18l )
set buffer = ( $buffer xmpu1c.$p18l xmpu2c.$p18l xmpu3c.$p18l xmlp.$p18l xmln.$p18l )
set buffer = ( $buffer xmxp1.$p18l xmxp2.$p18l xmxp3.$p18l xmxp1c.$p18l xmxp2c.$p18l xmxp3c.$p18l )
set buffer = ( $buffer xmxn1.$p18l xmxn2.$p18l xmxn3.$p18l xmxn1c.$p18l xmxn2c.$p18l xmxn3c.$p18l )
set buffer = ( $buffer xmnyc.$n18 xmny.$n18 xmdump.$n18 xmbp1.$n18 xmbp2.$n18 xmbp3.$n18 )
set buffer = ( $buffer xmbp1c.$n18 xmbp2c.$n18 xmbp3c.$n18 xmbn1.$n18 xmbn2.$n18 xmbn3.$n18 )
set buffer = ( $buffer xmbn1c.$n18 xmbn2c.$n18 xmbn3c.$n18 xmap.$n18l xman.$n18l xmcp.$n18l )
set buffer = ( $buffer xmcn.$n18l xmsp.$n33 xmdp.$n33 xmsn.$n33 xmdn.$n33 )
set buffer_r = ( xrpd xrny xrinp xrinp2 xrinn xrinn2 )
set dac1 = ( xmp1r.$p18l xmp1rc.$p18l xmp1o.$p18l xmp1oc.$p18l xmn1r.$n18 xmn1rc.$n18 )
set dac1 = ( $dac1 xmn1o.$n18 xmn1oc.$n18 xms1a.$n33 xms1b.$n33 xms1c.$n33 xms1d.$n33 )
set dac1 = ( $dac1 xms1e.$n33 xms1f.$n33 xms1g.$n33 xms1h.$n33 )
set dac1_r = ( xr1p xr1n )
set dac2 = ( xmp2r.$p18l xmp2r_1.$p18l xmp2r_2.$p18l xmp2r_3.$p18l xmp2rc.$p18l )
set dac2 = ( $dac2 xmp2rc_1.$p18l xmp2rc_2.$p18l xmp2rc_3.$p18l xmp2o.$p18l xmp2oc.$p18l )
set dac2 = ( $dac2 xmn2r.$n18 xmn2r_1.$n18 xmn2r_2.$n18 xmn2r_3.$n18 xmn2rc.$n18 xmn2rc_1.$n18 )
set dac2 = ( $dac2 xmn2rc_2.$n18 xmn2rc_3.$n18 xmn2o.$n18 xmn2oc.$n18 xmpd.$p18l xmnd.$n18 )
set dac2 = ( $dac2 xms2a.$n33 xms2b.$n33 xms2c.$n33 xms2d.$n33 xms2e.$n33 xms2f.$n33 )
set dac2 = ( $dac2 xms2g.$n33 xms2h.$n33 )
set dac2_r = ( xr2p xr2n )

* figures kept across analyses
* Currents are in loop units, (i_p - i_n) / 2, in which DAC out1 is I_REF
* (15 uA at typical) and the -6 dBFS tone has an amplitude of I_REF / 2.
setplot const
let level = @vp1m[dc]
set vd = "$&level"
let node_power = vector(8)
let node_weight = vector(8)
let node_r2 = vector(8) * 0
let top_share = 0
let low_share = 0
let grid_change = 0
let i_ref = 0

* first operating point, every holding gate at its resonator's J reference
foreach c r1_a2 r1_b1 r2_a2 r2_b1
  alter r.xtie_{$c}.rp = 1
  alter r.xtie_{$c}.rn = 1
end
op
let vr1 = v(xres1.vref) - v(vss)
let vr2 = v(xres2.vref) - v(vss)
let const.i_ref = abs(@r.xbias.xrref.rbody[i])
foreach c a1 a2 b1 b2
  alter vheld_r1_{$c} = $&vr1
  alter vheld_r2_{$c} = $&vr2
end

* clocks
* Each cell holds the common mode that it sampled in the phase before. Three
* clocks settle the held values (the common-mode gain around a pair is about
* 0.02 a clock), and the fourth is measured.
set count = 0
set node = 0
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
  foreach r r1 r2
    foreach c $sampling
      let now = v(xtie_{$r}_{$c}.cm)
      alter vheld_{$r}_{$c} = $&now
    end
  end

  if $count gt 6
    foreach r 1 2
      foreach c $sampling
        set partner = $holding[1]
        strcmp differ $c b2
        if $differ = 0
          set partner = b1
        end
        strcmp differ $c b1
        if $differ = 0
          set partner = b2
        end
        set path = xres{$r}.x{$c}
        set name = r{$r}_{$c}

        * gm of the memory pair, read at this operating point
        setplot const
        let gm_p = @m.{$path}.xmmp.msky130_fd_pr__nfet_01v8[gm]
        let gm_n = @m.{$path}.xmmn.msky130_fd_pr__nfet_01v8[gm]
        let gm = (gm_p + gm_n) / 2
        let gm_us = 1e6 * gm
        echo "gm_{$name}_us = $&gm_us"

        * gate noise, differential
        noise v(xres{$r}.g{$c}_p, xres{$r}.g{$c}_n) vsignal dec $points $fstart $fstop 1
        set integrated = $curplot
        setplot previous
        set spectra = $curplot

        * shares of the top decade and of the flicker region below 1 MHz
        let f = real(frequency)
        let density = onoise_spectrum * onoise_spectrum
        let n = length(f)
        let piece = (density[1,n-1] + density[0,n-2]) / 2 * (f[1,n-1] - f[0,n-2])
        let whole = mean(piece)
        let top = 100 * mean(piece * (f[0,n-2] ge 2e9)) / whole
        let low = 100 * mean(piece * (f[1,n-1] le 1e6)) / whole
        if top gt const.top_share
          let const.top_share = top
        end
        if low gt const.low_share
          let const.low_share = low
        end

        * groups, in V^2 at the gate pair
        * The copies, buffer and DAC outputs count where their steering
        * switch joins them to the node; the rest is every other device.
        setplot $integrated
        let part = vector(10) * 0
        let drive = 0
        foreach d $memory
          let part[0] = part[0] + "onoise_total.m.{$path}.{$d}"^2
        end
        foreach d $bias_source
          let part[1] = part[1] + "onoise_total.m.{$path}.{$d}"^2
        end
        foreach d $regulation
          let part[2] = part[2] + "onoise_total.m.{$path}.{$d}"^2
        end
        foreach d $cmfb
          let part[3] = part[3] + "onoise_total.m.{$path}.{$d}"^2
        end
        foreach d $switch
          let part[4] = part[4] + "onoise_total.m.{$path}.{$d}"^2
        end
        foreach d $cell
          let part[5] = part[5] + "onoise_total.m.xres{$r}.x{$partner}.{$d}"^2
        end
        set weight = 1
        strcmp differ $c b1
        if $differ = 0
          set weight = 2
          foreach d $k2
            let part[6] = part[6] + "onoise_total.m.xres{$r}.xm.{$d}"^2
          end
          if $r = 1
            foreach d $drive_a
              let drive = drive + "onoise_total.m.xres1.xm.{$d}"^2
            end
          end
        end
        strcmp differ $c b2
        if $differ = 0
          set weight = 2
        end
        strcmp differ $c a1
        if $differ = 0
          foreach d $k1
            let part[6] = part[6] + "onoise_total.m.xres{$r}.xm.{$d}"^2
          end
          foreach d $drive_b
            let drive = drive + "onoise_total.m.xres1.xm.{$d}"^2
          end
          if $r = 1
            foreach d $buffer
              let part[7] = part[7] + "onoise_total.m.xbuffer.{$d}"^2
            end
            foreach d $buffer_r
              let part[7] = part[7] + "onoise_total_r.xbuffer.{$d}.rbody"^2
              let part[7] = part[7] + "onoise_total_r.xbuffer.{$d}.rhead"^2
            end
            foreach d $dac1
              let part[8] = part[8] + "onoise_total.m.xdac.{$d}"^2
            end
            foreach d $dac1_r
              let part[8] = part[8] + "onoise_total_r.xdac.{$d}.rbody"^2
              let part[8] = part[8] + "onoise_total_r.xdac.{$d}.rhead"^2
            end
          else
            * resonator 1's output copy feeds this node
            foreach d $k3
              let part[6] = part[6] + "onoise_total.m.xres1.xm.{$d}"^2
            end
            foreach d $dac2
              let part[8] = part[8] + "onoise_total.m.xdac.{$d}"^2
            end
            foreach d $dac2_r
              let part[8] = part[8] + "onoise_total_r.xdac.{$d}.rbody"^2
              let part[8] = part[8] + "onoise_total_r.xdac.{$d}.rhead"^2
            end
          end
        end
        let part[6] = part[6] + drive
        let total = onoise_total^2
        let part[9] = total - mean(part) * 10

        * sampled current, loop units
        let scale = 1e9 * const.gm / 2
        let node_na = scale * sqrt(total)
        let groups = scale * sqrt(abs(part)) * (2 * (part ge 0) - 1)
        echo "noise_{$name}_na = $&node_na"
        let drive_na = scale * sqrt(drive)
        echo "noise_{$name}_copy_drive_na = $&drive_na"
        set index = 0
        foreach g memory source regulation cmfb switch partner copies buffer dac rest
          let value = groups[$index]
          echo "noise_{$name}_{$g}_na = $&value"
          let next = $index + 1
          set index = "$&next"
        end
        let power = (const.gm / 2)^2 * total
        let const.node_power[$node] = power
        let const.node_weight[$node] = $weight
        if $r = 2
          let const.node_r2[$node] = 1
        end

        * grid check on the first node, at twice the points
        if $node = 0
          let dense_points = 2 * $points
          set dense = "$&dense_points"
          noise v(xres{$r}.g{$c}_p, xres{$r}.g{$c}_n) vsignal dec $dense $fstart $fstop
          set dense_integrated = $curplot
          setplot previous
          set dense_spectra = $curplot
          let const.grid_change = 100 * abs({$dense_integrated}.onoise_total^2 / {$integrated}.total - 1)
          destroy $dense_integrated $dense_spectra
        end

        destroy $integrated $spectra
        let next = $node + 1
        set node = "$&next"
      end
    end
  end
end

* in-band noise referred to the input
* Sampled noise is white over 0 to fs/2, so 2 BW / fs of it lands in the
* 10 kHz band. B nodes count twice (|1 - z^-1|^2 / k2^2 at fs/4), and
* resonator 2's nodes are divided in power by (0.125 |H1|)^2. Resonator 1's
* gain |H1| = 1 / |1 + z^-2| is averaged in power over the band, which puts it
* sqrt(3) above its value at the band edges.
setplot const
let fs = 6.67e6
let band = 10e3
let fraction = 2 * band / fs
let edge = 2 * sin(2 * pi * (band / 2) / fs)
let gain_r2 = 0.125 * sqrt(3) / edge
let gain_r2_edge = 0.125 / edge
let r1_sum = 0
let r2_sum = 0
foreach k 0 1 2 3 4 5 6 7
  if node_r2[$k] = 1
    let r2_sum = r2_sum + node_weight[$k] * node_power[$k]
  else
    let r1_sum = r1_sum + node_weight[$k] * node_power[$k]
  end
end
let inband = fraction * (r1_sum + r2_sum / gain_r2^2)
let inband_edge = fraction * (r1_sum + r2_sum / gain_r2_edge^2)
let tone = i_ref / 2
let signal = tone^2 / 2
let inband_na = 1e9 * sqrt(inband)
let r1_inband_na = 1e9 * sqrt(fraction * r1_sum)
let r2_inband_na = 1e9 * sqrt(fraction * r2_sum) / gain_r2
let snr = 10 * log10(signal / inband)
let snr_edge = 10 * log10(signal / inband_edge)
let snr_r1 = 10 * log10(signal / (fraction * r1_sum))
let tone_ua = 1e6 * tone
echo "tone_ua = $&tone_ua"
echo "noise_inband_na = $&inband_na"
echo "noise_inband_r1_na = $&r1_inband_na"
echo "noise_inband_r2_na = $&r2_inband_na"
echo "gain_r2 = $&gain_r2"
echo "snr_m6dbfs_db = $&snr"
echo "snr_m6dbfs_r2_edge_db = $&snr_edge"
echo "snr_m6dbfs_r1_only_db = $&snr_r1"
echo "noise_grid_change_pct = $&grid_change"
echo "noise_top_decade_pct = $&top_share"
echo "noise_below_1mhz_pct = $&low_share"
rusage time
.endc

.end
