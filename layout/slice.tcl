# ==============================================================================
# slice.tcl  interior slice of the flash converter in Magic
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing frame and primitives, all in um
# ------------------------------------------------------------------------------

# Each block draws in a frame of origin and vertical flip, so that stacked
# rows can share their rails.
set frame {0 0 1}

proc at {x y {flip 1}} { set ::frame [list $x $y $flip] }
proc on_grid {value} { expr {round($value * 200.0) / 200.0} }
proc X {x} { on_grid [expr {[lindex $::frame 0] + $x}] }
proc Y {y} { on_grid [expr {[lindex $::frame 1] + [lindex $::frame 2] * $y}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [X $x1]; set xb [X $x2]; set ya [Y $y1]; set yb [Y $y2]
    box values [expr {min($xa, $xb)}]um [expr {min($ya, $yb)}]um \
               [expr {max($xa, $xb)}]um [expr {max($ya, $yb)}]um
    paint $layer
}

proc horizontal {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vertical {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc centre {x y size} {
    set h [expr {$size / 2.0}]
    box values [on_grid [expr {[X $x] - $h}]]um [on_grid [expr {[Y $y] - $h}]]um \
               [on_grid [expr {[X $x] + $h}]]um [on_grid [expr {[Y $y] + $h}]]um
}

proc mcon {x y} { centre $x $y 0.17; sky130::mcon_draw }
proc via1 {x y} { centre $x $y 0.26; sky130::via1_draw }
proc via2 {x y} { centre $x $y 0.28; sky130::via2_draw }
proc via3 {x y} { centre $x $y 0.32; sky130::via3_draw }

# Via stack
proc vias {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
        if {$level > 1 && $level < $to - 1} {
            set metal m[expr {$level + 1}]
            rect $metal [expr {$x - 0.35}] [expr {$y - 0.21}] [expr {$x + 0.35}] [expr {$y + 0.21}]
        }
    }
}

# Via array over a box, cut by Magic when it writes the GDS
proc via_block {level x1 y1 x2 y2} {
    set xa [X $x1]; set xb [X $x2]; set ya [Y $y1]; set yb [Y $y2]
    box values [expr {min($xa, $xb)}]um [expr {min($ya, $yb)}]um \
               [expr {max($xa, $xb)}]um [expr {max($ya, $yb)}]um
    sky130::via${level}_draw
}

# Stacked via arrays for supply current
proc via_tower {x1 y1 x2 y2 from to} {
    for {set level $from} {$level < $to} {incr level} {
        via_block $level $x1 $y1 $x2 $y2
    }
}

# Poly contact up to metal 1
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y
    rect m1   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Taps under rails
proc ptap {x1 x2 y} {
    rect psd [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect psc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li  [expr {$x1 + 0.2}] [expr {$y - 0.17}] [expr {$x2 - 0.2}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    horizontal m1 $y $x1 $x2 0.7
}

proc ntap {x1 x2 y} {
    rect nwell [expr {$x1 - 0.1}] [expr {$y - 0.8}] [expr {$x2 + 0.1}] [expr {$y + 0.8}]
    rect nsd [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect nsc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li  [expr {$x1 + 0.2}] [expr {$y - 0.17}] [expr {$x2 - 0.2}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    horizontal m1 $y $x1 $x2 0.7
}

# Side of a guard ring along a centre line.  Sides that meet overlap in a
# square, which leaves no notch at the corner.
proc ptap_strip {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    foreach {layer grow inset} {psd 0.2 -0.2 psc 0.085 0.3 li 0.17 -0.17 mcon 0.085 0.3 m1 0.35 -0.35} {
        if {$xb - $xa > $yb - $ya} {
            rect $layer [expr {$xa + $inset}] [expr {$ya - $grow}] [expr {$xb - $inset}] [expr {$yb + $grow}]
        } else {
            rect $layer [expr {$xa - $grow}] [expr {$ya + $inset}] [expr {$xb + $grow}] [expr {$yb - $inset}]
        }
    }
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------

proc device {name model x y params {orient 0}} {
    set key "$model $params"
    if {![info exists ::cells($key)]} {
        set full [magic::gencell_defaults $model sky130 $params]
        set ::cells($key) [magic::gencell_makecell sky130::$model {*}$full]
    }
    box values 0 0 0 0
    if {[lindex $::frame 2] < 0} { set orient [dict get {0 v h 180} $orient] }
    getcell $::cells($key) $orient child 0 0 parent [X $x]um [Y $y]um
    identify $name
}

# Without options the generator draws no gate contact, and the gate is
# joined in poly where the wiring has room.
proc mos {name model x y w l {nf 1} {options {}}} {
    set params [dict merge {guard 0 topc 0 botc 0 viagate 0 viasrc 100 viadrn 100} \
                    [list w $w l $l nf $nf] $options]
    # The generator centres its cell on the contacts, so a contact on one side
    # only moves the channel: shift the cell back to keep (x, y) on the channel.
    set reach [expr {[string match p* $model] ? 0.32 : 0.275}]
    set sides [expr {[dict get $params botc] - [dict get $params topc]}]
    set shift [on_grid [expr {$sides * ($reach + 0.035) / 2.0}]]
    device $name sky130_fd_pr__$model $x [expr {$y - $shift}] $params
    set half [expr {$nf > 1 && $l < 0.185 ? 0.0925 : $l / 2.0}]
    set ::mos($name) [list $x $y $w $l $nf [expr {2 * ($half + 0.145)}] $model]
}

# Column k and finger i of a device
proc column {name k} {
    lassign $::mos($name) x y w l nf pitch
    on_grid [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

proc finger {name i} {
    lassign $::mos($name) x y w l nf pitch
    on_grid [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]
}

# Gate contacts above (1) or below (-1)
proc gate_y {name side} {
    lassign $::mos($name) x y w l nf pitch model
    set reach [expr {[string match p* $model] ? 0.32 : 0.275}]
    on_grid [expr {$y + $side * ($w / 2.0 + $reach)}]
}

# Gates of some fingers joined on one side.  From L 0.35 up the generator
# contacts every finger on both sides, and below it only odd fingers above
# and even fingers below, so a poly bar joins each run of neighbours to its
# contacted fingers.  One metal-1 bar takes all contacts of the side.
proc gate_bar {name side fingers {span {}}} {
    lassign $::mos($name) x y w l nf pitch
    set edge [expr {$y + $side * ($w / 2.0 + 0.08)}]
    set row [gate_y $name $side]
    set every [expr {$l >= 0.35}]
    set runs {}
    foreach i [lsort -integer $fingers] {
        if {[llength $runs] && $i == [lindex $runs end end] + 1} {
            lset runs end [concat [lindex $runs end] $i]
        } else {
            lappend runs [list $i]
        }
    }
    set contacts {}
    foreach run $runs {
        set found 0
        foreach i $run {
            if {$every || ($i % 2 == 1) == ($side > 0)} {
                lappend contacts [finger $name $i]
                mcon [finger $name $i] $row
                set found 1
            } else {
                vertical poly [finger $name $i] $edge $row $l
            }
        }
        if {!$found} { error "$name: fingers $run have no contact on side $side" }
        if {!$every && [llength $run] > 1} {
            rect poly [expr {[finger $name [lindex $run 0]] - $l / 2.0}] [expr {$row - 0.165}] \
                      [expr {[finger $name [lindex $run end]] + $l / 2.0}] [expr {$row + 0.165}]
        }
    }
    set contacts [lsort -real $contacts]
    set ends [list [lindex $contacts 0] [lindex $contacts end]]
    if {[llength $span]} { set ends $span }
    horizontal m1 $row [expr {[lindex $ends 0] - 0.145}] [expr {[lindex $ends 1] + 0.145}] 0.23
    set ::bars($name,$side) $contacts
}

# Upright res_high_po and its end pads
proc resistor {name x y w l} {
    set models {0.35 sky130_fd_pr__res_high_po_0p35 1.41 sky130_fd_pr__res_high_po_1p41}
    set model [dict get $models $w]
    device $name $model $x $y [list w $w l $l guard 0]
    set ::resistors($name) [list $x $y $l]
}

proc resistor_end {name side} {
    lassign $::resistors($name) x y l
    on_grid [expr {$y + $side * ($l / 2.0 + 1.0)}]
}

# Shared gate in poly, contact at the side
proc gate_line {x y1 y2 contact_x contact_y {width 0.15}} {
    vertical poly $x $y1 $y2 $width
    horizontal poly $contact_y $contact_x $x 0.2
    poly_contact $contact_x $contact_y
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Block pins and slice ports
proc pin {block net layer x y} { set ::pins($block,$net) [list $layer [X $x] [Y $y]] }
proc pin_x {block net} { lindex $::pins($block,$net) 1 }
proc pin_y {block net} { lindex $::pins($block,$net) 2 }

# A port is labelled on a square of its metal just inside the named edge
proc port {net layer side x y} {
    set ::frame {0 0 1}
    switch $side {
        w { set box [list $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]] }
        e { set box [list [expr {$x - 0.3}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]] }
        s { set box [list [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.3}]] }
        n { set box [list [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] $y] }
    }
    rect $layer {*}$box
    label $net c $layer
}

# ------------------------------------------------------------------------------
# Common-centroid input pair
# ------------------------------------------------------------------------------

# Units of two fingers on a shared drain in the order A B B A A B B A, with
# A gates contacted below and B gates above.  bar_y gives the metal-2 bars of
# the sources, the A drains and the B drains.  With dummies "source" a dummy
# finger ends each side of the array, its gate and sides on the source so
# that LVS drops it.  With "island" the array has none, and the caller draws
# its own.  The A units then take both ends of the array, so the B bar is
# drawn as long as the A bar, over uncontacted A gates, and both inputs see
# the same length of bar.
proc pair_array {name model x y w l units bar_y {dummies source}} {
    set first [expr {$dummies eq "source" ? 1 : 0}]
    set fingers [expr {2 * $units + 2 * $first}]
    mos $name $model $x $y $w $l $fingers {topc 1 botc 1}
    lassign $bar_y source_y drain_a_y drain_b_y
    set a_fingers {}
    set b_fingers {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set a [expr {$unit % 4 == 0 || $unit % 4 == 3}]
        set i [expr {$first + 2 * $unit}]
        if {$a} { lappend a_fingers $i [expr {$i + 1}] } else { lappend b_fingers $i [expr {$i + 1}] }
        via1 [column $name [expr {$i + 1}]] [expr {$a ? $drain_a_y : $drain_b_y}]
    }
    gate_bar $name -1 $a_fingers
    if {$first} {
        gate_bar $name 1 $b_fingers
    } else {
        gate_bar $name 1 $b_fingers [list [finger $name [lindex $a_fingers 0]] [finger $name [lindex $a_fingers end]]]
    }
    if {$first} {
        foreach {i k} [list 0 0 [expr {$fingers - 1}] $fingers] {
            set side [expr {$l >= 0.35 || $i % 2 ? 1 : -1}]
            set row [gate_y $name $side]
            mcon [finger $name $i] $row
            set column [column $name $k]
            vertical m1 $column [expr {$y + $side * $w / 2.0}] [expr {$row + $side * 0.115}] 0.23
            horizontal m1 $row $column [finger $name $i] 0.23
            via1 $column $source_y
        }
    }
    for {set k $first} {$k <= $fingers - $first} {incr k 2} { via1 [column $name $k] $source_y }
    horizontal m2 $source_y [column $name 0] [column $name $fingers] 0.4
    set drains [list [column $name [expr {$first + 1}]] [column $name [expr {$fingers - $first - 1}]]]
    horizontal m2 $drain_a_y {*}$drains
    horizontal m2 $drain_b_y {*}$drains
}

# Ends of the pair's gate bars, A below and B above
proc pair_gate {name side end} {
    set contacts [lsort -real $::bars($name,$side)]
    set xc [expr {$end eq "west" ? [lindex $contacts 0] : [lindex $contacts end]}]
    list $xc [gate_y $name $side]
}

# ------------------------------------------------------------------------------
# Comparator: StrongARM latch and NAND SR latch, one standard-cell row
# ------------------------------------------------------------------------------

# VSSA at 0, NMOS at 2.0, channel tracks at 4.0, 4.6 and 5.2, PMOS at 7.5,
# VDDA at 9.5.  The pair faces the string and the SR latch the logic.  The
# inputs enter at x = -3.0.
set comparator_west -3.0
set comparator_width 27.8
set drain_stub       1.25

# Buffer inverter
proc inverter {name x n_width p_width contact_y} {
    mos ${name}_n nfet_01v8 $x 2.0 $n_width 0.15
    mos ${name}_p pfet_01v8 $x 7.5 $p_width 0.18
    set n_top [expr {2.0 + $n_width / 2.0}]
    set p_bottom [expr {7.5 - $p_width / 2.0}]
    gate_line $x [expr {$n_top + 0.05}] [expr {$p_bottom - 0.05}] [expr {$x - 0.6}] $contact_y
    set out [column ${name}_n 1]
    rect m1 [expr {$out - 0.1}] 2.0 [expr {$out + 0.115}] 7.5
    return [expr {$out + 0.005}]
}

proc comparator {block x y} {
    at $x $y
    set width $::comparator_width
    set west [expr {$::comparator_west + 0.1}]

    # Rails
    ptap $west $width 0
    ntap $west $width 9.5
    rect nwell $west 5.6 $width 9.5

    # Input pair.  The dummy fingers stand on their own diffusion with every
    # terminal on VSSA, and taps close the pair in on all four sides.
    set pair ${block}_pair
    pair_array $pair nfet_01v8_lvt 2.2 2.0 2 0.35 4 {2.0 1.4 2.6} island
    foreach {side k} {-1 0 1 8} {
        set dummy ${block}_dummy$k
        set xd [expr {[column $pair $k] + $side * 0.88}]
        mos $dummy nfet_01v8_lvt $xd 2.0 2 0.35 1 {botc 1 viagate 100}
        rect m1 [expr {[column $dummy 0] - 0.115}] 0 [expr {[column $dummy 1] + 0.115}] 1.0
    }
    ptap_strip -2.3 0 -2.3 4.0
    ptap_strip 6.7 0 6.7 4.0
    ptap_strip -2.3 4.0 6.7 4.0
    set xg [lindex [pair_gate $pair -1 west] 0]
    foreach {net side} {INP -1 INN 1} {
        set yg [gate_y $pair $side]
        via1 $xg $yg
        horizontal m2 $yg $::comparator_west $xg
        pin $block $net m2 $::comparator_west $yg
    }

    # Tail switch
    foreach i {0 1 2} {
        set tail ${block}_tail$i
        mos $tail nfet_01v8 [expr {8.5 + 1.1 * $i}] 2.0 2 0.15 1 {topc 1 viagate 100}
        via1 [column $tail 0] 2.0
        vertical m1 [column $tail 1] 0 2.0 0.23
    }
    horizontal m1 [gate_y ${block}_tail0 1] 8.3 10.9 0.23
    horizontal m2 2.0 [column $pair 0] [column ${block}_tail2 0]

    # Cross-coupled latch
    mos ${block}_latchnp nfet_01v8_lvt 12.2 2.0 1.5 0.25
    mos ${block}_latchpp pfet_01v8 12.2 7.5 1.5 0.18
    mos ${block}_latchnn nfet_01v8_lvt 14.0 2.0 1.5 0.25
    mos ${block}_latchpn pfet_01v8 14.0 7.5 1.5 0.18
    gate_line 12.2 2.8 6.7 11.6 4.0 0.18
    gate_line 14.0 2.8 6.7 13.4 4.6 0.18
    rect m1 12.355 2.5 12.55 7.5
    rect m1 14.155 2.5 14.35 7.5
    via1 [column ${block}_latchnp 0] 1.4
    via1 [column ${block}_latchnn 0] 2.6
    horizontal m2 1.4 [column $pair 1] [column ${block}_latchnp 0]
    horizontal m2 2.6 [column $pair 3] [column ${block}_latchnn 0]
    horizontal m1 4.6 12.45 13.5
    via1 14.25 4.0
    via1 11.6 4.0
    horizontal m2 4.0 11.6 14.25

    # Precharge switches
    foreach {name x} {prechargedp 6.0 prechargedn 8.0 prechargen 9.2 prechargep 10.6} {
        mos ${block}_$name pfet_01v8 $x 7.5 0.5 0.18 1 {botc 1 viagate 100}
    }
    horizontal m1 [gate_y ${block}_prechargep -1] 5.8 10.85 0.23
    vertical m1 9.9 3.2 7.0
    pin $block CLK m1 9.9 5.0

    # The drains rise east of the pair, so that neither passes an input.
    # DRAINN's riser runs on above its precharge switch by drain_stub, which
    # makes up for the VSSA rail beside DRAINP's bar.
    via2 7.0 1.4
    vertical m3 7.0 1.4 7.5
    via2 7.0 7.5
    horizontal m2 7.5 [column ${block}_prechargedp 1] 7.0
    via1 [column ${block}_prechargedp 1] 7.5
    vertical m2 7.6 2.6 [expr {7.5 + $::drain_stub}] 0.26
    horizontal m2 7.5 7.6 [column ${block}_prechargedn 1]
    via1 [column ${block}_prechargedn 1] 7.5
    set decidep [column ${block}_prechargep 1]
    via1 $decidep 7.5
    via1 [column ${block}_latchpp 1] 7.5
    horizontal m2 7.5 $decidep [column ${block}_latchpp 1]
    set deciden [column ${block}_prechargen 1]
    via1 $deciden 7.5
    vertical m2 $deciden 7.5 8.1 0.26
    via1 [column ${block}_latchpn 1] 8.1
    horizontal m2 8.1 $deciden [column ${block}_latchpn 1]

    # Buffers
    set deciden_b [inverter ${block}_resetbuffer1 15.8 0.5 1 5.2]
    set reset_b   [inverter ${block}_resetbuffer2 17.4 0.5 1 4.6]
    set decidep_b [inverter ${block}_setbuffer1 19.0 0.5 1 4.6]
    set set_b     [inverter ${block}_setbuffer2 20.6 0.5 1 5.2]
    horizontal m1 5.2 14.25 15.3
    horizontal m1 4.6 $deciden_b 16.9
    horizontal m1 5.2 $decidep_b 20.1
    via1 12.45 4.6
    via1 18.4 4.6
    horizontal m2 4.6 12.45 18.4
    via1 $reset_b 5.2

    # NAND SR latch
    foreach {nand xb contact_y} {nand1 22.2 4.0 nand2 25.2 4.6} {
        set xa [expr {$xb + 1.5}]
        mos ${block}_${nand}nb nfet_01v8 $xb 2.0 2 0.15
        mos ${block}_${nand}na nfet_01v8 $xa 2.0 2 0.15
        mos ${block}_${nand}pb pfet_01v8 $xb 7.5 2 0.18
        mos ${block}_${nand}pa pfet_01v8 $xa 7.5 2 0.18
        gate_line $xb 3.05 6.45 [expr {$xb - 0.6}] $contact_y
        gate_line $xa 3.05 6.45 [expr {$xa - 0.6}] 5.2
        rect m1 [expr {$xb + 0.105}] 1.0 [expr {$xa - 0.105}] 1.3
        rect m1 [expr {$xa + 0.12}] 2.0 [expr {$xa + 0.335}] 7.5
        via1 [column ${block}_${nand}pb 1] 8.1
        via1 [column ${block}_${nand}pa 1] 8.1
        horizontal m2 8.1 [column ${block}_${nand}pb 1] [column ${block}_${nand}pa 1]
        vertical m1 [column ${block}_${nand}nb 0] 0 2.0 0.23
        foreach side {pb pa} { vertical m1 [column ${block}_${nand}$side 0] 7.5 9.5 0.23 }
    }
    horizontal m1 5.2 $set_b 23.2
    horizontal m2 5.2 $reset_b 26.1
    via1 26.1 5.2
    horizontal m1 4.6 23.9 24.7
    via1 26.93 4.0
    via1 21.6 4.0
    horizontal m2 4.0 21.6 26.93
    via1 23.93 4.6
    horizontal m2 4.6 23.93 $width
    pin $block OUT m2 $width 4.6
    pin $block OUTB m2 26.93 4.0

    # Sources to the rails
    foreach name {latchpp latchpn prechargedp prechargedn prechargen prechargep} {
        vertical m1 [column ${block}_$name 0] 7.5 9.5 0.23
    }
    foreach name {resetbuffer1 resetbuffer2 setbuffer1 setbuffer2} {
        vertical m1 [column ${block}_${name}_n 0] 0 2.0 0.23
        vertical m1 [column ${block}_${name}_p 0] 7.5 9.5 0.23
    }
    pin $block VSSA m1 1.0 0
    pin $block VDDA m1 1.0 9.5
}

# ------------------------------------------------------------------------------
# Tap select: sixteen rows of two transmission gates and an inverter
# ------------------------------------------------------------------------------

# Rows flip in pairs to share rails.  Taps and select lines enter on metal 3
# at the west edge, which faces the ladder.
set tap_row_height 4.9
set tap_width      23.6

# Transmission gate, tap bar at 3.44, output bar at 3.96
proc transmission_gate {name xn} {
    set xp [expr {$xn + 4.83}]
    mos ${name}_n nfet_01v8_lvt $xn 1.3 1 0.15 2 {topc 1 botc 1}
    gate_bar ${name}_n 1 {0 1}
    mos ${name}_p pfet_01v8_lvt $xp 3.7 1 0.35 12 {botc 1 viagate 100}
    set tap [column ${name}_n 2]
    set out [column ${name}_n 1]
    via1 [column ${name}_n 0] 1.05
    via1 $tap 1.05
    horizontal m2 1.05 [column ${name}_n 0] $tap 0.26
    via1 $out 1.55
    vertical m2 $out 1.55 3.96 0.26
    vertical m2 $tap 1.05 3.44 0.26
    for {set k 0} {$k <= 12} {incr k} {
        via1 [column ${name}_p $k] [expr {$k % 2 ? 3.96 : 3.44}]
    }
    horizontal m2 3.44 $tap [column ${name}_p 12]
    horizontal m2 3.96 $out [column ${name}_p 11]
    horizontal m1 [gate_y ${name}_p -1] \
        [expr {[finger ${name}_p 0] - 0.2}] [expr {[finger ${name}_p 11] + 0.2}] 0.23
    return [list $tap $xp]
}

proc tap_row {block row x y flip} {
    at $x $y $flip
    set name ${block}_row$row
    set width $::tap_width
    ptap 0.03 $width 0
    ntap 0.1 $width 4.9
    rect nwell 0 2.5 [expr {$width + 0.1}] 4.9

    lassign [transmission_gate ${name}_pos 1.9] tap_p refp_x
    lassign [transmission_gate ${name}_neg 11.5] tap_n refn_x

    # Select inverter
    mos ${name}_invn nfet_01v8 21.5 1.3 0.5 0.15
    mos ${name}_invp pfet_01v8 21.5 3.7 1 0.18
    gate_line 21.5 1.6 3.15 20.9 [gate_y ${name}_pos_n 1]
    rect m1 21.62 1.3 21.835 3.7
    vertical m1 [column ${name}_invn 0] 0 1.3 0.23
    vertical m1 [column ${name}_invp 0] 3.7 4.9 0.23

    # SEL and SEL_B bars
    set sel_y [gate_y ${name}_pos_n 1]
    horizontal m1 $sel_y 0.85 20.9 0.23
    horizontal m1 [gate_y ${name}_pos_p -1] 2.8 21.7 0.23

    # Inputs from the west edge
    vertical m1 0.85 1.3 $sel_y
    vias 0.85 1.3 1 3
    horizontal m3 1.3 0 0.85
    via2 $tap_p 2.4
    horizontal m3 2.4 0 $tap_p
    via2 $tap_n 3.2
    horizontal m3 3.2 0 $tap_n
    pin $block SEL$row m3 0 1.3
    pin $block TP$row m3 0 2.4
    pin $block TN$row m3 0 3.2

    # Outputs up to metal 4
    vias $refp_x 3.96 2 4
    vias $refn_x 3.96 2 4
    set ::tap_refp_x $refp_x
    set ::tap_refn_x $refn_x
}

proc tap_select {block x y} {
    set height [expr {16 * $::tap_row_height}]
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2 == 0} {
            tap_row $block $row $x [expr {$y + $row * $::tap_row_height}] 1
        } else {
            tap_row $block $row $x [expr {$y + ($row + 1) * $::tap_row_height}] -1
        }
    }
    at $x $y
    vertical m4 $::tap_refp_x 3.6 [expr {$height - 3.6}] 0.4
    vertical m4 $::tap_refn_x 3.6 [expr {$height - 3.6}] 0.4

    # Rails joined at the east end
    set east [expr {$::tap_width - 0.6}]
    vertical m2 $east 0 $height 0.4
    vertical m2 [expr {$east - 0.8}] 0 $height 0.4
    for {set row 0} {$row <= 16} {incr row} {
        set rail [expr {$row * $::tap_row_height}]
        if {$row % 2 == 0} { via1 $east $rail } else { via1 [expr {$east - 0.8}] $rail }
    }
    pin $block VSSA m2 $east 0
    pin $block VDDA m2 [expr {$east - 0.8}] 0
}

# ------------------------------------------------------------------------------
# Interpolation string: two strips a resistor, in two rows of columns
# ------------------------------------------------------------------------------

# Columns 0-1 hold the direct resistor, 2-3 the first and second segments,
# 4-5 the first quarter over the third segment and 6-7 the second quarter
# over the fourth.  A is at the top of the rows and B at the bottom, so the
# strings of stacked slices chain through the edges.  Each tap rises on
# metal 2 in its own column to its comparator's input height.  The N side is
# the P side moved east and up by one input spacing, so each pair of taps
# has the same wiring.
set string_pitch 1.0
set segment      17.1
set direct       30.9
set quarter      8.78

proc string_side {block side x dy a_y tap_targets stubs} {
    at $x $dy
    set p $::string_pitch
    set upper [expr {$a_y - $::segment / 2.0 - 1.0}]
    set lower [expr {$upper - $::segment - 2 * 2.08 - 0.6}]
    set junction [expr {$upper - $::segment / 2.0 - 1.0}]
    set quarter_y [expr {$junction + $::quarter / 2.0 + 1.0}]
    set direct_y [expr {$a_y - $::direct / 2.0 - 1.0}]

    foreach strip {0 1} {
        resistor ${block}_direct$side$strip [expr {$strip * $p}] $direct_y 0.35 $::direct
        resistor ${block}_segment${side}0$strip [expr {(2 + $strip) * $p}] $upper 0.35 $::segment
        resistor ${block}_segment${side}1$strip [expr {(2 + $strip) * $p}] $lower 0.35 $::segment
        resistor ${block}_quarter${side}0$strip [expr {(4 + $strip) * $p}] $quarter_y 0.35 $::quarter
        resistor ${block}_segment${side}2$strip [expr {(4 + $strip) * $p}] $lower 0.35 $::segment
        resistor ${block}_quarter${side}1$strip [expr {(6 + $strip) * $p}] $quarter_y 0.35 $::quarter
        resistor ${block}_segment${side}3$strip [expr {(6 + $strip) * $p}] $lower 0.35 $::segment
    }

    set bottom_end [resistor_end ${block}_segment${side}10 -1]
    set top_end [resistor_end ${block}_segment${side}10 1]
    set quarter_bottom [resistor_end ${block}_quarter${side}00 -1]
    set quarter_top [resistor_end ${block}_quarter${side}00 1]

    # Dummies at both ends, shorted to VSSA from the ring below
    resistor ${block}_dummy${side}0 [expr {-$p}] $direct_y 0.35 $::direct
    resistor ${block}_dummy${side}1 [expr {8 * $p}] $lower 0.35 $::segment
    resistor ${block}_dummy${side}2 [expr {8 * $p}] $quarter_y 0.35 $::quarter
    vertical m1 [expr {-$p}] [expr {-$dy}] [expr {$a_y + 0.9}]
    vertical m1 [expr {8 * $p}] [expr {-$dy}] [expr {$quarter_top + 0.9}]

    # Links at the ends
    set a_end [resistor_end ${block}_direct${side}0 1]
    set tap0 [resistor_end ${block}_direct${side}0 -1]
    horizontal m1 $a_end 0 [expr {7 * $p}]
    horizontal m1 $tap0 0 $p
    foreach k {2 3} { vertical m1 [expr {$k * $p}] $top_end $quarter_bottom 0.25 }
    horizontal m1 $quarter_bottom [expr {2 * $p}] [expr {5 * $p}]
    horizontal m1 $top_end [expr {4 * $p}] [expr {7 * $p}]
    foreach k {6 7} { vertical m1 [expr {$k * $p}] $top_end $quarter_bottom 0.25 }
    horizontal m1 $bottom_end [expr {2 * $p}] [expr {5 * $p}]
    horizontal m1 $bottom_end [expr {6 * $p}] [expr {7 * $p}]
    horizontal m1 $quarter_top [expr {4 * $p}] [expr {5 * $p}]
    horizontal m1 $quarter_top [expr {6 * $p}] [expr {7 * $p}]

    # A rises and B enters on the same column
    set edge_x [expr {7 * $p}]
    via1 $edge_x $a_end
    vertical m2 $edge_x $a_end [expr {$::slice_pitch - $dy}] 0.26
    via1 $edge_x $bottom_end
    vertical m2 $edge_x [expr {-$dy}] $bottom_end 0.26
    pin $block A$side m1 0 $a_end
    pin $block OUT$side m2 $edge_x [expr {$::slice_pitch - $dy}]
    pin $block B$side m2 $edge_x [expr {-$dy}]

    # Taps to the comparators, each riser running on above its upper end by
    # its stub
    set ends [list 0 $tap0 [expr {4 * $p}] $quarter_top [expr {2 * $p}] $bottom_end [expr {6 * $p}] $quarter_top]
    set k 0
    foreach {tap_x tap_y} $ends target $tap_targets stub $stubs {
        set target [expr {$target - $dy}]
        set low [expr {min($tap_y, $target)}]
        set high [expr {max($tap_y, $target) + $stub}]
        via1 $tap_x $tap_y
        vertical m2 $tap_x $low $high 0.26
        via2 $tap_x $target
        pin $block T$side$k m3 $tap_x $target
        incr k
    }
}

# ------------------------------------------------------------------------------
# Preamp: two crossed common-centroid pairs on resistor loads
# ------------------------------------------------------------------------------

# Origin on the centre line.  Tails at 5.0, pair B at 15.0, pair A at 26.0,
# loads from 32.5 to 47.6.  The left half carries OUTN and the right half
# OUTP, so the neutralising capacitors, the loads and the output risers are
# mirror images.  The drain bars are metal 2 across each array, and the
# risers are metal 3 over it, each taking its own bars only.
proc preamp {block x y} {
    at $x $y

    # Tails
    foreach {side xc} {a -4.6 b 4.6} {
        set tail ${block}_tail$side
        mos $tail nfet_01v8 $xc 5.0 8 0.5 10 {topc 1 viagate 100}
        for {set k 0} {$k <= 10} {incr k 2} {
            via1 [column $tail $k] 2.0
            via2 [column $tail $k] 2.0
        }
        for {set k 1} {$k < 10} {incr k 2} { via1 [column $tail $k] 7.5 }
        horizontal m2 7.5 [column $tail 1] [column $tail 9] 0.4
    }
    horizontal m2 2.0 [column ${block}_taila 0] [column ${block}_tailb 10] 0.8
    ptap -8.8 8.8 0.2
    foreach tail {taila tailb} {
        for {set k 0} {$k <= 10} {incr k 2} { vertical m1 [column ${block}_$tail $k] 0.2 1.0 0.23 }
    }
    horizontal m1 [gate_y ${block}_taila 1] -10.85 8.75 0.23
    pin $block VTAIL m1 -10.7 [gate_y ${block}_taila 1]
    pin $block VSSA m2 0 2.0

    # Power-down switch
    set powerdown ${block}_powerdown
    mos $powerdown nfet_01v8 -10.3 6.5 1 0.15
    vertical m1 [column $powerdown 0] 2.0 6.5 0.23
    vias [column $powerdown 0] 2.0 1 3
    vertical m1 [column $powerdown 1] 6.5 [gate_y ${block}_taila 1] 0.23
    vertical poly -10.3 5.2 6.05 0.15
    horizontal poly 5.3 -11.1 -10.3 0.2
    poly_contact -11.1 5.3
    pin $block PD m1 -11.1 5.3

    # Pairs.  Each gate bar is taken at both ends: the inputs and references
    # enter at the west or east end, and the capacitors take the other.
    pair_array ${block}_pairb nfet_01v8_lvt 0 15.0 9.0 0.3 8 {12.6 15.0 17.4}
    pair_array ${block}_paira nfet_01v8_lvt 0 26.0 9.0 0.3 8 {23.6 26.0 28.4}
    foreach {pair net side} {paira INP -1 paira REFP 1 pairb INN -1 pairb REFN 1} {
        foreach end {west east} {
            lassign [pair_gate ${block}_$pair $side $end] xg yg
            via1 $xg $yg
            pin $block $net,$end m2 $xg $yg
        }
    }

    # Taps beside the pairs, returned on metal 3 to the rail under the tails
    foreach xt {-6.0 6.0} {
        ptap_strip $xt 9.9 $xt 31.1
        vias $xt 12.0 1 3
        vertical m3 $xt 2.0 12.0
    }

    # Tails up to their pairs, with via arrays for a whole tail's current
    foreach {xr low high} {-3.5 7.5 23.6 3.5 7.5 12.6} {
        foreach y [list $low $high] {
            via_block 2 [expr {$xr - 0.6}] [expr {$y - 0.14}] [expr {$xr + 0.6}] [expr {$y + 0.14}]
        }
        vertical m3 $xr $low $high 0.4
    }

    # Output risers, OUTN on pair A's A drains and pair B's B drains
    set outn_y 35.05
    set outp_y 32.5
    foreach {xr y} {-1.0 26.0 -1.0 17.4 1.0 28.4 1.0 15.0} {
        via_block 2 [expr {$xr - 0.34}] [expr {$y - 0.14}] [expr {$xr + 0.34}] [expr {$y + 0.14}]
    }
    vertical m3 -1.0 17.4 [expr {$outn_y + 0.15}] 0.4
    vertical m3 1.0 15.0 $outp_y 0.4

    # Loads
    set load_y [expr {$outp_y + 13.1 / 2.0 + 1.0}]
    foreach {name xl} {loadn0 -3.0 loadn1 -1.0 loadp0 1.0 loadp1 3.0} {
        resistor ${block}_$name $xl $load_y 1.41 13.1
    }
    set vdda_y [resistor_end ${block}_loadn0 1]
    horizontal m1 $outp_y -2.345 -1.655 0.6
    horizontal m1 $outp_y 1.655 2.345 0.6
    foreach xr {-1.0 1.0} {
        via_tower [expr {$xr - 0.5}] [expr {$outp_y - 0.6}] [expr {$xr + 0.5}] [expr {$outp_y + 0.6}] 1 3
    }
    horizontal m1 $vdda_y -3.655 3.655 0.8
    foreach xl {-3.0 -1.0 1.0 3.0} {
        via_tower [expr {$xl - 0.45}] [expr {$vdda_y - 0.4}] [expr {$xl + 0.45}] [expr {$vdda_y + 0.4}] 1 3
    }
    pin $block VDDA m3 0 $vdda_y

    # Neutralising capacitors
    preamp_capacitors $block $outp_y
    pin $block OUTN m3 -1.0 $outn_y
    pin $block OUTP m3 1.0 $outp_y
}

# The capacitors stand above the OUTN run to the string, mirrored about the
# centre line, the input ones below the reference ones.  Each top plate drops
# on metal 4 outside the taps to the end of its gate bar on its own side.
# The bottom plates join on metal 4 at their contact columns, which reach the
# output's metal 3 at the height of the OUTP run.  REFN's drop runs on below
# its bar, and OUTP's join above the capacitors, to balance the extracted
# capacitance of REFP and REFN and of OUTP and OUTN.
set input_cap      {w 2.6 l 2.6}
set reference_cap  {w 3.7 l 3.7}
set refn_stub      3.0
set outp_stub      6.0

proc preamp_capacitors {block outp_y} {
    set input_x     7.2
    set input_y     38.1
    set reference_x 9.2
    set reference_y 42.8
    set bottom_x    4.5
    set run_y       [expr {$outp_y + 1.0}]
    set drops [list \
        -1 cneutinn pairb -1 $input_x     $input_y     $::input_cap     0 \
         1 cneutinp paira -1 $input_x     $input_y     $::input_cap     0 \
        -1 cneutp   paira  1 $reference_x $reference_y $::reference_cap 0 \
         1 cneutn   pairb  1 $reference_x $reference_y $::reference_cap $::refn_stub]
    foreach {sign name pair side xc yc caps stub} $drops {
        set xm [expr {$sign * $xc}]
        device ${block}_$name sky130_fd_pr__cap_mim_m3_1 [expr {$xm - $sign * 0.73}] $yc $caps \
            [expr {$sign < 0 ? 0 : "h"}]
        lassign [pair_gate ${block}_$pair $side [expr {$sign < 0 ? "west" : "east"}]] xg row
        vertical m4 $xm [expr {$row - $stub}] $yc 0.6
        vias $xm $row 2 4
        horizontal m2 $row $xg $xm
    }
    foreach sign {-1 1} {
        set xb [expr {$sign * $bottom_x}]
        set contact [expr {$sign * ($reference_x - 3.25)}]
        set top [expr {$reference_y + ($sign > 0 ? $::outp_stub : 0)}]
        vertical m4 $xb $run_y $top 0.52
        horizontal m4 $reference_y $xb $contact 0.52
        via3 $xb $run_y
        rect m3 [expr {$sign * 0.45}] $outp_y [expr {$sign * 1.55}] [expr {$run_y + 0.15}]
    }
    horizontal m3 $run_y -1.0 [expr {-$bottom_x - 0.3}]
}

# ------------------------------------------------------------------------------
# Input switch: thick-oxide series switches, calibration gates, two inverters
# ------------------------------------------------------------------------------

# Drawn in slice coordinates about the centre line xs.  The series switches
# sit low in their own thick-oxide region, P west and N east, and the
# calibration gates and inverters share a row above them.  CAL_D and CAL_B
# run on metal 2 between the two calibration gates.
proc switch_inverter {name x mirror contact_y} {
    mos ${name}_n nfet_01v8 $x 11.0 1 0.15
    mos ${name}_p pfet_01v8 $x 16.5 2 0.18
    set out [expr {$mirror ? 0 : 1}]
    set source [expr {1 - $out}]
    set contact_x [expr {$x + ($mirror ? 0.6 : -0.6)}]
    gate_line $x 11.55 15.45 $contact_x $contact_y
    set xo [column ${name}_n $out]
    vertical m1 $xo 11.0 16.5 0.23
    vertical m1 [column ${name}_n $source] 9.3 11.0 0.23
    vertical m1 [column ${name}_p $source] 16.5 19.0 0.23
    list $contact_x $xo
}

set series_fingers 10

proc input_switch {block xs} {
    at 0 0
    set cal_d_y 12.275
    set cal_b_y 15.18

    # Series switches
    set fingers $::series_fingers
    foreach {side xd} [list P [expr {$xs - 4.8}] N [expr {$xs + 4.8}]] {
        set name ${block}_series$side
        mos $name nfet_g5v0d10v5 $xd 5.0 6 0.5 $fingers {topc 1 viagate 100}
        for {set k 0} {$k <= $fingers} {incr k} { via1 [column $name $k] [expr {$k % 2 ? 6.2 : 3.8}] }
        horizontal m2 3.8 [column $name 0] [column $name $fingers]
        horizontal m2 6.2 [column $name 1] [column $name [expr {$fingers - 1}]]
        pin $block VIN$side m2 $xd 3.8
    }
    horizontal m1 [gate_y ${block}_seriesP 1] [expr {$xs - 9.0}] [expr {$xs + 9.0}] 0.23
    pin $block VGATE m1 [expr {$xs - 8.8}] [gate_y ${block}_seriesP 1]

    # Rails of the row
    ptap [expr {$xs - 8.5}] [expr {$xs + 8.5}] 9.3
    ntap [expr {$xs - 8.5}] [expr {$xs + 8.5}] 19.0
    rect nwell [expr {$xs - 8.6}] 14.2 [expr {$xs + 8.6}] 19.0

    # Calibration gates, output side towards the outer riser
    foreach {side sign} {P -1 N 1} {
        set xt [expr {$xs + $sign * 6.5}]
        set n ${block}_calibrate_n$side
        set p ${block}_calibrate_p$side
        mos $n nfet_01v8_lvt $xt 11.0 2 0.15 1 {topc 1 viagate 100}
        mos $p pfet_01v8_lvt $xt 16.5 2 0.35 4 {botc 1 viagate 100}
        set out [column $n [expr {$sign < 0 ? 0 : 1}]]
        set in [column $n [expr {$sign < 0 ? 1 : 0}]]
        via1 $out 10.6
        vertical m2 $out 10.6 16.0 0.26
        foreach k {0 2 4} { via1 [column $p $k] 16.0 }
        foreach k {1 3} { via1 [column $p $k] 17.0 }
        horizontal m2 16.0 [column $p 0] [column $p 4]
        horizontal m2 17.0 [column $p 1] [column $p 3]
        vias $in 11.4 1 3
        vertical m3 $in [expr {$side eq "N" ? 9.6 : 11.4}] 17.0
        via2 $in 17.0
        set inner [expr {$xs + $sign * 5.4}]
        horizontal m1 [gate_y $n 1] $xt $inner 0.23
        via1 $inner [gate_y $n 1]
        horizontal m1 [gate_y $p -1] [expr {$xt - 1.5}] [expr {$xt + 1.5}] 0.23
        via1 $inner [gate_y $p -1]
        pin $block CAL$side m3 $in 11.4
        pin $block OUT$side m2 [column $p [expr {$sign < 0 ? 0 : 4}]] 16.0
    }
    horizontal m2 $cal_d_y [expr {$xs - 5.4}] [expr {$xs + 5.4}]
    horizontal m2 $cal_b_y [expr {$xs - 5.4}] [expr {$xs + 5.4}]

    # Inverters from CAL to CAL_B and on to CAL_D
    lassign [switch_inverter ${block}_first [expr {$xs - 1.6}] 0 13.7] first_in cal_b
    lassign [switch_inverter ${block}_second [expr {$xs + 1.6}] 1 13.7] second_in cal_d
    via1 $cal_b $cal_b_y
    via1 $cal_d $cal_d_y
    via1 $second_in 13.7
    vertical m2 $second_in 13.7 $cal_b_y 0.26
    pin $block CAL m1 $first_in 13.7
}

# ==============================================================================
# Slice
# ==============================================================================

# Slices stack in y at the pitch of the tap select's sixteen rows, and the
# VSSA rails along both edges are shared with the neighbours.  The tap
# select takes every tap and select at the west edge, beside the ladder.
# Buses of the shared lines follow, then the input switch under the preamp,
# the string and the four comparators at the east edge, beside the logic.
set slice_pitch  78.4
set slice_width  110.8
# The inputs sit between quiet lines at equal spacing, so that each sees
# the same neighbours.
set buses {
    CAL    {24.1  0.4}
    PD     {25.0  0.4}
    VINP   {26.2  1.0}
    VINN   {27.7  1.0}
    VTAIL  {28.9  0.4}
    VGATE  {29.8  0.4}
}
set ring_west    31.0
set ring_east    76.5
set centre_x     44.0
set preamp_y     28.0
set inp_riser    34.0
set inn_riser    54.0
set string_x     56.0
set n_string_x   67.0
set output_y     60.5
set input_step   2.55
set compare_ring 77.7
set compare_x    81.4
set compare_east 110.0

proc bus {net} { lindex [dict get $::buses $net] 0 }

# Bus down to metal 3 and along to a point
proc from_bus {net y x {down 3}} {
    at 0 0
    via3 [bus $net] $y
    horizontal m3 $y [bus $net] $x
    if {$down < 3} { vias $x $y $down 3 }
}

cellname rename (UNNAMED) slice
load slice

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

tap_select taps 0 0
preamp pre $centre_x $preamp_y
input_switch switch $centre_x

# Comparators by level from the bottom, each at a quarter of the pitch and
# never flipped, so that every input pair sees the same surroundings
set levels {0 2 1 3}
set quarter_pitch [expr {$slice_pitch / 4.0}]
foreach index $levels level {0 1 2 3} {
    set level_y($index) [expr {$level * $quarter_pitch}]
    comparator comp$index $compare_x $level_y($index)
}

# TP0's riser runs on above its tap, so that CN2's line crosses it as it
# crosses TN0's.
set riser_stubs {P {1.2 0 0 0} N {0 0 0 0}}
foreach {side net x dy} [list P INP $string_x 0 N INN $n_string_x $input_step] {
    set targets {}
    foreach index {0 1 2 3} { lappend targets [pin_y comp$index $net] }
    string_side string $side $x $dy $output_y $targets [dict get $riser_stubs $side]
}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

# One around the front end and string, one around the comparators.  Their
# sides along the edges are shared with the slices above and below.
at 0 0
foreach y [list 0 $slice_pitch] {
    ptap_strip [expr {$tap_width - 1.0}] $y $ring_east $y
    ptap_strip $compare_ring $y $compare_east $y
}
foreach x [list $ring_west $ring_east $compare_ring $compare_east] {
    ptap_strip $x 0 $x $slice_pitch
}

# ------------------------------------------------------------------------------
# Shared lines
# ------------------------------------------------------------------------------

dict for {net spec} $buses {
    lassign $spec x width
    vertical m4 $x 0 $slice_pitch $width
}

# Inputs and the gate drive.  Both feeds pass under the switches, and VINP
# runs on past its own by as much as VINN's is longer.
set vinp_stub 8.1
foreach {net y} {VINP 1.45 VINN 0.7} {
    set xd [pin_x switch $net]
    from_bus $net $y $xd
    via2 $xd $y
    vertical m2 $xd $y 3.8 0.26
}
horizontal m3 1.45 [pin_x switch VINP] [expr {[pin_x switch VINP] + $vinp_stub}]
from_bus VGATE [pin_y switch VGATE] [pin_x switch VGATE] 1

# Mode line, bias and power-down
from_bus CAL 13.7 [expr {$ring_west + 2.5}]
vias [expr {$ring_west + 2.5}] 13.7 1 3
horizontal m1 13.7 [expr {$ring_west + 2.5}] [pin_x switch CAL] 0.23
from_bus VTAIL [pin_y pre VTAIL] [pin_x pre VTAIL] 1
from_bus PD [pin_y pre PD] [pin_x pre PD] 1

# Calibration levels enter on tap-select rails
foreach {net y} {CALP 14.7 CALN 9.8} {
    horizontal m3 $y 0 [pin_x switch $net]
}

# Switch outputs to the preamp.  INN's riser runs on to pair A's height,
# as far as INP's.
set inp_y [pin_y pre INP,west]
set inn_y [pin_y pre INN,east]
horizontal m2 6.2 $inp_riser [column switch_seriesP [expr {$series_fingers - 1}]]
horizontal m2 6.2 [column switch_seriesN 1] $inn_riser
horizontal m2 16.0 $inp_riser [pin_x switch OUTP]
horizontal m2 16.0 [pin_x switch OUTN] $inn_riser
vertical m2 $inp_riser 6.05 [expr {$inp_y + 0.15}] 0.3
vertical m2 $inn_riser 6.05 [expr {$inp_y + 0.15}] 0.3
horizontal m2 $inp_y $inp_riser [pin_x pre INP,west]
horizontal m2 $inn_y [pin_x pre INN,east] $inn_riser

# References from the tap select to the west ends of their bars, REFN
# reaching its capacitor through its bar.  Every row's TN line passes under
# the REFP strap, so REFN's line starts near the west edge, under that strap,
# to make up the difference.
set refp_y [pin_y pre REFP,west]
set refn_y [pin_y pre REFN,west]
via3 $tap_refp_x $refp_y
horizontal m3 $refp_y $tap_refp_x [expr {$centre_x - 9.2}]
via3 $tap_refn_x $refn_y
set refn_drop [expr {$centre_x - 4.3}]
horizontal m3 $refn_y 1.6 $refn_drop
via2 $refn_drop $refn_y
horizontal m2 $refn_y $refn_drop [pin_x pre REFN,west]

# Preamp outputs to the A ends of the strings.  OUTP runs on over its
# string to the riser column.
set outp_run [expr {$output_y + 1.0}]
horizontal m3 $outp_run [pin_x pre OUTP] [pin_x string OUTP]
via2 [pin_x string OUTP] $outp_run
horizontal m3 [pin_y string AN] [pin_x pre OUTN] [pin_x string AN]
vias [pin_x string AN] [pin_y string AN] 1 3

# String taps to the comparators.  Each CN line starts over the P string,
# level with its partner, except CN3's, which stops short of the OUTN run.
# Both lines of comparator 2 start west of TP0's riser, so that CP0 and CN0
# each cross both.  The CN lines make up the rest in stubs beside the
# comparator ring, rising from their own inputs, where they face no other
# comparator's wiring.  A stub beside another comparator's tap would take
# that comparator's kickback into one input only and move the threshold.
set tap_start_p [list [pin_x string TP0] [pin_x string TP1] [expr {[pin_x string TP0] - 0.4}] \
                      [pin_x string TP3]]
set tap_start_n [lreplace $tap_start_p 3 3 [expr {[pin_x string TN3] - 5.3}]]
set tap_stub_x  [expr {$compare_ring - 0.7}]
set tap_stubs   {5.5 1.9 2.8 6.0}
foreach index {0 1 2 3} start_p $tap_start_p start_n $tap_start_n stub $tap_stubs {
    foreach {side net start} [list P INP $start_p N INN $start_n] {
        set y [pin_y comp$index $net]
        horizontal m3 $y $start [expr {$compare_x - 2.8}]
        via2 [expr {$compare_x - 2.8}] $y
        horizontal m2 $y [expr {$compare_x - 2.95}] [expr {$compare_x - 2.8}]
    }
    set yn [pin_y comp$index INN]
    vertical m3 $tap_stub_x $yn [expr {$yn + $stub}]
}

# ------------------------------------------------------------------------------
# Supplies and clock
# ------------------------------------------------------------------------------

# The straps run over the comparators' SR latches, which only hold a
# decision.  Over the StrongARM a strap couples unequally into its two
# sides, which moves the threshold.  Each comparator's rails drop straight
# into the straps, and the front end returns on its own metal-3 lines, so
# the two grounds share no metal below the straps.  The clock reaches each
# comparator on metal 3 over its VSSA rail.
set clock_x [expr {$compare_x + 22.3}]
set vssa_x  [expr {$compare_x + 24.3}]
set vdda_x  [expr {$compare_x + 26.8}]
set straps [list VSSA $vssa_x 2.0 CLKC $clock_x 1.0 VDDA $vdda_x 2.0]
foreach {net x width} $straps { vertical m4 $x 0 $slice_pitch $width }
foreach index {0 1 2 3} {
    set y $level_y($index)
    via_tower [expr {$vssa_x - 0.6}] [expr {$y - 0.2}] [expr {$vssa_x + 0.6}] [expr {$y + 0.2}] 1 4
    via_tower [expr {$vdda_x - 0.6}] [expr {$y + 9.3}] [expr {$vdda_x + 0.6}] [expr {$y + 9.7}] 1 4
    set pin_x [pin_x comp$index CLK]
    set rise [expr {$y + 3.4}]
    horizontal m3 $y [expr {$pin_x - 0.2}] $clock_x 0.4
    via3 $clock_x $y
    vertical m3 $pin_x [expr {$y - 0.2}] $rise 0.4
    vias $pin_x $rise 1 3
}

# Front-end returns, also taking the tap select's and switch's rails
set vssa_y [pin_y pre VSSA]
set vdda_y [pin_y pre VDDA]
horizontal m3 $vssa_y [expr {$tap_width - 0.8}] [expr {$vssa_x + 1.0}] 1.0
horizontal m3 $vdda_y [expr {$tap_width - 1.6}] [expr {$vdda_x + 1.0}] 1.0
via_block 3 [expr {$vssa_x - 0.8}] [expr {$vssa_y - 0.4}] [expr {$vssa_x + 0.8}] [expr {$vssa_y + 0.4}]
via_block 3 [expr {$vdda_x - 0.8}] [expr {$vdda_y - 0.4}] [expr {$vdda_x + 0.8}] [expr {$vdda_y + 0.4}]
via2 [expr {$tap_width - 0.6}] $vssa_y
via2 [expr {$tap_width - 1.4}] $vdda_y
horizontal m3 19.0 [expr {$tap_width - 1.4}] [expr {$ring_west + 5.0}]
via2 [expr {$tap_width - 1.4}] 19.0
vias [expr {$ring_west + 5.0}] 19.0 1 3
horizontal m1 9.3 $ring_west [expr {$centre_x - 8.5}] 0.7

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for {set row 0} {$row < 16} {incr row} {
    foreach net [list TP$row TN$row SEL$row] { port $net m3 w 0 [pin_y taps $net] }
}
port CALP m3 w 0 14.7
port CALN m3 w 0 9.8
foreach {net spec} $buses {
    foreach {side y} [list s 0 n $slice_pitch] { port $net m4 $side [lindex $spec 0] $y }
}
foreach {net x width} $straps {
    foreach {side y} [list s 0 n $slice_pitch] { port $net m4 $side $x $y }
}
foreach side {P N} {
    port OUT$side m2 n [pin_x string OUT$side] $slice_pitch
    port B$side m2 s [pin_x string B$side] 0
}
foreach index {0 1 2 3} {
    set y [pin_y comp$index OUT]
    horizontal m2 $y [pin_x comp$index OUT] $slice_width
    port THERM$index m2 e $slice_width $y
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/slice.gds
quit -noprompt
