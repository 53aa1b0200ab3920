# Nonet-Tracker integrator layout, drawn from the kit's device generators

# Device sizes, written as in design/*.spice

# gm_unit, as functions of k
set gm_param {
    wi  {24*$k}
    wc  {96*$k}
    wka {80*$k}
    wkx {40*$k}
    wt  {320*$k}
    wl  {576*$k}
    wf  {sqrt(190*$k)}
    n4  {max(2, 2*floor(2*$k+0.5))}
    n8  {max(2, 2*floor(4*$k+0.5))}
    n16 {max(2, 2*floor(8*$k+0.5))}
    n32 {max(2, 2*floor(16*$k+0.5))}
}
set gm_device {
    M1  {nfet_01v8_lvt wi 0.15 n8}
    M2  {nfet_01v8_lvt wi 0.15 n8}
    M16 {nfet_01v8_lvt wc 0.15 n8}
    M17 {nfet_01v8_lvt wc 0.15 n8}
    M3  {nfet_01v8_lvt wka 0.15 n8}
    M4  {nfet_01v8_lvt wka 0.15 n8}
    M5  {nfet_01v8_lvt wkx 0.15 n4}
    M6  {nfet_01v8_lvt wkx 0.15 n4}
    M7  {nfet_01v8 wt 0.5 n32}
    M8  {nfet_01v8 wt 0.5 n32}
    M9  {pfet_01v8_lvt wl 1 n16}
    M10 {pfet_01v8_lvt wl 1 n16}
    C1  {cap_mim_m3_1 wf wf}
    C2  {cap_mim_m3_1 wf wf}
    M11 {nfet_01v8 1 0.15 1}
    M12 {nfet_01v8 0.5 0.15 1}
    M13 {nfet_01v8 4 0.15 1}
    M14 {pfet_01v8 4 0.15 1}
    M15 {pfet_01v8 1 0.15 1}
}
set k_low 1
set k_high 0.9

# cmfb
set cmfb_device {
    XR1 {res_high_po 0.35 126}
    XR2 {res_high_po 0.35 126}
    XR3 {res_high_po 0.35 20}
    XM1 {nfet_01v8_lvt 4 1 1}
    XM2 {nfet_01v8_lvt 4 1 1}
    XM5 {nfet_01v8 4 1 1}
    XM6 {nfet_01v8 4 1 1}
    XM3 {pfet_01v8_lvt 4 1 1}
    XM4 {pfet_01v8_lvt 4 1 1}
}

# cap_bank unit (w, l), and for each bit the units a side (m) and the switch (W, L, nf)
set bank_unit {10.7 10.7}
set bank_bit {
    0 {2 30 0.15 6}
    1 {4 60 0.15 12}
    2 {8 120 0.15 24}
    3 {16 240 0.15 48}
    4 {32 240 0.15 48}
    5 {64 480 0.15 96}
}
set bank_pull_down {0.42 8}
set bank_pull_up {0.42 16}

# Contacts and metal1 on 40% of each finger of the switches under the array.
# Full stripes coupled xp to xn by 1.15 fF a finger, 40% stripes by 0.7 fF,
# for a little more switch resistance.
set bank_switch_cover 40

# Column pairs of the bank from left to right. The mixed pair holds bits 0 to 2.
set bank_rows 16
set bank_order {5 4 5 3 mixed 5 4 5}


# Drawing helpers, all in um

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    if {$xa == $xb || $ya == $yb} { error "empty $layer rectangle at $x1 $y1 $x2 $y2" }
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# A wire along a centre line
proc hwire {layer x1 x2 y width} { set y [grid $y]; rect $layer $x1 [expr {$y - $width/2.0}] $x2 [expr {$y + $width/2.0}] }
proc vwire {layer x y1 y2 width} { set x [grid $x]; rect $layer [expr {$x - $width/2.0}] $y1 [expr {$x + $width/2.0}] $y2 }

# Vias with their metals. Each type gives the smallest cut area and how far
# the lower and upper metals reach past it in x and y. The stripe type fits
# a via onto a metal1 stripe at 0.44 um pitch, where only 0.04 um fits beside.
set via_rule {
    mcon   {locali metal1 0.17 {0 0 0.06 0.06}}
    via1   {metal1 metal2 0.26 {0.06 0.06 0.06 0.06}}
    stripe {metal1 metal2 0.26 {0.04 0 0 0.04}}
    via2   {metal2 metal3 0.28 {0.06 0.06 0.1 0.1}}
    via3   {metal3 metal4 0.32 {0.1 0.1 0.1 0.1}}
    via4   {metal4 metal5 1.18 {0 0 0.12 0.12}}
}
proc via {type x y {w 0} {h 0}} {
    global via_rule
    lassign [dict get $via_rule $type] below above size enclosure
    lassign $enclosure lx ly ux uy
    # Snap the centre and round the size up to 10 nm. An off-grid via came out
    # 5 nm short, and Magic wrote no cut for it.
    set x [grid $x]; set y [grid $y]
    set w [expr {ceil(max($w, $size) * 100.0 - 1e-6) / 100.0}]
    set h [expr {ceil(max($h, $size) * 100.0 - 1e-6) / 100.0}]
    set x1 [expr {$x - $w/2.0}]; set x2 [expr {$x + $w/2.0}]
    set y1 [expr {$y - $h/2.0}]; set y2 [expr {$y + $h/2.0}]
    if {$lx > 0 || $ly > 0} { rect $below [expr {$x1-$lx}] [expr {$y1-$ly}] [expr {$x2+$lx}] [expr {$y2+$ly}] }
    rect $above [expr {$x1-$ux}] [expr {$y1-$uy}] [expr {$x2+$ux}] [expr {$y2+$uy}]
    rect [expr {$type eq "stripe" ? "via1" : $type}] $x1 $y1 $x2 $y2
}
# Via stack between two levels (0 is li, 1 metal1)
proc stack {x y from to {w 0} {h 0}} {
    set order {mcon via1 via2 via3}
    for {set i $from} {$i < $to} {incr i} { via [lindex $order $i] $x $y $w $h }
}

# Substrate or well tap, contacts with li and metal1 over them
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$x1-0.12}] [expr {$y1-0.12}] [expr {$x2+0.12}] [expr {$y2+0.12}]
    rect locali [expr {$x1-0.08}] [expr {$y1-0.08}] [expr {$x2+0.08}] [expr {$y2+0.08}]
    rect $cont $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1-0.06}] [expr {$y1-0.06}] [expr {$x2+0.06}] [expr {$y2+0.06}]
}

# Boxes to label in the rendered layout, in the integrator's coordinates
set marks {}
proc mark {text x1 y1 x2 y2} {
    global marks
    lappend marks [list $text $x1 $y1 $x2 $y2]
}

proc place {cell x y {orient 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    }
}


# MOSFETs from the kit's generator, and the geometry that the wiring needs.
# The generator centres a device on its origin, with its S/D stripes on metal1
# at a fixed pitch, drain side first, and gate contacts above and below. Under
# 0.26 um of length it puts the contacts of odd fingers on top, even ones below.

