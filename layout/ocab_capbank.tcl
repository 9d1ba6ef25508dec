# OCAB capacitor bank layout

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

# Array geometry: unit pitch, unit half side, ring depth, gap between capacitors
set pitch 31.6
set unit_half 15.14
set gap 1.32
set ring 6.0
set core_edge [expr {2 * $pitch + $unit_half}]
set ring_inner [expr {$core_edge + $gap}]
set ring_outer [expr {$ring_inner + $ring}]

# TopMetal2 track of each net across every column, as an offset from the column centre
array set track {n3 -8.8 n2 -4.4 b 0.0 n1 4.4 n0 8.8}

# TopMetal1 bus of each net below the array
array set bus {b -91.0 n3 -95.0 n2 -99.0 n1 -103.0 n0 -107.0}

# Draw one cap_cmim from its corners, the top plate 0.2 um inside
proc cap {x1 y1 x2 y2} {
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {min($x1, $x2) + 0.2}] [expr {min($y1, $y2) + 0.2}] \
        [expr {max($x1, $x2) - 0.2}] [expr {max($y1, $y2) - 0.2}]
}

# Take a unit's top plate up to its track, through a gap in the plate contact
# The TopVia1 array is cut away under the TopVia2, so the two never stack.
proc tap_up {x y} {
    box [snap [expr {$x - 1.3}]]um [snap [expr {$y - 1.3}]]um [snap [expr {$x + 1.3}]]um [snap [expr {$y + 1.3}]]um
    erase mimcc
    paint mimcap
    paint m6
    square via6 $x $y 0.95
}

# Draw a unit of the core at column i and row j, tied to net (or to the ring when net is a)
proc unit {i j net {half 15.14}} {
    global pitch track
    set x [expr {$i * $pitch}]
    set y [expr {$j * $pitch}]
    cap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$net ne "a"} {
        tap_up [expr {$x + $track($net)}] $y
    }
}

# Draw a single-finger transistor across x at height y, with its contact x positions returned
# A device under 0.3 um wide has 0.3 um contact heads 0.15 um from the gate (a dog bone).
proc mos {type x y width length} {
    set half [expr {$length / 2.0}]
    if {$width < 0.3} {
        set reach [expr {$half + 0.3}]
        rect ${type}diff [expr {$x - $half - 0.15}] [expr {$y - $width / 2.0}] [expr {$x + $half + 0.15}] [expr {$y + $width / 2.0}]
        foreach cx [list [expr {$x - $reach}] [expr {$x + $reach}]] {
            square ${type}diff $cx $y 0.15
            square ${type}diffc $cx $y 0.08
            square m1 $cx $y 0.15
        }
    } else {
        set reach [expr {$half + 0.2}]
        set low [expr {$y - $width / 2.0}]
        set high [expr {$y + $width / 2.0}]
        rect ${type}diff [expr {$x - $reach - 0.15}] $low [expr {$x + $reach + 0.15}] $high
        foreach cx [list [expr {$x - $reach}] [expr {$x + $reach}]] {
            rect ${type}diffc [expr {$cx - 0.08}] [expr {$low + 0.07}] [expr {$cx + 0.08}] [expr {$high - 0.07}]
            rect m1 [expr {$cx - 0.15}] [expr {$low + 0.07}] [expr {$cx + 0.15}] [expr {$high - 0.07}]
        }
    }
    rect poly [expr {$x - $half}] [expr {$y - $width / 2.0 - 0.18}] [expr {$x + $half}] [expr {$y + $width / 2.0 + 0.18}]
    rect ${type}mos [expr {$x - $half}] [expr {$y - $width / 2.0}] [expr {$x + $half}] [expr {$y + $width / 2.0}]
    return [list [expr {$x - $reach}] [expr {$x + $reach}]]
}

# Draw a tap reaching away from the well edge, long enough for the implant's area rule
proc tap {type x y} {
    if {$type eq "n"} {
        rect nsd [expr {$x - 0.2}] [expr {$y - 0.45}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        square nsc $x $y 0.08
    } else {
        rect psd [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.45}]
        square psc $x $y 0.08
    }
    square m1 $x $y 0.18
}

# Rails and rows of the switch block
set rail_b -110.0
set rail_a -110.6
set track_n -111.2
set row_switch -113.0
set track_tb -115.0
set row_nmos -116.2
set row_pmos -117.8
set t_pad -118.325
set row_short -119.6
set rail_low_a -120.8
set rail_low_b -121.6

