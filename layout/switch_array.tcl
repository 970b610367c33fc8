# SLICES
# Slice p spans x = p * pitch to (p + 1) * pitch with its gate pin at the centre of the top
# edge, under predriver unit p. The dummies take the slices at -1 and 15.
set pitch 3.0                    ;# slice pitch, the same in the predriver row
set order {g3_0 g2_0 g3_1 g1_0 g3_2 g2_1 g3_3 g0_0 g3_4 g2_2 g3_5 g1_1 g3_6 g2_3 g3_7}
set ports {drain vss g0_0 g1_0 g1_1 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7}

# STRAPS
set vss_strap 3.0                ;# height of the vss strap on metal 1, 3 and 4
set reach 1.0                    ;# half width of each unit's own metal 1

# UNIT SIZE FROM THE SCHEMATIC
# Every unit must have the same W and L, so a resize is one edit in xschem/switch_array.sch.
set schematic [file join [file dirname [file normalize [info script]]] .. xschem switch_array.sch]
set handle [open $schematic]
set text [read $handle]
close $handle
set widths {}
set lengths {}
foreach {line w} [regexp -all -inline {nfet_01v8\.sym\}[^\n]* W=([0-9.]+)} $text] {
    lappend widths $w
}
foreach {line l} [regexp -all -inline {nfet_01v8\.sym\}[^\n]* L=([0-9.]+)} $text] {
    lappend lengths $l
}
if {[llength $widths] != 15 || [llength $lengths] != 15
        || [llength [lsort -unique $widths]] != 1 || [llength [lsort -unique $lengths]] != 1} {
    puts stderr "error: expected 15 equal nfet_01v8 units in $schematic, found W = $widths, L = $lengths"
    exit 1
}
set width [lindex $widths 0]
set length [lindex $lengths 0]
if {$pitch < 2 * $reach + 0.3} {
    puts stderr "error: pitch $pitch um leaves no room between the units' own metal 1"
    exit 1
}

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc draw {layer x0 y0 x1 y1} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc centre {position} {
    global pitch
    return [expr {($position + 0.5) * $pitch}]
}

load switch_array
box 0um 0um 0um 0um

# DEVICES
# The generator's cell is as wide as its diffusion and starts 0.13 um below it, so the
# diffusion of every device runs from y = 0 to y = W, centred on its slice.
for {set position -1} {$position <= 15} {incr position} {
    if {$position < 0 || $position > 14} {
        set name dummy_[expr {$position < 0 ? "left" : "right"}]
    } else {
        set name unit_[lindex $order $position]
    }
    set x [expr {[centre $position] - 0.365}]
    box [on_grid $x]um -0.13um [on_grid $x]um -0.13um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $width l $length nf 1 guard 0 topc 1 botc 0
    select cell $name
    set placed [box values]
    set expected [list [expr {round($x / 0.005)}] -26 [expr {round(($x + 0.73) / 0.005)}]]
    if {[lrange $placed 0 2] ne $expected} {
        puts stderr "error: $name placed at $placed, expected $expected (generator geometry changed)"
        exit 1
    }
    select clear
}

set ring_bottom -1.2
set drain_bottom [expr {$ring_bottom + 0.75}]
set drain_top [expr {$width + 0.02}]
set vss_bottom [expr {$width + 1.7}]
set vss_top [expr {$vss_bottom + $vss_strap}]
set ring_top [expr {$vss_top - 0.2}]
set pin_top [expr {$vss_top + 0.6}]
set ring_left [expr {[centre -1] - $reach - 1.2}]
set ring_right [expr {[centre 15] + $reach + 1.2}]
set left [expr {[centre 0] - $reach}]
set right [expr {[centre 14] + $reach}]

# UNIT WIRING
# Source from the left stripe up to the vss strap, drain from the right stripe straight up
# to the drain strap above the row, gate from its top contact up on metal 2.
for {set position 0} {$position < 15} {incr position} {
    set x [centre $position]
    draw metal1 [expr {$x - $reach}] -0.02 [expr {$x - 0.135}] $drain_top
    draw metal1 [expr {$x - $reach}] $width [expr {$x - 0.35}] [expr {$vss_bottom + 0.1}]
    draw metal1 [expr {$x + 0.135}] -0.02 [expr {$x + $reach}] $drain_top
    draw metal2 [expr {$x + 0.27}] -0.02 [expr {$x + $reach}] $drain_top
    draw via1 [expr {$x + 0.3}] 0.03 [expr {$x + $reach - 0.05}] [expr {$drain_top - 0.05}]
    draw via2 [expr {$x + 0.3}] 0.03 [expr {$x + $reach - 0.05}] [expr {$drain_top - 0.05}]
    draw metal1 [expr {$x - 0.165}] [expr {$width + 0.19}] [expr {$x + 0.165}] [expr {$width + 0.5}]
    draw metal2 [expr {$x - 0.15}] [expr {$width + 0.18}] [expr {$x + 0.15}] $pin_top
    draw via1 [expr {$x - 0.13}] [expr {$width + 0.215}] [expr {$x + 0.13}] [expr {$width + 0.475}]
}

# DUMMIES
# One metal 1 plate over each dummy ties its gate, source and drain to the vss strap.
foreach position {-1 15} {
    set x [centre $position]
    draw metal1 [expr {$x - $reach}] -0.02 [expr {$x + $reach}] [expr {$vss_bottom + 0.1}]
}

# DRAIN STRAP
# Metal 3 and 4 over the row itself, so no landing pads of its own add substrate capacitance.
foreach layer {metal3 metal4} {
    draw $layer $left $drain_bottom $right $drain_top
}
draw via3 [expr {$left + 0.1}] [expr {$drain_bottom + 0.1}] [expr {$right - 0.1}] [expr {$drain_top - 0.1}]

# VSS STRAP
# Metal 2 is left to the gates, so the strap reaches metal 3 and 4 through pads between them.
foreach layer {metal1 metal3 metal4} {
    draw $layer $ring_left $vss_bottom $ring_right $vss_top
}
set start $ring_left
set gaps {}
for {set position 0} {$position < 15} {incr position} {
    lappend gaps $start [expr {[centre $position] - 0.45}]
    set start [expr {[centre $position] + 0.45}]
}
lappend gaps $start $ring_right
foreach {x0 x1} $gaps {
    draw metal2 $x0 $vss_bottom $x1 $vss_top
    foreach layer {via1 via2 via3} {
        draw $layer [expr {$x0 + 0.1}] [expr {$vss_bottom + 0.1}] [expr {$x1 - 0.1}] [expr {$vss_top - 0.1}]
    }
}

# SUBSTRATE RING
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

# PORTS
set number 0
foreach port $ports {
    incr number
    switch $port {
        drain { box [on_grid $left]um [on_grid $drain_bottom]um [on_grid $right]um [on_grid $drain_top]um ; set layer metal4 }
        vss { box [on_grid $ring_left]um [on_grid $vss_bottom]um [on_grid $ring_right]um [on_grid $vss_top]um ; set layer metal4 }
        default {
            set x [centre [lsearch -exact $order $port]]
            box [on_grid [expr {$x - 0.15}]]um [on_grid [expr {$pin_top - 0.3}]]um [on_grid [expr {$x + 0.15}]]um [on_grid $pin_top]um
            set layer metal2
        }
    }
    label $port c $layer
    port make $number
}

gds write switch_array.gds
quit -noprompt
