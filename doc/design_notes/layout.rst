.. ----------------------------------------------------------------------
.. layout.rst    Design notes of the comparator layout
.. ----------------------------------------------------------------------

Comparator layout design notes
==============================

The comparator is drawn by design/comparator/comparator.tcl, a Magic script
that places the kit's device generators and draws every wire itself.
``make layout`` runs it and writes build/layout/comparator.mag with one
cell per generated device, and build/layout/comparator.gds for viewing.
The device sizes sit in one table at the top of the script and follow the
schematic. The figure doc/comparator_layout.png is drawn from that GDS by
doc/plot_layout.py.

The devices stand in three rows. The bottom row holds S3b and S3 with
their dummies, then S1 and S2. The middle row holds the input pair and
M5. The top row holds the PMOS halves of S3b and S3 with their dummies,
the mirror, M6 and M8 in one N-well, and beside it the NMOS of the later
stages (S5, S5d, M7, M9) with their own substrate tie. M6 to M9 are
contacted at the top of the gate, so that x, y and out stay in the
channel above the top row. C1b, C1 and C2 sit above the rows. Each row
takes its sources and drains up to Metal4 tracks in the channel above it
and its gates down to tracks in the channel below it, through Metal3
stubs. The tracks are 0.2 um wide on a 0.9 um pitch. Metal3 spines join
the tracks of a net, at the left for the preamp and the clocks, and at
the right for x, y and out. The spines of po and mir stand nearest the
devices, so that their tracks stay as short as the scheme allows.

The matching choices are the following.

- The input pair is a common-centroid row M1, M2, M2, M1 with a dummy
  finger at each end. Each unit is two 10 um fingers of 1 um with the
  source shared in the middle. The dummies have gate, source and drain on
  vssa.
- The mirror is one four-finger device in the order M4, M3, M3, M4, so
  both loads share one diffusion and one centroid.
- C1b and C1 stand side by side in the same orientation. Their top
  plates, on TopMetal1, go to gnon and ginv.
- S3b and S3 with their dummies are placed in mirror image about the
  middle of their group, in both the NMOS and the PMOS row, so that az1
  and az1_n see both gates alike.
- ginv and gnon take the tracks nearest the devices that feed each
  channel, so no other stub crosses them. A supply track parts them from
  the other signals, the other signals from the clocks, and each of x, y
  and out from its neighbours. The supply spines do the same at the two
  sides, and a vssa spine stands between the devices and the ginv spine.

1 Checks and figures
--------------------

The later stages follow the schematic's final sizes, with M6 and M8 at
0.5/1 um and M7 and M9 at 0.5/2 um. The checks were run with ``signoff
run signoff/comparator.toml --only drc,lvs,pex --out
build/scratch/lay2/drawn -j 2`` and the netlist was written by ``signoff
extract signoff/comparator.toml comparator``. Their results are given in
the following table.

=====================  ============================================
Check or figure        Result
=====================  ============================================
drc                    no violation in the kit's KLayout deck, 12 s
lvs                    24 devices and 13 ports match, 1 s
pex                    193.4 fF of wiring capacitance, 1 s
comparator.area_um2    6366.0
``make layout``        2 s
``signoff extract``    1.8 s
=====================  ============================================

The density and antenna rules were not run, as signoff notes.

The offset row was run on the extracted comparator at each corner with
two mismatch samples only, not the 20 of the specification, by
``signoff sim signoff/comparator.toml offset --corner CORNER --samples 2
--out build/scratch/lay/fin_CORNER -j 1``. The results are given in the
following table, with the schematic at tt beside them from the same
command with ``--schematic``.

==================  ==============  ===============
Netlist and corner  offset_mv       ramp_lag_mv
==================  ==============  ===============
schematic, tt       0.025 to 0.046  1.14
extracted, tt       0.073 to 0.15   1.79
extracted, ss_hot   0.082 to 0.14   2.30
extracted, ss_cold  0.074 to 0.13   1.88
extracted, ff_cold  0.058 to 0.17   1.40
==================  ==============  ===============

The whole configuration was run once on the earlier layout, with the
older sizes of the later stages, by ``signoff run
signoff/comparator.toml --out build/scratch/lay/full -j 2``, which took 16 minutes of wall time on 2 cores and ended
SIGNOFF PASS. The offset row, with 20 seeds at each of the four corners,
read 0.033 to 0.29 mV, the worst at ff_cold (sample 15), against the
specification's 1.2 mV. The planted fault fault_input_finger was caught
by lvs.

