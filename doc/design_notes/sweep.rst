.. ----------------------------------------------------------------------
.. sweep.rst    Design notes of the whole-converter sweep
.. ----------------------------------------------------------------------

Sweep design notes
==================

The sweep runs lairs_top with the controller in d_cosim over the 32 code
centres 16r and 16r + 15. The first 16 conversions follow reset back to
back, the controller then idles for nine clock periods in the cycle 0
state, and the last 16 follow a new start. Every conversion is counted,
including the first after reset and the first after the idle gap. The
inputs alternate between the two ends of the scale, so every comparator
input swings by most of the range between conversions.

Command bench
-------------

The sweep is a command bench (sim/sweep/sweep.py), because its model
needs block simulations at the same corner in the same run. The script
writes the deck sim/sweep/sweep.sp behind the corner's header and cell
netlist, as signoff does for a plain deck, with the corner's parameters
repeated after the deck so that they win over its defaults (fclk among
them). It then reads the codes and slack as before (sim/sweep/codes.py),
simulates the nominal ladder and the offset bench with the reference on
its own tap and after coarse saturation either way, and prints
model_diff_lsb. At tt and 6 MHz (``signoff sim signoff/lairs.toml sweep
--corner tt``) the deck took 26 minutes and the block runs 4.5 minutes,
with 0 wrong codes, 91.2 ns of capture slack and model_diff_lsb 0.

No operating point
------------------

The first run stopped before its first time point. Gmin stepping, source
stepping and the transient operating point all failed
(``signoff sim signoff/lairs.toml sweep --corner tt``). The floating
preamp gates and the controller outputs, which are unknown until the first
clock edge, leave the whole circuit without a solution that ngspice can
find. The supplies and the reference now ramp from zero in 200 ns and the
transient starts from that state (``uic``). Reset is held for the first
three clock periods, so the comparators auto-zero for 3 us before the
first conversion.

Stall at a clock edge
---------------------

With the clock edges placed on the same instants as the other stimulus
breakpoints, ngspice stopped at 4.6245 us with "timestep too small" at the
branch of the VDDD ground source. The stall came with the digital part
alone, with a constant stand-in for the analog core. Moving the clock by
7 ps cleared it.

Run time
--------

The d_cosim instance makes ngspice drop trtol from 7 to 1 for the whole
circuit. Measured on the first 4 us of the sweep at tt (one conversion),
the run took 169 s with trtol 1 and the default solver, 112 s with
``set xtrtol=7`` and 90 s with KLU as well. The print step of 1 ns also
capped the time step, and with 10 ns the same 4 us took 53 s, with every
comparator edge within 10 ps of the 1 ns run. A whole sweep with the first
settings was stopped after 30 CPU-minutes. The default reltol of 1e-3 is
no remedy, since the run then stops at 4.1 us with "timestep too small".

In the whole ``signoff run`` at commit d21042c each sweep took 18 to 22
CPU-minutes, which is over the 16 that the LAIRS architecture allows
(section 7, Run time). A run with ``rusage all`` showed where the time
goes. Of the analysis time, 84 % is the loading of the PSP and r3_cmc
models, at about 5 ms an iteration on 8153 equations, and 24 % of all
time points were rejected. Most accepted points are steps of 10 ps to
1 ns in the first 20 ns after a clock edge, where the switch drives,
level shifters and phase generator move, while the start-up and the idle
gap hold only 4 % of the points. The remedies are therefore the
integration method and the largest step, not the bench's length.

The settings were compared on the first 5.25 us of the sweep at tt (two
conversions), on copies of the run folder of ``signoff sim
signoff/lairs.toml sweep --corner tt --out build/scratch/ctl/sw0 -j 1``
with the stop time shortened and ``ngspice -b run.sp``. Each copy was
compared with two reference runs at reltol 1e-5 (gear and trap, which
agree within 0.18 ns) by the largest shift of any level_down edge after the
first sampling edge, 45 edges in all. The results are given in the
following table.

