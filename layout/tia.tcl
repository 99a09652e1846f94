# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tia.tcl
# run from the output folder; writes tia_bias and tia (.mag and .gds) and the device cells there

snap internal
drc off
set here [file dirname [info script]]

proc u {microns} { return [expr {round($microns * 200.0)}] }
proc um {units} { return [expr {$units / 200.0}] }

proc draw {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# via1 centred on a point, the metals stretched along the wire
proc via1 {x y {dir v}} {
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "v"} {
        draw m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        draw m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        draw m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        draw m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    draw m2 [expr {$x - 0.185}] [expr {$y - 0.19}] [expr {$x + 0.185}] [expr {$y + 0.19}]
    draw m3 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    draw via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw m3 [expr {$x - 0.22}] [expr {$y - 0.19}] [expr {$x + 0.22}] [expr {$y + 0.19}]
    draw m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# rectangles of the given layers in a generated cell, moved to where the instance sits
proc cell_rects {inst layers {turned 0}} {
    select cell $inst
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    set placed [select bbox]
    select clear
    writeall force $def
    set file [open $def.mag]
    set section ""
    set found {}
    set xs {}
    set ys {}
    set scale 2
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} { set scale [expr {2 * $up / $down}] }
        if {[regexp {^<< (\w+) >>} $line -> section]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        lassign [lmap v [list $x1 $y1 $x2 $y2] { expr {$v * $scale} }] x1 y1 x2 y2
        if {$section in {checkpaint properties}} continue
        if {$turned} { lassign [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] x1 y1 x2 y2 }
        lappend xs $x1 $x2
        lappend ys $y1 $y2
        if {$section in $layers} { lappend found [list $section $x1 $y1 $x2 $y2] }
    }
    close $file
    set dx [expr {[lindex $placed 0] - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {[lindex $placed 1] - [tcl::mathfunc::min {*}$ys]}]
    set moved {}
    foreach r $found {
        lassign $r layer x1 y1 x2 y2
        lappend moved [list $layer [um [expr {$x1 + $dx}]] [um [expr {$y1 + $dy}]] \
            [um [expr {$x2 + $dx}]] [um [expr {$y2 + $dy}]]]
    }
    return [list $moved [lmap v $placed {um $v}]]
}

# sizes and nets come from the schematic
proc read_deck {path} {
    set file [open $path]
    set cells [dict create]
    set cell ""
    foreach line [split [read $file] "\n"] {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {[lindex $words 0] eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell ports [lrange $words 2 end]
            dict set cells $cell instances {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string match x* [lindex $words 0]]} {
            set nodes {}
            set params [dict create m 1]
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set params $key $value } else { lappend nodes $word }
            }
            set instances [dict get $cells $cell instances]
            lappend instances [list [lindex $words 0] [lindex $nodes end] [lrange $nodes 0 end-1] $params]
            dict set cells $cell instances $instances
        }
    }
    close $file
    return $cells
}

# kit devices of a cell; a subcircuit's devices and inner nets take its instance name in front
proc flatten {cells cell {prefix ""} {nets {}}} {
    set found {}
    foreach instance [dict get $cells $cell instances] {
        lassign $instance name model nodes params
        set nodes [lmap node $nodes { expr {[dict exists $nets $node] ? [dict get $nets $node] : "$prefix$node"} }]
        if {[dict exists $cells $model]} {
            set inner [dict create]
            foreach port [dict get $cells $model ports] node $nodes { dict set inner $port $node }
            lappend found {*}[flatten $cells $model "$prefix${name}_" $inner]
        } else {
            lappend found [list $prefix$name $model $nodes $params]
        }
    }
    return $found
}

# m of a transistor is drawn as fingers
proc sort_devices {found} {
    set sorted [dict create transistors {} resistors {} capacitors {} cells {}]
    foreach device $found {
        lassign $device name model nodes params
        if {[regexp {^sky130_fd_pr__([np]fet\w+)$} $model -> kind]} {
            lassign $nodes drain gate source
            dict set sorted transistors $name [list $kind [dict get $params w] [dict get $params l] \
                [dict get $params m] $gate $source $drain]
        } elseif {[regexp {^sky130_fd_pr__(res_\w+)$} $model -> kind]} {
            set kind ${kind}_[string map {. p} [format %.2f [dict get $params w]]]
            dict set sorted resistors $name [list $kind [dict get $params l] [dict get $params m] {*}[lrange $nodes 0 1]]
        } elseif {[regexp {^sky130_fd_pr__(cap_\w+)$} $model -> kind]} {
            dict set sorted capacitors $name [list $kind [dict get $params w] [dict get $params l] {*}$nodes]
        } else {
            dict set sorted cells $name [list $model $nodes]
        }
    }
    return $sorted
}

