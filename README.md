# LAIRS

LAIRS is an 8-bit, 1 MS/s two-step semiflash ADC for IHP SG13G2. It
converts 0 to 1.2 V with one bank of 15 auto-zeroed, capacitively coupled
comparators that make both the coarse and the fine decision. Each
comparator holds the sample on its own input capacitor, so the converter
has no sample-and-hold, no DAC and no residue amplifier. The analog blocks
use sg13_hv devices on VDDA (3.0 to 3.6 V) and the controller uses
sg13g2_stdcell on VDDD (1.08 to 1.32 V). The datasheet is
doc/datasheet.rst.

## 1 Block diagram

The blocks and their signals are shown in the following figure.

```
                 vrefp
                   |
   +---------------+---------------+        +-----------------------+
   | ladder, 16 rows of 16 rppd    |        | bias: constant gm,    |
   | fine taps by rowsel[r],       |        | vbn for 15 tails,     |
   | coarse taps by allow          |        | vcm = VDDA/2, off and |
   +---------------+---------------+        | recharged by pd       |
                   | ref1..ref15            +-----------+-----------+
                   v                                    | vbn, vcm
 vin --1k--> +---------------------------------------------------+
             | bank of 15 comparators: S1/S2 to C1, preamp with  |
             | S3/S3b auto-zero, C2, second stage with S5 and a  |
             | power-down hold on x, third stage, level_down     |
             +------------------------+--------------------------+
                   ^ az1 az2 smp cmp  | dn1..dn15
                   |                  v
             +-----+------+     +---------------------------+
             | phase_gen  |     | lairs_ctrl (SystemVerilog)|---> data[7:0], eoc, rdy
             +-----+------+     | phases, row select,       |<--- clk, rst_n, start, pd
                   ^            | bubble removal, register, |
                   | sample     | power-down and wake count |
                   |            +-------------+-------------+
             +-----+------------------+       | sample, allow, rowsel[15:0], pd_a
             | 19 level_up (VDDD to   |<------+  through sg13g2_buf_4
             | VDDA): sample, allow,  |
             | rowsel[15:0], pd       |----> pd to bias and the bank
             +------------------------+
```

A conversion takes four clock periods. In cycle 0 every comparator samples
vin and auto-zeroes while the reference lines sit on the coarse taps. In
cycle 1 the auto-zero switches open first (the sampling instant), the
reference switch closes and the coarse thermometer selects row r. In cycles
2 and 3 the reference lines move to the 15 taps inside row r, and the code
16r + f is registered with eoc. Because all 256 units are equal, the
transitions lie at k LSB and every code centre sits half an LSB above its
transition, which is the systematic half-LSB offset of the transfer curve.
The ladder is drawn with every other row flipped, so an odd row presents
its taps to the comparators in reverse order, and the controller reverses
the fine word of an odd row before it counts it.

Between bursts of conversions the converter can be powered down. With pd
high, or in reset, the controller turns every switch drive off and
raises pd_a, which turns off the bias core and its start-up branch, holds
vbn at vssa, opens the vcm divider and holds the second stage's input x
of every comparator low. Only leakage is then drawn from vdda and vddd.
The ladder stays across vrefp and vrefn. After the release the bias
restarts, a self-timed pulse recharges vcm through a divider of a tenth
of the resistance, and the comparators auto-zero. rdy rises WAKE_CYCLES
periods later, and a start is accepted only while rdy is high.

## 2 Ports

The top cell lairs_top has the ports in the following table.

| Port | Direction | Domain | Function |
|---|---|---|---|
| vin | input | analog | Input, 0 to 1.2 V, from a 1 kOhm source |
| vrefp, vrefn | input | analog | Ladder top (1.2 V) and bottom (0 V) |
| clk | input | VDDD | 4 MHz clock |
| rst_n | input | VDDD | Asynchronous reset, active low; reset holds the power-down state |
| start | input | VDDD | A rising edge starts one conversion; held high, conversions follow back to back |
| pd | input | VDDD | Power-down, active high, synchronised to clk; clk may stop three periods after pd rises |
| d0 to d7 | output | VDDD | Result, updated with eoc |
| eoc | output | VDDD | High for one clock period when the result is new |
| rdy | output | VDDD | High when a start is accepted; low in reset, in power-down and for WAKE_CYCLES (12) periods after the later of the reset and power-down releases |
| vdda, vssa, vddd, vssd | supply | | 3.3 V analog and 1.2 V logic supplies |

