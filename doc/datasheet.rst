.. ----------------------------------------------------------------------
.. datasheet.rst    Datasheet of the LAIRS converter
.. ----------------------------------------------------------------------

LAIRS 8-bit 1 MS/s two-step semiflash ADC
=========================================

1 Description
-------------

LAIRS is an 8-bit analog-to-digital converter for IHP SG13G2 that converts
0 to 1.2 V at 1 MS/s from a 4 MHz clock. One bank of 15 auto-zeroed,
capacitively coupled comparators makes both the coarse and the fine
decision of a two-step conversion against a ladder of 256 equal rppd
units. Each comparator holds the sample on its own input capacitor, so
the converter has no sample-and-hold, no DAC and no residue amplifier.
The analog blocks use sg13_hv devices on VDDA (3.0 to 3.6 V). The
controller is synthesised to sg13g2_stdcell on VDDD (1.08 to 1.32 V). The
operating range is -40 to 125 C.

The source of every figure is given as model (the behavioural model with
its parameters from block simulations at the same corner), schematic
(transistors, the comparator included as drawn where so marked), or
extracted (the comparator and the ladder rows as extracted from their
layouts, the other blocks on their schematics). Unless stated otherwise, the figures come
from the clean-clone CI run named in section 10 and give the worst of the
corners tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C)
and ff_cold (3.6 V, -40 C), with VDDD at 1.2, 1.08, 1.08 and 1.32 V.

2 Ports
-------

The top cell lairs_top has the ports in the following table.

==========================  =========  ======  ===================================================
Port                        Direction  Domain  Function
==========================  =========  ======  ===================================================
vin                         input      analog  Input, 0 to 1.2 V, driven through 1 kOhm
vrefp, vrefn                input      analog  Ladder top (1.2 V) and bottom (0 V)
clk                         input      VDDD    Clock, 4 MHz (6 MHz for 1.5 MS/s)
rst_n                       input      VDDD    Asynchronous reset, active low; reset holds the
                                                   power-down state
start                       input      VDDD    A rising edge starts one conversion; held high,
                                               conversions follow back to back
pd                          input      VDDD    Power-down, active high, synchronised to clk;
                                                   clk may stop three periods after pd rises
d0 to d7                    output     VDDD    Result, updated with eoc
eoc                         output     VDDD    High for one clock period when the result is new
rdy                         output     VDDD    High when a start is accepted; low in reset, in
                                                   power-down and for WAKE_CYCLES periods after
                                                   the later of the two releases
vdda, vssa, vddd, vssd      supply             Analog (3.3 V) and logic (1.2 V) supplies
==========================  =========  ======  ===================================================

3 Timing
--------

A conversion takes four clock periods. The input is sampled when the
auto-zero switches open, a few nanoseconds after the rising clock edge
that ends cycle 0. The phases are given in the following table.

=======  ========================  ======================================================
Cycle    Phase                     State
=======  ========================  ======================================================
0        sample and auto-zero      input and auto-zero switches closed, reference lines
                                   on the coarse taps
1        coarse                    auto-zero switches open first (the sampling instant),
                                   then the input switch, then the reference switch
                                   closes; coarse word captured at the end
2, 3     fine                      reference lines on the 15 taps of the selected row;
                                   fine word captured at the end of cycle 3
=======  ========================  ======================================================

Odd rows of the ladder are drawn mirrored, so they present their taps to
the reference lines in reverse order. The controller reverses the fine
word of an odd row before it counts it, so the code does not depend on
the row's orientation.

start passes two synchroniser flops, so cycle 0 of the first conversion
begins three clock periods after the period in which start rises. data
and eoc change on the clock edge after cycle 3, and eoc stays high for one
period. With start held high, eoc rises every four periods. A start is
accepted only while rdy is high, and a start seen while rdy is low
leaves no pending conversion. A start held high through the wake starts
a conversion on the first edge at which rdy is high. While a conversion
runs, a start pulse of one period that is sampled only at the clock edge
ending cycle 0 starts nothing, and one sampled at a later edge of the
conversion starts the next conversion (logic bench design notes, section
6). Idle and the wake hold the cycle 0 state, so the comparators stay in
auto-zero. Reset holds the power-down state of section 7.

The switching figures of the blocks are given in the following table.