# floorplan of both cells, y upwards: vdd rail in the well strip, vss rail
# over its substrate taps, the device row, the routing channel, the resistors.
# both rails lie under the row, so no strap from the row to the channel
# crosses a rail, and every source reaches its rail downwards. tia_bias is
# placed upside down under the tia, and the two share the vdd rail and its strip.
# the kit gives no electromigration rule; wires carrying the bias are sized
# for 0.65 mA/um on metal 1 and 2 and 1.5 mA/um on metal 3, the estimates
# published for this metal stack, at the 3.7 mA that the tia and its loop
# draw at ffhot (0.9 mA of it in tia_bias). at ffhot the drain columns of
# xmn1 and of a replica's nfet carry up to 0.68 mA/um of their straps, which
# the finger counts of the schematic set
set vdd_width 5.7
set left_keep 5.0
set gap 1.3

proc floorplan {base vss_width} {
    global vdd_width strip vdd_rail well_top vss_rail row_y
    set strip $base
    set vdd_rail [list [expr {$base + 0.3}] [expr {$base + 0.3 + $vdd_width}]]
    set well_top [expr {$base + $vdd_width + 0.6}]
    set vss_rail [list [expr {$well_top + 0.5}] [expr {$well_top + 0.5 + $vss_width}]]
    set row_y [expr {[lindex $vss_rail 1] + 1.0}]
}

# left of the first device: the lines that the tia draws down to tia_bias's
# pins, tia_bias's own vdd line, the tia's input drop and the tia's strap
# between the two vss rails
set line_x [dict create vcn 0.45 vcp 1.05 vdd 1.75 in 2.6]
set vss_join {2.3 3.8}

# row from left to right; a gap keeps its x for a drop through the row
proc place_row {order gaps keep_outs} {
    global transistors row_y left_keep gap split placed gap_x row_right row_top
    set x $left_keep
    set placed {}
    set gap_x [dict create]
    foreach name $order {
        if {[dict exists $gaps $name]} {
            dict set gap_x $name [expr {$x - 0.3}]
            set x [expr {$x + [dict get $gaps $name]}]
            continue
        }
        lassign [dict get $transistors $name] kind w l nf gate even odd
        set width_guess [expr {$nf * 0.7 + 1.8}]
        foreach zone $keep_outs {
            if {$x + $width_guess > [lindex $zone 0] && $x < [lindex $zone 1]} { set x [lindex $zone 1] }
        }
        box values [u $x] [u $row_y] [u $x] [u $row_y]

        # gate contacts above the fingers, towards the channel; the generator
        # still alternates them where two would not fit side by side
        magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 0 botc 0
        set geometry [cell_rects $name {ndiffc pdiffc polycont}]
        lappend placed [list $name $kind $gate $even $odd {*}$geometry]
        set x [expr {[lindex $geometry 1 2] + $gap}]
        if {$name in $split} { set x [expr {$x + 0.4}] }
        select clear
    }
    set row_right $x

    # the devices hang from one top line, so that every strap up to the
    # channel is as short as the tallest device allows
    set row_top 0
    foreach device $placed { set row_top [expr {max($row_top, [lindex $device 6 3])}] }
    set hung {}
    foreach device $placed {
        lassign $device name kind gate even odd rects bbox
        select cell $name
        move to [u [lindex $bbox 0]] [u [expr {$row_top - [lindex $bbox 3] + [lindex $bbox 1]}]]
        select clear
        lappend hung [list $name $kind $gate $even $odd {*}[cell_rects $name {ndiffc pdiffc polycont}]]
    }
    set placed $hung
    if {[llength $placed] != [dict size $transistors]} {
        error "tia.tcl: the schematic holds [dict size $transistors] transistors, the row [llength $placed]"
    }
}

# channel tracks from the bottom, level by level; nets that share a level
# must lie apart along it
proc channel {levels bottom} {
    global track_y track_width track_ends bias_ends
    set track_y [dict create]
    set track_ends [dict create]
    set bias_ends [dict create]
    set y $bottom
    foreach level $levels {
        set half 0.24
        foreach net $level {
            if {![dict exists $track_width $net]} { dict set track_width $net 0.48 }
            set half [expr {max($half, [dict get $track_width $net] / 2.0)}]
        }
        foreach net $level { dict set track_y $net [expr {$y + $half}] }
        set y [expr {$y + 2 * $half + 0.48}]
    }
    return [expr {[tcl::mathfunc::max {*}[dict values $track_y]] + 0.9}]
}

# each net's track runs between the straps that reach it
proc reach {net x {ends track_ends}} {
    upvar #0 $ends found
    if {[dict exists $found $net]} {
        lassign [dict get $found $net] low high
        dict set found $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set found $net [list $x $x]
    }
}

# where a strap lands on a rail: near the edge towards the row, so that the
# straps of the two cells meet the shared vdd rail from its two sides apart
proc rail_end {net reach} {
    global vss_rail vdd_rail
    lassign [expr {$net eq "vss" ? $vss_rail : $vdd_rail}] low high
    return [expr {max(($low + $high) / 2.0, $high - 0.5 - $reach)}]
}

