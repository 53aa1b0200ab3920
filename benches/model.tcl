# model: block benches at the corner, the filter model against the transistors, the search on it

proc fail {message} {
    puts "model: $message"
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this bench through signoff"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        fail "$name names $env($name), which can't be read"
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# the frequency grid of every block table
set sweep "ac dec 20 10e6 2e9"

# ports of each block: name, input kind, output kind
# held: each side on a copy of vcm; floating: differential only, the cell holds its common mode;
# open: the output voltage is read into the block's own load
set blocks {
    units {
        {g1al held held} {g1ah held held} {g1ao held held}
        {g2al held held} {g2ah held held} {g2ao held held}
        {g1bl held held} {g1bh held held} {g1bo held held}
        {g2bl held held} {g2bh held held} {g2bo held held}
    }
    integrator {
        {il0 held floating} {il1 held floating} {il2 held floating} {il3 held floating}
        {il4 held floating} {il5 held floating} {il6 held floating}
        {ih0 held floating}
        {ilb held floating} {ihb held floating}
    }
    buffer {
        {buf held open} {cpl held held}
    }
}

# ngspice runs in the run folder, where it leaves its model warnings (bsim4v5.out). It finds the
# decks' nested includes (benches/...) through the sourcepath of signoff's own .spiceinit, which
# a .spiceinit in the run folder would hide.

# run one deck in the run folder, and stop the bench if ngspice fails
proc simulate {name text} {
    global dir root
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set log [file join $dir $name.log]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $root
    if {$status} {
        fail "ngspice failed on $name ($message); see $log"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line] || [regexp {simulation\(s\) aborted} $line]} {
            fail "ngspice reported '$line' on $name; see $log"
        }
    }
    return $output
}

# deck head: corner, cells, and the block's own devices
proc head {title body} {
    global env root
    set text "* model block: $title\n"
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    foreach file $body {
        append text ".include [file join $root $file]\n"
    }
    return $text
}

# two-port admittances of a block's ports, inputs driven first and outputs second
proc twoport {block ports} {
    global sweep dir
    set sources ""
    set drive_in ""
    set drive_out ""
    set quiet_in ""
    set in_vectors ""
    set out_vectors ""
    set read_in ""
    set read_out ""
    foreach port $ports {
        lassign $port name inkind outkind
        append sources "v${name}_ip ${name}_ip hold dc 0 ac 0\n"
        append sources "v${name}_in ${name}_in hold dc 0 ac 0 180\n"
        append drive_in "alter @v${name}_ip\[acmag\] = 0.5\nalter @v${name}_in\[acmag\] = 0.5\n"
        append quiet_in "alter @v${name}_ip\[acmag\] = 0\nalter @v${name}_in\[acmag\] = 0\n"
        set input_current "(i(v${name}_in) - i(v${name}_ip)) / 2"
        switch $outkind {
            held {
                append sources "v${name}_op ${name}_op hold dc 0 ac 0\n"
                append sources "v${name}_on ${name}_on hold dc 0 ac 0 180\n"
                append drive_out "alter @v${name}_op\[acmag\] = 0.5\nalter @v${name}_on\[acmag\] = 0.5\n"
                set output_current "(i(v${name}_on) - i(v${name}_op)) / 2"
            }
            floating {
                append sources "v${name}_od ${name}_op ${name}_on dc 0 ac 0\n"
                append drive_out "alter @v${name}_od\[acmag\] = 1\n"
                set output_current "-i(v${name}_od)"
            }
            open {
                set output_current "v(${name}_op) - v(${name}_on)"
            }
            default {
                fail "unknown port kind $outkind"
            }
        }
        append read_in "let ${name}_y11 = $input_current\nlet ${name}_y21 = $output_current\n"
        lappend in_vectors ${name}_y11 ${name}_y21
        if {$outkind ne "open"} {
            append read_out "let ${name}_y12 = $input_current\nlet ${name}_y22 = $output_current\n"
            lappend out_vectors ${name}_y12 ${name}_y22
        }
    }
    set text "\n* port sources\n$sources\n.control\nset num_threads=1\noption klu\nop\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "\n* inputs driven\n$drive_in$sweep\n$read_in"
    append text "wrdata [file join $dir ${block}_in.txt] $in_vectors\ndestroy\n"
    if {$out_vectors ne ""} {
        append text "\n* outputs driven\n$quiet_in$drive_out$sweep\n$read_out"
        append text "wrdata [file join $dir ${block}_out.txt] $out_vectors\ndestroy\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# columns of a wrdata table: frequency, then the real and imaginary part of each vector
proc read_table {file} {
    global dir
    set path [file join $dir $file]
    if {![file readable $path]} {
        fail "ngspice wrote no $file"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lrange [lindex $lines 0] 1 end]
    set table [dict create frequency {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names] + 1} {
            fail "$file has a short line: $line"
        }
        dict lappend table frequency [lindex $line 0]
        set column 1
        foreach {name same} $names {
            if {$name ne $same} {
                fail "$file: column $name is not complex"
            }
            dict lappend table $name [list [lindex $line $column] [lindex $line [expr {$column + 1}]]]
            incr column 2
        }
    }
    return $table
}

# block benches
set tables [dict create]
foreach {block ports} $blocks {
    simulate $block "[head $block benches/model_$block.inc][twoport $block $ports]"
    foreach side {in out} {
        if {$side eq "in" || [file exists [file join $dir ${block}_$side.txt]]} {
            set tables [dict merge $tables [read_table ${block}_$side.txt]]
        }
    }
}
set frequencies [dict get $tables frequency]
if {[llength $frequencies] < 40} {
    fail "the block tables have [llength $frequencies] frequencies"
}

# one figure that a deck printed as 'name = number'
proc printed {deck output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value] || ![string is double -strict $value]} {
        fail "the $deck deck printed no $name"
    }
    return $value
}