proc mos {model W L nf x y {flip 0} args} {
    set w [grid [expr {double($W) / $nf}]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $L nf $nf guard 0 {*}$args]
    place $cell $x $y [expr {$flip ? "h" : 0}]
    set length [expr {($nf > 1 && $L < 0.19) ? 0.19 : $L}]
    set pitch [expr {$length + 0.29}]
    set contact_gap [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    # The generator centres the bounding box, so a device with no lower gate
    # contact sits lower by half the difference of its poly ends.
    if {![dict get [dict merge {botc 1} $args] botc]} { set y [expr {$y - ($contact_gap + 0.165 - 0.13) / 2.0}] }
    set sign [expr {$flip ? -1 : 1}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} { lappend stripes [expr {$x + $sign * ($i - $nf/2.0) * $pitch}] }
    set top {}; set bottom {}
    for {set f 0} {$f < $nf} {incr f} {
        set finger_x [expr {$x + $sign * ($f - ($nf-1)/2.0) * $pitch}]
        if {$L >= 0.26 || $nf == 1 || $f % 2} { lappend top $finger_x }
        if {($L >= 0.26 || $nf == 1 || $f % 2 == 0) && [dict get [dict merge {botc 1} $args] botc]} { lappend bottom $finger_x }
    }
    set pad_half [expr {max($L - 0.16, 0.17) / 2.0 + 0.06}]
    return [dict create x $x y $y w $w nf $nf stripes $stripes top $top bottom $bottom \
        pad_half $pad_half top_y [expr {$y + $w/2.0 + $contact_gap}] bottom_y [expr {$y - $w/2.0 - $contact_gap}] \
        left [expr {min([lindex $stripes 0], [lindex $stripes end]) - 0.145}] \
        right [expr {max([lindex $stripes 0], [lindex $stripes end]) + 0.145}]]
}

# Stripes of one parity (0 drains, 1 sources) onto a metal2 bar
proc sd_bar {dev parity y {x1 {}} {x2 {}} {width 0.5}} {
    set stripes [dict get $dev stripes]
    set lo [expr {min([lindex $stripes 0], [lindex $stripes end])}]
    set hi [expr {max([lindex $stripes 0], [lindex $stripes end])}]
    if {$x1 eq ""} { set x1 $lo }
    if {$x2 eq ""} { set x2 $hi }
    hwire metal2 [expr {min($x1, $lo) - 0.18}] [expr {max($x2, $hi) + 0.18}] $y $width
    set i 0
    foreach sx $stripes {
        if {$i % 2 == $parity} { via stripe $sx $y 0.26 [expr {max(0.26, $width - 0.08)}] }
        incr i
    }
}

# Gate contacts joined on metal1 along the top and the bottom, tied on the left
proc gate_bars {dev} {
    foreach row {top bottom} {
        set xs [dict get $dev $row]
        set end [expr {max([lindex $xs 0], [lindex $xs end]) + [dict get $dev pad_half]}]
        hwire metal1 [expr {[dict get $dev left] - 0.6}] $end [dict get $dev ${row}_y] 0.23
    }
    set tie [expr {[dict get $dev left] - 0.45}]
    vwire metal1 $tie [expr {[dict get $dev bottom_y] - 0.115}] [expr {[dict get $dev top_y] + 0.115}] 0.3
    return $tie
}


# MIM columns from the kit's generator. A column of n units is centred on its
# origin, and the generator joins the bottom plates (metal3) on a metal4 strip
# at the right. We join the top plates with a metal4 sheet over the column.

proc mim_geometry {w l} {
    set ext [expr {1.2 + 0.16 + 0.1}]
    return [dict create \
        pitch_x [expr {$w + 0.4 + $ext + 1.2}] pitch_y [expr {$l + 0.4 + 1.2}] \
        half [expr {($w + 0.4 + $ext) / 2.0}] centre [expr {-$ext / 2.0}] \
        top_half [expr {$w / 2.0 - 0.195}] strip [expr {-$ext / 2.0 + $w / 2.0 + 1.4}]]
}

proc mim_column {w l n x ybot} {
    set geo [mim_geometry $w $l]
    set py [dict get $geo pitch_y]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny $n]
    place $cell $x [expr {$ybot + $n * $py / 2.0}]
    set c [expr {$x + [dict get $geo centre]}]
    set t [dict get $geo top_half]
    rect metal4 [expr {$c - $t}] [expr {$ybot + 1.0}] [expr {$c + $t}] [expr {$ybot + $n * $py - 1.0}]
    set s [expr {$x + [dict get $geo strip]}]
    rect metal4 [expr {$s - 0.26}] [expr {$ybot + 0.6}] [expr {$s + 0.26}] [expr {$ybot + $n * $py - 0.6}]
    set centres {}
    for {set i 0} {$i < $n} {incr i} { lappend centres [expr {$ybot + ($i + 0.5) * $py}] }
    return $centres
}


# Cap bank

# Pulls of one bit. The drains come out on metal3, vdd and vss on metal2
# rails from x1 to x2.
proc bank_pulls {x y x1 x2} {
    global bank_pull_down bank_pull_up
    lassign $bank_pull_up up_width up_length
    lassign $bank_pull_down down_width down_length
    set up_p [mos pfet_01v8 $up_width $up_length 1 $x $y]
    set up_n [mos pfet_01v8 $up_width $up_length 1 $x [expr {$y - 1.7}]]
    set down_p [mos nfet_01v8 $down_width $down_length 1 $x [expr {$y - 4.5}]]
    set down_n [mos nfet_01v8 $down_width $down_length 1 $x [expr {$y - 6.2}]]
    set up_drain [lindex [dict get $up_p stripes] 0]
    set up_source [lindex [dict get $up_p stripes] 1]
    set down_drain [lindex [dict get $down_p stripes] 0]
    set down_source [lindex [dict get $down_p stripes] 1]

    # wells and taps
    rect nwell [expr {$up_drain - 0.5}] [expr {$y - 2.45}] [expr {$up_source + 0.5}] [expr {$y + 1.75}]
    tap n [expr {$up_drain + 1.0}] [expr {$y + 1.2}] [expr {$up_source + 0.1}] [expr {$y + 1.37}]
    hwire metal2 $x1 $x2 [expr {$y + 1.285}] 0.6
    via via1 [expr {$up_source}] [expr {$y + 1.285}] 0.26 0.26
    tap p [expr {$down_drain + 0.8}] [expr {$y - 7.6}] [expr {$down_source + 0.1}] [expr {$y - 7.43}]
    hwire metal2 $x1 $x2 [expr {$y - 7.515}] 0.6
    via via1 [expr {$down_source}] [expr {$y - 7.515}] 0.26 0.26

    # gates
    set gate_x [expr {$up_drain - 0.65}]
    foreach dev [list $up_p $up_n $down_p $down_n] {
        foreach yc [list [dict get $dev top_y] [dict get $dev bottom_y]] {
            hwire metal1 [expr {$gate_x - 0.15}] [expr {[dict get $dev x] + [dict get $dev pad_half]}] $yc 0.23
        }
    }
    vwire metal1 $gate_x [expr {$y - 6.2 - 0.6}] [expr {$y + 0.645}] 0.3

    # sources
    vwire metal2 $up_source [expr {$y - 1.7}] [expr {$y + 1.285}] 0.4
    via via1 $up_source $y; via via1 $up_source [expr {$y - 1.7}]
    vwire metal2 $down_source [expr {$y - 7.515}] [expr {$y - 4.5}] 0.4
    via via1 $down_source [expr {$y - 4.5}]; via via1 $down_source [expr {$y - 6.2}]

    # drains, xn stepped left
    stack $up_drain $y 1 3 0.3 0.3
    stack $down_drain [expr {$y - 4.5}] 1 3 0.3 0.3
    via via1 $up_drain [expr {$y - 1.7}]
    hwire metal2 [expr {$up_drain - 1.5}] $up_drain [expr {$y - 1.7}] 0.4
    via via2 [expr {$up_drain - 1.35}] [expr {$y - 1.7}]
    via via1 $down_drain [expr {$y - 6.2}]
    hwire metal2 [expr {$down_drain - 1.5}] $down_drain [expr {$y - 6.2}] 0.4
    via via2 [expr {$down_drain - 1.35}] [expr {$y - 6.2}]
    return [dict create gate $gate_x xp [list $up_drain $y $down_drain [expr {$y - 4.5}]] \
        xn [list [expr {$up_drain - 1.35}] [expr {$y - 1.7}] [expr {$down_drain - 1.35}] [expr {$y - 6.2}]]]
}

