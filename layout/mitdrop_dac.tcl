set unit_side 15.6
set switch_sizes {
    set_high {pfet 1.0 0.25}
    set_low {nfet 1.0 1.0}
    reset {nfet 1.0 1.0}
    conn_n {nfet 4 0.25}
    conn_p none
    share_n {nfet_lvt 2.0 1.0}
    share_p {pfet 16 0.25 1 5}
    logic_n {nfet 0.42 0.15}
    logic_p {pfet 0.84 0.15}
}
set finger_limit 2.0
set switch_contacts 20
set conn_p_body plate

set cell mitdrop_dac
set ports {vdd vss rst set bit share swap conn node}

snap internal
load $cell -silent

proc u {value} {
    return [expr {round($value * 200)}]
}

set dry 0

proc paint_rect {layer x1 y1 x2 y2} {
    if {$::dry} {
        return
    }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# the centre is snapped first, because edges rounded one by one can leave a via a
# grid step under its minimum size, and then the written GDS has no cut in it
proc square {layer x y half} {
    set x [expr {[u $x] / 200.0}]
    set y [expr {[u $y] / 200.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts are drawn at magic's minimum sizes, which already hold the cut's enclosure
proc via1 {x y} {
    square m1 $x $y 0.16
    square via1 $x $y 0.13
}

proc tie {x y} {
    square mcon $x $y 0.085
    via1 $x $y
}

proc stub {x from to {reach 0.16}} {
    if {$from < $to} {
        paint_rect m2 [expr {$x - 0.14}] [expr {$from - 0.16}] [expr {$x + 0.14}] [expr {$to + $reach}]
    } else {
        paint_rect m2 [expr {$x - 0.14}] [expr {$to - $reach}] [expr {$x + 0.14}] [expr {$from + 0.16}]
    }
}

# generator cells and their terminals, read back from the generator's own drawing
proc generated {device args} {
    global generated_cache
    set key "$device $args"
    if {[info exists generated_cache($key)]} {
        return $generated_cache($key)
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    load $name
    save $name
    set chan [open $name.mag r]
    set text [read $chan]
    close $chan
    set stripes {}
    set top {}
    set bottom {}
    set layer {}
    set cap {}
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
            } elseif {$layer eq "mimcap"} {
                lappend cap [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]
            }
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> lx ly rx ry]} {
            set ring [list [expr {$rx / 200.0}] [expr {$ry / 200.0}] [expr {$lx / 200.0}] [expr {$ly / 200.0}]]
        }
    }
    set generated_cache($key) [list $name [lsort -real $stripes] $top $bottom $ring $cap]
    load $::cell
    return $generated_cache($key)
}

# kinds are nfet, pfet, nfet_lvt and pfet_lvt; a switch takes contacts over part of its
# width only, which keeps its source and drain stripes, and so c1 and c2, apart
proc device {kind width length fingers {cover 100}} {
    regsub {^([np]fet)} $kind {\1_01v8} model
    lassign $cover diffusion via
    if {$via eq {}} {
        set via $diffusion
    }
    set contacts [list diffcov $diffusion viasrc $via viadrn $via]
    return [generated $model w $width l $length nf $fingers m 1 guard 1 {*}$contacts]
}

# fingers of at most finger_limit, on the 10 nm grid where a count allows it
proc fingers {width {count {}}} {
    if {$count ne {}} {
        return $count
    }
    set least [expr {int(ceil($width / $::finger_limit - 1e-6))}]
    for {set count $least} {$count < 2 * $least + 2} {incr count} {
        set each [expr {$width / $count * 100}]
        if {abs($each - round($each)) < 1e-6} {
            return $count
        }
    }
    return $least
}

proc place {name x y} {
    if {$::dry} {
        return
    }
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name child 0 0
}

proc place_flipped {name x y} {
    if {$::dry} {
        return
    }
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name h child 0 0
}

# capacitor array
set gap 2.4
set channel 4.8
set pitch [expr {$unit_side + $gap}]
lassign [generated cap_mim_m3_1 w $unit_side l $unit_side nx 1 ny 1] unit - - - - cap
set cap_x [expr {([::tcl::mathfunc::min {*}[lmap {a b c d} $cap {set a}]] + [::tcl::mathfunc::max {*}[lmap {a b c d} $cap {set c}]]) / 2}]

set array_y 40.0
proc unit_center {column row} {
    global pitch unit_side channel array_y
    set x [expr {($column - 2.5) * $pitch}]
    set half [expr {$channel / 2 + $unit_side / 2}]
    switch $row {
        0 {set y [expr {$array_y - $half - $pitch}]}
        1 {set y [expr {$array_y - $half}]}
        2 {set y [expr {$array_y + $half}]}
        3 {set y [expr {$array_y + $half + $pitch}]}
    }
    return [list $x $y]
}

# six by four units: c1 and c2 sit ABBA over BAAB in the middle two rows, ringed by
# dummies; units left of the centre are flipped, so that the bottom-plate contact
# that the generator draws on one side of a unit always faces outwards
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        lassign [unit_center $column $row] x y
        if {$column < 3} {
            place_flipped $unit [expr {$x + $cap_x}] $y
        } else {
            place $unit [expr {$x - $cap_x}] $y
        }
    }
}

