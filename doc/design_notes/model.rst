.. ----------------------------------------------------------------------
.. model.rst    Design notes of the converter model
.. ----------------------------------------------------------------------

Model design notes
==================

The model in sim/model/lairs_model.py is a static model of the two-step
converter. The ladder is 256 unit resistors in series from vrefn to
vrefp, and tap k is the sum of the units below it over the sum of all
units. Comparator k (1 to 15) decides whether the input is above its
threshold, which is its reference tap plus its residual offset, a shift
that depends on the step, and Gaussian noise drawn for every decision.
In the coarse step comparator k sits on tap 16k. The count r of the
coarse word after bubble removal selects the row, and in the fine step
comparator k sits on tap 16r + k. The code is 16r + f, where f is the
count of the fine word. Bubble removal is the majority of each bit and
its two neighbours, with a one below comparator 1 and a zero above
comparator 15, as in lairs_ctrl.

1 Parameters
------------

Every parameter comes from a block simulation made in the same bench run
and at the same corner (sim/model/blocks.py). The command bench receives
the corner's header and cell netlist from signoff, writes each deck into
its own folder of the run folder, and runs one ngspice process at a
time. The parameters and their sources are given in the following table.

==================  ===================================================  ======================================
Parameter           Meaning                                              Source
==================  ===================================================  ======================================
units               voltage across each of the 256 units                 sim/model/ladder_units.sp, the whole
                                                                         ladder of 16 ladder_row cells at its
                                                                         operating point
unit_sigma          relative spread of a unit                            the same deck with the kit's mismatch
                                                                         sections, 256 units of one seed
injection           threshold shift with the reference on its own tap    offset bench, coarse = 0
after_above         threshold shift in the fine step of a comparator     offset bench, coarse = -1
                    whose coarse tap lay below the input
after_below         the same, coarse tap above the input                 offset bench, coarse = 1
offset_sigma        spread of the residual offset after auto-zero        offset bench, coarse = 0, ten seeds
                                                                         with the mismatch sections
noise_rms           input-referred noise at the corner's temperature     noise bench, estimate from .noise
==================  ===================================================  ======================================

The offset bench drives the comparator as lairs_top does, through
sg13g2_buf_4, level_up and phase_gen into the load of the whole bank. It
prints the reference at the trip point minus the held input, so a
positive figure is a threshold below the tap, and the model takes its
negative as the shift. At ss_hot the three shifts agree within 7 uV
(``signoff sim signoff/lairs.toml model --corner ss_hot``), so the
recovery after coarse saturation leaves no error that the model can see.

The nominal units are used as simulated, so a ladder_row with a unit of
another value shows in every row of the model. The mismatch draw of a
unit is its nominal value times one plus unit_sigma times a normal
deviate. Residual offsets are drawn once for each comparator and each
draw, and noise once for each decision.

2 Figures
---------

The model bench (``model``, sim/model/model.py) runs 1,000 mismatch draws
from a fixed seed. Each draw converts a ramp from -1 LSB to 257 LSB with
64 samples per LSB, and its histogram INL and DNL come from
sim/model/measure.py. DNL is the hit count of each of the codes 1 to 254
over their mean, minus one, and INL is its running sum, so INL is
referred to the line through the first and last transitions. The same
draw converts a coherent near-Nyquist sine (2047 cycles in 4096 samples
at 1 MS/s, 0.59 V amplitude around 0.6 V), and a four-parameter sine fit
gives its SNDR. The bench prints the 95th percentile over the draws of
peak INL and peak DNL, and the SNDR that 95 % of the draws reach.

The results of ``signoff sim signoff/lairs.toml model --corner ss_hot``
are given in the following table.

=================  ==========
Figure             ss_hot
=================  ==========
unit_sigma         0.397 %
injection          -0.249 mV
after_above        -0.242 mV
after_below        -0.249 mV
offset_sigma       0.027 mV
noise_rms          0.168 mV
inl_p95_lsb        0.123
dnl_p95_lsb        0.094
sndr_db            49.7
=================  ==========

Linearity is set by the comparators rather than by the ladder. A code's
width is the difference of two thresholds, which near a row boundary
belong to different comparators, and the noise of 0.17 mV (0.036 LSB)
is larger than both the residual offset and the unit spread. The SNDR is
0.2 dB below that of an ideal 8-bit quantizer at the same amplitude.

The model has no dynamic error. The input's settling through 1 kOhm onto
the bank's input capacitors, the kick of the bank on the reference lines
and the timing of the sampling edge are not in it. The sweep's agreement
row compares it with the transistors at the 32 code centres.

3 Agreement with the transistors
--------------------------------

The sweep (``sweep``, sim/sweep/sweep.py) is a command bench. It runs
sim/sweep/sweep.sp through the corner's header, reads the codes, and then
simulates the nominal ladder and the three offset bench cases at the same
corner and clock (the offset bench's period follows fclk). The nominal
model converts the inputs of the 32 conversions against the reference at
the converter's pins, and the sweep prints ``model_diff_lsb``, the
largest difference of the two codes.

4 Planted fault
---------------

``fault_ladder_unit`` pastes unit R5 of ladder_row twice in series
(tests/faults/ladder_unit.patch), so every row holds one unit of double
width. In a copy of the project with the patch and ``make netlists``,
``signoff sim signoff/lairs.toml model --corner tt`` gave dnl_p95_lsb
0.952 and inl_p95_lsb 0.763, and both rows were missed. The doubled unit
is code 16r + 4 of every row, which is 1.88 LSB wide.

The agreement row compares codes at the code centres, where a threshold
error of less than half an LSB changes no code, so only a gross slip in
the model can fail it. To show that it can fail, a copy of the model
whose fine step read the taps of the row above the selected one was run
against the codes of the tt sweep at 6 MHz (``signoff sim
signoff/lairs.toml sweep --corner tt``), with the blocks simulated again,
and gave model_diff_lsb 15. That slip is kept as ``fault_model_fine_row``
(tests/faults/model_fine_row.patch). A fault on the sweep row would rerun
all eight sweeps, so the fault runs the model's own tests, which fail at
five points including test_ideal_codes_at_centres.
