# Folds the parallel fingers of an extracted netlist into one device each
# tclsh tools/merge_fingers.tcl IN OUT
#
# Magic writes every finger of a multi-finger MOSFET and every MIM unit as its own
# device, which makes the filter's transients about ten times slower. Fingers with
# the same model, length, finger width and nets become one device with W and nf
# summed and their drain and source areas and perimeters added, as the schematic
# writes them; MIM units on the same plates become one device with m. Wiring
# capacitors and every other line pass through unchanged.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

if {[llength $argv] != 2} { fail "usage: tclsh tools/merge_fingers.tcl IN OUT" }
lassign $argv input target
if {![file readable $input]} { fail "can't read $input (run signoff extract first)" }

set channel [open $input]
set lines [split [read $channel] \n]
close $channel

# one logical line per card
set cards {}
foreach line $lines {
    if {[string match "+*" $line] && [llength $cards]} {
        lset cards end "[lindex $cards end] [string range $line 1 end]"
    } else {
        lappend cards $line
    }
}

# SPICE numbers with their scale suffixes
proc number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> value suffix]} {
        fail "unreadable number '$text'"
    }
    if {$suffix eq ""} { return [expr {double($value)}] }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

proc params {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} { fail "unreadable parameter '$word'" }
        dict set values [string tolower $key] [number $value]
    }
    return $values
}

set mos_keys {}
set mos [dict create]
set mim_keys {}
set mim [dict create]
set body {}
set header {}
set footer {}
set inside 0
set count 0

foreach card $cards {
    set words [regexp -all -inline {\S+} $card]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} { set inside 1; lappend header $card; continue }
    if {$first eq ".ends"} { set inside 0; lappend footer $card; continue }
    if {!$inside} { lappend header $card; continue }

    if {[string match x* $first] && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
        lassign $words name drain gate source bulk model
        set values [params [lrange $words 6 end]]
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} { fail "$name has no $key" }
        }
        if {[dict exists $values nf] || [dict exists $values m] || [dict exists $values mult]} {
            fail "$name already carries nf or m"
        }
        # drain and source in a fixed order, so that flipped fingers join:
        # the supply side as source, otherwise by name
        set rail [expr {[string match *pfet* $model] ? "vdd" : "vss"}]
        if {$drain eq $rail || $source eq $rail} {
            set flipped [expr {$drain eq $rail && $source ne $rail}]
        } else {
            set flipped [expr {[string compare $drain $source] > 0}]
        }
        if {$flipped} { lassign [list $source $drain] drain source }
        set key [list $model $drain $gate $source $bulk [dict get $values l] [dict get $values w]]
        if {![dict exists $mos $key]} {
            lappend mos_keys $key
            dict set mos $key {nf 0 ad 0.0 as 0.0 pd 0.0 ps 0.0}
        }
        set entry [dict get $mos $key]
        dict incr entry nf
        set near [expr {$flipped ? "as" : "ad"}]
        set far [expr {$flipped ? "ad" : "as"}]
        dict set entry ad [expr {[dict get $entry ad] + [dict get $values $near]}]
        dict set entry as [expr {[dict get $entry as] + [dict get $values $far]}]
        set near [expr {$flipped ? "ps" : "pd"}]
        set far [expr {$flipped ? "pd" : "ps"}]
        dict set entry pd [expr {[dict get $entry pd] + [dict get $values $near]}]
        dict set entry ps [expr {[dict get $entry ps] + [dict get $values $far]}]
        dict set mos $key $entry
        incr count
        continue
    }

    if {[string match x* $first] && [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
        lassign $words name top bottom model
        set values [params [lrange $words 4 end]]
        if {[dict exists $values m] || [dict exists $values mult]} { fail "$name already carries m" }
        set key [list $top $bottom [dict get $values w] [dict get $values l]]
        if {![dict exists $mim $key]} { lappend mim_keys $key; dict set mim $key 0 }
        dict incr mim $key
        incr count
        continue
    }

    lappend body $card
}

if {$count == 0} { fail "no MOSFET or MIM in $input" }

# A merged device is named after its nets (drain, gate, source), so that a bench
# can probe it: the range-L unit's tail is Xxl_sa_xl_gt_vss.
proc unique {name} {
    global taken
    set base $name
    set n 1
    while {[dict exists $taken [string tolower $name]]} { set name "${base}_[incr n]" }
    dict set taken [string tolower $name] 1
    return $name
}
set taken [dict create]

# merged devices first, then everything else as it was
set out {}
foreach key [lsort $mos_keys] {
    lassign $key model drain gate source bulk length width
    set entry [dict get $mos $key]
    set fingers [dict get $entry nf]
    lappend out [format "%s %s %s %s %s %s W=%.6g L=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        [unique "X${drain}_${gate}_${source}"] $drain $gate $source $bulk $model [expr {$width * $fingers}] $length $fingers \
        [dict get $entry ad] [dict get $entry as] [dict get $entry pd] [dict get $entry ps]]
}
foreach key [lsort $mim_keys] {
    lassign $key top bottom width length
    set units [dict get $mim $key]
    lappend out [format "%s %s %s sky130_fd_pr__cap_mim_m3_1 w=%s l=%s mult=%d m=%d" \
        [unique "XC${top}_${bottom}"] $top $bottom $width $length $units $units]
}
set n [expr {[llength $mos_keys] + [llength $mim_keys]}]

set channel [open $target w]
puts $channel "* generated by tools/merge_fingers.tcl from [file tail $input]; do not edit"
puts $channel [join $header \n]
puts $channel [join $out \n]
puts $channel [join $body \n]
puts $channel [join $footer \n]
close $channel
puts "merge_fingers: $count devices into $n in $target"
