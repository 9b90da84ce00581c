# OMERA CTLE, drawn from the kit's device generators (run by make layout)

# wiring pitches and the gap between devices in a row (um)
set track_pitch 0.9
set spine_pitch 0.9
set row_gap 1.2

# ---- drawing ----

proc snap_5nm {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Pins, tracks and origins sit on a 10 nm grid, so that edges drawn from them agree exactly.
proc snap_10nm {value} {
    return [format %.2f [expr {round($value / 0.01) * 0.01}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        string cat [snap_5nm $value] um
    }]
    paint $layer
}

# one cut with its metal pads, centred on x y
proc via {type x y} {
    switch $type {
        via1 { set size 0.26; set pads {metal1 0.44 metal2 0.46} }
        via2 { set size 0.28; set pads {metal2 0.46 metal3 0.5} }
        via3 { set size 0.32; set pads {metal3 0.5 metal4 0.5} }
        via4 { set size 1.18; set pads {metal4 1.18 metal5 1.6} }
    }
    foreach {layer pad} [concat $pads $type $size] {
        set half [expr {$pad / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc stack {x y from to} {
    set order {metal1 metal2 metal3 metal4}
    foreach cut [lrange {via1 via2 via3} [lsearch $order $from] [lsearch $order $to]-1] {
        via $cut $x $y
    }
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ---- devices ----
# A device is made once per size by the kit's generator and read back from its saved .mag.
# Each returns its extent in its own frame, its pins (net, x, y, layer of the connector end)
# and the command that draws it once its origin is known.

proc generate {gencell params} {
    global cells
    set key [list $gencell $params]
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set name [magic::gencell_makecell sky130::$gencell {*}$params]
    load $name
    save $name
    set shapes [dict create]
    set layer ""
    set unit 0.01
    set file [open $name.mag]
    while {[gets $file line] >= 0} {
        # Magic writes a cell at the coarser lambda grid when every coordinate fits it.
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend shapes $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
    }
    close $file
    set cells($key) [list $name $shapes]
    return $cells($key)
}

proc extent_of {shapes} {
    return [bounds [concat {*}[dict values $shapes]]]
}

# A transistor by its total width, as in the schematic. Single fingers wider than 4.5 um are
# folded, and LVS merges the fingers back into one device of the same total width. The pins
# stand beside the device on the side that dir points to, source, drain and gate 0.85 um apart.
proc fet {name model width length fingers nets dir} {
    if {$fingers == 1 && $width > 4.5} {
        set fingers [expr {int(ceil($width / 4.0))}]
    }
    set finger [snap_5nm [expr {double($width) / $fingers}]]
    lassign $nets drain gate source
    lassign [generate sky130_fd_pr__$model [list w $finger l $length nf $fingers guard 0 topc 1 botc [expr {$fingers > 1}]]] cell shapes

    # diffusion columns and gate contacts; with short gates the contacts alternate top and bottom
    set gates [dict get $shapes polycont]
    set columns [lsort -real [lmap r [dict get $shapes viali] {
        if {[lsearch -exact $gates $r] >= 0} continue
        expr {([lindex $r 0] + [lindex $r 2]) / 2.0}
    }]]
    if {$dir < 0} {
        set columns [lreverse $columns]
    }
    set diffusion {}
    foreach layer {ndiff pdiff} {
        if {[dict exists $shapes $layer]} {lappend diffusion {*}[dict get $shapes $layer]}
    }
    lassign [bounds $diffusion] dx1 dy1 dx2 dy2
    set top_pads {}
    set bottom_pads {}
    set gy_bottom 0
    foreach r $gates {
        lassign $r x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        if {$cy > 0} {lappend top_pads $cx; set gy_top $cy} else {lappend bottom_pads $cx; set gy_bottom $cy}
    }

    # columns count from the pin side, sources first
    set bar_x [snap_5nm [expr {[lindex $columns end] + $dir * 0.45}]]
    lassign [extent_of $shapes] ex1 ey1 ex2 ey2
    set edge [expr {$dir > 0 ? max($ex2, $bar_x + 0.15) : min($ex1, $bar_x - 0.15)}]
    if {$fingers > 1} {
        set y_drain [snap_5nm [expr {$dy2 - 0.35}]]
        set y_source [snap_5nm [expr {$dy1 + 0.35}]]
    } else {
        # A single finger's source drops below the diffusion, so its strap passes under the drain.
        set y_drain [snap_5nm [expr {($dy1 + $dy2) / 2.0}]]
        set y_source [snap_5nm [expr {$dy1 - 0.45}]]
        set ey1 [expr {min($ey1, $y_source - 0.3)}]
    }
    set x_source [snap_5nm [expr {$edge + $dir * 0.6}]]
    set x_drain [expr {$x_source + $dir * 0.85}]
    set x_gate [expr {$x_drain + $dir * 0.85}]
    set ey1 [expr {min($ey1, $dy1 - 0.7)}]
    set ey2 [expr {max($ey2, $gy_top + 0.4)}]

    set pins [list [list $source $x_source $y_source metal2] \
                   [list $drain $x_drain $y_drain metal2] \
                   [list $gate $x_gate $gy_top metal1]]
    set draw [list draw_fet $cell $columns $top_pads $bottom_pads $gy_top $gy_bottom \
        $bar_x $dy1 $y_drain $y_source $x_source $x_drain $x_gate $fingers $dir]
    set lo [expr {$dir > 0 ? $ex1 : $x_gate - 0.4}]
    set hi [expr {$dir > 0 ? $x_gate + 0.4 : $ex2}]
    return [dict create name $name extent [list $lo $ey1 $hi $ey2] pins $pins draw $draw \
        drain [list $x_drain $y_drain]]
}

proc nfet {name width length fingers nets dir} {
    return [fet $name nfet_01v8 $width $length $fingers $nets $dir]
}

proc pfet {name width length fingers nets dir} {
    return [fet $name pfet_01v8 $width $length $fingers $nets $dir]
}

proc draw_fet {cell columns top_pads bottom_pads gy_top gy_bottom bar_x dy1 \
               y_drain y_source x_source x_drain x_gate fingers dir x0 y0} {
    # gate bars, joined on the far side when the fingers alternate
    set xs [concat $top_pads $bar_x $x_gate]
    rect metal1 [expr {$x0 + [tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y0 + $gy_top - 0.115}] \
                [expr {$x0 + [tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y0 + $gy_top + 0.115}]
    if {[llength $bottom_pads] > 0} {
        set xs [concat $bottom_pads $bar_x]
        rect metal1 [expr {$x0 + [tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y0 + $gy_bottom - 0.115}] \
                    [expr {$x0 + [tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y0 + $gy_bottom + 0.115}]
        rect metal1 [expr {$x0 + $bar_x - 0.15}] [expr {$y0 + $gy_bottom - 0.115}] \
                    [expr {$x0 + $bar_x + 0.15}] [expr {$y0 + $gy_top + 0.115}]
    }
    stack [expr {$x0 + $x_gate}] [expr {$y0 + $gy_top}] metal1 metal2

    # source and drain straps
    foreach x $columns index [lsearch -all $columns *] {
        set role [expr {$index % 2 == 0 ? "source" : "drain"}]
        set y [expr {$role eq "source" ? $y_source : $y_drain}]
        set bottom [expr {$fingers == 1 && $role eq "source" ? $dy1 + 0.1 : $y + 0.22}]
        rect metal1 [expr {$x0 + $x - 0.13}] [expr {$y0 + $y - 0.22}] [expr {$x0 + $x + 0.13}] [expr {$y0 + $bottom}]
        rect via1 [expr {$x0 + $x - 0.13}] [expr {$y0 + $y - 0.13}] [expr {$x0 + $x + 0.13}] [expr {$y0 + $y + 0.13}]
        set end [expr {$role eq "source" ? $x_source : $x_drain}]
        rect metal2 [expr {$x0 + $x - $dir * 0.18}] [expr {$y0 + $y - 0.15}] [expr {$x0 + $end}] [expr {$y0 + $y + 0.15}]
    }

    box values ${x0}um ${y0}um ${x0}um ${y0}um
    getcell $cell child 0 0
}

# A resistor's pins: its first net at the upper contact, its second at the lower one.
proc res {name width length nets dir {align bottom}} {
    lassign $nets a b
    set model [expr {$width < 1.0 ? "res_high_po_0p35" : "res_high_po_1p41"}]
    lassign [generate sky130_fd_pr__$model [list w $width l $length guard 0]] cell shapes
    set contacts [lsort -real -index 1 [dict get $shapes viali]]
    lassign [lindex $contacts end] cx1 cy1 cx2 cy2
    set y_a [snap_5nm [expr {$cy2 - 0.4}]]
    set x_mid [snap_5nm [expr {($cx1 + $cx2) / 2.0}]]
    set y_b [snap_5nm [expr {[lindex $contacts 0 1] + 0.4}]]
    lassign [extent_of $shapes] ex1 ey1 ex2 ey2
    set x_a [snap_5nm [expr {($dir > 0 ? $ex2 : $ex1) + $dir * 0.6}]]
    set x_b [expr {$x_a + $dir * 0.85}]
    set pins [list [list $a $x_a $y_a metal1] [list $b $x_b $y_b metal1]]
    set lo [expr {$dir > 0 ? $ex1 : $x_b - 0.4}]
    set hi [expr {$dir > 0 ? $x_b + 0.4 : $ex2}]
    set draw [list draw_res $cell $x_mid $y_a $y_b $x_a $x_b]
    return [dict create name $name extent [list $lo $ey1 $hi $ey2] pins $pins draw $draw align $align]
}

proc draw_res {cell x_mid y_a y_b x_a x_b x0 y0} {
    foreach {y x} [list $y_a $x_a $y_b $x_b] {
        rect metal1 [expr {$x0 + $x_mid}] [expr {$y0 + $y - 0.15}] [expr {$x0 + $x}] [expr {$y0 + $y + 0.15}]
        stack [expr {$x0 + $x}] [expr {$y0 + $y}] metal1 metal2
    }
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    getcell $cell child 0 0
}

# The OTA's compensation MIM: its bottom plate on metal3 and its top plate on a metal4 finger,
# both brought out beside it.
proc comp_mim {name side nets dir} {
    lassign $nets top bottom
    lassign [generate sky130_fd_pr__cap_mim_m3_1 [list w $side l $side ccov 100]] cell shapes
    lassign [bounds [dict get $shapes metal3]] px1 py1 px2 py2
    lassign [bounds [dict get $shapes mimcapcontact]] tx1 ty1 tx2 ty2
    set plate_w [snap_5nm [expr {$px2 - $px1}]]
    set plate_h [expr {$py2 - $py1}]
    set height [expr {$plate_h + 1.2}]
    set y_bus [expr {$height - 0.6}]
    set y_b [snap_5nm [expr {$plate_h / 2.0}]]
    set x_b [expr {$dir > 0 ? $plate_w + 0.7 : -1.7}]
    set x_t [expr {$x_b + $dir * 0.85}]
    set extent [expr {$dir > 0 ? [list -1.0 0 [expr {$x_t + 0.4}] $height] : [list [expr {$x_t - 0.4}] 0 $plate_w $height]}]
    set pins [list [list $bottom $x_b $y_b metal3] [list $top $x_t $y_bus metal3]]
    set draw [list draw_comp_mim $cell $px1 $py1 $plate_w $plate_h [expr {($tx1 + $tx2) / 2.0}] $ty2 \
        $y_bus $x_b $y_b $x_t $dir]
    return [dict create name $name extent $extent pins $pins draw $draw]
}

proc draw_comp_mim {cell px1 py1 plate_w plate_h tx ty2 y_bus x_b y_b x_t dir x0 y0} {
    box values [snap_5nm [expr {$x0 - $px1}]]um [snap_5nm [expr {$y0 - $py1}]]um [snap_5nm [expr {$x0 - $px1}]]um [snap_5nm [expr {$y0 - $py1}]]um
    getcell $cell child 0 0
    set bus [expr {$y0 + $y_bus}]
    set fx [expr {$x0 - $px1 + $tx}]
    rect metal4 [expr {$fx - 0.5}] [expr {$y0 - $py1 + $ty2 - 0.3}] [expr {$fx + 0.5}] [expr {$bus + 0.3}]
    rect metal4 [expr {$x0 - 1.0}] [expr {$bus - 0.3}] [expr {$x0 + $plate_w}] [expr {$bus + 0.3}]
    rect metal3 [expr {$x0 - 0.8}] $y0 $x0 [expr {$y0 + $plate_h}]
    rect metal4 [expr {$x0 - 1.0}] [expr {$y0 + $plate_h + 0.3}] [expr {$x0 - 0.4}] [expr {$bus + 0.3}]
    if {$dir > 0} {
        rect metal3 [expr {$x0 + $plate_w}] [expr {$y0 + $y_b - 0.25}] [expr {$x0 + $x_b + 0.15}] [expr {$y0 + $y_b + 0.25}]
        rect metal4 [expr {$x0 + $plate_w}] [expr {$bus - 0.3}] [expr {$x0 + $x_t + 0.25}] [expr {$bus + 0.3}]
    } else {
        rect metal3 [expr {$x0 - 0.8}] [expr {$y0 + $y_b - 0.25}] [expr {$x0 + $x_b - 0.15}] [expr {$y0 + $y_b + 0.25}]
        rect metal4 [expr {$x0 - 1.0}] [expr {$bus - 0.3}] [expr {$x0 + $x_t - 0.25}] [expr {$bus + 0.3}]
    }
    via via3 [expr {$x0 + $x_t}] $bus
}

# A group of array MIM units, up to four a row. Bottom plates abut along a row and join across
# 0.5 um gaps of metal3, each column's top contacts are joined straight across the gaps, and
# the top row lands on the metal5 bus that crosses the whole array row. Magic counts the edges
# of the metal4 over a top plate as fringe to the substrate, which the bottom plate would
# shield, so the units take the narrowest contact stripe.
proc mim {name side count nets} {
    lassign $nets top
    lassign [generate sky130_fd_pr__cap_mim_m3_1 [list w $side l $side ccov 10]] cell shapes
    lassign [bounds [dict get $shapes metal3]] px1 py1 px2 py2
    lassign [bounds [dict get $shapes mimcapcontact]] tx1 ty1 tx2 ty2
    set columns [expr {min($count, 4)}]
    set rows [expr {$count / $columns}]
    set plate_h [expr {$py2 - $py1}]
    set pitch_x [snap_5nm [expr {$px2 - $px1}]]
    set pitch_y [snap_5nm [expr {$plate_h + 0.5}]]
    set width [expr {$columns * $pitch_x}]
    set height [expr {($rows - 1) * $pitch_y + $plate_h + 1.6}]

    # The metal5 via sits on the top row's plate beside its contact, which it may not overlap,
    # so the bus lies over the bottom plates. Off the plates, Magic puts the bus's edges to the
    # substrate, and that capacitance stays on the source nodes at code 0.
    set y_top [snap_5nm [expr {($rows - 1) * $pitch_y + $ty2 - $py1 - 0.6}]]
    set pins {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend pins [list $top [snap_5nm [expr {$column * $pitch_x + $tx2 - $px1 + 0.79}]] $y_top bus]
    }
    set draw [list draw_mim $cell $px1 $py1 $tx1 $ty1 $tx2 $ty2 $columns $rows $pitch_x $pitch_y $plate_h $width]
    return [dict create name $name extent [list -1.0 0 $width $height] pins $pins draw $draw \
        width $width height $height]
}

proc draw_mim {cell px1 py1 tx1 ty1 tx2 ty2 columns rows pitch_x pitch_y plate_h width x0 y0} {
    for {set row 0} {$row < $rows} {incr row} {
        set ry [expr {$y0 + $row * $pitch_y}]
        for {set column 0} {$column < $columns} {incr column} {
            set rx [snap_5nm [expr {$x0 + $column * $pitch_x - $px1}]]
            box values ${rx}um [snap_5nm [expr {$ry - $py1}]]um ${rx}um [snap_5nm [expr {$ry - $py1}]]um
            getcell $cell child 0 0
        }
        if {$row > 0} {
            rect metal3 [expr {$x0 - 0.8}] [expr {$ry - 0.6}] [expr {$x0 + $width}] [expr {$ry + 0.1}]
        }
    }
    set top_row [expr {$y0 + ($rows - 1) * $pitch_y}]
    rect metal3 [expr {$x0 - 0.8}] $y0 $x0 [expr {$top_row + $plate_h}]

    # stripes joined across the gaps, then a landing for the metal5 via beside the top one
    set half [expr {max($tx2 - $tx1, 0.4) / 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$x0 + $column * $pitch_x - $px1}]
        set fx [expr {$left + ($tx1 + $tx2) / 2.0}]
        for {set row 1} {$row < $rows} {incr row} {
            set ry [expr {$y0 + $row * $pitch_y - $py1}]
            rect metal4 [expr {$fx - $half}] [expr {$ry - $pitch_y + $ty2}] [expr {$fx + $half}] [expr {$ry + $ty1}]
        }
        set vy [expr {$top_row - $py1 + $ty2 - 0.6}]
        rect metal4 [expr {$left + $tx1}] [expr {$vy - 0.59}] [expr {$left + $tx2 + 1.38}] [expr {$vy + 0.59}]
    }
}

# A MIM group with its switch on the outer side. The bottom plate reaches the switch's drain
# on metal2 under the switch, so the floating node that an open switch leaves in series with
# the MIM carries no track. Groups hang from the row's top, so one bus crosses every group.
proc switched_mim {group switch dir height} {
    lassign [dict get $group extent] gx1 gy1 gx2 gy2
    lassign [dict get $switch extent] sx1 sy1 sx2 sy2
    lassign [dict get $switch drain] x_drain y_drain
    set width [dict get $group width]
    if {$dir > 0} {
        set x_link [expr {$width + 0.5}]
        set sx [snap_10nm [expr {$width + 1.2 - $sx1}]]
    } else {
        set x_link -1.45
        set sx [snap_10nm [expr {-2.2 - $sx2}]]
    }
    set sy [snap_10nm [expr {-$sy1}]]
    set gy [snap_10nm [expr {$height - [dict get $group height]}]]
    set pins [lmap pin [dict get $group pins] {
        lassign $pin net x y layer
        list $net $x [expr {$y + $gy}] $layer
    }]

    # the switch's source and gate; its drain is wired here
    foreach index {0 2} {
        lassign [lindex [dict get $switch pins] $index] net x y layer
        lappend pins [list $net [expr {$x + $sx}] [expr {$y + $sy}] $layer]
    }
    set extent [list [expr {min($gx1, $sx1 + $sx)}] 0 [expr {max($gx2, $sx2 + $sx)}] [expr {max($height, $sy2 + $sy)}]]
    set draw [list draw_switched_mim [dict get $group draw] [dict get $switch draw] \
        $gy $sx $sy $x_link [expr {$x_drain + $sx}] [expr {$y_drain + $sy}] $dir]
    return [dict create name [dict get $group name] extent $extent pins $pins draw $draw]
}

proc draw_switched_mim {group switch gy sx sy x_link x_drain y_drain dir x0 y0} {
    {*}$group $x0 [snap_10nm [expr {$y0 + $gy}]]
    {*}$switch [snap_10nm [expr {$x0 + $sx}]] [snap_10nm [expr {$y0 + $sy}]]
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
# A row is its kind (nmos with a substrate tap strip, pmos with its n-well and tap strip, or
# passive), its tap's net, and its devices from left to right. The channel above it holds the
# quiet nets first, nearest the row and 2 um apart so that their metal5 vias have room, then
# the other tracks 0.9 um apart in the order given. Nets that share a track are listed together.

set rows {}

proc row {kind tie quiet tracks devices} {
    global rows
    lappend rows [dict create kind $kind tie $tie quiet $quiet tracks $tracks devices $devices]
}

# ---- capacitor arrays ----

# unit MIM side (um) for base, rate a, rate b and rate c, switch widths per bit, and the
# rate switches' width and fingers
set array(first,unit) {6.66 3.8 6.66 6.2}
set array(first,base) {1.1 2.2 4.4 8.8 17.6}
set array(first,a) {0.42 0.42 0.6 1.2 2.4}
set array(first,b) {0.42 0.7 1.4 2.8 5.6}
set array(first,c) {0.42 0.42 0.8 1.6 3.2}
set array(first,rate) {60 10}
set array(second,unit) {3.44 1.96 3.44 3.2}
set array(second,base) {0.7 1.41 2.82 5.63 11.26}
set array(second,a) {0.42 0.42 0.42 0.77 1.54}
set array(second,b) {0.42 0.45 0.9 1.79 3.58}
set array(second,c) {0.42 0.42 0.51 1.02 2.05}
set array(second,rate) {30 5}

# One bit's MIM groups of the given kinds on one side, each paired with its switch
proc bit_groups {stage side bit kinds} {
    global array
    set dir [expr {$side eq "p" ? 1 : -1}]
    set pairs {}
    foreach kind {base a b c} unit $array($stage,unit) {
        if {[lsearch $kinds $kind] < 0} continue
        set node [expr {$kind eq "base" ? "${stage}_base_${side}$bit" : "${stage}_extra_${kind}_${side}$bit"}]
        set ground [expr {$kind eq "base" ? "vss" : "${stage}_rate_${kind}_$side"}]
        set width [lindex $array($stage,$kind) $bit]
        set fingers [expr {$width > 12 ? 3 : ($width > 4.5 ? 2 : 1)}]
        set group [mim ${stage}_${kind}_${side}$bit $unit [expr {1 << $bit}] [list ${stage}_$side $node]]
        set switch [nfet ${stage}_${kind}_sw_${side}$bit $width 0.15 $fingers [list $node b$bit $ground] $dir]
        lappend pairs [list $group $switch]
    }
    return [expr {$side eq "p" ? $pairs : [lreverse $pairs]}]
}

proc capacitor_array {stage order} {
    global array
    foreach name {a_p b_p c_p a_n b_n c_n} {
        set $name ${stage}_rate_$name
    }

    # rate switches, one per rate node
    lassign $array($stage,rate) width fingers
    set switches {}
    foreach kind {a b c} gate {r0 r1 r0_and_r1} {
        lappend switches [nfet ${stage}_rate_${kind}_p $width 0.15 $fingers [list ${stage}_rate_${kind}_p $gate vss] 1]
    }
    foreach kind {c b a} gate {r0_and_r1 r1 r0} {
        lappend switches [nfet ${stage}_rate_${kind}_n $width 0.15 $fingers [list ${stage}_rate_${kind}_n $gate vss] -1]
    }
    set array_rows [list [list nmos vss {} [list vss vss [list $a_p $c_n] r0 [list $b_p $b_n] [list r1 $a_n] $c_p r0_and_r1] $switches]]

    # Each row holds the p side and, mirrored about the centre line, the n side, each switch on
    # the outer side of its group. A side's top plates meet on one metal5 bus along the row and
    # rise to the stage on one strap, which keeps tracks and spines off the source nodes. A bit
    # takes two rows, base and rate a, then rates b and c, so the arrays are no wider than the
    # stages need. Bits 1 and 0 share theirs.
    foreach {bits kinds} {4 {base a} 4 {b c} 3 {base a} 3 {b c} 2 {base a} 2 {b c} {1 0} {base a} {1 0} {b c}} {
        set left {}
        set right {}
        foreach bit $bits {
            lappend left {*}[bit_groups $stage p $bit $kinds]
            set right [concat [bit_groups $stage n $bit $kinds] $right]
        }
        set height [tcl::mathfunc::max {*}[lmap pair [concat $left $right] {dict get [lindex $pair 0] height}]]
        set devices [concat [lmap pair $left {switched_mim {*}$pair 1 $height}] \
                            [lmap pair $right {switched_mim {*}$pair -1 $height}]]
        set gates [lmap bit $bits {string cat b $bit}]
        if {$kinds eq "b c"} {
            set tracks [list [list vss $c_n] [list vss $b_n] $b_p [lindex $gates 0] $c_p {*}[lrange $gates 1 end]]
        } else {
            set tracks [list vss vss [lindex $gates 0] [list $a_p $a_n] {*}[lrange $gates 1 end]]
        }
        lappend array_rows [list nmos vss {} $tracks $devices]
    }
    if {$order eq "down"} {
        set array_rows [lreverse $array_rows]
    }
    foreach array_row $array_rows {
        row {*}$array_row
    }
}

# ---- one stage ----

# One stage, its rows listed from the capacitor array towards the input pair. The pair row
# is last, next to the control rows, where the gates, the outputs and the next stage meet.
# quiet gives each row's quiet nets in their order from the row.
proc stage {name inp inn outp outn source_p source_n order quiet} {
    set sense ${name}_cm_sense
    set gate ${name}_cm_gate
    set mirror ${name}_cm_mirror
    set tail ${name}_cm_tail
    set stage_rows {}

    # Tails split in halves, p n | n p about the centre line, so a gradient across the row
    # cancels. Dummies end the row.
    lappend stage_rows [list nmos vss [dict get $quiet tail] {vss vss nb} [list \
        [nfet ${name}_tail_dummy_l 2 0.5 1 {vss vss vss} 1] \
        [nfet ${name}_tail_pa 44 0.5 22 [list $source_p nb vss] 1] \
        [nfet ${name}_tail_na 46 0.5 23 [list $source_n nb vss] 1] \
        [nfet ${name}_tail_nb 44 0.5 22 [list $source_n nb vss] -1] \
        [nfet ${name}_tail_pb 46 0.5 23 [list $source_p nb vss] -1] \
        [nfet ${name}_tail_dummy_r 2 0.5 1 {vss vss vss} -1]]]

    # Switched branches: each switch sits between its two halves on the centre line, where
    # the differential signal is zero, the longest branches outermost. The common-mode OTA
    # and its compensation MIM fill the middle. The halves hang from the row's top with their
    # source ends uppermost, because every micrometre of stub on a source node adds boost at
    # code 0. The branch nets take the outer tracks, the p side's outermost.
    set lengths {18.87 8.95 3.98 3.98 3.98}
    set counts {1 1 1 2 4}
    set widths {1.32 2.64 5.25 10.5 21.0}
    set left {}
    set middle [list \
        [nfet ${name}_cm_tail 4 0.5 2 [list $tail nb vss] 1] \
        [nfet ${name}_cm_in 2 0.5 1 [list $mirror $sense $tail] 1] \
        [comp_mim ${name}_cm_comp 22 [list $gate vdd] 1] \
        [nfet ${name}_cm_ref 2 0.5 1 [list $gate vcm $tail] -1]]
    set right {}
    foreach bit {0 1 2 3 4} length $lengths count $counts width $widths {
        for {set unit 0} {$unit < $count} {incr unit} {
            lappend left [res ${name}_deg${bit}_p$unit 0.35 $length [list $source_p ${name}_deg${bit}_p] 1 top]
            set right [linsert $right 0 [res ${name}_deg${bit}_n$unit 0.35 $length [list $source_n ${name}_deg${bit}_n] -1 top]]
        }
        set dir [expr {$bit % 2 == 0 ? 1 : -1}]
        set middle [linsert $middle [expr {$dir > 0 ? 0 : [llength $middle]}] \
            [nfet ${name}_deg${bit}_sw $width 0.15 1 [list ${name}_deg${bit}_p b${bit}_bar ${name}_deg${bit}_n] $dir]]
    }
    set tracks [list {vss vdd} {vss vdd} [list b4_bar ${name}_deg2_n] [list b2_bar ${name}_deg0_n] \
        [list b0_bar $tail ${name}_deg1_n] [list nb ${name}_deg3_n] vcm b1_bar b3_bar \
        ${name}_deg0_p ${name}_deg1_p ${name}_deg2_p ${name}_deg3_p ${name}_deg4_p ${name}_deg4_n]
    lappend stage_rows [list nmos vss [dict get $quiet branch] $tracks [concat $left $middle $right]]

    # fixed degeneration on the centre line, loads and shunts mirrored about it
    lappend stage_rows [list passive {} [dict get $quiet load] {vdd vdd} [list \
        [res ${name}_load_p 1.41 4.2 [list vdd $outp] 1] \
        [res ${name}_shunt_p 1.41 7.7 [list $outp $sense] 1] \
        [res ${name}_degen 1.41 3.8 [list $source_p $source_n] 1] \
        [res ${name}_shunt_n 1.41 7.7 [list $outn $sense] -1] \
        [res ${name}_load_n 1.41 4.2 [list vdd $outn] -1]]]

    # bleeders split like the tails, the OTA's mirror between them
    lappend stage_rows [list pmos vdd [dict get $quiet bleed] {vdd vdd} [list \
        [fet ${name}_bleed_pa pfet_01v8_lvt 30 0.5 6 [list $outp $gate vdd] 1] \
        [fet ${name}_bleed_na pfet_01v8_lvt 30 0.5 6 [list $outn $gate vdd] 1] \
        [fet ${name}_cm_load pfet_01v8_lvt 2 0.5 1 [list $mirror $mirror vdd] 1] \
        [fet ${name}_cm_out pfet_01v8_lvt 2 0.5 1 [list $gate $mirror vdd] -1] \
        [fet ${name}_bleed_nb pfet_01v8_lvt 30 0.5 6 [list $outn $gate vdd] -1] \
        [fet ${name}_bleed_pb pfet_01v8_lvt 30 0.5 6 [list $outp $gate vdd] -1]]]

    # input pair, common centroid A B B A with a dummy at each end
    lappend stage_rows [list nmos vss [dict get $quiet pair] {vss vss} [list \
        [fet ${name}_pair_dummy_l nfet_01v8_lvt 5 0.15 1 {vss vss vss} 1] \
        [fet ${name}_in_pa nfet_01v8_lvt 15 0.15 3 [list $outp $inp $source_p] 1] \
        [fet ${name}_in_na nfet_01v8_lvt 15 0.15 3 [list $outn $inn $source_n] 1] \
        [fet ${name}_in_nb nfet_01v8_lvt 15 0.15 3 [list $outn $inn $source_n] -1] \
        [fet ${name}_in_pb nfet_01v8_lvt 15 0.15 3 [list $outp $inp $source_p] -1] \
        [fet ${name}_pair_dummy_r nfet_01v8_lvt 5 0.15 1 {vss vss vss} -1]]]

    if {$order eq "down"} {
        set stage_rows [lreverse $stage_rows]
    }
    foreach stage_row $stage_rows {
        row {*}$stage_row
    }
}

# ---- control logic and input isolation ----

proc control {} {
    set inverters {cal b0 b1 b2 b3 b4}

    # Pass gates at the row ends, the p side's on the left as in the pair, from the outside in
    # pass, shunt, pass2 and tie. Their pfets get a row of their own whose n-well is tied to
    # vcm, so that they see no body effect at the 1.2 V common mode.
    set lower [list \
        [fet pass_np nfet_01v8_lvt 2.5 0.15 1 {inp cal_bar in_iso_p} 1] \
        [fet shunt_np nfet_01v8_lvt 0.42 0.15 1 {in_iso_p cal vcm} 1] \
        [fet pass2_np nfet_01v8_lvt 2.3 0.15 1 {in_iso_p cal_bar gate_p} 1] \
        [fet tie_np nfet_01v8_lvt 0.42 0.15 1 {gate_p cal vcm} 1]]
    set isolation [list \
        [pfet pass_pp 9.4 0.15 1 {inp cal in_iso_p} 1] \
        [pfet shunt_pp 24 0.15 1 {in_iso_p cal_bar vcm} 1] \
        [pfet pass2_pp 8.5 0.15 1 {in_iso_p cal gate_p} 1] \
        [pfet tie_pp 16 0.15 1 {gate_p cal_bar vcm} 1] \
        [pfet tie_pn 16 0.15 1 {gate_n cal_bar vcm} -1] \
        [pfet pass2_pn 8.5 0.15 1 {in_iso_n cal gate_n} -1] \
        [pfet shunt_pn 24 0.15 1 {in_iso_n cal_bar vcm} -1] \
        [pfet pass_pn 9.4 0.15 1 {inn cal in_iso_n} -1]]
    set upper {}
    foreach pin $inverters {
        lappend lower [nfet ${pin}_inv_n 0.42 0.15 1 [list ${pin}_bar $pin vss] 1]
        lappend upper [pfet ${pin}_inv_p 0.84 0.15 1 [list ${pin}_bar $pin vdd] 1]
    }
    lappend lower [nfet rate_nand_na 0.84 0.15 1 {rate_nand r0 rate_stack} 1]
    lappend lower [nfet rate_nand_nb 0.84 0.15 1 {rate_stack r1 vss} 1]
    lappend lower [nfet rate_inv_n 0.42 0.15 1 {r0_and_r1 rate_nand vss} 1]
    lappend upper [pfet rate_nand_pa 0.84 0.15 1 {rate_nand r0 vdd} 1]
    lappend upper [pfet rate_nand_pb 0.84 0.15 1 {rate_nand r1 vdd} 1]
    lappend upper [pfet rate_inv_p 0.84 0.15 1 {r0_and_r1 rate_nand vdd} 1]
    lappend lower [fet tie_nn nfet_01v8_lvt 0.42 0.15 1 {gate_n cal vcm} -1]
    lappend lower [fet pass2_nn nfet_01v8_lvt 2.3 0.15 1 {in_iso_n cal_bar gate_n} -1]
    lappend lower [fet shunt_nn nfet_01v8_lvt 0.42 0.15 1 {in_iso_n cal vcm} -1]
    lappend lower [fet pass_nn nfet_01v8_lvt 2.5 0.15 1 {inn cal_bar in_iso_n} -1]

    # The held nodes' tracks lie between the gates' and the pins', so that a pin's track is
    # four slots from its gate's and their direct coupling stays near 0.01 fF.
    set quiet {gate_n gate_p in_iso_n in_iso_p inn inp}
    set logic {b0_bar b0 b1_bar b1 b2_bar b2 b3_bar b3 b4_bar b4 rate_nand r0 r1 r0_and_r1}
    row nmos vss $quiet [list vss vss cal_bar vcm cal [list b0_bar rate_stack] {*}[lrange $logic 1 end]] $lower
    row pmos vcm $quiet {cal vcm cal_bar} $isolation
    row pmos vdd {} [list cal cal_bar {*}$logic vdd vdd] $upper
}

# ---- floorplan, bottom to top ----
# Mirrored about the control rows: each stage sits between the array on its sources and
# the control rows, so the source nets, the interstage nets and the gates all stay short.

capacitor_array first up
stage first gate_p gate_n mid_p mid_n first_p first_n up {
    tail {first_n first_p}
    branch {first_cm_gate first_cm_mirror first_cm_sense first_n first_p}
    load {first_cm_sense first_n first_p mid_n mid_p}
    bleed {first_cm_gate first_cm_mirror mid_n mid_p}
    pair {first_n first_p gate_n gate_p mid_n mid_p}
}
control
stage second mid_p mid_n outp outn second_p second_n down {
    tail {second_n second_p}
    branch {second_cm_gate second_cm_mirror second_cm_sense second_n second_p}
    load {outn outp second_cm_sense second_n second_p}
    bleed {outn outp second_cm_gate second_cm_mirror}
    pair {mid_n mid_p outn outp second_n second_p}
}
capacitor_array second down

# Spines from the block's edge outwards. Nets sharing a spine are listed together, and their
# tracks must lie at least 2 um apart.
set spines(left) {vss {first_rate_a_p nb second_rate_b_p} r0 {first_rate_b_p b4_bar second_rate_c_p} r1
    {first_rate_c_p b2_bar second_rate_a_p} r0_and_r1 b4 b3 b2 b1 b0 b0_bar vcm b1_bar b3_bar cal_bar cal rate_nand}
set spines(right) {{first_rate_c_n vdd second_rate_c_n} {first_rate_b_n second_rate_b_n} {first_rate_a_n second_rate_a_n}}

# Quiet nets ride metal5 straps, each at one pin of a named device plus an offset (um). A
# source strap stands over its side's deg4 units and collects the array's bus on its way to
# the stage. The switches' straps each stand at a pin in one control row, so a wider switch
# only moves them apart. The gate straps stand 12 um outboard of the ties in the isolation
# row: nearer the centre they ran beside the mid straps and doubled the gate's Miller
# coupling, and at the lower row's ties their tracks crossed the pins' stubs. Straps whose spans overlap must stay 3.3 um apart, which sets the
# offsets of the OTA straps from the output straps beside them.
set straps {
    first_p {first_deg4_p2 upper 0} first_n {first_deg4_n1 upper 0}
    second_p {second_deg4_p2 upper 0} second_n {second_deg4_n1 upper 0}
    mid_p {first_shunt_p upper 0} mid_n {first_in_nb drain 0}
    outp {second_shunt_p upper 0} outn {second_shunt_n upper 0}
    gate_p {tie_pp drain -12} gate_n {tie_pn drain 12}
    in_iso_p {shunt_np drain 0} in_iso_n {shunt_nn drain 0}
    inp {pass_np drain 0} inn {pass_nn drain 0}
    first_cm_gate {first_bleed_nb gate 0} first_cm_sense {first_shunt_p lower 0}
    first_cm_mirror {first_shunt_p upper -3.32}
    second_cm_gate {second_bleed_nb gate 0.8} second_cm_sense {second_shunt_p lower 2.5}
    second_cm_mirror {second_shunt_p upper -3.32}
}

set ports {inp inn vcm outp outn b0 b1 b2 b3 b4 r0 r1 cal nb vdd vss}

# ---- placement ----

load ctle
box values 0 0 0 0

# rows centred on x = 0 and stacked bottom to top, each with its channel above it
set y 0
set x_min 1e9
set x_max -1e9
set placed {}
set tracks_at [dict create]
set reach [dict create]
foreach entry $rows {
    set devices [dict get $entry devices]
    set width 1.6
    set height 0
    foreach device $devices {
        lassign [dict get $device extent] x1 y1 x2 y2
        set width [expr {$width + ($x2 - $x1) + $row_gap}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    set x_min [expr {min($x_min, -$width / 2.0)}]
    set x_max [expr {max($x_max, $width / 2.0)}]

    set row_pins {}
    set buses [dict create]
    if {[dict get $entry kind] ne "passive"} {
        lappend row_pins [list [dict get $entry tie] [snap_10nm [expr {-$width / 2.0 + 0.5}]] [expr {$y + 0.5}] tap]
    }
    set x [expr {-$width / 2.0 + 1.6}]
    foreach device $devices {
        # A device aligned to the top keeps its upper pin next to the channel above the row.
        lassign [dict get $device extent] x1 y1 x2 y2
        set oy [expr {1.2 - $y1}]
        if {[dict exists $device align] && [dict get $device align] eq "top"} {
            set oy [expr {1.2 + $height - $y2}]
        }
        set ox [snap_10nm [expr {$x - $x1}]]
        set oy [snap_10nm $oy]
        {*}[dict get $device draw] $ox [snap_10nm [expr {$y + $oy}]]
        foreach pin [dict get $device pins] {
            lassign $pin net px py layer
            set at [list $net [snap_10nm [expr {$px + $ox}]] [expr {$y + [snap_10nm [expr {$py + $oy}]]}] $layer]
            if {$layer eq "bus"} {
                dict lappend buses $net $at
                dict lappend reach $net [lindex $at 2]
            } else {
                lappend row_pins $at
                dict lappend device_pins [dict get $device name] $at
            }
        }
        set x [expr {$x + ($x2 - $x1) + $row_gap}]
    }
    set height [snap_10nm [expr {$height + 1.8}]]

    # tap strip along the bottom of a row of transistors, its n-well over a pmos row
    set kind [dict get $entry kind]
    if {$kind ne "passive"} {
        set x1 [expr {-$width / 2.0 + 0.2}]
        set x2 [expr {$width / 2.0 - 0.2}]
        if {$kind eq "pmos"} {
            rect nwell [expr {$x1 - 0.4}] [expr {$y - 0.1}] [expr {$x2 + 0.4}] [expr {$y + $height - 0.2}]
            lassign {nsd nsc} diffusion contact
        } else {
            lassign {psd psc} diffusion contact
        }
        rect $diffusion $x1 [expr {$y + 0.28}] $x2 [expr {$y + 0.72}]
        rect li $x1 [expr {$y + 0.33}] $x2 [expr {$y + 0.67}]
        rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.415}] [expr {$x2 - 0.12}] [expr {$y + 0.585}]
        rect mcon [expr {$x1 + 0.12}] [expr {$y + 0.415}] [expr {$x2 - 0.12}] [expr {$y + 0.585}]
        rect metal1 [expr {$x1 + 0.05}] [expr {$y + 0.35}] [expr {$x2 - 0.05}] [expr {$y + 0.65}]
    }

    # channel tracks
    set base [expr {$y + $height}]
    set row_tracks [dict create]
    set offset 0.8
    foreach net [dict get $entry quiet] {
        dict lappend row_tracks $net [snap_10nm [expr {$base + $offset + 0.55}]]
        set offset [expr {$offset + 2.0}]
    }
    set count 0
    foreach shared [dict get $entry tracks] {
        foreach net $shared {
            dict lappend row_tracks $net [snap_10nm [expr {$base + $offset + $count * $track_pitch}]]
        }
        incr count
    }
    dict for {net ys} $row_tracks {
        dict lappend tracks_at $net {*}$ys
        dict lappend reach $net {*}$ys
    }
    foreach pin $row_pins {
        if {![dict exists $row_tracks [lindex $pin 0]]} {
            error "net [lindex $pin 0] has no track above row [llength $placed]"
        }
    }
    lappend placed [dict create pins $row_pins tracks $row_tracks buses $buses shared [dict get $entry tracks]]
    set y [snap_10nm [expr {$base + $offset + $count * $track_pitch + 0.05 + 1.2}]]
}
set height $y

# ---- wiring ----

# Nets that share a track or a spine must stay clear of each other by gap (um).
proc check_apart {what gap spans} {
    set spans [lsort -real -index 1 $spans]
    foreach a [lrange $spans 0 end-1] b [lrange $spans 1 end] {
        if {[lindex $b 1] - [lindex $a 2] < $gap} {
            error "[lindex $a 0] and [lindex $b 0] meet on one $what"
        }
    }
}

proc span {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc label_port {net layer x y half} {
    global ports
    if {[lsearch $ports $net] < 0} return
    set y [snap_5nm $y]
    box values [snap_5nm [expr {$x - $half}]]um ${y}um [snap_5nm [expr {$x + $half}]]um [snap_5nm [expr {$y + 0.5}]]um
    label $net FreeSans 0.5 0 0 0 c $layer
    port make
}

# spine columns
set spine_x [dict create]
foreach side {left right} sign {-1 1} edge [list $x_min $x_max] {
    set index 0
    foreach shared $spines($side) {
        set x [snap_10nm [expr {$edge + $sign * (1.0 + $index * $spine_pitch)}]]
        foreach net $shared {
            dict set spine_x $net $x
        }
        check_apart spine 2.0 [lmap net $shared {list $net {*}[span [dict get $tracks_at $net]]}]
        incr index
    }
}

# strap positions
set strap_x [dict create]
dict for {net anchor} $straps {
    lassign $anchor device role offset
    set at [lindex [dict get $device_pins $device] [dict get {source 0 drain 1 gate 2 upper 0 lower 1} $role]]
    dict set strap_x $net [snap_10nm [expr {[lindex $at 1] + $offset}]]
}
dict for {net x} $strap_x {
    lassign [span [dict get $reach $net]] lo hi
    dict for {other ox} $strap_x {
        lassign [span [dict get $reach $other]] olo ohi
        if {$other ne $net && $ohi >= $lo - 2.0 && $olo <= $hi + 2.0 && abs($ox - $x) < 3.3} {
            error "the $net and $other straps are closer than 3.3 um"
        }
    }
}

# metal5 buses over the array groups' top rows, down to every top plate and out to the strap
foreach entry $placed {
    dict for {net list} [dict get $entry buses] {
        set xs [concat [dict get $strap_x $net] [lmap at $list {lindex $at 1}]]
        set by [lsort -unique [lmap at $list {lindex $at 2}]]
        if {[llength $by] != 1} {
            error "the $net bus pins are not level: $by"
        }
        foreach at $list {
            via via4 [lindex $at 1] $by
        }
        lassign [span $xs] lo hi
        rect metal5 [expr {$lo - 0.8}] [expr {$by - 0.8}] [expr {$hi + 0.8}] [expr {$by + 0.8}]
    }
}

# stubs up to the tracks, tracks out to the spines and straps
set row_index 0
foreach entry $placed {
    set row_tracks [dict get $entry tracks]
    set row_x [dict create]
    foreach pin [dict get $entry pins] {
        lassign $pin net x y layer
        if {$layer eq "tap"} {
            stack $x $y metal1 metal3
        } elseif {$layer ne "metal3"} {
            stack $x $y metal2 metal3
        }
        foreach ty [dict get $row_tracks $net] {
            rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via via3 $x $ty
        }
        dict lappend row_x $net $x
    }
    set spans [dict create]
    dict for {net ys} $row_tracks {
        if {![dict exists $row_x $net]} {
            error "$net has a track but no pin above row $row_index"
        }
        set ends {}
        if {[dict exists $spine_x $net]} {
            lappend ends [dict get $spine_x $net] via3
        }
        if {[dict exists $strap_x $net]} {
            lappend ends [dict get $strap_x $net] via4
        }
        lassign [span [concat [dict get $row_x $net] [dict keys $ends]]] lo hi
        dict set spans $net [list $net $lo $hi]
        foreach ty $ys {
            rect metal4 [expr {$lo - 0.25}] [expr {$ty - 0.25}] [expr {$hi + 0.25}] [expr {$ty + 0.25}]
            foreach {end type} $ends {
                via $type $end $ty
            }
        }
    }
    foreach shared [dict get $entry shared] {
        if {[llength $shared] > 1} {
            check_apart track 1.0 [lmap net $shared {dict get $spans $net}]
        }
    }
    incr row_index
}

# spines and straps, ports labelled on them
dict for {net x} $spine_x {
    lassign [span [dict get $tracks_at $net]] lo hi
    rect metal3 [expr {$x - 0.25}] [expr {$lo - 0.25}] [expr {$x + 0.25}] [expr {$hi + 0.25}]
    label_port $net metal3 $x [expr {($lo + $hi) / 2.0}] 0.25
}
dict for {net x} $strap_x {
    lassign [span [dict get $reach $net]] lo hi
    rect metal5 [expr {$x - 0.8}] [expr {$lo - 0.8}] [expr {$x + 0.8}] [expr {$hi + 0.8}]
    label_port $net metal5 $x [expr {($lo + $hi) / 2.0}] 0.8
}

puts "extent (um): $x_min $x_max $height"
select top cell
save ctle
gds write ctle.gds
