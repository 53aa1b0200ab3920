#!/usr/bin/env tclsh
# Tuning-search logic benches in Icarus: the search at every corner's model parameters, directed cases and reset

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt ss_cold ss_hot ff_cold ff_hot}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# output folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
    if {![file isdirectory $out]} {
        fail "SIGNOFF_DIR $out is not a folder"
    }
} else {
    set out [file join $root build logic]
    file mkdir $out
}

# Icarus's temporary files go to the output folder as well.
set env(TMPDIR) $out

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

set search_sources {rtl/tune_search.sv model/rssi_detector.sv model/nonet_model.sv benches/logic_tb.sv}
set reset_sources {rtl/tune_search.sv benches/logic_reset_tb.sv}
set directed_sources {rtl/tune_search.sv benches/logic_directed_tb.sv}
foreach path [concat $search_sources $reset_sources $directed_sources] {
    if {![file isfile [file join $root $path]]} {
        fail "$path is missing"
    }
}
foreach corner $corners {
    set params [file join $root tests cases model_$corner.txt]
    if {![file isfile $params]} {
        fail "tests/cases/model_$corner.txt is missing"
    }
}

proc compile {name top sources} {
    global root out
    set image [file join $out $name.vvp]
    set paths {}
    foreach path $sources {
        lappend paths [file join $root $path]
    }
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$paths 2>@1} message]} {
        fail "$name does not compile:\n$message"
    }
    return $image
}

# Runs one image and returns the value of its figure line, which must appear exactly once.
proc simulate {image log figure args} {
    set run [string trim "[file tail $image] [join $args]"]
    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        fail "$run failed, see $log"
    }
    set values [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        fail "$run printed [expr {[llength $values] / 2}] lines of $figure, see $log"
    }
    foreach line [split $output \n] {
        if {[string match "FAIL *" $line] || [string match "MISS *" $line]} {
            puts $line
        }
    }
    return [lindex $values 1]
}

# a second figure of a run that simulate has logged
proc logged {log figure} {
    set channel [open $log]
    set values [regexp -all -inline -line "^$figure = (\\d+)\$" [read $channel]]
    close $channel
    if {[llength $values] != 2} {
        fail "[file tail $log] has [expr {[llength $values] / 2}] lines of $figure"
    }
    return [lindex $values 1]
}

cd $root
set search_image [compile logic_tb logic_tb $search_sources]
set reset_image [compile logic_reset_tb logic_reset_tb $reset_sources]
set directed_image [compile logic_directed_tb logic_directed_tb $directed_sources]

# The cases beyond the three channels run at tt only, to keep the run short.
set failures 0
foreach corner $corners {
    set params [file join $root tests cases model_$corner.txt]
    set extra [expr {$corner eq "tt" ? "+special_cases" : ""}]
    set count [simulate $search_image [file join $out logic_tb_$corner.log] failures \
        +model_params=$params +corner=$corner {*}$extra]
    puts "corner $corner: $count failing cases"
    incr failures $count
}

# Directed cases on a scripted detector. Listed misses are printed and counted apart.
set directed_log [file join $out logic_directed_tb.log]
set count [simulate $directed_image $directed_log failures]
set misses [logged $directed_log misses]
puts "directed: $count failing cases, $misses listed misses"
incr failures $count

set unknown [simulate $reset_image [file join $out logic_reset_tb.log] unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
puts "directed_misses = $misses"
