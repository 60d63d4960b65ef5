random seed 1
drc off
units microns
load pontrim_ota

# pitches
set gap 0.6
set ring_clear 0.8
set block_gap 2.0
set channel 3.6
set trunk_pitch 0.9
set trunk_width 0.4
set rail_width 1.0
set rail_pitch 1.6
set cap_gap 1.2

proc grid {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# pads on every metal from one level to another, cuts between
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        cut metal$level $x $y 0.21
    }
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y
    }
}

# devices are generated apart in a staging row, since findlabel loses instances that overlap
set staged 0
proc stage {} {
    box [expr {1000 + 60 * $::staged}] 1000 [expr {1000 + 60 * $::staged}] 1000
    incr ::staged
}

proc mos {name type w l nf} {
    stage
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 botc 0
    set ::width($name) $w
    set ::fingers($name) $nf
}

proc place {name x y {flip ""}} {
    select cell $name
    if {$flip eq "mirror"} { sideways }
    move to [grid $x] [grid $y]
    select clear
}

proc bounds {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

proc size_x {name} { set b [bounds $name]; expr {[lindex $b 2] - [lindex $b 0]} }
proc size_y {name} { set b [bounds $name]; expr {[lindex $b 3] - [lindex $b 1]} }
proc center_x {name} { set b [bounds $name]; expr {([lindex $b 0] + [lindex $b 2]) / 2.0} }
proc top {name} { lindex [bounds $name] 3 }
proc bottom {name} { lindex [bounds $name] 1 }
proc left {name} { lindex [bounds $name] 0 }
proc right {name} { lindex [bounds $name] 2 }

proc terminal {name label} {
    box -5000 -5000 -5000 -5000
    findlabel $name/$label
    set b [box values]
    if {[lindex $b 0] == -5000} { error "$name has no terminal $label" }
    return [lrange $b 0 1]
}

# x of every source and drain column, drain first
proc columns {name} {
    if {$::fingers($name) == 1} {
        return [list [lindex [terminal $name D] 0] [lindex [terminal $name S] 0]]
    }
    set first [lindex [terminal $name D0] 0]
    set pitch [expr {[lindex [terminal $name S1] 0] - $first}]
    set xs {}
    for {set k 0} {$k <= $::fingers($name)} {incr k} {
        lappend xs [expr {$first + $k * $pitch}]
    }
    return $xs
}

proc drains {name} {
    set xs {}
    foreach {d s} [columns $name] { lappend xs $d }
    return $xs
}

proc sources {name} {
    set xs {}
    foreach {d s} [columns $name] { if {$s ne ""} { lappend xs $s } }
    return $xs
}

proc middle {name} {
    if {$::fingers($name) == 1} { return [lindex [terminal $name D] 1] }
    lindex [terminal $name D0] 1
}

proc gate_y {name} { lindex [terminal $name G] 1 }

# m3 bar across columns, with via2 on each
proc bar {xs y height x1 x2} {
    set half [expr {$height / 2.0}]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach x $xs {
        rect via2 [expr {$x - 0.1}] [expr {$y - $half + 0.05}] [expr {$x + 0.1}] [expr {$y + $half - 0.05}]
    }
}

proc span {xs {margin 0.3}} {
    set xs [lsort -real $xs]
    list [expr {[lindex $xs 0] - $margin}] [expr {[lindex $xs end] + $margin}]
}

# m2 column drawn on past the device, to reach a bar outside it
proc extend {x y1 y2} { rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }

# m1 tab from the gate strip to a via stack
proc gate_tab {name x y to} {
    set g [gate_y $name]
    rect metal1 [expr {$x - 0.21}] $g [expr {$x + 0.21}] $y
    stack $x $y 1 $to
}

# gate strapped to its own column, for dummies
proc tie_gate {name x} {
    set top_of_column [expr {[middle $name] + $::width($name) / 2.0 - 0.1}]
    rect metal1 [expr {$x - 0.15}] $top_of_column [expr {$x + 0.15}] [expr {[gate_y $name] + 0.105}]
}

proc ring {kind x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    suspendall
    tech unlock *
    if {$kind eq "n"} {
        sg13g2::guard_ring_draw nsc nsd
        rect nwell [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    } else {
        sg13g2::guard_ring_draw psc psd
    }
    tech revert
    resumeall
}

proc pin {name layer x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make
}

# input array, two rows of four units with dummies at the ends
set top_row {XM1A XM2A XM1B XM2B}
set bottom_row {XM2B XM1B XM2A XM1A}
foreach half {XM1A XM1B XM2A XM2B} {
    mos ${half}_1 sg13_lv_pmos 9 1 5
    mos ${half}_2 sg13_lv_pmos 9 1 5
}
foreach dummy {DP1 DP2 DP3 DP4} { mos $dummy sg13_lv_pmos 9 1 1 }

set unit_w [size_x XM1A_1]
set unit_h [size_y XM1A_1]
set dummy_w [size_x DP1]
set array_w [expr {2 * $dummy_w + 4 * $unit_w + 5 * $gap}]
set row_y(2) 0.0
set row_y(1) [expr {$unit_h + $channel}]

foreach row {1 2} names [list [concat DP1 $top_row DP2] [concat DP3 $bottom_row DP4]] {
    set x [expr {-$array_w / 2.0}]
    foreach name $names {
        if {[string match XM* $name]} { set name ${name}_$row }
        place $name $x $row_y($row)
        set x [expr {$x + [size_x $name] + $gap}]
        lappend array($row) $name
    }
}

# trunks over the end dummies, gp mirp foldp on the left and gn mirn foldn on the right
set x_dummy_left [center_x DP1]
set x_dummy_right [center_x DP2]
set trunk(gp) [expr {$x_dummy_left - $trunk_pitch}]
set trunk(mirp) $x_dummy_left
set trunk(foldp) [expr {$x_dummy_left + $trunk_pitch}]
set trunk(gn) [expr {$x_dummy_right + $trunk_pitch}]
set trunk(mirn) $x_dummy_right
set trunk(foldn) [expr {$x_dummy_right - $trunk_pitch}]
set trunk(tail) 0.0

set drain_net(XM1A) foldn
set drain_net(XM2A) foldp
set drain_net(XM1B) mirp
set drain_net(XM2B) mirn
set gate_net(XM1A) gp
set gate_net(XM1B) gp
set gate_net(XM2A) gn
set gate_net(XM2B) gn
array set bar_offset {mirp 3.4 foldp 1.7 tail 0.0 foldn -1.7 mirn -3.4}

set array_ring [list [expr {-$array_w / 2.0 - $ring_clear}] [expr {$row_y(2) - $ring_clear}] \
    [expr {$array_w / 2.0 + $ring_clear}] [expr {$row_y(1) + $unit_h + 2.2}]]
ring n {*}$array_ring

foreach row {1 2} {
    set mid [middle [lindex $array($row) 0]]
    set gate [gate_y [lindex $array($row) 0]]
    set line_y(gp,$row) [expr {$gate + 0.7}]
    set line_y(gn,$row) [expr {$gate + 1.4}]
    set bar_y(tail,$row) $mid

    # tail bar from ring to ring, every source and the dummies
    set tail_columns {}
    foreach name $array($row) {
        if {[string match DP* $name]} {
            set tail_columns [concat $tail_columns [columns $name]]
            tie_gate $name [lindex [columns $name] 0]
        } else {
            set tail_columns [concat $tail_columns [sources $name]]
        }
    }
    bar $tail_columns $mid 1.0 [lindex $array_ring 0] [lindex $array_ring 2]
    stack [lindex $array_ring 0] $mid 1 3
    stack [lindex $array_ring 2] $mid 1 3
    cut via3 $trunk(tail) $mid

    # drain bars run from the unit to the trunk on its side
    foreach name $array($row) {
        if {[string match DP* $name]} { continue }
        set half [string range $name 0 3]
        set net $drain_net($half)
        set y [expr {$mid + $bar_offset($net)}]
        set bar_y($net,$row) $y
        lassign [span [drains $name]] x1 x2
        if {$trunk($net) < $x1} { set x1 [expr {$trunk($net) - 0.3}] } else { set x2 [expr {$trunk($net) + 0.3}] }
        bar [drains $name] $y 1.0 $x1 $x2
        cut via3 $trunk($net) $y

        # gate tab to its line
        set gnet $gate_net($half)
        set x [center_x $name]
        set g [gate_y $name]
        rect metal1 [expr {$x - 0.15}] $g [expr {$x + 0.15}] [expr {$line_y($gnet,$row) + 0.2}]
        cut via1 $x $line_y($gnet,$row)
    }

    # gate lines, gp out to the left trunk and gn to the right
    rect metal2 [expr {$trunk(gp) - 0.3}] [expr {$line_y(gp,$row) - 0.15}] \
        [expr {[center_x [lindex $array($row) 4]] + 0.3}] [expr {$line_y(gp,$row) + 0.15}]
    rect metal2 [expr {[center_x [lindex $array($row) 1]] - 0.3}] [expr {$line_y(gn,$row) - 0.15}] \
        [expr {$trunk(gn) + 0.3}] [expr {$line_y(gn,$row) + 0.15}]
    stack $trunk(gp) $line_y(gp,$row) 2 4
    stack $trunk(gn) $line_y(gn,$row) 2 4
}

# tail and pmos switches share the vdd well above the array
mos XM0 sg13_lv_pmos 7.5 1 6
mos XMSP2 sg13_lv_pmos 2 0.13 2
mos XMCP2 sg13_lv_pmos 1 0.13 1
mos XMSN2 sg13_lv_pmos 2 0.13 2
mos XMCN2 sg13_lv_pmos 1 0.13 1
mos XMSP1 sg13_lv_nmos 2 0.13 6
mos XMCP1 sg13_lv_nmos 1 0.13 1
mos XMSN1 sg13_lv_nmos 2 0.13 6
mos XMCN1 sg13_lv_nmos 1 0.13 1

set strip_y [expr {[lindex $array_ring 3] + $block_gap + $ring_clear}]
place XM0 [expr {-[size_x XM0] / 2.0}] $strip_y
set strip_mid [middle XM0]

proc place_centered {name x y {flip ""}} {
    place $name [expr {$x - [size_x $name] / 2.0}] [expr {$y - [size_y $name] / 2.0}] $flip
}

# switches, outward from the tail: pmos series, pmos shunt, then the nmos shunt and series in their own ring
set x [expr {[left XM0] - 1.2}]
foreach name {XMSP2 XMCP2} {
    place_centered $name [expr {$x - [size_x $name] / 2.0}] $strip_mid
    set x [expr {$x - [size_x $name] - $gap}]
}
set well_edge_p [expr {$x + $gap - $ring_clear}]
set x [expr {$well_edge_p - $block_gap - $ring_clear}]
foreach name {XMCP1 XMSP1} {
    place_centered $name [expr {$x - [size_x $name] / 2.0}] $strip_mid
    set x [expr {$x - [size_x $name] - $gap}]
}
set nring_edge_p [expr {$x + $gap - $ring_clear}]

set x [expr {[right XM0] + 1.2}]
foreach name {XMSN2 XMCN2} {
    place_centered $name [expr {$x + [size_x $name] / 2.0}] $strip_mid mirror
    set x [expr {$x + [size_x $name] + $gap}]
}
set well_edge_n [expr {$x - $gap + $ring_clear}]
set x [expr {$well_edge_n + $block_gap + $ring_clear}]
foreach name {XMCN1 XMSN1} {
    place_centered $name [expr {$x + [size_x $name] / 2.0}] $strip_mid mirror
    set x [expr {$x + [size_x $name] + $gap}]
}
set nring_edge_n [expr {$x - $gap + $ring_clear}]

set strip_bottom [expr {[bottom XM0] - $ring_clear}]
set strip_top [expr {[top XM0] + $ring_clear}]
ring n $well_edge_p $strip_bottom $well_edge_n $strip_top
ring p $nring_edge_p $strip_bottom [expr {$well_edge_p - $block_gap}] $strip_top
ring p [expr {$well_edge_n + $block_gap}] $strip_bottom $nring_edge_n $strip_top

# tail bars and trunk
set tail_bar_y [expr {$strip_mid - 1.5}]
set vdd_bar_y [expr {$strip_mid + 1.5}]
bar [drains XM0] $tail_bar_y 1.0 {*}[span [drains XM0]]
bar [sources XM0] $vdd_bar_y 1.0 {*}[span [sources XM0]]
cut via3 $trunk(tail) $tail_bar_y
rect metal4 [expr {$trunk(tail) - 0.3}] [expr {$bar_y(tail,2) - 0.3}] [expr {$trunk(tail) + 0.3}] [expr {$tail_bar_y + 0.3}]
gate_tab XM0 0 [expr {[gate_y XM0] + 0.45}] 2
pin vtail metal2 0 [expr {[gate_y XM0] + 0.45}]

# control lines above the switches
set control_y(cal) [expr {$strip_mid + 2.6}]
set control_y(cal_b) [expr {$strip_mid + 3.4}]
set control_y(vcmi) [expr {$strip_mid + 4.2}]
foreach net {cal cal_b vcmi} {
    rect metal4 [expr {$nring_edge_p + 1.0}] [expr {$control_y($net) - 0.2}] \
        [expr {$nring_edge_n - 1.0}] [expr {$control_y($net) + 0.2}]
}
pin cal metal4 [expr {$nring_edge_p + 1.2}] $control_y(cal)
pin cal_b metal4 [expr {$nring_edge_p + 1.2}] $control_y(cal_b)
pin vcmi metal4 [expr {$nring_edge_p + 1.2}] $control_y(vcmi)

# switch bars, inp or inn in the middle, gp or gn below, vcmi above
foreach side {P N} input {inp inn} gnet {gp gn} {
    set series1 XMS${side}1
    set series2 XMS${side}2
    set shunt1 XMC${side}1
    set shunt2 XMC${side}2
    set low [expr {$strip_mid - 0.65}]
    set high [expr {$strip_mid + 0.65}]
    foreach shunt [list $shunt1 $shunt2] {
        extend [lindex [drains $shunt] 0] [expr {$low - 0.25}] $strip_mid
        extend [lindex [sources $shunt] 0] $strip_mid [expr {$high + 0.25}]
    }
    set input_columns [concat [drains $series1] [drains $series2]]
    set gate_columns [concat [sources $series1] [sources $series2] [drains $shunt1] [drains $shunt2]]
    set vcmi_columns [concat [sources $shunt1] [sources $shunt2]]
    bar $input_columns $strip_mid 0.3 {*}[span $input_columns]
    lassign [span $gate_columns] x1 x2
    if {$trunk($gnet) < $x1} { set x1 [expr {$trunk($gnet) - 0.3}] }
    if {$trunk($gnet) > $x2} { set x2 [expr {$trunk($gnet) + 0.3}] }
    bar $gate_columns $low 0.3 $x1 $x2
    bar $vcmi_columns $high 0.3 {*}[span $vcmi_columns]
    cut via3 $trunk($gnet) $low
    pin $input metal3 [lindex [lsort -real $input_columns] 0] $strip_mid

    # vcmi up between the shunts
    set x [expr {([center_x $shunt1] + [center_x $shunt2]) / 2.0}]
    rect metal3 [expr {$x - 0.15}] $high [expr {$x + 0.15}] [expr {$control_y(vcmi) + 0.2}]
    stack $x $control_y(vcmi) 3 4

    # gates up to their control lines
    foreach name [list $series1 $shunt1 $shunt2 $series2] net {cal_b cal cal_b cal} {
        set x [center_x $name]
        set y [expr {[gate_y $name] + 0.8}]
        gate_tab $name $x $y 3
        rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$control_y($net) + 0.2}]
        cut via3 $x $control_y($net)
    }
}
rect metal4 [expr {$trunk(gp) - 0.2}] [expr {$line_y(gp,2) - 0.2}] [expr {$trunk(gp) + 0.2}] [expr {$strip_mid - 0.45}]
rect metal4 [expr {$trunk(gn) - 0.2}] [expr {$line_y(gn,2) - 0.2}] [expr {$trunk(gn) + 0.2}] [expr {$strip_mid - 0.45}]

