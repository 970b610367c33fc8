# CAPACITOR SIZE FROM THE SCHEMATIC
# W and L are read from xschem/soft_cap.sch, so a retune is one edit there.
set schematic [file join [file dirname [file normalize [info script]]] .. xschem soft_cap.sch]
set handle [open $schematic]
set text [read $handle]
close $handle
set lines [regexp -all -inline {cap_mim_m3_1\.sym\}[^\n]*} $text]
if {[llength $lines] != 1
        || ![regexp { W=([0-9.]+)} [lindex $lines 0] match width]
        || ![regexp { L=([0-9.]+)} [lindex $lines 0] match length]
        || ![regexp { MF=1 } [lindex $lines 0]]} {
    puts stderr "error: expected one cap_mim_m3_1 with W, L and MF=1 in $schematic"
    exit 1
}

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc draw {layer x0 y0 x1 y1} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

load soft_cap
box 0um 0um 0um 0um

# CAPACITOR
# The generator's cell is its metal 3 bottom plate, with the MIM 0.2 um inside it at the
# lower left and a metal 4 strip to the bottom plate along the right side.
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim w $width l $length
select cell mim
set placed [box values]
set expected [list 0 0 [expr {round(($width + 1.86) / 0.005)}] [expr {round(($length + 0.4) / 0.005)}]]
if {$placed ne $expected} {
    puts stderr "error: mim placed at $placed, expected $expected (generator geometry changed)"
    exit 1
}
select clear
set plate_right [expr {$width + 1.86}]
set plate_top [expr {$length + 0.4}]

# SUBSTRATE RING
# The ring makes the substrate under the bottom plate vss, and joins it on its right side
# through a metal 3 tab and a via stack.
set ring_left -1.2
set ring_bottom -1.2
set ring_right [expr {$plate_right + 1.2}]
set ring_top [expr {$plate_top + 1.2}]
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
set tab_bottom [expr {$plate_top / 2 - 1.5}]
set tab_top [expr {$plate_top / 2 + 1.5}]
draw metal3 [expr {$plate_right - 0.1}] $tab_bottom [expr {$ring_right - 0.1}] $tab_top
draw metal2 [expr {$ring_right - 0.5}] $tab_bottom [expr {$ring_right - 0.1}] $tab_top
draw via1 [expr {$ring_right - 0.43}] [expr {$tab_bottom + 0.1}] [expr {$ring_right - 0.17}] [expr {$tab_top - 0.1}]
draw via2 [expr {$ring_right - 0.44}] [expr {$tab_bottom + 0.1}] [expr {$ring_right - 0.16}] [expr {$tab_top - 0.1}]

# PORTS
# Metal 4 of the top cell inside the generator's own plates, to carry the labels.
draw metal4 0.5 0.5 [expr {$width - 0.1}] [expr {$length - 0.1}]
label drain c metal4
port make 1
draw metal4 [expr {$width + 1.45}] 0.5 [expr {$width + 1.75}] [expr {$length - 0.1}]
label vss c metal4
port make 2

gds write soft_cap.gds
quit -noprompt
