# OCAB op-amp layout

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

proc via {number x y} {
    square m$number $x $y 0.15
    square m[expr {$number + 1}] $x $y 0.15
    square via$number $x $y 0.10
}

# Stack vias between two metals, with pads large enough for the area rule
proc stack {x y from to} {
    for {set number $from} {$number <= $to} {incr number} {
        square m$number $x $y 0.2
        if {$number < $to} {via $number $x $y}
    }
}

# Land on TopMetal1 from metal4
proc top_via {x y} {
    via 4 $x $y
    square m5 $x $y 0.5
    square via5 $x $y 0.31
    square m6 $x $y 1.0
}

# Draw a row of fingers centred on x, its diffusion from y up by width
# Gate pads sit above the row for side 1 and below it for -1. A contact or gate
# whose net is in its track list gets a metal1 stub and a via to a metal2 track
# at that height. Offset moves the gate pads towards the axis (or away, if negative).
proc row {type x y width length contacts gates side contact_tracks gate_tracks {offset 0}} {
    set pitch [expr {$length + 0.4}]
    set count [llength $gates]
    set left [expr {$x - ($count * $pitch + 0.3) / 2}]
    set top [expr {$y + $width}]
    set spans {}
    rect ${type}diff $left $y [expr {$left + $count * $pitch + 0.3}] $top

    # source and drain contacts
    for {set index 0} {$index <= $count} {incr index} {
        set cx [expr {$left + 0.15 + $index * $pitch}]
        set net [lindex $contacts $index]
        rect ${type}diffc [expr {$cx - 0.08}] [expr {$y + 0.07}] [expr {$cx + 0.08}] [expr {$top - 0.07}]
        rect m1 [expr {$cx - 0.15}] [expr {$y + 0.07}] [expr {$cx + 0.15}] [expr {$top - 0.07}]
        if {[dict exists $contact_tracks $net]} {
            set track [dict get $contact_tracks $net]
            wire m1 $cx [expr {$track > $top ? $top - 0.07 : $y + 0.07}] $cx $track
            via 1 $cx $track
            dict lappend spans [list $net $track] $cx
        }
    }

    # gates with their contact pads
    # Tcl divides integers as integers, so lengths are halved with 2.0
    set edge [expr {$side > 0 ? $top : $y}]
    set half [expr {$length / 2.0}]
    set pad_half [expr {max($half, 0.15)}]
    for {set index 0} {$index < $count} {incr index} {
        set gx [expr {$left + 0.15 + ($index + 0.5) * $pitch}]
        set px [expr {$gx - $offset * ($gx > 0 ? 1 : -1)}]
        set py [expr {$edge + $side * 0.28}]
        set net [lindex $gates $index]
        rect poly [expr {$gx - $half}] [expr {$side > 0 ? $y - 0.18 : $top + 0.18}] \
            [expr {$gx + $half}] [expr {$edge + $side * 0.13}]
        rect poly [expr {$gx - $pad_half}] [expr {$edge + $side * 0.13}] [expr {$gx + $pad_half}] [expr {$edge + $side * 0.43}]
        rect ${type}mos [expr {$gx - $half}] $y [expr {$gx + $half}] $top
        square pc $px $py 0.08
        square m1 $px $py 0.15
        if {[dict exists $gate_tracks $net]} {
            set track [dict get $gate_tracks $net]
            wire m1 $px $py $px $track
            via 1 $px $track
            dict lappend spans [list $net $track] $px
        }
    }

    # one metal2 track for each net and height of the row
    dict for {key xs} $spans {
        set track [lindex $key 1]
        wire m2 [tcl::mathfunc::min {*}$xs] $track [tcl::mathfunc::max {*}$xs] $track
    }
}

# Draw one long transistor standing at x, its diffusion from y up with a contact at
# each end and its gate pad on the side given by pad (1 towards larger x, -1 smaller)
proc column {type x y width length pad} {
    set half [expr {$width / 2.0}]
    set top [expr {$y + $length + 0.7}]
    rect ${type}diff [expr {$x - $half}] $y [expr {$x + $half}] $top
    foreach cy [list [expr {$y + 0.15}] [expr {$top - 0.15}]] {
        rect ${type}diffc [expr {$x - $half + 0.07}] [expr {$cy - 0.08}] [expr {$x + $half - 0.07}] [expr {$cy + 0.08}]
        rect m1 [expr {$x - $half + 0.07}] [expr {$cy - 0.15}] [expr {$x + $half - 0.07}] [expr {$cy + 0.15}]
    }
    set gate [expr {$y + 0.35}]
    rect ${type}mos [expr {$x - $half}] $gate [expr {$x + $half}] [expr {$gate + $length}]
    rect poly [expr {$x - $pad * ($half + 0.18)}] $gate [expr {$x + $pad * ($half + 0.43)}] [expr {$gate + $length}]
    set px [expr {$x + $pad * ($half + 0.28)}]
    set py [expr {$gate + $length / 2.0}]
    square pc $px $py 0.08
    square m1 $px $py 0.15
}