======================== ========== ================= ==================
Settings                 CPU time   Points accepted,  Largest edge shift
                                    rejected          from the references
======================== ========== ================= ==================
gear, steps to 10 ns     115 s      4005, 1239        1.10 to 1.28 ns
gear, steps to 50 ns     118 s      3731, 1237        1.14 to 1.33 ns
trap, steps to 10 ns     97 s       not counted       0.24 to 0.43 ns
trap, steps to 50 ns     71 s       2799, 870         0.24 to 0.43 ns
======================== ========== ================= ==================

Trapezoidal integration is both faster and closer to the references than
gear at the same reltol, and with it the 50 ns limit on the step pays off.
The deck used ``.options klu method=trap`` with ``.tran 10n ... 0 50n
uic`` until trap stopped in the start-up at ff_cold (section The start-up
stops). It now uses gear with the same step limit, whose edges fall
within 1.33 ns of the references, against a capture slack of more than
100 ns. Every saved vector that the code reader needs is still written.

The whole sweep at tt, on the same copies of the netlists and run with
``/usr/bin/time ngspice -b run.sp``, took 22.7 CPU-minutes before (1363 s)
and 15.4 CPU-minutes after (927 s, 32487 points accepted and 12107
rejected). Both gave 0 wrong codes with the same 32 codes, and the capture
slack moved from 177.7 to 172.4 ns. The largest shift of a level_down edge
between the two whole runs was 5.3 ns, on a slow decision. Then ``signoff
sim signoff/lairs.toml sweep --corner tt --out build/scratch/ctl/sw1 -j 1``
with the netlists of that time (a changed comparator and ladder row)
took 14.3 minutes at 4 MHz and 15.2 minutes at 6 MHz of wall time, with
0 wrong codes and 183.5 and 104.2 ns of capture slack. At ff_cold and
6 MHz (``signoff sim signoff/lairs.toml sweep --corner ff_cold --out
build/scratch/ctl/sw_ff -j 1``) the new settings gave 0 wrong codes and
116.8 ns of capture slack in 15.1 minutes of wall time. The sweep now
meets the 16 CPU-minutes, with little margin for the extracted comparator.
ff_cold at 4 MHz, ss_hot and ss_cold were not run with the new settings
when this was written.

On the redrawn comparator one sweep was run alone, by ``signoff sim
signoff/lairs.toml sweep --corner tt --out /tmp/runs/sweep_alone_tt -j 1``
on 2026-12-24, which runs the 4 MHz and the 6 MHz sweep one after the
other on one core while two or three other single-threaded simulations
shared the 8 cores. The 4 MHz sweep took 21.2 minutes and the 6 MHz sweep
21.6 minutes, each with its model blocks, and both gave 0 wrong codes,
model_diff_lsb 0 and 191.3 and 111.8 ns of capture slack. The model
blocks took about 1 minute of each (the offset deck then still ran
without KLU). The CI budget is therefore set by a sweep of about
22 minutes.

The specification aims at 30 minutes for the whole of CI, which stays
unmet. Eight sweeps of about 22 minutes on 8 cores, with the power run
beside them, cannot finish in 30 minutes, and the sweep is bound by the
evaluation of the device models, which no simulator setting that was
tried made cheaper. The sweep keeps all its points, corners and clocks.

The start-up stops
------------------

In the clean-clone CI run of commit d30186c, on the redrawn comparator,
both sweeps at ff_cold stopped with "Timestep too small" in the supply
ramp of their start-up, at 28.7 ns, while tt, ss_hot and ss_cold gave 0
wrong codes at both clocks. The earlier drawing ran through at ff_cold
with the same deck. Copies of the run folders of that CI run were run
again with ``ngspice -b run.sp`` up to 3 us, past the start-up, with one
setting changed at a time. The results are given in the following table.

