# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   scripts/layout/mirror_r1.tcl
# writes build/layout/mirror_r1.gds and mirror_r1.pins (scripts/layout/rows.tcl)
#
# Resonator 1's copies (k2 of A1, k1 and k3 of B1), their steering switches,
# the dump and the local bias, in the memory cell's style, as two halves of a
# row pair each: n row, channel of metal-2 tracks, p row. Resonator 1 stacks
# A1 above this cell and B1 upside down below it, so the k2 half sits on top,
# upside down, with its copies' n row facing A1, and the k1 and k3 half at the
# bottom with its n row facing B1; their p rows meet in the middle. Each half
# is a subcell drawn by rows.tcl; the top cell joins the nets the halves share
# on vertical metal-3 straps at the left edge and carries the labels.

set cell mirror_r1
file mkdir build/layout
snap internal

source [file join [file dirname [info script]] rows.tcl]

# Devices, from the schematic, one a line: name, kit device, finger width,
# length, fingers, drain, gate, source, mirror (1: drain stub left of the
# device's centre). A schematic device split into halves is named with 1 and
# 2 (LVS merges the parallel halves); shorted dummies (D...) are dropped by LVS.
# A device is added by adding its line to a group of its half's row, and its
# nets to the half's tracks.
#
# In each half, left to right from the edge where resonator 1's buses run:
# the steering switches (so that the a, b and o lines they drive are short),
# the copies' cascodes, the copies. Each copy's sinks are in a common centroid
# with a shorted dummy of their length at both ends (k2 as two-finger halves
# P N N P, the two k1 units as P N . . N P about the k3 pair), and their PMOS
# sources above them likewise. Right of the copies, each half carries the
# buffer that drives its copies' source gates (vcm_a's in the k2 half,
# vcm_b's in the k1 and k3 half): in the n row the tail, then the input pair
# as two three-finger halves each, I F F I, between shorted lvt dummies; in
# the p row, beside the copies' sources, the mirror load as D M M D between
# dummies, and the feedback resistor (res_generic_m1, a line with the first
# net, -, the second net) at the row's end. The buffer's output line
# (vcms) runs above a vss shield, away from the phase lines. The bias diodes
# and the dump form a group of their own at the right end of the k2 half.

