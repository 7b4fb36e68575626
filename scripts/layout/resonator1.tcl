# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   scripts/layout/resonator1.tcl
# writes build/layout/resonator1.gds and build/layout/resonator1.pins
#
# Resonator 1 from its drawn cells: the instances and nets of
# spice/resonator1.spice, each cell's GDS and its pins file
# (build/layout/CELL.pins: bounding box and, in the schematic's port order,
# the point of each port on a metal-2 track that is free to the cell's left
# edge). Every size and position comes from those files; the script holds only
# the order of the stack and of the bus.
#
# The cells stand in one column, left edges aligned, from the top: A2, A1, the
# mirror cell, B1 upside down, B2 upside down, so that integrator B mirrors A
# about the mirror cell and each copy sits next to the cell whose gate it
# shares. Left of the cells runs a bus of vertical metal-3 columns, one per
# top-level net; each port track of a cell is drawn straight left on metal 2 to
# its net's column and joined there by a via. So every cell's vss and vdd reach
# their column on a track of their own and meet only on it.

set cell resonator1
file mkdir build/layout
source [file join [file dirname [info script]] rows.tcl]

# the stack, top to bottom, and the instances drawn upside down
set stack {XA2 XA1 XM XB1 XB2}
set flipped {XB1 XB2}
# gap between cells' bounding boxes, and from the cells to the first column
set cell_gap 3.0
set bus_gap 3.0
# columns: metal 3 0.4 um wide on a 1 um pitch; two nets share a column's x
# only with 1.5 um of height between them
set col_pitch 1.0
set col_hw 0.2
set col_clear 1.5
# The order in which nets take a column, nearest the cells first: the gates,
# cascode gates and common-mode nodes that join a holding cell to its copies,
# so that their wires stay shortest; then the signal nodes, the bias lines, the
# supplies, and the phases farthest out, with the supplies between them and
# the gates.
set col_order {{g*} {c*} {vcm*} {in_*} {nb_*} {out_*} {vref} {vbn} {vbf} {ib*} {vss} {vdd} {p*}}

# --- the schematic: port order, instances, their cells and nets
proc read_spice {path top} {
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set inside 0
    set ports {}
    set insts {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $top} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            lappend insts [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
        }
    }
    if {![llength $ports] || ![llength $insts]} {
        puts stderr "error: no .subckt $top with instances in $path"
        exit 1
    }
    return [list $ports $insts]
}
lassign [read_spice spice/resonator1.spice $cell] top_ports insts

# --- the cells' pins files
proc read_pins {name} {
    set path build/layout/$name.pins
    if {![file exists $path]} {
        puts stderr "error: $path is missing"
        exit 1
    }
    set f [open $path]
    set pins(ports) {}
    set pins(probes) {}
    foreach line [split [read $f] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            bbox {set pins(bbox) [lrange $words 1 4]}
            port {lappend pins(ports) [lrange $words 1 5]}
            probe {lappend pins(probes) [lrange $words 1 5]}
        }
    }
    close $f
    return [array get pins]
}

# --- read the cells and place them
gds noduplicates true
set cells_read {}
foreach inst $insts {
    lassign $inst iname cname nets
    if {$cname ni $cells_read} {
        gds read build/layout/$cname.gds
        lappend cells_read $cname
    }
}
load $cell
snap internal
box values 0 0 0 0

foreach inst $insts {
    lassign $inst iname cname nets
    set inst_of($iname) [list $cname $nets]
}
if {[lsort $stack] ne [lsort [array names inst_of]]} {
    puts stderr "error: the stack $stack does not hold the instances of $cell: [lsort [array names inst_of]]"
    exit 1
}

