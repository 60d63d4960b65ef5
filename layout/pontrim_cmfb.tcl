random seed 1
drc off
units microns
load pontrim_cmfb

# device kinds
set kinds {
    logic_p {sg13_lv_pmos w 1 l 0.13 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
    logic_n {sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
    delay_p {sg13_lv_pmos w 0.3 l 2 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
    delay_n {sg13_lv_nmos w 0.3 l 2 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
    switch_p {sg13_lv_pmos w 0.5 l 0.3 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
    switch_n {sg13_lv_nmos w 0.5 l 0.3 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
}

# rows, bottom up, with the cap plates' top edge at y 0
set y_land 0.91
set y_jog 2.0
set y_switch_tap 2.6
set y_b_line {ph2 3.2 ph2b 3.7 ph1 4.7 ph1b 5.2}
set y_switch_p 6.2
set y_bridge [expr {$y_switch_p + 1.3}]
set y_vb [expr {$y_switch_p + 2.1}]
set y_vcmref [expr {$y_switch_p + 2.7}]
set y_switch_n [expr {$y_switch_p + 3.4}]

# phase lines of one phase side by side, the two phases kept apart
set y_trunk [dict create ph2 [expr {$y_switch_n + 0.9}] ph2b [expr {$y_switch_n + 1.4}] \
    ph1 [expr {$y_switch_n + 2.6}] ph1b [expr {$y_switch_n + 3.1}]]
set y_vss [expr {$y_switch_n + 3.9}]
set y_logic_n [expr {$y_vss + 1.1}]
set track_pitch 0.5
set y_track0 [expr {$y_logic_n + 0.7 + 5 * $track_pitch}]
set y_logic_p [expr {$y_track0 + 0.8}]
set y_vdd [expr {$y_logic_p + 1.4}]

# columns, distances from the vertical axis
set logic_x {0.8 2.4 4.0 5.6 7.2 9.6 12.9}
set switch_x {TD 2.0 TB 5.0 TC 9.0 TA 18.6}
set x_b_drop {ph1b 14.6 ph1 15.2 ph2b 11.6 ph2 12.2}
set x_vdd_link 22.6
set cap_gap 1.0

# wire widths
set rail 0.5
set tm1 1.64

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# wires run past their end points by ext, enough for a via end cap
proc hwire {layer x1 x2 y {w 0.26} {ext 0.15}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $ext}] [expr {$y - $h}] [expr {max($x1, $x2) + $ext}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.26} {ext 0.15}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $ext}] [expr {$x + $h}] [expr {max($y1, $y2) + $ext}]
}

# a stub leaves a terminal flush and ends past its via
proc vstub {layer x from to {w 0.26}} {
    set h [expr {$w / 2.0}]
    set end [expr {$to > $from ? $to + 0.15 : $to - 0.15}]
    rect $layer [expr {$x - $h}] $from [expr {$x + $h}] $end
}

# one cut from metal n to n+1, with a pad of size on both metals
proc via {n x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    rect m$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m[expr {$n + 1}] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# topvia1 with its own metal5 and topmetal1 pads
proc topvia {x y} {
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc pin {inst terminal} {
    goto $inst/$terminal
    set b [box values]
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

proc pin_x {inst terminal} { return [lindex [pin $inst $terminal] 0] }
proc pin_y {inst terminal} { return [lindex [pin $inst $terminal] 1] }

proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

proc shift {inst dx dy} {
    select cell $inst
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
}

# places a device with its channel centred on x y, drain towards -x unless flipped
proc device {inst kind x y flip} {
    global kinds
    set spec [dict get $kinds $kind]
    box values $x $y $x $y
    magic::gencell sg13g2::[lindex $spec 0] $inst {*}[lrange $spec 1 end]
    set cx [expr {([pin_x $inst D] + [pin_x $inst S]) / 2.0}]
    shift $inst [snap [expr {$x - $cx}]] [snap [expr {$y - [pin_y $inst D]}]]
    if {$flip} {
        select cell $inst
        sideways
    }
    select clear
}

# places a mim cap with its inner edge on x_inner and its top edge on y 0
proc cap {inst size x_inner s} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $inst w $size l $size
    lassign [bbox $inst] x1 y1 x2 y2
    set x [expr {$s < 0 ? $x_inner - ($x2 - $x1) : $x_inner}]
    shift $inst [snap [expr {$x - $x1}]] [snap [expr {-$y2}]]
    return [bbox $inst]
}

# drain or source contact carried up to metal3, the pad runs away from the gate
proc sd_stack {x y away} {
    if {$away > 0} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
}

proc port_label {name layer x y index} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

proc track_y {index} {
    global y_track0 track_pitch
    return [expr {$y_track0 - $index * $track_pitch}]
}

# clock logic, phase 1 on the left (s -1) and phase 2 mirrored on the right
# column: kind, pmos, nmos, gate net, outer and inner nets of each, whether each drain is outer
set logic_columns {
    -1 {
        {logic XM23 XM24 ph1b {ph1 vdd} {ph1 vss} {1 1}}
        {logic XM21 XM22 del1 {ph1b vdd} {ph1b vss} {1 1}}
        {logic XM1 XM2 clk {clkb vdd} {clkb vss} {1 1}}
        {logic XM6 XM8 del2 {nor1s nor1} {nor1 vss} {0 1}}
        {logic XM5 XM7 clkd {vdd nor1s} {vss nor1} {0 0}}
        {delay XM13 XM14 nor1 {slow1 vdd} {slow1 vss} {1 1}}
        {delay XM15 XM16 slow1 {del1 vdd} {del1 vss} {1 1}}
    }
    1 {
        {logic XM27 XM28 ph2b {ph2 vdd} {ph2 vss} {1 1}}
        {logic XM25 XM26 del2 {ph2b vdd} {ph2b vss} {1 1}}
        {logic XM3 XM4 clkb {clkd vdd} {clkd vss} {1 1}}
        {logic XM10 XM12 del1 {nor2s nor2} {nor2 vss} {0 1}}
        {logic XM9 XM11 clkb {vdd nor2s} {vss nor2} {0 0}}
        {delay XM17 XM18 nor2 {slow2 vdd} {slow2 vss} {1 1}}
        {delay XM19 XM20 slow2 {del2 vdd} {del2 vss} {1 1}}
    }
}
set logic_tracks {del1 0 del2 1 clkd 2 clkb 3 slow1 4 ph1b 4 ph2b 4 slow2 4 nor1 5 nor2 5}
set logic_bridged {nor1s nor2s}

set pins {}
proc add_pin {net x y} {
    global pins
    dict lappend pins $net [list $x $y]
}

foreach {s columns} $logic_columns {
    foreach column $columns offset $logic_x {
        lassign $column kind pmos nmos gate pnets nnets d_outer
        set x [expr {$s * $offset}]
        device $pmos ${kind}_p $x $y_logic_p [expr {([lindex $d_outer 0] == 1) == ($s > 0)}]
        device $nmos ${kind}_n $x $y_logic_n [expr {([lindex $d_outer 1] == 1) == ($s > 0)}]

        # outer and inner terminals of each device
        foreach inst [list $pmos $nmos] nets [list $pnets $nnets] d $d_outer row {p n} {
            set outer [expr {$d ? "D" : "S"}]
            set inner [expr {$d ? "S" : "D"}]
            foreach terminal [list $outer $inner] net $nets {
                lassign [pin $inst $terminal] px py
                add_pin $net $px $py
                if {$net eq "vdd"} {
                    vwire m1 $px $py $y_vdd 0.26 0
                } elseif {$net eq "vss"} {
                    vwire m1 $px $py $y_vss 0.26 0
                } elseif {$net ni $logic_bridged} {
                    sd_stack $px $py [expr {$row eq "p" ? 1 : -1}]
                    if {[dict exists $logic_tracks $net]} {
                        set ty [track_y [dict get $logic_tracks $net]]
                        vwire m3 $px $py $ty
                        via 2 $px $ty 0.26
                    } else {
                        vwire m3 $px $y_logic_p $y_logic_n
                    }
                }
            }
        }

        # gate strap through the channel
        set gx [pin_x $pmos G]
        vwire m1 $gx [pin_y $pmos G] [pin_y $nmos G] 0.26 0
        add_pin gate_$gate $gx 0
        if {[dict exists $logic_tracks $gate]} {
            via 1 $gx [track_y [dict get $logic_tracks $gate]] 0.26
        }
        if {$gate eq "clk"} { set clk_x $gx }
    }
}

# local bridges of the nor gates
foreach net $logic_bridged {
    set xs {}
    foreach p [dict get $pins $net] { lappend xs [lindex $p 0] }
    set py [lindex [lindex [dict get $pins $net] 0] 1]
    hwire m1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $py
}
foreach net {nor1 nor2} {
    set xs {}
    foreach p [dict get $pins $net] {
        if {abs([lindex $p 1] - $y_logic_n) < 0.01} { lappend xs [lindex $p 0] }
    }
    hwire m1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y_logic_n
}

# channel tracks, each from its first to its last pin
foreach {net index} $logic_tracks {
    set xs {}
    foreach key [list $net gate_$net] {
        if {[dict exists $pins $key]} {
            foreach p [dict get $pins $key] { lappend xs [lindex $p 0] }
        }
    }
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [track_y $index]
}

# rails, taps and the logic well
set logic_left [lindex [bbox XM15] 0]
set logic_right [lindex [bbox XM19] 2]
hwire m1 [expr {-$x_vdd_link}] $x_vdd_link $y_vdd $rail
tap nsd nsc [expr {$logic_left + 0.3}] [expr {$logic_right - 0.3}] $y_vdd
rect nwell $logic_left [expr {$y_logic_p - 0.9}] $logic_right [expr {$y_vdd + 0.5}]
hwire m1 $logic_left $logic_right $y_vss $rail
tap psd psc [expr {$logic_left + 0.3}] [expr {$logic_right - 0.3}] $y_vss

# drivers drop straight onto the phase trunk
foreach net {ph1b ph1 ph2b ph2} {
    foreach p [dict get $pins $net] {
        lassign $p px py
        if {abs($py - $y_logic_n) < 0.01} {
            set ty [dict get $y_trunk $net]
            vwire m3 $px $py $ty
            via 2 $px $ty 0.26
            add_pin trunk_$net $px $ty
        }
    }
}

# switches, p side on the left and n side mirrored
# column: nmos, pmos, nmos gate, outer and inner nets, whether the drain is outer
set switch_columns {
    -1 {
        TD {XM39 XM40 ph2 {botp vcmfb} 1}
        TB {XM31 XM32 ph1 {vb botp} 0}
        TC {XM37 XM38 ph2 {topp outp} 1}
        TA {XM29 XM30 ph1 {vcmref topp} 0}
    }
    1 {
        TD {XM43 XM44 ph2 {botn vcmfb} 1}
        TB {XM35 XM36 ph1 {vb botn} 0}
        TC {XM41 XM42 ph2 {topn outn} 1}
        TA {XM33 XM34 ph1 {vcmref topn} 0}
    }
}
set complement {ph1 ph1b ph2 ph2b}

foreach {s columns} $switch_columns {
    set outer {}
    set inner {}
    set b_gates {}
    foreach {name column} $columns {
        lassign $column nmos pmos gate nets d_outer
        set x [expr {$s * [dict get $switch_x $name]}]
        set flip [expr {($d_outer == 1) == ($s > 0)}]
        device $nmos switch_n $x $y_switch_n $flip
        device $pmos switch_p $x $y_switch_p $flip
        set t_outer [expr {$d_outer ? "D" : "S"}]
        set t_inner [expr {$d_outer ? "S" : "D"}]
        dict set outer $name [pin_x $nmos $t_outer]
        dict set inner $name [pin_x $nmos $t_inner]

        # straps from the nmos to the pmos half
        foreach t [list $t_outer $t_inner] {
            vwire m1 [pin_x $nmos $t] [pin_y $nmos $t] [pin_y $pmos $t]
        }

        # gates up to the trunk and down to the lines under the pmos row
        lassign [pin $nmos G] gx gy
        set ty [dict get $y_trunk $gate]
        vstub m1 $gx $gy $ty
        via 1 $gx $ty 0.26
        add_pin trunk_$gate $gx $ty
        set bnet [dict get $complement $gate]
        lassign [pin $pmos G] gx gy
        set by [dict get $y_b_line $bnet]
        vstub m1 $gx $gy $by
        via 1 $gx $by 0.26
        dict lappend b_gates $bnet $gx
    }

    # phase lines under the pmos row, fed down between the switch columns. Each b line runs
    # beside its true phase, so what a pair couples onto a bottom plate cancels as in the
    # switches. Any net charge a phase edge leaves on botp or botn reaches vcmfb every period
    # and moves the output common mode by q/cs. The order within each pair, here and in the
    # trunk, was set from the extracted netlist so that both lines of a phase couple equally.
    foreach line {ph1b ph1 ph2 ph2b} gated {ph1b ph1b ph2b ph2b} {
        set xd [expr {$s * [dict get $x_b_drop $line]}]
        set by [dict get $y_b_line $line]
        set ty [dict get $y_trunk $line]
        set xs [concat $xd [dict get $b_gates $gated]]
        add_pin trunk_$line $xd $ty
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $by
        vwire m3 $xd $ty $by
        via 2 $xd $ty 0.26
        via 2 $xd $by 0.26
    }

    # bridges between the straps
    hwire m1 [dict get $inner TD] 0 $y_bridge
    hwire m1 [dict get $outer TD] [dict get $inner TB] $y_bridge
    hwire m1 [dict get $outer TC] [dict get $inner TA] $y_bridge

    # vb and vcmref across the axis on metal4
    stack [dict get $outer TB] $y_vb 1 4
    hwire m4 [dict get $outer TB] 0 $y_vb
    stack [dict get $outer TA] $y_vcmref 1 4
    hwire m4 [dict get $outer TA] 0 $y_vcmref

    # sense and sampling caps, the pairs side by side about the axis
    set sense [expr {$s < 0 ? "XC1" : "XC2"}]
    set sample [expr {$s < 0 ? "XC3" : "XC4"}]
    set sense_box [cap $sense 11.55 [expr {$s * $cap_gap / 2.0}] $s]
    set sense_outer [lindex $sense_box [expr {$s < 0 ? 0 : 2}]]
    set sample_box [cap $sample 8.15 [expr {$sense_outer + $s * $cap_gap}] $s]
    set sample_inner [lindex $sample_box [expr {$s < 0 ? 2 : 0}]]

    # top plates: drop from the strap to a topvia1 on an arm that reaches into the plate
    foreach x [list [dict get $inner TC] [dict get $inner TA]] {
        stack $x $y_bridge 1 3
        vwire m3 $x $y_bridge $y_land
        stack $x $y_land 3 5
        topvia $x $y_land
        rect m6 [expr {$x - $tm1 / 2.0}] -1.5 [expr {$x + $tm1 / 2.0}] $y_land
    }
    dict set drop_x [expr {$s < 0 ? "outp" : "outn"}] [dict get $inner TC]

    # bottom plate of the sampling cap, on metal5 to cross the phase lines far above them
    set xm [snap [expr {([dict get $outer TD] + [dict get $inner TB]) / 2.0}]]
    set x_tab [expr {$sample_inner + $s * 0.3}]
    stack $xm $y_bridge 1 5
    vwire m5 $xm $y_bridge $y_jog
    hwire m5 $xm $x_tab $y_jog
    rect m5 [expr {$x_tab - 0.3}] -0.5 [expr {$x_tab + 0.3}] [expr {$y_jog + 0.13}]
}

# phase trunk, each line from its first to its last pin
foreach net {ph1b ph1 ph2 ph2b} {
    set xs {}
    foreach p [dict get $pins trunk_$net] { lappend xs [lindex $p 0] }
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $y_trunk $net]
}

# vcmfb: both sense caps' bottom plates joined across the axis and one drop to the bridge
stack 0 $y_bridge 1 3
vwire m3 0 $y_bridge $y_land
stack 0 $y_land 3 5
rect m5 [expr {-$cap_gap / 2.0}] [lindex $sense_box 1] [expr {$cap_gap / 2.0}] [expr {$y_land + 0.3}]

# switch well, its tap and the supply links from the logic rail
set x_tap [expr {$x_vdd_link + 0.3}]
tap nsd nsc [expr {-$x_tap}] $x_tap $y_switch_tap
hwire m1 [expr {-$x_vdd_link}] $x_vdd_link $y_switch_tap $rail
rect nwell [expr {-$x_tap - 0.3}] [expr {$y_switch_tap - 0.5}] [expr {$x_tap + 0.3}] [expr {$y_switch_p + 0.9}]
foreach s {-1 1} {
    set x [expr {$s * $x_vdd_link}]
    stack $x $y_switch_tap 1 3
    vwire m3 $x $y_switch_tap $y_vdd
    stack $x $y_vdd 1 3
}

# vdd guard on metal2 between the lowest phase line and the caps' plates
hwire m2 [expr {-$x_vdd_link}] $x_vdd_link $y_switch_tap

# ports
set y_drop [expr {($y_bridge + $y_land) / 2.0}]
port_label vdd m1 0 $y_vdd 1
port_label vss m1 0 $y_vss 2
port_label clk m1 $clk_x [track_y 2.5] 3
port_label outp m3 [dict get $drop_x outp] $y_drop 4
port_label outn m3 [dict get $drop_x outn] $y_drop 5
port_label vcmref m4 0 $y_vcmref 6
port_label vb m4 0 $y_vb 7
port_label vcmfb m3 0 $y_drop 8

select top cell
gds write pontrim_cmfb
quit -noprompt
