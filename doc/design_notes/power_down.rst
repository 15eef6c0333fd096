.. ----------------------------------------------------------------------
.. power_down.rst    Power-down and wake benches of the converter
.. ----------------------------------------------------------------------

Power-down bench design notes
=============================

The power-down mode is judged by three benches of the converter's
configuration. pd_current reads the current that the converter draws in
power-down, wake reads how long bias and one comparator take to come
back (bias notes), and wake_codes converts the first four inputs after
rdy. The controller's side of the mode is in the logic notes.

1 Power-down current
--------------------

pd_current is a command bench (sim/pd_current/pd_current.py) of three
runs at each corner.

The entry run (entry.sp) runs lairs_top with the d_cosim controller at
6 MHz. Reset is released after edge 2 with pd low, so the converter
wakes and rdy rises on edge WAKE_CYCLES + 5. pd rises one period later,
while the comparators auto-zero in the idle state, and the clock stops
after three more edges. One microsecond later the script checks that
every switch drive and rdy are low, that pd_a and the analog pd line are
high, that x of every comparator is below 0.1 V, that eoc did not rise
after pd and that the clock stopped. It prints the number of faults as
entry_faults.

The held run (held.sp) powers lairs_top up from zero supplies in
power-down. Reset is held for the first 300 ns with pd high and is then
released with the clock stopped, so the controller stays in power-down.
The current from vdda and vddd is read at 10 us, and the largest current
from 8 to 12 us is taken as well. The supply ramp lifts vcm through its
decoupling to vdda, and vcm then discharges through the lower half of
its divider with a time constant of up to about 1 us. While it does so,
microamps flow from vdda through that decoupling. At 2 us the held run
read 4.7 uA at tt, all of it this current, which is why the reading
waits until 8 us.

The controller run reuses the power bench's controller deck with the
mapped controller and its loads. It runs on steady supplies from its
operating point in reset, reset is released at 0.5 us with the clock
stopped, pd is high and every level_down output is high, as every
comparator reads low in power-down. Its supply current is read in the
same way as the held run's.

pd_ua, the figure of the rows pd_current_tt and pd_current, is the sum of
the largest vdda, vddd and controller currents of the window. The held
run also prints the reference current (reference_ua), which no row
judges.

2 Start of the held run
-----------------------

The plan starts the held run with uic and initial conditions that put x
and y of every comparator at the trip point, the worst state that
leakage can leave them in. Four attempts to do so failed, as given in
the following table. The faulted copy is fault_pd_clamp, which removes
the hold on x.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - uic on steady supplies, .ic on x and y at VDDA/2, every other node
       at 0 V
     - The faulted copy read 0.44 uA at 2 us at tt, as the held design
       did. po rose from 0 V in the first steps and carried x off its
       trip point through C2, as an entry from auto-zero does (DR-31).
   * - As above, with po and mir at VDDA, the supplies, the pd line, vcm
       and the bias lines in their power-down state
     - The faulted copy read 0.13 uA at tt. The inner nodes of the
       kit's MOS models and the controller's bridges start at 0 V, which
       ngspice's .ic can't reach, and in the first nanoseconds they moved
       the pd line and az2, which kicked x off its trip point.
   * - A settling run, then a second run with .ic on every node of the
       settled state and x and y at the trip point
     - With the settling run on steady supplies, the faulted copy read
       146 uA at tt, but that run stopped with "timestep too small" at
       0.1 ns at ss_cold. With it on ramped supplies, the second run's
       first nanoseconds kicked x off again and the faulted copy read
       0.54 uA at tt.
   * - The second run from its operating point, with .nodeset on every
       settled node and .ic on x and y
     - Gmin stepping, source stepping and the transient operating point
       all failed.

The held run therefore powers the converter up in power-down and reads
it once it has settled, without initial conditions. Without the hold, x
floats on C2 and follows po, which floats up towards VDDA, and at every
corner it stayed near the trip point for the whole window. The faulted
copy read 92.9 uA at tt, 24.6 uA at ss_hot, 256.6 uA at ss_cold and
195.5 uA at ff_cold, against 0.05 to 0.23 uA with the hold (``signoff
sim signoff/lairs.toml pd_current --corner tt,ss_hot,ss_cold,ff_cold``
on a patched clone and on the project, before the run that lands this
mode). The entry run of the faulted copy also left x of all 15
comparators above 0.1 V at every corner. The bench thus catches a
missing hold, but it does not show the current at the trip point itself
for a well-held design, which the plan asked for.

3 Controller run
----------------

The controller deck ramps its supply in the power bench. Ramped here as
well, it stopped with "timestep too small" at one corner or another for
every ramp time (0.2, 0.3, 0.5 and 1 us) and input timing tried, with
and without KLU, with rshunt of 1 GOhm and 1 TOhm, with gmin 0.1 nS,
with maxord 2 and with steps of up to 10 ns. rshunt of 1 GOhm carried
two of them through but added about 2 uA of its own. Started on steady
supplies from its operating point in reset, it ran through at every
corner.

4 First conversions after a wake
--------------------------------

wake_codes (sim/wake_codes/wake_codes.sp with wake_codes.py) ramps the
supplies up in 1 us with pd high and releases reset after edge 1,
before the ramp ends, so the analog ramps up in power-down as DR-32
requires. pd falls after edge 12 of a 6 MHz clock, with start held
high. The first conversion then begins on the edge after rdy and the
next three follow back to back. The inputs are the centres of codes 80,
95, 160 and 175 (rows 5 and 10), in the order 80, 175, 95, 160, so that
each fine step follows a coarse step driven far into saturation. The
script stops unless rdy rises once, the first conversion samples two
periods after it, and each conversion sampled the centre it was meant
to. It prints wrong_codes and code_error_lsb.
