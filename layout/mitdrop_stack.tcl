set unit_width 0.5
set unit_length 0.15
set unit_devices 3
set row_fingers 24
set leg_units {1 1 2 4 8 16 32 64}

set gate_width 0.42
set gate_pwidth 0.84
set clear_width 0.42
set clear_length 0.5
set rail_width 1.0
set rail_length 4.0
set diode_width 4.0
set diode_length 1.0
set diode_fingers 4
set rail_cap_side 20

set cell mitdrop_stack
set ports {vdd vss node clr leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 leg_en7 pbias}

snap internal
load $cell -silent

proc u {value} {
    return [expr {round($value * 200)}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc square {layer x y half} {
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts are drawn at magic's minimum sizes, which already hold the cut's enclosure
proc via1 {x y} {
    square m1 $x $y 0.16
    square via1 $x $y 0.13
}

proc via23 {x y} {
    square m3 $x $y 0.25
    square via2 $x $y 0.14
    square via3 $x $y 0.16
}

proc tie {x y} {
    square mcon $x $y 0.085
    via1 $x $y
}

# a via2 at the far end needs more metal2 beyond it than a via1 does
proc stub {x from to {reach 0.16}} {
    if {$from < $to} {
        paint_rect m2 [expr {$x - 0.14}] [expr {$from - 0.16}] [expr {$x + 0.14}] [expr {$to + $reach}]
    } else {
        paint_rect m2 [expr {$x - 0.14}] [expr {$to - $reach}] [expr {$x + 0.14}] [expr {$from + 0.16}]
    }
}

# device cells and their terminals, read back from the generator's own drawing
proc device {kind width length fingers} {
    global device_cache
    set key "$kind $width $length $fingers"
    if {[info exists device_cache($key)]} {
        return $device_cache($key)
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
        w $width l $length nf $fingers m 1 guard 1]
    load $name
    save $name
    set chan [open $name.mag r]
    set text [read $chan]
    close $chan
    set stripes {}
    set top {}
    set bottom {}
    set layer {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set x [expr {($x1 + $x2) / 400.0}]
            set y [expr {($y1 + $y2) / 400.0}]
            if {$layer in {ndiffc pdiffc}} {
                lappend stripes $x
            } elseif {$layer eq "polycont"} {
                if {$y > 0} {
                    lappend top [list $x $y]
                } else {
                    lappend bottom [list $x $y]
                }
            }
        }
        if {[regexp {^string FIXED_BBOX \S+ \S+ (\S+) (\S+)} $line -> rx ry]} {
            set ring [list [expr {$rx / 200.0}] [expr {$ry / 200.0}]]
        }
    }
    set device_cache($key) [list $name [lsort -real $stripes] $top $bottom $ring]
    load $::cell
    return $device_cache($key)
}

proc place {name x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name child 0 0
}

# one row of fingers in its own ring: odd stripes are the source and tie the ring,
# even stripes go to the lower bus and, with no gate strap, join the gates as a diode
proc finger_row {fingers x y source_strap drain_strap {gate_strap {}}} {
    global unit_width unit_length
    lassign [device pfet $unit_width $unit_length $fingers] name stripes top bottom ring
    lassign $ring rx ry
    place $name $x $y
    set first [expr {$x + [lindex $stripes 0]}]
    set last [expr {$x + [lindex $stripes end]}]
    set gate_top [expr {$y + [lindex $top 0 1]}]
    set gate_bottom [expr {$y + [lindex $bottom 0 1]}]
    set source_y [expr {$y + $ry}]
    set drain_y [expr {$y - $ry - 0.45}]

    # gate bars
    set bar_end [expr {$gate_strap eq {} ? $last + 0.16 : $last + 0.45}]
    paint_rect m1 [expr {$first - 0.16}] [expr {$gate_top - 0.13}] $bar_end [expr {$gate_top + 0.13}]
    paint_rect m1 [expr {$first - 0.16}] [expr {$gate_bottom - 0.13}] $bar_end [expr {$gate_bottom + 0.13}]
    if {$gate_strap ne {}} {
        paint_rect m1 [expr {$last + 0.28}] [expr {$gate_bottom - 0.13}] [expr {$last + 0.45}] [expr {$gate_top + 0.13}]
        paint_rect m1 [expr {$last + 0.16}] [expr {$gate_bottom - 0.13}] [expr {$gate_strap + 0.16}] [expr {$gate_bottom + 0.13}]
        via1 $gate_strap $gate_bottom
        square m2 $gate_strap $gate_bottom 0.19
        via23 $gate_strap $gate_bottom
    }

    set index 0
    foreach stripe $stripes {
        set sx [expr {$x + $stripe}]
        paint_rect m1 [expr {$sx - 0.13}] [expr {$y - 0.16}] [expr {$sx + 0.13}] [expr {$y + 0.16}]
        square via1 $sx $y 0.13
        if {$index % 2} {
            stub $sx $y $source_y
            tie $sx $source_y
        } elseif {$gate_strap eq {}} {
            stub $sx $drain_y $gate_top
            via1 $sx $gate_top
            via1 $sx $gate_bottom
        } else {
            stub $sx $drain_y $y
        }
        incr index
    }

    # buses out to the straps
    paint_rect m2 [expr {$first - 0.14}] [expr {$source_y - 0.15}] [expr {$source_strap + 0.25}] [expr {$source_y + 0.15}]
    paint_rect m2 [expr {$first - 0.14}] [expr {$drain_y - 0.15}] [expr {$drain_strap + 0.25}] [expr {$drain_y + 0.15}]
    via23 $source_strap $source_y
    via23 $drain_strap $drain_y
    return [list $rx $ry]
}

# a block of rows sharing one well; returns the y below its last row
proc block {fingers x top source_strap drain_strap {gate_strap {}}} {
    global row_fingers
    lassign [device pfet $::unit_width $::unit_length [expr {min($fingers, $row_fingers)}]] - - - - ring
    lassign $ring rx ry
    set pitch [expr {2 * $ry + 1.0}]
    set y [expr {$top - $ry - 0.2}]
    set first $y
    set half 0
    while {$fingers > 0} {
        set width [expr {min($fingers, $row_fingers)}]
        lassign [finger_row $width $x $y $source_strap $drain_strap $gate_strap] rx
        set half [expr {max($half, $rx)}]
        set last $y
        set fingers [expr {$fingers - $width}]
        set y [expr {$y - $pitch}]
    }
    paint_rect nwell [expr {$x - $half - 0.27}] [expr {$last - $ry - 0.27}] [expr {$x + $half + 0.27}] [expr {$first + $ry + 0.27}]
    return [expr {$y + $pitch - $ry - 0.6 - 1.6}]
}

# one leg from the top: its switch in a well on node, the upper devices in a well on
# leg, the lower devices in a well on mid
proc leg_column {units x bottom} {
    global unit_devices row_fingers
    set fingers [expr {$units * $unit_devices}]
    lassign [device pfet $::unit_width $::unit_length [expr {min($fingers, $row_fingers)}]] - - - - ring
    lassign $ring rx ry
    set pitch [expr {2 * $ry + 1.0}]
    set blocks [list $units $fingers $fingers]
    set nets {leg mid vss node leg_off}
    set top $bottom
    foreach count $blocks {
        set rows [expr {($count + $row_fingers - 1) / $row_fingers}]
        set top [expr {$top + ($rows - 1) * $pitch + 2 * $ry + 2.4}]
    }
    set straps {}
    set strap_x [expr {$x + $rx + 0.8}]
    foreach net $nets {
        dict set straps $net $strap_x
        set strap_x [expr {$strap_x + 0.9}]
    }
    set y $top
    dict with straps {
        set y [block $units $x $y $node $leg $leg_off]
        set y [block $fingers $x $y $leg $mid]
        set y [block $fingers $x $y $mid $vss]
    }
    return [list $straps [expr {$strap_x - 0.4}] $top]
}

set upper_tracks {node vss vdd leg mid clear nand leg_off clr_b vg vgd}
set lower_tracks {leg_en clear clr_b clr pbias vg vgd}
set global_nets {node vss vdd clr_b clr pbias vg}

proc track_key {net index} {
    if {$net in $::global_nets} {
        return $net
    }
    return $net$index
}

proc connect {side net index x {via via2}} {
    global connections
    lappend connections($side,[track_key $net $index]) [list $x $via]
}

proc track_y {side net} {
    global upper_y lower_y
    if {$side eq "upper"} {
        return [expr {$upper_y - 0.7 * [lsearch $::upper_tracks $net]}]
    }
    return [expr {$lower_y - 0.7 * [lsearch $::lower_tracks $net]}]
}

# a row of devices below the channel: drains and sources rise to the upper tracks,
# gates fall to the lower ones
proc control {devices index x y} {
    set previous {nfet vss}
    set wells {}
    foreach device $devices {
        lassign $device kind width length left right gate fingers body
        if {$fingers eq {}} {
            set fingers 1
        }
        if {$body eq {}} {
            set body [expr {$kind eq "nfet" ? "vss" : "vdd"}]
        }
        lassign [device $kind [expr {$width / $fingers}] $length $fingers] name stripes top bottom ring
        lassign $ring rx ry

        # n-wells on different nets need 1.27 um between them
        if {[list $kind $body] ne $previous} {
            set x [expr {$x + ($kind eq "pfet" && [lindex $previous 0] eq "pfet" ? 1.4 : 1.0)}]
            set previous [list $kind $body]
            set start_well 1
        }
        set xc [expr {$x + $rx + 0.3}]
        place $name $xc $y
        set count 0
        foreach stripe $stripes {
            set net [expr {$count % 2 ? $right : $left}]
            set sx [expr {$xc + $stripe}]
            paint_rect m1 [expr {$sx - 0.13}] [expr {$y - 0.16}] [expr {$sx + 0.13}] [expr {$y + 0.16}]
            square via1 $sx $y 0.13
            stub $sx $y [track_y upper $net] 0.19
            connect upper $net $index $sx
            incr count
        }
        set tx [expr {$xc - $rx}]
        tie $tx [expr {$y + $ry}]
        stub $tx [expr {$y + $ry}] [track_y upper $body] 0.19
        connect upper $body $index $tx
        if {$fingers == 1} {
            set gx [expr {$xc + [lindex $bottom 0 0]}]
            set gy [expr {$y + [lindex $bottom 0 1] - 0.05}]
            paint_rect m1 [expr {$gx - 0.16}] [expr {$gy - 0.16}] [expr {$gx + 0.16}] [expr {$gy + 0.165}]

            # the unused upper gate contact is too small for metal1 on its own
            foreach pad $top {
                set px [expr {$xc + [lindex $pad 0]}]
                set py [expr {$y + [lindex $pad 1]}]
                paint_rect m1 [expr {$px - 0.16}] [expr {$py - 0.115}] [expr {$px + 0.16}] [expr {$py + 0.21}]
            }
        } else {
            # gate contacts alternate top and bottom: two bars joined beyond the last stripe
            set last [expr {$xc + [lindex $stripes end]}]
            set gate_top [expr {$y + [lindex $top 0 1]}]
            set gate_bottom [expr {$y + [lindex $bottom 0 1]}]
            foreach row [list $gate_top $gate_bottom] pads [list $top $bottom] {
                set px [expr {$xc + [lindex [lsort -real -index 0 $pads] 0 0]}]
                paint_rect m1 [expr {$px - 0.16}] [expr {$row - 0.13}] [expr {$last + 0.62}] [expr {$row + 0.13}]
            }
            paint_rect m1 [expr {$last + 0.30}] [expr {$gate_bottom - 0.16}] [expr {$last + 0.62}] [expr {$gate_top + 0.13}]
            set gx [expr {$last + 0.46}]
            set gy $gate_bottom
        }
        square via1 $gx $gy 0.13
        stub $gx $gy [track_y lower $gate] 0.19
        connect lower $gate $index $gx
        if {$kind eq "pfet"} {
            set outline [list [expr {$xc - $rx - 0.27}] [expr {$y - $ry - 0.27}] [expr {$xc + $rx + 0.27}] [expr {$y + $ry + 0.27}]]
            if {$start_well} {
                lappend wells $outline
            } else {
                lassign [lindex $wells end] x1 y1 - y2
                lset wells end [list $x1 [expr {min($y1, [lindex $outline 1])}] [lindex $outline 2] [expr {max($y2, [lindex $outline 3])}]]
            }
            set start_well 0
        }
        set x [expr {$xc + $rx + 0.3}]
    }
    foreach well $wells {
        paint_rect nwell {*}$well
    }
    return $x
}

proc link {net index x} {
    set top [track_y upper $net]
    set bottom [track_y lower $net]
    stub $x $top $bottom 0.19
    paint_rect m2 [expr {$x - 0.14}] [expr {$top - 0.19}] [expr {$x + 0.14}] [expr {$top + 0.19}]
    connect upper $net $index $x
    connect lower $net $index $x
}

# control rows
set global [list \
    [list nfet $clear_width $clear_length node vss clr] \
    [list nfet $gate_width 0.15 clr_b vss clr] \
    [list nfet $diode_width $diode_length vg vgd vg $diode_fingers] \
    [list nfet $diode_width $diode_length vgd vss vgd $diode_fingers] \
    [list pfet $gate_pwidth 0.15 clr_b vdd clr] \
    [list pfet $rail_width $rail_length vg vdd pbias]]

proc leg_controls {index} {
    global clear_width clear_length gate_width gate_pwidth
    return [list \
        [list nfet $clear_width $clear_length leg vss clear] \
        [list nfet $clear_width $clear_length mid vss clear] \
        [list nfet $gate_width 0.15 clear nand leg_en] \
        [list nfet $gate_width 0.15 nand vss clr_b] \
        [list nfet $gate_width 0.15 leg_off vss leg_en] \
        [list pfet $gate_pwidth 0.15 clear vdd leg_en] \
        [list pfet $gate_pwidth 0.15 clear vdd clr_b] \
        [list pfet $gate_pwidth 0.15 leg_off vg leg_en 1 vg]]
}

# the channel opens to fit the tallest control device
set tallest 0.0
for {set index 0} {$index < [llength $leg_units]} {incr index} {
    foreach item [concat $global [leg_controls $index]] {
        lassign $item kind width length - - - fingers
        if {$fingers eq {}} {
            set fingers 1
        }
        lassign [device $kind [expr {$width / $fingers}] $length $fingers] - - - - ring
        set tallest [expr {max($tallest, [lindex $ring 1])}]
    }
}
set upper_y -0.6
set device_y [expr {[track_y upper clr_b] - 1.3 - $tallest}]
set lower_y [expr {$device_y - $tallest - 0.7}]

set right [control $global global 0.5 $device_y]
link clr_b global [expr {$right + 0.3}]
link vg global [expr {$right + 0.9}]
link vgd global [expr {$right + 1.5}]

# legs, each a column over its control row
set x 0.0
set global_width [expr {max(10.0, $right + 2.5)}]
set columns {}
set index 0
foreach units $leg_units {
    lassign [device pfet $unit_width $unit_length [expr {min($units * $unit_devices, $row_fingers)}]] - - - - ring
    set column_x [expr {$global_width + $x + [lindex $ring 0] + 0.6}]
    lassign [leg_column $units $column_x 0.0] straps right top
    lappend columns [list $straps $top]
    set control_right [control [leg_controls $index] $index [expr {$global_width + $x}] $device_y]
    link clear $index [expr {$control_right + 0.3}]
    set x [expr {max($right, $control_right + 1.0) - $global_width}]
    incr index
}

# straps down to the channel
set index 0
foreach column $columns {
    lassign $column straps top
    dict for {net strap_x} $straps {
        set y [track_y upper $net]
        paint_rect m4 [expr {$strap_x - 0.2}] [expr {$y - 0.2}] [expr {$strap_x + 0.2}] [expr {$top + 0.2}]
        connect upper $net $index $strap_x via3
    }
    incr index
}

# rail capacitor left of the first leg, 1.34 um above the channel's metal3: the bottom
# plate reaches the vss track through its own metal4 contact, the top plate the vg track
set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $rail_cap_side l $rail_cap_side nx 1 ny 1]
load $name
save $name
set chan [open $name.mag r]
set text [read $chan]
close $chan
load $cell
set layer {}
set plate {}
foreach line [split $text \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} {
        continue
    }
    if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
        set box [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 200.0}}]
        if {$layer eq "metal3"} {
            lappend plate {*}$box
        } elseif {$layer eq "mimcapcontact"} {
            set top_plate $box
        } elseif {$layer eq "via3"} {
            set bottom_contact $box
        }
    }
}
set plate_right [::tcl::mathfunc::max {*}[lmap {a b c d} $plate {set c}]]
set plate_bottom [::tcl::mathfunc::min {*}[lmap {a b c d} $plate {set b}]]
set cap_x [expr {$global_width - 1.0 - $plate_right}]
set cap_y [expr {1.0 - $plate_bottom}]
place $name $cap_x $cap_y

