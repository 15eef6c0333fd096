.. ----------------------------------------------------------------------
.. comparator.rst    Design notes of the comparator
.. ----------------------------------------------------------------------

Comparator design notes
=======================

Auto-zero switches injected unequal charge
------------------------------------------

With S3 and S3b as plain NMOS switches (2u/0.45u, half-width NMOS dummies), the
nominal comparator tripped 1.35 mV above the input at tt. The up ramp read
+1.97 mV and the down ramp +0.73 mV, so the shift was systematic and not the
ramp lag. The command was::

    signoff sim signoff/lairs.toml offset --corner tt --samples 0 -j 2

Probing the held gates showed the cause. When S3 opened, the inverting gate
fell 1.09 mV while the non-inverting gate fell only 0.08 mV. The charge that
S3 dumps on the preamp output is returned to the inverting gate by the
still-closed loop, whereas S3b dumps its share into the 5 pF of vcm and never
sees it again. The half-width dummy assumes an even split, so it cancels S3b
but not S3. S5 opens only 4 to 8 ns later, long before the preamp output has
moved to its new level, so the second stage cannot absorb the error.

S3 and S3b were made transmission gates. Their PMOS halves (driven by az1_n,
with half-width PMOS dummies driven by az1) inject holes that cancel most of
the electrons of the NMOS halves, which leaves little charge to split. The
PMOS width was set by the nominal offset at tt.

=========  ==================
PMOS W     offset_mv at tt
=========  ==================
1.5 um     0.62
2 um       0.39
2.5 um     0.17
3 um       0.05
=========  ==================

At 3 um the nominal offset is 0.05, 0.001, 0.06 and 0.20 mV at tt, ss_hot,
ss_cold and ff_cold. The gate also halves the on-resistance near VDDA/2,
which helps the phase margin of the preamp loop.

Offset measures failed on a second run
--------------------------------------

The first offset deck printed its figures and then reported them as failed.
In batch mode ngspice ran the transient once for the ``.control`` block and
once more for the deck, and the ``param`` measures could not be inserted a
second time (``insertnumber: fails``). A ``quit`` after ``run`` ends the
control block before the second run. A ``find ... at=`` that named an earlier
measure was also rejected as an undefined parameter, so the trip voltage is
read with ``find v(vref) when v(dout)=...`` instead.

Offset against the input level
------------------------------

The offset bench auto-zeroes at 0.6 V. To see whether the switch charge
depends on the input, it was also run at 0.1 V and 1.1 V with 20 seeds at
tt, ss_hot and ff_cold (``signoff sim signoff/lairs.toml offset --corner
tt,ff_cold,ss_hot --at vlevel=1.1``, and the same with 0.1). The worst
offsets were 0.26, 0.18 and 0.46 mV at both levels, the same as at 0.6 V,
so the bench keeps its single level.

Offset with the real phase drivers
----------------------------------

The offset bench first drove S3 with 1 ns source ramps. It now drives the
comparator as the converter does: a sample request with 100 ps edges into
sg13g2_buf_4, level_up and phase_gen, whose lines carry their 100 fF
wires and the other 14 comparators of the bank. vbn and vcm come from the
bias cell. The reference reaches the comparator through the middle coarse
tap of a ladder of 16 rppd rows with the coarse switch and the line's wire
at every tap, and the input through 1 kOhm. level_down and its load read
the output. After one auto-zero period and one coarse period the ladder
ramps up by 10 mV and back down, and the mean of both trip points is the
offset (offset_signed_mv). One run takes about 10 s.

With these edges the nominal circuit, with S3 and S3b as 2u NMOS and 3u
PMOS halves, read the signed offsets in the following table (tuning runs
on copies of the netlist with the switch widths edited). The dummies were
half width in every case.

==================  ======  ======  =======  =======
S3, S3b N / P (um)  tt      ss_hot  ss_cold  ff_cold
==================  ======  ======  =======  =======
2 / 3               0.73    0.43    0.44     1.20
1 / 1.5             0.21    0.12    0.12     0.36
1 / 2               0.18    0.10    0.10     0.31
0.6 / 0.9           0.031   0.016   0.015    0.062
==================  ======  ======  =======  =======

The fast real edges leave more of the channel charge on the inverting
gate. The error fell faster than the switch charge, so S3 and S3b are now
0.6u NMOS and 0.9u PMOS with 0.3u and 0.45u dummies, the kit's least
width for the dummies. The preamp loop margin with these switches, from
a copy of the stability bench with the new sizes, was 75.5 deg at ff_cold
and 80.2 deg at ss_hot.

Parts of the systematic transition error
----------------------------------------

The offset bench prints the parts that the model of the converter needs.
With ``coarse = 1`` or ``-1`` the reference line sits on the top or bottom
coarse tap for the coarse period, so the comparator saturates before it
decides. The figures below are from ``signoff sim signoff/lairs.toml
offset --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at coarse=0,1,-1``
with the new switches, in mV.

