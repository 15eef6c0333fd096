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
}

# Capacitor sizes
#        name    w      l
set caps {
         C1      18.0   18.0
         C1b     18.0   18.0
         C2      10.0   10.0
}

# Ports in the schematic's order
set ports {vdda vssa vin vref vcm vbn az1 az1_n az2 az2_n smp cmp out}

set folder [file normalize build/layout]
file mkdir $folder

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# The centre is snapped first, so that a via keeps its full size and
# the cut is not lost.
proc square {layer x y half} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# One via cut between two metals, with 0.05 um of metal around it
array set below {via1 m1 via2 m2 via3 m3 via4 m4}
array set above {via1 m2 via2 m3 via3 m4 via4 m5}
proc via {cut x y {pads 1}} {
    global below above
    if {$pads} {
        square $below($cut) $x $y 0.15
        square $above($cut) $x $y 0.15
    }
    square $cut $x $y 0.1
}

# ----------------------------------------------------------------------
# Devices and their terminals
# ----------------------------------------------------------------------

foreach {name device w l nf} $sizes {
    set size($name) [list $device $w $l $nf]
}
foreach {name w l} $caps {
    set capsize($name) [list $w $l]
}

# The gate is contacted at one end only, the bottom unless the device is
# listed in gates_up. Source and drain vias stop short of the gate strip
# of a multi-finger device, which the generator draws 0.15 um from them
# at full coverage.
proc generate {device finger l fingers up} {
    set cover [expr {$fingers > 1 ? 90 : 100}]
    return [magic::gencell_makecell sg13g2::$device w $finger l $l \
        nf $fingers guard 0 topc $up botc [expr {!$up}] \
        conn_gates [expr {$fingers > 1}] viasrc $cover viadrn $cover \
        gate_to_polycont [gate_space $finger]]
}

# Under 0.5 um the generator puts the gate contact too close to the
# source and drain contacts for Metal1 and Metal2 spacing.
proc gate_space {finger} {
    return [expr {$finger < 0.5 ? 0.30 : 0.22}]
}

# Pitch of the source and drain contacts of the kit's generator
proc pitch {l} {return [expr {$l + 0.38}]}

# Draws one kit device with its origin at (x, y). The contacts, left to
# right, take the nets in contacts and the gate takes gate. Positions
# come from the generator's own labels, since it shifts a device whose
# gate is contacted at one end only.
set terminals {}
set current   1
proc device {label name fingers x y contacts gate} {
    global size terminals current gates_up
    lassign $size($name) device w l nf
    set finger [expr {$w / $nf}]
    set up [expr {$label in $gates_up}]
    set cell [generate $device $finger $l $fingers $up]
    load $cell
    set drain [label_at [expr {$fingers > 1 ? "D0" : "D"}]]
    set gate_contact [label_at G]
    select top cell
    lassign [box values] llx lly urx ury
    load comparator
    box values [snap [expr {$x + $llx}]]um [snap [expr {$y + $lly}]]um \
        [snap [expr {$x + $llx}]]um [snap [expr {$y + $lly}]]um
    getcell $cell
    identify $label

    # Under 0.4 um the generator's contact Metal1 is below the minimum
    # area, so it is lengthened away from the gate.
    set pitch [pitch $l]
    for {set k 0} {$k <= $fingers} {incr k} {
        set cx [expr {$x + ($k - $fingers / 2.0) * $pitch}]
        set cy [expr {$y + [lindex $drain 1]}]
        set kind [expr {$up ? "contact_low" : "contact"}]
        lappend terminals [lindex $contacts $k] $cx $cy drains$current $kind
        if {$finger < 0.4} {
            rect m1 [expr {$cx - 0.13}] $cy [expr {$cx + 0.13}] [expr {$cy + 0.4}]
        }
    }
    set gx [expr {$x + [lindex $gate_contact 0]}]
    set gy [expr {$y + [lindex $gate_contact 1]}]
    if {$up} {
        lappend terminals $gate $gx $gy drains$current gate_up
    } else {
        lappend terminals $gate $gx $gy gates$current gate
    }
}

# Point of a label in the cell being edited
proc label_at {name} {
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [list [snap $x1] [snap $y1]]
}

# Width of a device cell, for placing a row left to right
proc width {label name fingers} {
    global size gates_up
    lassign $size($name) device w l nf
    set cell [generate $device [expr {$w / $nf}] $l $fingers [expr {$label in $gates_up}]]
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    load comparator
    return [list [expr {-$llx}] $urx [expr {-$lly}] $ury]
}