# Draw a tap strip, n in an n-well or p in the substrate, with metal1 over it
proc tap {type x1 y1 x2 y2} {
    set x_low [expr {min($x1, $x2)}]
    set x_high [expr {max($x1, $x2)}]
    rect [expr {$type eq "n" ? "nsd" : "psd"}] $x_low $y1 $x_high $y2
    rect [expr {$type eq "n" ? "nsc" : "psc"}] [expr {$x_low + 0.1}] [expr {$y1 + 0.1}] [expr {$x_high - 0.1}] [expr {$y2 - 0.1}]
    rect m1 $x_low $y1 $x_high $y2
}

# Draw an rhigh resistor standing at x from y up, with a head and via1 at each end
proc resistor {x y length} {
    rect poly [expr {$x - 0.25}] [expr {$y - 0.43}] [expr {$x + 0.25}] [expr {$y + $length + 0.43}]
    rect xres [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + $length}]
    foreach head [list [expr {$y - 0.28}] [expr {$y + $length + 0.28}]] {
        rect pc [expr {$x - 0.18}] [expr {$head - 0.08}] [expr {$x + 0.18}] [expr {$head + 0.08}]
        rect m1 [expr {$x - 0.23}] [expr {$head - 0.15}] [expr {$x + 0.23}] [expr {$head + 0.15}]
        via 1 $x $head
    }
}

# Half coordinates: u is the distance from the axis on the side being drawn
proc X {u} {
    return [expr {$::side * $u}]
}

proc outward {nets} {
    return [expr {$::side > 0 ? $nets : [lreverse $nets]}]
}

# Draw a 35 um cap_cmim on a metal5 plate from u_inner outwards and from y up
proc mim {u_inner y} {
    rect m5 [X $u_inner] $y [X [expr {$u_inner + 36.2}]] [expr {$y + 36.2}]
    rect mimcap [X [expr {$u_inner + 0.6}]] [expr {$y + 0.6}] [X [expr {$u_inner + 35.6}]] [expr {$y + 35.6}]
    rect mimcc [X [expr {$u_inner + 0.8}]] [expr {$y + 0.8}] [X [expr {$u_inner + 35.4}]] [expr {$y + 35.4}]
}