# top rails, vdd below vss
set rail_vdd_top [expr {$strip_top + 2.0}]
set rail_vss_top [expr {$rail_vdd_top + $rail_pitch}]

# recycling mirrors below the array, each half mirrored about the axis
foreach name {XM3A_1 XM3A_2 XM3B XM3A_3 XM4A_1 XM4A_2 XM4B XM4A_3 DN1 DN2 DN3 DN4} {
    mos $name sg13_lv_nmos 3 2 1
}
set mirror_h [size_y XM3B]
set mirror_w [size_x XM3B]
set mirror_ring_top [expr {[lindex $array_ring 1] - $block_gap}]
set mirror_y [expr {$mirror_ring_top - $ring_clear - 0.6 - $mirror_h}]
set x [expr {-$gap / 2.0}]
foreach left {DN2 XM3A_3 XM3B XM3A_2 XM3A_1 DN1} right {DN3 XM4A_3 XM4B XM4A_2 XM4A_1 DN4} {
    place $left [expr {$x - $mirror_w}] $mirror_y
    place $right [expr {-$x}] $mirror_y mirror
    set x [expr {$x - $mirror_w - $gap}]
}
set mirror_ring [list [expr {[left DN1] - $ring_clear}] [expr {$mirror_y - $ring_clear}] \
    [expr {[right DN4] + $ring_clear}] $mirror_ring_top]
