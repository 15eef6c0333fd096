.. ----------------------------------------------------------------------
.. logic.rst    Design notes of the controller logic bench
.. ----------------------------------------------------------------------

Logic bench design notes
========================

The controller lairs_ctrl is checked by two zero-delay simulations. A
Verilator testbench runs the RTL against conversions of the behavioural
model and counts every output that differs from the expected value
(``failures``). An Icarus test drives reset with unknown and toggling
inputs, releases it with a known clock and known inputs, and counts the
output bits that are ever unknown (``reset_unknown_outputs``).
Both figures must be 0. The bench is run with ``signoff sim CONFIG logic
--corner tt`` and takes about 10 s. No corner bears on it, and every file it
writes (vectors, the Verilator build and the logs) goes to the run folder.

1 Conversion sequence
---------------------

A conversion takes four clock periods. The start input passes two
synchroniser flops and an edge detect, so cycle 0 of the first conversion
begins three clock periods after the period in which start rises. The
outputs in each period and the comparator words that the controller
captures are given in the following table. Every output is registered, so
it changes only at a rising clock edge.

=================  ======  =====  ========  ====  ============  =========================
Period             sample  allow  rowsel    eoc   data          comp_n captured at its end
=================  ======  =====  ========  ====  ============  =========================
Reset              1       1      0         0     0             none
Idle               1       1      0         0     held          none
Cycle 0            1       1      0         0     held          none
Cycle 1            0       1      0         0     held          coarse word, gives r
Cycle 2            0       0      bit r     0     held          none
Cycle 3            0       0      bit r     0     held          fine word, gives f
Following period   1       1      0         1     16 r + f      none
=================  ======  =====  ========  ====  ============  =========================

The period after cycle 3 is cycle 0 of the next conversion when start is
still high at the clock edge that ends cycle 1, and idle otherwise. With
start held high, eoc therefore rises every four periods and stays high for
exactly one.

A start that is already high when rst_n is released starts a conversion,
because the synchroniser flops leave reset at zero and see a rising edge.
The bench expects this behaviour. A start input tied high then gives a
free-running converter, which is what the rule for a held start leads a
user to expect.

2 Bubble removal
----------------

Odd rows of the ladder are drawn mirrored, so in the fine step they
present their taps to the comparators in reverse order, and comparator k
reads tap 16 - k of an odd row. The controller therefore reverses the fine
word of an odd row into tap order before the filter. The coarse word is
always in tap order.

Each bit of a thermometer word takes the majority of itself and its two
neighbours. A one is assumed below the first tap and a zero above the
last, and the count of ones of the filtered word is r (coarse) or f
(fine). A lone bubble inside the ones or the zeros is removed. Next to the
transition the filter gives the counts in the following table, where the
words are written in tap order with the first tap on the left. For the
coarse word and the fine word of an even row that is comparator 1 first.

===============  ====  =====  ==================================================
Word             Ones  Count  Case
===============  ====  =====  ==================================================
111111100000000  7     7      clean transition
111111010000000  7     7      adjacent pair swapped at the transition
111111001000000  7     6      lone one two places above the transition, removed
111111011000000  8     9      lone zero one place below the top, filled
111111010100000  8     8      two swapped pairs, filtered word not a thermometer
111111001100000  8     8      two-bit bubble, passes unchanged
111111101111111  14    15     lone zero inside the ones
011111111111111  14    15     lone zero at comparator 1
111111111111110  14    14     zero at comparator 15, a clean transition
000000010000000  1     0      lone one inside the zeros
100000000000000  1     1      one at comparator 1, a clean transition
000000000000001  1     0      lone one at comparator 15
===============  ====  =====  ==================================================

The bench holds these words with these counts and stops with an error if
the model counts one of them differently.

3 Logic bench
-------------

The Verilator testbench reads one line per conversion: the coarse and fine
words as comp_n, the row and the code that the model gives for them, a
stream number and a start pulse width. The words come from the model's
``convert`` with the ideal ladder, in comparator order as the controller
receives them. The expected row and code come from its
``thermometer_count``, with the fine word of an odd row reversed first,
and the script stops with an error if that code differs from the model's.
The vector groups are given in the following table.

==================================  ===========  =============================================
Group                               Conversions  Start
==================================  ===========  =============================================
Code centres, (k + 0.5) LSB         256          single, pulse of 1 to 4 periods
Random inputs, 0 to 1.2 V, seeded   400          streams of 25, back to back
0.1 LSB below and above each tap    510          streams of 25, back to back
Near transitions, offset and noise  300          streams of 25, back to back
Directed coarse words               93           single, fine word of 6 ones
Directed fine words, even row       93           single, coarse word of 8 ones
Directed fine words, odd row        93           single, coarse word of 9 ones
==================================  ===========  =============================================

The nominal model only gives clean thermometer words, so the bubbles come
from two groups. The noisy group uses comparator offsets of 0.5 LSB sigma
and 1 LSB rms noise, which gives bubbles in 55 of the 300 fine words but
in none of the coarse words, whose taps are 16 LSB apart. The directed group
holds a lone zero and a lone one at each of the 15 positions, all zeros
and all ones, the patterns 01, 001, 011, 0101 and 0011 above every number
of ones, and the words of section 2. These words are in tap order. In row
9 they reach comp_n reversed, as the comparators of an odd row give them,
so the controller must reverse them back to count them right. The fine
word of 6 ones that goes with a directed coarse word is reversed in the
same way when the coarse word selects an odd row. Of the 1745 conversions,
862 fall in odd rows.