==========================================================  ==========  ============  ==================
Figure                                                      Limit       Value         Source
==========================================================  ==========  ============  ==================
Least gap between successive switch edges (phases)          2 ns min    2.55 ns       schematic
Largest gap between successive switch edges (phases)        8 ns max    6.10 ns       schematic
Least slack from the last comparator edge to its capture    50 ns min   176.3 ns      extracted
1 mV decided after coarse saturation (delay)                120 ns max  84.5 ns       extracted
Reference line within 0.1 LSB after a row switch (ladder)   35 ns max   30.5 ns       extracted
==========================================================  ==========  ============  ==================

4 Transfer function
-------------------

Because all 256 units are equal, the transitions of the nominal converter
lie at k LSB (k = 1 to 255), with LSB = 1.2 V / 256 = 4.6875 mV. Code k
spans k to k + 1 LSB, so its centre lies at (k + 0.5) LSB, half an LSB
above the transition. This is the ladder's systematic half-LSB offset.
Every transition lies half an LSB above that of a converter whose code
centres sit at k LSB, and inputs from 0 V to 4.69 mV give code 0.

The comparators shift every threshold by a few tenths of a millivolt,
which the model takes from the offset bench at each corner. The
threshold lies 0.002 mV (ss_cold) to 0.032 mV (ff_cold) below its tap
(model parameter injection). Measured on the whole converter with inputs
at known distances from the transitions (``make transitions``, outside
CI, at commit b56cdd3, with the comparator and the ladder rows extracted
before the power-down mode), the nominal systematic error is at most
0.289 mV at tt, 0.275 mV at ss_hot, 0.274 mV at ss_cold and 0.305 mV at
ff_cold, at transitions 8, 72, 128 and 247 (sweep design notes,
Systematic transition error).

The transfer curve of the model around mid-scale at the corner of the
largest INL is shown in the following figure.

.. image:: transfer.png

5 Electrical characteristics
----------------------------

The characteristics are given in the following table. The limits are
those of the specification.

==========================================================  ==============  ==============  ====================
Characteristic                                              Limit           Value           Source
==========================================================  ==============  ==============  ====================
Resolution                                                                  8 bits
Input range                                                                 0 to 1.2 V
Code error at the 32 code centres, every corner, 4 MHz      1 LSB max       0 LSB           extracted
Code error at the 32 code centres, every corner, 6 MHz      1 LSB max       0 LSB           extracted
Model against transistor codes at the same points           1 LSB max       0 LSB           model
INL, 95th percentile of 1,000 mismatch draws                0.5 LSB max     0.119 LSB       model
DNL, 95th percentile of 1,000 mismatch draws                0.5 LSB max     0.094 LSB       model
SNDR, near-Nyquist sine, reached by 95 % of the draws       45 dB min       49.7 dB         model
Comparator offset after auto-zero, 20 seeds, untrimmed      1.2 mV max      0.15 mV         extracted
Comparator input-referred noise at 125 C                    0.5 mV max      0.20 mV         extracted, estimate
Phase margin of the auto-zero loops                         60 deg min      74.9 deg        schematic
Start-up, self-biased nodes within 1 % after supply ramp    10 us max       2.53 us         extracted
==========================================================  ==============  ==============  ====================

The noise is an estimate, because ngspice has no periodic noise analysis.
It adds the .noise of the compare state, the noise of the auto-zero state
sampled on C1, and the kT/C of C2 referred to the input.

The model's INL, DNL and SNDR at each corner, from the model bench of the
same run, are given in the following table with two of its parameters.
The noise there is the noise bench's estimate at the corner's own
temperature.

==========  ===========  ===========  ========  ==============  =============
Corner      inl_p95_lsb  dnl_p95_lsb  sndr_db   offset_sigma    noise_rms
==========  ===========  ===========  ========  ==============  =============
tt          0.116        0.094        49.73     0.035 mV        0.165 mV
ss_hot      0.119        0.094        49.72     0.027 mV        0.177 mV
ss_cold     0.109        0.094        49.75     0.028 mV        0.138 mV
ff_cold     0.117        0.094        49.74     0.046 mV        0.156 mV
==========  ===========  ===========  ========  ==============  =============

Histogram INL and DNL of the first mismatch draw at the corner of the
largest INL are shown in the following figure.

.. image:: linearity.png

