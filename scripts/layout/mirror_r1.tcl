# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   scripts/layout/mirror_r1.tcl
# writes build/layout/mirror_r1.gds and mirror_r1.pins (scripts/layout/rows.tcl)
#
# Resonator 1's copies (k2 of A1, k1 and k3 of B1), their steering switches,
# the dump and the local bias, in the memory cell's style: n row below a
# channel of metal-2 tracks, p row above it, one metal-3 stub a terminal.
# Along the rows, left to right: the k2 copies (the end meant to face A1),
# the bias and dump group, the k1 and k3 copies (the end meant to face B1).

set cell mirror_r1
file mkdir build/layout
load $cell
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] rows.tcl]

# Channel tracks on metal 2, bottom to top. The held gate and cascode-gate
# lines of the copies lie between the vss rail and a vss shield track, away
# from the phase lines; then nets of the n row only, nets of both rows, and
# nets of the p row only, so that stubs from the two rows meet only on the
# shared ones. The port tracks run the cell's width to its left edge, so vss
# shield tracks (s_...) part lines that would otherwise run side by side over
# that length: the p and n gates of each memory cell, A1's lines from B1's,
# B1's gate from its cascode gate, the A, B and output lines from each other,
# and the bias lines from the signal lines.
channel {
    ga_p s_ga ga_n ca_p ca_n s_ab gb_p s_gb gb_n s_gc cb_p s_cb cb_n shield
    p1s p1s_b p2s p2s_b
    xk2p xk2n xk1p xk1n xk3p xk3n ha hb a_p a_n s_a b_p b_n s_b o_p o_n s_o
    vbn vref vbf s_v dump k2p k2n k1p k1n k3p k3n
    vcm_a vcm_b ib1 ib0 ib2 sk2p sk2n sk1p sk1n sk3p sk3n
} 0.8

# Devices, from the schematic, one a line: name, kit device, finger width,
# length, fingers, drain, gate, source, mirror (1: drain stub left of the
# device's centre). A schematic device split into halves is named with 1 and
# 2 (LVS merges the parallel halves); shorted dummies (D...) are dropped by LVS.
#
# n row. Each copy's sinks in a common centroid with a shorted dummy of their
# length at both ends: k2 as two-finger halves P N N P, the two k1 units as
# P N . . N P about the k3 pair. The cascodes beside them in the same order,
# then each copy's steering switches, which meet the copy's drain line and
# the a, b, o and dump lines they drive.
set n_row {
    k2_sinks {
        DK2L   nfet_01v8 10 4 1 vss vss vss 1
        MK2PA1 nfet_01v8 10 4 2 xk2p ga_p vss 1
        MK2NA1 nfet_01v8 10 4 2 xk2n ga_n vss 1
        MK2NA2 nfet_01v8 10 4 2 xk2n ga_n vss -1
        MK2PA2 nfet_01v8 10 4 2 xk2p ga_p vss -1
        DK2R   nfet_01v8 10 4 1 vss vss vss -1
    }
    k2_cascodes {
        MK2PC nfet_01v8_lvt 10 0.5 6 k2p ca_p xk2p 1
        MK2NC nfet_01v8_lvt 10 0.5 6 k2n ca_n xk2n -1
    }
    k2_switches {
        MSK2PO nfet_03v3_nvt 4 0.5 1 k2p p2s b_p 1
        MSK2PD nfet_03v3_nvt 4 0.5 1 k2p p2s_b dump 1
        MHB1   nfet_03v3_nvt 4 0.5 1 b_p p1s hb 1
        MHB2   nfet_03v3_nvt 4 0.5 1 hb p2s b_n -1
        MSK2ND nfet_03v3_nvt 4 0.5 1 k2n p2s_b dump -1
        MSK2NO nfet_03v3_nvt 4 0.5 1 k2n p2s b_n -1
    }
    bias_n {
        MND  nfet_01v8 7.5 2 1 vbn vbn vss 1
        MR3N nfet_01v8 7.5 2 1 vbf vbn vss 1
        MRD  nfet_01v8 3.125 4 1 vref vref vss 1
        MDN  nfet_01v8 10 4 4 dump dump vss 1
    }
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
}