=====================================  =====================================
Change to the deck                     Start-up up to 3 us
=====================================  =====================================
none                                   stops at 28.7 ns at ff_cold
``rshunt=1e15``                        stops at the same point
supply ramp 100 ns in place of 200 ns  runs at all four corners, both clocks
supply ramp 400 ns                     stops at ss_cold, 4 MHz
supply ramp 50 ns                      runs at ff_cold
trap with ``xmu=0.45``                 runs at ff_cold and in the ss_cold case
trap with ``xmu=0.4``                  stops in the ss_cold case
maximum step 10 ns                     runs at ff_cold
gear in place of trap                  runs at ff_cold
=====================================  =====================================

So with trap the stop moves with the supply ramp and the integrator
damping from corner to corner, and a setting that clears one corner can
stop another. Gear damps the ringing that trap leaves on a switched node,
so the deck now uses gear with the same 50 ns maximum step. With it
``signoff sim signoff/lairs.toml sweep --corner ff_cold`` gave 0 wrong
codes, 0 LSB of code error and of model difference, and 202.8 ns (4 MHz)
and 123.3 ns (6 MHz) of capture slack, in about 27 minutes for each clock.
Gear was measured 28 % slower than trap on this deck before.

The next clean-clone run (commit 3d3312d, with the ladder rows drawn and
the odd rows mirrored) used gear at every corner. Both sweeps at ss_cold
stopped at 42.3 ns with "timestep too small", while tt, ss_hot and
ff_cold gave 0 wrong codes and 0 LSB of model difference at both clocks.
Copies of its run folders were run again up to 3 us: at ss_cold gear
stopped and trap ran through, and at ff_cold trap stopped at 28.7 ns
again. The nodes that moved fastest in the step before each stop were
the start-up node of the bias and the vcm divider, at VDDA of 0.5 to
0.63 V, where the bias loop starts. Putting the controller's outputs on
the ramping VDDD in place of the final VDDD changed which method
stopped but not that one did. The whole circuit has no operating point
at full supply that ngspice finds (gmin and source stepping failed with
a 1e15 ohm shunt on every node), so the sweep keeps its start-up from
zero supply.

A second clean-clone run (commit b59447c) ran a sweep that stopped once
more with ``.options method=trap``. Both ss_cold sweeps stopped under
gear at 42.3 ns and then ran through under trap, with 0 wrong codes, 0
LSB of model difference and 185.9 ns (4 MHz) and 106.4 ns (6 MHz) of
capture slack. signoff voided those two runs all the same, because the
command printed the first run's "timestep too small", and any ngspice
error voids a run. So sweep.py now chooses the method by corner, from
the results above: trap at ss_cold and the deck's gear elsewhere, which
tests/test_sweep.py checks. A corner that is added later needs its own
start-up tried under both methods.

Solver
------

ngspice-45 can factor the circuit matrix with KLU in place of its default
sparse solver (``.options klu``). KLU breaks .noise, so it is set in a
deck and never in the ``[spice]`` options of a configuration, which the
noise deck shares. The delay, transitions and sweep decks already used
it. Every other deck without .noise was run with and without KLU at
ss_cold on 2026-12-24. The run folders of ``signoff sim
signoff/lairs.toml BENCH --corner ss_cold -j 1`` (for the offset deck
also ``signoff/comparator.toml``, extracted comparator) were copied and
run again with ``/usr/bin/time ngspice -b run.sp``, with only the
options line changed. For the ladder without KLU and the delay deck with
it, the time is that of the signoff run itself. Other simulations shared
the machine, so times of a few seconds vary by about a third between
repeats. The offset deck was run with ``klu pivrel=1`` (see below). The
CPU time of one run is given in the following table.

