# Core layout

# MOSFET sizes: model, total width, length, fingers or unit cells
array set mos {
    mt    {pfet_01v8_lvt  22    4    2}
    m1    {pfet_01v8_lvt  48    12   4}
    m2    {pfet_01v8_lvt  48    12   4}
    m9    {pfet_01v8_lvt  14    4    2}
    m10   {pfet_01v8_lvt  14    4    2}
    m9c   {pfet_01v8_lvt  30    0.5  4}
    m10c  {pfet_01v8_lvt  30    0.5  4}
    m7    {nfet_01v8_lvt  10    0.5  2}
    m8    {nfet_01v8_lvt  10    0.5  2}
    m5    {nfet_01v8_lvt  40    0.5  8}
    m6    {nfet_01v8_lvt  40    0.5  8}
    m3    {nfet_01v8      60    16   2}
    m4    {nfet_01v8      60    16   2}
    m11   {pfet_01v8_lvt  6     2    1}
    m12   {pfet_01v8_lvt  13.5  2    2}
    m13   {nfet_01v8      10.5  0.25 3}
    m14   {nfet_01v8      7     0.25 2}
    m15   {nfet_01v8      120   0.5  10}
    m16   {pfet_01v8_lvt  72    2    12}
    mci   {pfet_01v8_lvt  4     4    1}
    md    {nfet_01v8_lvt  1     0.5  1}
    mc    {nfet_01v8_lvt  10    0.5  10}
    mr    {pfet_01v8_lvt  0.42  2.5  1}
    msk   {nfet_01v8      20    16   1}
}

# Resistor sizes: kit cell, width, total length, segments in series
set rz_segment 15
array set res [list \
    r1   {res_high_po_0p35 0.35 75  5} \
    r2   {res_high_po_0p35 0.35 75  5} \
    r3   {res_high_po_1p41 1.41 38  2} \
    r4   {res_high_po_1p41 1.41 38  2} \
    rsk  {res_high_po_1p41 1.41 29  1} \
    rnb  {res_xhigh_po_0p35 0.35 52 4} \
    rf1  {res_high_po_0p35 0.35 16  2} \
    rf2  {res_high_po_0p35 0.35 16  2} \
    rz   [list res_high_po_0p35 0.35 [expr {$rz_segment * 23}] 23] \
]

# MIM unit side and unit counts
set cap_unit 12
array set caps {cm 37 c1 13 c2 2 cz 1}

# Channel tracks, bottom to top: the lower serve the bottom row, the upper the top row
# The zero network's nodes (vx, v2) sit on the rail edge of the channel, away from the signal tracks,
# with the quiet nbi between them: a few fF across Rz cost the local loop degrees at 1 nF.
# A quiet line also runs between o1 and o3 in both halves, since tens of fF between them bridge stage 2
# and cost the local loop about 5 degrees at 1 nF against C2's two units.
# The bias lines keep to static neighbours: four cores share them, and 25 fF from o1 onto pb carried
# one channel's kickback into the other three
set lower_tracks {vss vx nbi v2 cs cr pb cg nb s3 s4 f1 f2 cx cm y7 y8 pg o1 vdd o3 out}
set upper_tracks {o3 inp o1 vdd pb pc n10 n9 pg f2 f1 inn tail}
set track_pitch 0.8
set cell_gap 2.0

# Ports in the schematic's order
set ports {vdd vss inp inn out cmo nb pb nc pc}

proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Centre and half-width go to the grid apart, so that a wire keeps its exact width
proc hwire {layer x1 x2 y width} {
    set centre [u $y]
    set half [u [expr {$width / 2.0}]]
    box values [u [expr {min($x1, $x2)}]] [expr {$centre - $half}] [u [expr {max($x1, $x2)}]] [expr {$centre + $half}]
    paint $layer
}

