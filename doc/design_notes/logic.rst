.. ----------------------------------------------------------------------
.. logic.rst    Design notes of the controller logic bench
.. ----------------------------------------------------------------------

Logic bench design notes
========================

The controller lairs_ctrl is checked by two zero-delay simulations. A
Verilator testbench runs the RTL against conversions of the behavioural
model and against directed power-down cases, and counts every output that
differs from the expected value (``failures``). An Icarus test drives
reset with unknown and toggling inputs, releases it with a known clock and
known inputs, once with pd low and once with pd high, and counts the
output bits that are ever unknown and the register bits that are unknown
at a release (``reset_unknown_outputs``). Both figures must be 0. The
bench is run with ``signoff sim CONFIG logic --corner tt`` and takes about
20 s. No corner bears on it, and every file it writes (vectors, the
Verilator build and the logs) goes to the run folder. The script reads
WAKE_CYCLES from its line in rtl/lairs_ctrl.sv and stops with an error
unless exactly one line sets it in the form
``parameter int unsigned WAKE_CYCLES = N``.

1 Conversion sequence
---------------------

A conversion takes four clock periods. The start input passes two
synchroniser flops and an edge detect, so cycle 0 of the first conversion
begins three clock periods after the period in which start rises. The
outputs in each period and the comparator words that the controller
captures are given in the following table. Every output is registered, so
it changes only at a rising clock edge.

=================  ======  =====  ========  ====  ============  ===  ====  =========================
Period             sample  allow  rowsel    eoc   data          rdy  pd_a  comp_n captured at its end
=================  ======  =====  ========  ====  ============  ===  ====  =========================
Reset              0       0      0         0     0             0    1     none
Power-down         0       0      0         0     held          0    1     none
Wake               1       1      0         0     held          0    0     none
Idle               1       1      0         0     held          1    0     none
Cycle 0            1       1      0         0     held          1    0     none
Cycle 1            0       1      0         0     held          1    0     coarse word, gives r
Cycle 2            0       0      bit r     0     held          1    0     none
Cycle 3            0       0      bit r     0     held          1    0     fine word, gives f
Following period   1       1      0         1     16 r + f      1    0     none
=================  ======  =====  ========  ====  ============  ===  ====  =========================

The period after cycle 3 is cycle 0 of the next conversion when start is
still high at the clock edge that ends cycle 1, and idle otherwise. With
start held high, eoc therefore rises every four periods and stays high for
exactly one.

A start is taken only while rdy is high. The edge detect's last flop is
held low while rdy is low, so a start that is already high when rdy rises
reads as a rising edge at the next clock edge, and the first conversion
begins there. A start tied high then gives a free-running converter from
the end of every wake, which is what the rule for a held start leads a
user to expect. A start pulse whose synchronised level has fallen by the
edge that raises rdy is ignored and leaves no conversion behind.

2 Power-down and wake
---------------------

pd passes two synchroniser flops, as start does, and every action of the
controller on it is taken from the second flop at the next clock edge. The
kit's flip-flop (sg13g2_dfrbp) resets only to zero, so power-down is the
all-zero state of every register. The synchroniser therefore carries the
inverse of pd, and pd_a is driven by an inverter from the awake flop. No
path leads from pd or rst_n around the flops to an output. The registers
added for the mode are given in the following table.

==============  ====================================  ===============================================
Register        Bits                                  Function
==============  ====================================  ===============================================
wake_meta       1                                     first synchroniser flop, holds the inverse of pd
wake_sync       1                                     second synchroniser flop, 0 reads as pd high
awake           1                                     loads wake_sync; pd_a is its inverse
wake_count      $clog2(WAKE_CYCLES + 2), 4 at 12      periods of the wake, cleared while wake_sync is 0
rdy             1                                     rises the edge after wake_count reaches WAKE_CYCLES
==============  ====================================  ===============================================

The timing of the mode is given in the following table, in periods
counted from the period in which the input changes (period 0).

=========================================================  ==============================================
Event in period 0                                          Outputs
=========================================================  ==============================================
pd rises                                                   power-down state from period 3
The later of the rst_n and pd releases                     wake state (pd_a low) from period 3, rdy high
                                                           from period 3 + WAKE_CYCLES
The same, with start already high                          cycle 0 of the first conversion in period
                                                           4 + WAKE_CYCLES
pd rises again during the wake                             power-down state from period 3, and the count
                                                           starts afresh from the next release
=========================================================  ==============================================

