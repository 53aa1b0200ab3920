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

# The model's entries in the order of its table slots
set entries {
    g1al g1ah g1ao g2al g2ah g2ao g1bl g1bh g1bo g2bl g2bh g2bo
    il0 il1 il2 il3 il4 il5 il6 ih0 ilb ihb buf cpl wa wb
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
# A port is {name inkind outkind measured}, on nets NAME_ip, NAME_in, NAME_op and NAME_on.
# held: each side on a copy of vcm; floating: differential only, the cell holds its common mode;
# open: the output voltage is read into the mixer model. A port that is not measured is only held.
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
        lassign $port name inkind outkind measured
        if {$inkind ne "held"} {
            fail "unknown input kind $inkind"
        }
        append sources "v${name}_ip ${name}_ip hold dc 0 ac 0\n"
        append sources "v${name}_in ${name}_in hold dc 0 ac 0 180\n"
        if {$measured} {
            append drive_in "alter @v${name}_ip\[acmag\] = 0.5\nalter @v${name}_in\[acmag\] = 0.5\n"
            append quiet_in "alter @v${name}_ip\[acmag\] = 0\nalter @v${name}_in\[acmag\] = 0\n"
        }
        set input_current "(i(v${name}_in) - i(v${name}_ip)) / 2"
        switch $outkind {
            held {
                append sources "v${name}_op ${name}_op hold dc 0 ac 0\n"
                append sources "v${name}_on ${name}_on hold dc 0 ac 0 180\n"
                if {$measured} {
                    append drive_out "alter @v${name}_op\[acmag\] = 0.5\nalter @v${name}_on\[acmag\] = 0.5\n"
                }
                set output_current "(i(v${name}_on) - i(v${name}_op)) / 2"
            }
            floating {
                append sources "v${name}_od ${name}_op ${name}_on dc 0 ac 0\n"
                if {$measured} {
                    append drive_out "alter @v${name}_od\[acmag\] = 1\n"
                }
                set output_current "-i(v${name}_od)"
            }
            open {
                append sources "x${name}_mixer ${name}_op ${name}_on mixer_load\n"
                set output_current "v(${name}_op) - v(${name}_on)"
            }
            default {
                fail "unknown output kind $outkind"
            }
        }
        if {!$measured} continue
        append read_in "let ${name}_y11 = $input_current\nlet ${name}_y21 = $output_current\n"
        lappend in_vectors ${name}_y11 ${name}_y21
        if {$outkind ne "open"} {
            append read_out "let ${name}_y12 = $input_current\nlet ${name}_y22 = $output_current\n"
            lappend out_vectors ${name}_y12 ${name}_y22
        }
    }
    set text "\n* port sources\n$sources\n.control\nset num_threads=1\noption klu\n"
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

# Blocks measured in place: the filter's own levels, with every element's signal nets cut apart.
# Each instance keeps only the elements it measures, and the first integrator, whose CMFB sets
# the units' load gates.
source [file join $root benches model_netlist.tcl]
set design [netlist_read [list $env(SIGNOFF_NETLIST) [file join $root design biquad.spice] [file join $root design nonet.spice]]]
set split_text ""
foreach {variant keep biquads} {l {} 2 h {xi1 xg1h xg2h} 2 bits {xi1} 1} {
    lassign [netlist_split_biquad $design model_biquad_$variant $keep] text biquad_ports groups($variant)
    append split_text $text
    lassign [netlist_split_nonet $design model_nonet_$variant model_biquad_$variant $biquad_ports $biquads] \
        text nonet_ports($variant) cascade top
    append split_text $text
    set kept($variant) $biquads
}
set top_params [netlist_top_params $design]

# Ports of one element in one instance: {name inkind outkind} and its pins on the port's nets
proc element_port {subckts model pins name} {
    switch $model {
        gm_unit {
            set kinds {held held}
            set nets [dict create inp ${name}_ip inn ${name}_in outp ${name}_op outn ${name}_on]
        }
        integrator {
            set kinds {held floating}
            set nets [dict create inp ${name}_ip inn ${name}_in outp ${name}_op outn ${name}_on \
                senp ${name}_op senn ${name}_on]
        }
        "" {
            set kinds {held held}
            set nets [dict create outp ${name}_ip outn ${name}_in v3p ${name}_op v3n ${name}_on]
        }
        default {
            fail "the model has no place for a $model in the biquad"
        }
    }
    set connections [dict create]
    dict for {pin net} $pins {
        if {![dict exists $nets $pin]} {
            fail "pin $pin of the biquad's [expr {$model eq "" ? "wire loads" : $model}] has no place in the model"
        }
        dict set connections $net [dict get $nets $pin]
    }
    return [list $kinds $connections]
}