proc vwire {layer x y1 y2 width} {
    set centre [u $x]
    set half [u [expr {$width / 2.0}]]
    box values [expr {$centre - $half}] [u [expr {min($y1, $y2)}]] [expr {$centre + $half}] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y width height} {
    set half_width [u [expr {$width / 2.0}]]
    set half_height [u [expr {$height / 2.0}]]
    box values [expr {[u $x] - $half_width}] [expr {[u $y] - $half_height}] \
        [expr {[u $x] + $half_width}] [expr {[u $y] + $half_height}]
    paint $layer
}

# Draw a via stack between two metal levels, with a landing pad on each level
proc via {x y from to} {
    set cuts {1 {via1 0.26} 2 {via2 0.28} 3 {via3 0.32} 4 {via4 1.18}}
    set pads {1 {0.32 0.32} 2 {0.32 0.32} 3 {0.36 0.7} 4 {0.5 0.5} 5 {1.6 1.6}}
    for {set level $from} {$level <= $to} {incr level} {
        lassign [dict get $pads $level] width height
        if {$level == 2 && $to > 2} {
            lassign {0.4 0.4} width height
        }
        if {$level == 4 && $to == 5} {
            lassign {1.3 1.3} width height
        }
        square m$level $x $y $width $height
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $cuts $level] type size
        square $type $x $y $size $size
    }
}

# Generate a kit cell at the origin and return its width and height.
# The kit names a generated cell by a short hash of its parameters, and a second set that hashes alike
# is drawn into the first cell on top of it: stop on any name that comes back for other parameters.
proc generate {name device args} {
    global generated
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    set def [instance list celldef]
    set key [list $device {*}$args]
    if {[info exists generated($def)] && $generated($def) ne $key} {
        error "generate $name: cell $def already holds $generated($def)"
    }
    set generated($def) $key
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# Move a generated cell so that its centre lands on x y
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u $x] - ($x2 - $x1) / 2}] [expr {[u $y] - ($y2 - $y1) / 2}]
}

# Take the next slot of the current row: cells hang below the channel or stand on it
proc slot {name size} {
    global row next_x row_edge cell_gap deepest
    lassign $size width height
    set deepest [expr {max($deepest, $height)}]
    set x [expr {$next_x + $width / 2.0}]
    if {$row eq "bottom"} {
        set y [expr {$row_edge - $height / 2.0}]
    } else {
        set y [expr {$row_edge + $height / 2.0}]
    }
    set next_x [expr {$next_x + $width + $cell_gap}]
    place $name $x $y
    return [list $x $y]
}

# Note a vertical run to the net's track, starting from a via at the given level
proc stub {net x y level} {
    global stubs row
    lappend stubs [list $net $x $y $level $row]
}

proc unit_width {device} {
    global mos
    lassign $mos($device) model width length units
    return [expr {double($width) / $units}]
}