The spectrum of the near-Nyquist sine (2047 cycles in 4096 samples) for
the same draw is shown in the following figure.

.. image:: spectrum.png

The offset of the extracted comparator over 20 seeds at each corner is
shown in the following figure.

.. image:: offset.png

The model is static. The input's settling onto the bank's input
capacitors, the kick of the bank on the reference lines and the timing
of the sampling edge are not in it, and it is compared with the
transistors only at the 32 code centres of the sweep.

6 Power
-------

The power at tt and 1 MS/s is given in the following table. It comes
from four conversions of the whole converter with the d_cosim controller
(schematic, the comparator and ladder rows extracted), and from a second deck that runs
the synthesised controller as sg13g2 transistors on the clock, start and
comparator decisions of the first, with the switch buffers' inputs as
its load.

==========================================  ==========
Part                                        Power
==========================================  ==========
Every VDDA block                            1.961 mW
Ladder, from the reference                  0.257 mW
Controller (VDDD)                           0.0108 mW
Switch buffers and level_down (VDDD)        0.0006 mW
Total                                       2.229 mW
==========================================  ==========

The VDDA figure holds the comparators, bias, phase_gen and the level
shifters. The controller's power counts only when every one of its 29
outputs equals that of the d_cosim controller in the middle of every
clock period (ctrl_match = 1).

7 Power-down
------------

Between bursts of conversions the converter can be powered down with pd.
The states of the converter are given in the following table.

==============  ============================================  ==============================================
State           Controller outputs                            Analog blocks
==============  ============================================  ==============================================
Reset           drives off, pd_a high, data 0, eoc and rdy    as in power-down
                low
Power-down      drives off, pd_a high, eoc and rdy low, data  bias core and its start-up branch off, vbn at
                keeps the last complete result                vssa, vcm divider open, x of every comparator
                                                              held low, S1, S3, S3b and S5 open
Wake            cycle 0 state for WAKE_CYCLES periods, rdy    bias restarts, vcm recharged by a self-timed
                low                                           pulse, every comparator auto-zeroes
Idle            cycle 0 state, rdy high                       auto-zero
Converting      cycles 0 to 3, rdy high                       section 3
==============  ============================================  ==============================================

pd passes two synchroniser flops. On the third rising clock edge after
pd rises, a conversion under way is abandoned, eoc does not rise, data
keeps the last complete result, every switch drive turns off and pd_a
rises. The clock may stop after that edge. rst_n puts the controller in
the power-down state whatever pd is, and with pd high the converter
stays powered down after the release of rst_n, also with the clock
stopped. After the later of the rst_n release and the release of pd,
pd_a falls on the third clock edge and rdy rises WAKE_CYCLES (12)
periods later. pd raised again during the wake restarts the count after
its next release. The wake with start held high is shown in the
following diagram, with edges counted from the period in which pd falls
(W is WAKE_CYCLES).

::

    edge     0   1   2   3          3+W 4+W 5+W 6+W 7+W 8+W 9+W
    clk     _|-|_|-|_|-|_|-|_ ... __|-|_|-|_|-|_|-|_|-|_|-|_|-|
    pd      ---\_____________ ... _____________________________
    pd_a    -------------\___ ... _____________________________
    rdy     _________________ ... __/--------------------------
    start   ----------------- ... -----------------------------
    sample  _____________/--- ... ----------\__________________
    eoc     _________________ ... ______________________/---\__

The conversion that starts on edge 4 + W samples the input on edge
5 + W and ends with eoc on edge 8 + W. The analog wake needs at most
0.54 us (wake bench, ss_hot, from 0.19 us at ff_cold), so 12 periods of
a 6 MHz clock leave a margin of 3.7, and the first four conversions after
a power-up held in power-down are right (wake_codes at tt, 6 MHz).

The current in power-down, with the clock stopped and the controller's
leakage included, is given in the following table. It is read after a
power-up held in power-down, once vcm has discharged, as the largest
current from 8 to 12 us of that run (power-down notes).

==========  ===========  ===========  ===========  ===============  ==============
Corner      Total (uA)   VDDA (uA)    VDDD (uA)    Controller (uA)  Limit (uA)
==========  ===========  ===========  ===========  ===============  ==============
tt          0.050        0.007        0.006        0.035            1
ss_hot      0.232        0.015        0.035        0.179            10
ss_cold     0.009        0.005        0.000        0.002            10
ff_cold     0.088        0.005        0.010        0.072            10
==========  ===========  ===========  ===========  ===============  ==============

