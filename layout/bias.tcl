# Bias layout

# MOSFET cells: model, total width of a cell, length, fingers
array set mos {
    mp    {pfet_01v8_lvt  8     4    2}
    mp4   {pfet_01v8_lvt  4.5   8    1}
    msp   {pfet_01v8      0.42  10   1}
    mn1   {nfet_01v8      20    2    2}
    mn2   {nfet_01v8      20    2    2}
    mn4   {nfet_01v8      20    2    2}
    msn   {nfet_01v8      40    2    4}
    ms    {nfet_01v8      0.42  8    1}
    mn3   {nfet_01v8      10    16   1}
    mp5   {pfet_01v8_lvt  4     4    1}
    mn5   {nfet_01v8      0.5   4    1}
}

# Resistor sizes: kit cell, width, total length, segments in series
set rb_segment 22.02
set rb_segments 2
array set res [list \
    rb  [list res_high_po_0p35 0.35 [expr {$rb_segment * $rb_segments}] $rb_segments] \
    r3  {res_high_po_0p69 0.69 26.82 2} \
]

# Channel tracks, bottom to top: the lower serve the bottom row, the upper the top row
set lower_tracks {vss nr s3 n1 pb su pc nb nc vdd}
set upper_tracks {vss su sx pc nc nb pb n1 vdd}
set track_pitch 0.8
set cell_gap 2.0

# Ports in the schematic's order
set ports {vdd vss nb pb nc pc}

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
    set cuts {1 {via1 0.26} 2 {via2 0.28}}
    set pads {1 {0.32 0.32} 2 {0.32 0.32} 3 {0.36 0.7}}
    for {set level $from} {$level <= $to} {incr level} {
        lassign [dict get $pads $level] width height
        if {$level == 2 && $to > 2} {
            lassign {0.4 0.4} width height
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

# Take the next slot of the current row: cells hang below the channel or stand on it
proc slot {name size} {
    global row next_x row_edge cell_gap
    lassign $size width height
    set x [expr {$next_x + $width / 2.0}]
    set y [expr {$row eq "bottom" ? $row_edge - $height / 2.0 : $row_edge + $height / 2.0}]
    set next_x [expr {$next_x + $width + $cell_gap}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u $x] - ($x2 - $x1) / 2}] [expr {[u $y] - ($y2 - $y1) / 2}]
    return [list $x $y]
}

# Note a vertical run to the net's track, starting from a via at the given level
proc stub {net x y level} {
    global stubs row
    lappend stubs [list $net $x $y $level $row]
}

# Draw a MOSFET with a guard ring, strap its columns and bring out its gate
proc fet {name device columns gate} {
    global mos row
    lassign $mos($device) model width l nf
    set w [format %g [expr {double($width) / $nf}]]
    if {[llength $columns] != $nf + 1} {
        error "fet $name: $nf fingers need [expr {$nf + 1}] columns"
    }
    set size [generate $name $model w $w l $l nf $nf guard 1 full_metal 1 viagl 100 viagr 100]
    lassign [slot $name $size] xc yc
    lassign $size cell_width cell_height
    set pitch [expr {$l + 0.29}]
    set pfet [string match pfet* $model]
    set ring_net [expr {$pfet ? "vdd" : "vss"}]
    set ring_x [expr {($nf / 2.0) * $pitch + 0.57}]

    # Strap each net's columns with a second-metal bar across the diffusion
    set nets [lsort -unique $columns]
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
        hwire m2 $left $right $y 0.3
        stub $net [lindex $xs 0] $y 2
    }

    # Join the gate contacts on the channel side and run out to a pin beside the cell
    set g [expr {$pfet ? 0.32 : 0.275}]
    set side [expr {$row eq "bottom" ? 1 : -1}]
    set gy [expr {$yc + $side * ($w / 2.0 + $g)}]
    set first [expr {$xc - ($nf - 1) / 2.0 * $pitch}]
    set last [expr {$xc + ($nf - 1) / 2.0 * $pitch}]
    set half [expr {$l / 2.0 - 0.02}]
    hwire m1 [expr {$first - $half}] [expr {$last + $half}] $gy 0.23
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
    fet $name $device $columns $gate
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

    # Bring both ends out
    set x [expr {$xc - ($segments - 1) / 2.0 * $pitch}]
    set y [expr {$yc - $end_y}]
    via $x $y 1 3
    stub $a $x $y 3
    set x [expr {$xc + ($segments - 1) / 2.0 * $pitch}]
    set y [expr {$yc + ($segments % 2 == 0 ? -1 : 1) * $end_y}]
    via $x $y 1 3
    stub $b $x $y 3
}