# a strap runs on metal2 from y to the rail or the track of its net, width
# wide, and lands on as many cuts as the rail or track gives it; a track
# widens between the straps that carry a stage's current along it
proc strap {net x y {wide 0.26} {widens 0}} {
    global track_y track_width
    set half [expr {$wide / 2.0}]
    if {$net in {vss vdd}} {
        set reach [expr {$wide > 0.3 ? 1.0 : 0.0}]
        set end [rail_end $net $reach]
        draw via1 [expr {$x - 0.13}] [expr {$end - 0.13 - $reach}] [expr {$x + 0.13}] [expr {$end + 0.13 + $reach}]
        draw m1 [expr {$x - 0.13}] [expr {$end - 0.18 - $reach}] [expr {$x + 0.13}] [expr {$end + 0.18 + $reach}]
        set low [expr {$end - 0.18 - $reach}]
        set high [expr {$end + 0.18 + $reach}]
    } else {
        set end [dict get $track_y $net]
        set cut [expr {max(0.14, ([dict get $track_width $net] - 0.2) / 2.0)}]
        set side [expr {max(0.14, $half - 0.03)}]
        draw via2 [expr {$x - $side}] [expr {$end - $cut}] [expr {$x + $side}] [expr {$end + $cut}]
        draw m3 [expr {$x - $side - 0.05}] [expr {$end - $cut - 0.025}] [expr {$x + $side + 0.05}] [expr {$end + $cut + 0.025}]
        set low [expr {$end - $cut - 0.05}]
        set high [expr {$end + $cut + 0.05}]
        set half [expr {max($half, $side)}]
        reach $net $x
        if {$widens} { reach $net $x bias_ends }
    }
    draw m2 [expr {$x - $half}] [expr {min($y, $low)}] [expr {$x + $half}] [expr {max($y, $high)}]
}

proc wire_row {} {
    global placed split local local_ends widened row_y
    set local_ends [dict create]
    foreach device $placed {
        lassign $device name kind gate even odd rects bbox
        set columns {}
        set contacts {}
        foreach r $rects {
            lassign $r layer x1 y1 x2 y2
            if {$layer eq "polycont"} { lappend contacts [lrange $r 1 4] } else { lappend columns [lrange $r 1 4] }
        }
        set columns [lsort -real -index 0 $columns]
        set centre_y [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]

        # gate bars over the contacts above and below the fingers, joined at the left
        set strap_x [expr {([lindex $columns 0 0] + [lindex $columns 0 2]) / 2.0 - 0.6}]
        set bar_low {}
        set bar_high {}
        foreach side {below above} {
            set row [lmap c $contacts {
                expr {(([lindex $c 1] + [lindex $c 3]) / 2.0 > $centre_y) == ($side eq "above") ? $c : [continue]}
            }]
            if {$row eq ""} continue
            set y1 [expr {[lindex $row 0 1] - 0.03}]
            set y2 [expr {[lindex $row 0 3] + 0.03}]
            set x2 [expr {[tcl::mathfunc::max {*}[lmap c $row {lindex $c 2}]] + 0.06}]
            draw m1 [expr {$strap_x - 0.13}] $y1 $x2 $y2
            if {$bar_low eq ""} { set bar_low $y1 }
            set bar_high $y2
        }

        set via_y [expr {$bar_high - 0.115}]
        draw m1 [expr {$strap_x - 0.13}] $bar_low [expr {$strap_x + 0.13}] $bar_high
        via1 $strap_x $via_y h
        strap $gate $strap_x $via_y

        # source and drain columns, even and odd; in a switch both are signal
        # lines, so the net of the last column joins on a bar under the device and
        # rises once beside it, away from the other. the series node of a starved
        # load joins its neighbour on a metal 1 bar under both and takes no track
        set split_here [expr {$name in $split}]
        set bar_y [expr {[lindex $bbox 1] - 0.45}]

        # the amplifier stages carry their bias in every column, so each column
        # takes vias along its length and a strap as wide as the finger pitch allows
        set bias [expr {!$split_here && [string match *lvt $kind]}]
        set pitch [expr {([lindex $columns 1 0] + [lindex $columns 1 2] - [lindex $columns 0 0] - [lindex $columns 0 2]) / 2.0}]
        set wide [expr {min([string match n* $kind] ? 0.34 : 0.5, floor(($pitch - 0.14) * 100) / 100.0)}]
        set index 0
        foreach c $columns {
            lassign $c x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set net [expr {$index % 2 == 0 ? $even : $odd}]
            if {$bias} {
                set low [expr {$y1 - 0.01}]
                set high [expr {$y2 + 0.01}]
                draw via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
                draw m1 [expr {$x - 0.13}] [expr {$low - 0.05}] [expr {$x + 0.13}] [expr {$high + 0.05}]
                if {$net in $local} {
                    set local_bar [expr {$row_y - 0.45}]
                    draw m2 [expr {$x - $wide / 2.0}] $local_bar [expr {$x + $wide / 2.0}] [expr {$high + 0.05}]
                    via1 $x $local_bar
                    reach $net $x local_ends
                } else {
                    strap $net $x [expr {$net in {vdd vss} ? $high + 0.05 : $low - 0.05}] $wide [expr {$name in $widened}]
                }
            } elseif {$net in {vdd vss}} {
                via1 $x [expr {$y1 - 0.06 + 0.18}]
                strap $net $x [expr {$y1 - 0.06 + 0.18}]
            } elseif {$split_here && $index % 2 == ([llength $columns] - 1) % 2} {
                via1 $x [expr {$y1 - 0.06 + 0.18}]
                draw m2 [expr {$x - 0.13}] [expr {$bar_y - 0.13}] [expr {$x + 0.13}] [expr {$y1 - 0.06 + 0.18}]
            } else {
                via1 $x [expr {$y2 + 0.06 - 0.18}]
                strap $net $x [expr {$y2 + 0.06 - 0.18}]
            }
            incr index
        }
        if {$split_here} {
            set first_x [expr {([lindex $columns 0 0] + [lindex $columns 0 2]) / 2.0}]
            set rise_x [expr {([lindex $columns end 0] + [lindex $columns end 2]) / 2.0 + 0.6}]
            draw m2 [expr {$first_x - 0.13}] [expr {$bar_y - 0.13}] [expr {$rise_x + 0.13}] [expr {$bar_y + 0.13}]
            strap [expr {[llength $columns] % 2 ? $even : $odd}] $rise_x $bar_y
        }
    }
    set y [expr {$row_y - 0.45}]
    dict for {net ends} $local_ends {
        draw m1 [expr {[lindex $ends 0] - 0.13}] [expr {$y - 0.13}] [expr {[lindex $ends 1] + 0.13}] [expr {$y + 0.13}]
    }
}

