#!/usr/bin/env tclsh
# Tuning-search logic through the stock OpenROAD flow, then timing and violations of the routed block

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc need_file {path what} {
    if {![file isfile $path]} { fail "$what not found: $path" }
}

proc need_program {name} {
    if {[auto_execok $name] eq ""} { fail "$name is not on PATH" }
}

set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root flow config.mk]
set sdc [file join $root flow tune_search.sdc]

# Tools and sources
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set makefile [file join $::env(FLOW_HOME) Makefile]
need_file $makefile "ORFS Makefile"
need_file $config "design configuration"
need_file $sdc "SDC"
need_file [file join $root rtl tune_search.sv] "RTL"
foreach name {make openroad yosys} { need_program $name }

# Work folder
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
if {[string first [file normalize $::env(FLOW_HOME)]/ $work/] == 0} {
    fail "work folder $work lies inside FLOW_HOME"
}
file delete -force $work
file mkdir $work

# Scratch for Yosys's ABC
set ::env(TMPDIR) /tmp
set make_args [list -f $makefile DESIGN_CONFIG=$config WORK_HOME=[file join $work orfs] NUM_CORES=2]

proc make_variables {names} {
    global make_args
    set command [list make -s {*}$make_args]
    foreach name $names { lappend command print-$name }
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "make could not list the flow's variables: $output"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value] && $name in $names} {
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            fail "the flow gives no value for $name"
        }
    }
    return $values
}

set paths [make_variables {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES}]
foreach name {SLOW_LIB_FILES FAST_LIB_FILES} {
    foreach lib [dict get $paths $name] { need_file $lib "Liberty of $name" }
}

# Stock flow
set flow_log [file join $work make.log]
puts "flow: ORFS on [file tail $config], log in $flow_log"
set started [clock milliseconds]
if {[catch {exec make {*}$make_args > $flow_log 2>@1} message]} {
    set channel [open $flow_log]
    set lines [lrange [split [string trimright [read $channel]] \n] end-24 end]
    close $channel
    puts stderr [join $lines \n]
    fail "the ORFS run failed ([lindex [split $message \n] end])"
}
puts "flow: ORFS finished in [expr {([clock milliseconds] - $started) / 1000}] s"

set results [dict get $paths RESULTS_DIR]
set odb [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
set drc_report [file join [dict get $paths REPORTS_DIR] 5_route_drc.rpt]
set route_log [file join [dict get $paths LOG_DIR] 5_2_route.log]
need_file $odb "routed database"
need_file $spef "final parasitics"
need_file $drc_report "route DRC report"
need_file $route_log "detailed-routing log"

# Routing DRC
proc count_drc {report log} {
    set channel [open $report]
    set listed [regexp -all -line {^\s*violation type:} [read $channel]]
    close $channel
    set channel [open $log]
    set totals [regexp -all -inline -line {Number of violations = (\d+)\.} [read $channel]]
    close $channel
    if {![llength $totals]} { fail "no violation count in $log" }
    set final [lindex $totals end]
    if {$final != $listed} {
        fail "the router's log ends on $final violations but $report lists $listed"
    }
    return $listed
}
set drc [count_drc $drc_report $route_log]

# OpenROAD sessions
proc run_openroad {name script} {
    global work
    set path [file join $work $name.tcl]
    set log [file join $work $name.log]
    set channel [open $path w]
    puts $channel $script
    close $channel
    if {[catch {exec openroad -no_init -no_splash -exit $path > $log 2>@1} message]} {
        fail "openroad failed in $name, see $log ([lindex [split $message \n] end])"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found {}
    foreach {line key value} [regexp -all -inline -line {^FIGURE (\S+) (\S+)$} $text] {
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} { fail "$name gave '$value' for $key" }
        dict set found $key $value
    }
    foreach {line key from to} [regexp -all -inline -line {^PATH (\S+) (\S+) (\S+)$} $text] {
        dict set found ${key}_path [list $from $to]
    }
    return $found
}

set layout_script [format {
    read_db %s
    set block [ord::get_db_block]
    puts "FIGURE antenna_violations [check_antennas]"
    set unrouted 0
    foreach net [$block getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} {
            puts "unrouted net [$net getName]"
            incr unrouted
        }
    }
    if {!$unrouted && ![$block designIsRouted 1]} { error "the database reports nets that are not routed" }
    puts "FIGURE unrouted_nets $unrouted"
} [list $odb]]
set layout [run_openroad layout $layout_script]

# Each corner is timed alone, with its own Liberty, because the SDC's port budgets follow that corner's tree
set timing {}
foreach corner {slow fast} {
    set libs [dict get $paths [string toupper $corner]_LIB_FILES]
    set script [format {
        foreach lib %s { read_liberty $lib }
        read_db %s
        set ::clock_tree_built 1
        read_sdc %s
        read_spef %s
        report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
        report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
        foreach {key side} {setup max hold min} {
            set slack [worst_slack -$side]
            if {abs($slack) > 1e6} { error "no constrained $key path" }
            set ends [find_timing_paths -path_delay $side -group_path_count 1 -sort_by_slack]
            if {![llength $ends]} { error "no $key path to name" }
            set worst [lindex $ends 0]
            if {abs([get_property $worst slack] - $slack) > 1e-3} {
                error "the first $key path has [get_property $worst slack] ns, not the worst slack $slack ns"
            }
            puts "FIGURE $key [format %%.3f $slack]"
            puts "PATH $key [get_full_name [get_property $worst startpoint]] [get_full_name [get_property $worst endpoint]]"
        }
    } [list $libs] [list $odb] [list $sdc] [list $spef]]
    dict set timing $corner [run_openroad sta_$corner $script]
}

# Figures
proc figure {values key source} {
    if {![dict exists $values $key]} { fail "no $key from $source" }
    return [dict get $values $key]
}
proc count {values key source} {
    set value [figure $values $key $source]
    if {![string is digit -strict $value]} { fail "$source gave '$value' for $key, which is no count" }
    return $value
}
set antenna [count $layout antenna_violations layout]
set unrouted [count $layout unrouted_nets layout]
foreach corner {slow fast} {
    foreach key {setup hold} {
        set slack($key,$corner) [figure [dict get $timing $corner] $key sta_$corner]
        set path($key,$corner) [figure [dict get $timing $corner] ${key}_path sta_$corner]
    }
}

# Worst path of each check, named beside its figure
foreach key {setup hold} {
    set worst [expr {$slack($key,slow) <= $slack($key,fast) ? "slow" : "fast"}]
    puts "${key}_slack_ns = $slack($key,$worst)"
    lassign $path($key,$worst) from to
    puts "${key}_path: $worst corner, from $from to $to"
}
puts "violations = [expr {$drc + $antenna + $unrouted}]"
puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "unrouted_nets = $unrouted"
foreach key {setup hold} {
    foreach corner {slow fast} {
        puts "${key}_slack_${corner}_ns = $slack($key,$corner)"
        lassign $path($key,$corner) from to
        puts "${key}_path_${corner}: from $from to $to"
    }
}
