# Filter levels read from the design and split into the model's blocks

# Pins that carry bias, supply, enable or code into a biquad. Every other pin of biquad_open carries
# signal and is cut apart per element, so each element can be driven and measured on its own.
set biquad_shared {vcm vcas vbn vbnc rng rngb en d0 d1 d2 d3 d4 d5 vdd vss}

proc netlist_fail {message} {
    fail "design netlist: $message"
}

# subcircuits of SPICE files: name -> ports, params, body
proc netlist_read {paths} {
    set subckts [dict create]
    foreach path $paths {
        if {![file readable $path]} { netlist_fail "can't read $path" }
        set channel [open $path]
        set lines {}
        foreach line [split [read $channel] \n] {
            set line [string trim [regsub {;.*$} $line ""]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                if {![llength $lines]} { netlist_fail "$path begins with a continuation line" }
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $channel

        set current ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set keyword [lindex $words 0]
            if {$keyword eq ".subckt"} {
                if {$current ne ""} { netlist_fail "$path: .subckt inside $current" }
                set current [lindex $words 1]
                set ports {}
                set params {}
                foreach word [lrange $words 2 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                        lappend params $key $value
                    } else {
                        lappend ports $word
                    }
                }
                dict set subckts $current [dict create ports $ports params $params body {}]
            } elseif {$keyword eq ".ends"} {
                set current ""
            } elseif {$current ne ""} {
                dict with subckts $current { lappend body $words }
            }
        }
        if {$current ne ""} { netlist_fail "$path: $current has no .ends" }
    }
    return $subckts
}

# one element: name, nets, model (subcircuit or empty) and the rest of the line
proc netlist_element {words} {
    set name [lindex $words 0]
    switch -- [string index $name 0] {
        x {
            set end [llength $words]
            while {$end > 1 && [string first = [lindex $words $end-1]] >= 0} { incr end -1 }
            if {$end < 3} { netlist_fail "instance $name has no subcircuit" }
            return [list $name [lrange $words 1 $end-2] [lindex $words $end-1] [lrange $words $end end]]
        }
        c - r - l {
            return [list $name [lrange $words 1 2] "" [lrange $words 3 end]]
        }
        default {
            if {[string index $name 0] eq "."} { netlist_fail "'[join $words]' inside a filter level" }
            netlist_fail "the model can't place element $name"
        }
    }
}

proc netlist_subckt {subckts name} {
    if {![dict exists $subckts $name]} { netlist_fail "no subcircuit $name" }
    return [dict get $subckts $name]
}

# the nets of an instance by its subcircuit's pin names
proc netlist_pins {subckts element} {
    lassign $element name nets model
    set ports [dict get [netlist_subckt $subckts $model] ports]
    if {[llength $ports] != [llength $nets]} {
        netlist_fail "$name has [llength $nets] nets and $model [llength $ports] pins"
    }
    set pins [dict create]
    foreach port $ports net $nets { dict set pins $port $net }
    return $pins
}

proc netlist_line {name nets model rest} {
    return [join [concat [list $name] $nets [expr {$model eq "" ? {} : [list $model]}] $rest]]
}

# biquad_open with its signal nets cut apart per element (the passives together, as group 'wire').
# Returns the subcircuit's text, and per group its elements' pins on the new ports.
proc netlist_split_biquad {subckts name keep} {
    global biquad_shared
    set biquad [netlist_subckt $subckts biquad_open]
    set ports [dict get $biquad ports]
    foreach pin $biquad_shared {
        if {$pin ni $ports} { netlist_fail "biquad_open has no pin $pin" }
    }
    set lines {}
    set split {}
    set groups [dict create]
    foreach words [dict get $biquad body] {
        lassign [netlist_element $words] element nets model rest
        if {$keep ne "" && $element ni $keep} continue

        # the kit's own devices on the nodes (the power-down clamps) load them as the wiring does
        set passive [expr {$model eq "" || [string match sky130_fd_pr__* $model]}]
        set group [expr {$passive ? "wire" : [string range $element 1 end]}]
        set renamed {}
        foreach net $nets {
            if {$net in $ports && $net ni $biquad_shared} {
                set net ${group}_$net
                if {$net ni $split} { lappend split $net }
            }
            lappend renamed $net
        }
        lappend lines [netlist_line $element $renamed $model $rest]
        if {$passive} {
            foreach old $nets new $renamed {
                if {$old ne $new} { dict set groups wire pins $old $new }
            }
            dict set groups wire model ""
        } else {
            dict set groups $group model $model
            dict set groups $group pins [dict filter [netlist_pins $subckts [list $element $renamed $model]] \
                script {pin net} {expr {$net in $split}}]
        }
    }
    set new_ports {}
    foreach pin $ports {
        if {$pin in $biquad_shared} { lappend new_ports $pin }
    }
    set new_ports [concat $new_ports [lsort $split]]
    set header [concat [list .subckt $name] $new_ports]
    foreach {key value} [dict get $biquad params] { lappend header $key=$value }
    set text "[join $header]\n[join $lines \n]\n.ends\n"
    return [list $text $new_ports $groups]
}

