# SIZES
# W and L in um, as in the schematic

set pitch 3.0                       ;# slice pitch, the same as the switch array's
set positions 17                    ;# 15 units and an empty end position on each side
set column_pitch 1.2
set track_pitch 0.7
set trunk_width 0.3
set order {g3_0 g2_0 g3_1 g1_0 g3_2 g2_1 g3_3 g0_0 g3_4 g2_2 g3_5 g1_1 g3_6 g2_3 g3_7}

array set unit_size {Mpb 1.68 Mpa 0.64 Mna 0.84 Mnb 0.42}
array set buffer_size {0 {0.84 0.42} 1 {0.84 0.42} 2 {1.26 0.64} 3 {2.52 1.26}}   ;# Mbp Mbn

# Rt is folded eleven times. Magic extracts it about 2 um short of the folds added up.
set timer_folds 11
set timer_fold_length 10.0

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
# checks it apart from the subcell underneath.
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
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc stack {x y {along y}} {
    mcon $x $y $along
    via1 $x $y
}

# A kit device with its diffusion centred on (cx, cy) and its gate contact on one side.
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

proc extend {x from_y to_y} {
    rect locali [expr {$x - 0.085}] [expr {min($from_y, $to_y)}] \
        [expr {$x + 0.085}] [expr {max($from_y, $to_y)}]
}

proc bar {x1 x2 y1 y2} {
    rect locali [expr {$x1 - 0.085}] $y1 [expr {$x2 + 0.085}] $y2
}

# Solid li1 block over the gate contacts of one column. Returns the y of its middle.
proc joint {devices} {
    set half 0
    set low 1e9
    set high -1e9
    foreach device $devices {
        set half [expr {max($half, [dict get $device pad])}]
        set low [expr {min($low, [dict get $device gate_y] - 0.085)}]
        set high [expr {max($high, [dict get $device gate_y] + 0.085)}]
        set x [dict get $device x]
    }
    rect locali [expr {$x - $half}] $low [expr {$x + $half}] $high
    return [on_grid [expr {($low + $high) / 2}]]
}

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

proc supply_stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# ROW PLAN
# From the lower edge: vss rail, the NOR's n row, its p row, vdd rail, then the inverted carrier
# trunk and the four inverted bit wires. The trunk keeps a free track from the bit wires.
set row [dict create rail_bottom 0.45]
set n_width [expr {max($unit_size(Mna), $unit_size(Mnb))}]
set p_width [expr {max($unit_size(Mpa), $unit_size(Mpb))}]
dict set row rn_top [expr {0.95 + $n_width}]
dict set row rp_bottom [expr {[dict get $row rn_top] + 1.18}]
dict set row rail_vdd [expr {[dict get $row rp_bottom] + $p_width + 0.6}]
dict set row hop [expr {[dict get $row rail_vdd] + 0.56}]
set trunk_y [dict create]
set y [expr {[dict get $row hop] + 0.47}]
foreach net {trunk_b bit3_b bit2_b bit1_b bit0_b} {
    dict set trunk_y $net $y
    set y [expr {$y + ($net eq "trunk_b" ? 1.12 : 0.56)}]
}
set drop_y [expr {$y - 0.56 + 0.5}]
set row_width [expr {$positions * $pitch}]
set supply_x1 -2.7                  ;# rails reach the supply straps left of the row
set vss_strap -2.2
set vdd_strap -1.4