ring p {*}$mirror_ring

set mirror_mid [middle XM3B]
set mirror_gate [gate_y XM3B]
set vss_columns {}
foreach dummy {DN1 DN2 DN3 DN4} {
    set vss_columns [concat $vss_columns [columns $dummy]]
    tie_gate $dummy [lindex [sources $dummy] 0]
}
foreach side {3 4} fold {foldp foldn} mir {mirp mirn} {
    set sinks [list XM${side}A_1 XM${side}A_2 XM${side}A_3]
    set diode XM${side}B
    set fold_columns {}
    foreach sink $sinks {
        set fold_columns [concat $fold_columns [drains $sink]]
        set vss_columns [concat $vss_columns [sources $sink]]
    }
    set vss_columns [concat $vss_columns [sources $diode]]
    set fold_y [expr {$mirror_mid}]
    set mir_y [expr {$mirror_mid + 1.0}]
    set bar_y($fold,mirror) $fold_y
    set bar_y($mir,mirror) $mir_y
    lassign [span $fold_columns] x1 x2
    if {$trunk($fold) < $x1} { set x1 [expr {$trunk($fold) - 0.3}] } else { set x2 [expr {$trunk($fold) + 0.3}] }
    bar $fold_columns $fold_y 0.6 $x1 $x2
    cut via3 $trunk($fold) $fold_y
    lassign [span [concat [drains $diode] [center_x $diode]]] x1 x2
    if {$trunk($mir) < $x1} { set x1 [expr {$trunk($mir) - 0.3}] } else { set x2 [expr {$trunk($mir) + 0.3}] }
    bar [drains $diode] $mir_y 0.6 $x1 $x2
    cut via3 $trunk($mir) $mir_y

    # gate strip over the four devices, tied to the diode drain
    set xs {}
    foreach name [concat $sinks $diode] { set xs [concat $xs [columns $name]] }
    lassign [span $xs 0.0] x1 x2
    rect metal1 $x1 [expr {$mirror_gate - 0.105}] $x2 [expr {$mirror_gate + 0.105}]
    set x [center_x $diode]
    stack $x [expr {$mirror_gate + 0.3}] 1 3
    rect metal3 [expr {$x - 0.21}] $mir_y [expr {$x + 0.21}] [expr {$mirror_gate + 0.3}]

    # trunks from the array down to the mirror
    rect metal4 [expr {$trunk($fold) - 0.2}] [expr {$fold_y - 0.3}] [expr {$trunk($fold) + 0.2}] [expr {$bar_y($fold,1) + 0.5}]
    rect metal4 [expr {$trunk($mir) - 0.2}] [expr {$mir_y - 0.3}] [expr {$trunk($mir) + 0.2}] [expr {$bar_y($mir,1) + 0.5}]
}
set vss_y [expr {$mirror_mid - 1.0}]
bar $vss_columns $vss_y 0.6 [lindex $mirror_ring 0] [lindex $mirror_ring 2]
stack [lindex $mirror_ring 0] $vss_y 1 3
stack [lindex $mirror_ring 2] $vss_y 1 3

