* ----------------------------------------------------------------------
* sweep.sp    Whole converter over the 32 code centres
* ----------------------------------------------------------------------

.include $ROOT/design/ladder/ladder.spice
.include $ROOT/design/bank/bank.spice
.include $ROOT/design/core/core.spice
.include $ROOT/design/lairs_top/lairs_top.spice

.include $ROOT/build/rtl/wake_cycles.spice

.model lairs_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/lairs_cosim.so"

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

.param fclk  = 4e6
.param per   = '1/fclk'
.param tedge = 1n
.param vref  = 1.2
.param lsb   = 'vref/256'
.param tramp = 200n

* Clock edge n rises at (n + 0.5) periods. Reset is released after edge
* 2, and rdy rises on edge wake_cycles + 5. Start rises after
* edge first, so conversion 0 samples on edge first + 4 and conversion k
* on edge first + 4 + 4k. Start falls after edge first + 63, so
* conversion 15 is the last of the first run, and rises again after edge
* again for conversions 16 to 31 (sampling on edge again + 4 + 4(k - 16)).
.param first = 'wake_cycles + 6'
.param again = 'first + 72'
.func  edge(n)   '(n + 0.5)*per'
.func  smpl(k)   'edge(first + 4 + 4*k + (k > 15)*(again - first - 64))'
.func  centre(c) '(c + 0.5)*lsb'

* Each input changes half way through the fine step of the conversion
* before, while every input switch is open.
.func  change(k) 'smpl(k - 1) + 1.5*per'

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

* The supplies ramp up from zero and the run starts from that state (uic),
* because the whole circuit has no operating point that ngspice can find.
Vdda   vdda   0  pwl(0 0 {tramp} {vdd})
Vssa   vssa   0  0
Vddd   vddd   0  pwl(0 0 {tramp} {vddd})
Vssd   vssd   0  0
Vrefp  refp   0  pwl(0 0 {tramp} {vref})
Vrefn  refn   0  0
* A buffered reference with its decoupling, about 1 Ohm. The codes are
* judged against the reference at the converter's pins.
Rrefp  refp   vrefp  1
Rrefn  refn   vrefn  1

* The clock edges sit 7 ps off the stimulus times. With them on the same
* instants ngspice stalled at a clock breakpoint (timestep too small).
Vclk   clk    0  pulse(0 {vddd} {per/2 - tedge/2 + 7p} {tedge} {tedge} {per/2 - tedge} {per})
Vrst   rst_n  0  pwl(0 0  {edge(2) + per/4} 0  {edge(2) + per/4 + tedge} {vddd})
Vstart start  0  pwl(0 0
+                    {edge(first) + per/4}      0       {edge(first) + per/4 + tedge}      {vddd}
+                    {edge(first + 63) + per/4} {vddd}  {edge(first + 63) + per/4 + tedge} 0
+                    {edge(again) + per/4}      0       {edge(again) + per/4 + tedge}      {vddd})
Vpd    pd     0  0

