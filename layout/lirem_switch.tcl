# Lirem switch stage layout

# Sizes
set finger_width 25
set finger_count 280
set cc_units 33
set shunt_units 2

# Arrangement
set cc_rows 3
set shunt_rows 2
set unit_size 30
set unit_pitch 33
set edge_gap 2.5
set ring_gap 0.5
set source_bus 6
set drain_bus 8
set drain_strap 17
set bottom_strap 8
set header 2
set gate_strap 2
set gate_bar 1.2
set tap_offset 1.5
set tap_width 0.75
set ring_width 0.75
set via_inset 0.4
set cc_gap 12
set mim_gap 4
set stripe_metal 0.45
set stripe_via_inset 0.1

# Generator geometry of nfet_g5v0d10v5 at l = 0.5 (stripe pitch, diffusion stripe length)
set finger_pitch 0.79
set stripe_length 0.29

set top lirem_switch
file mkdir build/layout
drc off
snap internal

proc g {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
}

proc tag {name layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    return [getcell $cell 0 child 0 0 parent [g $x]um [g $y]um]
}

# Contacted substrate tap along x, from y to y + width (width may be negative)
proc tap {x1 x2 y width} {
    set y2 [expr {$y + $width}]
    set s [expr {$width > 0 ? 1 : -1}]
    rect mvpsubdiff $x1 $y $x2 $y2
    rect m1 [expr {$x1 + 0.15}] [expr {$y + $s * 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - $s * 0.15}]
    rect mvpsc [expr {$x1 + 0.2}] [expr {$y + $s * 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - $s * 0.2}]
    rect viali [expr {$x1 + 0.2}] [expr {$y + $s * 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - $s * 0.2}]
}

# Check the counts
if {$finger_count % 2 != 0} {
    error "finger_count must be even so that the row ends on source stripes"
}
if {$shunt_units < 1 || $cc_units < 1} {
    error "shunt_units and cc_units must be at least 1"
}

# Generate the devices
set row_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $finger_width l 0.5 nf $finger_count guard 0 topc 1 botc 1]
set edge_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w 50 l 0.5 nf 1 guard 0 topc 1 botc 0]
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $unit_size l $unit_size nx 1 ny 1]
set rg_length 2.0
set rg_half [expr {$rg_length / 2.0}]
set rg_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    w 2.85 l $rg_length guard 0]
set rrep_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 2 guard 0]

load $top
units microns
box values 0 0 0 0

# Row: sources down to the VSS strap, drains up to the drain strap
set half [expr {$finger_width / 2.0}]
set row_length [expr {$finger_count * $finger_pitch + $stripe_length}]
set xl 0.0
set xr $row_length
set xc [expr {$row_length / 2.0}]
set bottom_edge 0.0
set ring_y1 $bottom_strap
set sbus_bottom [expr {$ring_y1 + $ring_width + $ring_gap}]
set sbus_top [expr {$sbus_bottom + $source_bus}]
set yrow [expr {$sbus_top + $edge_gap + $half}]
set dbus_bottom [expr {$yrow + $half + $edge_gap}]
set dbus_top [expr {$dbus_bottom + $drain_bus}]
set top_edge [expr {$dbus_top + $drain_strap}]
set ring_y2 [expr {$top_edge - $header}]
place $row_cell $xc $yrow

# Taps at both ends of every finger, within the 15 um latch-up reach of its middle
tap $xl $xr [expr {$yrow + $half + $tap_offset}] $tap_width
tap $xl $xr [expr {$yrow - $half - $tap_offset}] [expr {-$tap_width}]

# Stripes: even ones are source, odd ones drain
set stripe0 [expr {$xc - $finger_count * $finger_pitch / 2.0}]
set m [expr {$stripe_metal / 2.0}]
set source_end [expr {$yrow - $half - $edge_gap - 0.5}]
set drain_end [expr {$yrow + $half + $edge_gap + 0.5}]
set stub_end [expr {$yrow + $half + $tap_offset + $tap_width - 0.1}]
set via_bottom [expr {$yrow - $half + $stripe_via_inset}]
set via_top [expr {$yrow + $half - $stripe_via_inset}]
for {set k 0} {$k <= $finger_count} {incr k} {
    set x [expr {$stripe0 + $k * $finger_pitch}]
    if {$k % 2 == 0} {
        rect m3 [expr {$x - $m}] $source_end [expr {$x + $m}] [expr {$yrow + $half}]
        rect m2 [expr {$x - $m}] $source_end [expr {$x + $m}] $stub_end
        foreach side {1 -1} {
            rect via1 [expr {$x - 0.13}] [expr {$yrow + $side * ($half + $tap_offset + 0.2)}] \
                [expr {$x + 0.13}] [expr {$yrow + $side * ($half + $tap_offset + $tap_width - 0.2)}]
        }
    } else {
        stack {m2 m3} [expr {$x - $m}] [expr {$yrow - $half}] [expr {$x + $m}] $drain_end
    }
    rect via1 [expr {$x - 0.13}] $via_bottom [expr {$x + 0.13}] $via_top
    rect via2 [expr {$x - 0.14}] $via_bottom [expr {$x + 0.14}] $via_top
}

