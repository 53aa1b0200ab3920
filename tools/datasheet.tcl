#!/usr/bin/env tclsh
# Datasheet from one CI run: tclsh tools/datasheet.tcl RUN_ROOT "RUN NAME"
# RUN_ROOT is the clean clone that .ci/run ran in; doc/datasheet.md and doc/datasheet/*.png are
# written here, from that run's tables, run folders and model parameters.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools plot.tcl]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "$path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {$argc != 2} {
    fail "usage: tclsh tools/datasheet.tcl RUN_ROOT \"RUN NAME\""
}
lassign $argv run_root run_name
set run_root [file normalize $run_root]
set spec [file join $run_root build signoff nonet spec]
set cell_spec [file join $run_root build signoff integrator spec]
set crossed_spec [file join $run_root build signoff crossed spec]
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set out [file join $root doc datasheet]
set work [file join $root build datasheet]
file mkdir $out $work

# rows and their benches, from the configurations
proc spec_rows {path} {
    set rows {}
    set about ""
    set figure ""
    foreach line [split [read_file $path] \n] {
        if {[string match {\[*} $line]} {
            if {$about ne "" && $figure ne ""} {
                lappend rows $about $figure
            }
            set about ""
            set figure ""
        }
        regexp {^figure = "([^"]+)"} $line -> figure
        regexp {^about = "([^"]+)"} $line -> about
    }
    if {$about ne "" && $figure ne ""} {
        lappend rows $about $figure
    }
    return $rows
}
set figures [dict create]
foreach file {signoff/nonet.limits.toml signoff/nonet.toml signoff/integrator.toml signoff/crossed.toml} {
    foreach {about figure} [spec_rows [file join $root $file]] {
        dict set figures $about $figure
    }
}

# where each bench's figures come from
proc source_of {figure cell} {
    if {$cell} {
        return "extracted"
    }
    set bench [lindex [split $figure .] 0]
    switch -- $bench {
        model { return "model, against the extracted filter" }
        logic {
            if {$figure eq "logic.unknown_outputs"} {
                return "RTL"
            }
            return "RTL on the model"
        }
        flow { return "routed layout" }
        gm_unit - buffer - startup { return "schematic" }
        default { return "extracted integrator" }
    }
}

proc table_rows {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {![string match "| Row |*" [lindex $lines 0]]} {
        fail "$path is not a specification table"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            fail "$path has a row of [llength $cells] cells: $line"
        }
        lappend rows $cells
    }
    return $rows
}

set header "| Row | Limit | Worst | Unit | Corner | Source | Status |\n|---|---|---|---|---|---|---|\n"
set table $header
set crossed_table $header
set missed {}
set stretch {}
foreach {path kind} [list [file join $spec table.md] filter [file join $cell_spec table.md] cell \
        [file join $crossed_spec table.md] crossed] {
    foreach row [table_rows $path] {
        lassign $row about limit worst unit where least greatest status
        if {![dict exists $figures $about]} {
            fail "no configuration row has the text '$about'"
        }
        set source [source_of [dict get $figures $about] [expr {$kind eq "cell"}]]
        regsub { on the schematic} $status {} status
        switch -- $source {
            "RTL on the model" { set where "every corner's model" }
            "RTL" { set where "Icarus" }
            "routed layout" { set where "slow and fast" }
        }
        if {[string match "the bounding box*" $where]} {
            set where "layout"
        }
        set line "| $about | $limit | $worst | $unit | $where | $source | $status |\n"
        if {$kind eq "crossed"} {
            append crossed_table $line
        } else {
            append table $line
        }
        if {[string match "missed*" $status]} {
            if {[string match "*stretch*" $status]} {
                lappend stretch $about $worst $unit $where
            } else {
                lappend missed $about $worst $unit $where
            }
        }
    }
}

# model records at the run's parameters
set params [file join $work params]
file mkdir $params
foreach corner $corners {
    file copy -force [file join $spec model $corner model_params.txt] [file join $params model_$corner.txt]
}
if {[catch {exec tclsh [file join $root tools model_records.tcl] -family $params [file join $work records] 2>@1} message]} {
    fail "the model records failed: $message"
}
proc family {corner} {
    global work
    set lines [split [string trim [read_file [file join $work records family_$corner.csv]]] \n]
    set frequencies [lrange [split [lindex $lines 0] ,] 4 end]
    set rows {}
    foreach line [lrange $lines 1 end] {
        lappend rows [split $line ,]
    }
    return [list $frequencies $rows]
}