# Draw a MOSFET with a guard ring, strap its columns and bring out its gate
proc fet {name device nf columns gate {w {}}} {
    global mos row
    lassign $mos($device) model width l units
    if {$w eq {}} {
        set w [expr {double($width) / $nf}]
    }
    set w [format %g $w]
    set size [generate $name $model w $w l $l nf $nf guard 1 full_metal 1 viagl 100 viagr 100]
    lassign [slot $name $size] xc yc
    lassign $size cell_width cell_height
    set pitch [expr {$l + 0.29}]
    set pfet [string match pfet* $model]
    set ring_net [expr {$pfet ? "vdd" : "vss"}]
    set ring_x [expr {($nf / 2.0) * $pitch + 0.57}]

    # Strap each net's columns with a second-metal bar across the diffusion
    set nets {}
    foreach net $columns {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set count [llength $nets]
    set spacing [expr {min(double($w) / $count, 3.0)}]

    # Keep the straps of a finger too narrow to stack them on its centre line, and run the ring net out
    # on its own side only, so that its strap crosses no other column
    set narrow [expr {$spacing < 0.46}]
    if {$narrow && $nf != 1} {
        error "fet $name: fingers of $w leave no room for the straps"
    }
    if {$narrow} {
        set spacing 0.0
    }

    # Short gates bring the columns closer than two third-metal stubs may stand: move a stub that would
    # crowd an earlier one along its own strap, to the strap's far via where it has one
    set taken {}
    for {set k 0} {$k < $count} {incr k} {
        set net [lindex $nets $k]
        set y [expr {$yc + ($k - ($count - 1) / 2.0) * $spacing}]
        set xs {}
        for {set c 0} {$c <= $nf} {incr c} {
            if {[lindex $columns $c] eq $net} {
                set x [expr {$xc + ($c - $nf / 2.0) * $pitch}]
                via $x $y 1 2
                lappend xs $x
            }
        }
        set left [lindex $xs 0]
        set right [lindex $xs end]
        if {$net eq $ring_net && !$narrow} {
            set left [expr {$xc - $ring_x}]
            set right [expr {$xc + $ring_x}]
            via $left $y 1 2
            via $right $y 1 2
        } elseif {$net eq $ring_net && $left > $xc} {
            set right [expr {$xc + $ring_x}]
            via $right $y 1 2
        } elseif {$net eq $ring_net} {
            set left [expr {$xc - $ring_x}]
            via $left $y 1 2
        }
        set stub_x [lindex $xs 0]
        foreach x $taken {
            if {abs($stub_x - $x) < 0.66} {
                set stub_x [expr {$right - $x >= 0.66 ? $right : $x + 0.7}]
            }
        }
        lappend taken $stub_x
        set left [expr {min($left, $stub_x)}]
        set right [expr {max($right, $stub_x)}]
        hwire m2 $left $right $y 0.3
        stub $net $stub_x $y 2
    }

    # Join the gate contacts on the channel side and run out to a pin beside the cell
    set g [expr {$pfet ? 0.32 : 0.275}]
    set side [expr {$row eq "bottom" ? 1 : -1}]
    set gy [expr {$yc + $side * ($w / 2.0 + $g)}]
    set first [expr {$xc - ($nf - 1) / 2.0 * $pitch}]
    set last [expr {$xc + ($nf - 1) / 2.0 * $pitch}]
    set half [expr {$l / 2.0 - 0.02}]
    hwire m1 [expr {$first - $half}] [expr {$last + $half}] $gy 0.23

    # A gate shorter than 0.5 um leaves the kit's far gate contact a first-metal piece under the minimum
    # area: widen it
    if {$l < 0.5} {
        set far [expr {$yc - $side * ($w / 2.0 + $g)}]
        hwire m1 [expr {$first - 0.185}] [expr {$last + 0.185}] $far 0.23
    }
    set pin_y [expr {$yc + $side * ($cell_height / 2.0 + 0.3)}]
    set pin_x [expr {$xc - $cell_width / 2.0 - 0.3}]
    vwire m1 $first $gy $pin_y 0.3
    hwire m1 $pin_x [expr {$first + 0.15}] $pin_y 0.3
    via $pin_x $pin_y 1 3
    stub $gate $pin_x $pin_y 3
}

# Draw a plain device: its fingers alternate drain and source, drain outermost
proc simple {name device drain source gate} {
    global mos
    set nf [lindex $mos($device) 3]
    set columns {}
    for {set c 0} {$c <= $nf} {incr c} {
        lappend columns [expr {$c % 2 == 0 ? $drain : $source}]
    }
    fet $name $device $nf $columns $gate
}

# Draw a resistor as unit segments joined in series, ends a and b
proc resistor {name a b} {
    global res
    lassign $res($name) device w length segments
    set l [expr {double($length) / $segments}]
    set size [generate $name $device w $w l $l nx $segments guard 1 full_metal 1]
    lassign [slot $name $size] xc yc
    set pitch [expr {$w + 0.48}]
    set half [expr {$w / 2.0 - 0.05}]
    set end_low [expr {$l / 2.0 - 0.055}]
    set end_high [expr {$l / 2.0 + 2.05}]
    set end_y [expr {$l / 2.0 + 0.9975}]

    # Join neighbouring segments at alternate ends
    for {set i 0} {$i < $segments - 1} {incr i} {
        set x [expr {$xc + ($i - ($segments - 1) / 2.0) * $pitch}]
        set sign [expr {$i % 2 == 0 ? 1 : -1}]
        rect m1 [expr {$x - $half}] [expr {$yc + $sign * $end_low}] \
            [expr {$x + $pitch + $half}] [expr {$yc + $sign * $end_high}]
    }

    # Bring both ends out; a single segment's two runs pass side by side over its wide ends, a third-metal
    # width and space apart
    set shift 0.0
    if {$segments == 1} {
        set shift [expr {$w / 4.0}]
        if {$shift < 0.33} {
            error "resistor $name: one segment of width $w leaves no room for two runs"
        }
    }
    set x [expr {$xc - ($segments - 1) / 2.0 * $pitch - $shift}]
    set y [expr {$yc - $end_y}]
    via $x $y 1 3
    stub $a $x $y 3
    set x [expr {$xc + ($segments - 1) / 2.0 * $pitch + $shift}]
    set y [expr {$yc + ($segments % 2 == 0 ? -1 : 1) * $end_y}]
    via $x $y 1 3
    stub $b $x $y 3
}

puts "core: starting from an empty cell"
snap internal
load core
select top cell
erase *
set stubs {}

# Lay out the channel
set y 1.0
foreach net $lower_tracks {
    set track(lower,$net) $y
    set y [expr {$y + $track_pitch}]
}
set y [expr {$y + 0.4}]
foreach net $upper_tracks {
    set track(upper,$net) $y
    set y [expr {$y + $track_pitch}]
}
set channel_top [expr {$y + 0.2}]

puts "core: drawing the bottom row"
set row bottom
set row_edge -1.5
set next_x 0.0
set deepest 0.0

# Start the row with nb's isolating resistor, so that the nb port sits at the channel's left end
resistor rnb nb nbi

# Place the folding sinks interdigitated, A B B A
fet m3a m3 1 {f2 s3} nbi [unit_width m3]
fet m4a m4 1 {f1 s4} nbi [unit_width m4]
fet m4b m4 1 {f1 s4} nbi [unit_width m4]
fet m3b m3 1 {f2 s3} nbi [unit_width m3]
resistor r3 vss s3
resistor r4 vss s4
resistor rf1 f1 cm
resistor rf2 f2 cx

# Place the current buffer and its level shifters
simple m5 m5 y7 vss cx
simple m7 m7 pg cx y7
resistor r1 y7 vdd
resistor r2 y8 vdd
set plate_trunk(cm) [expr {$next_x - 1.2}]
simple m8 m8 o1 cm y8
simple m6 m6 y8 vss cm

# Place the stage-2 mirror as unit cells, A B A B A with M13 as A
fet m13a m13 1 {v2 vss} vx [unit_width m13]
fet m14a m14 1 {o3 vss} v2 [unit_width m14]
fet m13b m13 1 {v2 vss} vx [unit_width m13]
fet m14b m14 1 {o3 vss} v2 [unit_width m14]
fet m13c m13 1 {v2 vss} vx [unit_width m13]
set plate_trunk(vx) [expr {$next_x - 1.2}]
resistor rz vx v2

# Place the output stage with M11 and MR beside M16
simple m11 m11 v2 vdd o1
simple m16 m16 out vdd o1
simple mr mr cr vdd cr
simple m15 m15 out vss o3

# Place the o1 clamp, MD and MC side by side in one orientation
simple md md cg cr cg
simple mc mc vdd o1 cg
simple msk msk cr cs nbi
resistor rsk vss cs
simple mci mci cg vdd pb
set bottom_right $next_x
set bottom_edge [expr {$row_edge - $deepest}]

puts "core: drawing the input pair"
set row top
set row_edge [expr {$channel_top + 1.5}]
lassign $mos(m1) model width l units
set w [expr {double($width) / $units}]
set pitch [expr {$l + 0.29}]
set pair_size [generate pair_low $model w $w l $l nf 6 guard 1 full_metal 1 viagl 100 viagr 100]
lassign $pair_size pair_width pair_height
set pair_x [expr {$pair_width / 2.0}]
set low_y [expr {$row_edge + $pair_height / 2.0}]
set high_y [expr {$low_y + $pair_height + 2.6}]
place pair_low $pair_x $low_y

# Generate the second row only once the first has left the origin: Magic refuses an exact copy on top
generate pair_high $model w $w l $l nf 6 guard 1 full_metal 1 viagl 100 viagr 100
place pair_high $pair_x $high_y
set ring_x [expr {3 * $pitch + 0.57}]
set g 0.32

# Fill the gap between the two rows so that the tail well is one piece
rect nwell 0 [expr {$low_y + $pair_height / 2.0 - 0.5}] $pair_width [expr {$high_y - $pair_height / 2.0 + 0.5}]

# Strap both rows: D A B B A D above, D B A A B D below, M1 as A
foreach {cell yc columns} [list \
        pair_high $high_y {f1 f1 tail f2 tail f1 f1} \
        pair_low $low_y {f2 f2 tail f1 tail f2 f2}] {
    foreach net {f1 tail f2} offset {3 0 -3} {
        set y [expr {$yc + $offset}]
        for {set c 0} {$c <= 6} {incr c} {
            if {[lindex $columns $c] eq $net} {
                via [expr {$pair_x + ($c - 3) * $pitch}] $y 1 2
            }
        }
        set span [expr {$net eq "tail" ? $ring_x : 3 * $pitch}]
        if {$net eq "tail"} {
            via [expr {$pair_x - $ring_x}] $y 1 2
            via [expr {$pair_x + $ring_x}] $y 1 2
        }
        hwire m2 [expr {$pair_x - $span}] [expr {$pair_x + $span}] $y 0.3
    }

    # Tie each dummy's gate to the ring, which is the tail, over the outer column. With its gate on f1
    # or f2 a dummy hung about 1 pF of gate on the folding node and cost 1 dB of gain margin at 10 nF.
    foreach c {0 6} sign {1 -1} {
        set x [expr {$pair_x + ($c - 3 + $sign * 0.5) * $pitch}]
        set ring [expr {$pair_x - $sign * $ring_x}]
        set y [expr {$yc + $w / 2.0 + $g}]
        via $x $y 1 2
        via $ring $y 1 2
        hwire m2 $x $ring $y 0.3
    }
}

# Join each row's outer gates with tabs and a bar above it, its inner gates with a bar below it
set half [expr {$l / 2.0 - 0.02}]
set inner_left [expr {$pair_x - 0.5 * $pitch}]
set inner_right [expr {$pair_x + 0.5 * $pitch}]
set outer_left [expr {$pair_x - 1.5 * $pitch}]
set outer_right [expr {$pair_x + 1.5 * $pitch}]
foreach yc [list $high_y $low_y] {
    set top_y [expr {$yc + $w / 2.0 + $g}]
    set bar_y [expr {$yc + $pair_height / 2.0 + 0.3}]
    foreach x [list $outer_left $outer_right] {
        vwire m1 $x [expr {$top_y - 0.115}] $bar_y 0.3
        via $x $bar_y 1 2
    }
    hwire m2 $outer_left $outer_right $bar_y 0.4
    set bottom_y [expr {$yc - $w / 2.0 - $g}]
    hwire m1 [expr {$inner_left - $half}] [expr {$inner_right + $half}] $bottom_y 0.23
    set pin_y [expr {$yc - $pair_height / 2.0 - 0.3}]
    set x [expr {$yc == $high_y ? $inner_right : $inner_left}]
    vwire m1 $x $bottom_y $pin_y 0.3
    via $x $pin_y 1 3
}

# Run the pair's nets down over both rows
set high_bar [expr {$high_y + $pair_height / 2.0 + 0.3}]
set low_bar [expr {$low_y + $pair_height / 2.0 + 0.3}]
set high_pin [expr {$high_y - $pair_height / 2.0 - 0.3}]
set low_pin [expr {$low_y - $pair_height / 2.0 - 0.3}]
via $inner_left $high_bar 2 3
vwire m3 $inner_left $high_bar $low_pin 0.36
stub inp $inner_left $low_pin 3
via $inner_right $low_bar 2 3
vwire m3 $inner_right $high_pin $low_pin 0.36
stub inn $inner_right $low_pin 3
foreach net {f1 tail f2} offset {3 0 -3} x [list $outer_left [expr {$pair_x - $pitch}] $outer_right] {
    via $x [expr {$high_y + $offset}] 2 3
    via $x [expr {$low_y + $offset}] 2 3
    vwire m3 $x [expr {$high_y + $offset}] [expr {$low_y + $offset}] 0.36
    stub $net $x [expr {$low_y + $offset}] 3
}
set next_x [expr {$pair_width + 3.0}]
set well_left $next_x

puts "core: drawing the top row"
simple mt mt tail vdd pb
fet m910 m9 4 {n9 vdd n10 vdd n9} pg [unit_width m9]
simple m9c m9c pg n9 pc
simple m10c m10c o1 n10 pc
simple m12 m12 o3 vdd pg
set top_right [expr {$next_x - $cell_gap}]

# Merge the wells of the top row into one vdd well
set row_height 0
foreach name {mt m910 m9c m10c m12} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set row_height [expr {max($row_height, ($y2 - $y1) / 200.0)}]
}
rect nwell $well_left $row_edge $top_right [expr {$row_edge + $row_height}]