.. list-table::
   :header-rows: 1

   * - Deck
     - Without KLU
     - With KLU
     - Figures
     - KLU
   * - offset, 20 draws (comparator.toml)
     - 57.6 s (47.9 to 69.2)
     - 13.6 s (10.5 to 16.9)
     - offset_mv within 15 nV, vref_low within 83 uV
     - left out
   * - ladder
     - 251 s
     - 70 s
     - all 16 equal, ladder_settle_ns 29.952
     - set
   * - delay
     - 381 s
     - 318 s
     - recovery_ns 136.007 and 136.005
     - kept
   * - phases
     - 6.9 to 11.3 s
     - 5.8 to 7.1 s
     - all 26 equal
     - left out
   * - startup
     - 6.3 to 8.6 s
     - 6.4 to 10.5 s
     - settle_us 2.4769 and 2.4777
     - left out
   * - shifter, two runs
     - 1.1 to 2.3 s
     - 1.1 to 2.2 s
     - shifter_ok 1 in both
     - left out
   * - stability
     - 0.6 to 0.9 s
     - 1.0 to 1.1 s
     - phase_margin_deg 78.034 in both
     - left out
   * - probe
     - 0.2 s
     - 0.2 s
     - probe_error_deg 0.0013 in both
     - left out
   * - ladder_units (model)
     - 0.7 to 1.2 s
     - 0.7 to 1.2 s
     - not compared
     - left out

The ladder with KLU also ran at tt, ss_hot and ff_cold without a warning.
KLU gave the same results in the two decks with .ac (stability and
probe). The phases deck saves about a second with KLU, but its first
Newton step then meets a singular matrix, as in the offset deck below,
so it is left out. The transitions deck keeps KLU and was not run again,
because each run takes about 30 CPU-minutes. The delay deck missed its
recovery row in these runs (136.0 ns against 120 ns at ss_cold) with
either solver.

KLU in the offset deck
----------------------

With KLU the offset deck lost its operating point in some mismatch draws.
In almost every draw the first Newton step met a singular matrix at a
held gate of one of the 15 comparators (ginv or gnon) or at an inner
node of a device on it. Gmin stepping usually recovered, but in the
failed draws gmin stepping, source stepping and the transient operating
point all failed after it. The default solver never failed on the same
netlists. pivrel also sets KLU's pivot threshold, and it was raised to see
whether a stricter pivot choice helps. The runs were ``signoff sim
CONFIG offset --corner tt,ss_hot,ss_cold,ff_cold -j 2`` with 20 draws a
corner, and the failed runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Options
     - comparator.toml
     - lairs.toml
   * - ``klu``
     - 13 of 80 (10 at ss_cold)
     - not run
   * - ``klu pivrel=0.1``
     - 0 of 80
     - 1 of 80 (ss_cold, draw 20)
   * - ``klu pivrel=1``
     - 0 of 80
     - 1 of 80 (tt, draw 6)

The schematic comparator failed as well, in 8 of 20 draws at ss_cold
with ``klu`` (``--schematic``). With pivrel = 1 the two runs with the
coarse taps (coarse = 1 and -1) of the model bench took 333 and 314 s
at tt against 21 and 17 s without KLU, and the first had 2733 time
points against 747 and moved offset_signed_mv by 0.3 uV. With the
default pivrel that run took 15 s and stayed within 4 nV.

Other remedies were tried on the failed draws. noopiter and nodesets on
both held gates of every comparator still failed in some of them.
gshunt = 1e-15 (two draws) and rshunt = 1e15 (six draws) passed, but
their first step still met a singular matrix, rshunt moved the offset
by up to 39 nV from the default solver, and neither was run on all
draws. A start from ramped supplies with uic and a 5 us auto-zero met no
singular matrix but moved the offset by 27 uV at ss_cold. KLU is
therefore left out of the offset deck at first.