# Switches of bits 0 and 1 above the mixed pair, their pulls to the left
proc top_switches {centre strip_p strip_n switch_y pull_y code_y left width} {
    global bank_bit
    set bars {0 {-1.5 -0.5} 1 {0.5 1.5}}
    set lines {0 {-0.11 -0.11} 1 {0.76 0.76}}
    set switch_x {0 2.5 1 8.5}
    set pull_x {0 -12.5 1 -32.0}
    foreach b {0 1} {
        lassign [dict get $bank_bit $b] units W L nf
        lassign [dict get $bars $b] bar_p bar_n
        lassign [dict get $lines $b] drop_p drop_n
        set bar_p [expr {$switch_y + $bar_p}]
        set bar_n [expr {$switch_y + $bar_n}]
        set pulls [bank_pulls [expr {$centre + [dict get $pull_x $b]}] $pull_y $left [expr {$width + 2.0}]]
        set device [mos nfet_01v8 $W $L $nf [expr {$centre + [dict get $switch_x $b]}] $switch_y]
        set bar_start [expr {$centre + [dict get $pull_x $b] - 10.0}]
        sd_bar $device 0 $bar_p $bar_start [expr {$strip_p + $drop_p}] 0.5
        sd_bar $device 1 $bar_n $bar_start [expr {$strip_n + $drop_n}] 0.5
        rect metal3 [expr {$strip_p + $drop_p - 0.15}] [expr {$switch_y - 2.0}] [expr {$strip_p + $drop_p + 0.15}] $bar_p
        via via2 [expr {$strip_p + $drop_p}] $bar_p 0.3 0.3
        rect metal3 [expr {$strip_n + $drop_n - 0.15}] [expr {$switch_y - 2.0}] [expr {$strip_n + $drop_n + 0.15}] $bar_n
        via via2 [expr {$strip_n + $drop_n}] $bar_n 0.3 0.3
        foreach {x y} [dict get $pulls xp] { rect metal3 [expr {$x - 0.2}] $bar_p [expr {$x + 0.2}] $y; via via2 $x $bar_p 0.3 0.3 }
        foreach {x y} [dict get $pulls xn] { rect metal3 [expr {$x - 0.2}] $bar_n [expr {$x + 0.2}] $y; via via2 $x $bar_n 0.3 0.3 }
        set gate_x [gate_bars $device]
        set code [dict get $code_y $b]
        vwire metal1 $gate_x $switch_y $code 0.3
        via via1 $gate_x $code
        set pull_gate [dict get $pulls gate]
        vwire metal1 $pull_gate [expr {$pull_y - 6.8}] $code 0.3
        via via1 $pull_gate $code
        set right [dict get $device right]
        tap p [expr {$gate_x + 0.8}] [expr {$switch_y + 3.57}] $right [expr {$switch_y + 3.74}]
        foreach x [list [expr {$gate_x + 1.1}] [expr {$right - 0.3}]] { via via1 $x [expr {$switch_y + 3.655}] }
        if {$b == 0} { hwire metal2 $left [expr {$width + 2.0}] [expr {$switch_y + 3.655}] 0.6 }
    }
}

proc cap_bank {} {
    global bank_unit bank_bit bank_rows bank_order bank_switch_cover
    lassign $bank_unit unit_w unit_l
    set geo [mim_geometry $unit_w $unit_l]
    set px [dict get $geo pitch_x]
    set py [dict get $geo pitch_y]
    set centre [dict get $geo centre]
    set strip [dict get $geo strip]
    set top_half [dict get $geo top_half]

    # pairs of each bit, and the mixed column
    set pairs [dict create]
    foreach b $bank_order { dict incr pairs $b }
    set mixed {}
    dict for {b spec} $bank_bit {
        set units [lindex $spec 0]
        if {$units >= $bank_rows} {
            if {![dict exists $pairs $b] || [dict get $pairs $b] * $bank_rows != $units} {
                error "bit $b: $units units do not fill its columns of $bank_rows"
            }
        } else {
            lappend mixed $b
        }
    }
    if {$mixed ne {0 1 2}} { error "the mixed column must hold bits 0, 1 and 2, not $mixed" }
    set pair_count [llength $bank_order]
    set left -5.0
    set width [expr {$pair_count * 2 * $px}]

    # mixed column, bottom up: bits 2, 1 and 0
    set segment_y [dict create]
    set y 0.0
    foreach part {2 1 0} {
        dict set segment_y $part $y
        set n [lindex [dict get $bank_bit $part] 0]
        set y [expr {$y + $n * $py + 1.2}]
    }
    set mixed_top [expr {$y - 1.2}]
    set top [expr {max($mixed_top, $bank_rows * $py)}]

    # rows below the array
    set switch_y -4.49
    # Each pair of bit lines lies between two vss lines (the switches' tap rail above, then
    # shields), 0.4 um off each. Before, xp5 ran beside the tap rail and xn4 beside the
    # pulls' vdd rail, which gave xn4 9 fF to vdd against 0.5 fF on xp4.
    set shared {}
    dict for {b n} $pairs { if {$n > 1} { lappend shared $b } }
    set line_y [dict create]
    set shield_y {}
    set y [expr {$switch_y - 3.655 - 0.3 - 0.4 - 0.25}]
    foreach b [lsort -decreasing $shared] {
        dict set line_y $b [list $y [expr {$y - 0.9}]]
        lappend shield_y [expr {$y - 1.8}]
        set y [expr {$y - 2.7}]
    }
    set pull_y [expr {$y - 1.6}]
    set code_y [dict create]
    foreach b {2 3 4 5} { dict set code_y $b [expr {$pull_y - 9.4 - 0.9 * ($b - 2)}] }
    # rows above it, buses at the top
    set top_switch_y [expr {$top + 4.49}]
    set top_pull_y [expr {$top + 17.0}]
    set code_y [dict merge $code_y [list 1 [expr {$top + 19.6}] 0 [expr {$top + 20.5}]]]
    set pbus_y [expr {$top + 22.6}]
    set nbus_y [expr {$top + 26.2}]

    set seen {}
    set drawn [dict create]
    set j 0
    foreach b $bank_order {
        set centre_x [expr {(2 * $j + 1) * $px}]
        set col_p [expr {$centre_x - $px / 2.0}]
        set col_n [expr {$centre_x + $px / 2.0}]
        set strip_p [expr {$col_p + $strip}]
        set strip_n [expr {$col_n + $strip}]

        if {$b ne "mixed"} {
            mim_column $unit_w $unit_l $bank_rows $col_p 0
            set centres [mim_column $unit_w $unit_l $bank_rows $col_n 0]
            set low $b
            mark "bit $b" [expr {$centre_x - $px}] 0 [expr {$centre_x + $px}] [expr {$bank_rows * $py}]
        } else {
            set centres {}
            foreach part {2 1 0} {
                set n [lindex [dict get $bank_bit $part] 0]
                mim_column $unit_w $unit_l $n $col_p [dict get $segment_y $part]
                lappend centres {*}[mim_column $unit_w $unit_l $n $col_n [dict get $segment_y $part]]
                mark "bit $part" [expr {$centre_x - $px}] [dict get $segment_y $part] [expr {$centre_x + $px}] [expr {[dict get $segment_y $part] + $n * $py}]
            }
            # one sheet per column over the gaps
            foreach col [list $col_p $col_n] {
                rect metal4 [expr {$col + $centre - $top_half}] 1.0 [expr {$col + $centre + $top_half}] [expr {$mixed_top - 1.0}]
            }
            # bit 1 passes bit 0 on a lane beside the strip
            set b1_top [expr {[dict get $segment_y 1] + [lindex [dict get $bank_bit 1] 0] * $py - 0.6}]
            foreach x [list $strip_p $strip_n] {
                rect metal4 [expr {$x - 0.26}] [expr {$b1_top - 0.5}] [expr {$x + 0.9}] $b1_top
                rect metal4 [expr {$x + 0.56}] [expr {$b1_top - 0.5}] [expr {$x + 0.96}] [expr {$top + 2.2}]
                via via3 [expr {$x + 0.76}] [expr {$top + 1.9}] 0.32 0.32
                rect metal3 [expr {$x + 0.61}] [expr {$top + 1.6}] [expr {$x + 0.91}] [expr {$top_switch_y + 1.5}]
            }
            # bit 0 straight up from its bottom plates
            foreach x [list $strip_p $strip_n] {
                rect metal3 [expr {$x - 0.26}] [expr {$mixed_top - 0.6}] [expr {$x + 0.04}] [expr {$top_switch_y + 1.5}]
            }
            top_switches $centre_x $strip_p $strip_n $top_switch_y $top_pull_y $code_y $left $width
            set low 2
        }

        # top plates to the buses, p on metal4 and n on metal5 over its column
        set col_top [expr {$b eq "mixed" ? $mixed_top : $bank_rows * $py}]
        rect metal4 [expr {$col_p + $centre - 1.5}] [expr {$col_top - 2.0}] [expr {$col_p + $centre + 1.5}] [expr {$pbus_y + 1.0}]
        # The n riser takes one via4 on the top unit and leaves the rest of the column to its
        # metal4 sheet, as the p side does. A metal5 strap down the whole column gave outn
        # 60 fF more to the substrate than outp in the flat extraction, and the filter turned
        # supply ripple into differential signal through it.
        set riser_y [lindex $centres end]
        vwire metal5 [expr {$col_n + $centre}] [expr {$riser_y - 1.0}] [expr {$nbus_y + 1.0}] 2.0
        via via4 [expr {$col_n + $centre}] $riser_y 1.2 1.2

        # switch of the lowest bit, under the pair
        set spec [dict get $bank_bit $low]
        lassign $spec units W L nf
        set share [expr {$low eq 2 ? 1 : [dict get $pairs $low]}]
        if {$nf % $share || $nf / $share % 2} { error "bit $low: $nf fingers do not split into $share even parts" }
        set device [mos nfet_01v8 [expr {double($W) / $share}] $L [expr {$nf / $share}] [expr {($strip_p + $strip_n) / 2.0}] $switch_y 0 \
            diffcov $bank_switch_cover viasrc $bank_switch_cover viadrn $bank_switch_cover]
        sd_bar $device 0 [expr {$switch_y + 0.9}] $strip_p $strip_n
        sd_bar $device 1 [expr {$switch_y - 0.9}] $strip_p $strip_n

        # Every second switch of a bit takes xn on its outer stripes. An even finger count
        # has one stripe more of one kind, and with xp on it in every switch, bit 5 had
        # 5.3 um2 more junction on xp than on xn (bit 4 2.7 um2). Off at the channel's code,
        # that was most of the supply rejection still missing once the wiring matched.
        dict incr drawn $low
        set swapped [expr {[dict get $drawn $low] % 2 == 0}]
        set bar_p [expr {$switch_y + ($swapped ? -0.9 : 0.9)}]
        set bar_n [expr {$switch_y + ($swapped ? 0.9 : -0.9)}]
        rect metal3 [expr {$strip_p - 0.26}] [expr {$bar_p - 0.3}] [expr {$strip_p + 0.26}] 0.6
        via via2 $strip_p $bar_p 0.4 0.3
        rect metal3 [expr {$strip_n - 0.26}] [expr {$bar_n - 0.3}] [expr {$strip_n + 0.26}] 0.6
        via via2 $strip_n $bar_n 0.4 0.3
        set gate_x [gate_bars $device]
        set right [dict get $device right]
        tap p [expr {$gate_x + 0.8}] [expr {$switch_y - 3.74}] $right [expr {$switch_y - 3.57}]
        hwire metal2 $left [expr {$width + 2.0}] [expr {$switch_y - 3.655}] 0.6
        foreach x [list [expr {$gate_x + 1.5}] [expr {$right - 0.5}]] { via via1 $x [expr {$switch_y - 3.655}] }
        set code [dict get $code_y $low]
        vwire metal1 $gate_x $code $switch_y 0.3
        via via1 $gate_x $code

        # pairs of one bit joined on lines under the switches
        if {[dict exists $line_y $low]} {
            foreach line [dict get $line_y $low] bar [list $bar_p $bar_n] dx {10.0 12.0} {
                set x [expr {$gate_x + $dx}]
                rect metal3 [expr {$x - 0.2}] $line [expr {$x + 0.2}] $bar
                via via2 $x $bar 0.3 0.3
                via via2 $x $line 0.3 0.3
            }
        }

        # pulls once a bit, right of the switch's gate tie
        if {$low ni $seen} {
            lappend seen $low
            set pulls [bank_pulls [expr {$gate_x + 11.2}] $pull_y $left [expr {$width + 2.0}]]
            foreach {x y} [dict get $pulls xp] { rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $bar_p; via via2 $x $bar_p 0.3 0.3 }
            foreach {x y} [dict get $pulls xn] { rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $bar_n; via via2 $x $bar_n 0.3 0.3 }
            set pull_gate [dict get $pulls gate]
            vwire metal1 $pull_gate $code [expr {$pull_y - 6.8}] 0.3
            via via1 $pull_gate $code
        }
        incr j
    }

    # supply rails joined on the left
    foreach {net x ys} [list vss -3.0 [lsort -real [concat [list [expr {$pull_y - 7.515}] [expr {$switch_y - 3.655}] [expr {$top_switch_y + 3.655}] [expr {$top_pull_y - 7.515}]] $shield_y]] \
                             vdd -4.0 [list [expr {$pull_y + 1.285}] [expr {$top_pull_y + 1.285}]]] {
        vwire metal3 $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.6
        foreach y $ys { via via2 $x $y 0.4 0.4 }
        set y [lindex $ys 0]
        pin $net metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }

    # code lines, bit lines, buses
    set line_end 0
    dict for {b ys} $line_y {
        set xs {}
        set j 0
        foreach bit $bank_order { if {$bit eq $b} { lappend xs [expr {(2 * $j + 1) * $px}] }; incr j }
        foreach y $ys { hwire metal2 [expr {[lindex $xs 0] - 7.0}] [expr {[lindex $xs end] + 13.0}] $y 0.5 }
        set line_end [expr {max($line_end, [lindex $xs end] + 13.0)}]
    }
    foreach y $shield_y { hwire metal2 -3.3 $line_end $y 0.5 }
    dict for {b y} $code_y {
        hwire metal2 $left [expr {$width + 2.0}] $y 0.5
        pin d$b metal2 $left [expr {$y - 0.25}] [expr {$left + 0.5}] [expr {$y + 0.25}]
    }
    hwire metal5 $left [expr {$width + 2.0}] $nbus_y 2.0
    hwire metal4 $left [expr {$width + 2.0}] $pbus_y 2.0
    pin n metal5 $left [expr {$nbus_y - 1.0}] [expr {$left + 2.0}] [expr {$nbus_y + 1.0}]
    pin p metal4 $left [expr {$pbus_y - 1.0}] [expr {$left + 1.0}] [expr {$pbus_y + 1.0}]
    return [dict create width $width pbus $pbus_y nbus $nbus_y]
}


