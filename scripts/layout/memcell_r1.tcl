# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   scripts/layout/memcell_r1.tcl CELL CMIM_W CCAS_W
# writes build/layout/CELL.gds

lassign [lrange $argv end-2 end] cell cmim_w ccas_w
file mkdir build/layout
load $cell
snap internal
box values 0 0 0 0

# geometry in um on the 5 nm grid
proc u {x} {return [expr {int(round($x / 0.005))}]}
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc at {x y hw hh} {
    box values [u [expr {$x - $hw}]] [u [expr {$y - $hh}]] [u [expr {$x + $hw}]] [u [expr {$y + $hh}]]
}
proc via1 {x y} {at $x $y 0.13 0.13; sky130::via1_draw}
proc via2 {x y} {at $x $y 0.15 0.15; sky130::via2_draw}
proc via3 {x y} {at $x $y 0.16 0.16; sky130::via3_draw}

# Devices, from the schematic: name, kit device, finger width, length, fingers,
# row (n below the channel, p above), drain, gate, source. The n half is the p
# half mirrored about the cell's axis; the sense and common-mode devices sit on it.
# The CMFB's tail (MCMT, 30/2) is drawn as two 15/2 halves, one in each half.
set half_n {
    MW nfet_03v3_nvt 2 0.5 1 io phi gate
    MD nfet_03v3_nvt 1 0.5 1 gate phi_b gate
    MS nfet_01v8 9.6 2 1 cascode vbn vss
    MT nfet_01v8 15 2 1 vcm vbn vss
    MA nfet_01v8_lvt 12 1 1 f x vss
    MC nfet_01v8_lvt 10 0.5 6 io cascode x
}
set half_p {
    MF pfet_01v8_lvt 9.6 0.5 1 cascode vbf f
    MB pfet_01v8_lvt 19.2 2 1 f vbp vdd
    MP1 pfet_01v8_lvt 12 2 8 sp vcm vdd
    MP2 pfet_01v8_lvt 12 1 16 io vbpc sp
}
# The centre of the n row, left to right: the two memory devices split into
# two-finger halves in a common centroid (P N . . N P) about the two CMFB sense
# replicas, which share the axis, and a shorted dummy at each end, so that
# every matched finger has a neighbour of the same length on both sides.
set mid_n {
    MDL nfet_01v8 10 4 1 vss vss vss
    MMPA nfet_01v8 10 4 2 xp gate_p vss
    MMNA nfet_01v8 10 4 2 xn gate_n vss
    MCMP nfet_01v8 5 4 1 sense io_p vss
    MCMN nfet_01v8 5 4 1 sense io_n vss
    MMNB nfet_01v8 10 4 2 xn gate_n vss
    MMPB nfet_01v8 10 4 2 xp gate_p vss
    MDR nfet_01v8 10 4 1 vss vss vss
}
set mid_p {
    MCMS pfet_01v8_lvt 24 2 1 sense sense vdd
    MCMM pfet_01v8_lvt 24 2 1 vcm sense vdd
    MCMD pfet_01v8_lvt 6 2 1 vcm vcm vdd
}
set shared {vss vdd vcm vbn vbp vbpc vbf phi phi_b sense io_p io_n vref}
proc net {name side} {
    global shared
    if {[lsearch $shared $name] >= 0} {return $name}
    if {$name eq "sp"} {return sp$side}
    return ${name}_$side
}
proc netx {name side} {
    # inner nets keep the schematic's names: xp, fp, spp and their n twins
    if {$name in {x f sp}} {return $name$side}
    return [net $name $side]
}

# Channel tracks on metal 2, bottom to top: nets of the n row first, shared
# nets, then nets of the p row, so that vertical metal 3 from the two rows
# meets only on the shared ones. The gate tracks sit between the vss rail and
# a vss shield track, which keeps the held gates off the phase lines (3.4 to
# 3.7 fF from phi onto each gate when the phase tracks were their neighbours).
set tracks {gate_p gate_n shield phi phi_b xp xn vbn io_p io_n cascode_p cascode_n vcm sense fp fn spp spn vbp vbpc vbf vref}
set pitch 0.8
set y_vss 0.2
for {set i 0} {$i < [llength $tracks]} {incr i} {
    set ty([lindex $tracks $i]) [expr {1.2 + $i * $pitch}]
}
set y_rail_p [expr {1.2 + [llength $tracks] * $pitch + 0.4}]
set ty(vss) $y_vss
set ty(vdd) [expr {$y_rail_p - 0.2}]