puts "core: drawing the capacitor array"
# Rows top to bottom; each piece is a cap, its unit count, its top-plate net, its bottom-plate net
# and, if given, the x at which it is centred.
# Cz sits alone under its own trunk and the Cm rows come before C2 and C1, so that neither the vx nor
# the cm trunk runs beside or over a plate of o3 or o1.
set cap_rows [list \
    [list [list cz $caps(cz) vx vss $plate_trunk(vx)]] \
    [list [list cma 15 cm cmo]] \
    [list [list cmb [expr {$caps(cm) - 15}] cm cmo]] \
    [list [list c2 $caps(c2) o3 vss]] \
    [list [list c1 $caps(c1) o1 vdd]]]
set unit_pitch [expr {$cap_unit + 3.06}]
set plate_half [expr {$cap_unit / 2.0 + 0.2}]
set y [expr {$bottom_edge - 3.0}]
set bars {}
set index 0
foreach cap_row $cap_rows {
    set top_nets {}
    set bottom_nets {}
    foreach piece $cap_row {
        lassign $piece name count top bottom
        if {$top ni $top_nets} {
            lappend top_nets $top
        }
        if {$bottom ni $bottom_nets} {
            lappend bottom_nets $bottom
        }
    }

    # Leave room above the row for its top-plate bars
    set y [expr {$y - 2.0 - 2.0 * [llength $top_nets]}]
    set row_y [expr {$y - $plate_half}]
    set x 0.0
    foreach piece $cap_row {
        lassign $piece name count top bottom
        set size [generate $name cap_mim_m3_1 w $cap_unit l $cap_unit nx $count ny 1]
        lassign $size piece_width piece_height
        if {[llength $piece] > 4} {
            set x [expr {max($x, [lindex $piece 4] - $piece_width / 2.0)}]
        }
        set xc [expr {$x + $piece_width / 2.0}]
        place $name $xc $row_y
        set top_y [expr {$row_y + $plate_half + 2.0 + 2.0 * [lsearch $top_nets $top]}]
        set bottom_y [expr {$row_y - $plate_half - 2.0 - 2.0 * [lsearch $bottom_nets $bottom]}]

        # Tab every unit up to its top-plate bar and down to its bottom-plate bar
        for {set i 0} {$i < $count} {incr i} {
            set unit_x [expr {$xc + ($i - ($count - 1) / 2.0) * $unit_pitch}]
            vwire m4 [expr {$unit_x - 0.73}] $row_y $top_y 2.0
            vwire m3 $unit_x $row_y $bottom_y 2.0
        }
        lappend bars [list $top m4 $top_y $x [expr {$x + $piece_width}]]
        lappend bars [list $bottom m3 $bottom_y $x [expr {$x + $piece_width}]]
        set x [expr {$x + $piece_width + 2.4}]
    }
    set y [expr {$row_y - $plate_half - 2.0 - 2.0 * [llength $bottom_nets]}]
}

