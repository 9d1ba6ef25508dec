# OCAB op-amp layout

# Device sizes and nets: name type W L NF drain gate source (W is the total width)
set devices {
    MT   p 12   1    6  tail vbp  vdd
    M1   p 24   1    4  xa   inp  tail
    M2   p 24   1    4  xb   inn  tail
    MKA  p 1    1    1  xa   vbp  vdd
    MKB  p 1    1    1  xb   vbp  vdd
    M3   n 3.5  2    1  xa   cmc  vss
    M4   n 3.5  2    1  xb   cmc  vss
    MNA  n 2    1    2  outp xa   vss
    MNB  n 2    1    2  outn xb   vss
    MPA  p 4    0.3  2  outp ya   vdd
    MPB  p 4    0.3  2  outn yb   vdd
    MDA  p 160  0.2  16 ya   vbp  vbp
    MDB  p 160  0.2  16 yb   vbp  vbp
    MSA  p 0.5  0.13 1  ya   initn vbp
    MSB  p 0.5  0.13 1  yb   initn vbp
    MI1  n 0.3  0.13 1  initn init vss
    MI2  p 0.6  0.13 1  initn init vdd
    MR1  n 0.5  1    1  outp init inn
    MR3  n 0.5  1    1  outn init inp
    CMT1 p 2    1    1  t1   vbp  vdd
    CMT2 p 2    1    1  t2   vbp  vdd
    CM1  p 4    1    2  cmc  outp t1
    CM2  p 4    1    2  rd   vcm  t1
    CM3  p 4    1    2  cmc  outn t2
    CM4  p 4    1    2  rd   vcm  t2
    CMD  n 1    2    1  cmc  cmc  vss
    CMR  n 1    2    1  rd   rd   vss
}

# Capacitors and resistors: name W L top bottom (a resistor's nets are its two ends)
set capacitors {
    CBA 35 35 xa ya
    CBB 35 35 xb yb
    CC1 35 35 za outp
    CC2 35 35 zb outn
}
set resistors {
    RZ1 0.5 4 xa za
    RZ2 0.5 4 xb zb
}

# Strips from top to bottom: well net, then rows of fingers (D is a dummy)
set strips {
    {vbp {MDA MDB MDB MDA MDA MDB MDB MDA MDA MDB MDB MDA MDA MDB MDB MDA
          MDA MDB MDB MDA MDA MDB MDB MDA MDA MDB MDB MDA MDA MDB MDB MDA} {MSA MSB}}
    {vdd {D CM1 CM2 CM2 CM1 D} {D CM3 CM4 CM4 CM3 D} {CMT1 CMT2}}
    {vdd {D M1 M2 M2 M1 M1 M2 M2 M1 D}}
    {vdd {MT MT MT MT MT MT} {MKA MKB} {D MPA MPB MPB MPA D} {MI2}}
    {vss {D M3 M4 D} {D MNA MNB MNB MNA D} {CMD CMR} {MI1} {MR1} {MR3}}
    {vss {RZ1 RZ2}}
}
set ports {vdd vss inp inn vcm vbp init outp outn}

# Rule values in um
set cont 0.16
set gate_space 0.12
set diff_over 0.07
set pad 0.30
set track_pitch 0.6
set ring_gap 0.6
set ring_band 0.36
set row_gap 1.2
set dummy_gap 0.4

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a via with its metal pads
proc via {number x y} {
    square m$number $x $y 0.15
    square m[expr {$number + 1}] $x $y 0.15
    square via$number $x $y 0.10
}

# Collect the terminals that the router joins
set stubs {}
proc stub {net x y direction} {
    lappend ::stubs [list $net $x $y $direction $::strip_index]
}

# Read the tables
# Tcl divides integers as integers, so every size is read as a double.
foreach {name type width length fingers drain gate source} $devices {
    set device($name) [list $type [expr {double($width) / $fingers}] [expr {double($length)}] $fingers $drain $gate $source]
    set placed($name) 0
}
foreach {name width length top bottom} $resistors {
    set resistor($name) [list [expr {double($width)}] [expr {double($length)}] $top $bottom]
}