# output columns, nmos cascode level with the channel, pmos cascode and source above
mos XM5P sg13_lv_nmos 8 2 6
mos XM5N sg13_lv_nmos 8 2 6
mos XM6P sg13_lv_pmos 4 0.5 8
mos XM6N sg13_lv_pmos 4 0.5 8
mos XM7P sg13_lv_pmos 5 2 6
mos XM7N sg13_lv_pmos 5 2 6

set channel_bar_y [expr {$line_y(gn,2) + 1.2}]
set column_x [expr {-$array_w / 2.0 - $ring_clear - $block_gap - $ring_clear - [size_x XM7P] / 2.0}]
set cascode_mid [expr {$channel_bar_y + 2.0}]
place_centered XM5P $column_x $cascode_mid
place_centered XM5N [expr {-$column_x}] $cascode_mid mirror
set cascode_ring_top [expr {[top XM5P] + 1.2 + $ring_clear}]
set pmos_bottom [expr {$cascode_ring_top + $block_gap + $ring_clear}]
place_centered XM6P $column_x [expr {$pmos_bottom + [size_y XM6P] / 2.0}]
place_centered XM6N [expr {-$column_x}] [expr {$pmos_bottom + [size_y XM6N] / 2.0}] mirror
set source_bottom [expr {[top XM6P] + 1.5}]
place_centered XM7P $column_x [expr {$source_bottom + [size_y XM7P] / 2.0}]
place_centered XM7N [expr {-$column_x}] [expr {$source_bottom + [size_y XM7N] / 2.0}] mirror
set half_column [expr {[size_x XM7P] / 2.0 + $ring_clear}]