The wake therefore lasts exactly WAKE_CYCLES periods from the edge that
lowers pd_a, which is the time the analog blocks get to settle. Since the
synchroniser is cleared to pd high, the rst_n release alone never changes
pd_a. With the clock stopped the converter stays powered down after the
release, and with the clock running it stays so until the synchronised pd
is low. The SoC keeps the clock running for three periods after it raises
pd, which holds exactly the three edges that the entry needs. pd is read
as a level, so a pulse shorter than one period may be missed.

A conversion under way is abandoned at the edge at which the synchronised
pd acts. eoc does not rise, and data keeps the last complete result. What
happens to the conversion depends on the cycle in which pd rises, as given
in the following table.

=====================  ==============================================  =============================================
pd rises in            Synchronised pd acts at the edge that ends      Conversion
=====================  ==============================================  =============================================
Cycle 0                cycle 2                                         abandoned, data keeps the previous word
Cycle 1                cycle 3                                         abandoned, data keeps the previous word
Cycle 2                the period after cycle 3                        completes, eoc for one period, new word
Cycle 3                cycle 1 of the next conversion                  completes, a next conversion is abandoned
Period after cycle 3   two periods later                               already complete, a next one is abandoned
=====================  ==============================================  =============================================

The data register and eoc are enabled by the last cycle and the
synchronised pd together, so the register loads either the whole new word
or nothing. The switch drives are registered from the next state, which
is the power-down state once the synchronised pd is high, so sample,
allow, rowsel and pd_a change together at that edge.

The mode adds nine flops to the controller. ``make ctrl`` maps it to 230
cells of 20 kinds, 46 of them sg13g2_dfrbpq_1 (200 cells, 37 flops
before), and proves the mapping equal to the RTL. The mapped netlist
holds one inverter between pd and the first synchroniser flop and one
between the awake flop and pd_a.

3 Bubble removal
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

4 Logic bench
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
of ones, and the words of section 3. These words are in tap order. In row
9 they reach comp_n reversed, as the comparators of an odd row give them,
so the controller must reverse them back to count them right. The fine
word of 6 ones that goes with a directed coarse word is reversed in the
same way when the coarse word selects an odd row. Of the 1745 conversions,
862 fall in odd rows.

Inputs change at the falling clock edge and outputs are checked there.
The checks run on a free-running clock phase, and the clock itself is
gated from it, so the outputs are still checked once per period while the
clock is stopped. The coarse word is shown only in cycle 1. The fine word
is shown in cycles 2 and 3, except that every odd vector shows a random
word in cycle 2 so a capture at the wrong edge is seen. Cycle 0 and idle
periods show random words. In every period sample, allow, rowsel, eoc, rdy
and pd_a are compared with the tables of sections 1 and 2. Data is
compared with the model's code in the eoc period and must then hold until
the next one, through power-down and wake as well, so a wrong code counts
once. The testbench takes WAKE_CYCLES from the script and every timing of
section 2 is checked to the period.

The sequence contains these directed parts besides the model vectors:

- reset held for eight periods with pd low and random start, then the
  wake and 16 idle periods,
- rst_n asserted between clock edges in cycle 2, where every output must
  take its reset value at once, with pd high and then released during the
  reset, so that rst_n is released last,
- start held high through reset, which must start two conversions back to
  back from the first edge with rdy high,
- pd rising during reset and held high at the release, with the clock
  running, then released last, with start low and with start high,
- rst_n released with the clock stopped, with pd high (powered down until
  pd falls, with the clock running again) and with pd low,
- start pulses in the wake, from period 1 (one period), 3 (four),
  3 + WAKE_CYCLES - 6 (four) and 3 + WAKE_CYCLES - 3 (one), the last two
  ending as late as an ignored pulse can, each followed by 12 periods in
  which no conversion may begin, and then the earliest pulse to be taken,
- pd rising again in each period from 1 to 5 + WAKE_CYCLES after a
  release, then a full wake from the next release,
- rst_n asserted in the middle of the wake in every fourth wake period,
  then a full wake,
- pd rising in each quarter period from cycle 0 of a conversion to the
  period after its cycle 3, so in every cycle and a quarter period and one
  period either side of the edge that ends cycle 3, for a single
  conversion and for the second of three back to back (40 cases). The
  clock stops exactly three periods after pd rises, stays stopped for four
  periods, runs again for six with random start, and pd is released with
  start high or low in turn.

Every failed check prints a FAIL line with the vector or case, the period,
the output and both values. The script echoes the first 40 with the
vector's group and words, and stops with an error if the summary line is
missing, if the FAIL lines and the count disagree, or if the testbench
did not take the WAKE_CYCLES of the RTL.