# Matched rows for the transconductor. Items are {model W L nf even odd gate},
# all of one finger width. Two-finger dummies close both ends and sit on the
# rail net with the tap under the row. S/D nets get metal2 bars across the row
# and gate nets metal2 rails above and below, all running to metal3 trunks at
# the x in ::target, or to the rail on the left.

set target [dict create]
set points [dict create]

proc to_trunk {net y} {
    global points
    dict lappend points $net $y
}

# Finger pitch of a multi-finger device
proc row_pitch {L} { return [expr {max($L, 0.19) + 0.29}] }

proc row_width {items} {
    set total 0.0
    lassign [lindex $items 0] model W L nf
    set pitch [row_pitch $L]
    foreach item $items { set total [expr {$total + [lindex $item 3] * $pitch + 1.1}] }
    return [expr {$total + 2 * (2 * $pitch + 1.1) + 3 * 1.6}]
}

proc row_extent {model w} {
    set contact_gap [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    return [list [expr {$w / 2.0 + $contact_gap + 1.55}] [expr {$w / 2.0 + $contact_gap + 0.95}]]
}

proc mrow {x0 y items rail rail_x {first_rail top}} {
    global target
    lassign [lindex $items 0] model W L nf
    set w [grid [expr {double($W) / $nf}]]
    set pitch [row_pitch $L]

    # devices and dummies
    # Fingers taller than 14 um also get well taps at both ends and in the
    # middle, so that every diffusion lies within 15 um of a tap (LU.3).
    set elements [concat [list [list $model [expr {2 * $w}] $L 2 $rail $rail $rail]] $items \
                         [list [list $model [expr {2 * $w}] $L 2 $rail $rail $rail]]]
    set taps_at {}
    if {$w > 14} { set taps_at [list 0 [expr {[llength $items] / 2 + 1}] [llength $elements]] }
    set kind [expr {[string match pfet* $model] ? "n" : "p"}]
    set tap_y [expr {$y - $w / 2.0 - ($kind eq "n" ? 0.32 : 0.275) - 1.2}]
    set edge [expr {$x0 - 0.81}]
    set devs {}
    set well_taps {}
    set i 0
    foreach item [concat $elements [list {}]] {
        if {$i in $taps_at} {
            set tap_x [expr {$edge + 0.505}]
            lappend well_taps $tap_x
            tap $kind [expr {$tap_x - 0.085}] $tap_y [expr {$tap_x + 0.085}] [expr {$y + $w / 2.0}]
            set edge [expr {$edge + 1.39}]
        } else {
            set edge [expr {$edge + 0.81}]
        }
        if {$item eq ""} { break }
        lassign $item model W L nf
        set dev [mos $model $W $L $nf [expr {$edge + 0.145 + $nf * $pitch / 2.0}] $y]
        lappend devs $dev
        set edge [dict get $dev right]
        incr i
    }
    set first [lindex $devs 0]
    set last [lindex $devs end]
    set top_rail [expr {[dict get $first top_y] + 0.55}]
    set bottom_rail [expr {[dict get $first bottom_y] - 0.55}]
    set row_left [expr {[llength $well_taps] ? [lindex $well_taps 0] - 0.2 : [dict get $first left]}]
    set row_right [expr {[llength $well_taps] ? [lindex $well_taps end] + 0.2 : [dict get $last right]}]

    # tap under the row, to the rail on the left
    tap $kind $row_left [expr {$tap_y - 0.085}] $row_right [expr {$tap_y + 0.085}]
    hwire metal1 $rail_x $row_left $tap_y 0.29
    foreach dev [list $first $last] {
        set xs [dict get $dev stripes]
        rect metal1 [expr {[lindex $xs 0] - 0.115}] $tap_y [expr {[lindex $xs end] + 0.115}] [expr {[dict get $dev top_y] + 0.115}]
    }

    # S/D bars
    set nets {}
    foreach item $items { foreach n [lrange $item 4 5] { if {$n ni $nets} { lappend nets $n } } }
    set span [expr {$w - 0.7}]
    set sets [expr {max(1, int($w / 12))}]
    set count [expr {[llength $nets] * $sets}]
    set step [expr {$count > 1 ? $span / ($count - 1) : 0}]
    set bar_width [expr {$count > 1 ? min(0.5, $step - 0.2) : 0.5}]
    set active [lrange $devs 1 end-1]
    set bar_left [lindex [dict get [lindex $active 0] stripes] 0]
    set bar_right [lindex [dict get [lindex $active end] stripes] end]
    set bar 0
    for {set repeat 0} {$repeat < $sets} {incr repeat} {
        foreach net $nets {
            set bar_y [expr {$count > 1 ? $y + $span / 2.0 - $bar * $step : $y}]
            incr bar
            set trunk_x [expr {$net eq $rail ? $rail_x : [dict get $target $net]}]
            hwire metal2 [expr {min($bar_left, $trunk_x) - 0.2}] [expr {max($bar_right, $trunk_x) + 0.2}] $bar_y $bar_width
            foreach item $items dev $active {
                lassign $item model W L nf even odd
                set i 0
                foreach stripe [dict get $dev stripes] {
                    if {($i % 2 == 0 && $even eq $net) || ($i % 2 == 1 && $odd eq $net)} {
                        via stripe $stripe $bar_y 0.26 [expr {max(0.26, $bar_width - 0.08)}]
                    }
                    incr i
                }
            }
            if {$net eq $rail} { via via1 $rail_x $bar_y 0.26 0.26 } else { to_trunk $net $bar_y }
        }
    }

    # gates
    set gates {}
    foreach item $items { if {[lindex $item 6] ni $gates} { lappend gates [lindex $item 6] } }
    if {[llength $gates] > 2} { error "a row takes two gate nets, not $gates" }
    set ties {}
    foreach item $items dev $active {
        set tie [gate_bars $dev]
        set rail_y [expr {([lindex $item 6] eq [lindex $gates 0]) == ($first_rail eq "top") ? $top_rail : $bottom_rail}]
        vwire metal1 $tie [expr {min($rail_y, [dict get $dev bottom_y])}] [expr {max($rail_y, [dict get $dev top_y])}] 0.3
        via via1 $tie $rail_y
        lappend ties $tie
    }
    set rails [list $top_rail $bottom_rail]
    if {$first_rail ne "top"} { set rails [lreverse $rails] }
    foreach net $gates rail_y $rails {
        if {$net eq ""} { continue }
        set trunk_x [dict get $target $net]
        hwire metal2 [expr {min([lindex $ties 0], $trunk_x) - 0.2}] [expr {max([lindex $ties end], $trunk_x) + 0.2}] $rail_y 0.3
        to_trunk $net $rail_y
    }
    return [dict create right $row_right top [expr {$top_rail + 0.4}] bottom [expr {$tap_y - 0.35}]]
}

proc draw_trunks {nets} {
    global target points
    foreach net $nets {
        if {![dict exists $points $net]} { error "trunk $net has no connection" }
        set ys [lsort -real [dict get $points $net]]
        set x [dict get $target $net]
        if {[llength $ys] > 1} { vwire metal3 $x [lindex $ys 0] [lindex $ys end] 0.4 }
        foreach y $ys { via via2 $x $y 0.28 0.28 }
    }
}


# Transconductor unit. The loads are at the bottom, then the cascodes, the
# input pair, the triode quad and the tails, each in common centroid. The
# trunks run on the right, the load MIMs beyond them, the enable switches
# along the top.

proc gm_unit {k} {
    global gm_param gm_device target points
    set target [dict create]
    set points [dict create]
    dict for {name expr} $gm_param { set v($name) [expr [subst -nocommands $expr]] }
    foreach {name spec} $gm_device {
        lassign $spec model a b c
        foreach x {a b c} { if {[info exists v([set $x])]} { set $x $v([set $x]) } }
        if {$model ne "cap_mim_m3_1"} { set c [expr {int(round($c))}] }
        set d($name) [list $model $a $b $c]
    }
    foreach name {M1 M2 M16 M17 M3 M4 M5 M6 M7 M8 M9 M10} {
        lassign $d($name) model W L nf
        if {$nf % 2} { error "$name: $nf fingers do not split in two" }
        set h($name) [list $model [expr {$W / 2.0}] $L [expr {$nf / 2}]]
    }

    set rows [list \
        loads  [list [concat $h(M9) outn vdd gl] [concat $h(M10) outp vdd gl] [concat $h(M10) outp vdd gl] [concat $h(M9) outn vdd gl]] \
        cascode [list [concat $h(M16) outn cn vcas] [concat $h(M17) outp cp vcas] [concat $h(M17) outp cp vcas] [concat $h(M16) outn cn vcas]] \
        pair_a [list [concat $h(M1) cn sa inp] [concat $h(M2) cp sb inn]] \
        pair_b [list [concat $h(M2) cp sb inn] [concat $h(M1) cn sa inp]] \
        quad_a [list [concat $h(M3) sa ma inp] [concat $h(M5) sa mb inn] [concat $h(M6) sb mb inp] [concat $h(M4) sb ma inn]] \
        quad_b [list [concat $h(M4) sb ma inn] [concat $h(M6) sb mb inp] [concat $h(M5) sa mb inn] [concat $h(M3) sa ma inp]] \
        tail_a [list [concat $h(M7) sa vss gt] [concat $h(M8) sb vss gt]] \
        tail_b [list [concat $h(M8) sb vss gt] [concat $h(M7) sa vss gt]]]

    # trunk channel right of the widest row
    set x0 1.0
    set widest 0
    foreach {name items} $rows { set widest [expr {max($widest, [row_width $items])}] }
    set channel [expr {$x0 + $widest + 1.0}]
    # The two halves sit mirrored between the vss trunk and a second one (shield), so that
    # each p trunk has the same neighbours as its n trunk. Before, inn ran beside vcas
    # (19 fF) and outn beside vdd.
    set order {vdd vss outn cn sa inp inn sb cp outp shield ma mb vcas gt gl vbn vcmfb en enb}
    set i 0
    foreach net $order { dict set target $net [expr {$channel + 0.9 * $i}]; incr i }
    set channel_end [expr {$channel + 0.9 * $i}]

    # rows, bottom up
    set y 0.0
    foreach {name items} $rows {
        lassign [lindex $items 0] model W L nf
        lassign [row_extent $model [expr {double($W) / $nf}]] below above
        set yc [expr {$y + $below}]
        set rail [expr {$name eq "loads" ? "vdd" : "vss"}]
        # The cascodes' vcas rail goes below the row, beside the loads' gl rail. Above it,
        # it faced the pair's inn rail alone.
        set row [mrow $x0 $yc $items $rail -1.0 [expr {$name eq "cascode" ? "bottom" : "top"}]]
        if {$name eq "loads"} {
            set nwell_top [expr {$yc + $above - 0.3}]
            rect nwell [expr {$x0 - 1.2}] [expr {[dict get $row bottom] - 0.3}] [expr {[dict get $row right] + 0.6}] $nwell_top
            set loads_top [dict get $row top]
        }
        dict set row_box $name [list $x0 [dict get $row bottom] [dict get $row right] [dict get $row top]]
        set y [expr {[dict get $row top] + ($name eq "loads" ? 1.4 : 0.35)}]
    }
    set rows_top $y

    # supply rails on the left, and across to their trunks
    vwire metal1 -1.0 -0.9 $loads_top 1.0
    vwire metal1 -1.0 [expr {$loads_top + 1.4}] [expr {$rows_top + 15.0}] 1.0
    foreach net {vdd vss} line [list -0.6 [expr {$rows_top + 0.2}]] {
        set far [expr {$net eq "vss" ? "shield" : $net}]
        hwire metal2 -1.4 [expr {[dict get $target $far] + 0.2}] $line 0.4
        via via1 -1.0 $line 0.6 0.26
        to_trunk $net $line
    }
    to_trunk shield [expr {$rows_top + 0.2}]
    to_trunk shield 0.0
    to_trunk vss 0.0
    pin vdd metal1 -1.4 0.0 -0.6 0.5
    pin vss metal1 -1.4 [expr {$rows_top - 0.5}] -0.6 $rows_top

    # load MIMs beyond the trunks
    set mim_y 2.0
    foreach cap {C2 C1} net {outn outp} {
        lassign $d($cap) model wf
        set wf [grid $wf]
        set geo [mim_geometry $wf $wf]
        set mim_x [expr {$channel_end + 2.0 + [dict get $geo half]}]
        set py [dict get $geo pitch_y]
        mim_column $wf $wf 1 $mim_x $mim_y
        set mim_centre [expr {$mim_y + $py / 2.0}]
        set trunk_x [dict get $target $net]
        set top_left [expr {$mim_x + [dict get $geo centre] - [dict get $geo top_half]}]
        hwire metal4 [expr {$trunk_x - 0.3}] [expr {$top_left + 1.0}] $mim_centre 1.0
        via via3 $trunk_x $mim_centre 0.32 0.32
        to_trunk $net $mim_centre
        set strip_x [expr {$mim_x + [dict get $geo strip]}]
        set gl_y [expr {$mim_y + $py + 0.1}]
        rect metal4 [expr {$strip_x - 0.26}] [expr {$mim_centre}] [expr {$strip_x + 0.26}] [expr {$gl_y + 0.3}]
        hwire metal4 [dict get $target gl] [expr {$strip_x + 0.26}] $gl_y 0.6
        via via3 [dict get $target gl] $gl_y 0.32 0.32
        to_trunk gl $gl_y
        set mim_y [expr {$mim_y + $py + 1.0}]
    }
    foreach net {outn outp} { to_trunk $net 0.0 }

    # enable switches along the top
    enable_row $d(M11) $d(M12) $d(M13) $d(M14) $d(M15) [expr {$rows_top + 1.5}] $x0
    set top [expr {$rows_top + 15.0}]
    foreach net {inp inn vcas vbn vcmfb en enb} { to_trunk $net $top }
    draw_trunks [lsort [dict keys $points]]

    foreach net {inp inn vcas vbn vcmfb en enb} {
        set trunk_x [dict get $target $net]
        pin $net metal3 [expr {$trunk_x - 0.2}] [expr {$top - 0.4}] [expr {$trunk_x + 0.2}] $top
    }
    foreach net {outn outp} {
        set trunk_x [dict get $target $net]
        pin $net metal3 [expr {$trunk_x - 0.2}] 0.0 [expr {$trunk_x + 0.2}] 0.4
    }
    return [dict create width [expr {$mim_x + [dict get $geo half] + 0.5}] height $top rows $row_box]
}

# Enable switches, nfets M13, M11 and M12 over a tap and pfets M14 and M15 in
# a well. Every pin goes up on metal3 to a metal2 line of its net, which runs
# to the net's trunk.
proc enable_row {m11 m12 m13 m14 m15 y0 x0} {
    global target
    set yc [expr {$y0 + 2.9}]
    set lines {gt gl vbn vcmfb en enb vss vdd}
    set line_y [dict create]
    set i 0
    foreach net $lines { dict set line_y $net [expr {$yc + 3.8 + 0.8 * $i}]; incr i }
    set x [expr {$x0 + 3.0}]
    foreach spec [list $m13 $m11 $m12 $m14 $m15] name {M13 M11 M12 M14 M15} {
        if {$name eq "M14"} { set x [expr {$x + 2.0}] }
        lassign $spec model W L nf
        set dev [mos $model $W $L $nf $x $yc 0 botc 0]
        dict set devs $name $dev
        set x [expr {$x + 3.2}]
    }
    set nets {M13 {gl vcmfb en} M11 {gt vbn en} M12 {gt vss enb} M14 {gl vcmfb enb} M15 {gl vdd en}}
    set p_first [dict get $devs M14]
    set p_last [dict get $devs M15]
    rect nwell [expr {[dict get $p_first left] - 2.6}] [expr {$y0 - 0.4}] [expr {[dict get $p_last right] + 1.3}] [expr {$yc + 2.7}]
    set n_first [dict get $devs M13]
    set n_last [dict get $devs M12]
    tap p [expr {[dict get $n_first left] - 2.2}] $y0 [expr {[dict get $n_last right] + 0.3}] [expr {$y0 + 0.17}]
    tap n [expr {[dict get $p_first left] - 2.2}] $y0 [expr {[dict get $p_last right] + 0.3}] [expr {$y0 + 0.17}]
    foreach net {vss vdd} dev [list $n_first $p_first] {
        set x [expr {[dict get $dev left] - 2.0}]
        stack $x [expr {$y0 + 0.085}] 1 3 0.3 0.3
        vwire metal3 $x [expr {$y0 + 0.085}] [dict get $line_y $net] 0.4
        via via2 $x [dict get $line_y $net] 0.28 0.28
    }
    dict for {name dev} $devs {
        lassign [dict get $nets $name] drain_net source_net gate_net
        lassign [dict get $dev stripes] drain source
        set yc [dict get $dev y]
        set offset [expr {[dict get $dev w] > 1.2 ? 1.0 : ($source_net in {vss vdd} ? 0 : 0.25)}]
        # drain, up from a jog to the left
        via stripe $drain [expr {$yc + $offset}]
        hwire metal2 [expr {$drain - 0.8}] $drain [expr {$yc + $offset}] 0.34
        via via2 [expr {$drain - 0.65}] [expr {$yc + $offset}] 0.28 0.28
        vwire metal3 [expr {$drain - 0.65}] [expr {$yc + $offset}] [dict get $line_y $drain_net] 0.3
        via via2 [expr {$drain - 0.65}] [dict get $line_y $drain_net] 0.28 0.28
        # source, straight to the tap where it is a supply
        if {$source_net in {vss vdd}} {
            rect metal1 [expr {$source - 0.115}] [expr {$y0 + 0.1}] [expr {$source + 0.115}] $yc
        } else {
            via stripe $source [expr {$yc - $offset}]
            hwire metal2 $source [expr {$source + 0.8}] [expr {$yc - $offset}] 0.34
            via via2 [expr {$source + 0.65}] [expr {$yc - $offset}] 0.28 0.28
            vwire metal3 [expr {$source + 0.65}] [expr {$yc - $offset}] [dict get $line_y $source_net] 0.3
            via via2 [expr {$source + 0.65}] [dict get $line_y $source_net] 0.28 0.28
        }
        # gate up from the top contact
        set gate_x [dict get $dev x]
        set gate_y [dict get $dev top_y]
        rect metal1 [expr {$gate_x - 0.145}] [expr {$gate_y - 0.115}] [expr {$gate_x + 0.145}] [expr {$gate_y + 0.8}]
        stack $gate_x [expr {$gate_y + 0.6}] 1 3 0.28 0.28
        vwire metal3 $gate_x [expr {$gate_y + 0.6}] [dict get $line_y $gate_net] 0.3
        via via2 $gate_x [dict get $line_y $gate_net] 0.28 0.28
    }
    dict for {net y} $line_y {
        set x [dict get $target $net]
        hwire metal2 $x0 [expr {$x + 0.2}] $y 0.4
        to_trunk $net $y
    }
}


# CMFB. The sense resistors stand on the left and the amplifier beside their
# lower ends, in matched pairs from the top: mirror, sense pair, tails.

proc res {model w l x y {orient 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${model}_0p35 w $w l $l guard 0]
    place $cell $x $y $orient
    # end contacts on metal1, at the returned heights
    set e [expr {$l / 2.0 + 1.05}]
    return [list [expr {$y - $e}] [expr {$y + $e}]]
}

# A block records its pins. They are labelled only in the top cell of a
# check, on metal of that cell, and the integrator labels its own ports.
set pins [dict create]
proc pin {name layer x1 y1 x2 y2} {
    global pins
    dict set pins $name [list $layer [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid [expr {min($x1,$x2)}]]um [grid [expr {min($y1,$y2)}]]um [grid [expr {max($x1,$x2)}]]um [grid [expr {max($y1,$y2)}]]um
    label $name c $layer
}
# The centre of a recorded pin, moved to where its block is placed
proc at {block name dx dy} {
    lassign [dict get $block pins $name] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}]]
}