puts "core: running the stubs and tracks"
set dual {}
foreach net $lower_tracks {
    if {$net in $upper_tracks} {
        lappend dual $net
    }
}
foreach entry $stubs {
    lassign $entry net x y level side
    set region [expr {$side eq "bottom" ? "lower" : "upper"}]
    if {![info exists track($region,$net)]} {
        error "net $net has no $region track"
    }
    set ty $track($region,$net)
    via $x $y $level 3
    vwire m3 $x $y $ty 0.36
    via $x $ty 2 3
    lappend reach($region,$net) $x
}

# Join the two tracks of each net that both rows use
set k 0
foreach net $dual {
    set x [expr {-2.0 - $k * 1.0}]
    via $x $track(lower,$net) 2 3
    via $x $track(upper,$net) 2 3
    vwire m3 $x $track(lower,$net) $track(upper,$net) 0.36
    lappend reach(lower,$net) $x
    lappend reach(upper,$net) $x
    incr k
}

# Join each plate net's bars on a fifth-metal trunk that also lands on its lower track.
# A trunk in a gap of the bottom row rises over the cells and keeps its track short; the others stand left.
set trunk_x [expr {-2.0 - [llength $dual] * 1.0 - 2.0}]
set trunks {}
foreach bar $bars {
    lassign $bar net layer y left right
    if {![dict exists $trunks $net]} {
        if {[info exists plate_trunk($net)]} {
            dict set trunks $net [list $plate_trunk($net) $y $y]
        } else {
            dict set trunks $net [list $trunk_x $y $y]
            set trunk_x [expr {$trunk_x - 3.2}]
        }
    }
    lassign [dict get $trunks $net] x low high
    dict set trunks $net [list $x [expr {min($low, $y)}] [expr {max($high, $y)}]]
    hwire $layer [expr {min($x, $left)}] [expr {max($x, $right)}] $y 1.4
    via $x $y [string index $layer 1] 5
}
dict for {net span} $trunks {
    lassign $span x low high
    if {[info exists track(lower,$net)]} {
        set high $track(lower,$net)
        via $x $high 2 5
        lappend reach(lower,$net) $x
    } else {
        set plate_label($net) [list $x $low]
    }
    vwire m5 $x $low $high 1.6
}