# UNIT SLICE
# The bit column B and the carrier column A share li1 bars: vss-gate-vss on n, vdd-mid-gate on p.
# The gate leaves from the n bar and A's p drain down to the gate pin on metal2.
proc unit_slice {name x0 bit} {
    global unit_size row trunk_y
    dict for {key value} $row {
        set $key $value
    }
    foreach device [array names unit_size] {
        set w($device) $unit_size($device)
    }
    set rn_mid [expr {$rn_top - 0.21}]
    set rp_mid [expr {$rp_bottom + 0.21}]

    # NOR
    set xb [expr {$x0 + 1.08}]
    set xa [expr {$x0 + 2.08}]
    set Mnb [fet ${name}_Mnb nfet $w(Mnb) 0.15 $xb [expr {$rn_top - $w(Mnb) / 2}] top]
    set Mna [fet ${name}_Mna nfet $w(Mna) 0.15 $xa [expr {$rn_top - $w(Mna) / 2}] top]
    set Mpb [fet ${name}_Mpb pfet $w(Mpb) 0.15 $xb [expr {$rp_bottom + $w(Mpb) / 2}] bottom]
    set Mpa [fet ${name}_Mpa pfet $w(Mpa) 0.15 $xa [expr {$rp_bottom + $w(Mpa) / 2}] bottom]
    set gap [joint [list $Mnb $Mpb]]
    joint [list $Mna $Mpa]
    extend [dict get $Mnb left] [dict get $Mnb bottom] $rail_bottom
    extend [dict get $Mna right] [dict get $Mna bottom] $rail_bottom
    extend [dict get $Mpb left] [dict get $Mpb top] $rail_vdd
    bar [dict get $Mnb right] [dict get $Mna left] \
        [expr {min([dict get $Mnb bottom], [dict get $Mna bottom]) - 0.02}] [expr {$rn_top + 0.02}]
    bar [dict get $Mpb right] [dict get $Mpa left] [expr {$rp_bottom - 0.02}] \
        [expr {max([dict get $Mpb top], [dict get $Mpa top]) + 0.02}]

    # gate from the n bar and Mpa's drain down to the pin
    set gate_x [dict get $Mpa right]
    mcon [expr {($xa + $xb) / 2}] $rn_mid
    hwire metal1 [expr {($xa + $xb) / 2}] $gate_x $rn_mid 0.14
    mcon $gate_x $rp_mid
    vwire metal1 $gate_x $rn_mid $rp_mid 0.14
    via1 $gate_x $rn_mid
    vwire metal2 $gate_x 0.07 $rn_mid 0.14

    # trunk straight up, bit over it on metal1
    set car_x [expr {$x0 + 1.58}]
    branch $xa $car_x $gap
    stack $car_x $gap square
    vwire metal2 $car_x $gap [dict get $trunk_y trunk_b] 0.14
    set bit_x [expr {$x0 + 0.5}]
    branch $xb $bit_x $gap
    stack $bit_x $gap square
    vwire metal2 $bit_x $gap $hop 0.14
    via1 $bit_x $hop
    vwire metal1 $bit_x $hop [dict get $trunk_y bit${bit}_b] 0.14
    via1 $bit_x [dict get $trunk_y bit${bit}_b]
    return [dict create trunk_b $car_x bit${bit}_b $bit_x gate $gate_x]
}

# ROW
load predriver
box 0um 0um 0um 0um

rail p [dict get $row rail_bottom] $supply_x1 $row_width
rail n [dict get $row rail_vdd] $supply_x1 $row_width
rect nwell $supply_x1 [expr {[dict get $row rp_bottom] - 0.5}] $row_width [expr {[dict get $row rail_vdd] + 0.5}]

set position 1
foreach gate $order {
    set bit [string index $gate 1]
    set taps [unit_slice unit_$gate [expr {$position * $pitch}] $bit]
    set gate_x($gate) [dict get $taps gate]
    lappend tap_x(trunk_b) [dict get $taps trunk_b]
    lappend tap_x(bit${bit}_b) [dict get $taps bit${bit}_b]
    incr position
}

# HEAD PLAN
# Two strips of columns face a channel of metal3 tracks between them. The lower strip is
# mirrored (vdd rail at its foot, p row, n row, vss rail) so that both strips' n rows face the
# channel. A p terminal reaches the channel past its own column's n device, so that side of the
# n device must be vss or the same net. The lower strip holds everything that switches each
# carrier cycle, close to the trunk, and bit 3; the upper strip holds bits 2, 1 and 0.
set lower [dict create dir 1 rail_p [expr {$drop_y + 0.54}] wn 1.5 wp 3.0]
set upper [dict create dir -1 wn 1.26 wp 1.26]
proc strip_plan {plan base} {
    set dir [dict get $plan dir]
    if {$dir > 0} {
        set rail_p [dict get $plan rail_p]
        set p_edge [expr {$rail_p + 0.6 + [dict get $plan wp]}]
        set n_edge [expr {$p_edge + 1.18}]
        set rail_n [expr {$n_edge + [dict get $plan wn] + 0.5}]
    } else {
        set rail_n $base
        set n_edge [expr {$rail_n + 0.5 + [dict get $plan wn]}]
        set p_edge [expr {$n_edge + 1.18}]
        set rail_p [expr {$p_edge + [dict get $plan wp] + 0.6}]
    }
    dict set plan rail_p $rail_p
    dict set plan rail_n $rail_n
    dict set plan p_edge $p_edge
    dict set plan n_edge $n_edge
    dict set plan n_mid [expr {$n_edge + 0.21 * $dir}]
    dict set plan p_mid [expr {$p_edge - 0.21 * $dir}]
    return $plan
}
set lower [strip_plan $lower 0]
set channel_y [expr {[dict get $lower rail_n] + 0.5}]
set tracks 27
set upper [strip_plan $upper [expr {$channel_y + ($tracks - 1) * $track_pitch + 0.5}]]

