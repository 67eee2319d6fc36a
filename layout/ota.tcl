# rangeflip OTA (cell ota), drawn with the SKY130 device generators

# Start from an empty cell, because load would read an ota.mag left by a
# previous run.
file delete -force ota.mag
drc off
load ota
snap internal

set pitch 0.9
set rail_pitch 1.8
set vias {}
set channels {}
set pending {}

# drawing primitives

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc at {x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Cuts are painted last, so that no later wire paints over a contact.
proc via {level x y {padx ""} {pady ""}} {
    set lower [lindex {li m1 m2 m3} $level]
    set upper [lindex {m1 m2 m3 m4} $level]
    set cut [lindex {mcon via1 via2 via3} $level]
    set size [lindex {0.17 0.26 0.28 0.32} $level]
    set pad [lindex {0.29 0.36 0.38 0.42} $level]
    if {$padx eq ""} {
        square $lower $x $y $pad
    } else {
        rect $lower [expr {$x - $padx / 2.0}] [expr {$y - $pady / 2.0}] [expr {$x + $padx / 2.0}] [expr {$y + $pady / 2.0}]
    }
    square $upper $x $y $pad
    lappend ::vias [list $cut $x $y $size]
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc pin {net x y layer} {
    lappend ::pending [list $net $x $y $layer]
}

proc bbox {name} {
    select cell $name
    set b [box values]
    select clear
    return [lmap v $b {magic::i2u $v}]
}

# Finger geometry of the kit's generator, from the cell's corner: strips at
# 0.145 + k (l + 0.29) (plus the pfet's 0.18 well margin), gate contacts on
# top only. Strip metal covers 0.6 um at the strap ends alone, which keeps the
# drain to source and gate to supply coupling of wide devices low.
proc fet {name type w l nf d g s} {
    global x y
    array set model {n nfet_01v8 p pfet_01v8 pl pfet_01v8_lvt}
    at $x $y
    set cover [expr {int(ceil(60.0 / ($w - 0.12)))}]
    if {$cover < 100} {
        set cover [list viadrn -$cover viasrc +$cover]
    } else {
        set cover {}
    }
    magic::gencell sky130::sky130_fd_pr__$model($type) $name w $w l $l nf $nf guard 0 botc 0 {*}$cover
    lassign [bbox $name] left - right top
    set fp [expr {$l + 0.29}]
    if {$type eq "n"} {
        set x0 [expr {$left + 0.145}]; set gy [expr {$top - 0.165}]; set bottom [expr {$gy - 0.275 - $w}]
    } else {
        set x0 [expr {$left + 0.325}]; set gy [expr {$top - 0.18}]; set bottom [expr {$gy - 0.32 - $w}]
    }

    # gate strap and escape
    set escape [expr {$right + 0.6}]
    hwire m1 [expr {$x0 + 0.165}] [expr {$escape + 0.18}] $gy 0.23
    via 1 $escape $gy
    pin $g $escape $gy m2

    # drain and source straps
    if {$nf == 1 && $w < 1.06} {
        set mid [expr {$bottom + $w / 2.0}]
        via 1 $x0 $mid
        via 1 [expr {$x0 + $fp}] $mid
        pin $d $x0 $mid m2
        pin $s [expr {$x0 + $fp}] $mid m2
    } else {
        set yd [expr {$bottom + $w - 0.28}]
        set ys [expr {$bottom + 0.28}]
        for {set k 0} {$k <= $nf} {incr k} {
            via 1 [expr {$x0 + $k * $fp}] [expr {$k % 2 ? $ys : $yd}]
        }
        set last [expr {$nf % 2 ? $nf - 1 : $nf}]
        hwire m2 $x0 [expr {$x0 + $last * $fp}] $yd 0.36
        set last [expr {$nf % 2 ? $nf : $nf - 1}]
        hwire m2 [expr {$x0 + $fp}] [expr {$x0 + $last * $fp}] $ys 0.36
        pin $d $x0 $yd m2
        set k [expr {$fp < 0.75 ? 3 : 1}]
        pin $s [expr {$x0 + $k * $fp}] $ys m2
    }
    set x [expr {$escape + 0.9}]
    set ::top [expr {max($::top, $top)}]
}

# Input pair as single fingers A (M1) and B (M2) in ABBA order with a shorted
# dummy at each end. Fingers are used because the generator alternates the gate
# contacts of multi-finger devices shorter than 0.26 um. The gates of A are
# strapped on the top contacts and those of B on the bottom ones, so the two
# straps never cross.
proc pair {order w l} {
    global x y
    set unit 1.2
    set bottom [expr {$y + 0.44}]
    set yt [expr {$bottom + $w + 0.275}]
    set yb [expr {$y + 0.165}]
    set ys [expr {$bottom + 0.28}]
    set yda [expr {$bottom + $w - 0.28}]
    set ydb [expr {$yda - 0.8}]
    set i 0
    foreach kind [split $order ""] {
        set u [expr {$x + $i * $unit}]
        at $u $y
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 [expr {$kind eq "D" ? "MD$i" : "MI$i"}] w $w l $l nf 1 guard 0 \
            viadrn -11 viasrc +5
        set xd [expr {$u + 0.145}]; set xs [expr {$u + 0.685}]; set xg [expr {$u + 0.415}]
        switch $kind {
            D {
                rect m1 [expr {$xd - 0.115}] [expr {$yb - 0.115}] [expr {$xs + 0.115}] [expr {$yt + 0.115}]
                via 1 $xg [expr {$bottom + $w / 2.0}]
                pin vss $xg [expr {$bottom + $w / 2.0}] m2
            }
            A {
                via 1 $xd $yda; via 1 $xs $ys; via 1 $xg $yt 0.36 0.26; lappend xa $xg
                rect m1 [expr {$xg - 0.145}] [expr {$yb - 0.245}] [expr {$xg + 0.145}] [expr {$yb + 0.115}]
            }
            B {
                via 1 $xd $ydb; via 1 $xs $ys; via 1 $xg $yb 0.36 0.26; lappend xb $xg
                rect m1 [expr {$xg - 0.145}] [expr {$yt - 0.115}] [expr {$xg + 0.145}] [expr {$yt + 0.245}]
            }
        }
        set ux($i) $u
        incr i
    }
    set first [expr {$ux(1) - 0.035}]; set last [expr {$ux([expr {$i - 2}]) + 0.865}]
    hwire m2 $first $last $ys 0.36
    hwire m2 $first $last $yda 0.36
    hwire m2 $first $last $ydb 0.36
    hwire m2 [lindex $xa 0] [lindex $xa end] $yt 0.36
    hwire m2 [lindex $xb 0] [lindex $xb end] $yb 0.36
    pin vref [expr {$ux(1) + 0.415}] $yt m2
    pin drain_left [expr {$ux(4) + 0.145}] $yda m2
    pin tail [expr {$ux(5) + 0.685}] $ys m2
    pin drain_right [expr {$ux(7) + 0.145}] $ydb m2
    pin sum [expr {$ux(10) + 0.415}] $yb m2
    set x [expr {$x + $i * $unit + 1.0}]
    set ::top [expr {max($::top, $y + $w + 0.88)}]
}

# The generator's width limit is raised to draw the 1 um divider units, which
# extract as the generic res_high_po the schematic uses.
proc resistor {name w l {top ""} {bottom ""}} {
    global x y
    at $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w l $l wmax $w guard 0
    set b [bbox $name]
    set cx [expr {$x + $w / 2.0}]
    set ::head($name) [list $cx [expr {[lindex $b 1] + 1.08}] [expr {[lindex $b 3] - 1.08}]]
    if {$top ne ""} {
        via 1 $cx [lindex $::head($name) 2]
        pin $top $cx [lindex $::head($name) 2] m2
    }
    if {$bottom ne ""} {
        set xb [expr {$cx + 1.5}]
        hwire m1 $cx [expr {$xb + 0.18}] [lindex $::head($name) 1] 0.5
        via 1 $xb [lindex $::head($name) 1]
        pin $bottom $xb [lindex $::head($name) 1] m2
        set x [expr {$x + 1.5}]
    }
    set x [expr {$x + $w + 1.0}]
    set ::top [expr {max($::top, [lindex $b 3])}]
}

# A MIM unit is reached on metal4 at both plates: the top plate anywhere, the
# bottom plate on the generator's strip at its right edge. Each is carried
# past the metal3 plate edge, up for the lower rows and down for the top rows.
proc mim {name w l top bottom side} {
    global x y
    at $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    lassign [bbox $name] x1 y1 x2 y2
    set xt [expr {$x1 + 0.4 + $w / 2.0}]
    set xb [expr {$x1 + $w + 1.6}]
    if {$side eq "up"} {
        set yp [expr {$y2 + 2.0}]; set edge [expr {$y2 - 0.5}]
        set ::top [expr {max($::top, $yp + 0.3)}]
    } else {
        set yp [expr {$y1 - 2.0}]; set edge [expr {$y1 + 0.5}]
    }
    vwire m4 $xt $edge $yp 0.6
    vwire m4 $xb $edge $yp 0.48
    via 3 $xt $yp
    via 3 $xb $yp
    pin $top $xt $yp m3
    pin $bottom $xb $yp m3
    set x [expr {$x2 + 1.5}]
    set ::top [expr {max($::top, $y2)}]
}

# Every terminal is brought up (or down, for the capacitor rows on top) on a
# straight metal3 stub to its net's metal4 track in the channel next to its
# row. Nets that use several channels meet on metal3 trunks at the edges.
proc channel {name nets {direction up}} {
    global y
    set ::channels [linsert $::channels 0 $name]
    set ty [expr {$direction eq "up" ? $::top + 1.9 : $y}]
    lappend ::taplines [list $name bottom [expr {$ty - 0.9}]]
    foreach net $nets {
        set step [expr {$net in {vdd vss} ? $::rail_pitch : $::pitch}]
        if {$net eq "-"} {
            set ty [expr {$ty + $step}]
            continue
        }
        set ty [expr {$ty + $step / 2.0}]
        set ::track($name,$net) $ty
        set ::span($name,$net) {}
        set ty [expr {$ty + $step / 2.0}]
    }
    lappend ::taplines [list $name top [expr {$ty + 0.5}]]
    set y [expr {$ty + 1.6}]
    set ::top $y
    if {$direction eq "up"} { stubs $name }
}

proc stubs {name} {
    foreach p $::pending {
        lassign $p net x y layer
        if {![info exists ::track($name,$net)]} { error "no track for $net in $name" }
        set ty $::track($name,$net)
        if {$layer eq "m1"} { via 1 $x $y }
        if {$layer ne "m3"} { via 2 $x $y }
        vwire m3 $x $y $ty 0.4
        via 3 $x $ty
        lappend ::span($name,$net) $x
    }
    set ::pending {}
}

proc tracks {} {
    foreach key [array names ::track] {
        lassign [split $key ,] name net
        set xs $::span($name,$net)
        if {[info exists ::trunk($net)]} { lappend xs $::trunk($net) }
        if {$net eq "sum"} { lappend xs [expr {$::right + 1.0}] }
        if {[llength $xs] == 0} { continue }
        set width [expr {$net in {vdd vss} ? 1.2 : 0.42}]
        set ::track_end($key) [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]
        hwire m4 $::track_end($key) [expr {[tcl::mathfunc::max {*}$xs] + 0.21}] $::track($key) $width
    }
}

proc trunks {} {
    foreach net [array names ::trunk] {
        set ys {}
        foreach name $::channels {
            if {[info exists ::track($name,$net)] && [llength $::span($name,$net)]} {
                lappend ys $::track($name,$net)
            }
        }
        set width [expr {$net in {vdd vss} ? 1.5 : 0.4}]
        vwire m3 $::trunk($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.21}] [expr {[tcl::mathfunc::max {*}$ys] + 0.21}] $width
        foreach ty $ys { via 3 $::trunk($net) $ty }
    }
}

# taps and rings
proc tap {diff cont a b c d} {
    rect $diff [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
    rect $cont [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
    rect m1 [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
    lappend ::vias [list mcon [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}] \
        [expr {$c - $a + 0.17}] [expr {$d - $b + 0.17}]]
}

proc ring {diff cont x1 y1 x2 y2} {
    tap $diff $cont $x1 $y1 $x2 $y1
    tap $diff $cont $x1 $y2 $x2 $y2
    tap $diff $cont $x1 $y1 $x1 $y2
    tap $diff $cont $x2 $y1 $x2 $y2
}

# left trunks
set x 1.5
foreach net {vss vdd} { set trunk($net) $x; set x [expr {$x + 2.4}] }
foreach net {vref vbn ibias tail vbp vcp vcn out boost - fold_left - fold_right - mirror} {
    if {$net ne "-"} { set trunk($net) $x }
    set x [expr {$x + $pitch}]
}
set ring_left [expr {$x + 0.8}]
set left [expr {$ring_left + 2.0}]

# bias resistor
set y 2.0
set top 0
set x [expr {$left + 2.0}]
at $x $y
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRB w 0.35 l 100 guard 0
select cell XRB
clockwise 90
set rb [bbox XRB]
via 1 [expr {[lindex $rb 0] + 1.08}] [expr {$y + 0.175}]
via 1 [expr {[lindex $rb 2] - 1.08}] [expr {$y + 0.175}]
pin vbn [expr {[lindex $rb 0] + 1.08}] [expr {$y + 0.175}] m2
pin ibias [expr {[lindex $rb 2] - 1.08}] [expr {$y + 0.175}] m2
set top [lindex $rb 3]
channel CR {vbn ibias}

# divider and small capacitors
set x $left
for {set k 1} {$k <= 20} {incr k} {
    resistor XRD$k 1 55
}
set x [expr {$x + 1.0}]
resistor XRDZ 1 9 dump_zero dump_shunt
set x [expr {$x + 1.0}]
mim CB 30 30 vbn vss up
mim CDG 25 25 dump_gate vss up
mim CDX 15 15 dump_zero vdd up

# divider straps
for {set k 1} {$k < 20} {incr k} {
    lassign $head(XRD$k) xa ya1 ya2
    lassign $head(XRD[expr {$k + 1}]) xb
    set yh [expr {$k % 2 ? $ya2 : $ya1}]
    hwire m1 $xa $xb $yh 0.8
}
lassign $head(XRD1) xh yl yh
via 1 $xh $yl; pin vdd $xh $yl m2
lassign $head(XRD7) xh yl yh
via 1 $xh $yh; pin vref $xh $yh m2
lassign $head(XRD20) xh yl yh
via 1 $xh $yl; pin vss $xh $yl m2
channel C0 {vss vdd vref dump_zero dump_shunt dump_gate vbn}

# tail and bias row
set x $left
#   name  type w    l   nf  drain        gate        source
fet MB0   n    5    1   1   ibias        ibias       vss
fet MB1   n    5    1   1   vbp          vbn         vss
fet MB2   n    5    1   1   vcp          vbn         vss
fet MNCT  n    0.6  1   1   vcn_mid      vcn         vss
fet MT    n    5    1   33  tail         vbn         vss
fet MNCD  n    3.6  0.5 1   vcn          vcn         vcn_mid
fet MDT   n    0.5  1   1   dump_tail    vbn         vss
fet MDN1  n    0.5  8   1   dump_mirror  dump_mirror vss
fet MDN2  n    0.5  8   1   dump_gate    dump_mirror vss
set rows_right $x
channel C1 {vss tail vbn ibias vbp vcp dump_tail vcn_mid vcn dump_mirror dump_gate}

# input pair and folding nfets
set x $left
fet M3    n    7    0.3 4   fold_left    vdd         drain_left
fet M4    n    7    0.3 4   fold_right   vdd         drain_right
fet MNC1  n    4.5  0.5 2   mirror       vcn         sink_left
fet MNC2  n    4.5  0.5 2   out          vcn         sink_right
fet MN1   n    1.4  0.5 1   sink_left    mirror      vss
fet MN2   n    1.4  0.5 1   sink_right   mirror      vss
fet MSBN  n    4    0.5 2   out          boost       vss
fet MSBD  n    2    0.5 1   boost        boost       vss
pair DABBAABBAABBAABBAABBAD 15 0.25
fet MDA1  n    16   2   1   dump_left    vref        dump_tail
fet MDA2  n    16   2   1   dump_right   dump        dump_tail
fet MDI   n    16   1   1   dump_shunt   vbn         vss
set rows_right [expr {max($rows_right, $x)}]
channel C2 {mirror - fold_right - fold_left - sum vss vref tail drain_left drain_right sink_left
            sink_right vcn boost out dump_left dump_right dump dump_tail dump_shunt vbn vdd}
set nmos_top [expr {$y - 0.4}]

# pfet rows
set nwell_bottom [expr {$y + 1.0}]
set y [expr {$nwell_bottom + 2.5}]
set top $y
set x $left
fet MC1   pl   7    0.5 4   mirror       vcp         fold_left
fet MC2   pl   7    0.5 4   out          vcp         fold_right
fet MCL1  p    10   0.5 4   fold_left    fold_left   vdd
fet MCL2  p    10   0.5 4   fold_right   fold_right  vdd
fet MSBP  p    10   0.5 8   out          fold_left   vdd
fet MSBX  p    10   0.5 4   boost        fold_right  vdd
fet MP1   p    5    1   12  fold_left    vbp         vdd
fet MP2   p    5    1   12  fold_right   vbp         vdd
set rows_right [expr {max($rows_right, $x)}]
channel C3 {mirror - fold_right - fold_left - out boost vcp vbp vdd}

set x $left
fet MPU   p    3    1   1   vcn          vbp         vdd
fet MPB   p    3    1   1   vbp_cascode  vbp         vdd
fet MPBC  pl   9    0.75 2  vbp          vcp         vbp_cascode
fet MPCT  pl   1.8  1   1   vcp_mid      vcp         vdd
fet MPCD  pl   13   1   1   vcp          vcp         vcp_mid
fet MDS   p    5    0.5 4   dump         dump_shunt  vdd
fet MDF   pl   15   0.5 10  dump_shunt   dump_gate   dump
fet MDM1  pl   1    8   1   dump_gate    dump_left   vdd
fet MDL1  pl   1    8   1   dump_left    dump_left   vdd
fet MDL2  pl   1    8   1   dump_right   dump_right  vdd
fet MDM2  pl   1    8   1   dump_mirror  dump_right  vdd
set rows_right [expr {max($rows_right, $x)}]
channel C4 {vbp vcn vcp vbp_cascode vcp_mid dump dump_shunt dump_gate dump_left dump_right
            dump_mirror vdd}
set nwell_top [expr {$y + 0.4}]

# load and reference capacitors
set y [expr {$y + 1.0}]
channel C5 {vss out} down
set y [expr {$y + 2.4}]
set x $left
foreach k {1 2 3 4} { mim CC$k 27.4 27.4 out vss down }
stubs C5
set y [expr {$top + 1.2}]
channel C6 {vss vref} down
set y [expr {$y + 2.4}]
set x $left
foreach k {1 2 3 4} { mim CR$k 25 25 vref vss down }
stubs C6

# The dump circuit sits at the right end of the rows, so its nets meet on
# trunks just right of the transistor rows.
set x [expr {$rows_right + 1.5}]
foreach net {dump_tail dump_mirror dump_left dump_right dump dump_shunt dump_gate} {
    set trunk($net) $x
    set x [expr {$x + $pitch}]
}

# tracks, trunks and rings
set right 0
foreach key [array names span] {
    foreach v $span($key) { set right [expr {max($right, $v)}] }
}
set right [expr {$right + 2.0}]
tracks
trunks
ring psd psc $ring_left 0.8 $right $nmos_top
rect nwell [expr {$ring_left - 0.6}] $nwell_bottom [expr {$right + 0.6}] $nwell_top
ring nsd nsc $ring_left [expr {$nwell_bottom + 0.6}] $right [expr {$nwell_top - 0.6}]

# Taps also run along every channel inside the rings, to keep each
# diffusion within the latch-up distance of one.
foreach line $taplines {
    lassign $line name side ty
    if {"$name $side" in {{CR bottom} {CR top} {C0 bottom} {C0 top} {C1 bottom} {C1 top} {C2 bottom}}} {
        tap psd psc $ring_left $ty $right $ty
    }
    if {"$name $side" in {{C3 bottom} {C3 top} {C4 bottom}}} {
        tap nsd nsc $ring_left $ty $right $ty
    }
}

# ring ties
foreach {names net} {{C0 C1 C2} vss {C3 C4} vdd} {
    foreach name $names {
        set ty $track($name,$net)
        via 1 $ring_left $ty; via 2 $ring_left $ty; via 3 $ring_left $ty
        square m3 $ring_left $ty 0.6
    }
}

foreach v $vias {
    lassign $v cut vx vy sx sy
    if {$sy eq ""} { set sy $sx }
    rect $cut [expr {$vx - $sx / 2.0}] [expr {$vy - $sy / 2.0}] [expr {$vx + $sx / 2.0}] [expr {$vy + $sy / 2.0}]
}

# port and probe labels
foreach net {sum out ibias vbn vdd vss dump vref dump_gate dump_shunt dump_left dump_mirror
             tail fold_right mirror sink_right vbp vcp vcn} {
    foreach name [lreverse $channels] {
        if {[info exists track_end($name,$net)]} {
            set lx [expr {$track_end($name,$net) + 0.2}]
            at $lx $track($name,$net)
            label $net c metal4
            break
        }
    }
}

select top cell
writeall force
gds write ota.gds
quit -noprompt