foreach region {lower upper} {
    foreach key [array names reach $region,*] {
        set net [lindex [split $key ,] 1]
        set xs [lsort -real $reach($key)]
        hwire m2 [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}] $track($key) 0.4
        set track_left($key) [expr {[lindex $xs 0] - 0.2}]
    }
}

puts "core: labelling the ports"
set order 1
foreach net $ports {
    if {[info exists plate_label($net)]} {
        lassign $plate_label($net) x y
        set layer metal5
    } elseif {$net eq "nc"} {
        set x -1.0
        set y [expr {$channel_top + 1.0}]
        hwire m2 -1.5 -0.5 $y 0.4
        set layer metal2
    } else {
        set key [expr {[info exists track(upper,$net)] ? "upper,$net" : "lower,$net"}]
        set x $track_left($key)
        set y $track($key)
        set layer metal2
    }
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
    port make $order
    incr order
}

# Label the inner nets that the model bench probes. A patched copy that fails LVS keeps only labelled names.
foreach net {o1 cm} {
    set key [expr {[info exists track(upper,$net)] ? "upper,$net" : "lower,$net"}]
    box values [u $track_left($key)] [u $track($key)] [u $track_left($key)] [u $track($key)]
    label $net c metal2
}

puts "core: writing build/layout/core.gds"
select top cell
file mkdir build/layout
gds write build/layout/core.gds
puts "core: done"
quit -noprompt