# Order the contacts of a row so that each finger shares a net with its neighbour
proc chain {fingers dummy_net} {
    foreach start {0 1} {
        set nets {}
        set gates {}
        set current ""
        set ok 1
        foreach finger $fingers {
            if {$finger eq "D"} {
                lappend gates $dummy_net
                lappend nets $current
                continue
            }
            lassign $::device($finger) type width length count drain gate source
            if {$current eq ""} {
                set current [expr {$start ? $source : $drain}]
                set nets [lmap net $nets {set current}]
            }
            lappend nets $current
            lappend gates $gate
            if {$current eq $drain} {
                set current $source
            } elseif {$current eq $source} {
                set current $drain
            } else {
                set ok 0
                break
            }
        }
        if {$current eq ""} {
            return [list $gates [lrepeat [expr {[llength $fingers] + 1}] $dummy_net]]
        }
        if {$ok} {
            lappend nets $current
            return [list $gates $nets]
        }
    }
    error "fingers $fingers can't share their diffusion"
}

# Draw a row of fingers in one diffusion and return its upper right corner
proc draw_row {x0 bottom fingers reference} {
    global cont gate_space diff_over pad
    set real [lsearch -all -inline -not $fingers D]
    lassign $::device($reference) type width length
    foreach finger $real {
        lassign $::device($finger) other_type other_width other_length
        if {$other_type ne $type || $other_width != $width || $other_length != $length} {
            error "$finger does not match the other fingers of its row"
        }
        incr ::placed($finger)
    }
    set dummy_net [expr {$type eq "p" ? "vdd" : "vss"}]
    lassign [chain $fingers $dummy_net] gates nets
    set pitch [expr {$length + 2 * $gate_space + $cont}]
    set half_contact [expr {$cont / 2 + $diff_over}]
    set top [expr {$bottom + $width}]
    set count [llength $gates]
    set x_first [expr {$x0 + $half_contact}]
    set x_last [expr {$x_first + $count * $pitch}]

    # diffusion and source/drain contacts
    rect ${type}diff $x0 $bottom [expr {$x_last + $half_contact}] $top
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$x_first + $index * $pitch}]
        rect ${type}diffc [expr {$x - $cont / 2}] [expr {$bottom + $diff_over}] [expr {$x + $cont / 2}] [expr {$top - $diff_over}]
        rect m1 [expr {$x - 0.15}] [expr {$bottom - 0.50}] [expr {$x + 0.15}] [expr {$top - $diff_over}]
        via 1 $x [expr {$bottom - 0.30}]
        stub [lindex $nets $index] $x [expr {$bottom - 0.30}] down
    }

    # gates with their contacts on top
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$x_first + ($index + 0.5) * $pitch}]
        set half [expr {$length / 2}]
        set pad_half [expr {max($half, $pad / 2)}]
        rect poly [expr {$x - $half}] [expr {$bottom - 0.18}] [expr {$x + $half}] [expr {$top + 0.13}]
        rect poly [expr {$x - $pad_half}] [expr {$top + 0.13}] [expr {$x + $pad_half}] [expr {$top + 0.43}]
        rect ${type}mos [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        square pc $x [expr {$top + 0.28}] [expr {$cont / 2}]
        square m1 $x [expr {$top + 0.28}] 0.15
        via 1 $x [expr {$top + 0.28}]
        stub [lindex $gates $index] $x [expr {$top + 0.28}] up
    }
    return [list [expr {$x_last + $half_contact}] [expr {$top + 0.43}]]
}

