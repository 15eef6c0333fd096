.. ----------------------------------------------------------------------
.. design_review.rst    Review findings of the LAIRS architecture
.. ----------------------------------------------------------------------

LAIRS design review
===================

1 Scope
-------

The LAIRS architecture was reviewed before any design work by reviewers
who had no part in it and read only the specification and the
architecture. They worked concrete cases through it by hand (headroom,
range, stability and start-up at the worst corner, the logic's sequences
and the run time) and reported the faults that they could show. A second
reading of the architecture and the specification added three cases
later (DR-8 to DR-10). No circuit was simulated by either review. Every
finding below held for the architecture, and its fix is now part of it.

Each landing was then reviewed in the same way, with the circuit run
outside the project. The first landing gave DR-11 to DR-18. The second,
with the comparator drawn and the model, logic and flow built, gave
DR-19 to DR-25, from the layout, the extracted netlist, the benches and
the delay deck run on copies of the extracted netlist. A reading of the
revised floorplan, layout budgets and run-time budget, by hand, gave
DR-26 to DR-29. A reading of the power-down plan against the circuit and
the logic, by hand, gave DR-30 to DR-33.

2 Findings
----------

The findings are listed in the following table. The last column names the
run that shows each fix, as a bench of ``signoff/lairs.toml`` or a
planted fault.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - A shared vcm on the 15 non-inverting gates is pushed by the charge
       that the input pairs return when they switch, so at code 15 the
       first comparator sees only 2.1 mV and picks the wrong row.
     - Each comparator samples vcm on its own C1b through S3b, so no input
       node is shared while the bank decides. vcm is a 41 kOhm divider
       with 5 pF.
     - sweep at every corner (codes 15, 16, 239 and 240 are among the
       points); startup probes vcm.
   * - DR-2
     - medium
     - The second stage auto-zeroes near VDDA/2 while level_down switches
       near VDDD/2, so an undecided stage reads as an offset of one sign
       of about 0.7 mV.
     - A third stage, sized as the second, sits at the same trip point and
       drives level_down. The offset is read at the level_down output.
     - offset at four corners with 20 seeds.
   * - DR-3
     - medium
     - At ss_hot the coarse step needed 291 ns against a 250 ns period, and
       the fine step must also recover from coarse saturation.
     - Coarse timeline with 20 % slack (184 ns of 200 ns), preamp of at
       least 34 dB and 200 MHz, 30 uA tails, saturation recovery in the
       fine budget.
     - delay (1 mV after coarse saturation) at every corner; sweep prints
       capture_slack_ns at every corner and at 6 MHz.
   * - DR-4
     - high
     - Loop gain read as Vout/(Vin - Vout) of the closed loop reports
       52 degrees where the loop has 88, and gives no crossing at all for
       the loop closed through C2.
     - Each auto-zero loop is broken at the gate that it feeds with a Tian
       probe at its real loads. The probe is first shown on a known circuit.
     - probe (known answer within 1 degree); stability at every corner.
   * - DR-5
     - medium
     - A supply ramp timed from its start can't settle within 10 us, since
       vcm follows VDDA.
     - settle_us is timed from VDDA reaching 90 %, for a 1 us and a 100 us
       ramp, worst of both.
     - startup at every corner, both ramps, vbn, vcm and both auto-zero
       points probed.
   * - DR-6
     - high
     - Three of the four planted faults could not fail the rows that they
       name.
     - The faults are an S3 dummy removed from schematic and layout script,
       a ladder unit pasted twice in the schematic and drawn at twice the
       length in the row's layout script, an input finger strapped to the
       other drain in the layout, and a bubble filter that passes a lone
       zero, with directed words in the logic bench.
     - The faults check of ``signoff run`` on signoff/lairs.toml and
       signoff/comparator.toml.
   * - DR-7
     - medium
     - The run time was estimated at 185 CPU-minutes but the stretch sweep,
       the offset samples and the transistor-level power run make it 160 to
       260.
     - Each bench sets its own minutes. Slow sweeps are cured with options
       and saved nodes, never with fewer points.
     - One whole ``signoff run``, timed, with its CPU time per bench in the
       README.
   * - DR-8
     - medium
     - The corners move VDDA and VDDD together, but a level shifter is
       weakest at VDDA 3.6 V with VDDD 1.08 V, where its input NMOS must
       overpower a latch PMOS driven by 3.6 V.
     - level_up is sized and run at VDDA 3.6 V and VDDD 1.08 V, slow and
       slow-NMOS fast-PMOS, at -40 and 125 C.
     - shifter_high_vdda row (ss at both temperatures); the sf runs by
       hand are in the level_up design notes.
   * - DR-9
     - medium
     - A controller reset to all zeros opens the auto-zero switches, so the
       C1b capacitors start empty and pull vcm down on the first start. The
       sweep discarded its warm-up conversion and could not see it.
     - Reset and idle hold the cycle 0 state (sample and allow on, rowsel
       off). The sweep counts the first conversion after reset and the
       first after an idle gap.
     - sweep (conversions 0 and 16).
   * - DR-10
     - medium
     - Offset and noise are specified on the extracted layout, but the architecture
       judged only the schematic, so a layout asymmetry of 0.2 fF could add
       1.3 mV unseen.
     - The drawn comparator gets a configuration of kind analog that holds
       offset (20 seeds) and noise to the same limits on its extracted
       netlist, with DRC and LVS.
     - ``signoff/comparator.toml`` (offset with 20 seeds at four corners,
       DRC, LVS), and the offset, noise and sweep rows of
       ``signoff/lairs.toml``, which simulate the extracted comparator.

