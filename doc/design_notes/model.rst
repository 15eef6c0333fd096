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
comparator k sits on tap 16r + k. Odd rows are drawn mirrored, so they
present their taps in reverse order and comparator k sits on tap
16r + 16 - k there. It keeps its own offset and its own shift after the
coarse step. The code is 16r + f, where f is the count of the fine word
taken in tap order, so the word of an odd row is reversed before it is
counted, as lairs_ctrl does. ``convert`` returns the words in comparator
order, as the controller receives them. Bubble removal is the majority of
each bit and its two neighbours, with a one below the first tap and a
zero above the last.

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

The ladder sets the INL. With ideal comparators (no shifts, offsets or
noise) the ladder alone gives an INL p95 of 0.087 LSB against 0.123 LSB
for the whole model. This is the peak of a random walk of 254 units of
0.397 % spread, whose 95th percentile is 1.36 x 0.397 % x sqrt(254) =
0.086 LSB. The residual offset of 0.027 mV (0.006 LSB) adds little. The
noise of 0.17 mV (0.036 LSB) widens no code on average, but it moves
some of the ramp's 64 samples per LSB into a neighbouring code, so part
of each figure is scatter of the histogram rather than error of the
converter. With the noise off, DNL p95 falls from 0.094 to 0.031 LSB,
and with 1024 samples per LSB it falls to 0.041 LSB, so more than half
of the reported DNL is histogram scatter. The scatter only raises the
figures, and the bench keeps 64 samples per LSB because the 1,000 draws
then take 24 s instead of 232 s. The SNDR is 0.2 dB below that of an
ideal 8-bit quantizer at the same amplitude.

These figures come from a scratch configuration that includes
signoff/lairs.toml and adds a command bench, run on 24 December 2026
with ``signoff sim CONFIG variants --corner ss_hot``. The bench
simulated the blocks once and then ran the 1,000 draws of the model
bench from its seed with parts of the model switched off. A variant
without noise or offsets draws fewer random numbers, so its ladders are
other draws of the same spread. The results are given in the following
table.

================================================  ===========  ===========  =======
Model at ss_hot                                   inl_p95_lsb  dnl_p95_lsb  sndr_db
================================================  ===========  ===========  =======
Whole model, as the model bench                   0.123        0.094        49.7
Ladder alone, comparators ideal                   0.087        0.016        49.8
Comparators alone, nominal units without spread   0.086        0.094        49.7
Noise off                                         0.094        0.031        49.8
1024 samples per LSB                              0.092        0.041        49.7
================================================  ===========  ===========  =======

The comparators alone give an INL p95 as large as the ladder's, almost
all of it histogram scatter from the noise, and the two add about in
quadrature (0.087 and 0.086 LSB give 0.122 LSB). With 1024 samples per
LSB the INL falls close to the ladder's own.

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
all eight sweeps, so the fault runs the model's own tests. With the
tests of section 5, 30 tests of the model fail, including
test_ideal_codes_at_centres, and the five tests of the logic bench's
vectors stop with an error because the code centres no longer convert to
their own codes (``python3 -m pytest -q tests`` on a scratch copy with
the patch, 24 December 2026).

5 Tests
-------

tests/test_model.py and tests/test_measure.py check the model, the
parameter extraction and the measurement against known answers. They
run no simulator, and the whole tests folder takes about 11 s. The
extraction in sim/model/blocks.py is tested on stubbed deck runs, with
blocks.run_deck replaced by a function that writes a ladder operating
point or returns offset and noise bench figures of known values. The
known answers are given in the following table.

======================================================  ==========================================================
Test                                                    Known answer
======================================================  ==========================================================
test_offset_draws_have_their_spread                     2000 draws of the 15 offsets have the spread offset_sigma
                                                        within 10 %, overall and for each comparator
test_noise_at_one_sigma_from_a_transition               one noise sigma above a transition 84.1 % of 20,000
                                                        conversions reach the upper code, and one sigma below
                                                        15.9 %, within 2 points, at a fine (100) and a coarse
                                                        (96) transition
test_offset_moves_its_coarse_transition_only            an offset of either sign on comparator k (1, 8, 15) moves
                                                        coarse transition 16k by the offset, and no other
