#!/usr/bin/env tclsh
# Tone amplitudes of an ngspice wrdata waveform: tclsh tools/tones.tcl im3|rej3|spectrum [FILE]

proc fail {message} {
    puts stderr "tones: $message"
    exit 1
}

proc read_wave {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set times {}
    set values {}
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] < 2} {
            close $channel
            fail "$path line $number: expected time and value"
        }
        lassign $fields time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            close $channel
            fail "$path line $number: not a number"
        }
        lappend times $time
        lappend values $value
    }
    close $channel
    if {[llength $times] < 16} {
        fail "$path holds [llength $times] samples, too few"
    }
    return [list $times $values]
}

# amplitude of one frequency by correlation over the window; the trapezoid weights make a
# window whose two ends are the same phase exact, offset included
proc amplitude {times values frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set last [expr {[llength $times] - 1}]
    set sumc 0.0
    set sums 0.0
    set index 0
    foreach time $times value $values {
        set weight [expr {($index == 0 || $index == $last) ? 0.5 : 1.0}]
        set sumc [expr {$sumc + $weight * $value * cos($omega * $time)}]
        set sums [expr {$sums + $weight * $value * sin($omega * $time)}]
        incr index
    }
    return [expr {2.0 * hypot($sumc, $sums) / $last}]
}

proc decibels {ratio} {
    if {$ratio <= 0} {
        fail "a tone has zero amplitude"
    }
    return [expr {20.0 * log10($ratio)}]
}

lassign $argv mode path
if {$path eq ""} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    set path [file join $folder tones.txt]
}
lassign [read_wave $path] times values

switch -- $mode {
    im3 {
        set lower [amplitude $times $values 97e6]
        set tone1 [amplitude $times $values 99e6]
        set tone2 [amplitude $times $values 101e6]
        set upper [amplitude $times $values 103e6]
        set product [expr {max($lower, $upper)}]
        set tone [expr {min($tone1, $tone2)}]
        puts [format "im3_dbc = %.3f" [decibels [expr {$tone > 0 ? $product / $tone : 0}]]]
    }
    rej3 {
        # the blocker is off 300 MHz, so the channel's own third harmonic does not add to it
        set channel [amplitude $times $values 100e6]
        set third [amplitude $times $values 295e6]
        puts [format "rej3_db = %.3f" [decibels [expr {$third > 0 ? $channel / $third : 0}]]]
    }
    spectrum {
        # 85 to 115 MHz in 1 MHz steps, in dB below the stronger of the two IM3 tones
        set reference [expr {max([amplitude $times $values 99e6], [amplitude $times $values 101e6])}]
        for {set step 85} {$step <= 115} {incr step} {
            set level [amplitude $times $values [expr {$step * 1e6}]]
            puts [format "spectrum %d %.3f" $step [expr {$level > 0 ? [decibels [expr {$level / $reference}]] : -200.0}]]
        }
    }
    default {
        fail "usage: tones.tcl im3|rej3|spectrum \[FILE\]"
    }
}
