# SIZES
# W and L in um, as in the schematic

set pitch 4.6
set positions 17                    ;# 15 units and an empty end position on each side
set trunk_width 0.3

array set unit_size {
    Mcp {0.42 0.15}  Mcn {0.42 0.15}
    Mset {0.64 0.15} Mreset {0.64 0.15} Mclk {0.42 0.15} Mclr {0.42 0.15}
    Mkp {0.42 0.5}   Mkn {0.42 0.15}   Mfp {0.42 0.3}   Mfn {0.42 0.15}
    Mpa {0.84 0.15}  Mpb {0.42 0.15}   Mna {1.26 0.15}  Mnb {0.84 0.15}
    Mop {1.0 0.15}   Mon {0.64 0.15}
}

# unit instance driving each position, left to right
set slice_order {x7 x3 x8 x1 x9 x4 x10 x0 x11 x5 x12 x2 x13 x6 x14}
array set unit_gate {
    x0 g0_0 x1 g1_0 x2 g1_1 x3 g2_0 x4 g2_1 x5 g2_2 x6 g2_3
    x7 g3_0 x8 g3_1 x9 g3_2 x10 g3_3 x11 g3_4 x12 g3_5 x13 g3_6 x14 g3_7
}
array set unit_bit {
    x0 0 x1 1 x2 1 x3 2 x4 2 x5 2 x6 2
    x7 3 x8 3 x9 3 x10 3 x11 3 x12 3 x13 3 x14 3
}

array set master_size {
    Mcp {0.42 0.15}  Mcn {0.42 0.15}
    Mset {0.84 0.15} Mreset {0.84 0.15} Mclk {0.84 0.15} Mclr {0.42 0.15}
    Mkp {0.42 0.15}  Mkn {0.42 0.15}   Mfp {0.42 0.15}  Mfn {0.42 0.15}
}
array set buffer_size {0 {0.84 0.42} 1 {0.84 0.42} 2 {1.26 0.64} 3 {2.52 1.26}}   ;# Mbp Mbn by bit
array set control_size {
    Mp1 {1.26 0.15}  Mn1 {0.64 0.15}  Mp2 {4.2 0.15}   Mn2 {2.1 0.15}
    Mp3 {1.65 0.15}  Mn3 {0.84 0.15}  Mp4 {0.84 0.15}  Mn4 {0.42 0.15}
    Mp4e {0.84 0.15} Mn4e {0.42 0.15} Mpen {0.84 0.15} Mnen {0.42 0.15}
    Mpd1 {0.42 0.15} Mnd1 {0.42 0.15} Mpd2 {0.84 0.15} Mnd2 {0.42 0.15}
}

# Rd is folded five times. Magic extracts the bends short, so folds of 10.73 um give the
# schematic's 50 um (50.01 um extracted).
set delay_folds 5
set delay_fold_length 10.73
set delay_cap {7 7}                 ;# Cd W L
set delay_width 5.4                 ;# keeps the resistor's implant clear of the taps and n diffusion

# HELPERS