proc cmfb {} {
    global cmfb_device
    foreach {name spec} $cmfb_device { set d($name) $spec }

    # amplifier
    set row {tail 2.0 pair 8.5 mirror 15.0}
    set xa 2.0
    set xb 5.0
    lassign $d(XM5) model W L nf; set m5 [mos $model $W $L $nf $xa [dict get $row tail]]
    lassign $d(XM6) model W L nf; set m6 [mos $model $W $L $nf $xb [dict get $row tail] 1]
    lassign $d(XM1) model W L nf; set m1 [mos $model $W $L $nf $xa [dict get $row pair] 1]
    lassign $d(XM2) model W L nf; set m2 [mos $model $W $L $nf $xb [dict get $row pair]]
    lassign $d(XM3) model W L nf; set m3 [mos $model $W $L $nf $xa [dict get $row mirror] 1]
    lassign $d(XM4) model W L nf; set m4 [mos $model $W $L $nf $xb [dict get $row mirror]]
    foreach dev {m1 m2 m3 m4 m5 m6} { lassign [dict get [set $dev] stripes] ${dev}d ${dev}s }

    # wells and taps
    set ym [dict get $row mirror]
    rect nwell [expr {$xa - 1.4}] [expr {$ym - 2.9}] [expr {$xb + 1.4}] [expr {$ym + 4.0}]
    tap n [expr {$xa - 0.8}] [expr {$ym + 3.3}] [expr {$xb + 0.8}] [expr {$ym + 3.47}]
    set yt [dict get $row tail]
    tap p [expr {$xa - 0.8}] [expr {$yt - 3.0}] [expr {$xb + 0.8}] [expr {$yt - 2.83}]

    # mirror, diode-connected on metal1
    set gy [dict get $m3 top_y]
    hwire metal1 [expr {$xa - 0.48}] [expr {$xb + 0.48}] $gy 0.23
    rect metal1 [expr {$m3d - 0.115}] [expr {$ym + 1.9}] [expr {$m3d + 0.115}] $gy
    hwire metal2 [expr {$m3s - 0.2}] [expr {$m4s + 0.2}] [expr {$ym + 1.2}] 0.4
    foreach x [list $m3s $m4s] {
        via via1 $x [expr {$ym + 1.2}]
        vwire metal2 $x [expr {$ym + 1.2}] [expr {$ym + 3.385}] 0.4
        via via1 $x [expr {$ym + 3.385}]
    }
    foreach {top bottom} [list $m3d $m1d $m4d $m2d] {
        via via1 $top $ym
        via via1 $bottom [dict get $row pair]
        vwire metal2 $top [dict get $row pair] $ym 0.4
    }

    # tails
    hwire metal2 [expr {$m5s - 0.2}] [expr {$m6s + 0.2}] [expr {$yt - 1.2}] 0.4
    foreach x [list $m5s $m6s] {
        via via1 $x [expr {$yt - 1.2}]
        vwire metal2 $x [expr {$yt - 2.915}] [expr {$yt - 1.2}] 0.4
        via via1 $x [expr {$yt - 2.915}]
    }
    set by [dict get $m5 bottom_y]
    hwire metal1 [expr {$xa - 0.48}] [expr {$xb + 2.5}] $by 0.23
    foreach {top bottom} [list $m1s $m5d $m2s $m6d] {
        via via1 $top [dict get $row pair]
        via via1 $bottom $yt
        vwire metal2 $top $yt [dict get $row pair] 0.4
    }

    # degeneration resistor, right of the amplifier
    lassign $d(XR3) model w l
    set xr [expr {$xb + 3.5}]
    lassign [res $model $w $l $xr [expr {$yt + 1.0 - $l / 2.0 - 1.05}]] r3a r3b
    via via1 $xr $r3b 0.26 0.5
    hwire metal2 $m6d $xr $r3b 0.4
    via via1 $xr $r3a 0.26 0.5
    hwire metal2 $m5d $xr $r3a 0.4
    vwire metal2 $m5d $r3a $yt 0.4

    # sense resistors, lower ends on the pair's gate
    lassign $d(XR1) model w l
    set yp [dict get $row pair]
    set y0 [expr {[dict get $m1 top_y] + 0.5 + $l / 2.0 + 1.05}]
    set xr1 [expr {$xa - 4.0}]
    set xr2 [expr {$xa - 2.6}]
    lassign [res $model $w $l $xr1 $y0] r1a r1b
    lassign $d(XR2) model w l
    lassign [res $model $w $l $xr2 $y0] r2a r2b
    set ty [dict get $m1 top_y]
    hwire metal1 [expr {$xr1 - 0.125}] [expr {$m1s + 0.2}] $ty 0.23
    foreach x [list $xr1 $xr2] { rect metal1 [expr {$x - 0.125}] $ty [expr {$x + 0.125}] $r1a }

    # ports
    via via1 $xr1 $r1b 0.26 0.5
    pin outp metal2 [expr {$xr1 - 0.2}] [expr {$r1b - 0.2}] [expr {$xr1 + 0.2}] [expr {$r1b + 0.2}]
    via via1 $xr2 $r2b 0.26 0.5
    pin outn metal2 [expr {$xr2 - 0.2}] [expr {$r2b - 0.2}] [expr {$xr2 + 0.2}] [expr {$r2b + 0.2}]
    set vy [dict get $m2 bottom_y]
    hwire metal1 [expr {$xb - 0.48}] [expr {$xb + 2.5}] $vy 0.23
    pin vcm metal1 [expr {$xb + 2.0}] [expr {$vy - 0.1}] [expr {$xb + 2.5}] [expr {$vy + 0.1}]
    pin vbn metal1 [expr {$xb + 2.0}] [expr {$by - 0.1}] [expr {$xb + 2.5}] [expr {$by + 0.1}]
    hwire metal2 $m4d [expr {$xb + 2.5}] [expr {$ym - 1.0}] 0.4
    via via1 $m4d [expr {$ym - 1.0}]
    pin vcmfb metal2 [expr {$xb + 2.0}] [expr {$ym - 1.2}] [expr {$xb + 2.5}] [expr {$ym - 0.8}]
    pin vdd metal2 [expr {$m4s - 0.2}] [expr {$ym + 3.185}] [expr {$m4s + 0.2}] [expr {$ym + 3.585}]
    pin vss metal2 [expr {$m6s - 0.2}] [expr {$yt - 3.115}] [expr {$m6s + 0.2}] [expr {$yt - 2.715}]
}


