# Row placement and trunk wiring for hand-placed analog blocks, on the kit's device generators

namespace eval rows {
    variable cells [dict create]
    variable rows {}
    variable labels {}
    variable spine_side [dict create]
    variable wide_nets {}
    variable strap_nets {}

    # grid and wiring pitches (um)
    variable track_pitch 0.9
    variable spine_pitch 0.9
    variable row_gap 1.2
}

proc rows::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# pins, tracks and origins on a 10 nm grid, so that edges drawn from them agree to the nanometre
proc rows::grid {value} {
    return [format %.2f [expr {round($value / 0.01) * 0.01}]]
}

proc rows::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# square contact of a given size with its metal pads, centred on x y
proc rows::via {type x y} {
    switch $type {
        via1 { set size 0.26; set pads {metal1 0.44 metal2 0.46} }
        via2 { set size 0.28; set pads {metal2 0.46 metal3 0.5} }
        via3 { set size 0.32; set pads {metal3 0.5 metal4 0.5} }
        via4 { set size 1.18; set pads {metal4 1.18 metal5 1.6} }
    }
    foreach {layer pad} $pads {
        set half [expr {$pad / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc rows::stack {x y from to} {
    set order {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    set start [lsearch $order $from]
    set stop [lsearch $order $to]
    for {set i [expr {min($start, $stop)}]} {$i < max($start, $stop)} {incr i} {
        via [lindex $cuts $i] $x $y
    }
}

# Generated cells and the rectangles they contain, read back from the saved .mag
proc rows::generate {gencell params} {
    variable cells
    set key [list $gencell $params]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set name [magic::gencell_makecell sky130::$gencell {*}$params]
    load $name
    save $name
    set shapes [dict create]
    set layer ""
    set unit 0.01
    set file [open $name.mag]
    while {[gets $file line] >= 0} {
        # Magic writes a cell at the coarser lambda grid when every coordinate fits it
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "checkpaint"} continue
            dict lappend shapes $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $file
    set entry [dict create name $name shapes $shapes]
    dict set cells $key $entry
    return $entry
}

proc rows::bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc rows::all_rects {shapes} {
    set all {}
    dict for {layer rects} $shapes {
        lappend all {*}$rects
    }
    return $all
}

# ---- device plans ----
# A plan holds the device's extent in its own frame, its pins (net, x, y, layer of the
# connector end) and a drawing script run once the device's origin is known.

proc rows::mos {name model w l nf nets dir} {
    lassign $nets drain gate source
    set bottom_contact [expr {$nf > 1}]
    set params [list w $w l $l nf $nf guard 0 topc 1 botc $bottom_contact]
    set cell [generate $model $params]
    set shapes [dict get $cell shapes]

    # diffusion columns and gate contacts; with short gates the contacts alternate top and bottom
    set gates [dict get $shapes polycont]
    set columns {}
    foreach r [dict get $shapes viali] {
        if {[lsearch -exact $gates $r] < 0} {
            lassign $r x1 y1 x2 y2
            lappend columns [expr {($x1 + $x2) / 2.0}]
        }
    }
    set columns [lsort -real $columns]
    if {$dir < 0} {
        set columns [lreverse $columns]
    }
    set diff [bounds [concat {*}[lmap layer {ndiff pdiff} {
        expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}
    }]]]
    lassign $diff dx1 dy1 dx2 dy2
    set top_pads {}
    set bottom_pads {}
    foreach r $gates {
        lassign $r x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        if {$cy > 0} {lappend top_pads $cx; set gy_top $cy} else {lappend bottom_pads $cx; set gy_bottom $cy}
    }

    # columns count from the pin side, sources first
    set outer [lindex $columns end]
    set bar_x [snap [expr {$outer + $dir * 0.45}]]
    set extent [bounds [all_rects $shapes]]
    lassign $extent ex1 ey1 ex2 ey2
    set edge [expr {$dir > 0 ? max($ex2, $bar_x + 0.15) : min($ex1, $bar_x - 0.15)}]

    if {$nf > 1} {
        set y_drain [snap [expr {$dy2 - 0.35}]]
        set y_source [snap [expr {$dy1 + 0.35}]]
    } else {
        # A single finger's source drops below the diffusion, so its strap passes under the drain.
        set y_drain [snap [expr {($dy1 + $dy2) / 2.0}]]
        set y_source [snap [expr {$dy1 - 0.45}]]
        set ey1 [expr {min($ey1, $y_source - 0.3)}]
    }
    # pins beside the device
    set x_source [snap [expr {$edge + $dir * 0.6}]]
    set x_drain [expr {$x_source + $dir * 0.85}]
    set x_gate [expr {$x_drain + $dir * 0.85}]
    set ey1 [expr {min($ey1, $dy1 - 0.7)}]
    set ey2 [expr {max($ey2, $gy_top + 0.4)}]

    set pins [list [list $source $x_source $y_source metal2] \
                   [list $drain $x_drain $y_drain metal2] \
                   [list $gate $x_gate $gy_top metal1]]
    set draw [list rows::draw_mos [dict get $cell name] $columns $top_pads $bottom_pads \
        [expr {[info exists gy_top] ? $gy_top : 0}] [expr {[info exists gy_bottom] ? $gy_bottom : 0}] \
        $bar_x $dy1 $dy2 $y_drain $y_source $x_source $x_drain $x_gate $nf $dir]
    set lo [expr {$dir > 0 ? $ex1 : $x_gate - 0.4}]
    set hi [expr {$dir > 0 ? $x_gate + 0.4 : $ex2}]
    return [dict create name $name extent [list $lo $ey1 $hi $ey2] pins $pins draw $draw \
        drain [list $x_drain $y_drain]]
}

proc rows::draw_mos {cell columns top_pads bottom_pads gy_top gy_bottom bar_x dy1 dy2 \
                     y_drain y_source x_source x_drain x_gate nf dir x0 y0} {
    # gate bars, joined on the far side when the fingers alternate
    set xs [concat $top_pads $bar_x]
    rect metal1 [expr {$x0 + min([tcl::mathfunc::min {*}$xs], $x_gate) - 0.145}] [expr {$y0 + $gy_top - 0.115}] \
                [expr {$x0 + max([tcl::mathfunc::max {*}$xs], $x_gate) + 0.145}] [expr {$y0 + $gy_top + 0.115}]
    if {[llength $bottom_pads] > 0} {
        set xs [concat $bottom_pads $bar_x]
        rect metal1 [expr {$x0 + [tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y0 + $gy_bottom - 0.115}] \
                    [expr {$x0 + [tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y0 + $gy_bottom + 0.115}]
        rect metal1 [expr {$x0 + $bar_x - 0.15}] [expr {$y0 + $gy_bottom - 0.115}] \
                    [expr {$x0 + $bar_x + 0.15}] [expr {$y0 + $gy_top + 0.115}]
    }
    stack [expr {$x0 + $x_gate}] [expr {$y0 + $gy_top}] metal1 metal2

    # source and drain straps
    set index 0
    foreach x $columns {
        set role [expr {$index % 2 == 0 ? "source" : "drain"}]
        set y [expr {$role eq "source" ? $y_source : $y_drain}]
        if {$nf == 1 && $role eq "source"} {
            rect metal1 [expr {$x0 + $x - 0.13}] [expr {$y0 + $y - 0.22}] [expr {$x0 + $x + 0.13}] [expr {$y0 + $dy1 + 0.1}]
        } else {
            rect metal1 [expr {$x0 + $x - 0.13}] [expr {$y0 + $y - 0.22}] [expr {$x0 + $x + 0.13}] [expr {$y0 + $y + 0.22}]
        }
        rect via1 [expr {$x0 + $x - 0.13}] [expr {$y0 + $y - 0.13}] [expr {$x0 + $x + 0.13}] [expr {$y0 + $y + 0.13}]
        set end [expr {$role eq "source" ? $x_source : $x_drain}]
        rect metal2 [expr {$x0 + $x - $dir * 0.18}] [expr {$y0 + $y - 0.15}] [expr {$x0 + $end}] [expr {$y0 + $y + 0.15}]
        incr index
    }

    box values ${x0}um ${y0}um ${x0}um ${y0}um
    getcell $cell child 0 0
}

proc rows::res {name width length nets dir {align bottom}} {
    lassign $nets a b
    set model [expr {$width < 1.0 ? "res_high_po_0p35" : "res_high_po_1p41"}]
    set cell [generate sky130_fd_pr__$model [list w $width l $length guard 0]]
    set shapes [dict get $cell shapes]
    set contacts [lsort -real -index 1 [dict get $shapes viali]]
    lassign [lindex $contacts end] cx1 cy1 cx2 cy2
    set y_a [snap [expr {$cy2 - 0.4}]]
    set x_mid [snap [expr {($cx1 + $cx2) / 2.0}]]
    lassign [lindex $contacts 0] cx1 cy1 cx2 cy2
    set y_b [snap [expr {$cy1 + 0.4}]]
    lassign [bounds [all_rects $shapes]] ex1 ey1 ex2 ey2
    set edge [expr {$dir > 0 ? $ex2 : $ex1}]
    set x_a [snap [expr {$edge + $dir * 0.6}]]
    set x_b [expr {$x_a + $dir * 0.85}]
    set pins [list [list $a $x_a $y_a metal1] [list $b $x_b $y_b metal1]]
    set lo [expr {$dir > 0 ? $ex1 : $x_b - 0.4}]
    set hi [expr {$dir > 0 ? $x_b + 0.4 : $ex2}]
    set draw [list rows::draw_res [dict get $cell name] $x_mid $y_a $y_b $x_a $x_b]
    return [dict create name $name extent [list $lo $ey1 $hi $ey2] pins $pins draw $draw align $align]
}

proc rows::draw_res {cell x_mid y_a y_b x_a x_b x0 y0} {
    foreach {y x} [list $y_a $x_a $y_b $x_b] {
        rect metal1 [expr {$x0 + $x_mid}] [expr {$y0 + $y - 0.15}] [expr {$x0 + $x}] [expr {$y0 + $y + 0.15}]
        stack [expr {$x0 + $x}] [expr {$y0 + $y}] metal1 metal2
    }
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    getcell $cell child 0 0
}

# A group of MIM units in a grid. Bottom plates abut along a row and join across the gaps
# between rows, top plates rise on metal4 fingers to a bus above each row. In bus mode the
# gaps narrow to 0.5 um of metal3, each column's top contacts are joined straight across them,
# and the top row lands on a metal5 bus that the row lays over every group.
proc rows::mim {name width length count nets dir {bus 0}} {
    lassign $nets top bottom
    # Magic counts the edges of the metal4 over a top plate as fringe to the substrate, which the
    # bottom plate would shield, so bus-mode units take the narrowest contact stripe.
    set cell [generate sky130_fd_pr__cap_mim_m3_1 [list w $width l $length ccov [expr {$bus ? 10 : 100}]]]
    set shapes [dict get $cell shapes]
    lassign [bounds [dict get $shapes metal3]] px1 py1 px2 py2
    lassign [bounds [dict get $shapes mimcapcontact]] tx1 ty1 tx2 ty2
    set columns [expr {min($count, 4)}]
    set rows [expr {$count / $columns}]
    set plate_h [expr {$py2 - $py1}]
    set pitch_x [snap [expr {$px2 - $px1}]]
    set pitch_y [snap [expr {$plate_h + ($bus ? 0.5 : 1.6)}]]
    set group_w [expr {$columns * $pitch_x}]
    set group_h [expr {($rows - 1) * $pitch_y + $plate_h + ($bus ? 1.6 : 1.2)}]
    set y_bus [expr {$group_h - 0.6}]
    set y_b [snap [expr {$plate_h / 2.0}]]
    if {$bus} {
        set x_b 0
        set x_t 0
        set extent [list -1.0 0 $group_w $group_h]
        set pins {}
        # The metal5 via sits on the top row's plate beside its contact, which it may not
        # overlap, so the bus lies over the bottom plates. Off the plates, Magic puts the bus's
        # edges to the substrate, and that capacitance stays on the source nodes at code 0.
        set y_top [snap [expr {($rows - 1) * $pitch_y + $ty2 - $py1 - 0.6}]]
        for {set column 0} {$column < $columns} {incr column} {
            lappend pins [list $top [snap [expr {$column * $pitch_x + $tx2 - $px1 + 0.79}]] $y_top bus]
        }
    } elseif {$dir > 0} {
        set x_b [expr {$group_w + 0.7}]
        set x_t [expr {$x_b + 0.85}]
        set extent [list -1.0 0 [expr {$x_t + 0.4}] $group_h]
        set pins [list [list $bottom $x_b $y_b metal3] [list $top $x_t $y_bus metal3]]
    } else {
        set x_b [expr {-1.7}]
        set x_t [expr {$x_b - 0.85}]
        set extent [list [expr {$x_t - 0.4}] 0 $group_w $group_h]
        set pins [list [list $bottom $x_b $y_b metal3] [list $top $x_t $y_bus metal3]]
    }
    set draw [list rows::draw_mim [dict get $cell name] $px1 $py1 $px2 $py2 $tx1 $ty1 $tx2 $ty2 \
        $columns $rows $pitch_x $pitch_y $group_w $y_bus $x_b $y_b $x_t $dir $bus]
    return [dict create name $name extent $extent pins $pins draw $draw width $group_w height $group_h]
}

proc rows::draw_mim {cell px1 py1 px2 py2 tx1 ty1 tx2 ty2 columns rows pitch_x pitch_y group_w \
                     y_bus x_b y_b x_t dir bus x0 y0} {
    set plate_h [expr {$py2 - $py1}]
    for {set row 0} {$row < $rows} {incr row} {
        set ry [expr {$y0 + $row * $pitch_y}]
        set bus_y [expr {$ry + $plate_h + 0.6}]
        for {set column 0} {$column < $columns} {incr column} {
            set rx [expr {$x0 + $column * $pitch_x}]
            box values [snap [expr {$rx - $px1}]]um [snap [expr {$ry - $py1}]]um \
                       [snap [expr {$rx - $px1}]]um [snap [expr {$ry - $py1}]]um
            getcell $cell child 0 0
            if {!$bus} {
                set fx [expr {$rx - $px1 + ($tx1 + $tx2) / 2.0}]
                rect metal4 [expr {$fx - 0.5}] [expr {$ry - $py1 + $ty2 - 0.3}] [expr {$fx + 0.5}] [expr {$bus_y + 0.3}]
            }
        }
        if {$bus} {
            if {$row > 0} {
                rect metal3 [expr {$x0 - 0.8}] [expr {$ry - 0.6}] [expr {$x0 + $group_w}] [expr {$ry + 0.1}]
            }
        } else {
            rect metal4 [expr {$x0 - 1.0}] [expr {$bus_y - 0.3}] [expr {$x0 + $group_w}] [expr {$bus_y + 0.3}]
        }
    }
    set top_row [expr {$y0 + ($rows - 1) * $pitch_y}]
    rect metal3 [expr {$x0 - 0.8}] $y0 [expr {$x0}] [expr {$top_row + $plate_h}]
    if {$bus} {
        # stripes joined across the gaps, then a landing for the metal5 via beside the top one
        set half [expr {max($tx2 - $tx1, 0.4) / 2.0}]
        for {set column 0} {$column < $columns} {incr column} {
            set fx [expr {$x0 + $column * $pitch_x - $px1 + ($tx1 + $tx2) / 2.0}]
            for {set row 1} {$row < $rows} {incr row} {
                set ry [expr {$y0 + $row * $pitch_y - $py1}]
                rect metal4 [expr {$fx - $half}] [expr {$ry - $pitch_y + $ty2}] [expr {$fx + $half}] [expr {$ry + $ty1}]
            }
            set vy [expr {$top_row - $py1 + $ty2 - 0.6}]
            set left [expr {$x0 + $column * $pitch_x - $px1 + $tx1}]
            set right [expr {$x0 + $column * $pitch_x - $px1 + $tx2 + 1.38}]
            rect metal4 $left [expr {$vy - 0.59}] $right [expr {$vy + 0.59}]
        }
        return
    }
    set top_bus [expr {$top_row + $plate_h + 0.6}]
    rect metal4 [expr {$x0 - 1.0}] [expr {$y0 + $plate_h + 0.3}] [expr {$x0 - 0.4}] [expr {$top_bus + 0.3}]

    # pins beside the group
    if {$dir > 0} {
        rect metal3 [expr {$x0 + $group_w}] [expr {$y0 + $y_b - 0.25}] [expr {$x0 + $x_b + 0.15}] [expr {$y0 + $y_b + 0.25}]
        rect metal4 [expr {$x0 + $group_w}] [expr {$top_bus - 0.3}] [expr {$x0 + $x_t + 0.25}] [expr {$top_bus + 0.3}]
    } else {
        rect metal3 [expr {$x0 - 0.8}] [expr {$y0 + $y_b - 0.25}] [expr {$x0 + $x_b - 0.15}] [expr {$y0 + $y_b + 0.25}]
        rect metal4 [expr {$x0 - 1.0}] [expr {$top_bus - 0.3}] [expr {$x0 + $x_t - 0.25}] [expr {$top_bus + 0.3}]
    }
    via via3 [expr {$x0 + $x_t}] $top_bus
}

# A MIM group with its switch beside it, the switch on the outer side. The bottom plate
# reaches the switch's drain on metal2 under the switch, so the floating node that an open
# switch leaves in series with the MIM carries no trunk.
proc rows::switched_mim {group switch dir height} {
    lassign [dict get $group extent] gx1 gy1 gx2 gy2
    lassign [dict get $switch extent] sx1 sy1 sx2 sy2
    lassign [dict get $switch drain] x_drain y_drain
    set group_w [dict get $group width]
    if {$dir > 0} {
        set x_link [expr {$group_w + 0.5}]
        set sx [grid [expr {$group_w + 1.2 - $sx1}]]
    } else {
        set x_link -1.45
        set sx [grid [expr {-2.2 - $sx2}]]
    }
    set sy [grid [expr {-$sy1}]]

    # groups stand from the row's top, so one bus crosses every group's top row
    set gy [grid [expr {$height - [dict get $group height]}]]
    set pins {}
    foreach pin [dict get $group pins] {
        lassign $pin net x y layer
        lappend pins [list $net $x [expr {$y + $gy}] $layer]
    }

    # the switch's source and gate; its drain is wired here
    foreach index {0 2} {
        lassign [lindex [dict get $switch pins] $index] net x y layer
        lappend pins [list $net [expr {$x + $sx}] [expr {$y + $sy}] $layer]
    }
    set lo [expr {min($gx1, $sx1 + $sx)}]
    set hi [expr {max($gx2, $sx2 + $sx)}]
    set top [expr {max($height, $sy2 + $sy)}]
    set draw [list rows::draw_switched_mim [dict get $group draw] [dict get $switch draw] \
        $gy $sx $sy $x_link [expr {$x_drain + $sx}] [expr {$y_drain + $sy}] $dir]
    return [dict create name [dict get $group name] extent [list $lo 0 $hi $top] pins $pins draw $draw]
}

proc rows::draw_switched_mim {group switch gy sx sy x_link x_drain y_drain dir x0 y0} {
    {*}$group $x0 [grid [expr {$y0 + $gy}]]
    {*}$switch [grid [expr {$x0 + $sx}]] [grid [expr {$y0 + $sy}]]
    set y_link [expr {$y0 + $gy + 0.6}]
    set y_low [expr {$y0 - 0.25}]
    set xl [expr {$x0 + $x_link}]
    set xd [expr {$x0 + $x_drain}]
    if {$dir > 0} {
        rect metal3 [expr {$xl - 0.6}] [expr {$y_link - 0.25}] [expr {$xl + 0.25}] [expr {$y_link + 0.25}]
    } else {
        rect metal3 [expr {$x0 - 0.7}] [expr {$y_link - 0.25}] [expr {$xl - 0.25}] [expr {$y_link + 0.25}]
    }
    via via2 $xl $y_link
    rect metal2 [expr {$xl - 0.15}] [expr {$y_low - 0.15}] [expr {$xl + 0.15}] $y_link
    rect metal2 [expr {min($xl, $xd) - 0.15}] [expr {$y_low - 0.15}] [expr {max($xl, $xd) + 0.15}] [expr {$y_low + 0.15}]
    rect metal2 [expr {$xd - 0.15}] [expr {$y_low - 0.15}] [expr {$xd + 0.15}] [expr {$y0 + $y_drain}]
}

# ---- rows ----
# kind is nmos (substrate tap strip), pmos (n-well and its tap strip) or passive

proc rows::row {kind tie plans} {
    variable rows
    lappend rows [dict create kind $kind tie $tie plans $plans]
}

proc rows::wide {args} {
    variable wide_nets
    lappend wide_nets {*}$args
}

proc rows::side {net side} {
    variable spine_side
    dict set spine_side $net $side
}

# A net on a metal5 strap instead of a spine: its tracks run only to the strap, with a free
# track slot either side, for the nodes whose capacitance sets the response.
proc rows::strap {args} {
    variable strap_nets
    lappend strap_nets {*}$args
}

proc rows::port {net} {
    variable labels
    lappend labels $net
}

# Left-edge packing of intervals into tracks; returns a dict key -> track index
proc rows::pack {intervals} {
    set order [lsort -real -index 1 $intervals]
    set ends {}
    set result [dict create]
    foreach item $order {
        lassign $item key lo hi
        if {![string is double -strict $lo] || ![string is double -strict $hi] || $hi < $lo} {
            error "bad span: $item"
        }
        set placed -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] < $lo - 0.001} {
                set placed $t
                break
            }
        }
        if {$placed < 0} {
            lappend ends $hi
            set placed [expr {[llength $ends] - 1}]
        } else {
            lset ends $placed $hi
        }
        dict set result $key $placed
    }
    return [list $result [llength $ends]]
}

proc rows::build {} {
    variable rows
    variable track_pitch
    variable spine_pitch
    variable row_gap
    variable wide_nets
    variable strap_nets
    variable labels

    # rows centred on x = 0
    set placed {}
    set x_min 1e9
    set x_max -1e9
    foreach row $rows {
        set plans [dict get $row plans]
        set width 1.6
        set height 0
        foreach plan $plans {
            lassign [dict get $plan extent] x1 y1 x2 y2
            set width [expr {$width + ($x2 - $x1) + $row_gap}]
            set height [expr {max($height, $y2 - $y1)}]
        }
        set x [expr {-$width / 2.0 + 1.6}]
        set items {}
        foreach plan $plans {
            lassign [dict get $plan extent] x1 y1 x2 y2
            # a plan aligned to the top keeps its upper pin next to the channel above the row
            set oy [expr {1.2 - $y1}]
            if {[dict exists $plan align] && [dict get $plan align] eq "top"} {
                set oy [expr {1.2 + $height - $y2}]
            }
            lappend items [dict create plan $plan ox [grid [expr {$x - $x1}]] oy [grid $oy]]
            set x [expr {$x + ($x2 - $x1) + $row_gap}]
        }
        set x_min [expr {min($x_min, -$width / 2.0)}]
        set x_max [expr {max($x_max, $width / 2.0)}]
        set height [grid [expr {$height + 1.8}]]
        lappend placed [dict create row $row items $items width $width height $height]
    }

    # pins by row, the tap strip's own pin at the row's left end; buses apart
    set pins {}
    set buses {}
    set channels_of [dict create]
    set row_index 0
    foreach entry $placed {
        set row [dict get $entry row]
        set row_pins {}
        set row_buses [dict create]
        if {[dict get $row kind] ne "passive"} {
            set x [grid [expr {-[dict get $entry width] / 2.0 + 0.5}]]
            lappend row_pins [list [dict get $row tie] $x 0.5 tap]
        }
        foreach item [dict get $entry items] {
            foreach pin [dict get [dict get $item plan] pins] {
                lassign $pin net x y layer
                set x [grid [expr {$x + [dict get $item ox]}]]
                set y [grid [expr {$y + [dict get $item oy]}]]
                if {$layer eq "bus"} {
                    dict lappend row_buses $net [list $x $y]
                } else {
                    lappend row_pins [list $net $x $y $layer]
                }
            }
        }
        foreach pin $row_pins {
            dict lappend channels_of [lindex $pin 0] $row_index
        }
        lappend pins $row_pins
        lappend buses $row_buses
        incr row_index
    }

    # nets on spines: those in more than one channel, and every port, unless strapped
    set spined {}
    dict for {net list} $channels_of {
        if {[lsearch $strap_nets $net] >= 0} continue
        if {[llength [lsort -unique $list]] > 1 || [lsearch $labels $net] >= 0} {
            lappend spined $net
        }
    }

    # tracks in each channel; strapped nets nearest the row, a free slot either side
    set channel_tracks {}
    set channel_top {}
    set row_index 0
    foreach row_pins $pins {
        set spans [dict create]
        foreach pin $row_pins {
            lassign $pin net x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] lo hi
                dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        set intervals {}
        set isolated {}
        dict for {net span} $spans {
            lassign $span lo hi
            if {[lsearch $strap_nets $net] >= 0} {
                lappend isolated $net
                continue
            }
            if {[lsearch $spined $net] >= 0} {
                if {[spine_of $net] eq "left"} {set lo -1e6} else {set hi 1e6}
            } elseif {$lo == $hi} {
                error "net $net has a single pin in row $row_index"
            }
            set weight [expr {[lsearch $wide_nets $net] >= 0 ? 2 : 1}]
            for {set k 0} {$k < $weight} {incr k} {
                lappend intervals [list "$net $k" [expr {$lo - 0.5}] [expr {$hi + 0.5}]]
            }
        }
        lassign [pack $intervals] tracks count
        set slots [dict create]
        set first 0.8
        foreach net [lsort $isolated] {
            set first [expr {$first + 0.55}]
            dict lappend slots $net $first
            set first [expr {$first + 1.45}]
        }
        dict for {key index} $tracks {
            dict lappend slots [lindex $key 0] [expr {$first + $index * $track_pitch}]
        }
        lappend channel_tracks $slots
        lappend channel_top [expr {$first + $count * $track_pitch + 0.05}]
        incr row_index
    }

    # rows stacked bottom to top
    set y 0
    set row_y {}
    set track_y {}
    foreach entry $placed slots $channel_tracks top $channel_top {
        lappend row_y $y
        set base [expr {$y + [dict get $entry height]}]
        set ys [dict create]
        dict for {net offsets} $slots {
            foreach offset $offsets {
                dict lappend ys $net [grid [expr {$base + $offset}]]
            }
        }
        lappend track_y $ys
        set y [grid [expr {$base + $top + 1.2}]]
    }
    set height $y

    # spines, packed by their vertical spans on each side
    set spans {left {} right {}}
    foreach net $spined {
        set lo 1e9
        set hi -1e9
        foreach ys $track_y {
            if {[dict exists $ys $net]} {
                foreach ty [dict get $ys $net] {
                    set lo [expr {min($lo, $ty)}]
                    set hi [expr {max($hi, $ty)}]
                }
            }
        }
        dict lappend spans [spine_of $net] [list $net [expr {$lo - 1.0}] [expr {$hi + 1.0}]]
    }
    set spine_x [dict create]
    foreach side {left right} {
        lassign [pack [dict get $spans $side]] tracks count
        dict for {net index} $tracks {
            if {$side eq "left"} {
                dict set spine_x $net [grid [expr {$x_min - 1.0 - $index * $spine_pitch}]]
            } else {
                dict set spine_x $net [grid [expr {$x_max + 1.0 + $index * $spine_pitch}]]
            }
        }
    }

    # straps: each near the middle of its net's pins, kept 3.3 um from any strap it overlaps
    set strap_x [dict create]
    set strap_span [dict create]
    foreach net $strap_nets {
        set xs {}
        set lo 1e9
        set hi -1e9
        foreach row_pins $pins ys $track_y {
            foreach pin $row_pins {
                if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
            }
            if {[dict exists $ys $net]} {
                foreach ty [dict get $ys $net] {
                    set lo [expr {min($lo, $ty)}]
                    set hi [expr {max($hi, $ty)}]
                }
            }
        }
        foreach row_buses $buses y0 $row_y {
            if {[dict exists $row_buses $net]} {
                foreach bus [dict get $row_buses $net] {
                    lassign $bus bx by
                    set lo [expr {min($lo, $y0 + $by)}]
                    set hi [expr {max($hi, $y0 + $by)}]
                    if {[llength $xs] == 0} {lappend xs $bx}
                }
            }
        }
        if {[llength $xs] == 0} {
            error "strapped net $net has no pins"
        }
        set xs [lsort -real $xs]
        set want [lindex $xs [expr {[llength $xs] / 2}]]
        set chosen ""
        for {set step 0} {$chosen eq ""} {incr step} {
            foreach sign {1 -1} {
                set x [grid [expr {$want + $sign * $step * 0.1}]]
                set clear 1
                dict for {other ox} $strap_x {
                    lassign [dict get $strap_span $other] olo ohi
                    if {$ohi >= $lo - 2.0 && $olo <= $hi + 2.0 && abs($ox - $x) < 3.3} {
                        set clear 0
                    }
                }
                if {$clear && $chosen eq ""} {set chosen $x}
            }
        }
        dict set strap_x $net $chosen
        dict set strap_span $net [list $lo $hi]
    }

    # devices and their connectors
    foreach entry $placed y0 $row_y {
        foreach item [dict get $entry items] {
            set plan [dict get $item plan]
            {*}[dict get $plan draw] [dict get $item ox] [grid [expr {$y0 + [dict get $item oy]}]]
        }
        draw_tap [dict get $entry row] [dict get $entry width] $y0 [dict get $entry height]
    }

    # metal5 buses over the groups' top rows, down to every top plate and out to the strap
    foreach y0 $row_y row_buses $buses {
        dict for {net list} $row_buses {
            set sx [dict get $strap_x $net]
            set lo $sx
            set hi $sx
            set ys [lsort -unique [lmap bus $list {lindex $bus 1}]]
            if {[llength $ys] != 1} {
                error "the $net bus pins are not level: $ys"
            }
            set by [expr {$y0 + [lindex $ys 0]}]
            foreach bus $list {
                set x [lindex $bus 0]
                via via4 $x $by
                set lo [expr {min($lo, $x)}]
                set hi [expr {max($hi, $x)}]
            }
            rect metal5 [expr {$lo - 0.8}] [expr {$by - 0.8}] [expr {$hi + 0.8}] [expr {$by + 0.8}]
        }
    }

    # stubs up to the tracks, tracks out to the spines and straps
    foreach entry $placed y0 $row_y row_pins $pins ys $track_y {
        set x_lo [dict create]
        set x_hi [dict create]
        foreach pin $row_pins {
            lassign $pin net x y layer
            set y [expr {$y0 + $y}]
            if {$layer eq "tap"} {
                stack $x $y metal1 metal3
            } elseif {$layer ne "metal3"} {
                stack $x $y metal2 metal3
            }
            foreach ty [dict get $ys $net] {
                rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
                via via3 $x $ty
            }
            if {![dict exists $x_lo $net] || $x < [dict get $x_lo $net]} {dict set x_lo $net $x}
            if {![dict exists $x_hi $net] || $x > [dict get $x_hi $net]} {dict set x_hi $net $x}
        }
        dict for {net tys} $ys {
            set lo [dict get $x_lo $net]
            set hi [dict get $x_hi $net]
            set ends {}
            if {[dict exists $spine_x $net]} {
                lappend ends [dict get $spine_x $net] via3
            }
            if {[dict exists $strap_x $net]} {
                lappend ends [dict get $strap_x $net] via4
            }
            foreach {end type} $ends {
                set lo [expr {min($lo, $end)}]
                set hi [expr {max($hi, $end)}]
            }
            foreach ty $tys {
                rect metal4 [expr {$lo - 0.25}] [expr {$ty - 0.25}] [expr {$hi + 0.25}] [expr {$ty + 0.25}]
                foreach {end type} $ends {
                    via $type $end $ty
                }
            }
        }
    }

    # spines and straps, ports labelled on them
    foreach side {left right} {
        foreach item [dict get $spans $side] {
            lassign $item net lo hi
            set sx [dict get $spine_x $net]
            rect metal3 [expr {$sx - 0.25}] [expr {$lo + 0.75}] [expr {$sx + 0.25}] [expr {$hi - 0.75}]
            label_port $net metal3 $sx [expr {($lo + $hi) / 2.0}] 0.25
        }
    }
    dict for {net sx} $strap_x {
        lassign [dict get $strap_span $net] lo hi
        rect metal5 [expr {$sx - 0.8}] [expr {$lo - 0.8}] [expr {$sx + 0.8}] [expr {$hi + 0.8}]
        label_port $net metal5 $sx [expr {($lo + $hi) / 2.0}] 0.8
    }
    return [list $x_min $x_max $height]
}

proc rows::label_port {net layer x y half} {
    variable labels
    if {[lsearch $labels $net] < 0} return
    set y [snap $y]
    box values [snap [expr {$x - $half}]]um ${y}um [snap [expr {$x + $half}]]um [snap [expr {$y + 0.5}]]um
    label $net FreeSans 0.5 0 0 0 c $layer
    port make
}

proc rows::spine_of {net} {
    variable spine_side
    if {[dict exists $spine_side $net]} {
        return [dict get $spine_side $net]
    }
    return left
}

# tap strip along the bottom of a row of transistors, its n-well over a pmos row
proc rows::draw_tap {row width y0 height} {
    set kind [dict get $row kind]
    if {$kind eq "passive"} return
    set x1 [expr {-$width / 2.0 + 0.2}]
    set x2 [expr {$width / 2.0 - 0.2}]
    if {$kind eq "pmos"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y0 - 0.1}] [expr {$x2 + 0.4}] [expr {$y0 + $height - 0.2}]
        set diff nsd; set contact nsc
    } else {
        set diff psd; set contact psc
    }
    rect $diff $x1 [expr {$y0 + 0.28}] $x2 [expr {$y0 + 0.72}]
    rect li $x1 [expr {$y0 + 0.33}] $x2 [expr {$y0 + 0.67}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y0 + 0.415}] [expr {$x2 - 0.12}] [expr {$y0 + 0.585}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y0 + 0.415}] [expr {$x2 - 0.12}] [expr {$y0 + 0.585}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y0 + 0.35}] [expr {$x2 - 0.05}] [expr {$y0 + 0.65}]
}
