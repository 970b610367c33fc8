# DEVICE SIZES FROM THE SCHEMATIC
# Every size is read from xschem/soft_cap.sch, so a retune of C1 is one edit there.
set schematic [file join [file dirname [file normalize [info script]]] .. xschem soft_cap.sch]
set handle [open $schematic]
set text [read $handle]
close $handle

proc size {symbol name required} {
    global text schematic
    set pattern [format {%s\.sym\}[^\n]*\{name=%s [^\n]*} $symbol $name]
    set lines [regexp -all -inline $pattern $text]
    if {[llength $lines] != 1
            || ![regexp { W=([0-9.]+)} [lindex $lines 0] match width]
            || ![regexp { L=([0-9.]+)} [lindex $lines 0] match length]} {
        puts stderr "error: expected one $symbol named $name with W and L in $schematic"
        exit 1
    }
    foreach pattern $required {
        if {![regexp " $pattern " [lindex $lines 0]]} {
            puts stderr "error: $name in $schematic must have $pattern"
            exit 1
        }
    }
    return [list $width $length]
}

lassign [size cap_mim_m3_1 C1 {MF=1}] main_width main_length
lassign [size cap_mim_m3_1 Cdamp {MF=1}] damp_width damp_length
lassign [size nfet_01v8 Mdamp {nf=1 mult=1}] switch_width switch_length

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

load soft_cap

# CAPACITORS
# Each generated cell is its metal 3 bottom plate, with the MIM 0.2 um inside it at the
# lower left, its top plate on metal 4 over the MIM and a metal 4 strip to the bottom plate
# along the right side. C1 sits above Cdamp, left edges aligned, so the two top plates face
# each other across the gap. The gap of 1.4 um keeps each MIM 1.34 um from the other's
# metal 3, which Magic's capm.11 asks for.
set damp_right [expr {$damp_width + 1.86}]
set damp_top [expr {$damp_length + 0.4}]
set main_bottom [expr {$damp_top + 1.4}]
set main_right [expr {$main_width + 1.86}]
set main_top [expr {$main_bottom + $main_length + 0.4}]
if {$main_right > $damp_right} {
    puts stderr "error: C1 ($main_width um) is wider than Cdamp ($damp_width um) and would run into the substrate ring"
    exit 1
}

box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cdamp w $damp_width l $damp_length
check_placed Cdamp 0 0 $damp_right $damp_top

box 0um [on_grid $main_bottom]um 0um [on_grid $main_bottom]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w $main_width l $main_length
check_placed C1 0 $main_bottom $main_right $main_top

# DAMPING SWITCH
# Mdamp stands just right of Cdamp's bottom-plate strip, halfway up, with its drain on the
# left stripe. Its generated cell starts 0.13 um below the diffusion.
set stack_left [expr {$damp_right + 0.2}]
set centre [expr {$stack_left + 0.95}]
set diffusion_bottom [on_grid [expr {($damp_top - $switch_width) / 2}]]
set diffusion_top [expr {$diffusion_bottom + $switch_width}]

box [on_grid [expr {$centre - 0.365}]]um [on_grid [expr {$diffusion_bottom - 0.13}]]um \
    [on_grid [expr {$centre - 0.365}]]um [on_grid [expr {$diffusion_bottom - 0.13}]]um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 Mdamp w $switch_width l $switch_length nf 1 guard 0 topc 1 botc 0
check_placed Mdamp [expr {$centre - 0.365}] [expr {$diffusion_bottom - 0.13}] \
    [expr {$centre + 0.365}] [expr {$diffusion_top + 0.44}]

set ring_left -1.2
set ring_bottom -1.2
set ring_right [expr {$centre + 1.5}]
set ring_top [expr {$main_top + 1.2}]

# DAMP NODE
# A metal 3 tab from Cdamp's bottom plate drops through a via stack onto the drain stripe.
draw metal3 [expr {$damp_right - 0.1}] $diffusion_bottom [expr {$stack_left + 0.55}] $diffusion_top
draw metal1 $stack_left $diffusion_bottom [expr {$centre - 0.105}] $diffusion_top
foreach layer {via1 via2} {
    draw $layer [expr {$stack_left + 0.05}] [expr {$diffusion_bottom + 0.1}] \
        [expr {$stack_left + 0.5}] [expr {$diffusion_top - 0.1}]
}

# GATE AND SOURCE
# The gate pad gets metal 1 of its own, since the generator's pad is below the metal 1
# minimum area, and goes out on metal 2 over the ring to the damp pin.
draw metal1 [expr {$centre - 0.165}] [expr {$diffusion_top + 0.19}] [expr {$centre + 0.165}] [expr {$diffusion_top + 0.5}]
draw via1 [expr {$centre - 0.13}] [expr {$diffusion_top + 0.215}] [expr {$centre + 0.13}] [expr {$diffusion_top + 0.475}]
set gate_bottom [expr {$diffusion_top + 0.13}]
set gate_top [expr {$diffusion_top + 0.56}]
draw metal2 [expr {$centre - 0.2}] $gate_bottom $ring_right $gate_top
draw metal1 [expr {$centre + 0.105}] $diffusion_bottom [expr {$ring_right - 0.1}] $diffusion_top

# DRAIN
# Metal 4 across the gap joins the two top plates over C1's whole width.
set join_right [expr {min($main_width, $damp_width) - 0.1}]
draw metal4 0.5 [expr {$damp_length - 0.1}] $join_right [expr {$main_bottom + 0.5}]

# SUBSTRATE RING
# The ring makes the substrate vss, takes Mdamp's source on its right side and C1's bottom
# plate on its top side through a metal 3 tab and a via stack.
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
set tab_left [expr {$main_right / 2 - 1.5}]
set tab_right [expr {$main_right / 2 + 1.5}]
draw metal3 $tab_left [expr {$main_top - 0.1}] $tab_right [expr {$ring_top - 0.1}]
draw metal2 $tab_left [expr {$ring_top - 0.5}] $tab_right [expr {$ring_top - 0.1}]
draw via1 [expr {$tab_left + 0.1}] [expr {$ring_top - 0.43}] [expr {$tab_right - 0.1}] [expr {$ring_top - 0.17}]
draw via2 [expr {$tab_left + 0.1}] [expr {$ring_top - 0.44}] [expr {$tab_right - 0.1}] [expr {$ring_top - 0.16}]

# PORTS
# Drain and vss are metal 4 of the top cell over the generators' own plates.
draw metal4 0.5 0.5 [expr {$damp_width - 0.1}] [expr {$damp_length - 0.1}]
label drain c metal4
port make 1
draw metal4 [expr {$main_width + 1.45}] [expr {$main_bottom + 0.5}] [expr {$main_width + 1.75}] [expr {$main_bottom + $main_length - 0.1}]
label vss c metal4
port make 2
draw metal2 [expr {$ring_right - 0.43}] $gate_bottom $ring_right $gate_top
label damp c metal2
port make 3

gds write soft_cap.gds
quit -noprompt