# Gate bars over the poly contacts, joined by a strap at each end
set gl [expr {$xl - 0.5 - $gate_strap}]
set gr [expr {$xr + 0.5 + $gate_strap}]
set gate_top [expr {$yrow + $half + 0.16 + $gate_bar}]
set gate_bottom [expr {$yrow - $half - 0.16 - $gate_bar}]
rect m1 $gl [expr {$yrow + $half + 0.16}] $gr $gate_top
rect m1 $gl [expr {$yrow - $half - 0.16}] $gr $gate_bottom
rect m1 $gl $gate_bottom [expr {$xl - 0.5}] $gate_top
rect m1 [expr {$xr + 0.5}] $gate_bottom $gr $gate_top

# Drain bus and strap up to the top edge, over the ring
stack {m2 m3 m4 m5} $xl $dbus_bottom $xr $top_edge
foreach via {via2 via3 via4} {
    rect $via [expr {$xl + $via_inset}] [expr {$dbus_bottom + $via_inset}] \
        [expr {$xr - $via_inset}] [expr {$top_edge - $via_inset}]
}

# Source bus and strap down to the bottom edge, over the ring
stack {m2 m3 m4} $xl $bottom_edge $xr $sbus_top
foreach via {via2 via3} {
    rect $via [expr {$xl + $via_inset}] [expr {$bottom_edge + $via_inset}] \
        [expr {$xr - $via_inset}] [expr {$sbus_top - $via_inset}]
}
rect via1 $xl [expr {$ring_y1 + 0.1}] $xr [expr {$ring_y1 + $ring_width - 0.1}]

# Edge dummy and replica, above the ring's bottom side
set dummy_x [expr {$gr + 1.2 + 0.54}]
set replica_x [expr {$dummy_x + 0.54 + 1.5 + 0.54}]
set edge_y [expr {$ring_y1 + $ring_width + 3.0 + 25.5}]
place $edge_cell $dummy_x $edge_y
place $edge_cell $replica_x $edge_y
set edge_bottom [expr {$edge_y - 25}]
set edge_top [expr {$edge_y + 25}]
if {$edge_top + 3.5 > $ring_y2 - $ring_width} {
    error "drain_strap is too short to take the replica inside the ring"
}

# Substrate tap ring
set ring_x1 [expr {$gl - 1.5 - $ring_width}]
set ring_x2 [expr {$replica_x + 0.54 + 2.0 + $ring_width}]
set w $ring_width
foreach side [list \
    [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $w}]] \
    [list $ring_x1 [expr {$ring_y2 - $w}] $ring_x2 $ring_y2] \
    [list $ring_x1 $ring_y1 [expr {$ring_x1 + $w}] $ring_y2] \
    [list [expr {$ring_x2 - $w}] $ring_y1 $ring_x2 $ring_y2]] {
    lassign $side x1 y1s x2 y2s
    rect mvpsubdiff $x1 $y1s $x2 $y2s
    rect locali $x1 $y1s $x2 $y2s
    rect m1 $x1 $y1s $x2 $y2s
}
set c 0.2
foreach side [list \
    [list [expr {$ring_x1 + $c}] [expr {$ring_y1 + $c}] [expr {$ring_x2 - $c}] [expr {$ring_y1 + $w - $c}]] \
    [list [expr {$ring_x1 + $c}] [expr {$ring_y2 - $w + $c}] [expr {$ring_x2 - $c}] [expr {$ring_y2 - $c}]] \
    [list [expr {$ring_x1 + $c}] [expr {$ring_y1 + $c}] [expr {$ring_x1 + $w - $c}] [expr {$ring_y2 - $c}]] \
    [list [expr {$ring_x2 - $w + $c}] [expr {$ring_y1 + $c}] [expr {$ring_x2 - $c}] [expr {$ring_y2 - $c}]]] {
    lassign $side x1 y1s x2 y2s
    rect mvpsc $x1 $y1s $x2 $y2s
    rect viali $x1 $y1s $x2 $y2s
}

