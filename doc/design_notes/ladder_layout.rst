..
   ----------------------------------------------------------------------
   ladder_layout.rst    Ladder row and ladder layout notes
   ----------------------------------------------------------------------

Ladder layout design notes
==========================

The ladder row is drawn by design/ladder_row/ladder_row.tcl and the whole
ladder by design/ladder/ladder.tcl, two Magic scripts of fixed placements
and local straps. ``make layout`` writes them to build/layout/ladder_row/
and build/layout/ladder/. The figure doc/ladder_row_layout.png is drawn
from the row's GDS by doc/plot_layout.py.

The row is 21.4 by 62.8 um. Its 16 rppd units (15 by 1 um) stand in one
column at a pitch of 2.6 um, all in one orientation, with the current
along the column and a dummy unit at each end. Each unit's top head faces
the next unit's bottom head, and the link between them is a Metal1 bar
across the whole 15 um of both contact rows. The fine-tap switches stand
in a column beside the units, one at each junction, with the gate contact
away from the units. A short Metal1 tap line runs from each junction's
link to its switch, so the ladder current never flows in a tap line. The
coarse switch sits in the same column at the top junction. The 15
reference lines cross the row on Metal3, each over its junction, and
rowsel, allow and the substrate tie leave at the bottom edge.

Each end of the row is a plate of Metal1 to Metal5, with a via field
between each pair of layers, laid over that end's dummy unit. The dummy
is shorted to its end. The top plate spans the whole width of the row,
and the bottom plate only the units.

The ladder places 18 columns side by side: a dummy row, the 16 rows and a
dummy row. Every other column is flipped top to bottom, so the ladder
climbs in row 0, descends in row 1, and so on. Where two rows meet, the
top plate of the one reaches across its switch column to the bottom plate
of the next, and every link between rows is the same short plate. The
row is symmetric about its middle junction, so each reference line runs
straight through every row. In a flipped row, tap k lies under line
16 - k, so the fine word of an odd row comes in reverse order, and the
controller and the model reverse it (logic notes and model notes). The
ladder's upper level connects the odd rows' lines in that order, and LVS
of the whole ladder checks it.

Row r drives line r + 1 from its coarse switch by a Metal4 strap down
its own switch column. allow gathers on Metal3 and vssa on Metal1 just
outside the top and bottom edges, and rowsel of each row is a port at its
edge. Each dummy row has both plates strapped together along its outer
edge and tied to the reference at that side, with its switches held off.

1 Checks and figures
--------------------

The checks were run with ``signoff run signoff/ladder_row.toml --only
drc,lvs,pex -v`` and ``signoff run signoff/ladder.toml --only
drc,lvs,pex -v`` on the drawing as committed. Their results are given in
the following table.

====================  =========================  =============================
Check or figure       Row                        Ladder
====================  =========================  =============================
drc                   no violation               no violation
lvs                   34 devices, 21 ports match 612 devices, 35 ports match
pex                   177 fF of wiring           2903 fF of wiring
area_um2              1343.9                     26181
====================  =========================  =============================

The density and antenna rules were not run, as signoff notes. The
ladder's area is 18 rows with the edge straps, and replaces the estimate
of 27316 um2 in the datasheet.

2 Link resistance
-----------------

Extraction gives capacitance only, so the resistance of each metal link
in the ladder current's path is worked out here from the kit's figures:
Metal1 0.110 ohm per square, Metal2 to Metal5 0.088, 9 ohm per Via1 to
Via4 cut and 15 ohm per contact cut. The budget of a link is 0.1 % of a
unit, 22 mOhm.

Each head has one row of 44 contacts (0.16 um cuts at 0.34 um over
14.86 um), which is 0.34 ohm by the kit's figure per cut. This sits in
the unit's own end resistance (35 ohm um in the rppd model, 2.3 ohm per
end at 15 um) and is the same in every unit, so it moves no tap.

A link inside a row is the Metal1 bar between two contact rows, 1.04 um
long between their centres and 14.96 um wide, which is 0.070 squares or
7.6 mOhm (0.035 % of a unit). No via is in its path. This meets the
budget.

A link between rows leaves the last unit's contact row in Metal1, crosses
the 6.4 um switch column in the plates, and enters the next row's first
unit in Metal1. It is estimated in two parts.

- Across the plates, the five metals in parallel give 18.3 mOhm per
  square. Current enters and leaves along 15 um heads, which counts as a
  third of each head's length, so the path is 5 + 6.4 + 5 = 16.4 um long
  in a plate 9.3 um high. That is 1.76 squares, or 32 mOhm.