# Draw rhigh resistors standing side by side
proc draw_resistors {x0 bottom names} {
    set x [expr {$x0 + 0.25}]
    set top $bottom
    foreach name $names {
        lassign $::resistor($name) width length top_net bottom_net
        set half [expr {$width / 2}]
        set end [expr {$bottom + $length}]
        rect poly [expr {$x - $half}] [expr {$bottom - 0.43}] [expr {$x + $half}] [expr {$end + 0.43}]
        rect xres [expr {$x - $half}] $bottom [expr {$x + $half}] $end
        foreach {y net direction} [list [expr {$bottom - 0.28}] $bottom_net down [expr {$end + 0.28}] $top_net up] {
            rect pc [expr {$x - $half + 0.07}] [expr {$y - 0.08}] [expr {$x + $half - 0.07}] [expr {$y + 0.08}]
            rect m1 [expr {$x - $half + 0.02}] [expr {$y - 0.15}] [expr {$x + $half - 0.02}] [expr {$y + 0.15}]
            via 1 $x $y
            stub $net $x $y $direction
        }
        set ::placed($name) 1
        set top [expr {max($top, $end + 0.43)}]
        set x [expr {$x + $width + 1.5}]
    }
    return [list [expr {$x - 1.5 - 0.25}] $top]
}

