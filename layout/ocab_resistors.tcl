# OCAB resistor array layout

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a 0.3 um wire between two points on one line
proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc via {x y} {
    square m1 $x $y 0.15
    square m2 $x $y 0.15
    square via1 $x $y 0.10
}

# Segment geometry: body from 0 up to LENGTH, a contact head beyond each end
set LENGTH 136.4
set PITCH 0.8
set HEAD(top) [expr {$LENGTH + 0.28}]
set HEAD(bottom) -0.28

# Track heights above and below the heads, 0.6 um apart
proc track {side number} {
    if {$side eq "top"} {
        return [expr {$::HEAD(top) + 1.0 + 0.6 * $number}]
    }
    return [expr {$::HEAD(bottom) - 1.0 - 0.6 * $number}]
}

# Half coordinates: column k sits k + 0.5 pitches from the axis on the side being drawn
proc X {u} {
    return [expr {$::sign * $u}]
}

proc column {k} {
    return [X [expr {($k + 0.5) * $::PITCH}]]
}

# Draw one 0.5 um rhigh segment standing in column k
proc segment {k} {
    set x [column $k]
    rect poly [expr {$x - 0.25}] -0.43 [expr {$x + 0.25}] [expr {$::LENGTH + 0.43}]
    rect xres [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $::LENGTH
    foreach head [list $::HEAD(bottom) $::HEAD(top)] {
        rect pc [expr {$x - 0.18}] [expr {$head - 0.08}] [expr {$x + 0.18}] [expr {$head + 0.08}]
        rect m1 [expr {$x - 0.23}] [expr {$head - 0.15}] [expr {$x + 0.23}] [expr {$head + 0.15}]
    }
}

# Tie the heads of the given columns on one metal2 track, out to u_end if given
proc tie {side number columns {u_end ""}} {
    set y [track $side $number]
    set xs {}
    foreach k $columns {
        set x [column $k]
        wire m1 $x $::HEAD($side) $x $y
        via $x $y
        lappend xs $x
    }
    if {$u_end ne ""} {
        lappend xs [X $u_end]
    }
    wire m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Chain a group's columns in series, alternating bottom and top links from the axis outwards
proc chain {columns top_track bottom_track} {
    for {set j 0} {$j < [llength $columns] - 1} {incr j} {
        set pair [lrange $columns $j [expr {$j + 1}]]
        if {$j % 2 == 0} {
            tie bottom $bottom_track $pair
        } else {
            tie top $top_track $pair
        }
    }
}

# Group columns of one half, symmetric about its centre column 21
set R1 {0 2 4 6 8 10 12 14 16 18 24 26 28 30 32 34 36 38 40 42}
set R2 {1 3 5 7 9 11 13 15 17 21 25 27 29 31 33 35 37 39 41}
set R3 {20 22}
set R4 {19 23}
set DUMMIES {43 44}
set RAIL 36.6
set PORT_END 38.0
set TAP(top) [expr {[track top 4] + 1.0}]
set TAP(bottom) [expr {[track bottom 3] - 1.0}]

# Draw one half, P at negative x (sign -1) or its mirror image N (sign 1), with the nets of that half
proc half {side input summing coupled output lowpass} {
    global sign R1 R2 R3 R4 DUMMIES RAIL PORT_END HEAD TAP
    set sign $side

    foreach k [concat $R1 $R2 $R3 $R4 $DUMMIES] {
        segment $k
    }

    # series links: R1 and R3 share the bottom track 0, R4 runs alone on top track 2
    chain $R1 0 0
    chain $R2 1 1
    tie bottom 0 $R3
    tie top 2 $R4

    # string ends out to the port tracks
    tie top 0 [lindex $R1 end] $PORT_END
    tie top 4 [list [lindex $R1 0] [lindex $R2 0] [lindex $R3 0]] $PORT_END
    tie top 3 [lindex $R3 end] $PORT_END
    tie bottom 2 [list [lindex $R4 end] [lindex $R2 end]] $PORT_END
    tie bottom 3 [lindex $R4 0] $PORT_END

    # dummy heads to the vss rail beyond them
    foreach head [list $HEAD(top) $HEAD(bottom)] {
        wire m1 [column [lindex $DUMMIES 0]] $head [X $RAIL] $head
    }
    wire m1 [X $RAIL] $TAP(bottom) [X $RAIL] $TAP(top)

    # port labels at the outer ends of their tracks
    foreach {net side number} [list $input top 0 $summing top 4 $lowpass top 3 $output bottom 2 $coupled bottom 3] {
        set ::LABEL($net) [list m2 [X [expr {$PORT_END - 0.1}]] [track $side $number]]
    }
}

drc off
cellname create ocab_resistors
load ocab_resistors
box 0 0 0 0

half -1 finp s1n s2n bpp lpn
half 1 finn s1p s2p bpn lpp

# Substrate taps above and below the array, joined by the rails
foreach y [list $TAP(top) $TAP(bottom)] {
    rect psd [expr {-$RAIL - 0.4}] [expr {$y - 0.18}] [expr {$RAIL + 0.4}] [expr {$y + 0.18}]
    rect psc [expr {-$RAIL - 0.3}] [expr {$y - 0.08}] [expr {$RAIL + 0.3}] [expr {$y + 0.08}]
    rect m1 [expr {-$RAIL - 0.4}] [expr {$y - 0.18}] [expr {$RAIL + 0.4}] [expr {$y + 0.18}]
}
set LABEL(vss) [list m1 [expr {-$RAIL}] [expr {$LENGTH / 2}]]

# Ports on metal, in the order of the schematic
set index 0
foreach net {finp finn s1p s1n s2p s2n bpp bpn lpp lpn vss} {
    lassign $LABEL($net) layer x y
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    port make [incr index]
}

# Write the GDS
select top cell
gds write ocab_resistors_magic.gds
puts "LAYOUT WRITTEN"
quit -noprompt
