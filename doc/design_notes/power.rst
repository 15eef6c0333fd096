.. ----------------------------------------------------------------------
.. power.rst    Design notes of the power bench
.. ----------------------------------------------------------------------

Power bench design notes
========================

The power bench runs the whole converter on transistors with the
controller synthesised to sg13g2_stdcell cells. The rule ``make ctrl``
maps rtl/lairs_ctrl.sv with yosys onto the typical 1.2 V Liberty, proves
the mapped netlist equal to the RTL with ``equiv_induct``, and converts
it with sim/power/ctrl_spice.py into build/ctrl/lairs_ctrl.spice. The
converter orders every instance's pins by the kit's own subcircuit line,
because the Liberty pin order differs from it (sg13g2_buf_4 is ``X A VDD
VSS`` in SPICE).

The controller maps to 185 cells, 37 of them sg13g2_dfrbpq_1. sample and
allow reset high, so each takes a reset flop with an inverter on its
output. signoff supplies every kit cell that the deck instantiates from
the kit netlist, so none of them has to be listed in the library.

sim/power/power.sp runs lairs_top, with its d_cosim controller, through
four conversions (codes 0, 255, 15 and 240) after the same reset and
start as the sweep. The synthesised controller runs beside it on its own
supply, on the same clock, reset, start and level_down outputs, and
drives copies of the 18 switch buffers. Its supply current is the
controller's power, and the current of VDDD holds the switch buffers and
level_down. The currents are averaged over 16 clock periods, from half a
period after the sampling edge of conversion 0 (edge 12) to half a period
after that of conversion 4 (edge 28). Every edge of a conversion (sample
falling and rising, coarse and fine capture, allow and row select, eoc
rising and falling) falls in that window exactly four times.

The bench prints ``ctrl_match``, which is 1 only when both controllers
raise eoc exactly four times in the run and, at the middle of every eoc of
the d_cosim controller, the transistor controller holds eoc high and the
same eight data bits, each at least VDDD/6 away from VDDD/2. The row
ctrl_match of the project holds it at 1 at tt, so the controller's power
is counted only from a controller that converts as the RTL does. The test
tests/test_ctrl_match.py runs the same control block on synthetic
waveforms with known answers (equal outputs, one wrong bit in each of
four codes, reversed bit order, eoc late by one period, one eoc too few or
too many on either side, undecided levels).

The results of ``signoff sim signoff/lairs.toml power --corner tt --out
build/scratch/ctl/pw1 -j 1``, with trapezoidal integration and steps of up
to 10 ns, are given in the following table. The run took 20.8 minutes of
wall time on a machine shared with other runs.

======================================= ============
Figure                                  tt
======================================= ============
ctrl_match (eocs compared)              1 (4)
total_mw                                1.977 mW
analog_mw (VDDA)                        1.761 mW
reference_mw (vrefp)                    0.206 mW
controller_mw (transistor controller)   9.5 uW
drivers_mw (switch buffers, level_down) 0.7 uW
======================================= ============

Window of three eocs
--------------------

The first window ran from edge 11 to edge 27. Conversion 0 starts from
idle, where sample is already high, and eoc of conversion 3 rises on
edge 27 and falls on edge 28, so the window held only three rises and
falls of eoc and of the data lines of the four conversions. The window now
starts half a period after edge 12 and ends half a period after edge 28,
and the run stops there.

Controller that nothing checked
-------------------------------

The transistor controller ran beside the d_cosim controller, but no figure
compared them, so its 9 uW could have come from a controller that does not
convert, and a change of time step or integration could have broken it
unseen. ctrl_match now checks it in every run, as described above, and the
run with trapezoidal integration and 10 ns steps gave 1 with four eocs on
each side. Runs of the controller alone beside d_cosim with other time
steps (trap at 1 and 5 ns, gear at 1 and 10 ns) were started to find where
it breaks, but were stopped unfinished, so no cause is isolated yet.

Floating pins from the converter
--------------------------------

sim/power/ctrl_spice.py gave an unconnected node to any kit pin that the
mapped netlist left out, so a renamed or dropped pin would have left a
floating input in the deck. It now stops with an error when the pins of an
instance differ from those of the kit cell, when a pin carries more than
one bit, when a port or pin is tied to an undefined constant, and when an
output reaches no cell. tests/test_ctrl_spice.py checks each case on a
two-cell netlist.

Gear stopped on a clock edge
----------------------------

A first deck with the controller alone and ``.tran 1n 5u`` stopped at
1.875 us, on the seventh clock edge, with ``Timestep too small`` at
xctrl.cycle1 (``signoff sim signoff/lairs.toml power --corner tt``).
Adding ``rshunt=1e12`` moved the trouble to xctrl.n48 at the same edge,
and trapezoidal integration ran through. With ``.tran 5n`` gear ran
through as well (2.2 us in 88 s, 1068 points). The bench keeps gear and
uses a 5 ns print step, which also lifts the 1 ns ceiling on the time
step during the quiet parts of each cycle. The cause was not isolated.

