# DEVICE SIZES FROM THE SCHEMATIC
set schematic [file join [file dirname [file normalize [info script]]] .. xschem decap.sch]
set handle [open $schematic]
set text [read $handle]
close $handle

proc field {symbol name key} {
    global text schematic
    set pattern [format {%s\.sym\}[^\n]*\{name=%s [^\n]*} $symbol $name]
    set lines [regexp -all -inline $pattern $text]
    if {[llength $lines] != 1 || ![regexp " $key=(\[0-9.\]+)" [lindex $lines 0] match value]} {
        puts stderr "error: expected one $symbol named $name with $key in $schematic"
        exit 1
    }
    return $value
}

set low_width [field cap_mim_m3_1 Clow W]
set cap_length [field cap_mim_m3_1 Clow L]
set cap_count [field cap_mim_m3_1 Clow MF]
set high_width [field cap_mim_m3_2 Chigh W]
set res_width [field res_generic_m1 Rdamp W]
set res_length [field res_generic_m1 Rdamp L]

# The stack below relies on these, so a schematic that breaks them stops the script.
if {[field cap_mim_m3_2 Chigh L] != $cap_length || [field cap_mim_m3_2 Chigh MF] != $cap_count
        || $cap_count % 2 != 0 || abs($high_width - ($low_width - 0.2)) > 0.001} {
    puts stderr "error: Chigh must match Clow in L and MF (even), and be 0.2 um narrower, in $schematic"
    exit 1
}

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc draw {layer x0 y0 x1 y1} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# Stops on a generator whose cell is not where the wiring below expects it.
proc check_placed {name x0 y0 x1 y1} {
    select cell $name
    set placed [box values]
    select clear
    set expected {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend expected [expr {round($value / 0.005)}]
    }
    if {$placed ne $expected} {
        puts stderr "error: $name placed at $placed, expected $expected (generator geometry changed)"
        exit 1
    }
}

proc place {device name x y args} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::$device $name {*}$args
}

load decap

# CAPACITOR STACKS
# Two mirrored columns of Clow (metal 3 to metal 4) with Chigh (metal 4 to metal 5) on top.
# The metal 4 over each Clow is also Chigh's bottom plate, and is the plate node. Clow's
# own strip to its metal 3 plate faces the middle channel, and Chigh is turned so that its
# strip to metal 4 faces the outer edge. Chigh ends 0.2 um inside Clow on the channel side,
# which keeps it 1.36 um from the metal 4 strip (cap2m.11) and still over the whole contact
# of Clow's top plate (cap2m.8). Rows are 2.1 um apart, so the bottom plates stay 1.3 um
# apart (cap2m.2b) and each MIM 1.34 um from its neighbour's metal.
set rows [expr {$cap_count / 2}]
set pitch [expr {$cap_length + 2.1}]
set array_top [expr {($rows - 1) * $pitch + $cap_length}]
set centre [expr {$low_width + 1.96}]
set right_edge [expr {2 * $centre}]
set low_left [expr {$low_width + 2.26}]
set high_left [expr {$right_edge - $high_width - 0.4}]

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch}]

    place sky130_fd_pr__cap_mim_m3_1 Clow_left$row -0.2 [expr {$y - 0.2}] w $low_width l $cap_length
    check_placed Clow_left$row -0.2 [expr {$y - 0.2}] [expr {$low_width + 1.66}] [expr {$y + $cap_length + 0.2}]

    place sky130_fd_pr__cap_mim_m3_2 Chigh_left$row -3.2 [expr {$y - 0.4}] w $high_width l $cap_length
    select cell Chigh_left$row
    sideways
    select clear
    check_placed Chigh_left$row -3.2 [expr {$y - 0.405}] [expr {$high_width + 0.4}] [expr {$y + $cap_length + 0.405}]

    place sky130_fd_pr__cap_mim_m3_1 Clow_right$row $low_left [expr {$y - 0.2}] w $low_width l $cap_length
    select cell Clow_right$row
    sideways
    select clear
    check_placed Clow_right$row $low_left [expr {$y - 0.2}] [expr {$low_left + $low_width + 1.86}] [expr {$y + $cap_length + 0.2}]

    place sky130_fd_pr__cap_mim_m3_2 Chigh_right$row $high_left [expr {$y - 0.4}] w $high_width l $cap_length
    check_placed Chigh_right$row $high_left [expr {$y - 0.405}] [expr {$right_edge + 3.2}] [expr {$y + $cap_length + 0.405}]
}