# Draw bit i at x: switch MS, short MH, inverter MIN over MIP and short MHP on one gate line, switch MSP
proc bit {i x switch_width} {
    global rail_b rail_a track_n row_switch track_tb row_nmos row_pmos t_pad row_short rail_low_a rail_low_b bus

    # switch MS from b to the switch node, short MH from the switch node to a
    lassign [mos n [expr {$x - 1.0}] $row_switch $switch_width 0.2] b_contact n_contact
    lassign [mos n [expr {$x + 0.8}] $row_switch 0.15 1.0] short_n short_a
    wire m1 $b_contact $row_switch $b_contact $rail_b
    via 1 $b_contact $rail_b
    wire m1 $short_a $row_switch $short_a $rail_a
    via 1 $short_a $rail_a
    foreach cx [list $n_contact $short_n] {
        wire m1 $cx $row_switch $cx $track_n
        via 1 $cx $track_n
    }
    wire m2 $n_contact $track_n $short_n $track_n

    # switch node down from its bus
    set drop [expr {$x - 0.35}]
    via 2 $drop $track_n
    wire m3 $drop $bus(n$i) $drop $row_short
    stack $drop $bus(n$i) 3 4
    top_via $drop $bus(n$i)

    # short gate pad below MH, out to the inverter
    set short_pad [expr {$row_switch - 0.075 - 0.45}]
    rect poly [expr {$x + 0.3}] [expr {$short_pad - 0.15}] [expr {$x + 1.3}] [expr {$row_switch - 0.075}]
    square pc [expr {$x + 0.8}] $short_pad 0.08
    square m1 [expr {$x + 0.8}] $short_pad 0.15
    wire m1 [expr {$x + 0.8}] $short_pad [expr {$x + 0.8}] $track_tb
    via 1 [expr {$x + 0.8}] $track_tb

    # inverter on the switch's gate line, its input pad below
    lassign [mos n [expr {$x - 1.0}] $row_nmos 0.15 0.13] vss_contact out_contact
    lassign [mos p [expr {$x - 1.0}] $row_pmos 0.15 0.13] vdd_contact -
    rect poly [expr {$x - 1.065}] [expr {$t_pad - 0.15}] [expr {$x - 0.935}] [expr {$row_switch - $switch_width / 2.0}]
    square poly [expr {$x - 1.0}] $t_pad 0.15
    square pc [expr {$x - 1.0}] $t_pad 0.08
    square m1 [expr {$x - 1.0}] $t_pad 0.15
    wire m1 $out_contact $track_tb $out_contact $row_pmos
    via 1 $out_contact $track_tb
    wire m2 $out_contact $track_tb [expr {$x + 0.8}] $track_tb
    via 1 $vss_contact $row_nmos
    via 1 $vdd_contact $row_pmos

    # PMOS short MHP below the pad, from the switch node riser to the lower a rail
    lassign [mos p [expr {$x - 1.15}] $row_short 0.15 1.0] short_a -
    rect poly [expr {$x - 1.15}] [expr {$row_short + 0.25}] [expr {$x - 0.85}] $t_pad
    stack $drop $row_short 1 3
    wire m1 $short_a $row_short $short_a $rail_low_a
    via 1 $short_a $rail_low_a

    # PMOS switch MSP beside it, from the switch node to the lower b rail, its gate from the complement's track
    lassign [mos p [expr {$x + 1.7}] $row_short 0.15 1.0] switch_n switch_b
    wire m1 $drop $row_short $switch_n $row_short
    wire m1 $switch_b $row_short $switch_b $rail_low_b
    via 1 $switch_b $rail_low_b
    set gate_pad [expr {$row_short + 0.75}]
    wire m2 [expr {$x + 0.8}] $track_tb [expr {$x + 1.35}] $track_tb
    via 2 [expr {$x + 1.35}] $track_tb
    wire m3 [expr {$x + 1.35}] $track_tb [expr {$x + 1.35}] $gate_pad
    stack [expr {$x + 1.35}] $gate_pad 1 3
    square poly [expr {$x + 1.35}] $gate_pad 0.15
    square pc [expr {$x + 1.35}] $gate_pad 0.08
    rect poly [expr {$x + 1.2}] $gate_pad [expr {$x + 1.5}] [expr {$row_short + 0.25}]

    # substrate and well taps
    tap p [expr {$x - 2.2}] $row_nmos
    via 1 [expr {$x - 2.2}] $row_nmos
    tap n [expr {$x - 2.2}] $row_pmos
    via 1 [expr {$x - 2.2}] $row_pmos
}

drc off
cellname create ocab_capbank
load ocab_capbank
box 0 0 0 0

# Bottom plate sheet on a under the whole array, with ties at both sides and a tongue for the drop
rect m5 -89.0 [expr {-$ring_outer - 0.6}] 89.0 [expr {$ring_outer + 0.6}]
rect m5 10.8 -88.4 12.2 0

