# vcas_bias layout

# Place the cell
file mkdir build/layout
cellname create vcas_bias
load vcas_bias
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

# Stack via1, via2 and via3 from first to fourth metal
proc drop {x1 y1 x2 y2} {
    foreach type {via1 via2 via3} {
        via $type $x1 $y1 $x2 $y2
    }
}

# Place one nfet_01v8_lvt (5 um fingers, L 0.35) with its lower left corner at x y
proc device {name x y nf} {
    set p [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
    dict set p w 5
    dict set p l 0.35
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 1
    dict set p botc 1
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name {*}$p
}

# Generator geometry (um from the device's corner): 0.64 um finger pitch, strips of
# first metal 0.23 um wide from y 0.44 to 5.44, and since L is above 0.26 um every
# finger has a gate head on first metal at both ends (y 0.05-0.28 and 5.60-5.83).
proc width {nf} { expr {0.29 + 0.64 * $nf} }
proc strip {x i} { expr {$x + 0.145 + 0.64 * $i} }

# Strap every other strip (first index i0) to second metal between y1 and y2
proc strap {x y nf i0 y1 y2} {
    for {set i $i0} {$i <= $nf} {incr i 2} {
        set c [strip $x $i]
        rect m1 [expr {$c - 0.14}] [expr {$y + $y1 - 0.1}] [expr {$c + 0.14}] [expr {$y + $y2 + 0.1}]
        via via1 [expr {$c - 0.13}] [expr {$y + $y1 + 0.1}] [expr {$c + 0.13}] [expr {$y + $y2 - 0.1}]
    }
    rect m2 [expr {$x + 0.015}] [expr {$y + $y1}] [expr {$x + [width $nf] - 0.015}] [expr {$y + $y2}]
}

# Join the gate heads at both ends on first metal bars
proc gate_bars {x y nf} {
    set x1 [expr {$x + 0.31}]
    set x2 [expr {$x + [width $nf] - 0.31}]
    rect m1 $x1 [expr {$y + 0.05}] $x2 [expr {$y + 0.28}]
    rect m1 $x1 [expr {$y + 5.60}] $x2 [expr {$y + 5.83}]
}

# Widen one gate bar outward and drop a via1 row on it
proc gate_via {x y nf side} {
    set x1 [expr {$x + 0.31}]
    set x2 [expr {$x + [width $nf] - 0.31}]
    if {$side eq "top"} {
        rect m1 $x1 [expr {$y + 5.60}] $x2 [expr {$y + 6.10}]
        via via1 [expr {$x1 + 0.2}] [expr {$y + 5.72}] [expr {$x2 - 0.2}] [expr {$y + 5.98}]
    } else {
        rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.28}]
        via via1 [expr {$x1 + 0.2}] [expr {$y - 0.17}] [expr {$x2 - 0.2}] [expr {$y + 0.09}]
    }
}

# Short a one-finger dummy on first metal and run it up to the ring
proc dummy {name x y ytop} {
    device $name $x $y 1
    rect m1 $x [expr {$y + 0.05}] [expr {$x + [width 1]}] $ytop
}

# Place one 0.69 um high_po resistor, turned to lie along x, lower left corner at x y
proc resistor {name x y l} {
    set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set p l $l
    dict set p guard 0
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name {*}$p
    select cell $name
    clockwise 90
    select clear
}

# Place one MIM (m3 bottom plate, m4 top plate) with its lower left corner at x y.
# The generator stops at 30 um a side unless its own limits are raised; the kit's
# rules set none. Its end contact to the bottom plate lies on the right, or on the
# left when mirrored.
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

# Floor plan: the axis at xa, the feed resistors on one line along the bottom, the
# MIMs above them, the stack over XCVC
set xa 49.5
set width [expr {2 * $xa}]
set height 40.3
set lres [expr {20 + 4.16}]
set yres 2.0
set ycap 4.3
set ystack 27.0
set top [expr {$height - 0.8}]

# Draw the MIMs: XCGP and XCGN mirror images, XCVC on the axis
set xcgp 1.2
set xcgn [expr {$width - $xcgp - 35.86}]
set xcvc [expr {$xa - 10.2}]
mim XCGP $xcgp $ycap 34 0
mim XCGN $xcgn $ycap 34 1
mim XCVC $xcvc $ycap 20 0

# Draw the feed resistors end to end, ib ends at the axis
set xrfp [expr {$xa - 1.03 - $lres}]
set xrfn [expr {$xa + 1.03}]
resistor XRFP $xrfp $yres 20
resistor XRFN $xrfn $yres 20

# Draw the stack: MC2 left of the axis, MC1 right, a dummy at each end
set w10 [width 10]
set xmc2 [expr {$xa - 0.3 - $w10}]
set xmc1 [expr {$xa + 0.3}]
device MC2 $xmc2 $ystack 10
device MC1 $xmc1 $ystack 10
dummy DML [expr {$xmc2 - 0.6 - [width 1]}] $ystack $top
dummy DMR [expr {$xmc1 + $w10 + 0.6}] $ystack $top