## 3 Results

The figures below come from one clean-clone run of `.ci/run` at commit
7f052a1 on 2026-12-25, which ran `signoff run` on
`signoff/lairs.toml` and then on `signoff/comparator.toml`,
`signoff/ladder.toml` and `signoff/ladder_row.toml` side by side. The
run took 57 minutes of wall time on 8 cores. Every analog block
is on transistors. The comparator and the ladder rows are the netlists
extracted from their layouts (marked extracted), and the other blocks
are on their schematics. Rows marked model come from the behavioural
model, whose parameters the same run simulated at each corner. The four
configurations ended all four with SIGNOFF PASS. A figure at four
corners gives the worst of tt, ss_hot, ss_cold and ff_cold, and the
margin is its distance from the limit. The rows and their limits are
given in the following table.

| Row | Figure | Limit | Corners | Result | Margin |
|---|---|---|---|---|---|
| codes_typical | sweep.wrong_codes | 0 | tt | 0 of 32, extracted | met exactly |
| code_error | sweep.code_error_lsb | at most 1 LSB | four | 0 LSB at every corner, extracted | 1 LSB |
| fast_clock (stretch) | sweep.code_error_lsb at 6 MHz | at most 1 LSB | four | 0 LSB at every corner, extracted | printed only |
| model_agreement | sweep.model_diff_lsb | at most 1 LSB | four | 0 LSB at every corner, model against extracted | 1 LSB |
| capture_slack | sweep.capture_slack_ns | at least 50 ns | four | 176.3 ns at ss_hot, extracted (6 MHz: 94.5 ns at ss_hot) | 126.3 ns |
| inl | model.inl_p95_lsb | at most 0.5 LSB | four | 0.119 LSB at ss_hot, model | 0.381 LSB |
| dnl | model.dnl_p95_lsb | at most 0.5 LSB | four | 0.094 LSB at ss_hot and ff_cold, model | 0.406 LSB |
| sndr | model.sndr_db | at least 45 dB | four | 49.7 dB at ss_hot, model | 4.7 dB |
| offset | offset.offset_mv, 20 seeds | at most 1.2 mV | four | 0.145 mV at ff_cold, extracted (comparator configuration 0.114 mV) | 1.06 mV |
| noise | noise.noise_mv_rms at 125 C | at most 0.5 mV (stretch 0.3 mV) | four | 0.200 mV at ff_cold, extracted, estimate from .noise | 0.30 mV (stretch 0.10 mV) |
| stability | stability.phase_margin_deg | at least 60 deg | four | 74.9 deg at ff_cold, schematic copy of the comparator | 14.9 deg |
| probe_known_answer | probe.probe_error_deg | at most 1 deg | tt | 0.001 deg | 1.0 deg |
| startup | startup.settle_us | at most 10 us | four | 2.53 us at ss_cold, comparator extracted | 7.5 us |
| shifter_high_vdda | shifter.shifter_ok at VDDA 3.6 V, VDDD 1.08 V | 1 | ss, -40 and 125 C | 1 | met |
| phase_gap_min, phase_gap_max | phases.gap_min_ns, gap_max_ns | 2 to 8 ns | four | 2.55 ns at ff_cold, 6.10 ns at ss_hot | 0.55 ns, 1.90 ns |
| phase_overlap | phases.overlap_ok | 1 | four | 1 | met |
| recovery | delay.recovery_ns | at most 120 ns | four | 84.5 ns at ss_hot (56.7 ns at best), extracted | 35.5 ns |
| power | power.total_mw | at most 3.8 mW | tt | 2.23 mW (analog 1.96, reference 0.257, controller 0.0108, drivers 0.0006), extracted | 1.57 mW |
| ctrl_match | power.ctrl_match | 1 | tt | 1, all 29 controller outputs agree in all 16 clock periods | met |
| logic_bench | logic.failures | 0 | no corner | 0 failures | met exactly |
| logic_reset | logic.reset_unknown_outputs | 0 | no corner | 0, with pd low and with pd high | met exactly |
| flow_violations | flow.route_violations | 0 | slow and fast Liberty | 0 | met exactly |
| setup_slack | flow.setup_slack_ns | at least 0 ns | slow and fast Liberty, 6 MHz, 5 % derate | 129.2 ns | 129.2 ns |
| hold_slack | flow.hold_slack_ns | at least 0 ns | slow and fast Liberty, 5 % derate | 0.115 ns | 0.115 ns |
| wake_time | wake.wake_us | at most 3 us | four | 0.536 us at ss_hot, comparator extracted | 2.46 us |
| wake_margin | wake.wake_margin | at least 1.5 | four | 3.73 at ss_hot (12 periods of 6 MHz) | 2.23 |
| pd_current_tt | pd_current.pd_ua | at most 1 uA | tt | 0.050 uA, extracted | 0.95 uA |
| pd_current | pd_current.pd_ua | at most 10 uA | four | 0.232 uA at ss_hot, extracted | 9.77 uA |
| pd_entry | pd_current.entry_faults | 0 | four | 0 at every corner, extracted | met exactly |
| wake_codes | wake_codes.wrong_codes | 0 | tt | 0 of 4 at 6 MHz, extracted | met exactly |
| ladder_settle (ladder_row) | ladder.ladder_settle_ns | at most 35 ns | four | 30.64 ns at ss_hot, every row extracted | 4.36 ns |
| ladder_settle (ladder) | ladder.ladder_settle_ns | at most 35 ns | four | 30.46 ns at ss_hot, whole ladder extracted | 4.54 ns |