# One instance of a split filter: its deck line, and its ports as twoport wants them.
# measure: element group or top role -> entry name
proc instance {name ports groups kept range code measure} {
    global cascade top top_params design
    set connections [dict create]
    set deck_ports {}

    # biquad elements
    foreach biquad [lrange $cascade 0 $kept-1] letter [lrange {a b} 0 $kept-1] {
        set prefix [lindex $biquad 0]
        dict for {group info} $groups {
            set port_name ${name}_${prefix}_$group
            set measured 0
            if {[dict exists $measure $letter,$group]} {
                set port_name [dict get $measure $letter,$group]
                set measured 1
            }
            lassign [element_port $design [dict get $info model] [dict get $info pins] $port_name] kinds nets
            lappend deck_ports [list $port_name {*}$kinds $measured]
            dict for {net deck_net} $nets {
                dict set connections ${prefix}_$net $deck_net
            }
        }
    }

    # top level: coupling from the pins to the first biquad, the buffer after the second, range
    set first [lindex $cascade 0 1]
    set second [lindex $cascade 1 1]
    set roles [dict create top_inp cpl_ip top_inn cpl_in \
        top_[dict get $first inp] cpl_op top_[dict get $first inn] cpl_on]
    set buffers 0
    foreach element $top {
        lassign $element element_name nets model
        if {$model ne "buffer"} continue
        incr buffers
        set pins [netlist_pins $design [list $element_name $nets $model]]
        if {[dict get $pins inp] ne "top_[dict get $second outp]" || [dict get $pins inn] ne "top_[dict get $second outn]"} {
            fail "the buffer $element_name is not on the second biquad's output"
        }
        foreach {pin role} {inp buf_ip inn buf_in outp buf_op outn buf_on} {
            dict set roles [dict get $pins $pin] $role
        }
    }
    if {$buffers != 1} { fail "nonet_open has $buffers buffers, the model has one" }
    foreach {role kinds} {cpl {held held} buf {held open}} {
        set measured [dict exists $measure top,$role]
        set port_name [expr {$measured ? [dict get $measure top,$role] : "${name}_$role"}]
        lappend deck_ports [list $port_name {*}$kinds $measured]
        dict for {net deck_net} $roles {
            if {[string match ${role}_* $deck_net]} {
                dict set connections $net $port_name[string range $deck_net [string length $role] end]
            }
        }
    }
    dict set connections top_range [expr {$range ? "hi" : "0"}]
    dict set connections top_enable hi
    dict set connections top_enb ${name}_enb
    foreach bit {0 1 2 3 4 5} {
        dict set connections d$bit [expr {($code >> $bit) & 1 ? "hi" : "0"}]
    }
    dict set connections vdd vdd
    dict set connections vss 0

    set line "X$name"
    foreach port $ports {
        if {![dict exists $connections $port]} {
            fail "net $port of the split filter has no place in the model"
        }
        append line " [dict get $connections $port]"
    }
    return [list $line $deck_ports]
}

# Range L and range H at code 0, and biquad A's first integrator with each bank bit alone
set measure_l [dict create top,cpl cpl top,buf buf a,i1 il0 b,i1 ilb a,wire wa b,wire wb]
set measure_h [dict create a,i1 ih0 b,i1 ihb]
foreach letter {a b} {
    foreach unit {g1 g2} {
        dict set measure_l $letter,${unit}l $unit${letter}l
        dict set measure_l $letter,${unit}h $unit${letter}o
        dict set measure_h $letter,${unit}h $unit${letter}h
    }
}
# An element the model has no place for must stop the bench rather than drop out of the model.
# The second integrator is the one exception: the model takes it as equal to the first.
dict for {group info} $groups(l) {
    if {$group ne "i2" && ![dict exists $measure_l a,$group]} {
        fail "element [expr {$group eq "wire" ? "wire loads" : "x$group"}] of biquad_open has no place in the model"
    }
}

set lines {}
set ports {}
foreach {name range measure} [list l 0 $measure_l h 1 $measure_h] {
    lassign [instance $name $nonet_ports($name) $groups($name) $kept($name) $range 0 $measure] line instance_ports
    lappend lines "$line model_nonet_$name $top_params"
    lappend ports {*}$instance_ports
}
set nodesets {}
foreach bit {0 1 2 3 4 5} {
    lassign [instance bit$bit $nonet_ports(bits) $groups(bits) $kept(bits) 0 [expr {1 << $bit}] \
        [dict create a,i1 il[expr {$bit + 1}]]] line instance_ports
    lappend lines "$line model_nonet_bits $top_params"
    lappend ports {*}$instance_ports
    set path xbit$bit.x[lindex $cascade 0 0].xi1
    lappend nodesets "v($path.xb_xp$bit)=0 v($path.xb_xn$bit)=0"
}
foreach entry $entries {
    if {[lsearch -index 0 $ports $entry] < 0} { fail "no block of the design gives the model's entry $entry" }
}

set deck "[head blocks {benches/model_mixer.inc}]"
append deck "\n* the filter's levels, split\n$split_text"
append deck "\n* supply, code and range levels\nvdd vdd 0 {vdd}\nvhi hi 0 {vdig}\n"
append deck "bhold hold 0 v = v(xl.[dict get [lindex $cascade 0 1] vcm])\n"
append deck "\n* split filters\n[join $lines \n]\n"
append deck "\n* An on bit's switch nodes sit at 0 V, which nothing outside the bank reaches at DC; without\n"
append deck "* these hints the operating point falls back to gmin stepping at the cold corners.\n"
append deck ".nodeset [join $nodesets { }]\n"
simulate blocks "$deck[twoport blocks $ports]"
set tables [dict merge [read_table blocks_in.txt] [read_table blocks_out.txt]]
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
foreach name $entries {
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
