# Lirem bias mirror layout

set top lirem_mirror
file mkdir build/layout
drc off

set pitch_track 0.8
set gap 1.5

# round to the 5 nm grid
proc g {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# draw a contact on a point, each metal stretched along x or y for its enclosure
proc via {kind x y {lower y} {upper y}} {
    set x [g $x]
    set y [g $y]
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $kind]
    foreach metal $metals stretch [list $lower $upper] {
        set dx [expr {$half + ($stretch eq "x" ? 0.05 : 0)}]
        set dy [expr {$half + ($stretch eq "y" ? 0.05 : 0)}]
        rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# alternate drain and source nets along the stripes
proc alternate {drain source nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $source : $drain}] }
    return $nets
}

# stripes of a matched row: dummy fingers at both ends, drain pairs in between
proc paired {source drains} {
    set nets [list $source $source]
    foreach drain $drains { lappend nets $drain $source }
    lappend nets $source
    return $nets
}

# Device table: name, model, finger width, length, fingers, stripe nets, gate, body, options.
# Option dummy (dummyleft, dummyright) ties the end fingers to their outer stripes.
# Options lower and upper stack two resistors on one centre, the longer one first.
set rows {
    {
        {xnmirrora nfet_01v8 4 4 4 {VSS VSS IREF_P VSS FB} IREF_P VSS dummyleft}
        {xnmirrorb nfet_01v8 4 4 4 {PFEED VSS IREF_P VSS VSS} IREF_P VSS dummyright}
        {xfn1a nfet_01v8_lvt 10 0.5 2 {MID MID FA} FA VSS dummyleft}
        {xfn2 nfet_01v8_lvt 10 0.5 24 {alt NDRAIN VG} FA VSS}
        {xfn1b nfet_01v8_lvt 10 0.5 2 {FA MID MID} FA VSS dummyright}
        {xselvn nfet_01v8_lvt 5 0.15 8 {alt VG VREP} LIN VSS}
        {xrshift res_high_po_0p69 0.69 85 1 {SHIFT VREP} {} VSS lower}
        {xrcas res_high_po_0p69 0.69 30.7 1 {PBIAS IREF_N} {} VSS upper}
    }
    {
        {xinvenn nfet_01v8 0.42 0.15 1 {EN_B VSS} EN VSS}
        {xinvmoden nfet_01v8 0.42 0.15 1 {MODE_B VSS} MODE VSS}
        {xnandswna nfet_01v8 0.84 0.15 1 {SW_B SW_STACK} EN VSS}
        {xnandswnb nfet_01v8 0.84 0.15 1 {SW_STACK VSS} MODE_B VSS}
        {xinvswn nfet_01v8 0.42 0.15 1 {SW VSS} SW_B VSS}
        {xnandlinna nfet_01v8 0.84 0.15 1 {LIN_B LIN_STACK} EN VSS}
        {xnandlinnb nfet_01v8 0.84 0.15 1 {LIN_STACK VSS} MODE VSS}
        {xinvlinn nfet_01v8 0.42 0.15 1 {LIN VSS} LIN_B VSS}
        {xnbiasoff nfet_01v8 0.42 0.15 1 {IREF_P VSS} EN_B VSS}
        {xfbpre nfet_01v8 0.42 0.15 1 {FB VSS} EN_B VSS}
        {xswp nfet_01v8 2 0.15 1 {PDRAIN VSS} SW VSS}
        {xvgoff nfet_01v8 2 0.15 1 {VG VSS} EN_B VSS}
        {xrcasn nfet_01v8_lvt 1 0.15 1 {RCAS IREF_N} LIN VSS}
        {xscasn nfet_01v8_lvt 1 0.15 1 {SCAS IREF_N} SW VSS}
        {xmidn nfet_01v8_lvt 2 0.15 1 {MID MIDP} EN VSS}
        {xshn nfet_01v8_lvt 2 0.15 1 {MID SHIFT} EN VSS}
    }
    {
        {xinvenp pfet_01v8 0.84 0.15 1 {EN_B VBIAS} EN VBIAS}
        {xinvmodep pfet_01v8 0.84 0.15 1 {MODE_B VBIAS} MODE VBIAS}
        {xnandswpa pfet_01v8 0.84 0.15 1 {SW_B VBIAS} EN VBIAS}
        {xnandswpb pfet_01v8 0.84 0.15 1 {SW_B VBIAS} MODE_B VBIAS}
        {xinvswp pfet_01v8 0.84 0.15 1 {SW VBIAS} SW_B VBIAS}
        {xnandlinpa pfet_01v8 0.84 0.15 1 {LIN_B VBIAS} EN VBIAS}
        {xnandlinpb pfet_01v8 0.84 0.15 1 {LIN_B VBIAS} MODE VBIAS}
        {xinvlinp pfet_01v8 0.84 0.15 1 {LIN VBIAS} LIN_B VBIAS}
        {xrcasoff pfet_01v8 0.84 0.15 1 {RCAS VBIAS} LIN VBIAS}
        {xscasoff pfet_01v8 0.84 0.15 1 {SCAS VBIAS} SW VBIAS}
        {xpbiasoff pfet_01v8 0.84 0.15 1 {PBIAS VBIAS} EN VBIAS}
        {xpfeedoff pfet_01v8 0.84 0.15 1 {PFEED VBIAS} EN VBIAS}
        {xfapre pfet_01v8 0.84 0.15 1 {FA VBIAS} EN VBIAS}
        {xswn pfet_01v8 4 0.15 1 {NDRAIN VBIAS} SW_B VBIAS}
        {xrcasp pfet_01v8_lvt 1 0.35 1 {RCAS IREF_N} LIN_B VBIAS}
        {xscasp pfet_01v8_lvt 1 0.35 1 {SCAS IREF_N} SW_B VBIAS}
        {xmidp pfet_01v8_lvt 4 0.35 1 {MID MIDP} EN_B VBIAS}
        {xshp pfet_01v8_lvt 4 0.35 1 {MID SHIFT} EN_B VBIAS}
    }
    {
        {xfp1a pfet_01v8_lvt 10 0.5 3 {MIDP MIDP FB MIDP} FB MIDP dummyleft}
        {xfp2 pfet_01v8_lvt 10 0.5 48 {alt PDRAIN VG} FB VG}
        {xfp1b pfet_01v8_lvt 10 0.5 3 {MIDP FB MIDP MIDP} FB MIDP dummyright}
        {xselvp pfet_01v8_lvt 5 0.35 16 {alt VG VREP} LIN_B VBIAS}
    }
    {
        {xpmcas pfet_01v8_lvt 4 0.5 2 {alt PBIAS PMID} IREF_N VBIAS}
        {xprcas pfet_01v8_lvt 4 0.5 20 {alt IREP RMID} RCAS VBIAS}
        {xprcassw pfet_01v8_lvt 4 0.5 3 {alt IREP SMID} SCAS VBIAS}
        {xpshcas pfet_01v8_lvt 4 0.5 1 {MID HMID} IREF_N VBIAS}
        {xpfeedchain pfet_01v8_lvt 10 1 6 {PFEED PFEED VBIAS FA VBIAS PFEED PFEED} PFEED VBIAS dummy}
    }
    {
        {xpmirror1 pfet_01v8_lvt 4 4 28 {pair VBIAS {RMID RMID RMID RMID RMID SMID PMID SMID RMID RMID RMID RMID RMID}} PBIAS VBIAS dummy}
    }
    {
        {xpmirror2 pfet_01v8_lvt 4 4 28 {pair VBIAS {RMID RMID RMID RMID RMID HMID PMID SMID RMID RMID RMID RMID RMID}} PBIAS VBIAS dummy}
    }
}