# joins(net): the points where a cell's port track meets the net's bus: x y hw instance
set y_top 0.0
set joins [dict create]
set inner_labels {}
foreach iname $stack {
    lassign $inst_of($iname) cname nets
    array unset pins
    array set pins [read_pins $cname]
    lassign $pins(bbox) bx1 by1 bx2 by2
    if {[llength $pins(ports)] != [llength $nets]} {
        puts stderr "error: $cname.pins has [llength $pins(ports)] ports, $iname connects [llength $nets]"
        exit 1
    }
    # the cell's left edge on x = 0 and its top at y_top
    set tx [expr {-$bx1}]
    set flip [expr {$iname in $flipped}]
    if {$flip} {
        set ty [expr {$y_top + $by1}]
        set sy -1
    } else {
        set ty [expr {$y_top - $by2}]
        set sy 1
    }
    box values 0 0 0 0
    if {$flip} {
        getcell $cname v child 0 0 parent [u $tx] [u $ty]
    } else {
        getcell $cname child 0 0 parent [u $tx] [u $ty]
    }
    identify $iname
    set cell_box($iname) [list 0.0 [expr {$y_top - ($by2 - $by1)}] [expr {$bx2 - $bx1}] $y_top]
    foreach port $pins(ports) netname $nets {
        lassign $port pname layer x y hw
        if {$layer ne "m2"} {
            puts stderr "error: $cname.pins: port $pname on $layer, not m2"
            exit 1
        }
        dict lappend joins $netname [list [expr {$tx + $x}] [expr {$ty + $sy * $y}] $hw $iname $pname]
    }
    # inner nets that benches probe, labelled in this cell as the flat
    # extraction names them (xa1/xp becomes xa1_xp)
    foreach probe $pins(probes) {
        lassign $probe pname layer x y hw
        lappend inner_labels [list [string tolower $iname]_$pname [expr {$tx + $x}] [expr {$ty + $sy * $y}] $hw]
    }
    set y_top [expr {$y_top - ($by2 - $by1) - $cell_gap}]
}
set y_bottom [expr {$y_top + $cell_gap}]

# Tracks of one cell that lie closer than metal-2 spacing cannot both run left.
foreach iname $stack {
    set mine {}
    dict for {netname list} $joins {
        foreach j $list {if {[lindex $j 3] eq $iname} {lappend mine [list $netname {*}$j]}}
    }
    foreach a $mine {
        foreach b $mine {
            lassign $a na xa ya hwa ia pa
            lassign $b nb xb yb hwb ib pb
            if {$pa ne $pb && $na ne $nb && abs($ya - $yb) < $hwa + $hwb + 0.14} {
                puts stderr "error: $iname's ports $pa and $pb lie too close to run left side by side"
                exit 1
            }
        }
    }
}

# --- columns: nets with two or more joins, and every port of resonator1
set wired {}
dict for {netname list} $joins {
    if {[llength $list] > 1 || $netname in $top_ports} {lappend wired $netname}
}
foreach netname $top_ports {
    if {![dict exists $joins $netname]} {
        puts stderr "error: port $netname of $cell reaches no cell"
        exit 1
    }
}
set ordered {}
foreach pattern $col_order {
    foreach netname [lsort -dictionary $wired] {
        if {[string match $pattern $netname] && $netname ni $ordered} {lappend ordered $netname}
    }
}
foreach netname $wired {
    if {$netname ni $ordered} {lappend ordered $netname}
}
foreach netname [dict keys $joins] {
    if {$netname ni $wired} {
        lassign [lindex [dict get $joins $netname] 0] x y hw iname
        puts "net $netname: one port ($iname), not wired"
        lappend inner_labels [list $netname $x $y $hw]
    }
}

# A port's own pin is a metal-2 stub from its column to the left edge; it
# takes a column's lowest join unless a wire that runs farther left passes
# near it. Each column spans its joins and its pin, at least 2 um.
set lanes {}
foreach netname $ordered {
    set ys {}
    foreach j [dict get $joins $netname] {lappend ys [lindex $j 1]}
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {$y2 - $y1 < 2.0} {set y2 [expr {$y1 + 2.0}]}
    set lane 0
    while {1} {
        set ok 1
        if {$lane < [llength $lanes]} {
            foreach span [lindex $lanes $lane] {
                lassign $span s1 s2
                if {$y1 < $s2 + $col_clear && $s1 < $y2 + $col_clear} {set ok 0; break}
            }
        }
        if {$ok} break
        incr lane
    }
    while {[llength $lanes] <= $lane} {lappend lanes {}}
    lset lanes $lane [concat [lindex $lanes $lane] [list [list $y1 $y2]]]
    set col($netname) [list [expr {-$bus_gap - $lane * $col_pitch}] $y1 $y2]
    puts [format "column %d: %s from y %.2f to %.2f" $lane $netname $y1 $y2]
}
set x_left [expr {-$bus_gap - ([llength $lanes] - 1) * $col_pitch - $col_hw - 1.0}]

