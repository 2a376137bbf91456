# Four-channel top cell

# Core origins: channels 1 and 2 stand on the band, 3 and 4 hang upside down from it
set columns {0.0 375.0}
set flipped_origin 176.0
set channels {1 {0 0} 2 {1 0} 3 {0 1} 4 {1 1}}

# Band lines, bottom to top: net and width.
# The cores share nb, pb and pc, so each runs between two supply lines: a packet that couples onto
# one of them in one channel would otherwise reach the other three.
set band_centre 88.0
set band_lines {vss 4.0 nb 1.6 vss 1.6 pb 1.6 vdd 1.6 pc 1.6 vdd 4.0}
set band_space 1.6
set band_left -30.0
set band_right 720.0

# Core taps: net, what the tap's x is measured from (the net's label, or the core's origin), that x,
# lowest metal, strap width.
# Every tap but nb is the via at the left end of its track, 0.2 um right of the label. nb's track runs
# on to the left, clear of the core's joins, so that its strap crosses no o1 or o3 join; its tap sits
# between the joins and the vdd strap.
set core_taps {
    vdd  label  0.2 3 1.6
    vss  label  0.2 3 1.6
    nb   core  -9.0 2 0.5
    pb   label  0.2 3 0.5
    pc   label  0.2 3 0.5
}

# Channel ports: core net, port, lane height above the out track and riser x in core coordinates,
# lane and riser widths.
# The lanes run on metal 4 over the upper channel, below the pc tap, and the risers run away from the
# band to the pins, so no output passes a bias line. Each lane reaches a riser further out than the
# lane below it, so that none crosses another.
set channel_ports {
    out {vout 0.0 334.0 0.5 1.0}
    inp {vin  1.1 336.5 0.4 0.4}
    inn {vfb  1.9 339.0 0.4 0.4}
}
set pin_y -146.0

# Bias taps: net and the x of its strap, left of the bias, in bias coordinates. nc stays open, as no core
# uses it.
set bias_origin {190.0 83.9}
set bias_taps {vss -12.0 pc -15.0 nb -18.0 pb -21.0 vdd -24.0}

# Ports in the schematic's order
set ports {vdd vss vin1 vfb1 vout1 vin2 vfb2 vout2 vin3 vfb3 vout3 vin4 vfb4 vout4}