# offsets from the diffusion edge facing the channel: gate contact row, guard ring
array set gate_off {nfet 0.275 pfet 0.32 nvt 0.275}
array set ring_off {nfet 0.785 pfet 0.83 nvt 0.965}

set stubs {}
set span {}
proc stub {layer x y netname} {
    global stubs span ty
    set yt $ty($netname)
    lappend stubs [list $layer $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $netname]
    dict lappend span $netname $x
}

# One device: placed with its channel-side guard ring on the rail, fingers
# joined on metal 2 buses, gate contacts joined on metal 1, and one metal 3
# stub a terminal from its bus to its track.
proc device {name dev w l nf row cx d g s mirror} {
    global gate_off ring_off y_rail_p
    set class [expr {[string match *nvt $dev] ? "nvt" : [string range $dev 0 3]}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf $nf viagt 100 viagb 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set hw [expr {$w / 2.0}]
    if {$row eq "n"} {
        set dir -1
        set cy [expr {0 - $ring_off($class) - $hw}]
    } else {
        set dir 1
        set cy [expr {$y_rail_p + $ring_off($class) + $hw}]
    }
    set dx [expr {$cx - ($x1 + $x2) * 0.0025}]
    set dy [expr {$cy - ($y1 + $y2) * 0.0025}]
    move e [format %.3fum $dx]
    move n [format %.3fum $dy]
    set p [expr {$l + 0.29}]
    set edge [expr {$cy - $dir * $hw}]
    # gate row facing the channel
    set yg [expr {$edge - $dir * $gate_off($class)}]
    set gx [expr {$nf * $p / 2.0 - 0.165}]
    rect m1 [expr {$cx - $gx}] [expr {$yg - 0.115}] [expr {$cx + $gx}] [expr {$yg + 0.115}]
    via1 $cx $yg
    via2 $cx $yg
    stub m3 $cx $yg $g
    # drain and source columns, drain first from the left
    set cols [dict create]
    for {set i 0} {$i <= $nf} {incr i} {
        dict lappend cols [expr {$i % 2 ? $s : $d}] [expr {$cx + ($i - $nf / 2.0) * $p}]
    }
    set k 0
    set n_nets [dict size $cols]
    foreach netname [dict keys $cols] {
        if {$n_nets == 1} {
            set yb $cy
        } else {
            set yb [expr {$k == 0 ? $edge + $dir * 0.45 : $cy + $dir * $hw - $dir * 0.45}]
        }
        set xs [expr {$cx + $mirror * ($k == 0 ? -0.8 : 0.8)}]
        set xl $xs; set xr $xs
        foreach x [dict get $cols $netname] {
            via1 $x $yb
            set xl [expr {min($xl, $x)}]; set xr [expr {max($xr, $x)}]
        }
        rect m2 [expr {$xl - 0.13}] [expr {$yb - 0.2}] [expr {$xr + 0.13}] [expr {$yb + 0.2}]
        via2 $xs $yb
        stub m3 $xs $yb $netname
        incr k
    }
    return [list [expr {$x1 * 0.005 + $dx}] [expr {$x2 * 0.005 + $dx}]]
}

# rows: widths first, then the two halves mirrored about x = 0
proc row_width {devs} {
    set total 0
    foreach {name dev w l nf d g s} $devs {
        set fp [expr {$nf * ($l + 0.29) + 3.0}]
        set total [expr {$total + $fp + 2.0}]
    }
    return $total
}
proc place_row {row half mid shift} {
    global row_extent nudge
    # centre group
    set wmid [row_width $mid]
    set x [expr {-$wmid / 2.0}]
    foreach {name dev w l nf d g s} $mid {
        set fp [expr {$nf * ($l + 0.29) + 3.0}]
        set cx [expr {$x + $fp / 2.0 + 1.0}]
        device X$name $dev $w $l $nf $row [expr {$cx + $shift}] $d $g $s [expr {$cx > 0.1 ? -1 : 1}]
        set x [expr {$x + $fp + 2.0}]
    }
    # the p half to the left (outermost listed first), the n half mirrored
    set xr [expr {-$wmid / 2.0}]
    foreach {name dev w l nf d g s} [lreverse_dev $half] {
        set fp [expr {$nf * ($l + 0.29) + 3.0}]
        set cx [expr {$xr - $fp / 2.0 - 1.0 - ([dict exists $nudge $name] ? [dict get $nudge $name] : 0)}]
        device X${name}P $dev $w $l $nf $row [expr {$cx + $shift}] [netx $d p] [netx $g p] [netx $s p] 1
        device X${name}N $dev $w $l $nf $row [expr {-$cx + $shift}] [netx $d n] [netx $g n] [netx $s n] -1
        set xr [expr {$xr - $fp - 2.0}]
    }
    set row_extent($row) [list [expr {$xr - 1.0 + $shift}] [expr {-$xr + 1.0 + $shift}]]
}
proc lreverse_dev {devs} {
    set out {}
    for {set i [expr {[llength $devs] - 8}]} {$i >= 0} {incr i -8} {
        lappend out {*}[lrange $devs $i [expr {$i + 7}]]
    }
    return $out
}
# outward moves that keep a device's stubs off those of the other row
set nudge {MA 1.0}
place_row n $half_n $mid_n 0.0
set x_shift_p 0.0
place_row p $half_p $mid_p $x_shift_p

# MIMs to the right of the rows: memory MIMs above the channel, cascode-gate
# MIMs below it. Top plate (metal 4) reaches its track through via 3 and via 2,
# the bottom plate (metal 3) reaches the vss rail. The generator clamps a
# side to wmax and lmax without a word, so they sit above the largest width
# (35.7 um at A2, clean in both DRC decks); at 31 the A2 MIM came out 31 um
# and LVS caught it.
set x_mim [expr {max([lindex $row_extent(n) 1], [lindex $row_extent(p) 1]) + 3.0}]
proc mim {name wc x0 side netname} {
    global y_rail_p ty
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $wc l $wc wmax 40 lmax 40
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set bw [expr {($x2 - $x1) * 0.005}]
    set bh [expr {($y2 - $y1) * 0.005}]
    if {$side eq "up"} {set yb [expr {$y_rail_p + 3.0}]} else {set yb [expr {-3.0 - $bh}]}
    move e [format %.3fum [expr {$x0 - $x1 * 0.005}]]
    move n [format %.3fum [expr {$yb - $y1 * 0.005}]]
    set xc [expr {$x0 + 0.2 + $wc / 2.0}]
    set yc [expr {$yb + $bh / 2.0}]
    set yt $ty($netname)
    rect m4 [expr {$xc - 0.2}] $yt [expr {$xc + 0.2}] $yc
    via3 $xc $yt
    via2 $xc $yt
    stub m4 $xc $yc $netname
    stub m3 $xc $yt $netname
    set xb [expr {$x0 + $bw - 0.8}]
    set yedge [expr {$side eq "up" ? $yb + 0.5 : $yb + $bh - 0.5}]
    stub m3 $xb $yedge vss
    return [expr {$x0 + $bw}]
}
set x [mim XCGP $cmim_w $x_mim up gate_p]
set x [mim XCGN $cmim_w [expr {$x + 2.0}] up gate_n]
set x_end $x
set x [mim XCCP $ccas_w $x_mim down cascode_p]
set x [mim XCCN $ccas_w [expr {$x + 2.0}] down cascode_n]
set x_end [expr {max($x_end, $x)}]

# The shield runs wherever a gate or phase track does and is tied down to the
# vss rail on metal 3 near both of its ends, where no other stub passes.
proc free_x {x step y1 y2} {
    global stubs
    for {set k 0} {$k < 400} {incr k} {
        set ok 1
        foreach st $stubs {
            lassign $st layer xs ys1 ys2 netname
            if {$layer eq "m3" && abs($xs - $x) < 0.75 && $ys1 < $y2 + 0.5 && $y1 < $ys2 + 0.5} {
                set ok 0; break
            }
        }
        if {$ok} {return $x}
        set x [expr {$x + $step}]
    }
    puts stderr "error: no room to tie the shield down"
    exit 1
}
set xs {}
foreach netname {gate_p gate_n phi phi_b} {lappend xs {*}[dict get $span $netname]}
set xs [lsort -real $xs]
set ties [list [free_x [lindex $xs 0] 0.1 $y_vss $ty(shield)] \
    [free_x [lindex $xs end] -0.1 $y_vss $ty(shield)]]
foreach x $ties {stub m3 $x $y_vss shield}
dict lappend span shield [lindex $xs 0] [lindex $xs end]

# vertical stubs of one layer must not meet unless they share a net
set clashes 0
foreach a $stubs {
    foreach b $stubs {
        lassign $a la xa ya1 ya2 na
        lassign $b lb xb yb1 yb2 nb
        if {$la ne $lb || $na eq $nb || $xa > $xb || $a eq $b} continue
        if {abs($xa - $xb) < 0.75 && $ya1 < $yb2 + 0.5 && $yb1 < $ya2 + 0.5} {
            puts stderr "error: stubs of $na and $nb meet at x $xa, $xb"
            incr clashes
        }
    }
}
if {$clashes} {exit 1}
foreach st $stubs {
    lassign $st layer x y1 y2 netname
    if {$layer eq "m3"} {
        set yt $ty($netname)
        rect m3 [expr {$x - 0.2}] [expr {min($y1, $yt) - 0.35}] [expr {$x + 0.2}] [expr {max($y2, $yt) + 0.35}]
        via2 $x $yt
    }
}

foreach x $ties {via2 $x $y_vss}

# tracks from their first stub to their last; vref has none
set xl_all [lindex $row_extent(p) 0]
set xr_rows [lindex $row_extent(p) 1]
foreach netname $tracks {
    if {[dict exists $span $netname]} {
        set xs [lsort -real [dict get $span $netname]]
        set xa [expr {[lindex $xs 0] - 0.5}]
        set xb [expr {[lindex $xs end] + 0.5}]
    } else {
        set xa [expr {$xl_all + 1.0}]; set xb [expr {$xa + 2.0}]
    }
    set yt $ty($netname)
    rect m2 $xa [expr {$yt - 0.2}] $xb [expr {$yt + 0.2}]
    set lx($netname) [expr {$xa + 0.1}]
}

# rails: the guard rings' channel-side edges on metal 1, doubled on metal 2
set xn1 [lindex $row_extent(n) 0]
set xn2 [expr {max([lindex $row_extent(n) 1], $x_end)}]
rect m1 $xn1 -0.115 $xn2 0.3
rect m2 $xn1 -0.1 $xn2 0.5
set xp1 [lindex $row_extent(p) 0]
set xp2 [lindex $row_extent(p) 1]
rect m1 $xp1 [expr {$y_rail_p - 0.3}] $xp2 [expr {$y_rail_p + 0.115}]
rect m2 $xp1 [expr {$y_rail_p - 0.5}] $xp2 [expr {$y_rail_p + 0.1}]
for {set x [expr {$xn1 + 0.5}]} {$x < $xn2 - 0.5} {set x [expr {$x + 4.0}]} {via1 $x 0.1}
for {set x [expr {$xp1 + 0.5}]} {$x < $xp2 - 0.5} {set x [expr {$x + 4.0}]} {via1 $x [expr {$y_rail_p - 0.1}]}
set lx(vss) [expr {$xn1 + 0.3}]
set lx(vdd) [expr {$xp1 + 0.3}]

# labels: ports in the schematic's order, then the inner nets that benches probe
set ports {io_p io_n gate_p gate_n cascode_p cascode_n vcm phi phi_b vref vbn vbp vbpc vbf vdd vss}
set i 0
foreach netname [concat $ports {xp xn fp fn sense spp spn}] {
    set y $ty($netname)
    at $lx($netname) $y 0 0
    label $netname center m2
    if {$i < [llength $ports]} {port make [expr {$i + 1}]}
    incr i
}

select top cell
puts "cell $cell: [box values]"
gds write build/layout/$cell.gds
quit -noprompt