puts "bias: starting from an empty cell"
snap internal
load bias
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

puts "bias: drawing the NMOS row"
set row bottom
set row_edge -1.5
set next_x 0.0

# Place Rb beside the MN2 units whose sources it degenerates
resistor rb vss nr

# Place the beta-multiplier pair in common centroid, B B A B B with MN1 as A.
# MN1 and the MN2 units share no source or drain, so each unit stands in its own ring.
simple mn2a mn2 pb nr n1
simple mn2b mn2 pb nr n1
simple mn1 mn1 n1 vss n1
simple mn2c mn2 pb nr n1
simple mn2d mn2 pb nr n1

# Place MN1's other mirrors beside the pair: MN4 feeds the pc diode, MSN shuts off the start-up
simple mn4 mn4 pc vss n1
simple msn msn su vss n1

# Place the start-up device. Its single 0.42 um finger has room for one strap height only, so fet puts
# both straps on the centre line, each over its own column.
simple ms ms vdd n1 su

# Place the nb diode beside its degeneration R3, then the nc diode
simple mn3 mn3 nb s3 nb
resistor r3 vss s3
simple mn5 mn5 nc vss nc

puts "bias: drawing the PMOS row"
set row top
set row_edge [expr {$channel_top + 1.5}]
set next_x 0.0

# Place MP1 and MP2 as one two-finger cell sharing its source, then MP3's two fingers and MP5.
# Every finger is 4 um, as in the schematic: 2 um fingers hold their threshold apart from the tail's
# 11 um fingers and cost 9 % of the tail current.
fet mpa mp {n1 vdd pb} pb
fet mpb mp {nb vdd nb} pb
simple mp5 mp5 nc vdd pb

# Place the pc diode and the start-up pull-up, two L = 10 halves in series
simple mp4 mp4 pc vdd pc
simple msp msp sx vdd vss
simple msp2 msp su sx vss
set top_right [expr {$next_x - $cell_gap}]

# Merge the wells of the row into one vdd well
set row_height 0
foreach name {mpa mpb mp5 mp4 msp msp2} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set row_height [expr {max($row_height, ($y2 - $y1) / 200.0)}]
}
rect nwell 0 $row_edge $top_right [expr {$row_edge + $row_height}]

puts "bias: running the stubs and tracks"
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
foreach net $lower_tracks {
    if {$net ni $upper_tracks} {
        continue
    }
    set x [expr {-2.0 - $k * 1.0}]
    via $x $track(lower,$net) 2 3
    via $x $track(upper,$net) 2 3
    vwire m3 $x $track(lower,$net) $track(upper,$net) 0.36
    lappend reach(lower,$net) $x
    lappend reach(upper,$net) $x
    incr k
}

foreach key [array names reach] {
    set xs [lsort -real $reach($key)]
    hwire m2 [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}] $track($key) 0.4
    set track_left($key) [expr {[lindex $xs 0] - 0.2}]
}

puts "bias: labelling the ports"
set order 1
foreach net $ports {
    set key [expr {[info exists track(upper,$net)] ? "upper,$net" : "lower,$net"}]
    box values [u $track_left($key)] [u $track($key)] [u $track_left($key)] [u $track($key)]
    label $net c metal2
    port make $order
    incr order
}

puts "bias: writing build/layout/bias.gds"
select top cell
file mkdir build/layout
gds write build/layout/bias.gds
puts "bias: done"
quit -noprompt