# the k2 half: copies of A1 into B, B's shorting switches, vcm_a's buffer,
# the bias
set k2_tracks {
    ga_p s_ga ga_n s_gc ca_p ca_n shield
    p1s p2s p2s_b s_p
    xk2p xk2n hb b_p b_n s_o
    vbn vref vbf s_v dump k2p k2n ta_a ma_a fb_a
    s_vs vcms_a vcm_a ib1 ib0 ib2 sk2p sk2n
}
set k2_n {
    k2_switches {
        MSK2PO nfet_03v3_nvt 4 0.5 1 k2p p2s b_p 1
        MSK2PD nfet_03v3_nvt 4 0.5 1 k2p p2s_b dump 1
        MHB1   nfet_03v3_nvt 4 0.5 1 b_p p1s hb 1
        MHB2   nfet_03v3_nvt 4 0.5 1 hb p2s b_n -1
        MSK2ND nfet_03v3_nvt 4 0.5 1 k2n p2s_b dump -1
        MSK2NO nfet_03v3_nvt 4 0.5 1 k2n p2s b_n -1
    }
    k2_cascodes {
        MK2PC nfet_01v8_lvt 10 0.5 6 k2p ca_p xk2p 1
        MK2NC nfet_01v8_lvt 10 0.5 6 k2n ca_n xk2n -1
    }
    k2_sinks {
        DK2L   nfet_01v8 10 4 1 vss vss vss 1
        MK2PA1 nfet_01v8 10 4 2 xk2p ga_p vss 1
        MK2NA1 nfet_01v8 10 4 2 xk2n ga_n vss 1
        MK2NA2 nfet_01v8 10 4 2 xk2n ga_n vss -1
        MK2PA2 nfet_01v8 10 4 2 xk2p ga_p vss -1
        DK2R   nfet_01v8 10 4 1 vss vss vss -1
    }
    bufa_n {
        MBAT   nfet_01v8 8 2 6 ta_a vbn vss 1
        DBAL   nfet_01v8_lvt 8 1 1 vss vss vss 1
        MBAI1  nfet_01v8_lvt 8 1 3 ma_a vcm_a ta_a 1
        MBAF1  nfet_01v8_lvt 8 1 3 vcms_a fb_a ta_a 1
        MBAF2  nfet_01v8_lvt 8 1 3 vcms_a fb_a ta_a -1
        MBAI2  nfet_01v8_lvt 8 1 3 ma_a vcm_a ta_a -1
        DBAR   nfet_01v8_lvt 8 1 1 vss vss vss -1
    }
    bias_n {
        MND  nfet_01v8 7.5 2 1 vbn vbn vss 1
        MR3N nfet_01v8 7.5 2 1 vbf vbn vss 1
        MRD  nfet_01v8 3.125 4 1 vref vref vss 1
        MDN  nfet_01v8 10 4 4 dump dump vss 1
    }
}
set k2_p {
    k2_cascodes {
        MK2PQ pfet_01v8_lvt 12 1 16 k2p ib1 sk2p 1
        MK2NQ pfet_01v8_lvt 12 1 16 k2n ib1 sk2n -1
    }
    k2_sources {
        DPK2L  pfet_01v8_lvt 12 2 1 vdd vdd vdd 1
        MK2PP1 pfet_01v8_lvt 12 2 4 sk2p vcms_a vdd 1
        MK2NP1 pfet_01v8_lvt 12 2 4 sk2n vcms_a vdd 1
        MK2NP2 pfet_01v8_lvt 12 2 4 sk2n vcms_a vdd -1
        MK2PP2 pfet_01v8_lvt 12 2 4 sk2p vcms_a vdd -1
        DPK2R  pfet_01v8_lvt 12 2 1 vdd vdd vdd -1
    }
    bufa_p {
        DPBAL  pfet_01v8_lvt 12 2 1 vdd vdd vdd 1
        MBAD1  pfet_01v8_lvt 12 2 1 ma_a ma_a vdd 1
        MBAM1  pfet_01v8_lvt 12 2 1 vcms_a ma_a vdd 1
        MBAM2  pfet_01v8_lvt 12 2 1 vcms_a ma_a vdd -1
        MBAD2  pfet_01v8_lvt 12 2 1 ma_a ma_a vdd -1
        DPBAR  pfet_01v8_lvt 12 2 1 vdd vdd vdd -1
        RFBA   res_generic_m1 0.5 1 1 fb_a - vcms_a 1
    }
    bias_p {
        MR1  pfet_01v8_lvt 1.5 1 1 ib1 ib1 vdd 1
        MR0  pfet_01v8_lvt 15 2 1 ib0 ib0 vdd 1
        MR2  pfet_01v8_lvt 15 2 1 ib2 ib2 vdd 1
        MR2N pfet_01v8_lvt 7.5 2 1 vbn ib2 vdd 1
        MR2R pfet_01v8_lvt 7.5 2 1 vref ib2 vdd 1
        MR3  pfet_01v8_lvt 1.1 1 1 vbf vbf vdd 1
        MDP  pfet_01v8_lvt 12 2 8 dump ib0 vdd 1
    }
}
set k2_shields {
    shield {ga_p ga_n ca_p ca_n p1s p2s p2s_b}
    s_ga {ga_p ga_n}
    s_gc {ga_n ca_p}
    s_p {p1s p2s p2s_b xk2p xk2n}
    s_o {b_p b_n vbn vref vbf}
    s_v {vbn vref vbf dump k2p k2n}
    s_vs {vcms_a fb_a}
}