The whole deck stops at the first return to sampling
----------------------------------------------------

``signoff sim signoff/lairs.toml power --corner tt`` stopped at 3.904 us
with ``Timestep too small`` at vin, 29 ns after edge 15, where conversion
0 ends and sample rises again. It had used 7 min 46 s of CPU time. The
same run with ``itl4=100`` stopped at exactly the same time, so the point
is not a matter of the Newton iteration limit. Backward Euler
(``maxord=1``) passed it and stopped at 4.125 us, just before edge 16,
at vrefp, after 35 min. Trapezoidal integration stopped at 217 ns in the
controller during the supply ramp. The sweep's own settings
(``.options klu`` with ``.tran 1n``) stopped at 102 ns during the ramp,
and KLU with ``itl4=100`` diverged there as well, with the ladder
resistors beyond their vmax. These runs were made on copies of the
signoff run folder with ``ngspice -b run.sp``. The sweep deck passes the
same edges with the d_cosim controller, so the transistor controller and
its real edges are the suspects.

The fix came in three steps, each run to 4.6 us or to the end on copies
of the run folder. With the transistor controller driving only copies of
the buffers, and not the core, the run still stopped, at 4.125 us on a
clock edge. With 2 ns clock edges in place of 1 ns it passed that edge
and stopped at 5.625 us on a later one, and a clock buffer in front of
the controller moved the stop only to 5.750 us. With 2 ns edges and
trapezoidal integration the run reached its end in 17.8 minutes, with a
total of 1.97 mW (analog 1.76 mW, reference 0.21 mW, controller 9 uW,
switch buffers and level_down 1 uW). The bench keeps these settings.

Longer steps stop the transistor controller
-------------------------------------------

The sweep's remedy for run time, steps of up to 50 ns, was tried here
too (``signoff sim signoff/lairs.toml power --corner tt --out
build/scratch/ctl/pw2 -j 1``). The run stopped at 4.125 us, on clock edge
16, with ``Timestep too small`` at xctrl.cycle0, and printed ctrl_match = 0
and no power. The bench keeps the 10 ns limit, and its run time is still
about 20 minutes. The cause at that edge was not isolated.


Trapezoidal integration stopped with the drawn comparator
---------------------------------------------------------

Once the converter's configuration simulated the extracted comparator,
the bench stopped at 3.75 us with ``Timestep too small`` at sample_c, in
the fine step of conversion 0, and printed no power. It was run again
on copies of the run folder of ``signoff sim signoff/lairs.toml power
--corner tt --out build/scratch/power_tt -j 1`` with ``ngspice -b
run.sp``. The results are given in the following table.

============================================  ==========================
Change to the deck                            Result
============================================  ==========================
none (trap, xtrtol 7)                         stopped at 3.7495 us, sample_c
trap without xtrtol                           stopped at 2.4996 us, xadc.dn1
trap with ``rshunt=1e12``                     stopped at 4.1249 us, xadc.dn1
controller inputs copied by unity VCVS        stopped at 3.9009 us, xctrl.cycle1
gear                                          ran to the end, ctrl_match 1
============================================  ==========================

Every stop fell on or just after a clock edge of the transistor
controller, and moved with the integration settings rather than with the
circuit, so the bench now uses gear. The gear run gave a total of
2.24 mW (analog 1.98 mW, reference 0.26 mW, controller 9.3 uW, switch
buffers and level_down 0.7 uW) with ctrl_match 1, and took 38 minutes of
wall time on a machine running seven other simulations. The bench's
time-out was raised from 30 to 60 minutes to match.

Gear stopped as well once the layout changed
--------------------------------------------

After the outputs of the comparator's later stages moved (see the layout
notes, section 9), the clean-clone run of commit 4359230 stopped the
bench under gear at 3.25 us with ``Timestep too small`` at xctrl.n52,
near the clock edge in the coarse step of conversion 0, and printed no
power. Copies of that run folder were run again with ``ngspice -b
run.sp``. With 4 ns clock edges instead of 2 ns it stopped earlier, at
3.12 us on clock edge 12. With ``cshunt=1e-15``, which adds 1 fF from
every node to ground, it stopped later, at 4.87 us on clock edge 19, at
xctrl.n52 again. With both, 4 ns clock edges and 1 fF on every node, it
ran to its end in 32.5 minutes of wall time with ctrl_match 1 and a total
of 2.24 mW. The bench keeps both settings. The 1 fF is less than the
wiring of any routed net, and the controller draws 9 uW of the total, so
neither setting moves the power figure by a visible amount. The stops
fell at clock edges of the transistor controller and moved with the
integration settings and with the comparator's timing rather than with
any change to the controller, so the settings are a remedy found by
trial, and the cause inside ngspice is not isolated.