Inputs change at the falling clock edge and outputs are checked there.
The coarse word is shown only in cycle 1. The fine word is shown in cycles
2 and 3, except that every odd vector shows a random word in cycle 2 so a
capture at the wrong edge is seen. Cycle 0 and idle periods show random
words. In every period sample, allow, rowsel and eoc are compared with the
table of section 1. Data is compared with the model's code in the eoc
period and must then hold until the next one, so a wrong code counts once.

The sequence also contains these directed parts:

- reset held for eight periods with random start and comp_n, then 16 idle
  periods with start low,
- rst_n asserted between clock edges in cycle 2, where every output must
  take its reset value at once,
- start held high through reset, which must start two conversions back to
  back when rst_n is released.

Every failed check prints a FAIL line with the vector, the period, the
output and both values. The script echoes the first 40 with the vector's
group and words, and stops with an error if the summary line is missing or
the FAIL lines and the count disagree.

4 Reset test
------------

Icarus 13 compiles rtl/lairs_ctrl.sv with ``-g2012`` ($countones, size
casts and always_ff), so the test runs on the RTL. Verilator cannot take
its place because it simulates two states. Every input starts unknown.
The test then runs the parts given in the following table, and reads
the 27 output bits after every change of an input and just after every
clock edge.

=====================================  =====================================================
Part                                   Stimulus
=====================================  =====================================================
Power-up reset                         rst_n falls, clk held low, start high, comp_n a
                                       word of 9 ones, no clock edge
First release                          rst_n rises between clock edges, then 20 periods of
                                       250 ns with start high for the first 6, which gives
                                       two conversions back to back (code 153)
Reset with wandering inputs            rst_n falls in the middle of a period, then for 400
                                       steps clk, start and each comp_n bit take random
                                       values among 0, 1, X and Z
Second release                         clk low, start low and comp_n a word of 4 ones
                                       before rst_n rises, then 20 periods with start
                                       pulses of one period in periods 1 and 9 (code 68)
=====================================  =====================================================

Inputs change at the falling clock edge, as in the logic bench. An
output bit that is X or Z at any reading counts once, whether under
reset or after a release, and the figure is the number of such bits. A
register that misses its reset holds X after the power-up reset, because
no clock edge has loaded it, and the first release passes that X to the
outputs. The test also counts the eoc pulses after both releases and
compares data with the expected code. When no output was unknown, the
script stops with an error unless all four conversions came out right,
so a test that never converted can't read 0.

The test was run on three scratch copies of the RTL with one reset
left out and on the bubble filter fault, with ``signoff sim
signoff/lairs.toml logic`` in a copy of the project (24 December 2026).
The copies were not committed. The counts are given in the following
table.

==============================================  ========  =====================  ===================
RTL                                             failures  reset_unknown_outputs  Unknown bits
==============================================  ========  =====================  ===================
lairs_ctrl                                      0         0                      none
busy and cycle left out of the reset            0         19                     sample, allow,
                                                                                 rowsel, eoc
start_meta, start_sync and start_last left      78        4                      allow, rowsel[9],
out of the reset                                                                 rowsel[0], eoc
data left out of the reset                      24        8                      data
Bubble filter fault                             305       0                      none
==============================================  ========  =====================  ===================

With busy and cycle out of the reset, busy stays X after the release,
no conversion ends, and the Verilator bench, a two-state simulation,
saw no failure. With the start flops out of the reset, the edge
detect gives X at the first release, and busy takes it. The earlier
test, which never released rst_n, counted 0 on both copies. With the
start flops out of the reset the second release converted twice without
an unknown output, so the first release is the part that finds that
fault.

The test was also run once with Icarus on the mapped gate netlist
(build/ctrl/lairs_ctrl.v) and the kit's cell models. It counted 0
unknown output bits and four right conversions. Icarus ignored the
edge-sensitive specify paths of the cell models, which hold timing only.

5 Results
---------

The results of ``signoff sim signoff/lairs.toml logic`` (24 December
2026, 8 s) are given in the following table. The planted fault is
``tests/faults/bubble_filter.patch``, applied to a copy of the project. It
lets a lone zero through the filter and still removes lone ones. The
second copy counts the fine word of every row without reversal.

============================  ========  =====================
RTL                           failures  reset_unknown_outputs
============================  ========  =====================
lairs_ctrl                    0         0
Bubble filter fault           305       0
Fine word never reversed      110       0
============================  ========  =====================

The clean run made 1745 conversions and 55661 checks in the Verilator
bench and four conversions in the reset test. The fault is caught
by the lone zeros and the transition patterns of the directed words in
both steps and in both rows, and by the noisy group in the fine step.
Without the reversal a clean word of an odd row still counts right
except at f = 1 and f = 14, so that copy fails at those code centres,
on the directed fine words of row 9, and in the random, transition and
noisy groups.

6 Notes
-------

One wrong code gave hundreds of failures
    The first testbench compared data with the last code in every period,
    so a wrong code counted again in each period until the next eoc. Data
    is now compared at eoc and checked for holding afterwards.

Fine capture edge not pinned
    With the fine word shown in both fine cycles, a controller that
    captured at the end of cycle 2 passed. Odd vectors now show a random
    word in cycle 2, and such a copy of the RTL gave 2344 failures.

Edge detect is not observable
    busy falls only when start_sync is low, so start_last is low whenever
    the controller is idle and start_sync rises. A copy that starts on the
    level of start_sync passed the bench with no failure. The edge detect
    costs one flop and changes no behaviour.

Start pulse in cycle 0 is lost
    A start pulse of one period that is sampled only at the edge that ends
    cycle 0 of a running conversion starts no conversion. The edge detect
    fires while the controller is busy, and the back-to-back decision
    samples start one edge later. A pulse sampled at the edge that ends
    cycle 1, 2 or 3 starts the next conversion. The bench does not check
    this case.