# metal-2 wires that reach each column, for the port pins' search
set wires {}
dict for {netname list} $joins {
    if {$netname ni $ordered} continue
    set xc [lindex $col($netname) 0]
    foreach j $list {
        lassign $j x y hw
        lappend wires [list $xc $x $y $hw $netname]
    }
}
foreach netname $top_ports {
    lassign $col($netname) xc y1 y2
    set found 0
    for {set y $y1} {$y <= $y2} {set y [expr {$y + 0.1}]} {
        set ok 1
        foreach w $wires {
            lassign $w wx1 wx2 wy whw wnet
            # another net's metal 2 that reaches left of this column near y
            if {$wnet ne $netname && $wx1 < $xc + 0.7 && abs($wy - $y) < $whw + 0.2 + 0.15} {
                set ok 0; break
            }
        }
        if {$ok} {set found 1; break}
    }
    if {!$found} {
        puts stderr "error: no free row for the pin of $netname"
        exit 1
    }
    set pin_y($netname) $y
    lappend wires [list $x_left $xc $y 0.2 $netname]
}

# --- draw: joins on metal 2 with a via on the column, columns on metal 3
foreach netname $ordered {
    lassign $col($netname) xc y1 y2
    foreach j [dict get $joins $netname] {
        lassign $j x y hw
        rect m2 [expr {$xc - 0.25}] [expr {$y - $hw}] $x [expr {$y + $hw}]
        via2 $xc $y
    }
    rect m3 [expr {$xc - $col_hw}] [expr {$y1 - 0.35}] [expr {$xc + $col_hw}] [expr {$y2 + 0.35}]
}
foreach netname $top_ports {
    set xc [lindex $col($netname) 0]
    set y $pin_y($netname)
    rect m2 $x_left [expr {$y - 0.2}] [expr {$xc + 0.25}] [expr {$y + 0.2}]
    via2 $xc $y
}

# --- labels: the ports in the schematic's order on their pins, the other
# wired nets on their columns
set i 0
foreach netname $top_ports {
    at [expr {$x_left + 0.1}] $pin_y($netname) 0 0
    label $netname center m2
    port make [incr i]
}
foreach netname $ordered {
    if {$netname in $top_ports} continue
    lassign $col($netname) xc y1 y2
    at $xc [expr {$y1 - 0.3}] 0 0
    label $netname center m3
}

# Nets that reach one cell only and the cells' probed nets are labelled on
# their own track, over a patch of metal 2 of this cell, since a bench may
# probe them (tb_loops, tb_noise and the state monitor do).
foreach lab $inner_labels {
    lassign $lab name x y hw
    rect m2 [expr {$x - 0.05}] [expr {$y - $hw}] [expr {$x + 0.25}] [expr {$y + $hw}]
    at [expr {$x + 0.1}] $y 0 0
    label $name center m2
}

select top cell
lassign [box values] bx1 by1 bx2 by2
set w [expr {($bx2 - $bx1) * 0.005}]
set h [expr {($by2 - $by1) * 0.005}]
puts [format "cell %s: %.2f x %.2f um, %.0f um2, %d columns for %d nets" $cell $w $h [expr {$w * $h}] \
    [llength $lanes] [llength $ordered]]

# its own pins file: the ports' pins on the left edge
set f [open build/layout/$cell.pins w]
puts $f [format "bbox %.3f %.3f %.3f %.3f" [expr {$bx1 * 0.005}] [expr {$by1 * 0.005}] \
    [expr {$bx2 * 0.005}] [expr {$by2 * 0.005}]]
foreach netname $top_ports {
    puts $f [format "port %s m2 %.3f %.3f 0.2" $netname [expr {$x_left + 0.1}] $pin_y($netname)]
}
close $f

gds write build/layout/$cell.gds
quit -noprompt