set ports {VBIAS VSS EN MODE IREF_P IREF_N IREP VREP VG}

# generate each device cell once
set made {}
proc device_cell {model wf l nf} {
    global made
    set key [list $model $wf $l $nf]
    if {[dict exists $made $key]} { return [dict get $made $key] }
    if {[string match res_* $model]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $wf l $l viagl 100 viagr 100]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $wf l $l nf $nf viagb 100]
    }
    dict set made $key $cell
    return $cell
}

# measure every device by placing it once at the origin
set specs {}
foreach row $rows {
    set specs_row {}
    foreach spec $row {
        lassign $spec name model wf l nf stripes gate body option
        set cell [device_cell $model $wf $l $nf]
        lappend specs_row [list $name $model $wf $l $nf $stripes $gate $body $option $cell]
    }
    lappend specs $specs_row
}
load $top
units microns
set sizes {}
foreach row $specs {
    foreach spec $row {
        lassign $spec name model wf l nf stripes gate body option cell
        set orient [expr {[string match res_* $model] ? 90 : 0}]
        getcell $cell $orient child 0 0 parent 0 0
        identify probe
        select cell probe
        dict set sizes $name [box values]
        delete
    }
}

# expand the stripe shorthand of the table
proc stripe_nets {stripes nf} {
    switch [lindex $stripes 0] {
        alt { return [alternate [lindex $stripes 1] [lindex $stripes 2] $nf] }
        pair { return [paired [lindex $stripes 1] [lindex $stripes 2]] }
        default { return $stripes }
    }
}