* Code centres, alternating from the two ends of the scale
Vsrc   src    0  pwl(0 {centre(0)}
+  {change(1)}  {centre(0)}    {change(1)+tedge}  {centre(255)}
+  {change(2)}  {centre(255)}  {change(2)+tedge}  {centre(15)}
+  {change(3)}  {centre(15)}   {change(3)+tedge}  {centre(240)}
+  {change(4)}  {centre(240)}  {change(4)+tedge}  {centre(16)}
+  {change(5)}  {centre(16)}   {change(5)+tedge}  {centre(239)}
+  {change(6)}  {centre(239)}  {change(6)+tedge}  {centre(31)}
+  {change(7)}  {centre(31)}   {change(7)+tedge}  {centre(224)}
+  {change(8)}  {centre(224)}  {change(8)+tedge}  {centre(32)}
+  {change(9)}  {centre(32)}   {change(9)+tedge}  {centre(223)}
+  {change(10)} {centre(223)}  {change(10)+tedge} {centre(47)}
+  {change(11)} {centre(47)}   {change(11)+tedge} {centre(208)}
+  {change(12)} {centre(208)}  {change(12)+tedge} {centre(48)}
+  {change(13)} {centre(48)}   {change(13)+tedge} {centre(207)}
+  {change(14)} {centre(207)}  {change(14)+tedge} {centre(63)}
+  {change(15)} {centre(63)}   {change(15)+tedge} {centre(192)}
+  {change(16)} {centre(192)}  {change(16)+tedge} {centre(64)}
+  {change(17)} {centre(64)}   {change(17)+tedge} {centre(191)}
+  {change(18)} {centre(191)}  {change(18)+tedge} {centre(79)}
+  {change(19)} {centre(79)}   {change(19)+tedge} {centre(176)}
+  {change(20)} {centre(176)}  {change(20)+tedge} {centre(80)}
+  {change(21)} {centre(80)}   {change(21)+tedge} {centre(175)}
+  {change(22)} {centre(175)}  {change(22)+tedge} {centre(95)}
+  {change(23)} {centre(95)}   {change(23)+tedge} {centre(160)}
+  {change(24)} {centre(160)}  {change(24)+tedge} {centre(96)}
+  {change(25)} {centre(96)}   {change(25)+tedge} {centre(159)}
+  {change(26)} {centre(159)}  {change(26)+tedge} {centre(111)}
+  {change(27)} {centre(111)}  {change(27)+tedge} {centre(144)}
+  {change(28)} {centre(144)}  {change(28)+tedge} {centre(112)}
+  {change(29)} {centre(112)}  {change(29)+tedge} {centre(143)}
+  {change(30)} {centre(143)}  {change(30)+tedge} {centre(127)}
+  {change(31)} {centre(127)}  {change(31)+tedge} {centre(128)})
Rsrc   src    vin  1k

* ----------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------

Xadc   vin vrefp vrefn clk rst_n start pd d0 d1 d2 d3 d4 d5 d6 d7 eoc rdy
+      vdda vssa vddd vssd lairs_top

* Each output drives a logic input and its wire.
Cd0    d0   0  10f
Cd1    d1   0  10f
Cd2    d2   0  10f
Cd3    d3   0  10f
Cd4    d4   0  10f
Cd5    d5   0  10f
Cd6    d6   0  10f
Cd7    d7   0  10f
Ceoc   eoc  0  10f
Crdy   rdy  0  10f

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

* Gear integration with steps of up to 50 ns. The start-up from zero
* supply can stop with "timestep too small" where the bias starts, under
* trap at ff_cold and under gear at ss_cold, so sweep.py adds trap at
* ss_cold (sweep notes, The start-up stops). KLU is 20 % faster than the
* default solver here.
.options klu method=gear
.tran 10n {edge(again + 4 + 64) + per/2} 0 50n uic
.save v(src) v(vrefp) v(vrefn) v(clk) v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+     v(xadc.dn1)  v(xadc.dn2)  v(xadc.dn3)  v(xadc.dn4)  v(xadc.dn5)
+     v(xadc.dn6)  v(xadc.dn7)  v(xadc.dn8)  v(xadc.dn9)  v(xadc.dn10)
+     v(xadc.dn11) v(xadc.dn12) v(xadc.dn13) v(xadc.dn14) v(xadc.dn15)

.meas tran sweep_us param='(edge(again + 4 + 64) + per/2)*1e6'

* The controller's d_cosim instance makes ngspice drop trtol to 1, which
* costs half again the run time. The clock edges are set by sources, so
* the default of 7 is kept.
.control
set xtrtol=7
run
set filetype=binary
write sweep.raw v(src) v(vrefp) v(vrefn) v(clk) v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xadc.dn1) v(xadc.dn2) v(xadc.dn3) v(xadc.dn4) v(xadc.dn5) v(xadc.dn6) v(xadc.dn7) v(xadc.dn8)
+ v(xadc.dn9) v(xadc.dn10) v(xadc.dn11) v(xadc.dn12) v(xadc.dn13) v(xadc.dn14) v(xadc.dn15)
quit
.endc

.end