5 Reset test
------------

Icarus 13 compiles rtl/lairs_ctrl.sv with ``-g2012`` ($countones, size
casts and always_ff), so the test runs on the RTL. Verilator cannot take
its place because it simulates two states. The test is run twice, with pd
held low (pd 0) and with pd high at each release (pd 1). Every input
starts unknown. Each run then takes the parts given in the following
table, and reads the 29 output bits after every change of an input and
just after every clock edge.

=====================================  =====================================================
Part                                   Stimulus
=====================================  =====================================================
Power-up reset                         rst_n falls, clk held low, start high, pd at the
                                       run's level, comp_n a word of 9 ones, no clock edge
First release                          rst_n rises between clock edges, the clock stays
                                       stopped for four periods, in the pd 1 run eight
                                       periods of 250 ns follow with pd high, then
                                       WAKE_CYCLES + 21 periods with start high for the
                                       first WAKE_CYCLES + 7, which gives two conversions
                                       back to back (code 153)
Reset with wandering inputs            rst_n falls in the middle of a period, then for 400
                                       steps clk, start, pd and each comp_n bit take random
                                       values among 0, 1, X and Z
Second release                         clk low, start low, pd at the run's level and comp_n
                                       a word of 4 ones before rst_n rises, pd released as
                                       in the first release, then WAKE_CYCLES + 21 periods
                                       with start pulses of one period in periods
                                       WAKE_CYCLES + 1 and WAKE_CYCLES + 9 (code 68)
=====================================  =====================================================

An output bit that is X or Z at any reading counts once, whether under
reset or after a release. The power-down state clears busy, cycle, the
start flops and wake_count at the first edges after a release, before any
output depends on them, so a missing reset on one of them never reaches an
output. The test therefore also reads the internal registers (busy, cycle,
row, the start and pd synchronisers and wake_count) just after each
release, before any clock edge, and every unknown bit counts once. The
figure is the number of output bits unknown in either run plus the number
of register bits unknown at any release. A register that misses its reset
holds X at the power-up release, because no clock edge has loaded it. The
test also counts the eoc pulses after both releases and compares data
with the expected code. When no bit was unknown, the script stops with an
error unless all four conversions of each run came out right, so a test
that never converted can't read 0.

6 Results
---------

The results of ``signoff sim signoff/lairs.toml logic`` (25 December 2026)
are given in the following table. The planted fault is
``tests/faults/bubble_filter.patch``, applied to a copy of the project. It
lets a lone zero through the filter and still removes lone ones.

============================  ========  =====================
RTL                           failures  reset_unknown_outputs
============================  ========  =====================
lairs_ctrl                    0         0
Bubble filter fault           305       0
============================  ========  =====================

The clean run made 106364 checks in the Verilator bench with
WAKE_CYCLES = 18, and four right conversions in each run of the reset
test. WAKE_CYCLES was then set to 12 periods from the wake
bench (bias notes). With it the logic bench of the clean-clone run of
commit 7f052a1 made 100225 checks with 0 failures and 0 unknown
outputs. The fault is caught by the lone zeros and the transition patterns
of the directed words in both steps and in both rows, and by the noisy
group in the fine step. Its patch was made again on the present RTL,
where the filter sits 41 lines lower.

Each check was run once on a scratch copy of the RTL with one slip, with
``python3 sim/logic/logic.py`` in a copy of rtl/ and sim/, and the copies
were not committed. Where the reset test saw other than four conversions
with no unknown bit, the script stopped with an error, which fails the
row. The counts are given in the following table.

===============================================  ========  ===========  ===================================================
Slip in the copy                                 failures  reset test   Cases that failed
===============================================  ========  ===========  ===================================================
rdy one period early                             29816     stopped, 2   every wake (rdy high in period 2 + WAKE_CYCLES),
                                                           conversions  both release orders, every conversion after it
rdy one period late                              1070      0            every wake, by one period each
pd acting without its synchroniser (DR-33 first  362       0            drives off two periods early at every entry, eoc
draft)                                                                  and data missing for pd in cycles 2 and 3
One synchroniser flop for pd                     1971      0            every entry and wake one period early, the
                                                                        conversion with pd in cycle 2 lost
data and eoc not gated by the synchronised pd    356       0            pd in cycle 1: eoc and a new word in power-down
start taken while rdy is low                     2491      stopped, 9   start pulses in the wake started conversions
                                                           conversions
