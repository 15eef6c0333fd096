.. ----------------------------------------------------------------------
.. power.rst    Design notes of the power bench
.. ----------------------------------------------------------------------

Power bench design notes
========================

The power bench measures the converter's power at 1 MS/s and checks the
controller synthesised to sg13g2_stdcell cells against the RTL controller
that every other bench runs in d_cosim. It is the command bench
sim/power/power.py, which runs two decks at the corner one after the
other: the converter with its d_cosim controller, then the controller on
transistors alone, driven by the waveforms of the first. Each deck is
written behind the corner's header and the bench's cell netlist by
run_deck of sim/model/blocks.py, as for the sweep, and each raw file is
read by the sweep's reader (sim/sweep/codes.py).

The rule ``make ctrl`` maps rtl/lairs_ctrl.sv with yosys onto the typical
1.2 V Liberty, proves the mapped netlist equal to the RTL with
``equiv_induct``, and converts it with sim/power/ctrl_spice.py into
build/ctrl/lairs_ctrl.spice, with every instance's pins in the order of
the kit's own subcircuit line. The controller maps to 200 cells of 17
kinds, 37 of them sg13g2_dfrbpq_1. A command bench receives only the
cells that it lists, so the bench's cell list in signoff/lairs.toml names
the 17 kinds, and power.py stops with their names before any simulation
if one of them is missing from the cell netlist.

1 Converter deck
----------------

sim/power/converter.sp runs lairs_top through four conversions (codes 0,
255, 15 and 240) after the same reset and start as the sweep. Clock edge
n rises at (n + 0.5) periods, conversion k samples on edge 12 + 4k, and
the window runs from half a period after edge 12 to half a period after
edge 28. It holds 16 whole clock periods, so every edge of a conversion
(sample, coarse and fine capture, allow and row select, eoc rising and
falling) falls in it exactly four times. The deck averages the currents of
VDDA, of the reference source and of VDDD over the window, and writes
converter.raw with the following vectors.

=================================  ===============================================
Vector                             Use
=================================  ===============================================
clk, rst_n, start                  inputs of the controller deck
xadc.dn1 to xadc.dn15              inputs of the controller deck (level_down)
xadc.sample_c, xadc.allow_c        d_cosim outputs, reference of the check
xadc.rowsel0_c to rowsel15_c       d_cosim outputs, reference of the check
d0 to d7, eoc                      d_cosim outputs, reference of the check
i(vdda), i(vddd), i(vrefp)         supply currents
=================================  ===============================================

VDDD in this deck feeds the 18 sg13g2_buf_4 switch drivers, the VDDD side
of level_up and the 15 level_down cells. The d_cosim controller's bridges
draw nothing from it.

2 Controller deck
-----------------

sim/power/controller.sp runs build/ctrl/lairs_ctrl.spice on a supply of
its own that ramps as VDDD does in the converter deck. power.py writes
its 18 inputs (clk, rst_n, start and dn1 to dn15) from converter.raw as
PWL sources into stimulus.sp in the deck's run folder. Each source keeps
the converter deck's own time points wherever a straight line between
the kept points would miss a point by more than 1 mV, so every edge keeps
the shape that the converter simulated. The outputs are loaded as in
lairs_top and the top bench, as given in the following table.

=====================================  ==============================================
Output                                 Load
=====================================  ==============================================
sample, allow, rowsel0 to rowsel15     sg13g2_buf_4 input, on a supply of its own,
                                       driving the 30 fF wire of lairs_top
data0 to data7, eoc                    10 fF, as in the top bench
=====================================  ==============================================

The controller's supply current, averaged over the same window, is the
controller's power. The buffers' own current is counted in the converter
deck, where the real drivers run.

3 Figures
---------

power.py prints the following figures. A figure is printed only when
both decks ran to their end, every measure was printed, both raw files
were read whole and the converter deck ended exactly four conversions in
the window. Otherwise the script exits with 1 and prints none.

