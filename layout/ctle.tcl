# OMERA CTLE, drawn from the kit's device generators (run by make layout)

set here [file dirname [file normalize [info script]]]
source $here/devices.tcl

load ctle
box values 0 0 0 0

# A transistor by its total width, as in the schematic. Single fingers wider than 4.5 um are
# folded, and LVS merges the fingers back into one device of the same total width.
proc fet {name model width length fingers nets dir} {
    if {$fingers == 1 && $width > 4.5} {
        set fingers [expr {int(ceil($width / 4.0))}]
    }
    set finger [rows::snap [expr {double($width) / $fingers}]]
    return [rows::mos $name sky130_fd_pr__$model $finger $length $fingers $nets $dir]
}

proc nfet {name width length fingers nets dir} {
    return [fet $name nfet_01v8 $width $length $fingers $nets $dir]
}

proc pfet {name width length fingers nets dir} {
    return [fet $name pfet_01v8 $width $length $fingers $nets $dir]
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

# One bit's four MIM groups on one side, each paired with its switch
proc bit_groups {stage side bit kinds} {
    global array
    set dir [expr {$side eq "p" ? 1 : -1}]
    set count [expr {1 << $bit}]
    set plans {}
    foreach kind {base a b c} unit $array($stage,unit) {
        if {[lsearch $kinds $kind] < 0} continue
        set node [expr {$kind eq "base" ? "${stage}_base_${side}$bit" : "${stage}_extra_${kind}_${side}$bit"}]
        set ground [expr {$kind eq "base" ? "vss" : "${stage}_rate_${kind}_$side"}]
        set width [lindex $array($stage,$kind) $bit]
        set fingers [expr {$width > 12 ? 3 : ($width > 4.5 ? 2 : 1)}]
        set group [rows::mim ${stage}_${kind}_${side}$bit $unit $unit $count [list ${stage}_$side $node] $dir 1]
        set switch [nfet ${stage}_${kind}_sw_${side}$bit $width 0.15 $fingers [list $node b$bit $ground] $dir]
        lappend plans [list $group $switch]
    }
    return [expr {$side eq "p" ? $plans : [lreverse $plans]}]
}

proc capacitor_array {stage order} {
    global array

    # rate switches, one per rate node
    lassign $array($stage,rate) width fingers
    set plans {}
    foreach kind {a b c} gate {r0 r1 r0_and_r1} {
        lappend plans [nfet ${stage}_rate_${kind}_p $width 0.15 $fingers [list ${stage}_rate_${kind}_p $gate vss] 1]
    }
    foreach kind {c b a} gate {r0_and_r1 r1 r0} {
        lappend plans [nfet ${stage}_rate_${kind}_n $width 0.15 $fingers [list ${stage}_rate_${kind}_n $gate vss] -1]
    }
    set array_rows [list [list nmos vss $plans]]

    # Each row holds the p side and, mirrored about the centre line, the n side, each switch on
    # the outer side of its group. A side's top plates meet on one metal5 bus along the row and
    # rise to the stage on one strap, which keeps trunks and spines off the source nodes. A bit
    # takes two rows, base and rate a, then rates b and c, so the arrays are no wider than the
    # stages need. Bits 1 and 0 share theirs.
    foreach {bits kinds} {4 {base a} 4 {b c} 3 {base a} 3 {b c} 2 {base a} 2 {b c} {1 0} {base a} {1 0} {b c}} {
        set left {}
        set right {}
        foreach bit $bits {
            lappend left {*}[bit_groups $stage p $bit $kinds]
            set right [concat [bit_groups $stage n $bit $kinds] $right]
        }
        set all [concat $left $right]
        set height [tcl::mathfunc::max {*}[lmap pair $all {dict get [lindex $pair 0] height}]]
        set plans [concat [lmap pair $left {rows::switched_mim {*}$pair 1 $height}] \
                          [lmap pair $right {rows::switched_mim {*}$pair -1 $height}]]
        lappend array_rows [list nmos vss $plans]
    }
    if {$order eq "down"} {
        set array_rows [lreverse $array_rows]
    }
    foreach row $array_rows {
        rows::row {*}$row
    }
}

# ---- one stage ----

# One stage, its rows listed from the capacitor array towards the input pair. The pair row
# is last, next to the control rows, where the gates, the outputs and the next stage meet.
proc stage {name inp inn outp outn source_p source_n order} {
    set sense ${name}_cm_sense
    set gate ${name}_cm_gate
    set mirror ${name}_cm_mirror
    set tail ${name}_cm_tail
    set stage_rows {}

    # Tails split in halves, p n | n p about the centre line, so a gradient across the row
    # cancels. Dummies end the row.
    lappend stage_rows [list nmos vss [list \
        [nfet ${name}_tail_dummy_l 2 0.5 1 {vss vss vss} 1] \
        [nfet ${name}_tail_pa 44 0.5 22 [list $source_p nb vss] 1] \
        [nfet ${name}_tail_na 46 0.5 23 [list $source_n nb vss] 1] \
        [nfet ${name}_tail_nb 44 0.5 22 [list $source_n nb vss] -1] \
        [nfet ${name}_tail_pb 46 0.5 23 [list $source_p nb vss] -1] \
        [nfet ${name}_tail_dummy_r 2 0.5 1 {vss vss vss} -1]]]

    # Switched branches: each switch sits between its two halves on the centre line, where
    # the differential signal is zero, the longest branches outermost. The common-mode OTA
    # and its compensation MIM fill the middle. The halves hang from the row's top with their
    # source ends uppermost, because every micrometre of stub on a source node adds boost at code 0.
    set lengths {18.87 8.95 3.98 3.98 3.98}
    set counts {1 1 1 2 4}
    set widths {1.32 2.64 5.25 10.5 21.0}
    set left {}
    set middle [list \
        [nfet ${name}_cm_tail 4 0.5 2 [list $tail nb vss] 1] \
        [nfet ${name}_cm_in 2 0.5 1 [list $mirror $sense $tail] 1] \
        [rows::mim ${name}_cm_comp 22 22 1 [list $gate vdd] 1] \
        [nfet ${name}_cm_ref 2 0.5 1 [list $gate vcm $tail] -1]]
    set right {}
    foreach bit {0 1 2 3 4} length $lengths count $counts width $widths {
        for {set unit 0} {$unit < $count} {incr unit} {
            lappend left [rows::res ${name}_deg${bit}_p$unit 0.35 $length [list $source_p ${name}_deg${bit}_p] 1 top]
            set right [linsert $right 0 [rows::res ${name}_deg${bit}_n$unit 0.35 $length [list $source_n ${name}_deg${bit}_n] -1 top]]
        }
        set dir [expr {$bit % 2 == 0 ? 1 : -1}]
        set middle [linsert $middle [expr {$dir > 0 ? 0 : [llength $middle]}] \
            [nfet ${name}_deg${bit}_sw $width 0.15 1 [list ${name}_deg${bit}_p b${bit}_bar ${name}_deg${bit}_n] $dir]]
    }
    lappend stage_rows [list nmos vss [concat $left $middle $right]]

    # fixed degeneration on the centre line, loads and shunts mirrored about it
    lappend stage_rows [list passive {} [list \
        [rows::res ${name}_load_p 1.41 4.2 [list vdd $outp] 1] \
        [rows::res ${name}_shunt_p 1.41 7.7 [list $outp $sense] 1] \
        [rows::res ${name}_degen 1.41 3.8 [list $source_p $source_n] 1] \
        [rows::res ${name}_shunt_n 1.41 7.7 [list $outn $sense] -1] \
        [rows::res ${name}_load_n 1.41 4.2 [list vdd $outn] -1]]]

    # bleeders split like the tails, the OTA's mirror between them
    lappend stage_rows [list pmos vdd [list \
        [fet ${name}_bleed_pa pfet_01v8_lvt 30 0.5 6 [list $outp $gate vdd] 1] \
        [fet ${name}_bleed_na pfet_01v8_lvt 30 0.5 6 [list $outn $gate vdd] 1] \
        [fet ${name}_cm_load pfet_01v8_lvt 2 0.5 1 [list $mirror $mirror vdd] 1] \
        [fet ${name}_cm_out pfet_01v8_lvt 2 0.5 1 [list $gate $mirror vdd] -1] \
        [fet ${name}_bleed_nb pfet_01v8_lvt 30 0.5 6 [list $outn $gate vdd] -1] \
        [fet ${name}_bleed_pb pfet_01v8_lvt 30 0.5 6 [list $outp $gate vdd] -1]]]

    # input pair, common centroid A B B A with a dummy at each end
    lappend stage_rows [list nmos vss [list \
        [fet ${name}_pair_dummy_l nfet_01v8_lvt 5 0.15 1 {vss vss vss} 1] \
        [fet ${name}_in_pa nfet_01v8_lvt 15 0.15 3 [list $outp $inp $source_p] 1] \
        [fet ${name}_in_na nfet_01v8_lvt 15 0.15 3 [list $outn $inn $source_n] 1] \
        [fet ${name}_in_nb nfet_01v8_lvt 15 0.15 3 [list $outn $inn $source_n] -1] \
        [fet ${name}_in_pb nfet_01v8_lvt 15 0.15 3 [list $outp $inp $source_p] -1] \
        [fet ${name}_pair_dummy_r nfet_01v8_lvt 5 0.15 1 {vss vss vss} -1]]]

    if {$order eq "down"} {
        set stage_rows [lreverse $stage_rows]
    }
    foreach row $stage_rows {
        rows::row {*}$row
    }
}

# ---- control logic and input isolation ----

proc control {} {
    set inverters {cal b0 b1 b2 b3 b4}

    # pass gates at the row ends, the p side's on the left as in the pair, from the outside in
    # pass, shunt, pass2 and tie. Their pfets share an n-well tied to vcm.
    set lower [list \
        [fet pass_np nfet_01v8_lvt 3.1 0.15 1 {inp cal_bar in_iso_p} 1] \
        [fet shunt_np nfet_01v8_lvt 0.42 0.15 1 {in_iso_p cal vcm} 1] \
        [fet pass2_np nfet_01v8_lvt 2.85 0.15 1 {in_iso_p cal_bar gate_p} 1] \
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
    lappend lower [fet pass2_nn nfet_01v8_lvt 2.85 0.15 1 {in_iso_n cal_bar gate_n} -1]
    lappend lower [fet shunt_nn nfet_01v8_lvt 0.42 0.15 1 {in_iso_n cal vcm} -1]
    lappend lower [fet pass_nn nfet_01v8_lvt 3.1 0.15 1 {inn cal_bar in_iso_n} -1]
    rows::row nmos vss $lower
    rows::row pmos vcm $isolation
    rows::row pmos vdd $upper
}

# ---- floorplan, bottom to top ----
# Mirrored about the control rows: each stage sits between the array on its sources and
# the control rows, so the source nets, the interstage nets and the gates all stay short.

capacitor_array first up
stage first gate_p gate_n mid_p mid_n first_p first_n up
control
stage second mid_p mid_n outp outn second_p second_n down
capacitor_array second down

# nodes that set the response, on straps close to their pins
rows::strap first_p first_n second_p second_n mid_p mid_n outp outn gate_p gate_n inp inn
# The isolation nodes' tracks sort between the gates' and the pins', so the pin and gate tracks
# of a side stay two slots apart and their direct coupling stays near 0.1 fF.
rows::strap in_iso_p in_iso_n
foreach stage {first second} {
    rows::strap ${stage}_cm_gate ${stage}_cm_sense ${stage}_cm_mirror
}
# the n side's spines on the right, with vdd
foreach net {first_rate_a_n first_rate_b_n first_rate_c_n second_rate_a_n second_rate_b_n second_rate_c_n vdd} {
    rows::side $net right
}
rows::wide vdd vss

set ports {inp inn vcm outp outn b0 b1 b2 b3 b4 r0 r1 cal nb vdd vss}
foreach net $ports {
    rows::port $net
}

load ctle
set size [rows::build]
puts "extent (um): $size"

select top cell
save ctle
gds write ctle.gds
