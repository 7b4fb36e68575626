# Row-and-channel layout of a switched-current cell, for Magic with the
# sky130A technology: an n row below a channel of metal-2 tracks, a p row above
# it, each device's terminals joined on metal-2 buses and taken to their tracks
# by vertical metal-3 stubs. A cell script sources this file, sets up its
# tracks with channel, places its devices with device or place_row, then calls
# check_stubs, draw_stubs, draw_tracks, rails, labels and write_pins in turn.
#
# Globals shared with the cell script: tracks, ty (track y by net), y_vss and
# y_rail_p (the two rails), stubs and span (metal-3 stubs and the x of each
# net's stubs), row_extent (x range of each row), lx (label x by net) and
# lstart (where the labelled metal 2 begins on the left, by net).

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

# The channel: the vss rail's metal-2 centre at 0.2, then the tracks bottom to
# top from 1.2 at the given pitch, then the vdd rail.
proc channel {track_list pitch} {
    global tracks ty y_vss y_rail_p stubs span
    set tracks $track_list
    set y_vss 0.2
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        set ty([lindex $tracks $i]) [expr {1.2 + $i * $pitch}]
    }
    set y_rail_p [expr {1.2 + [llength $tracks] * $pitch + 0.4}]
    set ty(vss) $y_vss
    set ty(vdd) [expr {$y_rail_p - 0.2}]
    set stubs {}
    set span {}
}

# offsets from the diffusion edge facing the channel: gate contact row, guard ring
array set gate_off {nfet 0.275 pfet 0.32 nvt 0.275}
array set ring_off {nfet 0.785 pfet 0.83 nvt 0.965}

# the y of a net's track; a net with no track stops the script
proc track_y {netname} {
    global ty
    if {![info exists ty($netname)]} {
        puts stderr "error: net $netname has no track in the channel"
        exit 1
    }
    return $ty($netname)
}

# a vertical stub of one layer from y to the net's track
proc stub {layer x y netname} {
    global stubs span ty
    set yt [track_y $netname]
    lappend stubs [list $layer $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $netname]
    dict lappend span $netname $x
}

# Where a device's wiring goes, without drawing it: the centre cy and
# channel-side diffusion edge of a device of finger width w in row n or p,
# its gate contact row yg, and for each source or drain net (drain first) the
# y of its bus, the x of its stub and the x of its columns.
proc device_plan {dev w l nf row cx d s mirror} {
    global gate_off ring_off y_rail_p
    set class [expr {[string match *nvt $dev] ? "nvt" : [string range $dev 0 3]}]
    set hw [expr {$w / 2.0}]
    if {$row eq "n"} {
        set dir -1
        set cy [expr {0 - $ring_off($class) - $hw}]
    } else {
        set dir 1
        set cy [expr {$y_rail_p + $ring_off($class) + $hw}]
    }
    set p [expr {$l + 0.29}]
    set edge [expr {$cy - $dir * $hw}]
    set yg [expr {$edge - $dir * $gate_off($class)}]
    set cols [dict create]
    for {set i 0} {$i <= $nf} {incr i} {
        dict lappend cols [expr {$i % 2 ? $s : $d}] [expr {$cx + ($i - $nf / 2.0) * $p}]
    }
    set buses {}
    set k 0
    set n_nets [dict size $cols]
    # a single finger narrower than 2 um has no room for two buses across
    # it: both sit on its centre line, each reaching out to its own side
    set narrow [expr {$nf == 1 && $w < 2.0 && $n_nets == 2}]
    if {$narrow} {set mirror 1}
    foreach netname [dict keys $cols] {
        if {$n_nets == 1 || $narrow} {
            set yb $cy
        } else {
            set yb [expr {$k == 0 ? $edge + $dir * 0.45 : $cy + $dir * $hw - $dir * 0.45}]
        }
        set xs [expr {$cx + $mirror * ($k == 0 ? -0.8 : 0.8)}]
        lappend buses [list $netname $yb $xs [dict get $cols $netname]]
        incr k
    }
    return [dict create cy $cy yg $yg p $p buses $buses]
}