=================  =========================================================
Figure             Meaning
=================  =========================================================
analog_mw          VDDA power (comparators, bias, phase_gen, level_up)
reference_mw       power drawn from the reference (ladder)
drivers_mw         VDDD power of the converter deck (switch drivers,
                   level_up VDDD side, level_down)
controller_mw      power of the transistor controller
total_mw           sum of the four above, the row power (at most 3.8 mW)
ctrl_periods       clock periods compared, 16
ctrl_mismatches    output samples that disagree or are undecided
ctrl_match         1 if ctrl_mismatches is 0, the row ctrl_match
=================  =========================================================

The check samples all 29 outputs of both controllers (sample, allow,
pd_a, rowsel0 to rowsel15, data0 to data7, eoc and rdy) in the middle of every clock
period of the window, half way between rising edges of the converter
deck's clock. A sample disagrees when the two levels lie on different
sides of VDDD/2, and it is undecided when either level lies within VDDD/6
of VDDD/2. A dropped row select, a late or missing eoc and a wrong sample
or allow each count as mismatches. The first 20 mismatches are printed
with their output, time and both levels. A missing vector, a value that
is not finite, time that runs backwards, a run that ends before the last
compared period, or a window that does not hold the expected number of
clock periods stops the script.

tests/test_ctrl_match.py checks this code on synthetic waveforms with
known answers: equal controllers, a row select dropped in one period,
the controller late by one period, one wrong data bit, undecided levels
on either side, four ended conversions against three, and each of the
failures above, together with truncated and garbled raw files, the
replayed PWL against its waveform and a cell missing from the netlist.

4 Results
---------

The results of ``time signoff sim signoff/lairs.toml power --corner tt
--out build/scratch/pw_c -j 1`` on 2026-12-24, with the comparator
extracted from its layout of that date, are given in the following
table.

===============  =============  ===========================================
Figure           tt             Note
===============  =============  ===========================================
total_mw         2.2378 mW      limit 3.8 mW, budget 2.7 mW
analog_mw        1.9717 mW
reference_mw     0.2569 mW      budget 0.29 mW
drivers_mw       0.6 uW
controller_mw    8.6 uW         with drivers_mw, 9.2 uW of the 0.2 mW budget
ctrl_periods     16
ctrl_mismatches  0
ctrl_match       1
===============  =============  ===========================================

The run took 15.1 minutes of wall time on a machine shared with other
simulations: 2.8 minutes for the converter deck and 12.2 minutes for the
controller deck. The bench's time-out is 25 minutes. The architecture's
10 minutes for the power run are not met, because the controller deck
alone takes over 10 minutes at the only settings that carried it through
both input sets (section 5).

5 Solver settings and run time
------------------------------

Both decks were timed on copies of the run folder of ``signoff sim
signoff/lairs.toml power --corner tt --out build/scratch/pw_a -j 1``
with ``ngspice -b run.sp``, on a machine shared with other simulations.
The converter deck with ``.options klu method=trap`` and steps of up to
50 ns, as in the sweep, took 3.0 minutes, against 3.8 minutes with gear
and 10 ns steps. The two gave 1.97168 and 1.97169 mW of analog power,
0.25685 and 0.25683 mW of reference power and 0.60 and 0.60 uW on VDDD,
so the deck uses the first.

The controller deck, with 7740 equations from 2198 PSP devices, spends
over 80 % of its time loading the device models, about 13 ms an
iteration. Over half of its points lie between 10 and 50 ns after a
rising clock edge, where the level_down outputs arrive one by one. The
settings tried are given in the following table. Each run replays the
inputs of the trapezoidal converter run within 1 mV and starts from the
supply ramp unless stated otherwise. Controller power and mismatches are
given for the runs that reached the end.

