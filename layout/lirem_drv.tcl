# Lirem driver layout

set top lirem_drv
file mkdir build/layout
drc off
snap internal

# Current density
# The output stage carries about 200 mA peak into Cc. Every strap on its path is sized so that
# 200 mA, taken as if it were the RMS current, stays within the Irms_max of the kit's tech LEF at
# Tj = 90 C (met2 6.1, met3 and met4 14.9, met5 22.34 mA/um), and its via arrays within the
# per-cut Iavg_max (via2 and via3 0.48 mA, via4 2.49 mA). The output trunks are therefore 12 um
# of met4 and met5, and the straps of each output device row are met2 and met3 sized for its share.
set heavy_width 12.0
set trunk_width 0.6
set trunk_gap 1.0
set heavy_gap 1.8
set band_margin 0.4
set column_gap 4.0
set track_pitch 1.2
set heavy_nets {VDRV VSS DRV}
set near_nets {GATE1 CBOT PRE MID GATEN GATEP DLYB}
set ports {VDRV VSS EN MODE PRE DRV FB1 GATE1 FB2 GATE2}

# Columns, top to bottom
# mos: name model finger_width length fingers drain gate source [drain_bus source_bus]
# res: name width length top bottom; mim: name width length top bottom [columns rows]
# bank: name width length first last count, resistors in series
# Devices split into rows (xbp, xbn, xp2, xn2, xpen, xnen, xtpp) are parallel copies of one schematic device.
set column_a {
    {bank xdlyr 0.35 200 EN ENRC 10}
    {mim xcb 30 30 PRE CBOT 3 3}
}
set column_a_stack {
    {mim xdlyc 35 35 ENRC VSS}
    {mim xholdlin 30 30 LIN VSS}
    {mim xholdsw 30 30 SW VSS}
}
set column_b {
    {mos xenp pfet_01v8 1 0.15 1 ENB EN VDRV}
    {mos xenn nfet_01v8 0.42 0.15 1 ENB EN VSS}
    {mos xdlydis nfet_01v8 1 0.15 1 ENRC ENB VSS}
    {mos xrdy1p pfet_01v8 2 0.15 1 HOLD ENRC VDRV}
    {mos xrdy1q pfet_01v8 4 0.15 1 HOLD EN VDRV}
    {mos xrdy1n nfet_01v8 2 0.15 1 HOLD ENRC HSTACK}
    {mos xrdy1m nfet_01v8 2 0.15 1 HSTACK EN VSS}
    {mos xrdy2p pfet_01v8 4 0.15 1 READY HOLD VDRV}
    {mos xrdy2n nfet_01v8 2 0.15 1 READY HOLD VSS}
    {mos xp1a pfet_01v8 5 0.15 4 SW MODE VDRV}
    {mos xp1b pfet_01v8 5 0.15 4 SW READY VDRV}
    {mos xn1a nfet_01v8 5 0.15 4 SW MODE NSTACK}
    {mos xn1b nfet_01v8 5 0.15 4 NSTACK READY VSS}
    {mos xp2 pfet_01v8 5 0.15 8 LIN SW VDRV}
    {mos xn2 nfet_01v8 5 0.15 4 LIN SW VSS}
    {mos xp3a pfet_01v8 5 0.15 2 SWRB SW VDRV}
    {mos xp3b pfet_01v8 5 0.15 2 SWRB READY VDRV}
    {mos xn3a nfet_01v8 5 0.15 2 SWRB SW RSTACK}
    {mos xn3b nfet_01v8 5 0.15 2 RSTACK READY VSS}
    {mos xp4 pfet_01v8 5 0.15 4 SWR SWRB VDRV}
    {mos xn4 nfet_01v8 5 0.15 2 SWR SWRB VSS}
}
set column_c {
    {res xrf1 5.73 1.8 TAP1 FB1}
    {mos xtgn1 nfet_01v8_lvt 5 0.15 6 MID LIN TAP1}
    {mos xtgp1 pfet_01v8_lvt 5 0.35 12 MID SW TAP1}
    {mos xndp1 pfet_01v8 5 0.15 12 DLYB MID VDRV}
    {mos xndp2 pfet_01v8 5 0.15 12 DLYB SW VDRV}
    {mos xndn1 nfet_01v8 4.8 0.15 5 DLYB MID NDS}
    {mos xndn2 nfet_01v8 4.8 0.15 5 NDS SW VSS}
    {mim xcdly 6 6 DLYB VSS}
    {mos xnorp1 pfet_01v8 5 0.15 48 NRS DLYB VDRV 1.5 1.5}
    {mos xnorp2 pfet_01v8 5 0.15 48 GATEN GATE1 NRS 1.5 1.5}
    {mos xnorn1 nfet_01v8 5 0.15 12 GATEN DLYB VSS}
    {mos xnorn2 nfet_01v8 5 0.15 12 GATEN GATE1 VSS}
    {mos xbp1a pfet_01v8 5 0.15 30 MID GATE1 VDRV 2 2}
    {mos xbp1b pfet_01v8 5 0.15 15 MID GATE1 VDRV 2 2}
    {mos xp1 pfet_01v8_lvt 5 0.35 20 MID GATE1 VDRV}
    {mos xn1 nfet_01v8_lvt 5 0.15 8 MID GATE1 VSS}
    {mos xbn1 nfet_01v8 5 0.15 44 MID GATE1 VSS 2 2}
    {mos xrdsw nfet_01v8 4 0.15 1 RDN SW VSS}
    {res xrd 0.69 4.5 GATE1 RDN}
    {res xra 0.69 4.5 PRE GATE1}
    {mos xbyp pfet_01v8_lvt 5 0.35 48 CBOT LIN GATE1}
    {mos xbyn nfet_01v8_lvt 5 0.15 24 CBOT SW GATE1}
    {mos xlinp pfet_01v8_lvt 5 0.35 24 RSER SW GATE1}
    {mos xlinn nfet_01v8_lvt 5 0.15 12 RSER LIN GATE1}
    {res xrs1 5.73 0.8 PRE RSER}
}
set column_d {
    {res xrf2 5.73 3.5 TAP2 FB2}
    {mos xtgp2 pfet_01v8_lvt 5 0.35 16 DRV SW TAP2}
    {mos xtgn2 nfet_01v8_lvt 5 0.15 8 DRV LIN TAP2}
    {mos xp2a pfet_01v8_lvt 5 0.35 48 DRV GATE2 COREP 1.5 1.5}
    {mos xp2b pfet_01v8_lvt 5 0.35 48 DRV GATE2 COREP 1.5 1.5}
    {mos xp2c pfet_01v8_lvt 5 0.35 48 DRV GATE2 COREP 1.5 1.5}
    {mos xp2d pfet_01v8_lvt 5 0.35 48 DRV GATE2 COREP 1.5 1.5}
    {mos xpena pfet_01v8 5 0.15 48 COREP SW VDRV 1.5 1.5}
    {mos xpenb pfet_01v8 5 0.15 48 COREP SW VDRV 1.5 1.5}
    {mos xpenc pfet_01v8 5 0.15 48 COREP SW VDRV 1.5 1.5}
    {mos xpend pfet_01v8 5 0.15 48 COREP SW VDRV 1.5 1.5}
    {mos xpene pfet_01v8 5 0.15 48 COREP SW VDRV 1.5 1.5}
    {mos xpenf pfet_01v8 5 0.15 48 COREP SW VDRV 1.5 1.5}
    {mos xpeng pfet_01v8 5 0.15 48 COREP SW VDRV 1.5 1.5}
    {mos xpenh pfet_01v8 5 0.15 48 COREP SW VDRV 1.5 1.5}
    {mos xn2a nfet_01v8_lvt 5 0.15 32 DRV GATE2 COREN 1.5 1.5}
    {mos xn2b nfet_01v8_lvt 5 0.15 32 DRV GATE2 COREN 1.5 1.5}
    {mos xnena nfet_01v8 5 0.15 32 COREN LIN VSS 1.5 1.5}
    {mos xnenb nfet_01v8 5 0.15 32 COREN LIN VSS 1.5 1.5}
    {mos xnenc nfet_01v8 5 0.15 32 COREN LIN VSS 1.5 1.5}
    {mos xnend nfet_01v8 5 0.15 32 COREN LIN VSS 1.5 1.5}
    {mos xhold nfet_01v8 5 0.15 20 DRV HOLD VSS}
    {mos xbp2a pfet_01v8 7.005 0.15 66 DRV GATEP VDRV 3 3}
    {mos xbp2b pfet_01v8 7.005 0.15 66 DRV GATEP VDRV 3 3}
    {mos xbp2c pfet_01v8 7.005 0.15 66 DRV GATEP VDRV 3 3}
    {mos xbp2d pfet_01v8 7.005 0.15 66 DRV GATEP VDRV 3 3}
    {mos xclampp pfet_01v8 4 0.15 1 GATEP SWR VDRV}
    {mos xtppa pfet_01v8 5 0.15 36 MID SWRB GATEP 2 2}
    {mos xtppb pfet_01v8 5 0.15 36 MID SWRB GATEP 2 2}
    {mos xtpn nfet_01v8 5 0.15 40 MID SWR GATEP 2 2}
    {res xrs2 5.73 2.5 MID RSER2}
    {mos xlinp2 pfet_01v8_lvt 5 0.35 24 RSER2 SW GATE2}
    {mos xlinn2 nfet_01v8_lvt 5 0.15 12 RSER2 LIN GATE2}
    {mos xpark2 pfet_01v8 2 0.15 1 GATE2 LIN VDRV}
    {mos xbn2a nfet_01v8 7.015 0.15 38 DRV GATEN VSS 6 6}
    {mos xbn2b nfet_01v8 7.015 0.15 39 DRV GATEN VSS 6 6}
}