# Dummy: every terminal on the ring
foreach x [list [expr {$dummy_x - 0.395}] [expr {$dummy_x + 0.395}]] {
    rect m1 [expr {$x - 0.115}] [expr {$ring_y1 + 0.1}] [expr {$x + 0.115}] [expr {$edge_bottom + 1}]
}
rect m1 [expr {$dummy_x - 0.23}] [expr {$edge_top + 0.16}] [expr {$dummy_x + 0.23}] [expr {$ring_y2 - 0.1}]

# Replica: source on the ring, drain and gate out through the right side
set x [expr {$replica_x - 0.395}]
rect m1 [expr {$x - 0.115}] [expr {$ring_y1 + 0.1}] [expr {$x + 0.115}] [expr {$edge_bottom + 1}]
set x [expr {$replica_x + 0.395}]
set irep_y [expr {$edge_bottom - 1.5}]
rect via1 [expr {$x - 0.13}] [expr {$edge_bottom + 0.1}] [expr {$x + 0.13}] [expr {$edge_bottom + 5}]
rect m2 [expr {$x - 0.15}] [expr {$irep_y - 0.3}] [expr {$x + 0.15}] [expr {$edge_bottom + 5}]
set res_x [expr {$ring_x2 + 6}]
rect m2 [expr {$x - 0.15}] [expr {$irep_y - 0.3}] $res_x [expr {$irep_y + 0.3}]
set vrep_y [expr {$edge_top + 1.5}]
rect m1 [expr {$replica_x - 0.23}] [expr {$edge_top + 0.16}] [expr {$replica_x + 0.23}] [expr {$vrep_y + 0.3}]
rect via1 [expr {$replica_x - 0.2}] [expr {$vrep_y - 0.3}] [expr {$replica_x + 0.2}] [expr {$vrep_y + 0.3}]
rect m2 [expr {$replica_x - 0.2}] [expr {$vrep_y - 0.3}] $res_x [expr {$vrep_y + 0.3}]

# Replica resistors: R_grep from IREP up to the replica gate, R_sense on to VREP
set rgrep_y [expr {$irep_y + 3.28 - 2.0}]
place $rrep_cell $res_x $rgrep_y
set rsense_y [expr {$vrep_y + 3.28 + 1.0}]
place $rrep_cell $res_x $rsense_y
rect via1 [expr {$res_x - 2.5}] [expr {$irep_y - 0.3}] [expr {$res_x + 2.5}] [expr {$irep_y + 0.3}]
rect m1 [expr {$res_x - 2.845}] [expr {$rgrep_y + 0.975}] [expr {$res_x + 2.845}] [expr {$rsense_y - 0.975}]
rect via1 [expr {$res_x - 2.5}] [expr {$vrep_y - 0.3}] [expr {$res_x + 2.5}] [expr {$vrep_y + 0.3}]

# Shunt MIM right of the replica: bottom plates on a VSS strap below the ring, top plates up to metal 5
set shunt_columns [expr {($shunt_units + $shunt_rows - 1) / $shunt_rows}]
set mim_left [expr {$res_x + 3.065 + $mim_gap}]
set mim_right [expr {$mim_left + $shunt_columns * $unit_pitch}]
set mim_top [expr {$bottom_edge + $shunt_rows * $unit_pitch}]
if {$mim_top > $top_edge} {
    error "shunt_rows of MIM units do not fit beside the switch"
}
for {set i 0} {$i < $shunt_units} {incr i} {
    set column [expr {$i / $shunt_rows}]
    set row [expr {$i % $shunt_rows}]
    set x [expr {$mim_left + ($column + 0.5) * $unit_pitch}]
    set y [expr {$bottom_edge + ($row + 0.5) * $unit_pitch}]
    place $mim_cell $x $y
    rect via4 [expr {$x - 15.0}] [expr {$y - 14.3}] [expr {$x + 13.5}] [expr {$y + 14.3}]
}
rect m3 $mim_left $bottom_edge $mim_right $mim_top
stack {m2 m3} $xr $bottom_edge $mim_right [expr {$ring_y1 - $ring_gap}]
rect via2 [expr {$xr - 1}] [expr {$bottom_edge + $via_inset}] $mim_left [expr {$ring_y1 - $ring_gap - $via_inset}]
rect m5 $xr $dbus_bottom $mim_right $top_edge
rect m5 $mim_left $bottom_edge $mim_right $top_edge

