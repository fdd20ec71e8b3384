# lna_core layout

# Place the cell
file mkdir build/layout
cellname create lna_core
load lna_core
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

# Draw a cut array and its two metals, the metals 0.06 um beyond the cut area
proc via {type x1 y1 x2 y2} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    foreach metal $metals {
        rect $metal [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# Place one nfet_01v8 (5 um fingers, L 0.15) with its lower left corner at x y
proc device {name x y nf} {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w 5
    dict set p l 0.15
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 1
    dict set p botc 1
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$p
}

# Generator geometry (um from the device's corner): 0.48 um finger pitch, strips of
# first metal 0.23 um wide from y 0.44 to 5.44, gate heads on first metal at y 0.05-0.28
# (even fingers) and 5.60-5.83 (odd fingers).
proc width {nf} { expr {0.29 + 0.48 * $nf} }
proc strip {x i} { expr {$x + 0.145 + 0.48 * $i} }

# Strap every other strip (first index i0) to second metal between y1 and y2
proc strap {x y nf i0 y1 y2} {
    for {set i $i0} {$i <= $nf} {incr i 2} {
        set c [strip $x $i]
        rect m1 [expr {$c - 0.14}] [expr {$y + $y1 - 0.1}] [expr {$c + 0.14}] [expr {$y + $y2 + 0.1}]
        via via1 [expr {$c - 0.13}] [expr {$y + $y1 + 0.1}] [expr {$c + 0.13}] [expr {$y + $y2 - 0.1}]
    }
    rect m2 [expr {$x + 0.015}] [expr {$y + $y1}] [expr {$x + [width $nf] - 0.015}] [expr {$y + $y2}]
}

# Tie the gate fingers together in poly and first metal at the top, or at the bottom
# too. The generator contacts each finger at one end only (alternately top and bottom
# below L 0.26 um), so the bars give every finger a contact at both ends.
proc gate_bar {x y nf side} {
    set x1 [expr {$x + 0.31}]
    set x2 [expr {$x + 0.46 + 0.48 * ($nf - 1)}]
    if {$side eq "top"} {
        rect poly $x1 [expr {$y + 5.57}] $x2 [expr {$y + 5.88}]
        rect m1 [expr {$x + 0.2}] [expr {$y + 5.60}] [expr {$x + [width $nf] - 0.2}] [expr {$y + 5.95}]
    } else {
        rect poly $x1 [expr {$y + 0.0}] $x2 [expr {$y + 0.31}]
        rect m1 [expr {$x + 0.2}] [expr {$y - 0.07}] [expr {$x + [width $nf] - 0.2}] [expr {$y + 0.28}]
    }
}

# Drop first metal stubs from a gate bar to a second metal track, three a device
proc gate_stubs {x y nf side track} {
    lassign $track t1 t2
    set w [width $nf]
    foreach f {0.2 0.5 0.8} {
        set c [expr {$x + $f * $w}]
        if {$side eq "top"} {
            rect m1 [expr {$c - 0.2}] [expr {$y + 5.9}] [expr {$c + 0.2}] $t2
        } else {
            rect m1 [expr {$c - 0.2}] $t1 [expr {$c + 0.2}] [expr {$y - 0.05}]
        }
        set m [expr {($t1 + $t2) / 2}]
        via via1 [expr {$c - 0.13}] [expr {$m - 0.13}] [expr {$c + 0.13}] [expr {$m + 0.13}]
    }
}

# Stack via2 and via3 from a second metal strap to a fourth metal bus (y1 y2)
proc stack {x1 x2 y1 y2} {
    rect m3 $x1 $y1 $x2 $y2
    via via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    via via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Short a one-finger dummy on first metal and tie it to the ring
proc dummy {name x y xring} {
    device $name $x $y 1
    rect m1 $x [expr {$y + 0.05}] [expr {$x + 0.73}] [expr {$y + 5.83}]
    if {$xring < $x} {
        rect m1 $xring [expr {$y + 2.5}] $x [expr {$y + 3.3}]
    } else {
        rect m1 [expr {$x + 0.73}] [expr {$y + 2.5}] $xring [expr {$y + 3.3}]
    }
}

# Floor plan: from the left, the ring, the g links at 1.4 and 2.4, the dummy at 3.5, units from x0
set gap 0.5
set w1 [width 10]
set w2 [width 5]
set wr [width 2]
set wb [width 8]
set wc [expr {3 * $wr + 2 * $gap}]
set y1 2.7
set y2 [expr {$y1 + 8.2}]
set x0 4.83
set halves {p n p n p n n p n p n p}
set xs {}
set x $x0
foreach h $halves {
    lappend xs $x
    set x [expr {$x + $w1 + $gap}]
    if {[llength $xs] == 6} {
        set xc [expr {$x + $wc / 2}]
        set x [expr {$x + $wc + $gap}]
    }
}
set xend [expr {$x - $gap}]
set width [expr {$xend + $x0}]
set height [expr {$y2 + 8.85}]

# Fourth metal buses (um above the row), s and x over M1, d over M2
set bus(s_p) {0.55 1.8}
set bus(s_n) {2.1 3.35}
set bus(x_p) {3.65 4.35}
set bus(x_n) {4.65 5.35}
set bus(d_p) {2.15 3.45}
set bus(d_n) {3.8 5.1}

# Gate tracks: g below M1 and between the rows, cg above M2
set track(g_n,low) [list [expr {$y1 - 0.8}] [expr {$y1 - 0.3}]]
set track(g_p,low) [list [expr {$y1 - 1.6}] [expr {$y1 - 1.1}]]
set track(g_p,mid) [list [expr {$y1 + 6.45}] [expr {$y1 + 6.95}]]
set track(g_n,mid) [list [expr {$y1 + 7.25}] [expr {$y1 + 7.75}]]
set track(cg_p) [list [expr {$y2 + 6.45}] [expr {$y2 + 6.95}]]
set track(cg_n) [list [expr {$y2 + 7.25}] [expr {$y2 + 7.75}]]

# Draw the halves' columns: M1 unit (nf 10) under an M2 unit (nf 5)
set k 0
foreach h $halves x $xs {
    incr k
    set c [expr {$x + $w1 / 2}]
    set xm [expr {$c - $w2 / 2}]
    device M1${h}_$k $x $y1 10
    device M2${h}_$k $xm $y2 5

    # Strap M1: s on even strips, x on odd strips
    strap $x $y1 10 0 0.55 3.45
    strap $x $y1 10 1 3.65 5.35
    stack [expr {$x + 0.2}] [expr {$x + $w1 - 0.2}] {*}[lmap v $bus(s_$h) {expr {$y1 + $v}}]

    # Gate M1 at both ends
    gate_bar $x $y1 10 top
    gate_bar $x $y1 10 bottom
    gate_stubs $x $y1 10 top $track(g_$h,mid)
    gate_stubs $x $y1 10 bottom $track(g_$h,low)

    # Strap M2: x on even strips, d on odd strips
    strap $xm $y2 5 0 0.55 1.85
    strap $xm $y2 5 1 2.15 5.10
    stack [expr {$xm + 0.1}] [expr {$xm + $w2 - 0.1}] {*}[lmap v $bus(d_$h) {expr {$y2 + $v}}]
    gate_bar $xm $y2 5 top
    gate_bar $xm $y2 5 bottom
    gate_stubs $xm $y2 5 top $track(cg_$h)

    # Join M1's drains to M2's sources and to the x bus
    rect m3 [expr {$c - 0.75}] [expr {$y1 + 3.7}] [expr {$c + 0.75}] [expr {$y2 + 1.85}]
    via via2 [expr {$c - 0.65}] [expr {$y1 + 3.8}] [expr {$c + 0.65}] [expr {$y1 + 5.25}]
    via via2 [expr {$c - 0.65}] [expr {$y2 + 0.65}] [expr {$c + 0.65}] [expr {$y2 + 1.75}]
    lassign $bus(x_$h) b1 b2
    via via3 [expr {$c - 0.65}] [expr {$y1 + $b1 + 0.15}] [expr {$c + 0.65}] [expr {$y1 + $b2 - 0.1}]
}

# Draw the mirror: Mb under Mrp, Ms and Mrn
set xb [expr {$xc - $wb / 2}]
device Mb $xb $y1 8
strap $xb $y1 8 0 0.55 3.45
strap $xb $y1 8 1 3.65 5.35
gate_bar $xb $y1 8 top
gate_bar $xb $y1 8 bottom
set xr [expr {$xc - $wc / 2}]
foreach name {Mrp Ms Mrn} {
    device $name $xr $y2 2
    gate_bar $xr $y2 2 top
    gate_bar $xr $y2 2 bottom
    set xr_of($name) $xr
    set xr [expr {$xr + $wr + $gap}]
}
foreach name {Mrp Ms Mrn} {
    strap $xr_of($name) $y2 2 0 0.55 1.85
    strap $xr_of($name) $y2 2 1 2.15 5.10
}
rect m2 [expr {$xr_of(Mrp) + 0.015}] [expr {$y2 + 0.55}] [expr {$xr_of(Mrn) + $wr - 0.015}] [expr {$y2 + 1.85}]
rect m2 [expr {$xr_of(Mrp) + 0.015}] [expr {$y2 + 2.15}] [expr {$xr_of(Mrn) + $wr - 0.015}] [expr {$y2 + 5.10}]
gate_stubs $xr_of(Mrp) $y2 2 top $track(cg_p)
gate_stubs $xr_of(Mrn) $y2 2 top $track(cg_n)

# Join Mb's drain to the Mr sources (xb), two links beside vb
foreach side {-1 1} {
    set c [expr {$xc + $side * 1.5}]
    rect m3 [expr {$c - 0.4}] [expr {$y1 + 3.7}] [expr {$c + 0.4}] [expr {$y2 + 1.85}]
    via via2 [expr {$c - 0.3}] [expr {$y1 + 3.8}] [expr {$c + 0.3}] [expr {$y1 + 5.25}]
    via via2 [expr {$c - 0.3}] [expr {$y2 + 0.65}] [expr {$c + 0.3}] [expr {$y2 + 1.75}]
}

# Join vb: Mb's gate bar, the Mr drains and Ms's gate bar
rect m3 [expr {$xc - 0.35}] [expr {$y1 + 5.55}] [expr {$xc + 0.35}] [expr {$y2 + 5.98}]
foreach y [list $y1 $y2] {
    via via1 [expr {$xc - 0.3}] [expr {$y + 5.66}] [expr {$xc + 0.3}] [expr {$y + 5.92}]
    via via2 [expr {$xc - 0.3}] [expr {$y + 5.65}] [expr {$xc + 0.3}] [expr {$y + 5.93}]
}
via via2 [expr {$xc - 0.25}] [expr {$y2 + 2.25}] [expr {$xc + 0.25}] [expr {$y2 + 5.0}]

# Tie Mb's source to the ring
rect m3 [expr {$xc - 0.75}] 0.0 [expr {$xc + 0.75}] [expr {$y1 + 3.3}]
via via2 [expr {$xc - 0.65}] [expr {$y1 + 0.65}] [expr {$xc + 0.65}] [expr {$y1 + 3.2}]
via via1 [expr {$xc - 0.65}] 0.17 [expr {$xc + 0.65}] 0.63
via via2 [expr {$xc - 0.65}] 0.17 [expr {$xc + 0.65}] 0.63

# Draw the dummies at the row ends
foreach row {1 2} y [list $y1 $y2] {
    dummy Dl$row 3.5 $y 0.8
    dummy Dr$row [expr {$xend + 0.6}] $y [expr {$width - 0.8}]
}

# Run the gate tracks and join the g tracks at both ends
set xl(g_p) 1.4
set xl(g_n) 2.4
foreach net {g_p g_n} {
    set x1 $xl($net)
    set x2 [expr {$width - $x1}]
    foreach level {low mid} {
        lassign $track($net,$level) t1 t2
        rect m2 $x1 $t1 $x2 $t2
        foreach x [list $x1 [expr {$x2 - 0.6}]] {
            via via2 [expr {$x + 0.1}] [expr {$t1 + 0.1}] [expr {$x + 0.5}] [expr {$t2 - 0.1}]
        }
    }
    foreach x [list $x1 [expr {$x2 - 0.6}]] {
        rect m3 $x [lindex $track($net,low) 0] [expr {$x + 0.6}] [lindex $track($net,mid) 1]
    }
}
foreach net {cg_p cg_n} {
    lassign $track($net) t1 t2
    rect m2 $xl(g_p) $t1 [expr {$width - $xl(g_p)}] $t2
}

# Run the fourth metal buses over the rows
foreach net {s_p s_n x_p x_n} {
    lassign $bus($net) b1 b2
    rect m4 $x0 [expr {$y1 + $b1}] $xend [expr {$y1 + $b2}]
}
foreach net {d_p d_n} {
    lassign $bus($net) b1 b2
    rect m4 $x0 [expr {$y2 + $b1}] $xend [expr {$y2 + $b2}]
}

# Draw the ptap guard ring (vss)
proc ring {x1 y1 x2 y2} {
    foreach {layer inset} {psd 0 li 0 m1 0 psc 0.25 mcon 0.25} {
        set a [expr {$x1 + $inset}]
        set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]
        set d [expr {$y2 - $inset}]
        set e [expr {0.8 - 2 * $inset}]
        rect $layer $a $b $c [expr {$b + $e}]
        rect $layer $a [expr {$d - $e}] $c $d
        rect $layer $a $b [expr {$a + $e}] $d
        rect $layer [expr {$c - $e}] $b $c $d
    }
}
ring 0 0 $width $height

# Label the ports
proc end_label {net layer y1 y2 side} {
    global x0 xend
    if {$side eq "left"} {
        label_port $net $layer $x0 $y1 [expr {$x0 + 1.0}] $y2
    } else {
        label_port $net $layer [expr {$xend - 1.0}] $y1 $xend $y2
    }
}
foreach {net side} {s_p left s_n right} {
    end_label $net m4 {*}[lmap v $bus($net) {expr {$y1 + $v}}] $side
}
foreach {net side} {d_p left d_n right} {
    end_label $net m4 {*}[lmap v $bus($net) {expr {$y2 + $v}}] $side
}
end_label g_p m2 {*}$track(g_p,low) left
end_label g_n m2 {*}$track(g_n,low) right
end_label cg_p m2 {*}$track(cg_p) left
end_label cg_n m2 {*}$track(cg_n) right
label_port vb m3 [expr {$xc - 0.35}] [expr {$y1 + 6.45}] [expr {$xc + 0.35}] [expr {$y1 + 7.75}]
label_port vss m1 [expr {$width / 2 - 1.0}] 0 [expr {$width / 2 + 1.0}] 0.8

# Label the inner nets, so that the flat extraction keeps the schematic's names
foreach {net side} {x_p left x_n right} {
    lassign $bus($net) b1 b2
    set xi [expr {$side eq "left" ? $x0 + 1.5 : $xend - 2.5}]
    box values ${xi}um [expr {$y1 + $b1}]um [expr {$xi + 1.0}]um [expr {$y1 + $b2}]um
    label $net c m4
}
box values [expr {$xc - 1.9}]um [expr {$y1 + 5.5}]um [expr {$xc - 1.1}]um [expr {$y1 + 6.2}]um
label xb c m3

# Write the GDS
puts "lna_core: [format %.2f $width] x [format %.2f $height] um"
gds write build/layout/lna_core.gds
quit -noprompt