# Geometry helpers
proc g {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [g $x]um [g $y]um
}

# record an m3 strap that routing later extends to its net's trunk
proc strap {column net x1 y1 x2 y2} {
    global straps
    lappend straps [list $column $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Device cells
set made {}
proc device_cell {kind args} {
    global made
    set key [concat $kind $args]
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    }
    return [dict get $made $key]
}

proc mos_cell {model wf l nf} {
    return [device_cell $model w $wf l $l nf $nf guard 0]
}

proc res_cell {w l} {
    set kind res_high_po_[string map {. p} [format %.2f $w]]
    return [device_cell $kind w $w l $l guard 0]
}

# The generator stops at 30 um, and xdlyc is 35 um square, so its limits are raised to the
# size asked for. Neither rule deck sets a maximum MIM size.
proc mim_cell {w l} {
    return [device_cell cap_mim_m3_1 w $w l $l wmax $w lmax $l nx 1 ny 1]
}

# Stripe centres of a finger array, relative to its centre
proc stripes {l nf} {
    if {$nf == 1} { return {-0.22 0.22} }
    set pitch [expr {$l > 0.2 ? 0.64 : 0.48}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} { lappend result [expr {($k - $nf / 2.0) * $pitch}] }
    return $result
}

proc mos_size {wf l nf} {
    set xs [stripes $l $nf]
    return [expr {[lindex $xs end] - [lindex $xs 0] + 1.35}]
}

# Band heights above and below the device centre
proc band_extent {item} {
    global band_margin
    switch [lindex $item 0] {
        mos {
            lassign $item kind name model wf l nf drain gate source bd bs
            if {$bd eq ""} { set bd 0.8 }
            if {$bs eq ""} { set bs 0.8 }
            set h [expr {$wf / 2.0}]
            return [list [expr {$h + 0.8 + $bd + $band_margin}] [expr {$h + 0.8 + $bs + 1.2 + $band_margin}]]
        }
        res {
            set h [expr {[lindex $item 3] / 2.0 + 2.3 + $band_margin}]
            return [list $h $h]
        }
    }
}

# Finger array: stripes to m2, drains up to their bus, sources down, gate bars to an m3 strap,
# and a tap row under the source bus
proc mos_band {column x0 cy item} {
    lassign $item kind name model wf l nf drain gate source bd bs
    if {$bd eq ""} { set bd 0.8 }
    if {$bs eq ""} { set bs 0.8 }
    set xs [stripes $l $nf]
    set cx [expr {$x0 + 0.75 - [lindex $xs 0]}]
    set h [expr {$wf / 2.0}]
    set pfet [string match pfet* $model]
    place [mos_cell $model $wf $l $nf] $cx $cy

    set first [expr {$cx + [lindex $xs 0]}]
    set last [expr {$cx + [lindex $xs end]}]
    set left [expr {$first - 0.75}]
    set right [expr {$last + 0.6}]
    set y_top [expr {$cy + $h}]
    set y_bottom [expr {$cy - $h}]

    # stripes to m2
    # Only the output rows carry m2 over the whole finger. Elsewhere m2 reaches just past the
    # stripe end, to keep the coupling between neighbouring stripes to that of the kit's m1.
    set drain_bus [expr {$y_top + 0.8}]
    set source_bus [expr {$y_bottom - 0.8}]
    set reach [expr {$bd >= 2.5 ? $wf - 0.2 : min($wf - 0.2, 1.2)}]
    set k 0
    foreach x $xs {
        set x [expr {$cx + $x}]
        if {$wf < 0.6} {
            set v1 [expr {$cy - 0.13}]
            set v2 [expr {$cy + 0.13}]
        } elseif {$k % 2} {
            set v2 [expr {$y_top - 0.1}]
            set v1 [expr {$v2 - $reach}]
        } else {
            set v1 [expr {$y_bottom + 0.1}]
            set v2 [expr {$v1 + $reach}]
        }
        rect m1 [expr {$x - 0.13}] [expr {$v1 - 0.05}] [expr {$x + 0.13}] [expr {$v2 + 0.05}]
        rect via1 [expr {$x - 0.13}] $v1 [expr {$x + 0.13}] $v2
        if {$k % 2} {
            rect m2 [expr {$x - 0.13}] [expr {$v1 - 0.03}] [expr {$x + 0.13}] $drain_bus
        } else {
            rect m2 [expr {$x - 0.13}] $source_bus [expr {$x + 0.13}] [expr {$v2 + 0.03}]
        }
        incr k
    }

    # drain and source buses
    # The m2 of a bus stays under 3 um so that the stripes joining it keep the narrow spacing rule,
    # and the wider m3 over it keeps 0.4 um from the gate strap.
    set d2 [expr {min($bd, 2.9)}]
    set s2 [expr {min($bs, 2.9)}]
    rect m2 [expr {$first - 0.13}] $drain_bus [expr {$last + 0.13}] [expr {$drain_bus + $d2}]
    rect m3 [expr {$first - 0.13}] [expr {$drain_bus + 0.25}] [expr {$last + 0.13}] [expr {$drain_bus + $bd}]
    rect via2 [expr {$first - 0.08}] [expr {$drain_bus + 0.3}] [expr {$last + 0.08}] [expr {$drain_bus + $d2 - 0.05}]
    strap $column $drain [expr {$first - 0.13}] [expr {$drain_bus + 0.25}] [expr {$last + 0.13}] [expr {$drain_bus + $bd}]
    rect m2 [expr {$first - 0.13}] [expr {$source_bus - $s2}] [expr {$last + 0.13}] $source_bus
    rect m3 [expr {$first - 0.13}] [expr {$source_bus - $bs}] [expr {$last + 0.13}] [expr {$source_bus - 0.25}]
    rect via2 [expr {$first - 0.08}] [expr {$source_bus - $s2 + 0.05}] [expr {$last + 0.08}] [expr {$source_bus - 0.3}]
    strap $column $source [expr {$first - 0.13}] [expr {$source_bus - $bs}] [expr {$last + 0.13}] [expr {$source_bus - 0.25}]

    # gate bars joined at both ends, with stacks up to the gate strap
    rect m1 $left [expr {$y_top + 0.16}] $right [expr {$y_top + 0.5}]
    rect m1 $left [expr {$y_bottom - 0.5}] $right [expr {$y_bottom - 0.16}]
    rect m1 $left [expr {$y_bottom - 0.5}] [expr {$left + 0.45}] [expr {$y_top + 0.5}]
    rect m1 [expr {$right - 0.3}] [expr {$y_bottom - 0.5}] $right [expr {$y_top + 0.5}]
    set gate_xs [list [expr {$left + 0.2}]]
    for {set k 2} {$k < [llength $xs]} {incr k 2} { lappend gate_xs [expr {$cx + [lindex $xs $k]}] }
    foreach x $gate_xs {
        rect via1 [expr {$x - 0.13}] [expr {$y_top + 0.2}] [expr {$x + 0.13}] [expr {$y_top + 0.46}]
        rect m2 [expr {$x - 0.16}] [expr {$y_top + 0.14}] [expr {$x + 0.16}] [expr {$y_top + 0.62}]
        rect via2 [expr {$x - 0.14}] [expr {$y_top + 0.24}] [expr {$x + 0.14}] [expr {$y_top + 0.52}]
    }
    rect m3 $left [expr {$y_top + 0.17}] $right [expr {$y_top + 0.65}]
    strap $column $gate $left [expr {$y_top + 0.17}] $right [expr {$y_top + 0.65}]

    # tap row and well
    set t2 [expr {$source_bus - $bs - 0.45}]
    set t1 [expr {$t2 - 0.75}]
    if {$pfet} {
        set body VDRV
        rect nwell [expr {$left - 0.4}] [expr {$t1 - 0.25}] [expr {$right + 0.4}] [expr {$y_top + 0.5}]
        rect nsubdiff $left $t1 $right $t2
        rect nsubdiffcont [expr {$left + 0.2}] [expr {$t1 + 0.2}] [expr {$right - 0.2}] [expr {$t2 - 0.2}]
    } else {
        set body VSS
        rect psubdiff $left $t1 $right $t2
        rect psubdiffcont [expr {$left + 0.2}] [expr {$t1 + 0.2}] [expr {$right - 0.2}] [expr {$t2 - 0.2}]
    }
    rect locali $left $t1 $right $t2
    rect viali [expr {$left + 0.2}] [expr {$t1 + 0.2}] [expr {$right - 0.2}] [expr {$t2 - 0.2}]
    rect m1 $left $t1 $right $t2
    rect via1 [expr {$left + 0.2}] [expr {$t1 + 0.2}] [expr {$right - 0.2}] [expr {$t2 - 0.2}]
    rect m2 $left $t1 $right $t2
    rect via2 [expr {$left + 0.2}] [expr {$t1 + 0.2}] [expr {$right - 0.2}] [expr {$t2 - 0.2}]
    rect m3 $left $t1 $right $t2
    strap $column $body $left $t1 $right $t2
}

# stack m1 to m3 over a contact head and record the strap
proc head {column net x y1 y2 half} {
    rect m1 [expr {$x - $half - 0.03}] $y1 [expr {$x + $half + 0.03}] $y2
    rect via1 [expr {$x - $half}] [expr {$y1 + 0.1}] [expr {$x + $half}] [expr {$y2 - 0.1}]
    rect m2 [expr {$x - $half - 0.05}] [expr {$y1 + 0.02}] [expr {$x + $half + 0.05}] [expr {$y2 - 0.02}]
    rect via2 [expr {$x - max($half, 0.14)}] [expr {$y1 + 0.12}] [expr {$x + max($half, 0.14)}] [expr {$y2 - 0.12}]
    rect m3 [expr {$x - $half - 0.1}] $y1 [expr {$x + $half + 0.1}] $y2
    strap $column $net [expr {$x - $half - 0.1}] $y1 [expr {$x + $half + 0.1}] $y2
}

# Poly resistor, upright, heads at top and bottom
proc res_band {column x0 cy item} {
    lassign $item kind name w l net_top net_bottom
    set cx [expr {$x0 + $w / 2.0 + 0.6}]
    place [res_cell $w $l] $cx $cy
    set half [expr {max(0.13, $w / 2.0 - 0.3)}]
    set inner [expr {$l / 2.0 + 0.2}]
    set outer [expr {$l / 2.0 + 1.85}]
    head $column $net_top $cx [expr {$cy + $inner}] [expr {$cy + $outer}] $half
    head $column $net_bottom $cx [expr {$cy - $outer}] [expr {$cy - $inner}] $half
}

# MIM units in an array: one bottom plate sheet, top plates tied by m4 tabs to a bar above,
# which comes down to an m3 head
proc mim_block {column x0 ytop w l net_top net_bottom columns rows} {
    set pitch_x [expr {$w + 3.1}]
    set pitch_y [expr {$l + 1.6}]
    set bar1 [expr {$ytop - 0.7}]
    set bar2 $ytop
    set cy0 [expr {$bar1 - 1.6 - $l / 2.0}]
    set cx0 [expr {$x0 + $w / 2.0 + 0.93}]
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {$cx0 + $i * $pitch_x}]
        for {set j 0} {$j < $rows} {incr j} {
            set cy [expr {$cy0 - $j * $pitch_y}]
            place [mim_cell $w $l] $cx $cy
            if {$j > 0} {
                rect m4 [expr {$cx - $w / 2.0}] [expr {$cy + $l / 2.0 - 1.0}] [expr {$cx - $w / 2.0 + 2.5}] [expr {$cy + $pitch_y - $l / 2.0 + 1.0}]
            }
        }
        rect m4 [expr {$cx - $w / 2.0 - 0.5}] [expr {$cy0 + $l / 2.0 - 1.0}] [expr {$cx - $w / 2.0 + 2.0}] $bar2
    }
    set cx_last [expr {$cx0 + ($columns - 1) * $pitch_x}]
    set cy_last [expr {$cy0 - ($rows - 1) * $pitch_y}]
    rect m4 [expr {$cx0 - $w / 2.0 - 0.5}] $bar1 [expr {$cx_last - $w / 2.0 + 2.0}] $bar2
    set sheet_left [expr {$cx0 - $w / 2.0 - 0.93}]
    set sheet_bottom [expr {$cy_last - $l / 2.0 - 0.2}]
    rect m3 $sheet_left $sheet_bottom [expr {$cx_last + $w / 2.0 + 0.93}] [expr {$cy0 + $l / 2.0 + 0.2}]
    strap $column $net_bottom $sheet_left $sheet_bottom [expr {$sheet_left + 0.5}] [expr {$sheet_bottom + 2.0}]
    set island_left [expr {$cx0 - $w / 2.0 - 0.5}]
    set island_right [expr {$cx0 - $w / 2.0 + 2.0}]
    rect m3 $island_left $bar1 $island_right $bar2
    rect via3 [expr {$island_left + 0.1}] [expr {$bar1 + 0.1}] [expr {$island_right - 0.1}] [expr {$bar2 - 0.1}]
    strap $column $net_top $island_left $bar1 $island_right $bar2
    return [expr {$sheet_bottom}]
}