# tracks carried to a block edge end there in a pin
proc draw_tracks {edges} {
    global track_ends bias_ends track_y track_width block_left block_right
    set levels [dict create]
    dict for {net ends} $track_ends {
        lassign $ends low high
        if {[dict exists $edges $net]} {
            if {[dict get $edges $net] eq "left"} { set low $block_left } else { set high $block_right }
        }
        set y [dict get $track_y $net]
        draw m3 [expr {$low - 0.24}] [expr {$y - 0.24}] [expr {$high + 0.24}] [expr {$y + 0.24}]
        if {[dict exists $bias_ends $net] && [dict get $track_width $net] > 0.48} {
            lassign [dict get $bias_ends $net] low high
            set half [expr {[dict get $track_width $net] / 2.0}]
            draw m3 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
        }
        dict lappend levels $y [list $low $high $net]
    }
    dict for {y spans} $levels {
        set spans [lsort -real -index 0 $spans]
        foreach left [lrange $spans 0 end-1] right [lrange $spans 1 end] {
            if {[lindex $left 1] + 1.0 > [lindex $right 0]} {
                error "tia.tcl: tracks [lindex $left 2] and [lindex $right 2] overlap on one level"
            }
        }
    }
}

# resistors lie along x; a placement returns the heads as centre x, centre y, left and right end
proc heads {inst} {
    set found [lindex [cell_rects $inst {xpolycontact} 1] 0]
    set result {}
    foreach r $found {
        lassign $r layer x1 y1 x2 y2
        lappend result [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $x2]
    }
    return [lsort -real -index 1 [lsort -real -index 0 $result]]
}

proc place_resistors {inst kind length count x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$kind $inst l $length nx $count guard 0
    select cell $inst
    rotate 90
    select clear
    return [heads $inst]
}

proc remove {inst} {
    select cell $inst
    delete
}