# COLUMNS
# A column is {gate n p}, each device {name W left right ?L?}. A gate leaves by a li1 branch
# to the column's left edge and a metal2 riser there. Risers are collected by net in points,
# and a net reached from both strips takes the name NET_upper in the upper one.
proc column {plan x half spec} {
    global points
    dict for {key value} $plan {
        set $key $value
    }
    lassign $spec gate n p
    set devices {}
    foreach kind {n p} {
        set device [set $kind]
        if {$device eq ""} {
            continue
        }
        lassign $device name w left right l
        if {$l eq ""} {
            set l 0.15
        }
        set edge [set ${kind}_edge]
        set centre [expr {$edge + $w / 2.0 * ($kind eq "n" ? $dir : -$dir)}]
        set side [expr {($kind eq "n") == ($dir > 0) ? "bottom" : "top"}]
        set d [fet $name ${kind}fet $w $l $x $centre $side]
        lappend devices $d
        set rail [expr {$kind eq "n" ? $rail_n : $rail_p}]
        set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
        set far [expr {$side eq "bottom" ? [dict get $d top] : [dict get $d bottom]}]
        foreach terminal {left right} {
            set net [set $terminal]
            set tx [dict get $d $terminal]
            if {$net eq $supply} {
                extend $tx $far $rail
                continue
            }
            set mid [set ${kind}_mid]
            stack $tx $mid
            lappend points([strip_net $net $dir]) [list $tx $mid]
            if {$kind eq "p"} {
                set below [lindex $n [expr {$terminal eq "left" ? 2 : 3}]]
                if {$n ne "" && $below ne "vss" && $below ne $net} {
                    error "$name: $net has no way past the n device"
                }
            }
        }
    }
    set y [joint $devices]
    set gx [expr {$x - $half}]
    branch $x $gx $y
    stack $gx $y square
    lappend points([strip_net $gate $dir]) [list $gx $y]
}

# nets reached from both strips, joined by a link riser in the centre gap
set linked {clk_s en_b same change3 master0_write master1_write master2_write en}
proc strip_net {net dir} {
    global linked
    return [expr {$dir < 0 && $net in $linked ? "${net}_upper" : $net}]
}

# Columns left to right from x0. Returns the x after the last.
proc place {plan x0 columns} {
    global column_pitch
    set x $x0
    foreach spec $columns {
        set l [lindex $spec 2 4]
        set width [expr {$l eq "" ? $column_pitch : $l + 1.0}]
        column $plan [expr {$x + $width / 2}] [expr {$width / 2}] $spec
        set x [expr {$x + $width}]
    }
    return $x
}

