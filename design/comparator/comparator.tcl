# ----------------------------------------------------------------------
# comparator.tcl    Magic layout script of the comparator
# ----------------------------------------------------------------------

# Device sizes, as in the schematic (w is the total width)
#        name    device        w      l      nf
set sizes {
         S1      sg13_hv_nmos  2.0    0.45   1
         S2      sg13_hv_nmos  2.0    0.45   1
         S3      sg13_hv_nmos  0.6    0.45   1
         S3d     sg13_hv_nmos  0.3    0.45   1
         S3p     sg13_hv_pmos  0.9    0.4    1
         S3pd    sg13_hv_pmos  0.45   0.4    1
         S3b     sg13_hv_nmos  0.6    0.45   1
         S3bd    sg13_hv_nmos  0.3    0.45   1
         S3bp    sg13_hv_pmos  0.9    0.4    1
         S3bpd   sg13_hv_pmos  0.45   0.4    1
         M1      sg13_hv_nmos  40.0   1.0    4
         M2      sg13_hv_nmos  40.0   1.0    4
         M3      sg13_hv_pmos  8.0    2.0    2
         M4      sg13_hv_pmos  8.0    2.0    2
         M5      sg13_hv_nmos  10.0   2.0    1
         M6      sg13_hv_pmos  0.5    1.0    1
         M7      sg13_hv_nmos  0.5    2.0    1
         S5      sg13_hv_nmos  1.0    0.45   1
         S5d     sg13_hv_nmos  0.5    0.45   1
         M8      sg13_hv_pmos  0.5    1.0    1
         M9      sg13_hv_nmos  0.5    2.0    1
         MPD     sg13_hv_nmos  0.3    0.45   1
}

# Capacitor sizes
#        name    w      l
set caps {
         C1      18.0   18.0
         C1b     18.0   18.0
         C2      10.0   10.0
}

# Ports in the schematic's order
set ports {vdda vssa vin vref vcm vbn az1 az1_n az2 az2_n smp cmp out pd}

set folder [file normalize build/layout/comparator]
file mkdir $folder

