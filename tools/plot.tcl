# Line plots as PNG, drawn by ImageMagick from an MVG file
# plot::png FILE TITLE XLABEL YLABEL XLOG XRANGE YRANGE SERIES
#   XRANGE, YRANGE: {min max}; SERIES: list of {label colour {x y x y ...} ?stem?}; a label of ""
#   is not listed in the key, and a series marked stem is drawn as vertical lines from the bottom

namespace eval plot {
    variable width 640
    variable height 400
    variable left 70
    variable right 20
    variable top 36
    variable bottom 52
    variable palette {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e #8c564b #e377c2 #17becf}
}

proc plot::colour {index} {
    variable palette
    return [lindex $palette [expr {$index % [llength $palette]}]]
}

# tick values: decades with 2 and 5 on a log axis, round steps on a linear one
proc plot::ticks {low high log} {
    set ticks {}
    if {$log} {
        for {set decade [expr {int(floor(log10($low)))}]} {$decade <= int(ceil(log10($high)))} {incr decade} {
            foreach step {1 2 5} {
                set value [expr {$step * pow(10, $decade)}]
                if {$value >= $low * 0.999 && $value <= $high * 1.001} {
                    lappend ticks $value
                }
            }
        }
        return $ticks
    }
    set span [expr {$high - $low}]
    set step [expr {pow(10, floor(log10($span / 5.0)))}]
    foreach factor {1 2 5 10} {
        if {$span / ($step * $factor) <= 8} {
            set step [expr {$step * $factor}]
            break
        }
    }
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + $step * 1e-6} {set value [expr {$value + $step}]} {
        lappend ticks $value
    }
    return $ticks
}

proc plot::quote {text} {
    return [string map {\" '} $text]
}

proc plot::label {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    return [format %g $value]
}

proc plot::png {file title xlabel ylabel xlog xrange yrange series} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    lassign $xrange xmin xmax
    lassign $yrange ymin ymax
    if {$xmax <= $xmin || $ymax <= $ymin || ($xlog && $xmin <= 0)} {
        error "plot: empty or bad range for $file"
    }
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]

    # axes and grid
    set mvg "viewbox 0 0 $width $height\nfill white\nrectangle 0,0 $width,$height\n"
    append mvg "font DejaVu-Sans\nfont-size 12\nstroke-width 1\n"
    foreach value [ticks $xmin $xmax $xlog] {
        set x [x_pixel $value $xmin $xmax $xlog]
        append mvg "stroke #dddddd\nline $x,$top $x,[expr {$top + $plot_height}]\n"
        append mvg "stroke none\nfill black\ntext [expr {$x - 10}],[expr {$top + $plot_height + 16}] \"[label $value]\"\n"
    }
    foreach value [ticks $ymin $ymax 0] {
        set y [y_pixel $value $ymin $ymax]
        append mvg "stroke #dddddd\nline $left,$y [expr {$left + $plot_width}],$y\n"
        append mvg "stroke none\nfill black\ntext [expr {$left - 40}],[expr {$y + 4}] \"[label $value]\"\n"
    }
    append mvg "stroke black\nfill none\nrectangle $left,$top [expr {$left + $plot_width}],[expr {$top + $plot_height}]\n"

    # curves, broken where they leave the frame
    foreach item $series {
        lassign $item name colour points style
        if {$style eq "stem"} {
            foreach {xv yv} $points {
                if {$xv < $xmin || $xv > $xmax} {
                    continue
                }
                set yv [expr {min(max($yv, $ymin), $ymax)}]
                set x [x_pixel $xv $xmin $xmax $xlog]
                append mvg "stroke $colour\nstroke-width 2\nline $x,[y_pixel $ymin $ymin $ymax] $x,[y_pixel $yv $ymin $ymax]\n"
            }
            continue
        }
        set segments {}
        set coordinates {}
        foreach {xv yv} [concat $points {{} {}}] {
            if {$xv eq "" || $xv < $xmin || $xv > $xmax || $yv < $ymin || $yv > $ymax} {
                if {[llength $coordinates] > 1} {
                    lappend segments $coordinates
                }
                set coordinates {}
                continue
            }
            lappend coordinates "[x_pixel $xv $xmin $xmax $xlog],[y_pixel $yv $ymin $ymax]"
        }
        foreach coordinates $segments {
            append mvg "stroke $colour\nstroke-width 1.5\nfill none\npolyline [join $coordinates { }]\n"
        }
    }

    # key, title and labels
    set row 0
    foreach item $series {
        lassign $item name colour
        if {$name eq ""} {
            continue
        }
        set y [expr {$top + 14 + 16 * $row}]
        set x [expr {$left + $plot_width - 150}]
        append mvg "stroke $colour\nstroke-width 2\nline $x,[expr {$y - 4}] [expr {$x + 20}],[expr {$y - 4}]\n"
        append mvg "stroke none\nfill black\ntext [expr {$x + 26}],$y \"[quote $name]\"\n"
        incr row
    }
    append mvg "stroke none\nfill black\nfont-size 14\ntext $left,22 \"[quote $title]\"\nfont-size 12\n"
    append mvg "text [expr {$left + $plot_width / 2 - 30}],[expr {$height - 12}] \"[quote $xlabel]\"\n"
    append mvg "push graphic-context\ntranslate 16,[expr {$top + $plot_height / 2 + 40}]\nrotate -90\ntext 0,0 \"[quote $ylabel]\"\npop graphic-context\n"

    set drawing "[file rootname $file].mvg"
    set channel [open $drawing w]
    puts -nonewline $channel $mvg
    close $channel
    if {[catch {exec convert -size ${width}x$height mvg:$drawing -depth 8 -colors 64 png8:$file 2>@1} message]} {
        error "plot: ImageMagick failed on $file: $message"
    }
    file delete $drawing
}

proc plot::x_pixel {value low high log} {
    variable width
    variable left
    variable right
    set plot_width [expr {$width - $left - $right}]
    if {$log} {
        set share [expr {(log10($value) - log10($low)) / (log10($high) - log10($low))}]
    } else {
        set share [expr {($value - $low) / double($high - $low)}]
    }
    return [format %.1f [expr {$left + $share * $plot_width}]]
}

proc plot::y_pixel {value low high} {
    variable height
    variable top
    variable bottom
    set plot_height [expr {$height - $top - $bottom}]
    set share [expr {($value - $low) / double($high - $low)}]
    return [format %.1f [expr {$top + (1.0 - $share) * $plot_height}]]
}