start taken one edge before rdy                  1204      0            the two latest ignored pulses, every held start
Edge detect not held low before rdy              388       stopped, 2   start held through the wake starts nothing
                                                           conversions
wake_count not cleared by pd                     3914      0            pd again during the wake (rdy early after it)
rdy not cleared by pd                            944       0            rdy high in power-down at every entry
pd synchroniser holding pd itself, so that       330       stopped, 5   reset with pd high and the stopped-clock release
reset reads as pd low                                      conversions  left power-down at the first edges
Reset holding the auto-zero state (DR-32 first   186       0            every reset, and both releases with the clock
draft)                                                                  stopped
data left out of the reset                       688       8            data bits, in both runs
awake left out of the reset                      54        1            pd_a, in both runs
rdy left out of the reset                        34        1            rdy, in both runs
sample, allow and rowsel left out of the reset   36        18           every drive, in both runs
wake_meta and wake_sync left out of the reset    130       5            sample, allow, pd_a and both flops
busy and cycle left out of the reset             0         3            the three register bits only
start flops left out of the reset                0         3            the three register bits only
wake_count left out of the reset                 0         5            the five register bits only
===============================================  ========  ===========  ===================================================

Each directed part of section 4 failed on at least one copy. The wake
after a reset with pd low and after pd released during reset (rst_n
released last) failed on both rdy copies, and the wake after pd released
last failed on both as well. pd rising during reset and the release with
pd high and the clock running failed on the copy that synchronises pd
itself, and the release with the clock stopped and pd high failed, with
the clock still stopped, on the copy whose reset holds the auto-zero
state. The start pulses in the wake failed on the copy that takes a start
while rdy is low, and the two latest ignored pulses on the copy that
takes it one edge early. pd again during the wake failed on the copy whose count
survives pd (414 of its failures). The quarter-period entries failed on
the ungated data copy (pd in cycle 1) and on the one-flop copy (pd in
cycle 2, where the conversion must complete).

A mixture of two words, the fault of DR-33, can't appear in a zero-delay
simulation, because the data register loads all eight bits at one edge.
The bench shows instead that data in power-down is exactly the word that
the timing of section 2 gives, and that the copy which takes pd without
its synchroniser changes the entry. Keeping every action on the
synchronised pd is what prevents the mixture in silicon.

7 Notes
-------

One wrong code gave hundreds of failures
    The first testbench compared data with the last code in every period,
    so a wrong code counted again in each period until the next eoc. Data
    is now compared at eoc and checked for holding afterwards.

Fine capture edge not pinned
    With the fine word shown in both fine cycles, a controller that
    captured at the end of cycle 2 passed. Odd vectors now show a random
    word in cycle 2, and such a copy of the RTL gave 2344 failures.

Start pulse in cycle 0 is lost
    A start pulse of one period that is sampled only at the edge that ends
    cycle 0 of a running conversion starts no conversion. The edge detect
    fires while the controller is busy, and the back-to-back decision
    samples start one edge later. A pulse sampled at the edge that ends
    cycle 1, 2 or 3 starts the next conversion. The bench does not check
    this case.

Held start lost in the wake
    With the edge detect left as it was, a start held high through the
    wake never showed a rising edge after rdy, so no conversion began.
    The last flop of the edge detect is now held low while rdy is low.
    Before the mode, the edge detect was not observable (a copy that
    started on the level of start_sync passed). It now is, and the copy
    without the hold gave 388 failures.

Reset test blind to five registers
    Once reset became the power-down state, the first run of the reset
    test counted 0 on copies with busy and cycle, the start flops or
    wake_count left out of the reset, where busy and cycle had given 19
    unknown output bits before. The power-down state clears them at the
    first edges after the release, before any output depends on them. The
    test now reads these registers at each release as well, and those
    copies count 3, 3 and 5.

pd synchroniser cleared to pd low
    Flops that carry pd itself reset to pd low, so a release with pd high
    would leave power-down at the first edges, before the synchroniser
    saw pd. The synchroniser carries the inverse of pd, which resets to pd
    high, and the copy with pd itself gave 330 failures.

Variable delay refused by Verilator
    The first build of the testbench stopped on ZERODLY, because the delay
    that places pd in its quarter period was computed at run time.
    The delay is now a count of fixed eighth periods.

New cell kinds in the mapped controller
    The mapping uses sg13g2_and2_1, sg13g2_and3_1 and sg13g2_nor3_1,
    which the power bench's cell list in signoff/lairs.toml did not name,
    so power.py would have stopped before any simulation. They are now
    listed.