# nets that each row sends up (stripes) and down (gate and body)
proc add_unique {listname value} {
    upvar $listname items
    if {$value ne "" && [lsearch -exact $items $value] < 0} { lappend items $value }
}
set ups {}
set downs {}
foreach row $specs {
    set up {}
    set down {}
    foreach spec $row {
        lassign $spec name model wf l nf stripes gate body
        foreach net [stripe_nets $stripes $nf] { add_unique up $net }
        add_unique down $gate
        add_unique down $body
    }
    lappend ups $up
    lappend downs $down
}

# channel c lies below row c: its lower tracks take row c-1's stripes, its upper tracks row c's gates
set count [llength $specs]
set channels {}
for {set c 0} {$c <= $count} {incr c} {
    set lower [expr {$c > 0 ? [lindex $ups [expr {$c - 1}]] : {}}]
    set upper [expr {$c < $count ? [lindex $downs $c] : {}}]
    lappend channels [list $lower $upper]
}

# nets on the spine: ports, capacitor nets and nets seen in more than one track
set groups {}
foreach channel $channels {
    foreach half $channel { foreach net $half { dict incr groups $net } }
}
set spine_nets {}
foreach net [dict keys $groups] {
    if {[dict get $groups $net] > 1 || $net in $ports || $net in {FA FB VG VSS}} { lappend spine_nets $net }
}
set spine_x {}
set index 0
foreach net $spine_nets {
    dict set spine_x $net [expr {-2.0 - ([llength $spine_nets] - $index) * $pitch_track}]
    incr index
}

# vertical offset of a stacked resistor from its row centre
set stack_pitch 2.8
proc stack_offset {option} {
    global stack_pitch
    switch -- $option {
        lower { return [expr {-$stack_pitch / 2.0}] }
        upper { return [expr {$stack_pitch / 2.0}] }
        default { return 0.0 }
    }
}

# stack channels and rows upwards from y = 0
set y 0.0
set track_y {}
set row_y {}
for {set c 0} {$c <= $count} {incr c} {
    lassign [lindex $channels $c] lower upper
    set index 0
    foreach half {lower upper} {
        foreach net [set $half] {
            dict set track_y $c $half $net [expr {$y + 0.5 + $index * $pitch_track}]
            incr index
        }
    }
    set y [expr {$y + 0.6 + max($index, 1) * $pitch_track}]
    if {$c == $count} break
    set below 0.0
    set above 0.0
    foreach spec [lindex $specs $c] {
        lassign [dict get $sizes [lindex $spec 0]] x1 y1 x2 y2
        set lift [stack_offset [lindex $spec 8]]
        set below [expr {max($below, -$y1 - $lift)}]
        set above [expr {max($above, $y2 + $lift)}]
    }
    lappend row_y [expr {$y + 0.4 + $below}]
    set y [expr {$y + 0.8 + $below + $above}]
}
set top_y $y