foreach side {P N} sign {-1 1} fold {foldp foldn} out {outp outn} top_net {topp topn} {
    set x0 [expr {$sign * -$column_x}]
    set outer [expr {$x0 - $half_column}]
    set inner [expr {$x0 + $half_column}]
    set cascode XM5$side
    set pcascode XM6$side
    set source XM7$side
    set trunk($out) [expr {$x0 - $sign * 2.0}]
    set trunk($top_net) [expr {$x0 + $sign * 2.0}]

    ring p $outer [expr {[bottom $cascode] - $ring_clear}] $inner $cascode_ring_top
    ring n $outer [expr {[bottom $pcascode] - $ring_clear}] $inner [expr {[top $source] + $ring_clear + 1.0}]

    # nmos cascode, fold bar into the channel and out to the trunk
    set mid [middle $cascode]
    lassign [span [sources $cascode]] x1 x2
    if {$sign < 0} { set x2 [expr {$trunk($fold) + 0.3}] } else { set x1 [expr {$trunk($fold) - 0.3}] }
    bar [sources $cascode] $channel_bar_y 0.6 $x1 $x2
    cut via3 $trunk($fold) $channel_bar_y
    bar [drains $cascode] [expr {$mid + 2.0}] 0.8 {*}[span [drains $cascode]]
    cut via3 $trunk($out) [expr {$mid + 2.0}]
    set bar_y($out,cascode) [expr {$mid + 2.0}]
    gate_tab $cascode [expr {$x0 - $sign * 4.0}] [expr {[gate_y $cascode] + 0.6}] 5
    set bias_y(vbnc) [expr {[gate_y $cascode] + 0.6}]

    # pmos cascode
    set mid [middle $pcascode]
    bar [sources $pcascode] [expr {$mid - 1.0}] 0.6 {*}[span [sources $pcascode]]
    bar [drains $pcascode] [expr {$mid + 1.0}] 0.6 {*}[span [drains $pcascode]]
    cut via3 $trunk($top_net) [expr {$mid - 1.0}]
    cut via3 $trunk($out) [expr {$mid + 1.0}]
    set bar_y($out,pcascode) [expr {$mid + 1.0}]
    set bar_y($top_net,pcascode) [expr {$mid - 1.0}]
    gate_tab $pcascode $x0 [expr {[gate_y $pcascode] + 0.6}] 5
    set bias_y(vbpc) [expr {[gate_y $pcascode] + 0.6}]

    # source
    set mid [middle $source]
    bar [drains $source] [expr {$mid - 1.2}] 0.6 {*}[span [drains $source]]
    bar [sources $source] [expr {$mid + 1.2}] 0.6 {*}[span [sources $source]]
    cut via3 $trunk($top_net) [expr {$mid - 1.2}]
    rect metal4 [expr {$trunk($top_net) - 0.2}] [expr {$bar_y($top_net,pcascode) - 0.3}] \
        [expr {$trunk($top_net) + 0.2}] [expr {$mid - 0.9}]
    gate_tab $source $x0 [expr {[gate_y $source] + 0.6}] 5
    set bias_y(vcmfb) [expr {[gate_y $source] + 0.6}]
    foreach dx {-5.0 5.0} {
        rect metal3 [expr {$x0 + $dx - 0.3}] [expr {$mid + 1.2}] [expr {$x0 + $dx + 0.3}] [expr {$rail_vdd_top + 0.3}]
    }
    set ring_top_y [expr {[top $source] + $ring_clear + 1.0}]
    foreach dx {-6.5 6.5} {
        stack [expr {$x0 + $dx}] $ring_top_y 1 3
        rect metal3 [expr {$x0 + $dx - 0.3}] $ring_top_y [expr {$x0 + $dx + 0.3}] [expr {$rail_vdd_top + 0.3}]
    }
}

