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

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------

proc device {name model x y params} {
    set key "$model $params"
    if {![info exists ::cells($key)]} {
        set full [magic::gencell_defaults $model sky130 $params]
        set ::cells($key) [magic::gencell_makecell sky130::$model {*}$full]
    }
    box values 0 0 0 0
    set orient [expr {[lindex $::frame 2] < 0 ? "v" : "0"}]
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

proc port {net layer x y} {
    set ::frame {0 0 1}
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $net c $layer
}

# ------------------------------------------------------------------------------
# Common-centroid input pair
# ------------------------------------------------------------------------------

# Units of two fingers on a shared drain in the order A B B A A B B A, with
# A gates contacted below and B gates above.  A dummy finger ends each side,
# its gate and sides on the source so that LVS drops it.  bar_y gives the
# metal-2 bars of the sources, the A drains and the B drains.
proc pair_array {name x y w units bar_y} {
    set fingers [expr {2 * $units + 2}]
    mos $name nfet_01v8_lvt $x $y $w 0.35 $fingers {topc 1 botc 1}
    lassign $bar_y source_y drain_a_y drain_b_y
    for {set unit 0} {$unit < $units} {incr unit} {
        set a [expr {$unit % 4 == 0 || $unit % 4 == 3}]
        foreach i [list [expr {2 * $unit + 1}] [expr {2 * $unit + 2}]] {
            mcon [finger $name $i] [gate_y $name [expr {$a ? -1 : 1}]]
        }
        via1 [column $name [expr {2 * $unit + 2}]] [expr {$a ? $drain_a_y : $drain_b_y}]
    }
    foreach k [concat 0 $fingers] { via1 [column $name $k] $source_y }
    for {set k 1} {$k < $fingers} {incr k 2} { via1 [column $name $k] $source_y }
    set first [expr {[finger $name 1] - 0.2}]
    set last [expr {[finger $name [expr {$fingers - 2}]] + 0.2}]
    foreach side {-1 1} {
        horizontal m1 [gate_y $name $side] $first $last 0.23
        foreach {i k} [list 0 0 [expr {$fingers - 1}] $fingers] {
            set gate [finger $name $i]
            set column [column $name $k]
            mcon $gate [gate_y $name $side]
            set reach [expr {[gate_y $name $side] + $side * 0.115}]
            vertical m1 $column [expr {$y + $side * $w / 2.0}] $reach 0.23
            horizontal m1 [gate_y $name $side] $column $gate 0.23
        }
    }
    horizontal m2 $source_y [column $name 0] [column $name $fingers]
    horizontal m2 $drain_a_y [column $name 2] [column $name [expr {$fingers - 2}]]
    horizontal m2 $drain_b_y [column $name 2] [column $name [expr {$fingers - 2}]]
}

# Pair inputs west on metal 2
proc pair_inputs {block name a b} {
    foreach {net side} [list $a -1 $b 1] {
        set x [expr {[finger $name 1] - 0.04}]
        via1 $x [gate_y $name $side]
        horizontal m2 [gate_y $name $side] 0 $x
        pin $block $net m2 0 [gate_y $name $side]
    }
}

# ------------------------------------------------------------------------------
# Comparator: StrongARM latch and NAND SR latch, one standard-cell row
# ------------------------------------------------------------------------------

# VSSA at 0, NMOS at 2.0, channel tracks at 4.0, 4.6 and 5.2, PMOS at 7.5,
# VDDA at 9.5.  The pair faces the string and the SR latch the logic.
set comparator_width 27.8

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

    # Rails
    ptap 0 $width 0
    ntap 0 $width 9.5
    rect nwell 0 5.6 $width 9.5

    # Input pair, tail bar on its centre line
    set pair ${block}_pair
    pair_array $pair 3.2 2.0 2 4 {2.0 1.4 2.6}
    pair_inputs $block $pair INP INN

    # A VSSA strip above the pair mirrors the rail below it.  The string's
    # taps are high-impedance and the tail's edge kicks them back, so any
    # difference in the inputs' capacitance becomes an offset.
    horizontal m1 4.0 -0.75 [column $pair 10] 0.7
    vertical m1 -0.6 0 4.0
    horizontal m1 0 -0.75 0 0.7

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
    horizontal m2 1.4 [column $pair 2] [column ${block}_latchnp 0]
    horizontal m2 2.6 [column $pair 4] [column ${block}_latchnn 0]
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

    # The drains rise east of the pair, so that neither passes an input
    via2 7.0 1.4
    vertical m3 7.0 1.4 7.5
    via2 7.0 7.5
    horizontal m2 7.5 [column ${block}_prechargedp 1] 7.0
    via1 [column ${block}_prechargedp 1] 7.5
    vertical m2 7.6 2.6 7.5 0.26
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
set tap_width      15.6

# Transmission gate, tap bar at 3.44, output bar at 3.96
proc transmission_gate {name xn} {
    set xp [expr {$xn + 2.7}]
    mos ${name}_n nfet_01v8_lvt $xn 1.3 1 0.15 1 {topc 1 viagate 100}
    mos ${name}_p pfet_01v8_lvt $xp 3.7 1 0.35 6 {botc 1 viagate 100}
    set out [column ${name}_n 0]
    set in  [column ${name}_n 1]
    via1 $out 1.05
    via1 $in 1.55
    vertical m2 $out 1.05 3.96 0.26
    vertical m2 $in 1.55 3.44 0.26
    foreach k {0 2 4 6} { via1 [column ${name}_p $k] 3.44 }
    foreach k {1 3 5}   { via1 [column ${name}_p $k] 3.96 }
    horizontal m2 3.44 $in [column ${name}_p 6]
    horizontal m2 3.96 $out [column ${name}_p 5]
    horizontal m1 [gate_y ${name}_p -1] \
        [expr {[finger ${name}_p 0] - 0.2}] [expr {[finger ${name}_p 5] + 0.2}] 0.23
    return [list $in $xp]
}

proc tap_row {block row x y flip} {
    at $x $y $flip
    set name ${block}_row$row
    set width $::tap_width
    ptap 0 $width 0
    ntap 0 $width 4.9
    rect nwell -0.1 2.5 [expr {$width + 0.1}] 4.9

    lassign [transmission_gate ${name}_pos 1.8] tap_p refp_x
    lassign [transmission_gate ${name}_neg 7.5] tap_n refn_x

    # Select inverter
    mos ${name}_invn nfet_01v8 13.2 1.3 0.5 0.15
    mos ${name}_invp pfet_01v8 13.2 3.7 1 0.18
    gate_line 13.2 1.6 3.15 12.6 2.075
    rect m1 13.32 1.3 13.535 3.7
    vertical m1 [column ${name}_invn 0] 0 1.3 0.23
    vertical m1 [column ${name}_invp 0] 3.7 4.9 0.23

    # SEL and SEL_B bars
    horizontal m1 2.075 0.9 12.6 0.23
    horizontal m1 [gate_y ${name}_pos_p -1] 2.7 13.5 0.23

    # Inputs from the west edge
    vertical m1 0.9 1.3 2.075
    vias 0.9 1.3 1 3
    horizontal m3 1.3 0 0.9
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
    vertical m4 [expr {$::tap_refp_x}] 0 $height 0.4
    vertical m4 [expr {$::tap_refn_x}] 0 $height 0.4
    pin $block REFP m4 $::tap_refp_x $height
    pin $block REFN m4 $::tap_refn_x $height

    # Rails joined at the east end
    set east [expr {$::tap_width - 0.6}]
    vertical m2 $east 0 $height 0.4
    vertical m2 [expr {$east - 0.8}] 0 $height 0.4
    for {set row 0} {$row <= 16} {incr row} {
        set rail [expr {$row * $::tap_row_height}]
        if {$row % 2 == 0} { via1 $east $rail } else { via1 [expr {$east - 0.8}] $rail }
    }
    pin $block VSSA m2 $east 0
    pin $block VDDA m2 [expr {$east - 0.8}] $::tap_row_height
}

# ------------------------------------------------------------------------------
# Interpolation string: seven resistors a side, standing in columns
# ------------------------------------------------------------------------------

# The segments meander between links at their ends, and each tap ends where
# a metal-2 riser can take it to its comparator.  N interleaves with P one
# column east and one input spacing higher, so that each pair of taps has
# equal wiring.
set string_pitch 3.2

proc string_side {block side x y tap_targets} {
    at $x $y
    set p $::string_pitch
    set segment 17.1
    set direct  36.32
    set quarter 8.78
    set chain_middle [expr {$segment / 2.0 + 2.08}]

    resistor ${block}_direct$side 0 [expr {$direct / 2.0 + 2.08}] 0.35 $direct
    foreach i {0 1 2 3} {
        resistor ${block}_segment$side$i [expr {(2 + $i) * $p}] $chain_middle 0.35 $segment
    }
    set quarter_middle [expr {[resistor_end ${block}_segment${side}0 1] - $quarter / 2.0 - 1.0}]
    resistor ${block}_quarter${side}0 $p $quarter_middle 0.35 $quarter
    resistor ${block}_quarter${side}1 [expr {6 * $p}] $quarter_middle 0.35 $quarter

    # End links
    set bottom [resistor_end ${block}_segment${side}0 -1]
    set top    [resistor_end ${block}_segment${side}0 1]
    horizontal m1 $bottom 0 [expr {2 * $p}]
    horizontal m1 $bottom [expr {3 * $p}] [expr {4 * $p}]
    horizontal m1 $top $p [expr {3 * $p}]
    horizontal m1 $top [expr {4 * $p}] [expr {6 * $p}]
    pin $block A$side m1 0 $bottom
    pin $block B$side m1 [expr {5 * $p}] $bottom

    # Taps to the comparators
    set ends [list \
        0 [resistor_end ${block}_direct$side 1] \
        $p [resistor_end ${block}_quarter${side}0 -1] \
        [expr {3.5 * $p}] $bottom \
        [expr {6 * $p}] [resistor_end ${block}_quarter${side}1 -1]]
    set k 0
    foreach {tap_x tap_y} $ends {target_x target_y} $tap_targets {
        set target_y [expr {$target_y - $y}]
        if {abs($target_y - $tap_y) > 0.01} {
            via1 $tap_x $tap_y
            vertical m2 $tap_x $tap_y $target_y 0.26
        } else {
            via1 $tap_x $tap_y
        }
        via2 $tap_x $target_y
        horizontal m3 $target_y $tap_x [expr {$target_x - $x}]
        pin $block T$side$k m3 [expr {$target_x - $x}] $target_y
        incr k
    }
}

# ------------------------------------------------------------------------------
# Preamp: two crossed common-centroid pairs on resistor loads
# ------------------------------------------------------------------------------

# Tails at 4.0, pair A at 11.0, pair B at 18.5, loads to the east
proc preamp {block x y} {
    at $x $y
    ptap 0 20.0 0
    ptap 0 15.5 23.0
    vias 15.2 0 1 4
    vias 15.2 23.0 1 4
    vertical m4 15.2 0 23.0 0.4

    # Tails and power-down switch
    foreach {side xc} {a 4.0 b 11.5} {
        set tail ${block}_tail$side
        mos $tail nfet_01v8 $xc 4.0 5 0.5 8 {topc 1 viagate 100}
        foreach k {0 2 4 6 8} { vertical m1 [column $tail $k] 0 4.0 0.23 }
        foreach k {1 3 5 7}   { via1 [column $tail $k] 5.0 }
        horizontal m2 5.0 [column $tail 1] [column $tail 7] 0.4
    }
    horizontal m1 [gate_y ${block}_taila 1] 0.5 16.835 0.23
    mos ${block}_powerdown nfet_01v8 16.5 4.0 1 0.15
    vertical m1 [column ${block}_powerdown 0] 0 4.0 0.23
    vertical m1 [column ${block}_powerdown 1] 4.0 [gate_y ${block}_taila 1] 0.23
    vertical poly 16.5 4.55 5.4 0.15
    horizontal poly 5.3 15.7 16.5 0.2
    poly_contact 15.7 5.3
    pin $block PD m1 15.7 5.3
    pin $block VTAIL m1 16.2 [gate_y ${block}_taila 1]

    # Pairs
    pair_array ${block}_paira 7.5 11.0 5 8 {9.3 11.0 12.7}
    pair_array ${block}_pairb 7.5 18.5 5 8 {16.8 18.5 20.2}
    pair_inputs $block ${block}_paira INP REFP
    pair_inputs $block ${block}_pairb INN REFN
    set rise_a [column ${block}_paira 5]
    vertical m2 $rise_a 5.0 9.3 0.26
    set rise_b [column ${block}_pairb 17]
    via2 $rise_b 16.8
    vertical m3 $rise_b 5.0 16.8
    via2 $rise_b 5.0

    # Crossed drains
    horizontal m2 12.7 [column ${block}_paira 14] 14.3
    horizontal m2 18.5 [column ${block}_pairb 14] 14.3
    vertical m2 14.3 12.7 18.5 0.26
    horizontal m2 11.0 [column ${block}_paira 16] 15.1
    horizontal m2 20.2 [column ${block}_pairb 14] 15.1
    vertical m2 15.1 11.0 20.2 0.26

    # Loads
    resistor ${block}_loadp 17.0 19.55 1.41 13.1
    resistor ${block}_loadn 19.0 19.55 1.41 13.1
    via1 14.3 13.0
    horizontal m1 13.0 14.3 17.0
    via1 19.0 11.5
    horizontal m2 11.5 15.1 19.0
    horizontal m1 [resistor_end ${block}_loadp 1] 16.3 19.7 0.6
    pin $block OUTP m2 14.3 15.0
    pin $block OUTN m2 15.1 15.0
    pin $block VDDA m1 18.0 [resistor_end ${block}_loadp 1]
    pin $block VSSA m1 1.0 0
}

# ------------------------------------------------------------------------------
# Input switch: series and calibration transmission gates, two inverters
# ------------------------------------------------------------------------------

# Sizes follow the schematic, which may still change: a device is redrawn
# from its row here, in rows of fingers that the script works out.
#   device       model          W     L     finger  fingers a row
set switch_devices {
    series_n     nfet_01v8_lvt  10    0.15  5       2
    series_p     pfet_01v8_lvt  240   0.35  5       24
    calibrate_n  nfet_01v8_lvt  2     0.15  2       1
    calibrate_p  pfet_01v8_lvt  8     0.35  4       2
}
set switch_inverters {
    first        2     8
    second       8     4
}

# Rows of fingers in parallel, with risers for sources, drains and gates
proc finger_rows {name model x0 y w l fingers rows source_x drain_x gate_x} {
    set pitch [expr {$w + 2.4}]
    set bar [expr {max(0.26, $w / 4.0)}]
    set half [expr {$fingers > 1 && $l < 0.185 ? 0.0925 : $l / 2.0}]
    set xc [expr {$x0 + $fingers * ($half + 0.145)}]
    set last_source [expr {$fingers - $fingers % 2}]
    set last_drain  [expr {$fingers - 1 + $fingers % 2}]
    for {set r 0} {$r < $rows} {incr r} {
        set row ${name}_$r
        set yr [expr {$y + $r * $pitch}]
        mos $row $model $xc $yr $w $l $fingers {topc 1 botc 1 viagate 100}
        for {set k 0} {$k <= $fingers} {incr k} {
            via1 [column $row $k] [expr {$yr + ($k % 2 ? $bar : -$bar)}]
        }
        set ends [list [column $row 0] [column $row $last_source] $source_x]
        horizontal m2 [expr {$yr - $bar}] [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
        set ends [list [column $row 1] [column $row $last_drain] $drain_x]
        horizontal m2 [expr {$yr + $bar}] [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
        set ends [list [expr {[finger $row 0] - 0.2}] \
                      [expr {[finger $row [expr {$fingers - 1}]] + 0.2}] $gate_x]
        foreach side {-1 1} {
            horizontal m1 [gate_y $row $side] \
                [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.23
        }
    }
    set top [expr {$y + ($rows - 1) * $pitch}]
    set first ${name}_0
    set last ${name}_[expr {$rows - 1}]
    vertical m2 $source_x [expr {$y - $bar}] [expr {$top - $bar}] 0.26
    vertical m2 $drain_x [expr {$y + $bar}] [expr {$top + $bar}] 0.26
    vertical m1 $gate_x [gate_y $first -1] [gate_y $last 1] 0.23
    return $top
}

# One side of the switch: NMOS at 3.5, PMOS from 10.0, VDDA tap at 21.5.  The
# calibration gates mirror the series gates onto the same output riser.
proc switch_side {block side x y flip} {
    at $x $y $flip
    set x0 1.0
    foreach {device model w l finger per_row} $::switch_devices {
        set half [expr {$per_row > 1 && $l < 0.185 ? 0.0925 : $l / 2.0}]
        set width($device) [expr {$per_row * 2 * ($half + 0.145)}]
    }
    set input [expr {$x0 - 0.6}]
    set output [expr {$x0 + max($width(series_n), $width(series_p)) + 0.6}]
    set series_gate [expr {$output + 0.6}]
    set calibrate_x0 [expr {$series_gate + 0.8}]
    set tap [expr {$calibrate_x0 + max($width(calibrate_n), $width(calibrate_p)) + 0.6}]
    set calibrate_gate [expr {$tap + 0.6}]

    foreach {device model w l finger per_row} $::switch_devices {
        set rows [expr {int(round($w / ($finger * $per_row)))}]
        set first [expr {[string match p* $model] ? 10.0 : 3.5}]
        set bar [expr {max(0.26, $finger / 4.0)}]
        if {[string match series* $device]} {
            set last [finger_rows ${block}_${device}$side $model $x0 $first $finger $l \
                          $per_row $rows $input $output $series_gate]
        } else {
            set last [finger_rows ${block}_${device}$side $model $calibrate_x0 $first $finger $l \
                          $per_row $rows $tap $output $calibrate_gate]
        }
        set source($device) [list [expr {$first - $bar}] [expr {$last - $bar}]]
        set drain($device) [list [expr {$first + $bar}] [expr {$last + $bar}]]
        set top_row ${block}_${device}${side}_[expr {$rows - 1}]
        set gate($device) [list [gate_y ${block}_${device}${side}_0 -1] [gate_y $top_row 1]]
    }

    # Shared risers
    vertical m2 $input [lindex $source(series_n) 0] [lindex $source(series_p) 1] 0.26
    vertical m2 $tap [lindex $source(calibrate_n) 0] [lindex $source(calibrate_p) 1] 0.26
    set ends [concat $drain(series_n) $drain(series_p) $drain(calibrate_n) $drain(calibrate_p)]
    vertical m2 $output [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.26

    # CAL_B and CAL_D on metal 4, crossing over on metal 3
    set middle_n [expr {([lindex $gate(series_n) 0] + [lindex $gate(series_n) 1]) / 2.0}]
    vias $series_gate $middle_n 1 4
    vias $calibrate_gate $middle_n 1 4
    set middle_p [expr {([lindex $gate(series_p) 0] + [lindex $gate(series_p) 1]) / 2.0}]
    vias $series_gate $middle_p 1 3
    horizontal m3 $middle_p $series_gate $calibrate_gate
    via3 $calibrate_gate $middle_p
    set middle_c [expr {([lindex $gate(calibrate_p) 0] + [lindex $gate(calibrate_p) 1]) / 2.0}]
    vias $calibrate_gate $middle_c 1 3
    horizontal m3 $middle_c $series_gate $calibrate_gate
    via3 $series_gate $middle_c

    pin $block IN$side m2 $input [lindex $source(series_n) 0]
    pin $block OUT$side m2 $output [lindex $drain(series_n) 0]
    pin $block CAL$side m2 $tap [lindex $source(calibrate_n) 0]
    set ::switch_risers [list $input $output $series_gate $tap $calibrate_gate]
}

# Mode inverter
proc switch_inverter {name x0 n_width p_width mirror} {
    set n_finger [expr {min($n_width, 4.0)}]
    set p_finger [expr {min($p_width, 4.0)}]
    set n_count [expr {int(round($n_width / $n_finger))}]
    set p_count [expr {int(round($p_width / $p_finger))}]
    set width [expr {max($n_count * 0.475, $p_count * 0.475)}]
    if {$mirror} {
        set gate [expr {$x0 - 1.2}]
        set drain [expr {$x0 - 0.6}]
        set source [expr {$x0 + $width + 0.6}]
    } else {
        set source [expr {$x0 - 0.6}]
        set drain [expr {$x0 + $width + 0.6}]
        set gate [expr {$drain + 0.6}]
    }
    finger_rows ${name}_n nfet_01v8 $x0 3.5 $n_finger 0.15 $n_count 1 $source $drain $gate
    finger_rows ${name}_p pfet_01v8 $x0 10.0 $p_finger 0.18 $p_count 1 $source $drain $gate
    set n_bar [expr {max(0.26, $n_finger / 4.0)}]
    set p_bar [expr {max(0.26, $p_finger / 4.0)}]
    vertical m2 $drain [expr {3.5 + $n_bar}] [expr {10.0 + $p_bar}] 0.26
    vertical m1 $gate [gate_y ${name}_n_0 1] [gate_y ${name}_p_0 -1] 0.23
    vertical m2 $source 0 [expr {3.5 - $n_bar}] 0.26
    via1 $source 0
    vertical m2 $source [expr {10.0 - $p_bar}] 21.5 0.26
    via1 $source 21.5
    return [list $gate $drain $source]
}

proc input_switch {block x y} {
    set height 43.0
    switch_side $block P $x $y 1
    switch_side $block N $x [expr {$y + $height}] -1
    lassign $::switch_risers input output series_gate tap calibrate_gate

    # Mode inverters
    at $x $y
    lassign $::switch_inverters - first_n first_p - second_n second_p
    lassign [switch_inverter ${block}_first [expr {$calibrate_gate + 1.4}] $first_n $first_p 0] \
        first_gate cal_b first_source
    set second_x0 [expr {$first_gate + 2.0}]
    lassign [switch_inverter ${block}_second $second_x0 $second_n $second_p 1] \
        second_gate cal_d second_source
    set width [expr {$second_source + 1.0}]

    via1 $second_gate 6.5
    horizontal m2 6.5 $cal_b $second_gate
    vertical m2 $cal_b 11.0 16.5 0.26
    via2 $cal_b 16.5
    horizontal m3 16.5 $series_gate $cal_b
    via3 $series_gate 16.5
    via2 $cal_d 5.5
    horizontal m3 5.5 $calibrate_gate $cal_d
    via3 $calibrate_gate 5.5
    vias $first_gate 7.0 1 3
    horizontal m3 7.0 0 $first_gate
    pin $block CAL m3 0 7.0

    # Mode lines, rails and well
    vertical m4 $series_gate 3.5 [expr {$height - 3.5}] 0.4
    vertical m4 $calibrate_gate 3.5 [expr {$height - 3.5}] 0.4
    ptap 0 $width 0
    ptap 0 $width $height
    ntap 0 $width 21.5
    rect nwell -0.1 6.6 [expr {$width + 0.1}] [expr {$height - 6.6}]
    pin $block VSSA m1 0.5 0
    pin $block VDDA m1 0.5 21.5
    set ::switch_width $width
}

# ==============================================================================
# Slice
# ==============================================================================

# Slices stack in y and the signal runs west to east.  The tap select takes
# all taps and selects at the west edge, beside the ladder.  Lines shared by
# every slice run through on metal-4 buses.  The preamp sits under its input
# switch, and the comparators stand at the east edge, beside the logic.
set slice_height 78.4
set buses {
    VINP   16.6
    VINN   17.4
    CAL    18.2
    PD     19.0
    VTAIL  19.8
    REFP   20.6
    CALP   21.4
    CALN   22.2
    OUTP   23.0
    OUTN   23.8
}
set preamp_at  {25.0 3.225}
set switch_at  {25.0 32.4}
set string_at  {55.0 3.0}
set compare_at {77.4 3.355}

proc bus {net} { dict get $::buses $net }

# Bus to a point on metal 3
proc from_bus {net y x {down 2}} {
    at 0 0
    via3 [bus $net] $y
    horizontal m3 $y [bus $net] $x
    vias $x $y $down 3
}

cellname rename (UNNAMED) slice
load slice
lassign $preamp_at  preamp_x preamp_y
lassign $switch_at  switch_x switch_y
lassign $string_at  string_x string_y
lassign $compare_at compare_x compare_y

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

tap_select taps 0 0
preamp pre $preamp_x $preamp_y
input_switch switch $switch_x $switch_y

# Comparators are not flipped, so that every input pair sees the same
# surroundings; each stands at the height of its taps on the string.
set level 0
foreach index {2 1 3 0} {
    comparator comp$index $compare_x [expr {$compare_y + 11.0 * $level}]
    incr level
}
foreach {side net dx dy} {P INP 0 0 N INN 1.6 2.55} {
    set targets {}
    foreach index {0 1 2 3} {
        lappend targets [expr {$compare_x - 0.6}] [pin_y comp$index $net]
    }
    string_side string $side [expr {$string_x + $dx}] [expr {$string_y + $dy}] $targets
}

# ------------------------------------------------------------------------------
# Wiring between blocks
# ------------------------------------------------------------------------------

at 0 0
foreach net {VINP VINN CAL PD VTAIL} { vertical m4 [bus $net] 0 $slice_height 0.4 }

# References
via3 $tap_refp_x 14.7
horizontal m3 14.7 $tap_refp_x [bus REFP]
via3 [bus REFP] 14.7
vertical m4 [bus REFP] 14.7 [pin_y pre REFP] 0.4
from_bus REFP [pin_y pre REFP] [expr {$preamp_x - 0.3}]
horizontal m2 [pin_y pre REFP] [expr {$preamp_x - 0.3}] $preamp_x
via3 $tap_refn_x [pin_y pre REFN]
horizontal m3 [pin_y pre REFN] $tap_refn_x [expr {$preamp_x - 0.3}]
via2 [expr {$preamp_x - 0.3}] [pin_y pre REFN]
horizontal m2 [pin_y pre REFN] [expr {$preamp_x - 0.3}] $preamp_x

# Inputs, mode and bias
from_bus VINP [expr {$switch_y + 4.0}] [pin_x switch INP]
from_bus VINN [expr {$switch_y + 39.0}] [pin_x switch INN]
from_bus CAL [pin_y switch CAL] $switch_x 3
from_bus VTAIL [pin_y pre VTAIL] [expr {$preamp_x + 0.7}] 1
from_bus PD [expr {$preamp_y + 3.0}] [pin_x pre PD]
vertical m2 [pin_x pre PD] [expr {$preamp_y + 3.0}] [pin_y pre PD] 0.26
via1 [pin_x pre PD] [pin_y pre PD]

# Calibration taps on tap-select rails
foreach {net rail y} [list CALP 44.1 [expr {$switch_y + 8.2}] CALN 68.6 [expr {$switch_y + 34.8}]] {
    horizontal m3 $rail 0 [bus $net]
    via3 [bus $net] $rail
    vertical m4 [bus $net] $y $rail 0.4
    from_bus $net $y [pin_x switch $net]
}

# Switch to preamp
foreach {net input y} [list OUTP INP [expr {$switch_y + 12.0}] OUTN INN [expr {$switch_y + 31.0}]] {
    via2 [pin_x switch $net] $y
    horizontal m3 $y [bus $net] [pin_x switch $net]
    via3 [bus $net] $y
    vertical m4 [bus $net] [pin_y pre $input] $y 0.4
    vias [bus $net] [pin_y pre $input] 2 4
    horizontal m2 [pin_y pre $input] [bus $net] $preamp_x
}

# Preamp to string
foreach {net side y} {OUTP P 16.5 OUTN N 17.5} {
    set a [pin_x string A$side]
    via2 [pin_x pre $net] $y
    horizontal m3 $y [pin_x pre $net] $a
    via2 $a $y
    vertical m2 $a [pin_y string A$side] $y 0.26
    via1 $a [pin_y string A$side]
}

# String to comparators
foreach index {0 1 2 3} {
    foreach net {INP INN} {
        set y [pin_y comp$index $net]
        via2 [expr {$compare_x - 0.6}] $y
        horizontal m2 $y [expr {$compare_x - 0.6}] $compare_x
    }
}

# Clock and comparator supplies
set clock_x [pin_x comp0 CLK]
set vdda_x [expr {$compare_x + 0.5}]
set vssa_x [expr {$compare_x + 27.4}]
vertical m4 $clock_x $compare_y [expr {$compare_y + 42.5}] 0.4
vertical m4 $vdda_x [expr {$compare_y + 9.5}] [expr {$compare_y + 42.5}] 0.4
vertical m4 $vssa_x 1.0 [expr {$compare_y + 33.0}] 0.4
foreach index {0 1 2 3} {
    vias $clock_x [pin_y comp$index CLK] 1 4
    vias $vssa_x [pin_y comp$index VSSA] 1 4
    vias $vdda_x [pin_y comp$index VDDA] 1 4
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# VSSA along the bottom edge, VDDA above the preamp
set vdda_y 29.4
horizontal m3 1.0 15.0 $vssa_x
via2 15.0 1.0
via3 $vssa_x 1.0
vertical m1 [expr {$preamp_x + 0.3}] 1.0 $preamp_y
vias [expr {$preamp_x + 0.3}] 1.0 1 3
set switch_vssa [expr {$switch_x + $switch_width - 0.5}]
vertical m4 $switch_vssa 1.0 [expr {$switch_y + 43.0}] 0.4
via3 $switch_vssa 1.0
vias $switch_vssa $switch_y 1 4
vias $switch_vssa [expr {$switch_y + 43.0}] 1 4

horizontal m3 $vdda_y 14.2 $vdda_x
via2 14.2 $vdda_y
via3 $vdda_x $vdda_y
vias [expr {$preamp_x + 18.0}] $vdda_y 1 3
vertical m1 [expr {$preamp_x + 18.0}] $vdda_y [pin_y pre VDDA]
set switch_vdda [expr {$switch_x - 0.5}]
via3 $switch_vdda $vdda_y
vertical m4 $switch_vdda $vdda_y [expr {$switch_y + 21.5}] 0.4
vias $switch_vdda [expr {$switch_y + 21.5}] 1 4
horizontal m1 [expr {$switch_y + 21.5}] [expr {$switch_vdda - 0.2}] $switch_x 0.7

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for {set row 0} {$row < 16} {incr row} {
    foreach net [list TP$row TN$row SEL$row] { port $net m3 [pin_x taps $net] [pin_y taps $net] }
}
port CALP m3 0 44.1
port CALN m3 0 68.6
foreach net {VINP VINN CAL PD VTAIL} { port $net m4 [bus $net] [expr {$slice_height - 0.4}] }
port CLKC m4 $clock_x [expr {$compare_y + 42.0}]
port OUTP m2 [pin_x pre OUTP] [pin_y pre OUTP]
port OUTN m2 [pin_x pre OUTN] [pin_y pre OUTN]
port BP m1 [pin_x string BP] [pin_y string BP]
port BN m1 [pin_x string BN] [pin_y string BN]
foreach index {0 1 2 3} {
    port THERM$index m2 [expr {[pin_x comp$index OUT] - 0.2}] [pin_y comp$index OUT]
}
port VDDA m3 16.0 $vdda_y
port VSSA m3 16.0 1.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/slice.gds
quit -noprompt