# A metal-1 resistor (the kit's res_generic_m1, drawn by its generator as
# the rm1 layer between metal-1 ends) lies across the row 2 um off the rail,
# its ends carried out 0.5 um on metal 1 to a via stack each; its first net
# (d) takes the left end. Its table line reads: name, res_generic_m1, width,
# length, 1, first net, -, second net, 1. The y of its centre and the x
# of its two stubs:
proc res_plan {l row cx} {
    global y_rail_p
    set y [expr {$row eq "n" ? -2.0 : $y_rail_p + 2.0}]
    set xo [expr {$l / 2.0 + 0.6}]
    return [list $y [expr {$cx - $xo}] [expr {$cx + $xo}]]
}

# the metal-3 stubs a device would draw, as stub records
proc device_stubs {dev w l nf row cx d g s mirror} {
    global ty
    if {$dev eq "res_generic_m1"} {
        lassign [res_plan $l $row $cx] y xa xb
        set out {}
        foreach x [list $xa $xb] netname [list $d $s] {
            set yt [track_y $netname]
            lappend out [list m3 $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $netname]
        }
        return $out
    }
    set plan [device_plan $dev $w $l $nf $row $cx $d $s $mirror]
    set yg [dict get $plan yg]
    set yt [track_y $g]
    set out [list [list m3 $cx [expr {min($yg, $yt)}] [expr {max($yg, $yt)}] $g]]
    foreach bus [dict get $plan buses] {
        lassign $bus netname yb xs
        set yt [track_y $netname]
        lappend out [list m3 $xs [expr {min($yb, $yt)}] [expr {max($yb, $yt)}] $netname]
    }
    return $out
}

# One device: placed with its channel-side guard ring on the rail, fingers
# joined on metal 2 buses, gate contacts joined on metal 1, and one metal 3
# stub a terminal from its bus to its track. A source or drain bus's stub sits
# 0.8 um to the left of the device's centre for the first net (mirror 1) or to
# the right (mirror -1). Returns the device's x range.
proc device {name dev w l nf row cx d g s mirror} {
    if {$dev eq "res_generic_m1"} {return [resistor $name $w $l $row $cx $d $s]}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf $nf viagt 100 viagb 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set plan [device_plan $dev $w $l $nf $row $cx $d $s $mirror]
    set cy [dict get $plan cy]
    set dx [expr {$cx - ($x1 + $x2) * 0.0025}]
    set dy [expr {$cy - ($y1 + $y2) * 0.0025}]
    move e [format %.3fum $dx]
    move n [format %.3fum $dy]
    # gate row facing the channel
    set yg [dict get $plan yg]
    set gx [expr {$nf * [dict get $plan p] / 2.0 - 0.165}]
    rect m1 [expr {$cx - $gx}] [expr {$yg - 0.115}] [expr {$cx + $gx}] [expr {$yg + 0.115}]
    via1 $cx $yg
    via2 $cx $yg
    stub m3 $cx $yg $g
    # drain and source columns, drain first from the left
    foreach bus [dict get $plan buses] {
        lassign $bus netname yb xs xcols
        set xl $xs; set xr $xs
        foreach x $xcols {
            via1 $x $yb
            set xl [expr {min($xl, $x)}]; set xr [expr {max($xr, $x)}]
        }
        rect m2 [expr {$xl - 0.13}] [expr {$yb - 0.2}] [expr {$xr + 0.13}] [expr {$yb + 0.2}]
        via2 $xs $yb
        stub m3 $xs $yb $netname
    }
    return [list [expr {$x1 * 0.005 + $dx}] [expr {$x2 * 0.005 + $dx}]]
}

# The metal-1 resistor of res_plan: the generator draws it along y, so it
# is turned a quarter to lie along the row. Returns its x range.
proc resistor {name w l row cx a b} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_generic_m1 $name w $w l $l
    select cell $name
    clockwise 90
    lassign [box values] x1 y1 x2 y2
    lassign [res_plan $l $row $cx] y xa xb
    set dx [expr {$cx - ($x1 + $x2) * 0.0025}]
    set dy [expr {$y - ($y1 + $y2) * 0.0025}]
    move e [format %.3fum $dx]
    move n [format %.3fum $dy]
    set xe [expr {($x2 - $x1) * 0.0025}]
    # the ends on metal 1 out to the via stacks
    rect m1 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$cx - $xe + 0.1}] [expr {$y + 0.2}]
    rect m1 [expr {$cx + $xe - 0.1}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
    foreach x [list $xa $xb] netname [list $a $b] {
        via1 $x $y
        via2 $x $y
        stub m3 $x $y $netname
    }
    return [list [expr {$cx - $xe}] [expr {$cx + $xe}]]
}

