#!/usr/bin/env tclsh
# Tone level and state ratio of a modulator run, from the samples a bench writes.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval tone {
    variable fs 6.67e6
    variable tone_hz [expr {6.67e6 / 4.0 + 5e3}]
    variable first 80
    variable last 399
    variable applied_db [expr {20.0 * log10(0.225 / 0.45)}]
}

# four-term Blackman-Harris
proc tone::window {count} {
    set pi [expr {acos(-1.0)}]
    set weights {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2.0 * $pi * $n / ($count - 1)}]
        lappend weights [expr {0.35875 - 0.48829 * cos($phase) + 0.14128 * cos(2 * $phase)
                               - 0.01168 * cos(3 * $phase)}]
    }
    return $weights
}

# Amplitude of the component at frequency/fs, in dB of an amplitude of 1 (a
# bitstream of +-1 at 0 dBFS). The DFT is taken at the known frequency, so
# there is no scalloping loss for a tone that sits exactly there.
proc tone::level_db {values ratio} {
    set count [llength $values]
    if {$count < 16} {
        error "tone: $count samples are too few for a reading"
    }
    set pi [expr {acos(-1.0)}]
    set real 0.0
    set imag 0.0
    set sum 0.0
    set n 0
    foreach value $values weight [window $count] {
        set angle [expr {2.0 * $pi * $ratio * $n}]
        set real [expr {$real + $weight * $value * cos($angle)}]
        set imag [expr {$imag - $weight * $value * sin($angle)}]
        set sum [expr {$sum + $weight}]
        incr n
    }
    set amplitude [expr {2.0 * hypot($real, $imag) / $sum}]
    if {$amplitude <= 0.0} {
        error "tone: no component at the tone frequency"
    }
    return [expr {20.0 * log10($amplitude)}]
}

# A column of comparator levels over the supply becomes +-1. A level between
# 20% and 80% of the supply is neither bit, so the record is refused.
proc tone::bits {levels} {
    set bits {}
    set index 0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "tone: bitstream sample $index is not a number: '$level'"
        }
        if {$level >= 0.8} {
            lappend bits 1
        } elseif {$level <= 0.2} {
            lappend bits -1
        } else {
            error "tone: bitstream sample $index at [format %.3f $level] of the supply is neither 0 nor 1"
        }
        incr index
    }
    return $bits
}

# largest value over all columns and rows
proc tone::worst {columns} {
    set worst {}
    foreach column $columns {
        foreach value $column {
            if {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
    }
    if {$worst eq ""} {
        error "tone: no state samples"
    }
    return $worst
}

# Reads the table that ngspice's wrdata wrote (scripts/wrdata.tcl).
proc tone::read_table {path} {
    return [wrdata::read_table $path tone sample]
}

# Figures of one modulator run. The table holds the column bs (comparator
# level over the supply, one row per clock from clock 0) and one column per
# memory pair whose name starts with ratio_.
proc tone::figures {table} {
    variable fs
    variable tone_hz
    variable first
    variable last
    variable applied_db
    if {![dict exists $table bs]} {
        error "tone: the samples have no bs column"
    }
    set levels [dict get $table bs]
    if {[llength $levels] <= $last} {
        error "tone: [llength $levels] clocks in the bitstream, the reading needs [expr {$last + 1}]"
    }
    set bits [bits [lrange $levels $first $last]]
    set level [level_db $bits [expr {$tone_hz / $fs}]]
    set figures [dict create tone_db $level tone_error_db [expr {$level - $applied_db}]]

    set columns {}
    dict for {name values} $table {
        if {[string match ratio_* $name]} {
            lappend columns [lrange $values $first $last]
        }
    }
    if {[llength $columns] > 0} {
        dict set figures state_ratio [worst $columns]
    }
    return $figures
}

# With --supply the run carries a supply tone and no input, so its level is
# printed in dBFS, with the largest state where the run saved one.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set supply [expr {[lindex $argv 0] eq "--supply"}]
    if {$supply} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tone.tcl ?--supply? SAMPLES"
        exit 2
    }
    if {[catch {tone::figures [tone::read_table [lindex $argv 0]]} figures]} {
        puts stderr $figures
        exit 1
    }
    if {$supply} {
        puts [format "supply_tone_dbfs = %.4f" [dict get $figures tone_db]]
        if {[dict exists $figures state_ratio]} {
            puts [format "state_ratio = %.4f" [dict get $figures state_ratio]]
        }
        exit 0
    }
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}
