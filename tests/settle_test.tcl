#!/usr/bin/env tclsh
# Tests of the settling envelope in scripts/settle.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settle.tcl]
set scratch [file join [pwd] build tests]
file mkdir $scratch

set passed 0
set failed 0
proc check {name condition {detail ""}} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

# A trace sampled every 0.1 ns over 100 ns; the window is the last 56 ns.
proc write_trace {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

proc trace {expression} {
    set rows {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend rows [list $t [expr $expression] 100e-9 56e-9]
    }
    return $rows
}

# known answer: a damped ringing that crosses zero at the window's end. The
# error there is 0, and the envelope is its amplitude, 0.5 e^(-100/40).
set pi [expr {acos(-1.0)}]
set omega [expr {2.0 * $pi / 60e-9}]
set ringing "0.5 * exp(-\$t / 40e-9) * cos($omega * (\$t - 100e-9) + $pi / 2)"
set path [file join $scratch settle_ringing.txt]
write_trace $path "time err_a2 t_end window" [trace $ringing]
set lines [settle::figures [settle::read_table $path]]
set expected [expr {0.5 * exp(-100.0 / 40.0)}]
regexp {settle_error_pct = (\S+)} [join $lines "\n"] -> reading
check "ringing: envelope at a zero crossing" {abs($reading - $expected) < 0.01 * $expected} \
    "read $reading, expected $expected"

# known answer: two real decays of opposite sign, whose sum crosses zero at
# the end; the envelope is the sum of their magnitudes there.
set fast "0.8 * exp(-(\$t - 100e-9) / 5e-9)"
set slow "-0.8 * exp(-(\$t - 100e-9) / 15e-9)"
set path [file join $scratch settle_two.txt]
write_trace $path "time err_b1 t_end window" [trace "$fast + $slow"]
set lines [settle::figures [settle::read_table $path]]
regexp {settle_b1_error_pct = (\S+)} [join $lines "\n"] -> reading
check "two decays: envelope 1.6 at a zero crossing" {abs($reading - 1.6) < 0.016} "read $reading"

# known answer: a single decay reads its value at the end
set path [file join $scratch settle_single.txt]
write_trace $path "time err_a2 t_end window" [trace "-0.3 * exp(-(\$t - 100e-9) / 7e-9)"]
set lines [settle::figures [settle::read_table $path]]
regexp {settle_error_pct = (\S+)} [join $lines "\n"] -> reading
check "single decay: its value at the end" {abs($reading - 0.3) < 0.003} "read $reading"

# the aggressor's kick at the end adds to the envelope
set rows {}
foreach row [trace "-0.3 * exp(-(\$t - 100e-9) / 7e-9)"] {
    lappend rows [linsert $row 2 0.05]
}
set path [file join $scratch settle_kick.txt]
write_trace $path "time err_a2 kick_a2 t_end window" $rows
set lines [settle::figures [settle::read_table $path]]
regexp {settle_error_pct = (\S+)} [join $lines "\n"] -> reading
check "kick: added to the envelope" {abs($reading - 0.35) < 0.0035} "read $reading"

# garbled inputs must fail
set rows [trace $ringing]
lset rows 500 1 "nan-ish"
set path [file join $scratch settle_garbled.txt]
write_trace $path "time err_a2 t_end window" $rows
check "a field that is not a number fails" {[catch {settle::figures [settle::read_table $path]}]}

set path [file join $scratch settle_short.txt]
write_trace $path "time err_a2 t_end window" [lrange [trace $ringing] 0 400]
check "a trace that ends before the window does fails" {[catch {settle::figures [settle::read_table $path]}]}

set path [file join $scratch settle_columns.txt]
write_trace $path "time state t_end window" [trace $ringing]
check "a trace without an error column fails" {[catch {settle::figures [settle::read_table $path]}]}

set path [file join $scratch settle_missing.txt]
file delete $path
check "a missing trace fails" {[catch {settle::figures [settle::read_table $path]}]}

set status [catch {exec tclsh [file join $root scripts settle.tcl] [file join $scratch settle_garbled.txt]}]
check "the command exits non-zero on a garbled trace" {$status != 0}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
