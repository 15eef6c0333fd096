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
of VDDA from 41 kOhm.

The figures below were measured at the schematic level.

========================  ======  ======  =======  =======
Figure                    tt      ss_hot  ss_cold  ff_cold
========================  ======  ======  =======  =======
vbn (V)                   0.952   1.010   0.973    0.910
M3 current (uA)           6.1     7.0     4.5      6.0
settle_us                 1.51    1.75    2.50     1.24
========================  ======  ======  =======  =======

The currents come from the operating point of a scratch deck with the
cell alone, run by hand with ngspice and not kept, and
settle_us from ``signoff sim signoff/lairs.toml startup --corner
tt,ss_hot,ss_cold,ff_cold``. In each corner the worst case is the copy
released from the zero-current state.
Bias and vcm draw 28 uA (92.5 uW) at tt.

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
start-up branch removed (the planted fault ``fault_startup``) the figure is
48.9 us at tt (``signoff sim signoff/lairs.toml startup --corner tt`` on a
patched copy), against 1.5 us with it.
