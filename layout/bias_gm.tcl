# bias_gm layout

# Place the cell
file mkdir build/layout
cellname create bias_gm
load bias_gm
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

proc label_net {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Draw a rectangle from x1 to x2 over a band {y1 y2}
proc span {layer x1 x2 band} {
    rect $layer $x1 [lindex $band 0] $x2 [lindex $band 1]
}

proc mid {band} {
    expr {([lindex $band 0] + [lindex $band 1]) / 2}
}

# Draw a cut area centred on x y, w by h
proc cut {type x y w h} {
    rect $type [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# Place one device from the kit's generator with its lower left corner at x y
proc device {kind name x y args} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    if {[dict exists $p guard]} {
        dict set p guard 0
    }
    foreach {key value} $args {
        dict set p $key $value
    }
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
}

# Generator geometry (um from the device's corner). Fingers of L 0.15 sit 0.48 apart when
# there are several (their gate heads alternate), else L + 0.29. First metal strips are
# 0.23 wide; an nfet's start at x 0.03, a pfet's at 0.21 inside its own well.
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.19} { return 0.48 }
    expr {$l + 0.29}
}
proc strip {type x l nf i} {
    set x0 [expr {$type eq "p" ? $x + 0.325 : $x + 0.145}]
    expr {$x0 + [pitch $l $nf] * $i}
}
proc dev_width {type l nf} {
    set w [expr {0.29 + [pitch $l $nf] * $nf}]
    expr {$type eq "p" ? $w + 0.36 : $w}
}

# Drop a via1 from a first metal strip at x onto a second metal band y1 y2
proc tap_band {x band} {
    lassign $band y1 y2
    rect m1 [expr {$x - 0.14}] [expr {$y1 + 0.02}] [expr {$x + 0.14}] [expr {$y2 - 0.02}]
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
}

# Stack via1 and via2 at x y (first metal to third), first metal 0.085 um beyond the cut sideways
proc stack12 {x y} {
    cut m1 $x $y 0.32 0.34
    cut m2 $x $y 0.4 0.4
    cut via1 $x $y 0.26 0.26
    cut via2 $x $y 0.3 0.3
}

# Draw a ptap or ntap strip with its first metal
proc tap {type x1 y1 x2 y2} {
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    rect mcon [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}

# Floor plan: resistors on the left, then the gutter (vn and vc on third metal), the
# reference rows from x0, the small devices' channel, and the MIMs above the rows
set x0 10.0
set yr 1.5
set yA 2.0
set yB 7.3
set yC 15.2
set ymim 29.0
set gutter(vn) 7.5
set gutter(vc) 8.7
set xright 78.4

# Draw RS and RC side by side, same orientation: RS bottom rs, top vss; RC bottom vn, top vc
device res_high_po_1p41 XRS 2.0 $yr w 1.41 l 7.75
device res_high_po_1p41 XRC 5.01 $yr w 1.41 l 17
set rs_top [expr {$yr + 7.75 + 4.16}]
set rc_top [expr {$yr + 17 + 4.16}]

# Row A: MN1 (A, nf 2 units) and MN2 (B, nf 4 units) about a common centroid, dummies at the ends
set gapA 0.4
set wf 2.45
set bandA(rs) {0.50 0.88}
set bandA(vss) {1.02 1.40}
set bandA(x2) {1.54 1.92}
set bandA(x1) {2.06 2.44}
foreach net {rs vss x2 x1} {
    set bandA($net) [lmap v $bandA($net) {expr {$yA + $v}}]
}
set unitsA {D B B A B B B B A B B D}
set x $x0
set k 0
foreach u $unitsA {
    incr k
    switch $u {
        D { set nf 1 }
        A { set nf 2 }
        B { set nf 4 }
    }
    set name [dict get {D DA A MN1_ B MN2_} $u]$k
    device nfet_01v8 $name $x $yA w $wf l 0.15 nf $nf
    lappend rowA [list $u $x $nf]
    set x [expr {$x + [dev_width n 0.15 $nf] + $gapA}]
}
set xendA [expr {$x - $gapA}]

# Tie the fingers' gates in poly at both ends of each unit
foreach unit $rowA {
    lassign $unit u x nf
    if {$u eq "D"} continue
    set x1 [expr {$x + 0.31}]
    set x2 [expr {$x + 0.46 + 0.48 * ($nf - 1)}]
    rect poly $x1 [expr {$yA + 0.44 + $wf + 0.13}] $x2 [expr {$yA + 0.44 + $wf + 0.44}]
    rect poly $x1 $yA $x2 [expr {$yA + 0.31}]
}

# Join the gates (vn) in first metal along the row, top and bottom
set xa1 [expr {[lindex $rowA 1 1] + 0.2}]
set xa2 [expr {[lindex $rowA end-1 1] + [dev_width n 0.15 [lindex $rowA end-1 2]] - 0.2}]
set topA [list [expr {$yA + $wf + 0.6}] [expr {$yA + $wf + 1.0}]]
rect m1 $xa1 [lindex $topA 0] $xa2 [lindex $topA 1]
rect m1 $xa1 [expr {$yA - 0.07}] $xa2 [expr {$yA + 0.28}]

# Strap row A: sources on even strips, drains on odd strips
foreach unit $rowA {
    lassign $unit u x nf
    if {$u eq "D"} {
        # Short the dummy and tie it to the ring and the strip above
        rect m1 $x 0.8 [expr {$x + 0.73}] 6.0
        tap_band [expr {$x + 0.365}] $bandA(vss)
        continue
    }
    set source [dict get {A vss B rs} $u]
    set drain [dict get {A x1 B x2} $u]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $drain : $source}]
        tap_band [strip n $x 0.15 $nf $i] $bandA($net)
    }
}