# the k1 and k3 half: copies of B1 into A and out, A's shorting switches,
# vcm_b's buffer
set k13_tracks {
    gb_p s_gb gb_n s_gc cb_p s_cb cb_n shield
    p1s p1s_b p2s s_p
    xk1p xk1n xk3p xk3n ha a_p a_n s_a o_p o_n s_o
    dump k1p k1n k3p k3n s_b vbn tb_b mb_b fb_b
    s_vs vcms_b vcm_b ib1 sk1p sk1n sk3p sk3n
}
set k13_n {
    k13_switches {
        MSK1PD nfet_03v3_nvt 8 0.5 1 k1p p1s_b dump 1
        MSK3PD nfet_03v3_nvt 1 0.5 1 k3p p1s_b dump 1
        MSK1PO nfet_03v3_nvt 8 0.5 1 k1p p1s a_p 1
        MSK3PO nfet_03v3_nvt 1 0.5 1 k3p p1s o_p 1
        MHA1   nfet_03v3_nvt 4 0.5 1 a_p p1s ha 1
        MHA2   nfet_03v3_nvt 4 0.5 1 ha p2s a_n -1
        MSK3NO nfet_03v3_nvt 1 0.5 1 k3n p1s o_n -1
        MSK1NO nfet_03v3_nvt 8 0.5 1 k1n p1s a_n -1
        MSK3ND nfet_03v3_nvt 1 0.5 1 k3n p1s_b dump -1
        MSK1ND nfet_03v3_nvt 8 0.5 1 k1n p1s_b dump -1
    }
    k13_cascodes {
        MK1PCA nfet_01v8_lvt 10 0.5 6 k1p cb_p xk1p 1
        MK1NCA nfet_01v8_lvt 10 0.5 6 k1n cb_n xk1n 1
        MK3PC  nfet_01v8_lvt 7.5 0.5 1 k3p cb_p xk3p 1
        MK3NC  nfet_01v8_lvt 7.5 0.5 1 k3n cb_n xk3n -1
        MK1NCB nfet_01v8_lvt 10 0.5 6 k1n cb_n xk1n -1
        MK1PCB nfet_01v8_lvt 10 0.5 6 k1p cb_p xk1p -1
    }
    k13_sinks {
        DK1L  nfet_01v8 10 4 1 vss vss vss 1
        MK1PA nfet_01v8 10 4 4 xk1p gb_p vss 1
        MK1NA nfet_01v8 10 4 4 xk1n gb_n vss 1
        MK3P  nfet_01v8 5 4 1 xk3p gb_p vss 1
        MK3N  nfet_01v8 5 4 1 xk3n gb_n vss -1
        MK1NB nfet_01v8 10 4 4 xk1n gb_n vss -1
        MK1PB nfet_01v8 10 4 4 xk1p gb_p vss -1
        DK1R  nfet_01v8 10 4 1 vss vss vss -1
    }
    bufb_n {
        MBBT   nfet_01v8 8 2 6 tb_b vbn vss 1
        DBBL   nfet_01v8_lvt 8 1 1 vss vss vss 1
        MBBI1  nfet_01v8_lvt 8 1 3 mb_b vcm_b tb_b 1
        MBBF1  nfet_01v8_lvt 8 1 3 vcms_b fb_b tb_b 1
        MBBF2  nfet_01v8_lvt 8 1 3 vcms_b fb_b tb_b -1
        MBBI2  nfet_01v8_lvt 8 1 3 mb_b vcm_b tb_b -1
        DBBR   nfet_01v8_lvt 8 1 1 vss vss vss -1
    }
}
set k13_p {
    k13_cascodes {
        MK1PQ pfet_01v8_lvt 12 1 32 k1p ib1 sk1p 1
        MK3PQ pfet_01v8_lvt 12 1 2 k3p ib1 sk3p 1
        MK3NQ pfet_01v8_lvt 12 1 2 k3n ib1 sk3n -1
        MK1NQ pfet_01v8_lvt 12 1 32 k1n ib1 sk1n -1
    }
    k13_sources {
        DPK1L  pfet_01v8_lvt 12 2 1 vdd vdd vdd 1
        MK1PP1 pfet_01v8_lvt 12 2 8 sk1p vcms_b vdd 1
        MK1NP1 pfet_01v8_lvt 12 2 8 sk1n vcms_b vdd 1
        MK3PP  pfet_01v8_lvt 12 2 1 sk3p vcms_b vdd 1
        MK3NP  pfet_01v8_lvt 12 2 1 sk3n vcms_b vdd -1
        MK1NP2 pfet_01v8_lvt 12 2 8 sk1n vcms_b vdd -1
        MK1PP2 pfet_01v8_lvt 12 2 8 sk1p vcms_b vdd -1
        DPK1R  pfet_01v8_lvt 12 2 1 vdd vdd vdd -1
    }
    bufb_p {
        DPBBL  pfet_01v8_lvt 12 2 1 vdd vdd vdd 1
        MBBD1  pfet_01v8_lvt 12 2 1 mb_b mb_b vdd 1
        MBBM1  pfet_01v8_lvt 12 2 1 vcms_b mb_b vdd 1
        MBBM2  pfet_01v8_lvt 12 2 1 vcms_b mb_b vdd -1
        MBBD2  pfet_01v8_lvt 12 2 1 mb_b mb_b vdd -1
        DPBBR  pfet_01v8_lvt 12 2 1 vdd vdd vdd -1
        RFBB   res_generic_m1 0.5 1 1 fb_b - vcms_b 1
    }
}
set k13_shields {
    shield {gb_p gb_n cb_p cb_n p1s p1s_b p2s}
    s_gb {gb_p gb_n}
    s_gc {gb_n cb_p}
    s_cb {cb_p cb_n}
    s_p {p1s p1s_b p2s xk1p xk1n xk3p xk3n}
    s_a {a_p a_n o_p o_n}
    s_o {o_p o_n dump k1p k1n}
    s_b {vbn k3n}
    s_vs {vcms_b fb_b}
}