=======================================================  ==========================================  =========
Settings                                                 Result                                      Wall time
=======================================================  ==========================================  =========
gear, reltol 1e-4, default solver, steps to 10 ns        not finished at the bench's 15 minutes      over 12 min
gear, reltol 1e-4, KLU, steps to 10 ns                   8.625 uW, 0 mismatches, 11210 points        12.9 min
gear, reltol 1e-4, KLU, steps to 50 ns                   8.623 uW, 0 mismatches, 10823 points        12.0 min
as above, inputs of the gear converter run               8.606 uW, 0 mismatches, 11936 points        13.7 min
gear, reltol 1e-4, KLU, 50 ns, from OP at 0.3 us         8.614 uW, 0 mismatches                      12.6 min
gear, reltol 1e-4, KLU, 50 ns, 1 fF on every node        9.788 uW, 0 mismatches                      10.9 min
gear, reltol 3e-4, KLU, steps to 50 ns                   8.599 uW, 0 mismatches, 8294 points         9.8 min
as above, inputs of the gear converter run               stopped at 5.125 us (clock edge 20)         3.8 min
gear, reltol 1e-3, KLU, steps to 10 ns                   stopped at 2.375 us (clock edge 9)          1.4 min
gear, reltol 1e-3, KLU, steps to 50 ns                   stopped at 0.224 us, after the ramp         0.7 min
gear, reltol 1e-3, KLU, 50 ns, 1 fF on every node        stopped at 4.125 us (clock edge 16)         2.7 min
gear, reltol 1e-4, KLU, 50 ns, chgtol 1e-13              stopped at 0.224 us, after the ramp         0.7 min
trap, reltol 1e-4, KLU, steps to 50 ns                   stopped at 6.125 us (clock edge 24)         7.1 min
gear, reltol 1e-4, KLU, 50 ns, inputs within 20 mV       stopped at 0.061 us, in the ramp            0.5 min
operating point start, gear, reltol 1e-4, KLU, 10 ns     stopped at 5.875 us (clock edge 23)         7.4 min
operating point start, as above, 50 ns, within 20 mV     8.564 uW, 0 mismatches                      11.8 min
as the last, with 2 fF on every controller net           stopped at 5.875 us (clock edge 23)         7.3 min
as the last but one, with trtol 20                       stopped at 3.000 us (falling clock edge)    2.2 min
=======================================================  ==========================================  =========

Every stop was "timestep too small" with the step cut to 1e-20 s, on a
net of the controller or one of its outputs (n47, n48, n52, cycle1,
allow_c and others), and it fell on a clock edge or near the supply
ramp. It moved with the settings and with the inputs rather than with
the circuit, and added capacitance, rshunt and the solver did not remove
it, so the cause inside ngspice is not isolated. Only gear at reltol
1e-4 went through on both input sets, so the deck keeps the reltol of
the project's simulator options with KLU and steps of up to 50 ns, and
states them itself. Reltol 3e-4 would save about a fifth of the run but
stopped on the second input set, and the 1 fF on every node adds about
13 % to the controller's power. The operating point start saved nothing.

The inputs were also tried as behavioural sources (B sources with
``pwl(time, ...)``), which set no breakpoints. From the operating point
each such run stopped at 103 ns, while the level_down outputs rise with
VDDD, with KLU or the default solver, rshunt = 1e12, abstol = 1e-9, vntol
= 1e-4 or 2 fF on every controller net. With itl4 = 100 it stopped at
218 ns, and with steps of at most 1 ns it passed 400 ns but would need
over 7000 points for the run.

The controller of the mirrored ladder, which reverses the fine word of
odd rows and maps to 200 cells, stopped again with the deck above, at
4.87 us on the stacked node between two PMOS devices of a
sg13g2_mux2_1. Copies of that run folder were run again with ``ngspice
-b run.sp`` and one setting changed. The results are given in the
following table.