# bottom plates: one metal3 sheet, down to the vss track of the switch row and as
# far beyond the top edge, so that the wires along both edges see the same sheet
set sheet_x [expr {2.5 * $pitch + $unit_side / 2 + 2.0}]
lassign [unit_center 0 3] - array_top
set array_top [expr {$array_top + $unit_side / 2}]
lassign [unit_center 0 0] - array_bottom
set array_bottom [expr {$array_bottom - $unit_side / 2}]
paint_rect m3 -$sheet_x 0.0 $sheet_x [expr {$array_top + $array_bottom}]

# dummies in pairs: a pair in a column gets a via3 to the sheet between its units,
# and a pair in a row reaches the bottom-plate contact of one of them
proc dummy_tie {x1 y1 x2 y2} {
    set xm [expr {($x1 + $x2) / 2}]
    set ym [expr {($y1 + $y2) / 2}]
    if {$x1 == $x2} {
        paint_rect m4 [expr {$xm - 0.5}] [expr {$y1 + 7}] [expr {$xm + 0.5}] [expr {$y2 - 7}]
        square via3 $xm $ym 0.16
    } else {
        paint_rect m4 [expr {$x1 + 7}] [expr {$ym - 0.5}] [expr {$x2 - 7}] [expr {$ym + 0.5}]
    }
}
foreach pair {{0 0 0 1} {0 2 0 3} {5 0 5 1} {5 2 5 3} {1 0 2 0} {3 0 4 0} {1 3 2 3} {3 3 4 3}} {
    lassign $pair c1 r1 c2 r2
    dummy_tie {*}[unit_center $c1 $r1] {*}[unit_center $c2 $r2]
}

# top plates: c1 takes its outer units from a track in the middle channel and its
# inner pair from below through the centre gap, c2 the same turned by half a turn
# about the array's centre; nothing of one crosses the other, and a vss shield
# runs between the two tracks
set track_offset 0.95
set exit_x [expr {2.5 * $pitch + $unit_side / 2 + 4.2}]
proc plate_route {sign} {
    global array_y array_top array_bottom track_offset channel exit_x pitch unit_side
    set track [expr {$array_y + $sign * $track_offset}]
    set near [expr {$array_y + $sign * ($channel / 2 + 0.295)}]
    set outer [expr {1.5 * $pitch}]

    # channel track, from the far outer unit to the side
    set end [expr {$sign * ($outer + 0.4)}]
    set start [expr {-$sign * ($exit_x + 0.4)}]
    paint_rect m4 [expr {min($start, $end)}] [expr {$track - 0.4}] [expr {max($start, $end)}] [expr {$track + 0.4}]
    foreach x [list -$outer $outer] {
        paint_rect m4 [expr {$x - 0.4}] [expr {min($track, $near)}] [expr {$x + 0.4}] [expr {max($track, $near)}]
    }

    # the track passes the other plate's inner units behind a vss guard
    set guard [expr {$array_y + $sign * ($track_offset + 0.95)}]
    set reach [expr {$pitch / 2 + $unit_side / 2 + 0.7}]
    paint_rect m4 -$reach [expr {$guard - 0.25}] $reach [expr {$guard + 0.25}]
    for {set x [expr {-$reach + 1.0}]} {$x < $reach - 0.5} {set x [expr {$x + 4.0}]} {
        square via3 $x $guard 0.16
    }

    # inner pair: a strap that overlaps both plates, then down the centre gap and
    # along the array's edge to the side
    set inner [expr {$array_y - $sign * ($channel / 2 + $unit_side / 2)}]
    paint_rect m4 -1.5 [expr {$inner - 6.0}] 1.5 [expr {$inner + 6.0}]
    if {$sign > 0} {
        set edge [expr {$array_bottom - 1.2}]
    } else {
        set edge [expr {$array_top + 1.2}]
    }
    paint_rect m4 -0.4 [expr {min($inner, $edge)}] 0.4 [expr {max($inner, $edge)}]
    paint_rect m4 [expr {min(0.0, -$sign * $exit_x) - 0.4}] [expr {$edge - 0.4}] [expr {max(0.0, -$sign * $exit_x) + 0.4}] [expr {$edge + 0.4}]
    return [list [expr {-$sign * $exit_x}] $track]
}

