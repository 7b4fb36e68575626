# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   scripts/layout/memcell_r1.tcl CELL CMIM_W CCAS_W
# writes build/layout/CELL.gds and CELL.pins (scripts/layout/rows.tcl)

lassign [lrange $argv end-2 end] cell cmim_w ccas_w
file mkdir build/layout
load $cell
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] rows.tcl]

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
set channel_tracks {gate_p gate_n shield phi phi_b xp xn vbn io_p io_n cascode_p cascode_n vcm sense fp fn spp spn vbp vbpc vbf vref}
channel $channel_tracks 0.8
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
set ties [shield_ties shield {gate_p gate_n phi phi_b}]
check_stubs
draw_stubs
tie_vias $ties

draw_tracks [lindex $row_extent(p) 0]
rails [lindex $row_extent(n) 0] [expr {max([lindex $row_extent(n) 1], $x_end)}] \
    [lindex $row_extent(p) 0] [lindex $row_extent(p) 1]

# labels: ports in the schematic's order, then the inner nets that benches probe
set ports {io_p io_n gate_p gate_n cascode_p cascode_n vcm phi phi_b vref vbn vbp vbpc vbf vdd vss}
set probes {xp xn fp fn sense spp spn}
finish_cell $cell $ports $probes