# Run row A's bands: rs to RS, x1 and x2 on to the channel, vss between the dummies
set xs(x1) 37.1
set xs(x2) 38.3
span m2 2.05 $xendA $bandA(rs)
span m2 $x0 $xendA $bandA(vss)
span m2 $x0 [expr {$xs(x2) + 0.3}] $bandA(x2)
span m2 $x0 [expr {$xs(x1) + 0.3}] $bandA(x1)
tap_band 2.7 $bandA(rs)

# Ptap strip between rows A and B (vss)
tap p $x0 5.9 $xendA 6.7

# Row B: the cascodes MNC1 (vn over x1) and MNC2 (vp over x2) side by side
set xB1 12.0
set xB2 [expr {$xB1 + [dev_width n 0.35 8] + 1.2}]
device nfet_01v8_lvt XMNC1 $xB1 $yB w 5 l 0.35 nf 8
device nfet_01v8_lvt XMNC2 $xB2 $yB w 5 l 0.35 nf 8
set bandB(s) [list [expr {$yB + 0.6}] [expr {$yB + 1.7}]]
set bandB(d) [list [expr {$yB + 4.1}] [expr {$yB + 5.2}]]
foreach x [list $xB1 $xB2] {
    for {set i 0} {$i <= 8} {incr i} {
        tap_band [strip n $x 0.35 8 $i] $bandB([expr {$i % 2 ? "d" : "s"}])
    }
    foreach side {s d} {
        rect m2 [expr {$x + 0.015}] [lindex $bandB($side) 0] [expr {$x + [dev_width n 0.35 8] - 0.015}] [lindex $bandB($side) 1]
    }
}

# Join the cascode gates (vc) top and bottom, and bring them to the vc gutter
set xb2end [expr {$xB2 + [dev_width n 0.35 8] - 0.2}]
set topB [list [expr {$yB + 5.6}] [expr {$yB + 5.95}]]
set botB [list [expr {$yB - 0.05}] [expr {$yB + 0.28}]]
rect m1 [expr {$gutter(vc) - 0.3}] [lindex $topB 0] $xb2end [lindex $topB 1]
rect m1 [expr {$gutter(vc) - 0.3}] [lindex $botB 0] $xb2end [lindex $botB 1]
rect m1 [expr {$gutter(vc) - 0.3}] [lindex $botB 0] [expr {$gutter(vc) + 0.3}] [lindex $topB 1]
stack12 $gutter(vc) [expr {$yB + 3.0}]

