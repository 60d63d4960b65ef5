random seed 1
drc off
units microns
load pontrim_ota

# pitches
set gap 0.6
set ring_clear 0.8
set block_gap 2.0
set channel 3.6
set line_pitch 0.7
set array_bar_pitch 1.7
set switch_bar_pitch 0.65
set control_pitch 0.8
set trunk_pitch 1.2
set trunk_offset 2.0
set rail_width 1.0
set rail_pitch 1.6
set cap_gap 1.2

# geometry
proc grid {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# a pad on every metal from one level to another, with the cuts between
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} { cut metal$level $x $y 0.21 }
    for {set level $from} {$level < $to} {incr level} { cut via$level $x $y }
}

# devices are generated apart in a staging row, because findlabel loses instances that overlap
set staged 0
proc stage {} {
    set x [expr {1000 + 60 * $::staged}]
    box $x 1000 $x 1000
    incr ::staged
}

# no gate vias, because on the 0.5 um cascode their metal2 comes within 0.21 um of the column ends (M2.b)
proc mos {name type w l nf} {
    stage
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 botc 0
    set ::width($name) $w
    set ::fingers($name) $nf
}

proc kit {name type args} {
    stage
    magic::gencell sg13g2::$type $name {*}$args
}

proc bounds {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

proc left {name} { lindex [bounds $name] 0 }
proc bottom {name} { lindex [bounds $name] 1 }
proc right {name} { lindex [bounds $name] 2 }
proc top {name} { lindex [bounds $name] 3 }
proc size_x {name} { expr {[right $name] - [left $name]} }
proc size_y {name} { expr {[top $name] - [bottom $name]} }
proc center_x {name} { expr {([left $name] + [right $name]) / 2.0} }

proc place {name x y {flip ""}} {
    select cell $name
    if {$flip eq "mirror"} { sideways }
    move to [grid $x] [grid $y]
    select clear
}

proc place_centered {name x y {flip ""}} {
    place $name [expr {$x - [size_x $name] / 2.0}] [expr {$y - [size_y $name] / 2.0}] $flip
}

proc surround {names} {
    set x1 [left [lindex $names 0]]
    set y1 [bottom [lindex $names 0]]
    set x2 [right [lindex $names 0]]
    set y2 [top [lindex $names 0]]
    foreach name $names {
        set x1 [expr {min($x1, [left $name])}]
        set y1 [expr {min($y1, [bottom $name])}]
        set x2 [expr {max($x2, [right $name])}]
        set y2 [expr {max($y2, [top $name])}]
    }
    list [expr {$x1 - $::ring_clear}] [expr {$y1 - $::ring_clear}] [expr {$x2 + $::ring_clear}] [expr {$y2 + $::ring_clear}]
}

# terminals
proc terminal {name label} {
    box -5000 -5000 -5000 -5000
    findlabel $name/$label
    set b [box values]
    if {[lindex $b 0] == -5000} { error "$name has no terminal $label" }
    lrange $b 0 1
}

# x of every source and drain column, drain first
proc columns {name} {
    if {$::fingers($name) == 1} {
        return [list [lindex [terminal $name D] 0] [lindex [terminal $name S] 0]]
    }
    set first [lindex [terminal $name D0] 0]
    set pitch [expr {[lindex [terminal $name S1] 0] - $first}]
    set xs {}
    for {set k 0} {$k <= $::fingers($name)} {incr k} { lappend xs [expr {$first + $k * $pitch}] }
    return $xs
}

proc drains {name} {
    set xs {}
    foreach {drain source} [columns $name] { lappend xs $drain }
    return $xs
}

proc sources {name} {
    set xs {}
    foreach {drain source} [columns $name] { if {$source ne ""} { lappend xs $source } }
    return $xs
}

proc middle {name} {
    if {$::fingers($name) == 1} { return [lindex [terminal $name D] 1] }
    lindex [terminal $name D0] 1
}

proc gate_y {name} { lindex [terminal $name G] 1 }

# span of some columns, carried on to a trunk if one is given
proc reach {xs {trunk ""}} {
    set xs [lsort -real [concat $xs $trunk]]
    list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
}

# wiring
proc bar {xs y height x1 x2} {
    set half [expr {$height / 2.0}]
    hline metal3 $x1 $x2 $y $height
    foreach x $xs {
        rect via2 [expr {$x - 0.1}] [expr {$y - $half + 0.05}] [expr {$x + 0.1}] [expr {$y + $half - 0.05}]
    }
}

proc extend {x y1 y2} { vline metal2 $x $y1 $y2 0.2 }

# the tab is as wide as the pad, since a narrower one leaves a metal1 notch above the gate strip
proc gate_tab {name x y to} {
    vline metal1 $x [gate_y $name] $y 0.42
    stack $x $y 1 $to
}

proc tie_gate {name x} {
    set column_top [expr {[middle $name] + $::width($name) / 2.0 - 0.1}]
    vline metal1 $x $column_top [expr {[gate_y $name] + 0.105}] 0.3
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

# inner nets keep their names in the extracted netlist, which the noise estimate sorts devices by
proc tag {name layer x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# input array, two rows of four units, each half on two diagonal positions
foreach half {XM1A XM1B XM2A XM2B} {
    mos ${half}_1 sg13_lv_pmos 9 1 5
    mos ${half}_2 sg13_lv_pmos 9 1 5
}
foreach dummy {DP1 DP2 DP3 DP4} { mos $dummy sg13_lv_pmos 9 1 1 }
set rows(1) {DP1 XM1A_1 XM2A_1 XM1B_1 XM2B_1 DP2}
set rows(2) {DP3 XM2B_2 XM1B_2 XM2A_2 XM1A_2 DP4}

set array_w [expr {(6 - 1) * $gap}]
foreach name $rows(1) { set array_w [expr {$array_w + [size_x $name]}] }
set unit_h [size_y XM1A_1]
set row_y(2) 0.0
set row_y(1) [expr {$unit_h + $channel}]
foreach row {1 2} {
    set x [expr {-$array_w / 2.0}]
    foreach name $rows($row) {
        place $name $x $row_y($row)
        set x [expr {$x + [size_x $name] + $gap}]
    }
}
set array_ring [surround [concat $rows(1) $rows(2)]]
lset array_ring 3 [expr {[lindex $array_ring 3] + 2 * $line_pitch}]
ring n {*}$array_ring

# trunks over the end dummies
set trunk(gp) [expr {[center_x DP1] - $trunk_pitch}]
set trunk(mirp) [center_x DP1]
set trunk(foldp) [expr {[center_x DP1] + $trunk_pitch}]
set trunk(gn) [expr {[center_x DP2] + $trunk_pitch}]
set trunk(mirn) [center_x DP2]
set trunk(foldn) [expr {[center_x DP2] - $trunk_pitch}]
set trunk(tail) 0.0
set trunk(csp) [expr {[lindex $array_ring 0] - 1.5}]
set trunk(csn) [expr {[lindex $array_ring 2] + 1.5}]

array set drain_net {XM1A foldn XM2A foldp XM1B mirp XM2B mirn}
array set gate_net {XM1A gp XM1B gp XM2A gn XM2B gn}
array set bar_slot {tail 2 foldp 1 foldn 0 mirp -1 mirn -2}

foreach row {1 2} {
    set mid [middle XM1A_$row]
    set line_y(gp,$row) [expr {[gate_y XM1A_$row] + $line_pitch}]
    set line_y(gn,$row) [expr {[gate_y XM1A_$row] + 2 * $line_pitch}]
    foreach net {tail foldp foldn mirp mirn} {
        set bar_y($net,$row) [expr {$mid + $bar_slot($net) * $array_bar_pitch}]
    }

    # tail bar from ring to ring
    set tail_columns {}
    foreach name $rows($row) {
        if {[string match DP* $name]} {
            set tail_columns [concat $tail_columns [columns $name]]
            tie_gate $name [lindex [columns $name] 0]
        } else {
            set tail_columns [concat $tail_columns [sources $name]]
        }
    }
    bar $tail_columns $bar_y(tail,$row) 1.0 [lindex $array_ring 0] [lindex $array_ring 2]
    stack [lindex $array_ring 0] $bar_y(tail,$row) 1 3
    stack [lindex $array_ring 2] $bar_y(tail,$row) 1 3
    cut via3 $trunk(tail) $bar_y(tail,$row)

    # drain bars out to the trunk on their side, gate tabs up to their line
    foreach name [lrange $rows($row) 1 end-1] {
        set half [string range $name 0 3]
        set net $drain_net($half)
        bar [drains $name] $bar_y($net,$row) 0.5 {*}[reach [drains $name] $trunk($net)]
        cut via3 $trunk($net) $bar_y($net,$row)
        set y $line_y($gate_net($half),$row)
        vline metal1 [center_x $name] [gate_y $name] [expr {$y + 0.2}] 0.3
        cut via1 [center_x $name] $y
    }

    # gate lines
    hline metal2 [expr {$trunk(gp) - 0.3}] [expr {[center_x [lindex $rows($row) 4]] + 0.3}] $line_y(gp,$row) 0.3
    hline metal2 [expr {[center_x [lindex $rows($row) 1]] - 0.3}] [expr {$trunk(gn) + 0.3}] $line_y(gn,$row) 0.3
    stack $trunk(gp) $line_y(gp,$row) 2 4
    stack $trunk(gn) $line_y(gn,$row) 2 4
}

# tail source with the pmos switches in one vdd well, nmos switches in their own rings
mos XM0 sg13_lv_pmos 15 2 6
foreach side {P N} {
    foreach kind {S X} {
        mos XM${kind}${side}2 sg13_lv_pmos 2 0.13 2
        mos XM${kind}${side}1 sg13_lv_nmos 2 0.13 6
    }
    mos XMC${side}2 sg13_lv_pmos 1 0.13 1
    mos XMC${side}1 sg13_lv_nmos 1 0.13 1
}
place XM0 [expr {-[size_x XM0] / 2.0}] [expr {[lindex $array_ring 3] + $block_gap + $ring_clear}]
set strip_mid [middle XM0]

# each side holds the switches onto its own gate net, the crossed ones next to the axis in the well and
# outermost in the ring, so the two sides are mirror images and both chop states see the same wiring
foreach side {P N} cross {N P} sign {-1 1} flip {"" mirror} {
    set x [expr {$sign > 0 ? [right XM0] + 2 * $gap : [left XM0] - 2 * $gap}]
    foreach name [list XMX${cross}2 XMS${side}2 XMC${side}2 gap XMC${side}1 XMS${side}1 XMX${cross}1] {
        if {$name eq "gap"} {
            set x [expr {$x + $sign * ($block_gap + 2 * $ring_clear - $gap)}]
            continue
        }
        place_centered $name [expr {$x + $sign * [size_x $name] / 2.0}] $strip_mid $flip
        set x [expr {$x + $sign * ([size_x $name] + $gap)}]
    }
}
set strip_well [surround {XMCP2 XM0 XMCN2}]
lset strip_well 1 [expr {[bottom XM0] - $ring_clear}]
lset strip_well 3 [expr {[top XM0] + $ring_clear}]
set strip_bottom [lindex $strip_well 1]
set strip_top [lindex $strip_well 3]
ring n {*}$strip_well
foreach side {P N} cross {N P} {
    set strip_ring($side) [surround [list XMS${side}1 XMC${side}1 XMX${cross}1]]
    lset strip_ring($side) 1 $strip_bottom
    lset strip_ring($side) 3 $strip_top
    ring p {*}$strip_ring($side)
}

# tail source bars and the tail trunk down the axis
set tail_bar_y [expr {$strip_mid - 1.5}]
set vdd_bar_y [expr {$strip_mid + 1.5}]
bar [drains XM0] $tail_bar_y 1.0 {*}[reach [drains XM0]]
bar [sources XM0] $vdd_bar_y 1.0 {*}[reach [sources XM0]]
cut via3 $trunk(tail) $tail_bar_y
vline metal4 $trunk(tail) [expr {$bar_y(tail,2) - 0.3}] [expr {$tail_bar_y + 0.3}] 0.6
gate_tab XM0 0 [expr {[gate_y XM0] + 0.45}] 2
pin vtail metal2 0 [expr {[gate_y XM0] + 0.45}]

# control and input lines above the switches, every input and chop drive between two lines of its own kind
# or static ones, so inp and inn load alike and the four drives do too, and a vdd line closes the group
set y [expr {[gate_y XMSP1] + 2 * $control_pitch}]
foreach net {cal_b inp vcmi inn cal ms ms_b mx mx_b vdd} {
    set control_y($net) $y
    set y [expr {$y + $control_pitch}]
}
set control_x1 [expr {[lindex $strip_ring(P) 0] + 0.3}]
set control_x2 [expr {[lindex $strip_ring(N) 2] - 0.3}]
foreach net {cal_b inp vcmi inn cal ms ms_b mx mx_b} {
    hline metal4 $control_x1 $control_x2 $control_y($net) 0.4
    pin $net metal4 [expr {$control_x1 + 0.2}] $control_y($net)
}
hline metal4 $control_x1 $control_x2 $control_y(vdd) 0.4

# switch bars, input in the middle, gate net below, vcmi above
foreach side {P N} cross {N P} gate {gp gn} sign {-1 1} {
    set shunts [list XMC${side}1 XMC${side}2]
    set low [expr {$strip_mid - $switch_bar_pitch}]
    set high [expr {$strip_mid + $switch_bar_pitch}]
    set gate_columns {}
    set vcmi_columns {}
    foreach name $shunts {
        set gate_columns [concat $gate_columns [drains $name]]
        set vcmi_columns [concat $vcmi_columns [sources $name]]
        extend [drains $name] [expr {$low - 0.25}] $strip_mid
        extend [sources $name] $strip_mid [expr {$high + 0.25}]
    }

    # series gates, input riser at the end column toward the axis and gate riser at the outer end
    foreach name [list XMS${side}1 XMS${side}2 XMX${cross}1 XMX${cross}2] {
        set gate_columns [concat $gate_columns [sources $name]]
        set input [expr {[string index $name 3] eq "P" ? "inp" : "inn"}]
        set drive [expr {[string index $name 2] eq "S" ? "ms" : "mx"}]
        if {[string index $name 4] eq "2"} { append drive _b }
        set xs [lsort -real [drains $name]]
        bar $xs $strip_mid 0.3 {*}[reach $xs]
        set x_input [expr {$sign < 0 ? [lindex $xs end] : [lindex $xs 0]}]
        set x_gate [expr {$sign < 0 ? [lindex $xs 0] : [lindex $xs end]}]
        vline metal3 $x_input $strip_mid [expr {$control_y($input) + 0.2}] 0.3
        cut via3 $x_input $control_y($input)
        set y [expr {[gate_y $name] + 0.8}]
        gate_tab $name $x_gate $y 3
        vline metal3 $x_gate $y [expr {$control_y($drive) + 0.2}] 0.3
        cut via3 $x_gate $control_y($drive)
    }

    bar $gate_columns $low 0.3 {*}[reach $gate_columns $trunk($gate)]
    bar $vcmi_columns $high 0.3 {*}[reach $vcmi_columns]
    cut via3 $trunk($gate) $low
    vline metal4 $trunk($gate) [expr {$line_y($gate,2) - 0.2}] [expr {$low + 0.2}] 0.4
    tag $gate metal4 $trunk($gate) [expr {$low - 1.0}]

    # vcmi up between the shunts
    set x [expr {([center_x XMC${side}1] + [center_x XMC${side}2]) / 2.0}]
    vline metal3 $x $high [expr {$control_y(vcmi) + 0.2}] 0.3
    stack $x $control_y(vcmi) 3 4

    # shunt gates up to the cal lines
    foreach name $shunts net {cal cal_b} {
        set x [center_x $name]
        set y [expr {[gate_y $name] + 0.8}]
        gate_tab $name $x $y 3
        vline metal3 $x $y [expr {$control_y($net) + 0.2}] 0.3
        cut via3 $x $control_y($net)
    }
}

# folding-node demodulator under the array in the mirrors' ring, straight switches outside and crossed ones at
# the axis, csp switches left of it and csn switches mirrored on the right
foreach name {XMDP XMDXN XMDXP XMDN} { mos $name sg13_lv_nmos 2 0.13 4 }
set demod_top [expr {[lindex $array_ring 1] - $block_gap - 2.0}]
set x [expr {-$gap / 2.0}]
foreach left {XMDXN XMDP} right {XMDXP XMDN} {
    place $left [expr {$x - [size_x $left]}] [expr {$demod_top - [size_y $left]}]
    place $right [expr {-$x}] [expr {$demod_top - [size_y $right]}] mirror
    set x [expr {$x - [size_x $left] - $gap}]
}

# recycling mirrors below, sink sink diode sink between dummies, mirrored about the axis
foreach name {XM3A_1 XM3A_2 XM3A_3 XM3B XM4A_1 XM4A_2 XM4A_3 XM4B DN1 DN2 DN3 DN4} {
    mos $name sg13_lv_nmos 5 1.8 1
}
set mirror_top [expr {[bottom XMDP] - 1.6}]
set x [expr {-$gap / 2.0}]
foreach left {DN2 XM3A_3 XM3B XM3A_2 XM3A_1 DN1} right {DN3 XM4A_3 XM4B XM4A_2 XM4A_1 DN4} {
    place $left [expr {$x - [size_x $left]}] [expr {$mirror_top - [size_y $left]}]
    place $right [expr {-$x}] [expr {$mirror_top - [size_y $right]}] mirror
    set x [expr {$x - [size_x $left] - $gap}]
}
set mirror_ring [surround {DN1 DN4 XMDP XMDN}]
lset mirror_ring 3 [expr {[lindex $array_ring 1] - $block_gap}]
ring p {*}$mirror_ring

# demodulator bars, each cs net between the two folding nodes, which both span the row from trunk to trunk,
# so that either cs net couples to foldp as much as to foldn and the two chop states load alike
set demod_mid [middle XMDP]
set demod_bar(foldp) [expr {$demod_mid + $switch_bar_pitch}]
set demod_bar(csp) $demod_mid
set demod_bar(csn) $demod_mid
set demod_bar(foldn) [expr {$demod_mid - $switch_bar_pitch}]
foreach net {csp csn foldp foldn} devices {{XMDP XMDXN} {XMDXP XMDN} {XMDP XMDXP} {XMDXN XMDN}} {
    set xs {}
    foreach name $devices {
        set xs [concat $xs [expr {[string match cs* $net] ? [drains $name] : [sources $name]}]]
    }
    set ends [reach $xs $trunk($net)]
    if {[string match fold* $net]} { set ends [reach [list $trunk(foldp) $trunk(foldn)]] }
    bar $xs $demod_bar($net) 0.3 {*}$ends
    cut via3 $trunk($net) $demod_bar($net)
}
set demod_gate(dx) [expr {[gate_y XMDP] + 0.7}]
set demod_gate(ds) [expr {[gate_y XMDP] + 1.3}]
foreach net {ds ds dx dx} name {XMDP XMDN XMDXN XMDXP} {
    gate_tab $name [center_x $name] $demod_gate($net) 2
}
# both gate lines span the row, so the straight and crossed drives load alike
foreach net {ds dx} {
    hline metal2 [expr {[center_x XMDP] - 0.3}] [expr {[center_x XMDN] + 0.3}] $demod_gate($net) 0.3
    pin $net metal2 [center_x XMDN] $demod_gate($net)
}

set mirror_mid [middle XM3B]
set mirror_gate [gate_y XM3B]
set vss_columns {}
foreach dummy {DN1 DN2 DN3 DN4} {
    set vss_columns [concat $vss_columns [columns $dummy]]
    tie_gate $dummy [sources $dummy]
}
foreach side {3 4} fold {foldp foldn} mirror {mirp mirn} {
    set sinks [list XM${side}A_1 XM${side}A_2 XM${side}A_3]
    set diode XM${side}B
    set fold_columns {}
    foreach sink $sinks {
        set fold_columns [concat $fold_columns [drains $sink]]
        set vss_columns [concat $vss_columns [sources $sink]]
    }
    set vss_columns [concat $vss_columns [sources $diode]]
    set bar_y($fold,mirror) $mirror_mid
    set bar_y($mirror,mirror) [expr {$mirror_mid + 1.05}]
    bar $fold_columns $bar_y($fold,mirror) 0.5 {*}[reach $fold_columns $trunk($fold)]
    bar [drains $diode] $bar_y($mirror,mirror) 0.5 {*}[reach [concat [drains $diode] [center_x $diode]] $trunk($mirror)]
    cut via3 $trunk($fold) $bar_y($fold,mirror)
    cut via3 $trunk($mirror) $bar_y($mirror,mirror)

    # gate strip over the four devices, tied to the diode drain
    set xs {}
    foreach name [concat $sinks $diode] { set xs [concat $xs [columns $name]] }
    set xs [lsort -real $xs]
    hline metal1 [lindex $xs 0] [lindex $xs end] $mirror_gate 0.21
    set x [center_x $diode]
    stack $x [expr {$mirror_gate + 0.3}] 1 3
    vline metal3 $x $bar_y($mirror,mirror) [expr {$mirror_gate + 0.3}] 0.42

    # trunks up to the array
    vline metal4 $trunk($fold) [expr {$bar_y($fold,mirror) - 0.3}] [expr {$bar_y($fold,1) + 0.3}] 0.4
    vline metal4 $trunk($mirror) [expr {$bar_y($mirror,mirror) - 0.3}] [expr {$bar_y($mirror,1) + 0.3}] 0.4
}
set vss_y [expr {$mirror_mid - 1.05}]
bar $vss_columns $vss_y 0.5 [lindex $mirror_ring 0] [lindex $mirror_ring 2]
stack [lindex $mirror_ring 0] $vss_y 1 3
stack [lindex $mirror_ring 2] $vss_y 1 3

# output columns, the nmos cascode level with the channel, pmos cascode and source above
foreach side {P N} {
    mos XM5$side sg13_lv_nmos 8 2 6
    mos XM6$side sg13_lv_pmos 4 0.5 8
    mos XM7$side sg13_lv_pmos 5 2 6
}
set channel_bar_y [expr {$line_y(gn,2) + 1.2}]
set column_edge [expr {max([lindex $array_ring 2], [lindex $strip_ring(N) 2])}]
set column_x [expr {-$column_edge - $block_gap - $ring_clear - [size_x XM7P] / 2.0}]
foreach side {P N} x [list $column_x [expr {-$column_x}]] flip {"" mirror} {
    place_centered XM5$side $x [expr {$channel_bar_y + 2.0}] $flip
    set cascode_ring($side) [surround XM5$side]
    lset cascode_ring($side) 3 [expr {[lindex $cascode_ring($side) 3] + 1.2}]
    set y [expr {[lindex $cascode_ring($side) 3] + $block_gap + $ring_clear}]
    place_centered XM6$side $x [expr {$y + [size_y XM6$side] / 2.0}] $flip
    set y [expr {[top XM6$side] + 1.5}]
    place_centered XM7$side $x [expr {$y + [size_y XM7$side] / 2.0}] $flip
    set pmos_ring($side) [surround [list XM6$side XM7$side]]
    lset pmos_ring($side) 3 [expr {[lindex $pmos_ring($side) 3] + 1.0}]
    lset cascode_ring($side) 0 [lindex $pmos_ring($side) 0]
    lset cascode_ring($side) 2 [lindex $pmos_ring($side) 2]
    ring p {*}$cascode_ring($side)
    ring n {*}$pmos_ring($side)
}
set rail_vdd_top [expr {max([lindex $strip_well 3], [lindex $pmos_ring(P) 3], $control_y(vdd) + 0.5) + 2.0}]
set rail_vss_top [expr {$rail_vdd_top + $rail_pitch}]

foreach side {P N} sign {-1 1} cascode {csp csn} out {outp outn} drive {topp topn} source {tsp tsn} {
    set x0 [center_x XM7$side]
    set trunk($out) [expr {$x0 - $sign * $trunk_offset}]
    set trunk($drive) [expr {$x0 + $sign * $trunk_offset}]
    set trunk($source) [expr {$x0 - $sign * $trunk_offset / 2.0}]

    # nmos cascode, its source bar through the channel to a trunk down to the demodulator
    set name XM5$side
    bar [sources $name] $channel_bar_y 0.6 {*}[reach [sources $name] $trunk($cascode)]
    cut via3 $trunk($cascode) $channel_bar_y
    vline metal4 $trunk($cascode) [expr {$demod_bar($cascode) - 0.3}] [expr {$channel_bar_y + 0.3}] 0.4
    tag $cascode metal4 $trunk($cascode) [expr {$channel_bar_y - 1.0}]
    set bar_y($out,cascode) [expr {[middle $name] + 2.0}]
    bar [drains $name] $bar_y($out,cascode) 0.8 {*}[reach [drains $name]]
    cut via3 $trunk($out) $bar_y($out,cascode)
    set columns [columns $name]
    set bias_x(vbnc,$side) [expr {([lindex $columns 1] + [lindex $columns 2]) / 2.0}]
    set bias_y(vbnc) [expr {[gate_y $name] + 0.6}]
    gate_tab $name $bias_x(vbnc,$side) $bias_y(vbnc) 5

    # pmos cascode
    set name XM6$side
    set bar_y($source,pcascode) [expr {[middle $name] - 1.0}]
    set bar_y($out,pcascode) [expr {[middle $name] + 1.0}]
    bar [sources $name] $bar_y($source,pcascode) 0.6 {*}[reach [sources $name] $trunk($source)]
    bar [drains $name] $bar_y($out,pcascode) 0.6 {*}[reach [drains $name]]
    cut via3 $trunk($source) $bar_y($source,pcascode)
    cut via3 $trunk($out) $bar_y($out,pcascode)
    set bias_x(vbpc,$side) $x0
    set bias_y(vbpc) [expr {[gate_y $name] + 0.6}]
    gate_tab $name $x0 $bias_y(vbpc) 5

    # source, under cmfb control
    set name XM7$side
    set bar_y($drive,source) [expr {[middle $name] - 1.2}]
    set vdd_y [expr {[middle $name] + 1.2}]
    bar [drains $name] $bar_y($drive,source) 0.6 {*}[reach [drains $name] $trunk($drive)]
    bar [sources $name] $vdd_y 0.6 {*}[reach [sources $name]]
    cut via3 $trunk($drive) $bar_y($drive,source)
    set bias_x(vcmfb,$side) $x0
    set bias_y(vcmfb) [expr {[gate_y $name] + 0.6}]
    gate_tab $name $x0 $bias_y(vcmfb) 5
    foreach x [list [lindex [lsort -real [sources $name]] 0] [lindex [lsort -real [sources $name]] end]] {
        vline metal3 $x $vdd_y [expr {$rail_vdd_top + 0.3}] 0.6
    }
    set y [lindex $pmos_ring($side) 3]
    foreach x [list [expr {[lindex $pmos_ring($side) 0] + 1.1}] [expr {[lindex $pmos_ring($side) 2] - 1.1}]] {
        stack $x $y 1 3
        vline metal3 $x $y [expr {$rail_vdd_top + 0.3}] 0.6
    }
}

# bias lines across the cell on metal5
foreach net {vbnc vbpc vcmfb} {
    set x1 [expr {min($bias_x($net,P), -$bias_x($net,N))}]
    hline metal5 [expr {$x1 - 0.3}] [expr {-$x1 + 0.3}] $bias_y($net) 0.5
    pin $net metal5 $bias_x($net,P) $bias_y($net)
}

# top rails, vss above vdd
set cell_half [expr {[lindex $pmos_ring(N) 2] + 2.5}]
hline metal3 -$cell_half $cell_half $rail_vdd_top $rail_width
hline metal3 -$cell_half $cell_half $rail_vss_top $rail_width
foreach x [list [lindex [lsort -real [sources XM0]] 0] [lindex [lsort -real [sources XM0]] end]] {
    vline metal3 $x $vdd_bar_y $rail_vdd_top 0.6
    cut via3 $x $control_y(vdd)
}
# the well's straps stay on its ring, clear of the shunt gates' risers
foreach x [list [expr {[lindex $strip_well 0] + 0.21}] [expr {[lindex $strip_well 2] - 0.21}]] {
    stack $x $strip_top 1 3
    vline metal3 $x $strip_top $rail_vdd_top 0.6
}

# nmos switch rings reach the vss rail on metal2, under the vdd rail
foreach x [list [expr {[lindex $strip_ring(P) 0] + 1.0}] [expr {[lindex $strip_ring(N) 2] - 1.0}]] {
    stack $x $strip_top 1 2
    vline metal2 $x $strip_top [expr {$rail_vss_top + 0.3}] 0.4
    cut via2 $x $rail_vss_top
}

# top-node chopper above the rails, straight switches outside and crossed ones at the axis, tsp switches left
# of it and tsn switches mirrored on the right
foreach name {XMTP XMTXN XMTXP XMTN} { mos $name sg13_lv_pmos 4 0.13 6 }
set chop_bottom [expr {$rail_vss_top + $rail_width / 2.0 + 1.5 + 0.45 + $ring_clear}]
set x [expr {-$gap / 2.0}]
foreach left {XMTXN XMTP} right {XMTXP XMTN} {
    place $left [expr {$x - [size_x $left]}] $chop_bottom
    place $right [expr {-$x}] $chop_bottom mirror
    set x [expr {$x - [size_x $left] - $gap}]
}
set chop_ring [surround {XMTP XMTN}]
lset chop_ring 3 [expr {[lindex $chop_ring 3] + 1.2}]
ring n {*}$chop_ring

# chopper bars, each on to its trunk from the column below, every ts net between the two top nodes, which
# both span the cell from trunk to trunk as in the demodulator
set chop_mid [middle XMTP]
set chop_bar(topp) [expr {$chop_mid + 1.2}]
set chop_bar(tsp) $chop_mid
set chop_bar(tsn) $chop_mid
set chop_bar(topn) [expr {$chop_mid - 1.2}]
foreach net {tsp tsn topp topn} devices {{XMTP XMTXN} {XMTXP XMTN} {XMTP XMTXP} {XMTXN XMTN}} {
    set xs {}
    foreach name $devices {
        set xs [concat $xs [expr {[string match ts* $net] ? [drains $name] : [sources $name]}]]
    }
    set ends [reach $xs $trunk($net)]
    if {[string match top* $net]} { set ends [reach [list $trunk(topp) $trunk(topn)]] }
    bar $xs $chop_bar($net) 0.5 {*}$ends
    cut via3 $trunk($net) $chop_bar($net)
}
foreach side {P N} drive {topp topn} source {tsp tsn} {
    vline metal4 $trunk($drive) [expr {$bar_y($drive,source) - 0.3}] [expr {$chop_bar($drive) + 0.3}] 0.4
    vline metal4 $trunk($source) [expr {$bar_y($source,pcascode) - 0.3}] [expr {$chop_bar($source) + 0.3}] 0.4
    tag $drive metal4 $trunk($drive) [expr {$rail_vss_top + 1.2}]
    tag $source metal4 $trunk($source) [expr {$rail_vss_top + 1.2}]
}
set chop_gate(tx_b) [expr {[gate_y XMTP] + 0.6}]
set chop_gate(ts_b) [expr {[gate_y XMTP] + 1.2}]
foreach net {ts_b ts_b tx_b tx_b} name {XMTP XMTN XMTXN XMTXP} {
    gate_tab $name [center_x $name] $chop_gate($net) 2
}
foreach net {ts_b tx_b} {
    hline metal2 [expr {[center_x XMTP] - 0.3}] [expr {[center_x XMTN] + 0.3}] $chop_gate($net) 0.3
    pin $net metal2 [center_x XMTN] $chop_gate($net)
}

# chopper well down to the vdd rail on metal2, under the vss rail
foreach x [list [expr {[lindex $chop_ring 0] + 1.0}] [expr {[lindex $chop_ring 2] - 1.0}]] {
    stack $x [lindex $chop_ring 1] 1 2
    vline metal2 $x [expr {$rail_vdd_top - 0.3}] [lindex $chop_ring 1] 0.4
    cut via2 $x $rail_vdd_top
}

# bottom rails, vss above vdd
set rail_vss_bottom [expr {[lindex $mirror_ring 1] - 2.0}]
set rail_vdd_bottom [expr {$rail_vss_bottom - $rail_pitch}]
hline metal3 -$cell_half $cell_half $rail_vss_bottom $rail_width
hline metal3 -$cell_half $cell_half $rail_vdd_bottom $rail_width
foreach dummy {DN1 DN2 DN3 DN4} {
    set x [center_x $dummy]
    stack $x [lindex $mirror_ring 1] 1 3
    vline metal3 $x $rail_vss_bottom [lindex $mirror_ring 1] 0.6
}
foreach side {P N} {
    set x [expr {[lindex $cascode_ring($side) 0] + 2.0}]
    if {$side eq "N"} { set x [expr {[lindex $cascode_ring($side) 2] - 2.0}] }
    set y [lindex $cascode_ring($side) 1]
    stack $x $y 1 3
    vline metal3 $x $rail_vss_bottom $y 0.6
}

# power on metal4 at both edges, vdd outside
foreach sign {-1 1} {
    set x_vdd [expr {$sign * ($cell_half - 0.6)}]
    set x_vss [expr {$sign * ($cell_half - 2.0)}]
    vline metal4 $x_vdd [expr {$rail_vdd_bottom - 0.5}] [expr {$rail_vdd_top + 0.5}] 1.0
    vline metal4 $x_vss [expr {$rail_vss_bottom - 0.5}] [expr {$rail_vss_top + 0.5}] 1.0
    foreach y [list $rail_vdd_bottom $rail_vdd_top] { cut via3 $x_vdd $y 0.4 }
    foreach y [list $rail_vss_bottom $rail_vss_top] { cut via3 $x_vss $y 0.4 }
}

# output leads under the cascodes, output short switch on the axis
foreach side {P N} out {outp outn} {
    kit XRL$side rhigh w 4 l 3.6 bar 0
    place_centered XRL$side $trunk($out) [expr {$rail_vdd_bottom - 2.0 - [size_y XRL$side] / 2.0}]
}
mos XMO1 sg13_lv_nmos 2 0.13 1
mos XMO2 sg13_lv_pmos 4 0.13 1
set out_y [lindex [terminal XRLP R1] 1]
place_centered XMO1 0 $out_y
set short_ring [surround XMO1]
ring p {*}$short_ring
place_centered XMO2 0 [expr {[lindex $short_ring 1] - $block_gap - $ring_clear - [size_y XMO2] / 2.0}]
set short_b_ring [surround XMO2]
ring n {*}$short_b_ring

# the two short devices joined on metal2, drains on outp and sources on outn
set x_drain [drains XMO1]
set x_source [sources XMO1]
extend $x_drain [middle XMO2] [middle XMO1]
extend $x_source [middle XMO2] [middle XMO1]
bar $x_drain $out_y 0.3 [expr {$trunk(outp) - 0.3}] [expr {$x_drain + 0.105}]
bar $x_source $out_y 0.3 [expr {$x_source - 0.105}] [expr {$trunk(outn) + 0.3}]
foreach name {XMO1 XMO2} net {short short_b} {
    hline metal1 [expr {$x_drain - 0.55}] $x_drain [gate_y $name] 0.21
    pin $net metal1 [expr {$x_drain - 0.4}] [gate_y $name]
}
foreach x [list [expr {[lindex $short_ring 2] - 0.2}] [expr {[lindex $short_b_ring 0] + 0.2}]] \
    y [list [lindex $short_ring 3] [lindex $short_b_ring 3]] rail [list $rail_vss_bottom $rail_vdd_bottom] {
    stack $x $y 1 2
    vline metal2 $x $y [expr {$rail + 0.3}] 0.4
    cut via2 $x $rail
}

# output capacitors below, bottom plates up to the vss rail
foreach side {P N} out {outp outn} sign {-1 1} {
    set lead XRL$side
    set cap XCO$side
    # the generator clamps a cap_cmim to 30 um a side unless its limits are raised, and the deck allows 5625 um2
    kit $cap cap_cmim w 44 l 44 wmax 75 lmax 75
    set cap_top [expr {[bottom $lead] - 2.5}]
    place $cap [expr {$sign > 0 ? $cap_gap / 2.0 : -$cap_gap / 2.0 - [size_x $cap]}] [expr {$cap_top - [size_y $cap]}]

    # lead from the output trunk, then down on topmetal1 to the top plate
    lassign [terminal $lead R1] x1 y1
    lassign [terminal $lead R2] x2 y2
    stack $x1 $y1 2 4
    vline metal4 $trunk($out) [expr {$y1 - 0.3}] [expr {$bar_y($out,pcascode) + 0.3}] 0.4
    stack $x2 $y2 2 5
    cut metal5 $x2 $y2 0.5
    cut via5 $x2 $y2 0.31
    rect metal6 [expr {$x2 - 1.0}] [expr {$y2 + 1.0}] [expr {$x2 + 1.0}] [expr {$cap_top - 4.0}]
    pin $out metal4 $trunk($out) [expr {$bar_y($out,cascode) + 1.0}]

    # guard ring of the lead
    set x [expr {$x1 + 1.5}]
    set y [expr {[top $lead] - 0.45}]
    stack $x $y 1 2
    vline metal2 $x $y [expr {$rail_vss_bottom + 0.3}] 0.4
    cut via2 $x $rail_vss_bottom

    set x [expr {$sign > 0 ? [left $cap] + 5.3 : [right $cap] - 5.3}]
    rect metal5 [expr {$x - 1.5}] [expr {$cap_top - 1.0}] [expr {$x + 1.5}] [expr {$rail_vss_bottom + 0.5}]
    cut via4 $x $rail_vss_bottom 0.4
    cut metal4 $x $rail_vss_bottom 0.5
    cut via3 $x $rail_vss_bottom 0.4
}

pin foldp metal4 $trunk(foldp) $bar_y(foldp,mirror)
pin foldn metal4 $trunk(foldn) $bar_y(foldn,mirror)
pin vdd metal3 0 $rail_vdd_top
pin vss metal3 0 $rail_vss_top

select top cell
save pontrim_ota
gds write pontrim_ota
quit -noprompt