# Places a row of devices from x0, centred on y, gap um apart
proc row {x0 y gap list} {
    global placed
    set x $x0
    set top -1e9
    set bottom 1e9
    foreach {label name fingers contacts gate} $list {
        if {$label eq "gap"} {
            set x [expr {$x + $name}]
            continue
        }
        lassign [width $label $name $fingers] left right down up
        set placed($label) [list $x [expr {$x + $left + $right}]]
        set x [expr {$x + $left}]
        device $label $name $fingers $x $y $contacts $gate
        set x [expr {$x + $right + $gap}]
        set top    [expr {max($top, $y + $up)}]
        set bottom [expr {min($bottom, $y - $down)}]
    }
    return [list $x0 $bottom [expr {$x - $gap}] $top]
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

# Each row hangs its sources and drains on Metal4 tracks in the channel
# above it and its gates on tracks in the channel below it, through
# Metal3 stubs. A Metal3 spine joins the tracks of one net, at the left
# for the preamp and at the right for the later stages. The later stages
# sit beside the loads, next to C2, so that their swinging nets stay
# short and away from the held gates.
#        label   size    fingers  contacts               gate
set switches {
         S3bd    S3bd    1        {gnon gnon}            az1_n
         S3b     S3b     1        {gnon vcm}             az1
         S3      S3      1        {po ginv}              az1
         S3d     S3d     1        {ginv ginv}            az1_n
         S1      S1      1        {vin cin}              smp
         S2      S2      1        {vref cin}             cmp
}
set pair {
         DL      M1      1        {vssa vssa}            vssa
         M1a     M1      2        {mir tail mir}         gnon
         M2a     M2      2        {po tail po}           ginv
         M2b     M2      2        {po tail po}           ginv
         M1b     M1      2        {mir tail mir}         gnon
         DR      M1      1        {vssa vssa}            vssa
         M5      M5      1        {tail vssa}            vbn
}
set loads {
         S3bpd   S3bpd   1        {gnon gnon}            az1
         S3bp    S3bp    1        {gnon vcm}             az1_n
         S3p     S3p     1        {po ginv}              az1_n
         S3pd    S3pd    1        {ginv ginv}            az1
         M34     M3      4        {po vdda mir vdda po}  mir
         M6      M6      1        {y vdda}               x
         M8      M8      1        {out vdda}             y
         gap     3.0     -        -                      -
         S5      S5      1        {y x}                  az2
         S5d     S5d     1        {x x}                  az2_n
         M7      M7      1        {y vssa}               x
         M9      M9      1        {out vssa}             y
}
#        label   size    top plate  bottom plate
set plates {
         C1b     C1b     gnon       vssa
         C1      C1      ginv       cin
         C2      C2      po         x
}

set held        {ginv gnon}
set swinging    {x y out}
set clocks      {az1 az1_n az2 az2_n smp cmp}
set later       {x y out az2 az2_n}
set gates_up    {M6 M7 M8 M9}
set pitch_track 0.9
set track_width 0.2
set gap         1.2

proc nets {list what} {
    global gates_up
    set found {}
    foreach {label name fingers contacts gate} $list {
        if {$label eq "gap"} continue
        set up [expr {$label in $gates_up}]
        if {$what eq "up"} {
            foreach net $contacts {
                if {$net ni $found} {lappend found $net}
            }
            if {$up && $gate ni $found} {lappend found $gate}
        } elseif {!$up && $gate ni $found} {
            lappend found $gate
        }
    }
    return $found
}

# Lays out a channel's tracks from y and returns its top. The held gates
# take the tracks nearest the terminals that feed the channel, so that
# no other stub crosses them. A supply track parts the held gates, the
# other signals, the clocks and each swinging output from one another.
# Above the top row the outputs of the later stages take the tracks
# nearest the devices, which keeps their stubs short. Their tracks stay
# at the right end of the row, clear of every held stub.
set outputs_first {drains3}

set channels {}
proc channel {name y nets side {tap ""}} {
    global channels pitch_track track held swinging clocks outputs_first
    set groups {}
    foreach class [list $held signals $clocks] {
        set group {}
        foreach net $nets {
            if {$net in {vssa vdda}} continue
            set signal [expr {$net ni $held && $net ni $clocks && $net ni $swinging}]
            if {$net in $class || ($class eq "signals" && $signal)} {lappend group $net}
        }
        if {[llength $group] > 0} {lappend groups $group}
    }
    set outputs {}
    foreach net $nets {
        if {$net in $swinging} {lappend outputs [list $net]}
    }
    if {$name in $outputs_first} {
        set groups [concat $outputs $groups]
    } else {
        set groups [concat $groups $outputs]
    }
    set shields {vssa vdda vssa:2 vdda:2 vssa:3 vdda:3}
    set order [lindex $groups 0]
    foreach group [lrange $groups 1 end] {
        lappend order [lindex $shields 0] {*}$group
        set shields [lrange $shields 1 end]
    }
    foreach net {vssa vdda} {
        if {$net in $nets && $net ni $order} {lappend order $net}
    }
    if {$side eq "above"} {set order [lreverse $order]}
    if {$tap ne ""} {
        set track($name,tap) [list $tap [expr {$y + 0.3}]]
        set y [expr {$y + 1.2}]
    }
    set y [expr {$y + 0.6}]
    foreach net $order {
        set track($name,$net) $y
        set y [expr {$y + $pitch_track}]
    }
    lappend channels $name $order
    return [expr {$y + 0.3}]
}

proc extent {list} {
    set up 0
    set down 0
    foreach {label name fingers contacts gate} $list {
        if {$label eq "gap"} continue
        lassign [width $label $name $fingers] left right below above
        set up   [expr {max($up, $above)}]
        set down [expr {max($down, $below)}]
    }
    return [list $down $up]
}

# One row of devices between its gate channel below and its source and
# drain channel above
proc stack {index y list tap spacing} {
    global gap current
    set y [channel gates$index $y [nets $list down] above $tap]
    lassign [extent $list] down up
    set centre [expr {$y + $gap + $down}]
    set current $index
    set bounds [row 0 $centre $spacing $list]
    set top [channel drains$index [expr {$centre + $up + $gap}] [nets $list up] below]
    return [list $top $centre $bounds]
}

load comparator
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

# Bottom to top: switches, input pair, loads, capacitors
lassign [stack 1 0 $switches hvpsd $gap] y y1 bounds1
lassign [stack 2 $y $pair hvpsd $gap] y y2 bounds2
lassign [stack 3 $y $loads hvnsd 0.6] y y3 bounds3
lassign [extent $loads] down up
set nwell_top [expr {$y3 + $up}]
set nwell_right [lindex $placed(M8) 1]

set plate_nets {}
foreach {label name top bottom} $plates {
    foreach net [list $top $bottom] {
        if {$net ni $plate_nets} {lappend plate_nets $net}
    }
}
set y [channel plates $y $plate_nets above]

# Capacitors side by side in one orientation, with their bottom plates
# on Metal5. The top plate leaves on TopMetal1 and drops through TopVia1
# beside the bottom plate.
set base [expr {$y + 5.0}]
set x 0.0
foreach {label name top bottom} $plates {
    lassign $capsize($name) w l
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    load comparator
    set cx [expr {$x - $llx}]
    set cy [expr {$base - $lly}]
    box values [snap $x]um [snap $base]um [snap $x]um [snap $base]um
    getcell $cell
    identify $label
    set x [expr {$cx + $urx + 1.3}]

    set xt [expr {$cx - 3.0}]
    rect m6   [expr {$xt - 1.0}] [expr {$base - 2.4}] [expr {$xt + 1.0}] $cy
    rect m5   [expr {$xt - 0.6}] [expr {$base - 2.9}] [expr {$xt + 0.6}] [expr {$base - 1.0}]
    square via5 $xt [expr {$base - 1.6}] 0.6
    set xb [expr {$cx + 3.0}]
    rect m5   [expr {$xb - 0.5}] [expr {$base - 2.9}] [expr {$xb + 0.5}] [expr {$base + 0.5}]
    foreach {net xs} [list $top $xt $bottom $xb] {
        via via4 $xs [expr {$base - 2.6}]
        rect m4 [expr {$xs - 0.2}] [expr {$base - 3.3}] [expr {$xs + 0.2}] [expr {$base - 2.6}]
        lappend terminals $net $xs [expr {$base - 3.3}] plates plate
    }
}

# ----------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------

# Stubs from every terminal to its track. Every Via2 sits on a Metal2
# pad of the minimum area, away from the device on a gate and away from
# the gate contact on a source or drain.
foreach {net x y name kind} $terminals {
    set ty $track($name,$net)
    switch $kind {
        gate {
            rect m2 [expr {$x - 0.13}] [expr {$y - 0.6}] [expr {$x + 0.13}] [expr {$y + 0.05}]
            set y [expr {$y - 0.4}]
        }
        gate_up {
            rect m2 [expr {$x - 0.13}] [expr {$y - 0.05}] [expr {$x + 0.13}] [expr {$y + 0.6}]
            set y [expr {$y + 0.4}]
        }
        contact {
            rect m2 [expr {$x - 0.15}] [expr {$y + 0.05}] [expr {$x + 0.15}] [expr {$y + 0.6}]
            set y [expr {$y + 0.2}]
        }
        contact_low {
            rect m2 [expr {$x - 0.15}] [expr {$y - 0.6}] [expr {$x + 0.15}] [expr {$y - 0.05}]
            set y [expr {$y - 0.2}]
        }
    }
    if {$kind eq "plate"} {via via3 $x $y} else {via via2 $x $y 0}
    rect m3 [expr {$x - 0.15}] [expr {min($y, $ty) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($y, $ty) + 0.15}]
    via via3 $x $ty
    if {![info exists span($name,$net)]} {
        set span($name,$net) [list $x $x]
        lappend used($net) $name
    }
    lassign $span($name,$net) low high
    set span($name,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Spines for nets on more than one channel and for the taps. At the left
# supply spines shield the held gates from the devices and part them from
# the other signals and the clocks. At the right they part the spines of
# the swinging outputs.
set right [expr {max([lindex $bounds1 2], [lindex $bounds2 2], [lindex $bounds3 2])}]
set left_x  -2.0
set right_x [expr {$right + 2.0}]
set signals {}
foreach net [lsort [array names used]] {
    if {$net ni [concat $held $clocks $later vssa vdda po mir]} {lappend signals $net}
}
set preamp {po mir}
foreach net [concat $preamp vssa $held vdda $signals vssa $clocks] {
    if {![info exists used($net)]} continue
    if {[llength $used($net)] > 1 || $net in {vdda vssa}} {
        lappend spine($net) $left_x
        set left_x [expr {$left_x - $pitch_track}]
    }
}
foreach net {x vssa y vdda out} {
    if {$net in $swinging && [llength $used($net)] < 2} continue
    lappend spine($net) $right_x
    set right_x [expr {$right_x + $pitch_track}]
}

# A substrate or well tie along a channel's bottom, from x1 to x2, held
# by the spine at spine_x
proc tap {diffusion contact x1 x2 y spine_x net} {
    global reach
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] \
        [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.15}] [expr {$y - 0.15}] \
        [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    via via1 $spine_x $y
    rect m2 [expr {$spine_x - 0.15}] $y [expr {$spine_x + 0.15}] [expr {$y + 0.6}]
    via via2 $spine_x [expr {$y + 0.6}]
    lappend reach($net,$spine_x) [expr {$y + 0.6}]
}

foreach {name order} $channels {
    if {[info exists track($name,tap)]} {
        lassign $track($name,tap) diffusion ty
        set sx [lindex $spine(vssa) 0]
        if {$diffusion eq "hvpsd"} {
            tap hvpsd hvpsc [expr {$sx - 0.5}] [expr {$right - 1.0}] $ty $sx vssa
        } else {
            set sx [lindex $spine(vdda) 0]
            set x1 [expr {$sx - 0.5}]
            tap hvnsd hvnsc $x1 [expr {$nwell_right - 1.0}] $ty $sx vdda
            rect nwell [expr {$x1 - 1.0}] [expr {$ty - 1.3}] $nwell_right $nwell_top

            # The later stages' NMOS beside the loads tie the substrate
            # to the right vssa spine.
            set sx [lindex $spine(vssa) end]
            tap hvpsd hvpsc [expr {[lindex $placed(S5) 0] - 0.5}] [expr {$sx + 0.5}] $ty $sx vssa
        }
    }
    foreach key $order {
        set net [lindex [split $key :] 0]
        set ty $track($name,$key)
        if {[info exists span($name,$key)]} {
            lassign $span($name,$key) low high
        } else {
            lassign [list 1e9 -1e9] low high
        }
        if {[info exists spine($net)]} {
            foreach sx $spine($net) {
                set low  [expr {min($low, $sx)}]
                set high [expr {max($high, $sx)}]
                via via3 $sx $ty
                lappend reach($net,$sx) $ty
            }
        }
        set short [expr {max(0.0, 0.4 - ($high - $low)) / 2}]
        set low  [expr {$low - $short}]
        set high [expr {$high + $short}]
        rect m4 [expr {$low - 0.2}] [expr {$ty - $track_width / 2}] \
            [expr {$high + 0.2}] [expr {$ty + $track_width / 2}]
        set where($net) [list m4 [expr {($low + $high) / 2}] $ty]
    }
}
foreach net [array names spine] {
    foreach sx [lreverse $spine($net)] {
        set ys [lsort -real $reach($net,$sx)]
        rect m3 [expr {$sx - 0.1}] [expr {[lindex $ys 0] - 0.6}] \
            [expr {$sx + 0.1}] [expr {[lindex $ys end] + 0.2}]
        set where($net) [list m3 $sx [expr {[lindex $ys 0] - 0.4}]]
    }
}

# ----------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------

set index 1
foreach net $ports {
    lassign $where($net) layer x y
    square $layer $x $y 0.1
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
