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

set cap_length [field nfet_01v8 Mcap L]
set cap_fingers [field nfet_01v8 Mcap nf]
set cap_rows [field nfet_01v8 Mcap mult]
set finger_width [expr {[field nfet_01v8 Mcap W] / $cap_fingers}]
set res_length [field res_high_po_5p73 Rdamp L]
set res_count [field res_high_po_5p73 Rdamp mult]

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

# A via1 with the metal 1 pad that it needs, centred on x y.
proc via_pad {x y} {
    draw metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

load decap

# MOS CAPACITOR ROWS
# Each row is one generated nfet, its source and drain stripes 0.29 um wide at a pitch of
# the gate length plus 0.29 um, and its gate pads on metal 1 0.16 um beyond the diffusion at
# both ends. A substrate tap strip runs above every row, since no diffusion may lie 15 um or
# more from a tap (LU.2) and the rows are 20 um tall.
set row_width [expr {$cap_fingers * ($cap_length + 0.29) + 0.29}]
set row_height [expr {$finger_width + 0.88}]
set row_pitch [expr {$row_height + 1.8}]
set pitch [expr {$cap_length + 0.29}]

for {set row 0} {$row < $cap_rows} {incr row} {
    set bottom [expr {$row * $row_pitch}]
    box 0um [on_grid $bottom]um 0um [on_grid $bottom]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 Mcap$row w $finger_width l $cap_length nf $cap_fingers \
        guard 0 topc 1 botc 1
    check_placed Mcap$row 0 $bottom $row_width [expr {$bottom + $row_height}]
}
set rows_top [expr {($cap_rows - 1) * $row_pitch + $row_height}]

# DAMPING RESISTORS
# One generated array of res_high_po above the top row's tap strip. Its lower contacts take
# the gate, its upper ones vdd.
set res_pitch 6.21
set res_width [expr {($res_count - 1) * $res_pitch + 5.73}]
set res_height [expr {$res_length + 4.16}]
set res_left [expr {($row_width - $res_width) / 2}]
set res_bottom [expr {$rows_top + 2.7}]
box [on_grid $res_left]um [on_grid $res_bottom]um [on_grid $res_left]um [on_grid $res_bottom]um
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 Rdamp l $res_length nx $res_count guard 0
check_placed Rdamp $res_left $res_bottom [expr {$res_left + $res_width}] [expr {$res_bottom + $res_height}]
set res_top [expr {$res_bottom + $res_height}]

# GATE
# Metal 1 bars join each row's gate pads at both ends and a spine on the left joins the bars.
# The bars stay under 3 um wide, so the wide-metal spacing (m1.3ab) never applies next to the
# stripes, and narrow straps take the top bar up to each resistor's lower contact.
set spine_left -1.4
set spine_right -0.6
for {set row 0} {$row < $cap_rows} {incr row} {
    set bottom [expr {$row * $row_pitch}]
    set top [expr {$bottom + $row_height}]
    draw metal1 $spine_left [expr {$bottom - 0.3}] [expr {$row_width - 0.2}] [expr {$bottom + 0.28}]
    draw metal1 $spine_left [expr {$top - 0.28}] [expr {$row_width - 0.2}] [expr {$top + 0.3}]
}
draw metal1 $spine_left -0.3 $spine_right [expr {$rows_top + 0.3}]
for {set index 0} {$index < $res_count} {incr index} {
    set middle [expr {$res_left + $index * $res_pitch + 2.865}]
    draw metal1 [expr {$middle - 0.5}] [expr {$rows_top - 0.28}] [expr {$middle + 0.5}] [expr {$res_bottom + 0.5}]
}

# SOURCE AND DRAIN
# Every stripe takes a via at four heights of its row, and metal 2 straps carry them to the
# right side of the substrate ring.
set ring_left -3.4
set ring_bottom -2.4
set ring_right [expr {$row_width + 2.7}]
set ring_top [expr {$res_top + 2.0}]

# TAP STRIPS
# Diffusion, local interconnect and contacts only, so the gate's metal 1 can cross them.
for {set row 0} {$row < $cap_rows} {incr row} {
    set strip [expr {$row * $row_pitch + $row_height + 0.6}]
    draw psd $ring_left $strip $ring_right [expr {$strip + 0.6}]
    draw locali [expr {$ring_left + 0.1}] [expr {$strip + 0.1}] [expr {$ring_right - 0.1}] [expr {$strip + 0.5}]
    draw psc [expr {$ring_left + 0.215}] [expr {$strip + 0.215}] [expr {$ring_right - 0.215}] [expr {$strip + 0.385}]
}
for {set row 0} {$row < $cap_rows} {incr row} {
    set diffusion [expr {$row * $row_pitch + 0.44}]
    foreach share {0.15 0.38 0.62 0.85} {
        set y [expr {$diffusion + $share * $finger_width}]
        for {set stripe 0} {$stripe <= $cap_fingers} {incr stripe} {
            via_pad [expr {0.145 + $stripe * $pitch}] $y
        }
        draw metal2 -0.2 [expr {$y - 0.3}] $ring_right [expr {$y + 0.3}]
    }
}

# VDD
# A metal 2 bar over the resistors' upper contacts, with a row of vias on each contact.
set vdd_y [expr {$res_bottom + $res_length / 2 + 3.33}]
for {set index 0} {$index < $res_count} {incr index} {
    set left [expr {$res_left + $index * $res_pitch}]
    for {set x [expr {$left + 0.5}]} {$x < $left + 5.4} {set x [expr {$x + 0.7}]} {
        draw via1 [expr {$x - 0.13}] [expr {$vdd_y - 0.13}] [expr {$x + 0.13}] [expr {$vdd_y + 0.13}]
    }
}
draw metal2 $res_left [expr {$vdd_y - 0.4}] [expr {$res_left + $res_width}] [expr {$vdd_y + 0.4}]

# SUBSTRATE RING
# The ring is the body and vss. Its right side takes the source and drain straps through a
# column of vias under a metal 2 spine.
set sides [list \
    $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}] \
    $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top \
    $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top \
    [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top]
foreach {x0 y0 x1 y1} $sides {
    draw psd $x0 $y0 $x1 $y1
    draw locali [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    draw metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}
foreach {x0 y0 x1 y1} $sides {
    draw psc [expr {$x0 + 0.215}] [expr {$y0 + 0.215}] [expr {$x1 - 0.215}] [expr {$y1 - 0.215}]
    draw viali [expr {$x0 + 0.215}] [expr {$y0 + 0.215}] [expr {$x1 - 0.215}] [expr {$y1 - 0.215}]
}
set spine_x [expr {$ring_right - 0.3}]
for {set y [expr {$ring_bottom + 0.6}]} {$y < $rows_top} {set y [expr {$y + 0.7}]} {
    draw via1 [expr {$spine_x - 0.13}] [expr {$y - 0.13}] [expr {$spine_x + 0.13}] [expr {$y + 0.13}]
}
draw metal2 [expr {$ring_right - 0.6}] [expr {$ring_bottom + 0.3}] $ring_right $rows_top

# PORTS
draw metal2 $res_left [expr {$vdd_y - 0.4}] [expr {$res_left + 1.0}] [expr {$vdd_y + 0.4}]
label vdd c metal2
port make 1
draw metal2 [expr {$ring_right - 0.6}] [expr {$rows_top - 1.0}] $ring_right $rows_top
label vss c metal2
port make 2

gds write decap.gds
quit -noprompt