# Delay resistors in series, side by side, EN at the first head and ENRC at the last
proc bank {column x0 cy w l net_first net_last count} {
    set pitch 2.2
    set cell [res_cell $w $l]
    set inner [expr {$l / 2.0 + 0.2}]
    set outer [expr {$l / 2.0 + 1.9}]
    for {set i 0} {$i < $count} {incr i} {
        set x($i) [expr {$x0 + 0.8 + $i * $pitch}]
        place $cell $x($i) $cy
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set side [expr {$i % 2 ? 1 : -1}]
        rect m1 [expr {$x($i) - 0.125}] [expr {$cy + $side * $inner}] [expr {$x([expr {$i + 1}]) + 0.125}] [expr {$cy + $side * $outer}]
    }
    set y [expr {$cy + $l / 2.0}]
    head $column $net_first $x(0) [expr {$y - 0.05}] [expr {$y + 0.95}] 0.13
    head $column $net_last $x([expr {$count - 1}]) [expr {$y + 1.25}] [expr {$y + 2.05}] 0.13
    return [expr {$x([expr {$count - 1}]) + 1.0}]
}

# Nets of a band item, in order of appearance
proc item_nets {item} {
    switch [lindex $item 0] {
        mos { return [concat [lrange $item 6 8] [expr {[string match pfet* [lindex $item 2]] ? "VDRV" : "VSS"}]] }
        res { return [lrange $item 4 5] }
        mim { return [lrange $item 4 5] }
        bank { return [lrange $item 4 5] }
    }
}