# bias lines across the cell on metal5
foreach net {vbnc vbpc vcmfb} {
    rect metal5 [expr {$column_x - 0.3}] [expr {$bias_y($net) - 0.25}] [expr {-$column_x + 0.3}] [expr {$bias_y($net) + 0.25}]
    pin $net metal5 $column_x $bias_y($net)
}

# top rails
set cell_half [expr {-$column_x + $half_column + 2.5}]
rect metal3 [expr {-$cell_half}] [expr {$rail_vdd_top - $rail_width / 2.0}] $cell_half [expr {$rail_vdd_top + $rail_width / 2.0}]
rect metal3 [expr {-$cell_half}] [expr {$rail_vss_top - $rail_width / 2.0}] $cell_half [expr {$rail_vss_top + $rail_width / 2.0}]
foreach dx {-3.0 3.0} {
    rect metal3 [expr {$dx - 0.3}] $vdd_bar_y [expr {$dx + 0.3}] $rail_vdd_top
}
foreach x [list [expr {$well_edge_p + 1.5}] [expr {$well_edge_n - 1.5}]] {
    stack $x $strip_top 1 3
    rect metal3 [expr {$x - 0.3}] $strip_top [expr {$x + 0.3}] $rail_vdd_top
}
foreach x [list [expr {$nring_edge_p + 1.0}] [expr {$nring_edge_n - 1.0}]] {
    stack $x $strip_top 1 2
    rect metal2 [expr {$x - 0.2}] $strip_top [expr {$x + 0.2}] [expr {$rail_vss_top + 0.3}]
    cut via2 $x $rail_vss_top
}

