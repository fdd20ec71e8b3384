# verlna macro layout

# The macro is the four drawn blocks and one cell of its own, verlna_route: the MIMs, the resistors
# and the wiring between them and the blocks, drawn here first about the blocks' places.
crashbackups stop
drc off
file mkdir build/layout
foreach block {lna_core bias_gm vcas_bias in_pad} {
    gds read build/layout/$block.gds
}
cellname create verlna_route
load verlna_route
box values 0 0 0 0

# Paint and label
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Every net of the route is a port of it; the macro's pins are kept to be labelled again in the macro
set pins {}
proc label_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    lappend ::pins [list $name $layer $x1 $y1 $x2 $y2]
}

proc label_net {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# A contact area and its two metals; Magic's areas hold the cuts and their enclosure, and the
# metals reach 0.06 um beyond (fifth metal 0.12 um beyond a via4 area, which is 1.18 um at least)
proc via {type x1 y1 x2 y2} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $type]
    set grow [dict get {via1 {0.06 0.06} via2 {0.06 0.06} via3 {0.06 0.06} via4 {0 0.12}} $type]
    foreach metal $metals g $grow {
        rect $metal [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# Stack contacts from one metal up to another, the lower ones in the area given, via4 1.3 um
# square about its centre
proc stack {from to x1 y1 x2 y2} {
    set types {via1 via2 via3 via4}
    set i0 [lsearch {m1 m2 m3 m4} $from]
    set i1 [lsearch {m2 m3 m4 m5} $to]
    for {set i $i0} {$i <= $i1} {incr i} {
        set type [lindex $types $i]
        if {$type eq "via4"} {
            set cx [expr {($x1 + $x2) / 2.0}]
            set cy [expr {($y1 + $y2) / 2.0}]
            via via4 [expr {$cx - 0.65}] [expr {$cy - 0.65}] [expr {$cx + 0.65}] [expr {$cy + 0.65}]
        } else {
            via $type $x1 $y1 $x2 $y2
        }
    }
}

# A row of via4 contacts along a segment of fourth metal, 2.6 um apart, their fifth metal inside
proc via4_row {x1 x2 yc} {
    for {set x [expr {$x1 + 0.77}]} {$x <= $x2 - 0.77} {set x [expr {$x + 2.6}]} {
        via via4 [expr {$x - 0.65}] [expr {$yc - 0.65}] [expr {$x + 0.65}] [expr {$yc + 0.65}]
    }
}

# A field of via4 contacts over a rectangle of fourth metal, 2.6 um apart
proc via4_field {x1 y1 x2 y2} {
    for {set y [expr {$y1 + 0.77}]} {$y <= $y2 - 0.77} {set y [expr {$y + 2.6}]} {
        via4_row $x1 $x2 $y
    }
}

# A row of via3 contacts 0.8 um apart, under one piece each of third and fourth metal
proc via3_row {x1 x2 y1 y2} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    for {set x [expr {$x1 + 0.06}]} {$x <= $x2 - 0.46} {set x [expr {$x + 0.8}]} {
        rect via3 $x [expr {$y1 + 0.06}] [expr {$x + 0.4}] [expr {$y2 - 0.06}]
    }
}

# A substrate tap (vss): p+ tap under first metal, contacts inset 0.25 um
proc ptap {x1 y1 x2 y2} {
    foreach {layer inset} {psd 0 li 0 m1 0 psc 0.25 mcon 0.25} {
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Place a drawn block with its origin at x y, and name the instance
proc place {block id x y} {
    box values [expr {$x - 0.125}]um [expr {$y - 0.125}]um [expr {$x - 0.125}]um [expr {$y - 0.125}]um
    getcell $block
    identify $id
    select clear
}

# Place one MIM (m3 bottom plate, m4 top plate) with its lower left corner at x y; mirrored, its
# bottom plate's edge contact lies on the left. The generator stops at 30 um a side unless its
# own limits are raised; the kit's rules set none.
proc mim {name x y side mirror} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $side
    dict set p l $side
    dict set p wmax $side
    dict set p lmax $side
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    if {$mirror} {
        select cell $name
        sideways
        select clear
    }
}

# Place one high_po resistor of the given width, turned to lie along x, lower left corner at x y
proc resistor {name x y w l} {
    set gen sky130_fd_pr__res_high_po_[string map {. p} $w]
    set p [sky130::${gen}_defaults]
    dict set p l $l
    dict set p guard 0
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$gen $name {*}$p
    select cell $name
    clockwise 90
    select clear
}

# Floor plan. The axis at xa; the p half on the left, the n half its mirror image. From the bottom:
# Cin, the pad (turned upside down, its inputs facing Cin), Cpo, the core, vcas_bias, bias_gm and
# the supply filter's resistor, under the vdl bar along the top edge. The gate, source and drain
# pins for the coils and the Cpo top plates face the sides; a channel about the axis holds the
# decoupling MIMs and the vertical supply, bias and control lines on fifth metal.
set xa 170.0
set width [expr {2 * $xa}]
set height 323.0
proc mx {half x} {
    global xa
    expr {$half eq "p" ? $x : 2 * $xa - $x}
}
proc hrect {half layer x1 y1 x2 y2} {
    set a [mx $half $x1]
    set b [mx $half $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc hptap {half x1 y1 x2 y2} {
    set a [mx $half $x1]
    set b [mx $half $x2]
    ptap [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc hstack {half from to x1 y1 x2 y2} {
    set a [mx $half $x1]
    set b [mx $half $x2]
    stack $from $to [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc hfield {half x1 y1 x2 y2} {
    set a [mx $half $x1]
    set b [mx $half $x2]
    via4_field [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc hvia3 {half x1 x2 y1 y2} {
    set a [mx $half $x1]
    set b [mx $half $x2]
    via3_row [expr {min($a, $b)}] [expr {max($a, $b)}] $y1 $y2
}
proc hlabel {half name layer x1 y1 x2 y2} {
    set a [mx $half $x1]
    set b [mx $half $x2]
    label_port $name $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc hnet {half name layer x1 y1 x2 y2} {
    set a [mx $half $x1]
    set b [mx $half $x2]
    label_net $name $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
# A MIM of the p half at x, or its mirror image in the n half; flip puts the p half's contact
# side on the left
proc hmim {half name x y side {flip 0}} {
    set w [expr {$side + 1.86}]
    if {$half eq "p"} {
        mim $name $x $y $side $flip
    } else {
        mim $name [expr {2 * $::xa - $x - $w}] $y $side [expr {!$flip}]
    }
}

# The blocks' origins
set px [expr {$xa - 113.77}]
set py 78.0
set cx [expr {$xa - 40.745}]
set cy 183.0
set vx [expr {$xa - 49.5}]
set vy 206.0
set bx 110.0
set by 250.0
# The pad turned upside down: its local y runs down from py + 18.65
proc pady {y} { expr {$::py + 18.65 - $y} }

# Fifth metal lines in the channel (x about the axis), bottom edge to where each ends
set line(vss_l) {-20.0 -17.0}
set line(vdl)   {-15.2 -13.2}
set line(hg)    {-11.6 -9.6}
set line(vb)    {-3.0 1.0}
set line(vdd)   {4.0 7.2}
set line(en)    {8.8 11.2}
set line(vss_r) {17.0 20.0}
proc lx {net k} { expr {$::xa + [lindex $::line($net) $k]} }
proc vline {net y1 y2} { rect m5 [lx $net 0] $y1 [lx $net 1] $y2 }
proc lmid {net} { expr {([lx $net 0] + [lx $net 1]) / 2.0} }
# Tie a block's ring, its bottom edge at y, to both vss lines: a stack from first to fifth metal
proc ring_ties {y} {
    foreach net {vss_l vss_r} {
        set x [lmid $net]
        stack m1 m4 [expr {$x - 0.6}] [expr {$y + 0.1}] [expr {$x + 0.6}] [expr {$y + 0.7}]
        via via4 [expr {$x - 0.65}] [expr {$y - 0.25}] [expr {$x + 0.65}] [expr {$y + 1.05}]
    }
}

# --- Input coupling: Cin in the bottom row, bottom plates on the pins -----------------------------
set ycin 5.0
set c64 [expr {64 + 1.86}]
set xcin2 [expr {$xa - 26.0 - $c64}]
set xcin1 [expr {$xcin2 - 2.0 - $c64}]
foreach half {p n} {
    hmim $half XCin_${half}1 $xcin1 $ycin 64 1
    hmim $half XCin_${half}2 $xcin2 $ycin 64
    # rfin: the bottom plates joined below the row, up to a fifth metal pin along the bottom edge
    set xr1 $xcin1
    set xr2 [expr {$xcin2 + $c64}]
    hrect $half m3 $xr1 0.8 $xr2 [expr {$ycin + 0.2}]
    hrect $half m4 $xr1 0.8 $xr2 4.0
    hvia3 $half [expr {$xr1 + 0.5}] [expr {$xr2 - 0.5}] 0.8 4.0
    hrect $half m5 $xr1 0.0 [expr {$xr2 - 0.5}] 3.2
    hfield $half [expr {$xr1 + 0.5}] 1.0 [expr {$xr2 - 1.0}] 3.6
    hlabel $half rfin_$half m5 $xr1 0.0 [expr {$xr1 + 4.0}] 3.2
    # pi: both top plates' upper edges up to the pad's input plate on fourth metal (the contact
    # sides face away)
    set xs1 [expr {$px + 4.3}]
    set xs2 [expr {$px + 53.1}]
    hrect $half m4 [expr {$xs1 + 0.5}] [expr {$ycin + 63.0}] [expr {$xs2 - 0.5}] [pady 10.0]
    hnet $half pi_$half m4 [expr {$xs1 + 1.0}] 74.0 [expr {$xs1 + 3.0}] 76.0
}

# --- Pad: ties, wells, supplies and controls ------------------------------------------------------
foreach half {p n} {
    # po: the pad's output plate up to Cpo's bottom plates, joined below their row
    set xs1 [expr {$px + 4.3}]
    set xs2 [expr {$px + 53.1}]
    hrect $half m4 [expr {$xs1 + 0.5}] [pady 9.0] [expr {$xs2 - 0.5}] 103.6
    hnet $half po_$half m4 [expr {$xs1 + 1.0}] 97.0 [expr {$xs1 + 3.0}] 99.0
    # pw: the well's track (third metal) out to a pin on the side
    set xw [expr {$px + 60.0}]
    # the track is 0.4 um wide between two others: its via3 area is the track itself
    hrect $half via3 $xw [pady 7.85] [expr {$xw + 1.3}] [pady 7.45]
    set yw [expr {([pady 7.85] + [pady 7.45]) / 2.0}]
    hrect $half m4 $xw [expr {$yw - 0.65}] [expr {$xw + 1.3}] [expr {$yw + 0.65}]
    hrect $half via4 $xw [expr {$yw - 0.65}] [expr {$xw + 1.3}] [expr {$yw + 0.65}]
    hrect $half m5 0.0 [expr {$yw - 0.85}] [expr {$xw + 1.42}] [expr {$yw + 0.85}]
    hlabel $half pw_$half m5 0.0 [expr {$yw - 0.85}] 2.0 [expr {$yw + 0.85}]
}
# vss: the pad's ring (its local bottom edge, turned to the top) under both vss lines
ring_ties [pady 0.8]
# vdl: the deep n-wells' track (third metal) up to the vdl line
set x [lmid vdl]
rect via3 [expr {$x - 0.6}] [pady 7.1] [expr {$x + 0.6}] [pady 6.7]
rect m4 [expr {$x - 0.65}] [expr {[pady 6.9] - 0.65}] [expr {$x + 0.65}] [expr {[pady 6.9] + 0.65}]
via via4 [expr {$x - 0.65}] [expr {[pady 6.9] - 0.65}] [expr {$x + 0.65}] [expr {[pady 6.9] + 0.65}]
vline vdl [expr {[pady 6.9] - 0.77}] $height
# vdd: the header's strip (first metal) up through a second metal riser clear of the pad's tracks
set x1 [expr {$px + 118.6}]
set x2 [expr {$px + 120.8}]
via via1 [expr {$x1 + 0.2}] [pady 7.05] [expr {$x2 - 0.2}] [pady 6.65]
rect m2 $x1 [pady 10.15] $x2 [pady 6.5]
via via2 [expr {$x1 + 0.2}] [pady 10.0] [expr {$x2 - 0.2}] [pady 9.05]
via via3 [expr {$x1 + 0.2}] [pady 10.0] [expr {$x2 - 0.2}] [pady 9.05]
rect m4 $x1 [pady 10.4] $x2 [pady 8.7]
set y [expr {([pady 10.4] + [pady 8.7]) / 2.0}]
set x [expr {($x1 + $x2) / 2.0}]
via via4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
# hg and en: from the pad's pins (second metal, its local bottom edge) on fourth metal jogs to
# their lines, which come up from the bottom edge
foreach {net xpin yjog} {hg 115.55 97.5 en 119.14 99.5} {
    set x1 [expr {$px + $xpin - 0.25}]
    set x2 [expr {$px + $xpin + 0.37}]
    rect m2 $x1 [pady 1.7] $x2 [pady 0.9]
    via via2 [expr {$x1 + 0.1}] [pady 1.6] [expr {$x2 - 0.1}] [pady 1.0]
    via via3 [expr {$x1 + 0.1}] [pady 1.6] [expr {$x2 - 0.1}] [pady 1.0]
    rect m4 $x1 [pady 1.7] $x2 [expr {$yjog + 0.3}]
    set xl [lmid $net]
    rect m4 [expr {min($xl - 0.65, $x1)}] [expr {$yjog - 0.3}] [expr {max($xl + 0.65, $x2)}] [expr {$yjog + 0.3}]
    via via4 [expr {$xl - 0.65}] [expr {$yjog - 0.65}] [expr {$xl + 0.65}] [expr {$yjog + 0.65}]
}
vline hg 0.0 [expr {97.5 + 0.77}]
# vpad: the pad's plate (third metal) down to the Cpad top plates
set ycp 4.0
set xcp [expr {$xa - 20.0}]
mim XCpad1 $xcp $ycp 35 0
mim XCpad2 $xcp [expr {$ycp + 36.9}] 35 0
set x1 [expr {$xa - 12.0}]
set x2 [expr {$xa + 12.0}]
rect m4 $x1 [expr {$ycp + 34.0}] $x2 [expr {$ycp + 37.5}]
rect m4 $x1 [expr {$ycp + 71.0}] $x2 [pady 13.3]
via3_row $x1 $x2 [pady 16.6] [pady 13.3]
label_net vpad m4 $x1 76.5 [expr {$x1 + 2.0}] 77.5
# Cpad's bottom plates to the vss_r line
proc bottom_tie {x y side yfrom yto} {
    # third metal beyond the MIM's contact side, up to fifth metal in a column of contacts
    set xe [expr {$x + $side + 1.86}]
    rect m3 $xe $yfrom [expr {$xe + 2.6}] $yto
    for {set yc [expr {$yfrom + 1.0}]} {$yc <= $yto - 1.0} {set yc [expr {$yc + 3.0}]} {
        via via3 [expr {$xe + 0.5}] [expr {$yc - 0.5}] [expr {$xe + 2.1}] [expr {$yc + 0.5}]
        rect m4 [expr {$xe + 0.3}] [expr {$yc - 0.65}] [expr {$xe + 2.3}] [expr {$yc + 0.65}]
        via via4 [expr {$xe + 0.65}] [expr {$yc - 0.65}] [expr {$xe + 1.95}] [expr {$yc + 0.65}]
    }
}
bottom_tie $xcp $ycp 35 $ycp [expr {$ycp + 72.3}]

# --- Cpo row: bottom plates facing the pad, top plates out to the a pins --------------------------
set ycpo 104.0
set c68 [expr {68 + 1.86}]
set xcpo2 [expr {$xa - 26.0 - $c68}]
set xcpo1 [expr {$xcpo2 - 2.0 - $c68}]
foreach half {p n} {
    hmim $half XCpo_${half}1 $xcpo1 $ycpo 68
    hmim $half XCpo_${half}2 $xcpo2 $ycpo 68
    set xr2 [expr {$xcpo2 + $c68}]
    hrect $half m3 $xcpo1 100.5 $xr2 [expr {$ycpo + 0.2}]
    hrect $half m4 $xcpo1 100.7 $xr2 103.6
    hvia3 $half [expr {$xcpo1 + 0.5}] [expr {$xr2 - 0.5}] 100.7 103.6
    # a: both top plates' upper edges to a fourth metal bar above the row, out to the pin
    set ya1 [expr {$ycpo + 69.0}]
    set ya2 [expr {$ycpo + 71.0}]
    foreach x [list $xcpo1 $xcpo2] {
        hrect $half m4 [expr {$x + 4.0}] [expr {$ycpo + 67.0}] [expr {$x + 60.0}] $ya2
    }
    hrect $half m4 0.0 $ya1 [expr {$xcpo2 + 60.0}] $ya2
    # the pin below the bar, clear of the gate line above it
    set yp [expr {$ycpo + 64.5}]
    hrect $half m4 0.0 $yp 2.0 $ya2
    hrect $half via4 0.2 [expr {$yp + 0.45}] 1.5 [expr {$yp + 1.75}]
    hrect $half m5 0.0 $yp 2.0 [expr {$yp + 2.2}]
    hlabel $half a_$half m5 0.0 $yp 2.0 [expr {$yp + 2.2}]
}

# --- vb decoupling in the channel under the core -----------------------------------------------------
set ycvb $ycpo
mim XCvb1 $xcp $ycvb 35 0
mim XCvb2 $xcp [expr {$ycvb + 36.9}] 35 0
bottom_tie $xcp $ycvb 35 $ycvb [expr {$ycvb + 72.3}]
rect m4 [expr {$xa - 12.0}] [expr {$ycvb + 34.0}] [expr {$xa + 12.0}] [expr {$ycvb + 37.5}]

# --- Gate feeds: Rb end to end under the core, vb ends at the axis --------------------------------
set lrb [expr {42.2 + 4.56}]
set yrb [expr {$cy - 5.5}]
resistor XRb_p [expr {$xa - 1.03 - $lrb}] $yrb 1.41 42.2
resistor XRb_n [expr {$xa + 1.03}] $yrb 1.41 42.2
# The resistor's heads: first metal 2.1 um along x, 1.31 um across, at each end
set yh1 [expr {$yrb + 0.25}]
set yh2 [expr {$yrb + 1.56}]
rect m1 [expr {$xa - 2.0}] $yh1 [expr {$xa + 2.0}] $yh2
stack m1 m5 [expr {$xa - 0.6}] [expr {$yh1 + 0.1}] [expr {$xa + 0.6}] [expr {$yh2 - 0.1}]
# Cvb's top plates up to it on fourth metal
rect m4 [expr {$xa - 1.0}] [expr {$ycvb + 71.0}] [expr {$xa + 1.0}] [expr {$yh1 + 0.6}]

# --- The core: its pins out to the sides, its mirror to vb, its cascode gates to vcas_bias ----------
# Local positions of the core's own shapes (layout/lna_core.tcl)
# (the s lengthenings keep 0.35 um from the other half's bus where they lie over the core)
array set bus {s_p {3.25 4.45} s_n {4.85 6.05} d_p {13.05 14.35} d_n {14.7 16.0}}
set link(g_p) {1.4 2.0 1.1 9.65}
set link(g_n) {78.49 79.09 1.9 10.45}
set cwidth 81.49
foreach half {p n} {
    # the side's x, local to the core: just beyond its end
    if {$half eq "p"} {
        set xo [expr {$cx - 3.2}]
        set xe [expr {$cx + 5.83}]
        set xv [expr {$cx - 3.0}]
    } else {
        set xo [expr {$cx + $cwidth - 5.83}]
        set xe [expr {$cx + $cwidth + 3.2}]
        set xv [expr {$cx + $cwidth + 1.7}]
    }
    # s and d: the fourth metal buses lengthened beyond the end, up to fifth metal lines
    foreach net [list s_$half d_$half] {
        lassign $bus($net) b1 b2
        rect m4 $xo [expr {$cy + $b1}] $xe [expr {$cy + $b2}]
        set yc [expr {$cy + ($b1 + $b2) / 2.0}]
        rect m4 $xv [expr {$yc - 0.65}] [expr {$xv + 1.3}] [expr {$yc + 0.65}]
        via via4 $xv [expr {$yc - 0.65}] [expr {$xv + 1.3}] [expr {$yc + 0.65}]
        set yl($net) [list [expr {$yc - 1.0}] [expr {$yc + 1.0}]]
    }
    # g: a via3 on the link at the end, a fourth metal pad beyond the end
    lassign $link(g_$half) l1 l2 l3 l4
    set yc [expr {$cy + $l4 - 1.25}]
    via via3 [expr {$cx + $l1 + 0.1}] [expr {$yc - 0.9}] [expr {$cx + $l2 - 0.1}] [expr {$yc + 0.9}]
    if {$half eq "p"} {
        rect m4 $xo [expr {$yc - 1.25}] [expr {$cx + $l2 + 0.3}] [expr {$yc + 1.25}]
    } else {
        rect m4 [expr {$cx + $l1 - 0.3}] [expr {$yc - 1.25}] $xe [expr {$yc + 1.25}]
    }
    set yg($half) $yc
    # the gate line runs below the core, under the vss spur, away from s and d (fifth metal)
    set yl(g_$half) [list [expr {$cy - 6.8}] [expr {$cy - 4.8}]]
}

# Lines to the side pins on fifth metal, and the gate-source MIMs under them. The gate line ends at
# Rb's gate end (xgl), s and d just beyond the core.
set xcex 100.0
set ycex [expr {$cy + 0.5}]
set xgl [expr {$xa - 1.03 - $lrb + 1.15 + 0.77}]
foreach half {p n} {
    foreach net [list s_$half g_$half d_$half] {
        lassign $yl($net) y1 y2
        hrect $half m5 0.0 $y1 [expr {$net eq "g_$half" ? $xgl : $cx - 1.58}] $y2
        hlabel $half $net m5 0.0 $y1 2.0 $y2
    }
    hmim $half XCex_$half $xcex $ycex 9.85
    # top plate down to g, by a tab out of its lower side
    lassign $yl(g_$half) y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    hrect $half m4 [expr {$xcex + 2.0}] [expr {$ym - 0.65}] [expr {$xcex + 6.0}] [expr {$ycex + 1.0}]
    set a [mx $half [expr {$xcex + 3.35}]]
    set b [mx $half [expr {$xcex + 4.65}]]
    via via4 [expr {min($a, $b)}] [expr {$ym - 0.65}] [expr {max($a, $b)}] [expr {$ym + 0.65}]
    # bottom plate to s, beyond the contact side
    lassign $yl(s_$half) y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set xe [expr {$xcex + 9.85 + 1.86}]
    hrect $half m3 $xe $ycex [expr {$xe + 2.6}] [expr {$ycex + 10.25}]
    hrect $half m4 [expr {$xe + 0.3}] [expr {$ym - 0.65}] [expr {$xe + 2.3}] [expr {$ym + 0.65}]
    set a [mx $half [expr {$xe + 0.5}]]
    set b [mx $half [expr {$xe + 2.1}]]
    via via3 [expr {min($a, $b)}] [expr {$ym - 0.5}] [expr {max($a, $b)}] [expr {$ym + 0.5}]
    set a [mx $half [expr {$xe + 0.65}]]
    set b [mx $half [expr {$xe + 1.95}]]
    via via4 [expr {min($a, $b)}] [expr {$ym - 0.65}] [expr {max($a, $b)}] [expr {$ym + 0.65}]
}

# Rb's gate ends up to the gate pads on fourth metal
foreach half {p n} {
    set xh [mx $half [expr {$xa - 1.03 - $lrb + 1.15}]]
    stack m1 m4 [expr {$xh - 0.5}] [expr {$yh1 + 0.1}] [expr {$xh + 0.5}] [expr {$yh2 - 0.1}]
    rect m4 [expr {$xh - 0.6}] [expr {$yh1}] [expr {$xh + 0.6}] [expr {$yg($half) + 1.25}]
    lassign $yl(g_$half) y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    via via4 [expr {$xh - 0.65}] [expr {$ym - 0.65}] [expr {$xh + 0.65}] [expr {$ym + 0.65}]
    rect m4 [expr {$xh - 0.65}] [expr {$ym - 0.65}] [expr {$xh + 0.65}] $yh1
    if {$half eq "p"} {
        rect m4 [expr {$xh - 0.6}] [expr {$yg(p) - 1.25}] [expr {$cx - 3.2}] [expr {$yg(p) + 1.25}]
    } else {
        rect m4 [expr {$cx + $cwidth + 3.2}] [expr {$yg(n) - 1.25}] [expr {$xh + 0.6}] [expr {$yg(n) + 1.25}]
    }
}

# vss: the core's ring under both vss lines, and spurs out to vss pins beside the s pins
ring_ties $cy
foreach half {p n} {
    hrect $half m5 0.0 [expr {$cy - 2.6}] [lx vss_l 1] [expr {$cy - 0.6}]
    hlabel $half vss m5 0.0 [expr {$cy - 2.6}] 2.0 [expr {$cy - 0.6}]
}

# vb: the mirror's strip (third metal) to the vb line
via via3 [expr {$cx + 40.5}] [expr {$cy + 9.0}] [expr {$cx + 40.99}] [expr {$cy + 12.3}]
rect m4 [expr {$cx + 39.9}] [expr {$cy + 8.45}] [expr {$cx + 41.6}] [expr {$cy + 12.75}]
via via4 [expr {$cx + 40.1}] [expr {$cy + 9.95}] [expr {$cx + 41.4}] [expr {$cy + 11.25}]
label_net vb m4 [expr {$cx + 39.9}] [expr {$cy + 8.45}] [expr {$cx + 41.6}] [expr {$cy + 12.75}]

# cg: each cascode-gate track (second metal) up to its MIM's top plate in vcas_bias
foreach {net xl t1 t2} {cg_p 2.2 17.35 17.85 cg_n 78.6 18.15 18.65} {
    set x1 [expr {$cx + $xl}]
    set x2 [expr {$x1 + 0.6}]
    via via2 $x1 [expr {$cy + $t1 + 0.1}] $x2 [expr {$cy + $t2 - 0.1}]
    via via3 [expr {$x1 + 0.1}] [expr {$cy + $t1 + 0.05}] [expr {$x2 - 0.1}] [expr {$cy + $t2 - 0.05}]
    rect m4 [expr {$x1 - 0.2}] [expr {$cy + $t1 - 0.1}] [expr {$x2 + 0.2}] [expr {$vy + 6.0}]
    label_net $net m4 [expr {$x1 - 0.2}] [expr {$cy + 20.5}] [expr {$x2 + 0.2}] [expr {$cy + 21.5}]
}

# vcas_bias's ring under both vss lines
ring_ties $vy

# --- bias_gm: vss, vdd, en, ib_core (vb) and ib_cas --------------------------------------------------
ring_ties $by
# vdd on the ntap strip, en on its track
stack m1 m5 [expr {$bx + 65.4}] [expr {$by + 26.95}] [expr {$bx + 66.5}] [expr {$by + 27.45}]
rect m4 [expr {$bx + 65.3}] [expr {$by + 26.55}] [expr {$bx + 66.6}] [expr {$by + 27.85}]
via via2 [expr {$bx + 70.0}] [expr {$by + 8.1}] [expr {$bx + 70.4}] [expr {$by + 8.4}]
via via3 [expr {$bx + 70.0}] [expr {$by + 8.05}] [expr {$bx + 70.4}] [expr {$by + 8.45}]
rect m4 [expr {$bx + 69.55}] [expr {$by + 7.6}] [expr {$bx + 70.85}] [expr {$by + 8.9}]
via via4 [expr {$bx + 69.55}] [expr {$by + 7.6}] [expr {$bx + 70.85}] [expr {$by + 8.9}]
vline en 0.0 [expr {$by + 9.02}]
set xe [expr {$bx + 70.2}]
rect m5 [expr {min([lx en 0], $xe - 0.8)}] [expr {$by + 7.4}] [expr {max([lx en 1], $xe + 0.8)}] [expr {$by + 9.02}]
# ib_core: a via3 on its strip (third metal) and the vb line
via via3 [expr {$bx + 58.0}] [expr {$by + 12.0}] [expr {$bx + 58.4}] [expr {$by + 15.0}]
rect m4 [expr {$bx + 57.5}] [expr {$by + 11.8}] [expr {$bx + 58.8}] [expr {$by + 15.2}]
via via4 [expr {$bx + 57.5}] [expr {$by + 12.85}] [expr {$bx + 58.8}] [expr {$by + 14.15}]
vline vb [expr {$ycvb + 1.0}] [expr {$by + 15.0}]
# ib_cas: a via3 on its strip, then fourth metal down to XCVC's top plate in vcas_bias
via via3 [expr {$bx + 59.2}] [expr {$by + 20.5}] [expr {$bx + 59.6}] [expr {$by + 23.5}]
rect m4 [expr {$bx + 59.0}] [expr {$by + 20.3}] [expr {$bx + 62.0}] [expr {$by + 23.7}]
rect m4 [expr {$bx + 61.0}] [expr {$vy + 38.0}] [expr {$bx + 62.0}] [expr {$by + 23.7}]
label_net ib_cas m4 [expr {$bx + 61.0}] [expr {$by - 2.5}] [expr {$bx + 62.0}] [expr {$by - 1.5}]

# --- Supply filter: RF above bias_gm, CF at the top corners, the vdl bar along the top edge ---------
set yrf [expr {$by + 53.5}]
set p [sky130::sky130_fd_pr__res_generic_po_defaults]
dict set p w 24
dict set p l 10
dict set p guard 0
box values [expr {$xa - 12.0}]um ${yrf}um [expr {$xa - 12.0}]um ${yrf}um
magic::gencell sky130::sky130_fd_pr__res_generic_po XRF {*}$p
# its heads: first metal across the whole width, 2.0 um deep at each end
set yb1 [expr {$yrf + 0.1}]
set yb2 [expr {$yrf + 2.0}]
set yt1 [expr {$yrf + 12.3}]
set yt2 [expr {$yrf + 14.2}]
stack m1 m4 [expr {[lx vdd 0] + 0.2}] [expr {$yb1 + 0.2}] [expr {[lx vdd 1] - 0.2}] [expr {$yb2 - 0.2}]
rect m4 [expr {[lmid vdd] - 0.65}] [expr {($yb1 + $yb2) / 2 - 0.65}] [expr {[lmid vdd] + 0.65}] [expr {($yb1 + $yb2) / 2 + 0.65}]
via via4 [expr {[lmid vdd] - 0.65}] [expr {($yb1 + $yb2) / 2 - 0.65}] [expr {[lmid vdd] + 0.65}] [expr {($yb1 + $yb2) / 2 + 0.65}]
vline vdd 0.0 [expr {($yb1 + $yb2) / 2 + 0.77}]
foreach x [list [expr {$xa - 8.0}] [expr {$xa - 1.0}] [expr {$xa + 6.0}]] {
    stack m1 m4 $x [expr {$yt1 + 0.2}] [expr {$x + 2.0}] [expr {$yt2 - 0.2}]
    rect m4 $x [expr {($yt1 + $yt2) / 2 - 0.65}] [expr {$x + 2.0}] [expr {($yt1 + $yt2) / 2 + 0.65}]
    via via4 [expr {$x + 0.35}] [expr {($yt1 + $yt2) / 2 - 0.65}] [expr {$x + 1.65}] [expr {($yt1 + $yt2) / 2 + 0.65}]
}
rect m5 [expr {$xa - 8.2}] $yt1 [expr {$xa + 8.2}] $height
set ybar [expr {$height - 4.0}]
rect m5 0.0 $ybar $width $height
label_port vdl m5 0.0 $ybar 2.0 $height
label_port vdl m5 [expr {$width - 2.0}] $ybar $width $height

# CF: two MIMs a side stacked at the top corners, top plates up to the bar, bottom plates to vss
set c50 [expr {50 + 1.86}]
set xcf 4.0
set ycf1 210.0
set ycf2 262.0
set yvh [list [expr {$ybar - 4.6}] [expr {$ybar - 2.6}]]
foreach half {p n} {
    hmim $half XCF_${half}1 $xcf $ycf1 50
    hmim $half XCF_${half}2 $xcf $ycf2 50
    hrect $half m4 [expr {$xcf + 4.0}] [expr {$ycf1 + 49.0}] [expr {$xcf + 46.0}] [expr {$ycf2 + 1.0}]
    hrect $half m4 [expr {$xcf + 4.0}] [expr {$ycf2 + 49.0}] [expr {$xcf + 26.0}] [expr {$ybar - 1.0}]
    hrect $half m5 [expr {$xcf + 4.0}] [expr {$ycf2 + 51.0}] [expr {$xcf + 26.0}] $ybar
    hfield $half [expr {$xcf + 4.0}] [expr {$ycf2 + 51.0}] [expr {$xcf + 26.0}] [expr {$ybar - 1.0}]
    # bottom plates: third metal beyond the contact side, to the vss line's top
    set xe [expr {$xcf + $c50}]
    hrect $half m3 $xe $ycf1 [expr {$xe + 2.6}] [expr {$ycf2 + 50.4}]
    for {set yc [expr {$ycf1 + 2.0}]} {$yc <= $ycf2 + 48.4} {set yc [expr {$yc + 6.0}]} {
        hvia3 $half [expr {$xe + 0.5}] [expr {$xe + 2.1}] [expr {$yc - 0.5}] [expr {$yc + 0.5}]
        hrect $half m4 [expr {$xe + 0.3}] [expr {$yc - 0.65}] [expr {$xe + 2.3}] [expr {$yc + 0.65}]
        set a [mx $half [expr {$xe + 0.65}]]
        set b [mx $half [expr {$xe + 1.95}]]
        via via4 [expr {min($a, $b)}] [expr {$yc - 0.65}] [expr {max($a, $b)}] [expr {$yc + 0.65}]
    }
    hrect $half m5 [expr {$xe + 0.3}] $ycf1 [expr {$xe + 2.3}] [lindex $yvh 1]
    set net [expr {$half eq "p" ? "vss_l" : "vss_r"}]
    hrect $half m5 [expr {$xe + 0.3}] [lindex $yvh 0] [mx $half [lx $net [expr {$half eq "p" ? 1 : 0}]]] [lindex $yvh 1]
}
vline vss_l 0.0 [lindex $yvh 1]
vline vss_r 0.0 [lindex $yvh 1]
# the two vss lines joined under the channel's other lines, on fourth metal along the bottom edge,
# over a substrate tap
rect m4 [lx vss_l 0] 0.6 [lx vss_r 1] 2.6
foreach net {vss_l vss_r} {
    via via4 [expr {[lmid $net] - 0.65}] 0.95 [expr {[lmid $net] + 0.65}] 2.25
}
ptap [expr {[lx vss_l 0] + 0.5}] 1.0 [expr {[lx vss_r 1] - 0.5}] 2.2
for {set x [expr {[lx vss_l 0] + 1.0}]} {$x <= [lx vss_r 1] - 3.0} {set x [expr {$x + 4.0}]} {
    stack m1 m3 $x 1.25 [expr {$x + 2.0}] 1.95
    via via3 $x 1.25 [expr {$x + 2.0}] 1.95
}

# Substrate taps, so that the route's own extraction sees the substrate as vss as the blocks' rings
# make it: under both vss lines between the pad and Cvb, under the spurs at the sides and under the
# top corners' vss lines
foreach net {vss_l vss_r} {
    set x1 [expr {[lmid $net] - 1.0}]
    set x2 [expr {[lmid $net] + 1.0}]
    ptap $x1 98.5 $x2 102.5
    stack m1 m4 [expr {$x1 + 0.3}] 99.0 [expr {$x2 - 0.3}] 102.0
    via via4 [expr {[lmid $net] - 0.65}] 99.85 [expr {[lmid $net] + 0.65}] 101.15
}
foreach half {p n} {
    hptap $half 3.0 [expr {$cy - 2.2}] 25.0 [expr {$cy - 1.0}]
    for {set x 4.0} {$x <= 21.0} {set x [expr {$x + 4.0}]} {
        hstack $half m1 m5 $x [expr {$cy - 1.95}] [expr {$x + 2.0}] [expr {$cy - 1.25}]
    }
    hptap $half 62.0 [lindex $yvh 0] 88.0 [lindex $yvh 1]
    for {set x 63.0} {$x <= 84.0} {set x [expr {$x + 4.0}]} {
        hstack $half m1 m5 $x [expr {[lindex $yvh 0] + 0.6}] [expr {$x + 2.0}] [expr {[lindex $yvh 1] - 0.6}]
    }
}
label_port vss m5 [lx vss_l 0] 0.0 [lx vss_l 1] 2.0
label_port vss m5 [lx vss_r 0] 0.0 [lx vss_r 1] 2.0

# --- Output coupling: Cout beside the core's drains, bottom plates up to the rfout pins -------------
set xco 62.0
set yco 205.0
set c27 [expr {27.2 + 1.86}]
foreach half {p n} {
    hmim $half XCout_$half $xco $yco 27.2
    lassign $yl(d_$half) y1 y2
    hrect $half m4 [expr {$xco + 4.0}] [expr {$yco - 3.0}] [expr {$xco + 8.0}] [expr {$yco + 1.0}]
    hrect $half m5 [expr {$xco + 4.0}] $y1 [expr {$xco + 8.0}] [expr {$yco - 0.8}]
    hfield $half [expr {$xco + 4.0}] [expr {$yco - 3.0}] [expr {$xco + 8.0}] [expr {$yco - 0.6}]
    set xe [expr {$xco + $c27}]
    hrect $half m3 $xe $yco [expr {$xe + 2.6}] [expr {$yco + 27.6}]
    hvia3 $half [expr {$xe + 0.5}] [expr {$xe + 2.1}] [expr {$yco + 0.5}] [expr {$yco + 27.1}]
    hrect $half m4 [expr {$xe + 0.3}] [expr {$yco + 0.4}] [expr {$xe + 2.3}] $height
    hlabel $half rfout_$half m4 [expr {$xe + 0.3}] [expr {$height - 2.0}] [expr {$xe + 2.3}] $height
}

# Bottom-edge pins of the supply and controls
label_port vdd m5 [lx vdd 0] 0.0 [lx vdd 1] 2.0
label_port en m5 [lx en 0] 0.0 [lx en 1] 2.0
label_port hg m5 [lx hg 0] 0.0 [lx hg 1] 2.0

# --- The macro: the route and the blocks, the pins labelled again in the top cell ------------------
cellname create verlna_macro
load verlna_macro
box values 0 0 0 0
getcell verlna_route child 0 0 parent 0 0
identify xroute
select clear
place in_pad xpad $px $py
select cell xpad
upsidedown
select clear
place lna_core xcore $cx $cy
place vcas_bias xcas $vx $vy
place bias_gm xbias $bx $by
foreach pin $pins {
    lassign $pin name layer x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}

# Write the GDS and the LEF
puts "verlna_macro: [format %.2f $width] x [format %.2f $height] um"
gds write build/layout/verlna_macro.gds
lef write build/layout/verlna_macro.lef -hide
quit -noprompt