rshunt = 1e15 was then run on all draws, with KLU at the default pivrel,
by ``signoff sim signoff/comparator.toml offset --corner
tt,ss_hot,ss_cold,ff_cold -j 5`` and the same on signoff/lairs.toml with
``-j 6``, on the redrawn comparator. All 160 runs found their operating
point. The comparator's 80 runs took 18.9 CPU-minutes (14 s each) and
read 0.0004 to 0.191 mV, and the converter's took 17.2 CPU-minutes and
read 0.003 to 0.143 mV. A 1e15 ohm shunt discharges a held gate of
0.5 pF with a time constant of 500 s, so it changes no figure of the
bench. The offset deck now runs ``.options klu rshunt=1e15``. Should a
later draw still lose its operating point, the plain offset bench fails,
while sim/model/blocks.py runs that block again with ``.options sparse``
after the deck's own options and notes it on its error output.

Before that, the model bench ran the offset deck 13 times a corner through
sim/model/blocks.py (the reference on its own tap, after each coarse
saturation, and 10 draws), which places the deck's lines, options
included, behind the corner's header. A KLU line in the deck reaches
those runs, as the trial below showed. The model bench (``signoff sim
signoff/lairs.toml model --corner CORNER -j 1``) took the times in the
following table on 2026-12-24. The decks that it runs are unchanged by
this work apart from comments, and a second run at tt after the change
took 232 s again. At
ss_cold the bench is over the 4 minutes a corner that the LAIRS
architecture allows (section 7, Run time), and the offset runs take 96 %
of it. The trial with ``klu pivrel=1`` in the offset deck was not kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - Whole bench
     - 13 offset runs
     - Trial with KLU
   * - tt
     - 232 s
     - 202 s
     - 821 s
   * - ss_cold
     - 797 s
     - 766 s
     - 842 s

Double run in batch mode
------------------------

signoff runs ngspice in batch mode, which runs the netlist's analysis again
after a ``.control`` block that has no ``quit``. Every deck of the project
ends its control block with ``quit``.

Coarse and fine timeline at the slow corners
--------------------------------------------

The timeline of the LAIRS architecture (section 4, Timing) was measured at ss_hot and ss_cold with the block
benches and then with the whole converter. The block figures are given in
the following table, from ``signoff sim signoff/lairs.toml BENCH --corner
CORNER`` with the benches phases, delay and ladder.

.. list-table::
   :header-rows: 1

   * - Step
     - ss_hot
     - ss_cold
     - Budget
   * - Buffer input to S3 open (entry_ns)
     - 2.0 ns
     - 1.9 ns
     - 10 ns
   * - Largest gap between switch edges (gap_max_ns)
     - 6.1 ns
     - 3.8 ns
     - 8 ns
   * - S2 closed to 1 mV decided at level_down, reference line included
       (delay_ns)
     - 69.9 ns
     - 48.6 ns
     - 150 ns
   * - Fine tap settled to 0.1 LSB (ladder_settle_ns)
     - 37.1 ns
     - 36.6 ns
     - 20 ns
   * - 1 mV decided after coarse saturation (recovery_ns)
     - 105.4 ns
     - 81.5 ns
     - 120 ns

The coarse sum at ss_hot is 2.0 + 3 x 6.1 + 69.9 = 90 ns against the 184 ns
budget and the 200 ns that 20 % slack leaves of a 250 ns period. The fine
row switch takes longer than its 20 ns budget, because the reference lines
carry the charge of 15 input capacitors when they jump from the coarse taps
into row r, but the fine step has two periods and its recovery figure
starts at the row switch, so the fine decision ends 105 ns into a 500 ns
window.

The sweep measures the same thing on the whole circuit as the least time
from the last level_down edge to the capture edge, over all 64 capture
windows of the 32 conversions. The figures of the whole ``signoff run``
at commit d21042c are given in the following table.

=========== ============ ============
Corner      4 MHz        6 MHz
=========== ============ ============
tt          177.7 ns     94.4 ns
ss_hot      159.2 ns     75.9 ns
ss_cold     177.2 ns     93.8 ns
ff_cold     186.5 ns     103.2 ns
=========== ============ ============