# bottom rails, vss above vdd
set rail_vss_bottom [expr {[lindex $mirror_ring 1] - 2.0}]
set rail_vdd_bottom [expr {$rail_vss_bottom - $rail_pitch}]
foreach y [list $rail_vss_bottom $rail_vdd_bottom] {
    rect metal3 [expr {-$cell_half}] [expr {$y - $rail_width / 2.0}] $cell_half [expr {$y + $rail_width / 2.0}]
}
foreach x {-12.0 -3.0 3.0 12.0} {
    stack $x [lindex $mirror_ring 1] 1 3
    rect metal3 [expr {$x - 0.3}] $rail_vss_bottom [expr {$x + 0.3}] [lindex $mirror_ring 1]
}

# power on metal4 at both edges, vdd outside
foreach sign {-1 1} {
    set x_vdd [expr {$sign * ($cell_half - 0.6)}]
    set x_vss [expr {$sign * ($cell_half - 2.0)}]
    rect metal4 [expr {$x_vdd - 0.5}] [expr {$rail_vdd_bottom - 0.5}] [expr {$x_vdd + 0.5}] [expr {$rail_vdd_top + 0.5}]
    rect metal4 [expr {$x_vss - 0.5}] [expr {$rail_vss_bottom - 0.5}] [expr {$x_vss + 0.5}] [expr {$rail_vss_top + 0.5}]
    foreach y [list $rail_vdd_bottom $rail_vdd_top] { cut via3 $x_vdd $y 0.4 }
    foreach y [list $rail_vss_bottom $rail_vss_top] { cut via3 $x_vss $y 0.4 }
}

# output leads, short switch and capacitors below the rails
stage
magic::gencell sg13g2::rhigh XRLP w 4 l 3.6 bar 0
stage
magic::gencell sg13g2::rhigh XRLN w 4 l 3.6 bar 0
mos XMO1 sg13_lv_nmos 2 0.13 1
mos XMO2 sg13_lv_pmos 4 0.13 1
stage
magic::gencell sg13g2::cap_cmim XCOP w 44 l 44 wmax 75 lmax 75
stage
magic::gencell sg13g2::cap_cmim XCON w 44 l 44 wmax 75 lmax 75

set lead_top [expr {$rail_vdd_bottom - 2.0}]
place_centered XRLP $trunk(outp) [expr {$lead_top - [size_y XRLP] / 2.0}]
place_centered XRLN $trunk(outn) [expr {$lead_top - [size_y XRLN] / 2.0}]
set out_y [lindex [terminal XRLP R1] 1]
place_centered XMO1 0 $out_y
set short_ring [list [expr {[left XMO1] - $ring_clear}] [expr {[bottom XMO1] - $ring_clear}] \
    [expr {[right XMO1] + $ring_clear}] [expr {[top XMO1] + $ring_clear}]]