proc u {value} {
    return [expr {int(round($value * 200.0))}]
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

# Draw a Manhattan run through the points, each leg carried half a width past its ends for square corners
proc run {layer width points} {
    set half [expr {$width / 2.0}]
    foreach start [lrange $points 0 end-1] end [lrange $points 1 end] {
        lassign $start x1 y1
        lassign $end x2 y2
        if {$x1 == $x2} {
            vwire $layer $x1 [expr {min($y1, $y2) - $half}] [expr {max($y1, $y2) + $half}] $width
        } else {
            hwire $layer [expr {min($x1, $x2) - $half}] [expr {max($x1, $x2) + $half}] $y1 $width
        }
    }
}

proc square {layer x y width height} {
    set half_width [u [expr {$width / 2.0}]]
    set half_height [u [expr {$height / 2.0}]]
    box values [expr {[u $x] - $half_width}] [expr {[u $y] - $half_height}] \
        [expr {[u $x] + $half_width}] [expr {[u $y] + $half_height}]
    paint $layer
}

# Draw a via stack between two metal levels, with a landing pad on each level, as the cores do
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

# Read a cell's labels as {net {x y}} in um and stop on any port that came in without one
proc labels {cell wanted} {
    load $cell
    select top cell
    set bounds [box values]
    select area label
    set found {}
    foreach text [setlabel text] place [setlabel box] {
        lassign $place x y
        dict set found $text [list [expr {$x / 200.0}] [expr {$y / 200.0}]]
    }
    foreach net $wanted {
        if {![dict exists $found $net]} {
            error "$cell came in without a label on its port $net"
        }
    }
    select clear
    return [list $found [lmap value $bounds {expr {$value / 200.0}}]]
}

# Map a point of channel k's core to the top cell
proc spot {k x y} {
    global columns flipped_origin channels
    lassign [dict get $channels $k] column row
    set top_x [expr {[lindex $columns $column] + $x}]
    set top_y [expr {$row ? $flipped_origin - $y : $y}]
    return [list $top_x $top_y]
}

# Lay out the band lines as {net height width}, bottom to top
proc lay_band {} {
    global band_centre band_lines band_space
    set total [expr {$band_space * ([llength $band_lines] / 2 - 1)}]
    foreach {net width} $band_lines {
        set total [expr {$total + $width}]
    }
    set y [expr {$band_centre - $total / 2.0}]
    set laid {}
    foreach {net width} $band_lines {
        lappend laid [list $net [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + $band_space}]
    }
    return $laid
}

# Heights of the band lines of a net
proc band {net} {
    global band
    set heights {}
    foreach line $band {
        lassign $line name height
        if {$name eq $net} {
            lappend heights $height
        }
    }
    return $heights
}

# Run a metal-4 strap from a tap to the farthest band line of its net, with a via onto each line
proc strap {net x y width} {
    set far $y
    foreach height [band $net] {
        if {abs($height - $y) > abs($far - $y)} {
            set far $height
        }
        via $x $height 4 5
    }
    vwire m4 $x $y $far $width
}

puts "refbuf4: reading the drawn core and bias"
snap internal
gds read build/layout/core.gds
gds read build/layout/bias.gds
lassign [labels core {vdd vss inp inn out cmo nb pb nc pc}] core_labels core_bounds
set bias_labels [lindex [labels bias {vdd vss nb pb nc pc}] 0]

puts "refbuf4: starting from an empty cell"
load refbuf4
select top cell
erase *
box values 0 0 0 0

puts "refbuf4: placing the bias and four cores"
# Place each core by its origin, turning the upper row upside down
dict for {k place} $channels {
    lassign [spot $k 0 0] x y
    lassign $place column row
    getcell core {*}[expr {$row ? "v" : ""}] child 0 0 parent [u $x] [u $y]
    identify xc$k
}
lassign $bias_origin bias_x bias_y
getcell bias child 0 0 parent [u $bias_x] [u $bias_y]
identify xb

puts "refbuf4: drawing the band"
# Draw the band lines across the whole cell
set band [lay_band]
foreach line $band {
    lassign $line net height width
    hwire m5 $band_left $band_right $height $width
}

# Tie each shield to its wide line at both ends of the band
foreach x [list [expr {$band_left + 3.0}] [expr {$band_right - 3.0}]] {
    foreach net {vss vdd} {
        strap $net $x [lindex [band $net] 0] 1.6
    }
}

puts "refbuf4: strapping the bias"
# Carry each port's upper track out to the left and strap it to its line
foreach {net x} $bias_taps {
    lassign [dict get $bias_labels $net] label_x label_y
    set left [expr {$bias_x + $x}]
    set y [expr {$bias_y + $label_y}]
    hwire m2 $left [expr {$bias_x + $label_x}] $y 0.4
    via $left $y 2 4
    strap $net $left $y 0.5
}

puts "refbuf4: strapping the cores"
# Strap each tap straight to its lines; a tap placed away from its label (nb) first runs the net's
# track out to it on metal 2
foreach k [dict keys $channels] {
    foreach {net from tap_x level width} $core_taps {
        lassign [dict get $core_labels $net] label_x label_y
        if {$from eq "label"} {
            set tap_x [expr {$label_x + $tap_x}]
        }
        lassign [spot $k $tap_x $label_y] x y
        if {$from eq "core"} {
            lassign [spot $k $label_x $label_y] end_x
            hwire m2 $x $end_x $y 0.4
        }
        via $x $y $level 4
        strap $net $x $y $width
    }
}

puts "refbuf4: running the channel ports"
set cmo_y [lindex [dict get $core_labels cmo] 1]
set core_right [lindex $core_bounds 2]

# Run each port from its tap along its lane and down its riser to the pin
foreach k [dict keys $channels] {
    dict for {net run} $channel_ports {
        lassign $run port lane riser lane_width riser_width
        set lane [expr {[lindex [dict get $core_labels out] 1] + $lane}]
        lassign [dict get $core_labels $net] label_x label_y
        set tap_x [expr {$label_x + 0.2}]
        lassign [spot $k $tap_x $label_y] x y
        via $x $y 3 4
        lassign [spot $k $tap_x $lane] x lane_y
        lassign [spot $k $riser $pin_y] riser_x bottom
        run m4 $lane_width [list [list $x $y] [list $x $lane_y] [list $riser_x $lane_y]]
        run m4 $riser_width [list [list $riser_x $lane_y] [list $riser_x $bottom]]
        lassign [spot $k $riser [expr {$pin_y + 0.5}]] x y
        set pin($port$k) [list $x $y metal4]
    }

    # Tie cmo to vout on the riser. The core labels cmo at the foot of its trunk, on the height of
    # its lowest bar, and that bar under Cm's wide row ends on the core's right edge.
    lassign [spot $k $core_right $cmo_y] edge_x y
    lassign [spot $k [lindex [dict get $channel_ports out] 2] $cmo_y] riser_x
    hwire m3 $edge_x $riser_x $y 1.4
    via $riser_x $y 3 4
}

puts "refbuf4: labelling the ports"
# Put the supply pins on the wide lines at the left end of the band, the others at the risers' ends
set pin(vss) [list [expr {$band_left + 0.5}] [lindex [band vss] 0] metal5]
set pin(vdd) [list [expr {$band_left + 0.5}] [lindex [band vdd] end] metal5]
set order 1
foreach port $ports {
    lassign $pin($port) x y layer
    box values [u $x] [u $y] [u $x] [u $y]
    label $port c $layer
    port make $order
    incr order
}

puts "refbuf4: writing build/layout/refbuf4.gds"
# Write the top cell with the core and bias under it
select top cell
file mkdir build/layout
gds write build/layout/refbuf4.gds
puts "refbuf4: done"
quit -noprompt