# switch row: device {kind width length left right gate body}, or {link net}; the
# first empty track keeps vdd 0.4 um from the bottom-plate sheet, which is wide
# metal3; c1 and c2 share the track nearest the devices, c1 left of the share switch
# and c2 right of it, and the switch reaches c2 below the devices
set upper_tracks {vss - vdd hib hi_n0 hi_n1 lo lo_p0 lo_p1 cnb cn_n0 cn setb swapb rstb rs shb sh - node plate}
set lower_tracks {plate - set bit swap swapb setb conn rst rstb share shb sh rs hib lo cn cnb}

proc track_row {net} {
    if {$net in {c1 c2}} {
        return plate
    }
    regsub {^(hi|lo|cn)[12]} $net {\1} net
    return $net
}

proc track_y {side net} {
    global upper_y lower_y upper_tracks lower_tracks
    if {$side eq "upper"} {
        set index [lsearch $upper_tracks [track_row $net]]
        set base $upper_y
    } else {
        set index [lsearch $lower_tracks [track_row $net]]
        set base $lower_y
    }
    if {$index < 0} {
        error "no $side track for $net"
    }
    return [expr {$base - 0.7 * $index}]
}

proc connect {side net x {via via2}} {
    global connections
    if {$::dry} {
        return
    }
    lappend connections($side,$net) [list $x $via]
}

proc link {net x} {
    set top [track_y upper $net]
    set bottom [track_y lower $net]
    stub $x $top $bottom 0.19
    paint_rect m2 [expr {$x - 0.14}] [expr {$top - 0.19}] [expr {$x + 0.14}] [expr {$top + 0.19}]
    connect upper $net $x
    connect lower $net $x
}

# a role sized {none} is left out
proc size {role} {
    return [dict get $::switch_sizes $role]
}

proc drawn {devices} {
    return [lsearch -all -inline -not -index 0 $devices none]
}

# a fourth field in the table fixes the number of fingers, and a fifth shortens the
# metal1 over the contacts, which faces the other plate's stripe
proc plate_switch {role left right gate body} {
    lassign [size $role] kind width length count via
    if {$kind eq "none"} {
        return none
    }
    return [list $kind $width $length $left $right $gate $body 0 [list $::switch_contacts $via] $count]
}