# Drop the cascode sources onto row A's x1 and x2 bands, MNC1's drain onto the vn bus
set vnbus [list [expr {$yA + $wf + 0.6}] [expr {$yA + $wf + 1.0}]]
proc drop3 {x ya yb} {
    rect m3 [expr {$x - 0.4}] $ya [expr {$x + 0.4}] $yb
}
foreach {x band_top band_low} [list \
        [expr {$xB1 + 1.4}] $bandB(s) $bandA(x1) \
        [expr {$xB2 + 1.4}] $bandB(s) $bandA(x2) \
        [expr {$xB1 + 3.9}] $bandB(d) $vnbus] {
    set yt [expr {([lindex $band_top 0] + [lindex $band_top 1]) / 2}]
    set yl [expr {([lindex $band_low 0] + [lindex $band_low 1]) / 2}]
    drop3 $x [lindex $band_low 0] [lindex $band_top 1]
    rect via2 [expr {$x - 0.3}] [expr {$yt - 0.3}] [expr {$x + 0.3}] [expr {$yt + 0.3}]
    rect via2 [expr {$x - 0.3}] [expr {$yl - 0.14}] [expr {$x + 0.3}] [expr {$yl + 0.14}]
}

# Ntap strips (vdd) below and above row C
set yntap_low {13.9 14.7}
set yntap_high {26.8 27.6}

# Row C: MP1, MP2, MP3 and MP4 in one row, common-centroid, dummies at the ends
set gapC 0.3
set wp 10
set unitsC {D 4 1 3a 2 3b 2 3c 1 4 D}
set nfC [dict create D 1 1 2 2 2 4 2 3a 10 3b 9 3c 10]
set x $x0
set k 0
foreach u $unitsC {
    incr k
    set nf [dict get $nfC $u]
    set name [expr {$u eq "D" ? "DC$k" : "MP[string index $u 0]_$k"}]
    device pfet_01v8 $name $x $yC w $wp l 0.5 nf $nf
    lappend rowC [list $u $x $nf]
    set x [expr {$x + [dev_width p 0.5 $nf] + $gapC}]
}
set xendC [expr {$x - $gapC}]
set bandC(vdd) {0.7 2.1}
set bandC(ib_core) {2.4 3.8}
set bandC(vp) {4.1 5.5}
set bandC(vc) {5.8 7.2}
set bandC(ib_cas) {7.5 8.9}
foreach net {vdd ib_core vp vc ib_cas} {
    set bandC($net) [lmap v $bandC($net) {expr {$yC + $v}}]
}

# Strap row C: sources (vdd) on even strips, drains on odd strips
foreach unit $rowC {
    lassign $unit u x nf
    if {$u eq "D"} {
        # Short the dummy to vdd and tie it to both ntap strips
        rect m1 [expr {$x + 0.21}] [lindex $yntap_low 1] [expr {$x + 1.23}] [lindex $yntap_high 0]
        tap_band [expr {$x + 0.72}] $bandC(vdd)
        continue
    }
    set drain [dict get {1 vc 2 vp 3 ib_core 4 ib_cas} [string index $u 0]]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $drain : "vdd"}]
        tap_band [strip p $x 0.5 $nf $i] $bandC($net)
    }
}

# Join the PMOS gates (vp) along the row, top and bottom
set xc1 [expr {[lindex $rowC 1 1] + 0.4}]
set xc2 [expr {[lindex $rowC end-1 1] + [dev_width p 0.5 [lindex $rowC end-1 2]] - 0.4}]
set topC [list [expr {$yC + $wp + 0.705}] [expr {$yC + $wp + 1.1}]]
set botC [list [expr {$yC - 0.1}] [expr {$yC + 0.295}]]
span m1 $xc1 $xc2 $topC
rect m1 $xc1 [lindex $botC 0] $xc2 [lindex $botC 1]

# Run row C's bands: vc out to RC, vp, ib_core and ib_cas on to the spine
set xs(vp) 57.0
set xs(ib_core) 58.2
set xs(ib_cas) 59.4
span m2 $x0 $xendC $bandC(vdd)
rect m2 5.06 [lindex $bandC(vc) 0] $xendC [lindex $bandC(vc) 1]
tap_band 5.7 $bandC(vc)
foreach net {vp ib_core ib_cas} {
    rect m2 $x0 [lindex $bandC($net) 0] [expr {$xs($net) + 0.3}] [lindex $bandC($net) 1]
}