On the present layout the offset row was run at ff_cold only, with five
samples, by ``signoff sim signoff/comparator.toml offset --corner
ff_cold --samples 5 --out build/scratch/lay2/o1 -j 1``. It read 0.38 to
0.45 mV, which is higher than the earlier 0.06 to 0.17 mV at the same
corner but within the specification's 1.2 mV. Whether the new sizes of
the later stages or the new routing caused the rise was not checked,
and the whole configuration has not been run again on this layout.

The planted fault fault_s3_dummy takes the NMOS dummy of S3 out of both
the schematic and the layout, so LVS still matches. It was first tried
on a copy of the project by ``signoff sim signoff/comparator.toml offset
--corner ff_cold --samples 3``, which read 2.05 to 2.15 mV. In ``signoff
run signoff/comparator.toml --only faults --out build/scratch/lay2/f -j
3`` its offset samples read 1.57 to 1.77 mV at tt, 1.20 to 1.35 mV at
ss_hot and 1.19 to 1.32 mV at ss_cold in the first 13 samples there,
against the specification's 1.2 mV. That run had not reached ff_cold
when these notes were written, so its verdict is not recorded here, and
the whole configuration has not been run on this layout.

The ramp lag is larger on the extracted comparator because its nodes
carry wiring that the schematic lacks (section 7). The lag cancels in the
offset, which is the mean of both ramps, but it slows every decision.

2 Gate strips of the generator touched the source and drain vias
----------------------------------------------------------------

The first DRC run gave 34 Metal2 spacing errors (M2.b) and 34 Metal2
area errors (M2.d). With more than one finger and full via coverage, the
generator draws the gate's Metal2 strip 0.15 um from the source and drain
vias, and each single-finger gate contact left a Metal2 island of
0.067 um2. The same run found 3 N-well enclosure errors (NW.e1), where
the N-tap ran to the edge of the well and now stops 1 um inside it, and
4 Metal3 spacing errors between a gate stub and a source stub of a
0.5 um device. The gates are now contacted at the bottom only (topc 0), the
source and drain vias of multi-finger devices cover 90 % of the finger,
and every Via2 sits on a Metal2 pad that meets the minimum area. The
command was ``signoff run signoff/comparator.toml --only drc``.

3 Narrow fingers broke Metal1 spacing
-------------------------------------

When the S3 switches shrank to 0.3 and 0.45 um, the generator left
0.16 um of Metal1 between the gate contact and the source and drain
contacts (M1.b) and contact Metal1 of 0.063 um2 (M1.d). Fingers under
0.5 um now get a gate_to_polycont of 0.30 um, and under 0.4 um their
contact Metal1 is lengthened away from the gate.

4 Snapped vias lost their cuts
------------------------------

After the terminal positions were taken from the generator's labels,
LVS found one M2 unit and S3pd with floating gates. A label half a grid
step off centre made the Via2 box 0.195 um wide after snapping, and
Magic writes no cut into a box narrower than the 0.19 um cut and its
borders. Via centres are now snapped before the box is drawn.

5 Swinging outputs coupled into the second stage
------------------------------------------------

The first extraction had 10.9 fF between x and y and 4.9 fF between out
and x, because their spines stood side by side over 75 um at the left.
The Miller effect of M6 and M7 cut the swing that C2 passes to x, and on
the up ramp the comparator tripped 5.1 mV late, while on the down ramp it
never tripped within the 5 mV span. The later stages' spines moved to the
right with supply spines between them, which gave 2.2 fF and 0.33 fF.
Later the NMOS of the later stages moved beside the loads, so that x, y
and out stay within the top channels, and M6 to M9 took their gate
contacts to the top. That brought x from 30.5 to 17.8 fF of wiring and y
from 30.1 to 13.3 fF. The command was ``signoff sim signoff/comparator.toml
offset --corner tt --samples 2``, with the offset deck as it stood at
each step.

6 Clock coupling moved the offset by 2 mV
-----------------------------------------

With the later stages fixed, the extracted comparator read 1.97 to
2.00 mV at tt against 0.03 to 0.05 mV for the schematic. To find the
cause, coupling capacitors were deleted from a copy of the extracted
netlist and the deck of that run was rerun with ngspice. The results are
given in the following table.