# A bit's latches. The master's clocked nfet stands by the trunk driver, so only its write
# node reaches here. change is code XOR slave, an AOI22.
proc bit_columns {bit} {
    global buffer_size
    lassign $buffer_size($bit) wp wn
    set c code$bit
    set m master$bit
    set s slave$bit
    return [list \
        [list $c [list Min$bit 0.64 vss ${c}_b] [list Mip$bit 0.84 vdd ${c}_b]] \
        [list $c [list Mset$bit 1.26 ${m}_b ${m}_write] {}] \
        [list ${c}_b [list Mreset$bit 1.26 ${m}_write $m] {}] \
        [list en_b [list Mclr$bit 0.84 vss $m] {}] \
        [list $m [list Mkn$bit 0.42 vss ${m}_b] [list Mkp$bit 0.84 vdd ${m}_b]] \
        [list ${m}_b [list Mfn$bit 0.42 vss $m] [list Mfp$bit 0.84 vdd $m]] \
        [list $m [list Msset$bit 1.26 ${s}_b ${s}_write] {}] \
        [list ${m}_b [list Msreset$bit 1.26 ${s}_write $s] {}] \
        [list clk_s [list Msclk$bit 1.26 ${s}_write vss] {}] \
        [list en_b [list Msclr$bit 0.84 vss $s] {}] \
        [list $s [list Mskn$bit 0.42 vss ${s}_b] [list Mskp$bit 0.84 vdd ${s}_b]] \
        [list ${s}_b [list Msfn$bit 0.42 vss $s] [list Msfp$bit 0.84 vdd $s]] \
        [list $s [list Mbn$bit $wn vss bit${bit}_b] [list Mbp$bit $wp vdd bit${bit}_b]] \
        [list $s [list Mxn2_$bit 0.42 change${bit}_set vss] [list Mxp2_$bit 0.84 vdd change${bit}_p]] \
        [list $c [list Mxn1_$bit 0.42 change$bit change${bit}_set] {}] \
        [list $c {} [list Mxp1_$bit 0.84 vdd change${bit}_p]] \
        [list ${c}_b [list Mxn3_$bit 0.42 change$bit change${bit}_reset] {}] \
        [list ${c}_b {} [list Mxp3_$bit 0.84 change${bit}_p change$bit]] \
        [list ${s}_b [list Mxn4_$bit 0.42 change${bit}_reset vss] {}] \
        [list ${s}_b {} [list Mxp4_$bit 0.84 change${bit}_p change$bit]]]
}

# HEAD
# Lower strip: bit 3 left of the centre gap. Right of it, everything that switches each
# carrier cycle comes first, so that its wires stay short: the trunk driver, the masters'
# clocked nfets, car_b's NAND3, the carrier inputs of the slave clock and the step latch, and
# the timer. The slave clock, the step latch, the clear and damp follow, and Rt ends the
# strip. Upper strip: bit 2 left of the gap, the change NOR and bits 1 and 0 right of it.
set gap_x0 24.4
set gap_x1 31.3
set left_columns [bit_columns 3]
set head_left [expr {$gap_x0 - [llength $left_columns] * $column_pitch}]
set right_columns {
    {car_gated {Mn2a 1.5 vss trunk_b} {Mp2a 2.5 vdd trunk_b}}
    {car_gated {Mn2b 1.5 vss trunk_b} {Mp2b 2.5 vdd trunk_b}}
    {car_gated {Mclk3 0.64 master3_write vss} {}}
    {car_gated {Mclk2 0.64 master2_write vss} {}}
    {car_gated {Mclk1 0.64 master1_write vss} {}}
    {car_gated {Mclk0 0.64 master0_write vss} {}}
    {car_b {Mng 0.84 vss car_gated} {Mpg 2.1 vdd car_gated}}
    {car {Mn1 1.26 n1 car_b} {Mp1 0.84 vdd car_b}}
    {bound_b {} {Mp1b 0.84 vdd car_b}}
    {bound_b {Mn1b 1.26 n2 n1} {}}
    {en {Mn1e 1.26 n2 vss} {Mp1e 0.42 vdd car_b}}
    {car {Mns1 0.42 vss clk_s_early} {Mps2 0.84 ps clk_s_early}}
    {car {Mstep_set_car 0.64 step_set vss} {}}
    {car {Mstep_reset_car 0.64 vss step_reset} {}}
    {car {Mnc1 0.64 n3 timer_b} {Mpc1 0.42 vdd timer_b}}
    {en {Mnc2 0.64 n3 vss} {Mpc2 0.42 vdd timer_b}}
    {timer_b {Mnt 0.42 vss tn} {Mpt 1.0 t_top vdd}}
    {tn {} {Ct 3 vdd vdd 1.0}}
    {tn {Mndet 0.84 vss bound_b} {Mpdet 0.42 vdd bound_b}}
    {step_b {Mns2 0.42 clk_s_early vss} {Mps1 0.84 vdd ps}}
    {clk_s_early {Mnck1 0.42 vss clk_s_b} {Mpck1 0.84 vdd clk_s_b}}
    {clk_s_b {Mnck2 1.26 vss clk_s} {Mpck2 2.52 vdd clk_s}}
    {step_b {Mstep_fn 0.42 vss step} {Mstep_fp 0.42 vdd step}}
    {step {Mstep_kn 0.42 vss step_b} {Mstep_kp 0.42 vdd step_b}}
    {same {Mstep_reset 0.64 step_reset step} {}}
    {change_any {Mstep_set 0.64 step_b step_set} {}}
    {same {Mnany 0.42 vss change_any} {Mpany 0.42 vdd change_any}}
    {en {Mnen 0.64 vss en_b} {Mpen 1.26 vdd en_b}}
    {en {Mndb 0.84 vss nd} {Mpda 0.84 damp vdd}}
    {bound_b {Mnda 0.84 nd damp} {Mpdb 0.84 vdd damp}}
}
place $lower $head_left $left_columns
set lower_right [place $lower $gap_x1 $right_columns]