# nonet_open with its biquads split, the first kept of them in cascade order. Nets that reach a
# biquad's shared pins stay whole; every other net of the level goes out as top_NET. Returns the
# text, its ports, both biquads in cascade order and the top elements.
proc netlist_split_nonet {subckts name biquad_name biquad_ports kept} {
    global biquad_shared
    set nonet [netlist_subckt $subckts nonet_open]
    set biquads {}
    set shared {}
    set elements {}
    foreach words [dict get $nonet body] {
        set element [netlist_element $words]
        lappend elements $element
        if {[lindex $element 2] eq "biquad_open"} {
            set pins [netlist_pins $subckts $element]
            lappend biquads [list [lindex $element 0] $pins]
            foreach pin $biquad_shared { lappend shared [dict get $pins $pin] }
        }
    }
    if {[llength $biquads] != 2} { netlist_fail "nonet_open has [llength $biquads] biquads, the model has two" }

    # cascade: the second biquad's input is the first one's output
    lassign $biquads one two
    set out_one [list [dict get [lindex $one 1] outp] [dict get [lindex $one 1] outn]]
    set in_two [list [dict get [lindex $two 1] inp] [dict get [lindex $two 1] inn]]
    if {$in_two ne $out_one} {
        set biquads [list $two $one]
        lassign $biquads one two
        set out_one [list [dict get [lindex $one 1] outp] [dict get [lindex $one 1] outn]]
        set in_two [list [dict get [lindex $two 1] inp] [dict get [lindex $two 1] inn]]
        if {$in_two ne $out_one} { netlist_fail "nonet_open's biquads are not in cascade" }
    }

    set lines {}
    set ports {}
    set top {}
    set dropped [lmap biquad [lrange $biquads $kept end] {lindex $biquad 0}]
    foreach element $elements {
        lassign $element element_name nets model rest
        if {$model eq "biquad_open"} {
            if {$element_name in $dropped} continue
            set prefix [string range $element_name 1 end]
            set pins [netlist_pins $subckts $element]
            set renamed {}
            foreach pin $biquad_ports {
                if {$pin in $biquad_shared} {
                    lappend renamed [dict get $pins $pin]
                } else {
                    lappend renamed ${prefix}_$pin
                    lappend ports ${prefix}_$pin
                }
            }
            lappend lines [netlist_line $element_name $renamed $biquad_name $rest]
        } else {
            set renamed [lmap net $nets {expr {$net in $shared ? $net : "top_$net"}}]
            foreach net $renamed {
                if {[string match top_* $net] && $net ni $ports} { lappend ports $net }
            }
            lappend lines [netlist_line $element_name $renamed $model $rest]
            lappend top [list $element_name $renamed $model]
        }
    }
    foreach net [dict get $nonet ports] {
        if {$net in $shared && $net ni $ports} { lappend ports $net }
    }
    set header [concat [list .subckt $name] $ports]
    foreach {key value} [dict get $nonet params] { lappend header $key=$value }
    set text "[join $header]\n[join $lines \n]\n.ends\n"
    set cascade [lmap biquad $biquads {list [string range [lindex $biquad 0] 1 end] [lindex $biquad 1]}]
    return [list $text $ports $cascade $top]
}

# parameters that nonet passes to nonet_open
proc netlist_top_params {subckts} {
    foreach words [dict get [netlist_subckt $subckts nonet] body] {
        lassign [netlist_element $words] element nets model rest
        if {$model eq "nonet_open"} { return $rest }
    }
    netlist_fail "nonet has no nonet_open"
}
