#!/usr/bin/env tclsh
# Known-answer and bad-input tests of tools/tones.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools tones.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tones_test_[pid]]
file mkdir $work
source [file join $root tests report.tcl]

# 1 us at 100 ps with an offset, as ngspice's linearize writes it
proc write_wave {path components} {
    set channel [open $path w]
    for {set index 0} {$index <= 10000} {incr index} {
        set time [expr {$index * 1e-10}]
        set value 0.3
        foreach {frequency amplitude} $components {
            set value [expr {$value + $amplitude * sin(2.0 * acos(-1) * $frequency * 1e6 * $time + 0.7)}]
        }
        puts $channel [format "%.6e %.9e" $time $value]
    }
    close $channel
}

proc run_tool {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args 2>@1} output]
    return [list $status $output]
}

# known answers
set cases [open [file join $root tests cases tones.txt] r]
while {[gets $cases line] >= 0} {
    if {[string match "#*" $line] || [string trim $line] eq ""} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    set components [lassign $fields name mode expected]
    set path [file join $work $name.txt]
    write_wave $path $components
    lassign [run_tool $mode $path] status output
    if {$status != 0 || ![regexp {=\s*(\S+)} $output -> value]} {
        report $name 0 "no figure: $output"
        continue
    }
    report $name [expr {abs($value - $expected) < 0.05}] "got $value, expected $expected"
}
close $cases

# spectrum: the stronger tone at 0 dB, an IM3 product at its level, and unequal tones in both orders
set cases [open [file join $root tests cases tones_spectrum.txt] r]
while {[gets $cases line] >= 0} {
    if {[string match "#*" $line] || [string trim $line] eq ""} {
        continue
    }
    set components [lassign [regexp -all -inline {\S+} $line] name bin expected]
    set path [file join $work $name.txt]
    write_wave $path $components
    lassign [run_tool spectrum $path] status output
    if {$status != 0 || ![regexp -line "^spectrum $bin (\\S+)" $output -> value]} {
        report $name 0 "no line for $bin MHz: $output"
        continue
    }
    report $name [expr {abs($value - $expected) < 0.05}] "got $value at $bin MHz, expected $expected"
}
close $cases

# bad input must fail
lassign [run_tool im3 [file join $work missing.txt]] status output
report missing_file [expr {$status != 0}] "exit 0 on a missing file"

set path [file join $work garbled.txt]
write_wave $path {99 0.1 101 0.1 97 0.001}
set channel [open $path a]
puts $channel "5.0e-7 overflow"
close $channel
lassign [run_tool im3 $path] status output
report garbled_line [expr {$status != 0}] "exit 0 on a garbled line"

set path [file join $work short.txt]
set channel [open $path w]
puts $channel "0 1.0"
close $channel
lassign [run_tool rej3 $path] status output
report too_short [expr {$status != 0}] "exit 0 on two samples"

lassign [run_tool thd [file join $work im3_lower.txt]] status output
report unknown_mode [expr {$status != 0}] "exit 0 on an unknown mode"

finish $work