set nor_columns {
    {en {Mnsame_en 0.84 same_n vss} {Mpsame_en 0.42 vdd same}}
    {change3 {Mnsame3 0.42 same_n same} {}}
    {change3 {} {Mpsame0 1.26 vdd same_p3}}
    {change2 {} {Mpsame1 1.26 same_p3 same_p2}}
    {change2 {Mnsame2 0.42 same same_n} {}}
    {change1 {} {Mpsame2 1.26 same_p2 same_p1}}
    {change1 {Mnsame1 0.42 same_n same} {}}
    {change0 {Mnsame0 0.42 same same_n} {}}
    {change0 {} {Mpsame3 1.26 same same_p1}}
}
set upper_left_columns [bit_columns 2]
set upper_left [expr {$gap_x0 - [llength $upper_left_columns] * $column_pitch}]
place $upper $upper_left $upper_left_columns
set upper_right [place $upper $gap_x1 [concat $nor_columns [bit_columns 1] [bit_columns 0]]]

# STRIP RAILS AND WELLS
set timer_x [expr {$lower_right + 1.0}]
foreach {plan x1} [list $lower $lower_right $upper [expr {max($upper_right, $row_width)}]] {
    rail p [dict get $plan rail_n] $supply_x1 $x1
    rail n [dict get $plan rail_p] $supply_x1 $x1
    set y1 [expr {[dict get $plan rail_p] - 0.6 * [dict get $plan dir]}]
    set y2 [expr {[dict get $plan p_edge] + 0.5 * [dict get $plan dir]}]
    rect nwell $supply_x1 [expr {min($y1, $y2)}] $x1 [expr {max($y1, $y2)}]
}

# TIMER RESISTOR
# Rt stands right of the lower strip, clear of its rails and well, and reaches into the
# channel below the upper strip's tracks. Its upper right end takes tn, which the timer's
# nodes keep short, and its lower left end t_top.
set timer_y [expr {[dict get $lower rail_p] + 0.3}]
box [on_grid $timer_x]um [on_grid $timer_y]um [on_grid $timer_x]um [on_grid $timer_y]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Rt l $timer_fold_length nx $timer_folds snake 1 guard 0
set timer_width [expr {0.83 * ($timer_folds - 1) + 0.35}]
set ends [list t_top [expr {$timer_x + 0.175}] [expr {$timer_y + 1.1}] \
    tn [expr {$timer_x + $timer_width - 0.175}] [expr {$timer_y + $timer_fold_length - 0.43}]]
foreach {net x y} $ends {
    stack $x $y
    lappend points($net) [list $x $y]
}

# FEEDS AND LINKS
# Every feed leaves the channel in the centre gap and drops to its trunk on metal1 across the
# others. trunk_b lands on the centre unit's own tap, so both halves of its trunk are equal.
set feed_x [dict create bit3_b 25.08 trunk_b 25.58 bit2_b 26.08 bit1_b 26.58 bit0_b 27.08]
dict for {net x} $feed_x {
    set trunk $net
    lappend points($net) [list $x $drop_y]
    via1 $x $drop_y
    vwire metal1 $x $drop_y [dict get $trunk_y $trunk] 0.14
    via1 $x [dict get $trunk_y $trunk]
    lappend tap_x($trunk) $x
}
foreach net $linked x {27.55 28.0 28.45 28.9 29.35 29.8 30.25 30.7} {
    lappend points($net) [list $x link]
    lappend points(${net}_upper) [list $x link]
}

