.. ----------------------------------------------------------------------
.. layout.rst    Design notes of the comparator layout
.. ----------------------------------------------------------------------

Comparator layout design notes
==============================

The comparator is drawn by design/comparator/comparator.tcl, a Magic
script of fixed placements and local straps for this cell alone. It
places the kit's device and capacitor generators at fixed points and
draws every strap between them. ``make layout`` runs it in about 2 s and
writes build/layout/comparator/comparator.mag with one cell per generated device,
and build/layout/comparator/comparator.gds for viewing. The device sizes sit in one
table at the top of the script and follow the schematic. The figure
doc/comparator_layout.png is drawn from that GDS by doc/plot_layout.py.

The cell is 49.5 by 43.3 um and is drawn around its signal path, as
given in the following list, from the bottom up.

- The input pair sits at the bottom as one row in the order dummy, M1,
  M2, M2, M1, dummy, with the tail source M5 at its left. Each unit is
  two 10 um fingers of 1 um with the tail in the middle.
- The mirror stands directly above the pair's drains as one four-finger
  device in the order M3, M4, M4, M3, so po is its middle contact and
  mir its two ends. po crosses the pair on Metal4 and mir on Metal3, and
  each climbs a few microns to the mirror.
- The auto-zero switches stand beside the mirror in mirror image: S3pd
  and S3p on the po side in the mirror's well with S3 and S3d outside it,
  and S3bpd, S3bp, S3b and S3bd in the same order on the vcm side.
- C2 stands beside the S3 group on the po side, and the second and third
  stages (S5, S5d, M6 to M9) stand under C2, so po and x are local.
- The power-down hold MPD stands to the right of S5d in the same row,
  0.4 um higher. Its drain joins x's Metal3 strap, its source crosses
  on Metal2 to a Metal1 drop between M8 and M9 onto the substrate tie,
  and pd runs on Metal2 to the right edge above az2_n.
- C1b and C1 sit side by side above everything, in one orientation, on
  the axis of the pair and mirror. The input switches S1 and S2 stand at
  the right of C1, on its bottom plate.
- The clocks enter at the bottom edge. az1 and az1_n run under the pair
  and climb on Metal2 at both outer sides to their switch groups. az2
  and az2_n, smp and cmp, vin, vref, out and pd leave at the right
  edge, vdda, vcm and vbn at the left.

The matching choices are the following.

- The input pair is the common-centroid row M1, M2, M2, M1 with a dummy
  at each end, whose gate, source and drain are on vssa.
- The mirror is one diffusion with both loads on one centroid.
- C1b and C1 stand side by side in the same orientation.
- The held gates leave their top plates at mirror-image points beside
  the mirror and drop on Metal4 trunks of the same length to the switch
  groups and on to the pair's gate rails. The gate rails are mirror
  images in x, gnon nearest the pair and ginv above a vssa shield, so no
  held net runs beside the other.
- S3b and S3 with their dummies are placed in mirror image, so that az1
  and az1_n see both held gates alike.

1 Checks and figures
--------------------

The checks were run with ``signoff run signoff/comparator.toml --only
drc,lvs,pex -v``, which takes about 10 s. Their results on the drawing
of commit 213e4e6, which added the power-down hold, are given in the
following table.

=====================  ============================================
Check or figure        Result
=====================  ============================================
drc                    no violation in the kit's KLayout deck
lvs                    25 devices and 14 ports match
pex                    106.3 fF of wiring capacitance
comparator.area_um2    2142.2, against 2500 at most
=====================  ============================================

The density and antenna rules were not run, as signoff notes. The hold
fits inside the cell's outline, so the area is the same as before it,
and the wiring grew from 104.7 fF. The earlier drawing took 6366 um2
and carried 192.6 fF of wiring.

2 Wiring
--------

doc/wiring.py reads the wiring capacitors of an extracted netlist and
prints each net's total, the coupling of each held gate to each clock
and the difference of the held gates' totals. Its tests are in
tests/test_wiring.py. The table below comes from ``python3
doc/wiring.py build/signoff/comparator/netlists/comparator.spice`` after
the checks above, on the drawing of commit 213e4e6.

