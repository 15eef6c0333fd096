# LAIRS

LAIRS is an 8-bit, 1 MS/s two-step semiflash ADC for IHP SG13G2. It
converts 0 to 1.2 V with one bank of 15 auto-zeroed, capacitively coupled
comparators that make both the coarse and the fine decision. Each
comparator holds the sample on its own input capacitor, so the converter
has no sample-and-hold, no DAC and no residue amplifier. The analog blocks
use sg13_hv devices on VDDA (3.0 to 3.6 V) and the controller uses
sg13g2_stdcell on VDDD (1.08 to 1.32 V).

## 1 Block diagram

The blocks and their signals are shown in the following figure.

```
                 vrefp
                   |
   +---------------+---------------+        +-----------------------+
   | ladder, 16 rows of 16 rppd    |        | bias: constant gm,    |
   | fine taps by rowsel[r],       |        | vbn for 15 tails,     |
   | coarse taps by allow          |        | vcm = VDDA/2          |
   +---------------+---------------+        +-----------+-----------+
                   | ref1..ref15                        | vbn, vcm
                   v                                    v
 vin --1k--> +---------------------------------------------------+
             | bank of 15 comparators: S1/S2 to C1, preamp with  |
             | S3/S3b auto-zero, C2, second stage with S5, third |
             | stage, level_down to VDDD                         |
             +------------------------+--------------------------+
                   ^ az1 az2 smp cmp  | dn1..dn15
                   |                  v
             +-----+------+     +---------------------------+
             | phase_gen  |     | lairs_ctrl (SystemVerilog)|---> data[7:0], eoc
             +-----+------+     | phases, row select,       |<--- clk, rst_n, start
                   ^            | bubble removal, register  |
                   | sample     +-------------+-------------+
             +-----+------------------+       | sample, allow, rowsel[15:0]
             | 18 level_up (VDDD to   |<------+  through sg13g2_buf_4
             | VDDA): sample, allow,  |
             | rowsel[15:0]           |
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

## 2 Ports

The top cell lairs_top has the ports in the following table.

| Port | Direction | Domain | Function |
|---|---|---|---|
| vin | input | analog | Input, 0 to 1.2 V, from a 1 kOhm source |
| vrefp, vrefn | input | analog | Ladder top (1.2 V) and bottom (0 V) |
| clk | input | VDDD | 4 MHz clock |
| rst_n | input | VDDD | Asynchronous reset, active low; reset and idle hold the sample and auto-zero state |
| start | input | VDDD | A rising edge starts one conversion; held high, conversions follow back to back |
| d0 to d7 | output | VDDD | Result, updated with eoc |
| eoc | output | VDDD | High for one clock period when the result is new |
| vdda, vssa, vddd, vssd | supply | | 3.3 V analog and 1.2 V logic supplies |

## 3 Results

Every figure below comes from the schematic, with every analog block on
transistors, and from one whole run of `signoff run signoff/lairs.toml`
on this machine on 2026-12-23 at commit d21042c. It took 39 minutes of
wall time on 8 cores and ended SIGNOFF OPEN, since the rows of the model,
the logic bench and the flow are not built yet. `.ci/run` on a clean clone
of commit 6887982 gave the same figures in 36.5 minutes, build and tests
included. A figure at four corners gives the worst of tt, ss_hot, ss_cold
and ff_cold. The rows and their limits are given in
the following table.

| Row | Figure | Limit | Corners | Result |
|---|---|---|---|---|
| codes_typical | sweep.wrong_codes | 0 | tt | 0 of 32 |
| code_error | sweep.code_error_lsb | at most 1 LSB | four | 0 LSB at every corner |
| fast_clock (stretch) | sweep.code_error_lsb at 6 MHz | at most 1 LSB | four | 0 LSB at every corner |
| capture_slack | sweep.capture_slack_ns | at least 50 ns | four | 159.2 ns at ss_hot (75.9 ns at 6 MHz) |
| offset | offset.offset_mv, 20 seeds | at most 1.2 mV | four | 0.46 mV at ff_cold |
| noise | noise.noise_mv_rms at 125 C | at most 0.5 mV (stretch 0.3 mV) | four | 0.20 mV at ff_cold, estimate from .noise plus kT/C |
| power | power.total_mw | at most 3.8 mW | tt | 1.97 mW (analog 1.76, reference 0.21, controller 0.009) |
| stability | stability.phase_margin_deg | at least 60 deg | four | 78.3 deg at ff_cold |
| probe_known_answer | probe.probe_error_deg | at most 1 deg | tt | 0.001 deg |
| startup | startup.settle_us | at most 10 us | four | 9.17 us at ss_cold |
| shifter_high_vdda | shifter.shifter_ok at VDDA 3.6 V, VDDD 1.08 V | 1 | ss, -40 and 125 C | 1 |
| phase_gap_min, phase_gap_max | phases.gap_min_ns, gap_max_ns | 2 to 8 ns | four | 2.55 ns at ff_cold, 6.10 ns at ss_hot |
| phase_overlap | phases.overlap_ok | 1 | four | 1 |
| recovery | delay.recovery_ns | at most 120 ns | four | 105.4 ns at ss_hot |
| model_agreement, inl, dnl, sndr | model | | | not built yet, pending |
| logic_bench, logic_reset, flow rows | logic, flow | | | not built yet, pending |

The ladder has 7.0 kOhm at tt (6.5 kOhm at ff_cold) and draws 0.20 mW from
the reference, from the ladder bench, which no row uses and which was run
on its own (`signoff sim signoff/lairs.toml ladder --corner tt`).

The run times of that run are given in the following table. Each run is
one single-threaded ngspice process, and its time is the time from its
deck being written to its log being closed.

| Bench | Runs | Longest run | Total |
|---|---|---|---|
| sweep at 4 MHz and 6 MHz | 8 | 21.6 min | 161.4 min |
| power | 1 | 18.4 min | 18.4 min |
| offset (20 seeds, 4 corners) | 80 | 3.9 s | 3.2 min |
| phases | 4 | 8.3 s | 28 s |
| delay | 4 | 6.7 s | 21 s |
| startup | 4 | 4.5 s | 16 s |
| shifter | 2 | 1.9 s | 3 s |
| stability, noise, probe | 9 | 0.5 s | 3 s |
| Total | 112 | | 184 min |

Each sweep takes 18 to 22 CPU-minutes, which is more than the 16 that
section 7 (Run time) of the LAIRS architecture allows. The design notes of the sweep give the simulator settings
that halved it so far.

## 4 Use

The project needs the tools `signoff`, `xschem`, `ngspice` (with d_cosim
and vlnggen), `verilator`, `yosys`, `magic`, `make`, a C++ compiler (`g++`, which
vlnggen calls to build the controller library) and Python 3 with NumPy and
pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the
project's sign-off command and is not part of this repository. On a fresh
machine, as root, the following lines install what the EDA tools do not
bring. `.ci/run` runs the same lines.

    apt-get update
    apt-get install -y --no-install-recommends make g++ patch
    python3 -m pip install pytest numpy

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the list in `signoff/pending`.

The main job converts the 32 code centres of the sweep at the typical
corner and prints each input, its code and the expected code.

    make sweep

The project's own tests run with the following command.

    make test

`make signoff` runs the whole sign-off, as CI does in `.ci/run`.

## 5 Open items

The model of the converter (INL, DNL, SNDR and its agreement with the
sweep), the self-checking logic bench with its reset test, the OpenROAD
flow of the controller, the drawn comparator with its extracted
configuration, and the four planted faults are not built yet. Each stands
in `signoff/pending` with its reason, and CI prints that list.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and the SPICE upper levels (ladder, bank, core, lairs_top) |
| rtl/ | The controller lairs_ctrl |
| sim/ | One folder for each bench, with its deck and any script |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and design notes |
| tests/ | Tests of the project's own measurement code |