# Bring MNC2's drain (vp) up to the vp band and both gate bars of row C
set xvp [expr {$xB2 + 3.9}]
set ydB [expr {([lindex $bandB(d) 0] + [lindex $bandB(d) 1]) / 2}]
drop3 $xvp [lindex $bandB(d) 0] [lindex $topC 1]
rect via2 [expr {$xvp - 0.3}] [expr {$ydB - 0.3}] [expr {$xvp + 0.3}] [expr {$ydB + 0.3}]
set yvp [expr {([lindex $bandC(vp) 0] + [lindex $bandC(vp) 1]) / 2}]
rect via2 [expr {$xvp - 0.3}] [expr {$yvp - 0.3}] [expr {$xvp + 0.3}] [expr {$yvp + 0.3}]
foreach bar [list $topC $botC] {
    stack12 $xvp [expr {([lindex $bar 0] + [lindex $bar 1]) / 2}]
}

# Ntap strips above and below row C, the n-well over both PMOS areas
tap n $x0 [lindex $yntap_low 0] $xendC [lindex $yntap_low 1]
tap n $x0 [lindex $yntap_high 0] $xright [lindex $yntap_high 1]
rect nwell 9.6 13.6 [expr {$xright + 0.4}] 28.0

# The gutter: vn from RC's foot up to XCVN, vc from the cascode gates up to the vc band
set ylink {3.1 3.5}
span m2 5.06 $gutter(vn) $ylink
span m2 $gutter(vn) [expr {$gutter(vn) + 0.3}] $ylink
tap_band 5.7 $ylink
rect m3 [expr {$gutter(vn) - 0.3}] [lindex $ylink 0] [expr {$gutter(vn) + 0.3}] [expr {$ymim + 11.0}]
cut via2 $gutter(vn) 3.3 0.4 0.3
rect m3 [expr {$gutter(vc) - 0.3}] [expr {$yB - 0.05}] [expr {$gutter(vc) + 0.3}] [lindex $bandC(vc) 1]
cut via2 $gutter(vc) [expr {([lindex $bandC(vc) 0] + [lindex $bandC(vc) 1]) / 2}] 0.4 0.6

# The vn bus over row A's top gate bar, from the gutter to the channel's end
rect m2 [expr {$gutter(vn) - 0.3}] [lindex $vnbus 0] 48.0 [lindex $vnbus 1]
cut via2 $gutter(vn) [expr {([lindex $vnbus 0] + [lindex $vnbus 1]) / 2}] 0.4 0.3
for {set x [expr {$xa1 + 0.5}]} {$x < $xa2 - 0.3} {set x [expr {$x + 2.0}]} {
    tap_band $x $vnbus
}

# Channel tracks on second metal below row C, one a net
set tracks {x1 x2 enb en en_i xsu vp ib_core ib_cas}
set y 5.80
foreach net $tracks {
    set track($net) [list $y [expr {$y + 0.4}]]
    set y [expr {$y + 0.75}]
}
set track(vn) $vnbus
proc track_mid {net} {
    global track
    expr {([lindex $track($net) 0] + [lindex $track($net) 1]) / 2}
}

# Gate stub on first metal from y to a track, drain stub on third metal from x y to a track
proc gate_to {net x y} {
    global track reach
    set yt [track_mid $net]
    rect m1 [expr {$x - 0.13}] [expr {min($y, $yt - 0.2)}] [expr {$x + 0.13}] [expr {max($y, $yt + 0.2)}]
    cut via1 $x $yt 0.26 0.28
    lappend reach($net) $x
}
proc drain_to {net x y} {
    global track reach
    set yt [track_mid $net]
    stack12 $x $y
    rect m3 [expr {$x - 0.2}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.2}]
    cut via2 $x $yt 0.4 0.3
    lappend reach($net) $x
}