The rows from wake_time to wake_codes belong to the power-down mode and
are the project's own, in signoff/lairs.toml. The drawn comparator has an
area of 2142 um2 (comparator.area_um2, against 2500 um2 at most) and
106.3 fF of wiring, with zero DRC errors and an LVS match. Its wiring
and held-gate tables are in the layout notes: po carries 11.6 fF (budget
12 fF), x 6.21 fF (budget 5 fF, missed, and within the 6.5 fF that the
power-down hold may bring it to), and each clock couples to ginv and gnon
within 4 aF of each other. The ladder row takes 1344 um2 and the whole
ladder, with a dummy row at each side, 26181 um2, each with zero DRC
errors and an LVS match. Every tap line of the row carries at most
5.2 fF of wiring (budget 10 fF). A link between units inside a row is
7.6 mOhm and a link between rows about 80 mOhm by hand calculation,
against 22 mOhm (ladder layout notes). The controller has 5264 um2 of
standard cells after the flow (flow.area_um2). The planted faults each
failed the check that they name in that run, as given in the following
table.

| Fault | Check | Figure in the fault run |
|---|---|---|
| fault_startup | spec:startup | 125 us against 10 us, 3 of 4 corners outside |
| fault_ladder_unit | spec:dnl | 0.81 LSB against 0.5 LSB, every corner outside |
| fault_bubble_filter | spec:logic_bench | 305 failures |
| fault_model_fine_row | the model's tests | test_ideal_codes_at_centres failed |
| fault_pd_clamp | spec:pd_current | 256.6 uA against 10 uA at ss_cold, 24.6 to 256.6 uA at the four corners |
| fault_s3_dummy | spec:offset | 1.70 mV against 1.2 mV, 26 of 80 samples outside |
| fault_input_finger | lvs | 15 layout NMOS against 14 in the schematic |
| fault_ladder_tap | lvs (ladder_row) | one layout net with two unit ends and two switch terminals matches no schematic net |

The run times of that run are given in the following table. Each run is
one single-threaded process, and its time is the time from its deck or
header being written to its log being closed.

| Bench | Runs | Longest run | Total |
|---|---|---|---|
| sweep at 4 MHz and 6 MHz, gear (trap at ss_cold), with its model blocks | 8 | 32.5 min | 228.8 min |
| delay | 4 | 5.3 min | 20.1 min |
| power, converter deck then controller deck | 1 | 18.2 min | 18.2 min |
| offset, converter configuration | 80 | 0.2 min | 16.3 min |
| model | 4 | 3.5 min | 13.5 min |
| pd_current, entry, held and controller runs | 4 | 1.9 min | 7.4 min |
| wake_codes | 1 | 4.2 min | 4.2 min |
| flow | 1 | 1.9 min | 1.9 min |