==========================================  ================
Capacitors deleted                          offset_signed_mv
==========================================  ================
none                                        2.00
every coupling capacitor                    0.035
all that touch az1, az1_n, az2 and az2_n    0.00
az1 and az1_n to cin                        0.72
az1 and az1_n to ginv and gnon              1.59
az1 and az1_n to mir and po                 1.79
all that touch x, y and out                 1.91
==========================================  ================

The az1_n spine stood next to the cin spine (3.15 fF), and in the top
gate channel the az1_n track lay next to mir (1.49 fF). When S3 opens,
az1_n kicks cin while S1 still holds it, and the gate follows before cin
recovers. The ginv spine, next to the devices, also took 0.09 fF more
from az1 than gnon. The spines are now ordered vssa, ginv, gnon, vdda,
the other signals, vssa and the clocks, and each channel parts the
clocks from the signals with a supply track. Coupling from az1_n to cin
fell to 0.05 fF, and from az1 to ginv and gnon to 0.081 and 0.089 fF.
The offset at tt fell to 0.64 to 0.77 mV after the channel and spine
order, to 0.23 to 0.36 mV after the vssa spine beside the devices, and to
0.073 to 0.15 mV once the later stages were moved (section 5).

7 The extracted comparator decides slowly (open)
------------------------------------------------

The delay bench was run at ss_hot with a scratch copy of the converter's
configuration that gives the comparator its layout, by ``signoff sim
build/scratch/lay/lairs_layout.toml delay --corner ss_hot``, and with
``--schematic`` for the schematic. The comparator's wiring capacitors
were then deleted from copies of the extracted run's netlist. The results
with the older sizes of the later stages (M6 and M8 at 0.5/2 um, M7 and
M9 at 0.5/4 um) are given in the following table.

==============================================  ========  ===========
Netlist                                         delay_ns  recovery_ns
==============================================  ========  ===========
schematic                                       90.5      119.0
extracted, before the later stages moved        234.1     326.1
extracted, with the later stages moved          196.9     264.0
without the wiring between x and y              189.8     257.0
without the wiring of x, y and out              124.8     176.1
without the wiring of po, mir, tail and gates   152.1     174.9
without both groups                             87.9      114.8
==============================================  ========  ===========

The cause is the total wiring load on the preamp nodes and on the later
stages, not one coupling. The channel and spine scheme gives every net
15 to 45 fF. po drives C2 in series with the small x node, so its wiring
divides the preamp's bandwidth directly. Widening the tracks' pitch from
0.9 to 1.3 um cut po to 36 fF and y to 12 fF at 27 % more area, which
was not enough.

Two changes have since been made. The Metal4 tracks and the Metal3
spines were narrowed from 0.4 to 0.2 um, and the spines of po and mir
were moved next to the devices, ahead of the supply and gate spines. The
wiring capacitance, read from ``signoff extract signoff/comparator.toml
comparator`` with the new sizes of the later stages, is given in the
following table.

=====  ===============  ==========  ===============================
Net    Before (fF)      Now (fF)    Largest parts now (fF)
=====  ===============  ==========  ===============================
po     46.2             34.4        vssa 9.8, mir 5.4, vdda 5.2
mir    34.2             28.5        vdda 8.4, vssa 7.6, po 5.4
tail   17.2             16.3        mir 4.8, po 4.6, vssa 2.6
x      17.4             15.8        vssa 7.1, y 3.6, vdda 3.3
y      13.6             12.4        vssa 3.7, x 3.6, vdda 3.1
out    5.9              5.3         vdda 1.7, y 1.7, vssa 1.6
=====  ===============  ==========  ===============================

Coupling from po to cin fell from 5.3 to 2.8 fF and to vcm from 6.6 fF
to 1.4 fF. ginv to po stays at 3.6 fF. The delay bench with the
new sizes was run by ``signoff sim build/scratch/lay2/lairs_layout.toml
delay --corner ss_hot --out build/scratch/lay2/d1 -j 1`` and with
``--schematic`` into build/scratch/lay2/d1s. The results are given in
the following table.

==========================  ========  ===========
Netlist                     delay_ns  recovery_ns
==========================  ========  ===========
schematic                   47.8      78.9
extracted, as drawn now     125.4     167.4
==========================  ========  ===========