# Spine: x1, x2 from row A's bands and vp, ib_core, ib_cas from row C's bands to their tracks
foreach net {x1 x2} {
    set yb [expr {([lindex $bandA($net) 0] + [lindex $bandA($net) 1]) / 2}]
    rect m3 [expr {$xs($net) - 0.3}] [expr {$yb - 0.2}] [expr {$xs($net) + 0.3}] [expr {[track_mid $net] + 0.2}]
    cut via2 $xs($net) $yb 0.4 0.3
    cut via2 $xs($net) [track_mid $net] 0.4 0.3
    lappend reach($net) $xs($net)
}
foreach net {vp ib_core ib_cas} {
    set yb [expr {([lindex $bandC($net) 0] + [lindex $bandC($net) 1]) / 2}]
    rect m3 [expr {$xs($net) - 0.3}] [expr {[track_mid $net] - 0.2}] [expr {$xs($net) + 0.3}] [expr {$yb + 0.6}]
    cut via2 $xs($net) $yb 0.4 0.6
    cut via2 $xs($net) [track_mid $net] 0.4 0.3
    lappend reach($net) $xs($net)
}

# Small NMOS (EN buffer, start-up, power-down): sources down to the ring, gates up on first
# metal, drains up on third metal. Name, drain, gate, w, l
set small_n {
    XMND5 x1 enb 0.42 0.15
    XMND6 x2 enb 0.42 0.15
    XMND1 vn enb 1 0.15
    XMSU2 xsu vn 1 0.5
    XMND4 xsu enb 0.42 0.15
    XMSU1 vp xsu 0.42 1
    XMND2 ib_core enb 1 0.15
    XMND3 ib_cas enb 1 0.15
    XMI1N enb en 0.42 0.15
    XMI2N en_i enb 0.42 0.15
}
set x 39.6
foreach {name drain gate w l} $small_n {
    device nfet_01v8 $name $x $yA w $w l $l nf 1 topc 1 botc 0
    set y0 [expr {$yA + 0.13}]
    set c0 [strip n $x $l 1 0]
    set c1 [strip n $x $l 1 1]
    rect m1 [expr {$c0 - 0.115}] 0.8 [expr {$c0 + 0.115}] [expr {$y0 + 0.2}]
    gate_to $gate [expr {$x + 0.29 + $l / 2.0}] [expr {$y0 + $w + 0.3}]
    drain_to $drain $c1 [expr {$y0 + $w / 2.0}]
    set x [expr {$x + [dev_width n $l 1] + 0.8}]
}

# Small PMOS: sources up to their ntap strip, gates down on first metal, drains down on third
set small_p {
    XMI1P enb en 0.84 0.15
    XMI2P en_i enb 0.84 0.15
    XMPD1 vp en_i 1 0.15
    XMSU3 xsu enb 0.42 10
}
set yntap_small {17.6 18.4}
set x 60.6
foreach {name drain gate w l} $small_p {
    device pfet_01v8 $name $x $yC w $w l $l nf 1 topc 0 botc 1
    set y0 [expr {$yC + 0.5}]
    set c0 [strip p $x $l 1 0]
    set c1 [strip p $x $l 1 1]
    rect m1 [expr {$c0 - 0.115}] [expr {$y0 + $w - 0.2}] [expr {$c0 + 0.115}] [lindex $yntap_small 0]
    set xg [expr {$x + 0.47 + $l / 2.0}]
    gate_to $gate $xg [expr {$yC + 0.18}]
    drain_to $drain $c1 [expr {$y0 + $w / 2.0}]
    set x [expr {$x + [dev_width p $l 1] + 0.8}]
}
tap n 60.6 [lindex $yntap_small 0] $xright [lindex $yntap_small 1]
rect m1 [expr {$xright - 0.8}] [lindex $yntap_small 0] $xright [lindex $yntap_high 1]

# Run each track from its first to its last stub, en on to its port at the right
lappend reach(en) [expr {$xright - 0.5}]
foreach net $tracks {
    set xs_net [lsort -real $reach($net)]
    rect m2 [expr {[lindex $xs_net 0] - 0.35}] [lindex $track($net) 0] [expr {[lindex $xs_net end] + 0.35}] [lindex $track($net) 1]
}

# MIMs above the rows: XCVN (vn over vss) on the left, XCVP (vp over vdd) mirrored on the
# right, so that each bottom plate's fourth metal strip (at the generator's right side) faces
# the gap between them and each top plate leaves on the outer side
set xmimN 10.0
set xmimP 33.4
device cap_mim_m3_1 XCVN $xmimN $ymim w 20 l 20
device cap_mim_m3_1 XCVP $xmimP $ymim w 20 l 20
select cell XCVP
sideways
select clear

