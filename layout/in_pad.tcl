# in_pad layout

# Place the cell
file mkdir build/layout
cellname create in_pad
load in_pad
box values 0 0 0 0

# Paint and label
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Draw a cut area and its two metals, the metals 0.06 um beyond the cut area
proc via {type x1 y1 x2 y2} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    foreach metal $metals {
        rect $metal [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# Stack vias from first to fourth metal over one cut area
proc stack {x1 y1 x2 y2} {
    foreach type {via1 via2 via3} {
        via $type $x1 $y1 $x2 $y2
    }
}

# Halves: the p half is drawn in its own coordinates, the n half is its mirror image about the axis
set half p
proc mx {x} {
    global half axis
    if {$half eq "p"} { return $x }
    expr {2 * $axis - $x}
}
proc hrect {layer x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc hvia {type x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    via $type [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc hstack {x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    stack [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc hlabel {name layer x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    label_port $name $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc hnet {name layer x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    box values [expr {min($a, $b)}]um ${y1}um [expr {max($a, $b)}]um ${y2}um
    label $name c $layer
}

# Draw one device from the kit's generator with its lower left corner at x y (mirrored in the n half)
proc device {gen name x y params} {
    global half
    set p [sky130::${gen}_defaults]
    dict set p guard 0
    foreach {key value} $params {
        dict set p $key $value
    }
    # The n half's copy is drawn away from the p half's (Magic places no cell on its own copy),
    # then flipped and moved into place
    set x0 [expr {$half eq "n" ? $x + 1000 : $x}]
    box values ${x0}um ${y}um ${x0}um ${y}um
    magic::gencell sky130::$gen $name {*}$p
    if {$half eq "n"} {
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set width [expr {($x2 - $x1) / 200.0}]
        sideways
        lassign [box values] x1 y1 x2 y2
        set target [expr {[mx $x] - $width}]
        set dx [expr {round($target * 200) - $x1}]
        set dy [expr {round($y * 200) - $y1}]
        if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]i }
        if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]i }
        select clear
    }
}

# Generator geometry of the 5 um fingers (um from the device's corner): 0.48 um finger pitch,
# strips of first metal 0.23 um wide from y 0.44 to 5.44, gate heads at y 0.05-0.28 (even
# fingers) and 5.60-5.83 (odd fingers).
proc width {nf} { expr {0.29 + 0.48 * $nf} }
proc strip {x i} { expr {$x + 0.145 + 0.48 * $i} }

# Strap every other strip (first index i0) to second metal between y1 and y2
proc strap {x y nf i0 y1 y2} {
    for {set i $i0} {$i <= $nf} {incr i 2} {
        set c [strip $x $i]
        hrect m1 [expr {$c - 0.14}] [expr {$y + $y1 - 0.1}] [expr {$c + 0.14}] [expr {$y + $y2 + 0.1}]
        hvia via1 [expr {$c - 0.13}] [expr {$y + $y1 + 0.1}] [expr {$c + 0.13}] [expr {$y + $y2 - 0.1}]
    }
    hrect m2 [expr {$x + 0.015}] [expr {$y + $y1}] [expr {$x + [width $nf] - 0.015}] [expr {$y + $y2}]
}

# Tie the gate fingers in poly and first metal at both ends, and join the two bars with a
# first metal strap beyond the last finger. The generator contacts each finger at one end only.
proc gate_bars {x y nf} {
    set w [width $nf]
    set x1 [expr {$x + 0.31}]
    set x2 [expr {$x + 0.46 + 0.48 * ($nf - 1)}]
    hrect poly $x1 [expr {$y + 5.57}] $x2 [expr {$y + 5.88}]
    hrect poly $x1 [expr {$y + 0.0}] $x2 [expr {$y + 0.31}]
    hrect m1 [expr {$x + 0.2}] [expr {$y + 5.60}] [expr {$x + $w + 0.61}] [expr {$y + 5.95}]
    hrect m1 [expr {$x + 0.2}] [expr {$y - 0.07}] [expr {$x + $w + 0.61}] [expr {$y + 0.28}]
    hrect m1 [expr {$x + $w + 0.21}] [expr {$y - 0.07}] [expr {$x + $w + 0.61}] [expr {$y + 5.95}]
}

# Raise a strapped band to third and fourth metal over the device's width
proc band_up {x y nf y1 y2} {
    set x1 [expr {$x + 0.2}]
    set x2 [expr {$x + [width $nf] - 0.2}]
    hrect m3 $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
    hvia via2 [expr {$x1 + 0.1}] [expr {$y + $y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y + $y2 - 0.1}]
    hvia via3 [expr {$x1 + 0.1}] [expr {$y + $y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y + $y2 - 0.1}]
    hrect m4 $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
}

# Draw a tap ring of width w (diffusion and its contact type) with local interconnect and first metal
proc ring {diff contact x1 y1 x2 y2 w} {
    set inset [expr {($w - 0.3) / 2}]
    foreach {layer d} [list $diff 0 li 0 m1 0 $contact $inset mcon $inset] {
        set a [expr {$x1 + $d}]
        set b [expr {$y1 + $d}]
        set c [expr {$x2 - $d}]
        set e [expr {$y2 - $d}]
        set t [expr {$w - 2 * $d}]
        hrect $layer $a $b $c [expr {$b + $t}]
        hrect $layer $a [expr {$e - $t}] $c $e
        hrect $layer $a $b [expr {$a + $t}] $e
        hrect $layer [expr {$c - $t}] $b $c $e
    }
}

# Join a snake resistor's end (li only from the generator) to first metal
proc pad {x y1 y2} {
    hrect m1 $x $y1 [expr {$x + 0.69}] $y2
    hrect mcon [expr {$x + 0.2}] [expr {$y1 + 0.2}] [expr {$x + 0.49}] [expr {$y2 - 0.2}]
}

# Run a second metal riser on a resistor leg from its pad to a third metal track
proc riser {x ypad track} {
    lassign $track t1 t2
    set c [expr {$x + 0.345}]
    set lo [expr {min($ypad, $t1)}]
    set hi [expr {max($ypad, $t2)}]
    hrect m2 [expr {$c - 0.2}] [expr {$lo - 0.2}] [expr {$c + 0.2}] [expr {$hi + 0.2}]
    hvia via1 [expr {$c - 0.13}] [expr {$ypad - 0.13}] [expr {$c + 0.13}] [expr {$ypad + 0.13}]
    hvia via2 [expr {$c - 0.14}] [expr {$t1 + 0.06}] [expr {$c + 0.14}] [expr {$t2 - 0.06}]
}

# Snake resistors (res_high_po, 0.69 um): odd leg counts put one end at the bottom of the first leg
# and the other at the top of the last. Magic extracts nx legs of l plus a bend term that depends on
# nx (+0.36 um at 5 legs, +0.50 at 11, -1.32 at 13), so each leg length is set from a trial
# extraction to give the schematic's length.
proc snake {name x y nx l} {
    device sky130_fd_pr__res_high_po_0p69 $name $x $y [list l $l nx $nx snake 1]
    set w [expr {1.17 * $nx - 0.48}]
    set h [expr {$l + 5.36}]
    pad $x $y [expr {$y + 2.16}]
    pad [expr {$x + $w - 0.69}] [expr {$y + $h - 2.16}] [expr {$y + $h}]
    return [list $x [expr {$y + 1.08}] [expr {$x + $w - 0.69}] [expr {$y + $h - 1.08}] $w]
}

# Floor plan (um): the vss ring, then from the left edge to the axis the bypass in its wells,
# the arm resistors, the shunt arm, the feeds; the buffers and the divider on the axis
set height 18.65
set ybot 1.4
set xd 4.1
set yd 6.45
set nbp 80
set nsh 20
set wbp [width $nbp]
set wsh [width $nsh]
set xr1 47.2
set yr1a 9.7
set xsh 55.1
set ysh 9.7
set xr2 [expr {$xsh + ($wsh - 6.0) / 2}]
set xbank 66.6
set gap 0.48

# Leg counts and lengths of the feeds: 40, 100 and 120 um extracted (20, 50, 60 kohm)
set feed20 {5 7.93}
set feed50 {11 9.045}
set feed60 {13 9.33}
proc snake_width {spec} { expr {1.17 * [lindex $spec 0] - 0.48} }
proc snake_y {spec} {
    global ybot height
    set h [expr {[lindex $spec 1] + 5.36}]
    expr {round(100 * ($ybot + ($height - 1.4 - $ybot - $h) / 2)) / 100.0}
}

set xrgs $xbank
set xrgb [expr {$xrgs + [snake_width $feed20] + $gap}]
set xrd [expr {$xrgb + [snake_width $feed20] + $gap}]
set xrw [expr {$xrd + [snake_width $feed20] + $gap}]
set xbank_end [expr {$xrw + [snake_width $feed50]}]
set xrt [expr {$xbank_end + 1.5}]
set axis [expr {$xrt + [snake_width $feed60] + 1.0}]
set width [expr {2 * $axis}]

# Third metal tracks across the middle (centre, 0.4 um wide), and the vpad track at the top
foreach net {dnw pw gbp m gsh hg_i hgb} k {0 1 2 3 4 5 6} {
    set c [expr {6.9 + 0.75 * $k}]
    set track($net) [list [expr {$c - 0.2}] [expr {$c + 0.2}]]
}
set track(vtop) $track(gbp)
set track(vpad) {16.2 17.0}

# Bypass wells (um from the bypass's corner): tap ring, n-well ring and deep n-well
set pw_in {-0.45 -0.52 39.75 6.40}
set ptap_w 0.6
set nw_in {-1.35 -1.42 40.65 7.30}
set nw_w 1.43
set ntap_w 0.6

# Draw both halves
foreach half {p n} {
    set h $half

    # Bypass: out on the even strips (lower band), in on the odd strips (upper band)
    device sky130_fd_pr__nfet_01v8_lvt MBP_$h $xd $yd [list w 5 l 0.15 nf $nbp topc 1 botc 1]
    strap $xd $yd $nbp 0 0.55 2.75
    strap $xd $yd $nbp 1 3.15 5.35
    band_up $xd $yd $nbp 0.55 2.75
    band_up $xd $yd $nbp 3.15 5.35
    gate_bars $xd $yd $nbp

    # Bypass p-well: tap ring pw_x
    lassign $pw_in a b c d
    ring psd psc [expr {$xd + $a - $ptap_w}] [expr {$yd + $b - $ptap_w}] [expr {$xd + $c + $ptap_w}] [expr {$yd + $d + $ptap_w}] $ptap_w

    # Deep n-well, its n-well ring and ties (dnw)
    lassign $nw_in a b c d
    set nx1 [expr {$xd + $a - $nw_w}]
    set ny1 [expr {$yd + $b - $nw_w}]
    set nx2 [expr {$xd + $c + $nw_w}]
    set ny2 [expr {$yd + $d + $nw_w}]
    hrect dnwell [expr {$nx1 + 0.4}] [expr {$ny1 + 0.4}] [expr {$nx2 - 0.4}] [expr {$ny2 - 0.4}]
    foreach {x1 y1 x2 y2} [list $nx1 $ny1 $nx2 [expr {$yd + $b}] $nx1 [expr {$yd + $d}] $nx2 $ny2 \
            $nx1 $ny1 [expr {$xd + $a}] $ny2 [expr {$xd + $c}] $ny1 $nx2 $ny2] {
        hrect nwell $x1 $y1 $x2 $y2
    }
    set t [expr {$nw_w / 2 - $ntap_w / 2}]
    ring nsd nsc [expr {$nx1 + $t}] [expr {$ny1 + $t}] [expr {$nx2 - $t}] [expr {$ny2 - $t}] $ntap_w

    # Leads: in up to the in strip, out down to the out strip, both across to the arm resistors
    set xl1 [expr {$xd + 0.2}]
    set xl2 [expr {$xd + $wbp - 0.2}]
    hrect m4 $xl1 [expr {$yd + 3.15}] $xl2 17.2
    hrect m4 $xl1 15.3 [expr {$xr1 + 5.9}] 17.2
    hrect m4 $xl1 1.45 $xl2 [expr {$yd + 2.75}]
    hrect m4 $xl1 1.45 [expr {$xr1 + 5.9}] 3.45

    # Arm resistors: R1B (m to out) under R1A (in to m), m between them
    device sky130_fd_pr__res_generic_po R1B_$h $xr1 $ybot {w 6 l 3.25}
    device sky130_fd_pr__res_generic_po R1A_$h $xr1 $yr1a {w 6 l 3.25}
    hstack [expr {$xr1 + 0.2}] [expr {$yr1a + 5.65}] [expr {$xr1 + 5.8}] [expr {$yr1a + 7.3}]
    hstack [expr {$xr1 + 0.2}] [expr {$ybot + 0.2}] [expr {$xr1 + 5.8}] [expr {$ybot + 1.9}]
    hrect m1 [expr {$xr1 + 0.02}] [expr {$ybot + 7.3}] [expr {$xr1 + 5.98}] [expr {$yr1a + 0.25}]

    # Shunt arm: R2 (m to k) under the shunt switch (k on the odd strips, vpad on the even strips)
    device sky130_fd_pr__res_generic_po R2_$h $xr2 $ybot {w 6 l 3.1}
    device sky130_fd_pr__nfet_01v8_lvt MSH_$h $xsh $ysh [list w 5 l 0.15 nf $nsh topc 1 botc 1]
    strap $xsh $ysh $nsh 1 0.55 2.75
    strap $xsh $ysh $nsh 0 3.15 5.35
    gate_bars $xsh $ysh $nsh

    # k: R2's top end up to the lower band
    set r2top [expr {$ybot + 7.25}]
    hrect m2 [expr {$xr2 + 3.0}] [expr {$r2top - 1.9}] [expr {$xr2 + 5.8}] [expr {$ysh + 1.5}]
    hvia via1 [expr {$xr2 + 3.1}] [expr {$r2top - 1.8}] [expr {$xr2 + 5.7}] [expr {$r2top - 0.2}]

    # vpad: the upper band up to the vpad metal
    hrect m3 [expr {$xsh + 0.2}] [expr {$ysh + 3.15}] [expr {$xsh + $wsh - 0.2}] [lindex $track(vpad) 1]
    hvia via2 [expr {$xsh + 0.3}] [expr {$ysh + 3.25}] [expr {$xsh + $wsh - 0.3}] [expr {$ysh + 5.25}]

    # Feeds, each end on its riser to a track
    set r [snake RGS_$h $xrgs [snake_y $feed20] {*}$feed20]
    riser [lindex $r 0] [lindex $r 1] $track(gsh)
    riser [lindex $r 2] [lindex $r 3] $track(hgb)
    set r [snake RGB_$h $xrgb [snake_y $feed20] {*}$feed20]
    riser [lindex $r 0] [lindex $r 1] $track(gbp)
    riser [lindex $r 2] [lindex $r 3] $track(hg_i)
    set r [snake RD_$h $xrd [snake_y $feed20] {*}$feed20]
    riser [lindex $r 0] [lindex $r 1] $track(m)
    riser [lindex $r 2] [lindex $r 3] $track(vpad)
    set r [snake RW_$h $xrw [snake_y $feed50] {*}$feed50]
    riser [lindex $r 0] [lindex $r 1] $track(pw)
    riser [lindex $r 2] [lindex $r 3] $track(vpad)

    # Tracks of this half: gbp from the bypass's gate strap
    set xs [expr {$xd + $wbp + 0.21}]
    lassign $track(gbp) t1 t2
    hvia via1 [expr {$xs + 0.07}] [expr {$t1 + 0.06}] [expr {$xs + 0.33}] [expr {$t2 - 0.06}]
    hvia via2 [expr {$xs + 0.06}] [expr {$t1 + 0.06}] [expr {$xs + 0.34}] [expr {$t2 - 0.06}]
    hrect m3 $xs $t1 [expr {$xrgb + 0.545}] $t2

    # pw from the tap ring's inner side
    set xp [expr {$xd + [lindex $pw_in 2] + 0.15}]
    lassign $track(pw) t1 t2
    hvia via1 $xp [expr {$t1 + 0.07}] [expr {$xp + 0.3}] [expr {$t2 - 0.07}]
    hvia via2 $xp [expr {$t1 + 0.06}] [expr {$xp + 0.3}] [expr {$t2 - 0.06}]
    hrect m3 [expr {$xp - 0.06}] $t1 [expr {$xrw + 0.545}] $t2

    # dnw from the tie ring
    set xn [expr {$xd + [lindex $nw_in 2] + $t + 0.15}]
    lassign $track(dnw) t1 t2
    hvia via1 $xn [expr {$t1 + 0.07}] [expr {$xn + 0.3}] [expr {$t2 - 0.07}]
    hvia via2 $xn [expr {$t1 + 0.06}] [expr {$xn + 0.3}] [expr {$t2 - 0.06}]

    # m from the arm resistors' junction and R2's lower end
    lassign $track(m) t1 t2
    set xm [expr {$xr1 + 2.7}]
    hvia via1 $xm [expr {$t1 + 0.07}] [expr {$xm + 0.6}] [expr {$t2 - 0.07}]
    hvia via2 $xm [expr {$t1 + 0.06}] [expr {$xm + 0.6}] [expr {$t2 - 0.06}]
    set xm2 [expr {$xr2 + 0.3}]
    hrect m2 $xm2 [expr {$ybot + 0.3}] [expr {$xm2 + 0.5}] $t2
    hvia via1 [expr {$xm2 + 0.12}] [expr {$ybot + 0.4}] [expr {$xm2 + 0.38}] [expr {$ybot + 1.8}]
    hvia via2 [expr {$xm2 + 0.11}] [expr {$t1 + 0.06}] [expr {$xm2 + 0.39}] [expr {$t2 - 0.06}]
    hrect m3 $xm $t1 [expr {$xrd + 0.545}] $t2

    # gsh from the shunt switch's gate strap
    set xs [expr {$xsh + $wsh + 0.21}]
    lassign $track(gsh) t1 t2
    hvia via1 [expr {$xs + 0.07}] [expr {$t1 + 0.06}] [expr {$xs + 0.33}] [expr {$t2 - 0.06}]
    hvia via2 [expr {$xs + 0.06}] [expr {$t1 + 0.06}] [expr {$xs + 0.34}] [expr {$t2 - 0.06}]
    hrect m3 $xs $t1 [expr {$xrgs + 0.545}] $t2

    # Ports of this half
    hlabel in_$h m4 [expr {$xd + 15}] 15.3 [expr {$xd + 24}] 17.2
    hlabel out_$h m4 [expr {$xd + 15}] 1.45 [expr {$xd + 24}] 3.45
    hlabel pw_$h m1 [expr {$xd + [lindex $pw_in 0] - $ptap_w}] [expr {$yd + 2.5}] [expr {$xd + [lindex $pw_in 0]}] [expr {$yd + 3.5}]

    # Inner nets of this half, so that the flat extraction keeps the schematic's names
    foreach {net x} [list gbp $xrgb m $xrd gsh $xrgs] {
        lassign $track($net) t1 t2
        hnet ${net}_$h m3 [expr {$x - 0.6}] $t1 [expr {$x + 0.4}] $t2
    }
    hnet k_$h m2 [expr {$xr2 + 3.2}] [expr {$r2top - 1.7}] [expr {$xr2 + 5.6}] [expr {$r2top - 0.3}]
}
set half p

# Tracks across the axis
foreach {net x1} [list dnw [expr {$xd + [lindex $nw_in 2] + 0.415 + 0.15}] hgb [expr {$xrgs + 4.685 + 0.145}] \
        hg_i [expr {$xrgb + 4.685 + 0.145}]] {
    lassign $track($net) t1 t2
    rect m3 [expr {$x1 - 0.06}] $t1 [expr {$width - $x1 + 0.06}] $t2
}
lassign $track(vpad) t1 t2
rect m3 [expr {$xsh + 0.2}] $t1 [expr {$width - $xsh - 0.2}] $t2

# Divider: XRT from vtop to vpad left of the axis, XRB from vpad to vss right of it
set r [snake RT $xrt [snake_y $feed60] {*}$feed60]
riser [lindex $r 0] [lindex $r 1] $track(vtop)
riser [lindex $r 2] [lindex $r 3] $track(vpad)
set xrt0 [lindex $r 0]
set xrb [expr {$axis + 10.0}]
set r [snake RB $xrb [snake_y $feed20] {*}$feed20]
riser [lindex $r 2] [lindex $r 3] $track(vpad)
rect m1 $xrb 0.4 [expr {$xrb + 0.69}] [expr {[lindex $r 1] + 1.0}]

# Buffers: three inverters (n under p, gates joined between them) and the header XMEH
set yn 1.4
set yp [expr {$yn + 2.0}]
set xc0 [expr {$axis + 1.6}]
set pitch 1.8
foreach name {H1 H2 E1} k {0 1 2} {
    set x [expr {$xc0 + $pitch * $k}]
    set xc($name) $x
    device sky130_fd_pr__nfet_01v8 M${name}N $x $yn {w 0.42 l 0.15 nf 1 topc 1 botc 0}
    device sky130_fd_pr__pfet_01v8 M${name}P [expr {$x - 0.18}] $yp {w 0.84 l 0.15 nf 1 topc 0 botc 1}

    # Gate, output and supplies
    rect m1 [expr {$x + 0.22}] [expr {$yn + 0.71}] [expr {$x + 0.51}] [expr {$yp + 0.295}]
    rect m1 [expr {$x + 0.47}] [expr {$yn + 0.13}] [expr {$x + 1.05}] [expr {$yn + 0.55}]
    rect m1 [expr {$x + 0.75}] [expr {$yn + 0.13}] [expr {$x + 1.05}] [expr {$yp + 1.34}]
    rect m1 [expr {$x + 0.47}] [expr {$yp + 0.5}] [expr {$x + 1.05}] [expr {$yp + 1.34}]
    rect m1 [expr {$x + 0.03}] 0.4 [expr {$x + 0.26}] [expr {$yn + 0.55}]
    rect m1 [expr {$x + 0.03}] [expr {$yp + 0.5}] [expr {$x + 0.26}] [expr {$yp + 3.3}]
    via via1 [expr {$x + 0.235}] [expr {$yn + 1.2}] [expr {$x + 0.495}] [expr {$yn + 1.46}]
}
set xmeh [expr {$xc0 + $pitch * 3 - 0.18}]
device sky130_fd_pr__pfet_01v8 MEH $xmeh $yp {w 2 l 0.15 nf 1 topc 0 botc 1}
rect m1 [expr {$xmeh + 0.21}] [expr {$yp + 0.5}] [expr {$xmeh + 0.44}] [expr {$yp + 3.3}]

# hg and en in on second metal from below
foreach {net name} {hg H1 en E1} {
    set x $xc($name)
    rect m2 [expr {$x + 0.175}] 0.9 [expr {$x + 0.555}] [expr {$yn + 1.52}]
    label_port $net m2 [expr {$x + 0.175}] 0.9 [expr {$x + 0.555}] 1.3
}

# hgb to H2's gate and up to its track, hg_i up to its track
set x $xc(H1)
via via1 [expr {$x + 0.77}] [expr {$yn + 1.2}] [expr {$x + 1.03}] [expr {$yn + 1.46}]
rect m2 [expr {$x + 0.71}] [expr {$yn + 1.14}] [expr {$xc(H2) + 0.555}] [expr {$yn + 1.52}]
foreach {net name} {hgb H1 hg_i H2} {
    set x $xc($name)
    lassign $track($net) t1 t2
    via via1 [expr {$x + 0.77}] [expr {$yp + 0.9}] [expr {$x + 1.03}] [expr {$yp + 1.16}]
    rect m2 [expr {$x + 0.71}] [expr {$yp + 0.84}] [expr {$x + 1.09}] $t2
    via via2 [expr {$x + 0.76}] [expr {$t1 + 0.06}] [expr {$x + 1.04}] [expr {$t2 - 0.06}]
}

# enb to the header's gate
set x $xc(E1)
rect m1 [expr {$x + 0.75}] [expr {$yp + 0.065}] [expr {$xmeh + 0.69}] [expr {$yp + 0.295}]

# vtop from the header's drain to XRT
lassign $track(vtop) t1 t2
rect m1 [expr {$xmeh + 0.625}] [expr {$yp + 1.1}] [expr {$xmeh + 0.905}] [expr {$yp + 2.4}]
rect via1 [expr {$xmeh + 0.635}] [expr {$yp + 1.2}] [expr {$xmeh + 0.895}] [expr {$yp + 2.3}]
rect m2 [expr {$xmeh + 0.625}] [expr {$yp + 1.14}] [expr {$xmeh + 0.955}] $t2
via via2 [expr {$xmeh + 0.625}] [expr {$t1 + 0.06}] [expr {$xmeh + 0.905}] [expr {$t2 - 0.06}]
rect m3 [expr {$xrt0 + 0.145}] $t1 [expr {$xmeh + 0.955}] $t2

# vdd: n-well over the p devices with its tie strip
set xw1 [expr {$xc0 - 0.18 - 0.4}]
set xw2 [expr {$xmeh + 1.09 + 0.4}]
rect nwell $xw1 $yp $xw2 [expr {$yp + 4.1}]
rect nsd [expr {$xw1 + 0.3}] [expr {$yp + 3.2}] [expr {$xw2 - 0.3}] [expr {$yp + 3.7}]
rect li [expr {$xw1 + 0.3}] [expr {$yp + 3.2}] [expr {$xw2 - 0.3}] [expr {$yp + 3.7}]
rect nsc [expr {$xw1 + 0.4}] [expr {$yp + 3.3}] [expr {$xw2 - 0.4}] [expr {$yp + 3.6}]
rect mcon [expr {$xw1 + 0.4}] [expr {$yp + 3.3}] [expr {$xw2 - 0.4}] [expr {$yp + 3.6}]
rect m1 [expr {$xw1 + 0.3}] [expr {$yp + 3.2}] [expr {$xw2 - 0.3}] [expr {$yp + 3.7}]
label_port vdd m1 [expr {$xw1 + 0.3}] [expr {$yp + 3.2}] [expr {$xw2 - 0.3}] [expr {$yp + 3.7}]

# Draw the ptap ring (vss)
ring psd psc 0 0 $width $height 0.8

# Label the shared ports
label_port vss m1 [expr {$axis - 1.0}] 0 [expr {$axis + 1.0}] 0.8
lassign $track(dnw) t1 t2
label_port dnw m3 [expr {$axis - 1.0}] $t1 [expr {$axis + 1.0}] $t2
lassign $track(vpad) t1 t2
label_port vpad m3 [expr {$axis - 1.0}] $t1 [expr {$axis + 1.0}] $t2


# Label the shared inner nets
foreach net {hgb hg_i} {
    lassign $track($net) t1 t2
    box values [expr {$axis - 0.5}]um ${t1}um [expr {$axis + 0.5}]um ${t2}um
    label $net c m3
}
lassign $track(vtop) t1 t2
box values [expr {$xmeh + 0.2}]um ${t1}um [expr {$xmeh + 0.9}]um ${t2}um
label vtop c m3
box values [expr {$xmeh + 0.3}]um [expr {$yp + 0.065}]um [expr {$xmeh + 0.6}]um [expr {$yp + 0.295}]um
label enb c m1

# Write the GDS
puts "in_pad: [format %.2f $width] x [format %.2f $height] um"
gds write build/layout/in_pad.gds
quit -noprompt
