#!/usr/bin/env tclsh
# Failure paths of flow/flow.tcl, on a copy of the project with a stand-in ORFS Makefile

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flow_script_test_[pid]]
file delete -force $work
file mkdir $work
source [file join $root tests report.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    if {![file exists $path]} { return "" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Project copy
set project [file join $work project]
file mkdir [file join $project flow]
foreach name {flow.tcl config.mk tune_search.sdc post_cts.tcl} {
    file copy [file join $root flow $name] [file join $project flow $name]
}
write_file [file join $project rtl tune_search.sv] "module tune_search;\nendmodule\n"
write_file [file join $work kit fake.lib] "library (fake) { }\n"

# The stand-in Makefile answers print-NAME as ORFS does, and its default target runs
# the recipe of one case, with WORK_HOME from the command line.
proc stub_flow {name recipe} {
    global work
    set home [file join $work stubs $name]
    set lib [file join $work kit fake.lib]
    set text "RESULTS_DIR = \$(WORK_HOME)/results\nREPORTS_DIR = \$(WORK_HOME)/reports\nLOG_DIR = \$(WORK_HOME)/logs\n"
    append text "SLOW_LIB_FILES = $lib\nFAST_LIB_FILES = $lib\n\n"
    append text "all:\n\tmkdir -p \$(RESULTS_DIR) \$(REPORTS_DIR) \$(LOG_DIR)\n"
    foreach line $recipe { append text "\t$line\n" }
    append text "\nprint-%:\n\t\$(info \$*: \$(\$*))\n\t@true\n"
    write_file [file join $home Makefile] $text
    return $home
}

# One run of the copy; returns exit status, stdout and stderr
proc run_flow {settings {script ""}} {
    global project work
    if {$script eq ""} { set script [file join $project flow flow.tcl] }
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) [file join $work signoff_dir]
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) [file join $work kit] }
    foreach {name value} $settings {
        if {$value eq "-"} { unset -nocomplain ::env($name) } else { set ::env($name) $value }
    }
    set out [file join $work out.txt]
    set err [file join $work err.txt]
    set status [catch {exec [info nameofexecutable] $script > $out 2> $err} message options]
    set code 0
    if {$status} {
        set code -1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} { set code [lindex $error_code 2] }
    }
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} { unset ::env($name) }
    }
    dict for {name value} $saved { set ::env($name) $value }
    return [list $code [read_file $out] [read_file $err]]
}

# A failed run must exit non-zero, say why, and print no figure
proc expect_failure {name result pattern} {
    lassign $result code out err
    set figures [regexp -all -line {^\s*\w+\s*=\s*\S+} $out]
    report $name [expr {$code != 0 && [regexp -- $pattern $err] && !$figures}] \
        "exit $code, stdout '[string trim $out]', stderr '[string trim $err]'"
}

set good_flow [stub_flow good {
    "touch $(RESULTS_DIR)/6_final.odb $(RESULTS_DIR)/6_final.spef $(REPORTS_DIR)/5_route_drc.rpt"
    "echo '[INFO DRT-0199]   Number of violations = 0.' > $(LOG_DIR)/5_2_route.log"
}]

# Settings and sources
expect_failure "FLOW_HOME unset" [run_flow {FLOW_HOME -}] {FLOW_HOME is not set}
expect_failure "FLOW_HOME without ORFS" [run_flow [list FLOW_HOME [file join $work empty]]] {ORFS Makefile not found}
expect_failure "PDK_ROOT unset" [run_flow [list FLOW_HOME $good_flow PDK_ROOT -]] {PDK_ROOT is not set}
expect_failure "openroad missing" [run_flow [list FLOW_HOME $good_flow PATH /nonexistent:/bin]] {is not on PATH}
expect_failure "work folder inside FLOW_HOME" [run_flow [list FLOW_HOME $good_flow SIGNOFF_DIR [file join $good_flow run]]] {inside FLOW_HOME}

file rename [file join $project rtl tune_search.sv] [file join $work tune_search.sv]
expect_failure "RTL missing" [run_flow [list FLOW_HOME $good_flow]] {RTL not found}
file rename [file join $work tune_search.sv] [file join $project rtl tune_search.sv]

# The flow itself
set broken [stub_flow broken {"@echo 'Error: synthesis stopped'" "@exit 2"}]
expect_failure "flow fails" [run_flow [list FLOW_HOME $broken]] {ORFS run failed}
set log [file join $work signoff_dir flow make.log]
report "flow log under SIGNOFF_DIR" [string match "*synthesis stopped*" [read_file $log]] "no flow log at $log"

set no_odb [stub_flow no_odb {"touch $(REPORTS_DIR)/5_route_drc.rpt $(RESULTS_DIR)/6_final.spef"}]
expect_failure "routed database missing" [run_flow [list FLOW_HOME $no_odb]] {routed database not found}

set no_drc [stub_flow no_drc {"touch $(RESULTS_DIR)/6_final.odb $(RESULTS_DIR)/6_final.spef"}]
expect_failure "DRC report missing" [run_flow [list FLOW_HOME $no_drc]] {route DRC report not found}

# Routing DRC count
set uncounted [stub_flow uncounted {
    "touch $(RESULTS_DIR)/6_final.odb $(RESULTS_DIR)/6_final.spef $(REPORTS_DIR)/5_route_drc.rpt"
    "echo 'detailed_route finished' > $(LOG_DIR)/5_2_route.log"
}]
expect_failure "route log without a count" [run_flow [list FLOW_HOME $uncounted]] {no violation count}