# Draw one half, A at negative x (sign -1) or its mirror image B (sign 1), with the nets of that side
# The quad crosses its drains, so x_below, the height of this side's first-stage output track
# below the quad, differs between halves.
proc half {sign x y z out sum t x_below} {
    global side
    set side $sign

    # CMFB sense row: dummy, CM2 on vcm, CM1 on the output, dummy
    row p [X 5.1] -4.08 2 1 [outward [list $t $t rd $t cmc $t $t]] [outward [list vdd vcm vcm $out $out vdd]] 1 \
        [list $t -5.58 rd -4.98 cmc -4.38] [list vdd -1.2 vcm -1.8 $out -1.8]
    wire m2 [X 7.2] -1.8 [X 9.9] -1.8
    stack [X 9.9] -1.8 2 4
    wire m4 [X 9.9] -1.8 [X 25.6] -1.8

    # bleed MK beside the tail row
    row p [X 8.45] -8.48 1 1 [outward [list $x vdd]] {vbp} -1 [list $x -9.96 vdd -9.36] {vbp -8.76}

    # quad and axis tracks out to the verticals
    foreach track {-1.2 -6.18 -9.36 -17.74 -35.38} {
        wire m2 [X 0] $track [X 10.6] $track
    }
    foreach track {-29.05 -32.7} {
        wire m2 [X 0] $track [X 10.0] $track
    }
    wire m2 [X 0] -8.76 [X 12.4] -8.76
    wire m2 [X 1.4] -9.96 [X 11.8] -9.96
    wire m2 [X -1.4] $x_below [X 11.8] $x_below
    wire m2 [X 2.4] -28.45 [X 11.8] -28.45
    wire m2 [X 0.7] -18.34 [X 11.2] -18.34
    wire m2 [X 0] -33.58 [X 14.0] -33.58

    # tail link around the quad, CMFB links down to the loads and diodes
    foreach {u low high} {4.2 -25.52 -10.56 7.8 -29.65 -4.38 8.4 -30.25 -4.98} {
        wire m3 [X $u] $low [X $u] $high
        via 2 [X $u] $low
        via 2 [X $u] $high
    }

    # n-well taps beside the quad, substrate taps beside the loads
    tap n [X 5.52] -24.6 [X 5.88] -10.86
    via 1 [X 5.7] -17.74
    tap p [X 8.32] -33.7 [X 8.68] -26.6
    via 1 [X 8.5] -29.05
    via 1 [X 8.5] -32.7

    # battery diode MD and init switch MS in the vbp well, tied to vbp above
    # MS stands beside MD, its gate pad towards the axis, its top end on MD's inner vbp contacts.
    column p [X 13.0] -10.78 0.5 2 [expr {-$sign}]
    wire m1 [X 12.47] -9.43 [X 12.47] 0.9
    via 1 [X 12.47] 0.9
    wire m1 [X 13.0] -10.63 [X 13.0] -11.78
    via 1 [X 13.0] -11.78
    wire m1 [X 13.0] -8.23 [X 14.05] -8.23
    row p [X 18.85] -10.88 10 0.2 [concat [lrepeat 8 vbp $y] vbp] [lrepeat 16 vbp] 1 [list vbp -11.18 $y -11.78] {}
    wire m2 [X 12.4] -11.18 [X 14.05] -11.18
    tap n [X 13.9] -0.3 [X 23.8] 0.06
    rect m1 [X 13.9] -0.5 [X 23.8] 0.11
    via 1 [X 14.05] -0.2
    wire m2 [X 12.4] -0.2 [X 14.05] -0.2
    rect nwell [X 12.2] -11.3 [X 24.2] 0.35

    # output PMOS over output NMOS, sharing the output track
    row p [X 18.0] -15.86 2 0.3 [outward [list vdd vdd $out vdd vdd]] [outward [list vdd $y $y vdd]] 1 \
        [list vdd -16.16 $out -16.76] [list $y -12.98 vdd -13.58]
    rect nwell [X 9.8] -16.2 [X 19.95] -13.5
    row n [X 18.0] -18.66 1 1 [outward [list vss vss $out vss vss]] [outward [list vss $x $x vss]] -1 \
        [list vss -17.36 $out -16.76] [list $x -18.94 vss -19.54]
    tap p [X 15.05] -20.1 [X 20.95] -19.74
    rect m1 [X 15.05] -20.15 [X 20.95] -19.39
    foreach u {15.2 20.8} {
        wire m1 [X $u] -18.6 [X $u] -19.6
    }
    foreach track {-13.58 -16.16} {
        wire m2 [X 10.6] $track [X 18.0] $track
    }
    wire m2 [X 10.0] -19.54 [X 18.0] -19.54
    foreach track {-11.78 -12.98} {
        wire m2 [X 13.0] $track [X 25.0] $track
    }
    wire m2 [X 18.0] -16.76 [X 25.6] -16.76

    # output NMOS gates to the first-stage output vertical
    wire m2 [X 11.8] -18.94 [X 18.0] -18.94
    via 2 [X 11.8] -18.94

    # nulling resistor RZ and reset switch MR
    resistor [X 13.8] -28.0 4
    wire m2 [X 11.8] -23.72 [X 13.8] -23.72
    wire m2 [X 13.8] -28.28 [X 26.2] -28.28
    row n [X 14.0] -33.3 0.5 1 [outward [list $sum $out]] {init} -1 [list $sum -32.5 $out -32.5] {init -33.58}
    wire m2 [X 11.2] -32.5 [X 13.3] -32.5
    wire m2 [X 14.7] -32.5 [X 25.6] -32.5

    # verticals: supplies and this side's nets
    foreach {u low high taps} [list \
            10.0 -32.7 -19.54 {-19.54 -29.05 -32.7} \
            10.6 -35.38 -1.2 {-1.2 -6.18 -9.36 -13.58 -16.16 -17.74 -35.38} \
            11.2 -32.5 -18.34 {-32.5 -18.34} \
            11.8 -28.45 -9.96 [list -9.96 -23.72 $x_below -28.45] \
            12.4 -11.18 -0.2 {-11.18 -8.76 -0.2} \
            25.0 -12.98 -11.78 {-12.98 -11.78} \
            25.6 -32.5 -1.8 {-32.5 -16.76} \
            26.2 -28.28 -24.0 {-28.28}] {
        wire m3 [X $u] $low [X $u] $high
        foreach track $taps {
            via 2 [X $u] $track
        }
    }
    via 3 [X 25.6] -1.8

    # battery CBA above, Miller capacitor CC below
    mim 27.0 -17.0
    mim 27.0 -54.4
    wire m5 [X 25.0] -12.38 [X 27.0] -12.38
    stack [X 25.0] -12.38 3 5
    wire m4 [X 11.8] -14.5 [X 26.0] -14.5
    via 3 [X 11.8] -14.5
    top_via [X 26.0] -14.5
    rect m6 [X 25.0] -15.5 [X 28.6] -13.5
    wire m5 [X 25.6] -20.0 [X 27.0] -20.0
    stack [X 25.6] -20.0 3 5
    stack [X 26.2] -24.0 3 4
    top_via [X 26.2] -24.0
    rect m6 [X 25.2] -25.0 [X 28.6] -23.0
}

