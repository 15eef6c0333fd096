.. ----------------------------------------------------------------------
.. crossings.rst    Block benches at the crossing corners
.. ----------------------------------------------------------------------

Crossing corners
================

The four corners of the sign-off move process, supply and temperature
together. Each block's shortest bench was also run once at two crossings
that the specification's ranges allow, and the shifter and phase_gen at
the skewed processes. These runs are outside CI. The corners are defined in
``sim/crossings/crossings.toml``, which includes the sign-off
configuration, and are given in the following table.

==============  =======  ======  ======  =========  ======
Corner          Process  VDDA    Temp    Passives   VDDD
==============  =======  ======  ======  =========  ======
ff_hot_low      ff       3.0 V   125 C   wcs        1.08 V
ss_cold_high    ss       3.6 V   -40 C   bcs        1.32 V
sf_typ          sf       3.3 V   27 C    typical    1.2 V
fs_typ          fs       3.3 V   27 C    typical    1.2 V
==============  =======  ======  ======  =========  ======

Each run was made with ``signoff sim sim/crossings/crossings.toml BENCH
--corner NAME``. The shifter row keeps its own supplies (VDDA 3.6 V, VDDD
1.08 V, -40 and 125 C), so at a crossing only its process changes.

Results
-------

The figures are given in the following table. Every row of the project
that these benches print was met at every crossing.

=====================  ==================  ==============  ==============  ==============  ==============
Block and bench        Figure              ff_hot_low      ss_cold_high    sf_typ          fs_typ
=====================  ==================  ==============  ==============  ==============  ==============
bias, startup          settle_us           1.72            1.18            not run         not run
level_up, shifter      shifter_ok          1               1               1               1
level_up, shifter      shifter_bbm_ns      1.56 to 3.13    1.41 to 3.19    1.55 to 3.18    1.45 to 3.14
phase_gen, phases      gap_min_ns          5.27            2.94            3.79            3.72
phase_gen, phases      gap_max_ns          5.47            3.15            3.96            4.00
phase_gen, phases      overlap_ok          1               1               1               1
ladder_row, ladder     ladder_settle_ns    31.2            25.2            not run         not run
ladder_row, ladder     ladder_r_kohm       6.06            5.22            not run         not run
comparator, offset     offset_mv, 2 seeds  0.30 to 0.43    0.30 to 0.43    not run         not run
comparator, noise      noise_mv_rms        0.164 to 0.181  0.164 to 0.181  not run         not run
comparator, stability  phase_margin_deg    75.4 to 80.4    75.4 to 80.4    not run         not run
=====================  ==================  ==============  ==============  ==============  ==============

The comparator rows give the range over both crossings, with the drawn
comparator's extracted netlist (``signoff sim sim/crossings/crossings.toml
offset noise stability --corner ff_hot_low,ss_cold_high --samples 2``).
The stability bench carries its own copy of the comparator's schematic.
The delay bench was not run at the crossings.

The power-down mode added the wake bench, and bias gained its
power-down devices and the fast recharge of vcm. Both were run at the
two crossings with ``signoff sim sim/crossings/crossings.toml wake
startup --corner ff_hot_low,ss_cold_high``, with the comparator
extracted and bias on its schematic. The results are given in the
following table.

=====================  ==================  ==============  ==============
Block, bench           Figure              ff_hot_low      ss_cold_high
=====================  ==================  ==============  ==============
bias, wake             wake_us             0.493           0.213
bias, wake             wake_margin         4.06            9.41
bias, startup          settle_us           1.69            1.21
=====================  ==================  ==============  ==============

The recharge pulse lasted 1.01 us at ff_hot_low and 0.76 us at
ss_cold_high, within the 2 us wake count at 6 MHz.