# one capacitor's decode and switches, outermost first; swap picks its role
proc half {k} {
    if {$k == 1} {
        lassign {swapb swap} first second
    } else {
        lassign {swap swapb} first second
    }
    set c c$k
    set hib hi${k}b
    set lo lo$k
    set cn cn$k
    set cnb cn${k}b
    lassign [size logic_n] - wn
    lassign [size logic_p] - wp
    return [drawn [list \
        [plate_switch reset $c vss rs vss] \
        [plate_switch set_low $c vss $lo vss] \
        [plate_switch conn_n $c node $cn vss] \
        [plate_switch set_high $c vdd $hib vdd] \
        [plate_switch conn_p node $c $cnb [expr {$::conn_p_body eq "plate" ? $c : "vdd"}]] \
        [list pfet $wp 0.15 $hib vdd set vdd] \
        [list pfet $wp 0.15 vdd $hib bit vdd] \
        [list pfet $wp 0.15 $hib vdd $first vdd] \
        [list link $hib] \
        [list pfet $wp 0.15 vdd ${lo}_p0 setb vdd] \
        [list pfet $wp 0.15 ${lo}_p0 ${lo}_p1 bit vdd] \
        [list pfet $wp 0.15 ${lo}_p1 $lo $second vdd] \
        [list pfet $wp 0.15 $cnb vdd conn vdd] \
        [list pfet $wp 0.15 vdd $cnb $second vdd] \
        [list pfet $wp 0.15 $cn vdd $cnb vdd] \
        [list nfet $wn 0.15 $cn vss $cnb vss] \
        [list link $cnb] \
        [list link $cn] \
        [list nfet $wn 0.15 $cnb ${cn}_n0 conn vss] \
        [list nfet $wn 0.15 ${cn}_n0 vss $second vss] \
        [list nfet $wn 0.15 $lo vss setb vss] \
        [list nfet $wn 0.15 vss $lo bit vss] \
        [list nfet $wn 0.15 $lo vss $second vss] \
        [list link $lo] \
        [list nfet $wn 0.15 $hib ${hib}_n0 set vss] \
        [list nfet $wn 0.15 ${hib}_n0 ${hib}_n1 bit vss] \
        [list nfet $wn 0.15 ${hib}_n1 vss $first vss]]]
}

# the right half is the mirror image of the left one
proc mirrored {devices} {
    set result {}
    foreach device [lreverse $devices] {
        if {[lindex $device 0] eq "link"} {
            lappend result $device
        } else {
            lassign $device kind width length left right gate body - cover count
            lappend result [list $kind $width $length $right $left $gate $body 1 $cover $count]
        }
    }
    return $result
}

# shared inverters on both sides of the share switch, which sits at the row's centre
proc shared {} {
    lassign [size logic_n] - wn
    lassign [size logic_p] - wp
    set devices {}
    foreach {input output} {set setb swap swapb rst rstb} {
        lappend devices [list nfet $wn 0.15 $output vss $input vss]
    }
    foreach {input output} {set setb swap swapb rst rstb} {
        lappend devices [list pfet $wp 0.15 $output vdd $input vdd]
    }
    lappend devices {link setb} {link swapb} {link rstb}
    lappend devices [plate_switch share_n c1 c2 sh vss]
    lappend devices [plate_switch share_p c1 c2 shb vdd]
    lappend devices {link c2} {shield vss} {link rs} {link shb} {link sh}
    foreach {input output} {rstb rs share shb shb sh} {
        lappend devices [list pfet $wp 0.15 vdd $output $input vdd]
    }
    foreach {input output} {rstb rs share shb shb sh} {
        lappend devices [list nfet $wn 0.15 vss $output $input vss]
    }
    return $devices
}

# hi1_n0 and the like keep their own names; the track of hi1b_n0 is hi_n0
proc fix_names {devices} {
    set result {}
    foreach device $devices {
        set fixed {}
        foreach field $device {
            regsub {^hi([12])b_(n[01])$} $field {hi\1_\2} field
            lappend fixed $field
        }
        lappend result $fixed
    }
    return $result
}

