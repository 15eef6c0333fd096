# ----------------------------------------------------------------------
# ladder_row.tcl    Magic layout script of one ladder row
# ----------------------------------------------------------------------

# Units stand in one column with the current along y, head to head, so
# that each link is a short Metal1 bar across the whole 15 um head. The
# row is symmetric about its middle junction, because the ladder mirrors
# every other row about the horizontal axis and abuts them side by side.

set pitch  2.6
set end    8.0
set units  16
set xleft  0.5
set xright 15.5
set width  21.4
set height [expr {2 * $end + ($units + 2) * $pitch}]

set folder [file normalize build/layout/ladder_row]
file mkdir $folder

# Ports in the schematic's order
set ports {vssa bot top rowsel allow ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8
           ref9 ref10 ref11 ref12 ref13 ref14 ref15 coarse}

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

# A kit cell placed with its lower left corner at (x, y)
proc place {cell x y {orient 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell $orient
}

# Metal1 to Metal5 over one rectangle, with a via field between each
# pair of layers. Magic draws each via layer as an array of cuts.
proc plate {x1 y1 x2 y2} {
    foreach layer {m1 m2 m3 m4 m5} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach cut {via1 via2 via3 via4} {
        rect $cut [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
}

load ladder_row
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

# ----------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------

# Unit i sits at y(i), with the dummies at i = 0 and 17
proc y {i} {global end pitch; return [expr {$end + ($i + 0.5) * $pitch}]}
set xunit [expr {($xleft + $xright) / 2.0}]

# Magic's unit goes through extblock.py, which adds the EXTBlock layer
# that the LVS deck needs, and comes back as a read-only GDS cell.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set drawn [magic::gencell_makecell sg13g2::rppd w 15 l 1 guard 0 bar 0 vias 0]
load $drawn
gds write $folder/unit_drawn.gds
exec $python design/ladder_row/extblock.py $folder/unit_drawn.gds $folder/ladder_unit.gds ladder_unit
load ladder_row
gds readonly true
gds read $folder/ladder_unit.gds
load ladder_row
set unit ladder_unit
for {set i 0} {$i <= $units + 1} {incr i} {
    place $unit [expr {$xunit - 7.5}] [expr {[y $i] - 0.93}]
}

# Links: Metal1 between the head contacts of each unit and the next
for {set k 1} {$k < $units} {incr k} {
    rect m1 [expr {$xleft + 0.02}] [expr {[y $k] + 0.6}] [expr {$xright - 0.02}] [expr {[y [expr {$k + 1}]] - 0.6}]
}

# ----------------------------------------------------------------------
# Row ends
# ----------------------------------------------------------------------

# Each end is a plate over its dummy, which is shorted to that end. The
# top plate spans the whole width and the bottom plate the units alone,
# so that a mirrored neighbour's bottom plate meets this top plate at
# the row boundary and nothing else touches.
set ybot [expr {[y 1] - 0.6}]
set ytop [expr {[y $units] + 0.6}]
set yabove [y [expr {$units + 1}]]
plate 0 0 [expr {$xright - 0.02}] $ybot
plate [expr {$xleft + 0.02}] $ytop [expr {$xright - 0.02}] $height
plate [expr {$xleft + 0.02}] $yabove $width $height

# ----------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------

# Fine switches at each junction and the coarse switch at the top end,
# gate contact to the right, tap below, line above
set switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 0.45 nf 1 guard 0 \
    topc 0 botc 1 viasrc 0 viadrn 0]
set xswitch 16.3
set xcontact [expr {$xswitch + 1.18}]
set xgate    [expr {$xswitch + 2.4}]
set xrowsel  [expr {$xgate + 0.55}]
set xallow   [expr {$xgate + 1.35}]

for {set k 1} {$k <= $units} {incr k} {
    set yj [expr {[y $k] + $pitch / 2.0}]
    place $switch $xswitch [expr {$yj - 0.565}] 270
    set junction($k) $yj

    # Tap line from the link to the lower terminal
    rect m1 [expr {$xright - 0.1}] [expr {$yj - 0.545}] [expr {$xcontact + 0.2}] [expr {$yj - 0.285}]

    # Upper terminal up to Metal3
    via via1 [expr {$xcontact + 0.45}] [expr {$yj + 0.415}]
    vstrap m2 [expr {$xcontact + 0.45}] [expr {$yj + 0.415}] [expr {$yj + 0.2}] 0.38
    via via2 [expr {$xcontact + 0.45}] [expr {$yj + 0.2}]

    rect m1 $xgate [expr {$yj - 0.13}] $xrowsel [expr {$yj + 0.13}]
    rect m2 $xgate [expr {$yj - 0.15}] $xrowsel [expr {$yj + 0.15}]
    via via1 $xrowsel $yj
}

# Reference lines across the row on Metal3, one over each junction, so
# that a mirrored row puts its tap k under line 16 - k
for {set k 1} {$k < $units} {incr k} {
    rect m3 0 [expr {$junction($k) - 0.15}] $width [expr {$junction($k) + 0.15}]
}

# rowsel and allow on Metal2 down to the bottom edge
rect m2 [expr {$xrowsel - 0.15}] 0 [expr {$xrowsel + 0.15}] [expr {$junction(15) + 0.15}]
set yc $junction($units)
hstrap m2 $yc $xrowsel $xallow 0.3
rect m2 [expr {$xallow - 0.15}] 0 [expr {$xallow + 0.15}] [expr {$yc + 0.15}]

# Substrate tie beside the switches, down to the bottom edge on Metal1
set xtie [expr {$width - 0.8}]
rect hvpsd [expr {$xtie - 0.3}] 0.6 [expr {$xtie + 0.3}] [expr {$yabove - 1.0}]
rect hvpsc [expr {$xtie - 0.08}] 0.8 [expr {$xtie + 0.08}] [expr {$yabove - 1.2}]
rect m1 [expr {$xtie - 0.15}] 0 [expr {$xtie + 0.15}] [expr {$yabove - 1.05}]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

set pins [list \
    vssa   m1 $xtie 0.2 \
    bot    m1 1.0 1.0 \
    top    m1 $xunit [expr {$height - 1.0}] \
    rowsel m2 $xrowsel 0.2 \
    allow  m2 $xallow 0.2]
for {set k 1} {$k < $units} {incr k} {
    lappend pins ref$k m3 0.2 $junction($k)
}
lappend pins coarse m3 [expr {$xcontact + 0.45}] [expr {$yc + 0.2}]

set index 1
foreach {net layer px py} $pins {
    box values [snap [expr {$px - 0.1}]]um [snap [expr {$py - 0.1}]]um \
        [snap [expr {$px + 0.1}]]um [snap [expr {$py + 0.1}]]um
    label $net c $layer
    port make $index
    incr index
}

select top cell
puts "ladder_row: [box values]"
cd $folder
writeall force
gds write ladder_row.gds
quit -noprompt