Every comparator has settled 91 ns after its window opens at ss_hot, which
leaves 64 % of the period at 4 MHz and 45 % at 6 MHz, against the 20 %
that the architecture asks for. No half-period reallocation of the cycles was
needed.

Wrong high codes at ff_cold
---------------------------

The first sweep at ff_cold read five codes one too high, all of them at
the top of the scale (240, 239, 224, 223 and 208 came out one higher) at
both clock rates (``signoff sim signoff/lairs.toml sweep --corner
ff_cold``). The bench fed the reference through 10 Ohm at each end, and at
ff_cold the ladder draws about 0.2 mA, so each end lost 2 mV and tap 241
sat 0.7 mV above the centre of code 240 instead of 2.3 mV. The comparator
then had less margin than its residual error after a saturated coarse
step, which a saved run put near 1 mV at that input. The expected codes
were also taken from the ideal source rather than from the converter's
pins.

The reference source is now 1 Ohm, as a buffered reference with its
decoupling, and the expected codes are taken from the voltages at vrefp
and vrefn. With both changes the sweep at ff_cold converts all 32 codes
at 4 and 6 MHz, with 186.5 and 103.2 ns of capture slack. The residual error at high inputs after coarse saturation is
not covered by the offset bench, which auto-zeroes at 0.6 V and never
saturates, so it is a case for the model's comparator parameters.

Systematic transition error
---------------------------

The transitions bench runs lairs_top with the controller in d_cosim over
25 conversions. The first warms up at a code centre and is not judged.
The others sit about 0.25, 0.5 and 1 mV below and above transitions 8,
72, 128 (a row boundary) and 247, and no input follows one near the same
transition. The post script reads each input's real distance from its
transition at the converter's pins. A code on the right side bounds the
transition on that side, so each transition is bracketed. The bench is run
by ``make transitions CORNERS=NAME``, which calls ``signoff sim
signoff/lairs.toml transitions --corner NAME``, and it is not part of CI.

The earlier runs had 17 conversions, with points only at 0.5 and 1 mV,
and took about 20 CPU-minutes each. The brackets of the nominal
schematic, after the auto-zero switches were made smaller (see the
comparator design notes), are given in the following table. A negative
error is an early transition. Every one of the 16 judged codes was right
at every corner.

=========  =================  =================  =================  =================
Corner     transition 8       transition 72      transition 128     transition 247
=========  =================  =================  =================  =================
tt         -0.660 to +0.340   -0.575 to +0.425   -0.500 to +0.500   -0.341 to +0.659
ss_hot     -0.525 to +0.475   -0.512 to +0.488   -0.500 to +0.500   -0.475 to +0.525
ss_cold    -0.524 to +0.476   -0.511 to +0.489   -0.500 to +0.500   -0.477 to +0.523
ff_cold    -0.672 to +0.328   -0.580 to +0.420   -0.500 to +0.500   -0.329 to +0.671
=========  =================  =================  =================  =================

The tt and ff_cold runs of that table placed their inputs without the
drop of the ladder current across the reference's 1 Ohm pins, so their
points landed up to 0.17 mV away from 0.5 mV. The deck now corrects for
that drop. All four corners were run again on the corrected deck, after
the second and third stages were shortened, with ``make transitions``
(``signoff sim signoff/lairs.toml transitions --corner
tt,ss_hot,ss_cold,ff_cold``, schematic comparator). Every judged code was
right, and the largest bracket bound (error_bound_mv) is given in the
following table.

=========  ==============
Corner     error_bound_mv
=========  ==============
tt         0.539
ss_hot     0.525
ss_cold    0.524
ff_cold    0.555
=========  ==============