- At each end the current passes from Metal1 into the layers above
  through the via field (0.19 um cuts at 0.48 um, 2.07 ohm um2 for each
  layer). Metal1 against the rest in parallel shares current over about
  sqrt(2.07 / 0.132) = 4.0 um, and that transfer adds about
  (0.110^2 / 0.132) x 4.0 / 15 = 24 mOhm at each end, counting Via1
  alone, so 48 mOhm for both.

So a link between rows is about 80 mOhm, 0.36 % of a unit, which misses
the budget. The transfer out of Metal1 alone takes 48 mOhm with perfect
upper layers, and a turn in Metal1 alone would need a plate about 82 um
high, so 22 mOhm is out of reach with 15 um heads contacted on Metal1 in
any area this converter can spend. Plates 16 um high in place of 8, as
first drawn, give about 65 mOhm by the same estimate for 25 % more row
area (1686 against 1344 um2), and were given up.

The effect on the converter is small. A link between rows adds 0.0036 of
a unit to the step between the last tap of one row and the first of the
next, which is 0.0036 LSB of DNL at each of the 15 row boundaries. The
15 links add 1.2 ohm to the 6 kOhm ladder, and against the end-point
line the taps move by at most 0.004 LSB, which is the INL error. The
links of a ladder whose rows all ran one way, each back along a 54 um
row in 1 um Metal1, would be about 5.9 ohm, or 0.27 LSB of DNL at each
row boundary (DR-28 in the design review table).

3 Tap and line wiring
---------------------

The table below comes from ``python3 doc/wiring.py
build/signoff/ladder_row/netlists/ladder_row.spice`` after the row's
checks. A tap line is the net from a junction to its switch (t1 to t15),
and its budget is 10 fF. The line nets are the parts of the reference
lines that cross this row.

==========  ===========  ================================================
Nets        Wiring fF    Largest parts
==========  ===========  ================================================
t1, t15     5.21, 5.22   vssa 2.6, the end plate 0.8, its line 0.45
t2, t14     5.02, 5.02
t3 to t13   4.91 to 4.97 vssa 2.55, its line 0.45, each neighbour 0.42
ref1..15    1.92 to 2.05 its tap 0.45, each neighbouring line 0.37
top, bot    22.3, 18.5   the plates over vssa
rowsel      13.55
allow       8.80
==========  ===========  ================================================

Every tap line is within its 10 fF. Across 18 rows a reference line
collects about 35 fF in the ladder, and the core adds 20 fF for its run
to the comparator.

4 Settling
----------

The ladder_settle row of signoff/ladder_row.toml runs the ladder bench
on the upper level with every row extracted, and the same row of
signoff/ladder.toml runs it on the extracted whole ladder. Both check the
settling of the drawn rows, and neither checks a link's resistance,
which sections 2 and 3 do. With ``signoff sim signoff/ladder_row.toml
ladder --corner ss_hot`` the row read 30.67 ns, and with ``signoff sim
signoff/ladder.toml ladder --corner ss_hot`` the ladder read 30.46 ns,
against 35 ns. The first drawing, with the ladder's old estimates of
50 fF for each line and 20 fF for each junction still in place on top of
the extraction, read 34.94 ns at ss_hot. Those estimates counted the
rows' wiring a second time and were removed.

5 Faults
--------

fault_ladder_tap runs the tap line of switch 8 down to junction 7. On a
copy with the patch, the row's DRC passed and LVS failed, with one
layout net holding two unit ends and two switch terminals that matched
no schematic net. fault_ladder_unit pastes unit 5 twice in series
in the schematic and draws it at twice the length in the layout, so LVS
still matches (series units merge) and the model, which reads its ladder
from the extracted row, sees one long unit in every row. On a copy with
the patch, ``signoff sim signoff/lairs.toml model --corner tt`` read a
DNL of 0.78 LSB and an INL of 0.62 LSB, against 0.5.

6 Drawing notes
---------------

- Magic writes rppd without the EXTBlock layer (111/0), and the kit's LVS
  deck then finds no resistor. design/ladder_row/extblock.py adds it over
  the unit's pSD and SalBlock, as the kit's own cell draws it, and the
  script reads the unit back as a read-only GDS cell.
- EXTBlock needs 0.31 um of space, which set the pitch at 2.6 um. A
  pitch of 2.4 um failed EXTB.b.
- The unit's own Via1 rows on its heads clashed with the via fields of
  the plates over the dummies (V1.a, V1.b, V1.b1), so the units are drawn
  without them. The links are Metal1 in any case.
- The switches are drawn without Via1 on source and drain, which had
  brought their Metal2 within 0.21 um of rowsel (M2.b).