# bank bits' settling
set output [simulate bank "[head bank benches/model_bank.inc].end\n"]
foreach bit {0 1 2 3 4 5} {
    foreach kind {on off} {
        set tau($kind,$bit) [printed bank $output bank_tau_${kind}_ns_$bit]
        if {$tau($kind,$bit) <= 0} {
            fail "bank_tau_${kind}_ns_$bit is $tau($kind,$bit)"
        }
    }
}
foreach kind {on off} {
    set residual($kind) [printed bank $output bank_residual_$kind]
    if {$residual($kind) < -0.01 || $residual($kind) > 1} {
        fail "bank_residual_$kind is $residual($kind)"
    }
    set residual($kind) [expr {max(0.0, $residual($kind))}]
}

# model parameters: the grid, then each port's four admittances
set params [file join $dir model_params.txt]
set channel [open $params w]
puts $channel "nonet_model $corner: written by benches/model.tcl, the model bench, from the block benches in this folder"
puts $channel "points [llength $frequencies]"
puts $channel "frequency $frequencies"
foreach {block ports} $blocks {
    foreach port $ports {
        set name [lindex $port 0]
        puts -nonewline $channel "entry $name"
        foreach y {y11 y12 y21 y22} {
            set key ${name}_$y
            if {[dict exists $tables $key]} {
                set values [dict get $tables $key]
            } else {
                set values [lrepeat [llength $frequencies] {0 0}]
            }
            if {[llength $values] != [llength $frequencies]} {
                fail "$key has [llength $values] points"
            }
            puts -nonewline $channel " [lmap value [join $values] {format %.7g $value}]"
        }
        puts $channel ""
    }
}
puts $channel "bank_tau_on_ns [lmap bit {0 1 2 3 4 5} {set tau(on,$bit)}]"
puts $channel "bank_tau_off_ns [lmap bit {0 1 2 3 4 5} {set tau(off,$bit)}]"
puts $channel "bank_residual $residual(on) $residual(off)"
puts $channel "end"
close $channel

# transistor filter: the peak code and centre of each channel
set output [simulate filter "[head filter {design/biquad.spice design/nonet.spice benches/model_filter.inc}].end\n"]
set channels {48 100 287}
foreach channel $channels {
    foreach figure [list code_$channel f0_${channel}_mhz] {
        set transistor($figure) [printed filter $output $figure]
    }
}

# the model at the transistor codes, and the search on it
set build [file join $dir model_tb]
set sources [list rtl/tune_search.sv model/rssi_detector.sv model/nonet_model.sv benches/model_tb.sv]
if {[catch {exec iverilog -g2012 -I benches -o $build {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
set arguments [list +model_params=$params]
foreach channel $channels {
    lappend arguments +code_$channel=$transistor(code_$channel)
}
if {[catch {exec vvp -n $build {*}$arguments} output]} {
    fail "the model run failed: $output"
}
set log [open [file join $dir model_tb.log] w]
puts $log $output
close $log

# figures
set worst_f0 0
foreach channel $channels {
    if {![regexp -line "^model_f0_$channel = (\\S+)" $output -> model] || ![string is double -strict $model]} {
        fail "the model printed no f0 for the $channel MHz channel"
    }
    set error [expr {100.0 * abs($model - $transistor(f0_${channel}_mhz)) / $transistor(f0_${channel}_mhz)}]
    set worst_f0 [expr {max($worst_f0, $error)}]
    puts "code_$channel = $transistor(code_$channel)"
    puts "f0_${channel}_mhz = $transistor(f0_${channel}_mhz)"
    puts "model_f0_${channel}_mhz = $model"
    puts "f0_err_${channel}_pct = [format %.3f $error]"
}
puts "f0_err_pct = [format %.3f $worst_f0]"
set worst_code 0
foreach channel $channels {
    if {![regexp -line "^search_code_$channel = (\\d+)" $output -> landed]} {
        fail "the search on the model printed no code for the $channel MHz channel"
    }
    set error [expr {abs($landed - $transistor(code_$channel))}]
    set worst_code [expr {max($worst_code, $error)}]
    puts "search_code_$channel = $landed"
}
puts "code_err = $worst_code"