# Trunk places: output nets first and wide, then the sensitive ones nearest the devices
proc plan_trunks {column x0 items} {
    global trunks heavy_nets near_nets heavy_width trunk_width trunk_gap heavy_gap
    set nets {}
    foreach item $items {
        foreach net [item_nets $item] {
            if {[lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    set ordered {}
    foreach net [concat $heavy_nets $near_nets $nets] {
        if {$net in $nets && $net ni $ordered} { lappend ordered $net }
    }
    set x $x0
    foreach net $ordered {
        set heavy [expr {$column eq "d" && [lsearch $heavy_nets $net] >= 0}]
        set width [expr {$heavy ? $heavy_width : ($net in {VDRV VSS} ? 2.0 : $trunk_width)}]
        set gap [expr {$heavy ? $heavy_gap : $trunk_gap}]
        dict set trunks $column $net [list [expr {$x + $width / 2.0}] $width $heavy]
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# Generate every cell before the top cell is opened
foreach item [concat $column_a $column_a_stack $column_b $column_c $column_d] {
    switch [lindex $item 0] {
        mos { mos_cell {*}[lrange $item 2 5] }
        res - bank { res_cell {*}[lrange $item 2 3] }
        mim { mim_cell {*}[lrange $item 2 3] }
    }
}

load $top
box values 0 0 0 0
set straps {}
set trunks {}

# Column A: trunks on the left, delay bank and the single MIMs beside it, xcb below
set a_field [plan_trunks a 0 [concat $column_a $column_a_stack]]
set a_device [expr {$a_field + 1.5}]
set bank_item [lindex $column_a 0]
lassign $bank_item kind name w bank_length net_first net_last count
set bank_cy [expr {-$bank_length / 2.0 - 3.0}]
set stack_x [expr {[bank a $a_device $bank_cy $w $bank_length $net_first $net_last $count] + 3.0}]
set y [expr {$bank_cy + $bank_length / 2.0 - 5.0}]
set a_right $stack_x
foreach item $column_a_stack {
    lassign $item kind name w l net_top net_bottom
    set y [mim_block a $stack_x $y $w $l $net_top $net_bottom 1 1]
    set y [expr {$y - 1.5}]
    set a_right [expr {max($a_right, $stack_x + $w + 2.0)}]
}
set y [expr {min($y, $bank_cy - $bank_length / 2.0 - 3.0)}]
lassign [lindex $column_a 1] kind name w l net_top net_bottom columns rows
set a_bottom [mim_block a $a_device $y $w $l $net_top $net_bottom $columns $rows]
set a_right [expr {max($a_right, $a_device + $columns * ($w + 3.1) + 1.0)}]

# Columns B to D: one device per band, trunks over the devices, MIMs right of the trunks
set bottoms [list $a_bottom]
set x0 [expr {$a_right + $column_gap}]
foreach column {b c d} {
    set items [set column_$column]
    set field [plan_trunks $column $x0 $items]
    set right $field
    set y 0
    foreach item $items {
        switch [lindex $item 0] {
            mos {
                lassign [band_extent $item] above below
                set cy [expr {$y - $above}]
                mos_band $column $x0 $cy $item
                set right [expr {max($right, $x0 + [mos_size {*}[lrange $item 3 5]])}]
                set y [expr {$cy - $below}]
            }
            res {
                lassign [band_extent $item] above below
                set cy [expr {$y - $above}]
                res_band $column $x0 $cy $item
                set right [expr {max($right, $x0 + [lindex $item 2] + 1.2)}]
                set y [expr {$cy - $below}]
            }
            mim {
                lassign $item kind name w l net_top net_bottom
                set y [mim_block $column [expr {$field + 1.0}] [expr {$y - 1.5}] $w $l $net_top $net_bottom 1 1]
                set y [expr {$y - 1.5}]
                set right [expr {max($right, $field + $w + 3.0)}]
            }
        }
    }
    lappend bottoms $y
    set x0 [expr {$right + $column_gap}]
}

# Jumpers under the columns for nets that appear in more than one
set jumper_top [expr {[tcl::mathfunc::min {*}$bottoms] - 2.0}]
set shared {}
dict for {column nets} $trunks {
    dict for {net spec} $nets { dict lappend shared $net $column }
}
set track 0
dict for {net columns} $shared {
    if {[llength $columns] < 2} { continue }
    set y2 [expr {$jumper_top - $track * $track_pitch}]
    set y1 [expr {$y2 - 0.6}]
    set xs {}
    foreach column $columns {
        lassign [dict get $trunks $column $net] x width
        lappend xs [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]
    }
    rect m3 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
    foreach column $columns {
        lassign [dict get $trunks $column $net] x width
        strap $column $net [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    }
    incr track
}

# Straps out to their trunks, a via onto each
foreach item $straps {
    lassign $item column net x1 y1 x2 y2
    lassign [dict get $trunks $column $net] x width
    set a [expr {$x - $width / 2.0}]
    set b [expr {$x + $width / 2.0}]
    rect m3 [expr {min($x1, $a)}] $y1 [expr {max($x2, $b)}] $y2
    rect via3 [expr {$a + 0.05}] [expr {$y1 + 0.05}] [expr {$b - 0.05}] [expr {$y2 - 0.05}]
    dict lappend reach $column,$net $y1 $y2
}

# Trunks, with met5 over the output ones
set labels {}
dict for {column nets} $trunks {
    dict for {net spec} $nets {
        lassign $spec x width heavy
        set ys [dict get $reach $column,$net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        set a [expr {$x - $width / 2.0}]
        set b [expr {$x + $width / 2.0}]
        rect m4 $a $y1 $b $y2
        set layer m4
        if {$heavy} {
            rect m5 $a $y1 $b $y2
            rect via4 [expr {$a + 0.2}] [expr {$y1 + 0.2}] [expr {$b - 0.2}] [expr {$y2 - 0.2}]
            set layer m5
        }
        if {$net in $ports && (![dict exists $labels $net] || $width > [lindex [dict get $labels $net] 0])} {
            dict set labels $net [list $width $layer $a [expr {$y2 - 1.0}] $b $y2]
        }
    }
}

# Port labels, each on the widest trunk of its net
foreach net $ports {
    if {![dict exists $labels $net]} { error "port $net has no trunk" }
    tag $net {*}[lrange [dict get $labels $net] 1 end]
}

# Write the GDS
select top cell
puts "lirem_drv: [box values]"
gds write build/layout/$top.gds
quit -noprompt