# Draw a tap ring around a box and tie it to its net
proc ring {net type x1 y1 x2 y2} {
    global ring_gap ring_band
    set diff [expr {$type eq "n" ? "nsd" : "psd"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    set a1 [expr {$x1 - $ring_gap - $ring_band}]
    set b1 [expr {$y1 - $ring_gap - $ring_band}]
    set a2 [expr {$x2 + $ring_gap + $ring_band}]
    set b2 [expr {$y2 + $ring_gap + $ring_band}]
    set inner 0.10
    foreach {p1 q1 p2 q2} [list $a1 $b1 $a2 [expr {$b1 + $ring_band}] $a1 [expr {$b2 - $ring_band}] $a2 $b2 \
                                $a1 $b1 [expr {$a1 + $ring_band}] $b2 [expr {$a2 - $ring_band}] $b1 $a2 $b2] {
        rect $diff $p1 $q1 $p2 $q2
        rect m1 $p1 $q1 $p2 $q2
        rect $contact [expr {$p1 + $inner}] [expr {$q1 + $inner}] [expr {$p2 - $inner}] [expr {$q2 - $inner}]
    }
    set x [expr {$a1 + $ring_band / 2}]
    set y [expr {$b1 + $ring_band / 2}]
    via 1 $x $y
    stub $net $x $y down
    return [list $a1 $b1 $a2 $b2]
}

drc off
cellname create ocab_opamp
load ocab_opamp
box 0 0 0 0

# Place the strips from the top down, leaving a channel above and below each
set y_top 0
set channels {}
set strip_index 0
set x_right 0
foreach strip $strips {
    set rows [lassign $strip well_net]
    set type [expr {$well_net eq "vss" ? "n" : "p"}]
    set tap [expr {$type eq "n" ? "p" : "n"}]

    # split end dummies into diffusions of their own, so that LVS finds them fully shorted and drops them
    set pieces {}
    foreach row $rows {
        if {[info exists resistor([lindex $row 0])]} {
            lappend pieces [list $row "" $row_gap]
            continue
        }
        set reference [lindex [lsearch -all -inline -not $row D] 0]
        set first [lsearch -not $row D]
        set last [expr {[llength $row] - 1 - [lsearch -not [lreverse $row] D]}]
        if {$first > 0} {
            lappend pieces [list [lrange $row 0 $first-1] $reference $dummy_gap]
        }
        if {$last < [llength $row] - 1} {
            lappend pieces [list [lrange $row $first $last] $reference $dummy_gap]
            lappend pieces [list [lrange $row $last+1 end] $reference $row_gap]
        } else {
            lappend pieces [list [lrange $row $first $last] $reference $row_gap]
        }
    }

    # count the nets of each channel before drawing
    set gate_nets {}
    set contact_nets [list $well_net]
    set height 0
    foreach piece $pieces {
        lassign $piece fingers reference
        if {$reference eq ""} {
            foreach name $fingers {
                lassign $resistor($name) width length top_net bottom_net
                lappend gate_nets $top_net
                lappend contact_nets $bottom_net
                set height [expr {max($height, $length)}]
            }
            continue
        }
        lassign [chain $fingers [expr {$type eq "p" ? "vdd" : "vss"}]] gates nets
        lappend gate_nets {*}$gates
        lappend contact_nets {*}$nets
        set height [expr {max($height, [lindex $device($reference) 1])}]
    }
    set gate_nets [lsort -unique $gate_nets]
    set contact_nets [lsort -unique $contact_nets]
    set gate_top $y_top
    set gate_bottom [expr {$gate_top - 1.0 - [llength $gate_nets] * $track_pitch}]
    set bottom [expr {$gate_bottom - $ring_gap - $ring_band - 0.5 - 0.43 - $height}]

    # draw the rows side by side
    set x 0
    set row_top $bottom
    foreach piece $pieces {
        lassign $piece fingers reference gap
        if {$reference eq ""} {
            lassign [draw_resistors $x $bottom $fingers] x_end y_end
        } else {
            lassign [draw_row $x $bottom $fingers $reference] x_end y_end
        }
        set row_top [expr {max($row_top, $y_end)}]
        set x [expr {$x_end + $gap}]
    }
    set x_end [expr {$x - $gap}]
    lassign [ring $well_net $tap -0.15 [expr {$bottom - 0.50}] [expr {$x_end + 0.15}] $row_top] a1 b1 a2 b2
    if {$type eq "p"} {
        rect nwell [expr {$a1 - 0.4}] [expr {$b1 - 0.4}] [expr {$a2 + 0.4}] [expr {$b2 + 0.4}]
    }
    set contact_top [expr {$b1 - 0.3}]
    set contact_bottom [expr {$contact_top - 0.5 - [llength $contact_nets] * $track_pitch}]
    lappend channels [list $strip_index up $gate_nets $gate_bottom]
    lappend channels [list $strip_index down $contact_nets $contact_top]
    set x_right [expr {max($x_right, $a2)}]
    set y_top [expr {$contact_bottom - 1.5}]
    incr strip_index
}

# Check that every finger of the table was drawn
foreach {name type width length fingers drain gate source} $devices {
    if {$placed($name) != $fingers} {
        error "$name has $fingers fingers in the table but $placed($name) in the strips"
    }
}
foreach {name width length top bottom} $resistors {
    if {!$placed($name)} {
        error "$name is not placed"
    }
}

# Give every net a vertical trunk on metal4 to the right of the strips
set nets [lsort -unique [concat $ports [lmap entry $stubs {lindex $entry 0}] \
                             [lmap {name width length top bottom} $capacitors {list $top $bottom}]]]
set nets [lsort -unique [concat {*}$nets]]
set trunk_x0 [expr {$x_right + 2.0}]
set index 0
foreach net $nets {
    set trunk($net) [expr {$trunk_x0 + $index * $track_pitch}]
    set trunk_low($net) {}
    set trunk_high($net) {}
    incr index
}
set trunk_end [expr {$trunk_x0 + $index * $track_pitch}]

proc reach {net y} {
    global trunk_low trunk_high
    if {$trunk_low($net) eq "" || $y < $trunk_low($net)} {set trunk_low($net) $y}
    if {$trunk_high($net) eq "" || $y > $trunk_high($net)} {set trunk_high($net) $y}
}

# Route each channel with one metal3 track a net and metal2 up or down from each terminal
foreach channel $channels {
    lassign $channel strip direction channel_nets edge
    set index 0
    foreach net $channel_nets {
        set y [expr {$direction eq "up" ? $edge + 0.5 + $index * $track_pitch : $edge - 0.8 - $index * $track_pitch}]
        set left ""
        foreach entry $stubs {
            lassign $entry stub_net x y_stub stub_direction stub_strip
            if {$stub_strip != $strip || $stub_direction ne $direction || $stub_net ne $net} continue
            if {$direction eq "up"} {
                rect m2 [expr {$x - 0.15}] $y_stub [expr {$x + 0.15}] [expr {$y + 0.15}]
            } else {
                rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $y_stub
            }
            via 2 $x $y
            if {$left eq "" || $x < $left} {set left $x}
        }
        rect m3 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$trunk($net) + 0.15}] [expr {$y + 0.15}]
        via 3 $trunk($net) $y
        reach $net $y
        incr index
    }
}