# Coupling capacitor Cc, left of the ring: one bottom plate sheet (GATE), top plates to DRV rails
set cc_columns [expr {($cc_units + $cc_rows - 1) / $cc_rows}]
set cc_right [expr {$ring_x1 - $cc_gap}]
set cc_left [expr {$cc_right - $cc_columns * $unit_pitch}]
set cc_bottom $bottom_edge
for {set i 0} {$i < $cc_units} {incr i} {
    set column [expr {$i / $cc_rows}]
    set row [expr {$i % $cc_rows}]
    set x [expr {$cc_left + ($column + 0.5) * $unit_pitch}]
    set y [expr {$cc_bottom + ($row + 0.5) * $unit_pitch}]
    place $mim_cell $x $y
    rect m4 [expr {$x - 2}] [expr {$y + 14}] [expr {$x + 2}] [expr {$y + 15.6 + 1.8}]
}
set cc_top [expr {$cc_bottom + $cc_rows * $unit_pitch}]
rect m3 $cc_left [expr {$cc_bottom + 0.3}] $cc_right [expr {$cc_top - 2.8}]
for {set row 0} {$row < $cc_rows} {incr row} {
    set y [expr {$cc_bottom + ($row + 0.5) * $unit_pitch + 15.6}]
    rect m4 [expr {$cc_left - 4}] $y [expr {$cc_right - 1}] [expr {$y + 1.8}]
}
rect m4 [expr {$cc_left - 4}] $cc_bottom [expr {$cc_left - 1}] $cc_top
tag DRV m4 [expr {$cc_left - 4}] $cc_bottom [expr {$cc_left - 1}] $cc_top

# Gate strap from Cc to the left gate bar strap
set gate_y1 [expr {$yrow - 5}]
set gate_y2 [expr {$yrow + 5}]
rect m3 [expr {$cc_right - 4}] $gate_y1 [expr {$xl - 0.5}] $gate_y2
rect m2 [expr {$cc_right + 0.5}] $gate_y1 [expr {$xl - 0.5}] $gate_y2
rect via2 [expr {$cc_right + 0.5}] $gate_y1 [expr {$cc_right + 3}] $gate_y2
rect via2 $gl $gate_y1 [expr {$xl - 0.5}] $gate_y2
rect via1 $gl $gate_y1 [expr {$xl - 0.5}] $gate_y2
tag GATE m3 [expr {$ring_x1 - 6}] $gate_y1 [expr {$ring_x1 - 2}] $gate_y2

# Gate resistor R_g below the gate strap, VG at its far end
set rg_x [expr {$cc_right + $cc_gap / 2.0}]
set rg_y [expr {$gate_y1 - 4.28 - $rg_half}]
place $rg_cell $rg_x $rg_y
stack {m2 m3} [expr {$rg_x - 1.2}] [expr {$rg_y + $rg_half + 0.1}] [expr {$rg_x + 1.2}] $gate_y1
rect via1 [expr {$rg_x - 1.2}] [expr {$rg_y + $rg_half + 0.1}] [expr {$rg_x + 1.2}] [expr {$rg_y + $rg_half + 1.9}]
rect via2 [expr {$rg_x - 1.2}] [expr {$rg_y + $rg_half + 0.1}] [expr {$rg_x + 1.2}] [expr {$rg_y + $rg_half + 1.9}]
tag VG m1 [expr {$rg_x - 1.4}] [expr {$rg_y - $rg_half - 2.0}] [expr {$rg_x + 1.4}] [expr {$rg_y - $rg_half}]

# Port labels
tag VSS m2 $xl $bottom_edge $xr [expr {$bottom_edge + 2}]
tag DRAIN m5 $xl [expr {$top_edge - 4}] $xr $top_edge
tag IREP m2 [expr {$res_x - 2.5}] [expr {$irep_y - 0.3}] [expr {$res_x + 2.5}] [expr {$irep_y + 0.3}]
tag VREP m1 [expr {$res_x - 2.8}] [expr {$rsense_y + 1.0}] [expr {$res_x + 2.8}] [expr {$rsense_y + 3.0}]

# Write the GDS
select top cell
puts "lirem_switch: [box values] um"
gds write build/layout/$top.gds
quit -noprompt