# place a device and draw its local gate wiring; return its pins as {net x y up|down}
proc place {spec cx cy} {
    global sizes
    lassign $spec name model wf l nf stripes gate body option cell
    lassign [dict get $sizes $name] x1 y1 x2 y2
    set pins {}
    if {[string match res_* $model]} {
        getcell $cell 90 child 0 0 parent [g $cx]um [g $cy]um
        identify $name
        set reach [expr {$l / 2.0 + 0.9975}]
        foreach net $stripes side {-1 1} {
            set x [expr {$cx + $side * $reach}]
            via via1 $x $cy x y
            lappend pins [list $net $x $cy up]
        }
        set y [expr {$cy + $y1 + 0.21}]
        via via1 $cx $y x y
        lappend pins [list $body $cx $y down]
        return $pins
    }
    getcell $cell child 0 0 parent [g $cx]um [g $cy]um
    identify $name
    set pmos [string match p* $model]
    set pitch [expr {$nf > 1 && $l < 0.185 ? 0.48 : $l + 0.29}]
    set stripe_x {}
    set finger_x {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripe_x [expr {$cx + ($k - $nf / 2.0) * $pitch}] }
    for {set j 0} {$j < $nf} {incr j} { lappend finger_x [expr {$cx + ($j - ($nf - 1) / 2.0) * $pitch}] }

    # source and drain stripes, contacted near their upper ends
    set y [expr {$cy + $wf / 2.0 - 0.18}]
    foreach net [stripe_nets $stripes $nf] x $stripe_x {
        via via1 $x $y y y
        lappend pins [list $net $x $y up]
    }

    # gate bars on the poly contacts
    set near [expr {$wf / 2.0 + ($pmos ? 0.205 : 0.16)}]
    set far [expr {$wf / 2.0 + ($pmos ? 0.435 : 0.39)}]
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set first 0
    set last [expr {$nf - 1}]
    set dummy_left [expr {$option in {dummy dummyleft}}]
    set dummy_right [expr {$option in {dummy dummyright}}]
    if {$dummy_left} { set first 1 }
    if {$dummy_right} { set last [expr {$nf - 2}] }
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    set step [expr {$interleaved ? 2 : 1}]
    set left [expr {[lindex $finger_x $first] - $half}]
    set right [expr {[lindex $finger_x [expr {$last - ($interleaved && ($last - $first) % 2)}]] + $half}]
    if {$interleaved} {
        # Short fingers carry their poly contacts alternately above and below, so
        # the upper bar comes round the left end to the lower one.
        set link [expr {[lindex $stripe_x 0] - 0.36}]
        rect m1 [expr {$link - 0.07}] [expr {$cy - $far}] $right [expr {$cy - $near}]
        rect m1 [expr {$link - 0.07}] [expr {$cy + $near}] [expr {[lindex $finger_x $last] + $half}] [expr {$cy + $far}]
        rect m1 [expr {$link - 0.07}] [expr {$cy - $far}] [expr {$link + 0.07}] [expr {$cy + $far}]
    } else {
        rect m1 $left [expr {$cy - $far}] $right [expr {$cy - $near}]
        rect m1 $left [expr {$cy + $near}] $right [expr {$cy + $far}]
    }

    # The poly contacts of a single short finger are below the metal1 minimum area.
    if {$nf == 1} {
        set x [lindex $finger_x 0]
        foreach side {-1 1} {
            set y [expr {$cy + $side * ($near + $far) / 2.0}]
            rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
    }
    set y [expr {$cy - ($near + $far) / 2.0}]
    set x [expr {([lindex $finger_x $first] + [lindex $finger_x $last]) / 2.0}]
    if {$interleaved} { set x [expr {($left + $right) / 2.0}] }
    via via1 [g $x] $y x y
    lappend pins [list $gate [g $x] $y down]

    # tie each dummy gate to its outer stripe
    if {$dummy_left} {
        set x [lindex $stripe_x 0]
        rect m1 [expr {$x - 0.115}] [expr {$cy - $far}] [lindex $finger_x 0] [expr {$cy - $wf / 2.0 + 0.1}]
    }
    if {$dummy_right} {
        set x [lindex $stripe_x end]
        rect m1 [lindex $finger_x end] [expr {$cy - $far}] [expr {$x + 0.115}] [expr {$cy - $wf / 2.0 + 0.1}]
    }

    # body from the lower side of the guard ring
    set x [expr {$cx + $x1 + 0.45}]
    set y [expr {$cy + $y1 + ($pmos ? 0.265 : 0.21)}]
    via via1 $x $y x y
    lappend pins [list $body $x $y down]
    return $pins
}

# place the rows and drop every pin to its track
set spans {}
for {set r 0} {$r < $count} {incr r} {
    set x 0.0
    set cy [lindex $row_y $r]
    foreach spec [lindex $specs $r] {
        lassign [dict get $sizes [lindex $spec 0]] x1 y1 x2 y2
        set option [lindex $spec 8]
        if {$option ne "upper"} { set cx [expr {$x - $x1}] }
        foreach pin [place $spec $cx [expr {$cy + [stack_offset $option]}]] {
            lassign $pin net px py direction
            set px [g $px]
            set py [g $py]
            if {$direction eq "up"} {
                set channel [expr {$r + 1}]
                set ty [dict get $track_y $channel lower $net]
                rect m2 [expr {$px - 0.14}] [expr {$py - 0.18}] [expr {$px + 0.14}] [expr {$ty + 0.19}]
            } else {
                set channel $r
                set ty [dict get $track_y $channel upper $net]
                rect m2 [expr {$px - 0.14}] [expr {$ty - 0.19}] [expr {$px + 0.14}] [expr {$py + 0.18}]
            }
            via via2 $px $ty y x
            dict lappend spans [list $channel $ty $net] $px
        }
        if {$option ne "upper"} { set x [expr {$cx + $x2 + $gap}] }
    }
}

# run each track from its pins to the spine
set spine_y {}
dict for {key xs} $spans {
    lassign $key channel ty net
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        lappend xs $sx
        via via2 $sx $ty y x
        dict lappend spine_y $net $ty
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.2}]
}

