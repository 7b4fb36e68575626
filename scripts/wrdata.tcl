# Reader of the tables that ngspice's wrdata writes with wr_singlescale and
# wr_vecnames: one header line of names, then one row of numbers per sample.
# Shared by scripts/tone.tcl and scripts/settle.tcl.

namespace eval wrdata {}

# Returns a dict from column name to its list of values. who names the
# reading script in every error, and kind the file ("sample", "trace").
proc wrdata::read_table {path who kind} {
    if {![file exists $path]} {
        error "$who: no $kind file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 2} {
        error "$who: $kind file $path is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$who: line [expr {$row + 1}] of $path has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "$who: line [expr {$row + 1}] of $path holds '$field', not a number"
            }
            dict lappend table $name $field
        }
        incr row
    }
    return $table
}