# devices in a row: drains and sources rise to the upper tracks, gates fall to the
# lower ones; a pfet whose body is not vdd gets a well of its own
proc row {devices x y} {
    global finger_limit
    set previous {nfet vss}
    set wells {}
    set well {}
    foreach device $devices {
        if {[lindex $device 0] eq "link"} {
            set x [expr {$x + 0.3}]
            link [lindex $device 1] $x
            set x [expr {$x + 0.3}]
            continue
        }

        # the c2 link runs the height of the row; a grounded line beside it keeps the
        # reset link off it and gives c2 the load that c1 sees from its own track
        if {[lindex $device 0] eq "shield"} {
            set x [expr {$x + 0.3}]
            set top [track_y upper [lindex $device 1]]
            stub $x $top [track_y lower c2] 0.19
            paint_rect m2 [expr {$x - 0.14}] [expr {$top - 0.19}] [expr {$x + 0.14}] [expr {$top + 0.19}]
            connect upper [lindex $device 1] $x
            set x [expr {$x + 0.3}]
            continue
        }
        lassign $device kind width length left right gate body flip cover count
        if {$cover eq {}} {
            set cover 100
        }
        set d [expr {$flip eq "1" ? -1 : 1}]
        set fingers [fingers $width $count]
        lassign [device $kind [expr {$width / $fingers}] $length $fingers $cover] name stripes top bottom ring
        lassign $ring rx ry
        if {[list $kind $body] ne $previous} {
            if {$well ne {}} {
                lappend wells $well
                set well {}
            }
            set family [string range $kind 0 3]
            set x [expr {$x + ($family eq [string range [lindex $previous 0] 0 3] ? 1.4 : 1.0)}]
            set previous [list $kind $body]
        }
        set xc [expr {$x + $rx + 0.3}]
        if {$d < 0} {
            place_flipped $name $xc $y
            set stripes [lreverse $stripes]
        } else {
            place $name $xc $y
        }
        set share [expr {$left eq "c1" && $right eq "c2"}]
        if {$share} {
            lappend ::share_x $xc
        }
        set count 0
        foreach stripe $stripes {
            set net [expr {$count % 2 ? $right : $left}]
            set sx [expr {$xc + $d * $stripe}]
            if {$share && $net eq "c2"} {
                # the share switch's c2 side leaves downwards, away from c1; a single
                # finger first steps aside from its gate contact
                if {$fingers == 1} {
                    paint_rect m1 [expr {$sx - 0.13}] [expr {$y - 0.16}] [expr {$sx + 0.76}] [expr {$y + 0.16}]
                    set sx [expr {$sx + 0.6}]
                } else {
                    paint_rect m1 [expr {$sx - 0.13}] [expr {$y - 0.16}] [expr {$sx + 0.13}] [expr {$y + 0.16}]
                }
                square via1 $sx $y 0.13
                stub $sx $y [track_y lower $net] 0.19
                connect lower $net $sx
            } else {
                paint_rect m1 [expr {$sx - 0.13}] [expr {$y - 0.16}] [expr {$sx + 0.13}] [expr {$y + 0.16}]
                square via1 $sx $y 0.13
                stub $sx $y [track_y upper $net] 0.19
                connect upper $net $sx
            }
            incr count
        }
        set tx [expr {$xc - $d * $rx}]
        tie $tx [expr {$y + $ry}]
        stub $tx [expr {$y + $ry}] [track_y upper $body] 0.19
        connect upper $body $tx
        if {$fingers == 1} {
            set gx [expr {$xc + $d * [lindex $bottom 0 0]}]
            set gy [expr {$y + [lindex $bottom 0 1] - 0.05}]
            paint_rect m1 [expr {$gx - 0.16}] [expr {$gy - 0.16}] [expr {$gx + 0.16}] [expr {$gy + 0.165}]

            # the unused upper gate contact is too small for metal1 on its own
            foreach pad $top {
                set px [expr {$xc + $d * [lindex $pad 0]}]
                set py [expr {$y + [lindex $pad 1]}]
                paint_rect m1 [expr {$px - 0.16}] [expr {$py - 0.115}] [expr {$px + 0.16}] [expr {$py + 0.21}]
            }
        } else {
            set last [expr {$xc + $d * [lindex [lsort -real $stripes] end]}]
            set gate_top [expr {$y + [lindex $top 0 1]}]
            set gate_bottom [expr {$y + [lindex $bottom 0 1]}]
            foreach level [list $gate_top $gate_bottom] pads [list $top $bottom] {
                set px [expr {$xc + $d * [lindex [lsort -real -index 0 $pads] 0 0]}]
                set far [expr {$last + $d * 0.62}]
                paint_rect m1 [expr {min($px - $d * 0.16, $far)}] [expr {$level - 0.13}] [expr {max($px - $d * 0.16, $far)}] [expr {$level + 0.13}]
            }
            set near [expr {$last + $d * 0.30}]
            set far [expr {$last + $d * 0.62}]
            paint_rect m1 [expr {min($near, $far)}] [expr {$gate_bottom - 0.16}] [expr {max($near, $far)}] [expr {$gate_top + 0.13}]
            set gx [expr {$last + $d * 0.46}]
            set gy $gate_bottom
        }
        square via1 $gx $gy 0.13
        stub $gx $gy [track_y lower $gate] 0.19
        connect lower $gate $gx
        if {[string match pfet* $kind]} {
            set box [list [expr {$xc - $rx - 0.27}] [expr {$y - $ry - 0.27}] [expr {$xc + $rx + 0.27}] [expr {$y + $ry + 0.27}]]
            if {$well eq {}} {
                set well $box
            } else {
                set well [list [lindex $well 0] [expr {min([lindex $well 1], [lindex $box 1])}] [lindex $box 2] [expr {max([lindex $well 3], [lindex $box 3])}]]
            }
        }
        set x [expr {$xc + $rx + ($share ? 1.1 : 0.3)}]
    }
    if {$well ne {}} {
        lappend wells $well
    }
    foreach well $wells {
        paint_rect nwell {*}$well
    }
    return $x
}