=====================================  ==========================================  =========
Change to the deck                     Result                                      Wall time
=====================================  ==========================================  =========
none                                   stopped at 4.87 us, mux2 node               5.6 min
reltol 5e-5                            stopped at 6.12 us, same node               11.5 min
steps to 10 ns                         stopped at 4.37 us, same node               5.7 min
rshunt 1e12                            stopped at 5.87 us, same node               8.6 min
maxord 2                               stopped at 4.87 us, same node               5.7 min
default solver in place of KLU         8.145 uW, ran through                       14.5 min
cshunt 1e-15 (1 fF on every node)      stopped at 2.87 us, same node               2.7 min
cshunt 1e-16 (0.1 fF on every node)    8.264 uW, ran through                       12.4 min
=====================================  ==========================================  =========

The runs shared the machine with other simulations, so the times are
long by up to a third. The deck now adds 0.1 fF on every node with KLU,
the faster of the two settings that ran through. The stop still moves
with the settings rather than with the circuit, so it can come back with
any change to the controller or to the converter's waveforms.

6 Earlier benches
-----------------

The bench was first one plain deck, sim/power/power.sp, that ran the
synthesised controller beside the d_cosim one on the same clock, reset,
start and level_down outputs, with copies of the switch buffers. The
failures of that deck, their causes and fixes are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause and fix
   * - The window held three eocs of the four conversions.
     - It ran from edge 11 to edge 27, and eoc of conversion 3 falls on
       edge 28. It now runs from half a period after edge 12 to half a
       period after edge 28.
   * - Nothing compared the two controllers.
     - The controller's 9 uW could have come from one that does not
       convert. ctrl_match compared data and eoc at every eoc, and now
       compares every output in every period.
   * - A missing pin became a floating node.
     - ctrl_spice.py now stops on pins that differ from the kit cell, a pin
       of more than one bit, an undefined constant and an output that
       reaches no cell (tests/test_ctrl_spice.py).
   * - "timestep too small" at clock edges of the transistor controller,
       under trap and gear.
     - 4 ns clock edges, gear and 1 fF on every node carried the deck
       through in 32 to 38 minutes, the longest run of CI. The controller
       now runs in a deck of its own, and the converter deck keeps the
       sweep's 1 ns clock edges.

The last single deck gave a total of 2.24 mW (analog 1.98 mW, reference
0.26 mW, controller 9.3 uW, switch drivers and level_down 0.7 uW) with
ctrl_match 1 at tt. Its controller figure includes the 1 fF on every
node, which the controller deck with cshunt above puts at about 13 % of
the controller's power.

7 Power-down mode
-----------------

With the power-down mode the controller gained pd, rdy and pd_a, and the
converter deck starts its first conversion one period after rdy, so the
window opens WAKE_CYCLES + 6 periods after the start of the run. pd is
replayed into the controller deck with the other inputs, and pd_a and
rdy are compared with the rest. The mapped controller grew from 200 to
230 cells, with and2, and3, and4, nor3 and or3 cells that the bench's
cell list now names.

The first run of the controller deck on the new netlist at tt stopped
with "timestep too small" at 6.62 us, at the inverted output of the
synchronised pd flop (xctrl.n53). Copies of that run folder were run
with each of the settings in the following table.

======================================  ==================================
Setting                                 Result
======================================  ==================================
cshunt 0.1 fF (the deck as it was)      stopped at 6.62 us
cshunt 0.1 fF, rshunt 1 TOhm            stopped at 9.13 us
cshunt 0.1 fF, steps of up to 10 ns     stopped at 5.87 us
cshunt 0.1 fF, trap                     stopped at 3.87 us
cshunt 0.1 fF, no uic                   stopped at 6.62 us
cshunt 1 fF                             ran through, controller 10.8 uW
======================================  ==================================

The deck now puts 1 fF on every node. The earlier notes put that
capacitance at about 13 % of the controller's power. The deck also
starts from its operating point in place of uic, which is the zero state
under the power bench's ramped supplies and gave the same stop as uic,
so that the power-down bench can run it on steady supplies.