Those runs bracketed each transition between inputs about 0.5 mV apart,
so they could show a bound near 0.5 mV but not below it. At tt and
ff_cold the bound was 0.54 and 0.56 mV, so a nominal systematic error
under 0.5 mV was not shown there. The attempts were the smaller auto-zero
switches (from 0.67 to 0.54 mV at tt, and 0.67 to 0.56 mV at ff_cold,
against 1.7 mV before) and the correction of the reference drop in the
deck. The offset bench puts the nominal shift from the switch charge at
0.02 to 0.07 mV.

The points at 0.25 mV were then added, so that a bound under 0.5 mV can
be shown, while the 0.5 and 1 mV points still bracket a transition that
lies farther out. The first 16 judged inputs are those of the earlier
runs, in the same order. The bench was run on the extracted comparator
with ``signoff sim signoff/lairs.toml transitions --corner
tt,ss_hot,ss_cold,ff_cold --out build/scratch/trans_ext -j 4``, and every
corner was stopped at the 30 minutes that the configuration allows a run,
with no error in its log. The same decks, copied from those run folders,
were then run with ``/usr/bin/time ngspice -b run.sp`` in
build/scratch/trans_ext/direct, and the post script was run on their
results. These runs took 28.3 (ss_hot), 30.3 (tt), 30.3 (ss_cold) and
32.1 (ff_cold) CPU-minutes, so the bench's time-out is now 60 minutes.
The extracted netlist of these runs predates the move of the later
stages' outputs next to the top row (see the layout notes, section 9).
Their brackets are given in the following table.

=========  =================  =================  =================  =================
Corner     transition 8       transition 72      transition 128     transition 247
=========  =================  =================  =================  =================
tt         -0.289 to +0.211   -0.268 to +0.232   -0.500 to -0.250   -0.461 to -0.211
ss_hot     -0.275 to +0.225   -0.262 to +0.238   -0.500 to -0.250   -0.475 to -0.225
ss_cold    -0.274 to +0.226   -0.261 to +0.239   -0.500 to -0.250   -0.477 to -0.227
ff_cold    -0.305 to +0.195   -0.276 to +0.224   -0.500 to -0.250   -0.446 to -0.196
=========  =================  =================  =================  =================

At every corner two of the 24 judged codes were one code high, those of
the inputs about 0.25 mV below transition 128 and 0.2 mV below transition
247. No code was off by more than one, and every transition was
bracketed. The largest bracket bound is given in the following table.

=========  ==============
Corner     error_bound_mv
=========  ==============
tt         0.500
ss_hot     0.500
ss_cold    0.500
ff_cold    0.500
=========  ==============

The bound is 0.500 mV at every corner, so a nominal systematic
transition error under 0.5 mV is still not shown on the extracted
comparator. Transitions 8 and 72 lie within 0.31 mV of their ideal
places. Transitions 128 and 247 are early by 0.25 to 0.50 mV and 0.20 to
0.48 mV, and the bound is set by the 0.5 mV point below transition 128.

After the outputs of the later stages moved, the bench was run again by
``make transitions`` (``signoff sim signoff/lairs.toml transitions
--corner tt,ss_hot,ss_cold,ff_cold --out build/transitions -j 4``) on
the extracted comparator as drawn now. Each run took 27 to 31 minutes of
wall time on a machine running seven simulations. No code was off by
more than one and every transition was bracketed. The brackets, in mV,
are given in the following table.

=========  =================  =================  =================  =================  ==============
Corner     transition 8       transition 72      transition 128     transition 247     error_bound_mv
=========  =================  =================  =================  =================  ==============
tt         -0.289 to +0.211   -0.268 to +0.232   -0.250 to +0.250   -0.461 to -0.211   0.461
ss_hot     -0.275 to +0.225   -0.262 to +0.238   -0.500 to -0.250   -0.475 to -0.225   0.500
ss_cold    -0.274 to +0.226   -0.261 to +0.239   -0.250 to +0.250   -0.477 to -0.227   0.477
ff_cold    -0.305 to +0.195   -0.276 to +0.224   -0.500 to -0.250   -0.446 to -0.196   0.500
=========  =================  =================  =================  =================  ==============