The drawn comparator still misses the recovery row's 120 ns at ss_hot
and is 2.1 times slower than the schematic. A length count from the
script gives po about 150 um of track and spine (56 um of spine from
the switch row to the plate channel and 46 um of track to C2 at the far
right) and mir about 80 um. Moving the switch row above the loads, so
that the po spine starts at the input pair, left po at 34.0 fF and
raised x to 17.6 fF, and was not kept. Placing C2 first in the
capacitor row shorted cin to vssa in LVS and was not pursued. A compact
placement with po, mir, x, y and out as local wires (mirror, the input
pair's drains, C2 and the later stages together) is still to be done.
Part of the load on po and mir lies in the input pair's own 10 um
finger metal beside the tail fingers, which no routing removes, and how
much was not measured.

8 Short tracks broke the Metal4 area rule
-----------------------------------------

With 0.2 um tracks, seven tracks that serve one terminal came out at
0.08 um2, under the Metal4 minimum area of 0.144 um2 (M4.d), in
``signoff run signoff/comparator.toml --only drc,lvs,pex --out
build/scratch/lay2/drawn -j 2``. Every track is now at least 0.8 um
long.

9 Later-stage outputs moved next to the top row
-----------------------------------------------

In the channel above the top row, y, x and out took the tracks farthest
from the devices, so each of their stubs climbed past every other track
of the channel. They now take the tracks nearest the devices. Their
tracks stay at the right end of the row, where no held stub rises, so
no held net crosses them. The checks were run with ``signoff run
signoff/comparator.toml --only drc,lvs,pex --out build/scratch/lay3/a -j
2`` (no DRC violation, LVS match, area unchanged at 6366 um2), and the
wiring was read from ``signoff extract signoff/comparator.toml
comparator``. The wiring capacitance of the swinging nets is given in
the following table.

=====  ===========  ==========
Net    Before (fF)  Now (fF)
=====  ===========  ==========
y      12.4         7.1
x      15.8         13.4
out    5.3          4.4
po     34.4         36.0
mir    28.5         28.7
=====  ===========  ==========

``signoff sim signoff/lairs.toml delay --corner ss_hot --out
build/scratch/lay3/d1 -j 1`` then read 106.0 ns of delay and 149.2 ns of
recovery (122.7 ns from row 15, 87.2 ns from row 0, 149.2 ns from row
11) with 82.7 ns of ladder settling. The offset of the comparator's own
configuration read 0.30 to 0.39 mV with four samples at ff_cold and tt
(``signoff sim signoff/comparator.toml offset --corner ff_cold,tt
--samples 4 --out build/scratch/lay3/off -j 3``).

10 What the remaining wiring costs
----------------------------------

To find where the remaining 29 ns over the recovery row lie, the deck of
that delay run was rerun with ``ngspice -b run.sp`` on copies of its
netlist with wiring capacitors deleted or devices scaled. The results at
ss_hot are given in the following table.

===================================================  ========  ===========  ==========
Copy of the extracted netlist                        delay_ns  recovery_ns  ladder_ns
===================================================  ========  ===========  ==========
as drawn                                             106.0     149.2        82.7
without the wiring of x (13.4 fF)                    89.7      131.0        77.3
without the wiring of po (36.0 fF)                   84.2      112.1        58.6
without po to ginv, gnon, cin and vcm (8.7 fF)       108.4     139.1        69.2
without po to vssa, vdda, mir and tail (25.9 fF)     90.5      130.0        71.8
tail current 4/3 times (M5 13.3 um)                  96.1      136.6        77.0
tail current 4/3 times, M6 and M7 twice as wide      88.1      129.7        78.5
===================================================  ========  ===========  ==========

The wiring of po is the largest single cost. It loads the preamp output
and, through its coupling to ginv and cin, kicks the reference line, so
the ladder settles 24 ns later with it. Meeting 120 ns takes most of
that wiring away, which the channel and spine scheme can't do, because
po runs about 150 um from the switch row to C2 at the far right of the
capacitor row. More tail current and wider second stages buy 20 ns
together for at least 0.5 mW at tt, which still misses the row, so they were not
taken. A floorplan with C2 beside the mirror and the input pair's
drains, and the later stages under C2, is the next step.