# MIM capacitors below the rows: FA, FB and eleven VG units over one VSS plate
set slots {{FA FB VG VG VG} {VG VG VG VG VG} {VG VG VG}}
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
load $top
units microns
set cap_top -4.0
set column_pitch 35.86
set row_pitch 34.4
set index 0
foreach slot_row $slots {
    set r [lsearch -exact $slots $slot_row]
    set cy [expr {$cap_top - 15.2 - $r * $row_pitch}]
    set c 0
    foreach net $slot_row {
        set cx [expr {15.93 + $c * $column_pitch}]
        getcell $cap_cell child 0 0 parent [g $cx]um [g $cy]um
        identify xcap$index
        dict set plates $r $c [list $net [expr {$cx - 0.73}] $cy]
        incr c
        incr index
    }
}
set bottom_y [expr {$cap_top - 30.4 - 2 * $row_pitch}]
set right_x [expr {15.93 + 4 * $column_pitch + 15.93}]

# join the bottom plates in metal3 and feed them from the VSS spine
rect m3 0 $bottom_y $right_x $cap_top
set y [expr {$bottom_y + 15.2}]
set sx [dict get $spine_x VSS]
rect m3 [expr {$sx - 0.3}] [expr {$y - 0.5}] 0.5 [expr {$y + 0.5}]
via via2 $sx $y y x
dict lappend spine_y VSS $y

# join the VG plates through the gaps between rows, never sideways across a bottom-plate strip
set bus_y [expr {$cap_top - 30.4 - ($row_pitch - 30.4) / 2.0}]
dict for {r columns} $plates {
    dict for {c plate} $columns {
        lassign $plate net px py
        if {$net ne "VG"} continue
        if {$r == 0} { rect m4 [expr {$px - 1}] [expr {$bus_y - 0.5}] [expr {$px + 1}] [expr {$py - 14}] }
        if {$r == 1} { rect m4 [expr {$px - 1}] [expr {$py + 14}] [expr {$px + 1}] [expr {$bus_y + 0.5}] }
        if {$r == 2} { rect m4 [expr {$px - 1}] [expr {$py + 14}] [expr {$px + 1}] [expr {$py + $row_pitch - 14}] }
    }
}

# bring FA, FB and VG down the spine in metal4
proc stack {x y} {
    via via2 $x $y y x
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via3 $x $y x x
}
foreach {net column y} {FA 0 -2.8 FB 1 -1.4} {
    lassign [dict get $plates 0 $column] _ px py
    set sx [dict get $spine_x $net]
    stack $sx $y
    rect m4 [expr {$sx - 0.3}] [expr {$y - 0.5}] [expr {$px + 1}] [expr {$y + 0.5}]
    rect m4 [expr {$px - 1}] [expr {$py + 14}] [expr {$px + 1}] [expr {$y + 0.5}]
    dict lappend spine_y $net $y
}
set sx [dict get $spine_x VG]
stack $sx $bus_y
rect m4 [expr {$sx - 0.3}] [expr {$bus_y - 0.5}] [expr {[lindex [dict get $plates 1 4] 1] + 1}] [expr {$bus_y + 0.5}]
dict lappend spine_y VG $bus_y

# draw the spine and label the ports at its upper end
foreach net $spine_nets {
    set sx [dict get $spine_x $net]
    set ys [dict get $spine_y $net]
    if {$net in $ports} { lappend ys [expr {$top_y + 0.6}] }
    rect m2 [expr {$sx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$sx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net in $ports} {
        box values [g [expr {$sx - 0.2}]]um [g $top_y]um [g [expr {$sx + 0.2}]]um [g [expr {$top_y + 0.9}]]um
        label $net c metal2
    }
}

# write the GDS
select top cell
puts "lirem_mirror extent [box values] um"
gds write build/layout/$top.gds
quit -noprompt