# Integrator. The cap bank is at the bottom, the range-L and range-H units
# above it side by side and the CMFB at the right. Control and bias lines run
# on metal4 across the top, and the supplies on a metal3 spine at the left.

proc integrator {bank unit_l unit_h cmfb} {
    set bank_width [dict get $bank width]
    set unit_y [expr {[dict get $bank nbus] + 4.5}]
    set unit_lx 3.0
    set unit_hx [expr {$unit_lx + [dict get $unit_l width] + 3.0}]
    set cmfb_x [expr {$unit_hx + [dict get $unit_h width] + 5.0}]
    place bank_core 0 0
    place unit_l $unit_lx $unit_y
    place unit_h $unit_hx $unit_y
    foreach {text first last} {"input pair" pair_a pair_b "triode quad" quad_a quad_b} {
        lassign [dict get $unit_l rows $first] x1 y1
        lassign [dict get $unit_l rows $last] - - x2 y2
        mark $text [expr {$unit_lx + $x1}] [expr {$unit_y + $y1}] [expr {$unit_lx + $x2}] [expr {$unit_y + $y2}]
    }
    mark "range-L unit" $unit_lx $unit_y [expr {$unit_lx + [dict get $unit_l width]}] [expr {$unit_y + [dict get $unit_l height]}]
    mark "range-H unit" $unit_hx $unit_y [expr {$unit_hx + [dict get $unit_h width]}] [expr {$unit_y + [dict get $unit_h height]}]
    set right [expr {max($bank_width + 2.0, $cmfb_x + 16.0)}]

    # lines across the top
    # Each differential pair lies between two vss lines, so that its p and n lines see the
    # same neighbours. With inp beside vdd and inn beside vcas, and senp beside vbnc, the
    # lines alone cost the filter 10 dB of supply rejection.
    set names {vdd vss inp inn shield_in senp senn shield_sen vcas vbn vcmfb rng rngb vcm vbnc}
    set y0 [expr {$unit_y + max([dict get $unit_l height], [dict get $unit_h height]) + 2.0}]
    set y $y0
    foreach net $names {
        set width [expr {$net in {vss vdd} ? 2.0 : 1.0}]
        set y [expr {$y + $width / 2.0}]
        dict set line $net $y
        hwire metal4 -9.0 $right $y $width
        if {$net ni {vss vdd shield_in shield_sen}} { port $net metal4 -9.0 [expr {$y - 0.5}] -8.0 [expr {$y + 0.5}] }
        set y [expr {$y + $width / 2.0 + 0.6}]
    }

    # the CMFB's sense resistors end above the lines
    lassign [at $cmfb outp 0 0] x sense_y
    set cmfb_y [grid [expr {max($unit_y + 21.0, $y + 1.5 - $sense_y)}]]
    place cmfb_core $cmfb_x $cmfb_y

    # supply spine over the bank's own supply lines (vdd at x = -4, vss at -3)
    foreach net {vdd vss} x1 {-6.3 -3.3} x2 {-3.7 -1.0} {
        set ends [expr {$net eq "vss" ? "shield_sen" : $net}]
        rect metal3 $x1 0.0 $x2 [expr {[dict get $line $ends] + 0.5}]
        via via3 [expr {($x1 + $x2) / 2.0}] [dict get $line $net] [expr {$x2 - $x1 - 0.3}] 1.4
        port $net metal3 $x1 0.0 $x2 1.0
    }

    # shields on the vss spine
    foreach net {shield_in shield_sen} {
        via via3 -2.15 [dict get $line $net] 2.0 0.5
    }
    set strap [expr {$unit_y - 2.3}]
    hwire metal2 -6.3 [expr {$unit_hx - 0.5}] $strap 2.4
    via via2 -5.0 $strap 2.0 2.0

    # units, vdd from the strap below and vss from the top line
    foreach unit [list $unit_l $unit_h] ux [list $unit_lx $unit_hx] en {vdd rng} enb {vss rngb} {
        vwire metal1 [expr {$ux - 1.0}] [expr {$strap - 1.0}] [expr {$unit_y - 0.5}] 1.0
        via via1 [expr {$ux - 1.0}] $strap 0.6 1.8
        set top [expr {$unit_y + [dict get $unit height]}]
        vwire metal1 [expr {$ux - 1.0}] [expr {$top - 1.0}] [expr {[dict get $line vss] + 0.3}] 1.0
        stack [expr {$ux - 1.0}] [dict get $line vss] 1 4 0.4 0.4
        foreach {pinname net} [list inp inp inn inn vcas vcas vbn vbn vcmfb vcmfb en $en enb $enb] {
            lassign [at $unit $pinname $ux $unit_y] x y
            vwire metal3 $x $y [dict get $line $net] 0.4
            via via3 $x [dict get $line $net] 0.32 0.32
        }

        # outputs down to the bank's buses
        lassign [at $unit outp $ux $unit_y] x y
        vwire metal3 $x [expr {$unit_y - 2.8}] $y 0.4
        via via3 $x [expr {$unit_y - 2.6}] 0.32 0.32
        hwire metal4 [expr {$x - 3.5}] $x [expr {$unit_y - 2.6}] 1.0
        vwire metal4 [expr {$x - 3.0}] [expr {[dict get $bank pbus] - 0.5}] [expr {$unit_y - 2.1}] 1.0
        lassign [at $unit outn $ux $unit_y] x y
        via via3 $x [expr {$y + 0.2}] 0.32 0.32
        hwire metal4 $x [expr {$x + 5.0}] [expr {$y + 0.2}] 1.4
        via via4 [expr {$x + 4.3}] [expr {$y + 0.2}] 1.2 1.2
        vwire metal5 [expr {$x + 4.3}] [expr {[dict get $bank nbus] - 0.5}] [expr {$y + 1.2}] 2.0
    }
    port outp metal4 -5.0 [expr {[dict get $bank pbus] - 1.0}] -4.5 [expr {[dict get $bank pbus] + 1.0}]
    port outn metal5 -5.0 [expr {[dict get $bank nbus] - 1.0}] -3.0 [expr {[dict get $bank nbus] + 1.0}]
    foreach b {0 1 2 3 4 5} {
        lassign [dict get $bank pins d$b] layer x1 y1 x2 y2
        port d$b $layer $x1 $y1 $x2 $y2
    }

    # CMFB pins, each up its own metal3 column
    set cols {vss 10.5 vdd 11.5 vcm 12.5 vbnc 13.5 vcmfb 14.5}
    foreach {pinname net} {vss vss vdd vdd vcm vcm vbn vbnc vcmfb vcmfb} {
        lassign [dict get $cmfb pins $pinname] layer
        lassign [at $cmfb $pinname $cmfb_x $cmfb_y] x y
        set cx [expr {$cmfb_x + [dict get $cols $net]}]
        if {$layer eq "metal1"} { via via1 $x $y 0.26 0.26 }
        hwire metal2 [expr {$x - 0.2}] [expr {$cx + 0.2}] $y 0.4
        via via2 $cx $y 0.28 0.28
        vwire metal3 $cx $y [dict get $line $net] 0.4
        via via3 $cx [dict get $line $net] 0.32 0.32
    }
    foreach {pinname net} {outp senp outn senn} {
        lassign [at $cmfb $pinname $cmfb_x $cmfb_y] x y
        via via2 $x $y 0.28 0.28
        vwire metal3 $x [dict get $line $net] $y 0.4
        via via3 $x [dict get $line $net] 0.32 0.32
    }
}