# Place the capacitors in pairs to the right of the trunks, each pair under a corridor
# The right-hand capacitor's strips run highest in the corridor, so that no tab of the
# left-hand one crosses them.
set x_cap [expr {$trunk_end + 4.0}]
set corridor_top 0
foreach {left right} [lmap {name width length top_net bottom_net} $capacitors {list $name $width $length $top_net $bottom_net}] {
    set size [expr {max([lindex $left 1], [lindex $right 1], [lindex $left 2], [lindex $right 2]) + 1.2}]
    set row_top [expr {$corridor_top - 12.0}]
    set side 0
    foreach entry [list $left $right] {
        lassign $entry name width length top_net bottom_net
        set half_w [expr {$width / 2.0}]
        set half_l [expr {$length / 2.0}]
        set xc [expr {$x_cap + $side * ($size + 2.0) + $size / 2}]
        set yc [expr {$row_top - $size / 2}]
        rect m5 [expr {$xc - $half_w - 0.6}] [expr {$yc - $half_l - 0.6}] [expr {$xc + $half_w + 0.6}] [expr {$yc + $half_l + 0.6}]
        rect mimcap [expr {$xc - $half_w}] [expr {$yc - $half_l}] [expr {$xc + $half_w}] [expr {$yc + $half_l}]
        rect mimcc [expr {$xc - $half_w + 0.2}] [expr {$yc - $half_l + 0.2}] [expr {$xc + $half_w - 0.2}] [expr {$yc + $half_l - 0.2}]

        # bottom plate on metal5, up a tab and along the corridor to its trunk
        set yb [expr {$row_top + 1.5 + $side * 5.0}]
        set xb [expr {$xc - $half_w + 2.0}]
        rect m5 [expr {$xb - 0.5}] [expr {$yc + $half_l}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
        rect m5 [expr {$trunk($bottom_net) - 0.5}] [expr {$yb - 0.5}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
        via 4 $trunk($bottom_net) $yb
        reach $bottom_net $yb

        # top plate on TopMetal1 the same way, then down through TopVia1 at its trunk
        set yt [expr {$row_top + 4.0 + $side * 5.0}]
        set xt [expr {$xc - $half_w + 6.0}]
        rect m6 [expr {$xt - 1.0}] [expr {$yc + $half_l - 0.2}] [expr {$xt + 1.0}] [expr {$yt + 1.0}]
        rect m6 [expr {$trunk($top_net) - 1.0}] [expr {$yt - 1.0}] [expr {$xt + 1.0}] [expr {$yt + 1.0}]
        rect m5 [expr {$trunk($top_net) - 0.5}] [expr {$yt - 0.5}] [expr {$trunk($top_net) + 0.5}] [expr {$yt + 0.5}]
        square via5 $trunk($top_net) $yt 0.31
        via 4 $trunk($top_net) $yt
        reach $top_net $yt
        incr side
    }
    set corridor_top [expr {$row_top - $size - 1.0}]
}

# Draw the trunks and label the ports on them
foreach net $nets {
    if {$trunk_low($net) eq ""} {
        error "net $net has no connection"
    }
    set high [expr {max($trunk_high($net), $trunk_low($net) + 0.6)}]
    rect m4 [expr {$trunk($net) - 0.15}] [expr {$trunk_low($net) - 0.15}] [expr {$trunk($net) + 0.15}] [expr {$high + 0.15}]
}
set index 1
foreach net $ports {
    set y [expr {($trunk_low($net) + $trunk_high($net)) / 2}]
    box [snap $trunk($net)]um [snap $y]um [snap $trunk($net)]um [snap $y]um
    label $net c m4
    port make $index
    incr index
}

# Write the GDS
select top cell
gds write ocab_opamp_magic.gds
puts "LAYOUT WRITTEN"
quit -noprompt