# rails with their taps
proc tap_strip {diff contact x1 x2 y} {
    draw $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    draw $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    draw li [expr {$x1 + 0.12}] [expr {$y - 0.17}] [expr {$x2 - 0.12}] [expr {$y + 0.17}]
    draw mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# the well taps start at well_from, so that the tia leaves the stretch of the
# shared strip where tia_bias has its own
proc rails {well_from} {
    global strip vdd_rail vss_rail well_top placed block_left block_right
    lassign $vdd_rail y1 y2
    draw nwell $block_left $strip $block_right $well_top
    if {$block_right - 0.4 > $well_from + 1.0} {
        tap_strip nsd nsc $well_from [expr {$block_right - 0.4}] [expr {($y1 + $y2) / 2.0}]
    }
    draw m1 $block_left $y1 $block_right $y2

    # wells of the p devices reach down through the vss rail to the strip, and the
    # substrate taps under the vss rail stop short of them
    lassign $vss_rail y1 y2
    set tap_from [expr {$block_left + 0.4}]
    foreach device $placed {
        lassign $device name kind gate even odd rects bbox
        if {![string match pfet* $kind]} continue
        draw nwell [lindex $bbox 0] $strip [lindex $bbox 2] [lindex $bbox 3]
        if {[lindex $bbox 0] - 0.6 > $tap_from + 1.0} {
            tap_strip psd psc $tap_from [expr {[lindex $bbox 0] - 0.6}] [expr {($y1 + $y2) / 2.0}]
        }
        set tap_from [expr {max($tap_from, [lindex $bbox 2] + 0.6)}]
    }
    if {$block_right - 0.4 > $tap_from + 1.0} {
        tap_strip psd psc $tap_from [expr {$block_right - 0.4}] [expr {($y1 + $y2) / 2.0}]
    }
    draw m1 $block_left $y1 $block_right $y2
}

proc pin {name layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc rail_pins {} {
    global block_left vdd_rail vss_rail
    pin vdd m1 [expr {$block_left + 0.3}] [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    pin vss m1 [expr {$block_left + 0.3}] [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
}

proc finish {cell} {
    global block_left block_right block_bottom block_top
    puts "$cell: [format %.2f [expr {$block_right - $block_left}]] x [format %.2f [expr {$block_top - $block_bottom}]] um"
    box values [u $block_left] [u $block_bottom] [u $block_right] [u $block_top]
    property FIXED_BBOX "[u $block_left] [u $block_bottom] [u $block_right] [u $block_top]"
    save $cell
    gds write $cell

    # magic leaves the implants out of a cell that it has already written to
    # one stream, so the device cells are read back before the next
    foreach child [cellname list children $cell] { flush $child }
}


# resistors of tia_bias along x, centred on y
proc place_resistor {name x y} {
    global resistors
    lassign [dict get $resistors $name] kind length
    regexp {_(\d)p(\d+)$} $kind -> whole part
    return [place_resistors $name $kind $length 1 $x [expr {$y - "$whole.$part" / 2.0}]]
}

# with its given head, 0 or 1, centred on x
proc place_resistor_at {name head x y} {
    set trial [place_resistor $name 0 $y]
    remove $name
    return [place_resistor $name [expr {$x - [lindex $trial $head 0]}] $y]
}

proc place_chain {names x y} {
    set chain {}
    foreach name $names {
        set found [place_resistor $name $x $y]
        lappend chain $found
        set x [expr {[lindex $found 1 3] + 1.3}]
    }
    return $chain
}

# reference string and averaging resistors: one chain nearest the channel,
# o1 p tp in1 vm in2 bt q o2 from the left, its joints dropping to the tracks;
# above it the string's outer legs from tp and bt, and the bias resistor.
# the rows are 2.2 um apart, so that their implants stay apart. returns the
# joints as net and the centres of the heads that meet there
set chain_names {xra3 xra4 xro1 xri1 xri2 xro2 xra2 xra1}
set chain_nets {o1 p tp in1 vm in2 bt q o2}
proc place_loop_resistors {y} {
    global line_x chain_names chain_nets
    set top [place_resistor_at xrt 0 [dict get $line_x vdd] [expr {$y + 2.2}]]
    set bias [place_resistor_at xrbias 0 [dict get $line_x vdd] [expr {$y + 4.4}]]
    set chain [place_chain $chain_names 0 $y]
    foreach name $chain_names { remove $name }
    set shift [expr {[lindex $top 1 0] - ([lindex $chain 1 1 0] + [lindex $chain 2 0 0]) / 2.0}]
    set chain [place_chain $chain_names [expr {[lindex $chain 0 0 2] + $shift}] $y]
    set joints [list [list o1 [lindex $chain 0 0 0] [lindex $chain 0 0 0]]]
    foreach left [lrange $chain 0 end-1] right [lrange $chain 1 end] net [lrange $chain_nets 1 end-1] {
        lappend joints [list $net [lindex $left 1 0] [lindex $right 0 0]]
    }
    lappend joints [list o2 [lindex $chain end 1 0] [lindex $chain end 1 0]]
    set bt [lindex $joints 6]
    set bottom [place_resistor_at xrb 0 [expr {([lindex $bt 1] + [lindex $bt 2]) / 2.0}] [expr {$y + 2.2}]]
    return [list $joints $top $bottom $bias]
}

proc place_cap {inst x y} {
    global capacitors
    lassign [dict get $capacitors $inst] kind w l top bottom
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$kind $inst w $w l $l
    set found [dict create]
    foreach r [lindex [cell_rects $inst {mimcap mimcapcontact via3}] 0] {
        lassign $r layer x1 y1 x2 y2
        if {[dict exists $found $layer]} {
            lassign [dict get $found $layer] a b c d
            set r [list $layer [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
        dict set found $layer [lrange $r 1 4]
    }
    select clear
    return $found
}

# a capacitor plate to its track on metal 4
proc plate_line {net x y} {
    global track_y
    set end [dict get $track_y $net]
    draw m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$end + 0.2}]
    via3 $x $end
    reach $net $x
}


# gain loop
load tia_bias -silent
set devices [sort_devices [flatten [read_deck [file join $here .. spice tia_bias.spice]] tia_bias]]
set transistors [dict get $devices transistors]
set resistors [dict get $devices resistors]
set capacitors [dict get $devices capacitors]
floorplan 0 1.5

# the resistors' drops into the channel are known before the row, which keeps out of them
lassign [place_loop_resistors -40] joints top_heads bottom_heads bias_heads
foreach name [dict keys $resistors] { remove $name }
set drops [lmap joint $joints { expr {[lindex $joint 0] in {tp bt} ? [continue] : ([lindex $joint 1] + [lindex $joint 2]) / 2.0} }]
lappend drops [lindex $bias_heads 1 0]
set keep_outs [lmap x $drops { list [expr {$x - 0.5}] [expr {$x + 1.0}] }]

# left to right: the vcp generator, the replicas with the trip point replica
# between the other two, the amplifier. each replica is drawn as stage 3 of
# the tia
proc replica {name} { return [lmap device {xmn xmp xlp xln xsn xcn xsp xcp} { expr {"${name}_$device"} }] }
set order [list xgn xgp {*}[replica xr1] {*}[replica xr0] xmb xms xmt xm1 xm2 xmpx xmpy xmo capvss {*}[replica xr2]]
set split {}
set local {xr0_sn xr0_sp xr1_sn xr1_sp xr2_sn xr2_sp}
set widened {}
place_row $order {capvss 1.6} $keep_outs

# the miller and load capacitors over the amplifier, their bottom plates
# clear of the channel by the metal 3 spacing that the kit asks of a plate;
# the load capacitor's vss plate drops through the gap left after xmo
set vss_drop [dict get $gap_x capvss]
set trial [place_cap xcl 0 0.2]
remove xcl
set load_cap [place_cap xcl [expr {$vss_drop - 0.6 - [lindex [dict get $trial mimcap] 2]}] 0.2]
set trial [place_cap xcc 0 0.2]
remove xcc
set miller_cap [place_cap xcc [expr {[lindex [dict get $load_cap mimcap] 0] - 3.0 - [lindex [dict get $trial mimcap] 2]}] 0.2]
set cap_top [lindex [dict get $load_cap mimcap] 3]

# channel tracks from the bottom, nets apart along x sharing a level, and
# the three pins' tracks at the top
set track_width [dict create]
set levels {{o1 vm x o2} {in1 y} {p q} {nb t1} {in2} {vc} {vcn} {vcp}}
set channel_top [channel $levels [expr {max($row_top + 1.0, $cap_top + 1.4)}]]
wire_row

foreach {cap top bottom} [list $miller_cap y vc $load_cap vc vss] {
    lassign [dict get $cap mimcapcontact] x1 y1 x2 y2
    plate_line $top [expr {$top eq "vc" ? $x1 + 0.6 : $x2 - 0.6}] [expr {$y2 - 0.5}]
    lassign [dict get $cap via3] x1 y1 x2 y2
    if {$bottom eq "vc"} { plate_line $bottom [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.5}] }
}
set vss_y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
draw via2 [expr {$vss_drop - 0.14}] [expr {$vss_y + 0.1}] [expr {$vss_drop + 0.14}] [expr {$vss_y + 0.38}]
draw m2 [expr {$vss_drop - 0.185}] [expr {$vss_y - 0.48}] [expr {$vss_drop + 0.185}] [expr {$vss_y + 0.43}]
via1 $vss_drop [expr {$vss_y - 0.3}]

# resistors: joints bridged on metal 1, drops to the tracks, tp and bt up to
# the outer legs, vdd down the left edge and vss down the right
set string_y [expr {$channel_top + 1.5}]
lassign [place_loop_resistors $string_y] joints top_heads bottom_heads bias_heads
set head_y [lindex $top_heads 0 1]
foreach joint $joints {
    lassign $joint net x1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    draw m1 $x1 [expr {$string_y - 0.13}] $x2 [expr {$string_y + 0.13}]
    via1 $x $string_y h
    if {$net in {tp bt}} {
        via1 $x $head_y h
        draw m2 [expr {$x - 0.13}] $string_y [expr {$x + 0.13}] $head_y
    } else {
        strap $net $x $string_y
    }
}
lassign [lindex $bias_heads 0] x y
draw m1 [expr {$x - 0.13}] $head_y [expr {$x + 0.13}] $y
via1 $x $head_y h
strap vdd $x $head_y
lassign [lindex $bias_heads 1] x y
via1 $x $y h
strap nb $x $y
lassign [lindex $bottom_heads 1] x y x1 x2
set vss_x [expr {$x2 + 0.8}]
draw m1 $x [expr {$y - 0.13}] [expr {$vss_x + 0.13}] [expr {$y + 0.13}]
draw m1 [expr {$vss_x - 0.13}] [lindex $vss_rail 0] [expr {$vss_x + 0.13}] [expr {$y + 0.13}]

set block_left 0.0
set block_right [expr {max($row_right + 0.5, $vss_x + 0.6)}]
set block_bottom 0.0
set block_top [expr {[lindex $bias_heads 0 1] + 1.5}]
draw_tracks {vc left vcn left vcp left}
rails [expr {$block_left + 0.4}]
foreach net {vc vcn vcp} { pin $net m3 [expr {$block_left + 0.2}] [dict get $track_y $net] }
rail_pins
set bias_size [list $block_right $block_top $well_top [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}] \
    [dict create {*}[concat {*}[lmap net {vc vcn vcp} { list $net [dict get $track_y $net] }]]]]
finish tia_bias


# tia
load tia -silent
set devices [sort_devices [flatten [read_deck [file join $here .. spice tia.spice]] tia]]
set transistors [dict get $devices transistors]
set resistors [dict get $devices resistors]
if {[dict keys [dict get $devices cells]] ne "xbias"} {
    error "tia.tcl: the tia holds the subcircuits [dict keys [dict get $devices cells]], the layout xbias alone"
}
lassign $bias_size bias_width bias_height bias_well bias_vss bias_pins
floorplan [expr {$bias_height - $bias_well}] $vdd_width

# left to right: the three stages, the switches, the code inverters; the
# code 0 resistor drops to out through the gap marked rf, next to the output
# stage, and the bank's far heads through the gap marked bank, next to the
# switches. each stage begins with its main inverter, so the track of its
# input ends there, and each starved load stands beside its series device.
# the code lines stay at the right end, so that no static track runs along
# n1 and n2. even columns take the source, so a drain shared by two fingers
# sits in the middle
set order {xmn1 xmp1 xlp1 xln1 xdn1 xcn1 xdp1 xcp1
           xmn2 xmp2 xlp2 xln2 xdn2 xcn2 xdp2 xcp2 rf
           xmn3 xmp3 xlp3 xln3 xdn3 xcn3 xdp3 xcp3 bank
           xsn0 xsp0 xsn1 xsp1 xsn2 xsp2
           xin0 xip0 xin1 xip1 xin2 xip2}
set split {xsn0 xsp0 xsn1 xsp1 xsn2 xsp2}
set local {sn1 sp1 sn2 sp2 sn3 sp3}
set widened {xmn3 xmp3}

# channel tracks from the bottom, the amplifier nodes lowest so their straps
# stay short. out shares the lowest level with in, which ends before it
# starts, so nothing runs beside out at the next level up, and the f lines
# lie above the code lines, away from out. the load controls come up from
# tia_bias at the left edge and share levels with lines of the right end,
# two levels clear of n2. in drops from the bank at the left edge, the f
# lines and out through gaps in the row, where no strap of the row rises
set levels {{in out} {n1} {n2} {b0} {b1} {b2 vcn} {f0 vcp} {f1} {f2} {b0n} {b1n} {b2n}}

place_row $order {rf 1.0 bank 3.5} {}
set rf_drop [dict get $gap_x rf]

# the bank ends just after xcp3, so that its f drops and vss line fall in
# the gap before the switches
set unit_l [lindex [dict get $resistors xrb0] 1]
set trial [place_resistors xbank res_high_po_0p35 $unit_l 9 0 0]
set bank_span [expr {[tcl::mathfunc::max {*}[lmap h $trial {lindex $h 3}]] - [tcl::mathfunc::min {*}[lmap h $trial {lindex $h 2}]]}]
set bank_offset [tcl::mathfunc::min {*}[lmap h $trial {lindex $h 2}]]
remove xbank
set bank_left [expr {[dict get $gap_x bank] - 0.7 - $bank_span - $bank_offset}]

# out carries the output stage's current between xmn3 and xmp3, so its track
# widens over that stretch alone; the other stages' currents fit a plain track
set track_width [dict create out 0.8]
set channel_top [channel $levels [expr {$row_top + 1.0}]]
set block_right [expr {$row_right + 0.5}]
wire_row

# resistor bank: seven units of one code step between two dummies, every
# left head on the input, and below them the code 0 resistor, its right head
# over the gap left in the row
set rf_y [expr {$channel_top + 1.5}]
set bank_y [expr {$rf_y + 2.5}]
set trial [place_resistors xrf res_high_po_0p35 [lindex [dict get $resistors xrf] 1] 1 0 $rf_y]
remove xrf
set rf_x [expr {$rf_drop - [lindex [lsort -real -index 0 $trial] 1 0]}]
set rf_heads [lsort -real -index 0 [place_resistors xrf res_high_po_0p35 [lindex [dict get $resistors xrf] 1] 1 $rf_x $rf_y]]
set bank_heads [place_resistors xbank res_high_po_0p35 $unit_l 9 $bank_left $bank_y]
set left_x [tcl::mathfunc::min {*}[lmap h $bank_heads {lindex $h 0}]]
set right_end [tcl::mathfunc::max {*}[lmap h $bank_heads {lindex $h 3}]]
set left_end [tcl::mathfunc::min {*}[lmap h $bank_heads {lindex $h 2}]]
set rows [lsort -real -unique [lmap h $bank_heads {lindex $h 1}]]

set group_x [dict create f0 [expr {$right_end + 0.8}] f1 [expr {$right_end + 1.6}] f2 [expr {$right_end + 2.4}]]
set vss_left [expr {$left_end - 0.8}]
set vss_right [expr {$right_end + 3.4}]
set groups {vss f0 f1 f1 f2 f2 f2 f2 vss}

set index 0
foreach y $rows {
    set net [lindex $groups $index]
    if {$net eq "vss"} {
        draw m1 [expr {$vss_left - 0.13}] [expr {$y - 0.13}] [expr {$left_end + 0.3}] [expr {$y + 0.13}]
        draw m1 [expr {$right_end - 0.3}] [expr {$y - 0.13}] [expr {$vss_right + 0.13}] [expr {$y + 0.13}]
    } else {
        via1 $left_x $y h
        set x [dict get $group_x $net]
        draw m1 [expr {$right_end - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        via1 $x $y h
    }
    incr index
}

# drops into the channel; the input heads join on metal 2 down to the code 0
# resistor's row, and from there in runs on metal 1 to the left edge
set top_unit [lindex $rows 7]
lassign [lindex $rf_heads 0] x y
via1 $left_x $y h
draw m2 [expr {$left_x - 0.13}] $y [expr {$left_x + 0.13}] $top_unit
set in_x [dict get $line_x in]
draw m1 $in_x [expr {$y - 0.13}] [expr {max($x, $left_x)}] [expr {$y + 0.13}]
via1 $in_x $y h
strap in $in_x $y
foreach net {f0 f1 f2} {
    set ys [lmap y $rows n $groups {expr {$n eq $net ? $y : [continue]}}]
    strap $net [dict get $group_x $net] [tcl::mathfunc::max {*}$ys]
}
via1 [lindex $rf_heads 1 0] [lindex $rf_heads 1 1] h
strap out [lindex $rf_heads 1 0] [lindex $rf_heads 1 1]

# the dummies' left heads reach vss over the top of the bank, as the row
# lies under them
set tie_y [expr {[lindex $rows 8] + 0.7}]
draw m1 [expr {$vss_right - 0.13}] [lindex $vss_rail 0] [expr {$vss_right + 0.13}] [expr {$tie_y + 0.13}]
draw m1 [expr {$vss_left - 0.13}] [expr {[lindex $rows 0] - 0.13}] [expr {$vss_left + 0.13}] [expr {$tie_y + 0.13}]
draw m1 [expr {$vss_left - 0.13}] [expr {$tie_y - 0.13}] [expr {$vss_right + 0.13}] [expr {$tie_y + 0.13}]
set block_top [expr {$tie_y + 1.0}]
set block_left 0.0
set block_bottom 0.0

# the gain loop, upside down under the rails; its vc and vcn pins join on
# the line that carries vcn up to the tia's track
getcell tia_bias v child 0 0 parent 0 [u $bias_height]
identify xbias
select clear
proc flipped {y} {
    global bias_height
    return [expr {$bias_height - $y}]
}
set x [dict get $line_x vcn]
set low [flipped [dict get $bias_pins vcn]]
set high [dict get $track_y vcn]
draw m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
foreach y [list $low [flipped [dict get $bias_pins vc]] $high] { via2 $x $y }
reach vcn $x
set x [dict get $line_x vcp]
set low [flipped [dict get $bias_pins vcp]]
set high [dict get $track_y vcp]
draw m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
foreach y [list $low $high] { via2 $x $y }
reach vcp $x

# tia_bias's vss rail joins the tia's across the shared vdd rail
lassign $vss_join x1 x2
set lower [flipped $bias_vss]
set upper [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
draw m2 $x1 [expr {$lower - 0.3}] $x2 [expr {$upper + 0.3}]
foreach y [list $lower $upper] {
    draw m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    draw via1 [expr {$x1 + 0.1}] [expr {$y - 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.13}]
}

set block_right [expr {max($block_right, $bias_width)}]
draw_tracks {in left out right b0 right b1 right b2 right}
rails [expr {$bias_width - 0.4}]

pin in m3 [expr {$block_left + 0.2}] [dict get $track_y in]
foreach net {out b0 b1 b2} { pin $net m3 [expr {$block_right - 0.2}] [dict get $track_y $net] }
rail_pins
finish tia
quit -noprompt