set left [fix_names [half 1]]
set devices [concat $left [fix_names [shared]] [mirrored [fix_names [half 2]]]]

# the channel opens to fit the tallest device
set tallest 0.0
foreach item $devices {
    if {[lindex $item 0] in {link shield}} {
        continue
    }
    lassign $item kind width length - - - - - cover count
    if {$cover eq {}} {
        set cover 100
    }
    set fingers [fingers $width $count]
    lassign [device $kind [expr {$width / $fingers}] $length $fingers $cover] - - - - ring
    set tallest [expr {max($tallest, [lindex $ring 1])}]
}
set upper_y 0.0
set device_y [expr {[track_y upper [lindex $upper_tracks end]] - 1.3 - $tallest}]
set lower_y [expr {$device_y - $tallest - 0.7}]

# a dry run finds the share switch, so that the row can be centred on it
set dry 1
set share_x {}
set right [row $devices 0.0 $device_y]
set start [expr {-([lindex $share_x 0] + [lindex $share_x 1]) / 2}]
set dry 0
row $devices $start $device_y

# the drops land beyond both ends of the row, clear of its tracks
set exit_x [expr {max($exit_x, -$start + 2.0, $right + $start + 2.0)}]

set drops [list [plate_route 1] [plate_route -1]]

# shield, tied down to the sheet
paint_rect m4 [expr {-$exit_x + 1.0}] [expr {$array_y - 0.25}] [expr {$exit_x - 1.0}] [expr {$array_y + 0.25}]
for {set x [expr {-$sheet_x + 1.0}]} {$x < $sheet_x - 0.5} {set x [expr {$x + 4.0}]} {
    square via3 $x $array_y 0.16
}

# drops to the row, both from the top edge of the array so that they are equal
foreach drop $drops net {c1 c2} {
    lassign $drop x y
    set bottom [track_y upper $net]
    paint_rect m4 [expr {$x - 0.4}] [expr {$bottom - 0.3}] [expr {$x + 0.4}] [expr {$array_top + 1.6}]
    connect upper $net $x via3
}

# tracks
foreach key [array names connections] {
    lassign [split $key ,] side net
    set y [track_y $side $net]
    set points [lsort -real -index 0 $connections($key)]
    paint_rect m3 [expr {[lindex $points 0 0] - 0.3}] [expr {$y - 0.17}] [expr {[lindex $points end 0] + 0.3}] [expr {$y + 0.17}]
    foreach point $points {
        lassign $point x via
        if {$via eq "via3"} {
            square via3 $x $y 0.16
        } else {
            square $via $x $y 0.14
        }
    }
}

# ports on the tracks
foreach port $ports {
    set side [expr {$port in {vdd vss node} ? "upper" : "lower"}]
    set points [lsort -real -index 0 $connections($side,$port)]
    set y [track_y $side $port]
    set x [expr {[lindex $points 0 0] - 0.2}]
    box values [u [expr {$x - 0.05}]] [u [expr {$y - 0.05}]] [u [expr {$x + 0.05}]] [u [expr {$y + 0.05}]]
    label $port c metal3
    port make
}

select top cell
save $cell
gds write $cell
quit -noprompt