=====  ==========  ========  ==========================================
Net    Wiring fF   Budget    Largest parts (fF)
=====  ==========  ========  ==========================================
ginv   18.08                 vssa 9.0, po 2.8, cin 1.5, tail 1.5
gnon   17.24                 vssa 10.5, mir 2.2, tail 1.5, ginv 1.2
mir    15.85                 vdda 5.2, vssa 2.6, po 2.3, gnon 2.2
az1    14.32
az1_n  13.81
po     11.58       12        vssa 3.0, ginv 2.8, mir 2.3, tail 1.3
tail   9.08
cin    8.48
x      6.21        5 (6.5)   vssa 3.5, po 1.0, y 0.5, vdda 0.3
vbn    4.12
y      3.17
az2_n  2.70                  az2 1.5, pd 0.6, vssa 0.4, x 0.2
az2    2.66
vcm    1.56
pd     1.46                  vssa 0.8, az2_n 0.6, x 0.08
out    0.90
=====  ==========  ========  ==========================================

po is within its budget. About 8 fF of it is the pair's and mirror's
own contact metal beside the gate fingers and tail contacts, which no
routing removes. The pair's sources and the mirror's vdda contacts keep
Metal1 alone and the pair's drain vias cover 15 % of each finger, which
took po from 15.1 to 13.0 fF. Putting po on the mirror's middle contact,
so that it climbs to the mirror once instead of twice, took it to
11.7 fF.