drc off
cellname create ocab_opamp
load ocab_opamp
box 0 0 0 0

# Tail row: dummy, CMT1, six tail units MT, CMT2, dummy
row p 0 -8.48 2 1 {t1 t1 vdd tail vdd tail vdd tail vdd t2 t2} {vdd vbp vbp vbp vbp vbp vbp vbp vbp vdd} -1 \
    {t1 -5.58 t2 -5.58 vdd -6.18 tail -10.56} {vbp -8.76 vdd -9.36}

# Input quad: M1 at the top left and bottom right, M2 at the top right and bottom left
row p 0 -16.86 6 1 {tail tail xa tail xb tail tail} {vdd inp inp inn inn vdd} -1 \
    {tail -10.56 xa -9.96 xb -9.96} {inp -17.14 inn -17.14 vdd -17.74}
row p 0 -24.62 6 1 {tail tail xb tail xa tail tail} {vdd inn inn inp inp vdd} 1 \
    {xb -24.92 tail -25.52 xa -26.12} {inn -18.34 inp -18.34 vdd -17.74}
rect nwell -9.8 -25.4 9.8 -1.5

# Summing nodes cross between the quad rows, inp on metal3 and inn on metal4
via 2 -1.4 -17.14
wire m3 -1.4 -17.14 0 -17.14
wire m3 0 -17.14 0 -18.34
wire m3 0 -18.34 1.4 -18.34
via 2 1.4 -18.34
stack 1.4 -17.14 2 4
wire m4 1.4 -17.14 0 -17.14
wire m4 0 -17.14 0 -18.34
wire m4 0 -18.34 -1.4 -18.34
stack -1.4 -18.34 2 4

# First-stage loads: dummy, M3, M3, M4, M4, dummy
row n 0 -28.17 1.75 2 {vss vss xa vss xb vss vss} {vss cmc cmc cmc cmc vss} -1 \
    {xa -28.45 xb -28.45 vss -29.05} {cmc -29.65 vss -29.05}

# CMFB diodes MD on cmc and MR on rd
row n 0 -31.53 1 2 {cmc vss rd} {cmc rd} 1 {cmc -29.65 vss -29.05 rd -30.25} {cmc -29.65 rd -30.25}

# Init inverter, its output on the axis
row n -0.265 -33.3 0.3 0.13 {vss initn} {init} -1 {vss -32.7 initn -32.1} {init -33.58}
row p -0.265 -35.08 0.6 0.13 {vdd initn} {init} 1 {vdd -35.38 initn -35.98} {init -33.58}
rect nwell -2.3 -36.0 2.3 -33.8
foreach x {-1.82 1.82} {
    tap n [expr {$x - 0.18}] -35.7 [expr {$x + 0.18}] -34.2
    via 1 $x -35.38
}

# CMFB links across the axis
wire m2 -4.4 -1.8 4.4 -1.8
wire m2 -7.8 -4.38 7.8 -4.38
wire m2 -8.4 -4.98 8.4 -4.98
wire m2 -7.8 -29.65 7.8 -29.65
wire m2 -8.4 -30.25 8.4 -30.25

# initn up the axis to the init switches
wire m2 -13.0 0.9 13.0 0.9
wire m5 0 -35.98 0 0.9
foreach y {-35.98 -32.1 0.9} {
    wire m2 -0.3 $y 0.3 $y
    stack 0 $y 2 5
}

# Halves, each with its first-stage output, battery node, zero node, output and summing node
half -1 xa ya za outp inn t1 -26.12
half 1 xb yb zb outn inp t2 -24.92

# Ports on metal, in the order of the schematic
set index 0
foreach {net layer x y} {
    vdd m3 -10.6 -20.0
    vss m3 -10.0 -25.0
    inp m3 11.2 -25.0
    inn m3 -11.2 -25.0
    vcm m2 0.0 -1.8
    vbp m3 -12.4 -5.0
    init m2 -5.0 -33.58
    outp m3 -25.6 -10.0
    outn m3 25.6 -10.0
} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    port make [incr index]
}

# Write the GDS
select top cell
gds write ocab_opamp_magic.gds
puts "LAYOUT WRITTEN"
quit -noprompt
