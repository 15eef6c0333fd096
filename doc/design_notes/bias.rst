.. ----------------------------------------------------------------------
.. bias.rst    Design notes of the bias and vcm cell
.. ----------------------------------------------------------------------

Bias design notes
=================

The bias cell is a constant-gm reference. The diode M3 (2u/2u) carries
about 6 uA and sets vbn for the 15 comparator tails. M4, four fingers of
M3, runs at a third of that current over the rppd resistor R1 (113 kOhm),
which sets the gm of M3. The start-up pair M5 and M6 holds node su high
while vbn is low, so M7 draws current from vbp into vbn until the loop
takes over. The rhigh divider R2 and R3 (82 kOhm each) gives vcm at half
of VDDA from 41 kOhm. The input pd turns the cell off (see Power-down) and
starts a fast recharge of vcm when it falls (see Wake).

The figures below were measured at the schematic level.

========================  ======  ======  =======  =======
Figure                    tt      ss_hot  ss_cold  ff_cold
========================  ======  ======  =======  =======
vbn (V)                   0.952   1.010   0.973    0.910
M3 current (uA)           6.1     7.0     4.5      6.0
settle_us                 1.51    1.74    2.48     1.26
========================  ======  ======  =======  =======

The currents come from the operating point of a scratch deck with the
cell alone, run by hand with ngspice and not kept, which also gives 27.9
uA (91.9 uW) for bias and vcm at tt. settle_us comes from
``signoff sim signoff/lairs.toml startup --corner C --schematic -j 1``,
one corner at a time, at commit 8e7364c with pd tied to vssa. The
comparator is on its schematic, because the drawn comparator had no pd
label at that commit. In each corner the worst case is the copy released
from the zero-current state.

Power-down
----------

pd comes from a level_up cell at VDDA level and is high in power-down.
The devices that act in power-down are given in the following table.

========  ===========  ====================================================
Device    W/L (um)     Action in power-down
========  ===========  ====================================================
M5        0.3/40       gate on pd, so the start-up pull-up is off
M8        0.3/0.45     holds su at vssa, so M7 is off
M9        1/0.45       holds vbn and the 15 tails at vssa
M10       1/0.45       holds vbp at VDDA, so M1 and M2 are off
M11       6/0.45       opens the divider at VDDA, and vcm falls to vssa
M16, M17  1/0.45,      make pd_n
          0.5/0.45
========  ===========  ====================================================

M5 had its gate on vssa, so moving the gate to pd turns the start-up
branch off without a device in series. M8 is needed as well, because with
vbn held low M6 is off, and a floating su could turn M7 on and push
current from vbp into vbn against M9. With vbn at vssa, M3, M4 and M6 are off and
the core carries only leakage. The divider is opened by M11 at its top,
and M12, an always-on NMOS at the foot of R3, matches the 0.8 kOhm of M11
so that vcm stays at half of VDDA. R3 then holds vcm at vssa.

The cell draws 6.4 pA at tt and 0.50 nA at ss_hot in power-down, from
the same kind of scratch deck. In normal operation it draws the same
27.9 uA as before, because the fast recharge and its timer carry no
current outside the pulse. When pd falls, the core restarts through its
start-up branch as it does from zero supply.

Wake
----

After a long power-down vcm and the 15 held gates on C1b sit at vssa. The
slow divider alone recharges C1 and the 15 C1b (about 12.4 pF in all)
with a time constant of about 0.8 us at ss_cold, so vcm needs more than
3.5 us to come within 1 %. A second divider, R4 and R5, is therefore
switched onto vcm for a pulse that the cell times itself after pd falls.
Its devices are given in the following table.

========  =============  ==================================================
Device    Size           Function
========  =============  ==================================================
R4, R5    10 x R2        fast divider, 4.3 kOhm, about 55 ns on vcm at tt
M13       10 x 6/0.45    PMOS at VDDA, ten of M11
M14       10 x 2/0.45    NMOS at vssa, ten of M12
M15       10/0.45        joins fast_mid to vcm, 0.4 kOhm
M18       1/0.45         charges the timer node to VDDA in power-down
R6        0.5/300 rhigh  0.97 MOhm from the timer node to pd
C2        26 x 26        1 pF on the timer node
M19-M22   1/0.45         NAND of pd_n and the timer node, gives fire_n
M23-M30   1 to 2/0.45    boost, then three stages of delay to boost_n
========  =============  ==================================================