3 Review of the first landing
-----------------------------

The landed circuit was read as netlists and its short benches were run at
two crossings, with scratch variants of the offset, delay, start-up and
noise benches and mutations of the sweep's code reader. Every short bench
passed. The findings are where a bench or a check said less than the
circuit does, and are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-11
     - high
     - The offset bench drove S3 with 1 ns source ramps. The real chain of
       buffer, level_up and phase_gen into the bank gives az1 falls of
       0.17 to 0.31 ns, which read 0.59 mV of nominal offset at the fast
       hot crossing where the bench read 0.08 mV.
     - The offset bench drives the comparator through sg13g2_buf_4,
       level_up and phase_gen into the load of the bank, with the bias
       cell. S3 and S3b were resized for the real edges.
     - offset at four corners with 20 seeds, in ``signoff/lairs.toml``
       and on the drawn comparator in ``signoff/comparator.toml``.
   * - DR-12
     - high
     - Inputs inside codes put the nominal converter's transitions 0.5 to
       1.7 mV early, most of it at ff_cold, and the model had no parameter
       for it.
     - The error is split into parts, each printed by a block bench, and
       measured on the whole converter with inputs at known distances from
       transitions.
     - ``make transitions`` outside CI, with its figures in the sweep's
       design notes.
   * - DR-13
     - high
     - The start-up row could not fail. Without its start-up branch the
       bias still read 9.12 us, because the figure was the last 10 % of
       the slow ramp.
     - settle_us is timed from VDDA at 99 %, and a third copy is released
       from the zero-current state on steady supplies.
     - startup at four corners, and the planted fault ``fault_startup``,
       which reads 48.9 us at tt.
   * - DR-14
     - medium
     - The delay bench moved its reference in 20 ns, but a ladder row
       settles in 37 ns at ss_hot. With a 35 ns move the recovery read
       119.45 ns against the 120 ns row.
     - The delay bench runs the analog core, so the reference comes
       through the ladder with the bank as its load and the row switches
       get their real drive. The ladder units were widened and the
       comparator's second and third stages made faster.
     - delay (recovery_ns and ladder_settle_ns) at four corners.
   * - DR-15
     - low
     - The noise estimate added kT/C1 for the auto-zero sample, but the
       .noise of the auto-zero state across C1 is larger, because the
       closed preamp loop adds its own noise.
     - The auto-zero term is the .noise integral of the auto-zero state
       across C1.
     - noise at four corners, in both configurations.
   * - DR-16
     - medium
     - The power bench ran the transistor controller beside the d_cosim
       one and never compared them, and ctrl_spice.py invented floating
       nodes for a missing pin.
     - The bench prints ctrl_match over every eoc, ctrl_spice.py fails on
       a missing pin, and the power window covers whole conversions. The
       bench integrates with gear, since trapezoidal integration stopped
       at the transistor controller's clock edges once the comparator was
       extracted, and it gives the controller 4 ns clock edges and 1 fF
       on every node, without which gear stopped there too.
     - ctrl_match row at tt, and the tests of ctrl_spice.py.
   * - DR-17
     - medium
     - The tests of the sweep's code reader survived a dropped clip, an
       input read one edge early or at the coarse edge, comparator 15 not
       read, vrefn ignored and a loosened count of conversions.
     - The reader subtracts vrefn, and a short test fails on each of
       these changes.
     - ``make test``.
   * - DR-18
     - low
     - On a fresh machine ``make test`` stopped at a missing pytest, and
       the tool list left out make and the C++ compiler.
     - One install line, the same in the README and in ``.ci/run``.
     - ``.ci/run`` in a clean clone with an empty HOME.
   * - DR-19
     - high
     - po ran 149 um through tracks and spines to C2 at the far right and
       carried 36 fF, x 13.4 fF, and recovery read 149.2 ns at ss_hot
       against 120 ns.
     - The comparator is redrawn around its signal path: the mirror above
       the pair's drains, C2 beside the mirror on the po side with S3 and
       S3p between them, the later stages under C2, C1 and C1b above on
       the pair's axis. po carries 11.6 fF. x carries 6.0 fF, 1.0 fF over
       its budget, most of it C2's own bottom plate (layout notes,
       section 2).
     - delay (recovery_ns) at four corners on the extracted comparator;
       doc/wiring.py's table in the layout notes.
   * - DR-20
     - medium
     - The layout script was a channel router, with per-net tracks,
       shields and spines for every net, and nothing in the preamp was
       local.
     - design/comparator/comparator.tcl is a short script of fixed
       placements and local straps for this cell alone.
     - drc and lvs of ``signoff/comparator.toml``; fault_input_finger
       and fault_s3_dummy, both patches of the new script.
   * - DR-21
     - medium
     - The held gates were not mirror images: az1 coupled 12 aF more to
       gnon and az1_n 32 aF more, ginv carried 6 fF more, and their
       spines ran side by side for 62 um.
     - Mirror-image top-plate drops and trunks beside the mirror, gate
       rails that are mirror images in x with a vssa shield between them,
       and clock line lengths set from the extraction. Each clock now
       couples within 4 aF alike to both, and their totals differ by
       0.84 fF. The dummies put like junctions on both.
     - doc/wiring.py (tests/test_wiring.py) on the extracted netlist,
       layout notes section 3.
   * - DR-22
     - medium
     - The comparator took 6366 um2, 5.5 times its devices and
       capacitors.
     - The compact floorplan of DR-19, 2142 um2.
     - comparator.area_um2 of ``signoff/comparator.toml``.
   * - DR-23
     - high
     - CI took 90 to 105 minutes. The offset deck ran the sparse solver,
       the power run took 37 minutes, and the 6 MHz sweeps and the power
       run started only after the offset runs and the model.
     - KLU in the offset deck and in the other decks without .noise where
       it is faster, the power bench's transistor controller in a deck of
       its own, and the locked rows longest first.
     - The clean-clone ``.ci/run`` and its run table in the README.
   * - DR-24
     - medium
     - The model's tests passed with the offset spread doubled, the noise
       halved, the offset left out of the coarse thresholds, the
       after-above choice changed, and in blocks.py the unit spread
       doubled, the offset spread halved or coarse +1 and -1 swapped.
     - Known-answer tests of each part, run on changed copies (model
       notes).
     - test_offset_draws_have_their_spread,
       test_noise_at_one_sigma_from_a_transition,
       test_offset_moves_its_coarse_transition_only,
       test_comparator_of_the_row_takes_the_after_above_shift,
       test_ladder_parameters_from_stubbed_runs and
       test_comparator_parameters_from_stubbed_runs; for the swapped
       samples, test_ideal_converter_sndr_at_each_tone and
       test_quantized_low_tone_sndr.
   * - DR-25
     - medium
     - The Icarus reset test never released rst_n, so busy, cycle and the
       start flops could be left out of the reset unseen.
     - The test releases rst_n with known clock and inputs and runs two
       conversions after each release. Scratch copies without those
       resets counted 19 and 4 unknown outputs (logic notes).
     - logic (reset_unknown_outputs).
   * - DR-26
     - high
     - The run-time budget divided CPU-minutes by 8 cores, but nine runs
       of 15 minutes or more put two on one core, so the main runs, the
       faults and the comparator's configuration took about 61 minutes
       before the build and tests.
     - The budget follows the critical path, with the power run at most
       10 minutes and the model at most 4 minutes a corner, and the whole
       ``.ci/run`` within 75 minutes.
     - The clean-clone ``.ci/run`` and its run table in the README.
   * - DR-27
     - medium
     - A 25-minute sweep is out of reach with KLU and the other levers,
       because the sweep is bound by device evaluation.
     - One sweep is measured alone on the redrawn comparator and the
       budget uses that figure.
     - The sweep notes (Run time) and the README's run table.
   * - DR-28
     - high
     - With 16 ladder rows abutted in one orientation, the link into the
       next row runs back along the row, about 5.9 ohm against a 22 ohm
       unit, which no capacitance-only extraction sees.
     - Alternate rows mirrored, links under 0.1 % of a unit with their
       cuts counted, and a hand calculation in the layout notes.
     - Alternate rows are flipped and every link between rows is a short
       plate, so no link runs back along a row. The hand calculation in
       the ladder layout notes (Link resistance) gives 7.6 mOhm inside a
       row and about 80 mOhm between rows, 0.0036 LSB of DNL. The link
       between rows misses the 0.1 % budget, which that section shows out
       of reach, and the miss is listed there.
   * - DR-29
     - medium
     - A controller deck driven open loop and compared on data and eoc
       alone can't see a dropped row select or a wrong allow or sample.
     - Every output of the transistor controller is compared with the
       d_cosim controller's in the middle of every clock period.
     - ctrl_match of the power bench at tt, and tests/test_ctrl_match.py.
   * - DR-30
     - high
     - After a long power-down vcm and the 15 held gates on C1b sit at a
       rail, and the vcm divider recharges about 17 pF with a time
       constant of 0.81 us at ss_cold, 3.7 us to 1 %, over the 3 us row.
       A wake bench that starts from an operating point never sees it.
     - bias switches in a divider of a tenth of the resistance for a
       self-timed pulse of about 1 us after pd falls. The wake bench
       starts from the state of a long power-down with .ic.
     - wake_time and wake_margin of the wake bench at the four corners.
       A scratch copy without the fast divider read 4.00 us at ss_cold
       (bias notes).
   * - DR-31
     - high
     - A power-down current read after an entry from auto-zero can't see
       a missing hold on x, since leakage brings the second stage back
       to its trip point only over milliseconds, while the bank draws
       about 330 uA there.
     - The current is read in a second run that starts in power-down
       with x and y of every comparator at their trip point, 2 us later
       and as its largest value over the run.
     - pd_current_tt and pd_current, and fault_pd_clamp, which removes
       the hold from the schematic and the layout and must fail
       pd_current. ngspice could not hold x at the trip point from the
       start of a run (four attempts in the power-down notes), so the
       held run powers the converter up in power-down and reads it from
       8 to 12 us. The faulted copy read 24.6 to 256.6 uA there at the
       four corners.
   * - DR-32
     - high
     - In the first draft a reset drove the auto-zero state whatever pd
       was, so a reset held in power-down drew 0.6 mA, rdy rose at once
       after a reset pulse, and the wake bench never powered up in
       power-down.
     - Reset holds the power-down state. The wake count starts from the
       later of the rst_n release and the synchronised pd release.
     - The logic bench's reset and release cases and the reset test
       with pd low and high, and wake_codes, which powers up in
       power-down with rst_n released during the supply ramp.
   * - DR-33
     - high
     - In the first draft an asynchronous pd cleared the drives and the
       cycle counter while the data register's enable could change, so
       pd one period before the end of cycle 3 could leave a mixture of
       two words.
     - pd passes a two-flop synchroniser and every action on it is
       registered. The system keeps clk running for three periods after
       pd rises.
     - The logic bench's cases with pd in every cycle and one period
       either side of the edge that ends cycle 3 (logic notes).