# response family at typical, every fourth code
lassign [family tt] frequencies rows
foreach range {0 1} name {L H} {
    set series {}
    set index 0
    foreach row $rows {
        lassign $row high code
        if {$high != $range || $code % 4 != 3 && $code != 0} {
            continue
        }
        set points {}
        foreach frequency $frequencies gain [lrange $row 4 end] {
            lappend points $frequency $gain
        }
        set label [expr {$code == 0 || $code == 63 ? "code $code" : ""}]
        lappend series [list $label [plot::colour [expr {$code == 0 ? 0 : ($code == 63 ? 1 : 2)}]] $points]
    }
    plot::png [file join $out response_$name.png] "Response at every fourth code, range $name, tt (model)" \
        "Frequency (MHz)" "Gain (dB)" 1 {20 1000} {-40 15} $series
}

# centre against code, and rejection at three times the centre, at every corner
set centre_series {}
set reject_series {}
foreach corner $corners colour_index {0 1 2 3 4} {
    lassign [family $corner] frequencies rows
    foreach range {0 1} {
        set centre_points {}
        set reject_points {}
        foreach row $rows {
            lassign $row high code f0 rej3
            if {$high != $range} {
                continue
            }
            lappend centre_points $code $f0
            lappend reject_points $f0 $rej3
        }
        set label [expr {$range == 0 ? $corner : ""}]
        lappend centre_series [list $label [plot::colour $colour_index] $centre_points]
        lappend reject_series [list $label [plot::colour $colour_index] $reject_points]
    }
}
plot::png [file join $out centre_vs_code.png] "Centre frequency against code, both ranges (model)" \
    "Code" "Centre (MHz)" 0 {0 63} {0 600} $centre_series
lappend reject_series [list "limit" #000000 {20 40 600 40}]
plot::png [file join $out rejection_3f0.png] "Rejection at three times the centre, both ranges (model)" \
    "Centre frequency (MHz)" "Rejection (dB)" 1 {20 600} {20 70} $reject_series

# input noise at the 100 MHz channel's code
set series {}
foreach corner {tt ss_hot} colour_index {0 1} {
    set points {}
    foreach line [split [string trim [read_file [file join $spec noise $corner noise_spectrum.txt]]] \n] {
        lassign $line frequency noise
        lappend points [expr {$frequency / 1e6}] $noise
    }
    lappend series [list $corner [plot::colour $colour_index] $points]
}
lappend series [list "limit at 100 MHz" #000000 {95 25 105 25}]
plot::png [file join $out input_noise.png] "Input noise at the 100 MHz channel's code (.noise)" \
    "Frequency (MHz)" "Input noise (nV/rtHz)" 1 {40 250} {0 100} $series

# IM3 spectrum at 100 MHz
set series {}
foreach corner {tt ss_cold} colour_index {0 1} offset {-0.15 0.15} {
    set wave [file join $spec im3 $corner tones.txt]
    if {![file readable $wave]} {
        fail "$wave can't be read"
    }
    if {[catch {exec tclsh [file join $root tools tones.tcl] spectrum $wave} output]} {
        fail "tones.tcl failed on $wave: $output"
    }
    set points {}
    foreach line [split $output \n] {
        if {[regexp {^spectrum (\S+) (\S+)} $line -> step level]} {
            lappend points [expr {$step + $offset}] $level
        }
    }
    lappend series [list $corner [plot::colour $colour_index] $points stem]
}
lappend series [list "limit" #000000 {85 -35 115 -35}]
plot::png [file join $out im3_spectrum.png] "Output spectrum, two tones at 99 and 101 MHz (transient)" \
    "Frequency (MHz)" "Level (dBc)" 0 {85 115} {-80 5} $series

# page
set text [read_file [file join $root doc datasheet.in]]
proc bullet_list {rows empty} {
    set text ""
    foreach {about worst unit where} $rows {
        append text "- $about: $worst $unit at $where.\n"
    }
    return [expr {$text eq "" ? $empty : $text}]
}
set missed_text [bullet_list $missed "Every binding row is met.\n"]
set stretch_text [bullet_list $stretch "Every stretch row is met.\n"]
set text [string map [list @RUN@ $run_name @TABLE@ $table @CROSSED_TABLE@ $crossed_table \
    @MISSED@ $missed_text @STRETCH@ $stretch_text] $text]
set channel [open [file join $root doc datasheet.md] w]
puts -nonewline $channel $text
close $channel
puts "datasheet: doc/datasheet.md and [llength [glob [file join $out *.png]]] plots from $run_name"
