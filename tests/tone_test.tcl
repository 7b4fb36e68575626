#!/usr/bin/env tclsh
# Tests of the tone reading in scripts/tone.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tone.tcl]
set cases [file join $root tests cases]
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

proc sine {count amplitude ratio} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$amplitude * sin(2.0 * $pi * $ratio * $n + 0.3)}]
    }
    return $values
}

# Second-order bandpass modulator, NTF = 1 + z^-2, as a bitstream with a
# known input: its noise is small next to the tone in the window's main lobe.
proc bitstream {count amplitude ratio} {
    set pi [expr {acos(-1.0)}]
    set errors {0.0 0.0}
    set levels {}
    for {set n 0} {$n < $count} {incr n} {
        set input [expr {$amplitude * sin(2.0 * $pi * $ratio * $n + 0.3)}]
        set u [expr {$input + [lindex $errors end-1]}]
        set y [expr {$u >= 0 ? 1.0 : -1.0}]
        lappend errors [expr {$y - $u}]
        lappend levels [expr {$y > 0 ? 1.0 : 0.0}]
    }
    return $levels
}

proc write_samples {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

proc run_reader {path} {
    global root
    set status [catch {exec tclsh [file join $root scripts tone.tcl] $path 2>@1} output]
    return [list $status $output]
}

set ratio [expr {$tone::tone_hz / $tone::fs}]
set mirror [expr {(6.67e6 / 4.0 - 5e3) / $tone::fs}]

# known levels
set level [tone::level_db [sine 320 0.5 $ratio] $ratio]
check "sine of 0.5 reads -6.02 dB" {abs($level - 20.0 * log10(0.5)) < 0.05} "read $level"
set level [tone::level_db [sine 320 1.0 $ratio] $ratio]
check "sine of 1.0 reads 0 dB, a factor of 2 away" {abs($level) < 0.05} "read $level"
set level [tone::level_db [sine 320 0.25 $ratio] $ratio]
check "sine of 0.25 reads -12.04 dB" {abs($level - 20.0 * log10(0.25)) < 0.05} "read $level"

# The tone 5 kHz below fs/4 is 10 kHz off the reading frequency and must not
# pass for the right one.
set level [tone::level_db [sine 320 0.5 $mirror] $ratio]
check "tone at fs/4 - 5 kHz reads wrong" {abs($level - 20.0 * log10(0.5)) > 0.3} "read $level"

# bitstream through the file reader
set levels [bitstream 400 0.5 $ratio]
set rows {}
set index 0
foreach value $levels {
    lappend rows "[expr {$index * 1.5e-7}] $value 0.3 0.2"
    incr index
}
set path [file join $scratch good.txt]
write_samples $path "time bs ratio_a ratio_b" $rows
lassign [run_reader $path] status output
check "bitstream file is read" {$status == 0} $output
if {$status == 0 && [regexp {tone_error_db = (\S+)} $output -> error_db]} {
    check "bitstream of -6 dBFS reads within 0.3 dB" {abs($error_db) < 0.3} "error $error_db"
} else {
    check "bitstream of -6 dBFS reads within 0.3 dB" 0 $output
}

set status [catch {exec tclsh [file join $root scripts tone.tcl] --supply [file join $scratch good.txt]} output]
check "supply reading prints its level in dBFS" {$status == 0 && [regexp -line {^supply_tone_dbfs = -[56]\.\d+$} $output]} $output
check "supply reading prints the largest state" {$status == 0 && [regexp -line {^state_ratio = 0\.3000$} $output]} $output

# worst state in both orders
check "worst of 0.3 then 0.7" {[tone::worst {{0.3 0.7}}] == 0.7}
check "worst of 0.7 then 0.3" {[tone::worst {{0.7 0.3}}] == 0.7}
check "worst across columns, larger first" {[tone::worst {{0.6 0.1} {0.2 0.4}}] == 0.6}
check "worst across columns, larger last" {[tone::worst {{0.2 0.4} {0.6 0.1}}] == 0.6}

# the window only counts clocks 80 to 399
set table [dict create bs $levels ratio_a [lrepeat 400 0.2]]
dict set table ratio_a [lreplace [dict get $table ratio_a] 10 10 0.95]
set figures [tone::figures $table]
check "state outside the reading window is not counted" {[dict get $figures state_ratio] == 0.2}
dict set table ratio_a [lreplace [dict get $table ratio_a] 200 200 0.85]
set figures [tone::figures $table]
check "state inside the reading window is counted" {[dict get $figures state_ratio] == 0.85}

# inputs that must fail
lassign [run_reader [file join $scratch missing.txt]] status output
check "missing file fails" {$status != 0 && [string match "*no sample file*" $output]} $output
set path [file join $scratch empty.txt]
close [open $path w]
lassign [run_reader $path] status output
check "empty file fails" {$status != 0 && [string match "*empty*" $output]} $output
foreach case [lsort [glob -directory $cases garbled_*.txt]] {
    lassign [run_reader $case] status output
    check "garbled [file tail $case] fails" {$status != 0 && [string match "tone: *" $output]} $output
}
check "metastable level fails" {[catch {tone::bits {1 0 0.5 1}} message] && [string match "*neither 0 nor 1*" $message]}
set path [file join $scratch short.txt]
write_samples $path "time bs ratio_a ratio_b" [lrange $rows 0 99]
lassign [run_reader $path] status output
check "short bitstream fails" {$status != 0 && [string match "*clocks in the bitstream*" $output]} $output

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