# Top plates on fourth metal: vn from the gutter, vp from the spine. Third metal keeps 1.2 um
# from a bottom plate and 1.34 um from a cap.
set ytop [list [expr {$ymim + 9.0}] [expr {$ymim + 11.0}]]
span m4 [expr {$gutter(vn) - 0.3}] [expr {$xmimN + 1.0}] $ytop
cut via3 $gutter(vn) [mid $ytop] 0.4 1.6
rect m3 [expr {$xs(vp) - 0.3}] [lindex $bandC(vp) 0] [expr {$xs(vp) + 0.3}] [lindex $ytop 1]
span m4 [expr {$xmimP + 20.5}] [expr {$xs(vp) + 0.3}] $ytop
cut via3 $xs(vp) [mid $ytop] 0.4 1.6

# Size of the cell inside the ptap ring
set width [expr {$xright + 1.7}]
set height [expr {$ymim + 20.4 + 2.4}]

# Bottom plates from their strips: XCVP's down to the upper ntap strip (vdd), XCVN's up to the ring (vss)
proc stack123 {x y} {
    cut m1 $x $y 0.5 0.5
    cut m2 $x $y 0.5 0.5
    cut m3 $x $y 0.6 0.6
    cut via1 $x $y 0.3 0.3
    cut via2 $x $y 0.3 0.3
    cut via3 $x $y 0.4 0.4
}
set xpb [expr {$xmimP + 0.26}]
set ypb [mid $yntap_high]
rect m4 [expr {$xpb - 0.24}] [expr {$ypb - 0.3}] [expr {$xpb + 0.34}] [expr {$ymim + 1.0}]
stack123 [expr {$xpb + 0.05}] $ypb
set xnb [expr {$xmimN + 21.6}]
set ynb [expr {$height - 0.4}]
rect m4 [expr {$xnb - 0.24}] [expr {$ymim + 19.0}] [expr {$xnb + 0.24}] [expr {$ynb + 0.3}]
stack123 $xnb $ynb

# Draw the ptap ring (vss)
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

# Tie RS's top (vss) to the ring
rect m1 0.8 [expr {$rs_top - 1.5}] 2.5 [expr {$rs_top - 0.5}]

# Label the ports and the inner nets that the benches probe
label_port vdd m1 30.0 [lindex $yntap_high 0] 32.0 [lindex $yntap_high 1]
label_port vss m1 30.0 0 32.0 0.8
label_port en m2 [expr {$xright - 2.0}] [lindex $track(en) 0] [expr {$xright - 1.0}] [lindex $track(en) 1]
foreach net {ib_core ib_cas} {
    label_port $net m3 [expr {$xs($net) - 0.3}] [expr {[track_mid $net] + 1.0}] [expr {$xs($net) + 0.3}] [expr {[track_mid $net] + 2.0}]
}
foreach net {x1 x2} {
    label_net $net m2 [expr {$x0 + 12.0}] [lindex $bandA($net) 0] [expr {$x0 + 13.0}] [lindex $bandA($net) 1]
}
label_net rs m2 [expr {$x0 + 12.0}] [lindex $bandA(rs) 0] [expr {$x0 + 13.0}] [lindex $bandA(rs) 1]
label_net vp m2 [expr {$x0 + 12.0}] [lindex $bandC(vp) 0] [expr {$x0 + 13.0}] [lindex $bandC(vp) 1]
label_net vc m2 [expr {$x0 + 12.0}] [lindex $bandC(vc) 0] [expr {$x0 + 13.0}] [lindex $bandC(vc) 1]
label_net vn m2 [expr {$x0 + 12.0}] [lindex $vnbus 0] [expr {$x0 + 13.0}] [lindex $vnbus 1]
foreach net {xsu enb en_i} {
    set xl [expr {[lindex [lsort -real $reach($net)] 0] - 0.3}]
    label_net $net m2 $xl [lindex $track($net) 0] [expr {$xl + 0.4}] [lindex $track($net) 1]
}

# Write the GDS
puts "bias_gm: [format %.2f $width] x [format %.2f $height] um"
gds write build/layout/bias_gm.gds
quit -noprompt