===============================================  ======  ======  =======  =======
Part                                             tt      ss_hot  ss_cold  ff_cold
===============================================  ======  ======  =======  =======
Switch charge, offset_signed_mv                  0.036   0.024   0.023    0.065
Up trip after saturation from above, shift       0.002   0.000   0.000    0.001
Down trip after saturation from below, shift     -0.001  -0.007  -0.001   -0.003
Reference line 100 ns after S2, ref_settle_mv    -0.001  -0.002  -0.001   -0.001
Reference line kick, peak, ref_kick_mv           66      56      55       74
vcm at the opening of S3b, vcm_step_mv           -2.0    -1.5    -1.5     -2.8
===============================================  ======  ======  =======  =======

The kick on the line comes from the other comparators' C1 charging from
the input to their far taps, and it has settled 100 ns after S2 closes.
The vcm step is common to all 15 comparators, and since the closed preamp
loop takes the inverting gate to the non-inverting one, it cancels to
first order. Its differential share is inside offset_signed_mv.

Noise sampled at the end of auto-zero
-------------------------------------

The noise estimate added the kT/C of C1 and C1b for the auto-zero sample.
It now adds the .noise of the auto-zero state across C1 against C1b,
integrated over the same band as the compare state. The ginv side alone
gave 0.148 mV and gnon alone 0.102 mV at ss_hot, but the loop carries the
noise of gnon to ginv, so the two together gave 0.148 mV. The figures of
``signoff sim signoff/lairs.toml noise --corner NAME`` at 125 C, estimates
from .noise, are given in the following table in mV rms.

=========  ==============  ===================  ==================  ============
Corner     compare state   auto-zero sample     kT/C of C1 and C1b  noise_mv_rms
=========  ==============  ===================  ==================  ============
tt         0.118           0.158                0.150               0.197
ss_hot     0.113           0.148                0.143               0.186
ss_cold    0.113           0.148                0.143               0.186
ff_cold    0.124           0.169                0.158               0.210
=========  ==============  ===================  ==================  ============

The noise and stability benches first biased the comparator from an ideal
6 uA source into a diode, and now take vbn and vcm from the bias cell, as
the bank does. On the extracted comparator the noise then read 0.168 to
0.190 mV (ff_cold worst) and the least loop margin 74.9 deg at ff_cold
(``signoff sim signoff/lairs.toml noise stability --corner
tt,ss_hot,ss_cold,ff_cold --out build/scratch/nb -j 1``). The same run
printed a preamp gain of 27.2 to 29.0 dB, below the 34 dB that the LAIRS
architecture budgets (section 5, Budgets). The noise and sweep rows are
met with that gain, and raising it was not tried.

Offset over 20 seeds
--------------------

With the new switches, ``signoff sim signoff/lairs.toml offset --corner
tt,ss_hot,ss_cold,ff_cold`` (20 seeds each) gave the figures in the
following table, in mV.

=========  ===================  =====  ==========
Corner     offset_signed_mv     sigma  offset_mv
=========  ===================  =====  ==========
tt         -0.127 to 0.148      0.063  0.148
ss_hot     -0.107 to 0.111      0.050  0.111
ss_cold    -0.117 to 0.114      0.052  0.117
ff_cold    -0.133 to 0.205      0.079  0.205
=========  ===================  =====  ==========

The same deck runs in ``signoff/comparator.toml``. With ``--schematic``
it gave the same nominal offset at tt as the converter's configuration
(0.037 mV). The extracted layout in that configuration was not judged
here.

Slow recovery of the second stage
---------------------------------

With the reference fed through the ladder and the bank as its load, the
delay bench read 126.5 ns of recovery at ss_hot against the 120 ns row
(``signoff sim signoff/lairs.toml delay --corner ss_hot``, second and
third stages at 0.5u/2u PMOS and 0.5u/4u NMOS). Saved waveforms showed the
preamp output settled 70 ns after the row switch, with x only 17 mV below
the second stage's trip point. The time was spent after that. A saturated
coarse step leaves y at a rail, and the second stage drags it back with
the small-signal current of a 17 mV input, about 17 mV/ns at ss_hot, so
y took 95 ns to reach the trip point of the third stage.

The second and third stages were made shorter (0.5u/1u and 0.5u/2u),
which keeps their trip point and doubles their current to 11 uA at tt
while they sit at it. The recovery at ss_hot fell to 78.9 ns and the
coarse decision to 47.8 ns after S2 closes (``signoff sim
signoff/lairs.toml delay --corner ss_hot``). Doubling the widths as well
gained only 8 ns more on the drawn comparator as first routed, for twice
the current, so it was not taken. The preamp loop margin was then 74.9 deg at ff_cold
(``signoff sim signoff/lairs.toml stability --corner ff_cold``).

Power-down hold on x
--------------------