# ports in the schematic's order, then the inner nets a bench may probe: each
# copy's sink drain (xk), drain (k) and PMOS source (sk), the dump, the
# two shorting nodes and the two buffers' outputs
set ports {ga_p ga_n ca_p ca_n vcm_a gb_p gb_n cb_p cb_n vcm_b a_p a_n b_p b_n o_p o_n
    p1s p1s_b p2s p2s_b ib0 ib1 ib2 vbn vref vbf vdd vss}
set probes {xk2p xk2n xk1p xk1n xk3p xk3n k2p k2n k1p k1n k3p k3n
    sk2p sk2n sk1p sk1n sk3p sk3n dump ha hb vcms_a vcms_b}

# Rows start 9 um from the left edge, where the straps run; every track of a
# port or of a net both halves share, and every shield, starts at the edge,
# so that resonator 1's buses and the straps reach them and the cell's own
# extraction holds the wiring of its ports across it.
set x_rows 9.0
proc draw_half {name track_list n_row p_row shields} {
    global ports probes x_rows row_extent ty lx lstart y_vss y_rail_p
    load $name
    box values 0 0 0 0
    array unset ty; array unset lx; array unset lstart
    channel $track_list 0.8
    # the n row first; the p row's groups move right where their stubs
    # would meet the n row's
    place_groups n $n_row $x_rows 3.0
    place_groups p $p_row $x_rows 3.0 1
    set ties {}
    foreach {sh nets} $shields {lappend ties {*}[shield_ties $sh $nets]}
    check_stubs
    draw_stubs
    tie_vias $ties
    set xr [expr {max([lindex $row_extent(n) 1], [lindex $row_extent(p) 1])}]
    draw_tracks 0.0 [concat $ports dump [dict keys $shields]] 0.0
    rails 0.0 $xr 0.0 $xr
    set out [dict create y_rail_p $y_rail_p]
    foreach netname [concat [lsearch -all -inline -not -glob $track_list s_*] vss vdd] {
        if {$netname eq "shield"} continue
        dict set out $netname [list $lx($netname) $ty($netname) $lstart($netname)]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    dict set out bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
    return $out
}
set half(k2) [draw_half mirror_r1_k2 $k2_tracks $k2_n $k2_p $k2_shields]
set half(k13) [draw_half mirror_r1_k13 $k13_tracks $k13_n $k13_p $k13_shields]
foreach tag [lsort [array names group_extent]] {puts "group $tag: $group_extent($tag)"}

# The top cell: the k1 and k3 half as drawn, the k2 half upside down above it
# with 2 um between the two p rows' wells.
load $cell
box values 0 0 0 0
lassign [dict get $half(k13) bbox] - - - k13_top
lassign [dict get $half(k2) bbox] - - - k2_top
set y_flip [expr {$k13_top + 2.0 + $k2_top}]
getcell mirror_r1_k13 child 0 0 parent 0 0
identify XK13
box values 0 0 0 0
getcell mirror_r1_k2 v child 0 0 parent 0 [u $y_flip]
identify XK2

# each net's label point and track in the top cell, and where both halves
# have it, the y of both
array unset ty; array unset lx; array unset lstart
set both {}
foreach tag {k13 k2} {
    dict for {netname v} $half($tag) {
        if {$netname in {bbox y_rail_p}} continue
        lassign $v x y x0
        if {$tag eq "k2"} {set y [expr {$y_flip - $y}]}
        if {[info exists ty($netname)]} {
            dict set both $netname [list $ty($netname) $y]
        } else {
            set ty($netname) $y; set lx($netname) $x; set lstart($netname) $x0
        }
    }
}

# The nets both halves carry meet on vertical metal-3 straps 1 um apart
# at the left edge, with a via 2 on each half's track or rail.
set xs 0.5
foreach netname [lsort [dict keys $both]] {
    lassign [dict get $both $netname] ya yb
    rect m3 [expr {$xs - 0.2}] [expr {min($ya, $yb) - 0.35}] [expr {$xs + 0.2}] [expr {max($ya, $yb) + 0.35}]
    via2 $xs $ya
    via2 $xs $yb
    puts "strap $netname at x $xs"
    set xs [expr {$xs + 1.0}]
}
if {$xs > $x_rows - 1.0} {
    puts stderr "error: [dict size $both] straps do not fit left of the rows"
    exit 1
}

# a label in the top cell needs metal 2 of the top cell under it
foreach netname [concat $ports $probes] {
    set hw [label_hw $netname]
    rect m2 [expr {$lx($netname) - 0.1}] [expr {$ty($netname) - $hw}] \
        [expr {$lx($netname) + 0.1}] [expr {$ty($netname) + $hw}]
}
finish_cell $cell $ports $probes