# TRACKS
# One metal3 track a net, packed from the lower strip upwards: first the nets that only the
# lower strip reaches, the carrier's nets nearest to it, then the feeds that the upper strip
# drives, then the upper strip's own nets. Nets whose spans keep 0.7 um apart share a track,
# and no riser then crosses another's.
proc span_of {net} {
    global points
    set xs {}
    foreach point $points($net) {
        lappend xs [lindex $point 0]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    return [list [expr {min($x1, $x2 - 0.6)}] [expr {max($x2, $x1 + 0.6)}]]
}
set carrier_nets {car car_b car_gated trunk_b timer_b n1 n2 n3 t_top tn bound_b}
set feeds {bit3_b bit2_b bit1_b bit0_b}
set groups [list $carrier_nets {} $feeds {}]
foreach net [lsort [array names points]] {
    if {$net in $carrier_nets || $net in $feeds} {
        continue
    }
    set from_upper 0
    foreach point $points($net) {
        if {[lindex $point 1] ne "link" && [lindex $point 1] > $channel_y} {
            set from_upper 1
        }
    }
    lset groups [expr {$from_upper ? 3 : 1}] [concat [lindex $groups [expr {$from_upper ? 3 : 1}]] $net]
}
set next 0
foreach group $groups {
    set first $next
    foreach net $group {
        set span($net) [span_of $net]
        lassign $span($net) x1 x2
        set index $first
        while 1 {
            set free 1
            foreach other [array names track] {
                if {$track($other) != $index} {
                    continue
                }
                lassign $span($other) o1 o2
                if {$x1 < $o2 + 0.7 && $o1 < $x2 + 0.7} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr index
        }
        set track($net) $index
        set next [expr {max($next, $index + 1)}]
    }
}
if {$next > $tracks} {
    error "the channel needs $next tracks, not $tracks"
}
proc track_y {net} {
    global track channel_y track_pitch
    return [expr {$channel_y + $track($net) * $track_pitch}]
}

# RISERS AND TRACKS
foreach net [array names points] {
    set y [track_y $net]
    set xs {}
    set last -1e9
    foreach point [lsort -real -index 0 $points($net)] {
        lassign $point x from
        if {$from eq "link"} {
            set other [expr {[string match *_upper $net] ? [string range $net 0 end-6] : "${net}_upper"}]
            set from [track_y $other]
        }
        vwire metal2 $x $from $y 0.14
        if {$x - $last < 0.01} {
            continue
        } elseif {$x - $last < 0.6} {
            # too close for a second via2: bridge on metal2 to the last riser
            rect metal2 [expr {$last - 0.145}] [expr {$y - 0.19}] [expr {$x + 0.145}] [expr {$y + 0.19}]
        } else {
            via2 $x $y
            lappend xs $x
        }
        set last $x
    }
    lassign $span($net) x1 x2
    hwire metal3 $x1 $x2 $y 0.36
}

# TRUNKS
dict for {net y} $trunk_y {
    hwire metal2 [tcl::mathfunc::min {*}$tap_x($net)] [tcl::mathfunc::max {*}$tap_x($net)] $y $trunk_width
}

# SUPPLY STRAPS
# metal4 left of the row joins every rail of its kind
set vss_rails [list [dict get $row rail_bottom] [dict get $lower rail_n] [dict get $upper rail_n]]
set vdd_rails [list [dict get $row rail_vdd] [dict get $lower rail_p] [dict get $upper rail_p]]
foreach {x rails} [list $vss_strap $vss_rails $vdd_strap $vdd_rails] {
    vwire metal4 $x [tcl::mathfunc::min {*}$rails] [tcl::mathfunc::max {*}$rails] 0.4
    foreach y $rails {
        supply_stack $x $y
    }
}

# PORTS
set index 1
foreach {net key} {vdd rail_vdd vss rail_bottom} {
    set y [dict get $row $key]
    label_port $net metal1 0.2 [expr {$y - 0.2}] 1.2 [expr {$y + 0.2}] $index
    incr index
}
foreach net {car code0 code1 code2 code3 en damp} {
    lassign [lindex $points($net) 0] x
    set y [track_y $net]
    label_port $net metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $index
    incr index
}
foreach gate [lsort $order] {
    set x $gate_x($gate)
    label_port $gate metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.14 $index
    incr index
}

# OUTPUT
select top cell
gds write predriver.gds
quit -noprompt