ring p {*}$short_ring
place_centered XMO2 0 [expr {[lindex $short_ring 1] - $block_gap - $ring_clear - [size_y XMO2] / 2.0}]
set short_b_ring [list [expr {[left XMO2] - $ring_clear}] [expr {[bottom XMO2] - $ring_clear}] \
    [expr {[right XMO2] + $ring_clear}] [expr {[top XMO2] + $ring_clear}]]
ring n {*}$short_b_ring

# short switch, drains on outp and sources on outn, the two devices joined on metal2
set x_d [lindex [drains XMO1] 0]
set x_s [lindex [sources XMO1] 0]
extend $x_d [middle XMO2] [middle XMO1]
extend $x_s [middle XMO2] [middle XMO1]
bar [list $x_d] $out_y 0.3 [expr {$trunk(outp) - 0.3}] [expr {$x_d + 0.105}]
bar [list $x_s] $out_y 0.3 [expr {$x_s - 0.105}] [expr {$trunk(outn) + 0.3}]
foreach name {XMO1 XMO2} net {short short_b} {
    set g [gate_y $name]
    rect metal1 [expr {$x_d - 0.55}] [expr {$g - 0.105}] $x_d [expr {$g + 0.105}]
    pin $net metal1 [expr {$x_d - 0.4}] $g
}
foreach ring_box [list $short_ring $short_b_ring] rail [list $rail_vss_bottom $rail_vdd_bottom] {
    set x [expr {[lindex $ring_box 2] - 0.2}]
    set y [lindex $ring_box 3]
    if {$ring_box eq $short_b_ring} { set x [expr {[lindex $ring_box 0] + 0.2}] }
    stack $x $y 1 2
    rect metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$rail + 0.3}]
    cut via2 $x $rail
}

set cap_top [expr {[bottom XRLP] - 2.5}]
place XCOP [expr {-$cap_gap / 2.0 - [size_x XCOP]}] [expr {$cap_top - [size_y XCOP]}]
place XCON [expr {$cap_gap / 2.0}] [expr {$cap_top - [size_y XCON]}]

foreach side {P N} out {outp outn} sign {-1 1} {
    set lead XRL$side
    set cap XCO$side

    # lead to the output trunk, then down on topmetal1 to the top plate
    set x $trunk($out)
    lassign [terminal $lead R1] x1 y1
    lassign [terminal $lead R2] x2 y2
    stack $x1 $y1 2 4
    rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.3}] [expr {$x + 0.2}] [expr {$bar_y($out,pcascode) + 0.3}]
    stack $x2 $y2 2 5
    cut metal5 $x2 $y2 0.5
    cut via5 $x2 $y2 0.31
    rect metal6 [expr {$x2 - 1.0}] [expr {$y2 + 1.0}] [expr {$x2 + 1.0}] [expr {[top $cap] - 4.0}]
    pin $out metal4 $x [expr {$bar_y($out,cascode) + 1.0}]

    # guard ring of the lead to vss
    set x [expr {$x1 + 1.5}]
    set y [expr {[top $lead] - 0.45}]
    stack $x $y 1 2
    rect metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$rail_vss_bottom + 0.3}]
    cut via2 $x $rail_vss_bottom

    # bottom plate to the vss rail
    set x [expr {$sign * 6.5}]
    rect metal5 [expr {$x - 1.5}] [expr {[top $cap] - 1.0}] [expr {$x + 1.5}] [expr {$rail_vss_bottom + 0.5}]
    cut via4 $x $rail_vss_bottom 0.4
    cut metal4 $x $rail_vss_bottom 0.5
    cut via3 $x $rail_vss_bottom 0.4
}

# cascode rings to the vss rail
foreach x [list [expr {$column_x - 4.0}] [expr {-$column_x + 4.0}]] {
    set y [expr {[bottom XM5P] - $ring_clear}]
    stack $x $y 1 3
    rect metal3 [expr {$x - 0.3}] $rail_vss_bottom [expr {$x + 0.3}] $y
}
pin foldp metal4 $trunk(foldp) $bar_y(foldp,mirror)
pin foldn metal4 $trunk(foldn) $bar_y(foldn,mirror)
pin vdd metal3 0 $rail_vdd_top
pin vss metal3 0 $rail_vss_top

select top cell
save pontrim_ota
gds write pontrim_ota
quit -noprompt