# Strap the stack: drains on odd strips, sources on even strips; mid on the lower
# band, ib and vss on the upper band
strap $xmc1 $ystack 10 0 0.55 2.55
strap $xmc1 $ystack 10 1 2.85 5.25
strap $xmc2 $ystack 10 1 0.55 2.55
strap $xmc2 $ystack 10 0 2.85 5.25
gate_bars $xmc1 $ystack 10
gate_bars $xmc2 $ystack 10
gate_via $xmc1 $ystack 10 top
gate_via $xmc2 $ystack 10 bottom

# Join mid: MC1's source, MC2's drain and MC2's gate bar
rect m2 [expr {$xmc2 + 0.015}] [expr {$ystack + 0.55}] [expr {$xmc1 + $w10 - 0.015}] [expr {$ystack + 2.55}]
rect m2 [expr {$xmc2 + 0.015}] [expr {$ystack - 0.25}] [expr {$xmc2 + $w10 - 0.015}] [expr {$ystack + 0.55}]

# Join MC1's gate bar to its drain band
rect m2 [expr {$xmc1 + 0.015}] [expr {$ystack + 2.85}] [expr {$xmc1 + $w10 - 0.015}] [expr {$ystack + 6.04}]

# Tie MC2's source band to the ring
rect m2 [expr {$xa - 5.0}] [expr {$ystack + 2.85}] [expr {$xa - 2.3}] $height
via via1 [expr {$xa - 4.9}] [expr {$top + 0.17}] [expr {$xa - 2.4}] [expr {$height - 0.17}]

# Run ib on fourth metal: resistor ends, XCVC's top plate, MC1's drain band, the top edge
set xib1 [expr {$xa + 1.5}]
set xib2 [expr {$xa + 5.5}]
rect m3 $xib1 [expr {$ystack + 3.0}] $xib2 [expr {$ystack + 5.0}]
via via2 [expr {$xib1 + 0.1}] [expr {$ystack + 3.1}] [expr {$xib2 - 0.1}] [expr {$ystack + 4.9}]
via via3 [expr {$xib1 + 0.1}] [expr {$ystack + 3.1}] [expr {$xib2 - 0.1}] [expr {$ystack + 4.9}]
rect m4 $xib1 [expr {$ycap + 19.7}] $xib2 $height
rect m1 [expr {$xa - 2.0}] [expr {$yres + 0.05}] [expr {$xa + 2.0}] [expr {$yres + 0.64}]
drop [expr {$xa - 0.6}] [expr {$yres + 0.17}] [expr {$xa + 0.6}] [expr {$yres + 0.52}]
rect m4 [expr {$xa - 1.0}] [expr {$yres + 0.11}] [expr {$xa + 1.0}] [expr {$ycap + 0.7}]

# Join each resistor's outer end to its MIM's top plate
foreach xhead [list [expr {$xrfp + 1.05}] [expr {$xrfn + $lres - 1.05}]] {
    drop [expr {$xhead - 0.6}] [expr {$yres + 0.17}] [expr {$xhead + 0.6}] [expr {$yres + 0.52}]
    rect m4 [expr {$xhead - 0.66}] [expr {$yres + 0.11}] [expr {$xhead + 0.66}] [expr {$ycap + 0.7}]
}

# Tie the bottom plates to the ring: XCGP and XCGN at the top, XCVC at the bottom
foreach x [list [expr {$xcgp + 34.4}] [expr {$width - $xcgp - 35.86}]] {
    rect m3 $x [expr {$ycap + 34.2}] [expr {$x + 1.46}] $height
    via via2 [expr {$x + 0.1}] [expr {$top + 0.17}] [expr {$x + 1.36}] [expr {$height - 0.17}]
    via via1 [expr {$x + 0.1}] [expr {$top + 0.17}] [expr {$x + 1.36}] [expr {$height - 0.17}]
}
set x [expr {$xcvc + 20.6}]
rect m3 $x 0 [expr {$x + 1.26}] [expr {$ycap + 0.2}]
via via2 [expr {$x + 0.1}] 0.17 [expr {$x + 1.16}] 0.63
via via1 [expr {$x + 0.1}] 0.17 [expr {$x + 1.16}] 0.63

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

# Label the ports: cg_p and cg_n on their top plates at the sides, ib at the top
set ymid [expr {$ycap + 16.2}]
rect m4 0 $ymid 1.8 [expr {$ymid + 2.0}]
rect m4 [expr {$width - 1.8}] $ymid $width [expr {$ymid + 2.0}]
label_port ib m4 $xib1 [expr {$height - 1.0}] $xib2 $height
label_port vss m1 [expr {$xa - 6.0}] 0 [expr {$xa - 4.0}] 0.8
label_port cg_p m4 0 $ymid 1.0 [expr {$ymid + 2.0}]
label_port cg_n m4 [expr {$width - 1.0}] $ymid $width [expr {$ymid + 2.0}]

# Write the GDS
puts "vcas_bias: [format %.2f $width] x [format %.2f $height] um"
gds write build/layout/vcas_bias.gds
quit -noprompt