# Build

if {[catch {
    file mkdir build/layout
    cd build/layout
    snap internal
    drc off

    # each block as a core cell, and a labelled copy of it for its own checks
    proc block {core check body} {
        global pins
        set pins [dict create]
        cellname create $core
        load $core
        set result [uplevel 1 $body]
        save $core
        cellname create $check
        load $check
        place $core 0 0
        dict for {name spec} $pins { port $name {*}$spec }
        save $check
        return [dict merge $result [dict create pins $pins]]
    }
    set bank [block bank_core cap_bank { cap_bank }]
    set unit_l [block unit_l gm_unit { gm_unit $k_low }]
    set unit_h [block unit_h gm_unit_h { gm_unit $k_high }]
    set cmfb [block cmfb_core cmfb { cmfb; dict create }]

    cellname create integrator
    load integrator
    integrator $bank $unit_l $unit_h $cmfb
    cellname delete (UNNAMED)
    writeall force

    # Write only one GDS in a session. A second write in the same session left
    # the resistors' poly implant (rpm) out of their cells, so the blocks' own
    # checks write theirs separately.
    load integrator
    gds write integrator.gds
    set out [open integrator_marks.txt w]
    foreach item $marks {
        lassign $item text x1 y1 x2 y2
        puts $out [format "%s\t%.2f\t%.2f\t%.2f\t%.2f" $text $x1 $y1 $x2 $y2]
    }
    close $out
} err]} {
    puts stderr "integrator.tcl: $err"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