Because M13, M14, R4 and R5 are exactly ten copies of M11, M12, R2 and
R3, the fast divider's midpoint fast_mid sits at the level of vcm at every
corner, whatever the on-resistance of the rail switches. M15 and M14 share
the gate boost, but M15 has its source on vcm, so it opens first, when
boost falls below vcm plus its threshold. M13 opens three gate delays
after M14, so fast_mid can only move up once M15 is open, which keeps
M15 off.

In power-down M18 holds the timer node at VDDA, and R6 then has VDDA at
both ends. When pd falls, R6 discharges C2 into pd, and boost stays high
until the timer node falls through the NAND's threshold. Neither R6 nor
C2 carries current in a steady state. R6 is rhigh like R4 and R5, so the
pulse is long at the corners where the fast divider is slow. A rising pd
ends the pulse at once, and a short power-down still gives a full pulse,
because M18 charges C2 within 50 ns.

The wake bench (sim/wake/wake.sp) runs bias and one comparator held in
auto-zero, with the bank's load on vbn and vcm, on steady supplies. It
starts with uic from the state that a long power-down leaves (vcm, vbn,
ginv, gnon and x at vssa, vbp at VDDA), holds pd high for 0.5 us, and
releases it with a 5 ns edge into the level_up that drives pd, with the
100 fF of the line along the bank. wake_us runs from the middle of that
edge
until vbn, vcm, ginv and x are within 1 % of the final values of a copy
that stays awake. The results are given in the following table.

=====================  ======  ======  =======  =======
Figure                 tt      ss_hot  ss_cold  ff_cold
=====================  ======  ======  =======  =======
wake_us                0.32    0.54    0.39     0.19
wake_margin            9.33    5.60    7.74     16.1
last node in its band  vbn     vbn     ginv     vcm
pulse (us)             0.94    0.98    1.48     0.77
vcm step (mV)          -1.7    -1.2    -1.3     -2.2
=====================  ======  ======  =======  =======

wake_us, wake_margin and the pulse (boost_us) come from ``signoff sim
signoff/lairs.toml wake --corner C --schematic -j 1``, one corner at a
time, at commit 8e7364c with WAKE_CYCLES = 18 in the working copy of
the controller. The
last node and the vcm step (the worst error of vcm after the pulse ends)
come from the waveforms of the same decks, rerun by hand and not kept.
The worst wake_us is 0.54 us at ss_hot, so WAKE_CYCLES needs at least 5
periods of 6 MHz for a margin of 1.5. The pulse ends at most 1.48 us
after the release, against 3 us for 18 periods at 6 MHz.

On a scratch copy of the same commit without M15, so that only the slow
divider recharges vcm, the bench read wake_us = 4.00 us at ss_cold, over
the 3 us limit.

WAKE_CYCLES was set to 12 from these figures, 2 us at 6 MHz, which
leaves the pulse's end 0.5 us before rdy at ss_cold. With pd driven
through its level_up and the comparator extracted, the clean-clone run
of commit 7f052a1 read wake_us = 0.323, 0.536, 0.388 and 0.190 us and
wake_margin = 6.19, 3.73, 5.15 and 10.55 at tt, ss_hot, ss_cold and
ff_cold, and settle_us = 1.61, 1.78, 2.53 and 1.21 us.

vcm lagged the slow supply ramp
-------------------------------

With the 5 pF decoupling capacitor returned to vssa, the 100 us ramp gave
settle_us = 9.86 at ss_cold and 9.54 at tt
(``signoff sim signoff/lairs.toml startup --corner ss_cold``). Because vcm
is half of VDDA, it can only enter its 1 % band once VDDA is within 1 %,
which is 9 us after the 90 % point. Every nanosecond of its RC lag adds
to that. At ss_cold the rhigh divider is 59 kOhm and, with 15 C1b held on
vcm through S3b, the lag was 0.86 us.