foreach {name device w l nf} $sizes {
    set size($name) [list $device $w $l $nf]
}
foreach {name w l} $caps {
    set capsize($name) [list $w $l]
}

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Horizontal and vertical straps of width w along a centre line
proc hstrap {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vstrap {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# One via cut between two metals with a pad on each. The centre is
# snapped first, so that the via keeps its full size.
array set below {via1 m1 via2 m2 via3 m3 via4 m4}
array set above {via1 m2 via2 m3 via3 m4 via4 m5}
proc via {cut x y} {
    global below above
    set x [snap $x]
    set y [snap $y]
    foreach layer [list $below($cut) $above($cut)] {
        rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal a up to metal b at one point
proc stack {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        via via$k $x $y
    }
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# The gate is contacted at the bottom, or at the top when up is set.
# Source and drain vias stop short of the gate strip of a multi-finger
# device, which the generator draws 0.15 um from them at full coverage.
# The sources of a multi-finger device (the tail of the pair, vdda of the
# mirror) keep Metal1 alone, which takes their Metal2 away from po and mir.
proc generate {name fingers up} {
    global size
    lassign $size($name) device w l nf
    set finger [expr {$w / $nf}]
    set cover [expr {$fingers > 1 ? ($name in {M1 M2} ? 15 : 90) : 100}]
    set source [expr {$fingers > 1 ? 0 : $cover}]
    return [magic::gencell_makecell sg13g2::$device w $finger l $l \
        nf $fingers guard 0 topc $up botc [expr {!$up}] \
        conn_gates [expr {$fingers > 1}] viasrc $source viadrn $cover \
        gate_to_polycont [expr {$finger < 0.5 ? 0.30 : 0.22}]]
}

# Places one device with its diffusion centre at (x, y) and records the
# centre of each source and drain column (column label k) and of its gate
# contact (label gate). Columns run left to right.
proc place {label name fingers x y {up 0}} {
    global size at
    lassign $size($name) device w l nf
    set finger [expr {$w / $nf}]
    set cell [generate $name $fingers $up]
    load $cell
    box values 0 0 0 0
    findlabel G
    lassign [box values] gx gy
    select top cell
    lassign [box values] llx lly
    load comparator
    box values [snap [expr {$x + $llx}]]um [snap [expr {$y + $lly}]]um \
        [snap [expr {$x + $llx}]]um [snap [expr {$y + $lly}]]um
    getcell $cell
    identify $label

    set pitch [expr {$l + 0.38}]
    set centre [expr {$up ? -0.095 : 0.095}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set at($label,$k) [list [expr {$x + ($k - $fingers / 2.0) * $pitch}] [expr {$y + $centre}]]
    }
    set at($label,gate) [list [expr {$x + $gx}] [expr {$y + $gy}]]

    # Under 0.4 um the generator's contact Metal1 is below the minimum
    # area, so it is lengthened away from the gate.
    if {$finger < 0.4} {
        set sign [expr {$up ? -1 : 1}]
        for {set k 0} {$k <= $fingers} {incr k} {
            lassign $at($label,$k) cx cy
            rect m1 [expr {$cx - 0.13}] $cy [expr {$cx + 0.13}] [expr {$cy + $sign * 0.4}]
        }
    }
}

proc x {label key} {global at; return [lindex $at($label,$key) 0]}
proc y {label key} {global at; return [lindex $at($label,$key) 1]}

# Metal2 from a gate contact straight out to y, no wider than the contact
proc gate_stub {label y {w 0.23}} {
    set gx [x $label gate]
    set gy [y $label gate]
    set end [expr {$y > $gy ? $y + 0.15 : $y - 0.15}]
    rect m2 [expr {$gx - $w / 2}] $gy [expr {$gx + $w / 2}] $end
}

# A terminal taken up to metal b
proc up {label key b} {
    stack [x $label $key] [y $label $key] 2 $b
}

# Capacitor with its centre at (x, y)
proc plate {label name x y} {
    global capsize at
    set at($label,plate) [list $x $y]
    lassign $capsize($name) w l
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    load $cell
    select top cell
    lassign [box values] llx lly
    load comparator
    box values [snap [expr {$x + $llx}]]um [snap [expr {$y + $lly}]]um \
        [snap [expr {$x + $llx}]]um [snap [expr {$y + $lly}]]um
    getcell $cell
    identify $label
}

# Top plate brought out below the capacitor's edge at ybottom and taken
# down to Metal4 at (x, ybottom - 2.2)
proc top_plate {x ybottom} {
    rect m6 [expr {$x - 0.9}] [expr {$ybottom - 3.0}] [expr {$x + 0.9}] [expr {$ybottom + 3.0}]
    rect m5 [expr {$x - 0.5}] [expr {$ybottom - 2.9}] [expr {$x + 0.5}] [expr {$ybottom - 1.5}]
    rect via5 [expr {$x - 0.31}] [expr {$ybottom - 2.51}] [expr {$x + 0.31}] [expr {$ybottom - 1.89}]
    via via4 $x [expr {$ybottom - 2.2}]
}

# Substrate or well tie from x1 to x2 at y
proc tie {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
}

load comparator
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

# Everything of the preamp is mirrored about the axis at ax, but for the
# pair's ABBA order, which is itself symmetric.
set ax 20.0

# Input pair, ABBA with a dummy at each end, gates contacted at the top.
# Each unit is two 10 um fingers with the source in the middle.
set yp  7.0
set gap 1.2
place DL  M1 1 [expr {$ax - 9.96}] $yp 1
place M1a M1 2 [expr {$ax - 6.39}] $yp 1
place M2a M2 2 [expr {$ax - 2.13}] $yp 1
place M2b M2 2 [expr {$ax + 2.13}] $yp 1
place M1b M1 2 [expr {$ax + 6.39}] $yp 1
place DR  M1 1 [expr {$ax + 9.96}] $yp 1

# Tail source inside the clock risers on the vcm side, so that no riser
# runs beside the tail
place M5 M5 1 [expr {$ax - 12.6}] $yp 1

# Mirror directly above the pair's drains, M3 M4 M4 M3 in one diffusion
set ym 17.8
place M34 M3 4 $ax $ym

# Auto-zero switches beside the mirror in mirror image: the PMOS halves
# next to it in its well, the NMOS halves outside. Gates are contacted
# at the top, so that the clocks stay above and the held nets below.
set ys $ym
place S3pd  S3pd  1 [expr {$ax + 7.0}]  $ys 1
place S3p   S3p   1 [expr {$ax + 8.9}]  $ys 1
place S3    S3    1 [expr {$ax + 11.5}] $ys 1
place S3d   S3d   1 [expr {$ax + 12.9}] $ys 1
place S3bpd S3bpd 1 [expr {$ax - 7.0}]  $ys 1
place S3bp  S3bp  1 [expr {$ax - 8.9}]  $ys 1
place S3b   S3b   1 [expr {$ax - 11.5}] $ys 1
place S3bd  S3bd  1 [expr {$ax - 12.9}] $ys 1

# Capacitors: C1b and C1 side by side on the axis, C2 beside the mirror
set yc0 22.6
set xc2 [expr {$ax + 21.5}]
plate C1b C1b [expr {$ax - 10.25}] [expr {$yc0 + 9.6}]
plate C1  C1  [expr {$ax + 10.25}] [expr {$yc0 + 9.6}]
plate C2  C2  $xc2 [expr {$yc0 - 7.0}]

# Second and third stages under C2, gates at the top toward x
set yl 5.5
place M7 M7 1 [expr {$xc2 - 4.7}] $yl 1
place M6 M6 1 [expr {$xc2 - 1.0}] $yl 1
place M8 M8 1 [expr {$xc2 + 2.0}] $yl 1
place M9 M9 1 [expr {$xc2 + 6.0}] $yl 1
set y5 [expr {$yl + 3.4}]
place S5  S5  1 [expr {$xc2 - 3.2}] $y5
place S5d S5d 1 [expr {$xc2 - 1.6}] $y5

# Power-down hold of x beside S5d, at the kit's least width because it
# only has to beat leakage, and its drain junction loads x. It stands
# 0.4 um higher than S5d, so that pd can leave its gate below it, away
# from az2_n.
place MPD MPD 1 $xc2 [expr {$y5 + 0.4}]

# Input switches beside C1, their shared node on C1's bottom plate
set x1 [expr {$ax + 24.5}]
place S1 S1 1 $x1 [expr {$yc0 + 4.0}]
place S2 S2 1 $x1 [expr {$yc0 + 8.0}]


# ----------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------

# Mirror image of a point about the axis
proc mirror {x} {global ax; return [expr {2 * $ax - $x}]}

# Rows of the straps over and above the pair
set ytail  4.0
set ypo    6.5
set ymir   7.5
set ygnon  13.0
set yshield 13.8
set yginv  14.6
set yhold  17.3
set ylow   [expr {$ys - 0.5}]
set yside  15.9
set yaz1   19.95
set yaz1n  19.35
set ydrop  20.6
set yvdd   21.0
set ysub   0.7
set ybus1  -1.3
set ybus2  -0.1
set ybus3  -0.7

# Tail: the four sources and M5 on Metal3 across the lower pair
foreach label {M1a M2a M2b M1b} {
    via via1 [x $label 1] $ytail
    via via2 [x $label 1] $ytail
}
via via2 [x M5 1] $ytail
hstrap m3 $ytail [x M5 1] [x M1b 1]

# po on Metal4 and mir on Metal3 across the middle of the pair, each up
# to the mirror on Metal4: po to its middle, mir to both ends. po stays a
# layer further from the gate fingers.
foreach {label k} {M2a 0 M2a 2 M2b 0 M2b 2} {
    via via2 [x $label $k] $ypo
    via via3 [x $label $k] $ypo
}
foreach {label k} {M1a 0 M1a 2 M1b 0 M1b 2} {
    via via2 [x $label $k] $ymir
}
set xpl [x M34 0]
set xpr [x M34 4]
set ymc [expr {[y M34 0] - 1.4}]
hstrap m4 $ypo [x M2a 0] [x M2b 2]
hstrap m3 $ymir [x M1a 0] [x M1b 2]
foreach {xp yr} [list $xpl $ymir $ax $ypo $xpr $ymir] {
    via via3 $xp $yr
    vstrap m4 $xp $yr $ymc
    via via3 $xp $ymc
    via via2 $xp $ymc
}
foreach xp [list $xpl $xpr] {
    rect m2 [expr {$xp - 0.3}] [expr {[y M34 gate] - 0.1}] [expr {$xp + 0.3}] [expr {$ymc + 0.19}]
}

# Held gates: gnon to the outer units on the rail nearest the pair, ginv
# to the inner units above a vssa shield. The rails are mirror images.
foreach label {M1a M1b} {
    vstrap m2 [x $label gate] [y $label gate] $ygnon 0.3
    via via2 [x $label gate] $ygnon
}
foreach label {M2a M2b} {
    vstrap m2 [x $label gate] [y $label gate] $yginv 0.3
    via via2 [x $label gate] $yginv
}
set xtrunk [expr {$ax + 6.0}]
hstrap m3 $ygnon [x M1a gate] [x M1b gate]
hstrap m3 $yginv [mirror [x M1b gate]] [mirror [x M1a gate]]

# Trunks from the capacitors' top plates down to the rails
foreach {xt yr} [list $xtrunk $yginv [mirror $xtrunk] $ygnon] {
    vstrap m4 $xt $ygnon $ydrop
    via via3 $xt $yr
}

# Switch groups: held columns to a Metal4 strap below them, the other
# side (po, vcm) down to a Metal3 strap further below
foreach {held other group} {
    ginv po {S3pd {0 1} S3p {0} S3 {0} S3d {0 1}}
    gnon vcm {S3bpd {0 1} S3bp {0} S3b {0} S3bd {0 1}}
} {
    foreach {label columns} $group {
        foreach k $columns {
            if {$held eq "gnon"} {set k [expr {1 - $k}]}
            set xs [x $label $k]
            vstrap m2 $xs [y $label $k] $ylow 0.2
            via via2 $xs $ylow
            via via3 $xs $ylow
            vstrap m4 $xs $ylow $yhold
        }
    }
}
hstrap m4 $yhold $xtrunk [x S3d 1]
hstrap m4 $yhold [x S3bd 0] [mirror $xtrunk]
foreach {label k} {S3p 1 S3 1} {
    vstrap m2 [x $label $k] [y $label $k] $yside 0.2
    via via2 [x $label $k] $yside
}
foreach {label k} {S3bp 0 S3b 0} {
    vstrap m2 [x $label $k] [y $label $k] $yside 0.2
    via via2 [x $label $k] $yside
}
via via3 $ax $yside
hstrap m3 $yside [expr {$ax - 19.4}] [x S3bp 0]

# Clocks of the switch groups, brought up from the bottom edge beside
# each group on Metal2. Across the group az1 runs on Metal2 and az1_n
# on Metal3 above it.
set raz1  14.4
set raz1n 15.0
foreach label {S3pd S3 S3bpd S3b} {
    gate_stub $label $yaz1
}
foreach label {S3p S3d S3bp S3bd} {
    set ya [expr {[y $label gate] + 0.2}]
    gate_stub $label $ya
    via via2 [x $label gate] $ya
    vstrap m3 [x $label gate] $ya $yaz1n
}

# The az1_n lines run on inward past the PMOS gates, and the right az1
# line a little, so that each held gate takes about as much coupling from
# az1_n as from az1, and the same as its mirror, which the ABBA rails
# alone leave unequal. The lengths come from the extracted couplings.
#        side  s    az1 run  az1_n run
set runs {
         1     ""   0.6      2.45
        -1     b    0.0      2.3
}
foreach {side s run1 run1n} $runs {
    set ra [expr {$ax + $side * $raz1}]
    set rn [expr {$ax + $side * $raz1n}]
    hstrap m2 $yaz1 [expr {[x S3${s}pd gate] - $side * $run1}] $ra
    hstrap m3 $yaz1n [expr {[x S3${s}p gate] - $side * $run1n}] $rn
    vstrap m2 $ra $ybus1 $yaz1 0.26
    via via2 $rn $yaz1n
    via via2 $rn $ybus2
    vstrap m2 $rn $ybus2 $yaz1n 0.26
}
hstrap m2 $ybus1 [expr {$ax - $raz1}] [expr {$ax + $raz1}]
hstrap m3 $ybus2 [expr {$ax - $raz1n}] [expr {$ax + $raz1n}]

# Capacitor top plates: ginv and gnon drop beside their switch groups,
# po leaves C2 on its left edge toward the S3 group
foreach xt [list $xtrunk [mirror $xtrunk]] {
    rect m6 [expr {$xt - 0.9}] [expr {$ydrop - 0.3}] [expr {$xt + 0.9}] [expr {$yc0 + 1.4}]
    rect m5 [expr {$xt - 0.5}] [expr {$ydrop - 0.3}] [expr {$xt + 0.5}] [expr {$ydrop + 1.0}]
    rect via5 [expr {$xt - 0.31}] [expr {$ydrop + 0.14}] [expr {$xt + 0.31}] [expr {$ydrop + 0.76}]
    via via4 $xt $ydrop
}

# po from the S3 group into C2's top plate on its left edge
set xc2l [expr {[x C2 plate] - 5.6}]
set xpo2 [expr {$xc2l - 1.6}]
rect m5 [expr {$xc2l - 2.0}] [expr {$yside - 0.7}] [expr {$xc2l - 0.4}] [expr {$yside + 0.7}]
rect m6 [expr {$xc2l - 1.5}] [expr {$yside - 0.9}] [expr {$xc2l + 2.0}] [expr {$yside + 0.9}]
rect via5 [expr {$xc2l - 1.1}] [expr {$yside - 0.31}] [expr {$xc2l - 0.48}] [expr {$yside + 0.31}]
via via4 $xpo2 $yside
via via3 $xpo2 $yside
hstrap m3 $yside $ax $xpo2

# Second and third stages. x joins C2's bottom plate, S5, S5d and the
# gates of M6 and M7 on Metal3; y runs on Metal4 above it.
set yx1 6.6
set yx2 9.3
foreach label {M7 M6} {
    vstrap m2 [x $label gate] [y $label gate] $yx1 0.3
    via via2 [x $label gate] $yx1
}
hstrap m3 $yx1 [x M7 gate] [x M6 gate]
vstrap m3 [x M6 gate] $yx1 $yx2
foreach {label k} {S5 1 S5d 0 S5d 1} {
    vstrap m2 [x $label $k] [y $label $k] $yx2 0.2
    via via2 [x $label $k] $yx2
}
hstrap m3 $yx2 [x S5 1] [x M6 gate]
set xplate [x S5d 0]
rect m5 [expr {$xplate - 0.5}] [expr {$yx2 + 0.3}] [expr {$xplate + 0.5}] [expr {[y C2 plate] - 5.0}]
via via4 $xplate [expr {$yx2 + 0.65}]
via via3 $xplate [expr {$yx2 + 0.65}]
vstrap m3 $xplate $yx2 [expr {$yx2 + 0.65}]

set yy [expr {[y M7 1] - 0.2}]
foreach {label k} {M7 1 M6 0} {
    stack [x $label $k] $yy 2 4
}
vstrap m2 [x S5 0] [y S5 0] $yx2 0.2
stack [x S5 0] $yx2 2 4
foreach label {M8 M9} {
    stack [x $label gate] [y $label gate] 2 4
    vstrap m4 [x $label gate] $yy [y $label gate] 0.38
}
hstrap m4 $yy [x S5 0] [x M9 gate] 0.38
vstrap m4 [x S5 0] $yy $yx2 0.38

# Clocks of S5 and S5d to the right edge
set xright [expr {[x M9 1] + 0.8}]
vstrap m2 [x S5 gate] [y S5 gate] 7.3 0.2
hstrap m2 7.3 [x S5 gate] $xright
vstrap m2 [x S5d gate] [y S5d gate] 7.9 0.2
hstrap m2 7.9 [x S5d gate] $xright

# Power-down hold: drain on the x strap, source across on Metal2 and
# down on Metal1 to the substrate tie between M8 and M9, gate to the
# right edge
set ypd 8.75
set yclamp [expr {[y MPD 0] + 0.15}]
set xhold [expr {([x M8 1] + [x M9 0]) / 2}]
via via2 [x MPD 0] $yclamp
hstrap m3 $yx2 [x M6 gate] [x MPD 0]
vstrap m3 [x MPD 0] $yx2 $yclamp
hstrap m2 $yclamp [x MPD 1] $xhold
via via1 $xhold $yclamp
vstrap m1 $xhold $ysub $yclamp
gate_stub MPD $ypd
hstrap m2 $ypd [x MPD gate] $xright 0.2

# out to the right edge, vdda of M6 and M8 from a well tie below them
set yout 4.7
foreach {label k} {M8 1 M9 0} {
    vstrap m2 [x $label $k] [y $label $k] $yout 0.2
    via via2 [x $label $k] $yout
}
hstrap m3 $yout [x M8 1] $xright
set ywell 3.6
set xvdd [expr {([x M6 1] + [x M8 0]) / 2}]
foreach {label k} {M6 1 M8 0} {
    vstrap m2 [x $label $k] [y $label $k] 4.4 0.2
}
hstrap m2 4.4 [x M6 1] [x M8 0]
vstrap m2 $xvdd $ywell 4.4
rect nwell [expr {[x M6 0] - 0.77}] [expr {$ywell - 0.95}] [expr {[x M8 1] + 0.77}] [expr {[y M6 0] + 0.87}]
tie hvnsd hvnsc [expr {[x M6 0] - 0.1}] [expr {[x M8 1] + 0.1}] $ywell
stack $xvdd $ywell 1 4

# vdda: the well tie above the mirror and switch PMOS, out to the left
# edge and round the bottom to the later stages' well
set xw1 [expr {[x S3bp 0] - 0.77}]
set xw2 [expr {[x S3p 1] + 0.77}]
rect nwell $xw1 [expr {[y M34 0] - 2.7}] $xw2 [expr {$yvdd + 0.95}]
tie hvnsd hvnsc [expr {$xw1 + 0.65}] [expr {$xw2 - 0.65}] $yvdd
foreach k {1 3} {
    via via1 [x M34 $k] [expr {[y M34 $k] + 1.5}]
    vstrap m2 [x M34 $k] [expr {[y M34 $k] + 1.5}] $yvdd 0.2
    via via1 [x M34 $k] $yvdd
}
set xleft 0.3
hstrap m1 $yvdd $xleft [expr {$xw1 + 0.65}] 0.3
stack $xleft $yvdd 1 4
vstrap m4 $xleft $ybus3 $yvdd
hstrap m4 $ybus3 $xleft $xvdd
vstrap m4 $xvdd $ybus3 $ywell

# vssa: substrate tie under the pair, the dummies, M5, M7, M9, the shield
# and C1b's bottom plate
set xtie2 [expr {[x M9 1] + 0.5}]
tie hvpsd hvpsc 0.5 $xtie2 $ysub
foreach {label k} {DL 0 DL 1 DR 0 DR 1 M5 0 M7 0 M9 1} {
    vstrap m2 [x $label $k] [y $label $k] $ysub 0.2
    via via1 [x $label $k] $ysub
}
foreach {label k} {DL 0 DR 1} {
    set xg [x $label gate]
    set xc [x $label $k]
    rect m2 [expr {min($xg, $xc) - 0.1}] [expr {[y $label gate] - 0.9}] \
        [expr {max($xg, $xc) + 0.1}] [expr {[y $label gate] + 0.1}]
    vstrap m2 $xg [y $label gate] $yshield 0.3
    via via2 $xg $yshield
}
hstrap m3 $yshield [x DL gate] [x DR gate]
set xc1b 1.0
rect m5 [expr {$xc1b - 0.5}] [expr {$yvdd + 0.5}] [expr {$xc1b + 0.5}] [expr {$yc0 + 0.5}]
via via4 $xc1b [expr {$yvdd + 0.8}]
stack $xc1b [expr {$yvdd + 0.8}] 2 4
vstrap m2 $xc1b $ysub [expr {$yvdd + 0.8}] 0.3
via via1 $xc1b $ysub

# vbn from the tail's gate to the left edge
via via2 [x M5 gate] [y M5 gate]
hstrap m3 [y M5 gate] 0.5 [x M5 gate]

# Input switches: cin on C1's bottom plate, vin, vref, smp and cmp to the
# right edge
set xedge [expr {[x S1 1] + 1.3}]
foreach label {S1 S2} {via via2 [x $label 0] [y $label 0]}
vstrap m3 [x S1 0] [y S1 0] [y S2 0]
set ycin [expr {([y S1 0] + [y S2 0]) / 2}]
rect m5 [expr {[x C1 plate] + 9.0}] [expr {$ycin - 0.6}] [expr {[x S1 0] + 0.3}] [expr {$ycin + 0.6}]
via via4 [x S1 0] $ycin
via via3 [x S1 0] $ycin
foreach label {S1 S2} {
    via via2 [x $label 1] [y $label 1]
    hstrap m3 [y $label 1] [x $label 1] $xedge
    set yg [expr {[y $label gate] - 0.6}]
    gate_stub $label $yg
    hstrap m2 $yg [x $label gate] $xedge
}

# A substrate tie beside the input switches, within latch-up reach
tie hvpsd hvpsc [expr {[x S1 0] - 0.4}] [expr {[x S1 1] + 0.4}] [expr {[y S1 gate] - 1.4}]

# ----------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------

set pins [list \
    vdda  m1 $xleft $yvdd \
    vssa  m1 1.3 $ysub \
    vin   m3 $xedge [y S1 1] \
    vref  m3 $xedge [y S2 1] \
    vcm   m3 0.6 $yside \
    vbn   m3 0.6 [y M5 gate] \
    az1   m2 $ax $ybus1 \
    az1_n m3 $ax $ybus2 \
    az2   m2 $xright 7.3 \
    az2_n m2 $xright 7.9 \
    smp   m2 $xedge [expr {[y S1 gate] - 0.6}] \
    cmp   m2 $xedge [expr {[y S2 gate] - 0.6}] \
    out   m3 $xright $yout \
    pd    m2 $xright $ypd]
set index 1
foreach {net layer px py} $pins {
    box values [snap [expr {$px - 0.1}]]um [snap [expr {$py - 0.1}]]um \
        [snap [expr {$px + 0.1}]]um [snap [expr {$py + 0.1}]]um
    label $net c $layer
    port make $index
    incr index
}

select top cell
puts "comparator: [box values]"
cd $folder
writeall force
gds write comparator.gds
quit -noprompt