# VSS
# A metal 4 bus down the middle channel joins the strips of both columns. Each row's Chigh
# top plates are joined across the channel on metal 5 and tied to the bus by a via4 column.
draw metal4 [expr {$centre - 0.8}] -3.5 [expr {$centre + 0.8}] [expr {$array_top + 0.14}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch}]
    draw metal5 0.08 [expr {$y + 0.08}] [expr {$right_edge - 0.08}] [expr {$y + $cap_length - 0.08}]
    draw via4 [expr {$centre - 0.6}] [expr {$y + 1.0}] [expr {$centre + 0.6}] [expr {$y + $cap_length - 1.0}]
}

# PLATE
# The Chigh strips on both outer edges run up on metal 5 into a bar over the array, which
# drops through a via stack onto the top end of Rdamp.
set bar_bottom [expr {$array_top + 1.6}]
set bar_top [expr {$array_top + 3.6}]
draw metal5 -3.2 -0.405 -1.6 $bar_top
draw metal5 [expr {$right_edge + 1.6}] -0.405 [expr {$right_edge + 3.2}] $bar_top
draw metal5 -3.2 $bar_bottom [expr {$right_edge + 3.2}] $bar_top
foreach layer {metal2 metal3 metal4} {
    draw $layer [expr {$centre - 0.8}] [expr {$array_top + 1.8}] [expr {$centre + 0.8}] [expr {$array_top + 3.4}]
}
draw metal1 [expr {$centre - $res_width / 2}] [expr {$array_top + 1.915}] [expr {$centre + $res_width / 2}] [expr {$array_top + 3.4}]
foreach layer {via1 via2 via3 via4} {
    draw $layer [expr {$centre - 0.6}] [expr {$array_top + 2.0}] [expr {$centre + 0.6}] [expr {$array_top + 3.2}]
}

# DAMPING RESISTOR
# One metal 1 strip under the middle channel, from the plate stack at the top to the vdd pad
# below the array. The generator adds 0.285 um of plain metal 1 at each end.
set res_top [expr {$array_top + 2.2}]
set res_bottom [expr {$res_top - $res_length - 0.57}]
place sky130_fd_pr__res_generic_m1 Rdamp [expr {$centre - $res_width / 2}] $res_bottom w $res_width l $res_length
check_placed Rdamp [expr {$centre - $res_width / 2}] $res_bottom [expr {$centre + $res_width / 2}] $res_top

# SUBSTRATE TAP
# A tap strip under the left column makes the substrate vss. Metal 3 takes it to a via3 at
# the foot of the bus, clear of the resistor's metal 1.
draw psd 1.0 -3.6 27.0 -2.6
draw locali 1.1 -3.5 26.9 -2.7
draw metal1 1.1 -3.5 26.9 -2.7
draw psc 1.215 -3.385 26.785 -2.815
draw viali 1.215 -3.385 26.785 -2.815
draw metal2 1.0 -3.5 27.0 -2.7
draw via1 2.0 -3.3 26.0 -2.9
draw metal3 1.0 -3.5 [expr {$centre + 0.8}] -2.7
draw via2 2.0 -3.3 26.0 -2.9
draw via3 [expr {$centre - 0.6}] -3.4 [expr {$centre + 0.6}] -2.8

# PORTS
draw metal1 [expr {$centre - $res_width / 2}] [expr {$res_bottom - 1.0}] [expr {$centre + $res_width / 2}] [expr {$res_bottom + 0.285}]
label vdd c metal1
port make 1
draw metal3 1.0 -3.5 3.0 -2.7
label vss c metal3
port make 2

gds write decap.gds
quit -noprompt