The converter's configuration ended 48 minutes after the start, its
faults included, and the three small configurations, run side by side
after it, took 8 more minutes. The whole run took 57 minutes against the
75 that CI is budgeted. The 30-minute aim stays unmet, because the
sweeps are bound by the evaluation of the device models. The power run
takes 18.2 minutes against its 10-minute budget (power notes), now that
its controller deck carries 1 fF on every node. An earlier clean-clone
run of commit 6630c1e took 64 minutes and ended SIGNOFF FAIL for the
converter, because the noise deck lost its operating point at ss_cold
inside the model bench (bias notes). That run shared the machine with
development runs started by hand.

## 4 Use

The project needs the tools `signoff`, `xschem`, `ngspice` (with d_cosim
and vlnggen), `verilator`, `iverilog`, `yosys`, `magic`, `openroad` with
the OpenROAD flow scripts under `$FLOW_HOME`, `make`, a C++ compiler
(`g++`, which vlnggen and Verilator call) and Python 3 with NumPy,
SciPy, matplotlib (for the datasheet plots) and pytest, and the IHP
SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off
command and is not part of this repository. On a fresh machine, as root,
the following lines install what the EDA tools do not bring. `.ci/run`
runs the same lines.

    apt-get update
    apt-get install -y --no-install-recommends make g++ patch
    python3 -m pip install pytest numpy scipy matplotlib klayout

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the list in `signoff/pending`.

The main job converts the 32 code centres of the sweep at the typical
corner, runs the model at the same inputs, and prints the figures of the
sweep. The run's command.log holds each input with its code, the expected
code and the model's code.

    make sweep

The project's own tests run with the following command.

    make test

`make signoff` runs the whole sign-off, as CI does in `.ci/run`.

## 5 Open items

`signoff/pending` is empty. The layout notes list the misses of the
layout budgets, which no row of the sign-off judges. In the comparator, x
carries 6.21 fF against 5 fF, most of it C2's own bottom plate, and
within the 6.5 fF that the power-down hold may bring it to. The nominal
signed offset of the extracted comparator differs from the schematic's
by 0.071 mV at tt, 0.059 mV at ss_cold and 0.110 mV at ff_cold against
0.05 mV. The load on po and the hold's pd line between az2_n and x set
it (comparator notes). In the ladder, a link between rows is about
80 mOhm against 22 mOhm, which the ladder layout notes show out of reach
with 15 um heads contacted on Metal1. It adds 0.0036 LSB of DNL at each
row boundary.

The power-down current is read after a power-up held in power-down, not
from a start with every comparator's second stage at its trip point as
the plan asks. ngspice could not hold that state from the start of a run
in four attempts (power-down notes). The bench still catches a missing
hold on x at every corner.

The sweep's start-up from zero supply stops with "timestep too small"
under gear at ss_cold and under trap at ff_cold, so the sweep runs with
trap at ss_cold and with gear elsewhere (sweep notes, The start-up
stops). The power bench's controller deck needs 1 fF on every node to
run through, and the power-down bench runs it on steady supplies, since
a ramped supply stopped it at one corner or another (power and
power-down notes). These stops moved with the settings rather than with
the circuit.

The longer runs outside CI are `make transitions`, `make sweep-mismatch`
and `make crossings`. `make transitions` was run at commit b56cdd3, on
the present drawings and before the power-down mode, and shows a nominal
systematic transition error of at most 0.305 mV at every corner (sweep
notes, Systematic transition error). The figures of the other two are
in the sweep and crossing design notes, from the earlier drawings of the
comparator and of the ladder.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells, the SPICE upper levels (ladder, bank, core, lairs_top), and the Magic scripts of the comparator, the ladder row and the ladder |
| rtl/ | The controller lairs_ctrl |
| sim/ | One folder for each bench, with its deck and any script, and the model of the converter in sim/model/ |
| flow/ | The OpenROAD flow script of the controller, its configuration and constraints |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes, and the plots with their generators |
| tests/ | Tests of the project's own measurement code, and the planted faults in tests/faults/ |