x misses its 5 fF budget by 1.2 fF and meets the power-down mode's
limit of 6.5 fF, given in brackets. C2's bottom plate is x, and on its own
it carries about 4.3 fF (its Metal5 area to the substrate, its fringe to
po and 0.2 fF to C1's bottom plate above it), which leaves 0.7 fF for
the straps to S5, S5d, M6 and M7. Those take about 1.7 fF. Taking C2's
top plate for x would move the bottom plate's 3.4 fF to po instead,
which its budget can't take, and through C2 po carries x's load anyway.
The miss stays listed here. The recovery row is met with it (section
4). The power-down hold added 0.24 fF to x: 0.18 fF to vssa from its
drain contact and source strap, 0.08 fF to pd across its gate, and
0.02 fF less to az2_n, which pd now partly shields.

3 Held gates
------------

The coupling of each held gate to each clock, from the same table, is
given in the following table.

=====  ========  ========  ==========
Clock  ginv aF   gnon aF   Difference
=====  ========  ========  ==========
az1    224.6     226.4     -1.8
az1_n  217.5     219.2     -1.6
az2    0         0         0
az2_n  0         0         0
smp    3.9       0         3.9
cmp    3.9       0         3.9
=====  ========  ========  ==========

Every difference is within 5 aF, and the totals of ginv and gnon differ
by 0.84 fF, within 1 fF. The power-down hold left every figure of this
table as it was. The ABBA rails are mirror images in x but not
in y, and on their own they left gnon 15 aF more coupling from az1. The
az1_n lines therefore run inward past the PMOS gates by 2.45 um on the
ginv side and 2.3 um on the gnon side, and the az1 line on the ginv side
by 0.6 um. These lengths were set from the extracted couplings. They
also bring each held gate's coupling from az1_n up to that from az1
within 8 aF, which matters for the offset (section 5).

The dummies' shorted terminals give like junctions on both held gates.
In the extracted netlist each held gate has an NMOS dummy with
ad = 0.102 pm2 and a PMOS dummy with ad = 0.153 pm2, where the earlier
drawing put a PMOS on ginv and an NMOS on gnon.

4 Recovery
----------

The delay bench was run on the converter's configuration, which
simulates the extracted comparator, in the clean-clone CI run of commit
d30186c on 24 December 2026. The results are given in the following
table, beside those of the earlier drawing.

========  ==============  =====================
Corner    recovery_ns     Earlier drawing (ns)
========  ==============  =====================
tt        77.4            121.6
ss_hot    96.2            149.2
ss_cold   86.2            136.0
ff_cold   63.3            100.1
========  ==============  =====================

The row's 120 ns is met at every corner. The first cut of this
floorplan, before the clock, trunk and tail moves of section 6, read
105.8 ns at ss_hot. The delay bench has not been run on the drawing
with the power-down hold, which adds 0.24 fF of wiring and one small
junction to x.

5 Offset and noise
------------------

In the clean-clone CI run of d30186c the offset row, 20 seeds at four
corners, read at most 0.191 mV in the comparator's configuration and
0.143 mV in the converter's, both at ff_cold, where the earlier drawing
read 0.40 and 0.45 mV. The noise row read at most 0.201 mV at ff_cold
and 125 C. fault_s3_dummy read up to 1.71 mV, with 30 of its 80 samples
over 1.2 mV, and fault_input_finger failed LVS. The figures with the
power-down hold drawn, and the hold's effect on the nominal offset, are
in the comparator design notes (Power-down hold on x).

The nominal signed offset, without mismatch, was read with ``signoff sim
signoff/comparator.toml offset --corner CORNER --samples 0`` and the same
with ``--schematic``. The results are given in the following table, on
the drawing before the input switches moved.

========  ================  ================  ==========
Corner    Schematic (mV)    Extracted (mV)    Difference
========  ================  ================  ==========
tt        0.074             0.023             0.051
ss_hot    0.056             0.027             0.029
ss_cold   0.045             0.002             0.043
ff_cold   0.114             0.032             0.082
========  ================  ================  ==========

The extracted offset stays within 0.05 mV of the schematic's at ss_hot
and ss_cold, and misses by 0.001 mV at tt and by 0.032 mV at ff_cold.
To find the parts, wiring capacitors were deleted from copies of the
extracted run's netlist and the deck was rerun with ngspice. At ff_cold,
deleting all of them gave 0.130 mV, deleting po's to vssa, vdda and tail
gave 0.081 mV, deleting po's to the held gates 0.080 mV, and deleting
the held gates' to the clocks 0.063 mV. A schematic copy with 10 fF from
po to vssa read -0.006 mV at ff_cold, against 0.114 mV without it. So
the nominal offset moves by about 0.012 mV for each fF on po, because
the charge that S3 returns when it opens divides between po and ginv.
po's 11.6 fF, within its budget, thus moves the offset by about 0.1 mV at
ff_cold, and 0.05 mV can't be held there with the pair's own contact
metal on po. The miss is listed here. It is 0.03 mV, under 1 % of an
LSB, against an offset row of 1.2 mV.

6 Design failures met in this drawing
-------------------------------------

The failures below were met while drawing, each checked with the
commands of section 1.

- **vbn shorted to vssa.** With its gate contacted at the bottom, M5's
  gate contact is as wide as its 2 um gate, and the strap that took its
  vssa contact down to the substrate tie crossed it. M5 is now contacted
  at the top, like the pair.
- **Metal2 spacing at the gate contacts.** A strap 0.3 um wide that left
  a gate contact met the corner of a source or drain contact 0.19 um
  away. Every strap now leaves a gate contact no wider than the contact
  itself (gate_stub in the script).
- **pSD too close to the pair's gates.** The substrate tie under the
  pair stood 0.2 um from the poly ends, against 0.40 um. It moved down
  0.5 um, and the clock rows under it with it.
- **A riser shielded on one side.** With az1_n climbing on Metal4, C2's
  bottom plate and po's top-plate strap stood over the riser on the
  ginv side only, and ginv took 37 aF less coupling from az1_n than gnon.
  Both risers now climb on Metal2 and C2 moved out by 1.1 um, which left
  6 aF.
- **Clock coupling moved the nominal offset.** The first cut read
  -0.117 mV at tt against the schematic's 0.074 mV. Setting each held
  gate's coupling from az1_n equal to that from az1 in a copy of the
  netlist gave 0.053 mV, and removing their difference alone -0.059 mV,
  so the net kick of both clocks mattered most. The held trunks moved
  from the outer side of the switch groups to the mirror side, so that
  no clock line crosses them, the Metal2 and Metal3 rows of the two
  clocks were swapped over the groups and under the pair, and the line
  lengths of section 3 were set. That brought the coupling from az1 down
  from 359 to 225 aF and from az1_n within 8 aF of it.
- **The tail beside a riser.** M5 stood between the left edge and the
  clock risers, 0.8 um from the az1_n riser, which gave 1.06 fF from
  az1_n to tail. M5 now stands inside the risers, which left 0.2 fF and
  moved the nominal offset at tt from -0.013 to 0.023 mV.

7 The earlier drawing
---------------------

The comparator was first drawn with a channel and spine scheme: every
row of devices hung its terminals on Metal4 tracks in channels above and
below it, and Metal3 spines at both sides joined the tracks of a net.
po ran about 150 um from the switch row to C2 at the far right of the
capacitor row and carried 36 fF, and x carried 13.4 fF. Recovery read
149.2 ns at ss_hot after four attempts within that scheme (264, 178, 167
and 149 ns), and deleting po's wiring from the extracted netlist gave
112 ns. The scheme could not make po local, so the cell was redrawn to
the floorplan above.