The total is the sum of the largest currents of the window, and the
other columns are read at 10 us. VDDD feeds the 19 switch buffers and
the 15 level_down cells, and the controller column gives the leakage of
the controller's standard cells, which is most of the total. The
comparator and the ladder rows are extracted, and the other blocks are
on their schematics.

The ladder stays across vrefp and vrefn in every state, with no switch
in its path, so the reference current is the same in reset, power-down,
wake, idle and conversion: 213 uA at tt, 197 uA at ss_hot and ss_cold
and 230 uA at ff_cold (pd_current bench), and 214 uA at tt while
converting (power bench). A switch in the ladder's path would add its resistance times
this current as offset and gain error. The reference may be turned off
during power-down, but it must have settled when rdy rises.

8 Area
------

The area of each block is given in the following table, from
``python3 doc/area.py`` with the drawn comparator's and ladder's areas
and the controller's area from the flow. The drawn blocks' areas are
those of their layouts, and the ladder's includes its two dummy rows and
edge straps. The controller's is the standard-cell area of the OpenROAD
flow. The other blocks are estimates from their devices. Their
transistor footprints are scaled by the ratio that the drawn comparator
shows between its area less its capacitors and its transistor footprint,
and their resistors and capacitors are taken at their footprint.

==============  =====  ===========  ============  =============================================
Block           Count  Each (um2)   Total (um2)   Source
==============  =====  ===========  ============  =============================================
comparator      15     2142         32133         extracted layout
ladder          1      26181        26181         extracted layout, 16 rows and 2 dummy rows
bias            1      7355         7355          estimate, transistors x 2.60 plus passives
level_up        19     288          5475          estimate, transistors x 2.60 plus passives
lairs_ctrl      1      5264         5264          OpenROAD flow, standard cells
phase_gen       1      2319         2319          estimate, transistors x 2.60 plus passives
level_down      15     55           826           estimate, transistors x 2.60 plus passives
sg13g2_buf_4    19     15           276           Liberty area
Total                               79828
==============  =====  ===========  ============  =============================================

The power-down mode added the 19th level shifter and its buffer, the
hold on x in each comparator, which left the comparator's area as it
was, and the power-down devices and the recharge of vcm in bias, whose
1 pF timing capacitor and ten-fold fast divider raise its estimate from
5069 to 7355 um2.

The factor comes from a comparator drawn as fixed placements and local
straps. A block whose devices are more spread out, or that needs long
wires, will take more.

The drawn comparator is shown in the following figure.

.. image:: comparator_layout.png

One row of the ladder is shown in the following figure. The units stand
in the left column between the end plates, and the switches in the right
column. The ladder abuts 18 such rows side by side, every other one
flipped top to bottom.

.. image:: ladder_row_layout.png

9 Controller implementation
---------------------------

The controller was placed and routed by the kit's OpenROAD flow at the
6 MHz period with a 5 % derate. The results are given in the following
table.

==============================  ==========  ==========
Figure                          Limit       Value
==============================  ==========  ==========
Router violations               0           0
Worst setup slack, slow, fast   0 ns min    129.2 ns
Worst hold slack, slow, fast    0 ns min    0.115 ns
Standard-cell area                          5264 um2
==============================  ==========  ==========

The self-checking logic bench ran 1745 conversions (862 of them in odd
rows) and 100225 checks against the model, with the directed cases of
the power-down mode, and 0 failed. The Icarus reset test counted 0
unknown outputs and 0 unknown register bits, both with pd low and with
pd high, and 4 right conversions after each release.

10 Source of the figures
------------------------

The figures come from one clean-clone run of ``.ci/run`` at commit
7f052a1 on 2026-12-25, which ran ``signoff run`` on signoff/lairs.toml
and then on signoff/comparator.toml, signoff/ladder.toml and
signoff/ladder_row.toml (each SIGNOFF PASS). The model's corner table
and the plots come from the model bench and the offset rows of that
run, and each plot names it. The layout figures were drawn from the
committed scripts. The systematic error of section 4 comes from ``make
transitions`` at commit b56cdd3, outside CI, and the start pulse
behaviour of section 3 from the logic notes.