lassign $top_plate x1 y1 x2 y2
set top_x [expr {$cap_x + ($x1 + $x2) / 2}]
set top_y [expr {$cap_y + ($y1 + $y2) / 2}]
lassign $bottom_contact x1 y1 x2 y2
set bottom_x [expr {$cap_x + ($x1 + $x2) / 2}]
set bottom_y [expr {$cap_y + ($y1 + $y2) / 2}]
foreach {net strap_x strap_y} [list vg $top_x $top_y vss $bottom_x $bottom_y] {
    set y [track_y upper $net]
    paint_rect m4 [expr {$strap_x - 0.2}] [expr {$y - 0.2}] [expr {$strap_x + 0.2}] $strap_y
    connect upper $net global $strap_x via3
}

# tracks
foreach key [array names connections] {
    lassign [split $key ,] side name
    regexp {^([a-z_]+?)(global|[0-9]*)$} $name -> net
    set y [track_y $side $net]
    set points [lsort -real -index 0 $connections($key)]
    set start [expr {[lindex $points 0 0] - 0.3}]
    set end [expr {max([lindex $points end 0] + 0.3, $start + 0.9)}]
    paint_rect m3 $start [expr {$y - 0.17}] $end [expr {$y + 0.17}]
    foreach point $points {
        lassign $point x via
        square $via $x $y [expr {$via eq "via2" ? 0.14 : 0.16}]
    }
}

# ports on the tracks, in the order of the schematic
foreach port $ports {
    if {[regexp {^leg_en([0-9])$} $port -> index]} {
        set points [lsort -real -index 0 $connections(lower,leg_en$index)]
        set y [track_y lower leg_en]
    } elseif {$port in {clr pbias}} {
        set points [lsort -real -index 0 $connections(lower,$port)]
        set y [track_y lower $port]
    } else {
        set points [lsort -real -index 0 $connections(upper,$port)]
        set y [track_y upper $port]
    }
    set x [expr {[lindex $points 0 0] - 0.2}]
    box values [u [expr {$x - 0.05}]] [u [expr {$y - 0.05}]] [u [expr {$x + 0.05}]] [u [expr {$y + 0.05}]]
    label $port c metal3
    port make
}

select top cell
save $cell
gds write $cell
quit -noprompt