# p row. The copies' PMOS sources in a common centroid with dummies, as their
# sinks below them (k2 as four-finger halves, k1 as eight-finger halves about
# the k3 pair), and their cascodes beside them; between the copies the bias
# diodes as a group of their own (the three inputs' diodes and the branches
# they feed), and the dump's source.
set p_row {
    k2_sources {
        DPK2L  pfet_01v8_lvt 12 2 1 vdd vdd vdd 1
        MK2PP1 pfet_01v8_lvt 12 2 4 sk2p vcm_a vdd 1
        MK2NP1 pfet_01v8_lvt 12 2 4 sk2n vcm_a vdd 1
        MK2NP2 pfet_01v8_lvt 12 2 4 sk2n vcm_a vdd -1
        MK2PP2 pfet_01v8_lvt 12 2 4 sk2p vcm_a vdd -1
        DPK2R  pfet_01v8_lvt 12 2 1 vdd vdd vdd -1
    }
    k2_cascodes {
        MK2PQ pfet_01v8_lvt 12 1 16 k2p ib1 sk2p 1
        MK2NQ pfet_01v8_lvt 12 1 16 k2n ib1 sk2n -1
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
    k13_cascodes {
        MK1PQ pfet_01v8_lvt 12 1 32 k1p ib1 sk1p 1
        MK3PQ pfet_01v8_lvt 12 1 2 k3p ib1 sk3p 1
        MK3NQ pfet_01v8_lvt 12 1 2 k3n ib1 sk3n -1
        MK1NQ pfet_01v8_lvt 12 1 32 k1n ib1 sk1n -1
    }
    k13_sources {
        DPK1L  pfet_01v8_lvt 12 2 1 vdd vdd vdd 1
        MK1PP1 pfet_01v8_lvt 12 2 8 sk1p vcm_b vdd 1
        MK1NP1 pfet_01v8_lvt 12 2 8 sk1n vcm_b vdd 1
        MK3PP  pfet_01v8_lvt 12 2 1 sk3p vcm_b vdd 1
        MK3NP  pfet_01v8_lvt 12 2 1 sk3n vcm_b vdd -1
        MK1NP2 pfet_01v8_lvt 12 2 8 sk1n vcm_b vdd -1
        MK1PP2 pfet_01v8_lvt 12 2 8 sk1p vcm_b vdd -1
        DPK1R  pfet_01v8_lvt 12 2 1 vdd vdd vdd -1
    }
}

# The n row is drawn first; the p row's groups move right where their stubs
# would meet the n row's.
place_groups n $n_row 0.0 3.0
place_groups p $p_row 0.0 3.0 1
foreach tag [lsort [array names group_extent]] {puts "group $tag: $group_extent($tag)"}

set shields {
    shield {ga_p ga_n gb_p gb_n ca_p ca_n cb_p cb_n p1s p1s_b p2s p2s_b}
    s_ga {ga_p ga_n}
    s_ab {ca_p ca_n}
    s_gb {gb_p gb_n}
    s_gc {gb_n cb_p}
    s_cb {cb_p cb_n}
    s_a {a_p a_n b_p b_n}
    s_b {b_p b_n o_p o_n}
    s_o {o_p o_n vbn vref vbf}
    s_v {vbn vref vbf dump k2p k2n}
}
set ties {}
foreach {sh nets} $shields {lappend ties {*}[shield_ties $sh $nets]}
check_stubs
draw_stubs
tie_vias $ties

# The ports' tracks, and the shields with them, start at the cell's left
# edge, where resonator 1's buses take them, so that the cell's own extraction
# holds the wiring of its ports across it.
set ports {ga_p ga_n ca_p ca_n vcm_a gb_p gb_n cb_p cb_n vcm_b a_p a_n b_p b_n o_p o_n
    p1s p1s_b p2s p2s_b ib0 ib1 ib2 vbn vref vbf vdd vss}
set xl [expr {min([lindex $row_extent(n) 0], [lindex $row_extent(p) 0])}]
set xr [expr {max([lindex $row_extent(n) 1], [lindex $row_extent(p) 1])}]
draw_tracks $xl [concat $ports [dict keys $shields]] $xl
rails $xl $xr $xl $xr

# labels: ports in the schematic's order, then the inner nets a bench may
# probe: each copy's sink drain (xk), drain (k) and PMOS source (sk), the
# dump and the two shorting nodes
set probes {xk2p xk2n xk1p xk1n xk3p xk3n k2p k2n k1p k1n k3p k3n
    sk2p sk2n sk1p sk1n sk3p sk3n dump ha hb}
labels $ports $probes

write_pins $cell $ports $probes
select top cell
puts "cell $cell: [box values]"
gds write build/layout/$cell.gds
quit -noprompt