test_comparator_of_the_row_takes_the_after_above_shift  in row r, the fine transition of comparator r takes
                                                        after_above and that of comparator r + 1 after_below, for
                                                        r = 1 to 15, at 16r + r and 16r + r + 1 in even rows and
                                                        at 16r + 16 - r and 16r + 15 - r in odd rows
test_offset_moves_its_fine_transition_in_every_row      an offset on comparator k (1, 4, 15) moves fine transition
                                                        16r + k in even rows and 16r + 16 - k in odd rows by the
                                                        offset, and no other fine transition of the row
test_ideal_ramp_gives_each_code_once                    a ramp of 8 steps per LSB through the ideal model gives
                                                        codes that never fall and hit each of the 256 codes
test_fine_word_comes_in_comparator_order                at code 16r + 3 the fine word has comparators 1 to 3 above
                                                        the input in row 4 and comparators 13 to 15 in row 5
test_ladder_parameters_from_stubbed_runs                units equal the nominal drops, and drops moved by +0.4 %
                                                        and -0.4 % in turn give unit_sigma 0.4 % within 1 %
test_comparator_parameters_from_stubbed_runs            injection, after_below and after_above from coarse = 0, 1
                                                        and -1, offset_sigma equal to the sample spread of the
                                                        ten seeded figures, and noise_rms
test_ideal_converter_sndr_at_each_tone                  the ideal model reads 6.02 x 8 + 1.76 dB less 0.15 dB for
                                                        the amplitude, within 0.3 dB, at 2047 and at 127 cycles
                                                        in 4096 samples
test_quantized_low_tone_sndr (test_measure.py)          a quantized tone of 127 cycles reads the ideal SNDR
                                                        within 0.5 dB
======================================================  ==========================================================

Each change of the following table was applied to a scratch copy of the
sources, and ``python3 -m pytest -q tests`` was run on it (24 December
2026). Before the tests of this section existed, every change of the
first nine rows passed except the pair swap inside the sine fit. The last
three rows take the reversal of odd rows out of the model in part or in
whole. None of the changes was committed. The changes and the tests that
failed are given in the following table.

=======================================================  ==============  ======================================================
Change                                                   File            Failed tests
=======================================================  ==============  ======================================================
Residual offsets drawn with twice their spread           lairs_model.py  test_offset_draws_have_their_spread
Noise of every decision halved                           lairs_model.py  test_noise_at_one_sigma_from_a_transition, 4 of 4
Offset left out of the coarse thresholds                 lairs_model.py  test_offset_moves_its_coarse_transition_only, 6 of 6
After-above choice changed from <= to <                  lairs_model.py  test_comparator_of_the_row_takes_the_after_above_shift,
                                                                         15 of 15
Unit spread doubled                                      blocks.py       test_ladder_parameters_from_stubbed_runs
Offset spread halved                                     blocks.py       test_comparator_parameters_from_stubbed_runs
Offset bench cases coarse = +1 and -1 swapped            blocks.py       test_comparator_parameters_from_stubbed_runs
Sine capture with adjacent samples swapped in pairs      model.py        test_ideal_converter_sndr_at_each_tone, 2 of 2
Sine fit reading the codes with adjacent samples         measure.py      test_quantized_sine_sndr_and_half_amplitude,
swapped in pairs                                                         test_quantized_low_tone_sndr,
                                                                         test_ideal_converter_sndr_at_each_tone, 2 of 2
Odd rows read and counted as even rows                   lairs_model.py  test_offset_moves_its_fine_transition_in_every_row,
                                                                         3 of 3, 9 other tests, 5 errors in test_logic.py
Odd rows read on taps 16r + k, fine word reversed        lairs_model.py  test_ideal_codes_at_centres,
                                                                         test_ideal_ramp_gives_each_code_once, 16 other
                                                                         tests, 5 errors in test_logic.py
Fine word of odd rows counted without reversal           lairs_model.py  test_ideal_codes_at_centres,
                                                                         test_ideal_ramp_gives_each_code_once, 8 other
                                                                         tests, 5 errors in test_logic.py
=======================================================  ==============  ======================================================

No change survived. With the capture swapped in pairs the ideal model
read 49.05 dB at 2047 cycles, 0.8 dB below its 49.83 dB and well above
the 45 dB limit, and 14.1 dB at 127 cycles. Near Nyquist adjacent
samples almost repeat with opposite sign, so swapping them hardly
changes the record, and only the lower tone fails by a wide margin.
