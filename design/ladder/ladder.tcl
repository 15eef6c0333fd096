# ----------------------------------------------------------------------
# ladder.tcl    Magic layout script of the 256-unit ladder
# ----------------------------------------------------------------------

# Sixteen rows abut side by side with a dummy row at each end. Every
# other row is flipped top to bottom, so that the top plate of one row
# meets the bottom plate of the next and the ladder runs up and down in
# turn. The reference lines run straight through every row.

set rows 16

set folder [file normalize build/layout/ladder]
file mkdir $folder
addpath [file normalize build/layout/ladder_row]

# Ports in the order of the ladder's subcircuit
set ports {vssa vrefp vrefn}
for {set r 0} {$r < $rows} {incr r} {lappend ports rowsel$r}
lappend ports allow
for {set k 1} {$k < $rows} {incr k} {lappend ports ref$k}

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

# ----------------------------------------------------------------------
# Row cell
# ----------------------------------------------------------------------

# Pin positions are read from the row's own labels
load ladder_row
select top cell
lassign [box values] llx lly width height
foreach pin {vssa rowsel allow coarse} {
    box values 0 0 0 0
    findlabel $pin
    lassign [box values] x1 y1 x2 y2
    set pin_x($pin) [expr {($x1 + $x2) / 2.0}]
    set pin_y($pin) [expr {($y1 + $y2) / 2.0}]
}
for {set k 1} {$k < $rows} {incr k} {
    box values 0 0 0 0
    findlabel ref$k
    lassign [box values] x1 y1 x2 y2
    set line($k) [expr {($y1 + $y2) / 2.0}]
}

load ladder
catch {cellname delete (UNNAMED)}

# Column c holds the left dummy (c = 0), row c - 1, or the right dummy
# (c = 17). Odd rows and the left dummy are flipped.
proc column_x {c} {global width; return [expr {$c * $width}]}
proc flipped {c} {return [expr {$c % 2 == 0 && $c < 17}]}
proc row_y {c y} {
    global height
    return [expr {[flipped $c] ? $height - $y : $y}]
}

for {set c 0} {$c < $rows + 2} {incr c} {
    set x [column_x $c]
    box values [snap $x]um 0um [snap $x]um 0um
    getcell ladder_row [expr {[flipped $c] ? "v" : "0"}]
}

# ----------------------------------------------------------------------
# Coarse lines
# ----------------------------------------------------------------------

# Row r drives line r + 1 from its coarse switch on Metal4
for {set r 0} {$r < $rows - 1} {incr r} {
    set c [expr {$r + 1}]
    set xc [expr {[column_x $c] + $pin_x(coarse)}]
    set yc [row_y $c $pin_y(coarse)]
    via via3 $xc $yc
    vstrap m4 $xc $yc $line([expr {$r + 1}])
    via via3 $xc $line([expr {$r + 1}])
}

# ----------------------------------------------------------------------
# Edge straps
# ----------------------------------------------------------------------

# Each row's rowsel, allow and substrate tie leave at its bottom edge,
# which is the ladder's top edge in a flipped row. allow gathers on
# Metal3 one micron outside each edge, vssa on Metal1 two microns out.
set yout(0) -1.0
set yout(1) [expr {$height + 1.0}]
set ysub(0) -2.0
set ysub(1) [expr {$height + 2.0}]
set xfirst -2.0
set xlast [expr {[column_x [expr {$rows + 2}]] + 2.0}]
foreach side {0 1} {
    hstrap m3 $yout($side) -1.2 $xlast 0.4
    hstrap m1 $ysub($side) $xfirst $xlast 0.4
}
vstrap m3 -1.2 $yout(0) $yout(1) 0.4
vstrap m1 $xfirst $ysub(0) $ysub(1) 0.4

for {set c 0} {$c < $rows + 2} {incr c} {
    set side [flipped $c]
    set x [column_x $c]
    set edge [expr {$side ? $height : 0}]

    # Substrate tie
    set xt [expr {$x + $pin_x(vssa)}]
    rect m1 [expr {$xt - 0.15}] $edge [expr {$xt + 0.15}] $ysub($side)

    # allow, or vssa for row 15 and the dummies
    set xa [expr {$x + $pin_x(allow)}]
    if {$c >= 1 && $c <= $rows - 1} {
        rect m2 [expr {$xa - 0.15}] $edge [expr {$xa + 0.15}] $yout($side)
        via via2 $xa $yout($side)
    } else {
        rect m2 [expr {$xa - 0.15}] $edge [expr {$xa + 0.15}] $ysub($side)
        via via1 $xa $ysub($side)
    }

    # Dummy rows also tie rowsel to vssa
    if {$c == 0 || $c == $rows + 1} {
        set xr [expr {$x + $pin_x(rowsel)}]
        rect m2 [expr {$xr - 0.15}] $edge [expr {$xr + 0.15}] $ysub($side)
        via via1 $xr $ysub($side)
    }
}

# Dummy rows: the far plate is strapped to the near one on Metal2 along
# the row's edge, so the dummy's units carry no current
foreach x [list 0 [column_x [expr {$rows + 1}]]] {
    rect m2 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] $height
}

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

set pins [list \
    vssa  m1 0 $ysub(0) \
    vrefp m1 [expr {[column_x $rows] + 1.0}] 1.0 \
    vrefn m1 [expr {[column_x 1] + 1.0}] 1.0]
for {set r 0} {$r < $rows} {incr r} {
    set c [expr {$r + 1}]
    lappend pins rowsel$r m2 [expr {[column_x $c] + $pin_x(rowsel)}] [row_y $c 0.2]
}
lappend pins allow m3 -1.2 0
for {set k 1} {$k < $rows} {incr k} {
    lappend pins ref$k m3 0.2 $line($k)
}

set index 1
foreach {net layer px py} $pins {
    box values [snap [expr {$px - 0.1}]]um [snap [expr {$py - 0.1}]]um \
        [snap [expr {$px + 0.1}]]um [snap [expr {$py + 0.1}]]um
    label $net c $layer
    port make $index
    incr index
}

select top cell
puts "ladder: [box values]"
cd $folder
save ladder
gds write ladder.gds
quit -noprompt