In power-down S5 is open, and x would float on C2. Leakage would then
carry it through the second stage's trip point, where the second and
third stages of the bank draw about 330 uA. MPD, an sg13_hv_nmos of
0.3u/0.45u from x to vssa, holds x low while pd is high. M6 then holds y
at vdda and M9 holds out low, so both stages draw leakage only. S5 must
stay open whenever pd is high, because with S5 closed MPD would draw
current from M6 through y. The port is given in the following table.

====  =========  ======  ====================================================
Port  Direction  Level   Function
====  =========  ======  ====================================================
pd    input      VDDA    Power-down, active high, from a level_up; holds x low
====  =========  ======  ====================================================

MPD has the kit's least width and length for sg13_hv_nmos, because it
only has to beat leakage, and every square micron of its drain loads x
in normal operation. DC operating points of the device alone, with
1.6 V on its drain (50 mV for the on-resistance), gave the figures in
the following table.

=============  ==================  ===================  ===============
Corner, temp   On, pd at VDDA      Ron near vssa        Off, pd at 0 V
=============  ==================  ===================  ===============
ss, 125 C      100 uA              7.3 kOhm             2.4 pA
tt, 125 C      132 uA              6.3 kOhm             12.7 pA
ff, 125 C      167 uA              5.6 kOhm             67.7 pA
ff, -40 C      226 uA              3.4 kOhm             0.002 pA
=============  ==================  ===================  ===============

With C2 on x, the hold pulls x to vssa within about 10 ns. Off, it
leaks at most 68 pA, which moves x by about 0.3 mV over a 750 ns compare
state, under 0.02 mV at the input.

The decks that run one comparator in normal operation (offset, noise
and stability) tie pd low, and the bias cell's pd with it. The opened
copy in the stability deck carries MPD as well. On the extracted
comparator ``signoff run signoff/comparator.toml --only spec`` (20 seeds
at four corners, noise at 125 C) and ``signoff sim signoff/lairs.toml
stability --corner ff_cold`` gave the figures in the following table.

=========  ==================  ==============================  ====================
Corner     offset_mv, worst    offset_signed_mv, sigma         noise_mv_rms, 125 C
=========  ==================  ==============================  ====================
tt         0.083               0.036                           0.188
ss_hot     0.060               0.028                           0.177
ss_cold    0.093               0.030                           0.177
ff_cold    0.100               0.048                           0.200
=========  ==================  ==============================  ====================

The phase margin was 74.9 deg at ff_cold, as before the hold. The worst
offset fell from 0.191 mV, but not because of the hold. Extraction lists
MPD in the middle of the cell's devices, and the seeded mismatch draws
of every device after it change. A copy of the netlist with MPD moved to
the end of the cell read 0.161, -0.092 and -0.023 mV for samples 4, 5
and 1 at ff_cold, where the drawing without the hold read 0.191, -0.061
and 0.010 mV. The hold itself shifts every sample by about -0.03 mV.

That shift is the nominal signed offset, read with ``signoff sim
signoff/comparator.toml offset --corner tt,ss_hot,ss_cold,ff_cold
--samples 0`` and the same with ``--schematic``. The results are given
in the following table in mV.

=========  =====================  ====================  ===================
Corner     Extracted, no hold     Extracted, hold       Schematic, hold
=========  =====================  ====================  ===================
tt         0.024                  0.001                 0.072
ss_hot     0.027                  0.010                 0.055
ss_cold    0.002                  -0.015                0.044
ff_cold    0.032                  0.001                 0.111
=========  =====================  ====================  ===================

On the schematic the hold moves the offset by 0.003 mV at most. In the
extracted netlist pd runs between az2_n and x, and it takes az2_n's
coupling to x from 0.183 to 0.159 fF, while az2's stays at 0.22 fF.
When S5 opens, the two clocks' kicks on x then cancel less well. At
ff_cold, restoring that one capacitor in a copy of the netlist gave
0.027 mV, and deleting MPD and all of pd's wiring instead gave only
0.003 mV. The extracted offset moved toward zero, but it now differs
from the schematic's by up to 0.110 mV (ff_cold), where it differed by
0.082 mV.

The layout faults met while drawing the hold, each found with
``signoff run signoff/comparator.toml --only drc,lvs,pex -v``, are given
in the following list.

- **Metal2 area at the source.** With the source taken to the substrate
  tie on Metal1, the generator's Metal2 pad on the source stood alone,
  0.058 um2 against 0.144 um2. The source now crosses to the drop on
  Metal2.
- **pd beside az2_n.** With MPD in line with S5d, pd ran 0.3 um above
  az2_n and took 1.27 fF from it, which adds to the load of the whole
  bank's az2_n line. MPD now stands 0.4 um above S5d's row instead of
  0.2 um, and pd 0.3 um higher, which left 0.60 fF.
- **Metal2 spacing at the gate.** Raised, MPD's gate contact came within
  0.21 um of the drain's via to x and of the source strap. Both now sit
  0.15 um above the centre of the source and drain contacts.
