#!/usr/bin/env tclsh
# Settling envelope of a memory cell at the end of its window, from the error
# trace that tb_memcell writes.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval settle {
    # the fit spans the last 40% of the window, read every 0.5 ns
    variable share 0.4
    variable step 0.5e-9
    variable fewest 12
}

# Reads the table that ngspice's wrdata wrote (scripts/wrdata.tcl).
proc settle::read_table {path} {
    return [wrdata::read_table $path settle trace]
}

# value of a trace at time t, linear between samples
proc settle::at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "settle: time $t is outside the trace"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# 2x2 least squares: minimises |a x + b y - r| over x and y
proc settle::solve2 {a b r} {
    set aa 0.0; set ab 0.0; set bb 0.0; set ar 0.0; set br 0.0
    foreach p $a q $b s $r {
        set aa [expr {$aa + $p * $p}]
        set ab [expr {$ab + $p * $q}]
        set bb [expr {$bb + $q * $q}]
        set ar [expr {$ar + $p * $s}]
        set br [expr {$br + $q * $s}]
    }
    set det [expr {$aa * $bb - $ab * $ab}]
    if {abs($det) <= 1e-12 * ($aa * $bb + 1e-300)} {
        return {}
    }
    return [list [expr {($ar * $bb - $br * $ab) / $det}] [expr {($br * $aa - $ar * $ab) / $det}]]
}

# one decaying mode: {envelope at the end, rms misfit}, or {} if none decays
proc settle::one_mode {e} {
    set count [llength $e]
    set n [expr {$count - 1}]
    set num 0.0
    set den 0.0
    foreach a [lrange $e 0 end-1] b [lrange $e 1 end] {
        set num [expr {$num + $a * $b}]
        set den [expr {$den + $a * $a}]
    }
    if {$den <= 0.0} {
        return {}
    }
    set z [expr {$num / $den}]
    if {abs($z) >= 1.0} {
        return {}
    }
    set num 0.0
    set den 0.0
    for {set k 0} {$k < $count} {incr k} {
        set p [expr {pow($z, $k)}]
        set num [expr {$num + $p * [lindex $e $k]}]
        set den [expr {$den + $p * $p}]
    }
    set a [expr {$num / $den}]
    set misfit 0.0
    for {set k 0} {$k < $count} {incr k} {
        set misfit [expr {$misfit + ([lindex $e $k] - $a * pow($z, $k)) ** 2}]
    }
    return [list [expr {abs($a) * pow(abs($z), $n)}] [expr {sqrt($misfit / $count)}]]
}

# two modes by linear prediction: {envelope at the end, rms misfit}, or {}
proc settle::two_modes {e} {
    set count [llength $e]
    set n [expr {$count - 1}]
    set c [solve2 [lrange $e 1 end-1] [lrange $e 0 end-2] [lrange $e 2 end]]
    if {$c eq ""} {
        return {}
    }
    lassign $c c1 c2
    set disc [expr {$c1 * $c1 + 4.0 * $c2}]
    set n [expr {$count - 1}]
    set basis1 {}
    set basis2 {}
    if {$disc >= 0.0} {
        set z1 [expr {($c1 + sqrt($disc)) / 2.0}]
        set z2 [expr {($c1 - sqrt($disc)) / 2.0}]
        if {abs($z1) >= 1.0 || abs($z2) >= 1.0} {
            return {}
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend basis1 [expr {pow($z1, $k)}]
            lappend basis2 [expr {pow($z2, $k)}]
        }
        set amplitudes [solve2 $basis1 $basis2 $e]
        if {$amplitudes eq ""} {
            return {}
        }
        lassign $amplitudes a1 a2
        set bound [expr {abs($a1) * pow(abs($z1), $n) + abs($a2) * pow(abs($z2), $n)}]
    } else {
        set radius [expr {sqrt(-$c2)}]
        if {$radius >= 1.0} {
            return {}
        }
        set angle [expr {atan2(sqrt(-$disc), $c1)}]
        for {set k 0} {$k < $count} {incr k} {
            lappend basis1 [expr {pow($radius, $k) * cos($k * $angle)}]
            lappend basis2 [expr {pow($radius, $k) * sin($k * $angle)}]
        }
        set amplitudes [solve2 $basis1 $basis2 $e]
        if {$amplitudes eq ""} {
            return {}
        }
        lassign $amplitudes a1 a2
        set bound [expr {hypot($a1, $a2) * pow($radius, $n)}]
    }
    set misfit 0.0
    foreach v $e p $basis1 q $basis2 {
        set misfit [expr {$misfit + ($v - $a1 * $p - $a2 * $q) ** 2}]
    }
    return [list $bound [expr {sqrt($misfit / $count)}]]
}