A nominal systematic error under 0.5 mV is shown at tt and ss_cold. At
ss_hot and ff_cold transition 128 lies 0.25 to 0.50 mV early, so the
error there is at most 0.50 mV but is not shown to be under it.
Transition 128 is a coarse decision (comparator 8 on tap 128) and
transition 247 a fine decision after a saturated coarse step (comparator
7 on tap 247). Why both come early, while 8 and 72 do not, was not found
in this work. These runs predate the mirrored odd rows. Tap 247 now sits
under comparator 9, and the brackets have not been simulated again.

The bench was run again at commit b56cdd3, on the comparator as drawn
now, with the mirrored odd rows and every ladder row extracted, by
``make transitions`` in a clone of that commit (``signoff sim
signoff/lairs.toml transitions --corner tt,ss_hot,ss_cold,ff_cold --out
build/transitions -j 4``). The four runs took 28.5 minutes of wall time
together on a machine running about six simulations. Every one of the 24
judged codes was right at every corner, and every transition was
bracketed. The brackets, in mV, are given in the following table.

=========  =================  =================  =================  =================  ==============
Corner     transition 8       transition 72      transition 128     transition 247     error_bound_mv
=========  =================  =================  =================  =================  ==============
tt         -0.289 to +0.211   -0.268 to +0.232   -0.250 to +0.250   -0.211 to +0.289   0.289
ss_hot     -0.275 to +0.225   -0.262 to +0.238   -0.250 to +0.250   -0.225 to +0.275   0.275
ss_cold    -0.274 to +0.226   -0.261 to +0.239   -0.250 to +0.250   -0.227 to +0.273   0.274
ff_cold    -0.305 to +0.195   -0.276 to +0.224   -0.250 to +0.250   -0.196 to +0.304   0.305
=========  =================  =================  =================  =================  ==============

A nominal systematic transition error under 0.5 mV is now shown at
every corner, at most 0.305 mV (ff_cold). Transitions 128 and 247 no
longer come early. Tap 247 now sits under comparator 9 in the mirrored
row 15. That commit predates the power-down mode, whose hold device adds
0.24 fF to x of each comparator (layout notes). The bench was not run
again after it.

Mismatch on the whole converter
-------------------------------

``make sweep-mismatch`` runs the sweep with three mismatch draws (seeds 1
to 3) at ss_hot and ff_cold, through ``sim/mismatch/mismatch.toml``. On
the schematic comparator every one of the six runs converted all 32
points, with the figures in the following table.

=========  ===========  =============  ==================
Corner     wrong_codes  code_error     capture_slack_ns
=========  ===========  =============  ==================
ss_hot     0, 0, 0      0 LSB          186.5 to 187.4
ff_cold    0, 0, 0      0 LSB          209.0 to 209.5
=========  ===========  =============  ==================

The six runs were made again on the extracted comparator, after the
outputs of the later stages moved (``make sweep-mismatch JOBS=3``). Every
run converted all 32 points, with the figures in the following table.
Each run took about 25 minutes of wall time on a machine running seven
simulations.

=========  ===========  =============  ==================
Corner     wrong_codes  code_error     capture_slack_ns
=========  ===========  =============  ==================
ss_hot     0, 0, 0      0 LSB          149.6 to 152.7
ff_cold    0, 0, 0      0 LSB          185.6 to 187.3
=========  ===========  =============  ==================

No HOME for magic
-----------------

``env -u HOME make sweep`` in a fresh clone stopped before the sweep ran,
because magic crashed (signal 11) in signoff's extraction of the
comparator when HOME was unset. With HOME set to an empty folder it ran.
The Makefile now gives itself a fresh HOME when none is set, and the same
command then converted all 32 points at tt and 6 MHz with
model_diff_lsb 0.