# Ring top plates on a, laid before the caps so the plate contacts land on them
foreach {x1 y1 x2 y2} [list \
        [expr {-$ring_outer + 0.2}] [expr {$ring_inner + 0.2}] [expr {$ring_outer - 0.2}] [expr {$ring_outer - 0.2}] \
        [expr {-$ring_outer + 0.2}] [expr {-$ring_outer + 0.2}] [expr {$ring_outer - 0.2}] [expr {-$ring_inner - 0.2}] \
        [expr {-$ring_outer + 0.2}] [expr {-$ring_outer + 0.2}] [expr {-$ring_inner - 0.2}] [expr {$ring_outer - 0.2}] \
        [expr {$ring_inner + 0.2}] [expr {-$ring_outer + 0.2}] [expr {$ring_outer - 0.2}] [expr {$ring_outer - 0.2}]] {
    rect m6 $x1 $y1 $x2 $y2
}

# Ring dummies: a strip facing each edge unit, a square at each corner
foreach i {-2 -1 0 1 2} {
    set centre [expr {$i * $pitch}]
    set low [expr {$centre - $unit_half}]
    set high [expr {$centre + $unit_half}]
    cap $low $ring_inner $high $ring_outer
    cap $low -$ring_outer $high -$ring_inner
    cap -$ring_outer $low -$ring_inner $high
    cap $ring_inner $low $ring_outer $high
}
foreach sx {-1 1} {
    foreach sy {-1 1} {
        cap [expr {$sx * $ring_inner}] [expr {$sy * $ring_inner}] [expr {$sx * $ring_outer}] [expr {$sy * $ring_outer}]
    }
}

# Ring ties down to the sheet at both sides
foreach sx {-1 1} {
    rect m6 [expr {$sx * ($ring_outer - 0.2)}] -1.5 [expr {$sx * 89.0}] 1.5
    square via5 [expr {$sx * 88.2}] 0 0.31
}

# Core: B0 in the centre, B1 and B2 around it, B3 and C0 on crossed diagonals, C0F in one corner
foreach {i j net} {
     0  0 n0
    -1  0 n1   1  0 n1
    -1 -1 n2   1  1 n2  -1  1 n2   1 -1 n2
     0 -1 n3   0  1 n3  -2  0 n3   2  0 n3  -1 -2 n3   1 -2 n3  -1  2 n3   1  2 n3
     0 -2 b    0  2 b   -2 -1 b   -2  1 b    2 -1 b    2  1 b
     2  2 a    2 -2 a   -2 -2 a} {
    unit $i $j $net
}
unit -2 2 b 9.71

# Core-corner dummies tied into the ring
foreach {sx sy} {1 1 1 -1 -1 -1} {
    rect m6 [expr {$sx * 2 * $pitch - 3.0}] [expr {$sy * ($core_edge - 0.2)}] \
        [expr {$sx * 2 * $pitch + 3.0}] [expr {$sy * ($ring_inner + 0.2)}]
}

# Tracks down every column to the buses, one TopVia2 on each net's own bus
foreach i {-2 -1 0 1 2} {
    foreach net {n3 n2 b n1 n0} {
        set x [expr {$i * $pitch + $track($net)}]
        rect m7 [expr {$x - 1.1}] [expr {$bus($net) - 1.1}] [expr {$x + 1.1}] [expr {$ring_outer - 0.6}]
        square via6 $x $bus($net) 0.95
    }
}
foreach net {b n3 n2 n1 n0} {
    rect m6 -74.0 [expr {$bus($net) - 1.0}] 74.0 [expr {$bus($net) + 1.0}]
}

# Switch block rails
wire m2 -12.0 $rail_b 12.0 $rail_b
wire m2 -12.0 $rail_a 12.0 $rail_a
wire m2 -12.0 $row_nmos 12.0 $row_nmos
wire m2 -12.0 $row_pmos 12.0 $row_pmos
wire m2 -12.0 $rail_low_a 12.0 $rail_low_a
wire m2 -12.0 $rail_low_b 12.0 $rail_low_b
rect nwell -12.2 -120.3 12.2 -116.7

# b from its bus, a from the sheet's tongue
stack -11.5 $bus(b) 3 4
top_via -11.5 $bus(b)
wire m3 -11.5 $bus(b) -11.5 $rail_low_b
via 2 -11.5 $rail_b
via 2 -11.5 $rail_low_b
stack 11.5 -87.8 3 5
wire m3 11.5 -87.8 11.5 $rail_low_a
via 2 11.5 $rail_a
via 2 11.5 $rail_low_a

# Bits 0 to 3, switch widths as in the schematic
foreach i {0 1 2 3} width {0.3 0.6 1.1 1.2} {
    bit $i [expr {-9.0 + 6.0 * $i}] $width
}

# Ports on metal, in the order of the schematic
set index 0
foreach {net layer x y} {
    a m3 11.5 -100.0
    b m3 -11.5 -100.0
    t0 m1 -10.0 -118.325
    t1 m1 -4.0 -118.325
    t2 m1 2.0 -118.325
    t3 m1 8.0 -118.325
    vdd m2 -11.5 -117.8
    vss m2 -11.5 -116.2
} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    port make [incr index]
}

# Write the GDS
select top cell
gds write ocab_capbank_magic.gds
puts "LAYOUT WRITTEN"
quit -noprompt
