* ----------------------------------------------------------------------
* converter.sp    Converter power with the d_cosim controller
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
.param tramp = 200n
.param vref  = 1.2
.param lsb   = 'vref/256'

* Clock edge n rises at (n + 0.5) periods. Reset is released after edge
* 2 and rdy rises on edge wake_cycles + 5. Start rises after edge
* first, so conversion k samples on edge first + 4 + 4k and its data is
* taken on edge first + 7 + 4k. The window runs from the middle of
* conversion 0's coarse step to the middle of conversion 4's, so every
* edge of a conversion (sample, coarse and fine capture, row select, eoc
* rise and fall) falls in it exactly four times. Conversions 0 to 3 end
* inside the run.
.param first = 'wake_cycles + 6'
.func  edge(n)   '(n + 0.5)*per'
.func  smpl(k)   'edge(first + 4 + 4*k)'
.func  centre(c) '(c + 0.5)*lsb'
.func  change(k) 'smpl(k - 1) + 1.5*per'

.param tbegin = 'smpl(0) + per/2'
.param tend   = 'smpl(4) + per/2'

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

* The whole converter has no usable operating point, so the run starts
* from zero with uic and every supply ramps up.
Vdda   vdda   0  pwl(0 0 {tramp} {vdd})
Vssa   vssa   0  0
Vddd   vddd   0  pwl(0 0 {tramp} {vddd})
Vssd   vssd   0  0
Vrefp  refp   0  pwl(0 0 {tramp} {vref})
Vrefn  refn   0  0
Rrefp  refp   vrefp  1
Rrefn  refn   vrefn  1

* The clock edges sit 7 ps off the other stimulus times, as in the sweep.
Vclk   clk    0  pulse(0 {vddd} {per/2 - tedge/2 + 7p} {tedge} {tedge} {per/2 - tedge} {per})
Vrst   rst_n  0  pwl(0 0  {edge(2) + per/4} 0  {edge(2) + per/4 + tedge} {vddd})
Vstart start  0  pwl(0 0  {edge(first) + per/4} 0  {edge(first) + per/4 + tedge} {vddd})
Vpd    pd     0  0

* First four code centres of the sweep
Vsrc   src    0  pwl(0 {centre(0)}
+  {change(1)}  {centre(0)}    {change(1)+tedge}  {centre(255)}
+  {change(2)}  {centre(255)}  {change(2)+tedge}  {centre(15)}
+  {change(3)}  {centre(15)}   {change(3)+tedge}  {centre(240)})
Rsrc   src    vin  1k

* ----------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------

Xadc   vin vrefp vrefn clk rst_n start pd d0 d1 d2 d3 d4 d5 d6 d7 eoc rdy
+      vdda vssa vddd vssd lairs_top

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

* Trapezoidal integration with steps of up to 50 ns, as in the sweep. Gear
* with 10 ns steps gave the same powers within 0.01 % in a quarter more
* time.
.options klu method=trap
.tran 10n {tend} 0 50n uic
.save vdda#branch vddd#branch vrefp#branch
+     v(clk) v(rst_n) v(start) v(pd) v(rdy) v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+     v(xadc.sample_c) v(xadc.allow_c) v(xadc.pd_a_c)
+     v(xadc.rowsel0_c)  v(xadc.rowsel1_c)  v(xadc.rowsel2_c)  v(xadc.rowsel3_c)
+     v(xadc.rowsel4_c)  v(xadc.rowsel5_c)  v(xadc.rowsel6_c)  v(xadc.rowsel7_c)
+     v(xadc.rowsel8_c)  v(xadc.rowsel9_c)  v(xadc.rowsel10_c) v(xadc.rowsel11_c)
+     v(xadc.rowsel12_c) v(xadc.rowsel13_c) v(xadc.rowsel14_c) v(xadc.rowsel15_c)
+     v(xadc.dn1)  v(xadc.dn2)  v(xadc.dn3)  v(xadc.dn4)  v(xadc.dn5)
+     v(xadc.dn6)  v(xadc.dn7)  v(xadc.dn8)  v(xadc.dn9)  v(xadc.dn10)
+     v(xadc.dn11) v(xadc.dn12) v(xadc.dn13) v(xadc.dn14) v(xadc.dn15)

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------

.meas tran i_vdda  avg i(vdda)  from=tbegin to=tend
.meas tran i_vddd  avg i(vddd)  from=tbegin to=tend
.meas tran i_vrefp avg i(vrefp) from=tbegin to=tend

.meas tran analog_mw    param='-i_vdda*vdd*1e3'
.meas tran drivers_mw   param='-i_vddd*vddd*1e3'
.meas tran reference_mw param='-i_vrefp*vref*1e3'
.meas tran begin_us     param='tbegin*1e6'
.meas tran end_us       param='tend*1e6'

* The d_cosim instance makes ngspice drop trtol to 1. The clock edges are
* set by sources, so the default of 7 is kept.
.control
set xtrtol=7
run
set filetype=binary
write converter.raw v(clk) v(rst_n) v(start) v(pd) v(rdy) v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xadc.sample_c) v(xadc.allow_c) v(xadc.pd_a_c)
+ v(xadc.rowsel0_c) v(xadc.rowsel1_c) v(xadc.rowsel2_c) v(xadc.rowsel3_c)
+ v(xadc.rowsel4_c) v(xadc.rowsel5_c) v(xadc.rowsel6_c) v(xadc.rowsel7_c)
+ v(xadc.rowsel8_c) v(xadc.rowsel9_c) v(xadc.rowsel10_c) v(xadc.rowsel11_c)
+ v(xadc.rowsel12_c) v(xadc.rowsel13_c) v(xadc.rowsel14_c) v(xadc.rowsel15_c)
+ v(xadc.dn1) v(xadc.dn2) v(xadc.dn3) v(xadc.dn4) v(xadc.dn5) v(xadc.dn6) v(xadc.dn7) v(xadc.dn8)
+ v(xadc.dn9) v(xadc.dn10) v(xadc.dn11) v(xadc.dn12) v(xadc.dn13) v(xadc.dn14) v(xadc.dn15)
+ vdda#branch vddd#branch vrefp#branch
quit
.endc

.end