# A device's footprint along the row, um: its fingers and 3 um of guard ring
# and contacts; rows leave 2 um between devices.
proc footprint {nf l} {return [expr {$nf * ($l + 0.29) + 3.0}]}

# rows: widths first, then the two halves mirrored about x = 0
proc row_width {devs} {
    set total 0
    foreach {name dev w l nf d g s} $devs {
        set fp [footprint $nf $l]
        set total [expr {$total + $fp + 2.0}]
    }
    return $total
}

# A row of two mirrored halves about a centre group: mid is drawn left to
# right about x = shift, half's devices (innermost first) to its left with
# nets named by namer NET p, and their twins mirrored to the right with nets
# namer NET n. nudge (a dict, global) moves a half's device outwards.
proc place_row {row half mid shift {namer netx}} {
    global row_extent nudge
    # centre group
    set wmid [row_width $mid]
    set x [expr {-$wmid / 2.0}]
    foreach {name dev w l nf d g s} $mid {
        set fp [footprint $nf $l]
        set cx [expr {$x + $fp / 2.0 + 1.0}]
        device X$name $dev $w $l $nf $row [expr {$cx + $shift}] $d $g $s [expr {$cx > 0.1 ? -1 : 1}]
        set x [expr {$x + $fp + 2.0}]
    }
    # the p half to the left (outermost listed first), the n half mirrored
    set xr [expr {-$wmid / 2.0}]
    foreach {name dev w l nf d g s} [lreverse_dev $half] {
        set fp [footprint $nf $l]
        set cx [expr {$xr - $fp / 2.0 - 1.0 - ([dict exists $nudge $name] ? [dict get $nudge $name] : 0)}]
        device X${name}P $dev $w $l $nf $row [expr {$cx + $shift}] [$namer $d p] [$namer $g p] [$namer $s p] 1
        device X${name}N $dev $w $l $nf $row [expr {-$cx + $shift}] [$namer $d n] [$namer $g n] [$namer $s n] -1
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

# Whether two vertical metal-3 stubs, at x from y1 to y2 each, come closer
# than metal-3 spacing (0.3 um): each is drawn 0.4 um wide and 0.35 um past
# its ends, so they must be 0.7 um apart in x, or 1.0 um in y between ends.
proc stubs_meet {xa ya1 ya2 xb yb1 yb2} {
    return [expr {abs($xa - $xb) < 0.75 && $ya1 < $yb2 + 1.0 && $yb1 < $ya2 + 1.0}]
}

# Whether any of the stub records cand meets a stub of another net already
# drawn (the rule of check_stubs).
proc stubs_clash {cand} {
    global stubs
    foreach a $cand {
        lassign $a la xa ya1 ya2 na
        foreach b $stubs {
            lassign $b lb xb yb1 yb2 nb
            if {$la ne $lb || $na eq $nb} continue
            if {[stubs_meet $xa $ya1 $ya2 $xb $yb1 $yb2]} {return 1}
        }
    }
    return 0
}

# A row drawn left to right from x0 as groups of devices, each group a tag
# and a table of devices, one a line: name, kit device, finger width, length,
# fingers, drain, gate, source, and mirror (1: the drain's stub left of the
# device's centre, -1: right). Devices sit 2 um apart, groups gap um apart.
# With avoid, a group whose stubs would meet those already drawn moves right
# in 0.25 um steps as a whole, so that its devices keep their spacing. Sets
# row_extent(row) and group_extent(row:tag).
proc place_groups {row groups x0 gap {avoid 0}} {
    global row_extent group_extent
    set x $x0
    foreach {tag devs} $groups {
        for {set k 0} {$k <= 200} {incr k} {
            set xs [expr {$x + $k * 0.25}]
            set cand {}
            set placed {}
            set xd $xs
            foreach {name dev w l nf d g s mirror} $devs {
                set fp [footprint $nf $l]
                set cx [expr {$xd + $fp / 2.0 + 1.0}]
                lappend placed [list X$name $dev $w $l $nf $row $cx $d $g $s $mirror]
                lappend cand {*}[device_stubs $dev $w $l $nf $row $cx $d $g $s $mirror]
                set xd [expr {$xd + $fp + 2.0}]
            }
            if {!$avoid || ![stubs_clash $cand]} break
        }
        if {$k > 200} {
            puts stderr "error: no room for the stubs of group $tag"
            exit 1
        }
        foreach dv $placed {device {*}$dv}
        set group_extent($row:$tag) [list $xs $xd]
        set x [expr {$xd + $gap}]
    }
    set row_extent($row) [list [expr {$x0 - 1.0}] [expr {$x - $gap + 1.0}]]
}

# The first x from x in steps of step where a metal-3 stub from y1 to y2
# meets no other metal-3 stub.
proc free_x {x step y1 y2} {
    global stubs
    for {set k 0} {$k < 400} {incr k} {
        set ok 1
        foreach st $stubs {
            lassign $st layer xs ys1 ys2 netname
            if {$layer eq "m3" && [stubs_meet $xs $ys1 $ys2 $x $y1 $y2]} {
                set ok 0; break
            }
        }
        if {$ok} {return $x}
        set x [expr {$x + $step}]
    }
    puts stderr "error: no room to tie the shield down"
    exit 1
}

# A vss shield track runs wherever the given nets' tracks do and is tied down
# to the vss rail on metal 3 near both of its ends, where no other stub
# passes. Returns the ties' x, for tie_vias after the stubs are drawn.
proc shield_ties {shield nets} {
    global span y_vss ty
    set xs {}
    foreach netname $nets {lappend xs {*}[dict get $span $netname]}
    set xs [lsort -real $xs]
    set ties [list [free_x [lindex $xs 0] 0.1 $y_vss $ty($shield)] \
        [free_x [lindex $xs end] -0.1 $y_vss $ty($shield)]]
    foreach x $ties {stub m3 $x $y_vss $shield}
    dict lappend span $shield [lindex $xs 0] [lindex $xs end]
    return $ties
}
proc tie_vias {ties} {
    global y_vss
    foreach x $ties {via2 $x $y_vss}
}

# vertical stubs of one layer must not meet unless they share a net
proc check_stubs {} {
    global stubs
    set clashes 0
    foreach a $stubs {
        foreach b $stubs {
            lassign $a la xa ya1 ya2 na
            lassign $b lb xb yb1 yb2 nb
            if {$la ne $lb || $na eq $nb || $xa > $xb || $a eq $b} continue
            if {[stubs_meet $xa $ya1 $ya2 $xb $yb1 $yb2]} {
                puts stderr "error: stubs of $na and $nb meet at x $xa, $xb"
                incr clashes
            }
        }
    }
    if {$clashes} {exit 1}
}
# Two stubs of one net less than 0.5 um apart (a resistor's end beside a
# gate stub) would put their via 2s closer than via2 spacing: the second
# takes no via of its own and is joined to the first on metal 3.
proc draw_stubs {} {
    global stubs ty
    array set vias {}
    foreach st $stubs {
        lassign $st layer x y1 y2 netname
        if {$layer eq "m3"} {
            set yt $ty($netname)
            rect m3 [expr {$x - 0.2}] [expr {min($y1, $yt) - 0.35}] [expr {$x + 0.2}] [expr {max($y2, $yt) + 0.35}]
            set near {}
            if {[info exists vias($netname)]} {
                foreach xv $vias($netname) {
                    if {abs($xv - $x) < 0.5} {set near $xv; break}
                }
            }
            if {$near ne ""} {
                rect m3 [expr {min($x, $near) - 0.2}] [expr {$yt - 0.2}] [expr {max($x, $near) + 0.2}] [expr {$yt + 0.2}]
            } else {
                via2 $x $yt
                lappend vias($netname) $x
            }
        }
    }
}

# tracks from their first stub to their last; a track with no stub (a port
# the cell only passes on) is 2 um long from 1 um right of x_free; the tracks
# of the nets in to_left start at x_left instead
proc draw_tracks {x_free {to_left {}} {x_left 0}} {
    global tracks span ty lx lstart
    foreach netname $tracks {
        if {[dict exists $span $netname]} {
            set xs [lsort -real [dict get $span $netname]]
            set xa [expr {[lindex $xs 0] - 0.5}]
            set xb [expr {[lindex $xs end] + 0.5}]
        } else {
            set xa [expr {$x_free + 1.0}]; set xb [expr {$xa + 2.0}]
        }
        if {$netname in $to_left} {set xa $x_left}
        set yt $ty($netname)
        rect m2 $xa [expr {$yt - 0.2}] $xb [expr {$yt + 0.2}]
        set lx($netname) [expr {$xa + 0.1}]
        set lstart($netname) $xa
    }
}

# rails: the guard rings' channel-side edges on metal 1, doubled on metal 2,
# vss from xn1 to xn2, vdd from xp1 to xp2
proc rails {xn1 xn2 xp1 xp2} {
    global y_rail_p lx lstart
    rect m1 $xn1 -0.115 $xn2 0.3
    rect m2 $xn1 -0.1 $xn2 0.5
    rect m1 $xp1 [expr {$y_rail_p - 0.3}] $xp2 [expr {$y_rail_p + 0.115}]
    rect m2 $xp1 [expr {$y_rail_p - 0.5}] $xp2 [expr {$y_rail_p + 0.1}]
    for {set x [expr {$xn1 + 0.5}]} {$x < $xn2 - 0.5} {set x [expr {$x + 4.0}]} {via1 $x 0.1}
    for {set x [expr {$xp1 + 0.5}]} {$x < $xp2 - 0.5} {set x [expr {$x + 4.0}]} {via1 $x [expr {$y_rail_p - 0.1}]}
    set lx(vss) [expr {$xn1 + 0.3}]
    set lx(vdd) [expr {$xp1 + 0.3}]
    set lstart(vss) $xn1
    set lstart(vdd) $xp1
}

# labels on metal 2: ports in the schematic's order, then the inner nets
# that benches probe
proc labels {ports probes} {
    global ty lx
    set i 0
    foreach netname [concat $ports $probes] {
        at $lx($netname) $ty($netname) 0 0
        label $netname center m2
        if {$i < [llength $ports]} {port make [expr {$i + 1}]}
        incr i
    }
}

# Half the width of the metal 2 a label sits on: the rails are 0.6 um wide,
# the tracks 0.4 um.
proc label_hw {netname} {
    return [expr {$netname in {vss vdd} ? 0.3 : 0.2}]
}

# build/layout/CELL.pins: the bounding box, then a record a port and a probe,
# each a label point on horizontal metal 2 whose strip to the cell's left
# edge, at the label's y +- (half width + 0.14), holds no other metal 2;
# Magic checks each strip, and a strip that is not free is an error.
proc write_pins {cell ports probes} {
    global ty lx lstart
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    # subcells' paint counts only where they are expanded
    expand
    set fmt {%.3f}
    set out [list [format "bbox $fmt $fmt $fmt $fmt" [expr {$bx1 * 0.005}] [expr {$by1 * 0.005}] \
        [expr {$bx2 * 0.005}] [expr {$by2 * 0.005}]]]
    set bad 0
    foreach kind {port probe} names [list $ports $probes] {
        foreach netname $names {
            set x $lx($netname)
            set y $ty($netname)
            set hw [label_hw $netname]
            # the strip from the left edge to the start of the label's own metal
            set h [expr {$hw + 0.14}]
            box values $bx1 [u [expr {$y - $h}]] [u [expr {$lstart($netname) - 0.005}]] [u [expr {$y + $h}]]
            select clear
            select area allm2
            set found [lindex [what -list] 0]
            select clear
            if {[llength $found]} {
                puts stderr "error: $cell pin $netname: metal 2 left of its label ($found)"
                incr bad
            }
            lappend out [format "$kind %s m2 $fmt $fmt $fmt" $netname $x $y $hw]
        }
    }
    if {$bad} {exit 1}
    set f [open build/layout/$cell.pins w]
    puts $f [join $out \n]
    close $f
}

# The end of a cell script: labels, the pins file, and the GDS of the top cell.
proc finish_cell {cell ports probes} {
    labels $ports $probes
    write_pins $cell $ports $probes
    select top cell
    puts "cell $cell: [box values]"
    gds write build/layout/$cell.gds
    quit -noprompt
}