set disagreeing [stub_flow disagreeing {
    "printf 'violation type: Short\\n  srcs: a b\\nviolation type: Metal Spacing\\n  srcs: c\\n' > $(REPORTS_DIR)/5_route_drc.rpt"
    "touch $(RESULTS_DIR)/6_final.odb $(RESULTS_DIR)/6_final.spef"
    "echo '[INFO DRT-0199]   Number of violations = 3.' > $(LOG_DIR)/5_2_route.log"
}]
expect_failure "DRC report and log disagree" [run_flow [list FLOW_HOME $disagreeing]] {ends on 3 violations but .* lists 2}

# A database that openroad can't read
expect_failure "unreadable database" [run_flow [list FLOW_HOME $good_flow]] {openroad failed in layout}

# A stand-in openroad prints the FIGURE lines of each session from the environment
set bin [file join $work bin]
write_file [file join $bin openroad] [join {
    "#!/bin/sh"
    "case \"$4\" in"
    "    *layout.tcl) printf '%s\\n' \"$STUB_LAYOUT\" ;;"
    "    *sta_slow.tcl) printf '%s\\n' \"$STUB_SLOW\" ;;"
    "    *sta_fast.tcl) printf '%s\\n' \"$STUB_FAST\" ;;"
    "esac"
} \n]\n
file attributes [file join $bin openroad] -permissions 0755

set counted [stub_flow counted {
    "printf 'violation type: Short\\n  srcs: a b\\nviolation type: Metal Spacing\\n  srcs: c\\n' > $(REPORTS_DIR)/5_route_drc.rpt"
    "touch $(RESULTS_DIR)/6_final.odb $(RESULTS_DIR)/6_final.spef"
    "printf 'Number of violations = 7.\\nNumber of violations = 2.\\n' > $(LOG_DIR)/5_2_route.log"
}]

proc stubbed {layout slow fast} {
    global bin counted
    return [list FLOW_HOME $counted PATH $bin:$::env(PATH) \
        STUB_LAYOUT [join $layout \n] STUB_SLOW [join $slow \n] STUB_FAST [join $fast \n]]
}

proc figures {text} {
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] { dict set found $name $value }
    return $found
}

proc expect_figures {name result expected {paths {}}} {
    lassign $result code out err
    set found [figures $out]
    set ok [expr {$code == 0 && [dict size $found] == 10}]
    dict for {key value} $expected {
        if {![dict exists $found $key] || [dict get $found $key] != $value} { set ok 0 }
    }
    foreach line $paths {
        if {[lsearch -exact [split $out \n] $line] < 0} { set ok 0 }
    }
    report $name $ok "exit $code, stdout '[string trim $out]', stderr '[string trim $err]'"
}

# Session output with both worst paths named
proc session {setup hold {setup_path "a/CLK b/D"} {hold_path "c/CLK d/D"}} {
    return [list "FIGURE setup $setup" "PATH setup $setup_path" "FIGURE hold $hold" "PATH hold $hold_path"]
}

# Worst of the two corners, each way round, with the worst path of each, and the sum of the three counts
set layout {"FIGURE antenna_violations 3" "FIGURE unrouted_nets 4"}
expect_figures "slow corner worse in setup" [run_flow [stubbed $layout \
        [session 1.5 0.4 "in_a r_1/D" "r_2/CLK r_3/D"] [session 2.5 0.2 "in_b r_4/D" "rst r_5/RESET_B"]]] \
    {setup_slack_ns 1.5 hold_slack_ns 0.2 violations 9 drc_violations 2 antenna_violations 3 unrouted_nets 4
     setup_slack_slow_ns 1.5 setup_slack_fast_ns 2.5 hold_slack_slow_ns 0.4 hold_slack_fast_ns 0.2} \
    {"setup_path: slow corner, from in_a to r_1/D" "hold_path: fast corner, from rst to r_5/RESET_B"
     "setup_path_fast: from in_b to r_4/D" "hold_path_slow: from r_2/CLK to r_3/D"}
expect_figures "fast corner worse in setup" [run_flow [stubbed $layout \
        [session 2.5 0.2 "in_a r_1/D" "r_2/CLK r_3/D"] [session -1.5 0.4 "in_b r_4/D" "rst r_5/RESET_B"]]] \
    {setup_slack_ns -1.5 hold_slack_ns 0.2 setup_slack_slow_ns 2.5 setup_slack_fast_ns -1.5} \
    {"setup_path: fast corner, from in_b to r_4/D" "hold_path: slow corner, from r_2/CLK to r_3/D"}

# Figures that a session did not give
expect_failure "antenna count missing" [run_flow [stubbed {"FIGURE unrouted_nets 0"} \
    {"FIGURE setup 1" "FIGURE hold 1"} {"FIGURE setup 1" "FIGURE hold 1"}]] {no antenna_violations from layout}
expect_failure "hold slack missing" [run_flow [stubbed $layout \
    [session 1 1] {"FIGURE setup 1" "PATH setup a/CLK b/D"}]] {no hold from sta_fast}
expect_failure "hold path not named" [run_flow [stubbed $layout \
    [session 1 1] {"FIGURE setup 1" "PATH setup a/CLK b/D" "FIGURE hold 1"}]] {no hold_path from sta_fast}
expect_failure "slack not a number" [run_flow [stubbed $layout \
    {"FIGURE setup INF" "FIGURE hold 1"} {"FIGURE setup 1" "FIGURE hold 1"}]] {sta_slow gave 'INF' for setup}
expect_failure "count not a whole number" [run_flow [stubbed {"FIGURE antenna_violations 0.5" "FIGURE unrouted_nets 0"} \
    {"FIGURE setup 1" "FIGURE hold 1"} {"FIGURE setup 1" "FIGURE hold 1"}]] {no count}

finish $work
