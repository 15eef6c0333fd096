.. ----------------------------------------------------------------------
.. ladder.rst    Design notes of the reference ladder
.. ----------------------------------------------------------------------

Ladder design notes
===================

The ladder is 16 ladder_row instances stacked from vrefn (row 0) to vrefp
(row 15). Each row holds 16 rppd units (w=15u l=1u) with 15 fine-tap
switches on rowsel and one coarse switch on allow. The coarse switch of
row r drives ref(r+1). Row 15 has its allow gate on vssa and its coarse
node on a net of its own. The rows are drawn (ladder layout notes), so
the benches that name the row's layout simulate its extraction, and a
dummy row at each side of the ladder holds its switches off. The core
adds 20 fF of estimated wire to each reference line for its run to the
comparator, and the ladder bench puts the same on each line load.

Odd rows are drawn mirrored, so that the link from one row into the next
is short. The reference lines run straight across all rows, one above
each tap, so fine tap j of an odd row lands on line 16 - j, and the
netlist connects the fine switches of odd rows to ref15 down to ref1. The
coarse lines are not affected. The controller and the model reverse the
fine word of an odd row, so the code stays 16r + f.

The figures below come from ``signoff sim signoff/lairs.toml ladder
--corner NAME``, with vrefp at 1.2 V through 10 Ohm. Every line is loaded
by a held S2 switch into C1, which ends on the gate of a 40u/1u input
device set at VDDA/2 through 1 GOhm.

===================  ======  ======  =======
Figure               tt      ss_hot  ff_cold
===================  ======  ======  =======
ladder_r_kohm        5.63    6.06    5.22
ladder_unit_ohm      22.0    23.7    20.4
ladder_mw            0.255   0.237   0.275
settle, row 4 (ns)   27.9    30.6    25.7
settle, row 8 (ns)   11.5    18.3    9.9
settle, row 15 (ns)  7.1     9.4     5.9
===================  ======  ======  =======

The unit resistance agrees with the kit value of rppd, 260 Ohm per square
over 1/15 square plus 70 Ohm um of heads over the 15 um width.

Mid rows settle slowly after the row switch
-------------------------------------------

With every line loaded by 0.5 pF to vssa, row 4 took 83 ns at tt and
100 ns at ss_hot to bring every line within 0.1 LSB, against a budget of
20 to 30 ns (``signoff sim signoff/lairs.toml ladder --corner ss_hot``). The lines
move from the coarse taps to the taps of the selected row, and the net
charge that they return does not cancel. For row r it is
(1800 - 240 r) LSB times the line capacitance, so 840 LSB for row 4. That
charge lifts the whole row and drains away through the Thevenin
resistance of the ladder at that row (about 1.4 kOhm) into the 15 line
loads (about 8.5 pF), a time constant of 12 ns at tt. The end rows settle
fast because their Thevenin resistance is small, so the bench measures
rows 4, 8 and 15.

A plain 0.5 pF to vssa overstates the load, because C1 ends on a floating
gate. The bench now loads each line with C1 in series with an input-device
gate, which cut row 4 to 37 ns at ss_hot. That is still above 30 ns. A
ladder of 5.5 kOhm with the 0.5 pF load gave 75 ns, so a lower ladder
resistance alone does not close the gap. The result also depends on the
bias of the stand-in gate, so the comparator itself should become the
load once its netlist is stable.

Row settling with the bank as load
----------------------------------

The delay bench now runs the analog core itself, so each reference line
carries its comparator and the 14 other lines kick the ladder as they do
in the converter. Line 1 entering tap 177 of row 11, which moves as much charge as row 4
through the same Thevenin resistance, took 62.5 ns at ss_hot
to come within 0.1 LSB, timed from the row switch gate at half swing
(``signoff sim signoff/lairs.toml delay --corner ss_hot``, units
w=12u). The stand-in loads of the ladder bench gave 37 ns for row 4.

The settling figures of these notes were simulated before the odd rows
were mirrored. Line 1 now enters tap 191 of row 11 and tap 255 of row 15,
and the delay bench follows it there. The net charge of a row is the same
in either orientation, but each line of an odd row moves by a different
step. With the rows drawn and every other one flipped, the ladder bench
read 30.64 ns at ss_hot with every row extracted and 30.46 ns on the
extracted whole ladder, against 35 ns, and the delay bench's recovery,
which holds the row switch and the line settling, read 84.6 ns at
ss_hot, in the clean-clone run that the README names. The table above
and the row 11 figures below come from before the rows were drawn.

The time is set by charge, not by the switches. When the lines move from
the coarse taps into row r, they move a net charge of (240 r - 1800) LSB
times the line capacitance, 840 LSB for row 11. Spread over the 15
lines, that lifts the row by about 56 LSB, and the lift drains through
the Thevenin resistance of the ladder at that row (about 0.2 R, 1.4 kOhm
at 7 kOhm) into about 6 pF of line load. Reaching 0.1 LSB then takes
ln(560), or 6.3 time constants. Doubling the fine-tap switches (w=4u)
gained 1.5 ns, and a bias current raised by a third gained 7 ns on the
recovery but nothing on the line.

The units were widened from 12 to 15 um, which brings the ladder from
7.0 to 5.6 kOhm at tt and 5.2 kOhm at ff_cold, still inside the 5 to
10 kOhm of the LAIRS architecture (section 5, Budgets), and draws 0.26 mW
from the reference. The row 11 settling fell to 53.9 ns in the core and
row 4 to 30.6 ns with the stand-in loads at ss_hot. The architecture's
30 ns would need about 0.8 kOhm of Thevenin resistance, a ladder of about
4 kOhm that draws 0.36 mW, so it is not met within the ladder budget.

The cycle allocation was kept. The fine step has two periods, and the
1 mV decision after a saturated coarse step, row switch and settling
included, ends within the 120 ns of the recovery row (see the comparator
notes), which leaves more than 300 ns of the 400 ns that 20 % slack
allows. Moving a half period from the fine to the coarse step would not
be needed by the coarse step either, whose decision ends 91 ns after S2
closes at ss_hot.