The capacitor was moved to VDDA, with its bottom plate on VDDA. Against
the C1b load it forms a partly compensated divider, so vcm now tracks the
ramp with a lag of about 0.15 us and settle_us is 9.17 at ss_cold. It
still absorbs the S3b charge, because VDDA is an AC ground.

Param measures failed in the second pass
----------------------------------------

With ``.tran`` in the netlist and ``run`` in the ``.control`` block,
``ngspice -b`` ran the transient twice. In the second pass every
``.meas ... param=`` line printed ``insertnumber: fails`` and then
``failed``, so signoff dropped settle_us. The control block now ends with
``quit`` after ``run``.

The start-up row could not fail
-------------------------------

settle_us was timed from VDDA at 90 % of its final value. On the 100 us
ramp vcm follows VDDA/2, so every corner read the last 10 % of the ramp
(9.09 to 9.17 us) whatever the bias did, and a copy of the bias without
its start-up branch still read 9.12 us at ss_hot. The supply ramp also
starts the reference by itself, because the gate of M1 and M2 lags VDDA
through the device capacitances and so turns both on.

The bench now times each ramp from VDDA at 99 %, and adds a third copy on
steady supplies that is released at t = 0 from the zero-current state
(vbp at VDDA, vbn at 0 V, by .ic with uic). Every copy is compared with
the final state of the steady copy, and a copy that never enters its band
reads the end of the run, so the figure exists in every case. With the
start-up branch removed (the planted fault ``fault_startup``) the figure was
48.9 us at tt (``signoff sim signoff/lairs.toml startup --corner tt`` on a
patched copy), against 1.5 us with it. The fault now removes M8 with M5 to
M7, and on a patched copy of commit 8e7364c the same command (with
``--schematic``) read 81.1 us at tt.

The fast divider pulled vcm off at the end of the pulse
-------------------------------------------------------

In the first drawing the fast divider had a PMOS switch at VDDA on boost_n
and an NMOS switch at vssa on boost, with vcm as its midpoint, and boost
came from the NAND through one inverter. At the end of the pulse vcm rose
from 1.65 V to 2.11 V at tt and wake_us read 3.35 us
(``signoff sim signoff/lairs.toml wake --corner tt --schematic``, with
the first wake deck described below). The
timer node falls slowly through the NAND's threshold, so boost_n rose
slowly. The inverter opened the NMOS at about 1.5 V while the PMOS stayed
on until boost_n came near VDDA less its threshold, and for that time the
upper half alone pulled vcm up by about 11 mV per ns.

Both switches were then made NMOS beside vcm on the one gate boost. vcm
fell by 52 mV at the end of the pulse and wake_us read 1.63 us at tt. As
the lower switch opens, its source follows fast_bot down, so it stays on
longer than the upper switch, whose source is vcm, and the lower half
alone discharges vcm.

The present circuit keeps both rail switches and moves the break to
M15, a single switch between fast_mid and vcm that opens before either
rail switch (see Wake). The step at the end of the pulse is now 1.2 to
2.2 mV.

The wake bench started vcm at VDDA
----------------------------------

The first wake deck set vcm to 0 V by .ic, but vcm read 3.22 V at the
start and 0.86 V at the release. With uic, every node that .ic does not
name starts at 0 V, the supplies included, so C1 started without charge
and vcm followed VDDA up through it at the first step. The deck now sets
the supplies by .ic as well, and vcm stays at vssa until the release.

The fast divider floats in normal operation
-------------------------------------------

Outside the recharge pulse M13, M14 and M15 are all off, so R4, R5 and
their three nodes form an island that only leakage ties down. The first
clean-clone run with the power-down mode (commit 6630c1e) lost the
operating point of the noise deck at ss_cold, inside the model bench:
gmin and source stepping failed, and the deck printed 124.6 mV of noise.
The same deck read 0.177 to 0.200 mV at 125 C, where leakage is higher.
The noise deck now puts 1e15 Ohm from every node to ground (rshunt), as
the offset deck already did, and the model bench read 0.138 mV at
ss_cold with it (``signoff sim signoff/lairs.toml model --corner
ss_cold``). The resistance adds no noise that the estimate can see.