# Contacts and wires snap their centre before adding half widths. An edge computed at half a
# grid step rounds either way, and a contact that comes out 5 nm short gets no cut in the GDS.
proc on_grid {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# wire of a given width between two points on one axis
proc hwire {layer x1 x2 y width} {
    set y [on_grid $y]
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set x [on_grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# On a device's own li1 the patch must meet the li1 minimum area by itself, because Magic
# checks it apart from the subcell underneath: along x on a gate contact, along y on a
# terminal. On li1 drawn here a plain square is enough.
proc mcon {x y {along y}} {
    set x [on_grid $x]
    set y [on_grid $y]
    switch $along {
        x {rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]}
        y {rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]}
        default {rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]}
    }
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {x y {along y}} {
    mcon $x $y $along
    via1 $x $y
}

# A kit device with its diffusion centred on (cx, cy) and its gate contact on one side.
# Returns the x of its left and right terminals, the y of its gate contact and its
# diffusion's bottom and top.
proc fet {name type w l cx cy gate} {
    if {$type eq "nfet"} {
        set half_x [expr {($l + 0.58) / 2.0}]
        set margin_end 0.13
        set margin_contact 0.44
        set contact 0.275
    } else {
        set half_x [expr {($l + 0.94) / 2.0}]
        set margin_end 0.31
        set margin_contact 0.5
        set contact 0.32
    }
    if {$gate eq "top"} {
        set lly [expr {$cy - $w / 2.0 - $margin_end}]
        set gate_y [expr {$cy + $w / 2.0 + $contact}]
        set topc 1
        set botc 0
    } else {
        set lly [expr {$cy - $w / 2.0 - $margin_contact}]
        set gate_y [expr {$cy - $w / 2.0 - $contact}]
        set topc 0
        set botc 1
    }
    set llx [expr {$cx - $half_x}]
    box [on_grid $llx]um [on_grid $lly]um [on_grid $llx]um [on_grid $lly]um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 guard 0 \
        topc $topc botc $botc viasrc 0 viadrn 0 viagate 0
    set offset [expr {$l / 2.0 + 0.145}]
    return [dict create x $cx left [expr {$cx - $offset}] right [expr {$cx + $offset}] \
        gate_y $gate_y bottom [expr {$cy - $w / 2.0}] top [expr {$cy + $w / 2.0}] \
        pad [expr {max(0.165, $l / 2.0)}]]
}

# li1 strap along a terminal from its diffusion edge to y
proc extend {x from_y to_y} {
    rect locali [expr {$x - 0.085}] [expr {min($from_y, $to_y)}] \
        [expr {$x + 0.085}] [expr {max($from_y, $to_y)}]
}

# li1 bar joining two neighbouring terminals across the diffusion gap
proc bar {x1 x2 y1 y2} {
    rect locali [expr {$x1 - 0.085}] $y1 [expr {$x2 + 0.085}] $y2
}

# Solid li1 block over the gate contacts of a p and an n device in one column, so that a
# contact or a side branch at mid-gap leaves no notch. Returns the y of mid-gap.
proc joint {n p} {
    set half [expr {max([dict get $n pad], [dict get $p pad])}]
    set x [dict get $n x]
    set low [expr {min([dict get $n gate_y], [dict get $p gate_y]) - 0.085}]
    set high [expr {max([dict get $n gate_y], [dict get $p gate_y]) + 0.085}]
    rect locali [expr {$x - $half}] $low [expr {$x + $half}] $high
    return [on_grid [expr {($low + $high) / 2}]]
}

# li1 branch at y from a column's gate block to a contact at x
proc branch {from_x to_x y} {
    rect locali [expr {min($from_x, $to_x) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($from_x, $to_x) + 0.085}] [expr {$y + 0.085}]
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make $index
}

# Tap strip with its li1 and metal1 rail. kind is p (substrate) or n (well).
proc rail {kind y x1 x2} {
    set diffusion [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    rect $diffusion [expr {$x1 + 0.2}] [expr {$y - 0.205}] [expr {$x2 - 0.2}] [expr {$y + 0.205}]
    for {set x [expr {$x1 + 0.4}]} {$x + 0.57 < $x2} {set x [expr {$x + 0.34}]} {
        rect ${diffusion}cont $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    rect locali $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    for {set x [expr {$x1 + 0.2}]} {$x + 0.37 < $x2} {set x [expr {$x + 0.36}]} {
        rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    rect metal1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# ROW PLAN
# Rows from the bottom: n and p of the output stage, vdd rail, p and n of the latch inverters,
# vss rail, the n write row, then the gate contacts that the trunks above drop to. Vertical
# wires are metal2, hops along a row metal1, and bars and gate joints li1.
proc row_plan {r5_width r4_width r1_width} {
    set plan [dict create rail_bottom 0.45]
    dict set plan r5_top [expr {0.95 + $r5_width}]
    dict set plan r4_bottom [expr {[dict get $plan r5_top] + 1.18}]
    dict set plan r4_hop [expr {[dict get $plan r4_bottom] + 0.7}]
    dict set plan rail_vdd [expr {max([dict get $plan r4_hop] + 0.54, [dict get $plan r4_bottom] + $r4_width + 0.6)}]
    dict set plan r3_hop [expr {[dict get $plan rail_vdd] + 0.56}]
    dict set plan r3_top [expr {[dict get $plan r3_hop] + 0.67}]
    dict set plan r2_bottom [expr {[dict get $plan r3_top] + 1.18}]
    dict set plan r2_hop [expr {[dict get $plan r2_bottom] + 0.7}]
    dict set plan rail_vss [expr {[dict get $plan r2_hop] + 0.54}]
    dict set plan write [expr {[dict get $plan rail_vss] + 0.42}]
    dict set plan r1_top [expr {[dict get $plan write] + 0.29 + $r1_width}]
    dict set plan top_gap [expr {[dict get $plan r1_top] + 0.275}]
    dict set plan first_trunk [expr {[dict get $plan top_gap] + 0.45}]
    return $plan
}

proc shift {plan dy} {
    dict for {key value} $plan {
        dict set plan $key [expr {$value + $dy}]
    }
    return $plan
}

proc widest {sizes_name devices} {
    upvar $sizes_name sizes
    set widest 0
    foreach device $devices {
        set widest [expr {max($widest, [lindex $sizes($device) 0])}]
    }
    return $widest
}

# LATCH ROWS
# The write and clear row, and the keepers K and F with the code inverter C, shared by the
# units and the master latches. sources gives the y where the clear, code and clock inputs
# are picked up on metal2 above the row. Returns the y of the gap between the inverter rows.
proc latch_rows {name x0 plan sizes_name sources} {
    upvar $sizes_name sizes
    dict for {key value} $plan {
        set $key $value
    }
    foreach device [array names sizes] {
        lassign $sizes($device) w($device) l($device)
    }

    # WRITE AND CLEAR
    foreach {device x} {Mclr 0.575 Mreset 1.725 Mset 2.875 Mclk 4.025} {
        set $device [fet ${name}_$device nfet $w($device) $l($device) \
            [expr {$x0 + $x}] [expr {$r1_top - $w($device) / 2}] top]
    }
    extend [dict get $Mclr left] [dict get $Mclr bottom] $rail_vss
    extend [dict get $Mclk right] [dict get $Mclk bottom] $rail_vss

    set bar_low [expr {max([dict get $Mclr bottom], [dict get $Mreset bottom]) - 0.02}]
    bar [dict get $Mclr right] [dict get $Mreset left] $bar_low [expr {$r1_top + 0.02}]
    set hold_y [expr {($bar_low + $r1_top) / 2}]
    stack [expr {$x0 + 1.15}] $hold_y

    # The write node runs under Mset on li1, clear of its hold_b terminal above.
    bar [dict get $Mreset right] [dict get $Mset left] [expr {$write - 0.085}] [expr {[dict get $Mset bottom] + 0.3}]
    bar [dict get $Mreset right] [dict get $Mclk left] [expr {$write - 0.085}] [expr {$write + 0.085}]
    extend [dict get $Mclk left] [expr {$write - 0.085}] [dict get $Mclk bottom]
    set hold_b_y [expr {[dict get $Mset bottom] + 0.32}]
    stack [dict get $Mset right] $hold_b_y

    # clear, code and clock drop from above, code_b rises from below
    mcon [expr {$x0 + 0.575}] $top_gap x
    stack [expr {$x0 + 1.725}] $top_gap x
    mcon [expr {$x0 + 2.875}] $top_gap x
    hwire metal1 [expr {$x0 + 2.3}] [expr {$x0 + 2.875}] $top_gap 0.26
    via1 [expr {$x0 + 2.3}] $top_gap
    mcon [expr {$x0 + 4.025}] $top_gap x
    foreach {x input} {0.575 clear 2.875 code 4.025 clock} {
        set y [dict get $sources $input]
        vwire metal1 [expr {$x0 + $x}] $top_gap $y 0.14
        via1 [expr {$x0 + $x}] $y
    }

    # LATCH INVERTERS
    # keeper K (hold in), code inverter C, keeper F (hold_b in)
    foreach {column x} {k 0.75 c 1.95 f 3.25} {
        set n M${column}n
        set p M${column}p
        set $n [fet ${name}_$n nfet $w($n) $l($n) [expr {$x0 + $x}] [expr {$r2_bottom + $w($n) / 2}] bottom]
        set $p [fet ${name}_$p pfet $w($p) $l($p) [expr {$x0 + $x}] [expr {$r3_top - $w($p) / 2}] top]
        set gap [joint [set $n] [set $p]]
    }
    set r2_mid [expr {$r2_bottom + 0.21}]
    set r3_mid [expr {$r3_top - 0.21}]

    foreach {device side} {Mkn right Mcn right Mfn left} {
        extend [dict get [set $device] $side] [dict get [set $device] top] $rail_vss
    }
    foreach {device side} {Mkp right Mcp right Mfp left} {
        extend [dict get [set $device] $side] [dict get [set $device] bottom] $rail_vdd
    }

    branch [dict get $Mkn x] [expr {$x0 + 1.15}] $gap
    stack [expr {$x0 + 1.15}] $gap square
    branch [dict get $Mcn x] [expr {$x0 + 2.3}] $gap
    stack [expr {$x0 + 2.3}] $gap square
    stack [expr {$x0 + 3.095}] $gap square

    # code_b up to Mreset's gate
    stack [dict get $Mcn left] $r2_mid
    stack [dict get $Mcp left] $r3_mid
    vwire metal2 [dict get $Mcn left] $r3_mid $top_gap 0.14

    # hold_b from Mset along the hop above the n row to K's drains, and down to F's gate
    extend [dict get $Mkn left] [dict get $Mkn top] [expr {$r2_hop + 0.085}]
    stack [dict get $Mkn left] $r2_hop
    stack [dict get $Mkp left] $r3_mid
    vwire metal2 [expr {([dict get $Mkn left] + [dict get $Mkp left]) / 2}] $r3_mid $r2_hop 0.14
    hwire metal1 [dict get $Mkn left] [expr {$x0 + 3.095}] $r2_hop 0.14
    via1 [expr {$x0 + 3.095}] $r2_hop
    vwire metal2 [expr {$x0 + 3.095}] $gap $hold_b_y 0.14

    # hold from the clear row to K's gate and along the hop below the p row to F's drains
    stack [dict get $Mfn right] $r2_mid
    extend [dict get $Mfp right] [dict get $Mfp bottom] [expr {$r3_hop - 0.085}]
    stack [dict get $Mfp right] $r3_hop
    vwire metal2 [expr {([dict get $Mfn right] + [dict get $Mfp right]) / 2}] $r3_hop $r2_mid 0.14
    hwire metal1 [expr {$x0 + 1.05}] [dict get $Mfp right] $r3_hop 0.14
    via1 [expr {$x0 + 1.05}] $r3_hop
    vwire metal2 [expr {$x0 + 1.15}] $r3_hop $hold_y 0.14

    # code down from Mset's gate to C's gate
    vwire metal2 [expr {$x0 + 2.3}] $gap $top_gap 0.14
    return $gap
}

# UNIT SLICE
proc unit_slice {name x0 bit} {
    global unit_size unit_plan trunk_y
    dict for {key value} $unit_plan {
        set $key $value
    }
    foreach device [array names unit_size] {
        lassign $unit_size($device) w($device) l($device)
    }
    set sources [dict create clear [dict get $trunk_y clear] code [dict get $trunk_y code$bit] \
        clock [dict get $trunk_y clk_b]]
    latch_rows $name $x0 $unit_plan unit_size $sources

    # OUTPUT AND NAND
    # B (hold), A (car) and the output inverter O, whose drains give the gate at x0 + 2.3
    foreach {column x} {b 0.42 a 1.42 o 2.52} {
        if {$column eq "o"} {
            set n Mon
            set p Mop
        } else {
            set n Mn$column
            set p Mp$column
        }
        set $n [fet ${name}_$n nfet $w($n) $l($n) [expr {$x0 + $x}] [expr {$r5_top - $w($n) / 2}] top]
        set $p [fet ${name}_$p pfet $w($p) $l($p) [expr {$x0 + $x}] [expr {$r4_bottom + $w($p) / 2}] bottom]
        set gap [joint [set $n] [set $p]]
    }
    set r4_mid [expr {$r4_bottom + 0.21}]
    set r5_mid [expr {$r5_top - 0.21}]

    foreach {device side} {Mpb left Mpa right Mop right} {
        extend [dict get [set $device] $side] [dict get [set $device] top] $rail_vdd
    }
    foreach {device side} {Mnb left Mon right} {
        extend [dict get [set $device] $side] [dict get [set $device] bottom] $rail_bottom
    }
    bar [dict get $Mpb right] [dict get $Mpa left] [expr {$r4_bottom - 0.02}] [expr {[dict get $Mpa top] + 0.02}]
    bar [dict get $Mnb right] [dict get $Mna left] [expr {[dict get $Mna bottom] - 0.02}] [expr {$r5_top + 0.02}]

    # nb from the p bar and Mna to O's gate
    mcon [expr {$x0 + 0.92}] $r4_mid
    hwire metal1 [expr {$x0 + 0.92}] [expr {$x0 + 1.85}] $r4_mid 0.14
    via1 [expr {$x0 + 1.85}] $r4_mid
    mcon [dict get $Mna right] $r5_mid
    hwire metal1 [dict get $Mna right] [expr {$x0 + 1.85}] $r5_mid 0.14
    via1 [expr {$x0 + 1.85}] $r5_mid
    branch [dict get $Mon x] [expr {$x0 + 1.85}] $gap
    stack [expr {$x0 + 1.85}] $gap square
    vwire metal2 [expr {$x0 + 1.85}] $r5_mid $r4_mid 0.14

    # hold to B's gate
    branch [dict get $Mnb x] [expr {$x0 + 0.95}] $gap
    stack [expr {$x0 + 0.95}] $gap square
    vwire metal2 [expr {$x0 + 0.95}] $gap $r3_hop 0.14

    # car from its trunk along the hop above the p row to A's gate
    stack [expr {$x0 + 1.42}] $gap square
    via1 [expr {$x0 + 1.42}] $r4_hop
    vwire metal2 [expr {$x0 + 1.42}] $gap $r4_hop 0.14
    hwire metal1 [expr {$x0 + 1.42}] [expr {$x0 + 4.45}] $r4_hop 0.14
    via1 [expr {$x0 + 4.45}] $r4_hop
    vwire metal2 [expr {$x0 + 4.45}] $r4_hop [dict get $trunk_y car_buf] 0.14

    # gate out at the lower edge
    stack [dict get $Mop left] $r4_mid
    stack [dict get $Mon left] $r5_mid
    vwire metal2 [dict get $Mop left] 0.07 $r4_mid 0.14
}

# MASTER SLICE
# A master latch with the latch rows of a unit, and its code buffer in the output rows.
# Returns the x of the buffer's output, which leaves at the lower edge.
proc master_slice {name x0 bit plan sources} {
    global master_size buffer_size
    dict for {key value} $plan {
        set $key $value
    }
    set gap [latch_rows $name $x0 $plan master_size $sources]

    lassign $buffer_size($bit) wp wn
    set Mbn [fet ${name}_Mbn nfet $wn 0.15 [expr {$x0 + 3.5}] [expr {$r5_top - $wn / 2}] top]
    set Mbp [fet ${name}_Mbp pfet $wp 0.15 [expr {$x0 + 3.5}] [expr {$r4_bottom + $wp / 2}] bottom]
    set low_gap [joint $Mbn $Mbp]
    extend [dict get $Mbn left] [dict get $Mbn bottom] $rail_bottom
    extend [dict get $Mbp left] [dict get $Mbp top] $rail_vdd

    # master_b down from F's gate to the buffer
    branch [dict get $Mbn x] [expr {$x0 + 3.095}] $low_gap
    stack [expr {$x0 + 3.095}] $low_gap square
    vwire metal2 [expr {$x0 + 3.095}] $low_gap $gap 0.14

    set out [dict get $Mbn right]
    stack $out [expr {$r5_top - 0.21}]
    stack $out [expr {$r4_bottom + 0.21}]
    vwire metal2 $out [expr {$rail_bottom - 0.45}] [expr {$r4_bottom + 0.21}] 0.14
    return $out
}

# Contact areas of via2 and via3 are 0.01 um over the minimum, so that Magic's cut grid always
# finds room for the cut.
proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.19}] [expr {$x + 0.145}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.175}] [expr {$y - 0.175}] [expr {$x + 0.175}] [expr {$y + 0.175}]
    rect via2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# metal2 up from y_from, then metal1 across the lower trunk to a via on the trunk at y_to
proc riser {x y_from y_cross y_to} {
    vwire metal2 $x $y_from [expr {$y_cross - 0.45}] 0.14
    via1 $x [expr {$y_cross - 0.45}]
    vwire metal1 $x [expr {$y_cross - 0.45}] $y_to 0.14
    via1 $x $y_to
}

# CONTROL SLICES
# Eight columns of inverter pairs in the output rows, left to right: the carrier inverters
# A1, A2, A3, the clk NOR N1 and N2, the en inverter E, and the clear drivers D2 and D1.
# Each column takes its gate from the track on one side. Returns the x of car_buf, clk_b and
# clear leaving at the lower edge, and of car, clk, en_b, en and clear_rc.
proc control_slices {x0 plan} {
    global control_size
    dict for {key value} $plan {
        set $key $value
    }
    set r4_mid [expr {$r4_bottom + 0.21}]
    set r5_mid [expr {$r5_top - 0.21}]
    set base [expr {$rail_bottom - 0.45}]
    set columns {A1 Mp1 Mn1 A2 Mp2 Mn2 A3 Mp3 Mn3 N1 Mp4 Mn4 N2 Mp4e Mn4e E Mpen Mnen D2 Mpd2 Mnd2 D1 Mpd1 Mnd1}
    set j 0
    foreach {column p n} $columns {
        set c($column) [expr {$x0 + 0.575 + 1.15 * $j}]
        set track($j) [expr {$x0 + 1.15 * $j}]
        set pw [lindex $control_size($p) 0]
        set nw [lindex $control_size($n) 0]
        set P($column) [fet ctrl_$p pfet $pw 0.15 $c($column) [expr {$r4_bottom + $pw / 2}] bottom]
        set N($column) [fet ctrl_$n nfet $nw 0.15 $c($column) [expr {$r5_top - $nw / 2}] top]
        set gap [joint $N($column) $P($column)]
        incr j
    }
    set track(8) [expr {$x0 + 9.2}]

    # sources to the rails
    foreach {column side} {A1 left A2 left A3 left N2 right E right D2 right D1 right} {
        extend [dict get $P($column) $side] [dict get $P($column) top] $rail_vdd
    }
    foreach {column side} {A1 left A2 left A3 left N1 right N2 left E right D2 right D1 right} {
        extend [dict get $N($column) $side] [dict get $N($column) bottom] $rail_bottom
    }

    # inverter outputs to the next gate, through the track between them
    foreach {column side to_track next} {A1 right 1 A2 A2 right 2 A3 A3 right 3 N1 E left 5 N2 D1 left 7 D2} {
        set x [dict get $P($column) $side]
        set t $track($to_track)
        stack $x $r4_mid
        stack $x $r5_mid
        hwire metal2 $x $t $r4_mid 0.14
        hwire metal2 $x $t $r5_mid 0.14
        vwire metal2 $t $r5_mid $r4_mid 0.14
        branch $c($next) $t $gap
        stack $t $gap square
    }

    # car_buf and clk_b leave downwards on their tracks
    vwire metal2 $track(2) $base $r5_mid 0.14
    vwire metal2 $track(3) $base $r5_mid 0.14

    # NOR: p in series through clk_en, n in parallel
    bar [dict get $P(N1) right] [dict get $P(N2) left] [expr {$r4_bottom - 0.02}] [expr {[dict get $P(N1) top] + 0.02}]
    set clk_x [dict get $P(N1) left]
    stack $clk_x $r4_mid
    stack $clk_x $r5_mid
    vwire metal2 $clk_x $r5_mid $r4_mid 0.14
    mcon [dict get $N(N2) right] $r5_mid
    hwire metal1 $clk_x [dict get $N(N2) right] $r5_mid 0.14

    # clear from D2 leaves downwards over its drains
    set clear_x [dict get $P(D2) left]
    stack $clear_x $r4_mid
    stack $clear_x $r5_mid
    vwire metal2 $clear_x $base $r4_mid 0.14

    # gates fed from outside: car, en and clear_rc
    foreach {column t} {A1 0 E 6 D1 8} {
        branch $c($column) $track($t) $gap
        stack $track($t) $gap square
    }
    return [dict create car_buf $track(2) clk_b $track(3) clear $clear_x \
        car $track(0) clk $clk_x en_b $track(5) en $track(6) clear_rc $track(8) gap $gap]
}

# via stack from metal2 to metal4, with metal3 to its minimum area
proc upper_stack {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc supply_stack {x y} {
    via1 $x $y
    upper_stack $x $y
}

# ROW
load predriver
box 0um 0um 0um 0um

set unit_plan [row_plan [widest unit_size {Mna Mnb Mon}] [widest unit_size {Mpa Mpb Mop}] \
    [widest unit_size {Mclr Mreset Mset Mclk}]]
set trunk_y [dict create]
set y [dict get $unit_plan first_trunk]
foreach net {car_buf clear clk_b code0 code1 code2 code3} {
    dict set trunk_y $net $y
    set y [expr {$y + 0.56}]
}
set row_top [expr {$y - 0.56 + $trunk_width / 2}]
set row_width [expr {$positions * $pitch}]
set centre [expr {$row_width / 2}]

rail p [dict get $unit_plan rail_bottom] 0 $row_width
rail n [dict get $unit_plan rail_vdd] 0 $row_width
rect nwell 0 [expr {[dict get $unit_plan r4_bottom] - 0.5}] $row_width [expr {[dict get $unit_plan r3_top] + 0.5}]
rail p [dict get $unit_plan rail_vss] 0 $row_width

# the two vss rails meet in the end positions
foreach x [list [expr {$pitch / 2}] [expr {$row_width - $pitch / 2}]] {
    vwire metal2 $x [dict get $unit_plan rail_bottom] [dict get $unit_plan rail_vss] 0.3
    via1 $x [dict get $unit_plan rail_bottom]
    via1 $x [dict get $unit_plan rail_vss]
}

set position 1
foreach unit $slice_order {
    set x0 [expr {$position * $pitch}]
    unit_slice $unit $x0 $unit_bit($unit)
    set gate_x($unit_gate($unit)) [expr {$x0 + 2.3}]
    foreach {net x} [list clear 0.575 code$unit_bit($unit) 2.875 clk_b 4.025 car_buf 4.45] {
        lappend taps($net) [expr {$x0 + $x}]
    }
    incr position
}

# TRUNKS
# Each trunk is fed at the centroid of its taps, which is where the centre unit taps it. The
# code trunks share that point, so three of them are fed up to 0.8 um to one side.
set middle [expr {($positions - 1) / 2 * $pitch}]
set feed_x [dict create clear [expr {$middle + 0.575}] code3 [expr {$middle + 2.075}] \
    code1 [expr {$middle + 2.475}] code0 [expr {$middle + 2.875}] code2 [expr {$middle + 3.275}] \
    clk_b [expr {$middle + 4.025}] car_buf [expr {$middle + 4.45}]]
dict for {net y} $trunk_y {
    set xs [concat $taps($net) [dict get $feed_x $net]]
    hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y $trunk_width
}

# HEAD
# Above the row's centre: master latches for bits 3 and 1, the control slices, the delay
# resistor Rd, and master latches for bits 0 and 2, with Cd over the last two. Its outputs
# reach their feed points on metal3 tracks in a band between head and row.
set tracks {code2 code0 clk_b car_buf code1 code3 clear}
set track_y [dict create]
set y [expr {$row_top + 0.375}]
foreach net $tracks {
    dict set track_y $net $y
    set y [expr {$y + 0.65}]
}
set head_base [expr {$y - 0.65 + 0.4}]
set buffer_n 0
set buffer_p 0
foreach bit {0 1 2 3} {
    lassign $buffer_size($bit) wp wn
    set buffer_p [expr {max($buffer_p, $wp)}]
    set buffer_n [expr {max($buffer_n, $wn)}]
}
set head_plan [shift [row_plan \
    [expr {max([widest control_size {Mn1 Mn2 Mn3 Mn4 Mn4e Mnen Mnd1 Mnd2}], $buffer_n)}] \
    [expr {max([widest control_size {Mp1 Mp2 Mp3 Mp4 Mp4e Mpen Mpd1 Mpd2}], $buffer_p)}] \
    [widest master_size {Mclr Mreset Mset Mclk}]] $head_base]
set clk_y [expr {[dict get $head_plan first_trunk] + 0.1}]     ;# room for the clk drop between its contacts
set en_b_y [expr {$clk_y + 0.56}]
set pin_y [expr {$en_b_y + 0.56}]
set head_top [expr {$pin_y + 0.3}]
set head_width [expr {6 * $pitch + $delay_width}]
set head_x0 [expr {$centre - $head_width / 2}]
set head_x1 [expr {$head_x0 + $head_width}]
set delay_x0 [expr {$head_x0 + 4 * $pitch}]
set delay_x1 [expr {$delay_x0 + $delay_width}]
set resistor_width [expr {0.83 * ($delay_folds - 1) + 0.35}]
set resistor_x [expr {$delay_x0 + ($delay_width - $resistor_width) / 2}]

foreach {bit x0} [list 3 $head_x0 1 [expr {$head_x0 + $pitch}] 0 $delay_x1 2 [expr {$delay_x1 + $pitch}]] {
    set sources [dict create clear $en_b_y code $pin_y clock $clk_y]
    set out_x(code$bit) [master_slice master$bit $x0 $bit $head_plan $sources]
    set pin_x(code$bit) [expr {$x0 + 2.875}]
}
set control [control_slices [expr {$head_x0 + 2 * $pitch}] $head_plan]
foreach net {car_buf clk_b clear} {
    set out_x($net) [dict get $control $net]
}
set pin_x(car) [dict get $control car]
set pin_x(en) [dict get $control en]
set low_gap [dict get $control gap]

# head trunks and inputs
foreach {net y} [list clk $clk_y en_b $en_b_y] {
    hwire metal2 [expr {$head_x0 + 0.3}] [expr {$head_x1 - 0.3}] $y $trunk_width
}
vwire metal2 [dict get $control clk] [expr {[dict get $head_plan r4_bottom] + 0.21}] $clk_y 0.14
riser [dict get $control en_b] [expr {[dict get $head_plan r4_bottom] + 0.21}] $clk_y $en_b_y
foreach net {car en} {
    riser $pin_x($net) $low_gap $clk_y $pin_y
}
set pin_x(en_b) [expr {($delay_x0 + $delay_x1) / 2}]
foreach net {car en en_b code0 code1 code2 code3} {
    vwire metal2 $pin_x($net) $pin_y [expr {$head_top - 0.15}] 0.3
}
vwire metal2 $pin_x(en_b) $en_b_y $pin_y 0.3

# head rails, with no tap, li1 or well under Rd
set rail_left [expr {3 * $pitch + 2.6}]
set rail_right [expr {13 * $pitch + 4}]
foreach {kind key} {p rail_bottom n rail_vdd p rail_vss} {
    set y [dict get $head_plan $key]
    rail $kind $y $head_x0 $delay_x0
    rail $kind $y $delay_x1 $head_x1
    hwire metal1 $rail_left $rail_right $y 0.48
}
foreach {x1 x2} [list $head_x0 $delay_x0 $delay_x1 $head_x1] {
    rect nwell $x1 [expr {[dict get $head_plan r4_bottom] - 0.5}] $x2 [expr {[dict get $head_plan r3_top] + 0.5}]
}

# DELAY
# Rd from en_b at its upper right end to clear_rc at its lower left end (an odd number of
# folds), Cd from clear_rc to vss
box [on_grid $resistor_x]um [on_grid [expr {$head_base + 0.9}]]um \
    [on_grid $resistor_x]um [on_grid [expr {$head_base + 0.9}]]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Rd l $delay_fold_length nx $delay_folds snake 1 guard 0
set rc_y [expr {$head_base + 2.0}]
stack [expr {$resistor_x + 0.175}] $rc_y
set rc_x [expr {$resistor_x + 0.7}]
hwire metal2 [dict get $control clear_rc] $rc_x $rc_y 0.14
vwire metal2 [dict get $control clear_rc] $low_gap $rc_y 0.14
set top_end_y [expr {$head_base + 0.9 + $delay_fold_length - 0.43}]
set top_end_x [expr {$resistor_x + $resistor_width - 0.175}]
stack $top_end_x $top_end_y
riser $top_end_x $top_end_y $clk_y $en_b_y

lassign $delay_cap cap_w cap_l
set cap_x [expr {$delay_x1 + 0.1}]
# placed so that the head's vss rail runs under the bottom plate's bare strip, where the via2 lands
set cap_y [expr {[dict get $head_plan rail_vss] - 5.66}]
box [on_grid $cap_x]um [on_grid $cap_y]um [on_grid $cap_x]um [on_grid $cap_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cd w $cap_w l $cap_l
# The generator's top plate reaches to 0.4 um from the cell's left side. The bottom plate is
# bare metal3 between the capm and its own via3 strip, where its via2 goes down to vss.
set cap_cy [expr {$cap_y + ($cap_l + 0.4) / 2}]
hwire metal4 $rc_x [expr {$cap_x + 0.63}] $cap_cy 0.4
vwire metal4 $rc_x $rc_y $cap_cy 0.4
upper_stack $rc_x $rc_y
set cap_vss_x [expr {$cap_x + $cap_w + 1.13}]
via2 $cap_vss_x [dict get $head_plan rail_vss]
via1 $cap_vss_x [dict get $head_plan rail_vss]

# COLLECTION
foreach net $tracks {
    set y [dict get $track_y $net]
    set feed [dict get $feed_x $net]
    vwire metal2 $out_x($net) $y $head_base 0.14
    via2 $out_x($net) $y
    hwire metal3 $out_x($net) $feed $y 0.3
    via2 $feed $y
    via1 $feed $y
    vwire metal1 $feed [dict get $trunk_y $net] $y 0.14
    via1 $feed [dict get $trunk_y $net]
}

# SUPPLY STRAPS
# metal4 from the head's rails down to the row's, beside the head, at x where no metal2 of
# the units crosses the row's rails
foreach position {3 11} {
    set x0 [expr {($position + 1) * $pitch}]
    set x_vdd [expr {$x0 + 2.8}]
    set x_vss [expr {$x0 + 3.6}]
    vwire metal4 $x_vdd [dict get $unit_plan rail_vdd] [dict get $head_plan rail_vdd] 0.4
    supply_stack $x_vdd [dict get $unit_plan rail_vdd]
    supply_stack $x_vdd [dict get $head_plan rail_vdd]
    vwire metal4 $x_vss [dict get $unit_plan rail_vss] [dict get $head_plan rail_vss] 0.4
    foreach key {rail_bottom rail_vss} {
        supply_stack $x_vss [dict get $head_plan $key]
    }
    supply_stack $x_vss [dict get $unit_plan rail_vss]
}

# PORTS
set index 1
foreach {net key} {vdd rail_vdd vss rail_bottom} {
    set y [dict get $unit_plan $key]
    label_port $net metal1 0.5 [expr {$y - 0.2}] 1.5 [expr {$y + 0.2}] $index
    incr index
}
foreach net {car code0 code1 code2 code3 en en_b} {
    label_port $net metal2 [expr {$pin_x($net) - 0.1}] [expr {$head_top - 0.25}] \
        [expr {$pin_x($net) + 0.1}] [expr {$head_top - 0.05}] $index
    incr index
}
foreach net {g0_0 g1_0 g1_1 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7} {
    label_port $net metal2 [expr {$gate_x($net) - 0.07}] 0 [expr {$gate_x($net) + 0.07}] 0.14 $index
    incr index
}

# OUTPUT
select top cell
gds write predriver.gds
quit -noprompt