# Envelope of an error trace e at the end of the window (same units as e).
# The last part of the window is fitted with two modes by linear prediction,
# e[k+2] = c1 e[k+1] + c2 e[k], which covers two real decays as well as a
# damped ringing, unless one decaying mode fits as well (half the misfit or
# more). The envelope is the sum of the modes' magnitudes at the end
# (for a ringing, its amplitude), plus the fit's rms misfit. It is never above
# the largest error over the part, which bounds a decaying envelope once the
# part holds a peak, and never below the error at the end itself. A mode that
# does not decay has no envelope to carry, so the largest error stands.
proc settle::envelope {times values t_end window} {
    variable share
    variable step
    variable fewest
    set count [expr {int(floor($share * $window / $step)) + 1}]
    if {$count < $fewest} {
        error "settle: a window of $window s gives $count points, fewer than $fewest"
    }
    set e {}
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        lappend e [at $times $values [expr {$t_end - $k * $step}]]
    }
    set last [lindex $e end]
    set largest 0.0
    foreach v $e {
        if {abs($v) > $largest} {
            set largest [expr {abs($v)}]
        }
    }
    set one [one_mode $e]
    set two [two_modes $e]
    if {$two ne "" && ($one eq "" || [lindex $two 1] < 0.5 * [lindex $one 1])} {
        set fit $two
    } elseif {$one ne ""} {
        set fit $one
    } else {
        return [list $largest 0]
    }
    lassign $fit bound misfit
    set bound [expr {$bound + $misfit}]
    if {$bound > $largest} {
        set bound $largest
    }
    if {abs($last) > $bound} {
        set bound [expr {abs($last)}]
    }
    return [list $bound 1]
}

# Figures of one tb_memcell run. The table holds time, t_end, window and one
# error column per position whose name starts with err_, and may hold a
# kick_ column per position: the aggressor's kick at the window's end, which
# the bench takes out of the traced run and which is added to the envelope.
proc settle::figures {table} {
    foreach name {time t_end window} {
        if {![dict exists $table $name]} {
            error "settle: the trace has no $name column"
        }
    }
    set times [dict get $table time]
    set t_end [lindex [dict get $table t_end] 0]
    set window [lindex [dict get $table window] 0]
    if {$window <= 0.0} {
        error "settle: window $window is not a length"
    }
    set lines {}
    set found 0
    foreach name [lsort [dict keys $table]] {
        if {![string match err_* $name]} {
            continue
        }
        set position [string range $name 4 end]
        lassign [envelope $times [dict get $table $name] $t_end $window] bound fitted
        if {[dict exists $table kick_$position]} {
            set bound [expr {$bound + abs([lindex [dict get $table kick_$position] 0])}]
        }
        if {$position eq "a2"} {
            lappend lines "settle_error_pct = [format %.6g $bound]"
        } else {
            lappend lines "settle_${position}_error_pct = [format %.6g $bound]"
        }
        lappend lines "settle_${position}_fitted = $fitted"
        incr found
    }
    if {$found == 0} {
        error "settle: the trace has no err_ column"
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/settle.tcl TRACE"
        exit 2
    }
    if {[catch {settle::figures [settle::read_table [lindex $argv 0]]} lines]} {
        puts stderr $lines
        exit 1
    }
    foreach line $lines {
        puts $line
    }
}
